import csv
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = Path("/usr/local/lib/libngspice.so")

spec = importlib.util.spec_from_file_location("trim_procedure", ROOT / "trim" / "trim.py")
procedure = importlib.util.module_from_spec(spec)
spec.loader.exec_module(procedure)

VCM = 0.9


def residual_table(column):
    with open(CASES / "trim_residuals.csv") as handle:
        return {int(row["code"]): row[column] for row in csv.DictReader(handle)}


class TableSpice:
    """Stands in for the ngspice session: every read of v(out) returns vcm plus the table's
    residual for the code last set through the trim sources, printed as text."""

    def __init__(self, table):
        self.table = table
        self.bits = [0] * procedure.BITS
        self.reads = []

    @property
    def code(self):
        return sum(bit << index for index, bit in enumerate(self.bits))

    def command(self, text):
        alter = re.match(r"alter vt(\d) dc = (\d)", text)
        if alter:
            self.bits[int(alter.group(1))] = int(alter.group(2))
            return []
        meas = re.match(r"meas tran (\S+) find v\((\w+)\) at=(\S+)", text)
        if meas:
            name, node = meas.group(1), meas.group(2)
            if node == "vcm":
                return [f"stdout {name}          =  {VCM:.6e}"]
            entry = self.table[self.code].strip()
            self.reads.append(self.code)
            if entry == "":
                return []
            if entry == "failed":
                return [f"stderr Error: measure  {name}  FIND(FIND) : out of interval",
                        f"stderr  meas tran {name} find v(out) at={meas.group(3)} failed!"]
            try:
                value = f"{VCM + float(entry) * 1e-3:.6e}"
            except ValueError:
                value = entry
            return [f"stdout {name}          =  {value}"]
        return []

    checked = command


def run_table(column):
    spice = TableSpice(residual_table(column))
    bench = procedure.FilterBench(spice, "unused.sp", procedure.stop_time())
    lines = []
    code, readings, results = procedure.trim(bench, report=lines.append)
    return code, readings, results, spice


# SEARCH

@pytest.mark.parametrize("column, expected", [("pair_low", 18), ("pair_high", 19)])
def test_keeps_the_smaller_of_final_code_and_neighbour(column, expected):
    code, readings, results, spice = run_table(column)
    assert code == expected
    assert set(readings) == {16, 24, 20, 18, 19}
    assert abs(readings[code]) == min(abs(readings[18]), abs(readings[19]))
    summary = procedure.summary(code, readings, results)
    assert summary["code"] == expected
    assert summary["pretrim_mv"] == pytest.approx(readings[16] * 1e3)
    assert summary["offset_mv"] == pytest.approx(abs(readings[expected]) * 1e3)


@pytest.mark.parametrize("below, above, expected", [
    (-0.3, 0.9, 17),
    (-0.9, 0.3, 18),
    (-0.6, 0.6, 17),
])
def test_neighbour_comparison_in_both_orders(below, above, expected):
    values = {code: (-5.0 if code < 17 else 5.0) for code in range(32)}
    values.update({17: below, 18: above})
    code, readings = procedure.binary_search(lambda code: values[code] * 1e-3)
    assert code == expected
    assert set(readings) == {16, 24, 20, 18, 17}


@pytest.mark.parametrize("sign, expected", [(1.0, 0), (-1.0, 31)])
def test_offset_out_of_reach_ends_at_the_rail(sign, expected):
    code, readings = procedure.binary_search(lambda code: sign * 30e-3)
    assert code == expected
    assert expected in readings


def test_each_code_is_measured_once():
    calls = []

    def measure(code):
        calls.append(code)
        return (code - 18.25) * 1.2e-3

    code, readings = procedure.binary_search(measure)
    assert code == 18
    assert sorted(calls) == sorted(set(calls))
    assert calls == [16, 24, 20, 18, 19]
    assert readings == {c: (c - 18.25) * 1.2e-3 for c in calls}


def line_cases():
    with open(CASES / "trim_lines.csv") as handle:
        return [pytest.param(float(row["offset_mv"]), float(row["slope_mv"]), int(row["code"]),
                             id=row["name"]) for row in csv.DictReader(handle)]


@pytest.mark.parametrize("offset_mv, slope_mv, expected", line_cases())
def test_residual_line_lands_on_known_code(offset_mv, slope_mv, expected):
    def residual(code, sign=1.0, gain=1.0):
        return (offset_mv + sign * gain * slope_mv * (code - 15.5)) * 1e-3

    code, readings = procedure.binary_search(residual)
    assert code == expected
    assert abs(residual(code)) <= slope_mv * 0.5e-3 + 1e-12 or code in (0, 31)
    if 0 < expected < 31:
        flipped, _ = procedure.binary_search(lambda c: residual(c, sign=-1.0))
        doubled, _ = procedure.binary_search(lambda c: residual(c, gain=2.0))
        halved, _ = procedure.binary_search(lambda c: residual(c, gain=0.5))
        assert expected not in (flipped, doubled, halved)


# MEASUREMENT VALIDATION

@pytest.mark.parametrize("column, code, words", [
    ("missing", 20, "missing"),
    ("failed", 24, "failed"),
    ("garbled", 18, "does not parse"),
    ("nan", 20, "not finite"),
    ("infinite", 16, "not finite"),
])
def test_bad_measurement_fails_naming_the_code(column, code, words):
    with pytest.raises(procedure.TrimError) as error:
        run_table(column)
    message = str(error.value)
    assert f"code {code}" in message
    assert words in message


def test_parse_value_matches_whole_names_only():
    lines = ["stdout off_c17_out0 = 9.1e-01", "stdout off_c1_out0          =  8.9e-01 from= 1e-3"]
    assert procedure.parse_value(lines, "off_c1_out0", "code 1") == pytest.approx(0.89)
    assert procedure.parse_value(lines, "off_c17_out0", "code 17") == pytest.approx(0.91)
    with pytest.raises(procedure.TrimError, match="code 7: measurement off_c7_out0 is missing"):
        procedure.parse_value(lines, "off_c7_out0", "code 7")


def test_no_such_vector_fails():
    lines = ["stderr Error: no such vector off_c8_out3"]
    with pytest.raises(procedure.TrimError, match="code 8.*failed"):
        procedure.parse_value(lines, "off_c8_out3", "code 8")


def test_reads_sit_just_before_clock_rises():
    times = procedure.read_times(5.0202e-3)
    assert len(times) == procedure.READ_PERIODS
    for instant in times:
        edge = instant + procedure.READ_LEAD
        cycles = (edge - procedure.CLOCK_RISE) / procedure.CLOCK_PERIOD
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    assert times[0] >= 5.0202e-3
    assert times[0] - procedure.CLOCK_PERIOD < 5.0202e-3


# STAND-IN CIRCUIT THROUGH THE REAL DRIVER

def standin_offset_mv(code, vdd, temp):
    """Node solution of tests/cases/trim_standin.spice with the bench's source resistors."""
    roff = 2.4e6 * (1 + 2e-3 * (temp - 27))
    matrix = np.array([[1 / 1e3 + 1 / 10e3, -1 / 10e3], [-1 / 10e3, 1 / 10e3 + 1 / roff]])
    drive = np.array([vdd / 2 / 1e3, 0.0])
    for bit in range(5):
        conductance = 1 / (15e6 / 2 ** bit + 1e3)
        matrix[1, 1] += conductance
        drive[1] += ((code >> bit) & 1) * vdd * conductance
    vcm, node = np.linalg.solve(matrix, drive)
    return (node - vcm) * 1e3


def run_standin(tmp_path, netlist):
    environment = dict(os.environ,
                       SIGNOFF_HEADER=str(CASES / "trim_header.spice"),
                       SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(ROOT / "trim" / "trim.py"), "--top"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_standin_circuit_trims_to_expected_code(tmp_path):
    result = run_standin(tmp_path, CASES / "trim_standin.spice")
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))

    offsets = [standin_offset_mv(code, 1.8, 27) for code in range(32)]
    best = min(range(32), key=lambda code: abs(offsets[code]))
    assert best == 19
    assert int(figures["code"]) == best
    assert float(figures["pretrim_mv"]) == pytest.approx(offsets[16], abs=0.02)

    # Reads right after the enable settle are exact, the others carry the stand-in's
    # single-pole lag behind the supply step.
    for temp in procedure.CHECK_TEMPS:
        for vdd in procedure.CHECK_SUPPLIES:
            tag = f"t{temp}_v{round(vdd * 100)}".replace("-", "m")
            expected = standin_offset_mv(best, vdd, temp)
            tolerance = 0.02 if vdd == procedure.CHECK_SUPPLIES[0] else 0.3
            assert float(figures[f"res_{tag}_mv"]) == pytest.approx(expected, abs=tolerance)

    residuals = [float(value) for name, value in figures.items() if name.startswith("res_")]
    assert float(figures["offset_mv"]) == pytest.approx(max(map(abs, residuals)), abs=1e-3)
    assert (tmp_path / "trim.log").read_text().count("TEMP = 85") >= 1


def test_failed_simulation_exits_nonzero(tmp_path):
    result = run_standin(tmp_path, CASES / "trim_cells.spice")
    assert result.returncode != 0
    assert "trim:" in result.stderr
