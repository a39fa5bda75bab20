#!/usr/bin/env python3
"""Capacitor design of the livbessel cascade.

Maps H(s) to H(z) by the bilinear transform with the 3 dB point prewarped,
rounds every section's capacitor ratios to whole cap_mim_m3_1 units, prints the
rounded poles, Q and zeros against H(s), and writes the section netlists
cells/sec_*.spice and the report filter/design.txt.
"""

import argparse
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filter import sections  # noqa: E402

FS = 40e3
F3DB = 160.0
GAIN_3DB = -3.00

# 7th-order Bessel, unit DC delay, and the j-axis zeros (rad/s, same normalisation)
BESSEL7 = [1, 28, 378, 3150, 17325, 62370, 135135, 135135]
ZEROS = [8.329, 10.57, 19.31]

ORDER = ["lq2", "hq", "lq1", "bl"]
DRAWN = ["hq"]             # loads from extraction, no wire or bottom-plate estimates

# rounding tolerances of one section against its bilinear target
TOL_F0 = 0.004
TOL_Q = 0.008
TOL_FZ = 0.004
INNER_L1 = 1.0
INNER_L1_TOL = 0.08


# PROTOTYPE

def prototype():
    """Normalised poles, zeros and the frequency scale that puts -3.00 dB at F3DB."""
    poles = np.roots(BESSEL7)
    dc = BESSEL7[-1] / np.prod([w * w for w in ZEROS])

    def gain_db(w):
        s = 1j * w
        num = dc * np.prod([s * s + z * z for z in ZEROS])
        return 20 * math.log10(abs(num / np.polyval(BESSEL7, s)))

    low, high = 0.5, 5.0
    for _ in range(200):
        mid = 0.5 * (low + high)
        if gain_db(mid) > GAIN_3DB:
            low = mid
        else:
            high = mid
    w3 = 0.5 * (low + high)
    scale = 2 * math.pi * F3DB / w3
    return poles, w3, scale


def analog_sections(poles, scale):
    """Pair the highest Q with the lowest zero; scaled rad/s."""
    complex_poles = sorted([p for p in poles if p.imag > 1e-9],
                           key=lambda p: -abs(p) / (2 * abs(p.real)))
    real_pole = [p.real for p in poles if abs(p.imag) < 1e-9][0]
    names = ["hq", "lq1", "lq2"]
    result = {}
    for name, pole, zero in zip(names, complex_poles, sorted(ZEROS)):
        w0 = abs(pole) * scale
        result[name] = {"w0": w0, "q": abs(pole) / (2 * abs(pole.real)),
                        "wz": zero * scale, "pole": pole}
    result["bl"] = {"w0": abs(real_pole) * scale, "q": None, "wz": None,
                    "pole": real_pole}
    return result


# BILINEAR MAPPING

def prewarp():
    return 2 * math.pi * F3DB / math.tan(math.pi * F3DB / FS)


def to_z(s, k):
    return (k + s) / (k - s)


def to_s(z, k):
    return k * (z - 1) / (z + 1)


def digital_targets(analog, k):
    targets = {}
    for name, sec in analog.items():
        if name == "bl":
            p = to_z(-sec["w0"], k).real
            targets[name] = {"p": p}
            continue
        w0, q = sec["w0"], sec["q"]
        ps = complex(-w0 / (2 * q), w0 * math.sqrt(1 - 1 / (4 * q * q)))
        pz = to_z(ps, k)
        targets[name] = {"b1": -2 * pz.real, "b0": abs(pz) ** 2,
                         "theta": 2 * math.atan(sec["wz"] / k)}
    return targets


def analog_equivalent(den, num, k):
    """f0, Q and zero frequency (Hz) of a biquad H(z) seen through the inverse map."""
    pz = np.roots(den)[0]
    ps = to_s(pz, k)
    w0 = abs(ps)
    q = w0 / (2 * abs(ps.real))
    fz = None
    if num is not None:
        zz = np.roots(num)[0]
        fz = abs(to_s(zz, k)) / (2 * math.pi)
    return w0 / (2 * math.pi), q, fz


# RESPONSES

def response(sections_caps, freqs):
    z = np.exp(2j * math.pi * np.asarray(freqs) / FS)
    total = np.ones_like(z)
    for name in ORDER:
        total = total * sections.transfer(name, sections_caps[name], z)
    return total


def impulse(transfer_values, n_fft):
    return np.fft.irfft(transfer_values, n_fft)


def l1_norms(sections_caps, n_fft=1 << 16):
    """Largest output for a unit-bounded input, at every section output and inner node."""
    freqs = np.arange(n_fft // 2 + 1) * FS / n_fft
    z = np.exp(2j * math.pi * freqs / FS)
    upstream = np.ones_like(z)
    norms = {}
    for name in ORDER:
        if name not in sections_caps:
            break
        caps = sections_caps[name]
        if name != "bl":
            inner = upstream * sections.inner_transfer(name, caps, z)
            norms[name + ".v1"] = float(np.sum(np.abs(impulse(inner, n_fft))))
        upstream = upstream * sections.transfer(name, caps, z)
        norms[name + ".out"] = float(np.sum(np.abs(impulse(upstream, n_fft))))
    return norms


def step_overshoot(sections_caps, n_fft=1 << 16):
    freqs = np.arange(n_fft // 2 + 1) * FS / n_fft
    z = np.exp(2j * math.pi * freqs / FS)
    upstream = np.ones_like(z)
    worst = 0.0
    for name in ORDER:
        upstream = upstream * sections.transfer(name, sections_caps[name], z)
        step = np.cumsum(impulse(upstream, n_fft))[: n_fft // 2]
        worst = max(worst, float(step.max()) - 1.0)
    return worst


def least_attenuation(sections_caps):
    freqs = np.geomspace(640.0, FS / 2, 40000)
    mag = np.abs(response(sections_caps, freqs))
    index = int(np.argmax(mag))
    return -20 * math.log10(mag[index]), freqs[index]


def group_delay(sections_caps, freqs):
    freqs = np.asarray(freqs)
    step = 0.01
    phase_hi = np.unwrap(np.angle(response(sections_caps, freqs + step)))
    phase_lo = np.unwrap(np.angle(response(sections_caps, freqs - step)))
    return -(phase_hi - phase_lo) / (2 * math.pi * 2 * step)


# CAPACITOR ROUNDING

def inner_scale(name, target, upstream_caps, n_fft=1 << 15):
    """Ratio c/CA that gives the inner node of this biquad an L1 norm of INNER_L1."""
    trial = sections.ideal_biquad(target, 1.0, 1.0, 1.0)
    caps = dict(upstream_caps)
    caps[name] = trial
    norms = l1_norms(caps, n_fft)
    return INNER_L1 / norms[name + ".v1"]


def round_biquad(name, target, ratio, upstream_caps, k, analog):
    want_f0 = analog["w0"] / (2 * math.pi)
    want_q = analog["q"]
    want_fz = analog["wz"] / (2 * math.pi)
    best = None
    for scale_b in np.arange(8.0, 200.0, 0.05):
        for unit_c in range(2, 16):
            ideal = sections.ideal_biquad(target, scale_b, unit_c, ratio)
            caps = {key: max(2, int(round(value))) for key, value in ideal.items()}
            caps["c3"] = caps["c1"]
            total = sum(caps.values())
            if best is not None and total >= best[0]:
                continue
            den, num = sections.biquad_polynomials(caps)
            f0, q, fz = analog_equivalent(den, num, k)
            if abs(f0 / want_f0 - 1) > TOL_F0 or abs(q / want_q - 1) > TOL_Q:
                continue
            if abs(fz / want_fz - 1) > TOL_FZ:
                continue
            trial = dict(upstream_caps)
            trial[name] = caps
            inner = l1_norms(trial, 1 << 14)[name + ".v1"]
            if abs(inner - INNER_L1) > INNER_L1_TOL:
                continue
            best = (total, caps)
    if best is None:
        raise SystemExit(f"no rounding of {name} meets the tolerances")
    return best[1]


def round_bilinear(target, k, analog):
    want_f0 = analog["w0"] / (2 * math.pi)
    best = None
    for unit in range(2, 12):
        ci = int(round(unit * target["p"] / (1 - target["p"])))
        caps = {"ci": ci, "cf": unit, "cn": unit}
        p = ci / (ci + unit)
        f0 = abs(to_s(p, k)) / (2 * math.pi)
        if abs(f0 / want_f0 - 1) > TOL_F0:
            continue
        total = sum(caps.values())
        if best is None or total < best[0]:
            best = (total, caps)
    return best[1]


def design():
    poles, w3, scale = prototype()
    analog = analog_sections(poles, scale)
    k = prewarp()
    targets = digital_targets(analog, k)

    caps = {}
    caps["bl"] = round_bilinear(targets["bl"], k, analog["bl"])
    for name in ORDER[:-1]:
        probe = {n: caps[n] for n in ORDER if n in caps and n != "bl"}
        ratio = inner_scale(name, targets[name], probe)
        caps[name] = round_biquad(name, targets[name], ratio, probe, k, analog[name])
    return analog, targets, caps, w3, scale, k


# REPORT

def report(analog, caps, w3, scale, k):
    lines = []
    lines.append("livbessel capacitor design (generated by filter/design.py)")
    lines.append("")
    lines.append(f"normalised -3.00 dB point {w3:.4f} rad/s, frequency scale {scale:.2f} 1/s")
    lines.append(f"DC group delay of H(s) {1000 / scale:.3f} ms, clock {FS / 1e3:.0f} kHz, "
                 f"prewarp constant {k:.1f} 1/s")
    lines.append(f"unit capacitor cap_mim_m3_1 {sections.UNIT_W:g} um x {sections.UNIT_L:g} um")
    lines.append("")
    lines.append("section  f0 H(s)   f0 rounded  Q H(s)  Q rounded  zero H(s)  zero rounded  units")
    for name in ORDER:
        sec = analog[name]
        total = sum(caps[name].values())
        if name == "bl":
            ci = caps[name]["ci"]
            p = ci / (ci + caps[name]["cf"])
            f0 = abs(to_s(p, k)) / (2 * math.pi)
            lines.append(f"{name:7s}  {sec['w0'] / (2 * math.pi):7.2f}  {f0:10.2f}  "
                         f"{'':6s}  {'':9s}  {'':9s}  {'':12s}  {total:5d}")
            continue
        den, num = sections.biquad_polynomials(caps[name])
        f0, q, fz = analog_equivalent(den, num, k)
        lines.append(f"{name:7s}  {sec['w0'] / (2 * math.pi):7.2f}  {f0:10.2f}  "
                     f"{sec['q']:6.4f}  {q:9.4f}  {sec['wz'] / (2 * math.pi):9.2f}  "
                     f"{fz:12.2f}  {total:5d}")
    lines.append("")
    lines.append("capacitors in units")
    for name in ORDER:
        text = "  ".join(f"{key}={value}" for key, value in caps[name].items())
        lines.append(f"  {name:4s} {text}")
    grand = sum(sum(c.values()) for c in caps.values())
    loads = 3 * sections.COMP_INNER_UNITS + sections.COMP_OUT_UNITS
    lines.append(f"  total {grand} units in the transfer function")
    lines.append(f"  phase-margin loads {sections.COMP_INNER_UNITS} units at each inner node and "
                 f"{sections.COMP_OUT_UNITS} at the output, {grand + loads} units in all")
    lines.append("")
    gain160 = 20 * math.log10(abs(response(caps, [F3DB])[0]))
    atten, where = least_attenuation(caps)
    delays = group_delay(caps, np.linspace(1.0, F3DB, 160))
    deviation = 100 * float(np.max(np.abs(delays / delays[0] - 1)))
    lines.append(f"gain at 160 Hz, rounded: {gain160:.3f} dB")
    lines.append(f"least attenuation 640 Hz to 20 kHz, rounded: {atten:.1f} dB at {where:.0f} Hz")
    lines.append(f"group delay at DC {1e3 * delays[0]:.3f} ms, deviation to 160 Hz {deviation:.3f} %")
    lines.append(f"largest step overshoot at a section output: {100 * step_overshoot(caps):.2f} %")
    lines.append("")
    lines.append("L1 norms from the filter input (largest peak for a unit-bounded input)")
    for key, value in l1_norms(caps).items():
        lines.append(f"  {key:8s} {value:.3f}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true",
                        help="compare with the committed netlists and report instead of writing")
    args = parser.parse_args()

    analog, targets, caps, w3, scale, k = design()
    text = report(analog, caps, w3, scale, k)
    outputs = {ROOT / "filter" / "design.txt": text}
    for name in ORDER:
        outputs[ROOT / "cells" / f"sec_{name}.spice"] = sections.netlist(
            name, caps[name], estimates=name not in DRAWN)

    if args.check:
        stale = [str(path.relative_to(ROOT)) for path, body in outputs.items()
                 if not path.exists() or path.read_text() != body]
        if stale:
            print("out of date: " + ", ".join(stale))
            return 1
        print("design outputs are up to date")
        return 0

    for path, body in outputs.items():
        path.write_text(body)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
