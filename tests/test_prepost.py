"""The before and after extraction generator on run trees laid out from the schematic logs at tt."""

import re
import shutil
from pathlib import Path

import pytest

from satprim.analysis import prepost
from satprim.analysis.crossings import read_config
from satprim.analysis.prepost import Pair, PrePostError, Row
from satprim.analysis.study import StudyError

FIXTURES = Path(__file__).resolve().parent / "fixtures/prepost"
CONFIG = read_config(prepost.ROOT / prepost.CONFIG)
ROWS, LEFT = prepost.rows(CONFIG)
CORNERS = ROWS[0].corners
COMMANDS = prepost.commands(CONFIG)


def lay(folder):
    for corner in CORNERS:
        for bench in ("dc", "ac", "sink"):
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(FIXTURES / f"{bench}.run.log", place / "run.log")
    return folder


def edit(run, bench, corner, name, value):
    path = run / "spec" / bench / corner / "run.log"
    text, count = re.subn(rf"(?m)^{name} = .*$", f"{name} = {value}", path.read_text())
    assert count == 1, name
    path.write_text(text)


def value(run, bench, corner, name):
    return prepost.read_log(run / "spec" / bench / corner / "run.log")[name]


@pytest.fixture
def runs(tmp_path):
    return lay(tmp_path / "schematic"), lay(tmp_path / "extracted")


def write(runs, causes=prepost.CAUSES):
    return prepost.document(ROWS, LEFT, prepost.gather(ROWS, *runs), "1.6c", COMMANDS, causes)


# Rows and commands

def test_rows_come_from_the_configuration_and_its_limits():
    assert [row.name for row in ROWS] == ["sink_copy_error", "copy_error", "rout", "rout_agreement", "bandwidth",
                                          "bw_agreement", "supply_current"]
    assert CORNERS == ("tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
    assert set(LEFT) == {"mismatch_floor", "mismatch", "area", "va_ratio_track", "va_bw_track"}
    assert "bench `va` is not in the configuration" in LEFT["va_bw_track"]


def test_commands_run_the_configured_benches_on_both_netlists():
    assert " ".join(COMMANDS["schematic"]) == ("signoff sim signoff/mirror_gd.toml dc ac sink --schematic "
                                               "--samples 0 -j 4 --out build/prepost/schematic")
    assert " ".join(COMMANDS["extracted"]) == ("signoff sim signoff/mirror_gd.toml dc ac sink --samples 0 -j 4 "
                                               "--out build/prepost/extracted")


def test_row_without_a_figure_fails():
    with pytest.raises(PrePostError, match="no BENCH.FIGURE"):
        prepost.rows({**CONFIG, "spec": [{"name": "copy_error"}]})


# Differences and the threshold

def test_equal_runs_give_no_difference(runs):
    found = prepost.gather(ROWS, *runs)
    assert all(pair.difference == 0 for pairs in found.values() for pair in pairs)
    text = write(runs)
    assert "| tt | 1.179 | 1.179 | 0.0 |" in text


def test_difference_is_after_over_before():
    assert Pair("tt", 2.0, 2.5).difference == pytest.approx(25.0)
    assert Pair("tt", 2.0, 1.5).difference == pytest.approx(-25.0)
    with pytest.raises(PrePostError, match="schematic figure is 0"):
        Pair("tt", 0.0, 1.0).difference


def test_just_past_the_threshold_needs_a_cause(runs):
    schematic, extracted = runs
    before = value(schematic, "ac", "ss_hot", "rout_mohm")
    edit(extracted, "ac", "ss_hot", "rout_mohm", repr(before * 1.1001))
    with pytest.raises(PrePostError, match="rout moved more than 10 %"):
        write(runs)

    text = write(runs, {**prepost.CAUSES, "rout": "A stated cause."})
    assert "The difference reaches +10.0 % at ss_hot. A stated cause." in text


def test_just_under_the_threshold_prints_no_cause(runs):
    schematic, extracted = runs
    before = value(schematic, "ac", "ss_hot", "rout_mohm")
    edit(extracted, "ac", "ss_hot", "rout_mohm", repr(before * 1.0999))
    text = write(runs, {**prepost.CAUSES, "rout": "A stated cause."})
    assert "A stated cause." not in text


def test_a_fall_past_the_threshold_counts_too(runs):
    schematic, extracted = runs
    before = value(schematic, "ac", "tt", "bw_mhz")
    edit(extracted, "ac", "tt", "bw_mhz", repr(before * 0.85))
    assert prepost.unexplained(prepost.gather(ROWS, *runs), {}) == ["bandwidth"]
    text = write(runs)
    assert f"The difference reaches -15.0 % at tt. {prepost.CAUSES['bandwidth']}" in text


# Least, greatest and largest

def test_least_and_greatest_in_either_order():
    values = [3.0, -1.5, 7.25, 0.0]
    assert prepost.extremes(values) == (-1.5, 7.25)
    assert prepost.extremes(reversed(values)) == (-1.5, 7.25)
    with pytest.raises(PrePostError):
        prepost.extremes([])


def test_largest_difference_in_either_order():
    pairs = [Pair("tt", 1.0, 1.05), Pair("ss_cold", 1.0, 0.88), Pair("ff_hot", 1.0, 1.1)]
    assert prepost.largest(pairs, CORNERS).corner == "ss_cold"
    assert prepost.largest(pairs[::-1], CORNERS).corner == "ss_cold"
    equal = [Pair("ff_hot", 1.0, 0.75), Pair("tt_cold", 1.0, 1.25)]
    assert prepost.largest(equal, CORNERS).corner == "tt_cold"
    assert prepost.largest(equal[::-1], CORNERS).corner == "tt_cold"


def test_summary_is_the_same_with_the_corners_reversed(runs):
    schematic, extracted = runs
    edit(schematic, "dc", "ff_hot", "idd_ua", "20.5")
    edit(extracted, "dc", "tt_cold", "idd_ua", "19.0")
    found = prepost.gather(ROWS, *runs)
    reversed_found = {name: pairs[::-1] for name, pairs in found.items()}
    assert prepost.summary(ROWS, found) == prepost.summary(ROWS, reversed_found)
    assert "| `supply_current` | uA | 19.99 to 20.50 | 19.00 to 19.99 | -5.0 at tt_cold |" in \
        prepost.summary(ROWS, found)


# Missing and garbled runs

def test_missing_run_folder_fails(runs):
    schematic, _ = runs
    with pytest.raises(PrePostError, match="no run folder"):
        prepost.gather(ROWS, schematic, schematic.parent / "absent")


def test_missing_corner_log_fails(runs):
    schematic, _ = runs
    (schematic / "spec/sink/ff_cold/run.log").unlink()
    with pytest.raises(StudyError, match="no run log"):
        prepost.gather(ROWS, *runs)


def test_missing_figure_line_fails(runs):
    _, extracted = runs
    path = extracted / "spec/ac/tt_hot/run.log"
    path.write_text(re.sub(r"(?m)^bw_agreement_pct = .*\n", "", path.read_text()))
    with pytest.raises(StudyError, match="no figure bw_agreement_pct"):
        prepost.gather(ROWS, *runs)


def test_garbled_figure_line_fails(runs):
    _, extracted = runs
    edit(extracted, "dc", "ss_cold", "copy_error_pct", "1.60.1")
    with pytest.raises(StudyError, match="not a name = number line"):
        prepost.gather(ROWS, *runs)


def test_document_is_generated_and_names_both_runs(runs):
    text = write(runs)
    first = text.splitlines()[0]
    assert first.startswith("Generated by `make prepost` (`python -m satprim.analysis.prepost`)")
    assert "--schematic --samples 0" in first and "--out build/prepost/extracted" in first
    assert text == write(runs)
    for row in ROWS:
        assert f"### {row.name}" in text


def test_a_difference_that_rounds_to_nothing_has_no_sign():
    assert prepost.difference_text(-0.04) == "0.0"
    assert prepost.difference_text(0.04) == "0.0"
    assert prepost.difference_text(-0.05001) == "-0.1"
