"""The Monte Carlo generator on small sample trees laid out from one sample of the 500-seed run."""

import math
import re
import statistics
from pathlib import Path

import pytest

from satprim.analysis import mc
from satprim.analysis.crossings import read_config
from satprim.analysis.mc import Estimate, MonteCarloError, Row
from satprim.analysis.study import StudyError

FIXTURES = Path(__file__).resolve().parent / "fixtures/mc"
ROW = Row("dc", "ratio_pct", ("tt", "ff_hot"), 4, 1.5, "%")
SAMPLES = 10


def ratio(corner, sample):
    spread = 0.5 if corner == "tt" else 0.3
    return 100 + spread * (-1) ** sample * (1 + sample % 3)


def lay(folder, row=ROW, samples=SAMPLES):
    log = (FIXTURES / "sample.run.log").read_text()
    deck = (FIXTURES / "sample.run.sp").read_text()
    for corner in row.corners:
        for sample in range(1, samples + 1):
            place = folder / "spec" / row.bench / f"{corner}_sample_{sample}"
            place.mkdir(parents=True)
            (place / "run.log").write_text(re.sub(r"(?m)^ratio_pct = \S+$", f"ratio_pct = {ratio(corner, sample)}",
                                                  log))
            (place / "run.sp").write_text(deck.replace(".option seed=1 ", f".option seed={sample} "))
    return folder


@pytest.fixture
def tree(tmp_path):
    return lay(tmp_path / "mc")


def sample(tree, corner, number):
    return tree / "spec/dc" / f"{corner}_sample_{number}"


# Interval

def wilson_hilferty(probability_z, freedom):
    """Chi-square quantile by the Wilson-Hilferty cube, good to about 1e-4 at hundreds of degrees of freedom."""
    term = 2 / (9 * freedom)
    return freedom * (1 - term + probability_z * math.sqrt(term)) ** 3


def test_interval_at_40_samples_matches_the_printed_table():
    # chi-square at 39 degrees of freedom, 2.5 % and 97.5 % points of a printed table
    low, high = mc.interval(0.5, 40)
    assert low == pytest.approx(0.5 * math.sqrt(39 / 58.120), rel=1e-4)
    assert high == pytest.approx(0.5 * math.sqrt(39 / 23.654), rel=1e-4)
    assert (round(low / 0.5, 3), round(high / 0.5, 3)) == (0.819, 1.284)


def test_interval_at_500_samples_matches_wilson_hilferty():
    z = 1.959964
    low, high = mc.interval(0.6, 500)
    assert low == pytest.approx(0.6 * math.sqrt(499 / wilson_hilferty(z, 499)), rel=1e-4)
    assert high == pytest.approx(0.6 * math.sqrt(499 / wilson_hilferty(-z, 499)), rel=1e-4)
    assert (round(low / 0.6, 4), round(high / 0.6, 4)) == (0.9416, 1.0662)


def test_interval_needs_two_samples():
    with pytest.raises(MonteCarloError, match="two samples"):
        mc.interval(0.5, 1)


# Samples

def test_tree_gives_both_sigmas(tree):
    corners = mc.gather(ROW, tree, SAMPLES)
    assert [corner.name for corner in corners] == ["tt", "ff_hot"]
    tt = corners[0]
    values = [ratio("tt", number) for number in range(1, SAMPLES + 1)]
    assert tt.full.sigma == pytest.approx(statistics.stdev(values))
    assert tt.signoff.sigma == pytest.approx(statistics.stdev(values[:ROW.samples]))
    assert tt.full.low < tt.full.sigma < tt.full.high
    assert tt.mean == pytest.approx(statistics.fmean(values))


def test_missing_sample_folder_fails(tree):
    for path in sample(tree, "ff_hot", 7).iterdir():
        path.unlink()
    sample(tree, "ff_hot", 7).rmdir()
    with pytest.raises(MonteCarloError, match="no sample run at .*ff_hot_sample_7"):
        mc.gather(ROW, tree, SAMPLES)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no sample run"):
        mc.gather(ROW, tmp_path / "absent", SAMPLES)


def test_missing_ratio_line_fails(tree):
    log = sample(tree, "tt", 3) / "run.log"
    log.write_text(re.sub(r"(?m)^ratio_pct = .*\n", "", log.read_text()))
    with pytest.raises(StudyError, match="no figure ratio_pct"):
        mc.gather(ROW, tree, SAMPLES)


def test_garbled_ratio_line_fails(tree):
    log = sample(tree, "tt", 3) / "run.log"
    log.write_text(re.sub(r"(?m)^ratio_pct = .*$", "ratio_pct = 1.00305787e+0x", log.read_text()))
    with pytest.raises(StudyError, match="not a name = number line"):
        mc.gather(ROW, tree, SAMPLES)


def test_missing_log_fails(tree):
    (sample(tree, "tt", 2) / "run.log").unlink()
    with pytest.raises(StudyError, match="no run log"):
        mc.gather(ROW, tree, SAMPLES)


def test_sample_with_another_seed_fails(tree):
    deck = sample(tree, "tt", 5) / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=5 ", ".option seed=41 "))
    with pytest.raises(MonteCarloError, match="sets seed 41, not 5"):
        mc.gather(ROW, tree, SAMPLES)


def test_deck_without_seed_fails(tree):
    deck = sample(tree, "tt", 5) / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=5 ", ".option "))
    with pytest.raises(MonteCarloError, match="sets 0 seeds"):
        mc.gather(ROW, tree, SAMPLES)


def test_run_with_more_samples_fails(tree):
    with pytest.raises(MonteCarloError, match="more than 9 samples"):
        mc.gather(ROW, tree, SAMPLES - 1)


def test_run_must_reach_past_the_signoff_samples(tree):
    with pytest.raises(MonteCarloError, match="do not reach past"):
        mc.gather(ROW, tree, ROW.samples)


# Configuration and document

def test_row_comes_from_the_locked_mismatch_row():
    row = mc.mismatch_row(read_config(mc.ROOT / mc.CONFIG))
    assert (row.bench, row.figure, row.samples, row.limit) == ("dc", "ratio_pct", 40, 1.5)
    assert row.corners == ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    assert mc.command(row) == ["signoff", "sim", "signoff/mirror_gd.toml", "dc", "--samples", "500", "-j", "4",
                               "--out", "build/mc"]


def test_row_without_samples_fails():
    config = {"spec": [{"name": "mismatch", "figure": "dc.ratio_pct", "statistic": "sigma", "corners": ["tt"],
                        "max": 1.5}]}
    with pytest.raises(MonteCarloError, match="no samples"):
        mc.mismatch_row(config)


def test_document_is_generated_and_repeatable(tree):
    corners = mc.gather(ROW, tree, SAMPLES)
    text = mc.document(ROW, corners, "1.6c", SAMPLES)
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make mc` (`python -m satprim.analysis.mc`)")
    assert "`signoff sim signoff/mirror_gd.toml dc --samples 10 -j 4 --out build/mc`" in first
    assert text == mc.document(ROW, mc.gather(ROW, tree, SAMPLES), "1.6c", SAMPLES)
    tt = corners[0]
    assert f"| tt | {mc.digits(tt.full.sigma)} | {mc.digits(tt.full.low)} to {mc.digits(tt.full.high)} |" in text


def test_sigma_is_printed_to_three_digits():
    assert mc.digits(0.56789) == "0.568"
    assert mc.digits(1.23456) == "1.23"
    assert mc.digits(100.0012) == "100"


def test_margin_names_a_corner_over_the_row():
    over = mc.Corner("ss_cold", Estimate(1.4, 1.3, 1.6), Estimate(1.4, 1.1, 1.8), 100.0)
    assert "at or over the row's 1.5 %" in mc.margin(ROW, over, 500)


def test_shared_draws_are_named_by_their_direction():
    low = mc.Corner("tt", Estimate(0.6, 0.5, 0.7), Estimate(0.5, 0.4, 0.7), 100.0)
    high = mc.Corner("ff_hot", Estimate(0.4, 0.3, 0.5), Estimate(0.5, 0.4, 0.7), 100.0)
    assert mc.shared([low], 500).endswith("read low together.")
    assert mc.shared([high], 500).endswith("read high together.")
    assert mc.shared([low, high], 500).startswith("The 500-sample sigma is 0.80 to 1.20 times")
    assert mc.shared([low, low], 500).startswith("The 500-sample sigma is 1.20 times")
