#!/usr/bin/env python3
"""Model figures at one corner: the signoff bench `model`."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import blocks, cascade as cm, corner, netlist  # noqa: E402

DRAWS = 1000               # a one-sided 3 sigma tail is 1 in 740
SEED = 7
F_GAIN = 160.0


def write_curves(folder, cascade, nominal):
    """Magnitude and group delay of the nominal cascade, for the datasheet's plots."""
    freqs = np.unique(np.concatenate([np.geomspace(1.0, 20e3, 700), np.linspace(0.0, 200.0, 81)]))
    magnitude = 20 * np.log10(np.abs(cm.frequency_response(cascade, nominal, freqs)[0]))
    delay = cm.group_delay(cascade, nominal, freqs)[0]
    lines = ["frequency_hz,gain_db,group_delay_ms"]
    lines += [f"{f:.6g},{g:.6g},{1e3 * d:.6g}" for f, g, d in zip(freqs, magnitude, delay)]
    (pathlib.Path(folder) / "response.csv").write_text("\n".join(lines) + "\n")


def mismatch_figures(cascade, params, sigma_unit):
    values = cascade.mismatch_values(DRAWS, sigma_unit, SEED)
    period_map = cascade.period(params, values)
    attenuation = cm.least_attenuation_db(cascade, period_map)
    deviation = cm.delay_deviation_pct(cascade, period_map)
    return {
        "atten_worst_db": float(attenuation.min()),
        "atten_mean3s_db": float(attenuation.mean() - 3 * attenuation.std()),
        "gdelay_worst_pct": float(deviation.max()),
        "gdelay_mean3s_pct": float(deviation.mean() + 3 * deviation.std()),
    }


def figures(cascade, params, nominal, facts, temperature):
    result = {
        "gain160_db": float(cm.gain_db(cascade, nominal, F_GAIN)[0]),
        "dc_gain_db": float(cm.gain_db(cascade, nominal, 0.0)[0]),
        "atten_nominal_db": float(cm.least_attenuation_db(cascade, nominal)[0]),
        "gdelay_nominal_pct": float(cm.delay_deviation_pct(cascade, nominal)[0]),
    }
    spread = mismatch_figures(cascade, params, facts["sigma_unit"])
    result.update(spread)
    # the row takes the worse of the worst draw and the 3 sigma bound
    result["atten_min_db"] = min(spread["atten_worst_db"], spread["atten_mean3s_db"])
    result["gdelay_dev_pct"] = max(spread["gdelay_worst_pct"], spread["gdelay_mean3s_pct"])
    result["draws"] = DRAWS

    offsets = list(params.offsets)
    result["offset_mv"] = 1e3 * cm.dc_offset(cascade, nominal, offsets)
    trimmed = facts["trimmed"]
    ends = {}
    for code, value in facts["trim"].items():
        offsets[trimmed] = value
        ends[code] = cm.dc_offset(cascade, nominal, offsets)
    result["trim_step_mv"] = 1e3 * (ends[31] - ends[0]) / 31

    total, ota, ktc = cm.output_noise(cascade, nominal, params, facts["density"], temperature)
    result["noise_uvrms"] = 1e6 * total
    result["noise_ota_uvrms"] = 1e6 * ota
    result["noise_ktc_uvrms"] = 1e6 * ktc

    result["ota_gain_min_db"] = min(20 * math.log10(g[p]) for g in params.gains for p in g)
    result["ota_unity_min_khz"] = min(u[p] for u in params.unity for p in u) / 1e3
    result["unit_ff"] = 1e15 * facts["unit"]
    return result


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not header or not netlist_path or temperature is None:
        print("model: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    try:
        cascade, params, facts = corner.build(header, [netlist_path], workdir, with_noise=True)
        nominal = cascade.period(params)
        result = figures(cascade, params, nominal, facts, float(temperature))
        write_curves(workdir, cascade, nominal)
    except (blocks.BlockError, netlist.NetlistError, cm.ModelError, OSError,
            np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    result["cpu_min"] = blocks.cpu_minutes()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
