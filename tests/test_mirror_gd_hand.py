"""mirror_gd figures from its benches against hand estimates, at tt on the schematic netlist."""

import math
import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

from satprim.analysis import mismatch, ngspice
from satprim.cells import mirror_gd
from satprim.analysis.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_gd.spice"
DC_BENCH = ROOT / "build/bench/tb_mirror_gd_dc.spice"
AC_BENCH = ROOT / "build/bench/tb_mirror_gd_ac.spice"
CONFIG = ROOT / "signoff/mirror_gd.toml"

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
DEVICE = "@m.xdut.x{unit}.m" + MODEL + "[{name}]"
UNITS = {"m1": ["m1a", "m1b", "m1c", "m1d"], "m2": ["m2a", "m2b", "m2c", "m2d"]}
UNIT_W, UNIT_L = mirror_gd.UNIT_W, mirror_gd.UNIT_L
IIN = 10e-6
SEEDS = range(1, 41)

# Six at most, so that parallel make targets on the same machine keep a share
WORKERS = min(6, ngspice.cores())

OPERATING_POINT = """Vdd vdd 0 1.0
Iin in 0 10u
Vout out 0 0.4
xdut vdd 0 in out mirror_gd
.control
op
{lines}
.endc
"""
PROBES = ["gm", "gds", "id", "cgg", "cgdo"]


def operating_point_body():
    lines = []
    for device, units in UNITS.items():
        for probe in PROBES:
            name = f"{device}_{probe}"
            lines.append(f"let {name} = " + " + ".join(DEVICE.format(unit=unit, name=probe) for unit in units))
            lines.append(f"print {name}")
    for device, units in UNITS.items():
        lines.append(mismatch.probe_lines(f"m.xdut.x{units[0]}.m{MODEL}", f"{device}_unit"))
    return OPERATING_POINT.format(lines="\n".join(lines))


@pytest.fixture(scope="module")
def results():
    # make only rebuilds what is stale, and a failed build must fail here
    built = subprocess.run(["make", "netlist", "bench"], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    assert NETLIST.is_file() and DC_BENCH.is_file() and AC_BENCH.is_file()

    dc = ngspice.bench_body(DC_BENCH, NETLIST)
    ac = ngspice.bench_body(AC_BENCH, NETLIST)
    jobs = [
        (dc, ["idd_ua", "ratio_pct"], {"include": [NETLIST]}),
        (ac, ["rout_0p4_mohm", "bw_mhz"], {"include": [NETLIST]}),
    ]
    jobs += [(dc, ["ratio_pct"], {"include": [NETLIST], "seed": seed}) for seed in SEEDS]
    done = ngspice.simulate_many(jobs, WORKERS)

    # The operating point's own output, for the model card that showmod prints
    output = ngspice.run(ngspice.deck(operating_point_body(), include=[NETLIST]))
    point = ngspice.figures(output, [f"{device}_{probe}" for device in UNITS for probe in PROBES])
    factors = {device: mismatch.mobility_factor(*mismatch.read_point(output, f"{device}_unit")) for device in UNITS}
    return {"dc": done[0], "ac": done[1], "op": point, "factors": factors,
            "samples": [sample["ratio_pct"] for sample in done[2:]]}


def test_supply_current_is_input_plus_copy(results):
    # No bias branch, so vdd carries the input current and its copy
    hand = 2 * IIN * 1e6
    assert results["dc"]["idd_ua"] == pytest.approx(hand, rel=0.05)


def test_output_resistance_is_one_over_gds(results):
    # Rout = 1/gds of the four output units in parallel, at the 0.4 V of the operating point
    hand = 1 / results["op"]["m2_gds"] / 1e6
    assert results["ac"]["rout_0p4_mohm"] == pytest.approx(hand, rel=0.15)


def test_bandwidth_is_the_input_pole(results):
    # The only pole is at in, f = gm1/(2 pi C) with the diode's gm. C is the cgg
    # of all eight units plus M2's gate-drain overlap, which sees no Miller gain
    # because out is held. M1's drain sits on in as well, so the part of its
    # channel charge that goes to the drain is never supplied through in, and
    # this C reads about 20 % high at tt.
    point = results["op"]
    capacitance = point["m1_cgg"] + point["m2_cgg"] + point["m2_cgdo"]
    hand = point["m1_gm"] / (2 * math.pi * capacitance) / 1e6
    assert results["ac"]["bw_mhz"] == pytest.approx(hand, rel=0.30)


def mismatch_hand(point):
    # Each unit draws sigma_vth = Avt/sqrt(W L mult), with mult = 1 because every
    # unit is its own instance. N units in parallel average their shifts, so
    # sigma(Iout/Iin) = sqrt((gm1/Id1)^2 + (gm2/Id2)^2) * sigma_vth / sqrt(N).
    # The kit has no mobility mismatch for this device, so there is no beta term.
    sigma_vth = mismatch.vth_sigma(MODEL, UNIT_W, UNIT_L)
    units = len(UNITS["m1"])
    return mismatch.mirror_ratio_sigma(sigma_vth, point["m1_gm"] / point["m1_id"], units,
                                       point["m2_gm"] / point["m2_id"], units)


def test_mismatch_sigma_from_kit_vth_mismatch(results):
    # The model moves Id by only r gm per volt of vth0 (r = 0.85 here, the mobility factor of
    # satprim.analysis.mismatch), so this estimate reads about 15 % above the samples.
    assert len(results["samples"]) == len(SEEDS)
    assert statistics.stdev(results["samples"]) == pytest.approx(mismatch_hand(results["op"]), rel=0.35)


def test_mismatch_sigma_with_mobility_factor(results):
    point, factors = results["op"], results["factors"]
    assert factors["m1"] == pytest.approx(factors["m2"], rel=0.01) and 0.8 < factors["m1"] < 0.9
    scaled = dict(point, m1_gm=point["m1_gm"] * factors["m1"], m2_gm=point["m2_gm"] * factors["m2"])
    assert statistics.stdev(results["samples"]) == pytest.approx(mismatch_hand(scaled), rel=0.3)


def test_floor_row_is_half_the_hand_figure(results):
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    row = rows["mismatch_floor"]
    hand = mismatch_hand(results["op"])
    kept = (row["figure"], row["statistic"], row["samples"], row["corners"])
    assert kept == ("dc.ratio_pct", "sigma", 40, ["tt"])
    assert row["min"] == pytest.approx(hand / 2, rel=0.01) and "max" not in row
    assert f"{hand:.3f} %" in row["about"]


# Runner

def test_garbled_figure_raises():
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.figures("ratio_pct = 9.96.8e+01\n", ["ratio_pct"])
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.figures("ratio_pct = nan\n", ["ratio_pct"])


def test_missing_figure_raises():
    with pytest.raises(SimulationError, match="no figure idd_ua"):
        ngspice.figures("ratio_pct = 9.968e+01\n", ["ratio_pct", "idd_ua"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no netlist"):
        ngspice.deck("op", include=[tmp_path / "mirror_gd.spice"])
    with pytest.raises(SimulationError, match="no netlist"):
        ngspice.bench_body(DC_BENCH, tmp_path / "mirror_gd.spice")


def test_error_line_raises():
    deck = "* error line\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="not available"):
        ngspice.run(deck)


def test_failed_measure_raises():
    deck = "* failed measure\nV1 a 0 1\nR1 a 0 1k\n.control\ndc V1 0 1 0.5\nmeas dc vx when v(a)=5\nprint vx\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="failed"):
        ngspice.run(deck)


def test_nonzero_exit_raises(monkeypatch):
    monkeypatch.setattr(ngspice, "NGSPICE", "false")
    with pytest.raises(SimulationError, match="exited with 1"):
        ngspice.run("* exit\n.end\n")


def test_missing_ngspice_raises(monkeypatch):
    monkeypatch.setattr(ngspice, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run("* absent\n.end\n")


def test_unknown_model_section_raises():
    with pytest.raises(SimulationError, match="no section nokit"):
        ngspice.section(ngspice.library(), "nokit")
    with pytest.raises(SimulationError, match="no model library"):
        ngspice.section(Path("/nonexistent/sky130.lib.spice"), "tt")
