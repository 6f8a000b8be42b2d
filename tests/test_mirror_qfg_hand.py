"""mirror_qfg on its schematic netlist: qfg held at in at every corner, the start-up without its reset, and the
quasi-floating corner at ff_hot by hand."""

import math
import re
from pathlib import Path

import pytest

from satprim import benches
from satprim.analysis import ngspice, quasi_floating

ROOT = Path(__file__).resolve().parents[1]
BENCH = quasi_floating.Benches("mirror_qfg")
NETLIST = BENCH.netlist
CORNERS = BENCH.corners
PFET, NFET = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8"
UNITS = ["m1a", "m1b", "m1c", "m1d", "m2a", "m2b", "m2c", "m2d"]

# Largest move of a figure between two gmin values, in mV
GMIN_MOVE_MV = 1.0

FAULTS = {
    "tie_gate_on_vdd": ROOT / "tests/faults/qfg_tie_gate_vdd.patch",
    "tie_in_vdd_well": ROOT / "tests/faults/qfg_tie_vdd_well.patch",
    "reset_body_on_substrate": ROOT / "tests/faults/qfg_reset_body_substrate.patch",
}

# Listed under misses in signoff/pending: with its well still on in, a tie whose gates are on vdd is only cut
# off harder, and every junction on qfg still sits at in, so nothing pulls qfg away and the check passes it
MISSED = {"tie_gate_on_vdd"}

deck, dc_figures, offsets = BENCH.deck, BENCH.dc_figures, BENCH.offsets
worst_offset, held = quasi_floating.worst_offset, quasi_floating.held


def test_qfg_at_in_at_every_corner():
    found = offsets()
    name, value = worst_offset(found)
    assert held(found), f"V(qfg) - V(in) is {value:.4f} mV at {name}"


def test_figures_hold_between_gmin_values():
    # The bench's tie, and not the solver's gmin, must set the DC of qfg (design review SI-6)
    moves = BENCH.gmin_moves()
    assert all(move < GMIN_MOVE_MV for move in moves.values()), max(moves.items(), key=lambda item: item[1])


def expected_miss(name):
    # Only the final verdict may be the expected failure; a patch or netlist that breaks still fails the test
    return pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason="listed miss"))


@pytest.mark.parametrize("fault", [expected_miss(name) if name in MISSED else name for name in sorted(FAULTS)])
def test_planted_faults_pull_qfg_off_in(fault, tmp_path):
    netlist = quasi_floating.patched_netlist("mirror_qfg", FAULTS[fault], tmp_path)
    assert netlist.read_text() != NETLIST.read_text()
    found = offsets(netlist)
    if held(found):
        pytest.fail(f"{fault}: the check holds the planted copy, worst offset {worst_offset(found)}")


startup_output = BENCH.startup_output


def test_startup_without_reset_never_settles_at_ss_cold():
    # Left to the tie and the bench's TIE, qfg is still far from in when the window ends at ss_cold (design
    # review ST-1)
    output = startup_output("ss_cold", reset=False)
    assert "window ends unsettled" in output
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures(output, ["startup_us"])


def test_startup_with_reset_settles_at_ss_cold():
    assert ngspice.figures(startup_output("ss_cold"), ["startup_us"])["startup_us"] <= 100


PROBE = """.control
op
{lines}
.endc
"""


def corner_by_hand(corner):
    """g / (2 pi C) of qfg from the schematic's operating point. g is the two tie pfets' channels in series,
    the drain junctions on qfg of the tie and of the reset switch at zero bias (the switch's is the larger at
    ff_hot), the switch's channel and the bench's two resistors. C is the plates, the units' cgg and the drain
    capacitance of the tie and the switch."""
    probes = {"g_tie1": f"@m.xdut.xmt1.m{PFET}[gds]", "g_tie2": f"@m.xdut.xmt2.m{PFET}[gds]",
              "g_tie_junction": f"@m.xdut.xmt2.m{PFET}[gbd]", "g_reset": f"@m.xdut.xmr.m{NFET}[gds]",
              "g_reset_junction": f"@m.xdut.xmr.m{NFET}[gbd]", "c_tie": f"@m.xdut.xmt2.m{PFET}[cdd]",
              "c_reset": f"@m.xdut.xmr.m{NFET}[cdd]"}
    probes["c_units"] = " + ".join(f"@m.xdut.x{unit}.m{PFET}[cgg]" for unit in UNITS)
    lines = "\n".join(f"let {name} = {expression}\nprint {name}" for name, expression in probes.items())
    bench = ngspice.bench_body(BENCH.bench("dc"), NETLIST).split(".control")[0]
    point = ngspice.figures(ngspice.run(deck(corner, "dc", body=bench + PROBE.format(lines=lines))), list(probes))

    density, growth = quasi_floating.capacitor_density(CORNERS[corner])
    plates = [(float(w), float(l)) for w, l in
              re.findall(r"^X\S+ qfg in sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)", NETLIST.read_text(), re.M)]
    assert len(plates) == 8
    capacitance = (sum(density * (w + growth) * (l + growth) for w, l in plates) + point["c_units"]
                   + abs(point["c_tie"]) + abs(point["c_reset"]))
    conductance = (1 / (1 / (point["g_tie1"] + 1 / benches.MIDDLE) + 1 / point["g_tie2"]) + point["g_tie_junction"]
                   + point["g_reset"]
                   + point["g_reset_junction"] + 1 / benches.TIE)
    return conductance / (2 * math.pi * capacitance)


def test_corner_at_ff_hot_against_the_hand_figure():
    simulated = ngspice.figures(ngspice.run(deck("ff_hot", "ac")), ["qfg_corner_hz"])["qfg_corner_hz"]
    assert simulated < 100
    assert simulated == pytest.approx(corner_by_hand("ff_hot"), rel=0.10)
