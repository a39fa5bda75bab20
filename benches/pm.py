#!/usr/bin/env python3
"""Phase margin of every OTA in its own section, under its section load.

Each OTA's loop is opened at its inverting input, a gate, so the opening does
not load the loop: the input is driven through 1 F while 1 TH inductors close
the loop for the operating point. The section is held in ph1 and then in ph2
(switch gates at DC levels) and drives the next section, or the 2 pF pin load
after the bilinear section. The worse of the two phases is printed.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ORDER = ["lq2", "hq", "lq1", "bl"]
FIGURES = {("lq2", 1): "pm_lq2a_deg", ("lq2", 2): "pm_lq2b_deg",
           ("hq", 1): "pm_hq1_deg", ("hq", 2): "pm_hq2_deg",
           ("lq1", 1): "pm_lq1a_deg", ("lq1", 2): "pm_lq1b_deg",
           ("bl", 1): "pm_bl_deg"}
BL_CODES = [16, 0, 31]
PHASES = {"ph1": (1, 0), "ph2": (0, 1)}


DRAWN_LOOPS = {1: ("vg1", "v1"), 2: ("vg2", "out")}
PAIR_WIDTH = 60.0          # input device of cells/ota.spice, all fingers


def subckt_text(name, netlist=""):
    """A section's subcircuit, from the signoff netlist where it is drawn, else its schematic."""
    pattern = rf"^\.subckt sec_{name}\b.*?^\.ends\b[^\n]*$"
    match = re.search(pattern, netlist, re.M | re.S | re.I)
    if match:
        return match.group(0), True
    text = (ROOT / "cells" / f"sec_{name}.spice").read_text()
    match = re.search(pattern, text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"pm: no subcircuit sec_{name} in cells/sec_{name}.spice")
    return match.group(0), False


def opened(name, index, netlist=""):
    """The section with OTA `index` opened at its inverting input (new port brk). In a
    drawn section the input device's gates alone move to brk, so the virtual-ground
    wiring and switch junctions stay on the loop."""
    body, drawn = subckt_text(name, netlist)
    lines = body.splitlines()
    header = lines[0].split()
    new_name = f"sec_{name}_open{index}"
    header[1] = new_name
    header.append("brk")
    out = [" ".join(header)]
    if drawn:
        vg, amp_out = DRAWN_LOOPS[index]
        width = 0.0
    else:
        vg = amp_out = None
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            out.append(f"lopen_out {amp_out} brk 1T")
            out.append(f"lopen_vg {vg} brk 1T")
            out.append(f".ends {new_name}")
            continue
        if drawn and len(words) > 5 and words[0][0] in "xX" and "fet" in words[5] and words[2] == vg:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if words[5] != "sky130_fd_pr__nfet_01v8_lvt" or float(sizes.get("l", 0)) != 5.0:
                raise SystemExit(f"pm: a gate on {vg} of sec_{name} that is not the input pair: {line}")
            width += float(sizes["w"])
            words[2] = "brk"
            line = " ".join(words)
        elif not drawn and words and words[0] == f"xota{index}":
            if "ota" not in words and "ota_trim" not in words:
                raise SystemExit(f"pm: unexpected OTA line in sec_{name}: {line}")
            vg, amp_out = words[2], words[3]
            words[2] = "brk"
            line = " ".join(words)
        out.append(line)
    if vg is None:
        raise SystemExit(f"pm: no xota{index} in sec_{name}")
    if drawn and abs(width - PAIR_WIDTH) > 0.01:
        raise SystemExit(f"pm: {width:g} um of input gate on {vg} of sec_{name}, expected {PAIR_WIDTH:g}")
    return "\n".join(out) + "\n", vg


def case_lines(tag, name, index, phase, code):
    on1, on2 = PHASES[phase]
    p = f"_{tag}"
    lines = [f"* {tag}: {name} OTA {index} in {phase}" + (f", code {code}" if name == "bl" else "")]
    lines.append(f"xbias{p} vdd nt{p} pb{p} pc{p} nc{p} vdd 0 bias")
    levels = {"ph1": on1, "ph1e": on1, "ph2": on2, "ph2e": on2}
    for line_name, level in levels.items():
        lines.append(f"v{line_name}{p} {line_name}{p} 0 {{{level}*vdd}}")
        lines.append(f"v{line_name}b{p} {line_name}b{p} 0 {{{1 - level}*vdd}}")
    lines.append(f"vrst{p} rst{p} 0 0")
    lines.append(f"vrstb{p} rstb{p} 0 {{vdd}}")
    lines.append(f"rin{p} vcm in{p} 10k")
    phases = " ".join(f"{n}{p}" for n in "ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb".split())
    bias = f"nt{p} pb{p} pc{p} nc{p}"
    if name == "bl":
        lines.append(f"xsut{p} in{p} out{p} vcm {phases} rst{p} rstb{p} {bias} fa{p} fb{p} dref{p} "
                     f"vdd 0 brk{p} sec_bl_open{index}")
        bits = [(code >> bit) & 1 for bit in range(5)]
        trims = []
        for bit, value in enumerate(bits):
            lines.append(f"vt{bit}{p} t{bit}{p} 0 {{{value}*vdd}}")
            trims.append(f"t{bit}{p}")
        lines.append(f"xdac{p} {' '.join(trims)} dref{p} fa{p} fb{p} nc{p} vdd vdd 0 trimdac")
        lines.append(f"cload{p} out{p} 0 2p")
    else:
        following = ORDER[ORDER.index(name) + 1]
        lines.append(f"xsut{p} in{p} out{p} vcm {phases} rst{p} rstb{p} {bias} vdd 0 brk{p} "
                     f"sec_{name}_open{index}")
        extra = f" fa2{p} fb2{p} dref2{p}" if following == "bl" else ""
        if following == "bl":
            lines.append(f"xmdload{p} dref2{p} dref2{p} vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=20 "
                         "ad=0.319 as=0.319 pd=2.78 ps=2.78")
        lines.append(f"xnext{p} out{p} next{p} vcm {phases} rst{p} rstb{p} {bias}{extra} vdd 0 "
                     f"sec_{following}")
    lines.append(f"cinj{p} brk{p} src{p} 1")
    lines.append(f"vinj{p} src{p} 0 dc 0 ac 1")
    return lines


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def cases():
    every = []
    for (name, index) in FIGURES:
        for code in (BL_CODES if name == "bl" else [None]):
            for phase in PHASES:
                tag = f"{name}{index}{phase}" + (f"c{code}" if code is not None else "")
                every.append((tag, name, index, phase, code))
    return every


def build_deck(case, header, netlist_path):
    tag, name, index, phase, code = case
    netlist = pathlib.Path(netlist_path).read_text()
    text, vg = opened(name, index, netlist)
    deck = [f"* phase margin, {tag}", f".include {header}", f".include {netlist_path}"]
    for section in ORDER:
        body, drawn = subckt_text(section, netlist)
        if not drawn:
            deck.append(body)
    deck.append(text)
    deck.append("vsup vdd 0 {vdd}")
    deck.append("vcm vcm 0 {vdd/2}")
    deck.extend(case_lines(*case))
    deck += [".control", "set num_threads=1", "ac dec 40 10 100meg",
             f"let loop = -v(xsut_{tag}.{vg})/v(brk_{tag})",
             "let mag = db(loop)",
             "let phase = 180/pi*cph(loop)",
             f"meas ac ugf_{tag} when mag=0 fall=1",
             f"meas ac phase_{tag} find phase when mag=0 fall=1",
             f"meas ac dc_{tag} find mag at=10",
             ".endc", ".end"]
    return "\n".join(deck) + "\n"


def run_cases(selected, header, netlist, workdir):
    """Each case in its own deck; prints every margin and returns the worst a loop."""
    (workdir / ".spiceinit").write_text(SPICEINIT)
    worst = {}
    for case in selected:
        tag, name, index, phase, code = case
        deck = workdir / f"pm_{tag}.sp"
        deck.write_text(build_deck(case, header, netlist))
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (workdir / f"pm_{tag}.log").write_text(log)
        if run.returncode != 0:
            raise SystemExit(f"pm: ngspice failed on {tag}, see {workdir / f'pm_{tag}.log'}")
        margin = 180.0 + value(log, f"phase_{tag}")
        print(f"pm_{tag}_deg = {margin:.2f}")
        print(f"ugf_{tag}_khz = {value(log, f'ugf_{tag}') / 1e3:.1f}")
        print(f"loop10hz_{tag}_db = {value(log, f'dc_{tag}'):.1f}")
        worst[(name, index)] = min(worst.get((name, index), 1e9), margin)
    return worst


def value(log, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not match:
        raise SystemExit(f"pm: no value for {name} in the ngspice log")
    return float(match.group(1))


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise SystemExit("pm: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    worst = run_cases(cases(), header, netlist, workdir)
    for key, figure in FIGURES.items():
        print(f"{figure} = {worst[key]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
