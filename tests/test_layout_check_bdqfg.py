import subprocess
import sys

import pytest

from check_cases import CASES, case, run
ROOT = CASES.parents[2]

# Cases written by tests/cases/check/bdqfg_check_cases.py (make gds): the words that each failure must hold
FAILING = {
    "mirror_bdqfg_island_holds_a_and_b": ["wells: the n-well at (7.03, 22.16) um holds units of both A and B (row 1 "
                                          "column 1 (A), row 1 column 2 (B))"],
    "mirror_bdqfg_qfg_label_deleted": ["kind: a net is labelled vb in the top cell, and the map does not name the well "
                                       "islands, so the cell is checked as a pmos bulk-driven mirror"],
    "mirror_bdqfg_vb_label_deleted": ["kind: a net is labelled qfg in the top cell, and the map does not name the "
                                      "quasi-floating gate, so the cell is checked as a pmos quasi-floating-gate mirror"],
    "mirror_bdqfg_cutoff_well_on_vdd": ["tie: 0 pfets lie outside the array", "pattern: the units stand in 6 rows of 6",
                                        "reset: the nfet at (11.42, 89.23) um has its deep n-well tied to vb, vdd"],
    "mirror_bdqfg_deep_well_deleted": ["reset: the nfet at (11.42, 89.23) um lies in no deep n-well, so its body is "
                                       "the substrate (vb, vss)"],
    "mirror_bdqfg_reset_drain_on_vb": ["reset: the nfet at (11.42, 89.23) um has finger 1 of 8 between vb and vb, "
                                       "not qfg and vb", "finger 2 of 8 between vb and vb"],
    "mirror_bdqfg_plate_deleted": ["map: lists a plate at (5.92, 0.775) um that the GDS does not hold"],
    "mirror_bdqfg_map_cutoff_gate_on_in": ["map: lists the device at (23.59, 89.23) um with g on in, and the GDS has vb"],
    "mirror_bdqfg_map_reset_body_on_in": ["map: lists the device at (11.42, 89.23) um with b on in, and the GDS has vb"],
}

DAMAGED_MAPS = {
    "not_quasi_floating": "kind: a net is labelled qfg in the top cell, and the map does not name the quasi-floating "
                          "gate with well islands",
    "no_islands": "kind: a net is labelled qfg in the top cell, and the map does not name the quasi-floating gate "
                  "with well islands",
    "quasi_floating_garbled": "quasi_floating 'yes', not true or false",
    "devices_missing": "map: lists no devices, and a pmos bulk-driven quasi-floating-gate mirror lists its cut-off pfets",
    "plates_missing": "map: lists no plates, and a pmos bulk-driven quasi-floating-gate mirror lists its coupling plates",
    "ratio_1to4": "ratio '1:4' is not in the check's table for a pmos bulk-driven quasi-floating-gate mirror (1:1)",
}


def test_good_cell_passes():
    lines = run(*case("mirror_bdqfg"))
    assert len(lines) == 1 and lines[0].startswith("PASS"), "\n".join(lines)
    for words in ("pmos bulk-driven quasi-floating-gate mirror, 1:1 ABBA over BAAB, A 4 and B 4 units, 16 dummies",
                  "8 n-well islands on in", "8 plates of qfg over in",
                  "qfg tied to vb by two cut-off pfets in series in an n-well on vb and reset by an nfet in a p-well "
                  "on vb over a deep n-well on vdd"):
        assert words in lines[0], lines[0]


@pytest.mark.parametrize("name, words", FAILING.items())
def test_planted_faults_fail(name, words):
    lines = run(*case(name))
    assert all(line.startswith("FAIL") for line in lines)
    text = "\n".join(lines)
    for word in words:
        assert word in text, text


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail(name, words):
    map_path = CASES / f"map_bdqfg_{name}.map.json"
    assert map_path.is_file(), f"{map_path} is missing; make gds writes the cases"
    lines = run(map_path, case("mirror_bdqfg")[1])
    assert lines[0].startswith("FAIL") and any(words in line for line in lines), "\n".join(lines)


def test_missing_map_fails(tmp_path):
    lines = run(tmp_path / "absent.map.json", case("mirror_bdqfg")[1])
    assert lines[0].startswith("FAIL") and "no placement map" in lines[0]


def test_garbled_map_fails():
    lines = run(CASES / "map_garbled.map.json", case("mirror_bdqfg")[1])
    assert len(lines) == 1 and lines[0].startswith("FAIL") and "is not JSON" in lines[0], "\n".join(lines)


@pytest.mark.parametrize("gds, words", [("absent.gds", "no GDS at"), ("gds_garbled.gds", "cannot read")])
def test_missing_and_garbled_gds_fail(gds, words):
    lines = run(case("mirror_bdqfg")[0], CASES / gds)
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


@pytest.mark.parametrize("name", ["mirror_bdqfg", "mirror_bdqfg_island_holds_a_and_b", "mirror_bdqfg_qfg_label_deleted"])
def test_command_exit_status(name):
    done = subprocess.run([sys.executable, "-m", "satprim.check", *map(str, case(name))], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode == 0) == (name == "mirror_bdqfg"), done.stdout + done.stderr
