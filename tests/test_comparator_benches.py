"""The comparator benches' own measurements, run on stand-in cells whose figures are known by hand."""

import math
import os
import subprocess
from pathlib import Path

import pytest

from satprim.analysis import ngspice

ROOT = Path(__file__).resolve().parents[1]
DC_BENCH = ROOT / "build/bench/tb_comparator_dc.spice"
TRAN_BENCH = ROOT / "build/bench/tb_comparator_tran.spice"

DC_FIGURES = ["offset_mv", "stage_gain", "trip_minus_idle_mv", "pair_headroom_mv", "tail_headroom_mv", "tail_ua",
              "tail_target_ua", "mirror_out_mv", "idd_ua"]
TRAN_FIGURES = ["delay_rise_ns", "delay_fall_ns", "delay_ns", "decides"]

# The first stage is linear: d2 = IDLE - GAIN vid. The inverter is an ideal amplifier of 20 around its trip
# level {trip}, clipped to the rails, behind a current source that charges the bench's 20 fF through {rise}
# or discharges it through {fall}. nb, pb, tail and d1 are held where a kit pfet conducts, and vdd feeds a
# 50 kOhm load and the bench's 10 uA through 0.4 V.
CELL = """.subckt comparator vdd vss inp inn out ibias
Rload vdd vss 50k
Vbias vdd ibias 0.4
Vnb nb vss 0.45
Vpb pb vss 0.6
Vtail tail vss 0.8
{d1}
Bd2 d2 vss V = 0.45 - 20 * V(inp, inn)
Bideal ideal vss V = {ideal}
Bout vss out I = (V(ideal) - V(out)) / (V(ideal) > V(out) ? {rise} : {fall})
.ends
"""
HELD_D1 = "Vd1 d1 vss 0.45"
IDLE, GAIN = 0.45, 20
LINEAR = "max(0, min(1, 0.5 + 20 * ({trip} - V(d2))))"

# Levels by the input alone: {high} for 0 to 30 mV, {low} for -30 to 0 mV, and the rails beyond
LEVELS = "V(inp, inn) > 30m ? 1 : (V(inp, inn) > 0 ? {high} : (V(inp, inn) > -30m ? {low} : 0))"

LOAD = 20e-15
RAMP = 1e-9


def stand_in(tmp_path, ideal, rise="5Meg", fall="5Meg", d1=HELD_D1):
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(CELL.format(d1=d1, ideal=ideal, rise=rise, fall=fall))
    return netlist


def run(bench, netlist, names):
    return ngspice.simulate(ngspice.bench_body(bench, netlist), names, include=[netlist])


def output_of(bench, netlist):
    """ngspice's whole output of a bench on a stand-in, without the checks of ngspice.run."""
    deck = ngspice.deck(ngspice.bench_body(bench, netlist), include=[netlist])
    folder = netlist.parent / "run"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.SPICEINIT)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run([ngspice.NGSPICE, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)
    return done.stdout + done.stderr


def printed(output):
    return {match[1] for match in map(ngspice.FIGURE.match, output.splitlines()) if match}


def kit_unit(length, drain, gate, source):
    """Vdsat and drain current of one pfet_01v8_lvt unit (W = 20 um, body at 1 V) at the given terminal voltages."""
    body = "\n".join([
        f"Vd d 0 {drain}", f"Vg g 0 {gate}", f"Vs s 0 {source}", "Vb b 0 1.0",
        f"Xunit d g s b sky130_fd_pr__pfet_01v8_lvt L={length} W=20 nf=1 ad='W * 0.29' as='W * 0.29'",
        "+ pd='2 * (W + 0.29)' ps='2 * (W + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1",
        ".control", "op",
        "let unit_vdsat = abs(@m.xunit.msky130_fd_pr__pfet_01v8_lvt[vdsat])",
        "let unit_id = i(Vd)",
        "print unit_vdsat unit_id", ".endc"])
    figures = ngspice.simulate(body, ["unit_vdsat", "unit_id"])
    return figures["unit_vdsat"], figures["unit_id"]


@pytest.mark.parametrize("trip, offset_mv", [(IDLE + 0.04, -2.0), (IDLE - 0.06, 3.0)])
def test_offset_of_either_sign(trip, offset_mv, tmp_path):
    # out crosses 0.5 V where d2 reaches the trip level, at vid = (IDLE - trip) / GAIN
    figures = run(DC_BENCH, stand_in(tmp_path, LINEAR.format(trip=trip)), DC_FIGURES)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert figures["trip_minus_idle_mv"] == pytest.approx(1e3 * (trip - IDLE), abs=1e-3)


def test_dc_figures_by_hand(tmp_path):
    trip = IDLE + 0.002
    figures = run(DC_BENCH, stand_in(tmp_path, LINEAR.format(trip=trip)), DC_FIGURES)
    offset = (IDLE - trip) / GAIN

    assert figures["offset_mv"] == pytest.approx(1e3 * offset, rel=1e-3)
    assert figures["stage_gain"] == pytest.approx(GAIN, rel=1e-4)
    assert figures["trip_minus_idle_mv"] == pytest.approx(2.0, rel=1e-4)
    assert figures["mirror_out_mv"] == pytest.approx(450.0, rel=1e-6)
    # 1 V over 50 kOhm and the 10 uA that the bench draws out of ibias; the replicas have a supply of their own
    assert figures["idd_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["tail_target_ua"] == 10

    # The same kit units on their own, at the stand-in's levels: the pair unit with its gate on inn at balance
    pair_vdsat, _ = kit_unit(1.5, 0.45, 0.2 - offset / 2, 0.8)
    tail_vdsat, tail_id = kit_unit(4, 0.8, 0.6, 1.0)
    assert figures["pair_headroom_mv"] == pytest.approx(1e3 * (0.8 - 0.45 - pair_vdsat), rel=1e-5)
    assert figures["tail_headroom_mv"] == pytest.approx(1e3 * (1.0 - 0.8 - tail_vdsat), rel=1e-5)
    assert figures["tail_ua"] == pytest.approx(8e6 * tail_id, rel=1e-5)


def edge_delay_ns(resistance, crossing_mv, start_mv, end_mv):
    # The ideal output steps when the 1 ns input ramp passes crossing_mv, and out then settles with tau = R C
    late = RAMP * (end_mv - crossing_mv) / (end_mv - start_mv)
    return 1e9 * (resistance * LOAD * math.log(2) - late)


@pytest.mark.parametrize("rise, fall", [(10e6, 5e6), (5e6, 10e6)])
def test_delay_takes_the_slower_edge(rise, fall, tmp_path):
    trip = IDLE + 0.002
    crossing_mv = 1e3 * (IDLE - trip) / GAIN
    netlist = stand_in(tmp_path, LINEAR.format(trip=trip), rise=f"{rise:g}", fall=f"{fall:g}")
    figures = run(TRAN_BENCH, netlist, TRAN_FIGURES)

    # Rise from -50 to +10 mV at 3 us, fall from +50 to -10 mV at 9 us
    assert figures["delay_rise_ns"] == pytest.approx(edge_delay_ns(rise, crossing_mv, -50, 10), abs=0.2)
    assert figures["delay_fall_ns"] == pytest.approx(edge_delay_ns(fall, crossing_mv, 50, -10), abs=0.2)
    slower = "delay_rise_ns" if rise > fall else "delay_fall_ns"
    assert figures["delay_ns"] == figures[slower]
    assert figures["delay_ns"] == pytest.approx(1e9 * 10e6 * LOAD * math.log(2), abs=0.5)
    assert figures["decides"] == 1


@pytest.mark.parametrize("high, low, decides", [
    (0.89, 0.09, 0), (0.91, 0.09, 1), (0.91, 0.11, 0), (0.89, 0.11, 0),
])
def test_decides_just_past_each_limit(high, low, decides, tmp_path):
    figures = run(TRAN_BENCH, stand_in(tmp_path, LEVELS.format(high=high, low=low)), TRAN_FIGURES)
    assert figures["decides"] == decides


@pytest.mark.parametrize("bench, names", [(DC_BENCH, DC_FIGURES), (TRAN_BENCH, TRAN_FIGURES)])
def test_output_that_never_crosses_fails(bench, names, tmp_path):
    netlist = stand_in(tmp_path, "0.3")
    with pytest.raises(ngspice.SimulationError):
        run(bench, netlist, names)
    assert not set(names) & printed(output_of(bench, netlist))


def test_cell_without_d1_fails(tmp_path):
    netlist = stand_in(tmp_path, LINEAR.format(trip=IDLE + 0.002), d1="")
    with pytest.raises(ngspice.SimulationError):
        run(DC_BENCH, netlist, DC_FIGURES)
    assert not set(DC_FIGURES) & printed(output_of(DC_BENCH, netlist))


@pytest.mark.parametrize("high, low, decides", [(0.80, 0.089, 0), (0.82, 0.089, 1), (0.82, 0.091, 0)])
def test_decides_in_parts_of_a_lower_supply(high, low, decides, tmp_path):
    # At 0.9 V the limits are 0.81 V and 0.09 V
    netlist = stand_in(tmp_path, LEVELS.format(high=high, low=low))
    body = ngspice.bench_body(TRAN_BENCH, netlist).replace(".param vdd=1.0", ".param vdd=0.9")
    assert ".param vdd=0.9" in body
    figures = ngspice.simulate(body, TRAN_FIGURES, include=[netlist])
    assert figures["decides"] == decides
