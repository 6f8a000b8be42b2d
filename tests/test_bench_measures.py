"""The mirror benches' own measurements, run on stand-in cells whose figures are known by hand."""

import json
import math
from pathlib import Path

import pytest

from satprim import benches
from satprim.analysis import ngspice

ROOT = Path(__file__).resolve().parents[1]
DC_BENCH = ROOT / "build/bench/tb_mirror_gd_dc.spice"
AC_BENCH = ROOT / "build/bench/tb_mirror_gd_ac.spice"
SINK_BENCH = ROOT / "build/bench/tb_mirror_gd_sink.spice"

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

# Output conductance 1 uS + 2 k (Vout - 0.4), the same at DC and at 10 Hz, with 0.2 uS more at 10 Hz
# only, through a 5 MOhm resistor behind a 1 F capacitor. The square is written as a product because
# ngspice linearises x ** 2 in a B source with the wrong sign for negative x.
CURVED = """.subckt mirror_gd vdd vss in out
Rdiode in vdd 10k
Cgate in vdd 1.6p
Bcopy vdd out I = 1e-4 * V(vdd, in) - 1u * (V(out) - 0.4) - {k} * (V(out) - 0.4) * (V(out) - 0.4)
Rac out block 5Meg
Cblock block vdd 1
.ends
"""

# The sink's current, copied to out with a slope in Vout, and in held at 0.5 V
SINK_COPY = """.subckt mirror_gd vdd vss in out
Vdiode vdd in 0.5
Bcopy vdd out I = i(Vdiode) * (1 + {offset} - 0.1 * (V(out) - 0.4))
.ends
"""

ROUT_NAMES = ["rout_0p2_mohm", "rout_0p4_mohm", "rout_0p6_mohm", "rout_mohm",
              "rout_agreement_0p2_pct", "rout_agreement_0p4_pct", "rout_agreement_0p6_pct", "rout_agreement_pct"]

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
    dc = run(DC_BENCH, cell, ["copy_error_pct", "ratio_pct", "idd_ua", "vin_mv", "rin_dc_kohm"], folder)
    ac = run(AC_BENCH, cell, ["bw_mhz", "lf_gain", "rin_kohm", "k", "rout_mohm", "rout_dc_0p2_mohm",
                              "rout_dc_0p4_mohm", "rout_dc_0p6_mohm", "rout_dc_mohm", "rout_agreement_pct",
                              "bw_step_mhz", "bw_agreement_pct"], folder)
    return dc | ac


def test_dc_figures_by_hand(linear):
    # Iout = 10 uA + (1 V - Vout) / 2.5 MOhm, so the error peaks at Vout = 0.2 V
    assert linear["copy_error_pct"] == pytest.approx(100 * 0.8 / 2.5e6 / 10e-6, rel=1e-3)
    assert linear["ratio_pct"] == pytest.approx(100 * (1 + 0.6 / 2.5e6 / 10e-6), rel=1e-4)
    assert linear["idd_ua"] == pytest.approx(10 + 10 + 0.6 / 2.5, rel=1e-4)
    assert linear["vin_mv"] == pytest.approx(1e3 * (1 - 10e-6 * 10e3), rel=1e-6)
    assert linear["rin_dc_kohm"] == pytest.approx(10.0, rel=1e-4)


def test_ac_figures_by_hand(linear):
    assert linear["bw_mhz"] == pytest.approx(POLE_MHZ, rel=0.01)
    assert linear["rout_mohm"] == pytest.approx(2.5, rel=1e-3)
    for level in ("0p2", "0p4", "0p6"):
        assert linear[f"rout_dc_{level}_mohm"] == pytest.approx(2.5, rel=1e-3)
    assert linear["rout_dc_mohm"] == pytest.approx(2.5, rel=1e-3)
    assert linear["rout_agreement_pct"] < 0.1
    # At 1 kHz, four decades below the pole: 10 kOhm, a gain of 1e-4 S x 10 kOhm and the gate on in
    assert linear["rin_kohm"] == pytest.approx(10.0, rel=1e-4)
    assert linear["lf_gain"] == pytest.approx(1.0, rel=1e-4)
    assert linear["k"] == pytest.approx(1.0, rel=1e-9)
    # One pole: the 10 to 90 % rise is ln(9) tau, so 0.35 / rise reads 0.35 * 2 pi / ln(9) of the pole
    assert linear["bw_step_mhz"] == pytest.approx(POLE_MHZ * 0.35 * 2 * math.pi / math.log(9), rel=0.01)
    assert linear["bw_agreement_pct"] == pytest.approx(100 * abs(0.35 * 2 * math.pi / math.log(9) - 1), abs=1.0)


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_copy_error_takes_the_larger_end(offset, tmp_path):
    # +0.5 %: +2.5 % at 0.2 V and -1.5 % at 0.6 V; -0.5 %: +1.5 % and -2.5 %
    figures = run(DC_BENCH, SLOPED.format(offset=offset), ["copy_error_pct"], tmp_path)
    assert figures["copy_error_pct"] == pytest.approx(2.5, rel=1e-3)


@pytest.mark.parametrize("k, least, worst", [(1e-6, "0p6", "0p2"), (-1e-6, "0p2", "0p6")])
def test_rout_takes_the_least_and_agreement_the_worst_level(k, least, worst, tmp_path):
    figures = run(AC_BENCH, CURVED.format(k=k), ROUT_NAMES, tmp_path)

    # DC conductance 1 uS + 2 k (Vout - 0.4): 0.6, 1.0 and 1.4 uS for k = 1e-6, the ends swapped for -1e-6
    conductance = {"0p2": 1e-6 - 0.4 * k, "0p4": 1e-6, "0p6": 1e-6 + 0.4 * k}
    for level, value in conductance.items():
        assert figures[f"rout_{level}_mohm"] == pytest.approx(1 / (value + 0.2e-6) / 1e6, rel=1e-3)
        assert figures[f"rout_agreement_{level}_pct"] == pytest.approx(100 * 0.2e-6 / (value + 0.2e-6), rel=1e-3)

    # 1 / 1.6 uS at one end, and 0.2 / 0.8 at the other
    assert figures["rout_mohm"] == pytest.approx(figures[f"rout_{least}_mohm"]) == pytest.approx(0.625, rel=1e-3)
    assert figures["rout_agreement_pct"] == pytest.approx(figures[f"rout_agreement_{worst}_pct"])
    assert figures["rout_agreement_pct"] == pytest.approx(25.0, rel=1e-3)


def sink_alone(tmp_path):
    """The bench's sink devices by themselves, with in held at 0.5 V: the current they draw."""
    devices = [line for line in SINK_BENCH.read_text().splitlines() if line.startswith(("XMN", "+"))]
    assert len([line for line in devices if line.startswith("XMN")]) == 16
    body = "\n".join(["Iref 0 ref 10u", "Vin in 0 0.5", *devices, ".control", "op",
                      "let isink_ua = -1e6*i(Vin)", "print isink_ua", ".endc"])
    return ngspice.simulate(body, ["isink_ua"])["isink_ua"]


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_sink_bench_against_the_sink_alone(offset, tmp_path):
    figures = run(SINK_BENCH, SINK_COPY.format(offset=offset), ["copy_error_pct", "vin_min_mv", "vin_mv"], tmp_path)
    assert figures["vin_mv"] == pytest.approx(500, rel=1e-6)
    assert figures["vin_min_mv"] == pytest.approx(500, rel=1e-6)

    # Iout = Isink (1 + offset - 0.1 (Vout - 0.4)), worst at 0.2 V for +0.5 % and at 0.6 V for -0.5 %
    ratio = sink_alone(tmp_path) / 10
    worst = max(abs(ratio * (1 + offset - 0.1 * (level - 0.4)) - 1) for level in (0.2, 0.6))
    assert figures["copy_error_pct"] == pytest.approx(100 * worst, rel=1e-3)


# A linear floating-gate stand-in: in couples into fg through 5.2 pF over 3.2 pF to vdd, and out copies
# 0.8e-4 S of V(vdd, fg), so the gain is 0.8 k and the bandwidth must be read against it
FLOATING = """.subckt mirror_fg vdd vss in out fg
Rdrain in vdd 10k
Cpole in vdd 1.6p
Ccouple in fg 5.2p
Cgate fg vdd 3.2p
Gcopy vdd out vdd fg 0.8e-4
Rout out vdd 2.5Meg
.ends
"""


def test_floating_gate_bench_by_hand(tmp_path):
    netlist = tmp_path / "mirror_fg.spice"
    netlist.write_text(FLOATING)
    bench = ROOT / "build/bench/tb_mirror_fg_ac.spice"
    body = ".param process_index=0\n" + ngspice.bench_body(bench, netlist)
    figures = ngspice.simulate(body, ["k", "lf_gain", "rin_kohm", "bw_mhz"], include=[netlist],
                               options="reltol=1e-6 abstol=1e-16")

    k = 5.2 / (5.2 + 3.2)
    assert figures["k"] == pytest.approx(k, rel=1e-3)
    assert figures["lf_gain"] == pytest.approx(0.8 * k, rel=1e-3)
    assert figures["rin_kohm"] == pytest.approx(10.0, rel=1e-3)
    # One pole at in, where the plate in series with the gate adds to the 1.6 pF
    series = 5.2e-12 * 3.2e-12 / (5.2e-12 + 3.2e-12)
    assert figures["bw_mhz"] == pytest.approx(1 / (2 * math.pi * 10e3 * (1.6e-12 + series)) / 1e6, rel=0.01)


def test_floating_gate_vin_gap_by_hand(tmp_path):
    # The stand-in holds in at 1 V - 10 uA x 10 kOhm; the bench compares it with mirror_gd's V(in) at tt
    netlist = tmp_path / "mirror_fg.spice"
    netlist.write_text(FLOATING)
    bench = ROOT / "build/bench/tb_mirror_fg_dc.spice"
    body = ".param process_index=0\n" + ngspice.bench_body(bench, netlist)
    figures = ngspice.simulate(body, ["vin_mv", "vin_gap_mv"], include=[netlist], options="reltol=1e-6 abstol=1e-16")
    # The bench's supply is 1.0 V, so mirror_gd's V(in) is 1000 mV less its Vsg at tt
    target = 1e3 - json.loads((ROOT / "xschem/trapped_charge.json").read_text())["mirror_fg"]["corners"]["tt"]["vsg_gd_mv"]
    assert figures["vin_mv"] == pytest.approx(900.0, rel=1e-6)
    assert figures["vin_gap_mv"] == pytest.approx(900.0 - target, rel=1e-4)


# A linear quasi-floating stand-in: the tie {tie} S and the plate hold qfg, in couples into it through 5.2 pF
# over 3.2 pF to vdd, and out copies 0.8e-4 S of V(vdd, qfg). The bench adds its own tie from qfg to in.
QUASI_FLOATING = """.subckt mirror_qfg vdd vss in out rst
Rdrain in vdd 10k
Ccouple in qfg 5.2p
Cgate qfg vdd 3.2p
Gtie qfg in qfg in {tie}
Gcopy vdd out vdd qfg 0.8e-4
Rout out vdd 2.5Meg
Rrst rst 0 1Meg
.ends
"""


@pytest.mark.parametrize("corner_hz", [10.0, 500.0])
def test_quasi_floating_corner_and_reference_by_hand(corner_hz, tmp_path):
    netlist = tmp_path / "mirror_qfg.spice"
    total = 5.2e-12 + 3.2e-12
    tie = 2 * math.pi * corner_hz * total - 1 / benches.TIE
    netlist.write_text(QUASI_FLOATING.format(tie=f"{tie:.6e}"))
    bench = ROOT / "build/bench/tb_mirror_qfg_ac.spice"
    figures = ngspice.simulate(ngspice.bench_body(bench, netlist), ["qfg_corner_hz", "fref", "k", "lf_gain"],
                               include=[netlist], options="reltol=1e-6 abstol=1e-16")

    # The tie and the bench's own over the whole gate capacitance; a decade above it, or 1 kHz
    assert figures["qfg_corner_hz"] == pytest.approx(corner_hz, rel=0.01)
    assert figures["fref"] == pytest.approx(max(1e3, 10 * corner_hz), rel=0.01)
    # A decade above the corner the tie still lifts k by about a percent
    k = 5.2 / (5.2 + 3.2)
    assert figures["k"] == pytest.approx(k, rel=0.02)
    assert figures["lf_gain"] == pytest.approx(0.8 * figures["k"], rel=1e-3)


# The copy follows vdd through a 10 us RC, and in sits 100 mV under vdd at once
SETTLING = """.subckt mirror_qfg vdd vss in out rst
Rdiode in vdd 10k
Rslow vdd slow {r}
Cslow slow 0 1n
Bcopy vdd out I = 10u * v(slow) / v(vdd) * (v(vdd) > 0.5 ? 1 : 0)
Rrst rst 0 1Meg
.ends
"""


def startup_figures(tmp_path, resistance):
    netlist = tmp_path / "mirror_qfg.spice"
    netlist.write_text(SETTLING.format(r=resistance))
    bench = ROOT / "build/bench/tb_mirror_qfg_startup.spice"
    return ngspice.run(ngspice.deck(ngspice.bench_body(bench, netlist), include=[netlist],
                                    options="reltol=1e-6 abstol=1e-16"))


def test_startup_by_hand(tmp_path):
    output = startup_figures(tmp_path, "10k")
    # After a ramp of T = 1 us into tau = 10 us the error is (tau / T) (exp(T / tau) - 1) exp(-t / tau)
    tau, ramp = 10.0, 1.0
    hand = tau * math.log(100 * tau / ramp * (math.exp(ramp / tau) - 1))
    assert ngspice.figures(output, ["startup_us"])["startup_us"] == pytest.approx(hand, rel=0.005)


def test_startup_that_never_settles_prints_no_figure(tmp_path):
    output = startup_figures(tmp_path, "1Meg")
    assert "window ends unsettled" in output
    with pytest.raises(ngspice.SimulationError):
        ngspice.figures(output, ["startup_us"])
