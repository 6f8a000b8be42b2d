"""comparator figures from its dc bench against hand estimates, at tt on the schematic netlist."""

import subprocess
from pathlib import Path

import pytest

from satprim.analysis import ngspice

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/comparator.spice"
DC_BENCH = ROOT / "build/bench/tb_comparator_dc.spice"

PFET = "msky130_fd_pr__pfet_01v8_lvt"
NFET = "msky130_fd_pr__nfet_01v8"
UNITS = {"mia": ("xmiaa", PFET), "mib": ("xmiba", PFET), "mlb": ("xmlba", NFET), "mni": ("xmni", NFET),
         "mpi": ("xmpi", PFET)}
PROBES = ["gm", "gds", "id", "vdsat"]

# The bench's circuit at vid = 0, with out held at the inverter's trip level of 0.5 V. Nothing in the cell
# feeds out back, so the first stage sits exactly as in the bench, and MNi and MPi carry their currents at the
# trip level with d2 still at its idle level.
OPERATING_POINT = """Vdd vdd 0 1.0
Iin ibias 0 10u
Vinp inp 0 0.2
Vinn inn 0 0.2
Vout out 0 0.5
xdut vdd 0 inp inn out ibias comparator
.control
op
let pair_vsd = v(xdut.tail) - v(xdut.d1)
print pair_vsd
{lines}
.endc
"""

# Relative tolerances of the two linear estimates. Both agree within 1 % at tt; the margin covers the tail's
# output conductance, which the gain leaves out, and the curvature of MNi's subthreshold current over the
# trip shift, while a factor of 2 or a flipped sign still fails.
GAIN_TOLERANCE = 0.1
TRIP_TOLERANCE = 0.1


def operating_point_body():
    lines = []
    for device, (instance, model) in UNITS.items():
        for probe in PROBES:
            lines.append(f"let {device}_{probe} = abs(@m.xdut.{instance}.{model}[{probe}])")
            lines.append(f"print {device}_{probe}")
    return OPERATING_POINT.format(lines="\n".join(lines))


@pytest.fixture(scope="module")
def results():
    # make only rebuilds what is stale, and a failed build must fail here
    built = subprocess.run(["make", "netlist", "bench"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert NETLIST.is_file() and DC_BENCH.is_file()

    # The schematic netlist carries mirror_gd's subcircuit after the comparator's
    dc = ngspice.simulate(ngspice.bench_body(DC_BENCH, NETLIST), ["stage_gain", "trip_minus_idle_mv", "pair_headroom_mv"],
                          include=[NETLIST])
    names = ["pair_vsd"] + [f"{device}_{probe}" for device in UNITS for probe in PROBES]
    point = ngspice.simulate(operating_point_body(), names, include=[NETLIST])
    return {"dc": dc, "op": point}


def agrees(simulated, hand, tolerance):
    return simulated * hand > 0 and abs(simulated - hand) <= tolerance * abs(hand)


def stage_gain_hand(point):
    # Eight units a side in both the pair and the load, so the unit counts cancel
    return point["mib_gm"] / (point["mib_gds"] + point["mlb_gds"])


def trip_shift_mv_hand(point):
    # d2 must move MNi's current from its idle value to what MPi carries at the trip level
    return 1e3 * (point["mpi_id"] - point["mni_id"]) / point["mni_gm"]


def pair_headroom_bounds_mv(point):
    # A long BSIM4 device saturates at about (Vgsteff + 2 Vt) / Abulk. In strong inversion that is at most the
    # overdrive 2 Id / gm, and in weak inversion, where Id / gm = n Vt, it is close to Id / gm. The pair sits
    # in moderate inversion (gm / Id of about 18 /V at tt), so we hold the headroom between Vsd - 2 Id / gm and
    # Vsd - Id / gm. The window is narrower than a factor of 2, so a doubled, halved or negative figure fails.
    vsd, id_over_gm = point["pair_vsd"], point["mia_id"] / point["mia_gm"]
    return 1e3 * (vsd - 2 * id_over_gm), 1e3 * (vsd - id_over_gm)


def within(value, bounds):
    low, high = bounds
    return low <= value <= high


def test_stage_gain_is_gm_over_the_drain_conductances(results):
    hand = stage_gain_hand(results["op"])
    assert agrees(results["dc"]["stage_gain"], hand, GAIN_TOLERANCE), (results["dc"]["stage_gain"], hand)


def test_trip_point_shift_is_the_inverter_current_error_over_gm(results):
    hand = trip_shift_mv_hand(results["op"])
    assert agrees(results["dc"]["trip_minus_idle_mv"], hand, TRIP_TOLERANCE), (results["dc"]["trip_minus_idle_mv"], hand)


def test_pair_headroom_between_the_overdrive_bounds(results):
    bounds = pair_headroom_bounds_mv(results["op"])
    assert bounds[1] < 2 * bounds[0]
    assert within(results["dc"]["pair_headroom_mv"], bounds), (results["dc"]["pair_headroom_mv"], bounds)


@pytest.mark.parametrize("tolerance", [GAIN_TOLERANCE, TRIP_TOLERANCE])
@pytest.mark.parametrize("hand", [29.3, 0.303, -0.95])
def test_relative_comparison_refuses_a_factor_of_two_or_a_sign(hand, tolerance):
    assert agrees(hand * (1 + tolerance / 2), hand, tolerance)
    for wrong in (2 * hand, hand / 2, -hand):
        assert not agrees(wrong, hand, tolerance)


def test_headroom_window_refuses_a_factor_of_two_or_a_sign():
    # Vsd = 217.1 mV and Id / gm = 54.9 mV, as at tt, with the bench's 153.4 mV inside
    point = {"pair_vsd": 0.2171, "mia_id": 0.6043e-6, "mia_gm": 0.6043e-6 / 0.0549}
    bounds = pair_headroom_bounds_mv(point)
    assert within(153.4, bounds)
    for wrong in (2 * 153.4, 153.4 / 2, -153.4):
        assert not within(wrong, bounds)
