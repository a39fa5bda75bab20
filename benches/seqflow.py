#!/usr/bin/env python3

import math
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run.sh"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
SDC = ROOT / "flow" / "livbessel_seq.sdc"
DESIGN = "livbessel_seq"
PLATFORM = "sky130hd"
FLOW_MINUTES = 20
STA_MINUTES = 5

# The kit has no view at 1.62 or 1.98 V. 1.60 V is its nearest supply below the range and 1.95 V its
# highest. At each supply this temperature gave the lower slack (against ss_n40C_1v60 and ff_100C_1v95).
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class BenchError(Exception):
    pass


# REPORT PARSING

def drt_violations(log):
    """The detailed router's count after its last pass."""
    counts = list(re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log))
    if not counts:
        raise BenchError("the route log has no violation count (DRT-0199)")
    if log.find("[INFO DRT-0198] Complete detail routing.", counts[-1].end()) < 0:
        raise BenchError("the route log ends before detailed routing completes (DRT-0198)")
    return int(counts[-1].group(1))


def antenna_violations(log):
    """Nets that break the antenna rule in the last check_antennas of the route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not nets:
        raise BenchError("the route log has no antenna check (ANT-0002)")
    return int(nets[-1])


def klayout_violations(lyrdb):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise BenchError(f"the DRC report does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise BenchError("the DRC report has no item list")
    return len(items.findall("item"))


def flow_libraries(log):
    """{corner: Liberty path} as read by the flow's final report step."""
    found = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", log, re.M))
    if not found:
        raise BenchError("the final report log names no Liberty corner")
    return found


def slacks(output):
    """{'setup': ns, 'hold': ns} from flow/slack.tcl."""
    found = {}
    for kind, value in re.findall(r"^slack (setup|hold) (\S+)$", output, re.M):
        if kind in found:
            raise BenchError(f"the timing run printed two {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError:
            raise BenchError(f"unreadable {kind} slack: {value}") from None
        if not math.isfinite(found[kind]):
            raise BenchError(f"unreadable {kind} slack: {value}")
    missing = {"setup", "hold"} - set(found)
    if missing:
        raise BenchError(f"the timing run printed no {' or '.join(sorted(missing))} slack")
    return found


# RUNS

def run(label, command, log_path, minutes, env=None):
    """Run in a session of its own, so that a time-out ends the whole tree it started."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise BenchError(f"{label} timed out after {minutes} min, see {log_path}") from None
    if code != 0:
        raise BenchError(f"{label} exited with {code}, see {log_path}")


def read(path):
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def corner_slacks(run_dir, results, library, corner):
    env = dict(os.environ,
               SEQFLOW_LIBERTY=str(library),
               SEQFLOW_ODB=str(results / "6_final.odb"),
               SEQFLOW_SDC=str(SDC),
               SEQFLOW_SPEF=str(results / "6_final.spef"))
    log_path = run_dir / f"sta_{corner}.log"
    run(f"{corner} timing", ["openroad", "-no_init", "-exit", str(SLACK_SCRIPT)], log_path, STA_MINUTES, env)
    return slacks(read(log_path))


def measure(run_dir):
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    library_dir = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    work = run_dir / "orfs"
    shutil.rmtree(work, ignore_errors=True)

    # FLOW
    run("the flow", ["bash", str(FLOW_SCRIPT), str(work)], run_dir / "flow.log", FLOW_MINUTES)
    stage = pathlib.Path(PLATFORM) / DESIGN / "base"
    results = work / "results" / stage
    logs = work / "logs" / stage
    reports = work / "reports" / stage
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow wrote no {name}")

    # ROUTING AND DRC
    route_log = read(logs / "5_2_route.log")
    figures = {
        "drt_violations": drt_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        "klayout_drc_violations": klayout_violations(read(reports / "6_drc.lyrdb")),
    }
    figures["route_violations"] = sum(figures.values())

    # TIMING
    used = flow_libraries(read(logs / "6_report.log"))
    for corner, name in CORNERS.items():
        library = library_dir / name
        if not library.is_file():
            raise BenchError(f"missing Liberty {library}")
        if corner not in used or pathlib.Path(used[corner]).resolve() != library.resolve():
            raise BenchError(f"the flow's {corner} corner read {used.get(corner)}, not {library}")
        found = corner_slacks(run_dir, results, library, corner)
        figures[f"setup_slack_{corner}_ns"] = found["setup"]
        figures[f"hold_slack_{corner}_ns"] = found["hold"]
        figures[f"slack_{corner}_ns"] = min(found.values())
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("seqflow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        figures = measure(run_dir)
    except BenchError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_min"] = sum(u.ru_utime + u.ru_stime for u in usage) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
