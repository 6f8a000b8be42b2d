"""Cases of the MIM array's layout check, written through generate.py beside it: a GDS and a placement map per case."""

import json

from satprim import geometry as geo
from satprim.matching import mim_array

WRITTEN_BY = "tests/cases/check/mim_array_cases.py"

# The smallest unit keeps the cases fast. Its pitch is 2.5 um, so 1 % of it is 25 nm, five grid steps.
UNIT = 1.0

ABBA = mim_array.PATTERNS["1:1"]
BBABB = mim_array.PATTERNS["1:4"]


def draw(name, pattern, ratio, **changes):
    layout = geo.new_layout()
    _, data = mim_array.draw(layout, name, UNIT, UNIT, pattern, ratio, **changes)
    return layout, data


# name: (pattern, ratio, changes). A move of one A unit in row 1 of ABBA shifts A's row centroid by half of
# it, so 45 and 55 nm sit 0.9 % and 1.1 % of the pitch from B's; in y it shifts A's array centroid by a quarter,
# so 95 and 105 nm give 0.95 % and 1.05 %. The lone A of a BBABB row moves its centroid by the whole step, so
# 20 and 30 nm give 0.8 % and 1.2 %.
CASES = {
    "mim_good_1to1": (ABBA, "1:1", {}),
    "mim_good_1to4": (BBABB, "1:4", {}),
    "mim_swapped_1to1": (("BABA", "BAAB"), "1:1", {}),
    "mim_swapped_1to4": (("BBBAB", "BBABB"), "1:4", {}),
    "mim_named_1to4": (ABBA, "1:4", {}),
    "mim_dummy_missing_row_end": (ABBA, "1:1", {"missing": {(1, 0)}}),
    "mim_dummy_missing_corner": (BBABB, "1:4", {"missing": {(3, 6)}}),
    "mim_dummy_missing_bottom": (ABBA, "1:1", {"missing": {(0, 2)}}),
    "mim_centroid_x_inside": (ABBA, "1:1", {"moves": {(1, 1): (0.045, 0.0)}}),
    "mim_centroid_x_past": (ABBA, "1:1", {"moves": {(1, 1): (0.055, 0.0)}}),
    "mim_centroid_y_inside": (ABBA, "1:1", {"moves": {(1, 1): (0.0, 0.095)}}),
    "mim_centroid_y_past": (ABBA, "1:1", {"moves": {(1, 1): (0.0, 0.105)}}),
    "mim_centroid_1to4_inside": (BBABB, "1:4", {"moves": {(1, 3): (0.02, 0.0)}}),
    "mim_centroid_1to4_past": (BBABB, "1:4", {"moves": {(1, 3): (0.03, 0.0)}}),
}


def write_case(folder, name, layout, data):
    data = dict(data, written_by=WRITTEN_BY)
    layout.write(str(folder / f"{name}.gds"))
    (folder / f"{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")


def write(folder):
    for name, (pattern, ratio, changes) in CASES.items():
        write_case(folder, name, *draw(name, pattern, ratio, **changes))

    good = json.loads((folder / "mim_good_1to1.map.json").read_text())
    (folder / "mim_map_garbled.map.json").write_text('{"version": 1, "generator": "satprim.matching.mim_array", "units": [\n')
    damaged = {
        "mim_map_generator_unknown": lambda data: data.update(generator="satprim.matching.nothing"),
        "mim_map_generator_missing": lambda data: data.pop("generator"),
        "mim_map_units_empty": lambda data: data.update(units=[]),
        "mim_map_ratio_unknown": lambda data: data.update(ratio="1:3"),
        "mim_map_device_stale": lambda data: next(unit for unit in data["units"]
                                                  if (unit["row"], unit["column"]) == (1, 1)).update(device="B"),
        "mim_map_unit_size_stale": lambda data: data["parameters"].update(w=2.0),
    }
    for name, change in damaged.items():
        data = json.loads(json.dumps(good))
        change(data)
        (folder / f"{name}.map.json").write_text(json.dumps(data, indent=1) + "\n")
