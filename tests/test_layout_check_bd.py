import subprocess
import sys

import pytest

from check_cases import CASES, case, run
ROOT = CASES.parents[2]

# Cases written by tests/cases/check/bd_check_cases.py (make gds): the words that each failure must hold
FAILING = {
    "mirror_bd_island_holds_a_and_b": ["wells: the n-well at (7.03, 22.16) um holds units of both A and B (row 1 "
                                       "column 1 (A), row 1 column 2 (B))"],
    "mirror_bd_unit_in_vdd_well": ["wells: the n-well at (-1.99, -1.79) um, which holds the A unit at row 1 column 1, "
                                   "is tied to in, vdd, and an island is tied to in", "holds 17 units"],
    "mirror_bd_vb_label_deleted": ["kind: the map names the well islands, and no net is labelled vb in the top cell"],
}

DAMAGED_MAPS = {
    "not_bulk_driven": "kind: a net is labelled vb in the top cell, and the map does not name the well islands",
    "islands_garbled": "well_islands 'yes', not true or false",
    "ratio_1to4": "ratio '1:4' is not in the check's table for a pmos bulk-driven mirror (1:1)",
}


def test_good_cell_passes():
    lines = run(*case("mirror_bd"))
    assert len(lines) == 1 and lines[0].startswith("PASS"), "\n".join(lines)
    assert "pmos bulk-driven mirror, 1:1 ABBA over BAAB, A 4 and B 4 units, 16 dummies" in lines[0]
    assert "8 n-well islands on in" in lines[0]


@pytest.mark.parametrize("name, words", FAILING.items())
def test_planted_faults_fail(name, words):
    lines = run(*case(name))
    assert all(line.startswith("FAIL") for line in lines)
    text = "\n".join(lines)
    for word in words:
        assert word in text, text


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail(name, words):
    map_path = CASES / f"map_bd_{name}.map.json"
    assert map_path.is_file(), f"{map_path} is missing; make gds writes the cases"
    lines = run(map_path, case("mirror_bd")[1])
    assert lines[0].startswith("FAIL") and any(words in line for line in lines), "\n".join(lines)


def test_missing_map_fails(tmp_path):
    lines = run(tmp_path / "absent.map.json", case("mirror_bd")[1])
    assert lines[0].startswith("FAIL") and "no placement map" in lines[0]


@pytest.mark.parametrize("gds, words", [("absent.gds", "no GDS at"), ("gds_garbled.gds", "cannot read")])
def test_missing_and_garbled_gds_fail(gds, words):
    lines = run(case("mirror_bd")[0], CASES / gds)
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


@pytest.mark.parametrize("name", ["mirror_bd", "mirror_bd_island_holds_a_and_b"])
def test_command_exit_status(name):
    done = subprocess.run([sys.executable, "-m", "satprim.check", *map(str, case(name))], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode == 0) == (name == "mirror_bd"), done.stdout + done.stderr
