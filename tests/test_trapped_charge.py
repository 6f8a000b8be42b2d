"""mirror_fg's solved trapped charge against mirror_gd's V(in), corner by corner, on the schematic netlists."""

from concurrent.futures import ThreadPoolExecutor

import pytest

from satprim.analysis import ngspice, trapped_charge as charge


@pytest.fixture(scope="module")
def levels():
    """V(in) of both mirrors' dc benches at every sign-off corner, as the benches hold the charge."""
    options = charge.options()
    corners = charge.corners()

    def both(corner):
        return {cell: charge.vin_mv(ngspice.run(charge.compose(corner, charge.body(cell), charge.NETLISTS[cell], options)))
                for cell in ("mirror_gd", "mirror_fg")}

    with ThreadPoolExecutor(max_workers=min(len(corners), ngspice.cores())) as pool:
        return dict(zip((corner["name"] for corner in corners), pool.map(both, corners)))


def test_every_corner_is_solved(levels):
    assert sorted(levels) == sorted(["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])


def test_vin_within_5_mv_of_mirror_gd_at_every_corner(levels):
    gaps = {name: charge.gap(pair["mirror_fg"], pair["mirror_gd"], name) for name, pair in levels.items()}
    name, worst = charge.worst(gaps)
    assert worst <= 5.0, name


def test_a_gap_just_past_the_bound_fails():
    assert charge.gap(382.33, 377.33, "tt") == pytest.approx(5.0)
    with pytest.raises(charge.ChargeError):
        charge.gap(382.34, 377.33, "tt")
    with pytest.raises(charge.ChargeError):
        charge.gap(372.32, 377.33, "tt")


def test_a_missing_figure_fails():
    with pytest.raises(charge.ChargeError):
        charge.gap(float("nan"), 377.33, "tt")


@pytest.mark.parametrize("gaps", [{"tt": 0.5, "ss_cold": 2.0}, {"ss_cold": 2.0, "tt": 0.5}])
def test_worst_takes_the_larger_gap_in_either_order(gaps):
    assert charge.worst(gaps) == ("ss_cold", 2.0)


def test_no_corner_fails():
    with pytest.raises(charge.ChargeError):
        charge.worst({})


@pytest.mark.parametrize("output", ["vin_mv = 37x.2\n", "ratio_pct = 99.9\n", "vin_mv = nan\n", ""])
def test_garbled_bench_output_fails(output):
    with pytest.raises(ngspice.SimulationError):
        charge.vin_mv(output)


def test_the_bench_holds_one_trapped_charge_source():
    body = charge.body("mirror_fg", 1e-12)
    assert "Itrap fg 0 1.000000000e-12" in body
    assert "Btrap" not in body


def test_fg_is_resolved_whatever_gmin():
    # The network's 100 pS, and not the solver's gmin, must set the DC of fg
    corners = charge.corners()
    options = charge.options()

    def level(corner, gmin):
        deck = charge.compose(corner, charge.body("mirror_fg"), charge.NETLISTS["mirror_fg"], f"{options} gmin={gmin}")
        return charge.vin_mv(ngspice.run(deck))

    jobs = [(corner, gmin) for corner in corners for gmin in ("1e-12", "1e-15")]
    with ThreadPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
        found = list(pool.map(lambda job: level(*job), jobs))
    for index, corner in enumerate(corners):
        assert abs(found[2 * index] - found[2 * index + 1]) < 1.0, corner["name"]
