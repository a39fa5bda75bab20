import csv
import math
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
        self.sessions = []
        self.closed = 0

    @property
    def code(self):
        return sum(bit << index for index, bit in enumerate(self.bits))

    def command(self, text):
        if text.startswith("source "):
            self.sessions.append([])
        if self.sessions:
            self.sessions[-1].append(text)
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

    def close(self):
        self.closed += 1


class SettlingSpice(TableSpice):
    """Stands in for the ngspice session with an output that settles through one pole: each
    code change inside a transient leaves `swing` times the change of the settled residual,
    decaying with `tau`. A swing of +1 approaches from the old level, -1 from the far side."""

    def __init__(self, residual, swing=1.0, tau=procedure.BILINEAR_TAU):
        super().__init__({})
        self.residual = residual
        self.swing = swing
        self.tau = tau
        self.now = 0.0
        self.running = False
        self.changes = []
        self.instants = []

    def command(self, text):
        if text.startswith("source "):
            self.running = False
            self.changes = []
            self.now = 0.0
        stop = re.match(r"stop when time > (\S+)", text)
        if stop:
            self.now = float(stop.group(1))
        if text.startswith("tran "):
            self.running = True
        alter = re.match(r"alter vt(\d) dc = (\d)", text)
        if alter:
            before = self.code
            self.bits[int(alter.group(1))] = int(alter.group(2))
            if self.running and self.code != before:
                self.changes.append((self.now, self.residual(before) - self.residual(self.code)))
            return []
        meas = re.match(r"meas tran (\S+) find v\((\w+)\) at=(\S+)", text)
        if meas and meas.group(2) == "out":
            instant = float(meas.group(3))
            left = sum(step * math.exp(-(instant - at) / self.tau) for at, step in self.changes)
            self.reads.append(self.code)
            self.instants.append((self.code, instant))
            return [f"stdout {meas.group(1)} = {VCM + self.residual(self.code) + self.swing * left:.9e}"]
        return super().command(text)

    checked = command


def run_settling(residual, swing=1.0, tau=procedure.BILINEAR_TAU):
    spice = SettlingSpice(residual, swing, tau)
    bench = procedure.FilterBench(lambda: spice, "unused.sp", procedure.stop_time())
    lines = []
    code, readings, results = procedure.trim(bench, report=lines.append)
    return code, readings, lines, spice


def run_table(column):
    spice = TableSpice(residual_table(column))
    bench = procedure.FilterBench(lambda: spice, "unused.sp", procedure.stop_time())
    lines = []
    code, readings, results = procedure.trim(bench, report=lines.append)
    return code, readings, results, spice


# SEARCH

# Code 24 lies 6.9 mV out in pair_low, past the bound at its early read, and 6.3 mV in
# pair_high, inside it.
@pytest.mark.parametrize("column, expected, full", [("pair_low", 18, {16, 20, 18, 19}),
                                                    ("pair_high", 19, {16, 24, 20, 18, 19})])
def test_keeps_the_smaller_of_final_code_and_neighbour(column, expected, full):
    code, readings, results, spice = run_table(column)
    assert code == expected
    assert set(readings) == full
    assert set(spice.reads) == {16, 24, 20, 18, 19}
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


# EARLY SIGN DECISIONS

def test_far_trial_is_decided_early_and_near_trial_waits():
    code, readings, lines, spice = run_settling(lambda code: (code - 4.25) * 1.2e-3)
    assert code == 4
    reads = {}
    for trial, instant in spice.instants:
        reads.setdefault(trial, []).append(instant)

    # Code 8 lies 4.5 mV out, beyond twice the 3.5 mV that the 8-code change leaves at 0.5 ms.
    changed = reads[16][-1] + procedure.MARGIN
    assert len(reads[8]) == procedure.READ_PERIODS
    assert reads[8][0] == pytest.approx(procedure.read_times(changed + procedure.SETTLE_CODE_LEAST)[0])
    assert 8 not in readings
    assert "off_c8_mv = 7.3150" in lines

    # Code 4 lies 0.3 mV out and waits for the full settle of both changes.
    early, full = reads[4][:procedure.READ_PERIODS], reads[4][procedure.READ_PERIODS:2 * procedure.READ_PERIODS]
    assert early[0] == pytest.approx(procedure.read_times(reads[8][-1] + procedure.MARGIN + procedure.SETTLE_CODE_LEAST)[0])
    left = (8 * math.exp(-(full[0] - changed) / procedure.BILINEAR_TAU)
            + 4 * math.exp(-(full[0] - reads[8][-1]) / procedure.BILINEAR_TAU)) * procedure.STEP_BOUND
    assert left <= procedure.RESOLUTION * (1 + 1e-9)
    assert readings[4] == pytest.approx(-0.3e-3, abs=procedure.RESOLUTION)

    # The LSB trial and the final pair are always full reads.
    assert set(readings) == {16, 4, 6, 5}
    assert len(reads[5]) == procedure.READ_PERIODS


def test_early_read_of_a_code_without_change_waits():
    spice = SettlingSpice(lambda code: 30e-3)
    bench = procedure.FilterBench(lambda: spice, "unused.sp", procedure.stop_time())
    bench.start(procedure.TRIM_TEMP, procedure.TRIM_VDD, 16)
    assert bench.read_early("first", "code 16") is None
    assert spice.reads == []
    bench.read("first", "code 16")
    bench.set_code(24)
    assert bench.read_early("second", "code 24") == pytest.approx(30e-3)
    bench.close()


@pytest.mark.parametrize("offset, left", [(1e-3, 0.2e-3), (-1e-3, 0.2e-3), (5e-3, 2.4e-3), (-0.2e-3, 0.0)])
def test_certain_sign_holds_for_every_read_within_the_bound(offset, left):
    certain = procedure.sign_is_certain(offset, left)
    assert certain == (abs(offset) > procedure.SIGN_MARGIN * (left + procedure.RESOLUTION))
    if certain:
        # The farthest settled level the bound allows, and a full read of it off by the resolution.
        worst = offset - math.copysign(left + procedure.RESOLUTION, offset)
        full = worst - math.copysign(procedure.RESOLUTION, offset)
        assert full * offset > 0


def wrong_early_decisions(slope, swing, tau=procedure.BILINEAR_TAU):
    """Run a sweep of residual lines through the settling stand-in. Returns how many codes were
    decided early, and the lines on which an early decision, or the chosen code outside a tie
    within the resolution, differs from settled reads."""
    decided, wrong = 0, []
    for offset in np.arange(-3.0, 35.0, 0.37):
        def residual(code):
            return (code - offset) * slope

        code, readings, lines, spice = run_settling(residual, swing, tau)
        figures = dict(line.split(" = ") for line in lines)
        for trial in set(spice.reads) - set(readings):
            decided += 1
            early = float(figures[f"off_c{trial}_mv"]) * 1e-3
            if early * residual(trial) <= 0 or abs(residual(trial)) <= procedure.RESOLUTION:
                wrong.append(offset)
        settled, _ = procedure.binary_search(residual)
        if code != settled and abs(abs(residual(code)) - abs(residual(settled))) > 2 * procedure.RESOLUTION:
            wrong.append(offset)
    return decided, wrong


@pytest.mark.parametrize("swing", [1.0, -1.0])
@pytest.mark.parametrize("slope", [0.9e-3, procedure.STEP_BOUND])
def test_no_wrong_early_decision_within_the_bound(swing, slope):
    # A swing of -1 approaches from the far side, the worst case that the bound allows.
    decided, wrong = wrong_early_decisions(slope, swing)
    assert decided > 30
    assert wrong == []


def test_slow_pole_outside_the_bound_is_caught():
    # A pole three times slower than BILINEAR_TAU is beyond the margin, and the sweep must
    # then find a wrong decision, or the test above could not see one.
    decided, wrong = wrong_early_decisions(procedure.STEP_BOUND, -1.0, 3 * procedure.BILINEAR_TAU)
    assert wrong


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


# SESSIONS AND SCHEDULE

def test_every_check_point_gets_a_fresh_session():
    code, readings, results, spice = run_table("pair_low")
    points = [(temp, vdd) for temp in procedure.CHECK_TEMPS for vdd in procedure.CHECK_SUPPLIES]
    assert points[0] == (procedure.TRIM_TEMP, procedure.TRIM_VDD)
    assert len(spice.sessions) == len(points)
    assert spice.closed == len(spice.sessions)
    for session, (temp, vdd) in zip(spice.sessions, points):
        assert session[0] == "source unused.sp"
        assert f"option temp={temp}" in session
        assert f"alter vsup dc = {vdd}" in session
        assert sum(command.startswith("alter vsup") for command in session) == 1
        assert sum(command.startswith("tran ") for command in session) == 1
        assert "reset" not in session
        assert session.index(f"option temp={temp}") < session.index(next(
            command for command in session if command.startswith("tran ")))
    search = spice.sessions[0]
    assert sum(command.startswith("resume") for command in search) >= len(readings)


def test_first_stop_message_passes_only_before_the_interruption():
    # ngspice prints these three lines when the first stop of a transient is met.
    paused = ["stderr 3 : condition met: stop  when time > 0.0045945",
              "stderr doAnalyses: Too many iterations without convergence",
              "stderr tran simulation interrupted"]
    assert procedure.check_lines("tran 2.5e-06 0.028", paused) == paused
    with pytest.raises(procedure.TrimError, match="Too many iterations"):
        procedure.check_lines("tran 2.5e-06 0.028", paused[:2])
    with pytest.raises(procedure.TrimError, match="Too many iterations"):
        procedure.check_lines("op", ["stderr doAnalyses: Too many iterations without convergence",
                                     "stdout no such vector"])


def test_session_catches_errors_written_past_ngspice(tmp_path):
    session = procedure.SessionProcess(tmp_path / "trim.log")
    try:
        lines = session.checked("echo reply = 7")
        assert procedure.parse_value(lines, "reply", "echo") == 7
        # The Icarus shim prints its errors on the child's stderr, not through ngspice.
        with open(tmp_path / "trim.stderr", "a") as errors:
            errors.write("Error: time reversal (1e-05->9e-06) in Icarus Shim VPI!\n")
        with pytest.raises(procedure.TrimError, match="time reversal"):
            session.checked("echo next")
        assert session.checked("echo again") == ["stdout again"]
    finally:
        session.close()
    assert "> echo reply = 7" in (tmp_path / "trim.log").read_text()


def test_code_settle_leaves_the_resolution():
    assert procedure.code_settle(0) == 0.0
    previous = 0.0
    for change in (1, 2, 4, 8, 16, 31):
        settle = procedure.code_settle(change)
        assert settle >= previous
        left = change * procedure.STEP_BOUND * math.exp(-settle / procedure.BILINEAR_TAU)
        assert left <= procedure.RESOLUTION * (1 + 1e-9)
        previous = settle
    assert procedure.code_settle(-8) == procedure.code_settle(8)
    assert procedure.code_settle(1) >= procedure.SETTLE_CODE_LEAST
    finer = procedure.code_settle(1, procedure.CHECK_RESOLUTION)
    assert procedure.STEP_BOUND * math.exp(-finer / procedure.BILINEAR_TAU) <= procedure.CHECK_RESOLUTION * (1 + 1e-9)


def test_reads_wait_for_the_code_change():
    spice = TableSpice(residual_table("pair_low"))
    bench = procedure.FilterBench(lambda: spice, "unused.sp", procedure.stop_time())
    bench.start(procedure.TRIM_TEMP, procedure.TRIM_VDD, 16)
    bench.read("first", "code 16")
    changed = bench.time
    bench.set_code(24)
    times = procedure.read_times(max(bench.ready, bench.time))
    assert times[0] >= changed + procedure.code_settle(8)
    bench.read("second", "code 24")

    # The check read of an unchanged code still waits for the finer resolution.
    bench.set_code(24, procedure.CHECK_RESOLUTION)
    times = procedure.read_times(max(bench.ready, bench.time))
    assert times[0] >= changed + procedure.code_settle(8, procedure.CHECK_RESOLUTION)
    bench.close()


def test_cosimulated_top_differs_only_in_the_sequencer():
    def body(name, subckt, sequencer):
        lines = (ROOT / "cells" / name).read_text().splitlines()
        assert lines[0].startswith(f".subckt {subckt} ")
        assert lines[-1] == f".ends {subckt}"
        devices = [line.split("$")[0].split() for line in lines[1:-1] if line.strip() and not line.startswith("*")]
        seq = [words for words in devices if words[0] == "xseq"]
        assert len(seq) == 1 and seq[0][-1] == sequencer
        return lines[0].split()[2:], [words for words in devices if words[0] != "xseq"], seq[0][1:-1]

    kit = body("livbessel.spice", "livbessel", "livbessel_seq")
    cosim = body("livbessel_cosim.spice", procedure.TOP_SUBCKT, "livbessel_seq_cosim")
    assert kit == cosim



def test_drawn_section_comes_from_the_signoff_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sec_hq a b\nr1 a b 1k\n.ends sec_hq\n")
    tops = [ROOT / name for name in procedure.TOPS]
    deck = procedure.bench_deck(header, netlist, tops)
    assert len(re.findall(r"^\.subckt sec_hq\b", deck, re.M)) == 0
    for name in ("sec_lq2", "sec_lq1", "sec_bl", procedure.TOP_SUBCKT):
        assert len(re.findall(rf"^\.subckt {name}\b", deck, re.M)) == 1

    assert re.search(r"^Bin insrc 0 v = v\(vdd\) / 2 \+ 0$", deck, re.M)
    deck = procedure.bench_deck(header, netlist, tops, input_offset=0.015)
    assert re.search(r"^Bin insrc 0 v = v\(vdd\) / 2 \+ 0.015$", deck, re.M)

    netlist.write_text("* no drawn section\n")
    deck = procedure.bench_deck(header, netlist, tops)
    assert len(re.findall(r"^\.subckt sec_hq\b", deck, re.M)) == 1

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
    return subprocess.run([sys.executable, str(ROOT / "trim" / "trim.py"), "--top", "--subckt", "livbessel"],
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

    # Every check point is read after an enable settle at its own supply.
    for temp in procedure.CHECK_TEMPS:
        for vdd in procedure.CHECK_SUPPLIES:
            tag = f"t{temp}_v{round(vdd * 100)}".replace("-", "m")
            expected = standin_offset_mv(best, vdd, temp)
            assert float(figures[f"res_{tag}_mv"]) == pytest.approx(expected, abs=0.02)

    residuals = [float(value) for name, value in figures.items() if name.startswith("res_")]
    assert float(figures["offset_mv"]) == pytest.approx(max(map(abs, residuals)), abs=1e-3)
    assert (tmp_path / "trim.log").read_text().count("TEMP = 85") >= 1


def test_failed_simulation_exits_nonzero(tmp_path):
    result = run_standin(tmp_path, CASES / "trim_cells.spice")
    assert result.returncode != 0
    assert "trim:" in result.stderr
