"""The survey's small-signal expressions against a second simulation of each mirror's schematic netlist at tt."""

import math
import re

import pytest

from satprim.analysis import hand, ngspice

CORNER = "tt"
FIGURES = ("rin_kohm", "rout_mohm", "gain", "pole_mhz", "eta", "coupling")

# Listed under misses in signoff/pending, each with the cause that the side calculations found
MISSED = {
    ("mirror_gd", "eta"), ("mirror_fg", "eta"), ("mirror_qfg", "eta"), ("mirror_bd", "eta"),
    ("mirror_bdqfg", "eta"), ("mirror_bd", "pole_mhz"),
}


def expected_miss(case):
    # Only the final verdict may be the expected failure; a deck that breaks still fails the test
    return pytest.param(*case, marks=pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason="listed miss"))


def cases():
    found = []
    for cell in hand.CELLS:
        for figure in FIGURES:
            if figure == "coupling" and cell not in hand.COUPLED:
                continue
            case = (cell, figure)
            found.append(expected_miss(case) if case in MISSED else case)
    return found


@pytest.fixture(scope="module")
def results():
    return {cell: (hand.analyse(cell, CORNER), hand.simulate(cell, CORNER)) for cell in hand.CELLS}


@pytest.mark.parametrize("cell, figure", cases())
def test_expression_against_its_simulation(results, cell, figure):
    pairs = hand.compared(cell, *results[cell])
    name = ("k1" if cell in hand.CUTOFF else "k") if figure == "coupling" else figure
    value, simulated, difference = pairs[name]
    if not hand.within(value, simulated):
        pytest.fail(f"{cell} {name}: hand {value:.4g} against simulated {simulated:.4g} ({difference:+.1f} %)")


def test_figures_that_a_mirror_lacks_are_none(results):
    for cell in ("mirror_gd", "mirror_bd"):
        figures = results[cell][0]
        assert figures["k"] is None and figures["k1"] is None
    assert results["mirror_fg"][0]["k1"] is None
    for cell, (figures, simulated) in results.items():
        for name in ("rin_kohm", "rout_mohm", "gain", "pole_mhz", "eta", "eta_k1"):
            assert math.isfinite(figures[name]), (cell, name)
        for name in ("rin_kohm", "rout_mohm", "gain", "pole_mhz", "eta"):
            assert math.isfinite(simulated[name]), (cell, name)


def test_second_order_term_lowers_eta(results):
    for figures, _ in results.values():
        assert figures["eta"] < figures["eta_k1"]


def test_share_just_past_the_limit():
    assert hand.within(1.1499, 1.0) and hand.within(0.8501, 1.0)
    assert not hand.within(1.1501, 1.0) and not hand.within(0.8499, 1.0)


def test_nothing_to_compare_fails():
    with pytest.raises(hand.HandError):
        hand.difference_pct(1.0, 0.0)
    with pytest.raises(hand.HandError):
        hand.difference_pct(float("nan"), 1.0)


def test_worst_in_both_orders():
    assert hand.worst({"gain": 3.0, "eta": -20.0}) == ("eta", -20.0)
    assert hand.worst({"eta": -20.0, "gain": 3.0}) == ("eta", -20.0)
    assert hand.worst({"gain": 20.0, "eta": -3.0}) == ("gain", 20.0)
    assert hand.worst({"eta": -3.0, "gain": 20.0}) == ("gain", 20.0)
    with pytest.raises(hand.HandError):
        hand.worst({})


def test_series_of_two_capacitances():
    assert hand.series(2.0, 2.0) == pytest.approx(1.0)
    assert hand.series(1.0, 3.0) == hand.series(3.0, 1.0) == pytest.approx(0.75)


@pytest.fixture(scope="module")
def probe_output():
    return ngspice.run(hand.probe_deck("mirror_qfg", hand.corner("mirror_qfg", CORNER)))


def test_probe_output_parses(probe_output):
    point = hand.parse_operating_point("mirror_qfg", probe_output)
    assert point["m1_gm"] > 0 and point["cutoff_gds"] > 0
    assert point["model"]["k1"] > 0


@pytest.mark.parametrize("name", ["m1_gm", "cutoff_cgd", "m2_gds"])
def test_missing_op_line_fails(probe_output, name):
    output = re.sub(rf"(?m)^{name} = .*$", "", probe_output)
    with pytest.raises(ngspice.SimulationError):
        hand.parse_operating_point("mirror_qfg", output)


def test_garbled_op_line_fails(probe_output):
    output = re.sub(r"(?m)^(m1_gds = ).*$", r"\g<1>1.2.3e-6", probe_output)
    with pytest.raises(ngspice.SimulationError):
        hand.parse_operating_point("mirror_qfg", output)


def test_missing_model_parameter_fails(probe_output):
    output = re.sub(r"(?m)^\s+k2\s+\S+\s*$", "", probe_output)
    with pytest.raises(hand.HandError):
        hand.parse_operating_point("mirror_qfg", output)


def test_garbled_model_parameter_fails(probe_output):
    output = re.sub(r"(?m)^(\s+k1\s+)\S+\s*$", r"\g<1>nan", probe_output)
    with pytest.raises(hand.HandError):
        hand.parse_operating_point("mirror_qfg", output)


def test_missing_showmod_listing_fails(probe_output):
    with pytest.raises(hand.HandError):
        hand.model_parameters(probe_output.split(" BSIM4")[0])


AC_OUTPUT = """fref_hz = 1.000000e+03
lf_gain = 9.964e-01
rin_kohm = 9.761e+00
k = 1.0
pole_mhz = 5.963e+00
rout_mohm = 3.105e+00
"""


def test_ac_output_parses():
    found = hand.parse_ac("mirror_gd", AC_OUTPUT)
    assert found["pole_mhz"] == pytest.approx(5.963) and found["k"] is None


def test_missing_ac_line_fails():
    with pytest.raises(ngspice.SimulationError):
        hand.parse_ac("mirror_gd", AC_OUTPUT.replace("rout_mohm = 3.105e+00\n", ""))


def test_reference_just_inside_a_decade_below_the_pole():
    assert hand.parse_ac("mirror_gd", AC_OUTPUT.replace("pole_mhz = 5.963e+00", "pole_mhz = 1.0e-02"))
    with pytest.raises(hand.HandError):
        hand.parse_ac("mirror_gd", AC_OUTPUT.replace("pole_mhz = 5.963e+00", "pole_mhz = 0.99e-02"))


def test_unknown_mirror_fails():
    with pytest.raises(hand.HandError):
        hand.expressions("nokit_mirror", {}, 0.0, 27)
    with pytest.raises(hand.HandError):
        hand.corner("mirror_gd", "nokit_corner")
