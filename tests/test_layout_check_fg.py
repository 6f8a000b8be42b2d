import subprocess
import sys

import pytest

from check_cases import CASES, case, run
ROOT = CASES.parents[2]

# Cases written by tests/cases/check/fg_check_cases.py (make gds): the words that each failure must hold
PASSING = ["fg_good", "mirror_fg", "mirror_fg_map_plate_off_1nm"]

FAILING = {
    "fg_a_drain_on_fg": ["pattern: row 1 column 1 is A diode-connected", "count: A has 3 units"],
    "mirror_fg_a_drain_on_fg": ["pattern: row 1 column 1 is A diode-connected", "needs A's drain on in"],
    "fg_aabb_over_bbaa": ["pattern: row 1 column 2 is A", "centroid: in row 1"],
    "fg_substrate_ring_removed": ["ring: the substrate ring is missing"],
    "mirror_fg_substrate_ring_removed": ["ring: the substrate ring is missing"],
    "mirror_fg_fg_label_deleted": ["kind: the map names the floating-gate option, and no net is labelled fg"],
    "mirror_fg_lower_join_deleted": ["plates: the plate at (1.12, -0.065) um has its top on (unnamed)",
                                     "plates: the plate at (18.21, -0.065) um has its top on (unnamed)"],
    "mirror_fg_map_not_floating": ["kind: a net is labelled fg in the top cell, and the map does not name"],
    "mirror_fg_map_at_1to4": ["map: ratio '1:4' is not in the check's table for a pmos floating-gate mirror"],
    "mirror_fg_map_plates_missing": ["map: lists no plates"],
    "mirror_fg_map_plates_empty": ["map: lists no plate at (1.12, -0.065) um", "map: lists no plate at (18.21, 64.675) um"],
    "mirror_fg_map_plate_dropped": ["map: lists no plate at (18.21, 64.675) um"],
    "mirror_fg_map_plate_off_2nm": ["map: lists a plate at (1.122, -0.065) um that the GDS does not hold"],
    "mirror_fg_map_plate_nets_swapped": ["map: lists the plate at (1.12, -0.065) um on c0 in and c1 fg"],
    "mirror_fg_map_plate_l_stale": ["map: gives the plate at (1.12, -0.065) um l = 19.995 um"],
}

DAMAGED_MAPS = {
    "floating_gate_garbled": "floating_gate 'yes', not true or false",
    "plates_not_a_list": "plates is not a list",
    "plate_box_three_numbers": "plate 0 box is not four numbers",
    "plate_nets_garbled": "plate 0 nets are not a net each for c0 and c1",
    "plate_device_missing": "plate 0 has no device",
    "plate_w_garbled": "plate 0 w is 'wide', not a number",
}


@pytest.mark.parametrize("name", PASSING)
def test_good_floating_gate_arrays_pass(name):
    lines = run(*case(name))
    assert len(lines) == 1 and lines[0].startswith("PASS"), "\n".join(lines)
    assert "pmos floating-gate mirror" in lines[0]


def test_mirror_fg_passes_with_its_eight_plates():
    assert "8 plates of fg over in" in run(*case("mirror_fg"))[0]


@pytest.mark.parametrize("name, words", FAILING.items())
def test_faulty_floating_gate_arrays_fail(name, words):
    lines = run(*case(name))
    assert all(line.startswith("FAIL") for line in lines)
    text = "\n".join(lines)
    for word in words:
        assert word in text, text


def test_diode_connected_a_is_named_once():
    lines = run(*case("mirror_fg_a_drain_on_fg"))
    assert sum("diode-connected" in line for line in lines) == 1, "\n".join(lines)


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_floating_gate_maps_fail(name, words):
    map_path = CASES / f"map_fg_{name}.map.json"
    assert map_path.is_file(), f"{map_path} is missing; make gds writes the cases"
    lines = run(map_path, case("mirror_fg")[1])
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


def test_missing_map_fails(tmp_path):
    lines = run(tmp_path / "absent.map.json", case("mirror_fg")[1])
    assert lines[0].startswith("FAIL") and "no placement map" in lines[0]


@pytest.mark.parametrize("gds, words", [("absent.gds", "no GDS at"), ("gds_garbled.gds", "cannot read")])
def test_missing_and_garbled_gds_fail(gds, words):
    lines = run(case("mirror_fg")[0], CASES / gds)
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


def test_gate_driven_mirror_named_floating_fails(tmp_path):
    path = tmp_path / "mirror_gd.map.json"
    text = case("mirror_gd")[0].read_text().replace('"floating_gate": false', '"floating_gate": true')
    assert '"floating_gate": true' in text
    path.write_text(text)
    lines = run(path, case("mirror_gd")[1])
    assert any("kind: the map names the floating-gate option, and no net is labelled fg" in line for line in lines)


@pytest.mark.parametrize("name", ["mirror_fg", "mirror_fg_a_drain_on_fg"])
def test_command_exit_status(name):
    done = subprocess.run([sys.executable, "-m", "satprim.check", *map(str, case(name))], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode == 0) == (name == "mirror_fg"), done.stdout + done.stderr
