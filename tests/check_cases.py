"""The layout check's generated cases in tests/cases/check, and a run of the check on one of them."""

from pathlib import Path

from satprim.check import layout

CASES = Path(__file__).resolve().parent / "cases" / "check"


def case(name):
    path = CASES / f"{name}.map.json"
    assert path.is_file(), f"{path} is missing; make gds writes the cases"
    return path, CASES / f"{name}.gds"


def run(map_path, gds_path):
    return layout.check(map_path, gds_path).lines()
