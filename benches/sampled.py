#!/usr/bin/env python3
"""Figures from the filter output read at the end of every ph2.

Runs as a signoff post script: `python3 benches/sampled.py step|fullstep|sine|trimdac`
reads the bench's wrdata file in $SIGNOFF_DIR and prints its figures.
"""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

CLOCK_DELAY = 18.75e-6     # first rising edge of the bench clock
PERIOD = 25e-6
SAMPLE_LEAD = 0.25e-6      # read this long before the rising edge that ends ph2

STEP_TIME = 3.494e-3       # the output sat within 55 uV of its 5.9 ms level here (step, three corners, previous DAC)
STEP_SIZE = 0.1
STEP_WINDOW = (3.5e-3, 11.5e-3)
SETTLED_FROM = 10.5e-3
FULL_STEP_SIZE = 0.8
AGREE_SPAN = 8e-3          # model against transistors from the step to this long after it

SINE_FREQUENCY = 160.0
SINE_AMPLITUDE = 0.4
SINE_WINDOW = (5.5e-3, 18e-3)

# trimdac bench: code and the end of its window, in order; the first window opens at the
# reset release. The level of each code is the final value of a first-order settling fitted
# over its window, with one time constant shared by all windows.
TRIM_RELEASE = 0.17e-3
TRIM_SCHEDULE = [(0, 2.0e-3), (1, 3.5e-3), (2, 4.3e-3), (3, 5.1e-3), (4, 5.9e-3),
                 (7, 6.7e-3), (8, 7.5e-3), (15, 8.3e-3), (16, 9.1e-3),
                 (23, 9.9e-3), (24, 10.7e-3), (31, 12.0e-3)]
TRIM_SKIP = 2                  # periods after a code change left out of the fit
TRIM_TAU = (0.2e-3, 1.5e-3)    # time constants that the fit may return
TRIM_FIT_RMS = 10e-6           # largest rms residual of the fit (V)
CARRIES = [(7, 8), (15, 16), (23, 24)]
LOW_BITS = [(0, 1), (1, 2), (2, 3), (3, 4)]


class MeasureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsable line") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}; have {', '.join(data)}")
    return data[name]


def sample_times(start, stop):
    first = math.ceil((start + SAMPLE_LEAD - CLOCK_DELAY) / PERIOD)
    last = math.floor((stop + SAMPLE_LEAD - CLOCK_DELAY) / PERIOD)
    return CLOCK_DELAY + PERIOD * np.arange(first, last + 1) - SAMPLE_LEAD


def samples(data, name, times):
    time = column(data, "time")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise MeasureError(f"{name}: samples from {times[0]:g} to {times[-1]:g} s lie outside "
                           f"the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(times, time, column(data, name))


# FIGURES

def referred_step(data, stop):
    """Sample instants after the step up to stop, the output there less the baseline (the
    last sample before the step), and the baseline."""
    times = sample_times(STEP_TIME - 2 * PERIOD, stop)
    out = samples(data, "v(out)", times) - samples(data, "v(vcm)", times)
    before = times < STEP_TIME
    if not before.any() or before.all():
        raise MeasureError("no sample before or after the step")
    baseline = out[before][-1]
    return times[~before], out[~before] - baseline, baseline


def step_figures(data, outputs, size=STEP_SIZE):
    times, response, baseline = referred_step(data, STEP_WINDOW[1])
    settled = response[times >= SETTLED_FROM].mean()
    if settled <= 0:
        raise MeasureError(f"output moved {settled * 1e3:.3f} mV for a positive step")
    figures = {"gain_db": 20 * math.log10(settled / size),
               "baseline_mv": 1e3 * baseline}
    reset_release = 0.5e-3
    span = sample_times(reset_release, STEP_WINDOW[1])
    vcm = samples(data, "v(vcm)", span)
    for label, name in outputs.items():
        figures[f"swing_{label}_mv"] = 1e3 * float(np.max(np.abs(samples(data, name, span) - vcm)))
    return figures


def step_agreement(data, model_step, folder=None):
    """Largest difference between the transistors' and the model's baseline-referred step
    response, read at the end of every ph2 up to AGREE_SPAN after the step (% of the step).
    Both responses go to agreement.csv in folder, for the datasheet."""
    times, response, _ = referred_step(data, STEP_TIME + AGREE_SPAN)
    model = np.asarray(model_step(len(response)), dtype=float)
    if model.shape != response.shape or not np.all(np.isfinite(model)):
        raise MeasureError("the model gave no step response of the right length")
    if folder is not None:
        lines = ["time_after_step_ms,transistors_mv,model_mv"]
        lines += [f"{1e3 * (t - STEP_TIME):.5f},{1e3 * r:.5f},{1e3 * m:.5f}"
                  for t, r, m in zip(times, response, model)]
        (pathlib.Path(folder) / "agreement.csv").write_text("\n".join(lines) + "\n")
    return 100 * float(np.max(np.abs(response - model))) / STEP_SIZE


def model_step_at(folder):
    """The model's response to a STEP_SIZE step at this run's corner, by period."""
    from model import blocks, cascade, corner, netlist

    try:
        circuit, params, _ = corner.from_deck_run(folder, "livbessel_cosim")
        period_map = circuit.period(params)
    except (blocks.BlockError, netlist.NetlistError, cascade.ModelError, OSError,
            np.linalg.LinAlgError) as error:
        raise MeasureError(f"model: {error}") from None
    return lambda periods: cascade.step_response(circuit, period_map, periods, STEP_SIZE)


def sine_amplitude(times, values, frequency):
    """Least-squares amplitude of one frequency, with an offset."""
    basis = np.column_stack([np.sin(2 * math.pi * frequency * times),
                             np.cos(2 * math.pi * frequency * times),
                             np.ones_like(times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def sine_figures(data, outputs):
    times = sample_times(*SINE_WINDOW)
    vcm = samples(data, "v(vcm)", times)
    out = samples(data, "v(out)", times) - vcm
    amplitude = sine_amplitude(times, out, SINE_FREQUENCY)
    if amplitude <= 0:
        raise MeasureError("no output at 160 Hz")
    figures = {"gain160_db": 20 * math.log10(amplitude / SINE_AMPLITUDE),
               "out_peak_mv": 1e3 * float(np.max(np.abs(out)))}
    for label, name in outputs.items():
        figures[f"swing_{label}_mv"] = 1e3 * float(np.max(np.abs(samples(data, name, times) - vcm)))
    return figures


def trim_windows(data):
    """Samples of each code's window, as (code, periods since its first sample, output)."""
    windows = []
    start = TRIM_RELEASE
    for code, end in TRIM_SCHEDULE:
        times = sample_times(start + TRIM_SKIP * PERIOD, end)
        if len(times) < 10:
            raise MeasureError(f"code {code}: only {len(times)} samples in its window")
        out = samples(data, "v(out)", times) - samples(data, "v(vcm)", times)
        windows.append((code, np.round((times - times[0]) / PERIOD), out))
        start = end
    return windows


def settle_fit(windows, ratio):
    """Final value of every window for a settling ratio per period, and the squared residual."""
    levels = {}
    squares = 0.0
    for code, periods, out in windows:
        basis = np.column_stack([np.ones_like(periods), ratio ** periods])
        coefficients, *_ = np.linalg.lstsq(basis, out, rcond=None)
        residual = out - basis @ coefficients
        squares += float(residual @ residual)
        levels[code] = float(coefficients[0])
    return levels, squares


def trim_levels(data):
    """Settled output at each code (volts), with the fitted time constant and rms residual."""
    windows = trim_windows(data)
    low, high = (math.exp(-PERIOD / tau) for tau in TRIM_TAU)
    grid = np.linspace(low, high, 141)
    errors = [settle_fit(windows, ratio)[1] for ratio in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError("the settling time constant lies outside "
                           f"{TRIM_TAU[0] * 1e3:g} to {TRIM_TAU[1] * 1e3:g} ms")
    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if settle_fit(windows, left)[1] < settle_fit(windows, right)[1]:
            high = right
        else:
            low = left
    ratio = 0.5 * (low + high)
    levels, squares = settle_fit(windows, ratio)
    rms = math.sqrt(squares / sum(len(out) for _, _, out in windows))
    if rms > TRIM_FIT_RMS:
        raise MeasureError(f"the settling is not first order: rms residual {rms * 1e6:.2f} uV")
    return levels, -PERIOD / math.log(ratio), rms


def trim_figures(levels):
    """Reach and largest step of the DAC from the settled output at each code (volts)."""
    for code in [0, 31] + [c for pair in CARRIES + LOW_BITS for c in pair]:
        if code not in levels:
            raise MeasureError(f"no level for code {code}")
    mean_step = (levels[31] - levels[0]) / 31
    if mean_step <= 0:
        raise MeasureError(f"output falls with the code (mean step {mean_step * 1e3:.3f} mV)")
    middle = 0.5 * (levels[15] + levels[16])
    reach = min(middle - levels[0], levels[31] - middle) + 0.5 * mean_step
    steps = {"mean": mean_step}
    for low, high in CARRIES + LOW_BITS:
        steps[f"{low}_{high}"] = abs(levels[high] - levels[low])
    figures = {"reach_mv": 1e3 * reach, "step_max_mv": 1e3 * max(steps.values())}
    for name, value in steps.items():
        figures[f"step_{name}_mv"] = 1e3 * value
    return figures


# COMMAND LINE

def main(argv):
    if len(argv) != 2 or argv[1] not in ("step", "fullstep", "sine", "trimdac"):
        print("usage: sampled.py step|fullstep|sine|trimdac", file=sys.stderr)
        return 2
    kind = argv[1]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    sections = {"lq2": "v(xdut.s1)", "hq": "v(xdut.s2)", "lq1": "v(xdut.s3)", "bl": "v(out)"}
    try:
        data = read_wrdata(folder / f"{kind}.dat")
        inner = {"lq2_v1": "v(xdut.xlq2.v1)", "hq_v1": "v(xdut.xhq.v1)",
                 "lq1_v1": "v(xdut.xlq1.v1)"}
        if kind == "step":
            from model import blocks

            figures = step_figures(data, {**sections, **inner})
            figures["agree_pct"] = step_agreement(data, model_step_at(folder), folder)
            figures["model_cpu_min"] = blocks.cpu_minutes()
        elif kind == "fullstep":
            figures = step_figures(data, {**sections, **inner}, FULL_STEP_SIZE)
        elif kind == "sine":
            figures = sine_figures(data, sections)
        else:
            levels, tau, rms = trim_levels(data)
            figures = trim_figures(levels)
            figures["settle_tau_ms"] = 1e3 * tau
            figures["fit_rms_uv"] = 1e6 * rms
    except MeasureError as error:
        print(f"sampled.py {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
