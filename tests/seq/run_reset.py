#!/usr/bin/env python3
"""Run the sequencer reset test on the RTL and on the synthesised gate netlist."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BUILD = os.path.join(ROOT, "build", "seq")
BENCH = os.path.join(ROOT, "tests", "seq", "reset_test.sv")
RTL = os.path.join(ROOT, "rtl", "livbessel_seq.sv")
GATES = os.path.join(BUILD, "livbessel_seq.v")
FIGURES = ("unknown_outputs", "sequence_errors")


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    folder = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    return [os.path.join(folder, "primitives.v"), os.path.join(folder, "sky130_fd_sc_hd.v")]


def simulate(name, sources, defines):
    for path in sources:
        if not os.path.isfile(path):
            raise RuntimeError(f"{name}: missing {path}")
    image = os.path.join(BUILD, f"reset_{name}.vvp")
    compile_command = ["iverilog", "-g2012", "-o", image] + [f"-D{d}" for d in defines] + sources
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    sys.stderr.write("".join(f"{name}: {line}\n" for line in result.stdout.splitlines()))
    if result.returncode != 0:
        raise RuntimeError(f"{name}: vvp failed\n{result.stderr}")

    values = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure} = (\d+)\s*$", result.stdout, flags=re.M)
        if len(found) != 1:
            raise RuntimeError(f"{name}: no single result line for {figure}")
        values[figure] = int(found[0])
    return values


def instances_verilog(path):
    text = open(path).read()
    return sorted(re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\(", text, flags=re.M))


def instances_spice(path):
    """Kit cells of the livbessel_seq subcircuit in the netlist that signoff simulates."""
    cells, inside = [], False
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include":
            included = words[1].strip("'\"")
            cells += instances_spice(os.path.join(os.path.dirname(path), included))
        elif words[0].lower() == ".subckt":
            inside = words[1] == "livbessel_seq"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_hd__"):
            cells.append(words[-1])
    return sorted(cells)


def check_same_netlist():
    """The gate netlist run in Icarus must hold the cells of the SPICE netlist in the circuit."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.path.isfile(header):
        raise RuntimeError("SIGNOFF_HEADER is set but missing")
    spice = instances_spice(netlist)
    verilog = sorted(cell for cell, _ in instances_verilog(GATES))
    if not spice or spice != verilog:
        raise RuntimeError(f"gate netlist and simulated netlist differ: {verilog} against {spice}")
    with open(header) as corner:
        first = corner.readline().strip()
    sys.stderr.write(f"checked against {len(spice)} cells of the simulated netlist ({first})\n")


def main():
    try:
        check_same_netlist()
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} not found")
        os.makedirs(BUILD, exist_ok=True)
        runs = {
            "rtl": simulate("rtl", [BENCH, RTL], []),
            "gates": simulate("gates", [BENCH, GATES] + cell_models(), ["FUNCTIONAL", "UNIT_DELAY=#1"]),
        }
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test could not run: {error}", file=sys.stderr)
        return 1

    for figure in FIGURES:
        for name, run in runs.items():
            print(f"{figure}_{name} = {run[figure]}")
        print(f"{figure} = {sum(run[figure] for run in runs.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
