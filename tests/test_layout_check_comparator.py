import subprocess
import sys

import pytest

from check_cases import CASES, case
from satprim.check import comparator

ROOT = CASES.parents[2]

# Cases written by tests/cases/check/comparator_check_cases.py (make gds): the words that each failure must hold
FAILING = {
    "comparator_load_aabb": ["load: comparator_load pattern: column 2 is A, and ABBAABBAABBAABBA with a dummy at each "
                             "end needs B there", "load: comparator_load centroid: A has its x centroid at 15.7900 um"],
    "comparator_pair_abab": ["pair: comparator_pair pattern: column 3 is A", "pair: comparator_pair centroid"],
    "comparator_pair_ring_bottom_deleted": ["pair: comparator_pair ring: the nwell ring is open"],
    "comparator_load_d2_label_deleted": ["load: comparator_load ports: no net is labelled d2 in the top cell"],
}

DAMAGED_MAPS = {
    "load_missing": "lists no load row",
    "load_nets_missing": "gives no nets for the load row",
    "load_nets_alike": "leaves two devices of the pair alike",
    "pair_cell_other": "gives the pair row as comparator_load, and its map as 'comparator_pair'",
    "mirror_missing": "lists no mirror",
    "generator_other": "is not a map of satprim.cells.comparator",
    "garbled": "cannot read",
}


def lines_of(map_path, gds_path):
    return comparator.check(map_path, gds_path).lines()


def test_good_cell_passes():
    lines = lines_of(*case("comparator"))
    assert len(lines) == 1 and lines[0].startswith("PASS"), "\n".join(lines)
    for words in ("pair: pfet pair DABBAABBAABBAABBAD, 8 fingers a side", "nwell ring on vdd closed and contacted",
                  "load: nfet pair DABBAABBAABBAABBAD", "substrate ring on vss closed and contacted", "leg: nfet pair",
                  "bias: pfet pair"):
        assert words in lines[0], lines[0]


@pytest.mark.parametrize("name, words", FAILING.items())
def test_planted_faults_fail(name, words):
    lines = lines_of(*case(name))
    assert lines and all(line.startswith("FAIL") for line in lines)
    text = "\n".join(lines)
    for word in words:
        assert word in text, text


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail(name, words):
    path = CASES / f"map_comparator_{name}.map.json"
    lines = lines_of(path, CASES / "comparator.gds")
    assert lines[0].startswith("FAIL") and words in lines[0], lines


def test_missing_gds_fails():
    lines = lines_of(CASES / "comparator.map.json", CASES / "nofile.gds")
    assert all(line.startswith("FAIL") for line in lines) and "no GDS" in "\n".join(lines), lines


def test_command_picks_the_comparator_check():
    result = subprocess.run([sys.executable, "-m", "satprim.check", str(CASES / "comparator.map.json"),
                             str(CASES / "comparator.gds")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0 and result.stdout.startswith("PASS comparator"), result.stdout + result.stderr
    result = subprocess.run([sys.executable, "-m", "satprim.check", str(CASES / "comparator_load_aabb.map.json"),
                             str(CASES / "comparator_load_aabb.gds")], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and result.stdout.startswith("FAIL comparator"), result.stdout + result.stderr
