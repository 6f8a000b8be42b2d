"""The layout check's cases of mirror_bd, written through generate.py beside it. Every case but the first is a
deliberate test bug: a copy of the cell or of its map with one planted fault, which the check must fail."""

import json

import klayout.db as db

from satprim import geometry as geo
from satprim.cells import mirror_bd
from satprim.tech import rule

GENERATOR = "tests/cases/check/generate.py (bd_check_cases.py)"


def full():
    layout = geo.new_layout()
    _, data = mirror_bd.draw(layout)
    return layout, data


def flat(layout, data):
    top = layout.cell(data["cell"])
    top.flatten(-1, True)
    return top


def island(data, row, column):
    entry = next(well for well in data["wells"] if well.get("unit", {}).get("row") == row
                 and well["unit"]["column"] == column)
    return db.DBox(*entry["box"])


def island_holds_a_and_b(layout, data):
    """Deliberate test bug: bridge the islands of row 1 columns 1 (A) and 2 (B) with n-well, so one well holds both."""
    first, second = island(data, 1, 1), island(data, 1, 2)
    top = flat(layout, data)
    geo.box(top, "nwell", first.right - 0.1, first.bottom, second.left + 0.1, first.top)


def unit_in_vdd_well(layout, data):
    """Deliberate test bug: run the vdd well over the island of row 1 column 1 (A), so the unit has no island."""
    box = island(data, 1, 1)
    top = flat(layout, data)
    geo.box(top, "nwell", round(box.left - rule("nwell.2a") - 0.1, 3), box.bottom, box.right, box.top)


def delete_label(layout, data, text):
    """Deliberate test bug: delete every label of one net in the top cell."""
    top = flat(layout, data)
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        labels = top.shapes(geo.layer(layout, f"{metal}_label"))
        for shape in [shape for shape in labels.each() if shape.text_string == text]:
            labels.erase(shape)


def planted(edit, *arguments):
    def make():
        layout, data = full()
        edit(layout, data, *arguments)
        return layout, data
    return make


CASES = {
    "mirror_bd": (full, None),
    "mirror_bd_island_holds_a_and_b": (planted(island_holds_a_and_b), None),
    "mirror_bd_unit_in_vdd_well": (planted(unit_in_vdd_well), None),
    "mirror_bd_vb_label_deleted": (planted(delete_label, "vb"), None),
}

# Deliberate test bugs in the map alone, each on a copy of the good map
MAPS = {
    "not_bulk_driven": lambda data: data["parameters"].pop("well_islands"),
    "islands_garbled": lambda data: data["parameters"].update(well_islands="yes"),
    "ratio_1to4": lambda data: data.update(ratio="1:4"),
}


def write(folder, write_case):
    for name, (make, _) in CASES.items():
        write_case(folder, name, *make())
    good = json.loads((folder / "mirror_bd.map.json").read_text())
    for name, change in MAPS.items():
        data = json.loads(json.dumps(good))
        change(data)
        data["written_by"] = GENERATOR
        (folder / f"map_bd_{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
