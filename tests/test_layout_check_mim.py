import subprocess
import sys
from pathlib import Path

import pytest

from satprim.check import mim_array

CASES = Path(__file__).resolve().parent / "cases" / "check"
MATCHING = CASES.parent / "matching"
ROOT = CASES.parents[2]

# Cases written by tests/cases/check/mim_array_cases.py (make gds)
PASSING = ["mim_good_1to1", "mim_good_1to4", "mim_centroid_x_inside", "mim_centroid_y_inside",
           "mim_centroid_1to4_inside"]

FAILING = {
    "mim_swapped_1to1": ["pattern: row 1 column 1 is B, and 1:1 (ABBA over BAAB) needs A there",
                         "pattern: row 1 column 2 is A", "centroid: in row 1", "100.000 %"],
    "mim_swapped_1to4": ["pattern: row 1 column 3 is B", "pattern: row 1 column 4 is A", "centroid: in row 1"],
    "mim_named_1to4": ["count: A has 4 units and B 4, which is not 1:4", "pattern: the units stand in 4 rows of 6"],
    "mim_dummy_missing_row_end": ["dummy: row 1 column 0 has no dummy unit"],
    "mim_dummy_missing_corner": ["dummy: row 3 column 6 has no dummy unit"],
    # The bottom dummy row carries the bottom plate, so its loss leaves most plates off bot as well
    "mim_dummy_missing_bottom": ["dummy: row 0 column 2 has no dummy unit", "is not a tied-off dummy"],
    "mim_centroid_x_past": ["centroid: in row 1, A has its x centroid at 6.7775 um and B at 6.7500 um", "1.100 %"],
    "mim_centroid_y_past": ["centroid: over the array, A has its y centroid", "1.050 %"],
    "mim_centroid_1to4_past": ["centroid: in row 1, A has its x centroid at 8.0300 um and B at 8.0000 um", "1.200 %"],
}

# Damaged maps, each read with the GDS of mim_good_1to1
DAMAGED_MAPS = {
    "mim_map_garbled": "cannot read",
    "mim_map_generator_unknown": "generator 'satprim.matching.nothing' has no check",
    "mim_map_generator_missing": "generator None has no check",
    "mim_map_units_empty": "lists no units",
    "mim_map_ratio_unknown": "ratio '1:3' is not in the check's table",
    "mim_map_device_stale": "map: lists row 1 column 1 as B, and the GDS has A there",
    "mim_map_unit_size_stale": "map: gives units of 2 x 1 um, and the GDS has 1 x 1 um",
}


def case(name):
    path = CASES / f"{name}.map.json"
    assert path.is_file(), f"{path} is missing; make gds writes the cases"
    return path, CASES / f"{name}.gds"


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "satprim.check", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("name", PASSING)
def test_good_arrays_pass(name):
    lines = mim_array.check(*case(name)).lines()
    assert lines == [line for line in lines if line.startswith("PASS")] and len(lines) == 1, "\n".join(lines)


@pytest.mark.parametrize("name, words", FAILING.items())
def test_damaged_arrays_fail(name, words):
    lines = mim_array.check(*case(name)).lines()
    text = "\n".join(lines)
    assert all(line.startswith(f"FAIL {name} ") for line in lines), text
    for word in words:
        assert word in text


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail_through_the_command(name, words):
    done = command(CASES / f"{name}.map.json", case("mim_good_1to1")[1])
    assert done.returncode == 1 and done.stdout.startswith("FAIL"), done.stdout + done.stderr
    assert words in done.stdout


@pytest.mark.parametrize("gds, words", [("absent.gds", "no GDS at"), ("gds_garbled.gds", "cannot read")])
def test_missing_and_garbled_gds_fail(gds, words):
    lines = mim_array.check(case("mim_good_1to1")[0], CASES / gds).lines()
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0]


def test_missing_map_fails(tmp_path):
    done = command(tmp_path / "absent.map.json", case("mim_good_1to1")[1])
    assert done.returncode == 1 and done.stdout.startswith("FAIL")


def test_command_passes_a_good_array_and_still_reaches_the_mirror_check():
    for arguments in (case("mim_good_1to4"), case("good_1to1")):
        done = command(*arguments)
        assert done.returncode == 0 and done.stdout.startswith("PASS"), done.stdout + done.stderr


def test_mirror_map_is_not_read_as_a_mim_array():
    lines = mim_array.check(case("good_1to1")[0], case("good_1to1")[1]).lines()
    assert lines[0].startswith("FAIL") and "not satprim.matching.mim_array" in lines[0]


def test_test_cells_pass():
    for path in sorted(MATCHING.glob("mim1*.gds")):
        lines = mim_array.check(MATCHING / "cells" / f"{path.stem}.map.json", path).lines()
        assert lines[0].startswith("PASS"), "\n".join(lines)


def test_centroid_cases_sit_one_grid_step_either_side_of_the_limit():
    # Hand figures: pitch 2.5 um, two A units in row 1 of ABBA, so a 55 nm move shifts A's centroid 27.5 nm,
    # 1.1 % of the pitch, and 45 nm shifts it 0.9 %
    inside = mim_array.check(*case("mim_centroid_x_inside")).lines()
    assert "2.500 um pitch" in inside[0]
    past = "\n".join(mim_array.check(*case("mim_centroid_x_past")).lines())
    assert "2.500 um unit pitch" in past
