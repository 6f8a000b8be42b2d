"""python -m satprim.check.taps GDS CELL: every p+ tap of the cell stands difftap.11 (0.13 um) or more from
n-well.

Neither DRC deck of signoff flags a p+ tap closer to n-well than difftap.11: a planted guard ring with the p-tap
0.03 um from the ring's n-well passed both. This check stands in for that rule on our own cells.
"""

import sys

import klayout.db as db

from .. import tech
from ..tech import rule
from .plates import Unreadable, read_cell



def region(layout, cell, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def violations(layout, cell):
    """The edge pairs where a p+ tap (tap under psdm) stands closer than difftap.11 to n-well."""
    p_taps = region(layout, cell, "tap") & region(layout, cell, "psdm")
    if p_taps.is_empty():
        raise Unreadable(f"{cell.name} draws no p+ tap")
    wells = region(layout, cell, "nwell")
    limit = round(rule("difftap.11") / layout.dbu)
    return p_taps.separation_check(wells, limit)


def check(gds_path, name):
    """One PASS or FAIL line."""
    layout, cell = read_cell(gds_path, name)
    found = violations(layout, cell)
    if found.is_empty():
        return f"PASS {name} taps: every p+ tap stands {rule('difftap.11'):g} um or more from n-well (difftap.11)"
    places = sorted({(round(pair.bbox().center().x * layout.dbu, 3), round(pair.bbox().center().y * layout.dbu, 3))
                     for pair in found.each()})
    shown = ", ".join(f"({x}, {y})" for x, y in places[:4])
    return (f"FAIL {name} taps: {len(places)} places where a p+ tap stands closer than {rule('difftap.11'):g} um "
            f"to n-well (difftap.11), at {shown} um")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python -m satprim.check.taps GDS CELL", file=sys.stderr)
        return 2
    try:
        line = check(*arguments)
    except Exception as error:  # noqa: BLE001
        line = f"FAIL {arguments[1]} taps: could not decide ({type(error).__name__}: {error})"
    print(line)
    return 0 if line.startswith("PASS") else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
