import subprocess
import sys

import pytest

from check_cases import CASES, case, run
ROOT = CASES.parents[2]

# Cases written by tests/cases/check/qfg_check_cases.py (make gds): the words that each failure must hold
PASSING = ["mirror_qfg", "mirror_qfg_map_device_off_1nm", "mirror_qfg_map_device_w_off_1nm"]

FAILING = {
    "mirror_qfg_cutoff_gate_on_vdd": ["tie: the pfet at (13.99, 87.35) um has its gate on vdd, and a cut-off pfet has "
                                      "it on in", "tie: the pfet at (13.99, 88.41) um has its gate on vdd"],
    "mirror_qfg_deep_well_deleted": ["reset: the nfet at (5.18, 87.35) um lies in no deep n-well, so its body is the "
                                     "substrate (in, vss)"],
    "mirror_qfg_qfg_label_deleted": ["kind: the map names the quasi-floating gate, and no net is labelled qfg in the "
                                     "top cell"],
    "mirror_qfg_plate_deleted": ["map: lists a plate at (1.12, -0.065) um that the GDS does not hold"],
    "mirror_qfg_cutoff_well_on_vdd": ["tie: 0 pfets lie outside the array", "pattern: the units stand in 6 rows of 6",
                                      "reset: the nfet at (5.18, 87.35) um has its deep n-well tied to in, vdd"],
    "mirror_qfg_map_not_quasi_floating": ["kind: a net is labelled qfg in the top cell, and the map does not name the "
                                          "quasi-floating gate"],
    "mirror_qfg_map_devices_missing": ["map: lists no devices"],
    "mirror_qfg_map_device_dropped": ["map: lists no device at (5.18, 87.35) um"],
    "mirror_qfg_map_device_off_2nm": ["map: lists a device at (5.182, 87.35) um that the GDS does not hold"],
    "mirror_qfg_map_device_gate_stale": ["map: lists the device at (5.18, 87.35) um with g on in, and the GDS has rst"],
    "mirror_qfg_map_device_l_stale": ["map: gives the device at (13.99, 87.35) um l = 19.995 um"],
    "mirror_qfg_map_plate_dropped": ["map: lists no plate at (18.21, 64.675) um"],
    "mirror_qfg_reset_drain_on_in": ["reset: the nfet at (5.18, 87.35) um has finger 1 of 4 between in and in",
                                     "reset: the nfet at (5.18, 87.35) um has finger 2 of 4 between in and in"],
    "mirror_qfg_reset_first_finger_long": ["reset: the nfet at (5.18, 87.35) um has fingers of l = 0.15 and 0.155 um",
                                           "map: gives the device at (5.18, 87.35) um l = 0.15 um, and the GDS has "
                                           "0.15 and 0.155 um"],
    "mirror_qfg_reset_last_finger_long": ["reset: the nfet at (5.18, 87.35) um has fingers of l = 0.15 and 0.155 um"],
    "mirror_qfg_map_device_w_off_2nm": ["map: gives the device at (5.18, 87.35) um w = 3.998 um, and the GDS has 4 um"],
    "mirror_qfg_map_device_nf_stale": ["map: gives the device at (5.18, 87.35) um nf = 3, and the GDS has 4 fingers"],
    "mirror_qfg_map_cutoff_nf_stale": ["map: gives the device at (13.99, 88.41) um nf = 2, and the GDS has 1 finger"],
}

DAMAGED_MAPS = {
    "quasi_floating_garbled": "quasi_floating 'yes', not true or false",
    "devices_not_a_list": "devices is not a list",
    "device_box_three_numbers": "device 0 box is not four numbers",
    "device_nets_garbled": "device 0 nets are not a net each for d, g, s, b",
    "device_model_missing": "device 0 has no device",
    "device_w_garbled": "device 0 w is 'wide', not a number",
    "device_nf_missing": "device 2 nf is None, not a whole number",
    "device_nf_fraction": "device 2 nf is 2.5, not a whole number",
    "device_nf_zero": "device 2 nf is 0, and a device has one finger or more",
}


@pytest.mark.parametrize("name", PASSING)
def test_good_cell_passes(name):
    lines = run(*case(name))
    assert len(lines) == 1 and lines[0].startswith("PASS"), "\n".join(lines)
    assert "pmos quasi-floating-gate mirror" in lines[0]
    assert "8 plates of qfg over in" in lines[0] and "two cut-off pfets in series" in lines[0]


@pytest.mark.parametrize("name, words", FAILING.items())
def test_planted_faults_fail(name, words):
    lines = run(*case(name))
    assert all(line.startswith("FAIL") for line in lines)
    text = "\n".join(lines)
    for word in words:
        assert word in text, text


def test_devices_outside_the_array_are_no_units():
    # 24 units and no more: the cut-off pfets and the reset nfet stay out of the grid
    assert "A 4 and B 4 units, 16 dummies" in run(*case("mirror_qfg"))[0]


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail(name, words):
    map_path = CASES / f"map_qfg_{name}.map.json"
    assert map_path.is_file(), f"{map_path} is missing; make gds writes the cases"
    lines = run(map_path, case("mirror_qfg")[1])
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


def test_missing_map_fails(tmp_path):
    lines = run(tmp_path / "absent.map.json", case("mirror_qfg")[1])
    assert lines[0].startswith("FAIL") and "no placement map" in lines[0]


@pytest.mark.parametrize("gds, words", [("absent.gds", "no GDS at"), ("gds_garbled.gds", "cannot read")])
def test_missing_and_garbled_gds_fail(gds, words):
    lines = run(case("mirror_qfg")[0], CASES / gds)
    assert len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


@pytest.mark.parametrize("name", ["mirror_qfg", "mirror_qfg_deep_well_deleted"])
def test_command_exit_status(name):
    done = subprocess.run([sys.executable, "-m", "satprim.check", *map(str, case(name))], cwd=ROOT,
                          capture_output=True, text=True)
    assert (done.returncode == 0) == (name == "mirror_qfg"), done.stdout + done.stderr
