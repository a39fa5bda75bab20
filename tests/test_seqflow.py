import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import seqflow  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ROUTE LOG

def test_route_log_gives_last_counts():
    log = case("seqflow_route.log")
    assert seqflow.drt_violations(log) == 1
    assert seqflow.antenna_violations(log) == 2


def test_route_log_cut_before_completion_fails():
    log = case("seqflow_route.log")
    with pytest.raises(seqflow.BenchError):
        seqflow.drt_violations(log[:log.index("[INFO DRT-0198]")])


def test_route_log_without_counts_fails():
    with pytest.raises(seqflow.BenchError):
        seqflow.drt_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(seqflow.BenchError):
        seqflow.antenna_violations("[INFO GRT-0012] Found 0 antenna violations.\n")


# KLAYOUT DRC

def test_drc_report_counts_items():
    assert seqflow.klayout_violations(case("seqflow_drc.lyrdb")) == 2


@pytest.mark.parametrize("text", ["", "<report-database>\n <items>\n  <item>", "<report-database/>"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(seqflow.BenchError):
        seqflow.klayout_violations(text)


# TIMING

def test_slacks_read():
    assert seqflow.slacks(case("seqflow_sta.log")) == {"setup": 7499.1833, "hold": 0.1025}


@pytest.mark.parametrize("text", [
    "slack setup 7499.1833\n",
    "slack setup 7499.1833\nslack hold nan\n",
    "slack setup 7499.1833\nslack hold 0.10.2\n",
    "slack setup 7499.1833\nslack hold 0.1\nslack hold 0.2\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(seqflow.BenchError):
        seqflow.slacks(text)


def test_flow_libraries():
    log = "read_liberty -corner slow /pdk/ss.lib\nread_liberty -corner fast /pdk/ff.lib\nread_db x.odb\n"
    assert seqflow.flow_libraries(log) == {"slow": "/pdk/ss.lib", "fast": "/pdk/ff.lib"}
    with pytest.raises(seqflow.BenchError):
        seqflow.flow_libraries("read_db x.odb\n")
