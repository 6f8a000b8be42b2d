"""The shared helpers of the quasi-floating hand checks: the worst offset, the limit, a broken input."""

import pytest

from satprim.analysis import ngspice, quasi_floating


@pytest.mark.parametrize("found, worst", [({"tt": 0.2, "ss_hot": -0.7}, ("ss_hot", -0.7)),
                                          ({"ss_hot": -0.7, "tt": 0.2}, ("ss_hot", -0.7))])
def test_worst_offset_in_either_order(found, worst):
    assert quasi_floating.worst_offset(found) == worst


def test_offset_just_past_the_limit_is_not_held():
    held = quasi_floating.held
    assert held({"tt": 1.0, "ff_hot": -0.999})
    assert not held({"tt": 1.001, "ff_hot": 0.0})
    assert not held({"tt": -1.001})
    assert not held({"tt": 0.1, "ss_cold": float("nan")})
    with pytest.raises(ValueError):
        quasi_floating.worst_offset({})


def test_mim_density_at_the_nominal_and_low_settings():
    # The nominal section draws no shift; ff's low setting is 1.78 fF/um2 with 0.055 um of growth
    nominal = quasi_floating.capacitor_density({"process": "tt"})
    low = quasi_floating.capacitor_density({"process": "ff", "cap": "low"})
    assert nominal == pytest.approx((2.0e-15, 0.15), rel=0.02)
    assert low[0] < nominal[0] and low[1] < nominal[1]


def test_an_unknown_process_fails():
    with pytest.raises(ngspice.SimulationError, match="no section nokit"):
        quasi_floating.capacitor_density({"process": "nokit"})


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "garbled.patch"
    patch.write_text("--- a/xschem/mirror_bdqfg.sch\n+++ b/xschem/mirror_bdqfg.sch\n@@ -1,1 +1,1 @@\n-no such line\n+x\n")
    with pytest.raises(quasi_floating.PatchError, match="does not apply"):
        quasi_floating.patched_netlist("mirror_bdqfg", patch, tmp_path / "copy")


def test_a_start_up_bench_without_its_reset_pulse_fails(tmp_path, monkeypatch):
    bench = quasi_floating.Benches("mirror_bdqfg")
    deck = tmp_path / "tb_mirror_bdqfg_startup.spice"
    deck.write_text(bench.bench("startup").read_text().replace("Vrst rst 0 dc 0 pwl", "Vrst rst 0 dc 0 xpwl"))
    monkeypatch.setattr(quasi_floating.Benches, "bench", lambda self, name: deck)
    with pytest.raises(ValueError, match="holds no reset pulse"):
        bench.startup_output("ss_cold", reset=False)
