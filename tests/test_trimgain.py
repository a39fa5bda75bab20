import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sampled  # noqa: E402
import trimgain_post  # noqa: E402


def log(step_uv=580.0, offset_uv=20.0, replace=None):
    lines = ["Note: simulation runs", "dref_v = 0.42"]
    for code in trimgain_post.CODES:
        value = f"{(code - 15.5) * step_uv + offset_uv:.6g}"
        if replace and replace[0] == code:
            value = replace[1]
        lines.append(f"off_uv_c{code} = {value}")
    return "\n".join(lines) + "\n"


def test_known_answer():
    result = trimgain_post.figures(trimgain_post.read_levels(log()), gain=2.0)
    assert result["step_in_uv"] == pytest.approx(580.0, rel=1e-9)
    assert result["step_max_mv"] == pytest.approx(1.16, rel=1e-9)
    assert result["reach_mv"] == pytest.approx(16 * 1.16, rel=1e-9)
    assert trimgain_post.passes(result)


def test_steps_over_the_limit_fail_the_rows():
    result = trimgain_post.figures(trimgain_post.read_levels(log(step_uv=610.0)), gain=2.0)
    assert result["step_max_mv"] == pytest.approx(1.22, rel=1e-9)
    assert not trimgain_post.passes(result)
    result = trimgain_post.figures(trimgain_post.read_levels(log(step_uv=560.0)), gain=2.0)
    assert result["reach_mv"] == pytest.approx(17.92, rel=1e-9)
    assert not trimgain_post.passes(result)


def test_a_large_carry_is_the_largest_step():
    levels = trimgain_post.read_levels(log(replace=(16, f"{0.5 * 580.0 + 20 + 40:.6g}")))
    result = trimgain_post.figures(levels, gain=2.0)
    assert result["step_15_16_mv"] == pytest.approx(2 * 620e-3, rel=1e-9)
    assert result["step_max_mv"] == result["step_15_16_mv"]


@pytest.mark.parametrize("replace", [(16, "nan(ind)"), (0, "-8.9e+03x"), (31, "nan")])
def test_garbled_level_fails(replace):
    with pytest.raises(sampled.MeasureError):
        trimgain_post.figures(trimgain_post.read_levels(log(replace=replace)))


def test_missing_code_fails():
    text = "\n".join(line for line in log().splitlines() if not line.startswith("off_uv_c23 "))
    with pytest.raises(sampled.MeasureError):
        trimgain_post.read_levels(text)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(sampled.MeasureError):
        trimgain_post.share(tmp_path)
