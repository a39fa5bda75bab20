#!/usr/bin/env python3
"""Run the sequencer bench on the RTL and on a gate netlist synthesised from it."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "tests", "seq", "seq_bench.sv")
RTL = os.path.join(ROOT, "rtl", "livbessel_seq.sv")
SYNTH = os.path.join(ROOT, "rtl", "synth.tcl")
FIGURES = ("checks", "failures")
TIMEOUT = 120

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from run_reset import cell_models  # noqa: E402


def read_figures(text, names=FIGURES):
    """Each name must stand on exactly one line of its own, as 'name = integer'."""
    values = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if len(lines) != 1:
            raise RuntimeError(f"{len(lines)} result lines for {name}")
        found = re.fullmatch(rf"{name} = (\d+)\s*", lines[0])
        if not found:
            raise RuntimeError(f"unreadable result line: {lines[0]!r}")
        values[name] = int(found.group(1))
    return values


def synthesise(folder):
    """The netlist is made here from the RTL in this tree, so a patched copy reaches it too."""
    environment = dict(os.environ, SEQ_DIR=folder)
    log = os.path.join(folder, "synth.log")
    command = ["yosys", "-q", "-l", log, "-c", SYNTH]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                            timeout=TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed\n{result.stdout}{result.stderr}")
    netlist = os.path.join(folder, "livbessel_seq.v")
    if not os.path.isfile(netlist):
        raise RuntimeError(f"yosys wrote no {netlist}")
    return netlist


def simulate(name, folder, sources, defines):
    for path in sources:
        if not os.path.isfile(path):
            raise RuntimeError(f"{name}: missing {path}")
    image = os.path.join(folder, f"bench_{name}.vvp")
    command = ["iverilog", "-g2012", "-o", image] + [f"-D{d}" for d in defines] + sources
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", image], cwd=folder, capture_output=True, text=True,
                            timeout=TIMEOUT)
    with open(os.path.join(folder, f"bench_{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    sys.stderr.write("".join(f"{name}: {line}\n" for line in result.stdout.splitlines()))
    if result.returncode != 0:
        raise RuntimeError(f"{name}: vvp failed\n{result.stderr}")

    try:
        values = read_figures(result.stdout)
    except RuntimeError as error:
        raise RuntimeError(f"{name}: {error}") from None
    if values["checks"] == 0:
        raise RuntimeError(f"{name}: the bench made no checks")
    return values


def run(folder):
    for tool in ("yosys", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} not found")
    models = cell_models()
    netlist = synthesise(folder)
    runs = {
        "rtl": simulate("rtl", folder, [BENCH, RTL], []),
        "gates": simulate("gates", folder, [BENCH, netlist] + models,
                          ["FUNCTIONAL", "UNIT_DELAY=#1"]),
    }

    # Stimulus and comparison points follow clk and en alone, so both runs check alike.
    if runs["rtl"]["checks"] != runs["gates"]["checks"]:
        raise RuntimeError(f"check counts differ: {runs['rtl']['checks']} on the RTL, "
                           f"{runs['gates']['checks']} on the gates")
    return runs


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            folder = os.path.abspath(folder)
            os.makedirs(folder, exist_ok=True)
            runs = run(folder)
        else:
            with tempfile.TemporaryDirectory(prefix="seqbench_") as scratch:
                runs = run(scratch)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencer bench could not run: {error}", file=sys.stderr)
        return 1

    for name, values in runs.items():
        print(f"failures_{name} = {values['failures']}")
    print(f"failures = {sum(values['failures'] for values in runs.values())}")
    print(f"checks = {runs['rtl']['checks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
