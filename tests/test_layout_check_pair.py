import subprocess
import sys
from pathlib import Path

import pytest

from satprim.check import pair

CASES = Path(__file__).resolve().parent / "cases" / "check"
ROOT = CASES.parents[2]
GOOD = CASES / "pair_good_pfet.gds"

sys.path.insert(0, str(CASES))
import pair_check_cases  # noqa: E402

PASSING = ["pair_good_pfet", "pair_good_nfet", "pair_good_pfet_f4", "pair_centroid_inside"]

FAILING = {
    "pair_fingers_swapped": ["pattern: column 1 is B", "pattern: column 2 is A", "centroid", "100.000 %"],
    "pair_dummy_missing": ["dummy: column 5 has no dummy unit"],
    "pair_dummy_gate_missing": ["dummy: column 5 has a diffusion but no gate poly"],
    "pair_centroid_past": ["centroid: A has its x centroid", "1.033 %"],
    "pair_centroid_up_past": ["centroid: A has its y centroid", "1.033 %"],
    "pair_ring_removed": ["ring: the nwell ring is missing"],
}

# Damaged maps, each read with the GDS of pair_good_pfet
DAMAGED_MAPS = {
    "fingers_missing": "map: fingers is None", "fingers_odd": "map: fingers is 3",
    "units_empty": "lists no units", "unit_x_garbled": "x is 'wide', not a number",
    "device_stale": "map: lists column 1 as B, and the GDS has A there",
    "generator_unknown": "generator 'satprim.matching.nogenerator' has no check",
    "generator_missing": "generator None has no check", "garbled": "cannot read",
}


@pytest.fixture(scope="module", autouse=True)
def cases():
    pair_check_cases.write(CASES)


def command(map_path, gds_path):
    done = subprocess.run([sys.executable, "-m", "satprim.check", str(map_path), str(gds_path)], cwd=ROOT,
                          capture_output=True, text=True)
    return done.returncode, done.stdout.splitlines()


@pytest.mark.parametrize("name", PASSING)
def test_good_pairs_pass(name):
    status, lines = command(CASES / f"{name}.map.json", CASES / f"{name}.gds")
    assert status == 0 and len(lines) == 1 and lines[0].startswith("PASS pair:"), "\n".join(lines)


@pytest.mark.parametrize("name, words", FAILING.items())
def test_faulty_pairs_fail(name, words):
    status, lines = command(CASES / f"{name}.map.json", CASES / f"{name}.gds")
    text = "\n".join(lines)
    assert status == 1 and lines and all(line.startswith("FAIL") for line in lines), text
    for word in words:
        assert word in text, text


@pytest.mark.parametrize("name, words", DAMAGED_MAPS.items())
def test_damaged_maps_fail(name, words):
    status, lines = command(CASES / f"pair_map_{name}.map.json", GOOD)
    assert status == 1 and len(lines) == 1 and lines[0].startswith("FAIL") and words in lines[0], "\n".join(lines)


def test_missing_gds_fails():
    lines = pair.check(CASES / "pair_good_pfet.map.json", CASES / "absent.gds").lines()
    assert len(lines) == 1 and lines[0].startswith("FAIL") and "no GDS at" in lines[0]


def test_centroid_cases_sit_one_dbu_either_side_of_the_limit():
    # Hand figures: pitch 1.5 um, two A fingers, so a 31 nm move shifts A's centroid 15.5 nm, 1.033 % of the
    # pitch, against 0.15 um * 10 = 15 nm allowed
    past = "\n".join(pair.check(CASES / "pair_centroid_past.map.json", CASES / "pair_centroid_past.gds").lines())
    assert "A has its x centroid at 4.3055 um and B at 4.2900 um" in past
    assert "1.500 um finger pitch" in past


def test_matching_test_cells_pass():
    # Written by make gds (tests/cases/matching/generate.py)
    matching = ROOT / "tests/cases/matching"
    names = [path.name.removesuffix(".map.json") for path in (matching / "cells").glob("pair*.map.json")]
    assert len(names) == 14, names
    for name in names:
        lines = pair.check(matching / "cells" / f"{name}.map.json", matching / f"{name}.gds").lines()
        assert lines[0].startswith("PASS"), "\n".join(lines)
