"""The common-centroid test cell among the device cells: mirror_gd's drawing at unit w = 3.535 um,
l = 0.995 um, whose substrate ring once missed li.5 on its top and bottom bars."""

import importlib.util
from pathlib import Path

# The matching cells' generator, loaded by path because both generators are called generate.py
_spec = importlib.util.spec_from_file_location(
    "matching_cases", Path(__file__).resolve().parents[1] / "matching" / "generate.py")
matching = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(matching)

CELLS = [("centroid_w3p535_l0p995", 3.535, 0.995)]


def write(folder):
    cells = Path(folder) / "cells"
    cells.mkdir(exist_ok=True)
    for name, w, l in CELLS:
        matching.write_cell(Path(folder), cells, name, w, l)
