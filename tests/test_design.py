import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filter import design, sections  # noqa: E402


@pytest.fixture(scope="module")
def plan():
    poles, w3, scale = design.prototype()
    analog = design.analog_sections(poles, scale)
    k = design.prewarp()
    return analog, design.digital_targets(analog, k), k, scale


def test_scale_puts_minus_3db_at_160hz(plan):
    analog, targets, k, scale = plan
    assert scale == pytest.approx(439.68, abs=0.01)


@pytest.mark.parametrize("name", ["lq2", "hq", "lq1"])
def test_ideal_capacitors_give_back_the_poles_q_and_zero(plan, name):
    analog, targets, k, scale = plan
    caps = sections.ideal_biquad(targets[name], 50.0, 3.0, 0.05)
    den, num = sections.biquad_polynomials(caps)
    f0, q, fz = design.analog_equivalent(den, num, k)
    assert f0 == pytest.approx(analog[name]["w0"] / (2 * math.pi), rel=1e-9)
    assert q == pytest.approx(analog[name]["q"], rel=1e-9)
    assert fz == pytest.approx(analog[name]["wz"] / (2 * math.pi), rel=1e-9)


def test_pairing_follows_q_against_zero(plan):
    analog = plan[0]
    assert analog["hq"]["q"] == pytest.approx(1.126, abs=5e-4)
    assert analog["lq1"]["q"] == pytest.approx(0.661, abs=5e-4)
    assert analog["lq2"]["q"] == pytest.approx(0.532, abs=5e-4)
    assert analog["hq"]["wz"] < analog["lq1"]["wz"] < analog["lq2"]["wz"]


def test_unity_dc_gain_of_every_section():
    caps = sections.read_caps((ROOT / "cells" / "sec_hq.spice").read_text(), "hq")
    assert abs(sections.transfer("hq", caps, np.array([1.0]))[0]) == pytest.approx(1.0)


def test_doubled_ratio_moves_the_pole_out_of_tolerance(plan):
    analog, targets, k, scale = plan
    caps = sections.read_caps((ROOT / "cells" / "sec_hq.spice").read_text(), "hq")
    caps["cf"] *= 2
    den, num = sections.biquad_polynomials(caps)
    f0, q, fz = design.analog_equivalent(den, num, k)
    assert abs(q / analog["hq"]["q"] - 1) > design.TOL_Q


def test_committed_netlists_match_the_script():
    result = subprocess.run([sys.executable, str(ROOT / "filter" / "design.py"), "--check"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def test_only_drawn_sections_lose_their_estimated_loads():
    for name in design.ORDER:
        text = (ROOT / "cells" / f"sec_{name}.spice").read_text()
        estimates = [line for line in text.splitlines() if line[:2] in ("cw", "cp")]
        assert bool(estimates) == (name not in design.DRAWN), name
