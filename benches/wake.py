#!/usr/bin/env python3
"""Wake-up of the whole filter: enable rising to every OTA tail current within 5%.

Each OTA's tail is probed device by device. The drawn high-Q biquad arrives flat and
renumbered in the signoff netlist, so its tail devices are found there by their nets.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SECTIONS = ["sec_lq2", "sec_hq", "sec_lq1", "sec_bl"]
OTAS = [("lq2a", "xlq2", 1), ("lq2b", "xlq2", 2), ("hq1", "xhq", 1), ("hq2", "xhq", 2),
        ("lq1a", "xlq1", 1), ("lq1b", "xlq1", 2), ("bl", "xbl", 1)]
TAIL_UNITS = 4
NFET = "sky130_fd_pr__nfet_01v8"
EN_RISE = "20u"
FINAL = ("900u", "1m")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def subckts(text):
    return {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}


def drawn_tails(netlist, section, index):
    """Every tail unit of OTA `index` in a flat extracted section. Extraction may name either
    end the drain; the probe reads the same current either way."""
    match = re.search(rf"^\.subckt {section}\b.*?^\.ends\b", netlist, re.M | re.S | re.I)
    tail = f"xota{index}_tail"
    found = []
    for line in match.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and words[5] == NFET and words[2] == "nt":
            if tail in (words[1], words[3]) and "vss" in (words[1], words[3]):
                found.append(words[0].lower())
    if len(found) != TAIL_UNITS:
        raise SystemExit(f"wake: {len(found)} tail devices of xota{index} in the drawn {section}, "
                         f"expected {TAIL_UNITS}")
    return found


def tail_terms(netlist, drawn, instance, index):
    if f"sec_{instance[1:]}" in drawn:
        return [f"@m.xdut.{instance}.{device}.m{NFET}[id]"
                for device in drawn_tails(netlist, f"sec_{instance[1:]}", index)]
    if instance == "xbl":
        # The output OTA's tail is one set of strings; the top device carries all of it.
        return [f"@m.xdut.{instance}.xota{index}.xmtailc.m{NFET}_lvt[id]"]
    return [f"@m.xdut.{instance}.xota{index}.xmtail{unit}.m{NFET}[id]"
            for unit in range(1, TAIL_UNITS + 1)]


def deck(header, netlist_path):
    netlist = pathlib.Path(netlist_path).read_text()
    drawn = subckts(netlist)
    lines = ["* wake-up of the whole filter", f".include {header}", f".include {netlist_path}"]
    for section in SECTIONS:
        if section not in drawn:
            lines.append((ROOT / "cells" / f"{section}.spice").read_text())
    lines.append((ROOT / "cells" / "livbessel.spice").read_text())
    lines.append(f".param ten={EN_RISE} code=16")
    for name in ("drive.inc", "clock_edges.inc"):
        lines.append((ROOT / "benches" / name).read_text().replace("$ROOT", str(ROOT)))
    lines += ["xdut in out vcm clk en trim4 trim3 trim2 trim1 trim0 vdd 0 livbessel",
              "vin inx 0 {vdd/2}",
              # The 1 Tohm shunt on every node (1 pA at 1 V) lets the initial operating point
              # of the one-stack DAC converge without a failed gmin step at tt, and gmin
              # 1e-11 (10 pA at 1 V a junction) does the same at ff, 1.62 V, 85 C. The
              # trimdac bench runs the same two options.
              ".option klu method=gear gmin=1e-11 rshunt=1e12",
              "",
              ".control",
              "set num_threads=1"]

    sums = [(tag, tail_terms(netlist, drawn, instance, index)) for tag, instance, index in OTAS]
    sums.append(("dac", [f"@m.xdut.xdac.xma.x4.m{NFET}[id]", f"@m.xdut.xdac.xmb.x4.m{NFET}[id]"]))
    probes = [probe for _, terms in sums for probe in terms]
    for start in range(0, len(probes), 6):
        lines.append("save " + " ".join(probes[start:start + 6]))
    lines += ["save v(xdut.rst) v(vdd)", "tran 2.5u " + FINAL[1], "rusage everything"]

    for tag, terms in sums:
        total = " + ".join(terms)
        lines += [f"let i_{tag} = {total}",
                  f"meas tran final_{tag} avg i_{tag} from={FINAL[0]} to={FINAL[1]}",
                  f"let err_{tag} = abs(i_{tag}/final_{tag} - 1)",
                  f"meas tran settle_{tag} when err_{tag}=0.05 cross=last",
                  f"let wake_{tag}_us = (settle_{tag} - {EN_RISE})*1e6",
                  f"let final_{tag}_ua = final_{tag}*1e6"]
    lines.append(f"let wake_us = wake_{OTAS[0][0]}_us")
    for tag, _, _ in OTAS[1:]:
        lines += [f"if wake_{tag}_us > wake_us", f"  let wake_us = wake_{tag}_us", "end"]
    for tag, _ in sums:
        lines.append(f"print wake_{tag}_us final_{tag}_ua")
    lines += ["meas tran release when v(xdut.rst)=0.5*v(vdd) fall=1",
              f"let release_us = (release - {EN_RISE})*1e6",
              "print wake_us release_us", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise SystemExit("wake: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "wake.sp").write_text(deck(header, netlist))

    run = subprocess.run(["ngspice", "-b", "wake.sp"], cwd=workdir, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (workdir / "wake.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"\s*error\b", line, re.I) or "failed" in line.lower() or "aborted" in line.lower()]
    if run.returncode != 0 or errors:
        raise SystemExit(f"wake: ngspice failed, see {workdir / 'wake.log'}: {errors[:1]}")

    figures = re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
    names = {name for name, _ in figures}
    if "wake_us" not in names or "release_us" not in names:
        raise SystemExit(f"wake: no wake_us or release_us in {workdir / 'wake.log'}")
    for name, value in figures:
        if name.startswith(("wake_", "final_", "release")):
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
