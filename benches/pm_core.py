#!/usr/bin/env python3

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pm  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
LINES = ("nt", "pb", "pc", "nc")
PROBE_HZ = {"10hz": "10", "300khz": "300k"}

# BENCH CURRENTS
# Branch currents of xmref, xmpbd, xmpcd and xmncd in the bias schematic under seven OTAs
# and the trim DAC, printed by `signoff sim benches/pm_core_lines.toml lines --corner
# tt,ss_cold,ff_hot` on the cells of 3c99d49. Rerun it when the bias or its loads change.
CURRENTS = {
    "tt": {"nt": 0.30262e-6, "pb": 1.2277e-6, "pc": 0.21403e-6, "nc": 0.1967e-6},
    "ss_cold": {"nt": 0.24013e-6, "pb": 0.92802e-6, "pc": 0.17838e-6, "nc": 0.1549e-6},
    "ff_hot": {"nt": 0.39176e-6, "pb": 1.6433e-6, "pc": 0.26109e-6, "nc": 0.25524e-6},
}

# The beta multiplier's positive feedback raises the nt line's source resistance well above
# the reference diode's own 1/gm. A resistor between the diode and the line adds the
# difference without moving the line's level, since only gates hang on it. Each value is
# the same run's z_nt_10hz_kohm less this bench's with no resistor.
SERIES_OHM = {
    "tt": {"nt": 70.3e3, "pb": 0.0, "pc": 0.0, "nc": 0.0},
    "ss_cold": {"nt": 77.0e3, "pb": 0.0, "pc": 0.0, "nc": 0.0},
    "ff_hot": {"nt": 64.1e3, "pb": 0.0, "pc": 0.0, "nc": 0.0},
}

# LINE LOADS
# Every OTA but the core's own two, which the extraction carries. The four biquad OTAs have
# four tail units each (xmtail1 to xmtail4 in cells/ota.spice). The bilinear OTA
# (cells/ota_trim.spice) has strings of ten reference units under an lvt top device: 40
# for its tail and 10 for the trim DAC's reference copy. Each OTA also puts two gates on pb,
# pc and nc.
OTA_TAILS = {
    "lq2_ota1": 4,
    "lq2_ota2": 4,
    "lq1_ota1": 4,
    "lq1_ota2": 4,
}
OUTPUT_STRINGS = {"tail": 40, "copy": 10}
STRING_UNITS = 10
DAC_CASCODES = 2        # Xca and Xcb in cells/trimdac.spice, on nc
NT_UNIT_COPIES = 5      # xmpbn1-4 and xmsdn in cells/bias.spice

# NEXT SECTION INPUT
# sec_lq1 in ph1, its lighter phase: the signal switch is open and l1 sits on vcm. Units
# from filter/design.txt (lq1 c1=2, cu=44), parasitics from cells/sec_lq1.spice.
# The unswitched feed-in cu ends on lq1's vg2, which near the core's unity-gain frequency
# is a resistance rather than a ground: tied to vcm instead, it cost the output OTA 5.6 deg
# at tt. The resistance is the same lines run's r_vg2_kohm.
NEXT_VG2_OHM = {"tt": 70.28e3, "ss_cold": 82.19e3, "ff_hot": 60.87e3}
NEXT_C1_UNITS = 2
NEXT_CU_UNITS = 44
NEXT_C1_PLATE = "4f"    # cpc1
NEXT_L1_WIRE = "3f"     # cwl1
NEXT_CU_PLATE = "88f"   # cpcu
NEXT_SWITCH = (2.5, 2.5)        # xsl1s, tgate defaults
NEXT_VCM_SWITCH = (0.42, 0.42)  # xsl1v


def mos(name, d, g, s, b, model, w, l, junctions=""):
    extension = 0.29
    area, perimeter = w * extension, 2 * (w + extension)
    junctions = junctions or f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    return f"{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} {junctions}"


def line_sources(corner):
    current = CURRENTS[corner]
    series = SERIES_OHM[corner]
    lines = ["* BIAS LINE SOURCES",
             f"inb vdd ntd {current['nt']:.5g}",
             mos("xdnt", "ntd", "ntd", "vss", "vss", NFET, 4, 2),
             f"ipb pbd vss {current['pb']:.5g}",
             mos("xdpb", "pbd", "pbd", "vdd", "vdd", PFET, 28, 14),
             f"ipc pcd vss {current['pc']:.5g}",
             mos("xdpc", "pcd", "pcd", "zc", "vdd", PFET, 4, 1),
             mos("xdpcs", "zc", "pcd", "vdd", "vdd", PFET, 2, 14),
             f"inc vdd ncd {current['nc']:.5g}",
             mos("xdnc", "ncd", "ncd", "yc", "vss", NFET, 2, 1),
             mos("xdncs", "yc", "ncd", "vss", "vss", NFET, 0.42, 12)]
    for line in LINES:
        if series[line] > 0:
            lines.append(f"rs{line} {line}d {line} {series[line]:.5g}")
        else:
            lines.append(f"vs{line} {line}d {line} 0")
    return lines


def line_loads():
    lines = ["* OTA LOADS",
             "* Each side is the OTA's folding source, cascodes and mirror, with half the tail",
             "* units drawing from the folding node in place of the input pair, so every gate",
             "* sits near its own current."]
    for ota in (*OTA_TAILS, "bl_ota1"):
        for side in (1, 2):
            f, mg, s = f"{ota}_f{side}", f"{ota}_mg{side}", f"{ota}_s{side}"
            lines += [mos(f"x{ota}_fold{side}", f, "pb", "vdd", "vdd", PFET, 28, 14),
                      mos(f"x{ota}_pcas{side}", mg, "pc", f, "vdd", PFET, 16, 1),
                      mos(f"x{ota}_ncas{side}", mg, "nc", s, "vss", NFET, 8, 1),
                      mos(f"x{ota}_mir{side}", s, mg, "vss", "vss", NFET, 5, 20)]
        for unit in range(OTA_TAILS.get(ota, 0)):
            lines.append(mos(f"x{ota}_tail{unit + 1}", f"{ota}_f{unit % 2 + 1}", "nt", "vss", "vss",
                             NFET, 4, 2))
    lines += output_strings()

    lines += ["* TRIM DAC CASCODES",
              "* A diode of one output sink segment's size under each keeps it near its current."]
    for index in range(DAC_CASCODES):
        lines += [mos(f"xdac_cas{index + 1}", "vdd", "nc", f"dac_c{index + 1}", "vss", NFET_LVT, 8, 1),
                  mos(f"xdac_mir{index + 1}", f"dac_c{index + 1}", f"dac_c{index + 1}", "vss", "vss",
                      NFET, 0.5, 20, "ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8")]

    lines += ["* BIAS GATES ON THE LINES",
              "* The last unit copy is xmsdn, which sinks the start-up pull-ups.",
              mos("xbias_beta", "vdd", "nt", "vss", "vss", NFET, 32, 2,
                  "nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74"),
              mos("xbias_pcn", "vdd", "nt", "vss", "vss", NFET, 4, 4),
              mos("xbias_sup1", "bias_su2", "nt", "vdd", "vdd", PFET, 0.42, 20),
              mos("xbias_sup2", "bias_kick", "nt", "bias_su2", "vdd", PFET, 0.42, 20),
              mos("xbias_ncp", "vss", "pb", "vdd", "vdd", PFET, 3.5, 14)]
    for unit in range(NT_UNIT_COPIES):
        drain = "bias_kick" if unit == NT_UNIT_COPIES - 1 else "vdd"
        lines.append(mos(f"xbias_unit{unit + 1}", drain, "nt", "vss", "vss", NFET, 4, 2))
    return lines


def output_strings():
    """The bilinear OTA's tail and reference-copy strings, device for device as in
    cells/ota_trim.spice, drawing from its folding nodes and a diode for the DAC reference."""
    unit = "ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lines = ["* BILINEAR OTA STRINGS",
             mos("xbl_dref", "bl_dref", "bl_dref", "vdd", "vdd", PFET, 1.1, 20,
                 "ad=0.319 as=0.319 pd=2.78 ps=2.78")]
    for kind, count in OUTPUT_STRINGS.items():
        top = "bl_ota1_f1" if kind == "tail" else "bl_dref"
        multiple = f"{unit} m={count} mult={count}"
        lines.append(mos(f"xbl_{kind}c", top, "nt", f"bl_{kind}0", "vss", NFET_LVT, 4, 2, multiple))
        for index in range(1, STRING_UNITS + 1):
            source = "vss" if index == STRING_UNITS else f"bl_{kind}{index}"
            lines.append(mos(f"xbl_{kind}{index}", f"bl_{kind}{index - 1}", "nt", source, "vss",
                             NFET, 4, 2, multiple))
    return lines


def next_section(corner):
    on, vcm_on = NEXT_SWITCH, NEXT_VCM_SWITCH
    return ["* NEXT SECTION INPUT",
            mos("xnext_sn", "out", "vss", "next_l1", "vss", NFET_LVT, on[0], 0.5),
            mos("xnext_sp", "out", "vdd", "next_l1", "vdd", PFET, on[1], 0.18),
            mos("xnext_vn", "next_l1", "vdd", "vcm", "vss", NFET_LVT, vcm_on[0], 0.5),
            mos("xnext_vp", "next_l1", "vss", "vcm", "vdd", PFET, vcm_on[1], 0.18),
            f"xnext_c1 vcm next_l1 {MIM} w=5 l=5 m={NEXT_C1_UNITS} mult={NEXT_C1_UNITS}",
            f"cnext_c1 next_l1 vss {NEXT_C1_PLATE}",
            f"cnext_l1 next_l1 vss {NEXT_L1_WIRE}",
            f"xnext_cu next_vg2 out {MIM} w=5 l=5 m={NEXT_CU_UNITS} mult={NEXT_CU_UNITS}",
            f"cnext_cu out vss {NEXT_CU_PLATE}",
            f"rnext_vg2 next_vg2 vcm {NEXT_VG2_OHM[corner]:.5g}"]


def build_deck(case, header, netlist_path, probe=False):
    tag, name, index, phase, code = case
    text, vg = pm.opened("hq", index, pathlib.Path(netlist_path).read_text())
    deck = [f"* phase margin of the drawn core alone, {tag}", f".include {header}",
            f".include {netlist_path}", text,
            "vsup vdd 0 {vdd}", "vvss vss 0 0", "vcm vcm 0 {vdd/2}", "rin vcm in 10k"]

    deck.append("* CLOCK PHASES HELD")
    high = dict(zip(("ph1", "ph2"), pm.PHASES[phase]))
    for line_name in ("ph1", "ph1e", "ph2", "ph2e"):
        level = high[line_name[:3]]
        deck += [f"v{line_name} {line_name} 0 {{{level}*vdd}}", f"v{line_name}b {line_name}b 0 {{{1 - level}*vdd}}"]
    deck += ["vrst rst 0 0", "vrstb rstb 0 {vdd}"]

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CURRENTS:
        raise SystemExit(f"pm_core: no bench currents for corner {corner}")
    deck += line_sources(corner)
    deck += line_loads()
    deck += next_section(corner)

    deck += ["* CORE WITH THE LOOP OPENED",
             "xsut in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc vdd vss brk "
             f"sec_hq_open{index}",
             "cinj brk src 1",
             f"vinj src 0 dc 0 ac {0 if probe else 1}"]

    if probe:
        deck += [f"iz{line} vdd {line} dc 0 ac 0" for line in LINES]
    deck += [".control", "set num_threads=1"]
    if probe:
        deck += probe_lines()
    else:
        deck += ["ac dec 40 10 100meg",
                 f"let loop = -v(xsut.{vg})/v(brk)",
                 "let mag = db(loop)",
                 "let phase = 180/pi*cph(loop)",
                 f"meas ac ugf_{tag} when mag=0 fall=1",
                 f"meas ac phase_{tag} find phase when mag=0 fall=1",
                 f"meas ac dc_{tag} find mag at=10"]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def probe_lines():
    out = []
    for line in LINES:
        out.append(f"alter @iz{line}[acmag] = 1")
        for label, freq in PROBE_HZ.items():
            out += [f"ac lin 1 {freq} {freq}",
                    f"let zk = abs(v({line}))/1e3",
                    f'echo "z_{line}_{label}_kohm = $&zk"']
        out.append(f"alter @iz{line}[acmag] = 0")
    return out


def simulate(deck_text, stem, workdir):
    deck = workdir / f"{stem}.sp"
    deck.write_text(deck_text)
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (workdir / f"{stem}.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise SystemExit(f"pm_core: ngspice failed on {stem}, see {workdir / f'{stem}.log'}")
    return log


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise SystemExit("pm_core: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not re.search(r"^\.subckt sec_hq\b", pathlib.Path(netlist).read_text(), re.M | re.I):
        raise SystemExit("pm_core: no subcircuit sec_hq in the extracted netlist")
    (workdir / ".spiceinit").write_text(pm.SPICEINIT)

    worst = {}
    for case in (case for case in pm.cases() if case[1] == "hq"):
        tag, _, index, _, _ = case
        log = simulate(build_deck(case, header, netlist), f"pm_{tag}", workdir)
        margin = 180.0 + pm.value(log, f"phase_{tag}")
        print(f"pm_{tag}_deg = {margin:.2f}")
        print(f"ugf_{tag}_khz = {pm.value(log, f'ugf_{tag}') / 1e3:.1f}")
        print(f"loop10hz_{tag}_db = {pm.value(log, f'dc_{tag}'):.1f}")
        worst[index] = min(worst.get(index, 1e9), margin)

    first = next(case for case in pm.cases() if case[1] == "hq")
    log = simulate(build_deck(first, header, netlist, probe=True), "lines", workdir)
    for line in LINES:
        for label in PROBE_HZ:
            name = f"z_{line}_{label}_kohm"
            print(f"{name} = {pm.value(log, name):.1f}")

    print(f"pm_hq1_deg = {worst[1]:.2f}")
    print(f"pm_hq2_deg = {worst[2]:.2f}")
    print(f"pm_deg = {min(worst.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
