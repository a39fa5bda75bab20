#!/usr/bin/env python3
import argparse
import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import sampled  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
LINES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
SIZE = (6.4, 3.6)
DPI = 100

PASSBAND = (160.0, -3.6, -2.4)     # Hz, lowest and highest gain (dB)
STOPBAND = (640.0, 20e3, -55.0)    # Hz to Hz, highest gain (dB)
DELAY_BAND = 0.02
STEP_MV = 1e3 * sampled.STEP_SIZE


class InputError(Exception):
    pass


# READING

def read_csv(path, columns):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        raise InputError(f"{path}: header is not {','.join(columns)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise InputError(f"{path}:{number}: unparsable line") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise InputError(f"{path}:{number}: expected {len(columns)} finite numbers")
        for name, value in zip(columns, values):
            table[name].append(value)
    first = table[columns[0]]
    if len(first) < 10 or any(b <= a for a, b in zip(first, first[1:])):
        raise InputError(f"{path}: fewer than 10 rows, or {columns[0]} does not rise")
    return table


def read_trim(root, corners):
    runs = {}
    for corner in corners:
        folders = sorted(root.glob(f"trimdac/{corner}_temp_27_sample_*"))
        if not folders:
            raise InputError(f"{root}/trimdac: no {corner} run")
        for folder in folders:
            path = folder / "trimdac.dat"
            try:
                levels, _, _ = sampled.trim_levels(sampled.read_wrdata(path))
            except sampled.MeasureError as error:
                message = str(error)
                raise InputError(message if message.startswith(str(path))
                                 else f"{path}: {message}") from None
            middle = 0.5 * (levels[15] + levels[16])
            offsets = {code: 1e3 * (level - middle) for code, level in sorted(levels.items())}
            runs[folder.name] = (corner, offsets)
    return runs


# DRAWING

def figure(rows=1, ratios=None):
    return plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False,
                        gridspec_kw={"height_ratios": ratios} if ratios else None)


def finish(fig, path, source, note):
    fig.text(0.01, 0.01, f"{source}, drawn by doc/plots.py.\nRun {note}.", fontsize=6,
             color="dimgray")
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"{path} ({path.stat().st_size // 1024} kB)")


def draw_response(models, path, note):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner, table in models.items():
        points = [(f, g) for f, g in zip(table["frequency_hz"], table["gain_db"]) if f > 0]
        axis.semilogx(*zip(*points), color=COLOURS[corner], linestyle=LINES[corner], label=corner)
    frequency, low, high = PASSBAND
    axis.plot([frequency, frequency], [low, high], color="black", linewidth=3,
              label=f"{low:g} to {high:g} dB at {frequency:g} Hz")
    start, stop, ceiling = STOPBAND
    axis.fill_between([start, stop], ceiling, 10, color="gray", alpha=0.3, linewidth=0,
                      label=f"at least {-ceiling:g} dB down")
    axis.set(xlim=(1, 20e3), ylim=(-90, 5), xlabel="Frequency (Hz)", ylabel="Gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")

    # passband inset
    inset = axis.inset_axes([0.39, 0.08, 0.21, 0.4])
    for line in axis.get_lines():
        inset.plot(*line.get_data(), color=line.get_color(), linestyle=line.get_linestyle(),
                   linewidth=line.get_linewidth())
    inset.set(xlim=(100, 200), ylim=(-5, 0))
    inset.tick_params(labelsize=6)
    inset.grid(True, alpha=0.3)
    finish(fig, path, "Behavioural model", note)


def draw_delay(models, path, note):
    fig, axes = figure()
    axis = axes[0, 0]
    for corner, table in models.items():
        points = [(f, d) for f, d in zip(table["frequency_hz"], table["group_delay_ms"])
                  if f <= 200]
        axis.plot(*zip(*points), color=COLOURS[corner], linestyle=LINES[corner], label=corner)
        dc = table["group_delay_ms"][0]
        for bound in (1 - DELAY_BAND, 1 + DELAY_BAND):
            axis.plot([0, PASSBAND[0]], [bound * dc] * 2, color=COLOURS[corner],
                      linestyle=LINES[corner], linewidth=0.8)
    dc = [table["group_delay_ms"][0] for table in models.values()]
    axis.set(xlim=(0, 200), ylim=(0.95 * min(dc), 1.03 * max(dc)), xlabel="Frequency (Hz)",
             ylabel="Group delay (ms)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="lower center", ncol=len(models),
                title=f"thin: DC value \u00b1{100 * DELAY_BAND:g}% to {PASSBAND[0]:g} Hz",
                title_fontsize=7)
    finish(fig, path, "Behavioural model", note)


def draw_step(steps, path, note):
    fig, axes = figure(2, [3, 1])
    response, difference = axes[0, 0], axes[1, 0]
    for index, (corner, table) in enumerate(steps.items()):
        time = table["time_after_step_ms"]
        response.plot(time, table["transistors_mv"], "o", markersize=2.5, markevery=(2 * index, 6),
                      color=COLOURS[corner], label=f"{corner} transistors")
        response.plot(time, table["model_mv"], color=COLOURS[corner], linewidth=1,
                      label=f"{corner} model")
        error = [100 * (t - m) / STEP_MV
                 for t, m in zip(table["transistors_mv"], table["model_mv"])]
        difference.plot(time, error, color=COLOURS[corner], linewidth=1)
    response.set(ylabel="Output (mV)")
    response.legend(fontsize=6, ncol=len(steps), loc="lower right")
    difference.set(xlim=(0, 8), xlabel="Time after the step (ms)", ylabel="Diff. (%)")
    difference.text(0.01, 0.9, "transistors minus model, % of the step", fontsize=6,
                    va="top", transform=difference.transAxes)
    for axis in (response, difference):
        axis.grid(True, alpha=0.3)
    finish(fig, path, f"Transistors (markers) and behavioural model (lines), {STEP_MV:g} mV step",
           note)


def draw_trim(runs, path, note):
    fig, axes = figure()
    axis = axes[0, 0]
    markers = "osd^v"
    for index, (name, (corner, offsets)) in enumerate(runs.items()):
        axis.plot(list(offsets), list(offsets.values()), color=COLOURS[corner],
                  marker=markers[index % len(markers)], markersize=3, linewidth=0.8, label=name)
    axis.set(xlabel="Trim code", ylabel="Offset from 15/16 mid-point (mV)", xticks=range(0, 32, 4))
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6, loc="upper left")
    finish(fig, path, "Transistors, settled output of the trim DAC bench", note)


# COMMAND LINE

MODEL = ("model", "response.csv", ["frequency_hz", "gain_db", "group_delay_ms"])
STEP = ("step", "agreement.csv", ["time_after_step_ms", "transistors_mv", "model_mv"])
PLOTS = {"response": (draw_response, MODEL), "group_delay": (draw_delay, MODEL),
         "step": (draw_step, STEP), "trim": (draw_trim, None)}


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("root", nargs="?", default="build/signoff/livbessel/spec")
    parser.add_argument("--label", required=True, help="names the run, e.g. its commit and date")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--plots", default=",".join(PLOTS))
    parser.add_argument("--out", default=str(HERE))
    args = parser.parse_args()
    root = pathlib.Path(args.root)
    corners = args.corners.split(",")
    plots = args.plots.split(",")
    unknown = [name for name in corners if name not in COLOURS]
    unknown += [name for name in plots if name not in PLOTS]
    if unknown or not args.label.strip():
        parser.error(f"unknown corner or plot: {', '.join(unknown)}" if unknown else "empty label")

    # Read every input before drawing to avoid leaving a partial set after a bad file.
    inputs = {}
    try:
        for name in plots:
            source = PLOTS[name][1]
            if source:
                folder, file, columns = source
                inputs[name] = {corner: read_csv(root / folder / corner / file, columns)
                                for corner in corners}
            else:
                inputs[name] = read_trim(root, corners)
    except InputError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in plots:
        PLOTS[name][0](inputs[name], out / f"{name}.png", f"{root} ({args.label})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
