"""Writes the cases of the pair's layout check beside this file: a GDS and a placement map per case."""

import json
import sys
from pathlib import Path
from unittest import mock

import klayout.db as db

from satprim import geometry as geo
from satprim.matching import pair

# Small fingers keep the cases fast; the finger pitch is then 1.5 um
W = 1.0
L = 0.5
FINGERS = 2


def draw(kind="pfet_01v8_lvt", fingers=FINGERS, pattern=None):
    layout = geo.new_layout()
    if pattern is None:
        _, data = pair.draw(layout, kind, W, L, fingers, "pair")
    else:
        # The generator draws only ABBA repeated, and the cases need others
        with mock.patch.object(pair, "pattern_for", lambda fingers: pattern):
            _, data = pair.draw(layout, kind, W, L, fingers, "pair")
    return layout, data


def entry(data, column):
    return next(unit for unit in data["units"] if unit["column"] == column)


def move(layout, data, column, dx, dy=0.0):
    """Move one unit's instance by (dx, dy) um and its map entry with it."""
    unit = entry(data, column)
    top, cell = layout.cell("pair"), layout.cell("pair_unit")
    diff = db.Region(cell.shapes(geo.layer(layout, "diff"))).bbox().to_dtype(layout.dbu)
    for instance in top.each_inst():
        box = instance.dcplx_trans * diff
        if abs(box.left - unit["x"]) < 1e-4 and abs(box.bottom - unit["y"]) < 1e-4:
            instance.transform(db.DCplxTrans(db.DVector(dx, dy)))
            unit["x"], unit["y"] = round(unit["x"] + dx, 3), round(unit["y"] + dy, 3)
            return layout, data
    raise ValueError(f"no unit instance at column {column}")


def delete(layout, data, name, column):
    """Delete the flat cell's shapes on one layer that overlap one unit's diffusion."""
    top = layout.cell("pair")
    top.flatten(-1, True)
    unit = entry(data, column)
    cell_size = data["parameters"]["unit_pitch"] - pair.UNIT_GAP
    area = db.DBox(unit["x"], unit["y"], unit["x"] + cell_size, unit["y"] + data["parameters"]["w"])
    shapes = top.shapes(geo.layer(layout, name))
    for shape in [shape for shape in shapes.each() if shape.dbbox().overlaps(area)]:
        shapes.erase(shape)
    return layout, data


def without_ring(layout, data):
    top = layout.cell("pair")
    top.flatten(-1, True)
    ring = data["rings"][0]["box"]
    outer = db.DBox(*ring)
    shapes = top.shapes(geo.layer(layout, "tap"))
    for shape in [shape for shape in shapes.each() if shape.dbbox().inside(outer)]:
        shapes.erase(shape)
    return layout, data


# One percent of the 1.5 um pitch is 15 nm, and each device has two fingers, so moving one finger by 31 nm
# puts its centroid 15.5 nm (1.033 %) from the other's, and 29 nm 14.5 nm (0.967 %)
CASES = {
    "pair_good_pfet": (lambda: draw(), True),
    "pair_good_nfet": (lambda: draw("nfet_01v8"), True),
    "pair_good_pfet_f4": (lambda: draw(fingers=4), True),
    "pair_fingers_swapped": (lambda: draw(pattern="BABA"), False),
    "pair_dummy_missing": (lambda: delete(*draw(), "diff", 0), False),
    "pair_dummy_gate_missing": (lambda: delete(*draw("nfet_01v8"), "poly", 5), False),
    "pair_centroid_past": (lambda: move(*draw(), 1, 0.031), False),
    "pair_centroid_inside": (lambda: move(*draw(), 1, 0.029), True),
    "pair_centroid_up_past": (lambda: move(*draw(), 1, 0.0, 0.031), False),
    "pair_ring_removed": (lambda: without_ring(*draw()), False),
}

# Damaged maps of pair_good_pfet
MAPS = {
    "fingers_missing": lambda data: data["parameters"].pop("fingers"),
    "fingers_odd": lambda data: data["parameters"].update(fingers=3),
    "units_empty": lambda data: data.update(units=[]),
    "unit_x_garbled": lambda data: data["units"][1].update(x="wide"),
    "device_stale": lambda data: data["units"][1].update(device="B"),
    "generator_unknown": lambda data: data.update(generator="satprim.matching.nogenerator"),
    "generator_missing": lambda data: data.pop("generator"),
}


def write(folder):
    folder = Path(folder)
    for name, (make, _) in CASES.items():
        layout, data = make()
        layout.write(str(folder / f"{name}.gds"))
        (folder / f"{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")

    good = json.loads((folder / "pair_good_pfet.map.json").read_text())
    for name, change in MAPS.items():
        data = json.loads(json.dumps(good))
        change(data)
        (folder / f"pair_map_{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "pair_map_garbled.map.json").write_text('{"version": 1, "generator": "satprim.matching.pair", "units": [\n')


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
