#!/usr/bin/env python3
"""Phase margin of the two OTAs of the drawn high-Q biquad, on its extracted netlist.

Each loop is opened at the gates of the inverting input device alone, so the drawn
virtual-ground node keeps its wiring and switch junctions. The section is loaded by
the next section's schematic, as in benches/pm.py.
"""

import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pm  # noqa: E402


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        raise SystemExit("pm_core: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not re.search(r"^\.subckt sec_hq\b", pathlib.Path(netlist).read_text(), re.M | re.I):
        raise SystemExit("pm_core: no subcircuit sec_hq in the extracted netlist")

    worst = pm.run_cases([case for case in pm.cases() if case[1] == "hq"], header, netlist, workdir)
    print(f"pm_hq1_deg = {worst[('hq', 1)]:.2f}")
    print(f"pm_hq2_deg = {worst[('hq', 2)]:.2f}")
    print(f"pm_deg = {min(worst.values()):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
