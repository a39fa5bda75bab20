import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ratios  # noqa: E402

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT = ratios.UNIT_FARADS
FRINGE = 2.6e-15

SCHEMATIC = f"""* one integrator
.subckt sec_t in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss
xota vcm vg out ota
xca vg out {MIM} w=5 l=5 m=4 mult=4
xsrv r vcm ph1e ph1eb vdd vss tgate
xsrg r vg ph2e ph2eb vdd vss tgate
xc1 r l1 {MIM} w=5 l=5 m=2 mult=2
xsl1s l1 in ph2 ph2b vdd vss tgate
xsl1v l1 vcm ph1 ph1b vdd vss tgate
xc3 r l3 {MIM} w=5 l=5 m=2 mult=2
xsl3s l3 out ph2 ph2b vdd vss tgate
xsl3v l3 vcm ph1 ph1b vdd vss tgate
.ends sec_t
"""


def extracted(c3_extra=0.0, c3_line=None):
    lines = [".subckt sec_t in out vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vdd vss"]
    units = [("vg", "out")] * 4 + [("r", "l1")] * 2 + [("r", "l3")] * 2 + [("vss", "vss")] * 3
    for index, (top, bottom) in enumerate(units):
        lines.append(f"X{index} {top} {bottom} {MIM} l=5 w=5")
    lines += ["X20 r ph2e vg vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5",
              "X21 l1 ph2 in vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5",
              f"Cw0 vg out {4 * FRINGE:.6e}",
              f"Cw1 l1 r {2 * FRINGE:.6e}",
              c3_line or f"Cw2 r l3 {2 * FRINGE + c3_extra:.6e}",
              "Cw3 vg vss 3e-14",
              ".ends sec_t"]
    return "\n".join(lines) + "\n"


def by_name(errors):
    return {f"{a}/{b}": error for a, b, error in errors}


def test_known_answer():
    values, errors = ratios.measure(SCHEMATIC, extracted(c3_extra=0.2e-15), "sec_t")
    assert values["CA"][3] == pytest.approx(UNIT + FRINGE)
    assert values["C3"][3] == pytest.approx(UNIT + FRINGE + 0.1e-15)
    found = by_name(errors)
    assert set(found) == {"C1/CA", "C3/CA", "C1/C3"}
    assert found["C1/CA"] == pytest.approx(0.0, abs=1e-12)
    assert found["C3/CA"] == pytest.approx(0.1e-15 / (UNIT + FRINGE))
    assert ratios.outside(errors) == []


def test_doubled_ratio_fails():
    _, errors = ratios.measure(SCHEMATIC, extracted(c3_extra=2 * (UNIT + FRINGE)), "sec_t")
    assert by_name(errors)["C3/CA"] == pytest.approx(1.0)
    assert ratios.outside(errors) == ["C3/CA", "C1/C3"]


def test_garbled_capacitor_fails():
    with pytest.raises(ratios.RatioError, match="not a number: 'lots'"):
        ratios.measure(SCHEMATIC, extracted(c3_line="Cw2 r l3 lots"), "sec_t")


def test_missing_unit_fails():
    text = extracted().replace(f"X7 r l3 {MIM} l=5 w=5\n", "")
    with pytest.raises(ratios.RatioError, match="C3 has 1 drawn units for 2"):
        ratios.measure(SCHEMATIC, text, "sec_t")


def bench(tmp_path, netlist):
    (tmp_path / "sec_t.spice").write_text(SCHEMATIC)
    config = tmp_path / "config.toml"
    config.write_text(f'[[cell]]\nname = "sec_t"\nlayout = "sec_t.gds"\n'
                      f'schematic = "{tmp_path / "sec_t.spice"}"\n')
    folder = tmp_path / "extracted"
    folder.mkdir()
    if netlist is not None:
        (folder / "sec_t.spice").write_text(netlist)
    return ratios.main([str(config), "--extracted", str(folder)])


def test_bench_passes_and_fails(tmp_path, capsys):
    assert bench(tmp_path, extracted(c3_extra=0.2e-15)) == 0
    assert "worst ratio error 0.180 %" in capsys.readouterr().out


def test_bench_missing_netlist_fails(tmp_path, capsys):
    assert bench(tmp_path, None) == 1
    assert "No such file" in capsys.readouterr().out


def test_bench_cut_netlist_fails(tmp_path, capsys):
    assert bench(tmp_path, extracted()[:300]) == 1
    assert "no phase switch" in capsys.readouterr().out
