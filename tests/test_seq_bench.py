import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("run_bench", ROOT / "tests" / "seq" / "run_bench.py")
run_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_bench)


def test_result_lines_are_read():
    text = "mismatch at 10 ns (start): gclk rst rst_n = 010, model 110\nchecks = 4841\nfailures = 3\n"
    assert run_bench.read_figures(text) == {"checks": 4841, "failures": 3}


@pytest.mark.parametrize("text", [
    "checks = 4841\n",
    "checks = 4841\nfailures = x\n",
    "checks = 4841\nfailures = -1\n",
    "checks = 4841\nfailures = 0 of 3\n",
    "checks = 4841\nfailures = 0\nfailures = 2\n",
])
def test_missing_or_garbled_result_fails(text):
    with pytest.raises(RuntimeError):
        run_bench.read_figures(text)
