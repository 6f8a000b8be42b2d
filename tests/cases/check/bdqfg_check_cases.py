"""The layout check's cases of mirror_bdqfg, written through generate.py beside it. Every case but the first is a
deliberate test bug: a copy of the cell or of its map with one planted fault, which the check must fail."""

import json

from satprim import geometry as geo
from satprim.cells import mirror_bdqfg

import bd_check_cases
import qfg_check_cases

GENERATOR = "tests/cases/check/generate.py (bdqfg_check_cases.py)"


def full():
    layout = geo.new_layout()
    _, data = mirror_bdqfg.draw(layout)
    return layout, data


def planted(edit, *arguments):
    def make():
        layout, data = full()
        edit(layout, data, *arguments)
        return layout, data
    return make


def with_map(change):
    def make():
        layout, data = full()
        change(data)
        return layout, data
    return make


# The planted edits are those of mirror_bd's and mirror_qfg's cases, each a deliberate test bug
CASES = {
    "mirror_bdqfg": full,
    "mirror_bdqfg_island_holds_a_and_b": planted(bd_check_cases.island_holds_a_and_b),
    "mirror_bdqfg_qfg_label_deleted": planted(bd_check_cases.delete_label, "qfg"),
    "mirror_bdqfg_vb_label_deleted": planted(bd_check_cases.delete_label, "vb"),
    "mirror_bdqfg_cutoff_well_on_vdd": planted(qfg_check_cases.cutoff_well_on_vdd),
    "mirror_bdqfg_deep_well_deleted": planted(qfg_check_cases.delete_deep_well),
    "mirror_bdqfg_reset_drain_on_vb": planted(qfg_check_cases.reset_drain_on_in),
    "mirror_bdqfg_plate_deleted": planted(qfg_check_cases.delete_plate),
    "mirror_bdqfg_map_cutoff_gate_on_in": with_map(lambda data: data["devices"][0]["nets"].update(g="in")),
    "mirror_bdqfg_map_reset_body_on_in": with_map(lambda data: data["devices"][2]["nets"].update(b="in")),
}

# Deliberate test bugs in the map alone, each on a copy of the good map
MAPS = {
    "not_quasi_floating": lambda data: data["parameters"].pop("quasi_floating"),
    "no_islands": lambda data: data["parameters"].pop("well_islands"),
    "quasi_floating_garbled": lambda data: data["parameters"].update(quasi_floating="yes"),
    "devices_missing": lambda data: data.pop("devices"),
    "plates_missing": lambda data: data.pop("plates"),
    "ratio_1to4": lambda data: data.update(ratio="1:4"),
}


def write(folder, write_case):
    for name, make in CASES.items():
        write_case(folder, name, *make())
    good = json.loads((folder / "mirror_bdqfg.map.json").read_text())
    for name, change in MAPS.items():
        data = json.loads(json.dumps(good))
        change(data)
        data["written_by"] = GENERATOR
        (folder / f"map_bdqfg_{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
