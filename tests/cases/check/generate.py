"""Writes the cases of the layout check beside this file: a GDS and a placement map per case."""

import json
import sys
from pathlib import Path
from unittest import mock

import klayout.db as db

from satprim import geometry as geo, tech
from satprim.cells import mirror_gd
from satprim.matching import centroid

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fg_check_cases  # noqa: E402
import mim_array_cases  # noqa: E402
import qfg_check_cases  # noqa: E402
import bd_check_cases  # noqa: E402
import bdqfg_check_cases  # noqa: E402
import comparator_check_cases  # noqa: E402

GENERATOR = "tests/cases/check/generate.py"

# Small units keep the cases fast; the unit pitch is then 1.5 um
UNIT_W = 1.0
UNIT_L = 0.5

ABBA = ("ABBA", "BAAB")
BBABB = ("BBABB", "BBABB")


def draw(pattern, w=UNIT_W, l=UNIT_L):
    """mirror_gd's drawing with another pattern; returns (layout, placement map)."""
    original = centroid.common_centroid

    def with_pattern(layout, name, w, l, *arguments, **keywords):
        return original(layout, name, w, l, pattern)

    layout = geo.new_layout()
    # The generator draws only its table's patterns, and the cases need others
    with mock.patch.object(centroid, "common_centroid", with_pattern), \
            mock.patch.object(centroid, "resolve", lambda pattern, ratio: (tuple(pattern), centroid.ratio_of(pattern))):
        _, data = mirror_gd.draw(layout, w, l)
    return layout, data


def unit_entry(data, row, column):
    return next(unit for unit in data["units"] if unit["row"] == row and unit["column"] == column)


def move_unit(layout, data, row, column, dx, dy):
    """Move one unit's instance by (dx, dy) um and its map entry with it."""
    entry = unit_entry(data, row, column)
    array = layout.cell(f"{mirror_gd.NAME}_array")
    unit = layout.cell(f"{mirror_gd.NAME}_array_unit")
    diff = db.Region(unit.shapes(geo.layer(layout, "diff"))).bbox().to_dtype(layout.dbu)
    for instance in array.each_inst():
        box = instance.dcplx_trans * diff
        if abs(box.left - entry["x"]) < 1e-4 and abs(box.bottom - entry["y"]) < 1e-4:
            instance.transform(db.DCplxTrans(db.DVector(dx, dy)))
            entry["x"], entry["y"] = round(entry["x"] + dx, 3), round(entry["y"] + dy, 3)
            return
    raise ValueError(f"no unit instance at row {row} column {column}")


def shift_entry(data, row, column, dx):
    entry = unit_entry(data, row, column)
    entry["x"] = round(entry["x"] + dx, 3)


def flat(layout):
    top = layout.cell(mirror_gd.NAME)
    top.flatten(-1, True)
    return top


def unit_box(layout, data, row, column):
    entry = unit_entry(data, row, column)
    unit = layout.cell(f"{mirror_gd.NAME}_array_unit")
    size = db.Region(unit.shapes(geo.layer(layout, "diff"))).bbox().to_dtype(layout.dbu)
    return db.DBox(entry["x"], entry["y"], entry["x"] + size.width(), entry["y"] + size.height())


def delete(layout, name, keep):
    """Delete the top cell's shapes on one layer for which keep(box) is false; returns how many went."""
    top = flat(layout)
    shapes = top.shapes(geo.layer(layout, name))
    doomed = [shape for shape in shapes.each() if not keep(shape.dbbox())]
    for shape in doomed:
        shapes.erase(shape)
    if not doomed:
        raise ValueError(f"nothing to delete on {name}")
    return len(doomed)


def delete_diffusion(layout, data, row, column):
    target = unit_box(layout, data, row, column)
    delete(layout, "diff", lambda box: box != target)


def delete_gate(layout, data, row, column):
    target = unit_box(layout, data, row, column)
    delete(layout, "poly", lambda box: not box.overlaps(target))


def ring_box(data, kind):
    return db.DBox(*next(ring for ring in data["rings"] if ring["kind"] == kind)["box"])


def delete_ring_side(layout, data, kind, side):
    outer = ring_box(data, kind)
    width = next(ring for ring in data["rings"] if ring["kind"] == kind)["width"]
    bar = {"bottom": db.DBox(outer.left, outer.bottom, outer.right, round(outer.bottom + width, 3)),
           "right": db.DBox(round(outer.right - width, 3), round(outer.bottom + width, 3), outer.right,
                            round(outer.top - width, 3))}[side]
    delete(layout, "tap", lambda box: box != bar)


def delete_licons(layout, data, kind, side, count):
    """count neighbouring licons from the middle of one side of a ring."""
    outer = ring_box(data, kind)
    width = next(ring for ring in data["rings"] if ring["kind"] == kind)["width"]
    bar = {"left": db.DBox(outer.left, round(outer.bottom + width, 3), round(outer.left + width, 3),
                           round(outer.top - width, 3))}[side]
    top = flat(layout)
    shapes = top.shapes(geo.layer(layout, "licon"))
    along = sorted((shape for shape in shapes.each() if shape.dbbox().inside(bar)), key=lambda shape: shape.dbbox().bottom)
    first = (len(along) - count) // 2
    for shape in along[first:first + count]:
        shapes.erase(shape)


def delete_ring(layout, data, kind):
    """Every shape of one ring: those inside its outer box, with its implant, and clear of its inside."""
    outer = ring_box(data, kind).enlarged(0.2, 0.2)
    width = next(ring for ring in data["rings"] if ring["kind"] == kind)["width"]
    inside = db.Region(ring_box(data, kind).enlarged(-width - 0.2, -width - 0.2).to_itype(layout.dbu))
    top = flat(layout)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        doomed = []
        for shape in shapes.each():
            if shape.is_text():
                continue
            polygon = db.Region(shape.polygon)
            if shape.dbbox().inside(outer) and (polygon & inside).is_empty():
                doomed.append(shape)
        for shape in doomed:
            shapes.erase(shape)


def offset(data, units_in_group, share, steps):
    """A unit move that shifts its group's centroid by share of the pitch, plus steps of one dbu."""
    pitch = data["parameters"]["unit_pitch"]
    return round(round(share * pitch * units_in_group / tech.DBU) * tech.DBU + steps * tech.DBU, 3)


def case_moved(pattern, ratio, row, column, axis, units_in_group, steps, sign=1):
    layout, data = draw(pattern)
    data["ratio"] = ratio
    shift = sign * offset(data, units_in_group, 0.01, steps)
    move_unit(layout, data, row, column, *((shift, 0) if axis == "x" else (0, shift)))
    return layout, data


def with_ratio(pattern, ratio):
    layout, data = draw(pattern)
    data["ratio"] = ratio
    return layout, data


def edited(edit, *arguments, pattern=ABBA, size=(UNIT_W, UNIT_L)):
    layout, data = draw(pattern, *size)
    edit(layout, data, *arguments)
    return layout, data


def without_ring_in_map(kind):
    layout, data = edited(delete_ring, kind)
    data["rings"] = [ring for ring in data["rings"] if ring["kind"] != kind]
    return layout, data


FULL = (mirror_gd.UNIT_W, mirror_gd.UNIT_L)

# name: (how the case is made, whether the check must pass)
CASES = {
    "good_1to1": (lambda: with_ratio(ABBA, "1:1"), True),
    "good_1to4": (lambda: with_ratio(BBABB, "1:4"), True),
    "aabb_over_bbaa": (lambda: with_ratio(("AABB", "BBAA"), "1:1"), False),
    "aabb_over_baab": (lambda: with_ratio(("AABB", "BAAB"), "1:1"), False),
    "abbbba_at_1to4": (lambda: with_ratio(("ABBBBA", "ABBBBA"), "1:4"), False),
    "abba_named_1to4": (lambda: with_ratio(ABBA, "1:4"), False),
    # Row 1 holds two A and two B, and the array four of each
    "centroid_a_right_past": (lambda: case_moved(ABBA, "1:1", 1, 1, "x", 2, 1), False),
    "centroid_a_right_inside": (lambda: case_moved(ABBA, "1:1", 1, 1, "x", 2, -1), True),
    "centroid_a_left_past": (lambda: case_moved(ABBA, "1:1", 1, 1, "x", 2, 1, sign=-1), False),
    "centroid_b_right_past": (lambda: case_moved(ABBA, "1:1", 1, 2, "x", 2, 1), False),
    "centroid_a_up_past": (lambda: case_moved(ABBA, "1:1", 1, 1, "y", 4, 1), False),
    "centroid_a_up_inside": (lambda: case_moved(ABBA, "1:1", 1, 1, "y", 4, -1), True),
    "centroid_1to4_a_right_past": (lambda: case_moved(BBABB, "1:4", 1, 3, "x", 1, 1), False),
    "centroid_1to4_a_right_inside": (lambda: case_moved(BBABB, "1:4", 1, 3, "x", 1, -1), True),
    "substrate_ring_removed": (lambda: edited(delete_ring, "substrate"), False),
    "nwell_ring_removed": (lambda: edited(delete_ring, "nwell"), False),
    "substrate_ring_removed_from_map_too": (lambda: without_ring_in_map("substrate"), False),
    # Two licons gone leave 0.85 um of the side uncontacted, three 1.19 um
    "substrate_left_two_licons_deleted": (lambda: edited(delete_licons, "substrate", "left", 2), True),
    "substrate_left_three_licons_deleted": (lambda: edited(delete_licons, "substrate", "left", 3), False),
    "substrate_left_licons_deleted": (lambda: edited(delete_licons, "substrate", "left", 1000), False),
    "map_position_stale": (lambda: edited(lambda layout, data: unit_entry(data, 1, 1).update(x=0.5)), False),
    "map_position_off_1nm": (lambda: edited(lambda layout, data: shift_entry(data, 1, 1, 0.001)), True),
    "map_position_off_2nm": (lambda: edited(lambda layout, data: shift_entry(data, 1, 1, 0.002)), False),
    "nwell_deleted": (lambda: edited(lambda layout, data: delete(layout, "nwell", lambda box: False)), False),
    "map_device_stale": (lambda: edited(lambda layout, data: unit_entry(data, 1, 1).update(device="B")), False),
    "substrate_bottom_side_deleted": (lambda: edited(delete_ring_side, "substrate", "bottom"), False),
    "row_end_dummy_diffusion_deleted": (lambda: edited(delete_diffusion, 1, 0), False),
    "dummy_row_diffusion_deleted": (lambda: edited(delete_diffusion, 3, 2), False),
    "row_end_dummy_gate_deleted": (lambda: edited(delete_gate, 2, 5), False),
    "dummy_row_gate_deleted": (lambda: edited(delete_gate, 0, 3), False),
    # mirror_gd at its own size, one shape deleted, the edits that passed every sign-off check
    "mirror_gd": (lambda: edited(lambda layout, data: None, size=FULL), True),
    "mirror_gd_substrate_bottom_side": (lambda: edited(delete_ring_side, "substrate", "bottom", size=FULL), False),
    "mirror_gd_substrate_right_side": (lambda: edited(delete_ring_side, "substrate", "right", size=FULL), False),
    "mirror_gd_row_end_diffusion_left": (lambda: edited(delete_diffusion, 1, 0, size=FULL), False),
    "mirror_gd_row_end_diffusion_right": (lambda: edited(delete_diffusion, 2, 5, size=FULL), False),
    "mirror_gd_dummy_row_diffusion_bottom": (lambda: edited(delete_diffusion, 0, 2, size=FULL), False),
    "mirror_gd_dummy_row_diffusion_top": (lambda: edited(delete_diffusion, 3, 4, size=FULL), False),
    "mirror_gd_row_end_gate": (lambda: edited(delete_gate, 1, 5, size=FULL), False),
    "mirror_gd_dummy_row_gate": (lambda: edited(delete_gate, 3, 1, size=FULL), False),
}


# Damaged maps of good_1to1: name: change to the map's data
MAPS = {
    "units_empty": lambda data: data.update(units=[]),
    "units_missing": lambda data: data.pop("units"),
    "rings_empty": lambda data: data.update(rings=[]),
    "rings_missing": lambda data: data.pop("rings"),
    "ratio_unknown": lambda data: data.update(ratio="1:3"),
    "ratio_missing": lambda data: data.pop("ratio"),
    "unit_x_garbled": lambda data: data["units"][0].update(x="wide"),
    "pitch_garbled": lambda data: data["parameters"].update(unit_pitch="wide"),
    "cell_unknown": lambda data: data.update(cell="nocell"),
}


def write_case(folder, name, layout, data):
    # The drawing's generator stays, because python -m satprim.check picks its check by it
    data = dict(data, written_by=GENERATOR)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")


def write(folder):
    folder = Path(folder)
    for name, (make, _) in CASES.items():
        write_case(folder, name, *make())

    good = json.loads((folder / "good_1to1.map.json").read_text())
    for name, change in MAPS.items():
        data = json.loads(json.dumps(good))
        change(data)
        (folder / f"map_{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
    (folder / "map_garbled.map.json").write_text('{"version": 1, "units": [\n')
    (folder / "gds_garbled.gds").write_text("not a GDS file\n")
    mim_array_cases.write(folder)
    fg_check_cases.write(folder, write_case)
    qfg_check_cases.write(folder, write_case)
    bd_check_cases.write(folder, write_case)
    bdqfg_check_cases.write(folder, write_case)
    comparator_check_cases.write(folder, write_case)


if __name__ == "__main__":
    write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).parent)
