"""satprim.analysis.mismatch: the kit's Vth mismatch, the model card readout and the mobility factor."""

import math
import os
from pathlib import Path

import pytest

from satprim.analysis import mismatch, ngspice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"

GLOBAL = """* global excerpt
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = {value} ;  Pmos LowVt VT
"""
SUBCIRCUIT = """.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {{l}} w = {{w}}
+ delvto = {delvto}
.ends
"""
DRAW = "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"

# Operating point and card of a made-up pfet bin in strong inversion
POINT = {"id": -2.5e-6, "gm": 1.5e-5, "vth": 0.3, "vgsteff": 0.3, "vbs": -0.2, "leff": 3.5e-7, "weff": 4e-7}
CARD = {"mobmod": 0, "binunit": 2, "toxe": 4.23e-9, "ua": -2e-9, "ub": 1.3e-18, "uc": 8e-11}
CARD.update({f"{prefix}{name}": 0.0 for name in ("ua", "ub", "uc") for prefix in "lwp"})


def kit(tmp_path, value="1.089e-02", delvto=f"{{0.1+{DRAW}}}"):
    (tmp_path / "models_global.spice").write_text(GLOBAL.format(value=value))
    (tmp_path / "models_fet.spice").write_text(SUBCIRCUIT.format(delvto=delvto))
    return tmp_path


def printed(point=POINT, card=CARD, prefix="a"):
    lines = [f"{prefix}_{name} = {value:g}" for name, value in point.items()]
    lines += [f"card {prefix}", " BSIM4v5 models", "      model x1:plowvt_model.", ""]
    lines += [f"{name:>12} {value:>20g}" for name, value in card.items()]
    return "\n".join(lines) + "\n"


# Vth mismatch

def test_pfet_sigma_is_avt_over_root_area():
    assert mismatch.vth_sigma(PFET, 1.0, 1.0, KIT) == pytest.approx(10.89e-3)
    assert mismatch.vth_sigma(PFET, 20.0, 5.0, KIT) == pytest.approx(1.089e-3)


def test_nfet_sigma_carries_the_size_factor():
    # (0.008 * 8 / l + 0.992)(0.035 * 7 / w + 0.965)(0.001 * 56 / (w l) + 0.999) at 0.42 by 0.15 um
    factor = (0.064 / 0.15 + 0.992) * (0.245 / 0.42 + 0.965) * (0.056 / 0.063 + 0.999)
    assert factor == pytest.approx(4.147, abs=0.001)
    assert mismatch.vth_sigma(NFET, 0.42, 0.15, KIT) == pytest.approx(3.356e-3 * factor / math.sqrt(0.063))


def test_own_excerpt_reads_like_the_kit(tmp_path):
    assert mismatch.vth_sigma(PFET, 4.0, 1.0, kit(tmp_path)) == pytest.approx(10.89e-3 / 2)


@pytest.mark.parametrize("value, delvto, words", [
    ("", f"{{{DRAW}}}", "has no value"),
    ("1.o89e-02", f"{{{DRAW}}}", "has no value"),
    ("1.089e-02", "{0.1}", "not exactly one mismatch term"),
    ("1.089e-02", f"{{{DRAW}+{DRAW}}}", "not exactly one mismatch term"),
    ("1.089e-02", f"{{swx_vth*(1+l)}}\n+ swx = {{{DRAW}}}", "not read here"),
])
def test_garbled_kit_fails(tmp_path, value, delvto, words):
    with pytest.raises(mismatch.MismatchError, match=words):
        mismatch.vth_sigma(PFET, 1.0, 1.0, kit(tmp_path, value, delvto))


def test_unknown_model_fails():
    with pytest.raises(mismatch.MismatchError, match="no subcircuit nokit_fet"):
        mismatch.vth_sigma("nokit_fet", 1.0, 1.0, KIT)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mismatch.vth_sigma(PFET, 1.0, 1.0, tmp_path)


# Card readout

def test_card_is_read_back():
    point, card = mismatch.read_point(printed(), "a")
    assert point == pytest.approx(POINT) and card == pytest.approx(CARD)


def test_card_of_another_device_is_not_taken():
    text = printed(prefix="b") + printed(card=dict(CARD, ua=5e-9), prefix="a")
    assert mismatch.read_point(text, "b")[1]["ua"] == CARD["ua"]
    assert mismatch.read_point(text, "a")[1]["ua"] == 5e-9


def test_next_card_is_not_taken_for_a_missing_one():
    text = printed(card={}, prefix="a") + printed(prefix="b")
    with pytest.raises(mismatch.MismatchError, match="printed no mobmod"):
        mismatch.read_point(text, "a")


def test_missing_card_term_fails():
    card = {name: value for name, value in CARD.items() if name != "pub"}
    with pytest.raises(mismatch.MismatchError, match="printed no pub"):
        mismatch.read_point(printed(card=card), "a")


def test_garbled_card_term_fails():
    with pytest.raises(mismatch.MismatchError, match="is not a number"):
        mismatch.read_point(printed().replace("-2e-09", "-2e-0x9"), "a")


def test_missing_card_fails():
    with pytest.raises(mismatch.MismatchError, match="no model card"):
        mismatch.read_point(printed().replace("card a", "card c"), "a")


def test_missing_point_fails():
    with pytest.raises(ngspice.SimulationError, match="no figure a_vgsteff"):
        mismatch.read_point(printed().replace("a_vgsteff", "a_vgst"), "a")


# Mobility factor

def factor_by_hand(ua, ub, uc, id_over_gm=POINT["id"] / -POINT["gm"]):
    field = (POINT["vgsteff"] + 2 * POINT["vth"]) / CARD["toxe"]
    slope = ua + uc * POINT["vbs"]
    return 1 + 2 * id_over_gm * (slope + 2 * ub * field) / ((1 + slope * field + ub * field ** 2) * CARD["toxe"])


def test_no_degradation_gives_one():
    card = dict(CARD, ua=0.0, ub=0.0, uc=0.0)
    assert mismatch.mobility_factor(POINT, card) == 1.0


def test_falling_and_rising_mobility():
    # dD/dE < 0: the higher threshold has the higher mobility, and the offset is less than the Vth difference
    low = mismatch.mobility_factor(POINT, CARD)
    assert low == pytest.approx(factor_by_hand(-2e-9, 1.3e-18, 8e-11)) and low == pytest.approx(0.8170, abs=1e-4)
    high = mismatch.mobility_factor(POINT, dict(CARD, ua=2e-9))
    assert high == pytest.approx(factor_by_hand(2e-9, 1.3e-18, 8e-11)) and high > 1


def test_binned_terms_count():
    # Half of ua moved into lua at this Leff gives the same factor, and into wua at this Weff as well
    whole = mismatch.mobility_factor(POINT, CARD)
    length = dict(CARD, ua=-1e-9, lua=-1e-9 * POINT["leff"])
    width = dict(CARD, ua=-1e-9, wua=-1e-9 * POINT["weff"])
    area = dict(CARD, ua=-1e-9, pua=-1e-9 * POINT["leff"] * POINT["weff"])
    for card in (length, width, area):
        assert mismatch.mobility_factor(POINT, card) == pytest.approx(whole)
    in_um = dict(length, binunit=1, lua=-1e-9 * POINT["leff"] * 1e6)
    assert mismatch.mobility_factor(POINT, in_um) == pytest.approx(whole)


def test_unread_model_fails():
    with pytest.raises(mismatch.MismatchError, match="mobmod 1"):
        mismatch.mobility_factor(POINT, dict(CARD, mobmod=1))
    with pytest.raises(mismatch.MismatchError, match="binunit 3"):
        mismatch.mobility_factor(POINT, dict(CARD, binunit=3))
    with pytest.raises(mismatch.MismatchError, match="no gain"):
        mismatch.mobility_factor(dict(POINT, gm=0.0), CARD)


# Pelgrom figures

def test_pair_offset_sigma():
    assert mismatch.pair_offset_sigma(4e-3, 2) == pytest.approx(4e-3)
    assert mismatch.pair_offset_sigma(4e-3, 8, 0.9) == pytest.approx(1.8e-3)


def test_mirror_ratio_sigma_weights_each_side_by_its_units():
    # 1:4 at equal gm/Id: sqrt(1/2 + 1/8) of one unit's figure, whichever side holds which count
    assert mismatch.mirror_ratio_sigma(1e-3, 10, 2, 10, 8) == pytest.approx(100 * 1e-3 * 10 * math.sqrt(0.625))
    assert mismatch.mirror_ratio_sigma(1e-3, 10, 8, 10, 2) == pytest.approx(100 * 1e-3 * 10 * math.sqrt(0.625))
    assert mismatch.mirror_ratio_sigma(1e-3, 12, 4, 8, 4) == pytest.approx(100 * 1e-3 * math.hypot(12, 8) / 2)
