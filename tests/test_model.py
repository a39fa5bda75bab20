import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filter import design, sections  # noqa: E402
from model import blocks, cascade as cm, netlist  # noqa: E402

BIQUADS = ["lq2", "hq", "lq1"]
PORTS = "vcm ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb rst rstb nt pb pc nc"
UNIT = 53e-15


@pytest.fixture(scope="module")
def plan():
    poles, w3, scale = design.prototype()
    analog = design.analog_sections(poles, scale)
    k = design.prewarp()
    return analog, design.digital_targets(analog, k), k


def ideal_caps(name, target):
    if name == "bl":
        ci = 70.0
        cf = ci * (1 - target["p"]) / target["p"]
        return {"ci": ci, "cn": cf, "cf": cf}
    return sections.ideal_biquad(target, 120.0, 2.0, 0.05)


def single_section(name, caps):
    extra = " fa fb dref" if name == "bl" else ""
    top = (f".subckt livbessel in out {PORTS} vdd vss\n"
           f"x{name} in out {PORTS}{extra} vdd vss sec_{name}\n.ends livbessel\n")
    body = sections.netlist(name, caps, estimates=False)
    # the bilinear netlist keeps its wiring estimates; these tests want none
    return top + "\n".join(line for line in body.splitlines() if not line.startswith("c")) + "\n"


def rounded_cascade(replace=None):
    text = (ROOT / "cells" / "livbessel.spice").read_text()
    for name in ["lq2", "hq", "lq1", "bl"]:
        body = (ROOT / "cells" / f"sec_{name}.spice").read_text()
        if replace and replace[0] == name:
            body = body.replace(replace[1], replace[2])
        text += body
    return cm.Cascade(netlist.read_cascade(text, {}), UNIT)


def row_misses(circuit, params):
    period_map = circuit.period(params)
    misses = []
    gain = cm.gain_db(circuit, period_map, 160.0)[0]
    if not -3.6 <= gain <= -2.4:
        misses.append("gain_160hz")
    if cm.least_attenuation_db(circuit, period_map)[0] < 55:
        misses.append("stopband_attenuation")
    if cm.delay_deviation_pct(circuit, period_map)[0] > 2:
        misses.append("group_delay_flatness")
    return misses


# IDEAL PARAMETERS

@pytest.mark.parametrize("name", BIQUADS + ["bl"])
def test_ideal_parameters_give_back_the_poles_and_q_of_hs(plan, name):
    analog, targets, k = plan
    text = single_section(name, ideal_caps(name, targets[name]))
    circuit = cm.Cascade(netlist.read_cascade(text, {}), UNIT)
    period_map = circuit.period(cm.Parameters.ideal(len(circuit.amplifiers)))
    found = cm.poles(period_map)
    s_poles = design.to_s(found, k)
    if name == "bl":
        assert len(found) == 1
        assert -s_poles[0].real == pytest.approx(analog[name]["w0"], rel=1e-9)
        return
    assert len(found) == 2
    pole = s_poles[np.argmax(s_poles.imag)]
    assert abs(pole) == pytest.approx(analog[name]["w0"], rel=1e-9)
    assert abs(pole) / (2 * abs(pole.real)) == pytest.approx(analog[name]["q"], rel=1e-9)


@pytest.mark.parametrize("name", BIQUADS)
def test_ideal_parameters_put_the_zero_on_the_unit_circle(plan, name):
    analog, targets, k = plan
    text = single_section(name, ideal_caps(name, targets[name]))
    circuit = cm.Cascade(netlist.read_cascade(text, {}), UNIT)
    period_map = circuit.period(cm.Parameters.ideal(len(circuit.amplifiers)))
    zero = math.atan(analog[name]["wz"] / k) * design.FS / math.pi
    response = np.abs(cm.frequency_response(circuit, period_map, [zero, 0.0])[0])
    assert response[1] == pytest.approx(1.0, rel=1e-9)
    assert response[0] < 1e-7


def test_rounded_cascade_matches_the_capacitor_design():
    circuit = rounded_cascade()
    period_map = circuit.period(cm.Parameters.ideal(len(circuit.amplifiers)))
    caps = {name: sections.read_caps((ROOT / "cells" / f"sec_{name}.spice").read_text(), name)
            for name in ["lq2", "hq", "lq1", "bl"]}
    freqs = np.array([10.0, 160.0, 640.0, 3000.0])
    # the design's H(z) reads the output at the end of ph2 with the input held over the
    # period; both phases see the same input at DC and to within a half-period delay above
    model = cm.frequency_response(circuit, period_map, freqs)[0]
    expected = design.response(caps, freqs)
    assert np.abs(model) == pytest.approx(np.abs(expected), rel=2e-2)
    assert 20 * math.log10(abs(model[1])) == pytest.approx(-2.946, abs=0.002)
    assert cm.least_attenuation_db(circuit, period_map)[0] == pytest.approx(61.6, abs=0.05)
    assert cm.delay_deviation_pct(circuit, period_map)[0] == pytest.approx(0.369, abs=0.002)


# FINITE GAIN AND SETTLING

def test_finite_gain_sets_the_bilinear_dc_gain():
    caps = {"ci": 71, "cn": 4, "cf": 4}
    circuit = cm.Cascade(netlist.read_cascade(single_section("bl", caps), {}), UNIT)
    gain = 100.0
    params = cm.Parameters([{1: gain, 2: gain}])
    period_map = circuit.period(params)
    dc = cm.frequency_response(circuit, period_map, [0.0])[0, 0].real
    assert dc == pytest.approx(-4 / (4 + 8 / gain), rel=1e-9)


def test_offset_reaches_the_output_through_the_noise_gain():
    caps = {"ci": 71, "cn": 4, "cf": 4}
    circuit = cm.Cascade(netlist.read_cascade(single_section("bl", caps), {}), UNIT)
    period_map = circuit.period(cm.Parameters.ideal(1))
    # charge balance at DC: (cn + cf) v_os = cf v_out
    assert cm.dc_offset(circuit, period_map, [1e-3]) == pytest.approx(2e-3, rel=1e-9)


def test_slow_settling_lowers_the_gain_and_fast_settling_does_not():
    circuit = rounded_cascade()
    count = len(circuit.amplifiers)
    gains = [{1: math.inf, 2: math.inf} for _ in range(count)]
    slow = cm.Parameters(gains, [{1: 20e3, 2: 20e3} for _ in range(count)])
    fast = cm.Parameters(gains, [{1: 5e6, 2: 5e6} for _ in range(count)])
    ideal = cm.Parameters.ideal(count)
    at = [160.0]
    reference = cm.frequency_response(circuit, circuit.period(ideal), at)[0, 0]
    assert cm.frequency_response(circuit, circuit.period(fast), at)[0, 0] == pytest.approx(reference, rel=1e-9)
    assert abs(cm.frequency_response(circuit, circuit.period(slow), at)[0, 0] - reference) > 1e-3


# A DOUBLED RATIO FAILS

def test_rounded_cascade_meets_every_model_row():
    circuit = rounded_cascade()
    assert row_misses(circuit, cm.Parameters.ideal(len(circuit.amplifiers))) == []


@pytest.mark.parametrize("name, old, new, row", [
    ("hq", "m=8 mult=8 $ damping", "m=16 mult=16 $ damping", "group_delay_flatness"),
    ("lq1", "m=16 mult=16 $ loop", "m=32 mult=32 $ loop", "gain_160hz"),
])
def test_a_doubled_capacitor_ratio_fails_a_model_row(name, old, new, row):
    circuit = rounded_cascade((name, old, new))
    assert row in row_misses(circuit, cm.Parameters.ideal(len(circuit.amplifiers)))


# MISMATCH

def test_mismatch_draws_are_fixed_by_the_seed_and_scale_with_units():
    circuit = rounded_cascade()
    first = circuit.mismatch_values(400, 0.01, 3)
    again = circuit.mismatch_values(400, 0.01, 3)
    assert np.array_equal(first, again)
    units = np.array([u for _, _, _, u in circuit.caps])
    big = int(np.argmax(units))
    spread = first[:, big].std() / (units[big] * UNIT)
    assert spread == pytest.approx(0.01 / math.sqrt(units[big]), rel=0.15)


# NETLIST AND BLOCK FIGURES

@pytest.mark.parametrize("text, value", [("15f", 15e-15), ("2.29e-13", 2.29e-13),
                                         ("1meg", 1e6), ("134fF", 134e-15), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert netlist.number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1..2", "nan", "inf"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(netlist.NetlistError):
        netlist.number(text)


def test_a_drawn_section_takes_its_otas_from_the_schematic():
    schematic = (ROOT / "cells" / "sec_hq.spice").read_text()
    extracted = (".subckt sec_hq in out vcm vdd vss\n"
                 "X1 vg1 v1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
                 "X2 r1 ph2e vg1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5\n"
                 "X3 vg2 out sky130_fd_pr__cap_mim_m3_1 l=5 w=5\n"
                 "Cw0 in vg2 2.2e-13\n.ends\n")
    ports, body = netlist.subcircuits(extracted)["sec_hq"]
    ports_s, body_s = netlist.subcircuits(schematic)["sec_hq"]
    section = netlist.read_section("sec_hq", body, ports,
                                   netlist.read_section("sec_hq", body_s, ports_s))
    assert section.drawn
    assert section.amplifiers == [("vcm", "vg1", "v1"), ("vcm", "vg2", "out")]
    assert section.switches == [("r1", "vg1", 2)]
    assert netlist.units_of(section) == {("v1", "vg1"): 1, ("out", "vg2"): 1}


def test_a_capacitor_other_than_the_unit_fails():
    body = ["xca vg1 v1 sky130_fd_pr__cap_mim_m3_1 w=6 l=5 m=2 mult=2"]
    with pytest.raises(netlist.NetlistError, match="unit"):
        netlist.read_section("sec_x", body, [])


def test_block_results_are_read_by_name():
    log = "result gain_k0p1 = 80.5\nresult cin_k0p1 = 1.2e-12\nother = 3\n"
    values = blocks.read_results(log, ["gain_k0p1", "cin_k0p1"])
    assert values == {"gain_k0p1": 80.5, "cin_k0p1": 1.2e-12}


@pytest.mark.parametrize("log, message", [
    ("result cin = 1e-12\n", "0 result lines"),
    ("result gain = failed\n", "unparsable"),
    ("result gain = nan\n", "nan"),
    ("result gain = $&gain\n", "unparsable"),
    ("result gain = 80\nresult gain = 81\n", "2 result lines"),
])
def test_missing_or_garbled_block_figures_fail(log, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.read_results(log, ["gain"])


def test_a_short_noise_spectrum_fails():
    with pytest.raises(blocks.BlockError):
        blocks.Density(np.array([1.0, 10.0]), np.array([1e-7, 1e-8]))
