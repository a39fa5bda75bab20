#!/usr/bin/env python3
import argparse
import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import sampled  # noqa: E402

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 23, 24, 31]

# Output step of the bilinear section over the follower's input-referred step: the trimdac
# bench's mean step over this bench's, both at tt and 27 C without mismatch (1.1511 mV over
# 566.86 uV; 2.026 at ss_cold and 2.036 at ff_hot).
BILINEAR_GAIN = 2.031

REACH_MIN_MV = 18.0
STEP_MAX_MV = 1.2


def read_levels(text):
    """Input-referred level at each code (volts) from the deck's `off_uv_cN = value` lines."""
    levels = {}
    for match in re.finditer(r"^off_uv_c(\d+)\s*=\s*(\S+)\s*$", text, re.M):
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise sampled.MeasureError(f"code {code}: level does not parse: {match.group(2)}") from None
        if not math.isfinite(value):
            raise sampled.MeasureError(f"code {code}: level is not finite: {match.group(2)}")
        if code in levels:
            raise sampled.MeasureError(f"code {code}: two levels")
        levels[code] = value * 1e-6
    missing = [code for code in CODES if code not in levels]
    if missing:
        raise sampled.MeasureError(f"no level for codes {missing}")
    return levels


def figures(levels, gain=BILINEAR_GAIN):
    output = {code: gain * value for code, value in levels.items()}
    result = sampled.trim_figures(output)
    result["step_in_uv"] = 1e6 * (levels[31] - levels[0]) / 31
    return result


def passes(result):
    return result["reach_mv"] >= REACH_MIN_MV and result["step_max_mv"] <= STEP_MAX_MV


def share(folder):
    """Share of the sample runs under folder whose figures pass both trim rows."""
    runs = sorted(pathlib.Path(folder).rglob("run.log"))
    if not runs:
        raise sampled.MeasureError(f"no runs under {folder}")
    results = [figures(read_levels(run.read_text(errors="replace"))) for run in runs]
    return sum(passes(result) for result in results), len(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim figures of the trimgain bench.")
    parser.add_argument("--share", metavar="FOLDER", help="count the runs under FOLDER that pass both trim rows")
    args = parser.parse_args(argv)
    try:
        if args.share:
            good, total = share(args.share)
            print(f"trimgain: {good} of {total} draws pass both trim_reach and trim_step "
                  f"(estimate, bilinear gain {BILINEAR_GAIN:g})")
            return 0
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        result = figures(read_levels((folder / "run.log").read_text(errors="replace")))
    except (sampled.MeasureError, OSError) as error:
        print(f"trimgain_post.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
