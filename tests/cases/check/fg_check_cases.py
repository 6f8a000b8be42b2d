"""The layout check's cases of the floating-gate mirror, written through generate.py beside it: the option alone
at a small unit and mirror_fg itself, each drawn good and with one planted fault."""

import json
from unittest import mock

import klayout.db as db

from satprim import geometry as geo
from satprim.cells import mirror_fg, mirror_gd
from satprim.matching import centroid

GENERATOR = "tests/cases/check/generate.py (fg_check_cases.py)"

# The option alone at the small unit of the other cases, 1.5 um pitch
SMALL = "centroidfg_small"
UNIT_W = 1.0
UNIT_L = 0.5


def small(pattern=None):
    """The option alone inside its rings; a pattern other than the table's goes past the generator's refusal."""
    layout = geo.new_layout()
    if pattern is None:
        _, data = mirror_gd.draw(layout, UNIT_W, UNIT_L, SMALL, floating_gate=True)
        return layout, data
    with mock.patch.object(centroid, "resolve", lambda given, ratio: (tuple(pattern), centroid.ratio_of(pattern))):
        _, data = mirror_gd.draw(layout, UNIT_W, UNIT_L, SMALL, floating_gate=True)
    return layout, data


def full():
    layout = geo.new_layout()
    _, data = mirror_fg.draw(layout)
    return layout, data


def flat(layout, data):
    top = layout.cell(data["cell"])
    top.flatten(-1, True)
    return top


def unit_diff(layout, data, row, column):
    entry = next(unit for unit in data["units"] if unit["row"] == row and unit["column"] == column)
    unit = layout.cell(f"{data['cell']}_array_unit")
    size = db.Region(unit.shapes(geo.layer(layout, "diff"))).bbox().to_dtype(layout.dbu)
    return db.DBox(entry["x"], entry["y"], entry["x"] + size.width(), entry["y"] + size.height())


def erase(top, layer, doomed):
    shapes = top.shapes(layer)
    victims = [shape for shape in shapes.each() if doomed(shape)]
    if not victims:
        raise ValueError("nothing to erase")
    for shape in victims:
        shapes.erase(shape)


def a_drain_on_fg(layout, data, row=1, column=1):
    """Open one A landing's vias and run its drain strip up onto the gate bar, as mirror_gd draws A."""
    diff = unit_diff(layout, data, row, column)
    strip_x = round(diff.right - 0.145, 3)
    top = flat(layout, data)
    landing = db.DBox(diff.left - 0.5, diff.top - 0.3, diff.right + 0.5, diff.top + 0.15)
    erase(top, geo.layer(layout, "via"), lambda shape: shape.dbbox().inside(landing))
    geo.box(top, "met1", round(strip_x - 0.13, 3), round(diff.top - 0.2, 3), round(strip_x + 0.13, 3),
            round(diff.top + 0.3, 3))


def delete_ring(layout, data, kind):
    """Every shape of one ring: inside its outer box, with its implant, and clear of its inside."""
    ring = next(ring for ring in data["rings"] if ring["kind"] == kind)
    outer = db.DBox(*ring["box"]).enlarged(0.2, 0.2)
    inside = db.Region(db.DBox(*ring["box"]).enlarged(-ring["width"] - 0.2, -ring["width"] - 0.2).to_itype(layout.dbu))
    top = flat(layout, data)
    for index in layout.layer_indexes():
        erase_all = [shape for shape in top.shapes(index).each()
                     if not shape.is_text() and shape.dbbox().inside(outer) and (db.Region(shape.polygon) & inside).is_empty()]
        for shape in erase_all:
            top.shapes(index).erase(shape)


def delete_label(layout, data, text):
    top = flat(layout, data)
    for metal in ("met1", "met2", "met3", "met4"):
        labels = top.shapes(geo.layer(layout, f"{metal}_label"))
        for shape in [shape for shape in labels.each() if shape.text_string == text]:
            labels.erase(shape)


def delete_lower_join(layout, data):
    """The met4 that joins the bottom bank's plates to the one above it."""
    bottom_bank = min(plate["box"][1] for plate in data["plates"])
    gap = bottom_bank + mirror_fg.PLATE_L
    top = flat(layout, data)
    erase(top, geo.layer(layout, "met4"),
          lambda shape: shape.dbbox().width() < 1 and shape.dbbox().bottom < gap < shape.dbbox().top)


def edited(make, edit, *arguments):
    layout, data = make()
    edit(layout, data, *arguments)
    return layout, data


def with_map(make, change):
    layout, data = make()
    change(data)
    return layout, data


def shift_plate(data, dx):
    box = data["plates"][0]["box"]
    data["plates"][0]["box"] = [round(box[0] + dx, 3), box[1], round(box[2] + dx, 3), box[3]]


def swap_plate_nets(data):
    data["plates"][0]["nets"] = {"c0": "in", "c1": "fg"}


# name: (how the case is made, whether the check must pass)
CASES = {
    "fg_good": (small, True),
    "mirror_fg": (full, True),
    "fg_a_drain_on_fg": (lambda: edited(small, a_drain_on_fg), False),
    "mirror_fg_a_drain_on_fg": (lambda: edited(full, a_drain_on_fg), False),
    "fg_aabb_over_bbaa": (lambda: small(("AABB", "BBAA")), False),
    "fg_substrate_ring_removed": (lambda: edited(small, delete_ring, "substrate"), False),
    "mirror_fg_substrate_ring_removed": (lambda: edited(full, delete_ring, "substrate"), False),
    "mirror_fg_fg_label_deleted": (lambda: edited(full, delete_label, "fg"), False),
    "mirror_fg_lower_join_deleted": (lambda: edited(full, delete_lower_join), False),
    "mirror_fg_map_not_floating": (lambda: with_map(full, lambda data: data["parameters"].update(floating_gate=False)), False),
    "mirror_fg_map_at_1to4": (lambda: with_map(full, lambda data: data.update(ratio="1:4")), False),
    "mirror_fg_map_plates_missing": (lambda: with_map(full, lambda data: data.pop("plates")), False),
    "mirror_fg_map_plates_empty": (lambda: with_map(full, lambda data: data.update(plates=[])), False),
    "mirror_fg_map_plate_dropped": (lambda: with_map(full, lambda data: data["plates"].pop()), False),
    "mirror_fg_map_plate_off_1nm": (lambda: with_map(full, lambda data: shift_plate(data, 0.001)), True),
    "mirror_fg_map_plate_off_2nm": (lambda: with_map(full, lambda data: shift_plate(data, 0.002)), False),
    "mirror_fg_map_plate_nets_swapped": (lambda: with_map(full, swap_plate_nets), False),
    "mirror_fg_map_plate_l_stale": (lambda: with_map(full, lambda data: data["plates"][0].update(l=19.995)), False),
}

# Damaged maps of mirror_fg, each read with its GDS: name: change to the map's data
MAPS = {
    "floating_gate_garbled": lambda data: data["parameters"].update(floating_gate="yes"),
    "plates_not_a_list": lambda data: data.update(plates={"c0": "fg"}),
    "plate_box_three_numbers": lambda data: data["plates"][0].update(box=[1, 2, 3]),
    "plate_nets_garbled": lambda data: data["plates"][0].update(nets={"c0": "fg"}),
    "plate_device_missing": lambda data: data["plates"][0].pop("device"),
    "plate_w_garbled": lambda data: data["plates"][0].update(w="wide"),
}


def write(folder, write_case):
    for name, (make, _) in CASES.items():
        write_case(folder, name, *make())
    good = json.loads((folder / "mirror_fg.map.json").read_text())
    for name, change in MAPS.items():
        data = json.loads(json.dumps(good))
        change(data)
        data["written_by"] = GENERATOR
        (folder / f"map_fg_{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
