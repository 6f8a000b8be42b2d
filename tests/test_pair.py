"""The interdigitated pair generator: its limits, its map, and its offset sigma against the kit's mismatch."""

import re
import statistics
import sys
import tomllib
from pathlib import Path

import pytest

from satprim import geometry as geo
from satprim.analysis import mismatch, ngspice
from satprim.matching import pair
from refusals import WRONG_TYPES, refused

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests/cases/matching"
CONFIG = ROOT / "signoff/matching.toml"
SEEDS = range(1, 41)
STEP = 0.001

sys.path.insert(0, str(CELLS))
import pair_cases  # noqa: E402

INCLUDE = [CELLS / f"{name}.spice" for _, (name, *_) in pair_cases.OFFSET_ROWS.values()]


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

def bench_circuit():
    """The offset bench's sources and pairs, without its control block."""
    text = (CELLS / "tb_pair_offset.spice").read_text()
    assert ".control" in text
    return text.split(".control")[0].split("\n", 1)[1]


def instance(index, kind, side, finger):
    return f"m.x{index}.xm{side}{finger}.m{pair_cases.MODELS[kind]}"


@pytest.fixture(scope="module")
def hands():
    """Hand sigma of every pair: the mobility factor from the tt operating point of one A finger, times the
    Pelgrom figure from the kit's Avt."""
    rows = list(pair_cases.OFFSET_ROWS.items())
    probes = [mismatch.probe_lines(instance(index, kind, "a", 1), figure) for index, (figure, (kind, _)) in
              enumerate(rows, 1)]
    output = ngspice.run(ngspice.deck(bench_circuit() + ".control\nop\n" + "\n".join(probes) + "\n.endc",
                                      include=INCLUDE))
    found = {}
    for figure, (kind, (_, w, l, fingers)) in rows:
        factor = mismatch.mobility_factor(*mismatch.read_point(output, figure))
        sigma_vth = mismatch.vth_sigma(pair_cases.MODELS[kind], w, l)
        found[figure] = {"factor": factor, "sigma": 1000 * mismatch.pair_offset_sigma(sigma_vth, fingers, factor)}
    return found


@pytest.fixture(scope="module")
def steps():
    """Offset per volt of delvto, from a step of STEP on every A finger up and then down."""
    lines = []
    for sign, tag in ((1, "up"), (-1, "down")):
        for index, (_, (kind, (_, _, _, fingers))) in enumerate(pair_cases.OFFSET_ROWS.items(), 1):
            lines += [f"alter @{instance(index, kind, 'a', finger)}[delvto] = {sign * STEP}"
                      for finger in range(1, fingers + 1)]
        lines.append(pair_cases.SWEEP)
        for index in range(1, len(pair_cases.OFFSET_ROWS) + 1):
            lines += [f"meas dc {tag}{index} when i(vda{index})=i(vdb{index})", f"print {tag}{index}"]
    names = [f"{tag}{index}" for tag in ("up", "down") for index in range(1, len(pair_cases.OFFSET_ROWS) + 1)]
    done = ngspice.simulate(bench_circuit() + ".control\n" + "\n".join(lines) + "\n.endc", names, include=INCLUDE)
    return {figure: (done[f"up{index}"] - done[f"down{index}"]) / (2 * STEP)
            for index, figure in enumerate(pair_cases.OFFSET_ROWS, 1)}


@pytest.fixture(scope="module")
def offsets():
    text = (CELLS / "tb_pair_offset.spice").read_text().splitlines()
    body = "\n".join(line for line in text[1:] if line.strip() != ".end")
    names = list(pair_cases.OFFSET_ROWS)
    done = ngspice.simulate_many([(body, names, {"include": INCLUDE, "seed": seed}) for seed in SEEDS], 3)
    return {name: [sample[name] for sample in done] for name in names}


@pytest.mark.parametrize("figure", list(pair_cases.OFFSET_ROWS))
def test_mobility_factor_matches_a_delvto_step(hands, steps, figure):
    # The hand factor from the bin's mobility terms against the bench itself with one side's delvto stepped.
    # They agree within 0.9 % over r = 0.74 to 1.03, so the mobility term is the whole of it.
    assert steps[figure] == pytest.approx(hands[figure]["factor"], rel=0.02)


def test_pfet_pairs_lose_offset_to_mobility(hands):
    # pfet_01v8_lvt has dD/dE < 0 in every bin used here, nfet_01v8 about 0
    for figure, (kind, _) in pair_cases.OFFSET_ROWS.items():
        factor = hands[figure]["factor"]
        assert (0.7 < factor < 0.95) if kind == "pfet_01v8_lvt" else (0.98 < factor < 1.04), figure


@pytest.mark.parametrize("figure", list(pair_cases.OFFSET_ROWS))
def test_offset_sigma_from_kit_vth_mismatch(hands, offsets, figure):
    # Each finger is its own instance, so sigma_vth = Avt / sqrt(W L) per finger. n fingers a side average
    # their shifts, and the offset is the difference of the two sides: r sqrt(2 / n) sigma_vth. The kit has
    # no mobility mismatch for either device, so there is no beta term. A 40-sample sigma has a standard
    # error of about 11 %.
    assert len(offsets[figure]) == len(SEEDS)
    assert statistics.stdev(offsets[figure]) == pytest.approx(hands[figure]["sigma"], rel=0.3)


def test_rows_hold_the_hand_figures(hands):
    rows = {row["figure"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    for figure, (_, (name, *_)) in pair_cases.OFFSET_ROWS.items():
        row = rows[f"pair_offset.{figure}"]
        hand = hands[figure]["sigma"]
        written = re.search(r"\(hand (\S+) mV\)", row["about"])
        assert name in row["about"] and written, figure
        assert float(written[1]) == pytest.approx(hand, rel=0.01), figure
        assert (row["statistic"], row["samples"], row["corners"]) == ("sigma", 40, ["tt"])
        assert row["min"] == pytest.approx(hand / 2, rel=0.01), figure
        assert hand < row["max"] < 2 * hand, figure
