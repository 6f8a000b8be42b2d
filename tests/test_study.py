"""The mirror study's readers, figures, tables and plots, on a sign-off tree laid out from small fixtures."""

import json
import re
import shutil
import statistics
from pathlib import Path

import pytest

from satprim.analysis import study
from satprim.analysis.study import Spread, StudyError

FIXTURES = Path(__file__).resolve().parent / "fixtures/study"
QFG = next(mirror for mirror in study.MIRRORS if mirror.name == "mirror_qfg")
BD = next(mirror for mirror in study.MIRRORS if mirror.name == "mirror_bd")


def sample_ratio(sample):
    return 100 + 0.5 * (-1) ** sample


def replace(text, name, value):
    changed, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {value}", text)
    assert count == 1, name
    return changed


def lay(folder, mirror=QFG):
    """A sign-off tree of one mirror with the fixture logs at every corner and the sample ratios above."""
    run = folder / mirror.name
    run.mkdir(parents=True)
    shutil.copy(FIXTURES / "report.json", run / "report.json")
    dc_log = (FIXTURES / "dc.run.log").read_text()
    for corner in study.CORNERS:
        for bench in ("ac", "dc"):
            place = run / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(FIXTURES / f"{bench}.run.log", place / "run.log")
        shutil.copy(FIXTURES / "dc.run.sp", run / "spec/dc" / corner / "run.sp")
        for sample in range(1, study.SAMPLES + 1):
            place = run / "spec/dc" / f"{corner}_sample_{sample}"
            place.mkdir()
            (place / "run.log").write_text(replace(dc_log, "ratio_pct", sample_ratio(sample)))
    return run


def edit(path, name, value):
    path.write_text(replace(path.read_text(), name, value))


@pytest.fixture
def tree(tmp_path):
    lay(tmp_path)
    return tmp_path


def test_fixture_tree_gives_the_tt_figures(tree):
    result = study.gather(QFG, tree)
    assert result.figures["rin"] == Spread(15.57228, 15.57228, 15.57228)
    assert result.figures["rout"].typical == 1.76308
    assert result.figures["bandwidth"].typical == 5.379497
    assert result.figures["k"].typical == 0.630579600
    assert result.figures["copy_error"].typical == 0.88023623994
    assert result.figures["power"].typical == pytest.approx(1.0 * 19.99257954)
    assert result.figures["mismatch"].typical == pytest.approx(
        statistics.stdev(sample_ratio(sample) for sample in range(1, 41)))
    assert result.area == 3904.9674
    assert result.run.version == "1.6c" and result.run.verdict == "PASS"
    assert result.run.command == "signoff run signoff/mirror_qfg.toml"


def test_rin_is_the_ac_figure_and_never_the_dc_tie(tree):
    run = tree / "mirror_qfg"
    for corner in study.CORNERS:
        edit(run / "spec/dc" / corner / "run.log", "rin_dc_kohm", 99.0)
    assert study.gather(QFG, tree).figures["rin"].typical == 15.57228

    edit(run / "spec/ac/tt/run.log", "rin_kohm", 12.5)
    assert study.gather(QFG, tree).figures["rin"].typical == 12.5

    log = run / "spec/ac/ss_hot/run.log"
    log.write_text(re.sub(r"(?m)^rin_kohm = .*\n", "", log.read_text()))
    with pytest.raises(StudyError, match="ss_hot/run.log has no figure rin_kohm"):
        study.gather(QFG, tree)


def test_range_over_the_corners(tree):
    run = tree / "mirror_qfg"
    edit(run / "spec/ac/ss_cold/run.log", "bw_mhz", 4.1)
    edit(run / "spec/ac/ff_hot/run.log", "bw_mhz", 7.2)
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.bandwidth"] = 4.1
    (run / "report.json").write_text(json.dumps(report))
    assert study.gather(QFG, tree).figures["bandwidth"] == Spread(5.379497, 4.1, 7.2)


@pytest.mark.parametrize("order", [study.CORNERS, tuple(reversed(study.CORNERS))])
def test_spread_picks_least_and_greatest_in_either_order(order):
    values = dict(zip(study.CORNERS, [3.0, 1.0, 7.0, 2.0, 5.0, 4.0, 6.0]))
    assert study.spread({corner: values[corner] for corner in order}) == Spread(3.0, 1.0, 7.0)


def test_spread_needs_every_corner():
    with pytest.raises(StudyError, match="no value at ff_hot"):
        study.spread({corner: 1.0 for corner in study.CORNERS[:-1]})


@pytest.mark.parametrize("missing", ["report.json", "spec/ac/tt_hot/run.log", "spec/dc/ff_cold/run.log",
                                     "spec/dc/ss_cold_sample_17/run.log", "spec/dc/tt/run.sp"])
def test_missing_file_fails(tree, missing):
    (tree / "mirror_qfg" / missing).unlink()
    with pytest.raises(StudyError, match=re.escape(missing)):
        study.gather(QFG, tree)


@pytest.mark.parametrize("line", ["bw_mhz = 5.3e+", "bw_mhz = nan", "bw_mhz = ", "bw_mhz = 5.37 MHz",
                                  "bw_mhz = 1.0e+00, 0.0e+00"])
def test_garbled_line_fails(tree, line):
    log = tree / "mirror_qfg/spec/ac/tt_cold/run.log"
    log.write_text(log.read_text() + line + "\n")
    with pytest.raises(StudyError, match="is not a name = number line"):
        study.gather(QFG, tree)


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    with pytest.raises(StudyError, match="holds no name = number line"):
        study.read_log(log)


@pytest.mark.parametrize("name", ["mirror_qfg.area_um2", "spec.rout", "spec.mismatch"])
def test_missing_report_figure_fails(tree, name):
    path = tree / "mirror_qfg/report.json"
    report = json.loads(path.read_text())
    del report["figures"][name]
    path.write_text(json.dumps(report))
    with pytest.raises(StudyError, match=f"has no figure {re.escape(name)}"):
        study.gather(QFG, tree)


def test_report_and_logs_must_agree(tree):
    edit(tree / "mirror_qfg/spec/dc/ss_hot/run.log", "copy_error_pct", 2.5)
    with pytest.raises(StudyError, match="spec.copy_error is 0.880236, and the run logs give 2.5"):
        study.gather(QFG, tree)


def test_mismatch_row_against_the_table_of_mirrors(tmp_path):
    lay(tmp_path, BD)
    run = tmp_path / "mirror_bd"
    report = json.loads((run / "report.json").read_text())
    report["name"] = "mirror_bd"
    report["figures"]["mirror_bd.area_um2"] = report["figures"].pop("mirror_qfg.area_um2")
    (run / "report.json").write_text(json.dumps(report))
    for corner in study.CORNERS:
        log = run / "spec/dc" / corner / "run.log"
        log.write_text(log.read_text() + "idd_bias_ua = 2.5\n")
    with pytest.raises(StudyError, match="has a mismatch row"):
        study.gather(BD, tmp_path)

    del report["figures"]["spec.mismatch"]
    (run / "report.json").write_text(json.dumps(report))
    result = study.gather(BD, tmp_path)
    assert "mismatch" not in result.figures
    assert result.replica_ua == Spread(2.5, 2.5, 2.5)
    assert "| `mirror_bd` |" in study.main_table([result]) and "| no row |" in study.main_table([result])


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL"])
def test_unsigned_run_fails(tree, verdict):
    path = tree / "mirror_qfg/report.json"
    report = json.loads(path.read_text())
    report["verdict"] = verdict
    path.write_text(json.dumps(report))
    with pytest.raises(StudyError, match=f"verdict {verdict}"):
        study.gather(QFG, tree)


def test_extra_columns_follow_the_study_columns(tree):
    result = study.gather(QFG, tree)
    extra = [study.Column("eta", lambda entry: "0.31"), study.Column("k (survey)", lambda entry: "0.5")]
    heading, _, row = study.main_table([result], extra).splitlines()
    assert heading.endswith("| k | eta | k (survey) |")
    assert row.startswith("| `mirror_qfg` | 15.57 (15.57 to 15.57) |") and row.endswith("| 0.31 | 0.5 |")


def test_document_names_generator_and_runs(tree):
    result = study.gather(QFG, tree)
    plotted = study.Plotted([["mirror_gd", "mirror_fg"]], {"mirror_gd": 10.0, "mirror_qfg": 0.001, "mirror_bd": 10.0})
    text = study.document([result], plotted)
    assert text.splitlines()[0].startswith("Generated by `make study` (`python -m satprim.analysis.study`)")
    assert "| `mirror_qfg` | `signoff run signoff/mirror_qfg.toml` | 1.6c | PASS |" in text
    assert "| QFG | `mirror_qfg` | 0.481 | 0.0141 | 4640 | 197 |" in text
    assert "the curves of `mirror_gd` and `mirror_fg` overlap." in text
    assert "start at 0.001 Hz for `mirror_qfg`, and at 10 Hz for `mirror_gd` and `mirror_bd`." in text


def test_number_format():
    assert study.number(3904.9674) == "3905"
    assert study.number(0.630579600) == "0.6306"
    assert study.number(1.0) == "1.000"
    assert study.number(2.605038e-07) == "2.605e-07"


def test_deck_supply(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(".param vdd=1.0\n.param vdd=0.9\n")
    with pytest.raises(StudyError, match="sets vdd to 0.9, 1.0"):
        study.deck_vdd(deck)
    deck.write_text("* no supply\n")
    with pytest.raises(StudyError, match="sets no .param vdd"):
        study.deck_vdd(deck)


# Reruns and plots

def test_prepare_adds_the_vector_after_the_first_analysis(tree, tmp_path):
    source = tree / "mirror_qfg/spec/dc/tt"
    with pytest.raises(StudyError, match="includes cells.spice, which is not beside it"):
        study.prepare(QFG, study.RERUNS[1], tree, tmp_path / "out")

    (source / "cells.spice").write_text("* cells\n")
    folder = study.prepare(QFG, study.RERUNS[1], tree, tmp_path / "out")
    lines = (folder / "run.sp").read_text().splitlines()
    first = lines.index("dc Vout 0.2 0.6 0.01")
    assert lines[first + 3] == "wrdata vectors.txt i(Vout)"
    assert lines.count("wrdata vectors.txt i(Vout)") == 1
    assert (folder / "cells.spice").is_file()
    assert "set ngbehavior=hsa" in (folder / ".spiceinit").read_text()

    ac_deck = tree / "mirror_qfg/spec/ac/tt"
    for name in ("run.sp", "cells.spice"):
        shutil.copy(source / name, ac_deck / name)
    with pytest.raises(StudyError, match="has no analysis"):
        study.prepare(QFG, study.RERUNS[0], tree, tmp_path / "out")


def test_input_source():
    assert study.input_source("Iin in 0 dc 10u ac 1 pulse(10u 10.1u 20n 10p 10p 1 2)\n", "deck") == (10e-6, 1.0)
    assert study.input_source("Iin in 0 10u\n", "deck") == (10e-6, 0.0)
    assert study.input_source("Iin in 0 dc 2.5e-3m\n", "deck") == (pytest.approx(2.5e-6), 0.0)
    with pytest.raises(StudyError, match="has 0 Iin lines"):
        study.input_source("Vout out 0 0.4\n", "deck")


def test_vectors(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text(" v-sweep  i(vout)\n 0.2  1.0e-05\n 0.21  1.001e-05\n")
    assert study.read_vectors(path) == ([0.2, 0.21], [1.0e-05, 1.001e-05])
    path.write_text(" v-sweep  i(vout)\n 0.2  1.0e-05\n 0.21  garbled\n")
    with pytest.raises(StudyError, match="is not a row of two numbers"):
        study.read_vectors(path)


def test_overlapping_curves():
    curves = {"a": ([1, 2], [0.5, 0.6]), "b": ([1, 2], [0.505, 0.6]), "c": ([1, 2], [2.0, 2.1])}
    assert study.overlapping(curves) == [["a", "b"]]


def test_plot_bytes_repeat(tmp_path):
    curves = {"mirror_gd": ([10, 100, 1000], [1.0, 0.9, 0.5]), "mirror_bd": ([10, 100, 1000], [0.97, 0.8, 0.3])}
    first, second = tmp_path / "first.svg", tmp_path / "second.svg"
    study.plot(curves, first, "gain", "frequency (Hz)", "gain", log_x=True)
    study.plot(curves, second, "gain", "frequency (Hz)", "gain", log_x=True)
    assert first.read_bytes() == second.read_bytes()
    text = first.read_text()
    assert "<dc:date>" not in text
    assert "Generated by make study" in text


@pytest.mark.parametrize("first, relation, second, expected", [
    (0.989, "<", 1.0, True), (0.991, "<", 1.0, False),
    (1.009, "<=", 1.0, True), (1.011, "<=", 1.0, False),
    (1.011, ">", 1.0, True), (1.009, ">", 1.0, False),
    (0.991, ">=", 1.0, True), (0.989, ">=", 1.0, False),
    (0.5, "<<", 1.0, True), (0.501, "<<", 1.0, False),
    (2.0, ">>", 1.0, True), (1.999, ">>", 1.0, False),
    (1.049, "~", 1.0, True), (1.051, "~", 1.0, False), (0.951, "~", 1.0, True), (0.949, "~", 1.0, False),
])
def test_each_relation_just_inside_and_just_past_its_tolerance(first, relation, second, expected):
    assert study.holds(first, relation, second) is expected


@pytest.mark.parametrize("first, second", [(float("nan"), 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_a_figure_that_cannot_be_ordered_fails(first, second):
    with pytest.raises(StudyError):
        study.holds(first, "<", second)


def test_an_unknown_relation_fails():
    with pytest.raises(StudyError, match="no relation"):
        study.holds(1.0, "=<", 2.0)


def ordered(values):
    """Studies of the five techniques with only the Rin figure at tt set."""
    studies = []
    for mirror in study.MIRRORS:
        value = values[mirror.technique]
        studies.append(study.Study(mirror, None, {"rin": Spread(value, value, value)}, 0.0))
    return studies


def test_ordering_steps_in_the_survey_order_and_the_reverse():
    survey = {"BD-QFG": 1.0, "QFG": 2.0, "GD": 3.0, "FG": 3.0, "BD": 10.0}
    chain = study.ORDERINGS[0][4]
    rows, whole = study.ordering_rows(ordered(survey), "rin", "kOhm", chain)
    assert whole and [row[3] for row in rows] == ["holds"] * 4
    reverse = {"BD-QFG": 10.0, "QFG": 3.0, "GD": 3.0, "FG": 2.0, "BD": 1.0}
    rows, whole = study.ordering_rows(ordered(reverse), "rin", "kOhm", chain)
    assert not whole and [row[3] for row in rows] == ["does not hold", "does not hold", "does not hold",
                                                      "does not hold"]
