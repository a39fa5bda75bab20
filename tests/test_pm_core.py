import collections
import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("pm_core", ROOT / "benches" / "pm_core.py")
pm_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pm_core)

LINES = ("nt", "pb", "pc", "nc")
CORE = """.subckt sec_hq in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc vdd vss
X1 fa1 vg1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5
X2 fa2 vg2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=5
.ends sec_hq
"""


def gates(lines, aliases=None):
    """Gates on each bias line as (model, w, l), from SPICE lines of kit MOS devices."""
    aliases = aliases or {}
    found = {line: collections.Counter() for line in LINES}
    for text in lines:
        words = text.split()
        if len(words) < 6 or words[0][0] not in "xX" or "fet" not in words[5]:
            continue
        line = aliases.get(words[2], words[2])
        if line in found:
            sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            found[line][(words[5], float(sizes["w"]), float(sizes["l"]))] += 1
    return found


def cell_gates(name):
    return gates((ROOT / "cells" / f"{name}.spice").read_text().splitlines())


def fixture(tmp_path, monkeypatch, corner="tt", probe=False):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    case = next(case for case in pm_core.pm.cases() if case[1] == "hq")
    deck = pm_core.build_deck(case, "header.spice", str(netlist), probe=probe)
    return deck.split("* CLOCK PHASES HELD", 1)[1].splitlines()


def test_every_gate_on_the_lines_beside_the_core(tmp_path, monkeypatch):
    bench = gates(fixture(tmp_path, monkeypatch), {f"{line}d": line for line in LINES})
    bias, ota, dac = cell_gates("bias"), cell_gates("ota"), cell_gates("trimdac")
    output = cell_gates("ota_trim")
    others = len(pm_core.OTA_TAILS)
    assert others == 4
    for line in LINES:
        expected = bias[line] + dac[line] + output[line]
        for _ in range(others):
            expected += ota[line]
        assert bench[line] == expected, line


def test_only_kit_devices_and_no_line_voltage(tmp_path, monkeypatch):
    lines = set(LINES) | {f"{line}d" for line in LINES}
    for text in fixture(tmp_path, monkeypatch):
        words = text.split()
        if words and words[0][0] in "xX" and words[0] != "xsut":
            model = [word for word in words if "=" not in word][-1]
            assert model.startswith("sky130_fd_pr__"), text
        if words and words[0][0] in "vV" and set(words[1:3]) & lines:
            assert re.match(r"^vs(nt|pb|pc|nc)$", words[0]) and words[3] == "0", text


def test_unknown_corner_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        fixture(tmp_path, monkeypatch, corner="sf")


def test_line_probe_deck_drives_no_loop(tmp_path, monkeypatch):
    deck = fixture(tmp_path, monkeypatch, probe=True)
    assert "vinj src 0 dc 0 ac 0" in deck
    assert [text for text in deck if text.startswith("iz")] == [f"iz{line} vdd {line} dc 0 ac 0" for line in LINES]
