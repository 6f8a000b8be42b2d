import subprocess
import sys

import pytest

from check_cases import CASES, case, run
ROOT = CASES.parents[2]

# Cases written by tests/cases/check/generate.py (make gds): the words that each failure line must hold
PASSING = [
    "good_1to1",
    "good_1to4",
    "mirror_gd",
    "centroid_a_right_inside",
    "centroid_a_up_inside",
    "centroid_1to4_a_right_inside",
    "substrate_left_two_licons_deleted",
    "map_position_off_1nm",
]

FAILING = {
    "aabb_over_bbaa": ["pattern", "centroid"],
    "aabb_over_baab": ["pattern", "centroid"],
    "abbbba_at_1to4": ["count: A has 4 units and B 8, which is not 1:4"],
    "abba_named_1to4": ["count", "pattern"],
    "centroid_a_right_past": ["centroid: in row 1", "1.033 %"],
    "centroid_a_left_past": ["centroid: in row 1", "1.033 %"],
    "centroid_b_right_past": ["centroid: in row 1", "1.033 %"],
    "centroid_a_up_past": ["centroid: over the array, A has its y centroid", "1.017 %"],
    "centroid_1to4_a_right_past": ["centroid: in row 1", "1.067 %"],
    "substrate_ring_removed": ["ring: the substrate ring is missing"],
    "nwell_ring_removed": ["ring: the nwell ring is missing"],
    "substrate_ring_removed_from_map_too": ["ring: the substrate ring is missing", "map: lists no substrate ring"],
    "substrate_bottom_side_deleted": ["ring: the substrate ring is open"],
    "substrate_left_three_licons_deleted": ["ring: the substrate ring's left side runs 1.190 um without a licon"],
    "substrate_left_licons_deleted": ["ring: the substrate ring's left side"],
    "row_end_dummy_diffusion_deleted": ["dummy: row 1 column 0 has no dummy unit"],
    "dummy_row_diffusion_deleted": ["dummy: row 3 column 2 has no dummy unit"],
    "row_end_dummy_gate_deleted": ["dummy: row 2 column 5 has a diffusion but no gate poly"],
    "dummy_row_gate_deleted": ["dummy: row 0 column 3 has a diffusion but no gate poly"],
    "map_position_stale": ["map: places row 1 column 1"],
    "map_device_stale": ["map: lists row 1 column 1 as B"],
    "map_position_off_2nm": ["map: places row 1 column 1 at (1.502, 2.4) um"],
    "nwell_deleted": ["kind: the units are not all p+ diffusion in n-well"],
    # The edits of mirror_gd that passed every sign-off check
    "mirror_gd_substrate_bottom_side": ["ring: the substrate ring is open"],
    "mirror_gd_substrate_right_side": ["ring: the substrate ring is open"],
    "mirror_gd_row_end_diffusion_left": ["dummy: row 1 column 0 has no dummy unit"],
    "mirror_gd_row_end_diffusion_right": ["dummy: row 2 column 5 has no dummy unit"],
    "mirror_gd_dummy_row_diffusion_bottom": ["dummy: row 0 column 2 has no dummy unit"],
    "mirror_gd_dummy_row_diffusion_top": ["dummy: row 3 column 4 has no dummy unit"],
    "mirror_gd_row_end_gate": ["dummy: row 1 column 5 has a diffusion but no gate poly"],
    "mirror_gd_dummy_row_gate": ["dummy: row 3 column 1 has a diffusion but no gate poly"],
}

# Damaged maps, each read with the GDS of good_1to1
DAMAGED_MAPS = {
    "units_empty": "lists no units", "units_missing": "lists no units",
    "rings_empty": "lists no rings", "rings_missing": "lists no rings",
    "ratio_unknown": "ratio '1:3' is not in the check's table", "ratio_missing": "has no ratio",
    "unit_x_garbled": "x is 'wide', not a number", "pitch_garbled": "unit_pitch is 'wide', not a number",
    "cell_unknown": "holds no cell nocell", "garbled": "is not JSON",
}


@pytest.mark.parametrize("name", PASSING)
def test_good_arrays_pass(name):
    lines = run(*case(name))
    assert len(lines) == 1 and lines[0].startswith("PASS"), "\n".join(lines)


@pytest.mark.parametrize("name, words", FAILING.items())
def test_faulty_arrays_fail(name, words):
    lines = run(*case(name))
    assert all(line.startswith("FAIL") for line in lines)
    text = "\n".join(lines)
    for word in words:
        assert word in text, text


def test_aabb_over_bbaa_names_every_swapped_unit():
    lines = run(*case("aabb_over_bbaa"))
    swapped = [line for line in lines if " pattern: " in line]
    assert len(swapped) == 4, "\n".join(lines)
    assert sum(" centroid: in row" in line for line in lines) == 2


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail(name, words):
    map_path = CASES / f"map_{name}.map.json"
    assert map_path.is_file(), f"{map_path} is missing; make gds writes the cases"
    lines = run(map_path, case("good_1to1")[1])
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


def test_missing_map_fails(tmp_path):
    lines = run(tmp_path / "absent.map.json", case("good_1to1")[1])
    assert lines[0].startswith("FAIL") and "no placement map" in lines[0]


@pytest.mark.parametrize("gds, words", [("absent.gds", "no GDS at"), ("gds_garbled.gds", "cannot read")])
def test_missing_and_garbled_gds_fail(gds, words):
    lines = run(case("good_1to1")[0], CASES / gds)
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "satprim.check", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_passes_with_exit_0():
    done = command(*case("good_1to1"))
    assert done.returncode == 0 and done.stdout.startswith("PASS"), done.stdout + done.stderr


@pytest.mark.parametrize("arguments", [case("aabb_over_bbaa"), (CASES / "absent.map.json", CASES / "absent.gds"),
                                       (CASES / "map_garbled.map.json", CASES / "good_1to1.gds")])
def test_command_fails_non_zero(arguments):
    done = command(*arguments)
    assert done.returncode != 0 and done.stdout.startswith("FAIL"), done.stdout + done.stderr


def test_command_needs_two_arguments():
    assert command(case("good_1to1")[0]).returncode != 0


def test_centroid_cases_sit_one_dbu_either_side_of_the_limit():
    # Hand figures: pitch 1.5 um, two A units in row 1, so a 31 nm move shifts A's centroid 15.5 nm,
    # 1.033 % of the pitch, and 29 nm shifts it 0.967 %
    past = "\n".join(run(*case("centroid_a_right_past")))
    assert "A has its x centroid at 4.3055 um and B at 4.2900 um" in past
    assert "1.500 um unit pitch" in past
