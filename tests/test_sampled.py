import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sampled  # noqa: E402


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def held_output(times, function):
    """A staircase that changes in ph2 and holds in ph1, as the filter output does."""
    return np.array([function(t) for t in times])


# SAMPLE INSTANTS

def test_samples_fall_just_before_rising_edges():
    times = sampled.sample_times(0.0, 0.2e-3)
    edges = times + sampled.SAMPLE_LEAD
    assert np.allclose((edges - sampled.CLOCK_DELAY) / sampled.PERIOD,
                       np.round((edges - sampled.CLOCK_DELAY) / sampled.PERIOD))
    assert np.all(np.diff(times) == pytest.approx(sampled.PERIOD))


# SINE

@pytest.mark.parametrize("amplitude", [0.4, 0.2, 0.283])
def test_sine_amplitude_known_answer(amplitude):
    times = sampled.sample_times(*sampled.SINE_WINDOW)
    values = 0.013 + amplitude * np.sin(2 * math.pi * 160 * times + 0.7)
    assert sampled.sine_amplitude(times, values, 160.0) == pytest.approx(amplitude, rel=1e-6)


def test_sine_gain_catches_a_factor_of_two(tmp_path):
    time = np.linspace(0, 18.1e-3, 40000)
    vcm = np.full_like(time, 0.9)
    out = vcm + 0.4 / math.sqrt(2) * np.sin(2 * math.pi * 160 * time)
    write_table(tmp_path / "sine.dat", {"time": time, "v(out)": out, "v(vcm)": vcm})
    figures = sampled.sine_figures(sampled.read_wrdata(tmp_path / "sine.dat"), {})
    assert figures["gain160_db"] == pytest.approx(-3.0103, abs=0.01)


# STEP

def test_step_gain_and_baseline(tmp_path):
    time = np.linspace(0, sampled.STEP_WINDOW[1] + 0.1e-3, 60000)
    vcm = np.full_like(time, 0.9)
    settled = 0.097
    start = sampled.STEP_WINDOW[0]
    out = vcm + 0.002 + np.where(time > start, settled * (1 - np.exp(-(time - start) / 0.5e-3)), 0)
    write_table(tmp_path / "step.dat", {"time": time, "v(out)": out, "v(vcm)": vcm})
    figures = sampled.step_figures(sampled.read_wrdata(tmp_path / "step.dat"), {"bl": "v(out)"})
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.97), abs=0.002)
    assert figures["baseline_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["swing_bl_mv"] == pytest.approx(99.0, abs=0.1)


def test_step_the_wrong_way_fails(tmp_path):
    time = np.linspace(0, sampled.STEP_WINDOW[1] + 0.1e-3, 20000)
    vcm = np.full_like(time, 0.9)
    out = vcm - np.where(time > sampled.STEP_WINDOW[0], 0.1, 0)
    write_table(tmp_path / "step.dat", {"time": time, "v(out)": out, "v(vcm)": vcm})
    with pytest.raises(sampled.MeasureError):
        sampled.step_figures(sampled.read_wrdata(tmp_path / "step.dat"), {})


def first_order_step(periods):
    return 0.1 * (1 - np.exp(-(np.arange(periods) + 1) * sampled.PERIOD / 0.6e-3))


def staircase_step(tmp_path, error_at=None, error=0.0):
    """A step at STEP_TIME that follows first_order_step at the end of every ph2."""
    time = np.sort(np.concatenate([np.linspace(0, sampled.STEP_TIME + 9e-3, 30000),
                                   sampled.sample_times(0, sampled.STEP_TIME + 9e-3)]))
    after = np.ceil((time + sampled.SAMPLE_LEAD - sampled.CLOCK_DELAY) / sampled.PERIOD
                     - (sampled.STEP_TIME - sampled.CLOCK_DELAY) / sampled.PERIOD).astype(int)
    levels = np.concatenate([[0.0], first_order_step(400)])
    held = levels[np.clip(after, 0, 400)]
    if error_at is not None:
        held = held + np.where(after == error_at, error, 0.0)
    vcm = np.full_like(time, 0.9)
    write_table(tmp_path / "step.dat", {"time": time, "v(out)": vcm + 0.003 + held, "v(vcm)": vcm})
    return sampled.read_wrdata(tmp_path / "step.dat")


def test_agreement_is_zero_for_the_same_response(tmp_path):
    data = staircase_step(tmp_path)
    assert sampled.step_agreement(data, first_order_step) == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("error", [2e-3, -3e-3])
def test_agreement_finds_one_sample_off(tmp_path, error):
    data = staircase_step(tmp_path, error_at=37, error=error)
    assert sampled.step_agreement(data, first_order_step) == pytest.approx(
        100 * abs(error) / 0.1, rel=1e-3)


def test_agreement_catches_a_model_one_period_late(tmp_path):
    data = staircase_step(tmp_path)
    late = lambda periods: np.concatenate([[0.0], first_order_step(periods - 1)])  # noqa: E731
    expected = 100 * first_order_step(1)[0] / 0.1
    assert sampled.step_agreement(data, late) == pytest.approx(expected, rel=1e-3)


def test_agreement_fails_on_a_short_or_broken_model(tmp_path):
    data = staircase_step(tmp_path)
    with pytest.raises(sampled.MeasureError):
        sampled.step_agreement(data, lambda periods: first_order_step(periods - 5))
    with pytest.raises(sampled.MeasureError):
        sampled.step_agreement(data, lambda periods: np.full(periods, np.nan))


# TRIM DAC

def ideal_levels(step, offset=0.0):
    return {code: offset + (code - 15.5) * step for code in range(32)}


def test_trim_figures_known_answer():
    figures = sampled.trim_figures(ideal_levels(1.16e-3, 0.004))
    assert figures["step_max_mv"] == pytest.approx(1.16, rel=1e-9)
    assert figures["reach_mv"] == pytest.approx(16 * 1.16, rel=1e-9)


def test_swapped_low_bits_show_in_the_step():
    levels = ideal_levels(1.16e-3)
    swapped = {}
    for code in range(32):
        bit0, bit1 = code & 1, (code >> 1) & 1
        wired = (code & ~3) | (bit0 << 1) | bit1
        swapped[code] = levels[wired]
    figures = sampled.trim_figures(swapped)
    assert figures["step_max_mv"] == pytest.approx(2 * 1.16, rel=1e-6)


@pytest.mark.parametrize("first, second", [(15, 16), (16, 15)])
def test_largest_carry_wins_in_either_order(first, second):
    levels = ideal_levels(1.0e-3)
    levels[first] += 0.3e-3 if first == 16 else -0.3e-3
    figures = sampled.trim_figures(levels)
    assert figures["step_max_mv"] == pytest.approx(1.3, abs=0.31)
    assert figures["step_max_mv"] > 1.25


def test_falling_dac_fails():
    levels = ideal_levels(-1.0e-3)
    with pytest.raises(sampled.MeasureError):
        sampled.trim_figures(levels)


def test_missing_code_fails():
    levels = ideal_levels(1.0e-3)
    del levels[24]
    with pytest.raises(sampled.MeasureError):
        sampled.trim_figures(levels)


def settling_record(levels, ratio=math.exp(-25e-6 / 0.46e-3), start=0.0):
    """Output of a first-order section that moves once a period towards each code's level
    and holds its value from mid-period to the next rising edge."""
    period = sampled.PERIOD
    count = int(sampled.TRIM_SCHEDULE[-1][1] / period) + 2
    edges = sampled.CLOCK_DELAY + period * np.arange(count)
    value = start
    held = []
    for edge in edges:
        code = next((code for code, end in sampled.TRIM_SCHEDULE if edge < end),
                    sampled.TRIM_SCHEDULE[-1][0])
        if edge > sampled.TRIM_RELEASE:
            value = ratio * value + (1 - ratio) * levels[code]
        held.append(value)
    time = np.linspace(0, edges[-1], 40 * count)
    index = np.clip(np.searchsorted(edges, time + period / 2, side="right") - 1, 0, count - 1)
    out = np.array(held)[index]
    return {"time": time, "v(out)": 0.9 + out, "v(vcm)": np.full_like(time, 0.9)}


def test_trim_levels_known_answer():
    levels = ideal_levels(1.16e-3, 0.004)
    fitted, tau, rms = sampled.trim_levels(settling_record(levels))
    assert tau == pytest.approx(0.46e-3, rel=1e-3)
    assert rms < 1e-7
    for code, _ in sampled.TRIM_SCHEDULE:
        assert fitted[code] == pytest.approx(levels[code], abs=0.2e-6)
    figures = sampled.trim_figures(fitted)
    assert figures["step_max_mv"] == pytest.approx(1.16, abs=1e-3)
    assert figures["reach_mv"] == pytest.approx(16 * 1.16, abs=1e-3)


def test_trim_levels_catch_a_factor_of_two():
    fitted, _, _ = sampled.trim_levels(settling_record(ideal_levels(2.32e-3)))
    assert sampled.trim_figures(fitted)["step_max_mv"] == pytest.approx(2.32, abs=1e-3)


def test_trim_levels_catch_swapped_bits():
    levels = ideal_levels(1.16e-3)
    swapped = {code: levels[(code & ~3) | ((code & 1) << 1) | ((code >> 1) & 1)] for code in range(32)}
    fitted, _, _ = sampled.trim_levels(settling_record(swapped))
    assert sampled.trim_figures(fitted)["step_max_mv"] == pytest.approx(2 * 1.16, abs=1e-3)


def test_trim_levels_reject_a_second_time_constant():
    levels = ideal_levels(1.16e-3)
    fast = settling_record(levels, math.exp(-25e-6 / 0.25e-3))
    slow = settling_record(levels, math.exp(-25e-6 / 1.0e-3))
    record = {**fast, "v(out)": 0.5 * (fast["v(out)"] + slow["v(out)"])}
    with pytest.raises(sampled.MeasureError):
        sampled.trim_levels(record)


def test_trim_levels_reject_a_run_that_stops_early():
    record = settling_record(ideal_levels(1.16e-3))
    keep = record["time"] < 11.5e-3
    with pytest.raises(sampled.MeasureError):
        sampled.trim_levels({name: values[keep] for name, values in record.items()})


def test_deck_schedule_matches():
    deck = (ROOT / "benches" / "trimdac.sp").read_text()
    changes = set()
    for match in re.finditer(r"([0-9.]+)m \{vdd\*[01]\} ([0-9.]+)m", deck):
        changes.add(round(float(match.group(1)), 4))
    expected = {round(end * 1e3, 4) for _, end in sampled.TRIM_SCHEDULE[:-1]}
    assert changes == expected
    run = re.search(r"tran \S+ ([0-9.]+)m", deck)
    assert float(run.group(1)) == pytest.approx(sampled.TRIM_SCHEDULE[-1][1] * 1e3)
    release = re.search(r"vreset rst 0 pwl\(0 \{vdd\} ([0-9.]+)u", deck)
    assert float(release.group(1)) * 1e-6 == pytest.approx(sampled.TRIM_RELEASE)


# GARBLED INPUT

def test_missing_file_fails(tmp_path):
    with pytest.raises(sampled.MeasureError):
        sampled.read_wrdata(tmp_path / "none.dat")


@pytest.mark.parametrize("bad", ["1.0 nan 0.9", "1.0 failed 0.9", "1.0 0.9"])
def test_garbled_line_fails(tmp_path, bad):
    text = "time v(out) v(vcm)\n0 0.9 0.9\n" + bad + "\n2 0.9 0.9\n"
    (tmp_path / "x.dat").write_text(text)
    with pytest.raises(sampled.MeasureError):
        sampled.read_wrdata(tmp_path / "x.dat")


def test_samples_outside_the_run_fail(tmp_path):
    time = np.linspace(0, 1e-3, 100)
    write_table(tmp_path / "sine.dat", {"time": time, "v(out)": time, "v(vcm)": time})
    with pytest.raises(sampled.MeasureError):
        sampled.sine_figures(sampled.read_wrdata(tmp_path / "sine.dat"), {})
