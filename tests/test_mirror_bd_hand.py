"""mirror_bd on its schematic netlist at tt: the low-frequency gain by hand, the replica bias against a servo
on the mirror's own input, and the two bandwidths."""

import re
from pathlib import Path

import pytest

from satprim import benches
from satprim.analysis import ngspice, trapped_charge as charge

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_bd.spice"
AC_BENCH = ROOT / "build/bench/tb_mirror_bd_ac.spice"
DC_BENCH = ROOT / "build/bench/tb_mirror_bd_dc.spice"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
UNITS = {"m1": ["m1a", "m1b", "m1c", "m1d"], "m2": ["m2a", "m2b", "m2c", "m2d"]}
TT = next(corner for corner in charge.corners() if corner["name"] == "tt")
OPTIONS = "reltol=1e-6"

# Largest distance of lf_gain from its hand figure, and of the coupling of vb, in ppm
GAIN_SHARE = 0.05
COUPLING_PPM = 1000

PROBE = """.control
op
{lines}
.endc
"""

SERVO = re.compile(r"^(Bservo 0 vb I = .*)v\(replica\)(.*)$", re.M)


def run(body, names):
    return ngspice.figures(ngspice.run(charge.compose(TT, body, NETLIST, OPTIONS)), names)


def servo_on_input(body):
    """The bench with its servo sensing the mirror's in instead of the replica, the mistake of design review
    SR-5; a deliberate test bug, made on a copy of the deck's text."""
    changed, count = SERVO.subn(r"\1v(in)\2", body)
    assert count == 1, "the bench holds no servo on the replica"
    return changed


def gain_by_hand():
    """gmb2 / (gmb1 + gds1) from the schematic's operating point with the bench's own bias."""
    lines = []
    for device, units in UNITS.items():
        for probe in ("gmbs", "gds"):
            name = f"{device}_{probe}"
            lines.append(f"let {name} = " + " + ".join(f"@m.xdut.x{unit}.m{PFET}[{probe}]" for unit in units))
            lines.append(f"print {name}")
    bench = ngspice.bench_body(DC_BENCH, NETLIST).split(".control")[0]
    point = run(bench + PROBE.format(lines="\n".join(lines)), ["m1_gmbs", "m1_gds", "m2_gmbs"])
    return point["m2_gmbs"] / (point["m1_gmbs"] + point["m1_gds"])


def within(value, reference, share=GAIN_SHARE):
    return abs(value / reference - 1) <= share


@pytest.fixture(scope="module")
def ac():
    return run(ngspice.bench_body(AC_BENCH, NETLIST), ["lf_gain", "vb_coupling_ppm", "bw_mhz", "bw_step_mhz"])


def test_lf_gain_against_the_hand_figure(ac):
    assert within(ac["lf_gain"], gain_by_hand())


def test_vb_stays_still(ac):
    assert ac["vb_coupling_ppm"] < COUPLING_PPM


def test_step_bandwidth_against_the_ac_bandwidth(ac):
    # The step is read against its own final value, the .ac against lf_gain, so both see the same gain
    assert within(ac["bw_step_mhz"], ac["bw_mhz"], 0.10)


def test_a_servo_on_the_input_breaks_both_checks():
    figures = run(servo_on_input(ngspice.bench_body(AC_BENCH, NETLIST)), ["lf_gain", "vb_coupling_ppm"])
    assert figures["vb_coupling_ppm"] > COUPLING_PPM
    assert not within(figures["lf_gain"], gain_by_hand())


def test_share_just_past_the_limit():
    assert within(1.0499, 1.0) and within(0.9501, 1.0)
    assert not within(1.0501, 1.0) and not within(0.9499, 1.0)
