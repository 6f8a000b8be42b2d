"""The 1:4 test mirror's ratio at tt on its schematic netlist against a hand figure from the operating point."""

import subprocess
from pathlib import Path

import pytest

from satprim.analysis import ngspice
from satprim.matching import centroid

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_1to4.spice"
DC_BENCH = ROOT / "build/bench/tb_mirror_1to4_dc.spice"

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
