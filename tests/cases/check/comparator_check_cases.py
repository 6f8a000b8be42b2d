"""The layout check's cases of the comparator, written through generate.py beside it. Every case but the first is
a deliberate test bug: a copy of the cell or of its map with one planted fault, which the check must fail."""

from unittest import mock

from satprim import geometry as geo
from satprim.cells import comparator
from satprim.matching import pair

import case_tools

GENERATOR = "tests/cases/check/generate.py (comparator_check_cases.py)"


def full():
    layout = geo.new_layout()
    _, data = comparator.draw(layout)
    return layout, data


def planted(edit, *arguments):
    return case_tools.planted(full, edit, *arguments)


def with_row_pattern(row, pattern):
    """The comparator with one row drawn to another pattern; the generator draws only ABBA repeated."""
    def make():
        original = pair.pattern_for
        order = list(comparator.ROWS)
        calls = []

        def pattern_for(fingers):
            calls.append(fingers)
            return pattern if order[len(calls) - 1] == row else original(fingers)

        with mock.patch.object(pair, "pattern_for", pattern_for):
            return full()
    return make


def delete_ring_bottom(layout, data, row):
    """Delete the tap of the bottom side of a row's ring."""
    block = data["blocks"][row]
    cell = layout.cell(block["cell"])
    outer = block["map"]["rings"][0]["box"]
    taps = cell.shapes(geo.layer(layout, "tap"))
    for shape in list(taps.each()):
        box = shape.dbbox()
        if abs(box.bottom - outer[1]) < 1e-4 and box.width() > box.height():
            taps.erase(shape)


def delete_label(layout, data, row, net):
    cell = layout.cell(data["blocks"][row]["cell"])
    for name in ("met1_label", "met2_label"):
        texts = cell.shapes(geo.layer(layout, name))
        for shape in list(texts.each()):
            if shape.text_string == net:
                texts.erase(shape)


CASES = {
    "comparator": full,
    "comparator_load_aabb": with_row_pattern("load", "AABB" * 4),
    "comparator_pair_abab": with_row_pattern("pair", "ABAB" * 4),
    "comparator_pair_ring_bottom_deleted": planted(delete_ring_bottom, "pair"),
    "comparator_load_d2_label_deleted": planted(delete_label, "load", "d2"),
}

# Deliberate test bugs in the map alone, each on a copy of the good map
MAPS = {
    "load_missing": lambda data: data["blocks"].pop("load"),
    "load_nets_missing": lambda data: data["blocks"]["load"]["map"].pop("nets"),
    "load_nets_alike": lambda data: data["blocks"]["load"]["map"]["nets"].update(db="d1"),
    "pair_cell_other": lambda data: data["blocks"]["pair"].update(cell="comparator_load"),
    "mirror_missing": lambda data: data.pop("mirror"),
    "generator_other": lambda data: data.update(generator="satprim.matching.pair"),
}


def write(folder, write_case):
    for name, make in CASES.items():
        write_case(folder, name, *make())
    case_tools.write_maps(folder, "comparator.map.json", MAPS, "map_comparator", GENERATOR)
    (folder / "map_comparator_garbled.map.json").write_text('{"version": 1, "generator": "satprim.cells.comp\n')
