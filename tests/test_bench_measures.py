"""The mirror benches' own measurements, run on stand-in cells whose figures are known by hand."""

import math
from pathlib import Path

import pytest

from satprim.analysis import ngspice

ROOT = Path(__file__).resolve().parents[1]
DC_BENCH = ROOT / "build/bench/tb_mirror_gd_dc.spice"
AC_BENCH = ROOT / "build/bench/tb_mirror_gd_ac.spice"

# A linear mirror: 10 kOhm diode stand-in with a pole at in, a 1e-4 S copy and a 2.5 MOhm output
LINEAR = """.subckt mirror_gd vdd vss in out
Rdiode in vdd 10k
Cgate in vdd {capacitance}
Gcopy vdd out vdd in 1e-4
Rout out vdd 2.5Meg
.ends
"""

# A copy whose error depends on Vout only, to check that the worst is taken by magnitude at either end
SLOPED = """.subckt mirror_gd vdd vss in out
Vdiode vdd in 0.5
Bcopy vdd out I = 10u * (1 + {offset} - 0.1 * (V(out) - 0.4))
.ends
"""

POLE_MHZ = 10.0


def run(bench, cell, names, tmp_path):
    netlist = tmp_path / "mirror_gd.spice"
    netlist.write_text(cell)
    return ngspice.simulate(ngspice.bench_body(bench, netlist), names, include=[netlist])


@pytest.fixture(scope="module")
def linear(tmp_path_factory):
    folder = tmp_path_factory.mktemp("linear")
    capacitance = 1 / (2 * math.pi * 10e3 * POLE_MHZ * 1e6)
    cell = LINEAR.format(capacitance=f"{capacitance:.6e}")
    dc = run(DC_BENCH, cell, ["copy_error_pct", "ratio_pct", "idd_ua", "rin_kohm"], folder)
    ac = run(AC_BENCH, cell, ["bw_mhz", "rout_mohm", "rout_dc_mohm", "rout_agreement_pct", "bw_step_mhz",
                              "bw_agreement_pct"], folder)
    return dc | ac


def test_dc_figures_by_hand(linear):
    # Iout = 10 uA + (1 V - Vout) / 2.5 MOhm, so the error peaks at Vout = 0.2 V
    assert linear["copy_error_pct"] == pytest.approx(100 * 0.8 / 2.5e6 / 10e-6, rel=1e-3)
    assert linear["ratio_pct"] == pytest.approx(100 * (1 + 0.6 / 2.5e6 / 10e-6), rel=1e-4)
    assert linear["idd_ua"] == pytest.approx(10 + 10 + 0.6 / 2.5, rel=1e-4)
    assert linear["rin_kohm"] == pytest.approx(10.0, rel=1e-4)


def test_ac_figures_by_hand(linear):
    assert linear["bw_mhz"] == pytest.approx(POLE_MHZ, rel=0.01)
    assert linear["rout_mohm"] == pytest.approx(2.5, rel=1e-3)
    assert linear["rout_dc_mohm"] == pytest.approx(2.5, rel=1e-3)
    assert linear["rout_agreement_pct"] < 0.1
    # One pole: the 10 to 90 % rise is ln(9) tau, so 0.35 / rise reads 0.35 * 2 pi / ln(9) of the pole
    assert linear["bw_step_mhz"] == pytest.approx(POLE_MHZ * 0.35 * 2 * math.pi / math.log(9), rel=0.01)
    assert linear["bw_agreement_pct"] == pytest.approx(100 * abs(0.35 * 2 * math.pi / math.log(9) - 1), abs=1.0)


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_copy_error_takes_the_larger_end(offset, tmp_path):
    # +0.5 %: +2.5 % at 0.2 V and -1.5 % at 0.6 V; -0.5 %: +1.5 % and -2.5 %
    figures = run(DC_BENCH, SLOPED.format(offset=offset), ["copy_error_pct"], tmp_path)
    assert figures["copy_error_pct"] == pytest.approx(2.5, rel=1e-3)
