"""The 1:4 test mirror's ratio and mismatch on its schematic netlist against hand figures from the operating point."""

import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

from satprim.analysis import mismatch, ngspice
from satprim.matching import centroid

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_1to4.spice"
DC_BENCH = ROOT / "build/bench/tb_mirror_1to4_dc.spice"
CONFIG = ROOT / "signoff/matching.toml"
LIMITS = ROOT / "signoff/matching.limits.toml"
UNIT_W, UNIT_L = 20.0, 5.0
SEEDS = range(1, 41)

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
DEVICE = "@m.xdut.x{unit}.m" + MODEL + "[{name}]"
VDD, VOUT = 1.0, 0.4

OPERATING_POINT = """Vdd vdd 0 {vdd}
Iin in 0 10u
Vout out 0 {vout}
xdut vdd 0 in out {cell}
.control
op
let vin = v(in)
print vin
{lines}
.endc
"""


def units_of(pattern):
    joined = "".join(pattern)
    return joined.count("A"), joined.count("B")


def measure(netlist, cell="mirror_1to4"):
    """The bench's 100 Iout / (4 Iin) and the hand figure, both at tt.

    The output units sit at the diode's Vsg but at Vsd = 0.6 V, so one B unit carries
    Id_A + gds (Vsd_B - Vsd_A), with gds the mean of the two units' at their own points. The
    unit counts come from the generator's 1:4 pattern, not from the netlist, so an array that
    copies anything else misses the hand figure by its own ratio."""
    lines = []
    for unit in ("m1a", "m2a"):
        for probe in ("id", "gds"):
            lines.append(f"let {unit}_{probe} = {DEVICE.format(unit=unit, name=probe)}")
            lines.append(f"print {unit}_{probe}")
    body = OPERATING_POINT.format(vdd=VDD, vout=VOUT, cell=cell, lines="\n".join(lines))
    names = ["vin"] + [f"{unit}_{probe}" for unit in ("m1a", "m2a") for probe in ("id", "gds")]
    dc = ngspice.bench_body(DC_BENCH, netlist).replace("mirror_1to4", cell)
    bench, point = ngspice.simulate_many([(dc, ["ratio_pct"], {"include": [netlist]}),
                                          (body, names, {"include": [netlist]})], 2)

    count_a, count_b = units_of(centroid.pattern_for("1:4"))
    vsd_a, vsd_b = VDD - point["vin"], VDD - VOUT
    gds = (point["m1a_gds"] + point["m2a_gds"]) / 2
    per_unit = 1 + gds * (vsd_b - vsd_a) / abs(point["m1a_id"])
    hand = 100 * count_b / count_a * per_unit / 4
    return bench["ratio_pct"], hand, point


@pytest.fixture(scope="module")
def measured():
    built = subprocess.run(["make", "netlist", "bench"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert NETLIST.is_file() and DC_BENCH.is_file()
    return measure(NETLIST)


def test_pattern_holds_two_a_and_eight_b():
    assert units_of(centroid.pattern_for("1:4")) == (2, 8)


def test_ratio_matches_hand_figure(measured):
    # Within 0.05 % of the copy, well inside the 0.26 % by which the output's Vsd parts it from 4
    ratio_pct, hand, _ = measured
    assert ratio_pct == pytest.approx(hand, abs=0.05)


def test_output_units_see_lower_vsd(measured):
    # At 0.4 V the output units sit below the diode's Vsd, so they carry a little less than it
    _, hand, point = measured
    assert VDD - point["vin"] > VDD - VOUT
    assert hand < 100


# Mismatch

def side_lines(count_a, count_b):
    """Control lines that print the summed gm and Id of the A (m1) and B (m2) units."""
    lines = []
    for side, count in (("m1", count_a), ("m2", count_b)):
        units = [f"{side}{letter}" for letter in "abcdefgh"[:count]]
        for probe in ("gm", "id"):
            lines.append(f"let {side}_{probe} = " + " + ".join(DEVICE.format(unit=unit, name=probe) for unit in units))
            lines.append(f"print {side}_{probe}")
    return lines


def ratio_hand(point, count_a, count_b):
    # 100 sigma_vth sqrt((gm/Id)_A^2 / 2 + (gm/Id)_B^2 / 8), each unit its own instance
    sigma_vth = mismatch.vth_sigma(MODEL, UNIT_W, UNIT_L)
    return mismatch.mirror_ratio_sigma(sigma_vth, point["m1_gm"] / point["m1_id"], count_a,
                                       point["m2_gm"] / point["m2_id"], count_b)


@pytest.fixture(scope="module")
def spread():
    built = subprocess.run(["make", "netlist", "bench"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    count_a, count_b = units_of(centroid.pattern_for("1:4"))
    lines = side_lines(count_a, count_b) + [mismatch.probe_lines(f"m.xdut.xm1a.m{MODEL}", "a_unit"),
                                            mismatch.probe_lines(f"m.xdut.xm2a.m{MODEL}", "b_unit")]
    body = OPERATING_POINT.format(vdd=VDD, vout=VOUT, cell="mirror_1to4", lines="\n".join(lines))
    names = ["m1_gm", "m1_id", "m2_gm", "m2_id"]

    corners = tomllib.loads(LIMITS.read_text())["corner"]
    points = ngspice.simulate_many([(body, names, {"include": [NETLIST], "corner": corner["process"],
                                                   "temp": corner["temp"]}) for corner in corners], 4)
    hands = {corner["name"]: ratio_hand(point, count_a, count_b) for corner, point in zip(corners, points)}

    output = ngspice.run(ngspice.deck(body, include=[NETLIST]))
    factors = [mismatch.mobility_factor(*mismatch.read_point(output, unit)) for unit in ("a_unit", "b_unit")]
    dc = ngspice.bench_body(DC_BENCH, NETLIST)
    samples = ngspice.simulate_many([(dc, ["ratio_pct"], {"include": [NETLIST], "seed": seed}) for seed in SEEDS], 4)
    return {"hands": hands, "tt": points[[corner["name"] for corner in corners].index("tt")], "factors": factors,
            "counts": (count_a, count_b), "sigma": statistics.stdev(sample["ratio_pct"] for sample in samples)}


def test_mismatch_sigma_from_kit_vth_mismatch(spread):
    # With the mobility factor (0.81 here, satprim.analysis.mismatch) on each side's gm; a 40-sample
    # sigma has a standard error of about 11 %
    point, (factor_a, factor_b) = spread["tt"], spread["factors"]
    scaled = dict(point, m1_gm=point["m1_gm"] * factor_a, m2_gm=point["m2_gm"] * factor_b)
    assert 0.75 < factor_a < 0.9 and factor_b == pytest.approx(factor_a, rel=0.01)
    assert spread["sigma"] == pytest.approx(ratio_hand(scaled, *spread["counts"]), rel=0.3)


def test_floor_row_is_half_the_least_hand_figure(spread):
    row = next(row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == "mismatch_1to4")
    hands = spread["hands"]
    assert sorted(row["corners"]) == sorted(hands)
    assert row["min"] == pytest.approx(min(hands.values()) / 2, rel=0.01)
    assert "max" not in row and not row.get("stretch", False)
    assert f"hand {hands['tt']:.3f} % at tt" in row["about"]
