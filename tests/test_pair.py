"""The interdigitated pair generator: its limits, its map, and its offset sigma against the kit's mismatch."""

import math
import os
import re
import statistics
import sys
from pathlib import Path

import pytest

from satprim import geometry as geo
from satprim.analysis import ngspice
from satprim.matching import pair
from refusals import WRONG_TYPES, refused

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests/cases/matching"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
SEEDS = range(1, 41)

sys.path.insert(0, str(CELLS))
import pair_cases  # noqa: E402


def draw(kind="pfet_01v8_lvt", w=1.0, l=0.5, fingers=2, kit="sky130"):
    return pair.draw(geo.new_layout(), kind, w, l, fingers, "pair", kit)


# Limits

@pytest.mark.parametrize("kind, w, l, fingers", [
    ("pfet_01v8_lvt", 0.42, 0.35, 2), ("nfet_01v8", 0.42, 0.15, 2), ("pfet_01v8_lvt", 20.0, 20.0, 8),
    ("nfet_01v8", 20.0, 20.0, 8)])
def test_edges_draw(kind, w, l, fingers):
    _, data = draw(kind, w, l, fingers)
    assert len(data["units"]) == 2 * fingers + 2


def pair_of(**given):
    return pair.draw(geo.new_layout(), name="pair", **given)


@pytest.mark.parametrize("sizes, parameter, limit", [
    ({"w": 20.005}, "w", "above 20 um"),
    ({"w": 0.415}, "w", "below 0.42 um, the transistor width (difftap.2)"),
    ({"w": 1.001}, "w", "off the 5 nm grid"),
    ({"l": 20.005}, "l", "above 20 um"),
    ({"l": 1.002}, "l", "off the 5 nm grid"),
    ({"fingers": 0}, "fingers", "even count from 2 to 8"),
    ({"fingers": 3}, "fingers", "even count from 2 to 8"),
    ({"fingers": 10}, "fingers", "even count from 2 to 8"),
    ({"fingers": 2.0}, "fingers", "whole number"),
    ({"fingers": True}, "fingers", "whole number"),
    ({"fingers": None}, "fingers", "whole number"),
    ({"kind": "nfet_01v8_lvt"}, "kind", "'pfet_01v8_lvt' or 'nfet_01v8'"),
    ({"kind": None}, "kind", "'pfet_01v8_lvt' or 'nfet_01v8'"),
    ({"kit": "nokit"}, "kit", "'sky130'"),
] + [({name: value}, name, "not a length") for name in ("w", "l") for value in WRONG_TYPES])
@pytest.mark.parametrize("kind", ["pfet_01v8_lvt", "nfet_01v8"])
def test_past_each_limit_is_refused(kind, sizes, parameter, limit):
    refused(pair_of, {"kind": kind, "w": 1.0, "l": 1.0, "fingers": 2, **sizes}, [parameter], limit)


@pytest.mark.parametrize("kind, l", [("pfet_01v8_lvt", 0.345), ("nfet_01v8", 0.145)])
def test_below_the_shortest_gate_is_refused(kind, l):
    refused(pair_of, {"kind": kind, "w": 1.0, "l": l, "fingers": 2}, ["l"], f"below {l + 0.005:g} um")


# Placement

@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_centroids_coincide(fingers):
    _, data = draw(fingers=fingers)
    letters = "".join(unit["device"] for unit in sorted(data["units"], key=lambda unit: unit["column"]))
    assert letters == "D" + "ABBA" * (fingers // 2) + "D"
    centres = {device: statistics.mean(unit["x"] for unit in data["units"] if unit["device"] == device)
               for device in "AB"}
    assert centres["A"] == pytest.approx(centres["B"], abs=1e-9)
    # Each device has as many mirrored units as unmirrored ones
    for device in "AB":
        hands = [unit["orientation"] for unit in data["units"] if unit["device"] == device]
        assert hands.count("MY") == hands.count("R0")


def test_map_fields():
    _, data = draw("nfet_01v8", 8.0, 1.0, 4)
    assert data["version"] == pair.MAP_VERSION and data["generator"] == "satprim.matching.pair"
    assert data["cell"] == "pair"
    assert data["parameters"] == {"kind": "nfet_01v8", "w": 8.0, "l": 1.0, "fingers": 4, "nf": 1,
                                  "pattern": "DABBAABBAD", "unit_pitch": 2.0, "kit": "sky130"}
    assert [ring["kind"] for ring in data["rings"]] == ["substrate"]


# Offset sigma against the kit's Vth mismatch

def kit_vth_mismatch(model, w, l):
    """Avt of the model (V um) times the size factor that the model puts on it."""
    coefficient = f"sw_mm_vth0_{model}"
    value = re.search(rf"(?m)^\+\s*{coefficient}\s*=\s*(\S+)", (KIT / "models_global.spice").read_text())
    assert value, f"{coefficient} not found in the kit"

    body = re.search(rf"(?ms)^\.subckt\s+{model}\b(.*?)^\.ends", (KIT / "models_fet.spice").read_text())[1]
    active = [line for line in body.splitlines() if not line.lstrip().startswith("*")]
    term = f"{coefficient}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    terms = [line for line in active if "AGAUSS" in line]
    assert len(terms) == 1 and term in terms[0]
    delvto = next(line for line in active if "delvto" in line)
    scaled = re.search(r"delvto\s*=\s*\{swx_vth\*(.*)\}", delvto)
    if scaled:
        # The nfet draws its mismatch inside swx_vth, which the size factor then scales
        assert "swx_vth" in terms[0]
        return float(value[1]) * eval(scaled[1], {"__builtins__": {}}, {"w": w, "l": l})
    assert term in delvto
    return float(value[1])


def samples():
    text = (CELLS / "tb_pair_offset.spice").read_text().splitlines()
    body = "\n".join(line for line in text[1:] if line.strip() != ".end")
    include = [CELLS / f"{name}.spice" for _, (_, (name, *_)) in pair_cases.OFFSET_ROWS.items()]
    names = list(pair_cases.OFFSET_ROWS)
    jobs = [(body, names, {"include": include, "seed": seed}) for seed in SEEDS]
    return ngspice.simulate_many(jobs, 3)


@pytest.fixture(scope="module")
def offsets():
    done = samples()
    return {name: [sample[name] for sample in done] for name in pair_cases.OFFSET_ROWS}


@pytest.mark.parametrize("figure", ["pplan_offset_mv", "nplan_offset_mv"])
def test_offset_sigma_from_kit_vth_mismatch(offsets, figure):
    # Each finger is its own instance, so sigma_vth = Avt / sqrt(W L) per finger. n fingers a side average
    # their shifts, and the offset is the difference of the two sides: sqrt(2 / n) sigma_vth. The kit has no
    # mobility mismatch for either device, so there is no beta term. The model moves the drain current by
    # a little less than gm per volt of vth0, so the samples read about 10 % below this.
    kind, (_, w, l, fingers) = pair_cases.OFFSET_ROWS[figure]
    hand = 1000 * math.sqrt(2 / fingers) * kit_vth_mismatch(pair_cases.MODELS[kind], w, l) / math.sqrt(w * l)
    assert len(offsets[figure]) == len(SEEDS)
    assert statistics.stdev(offsets[figure]) == pytest.approx(hand, rel=0.3)
