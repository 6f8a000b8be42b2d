"""mirror_bd: the bulk-driven pMOS 1:1 mirror, gates on vb and every unit's body on in, in a well island of its own."""

import klayout.db as db

from .. import geometry as geo
from ..matching import centroid
from ..tech import rule
from . import mirror_gd

NAME = "mirror_bd"
PORTS = ("vdd", "vss", "in", "out", "vb")


def open_islands(top, array):
    """One opening in the vdd well round all islands, nwell.2a clear of each; returns it."""
    islands = geo.bounding([well for _, well, _ in array.islands])
    space = rule("nwell.2a")
    opening = db.DBox(round(islands.left - space, 3), round(islands.bottom - space, 3),
                      round(islands.right + space, 3), round(islands.top + space, 3))
    geo.cut(top, "nwell", [opening])
    return opening


def vdd_well(nwell_ring, opening):
    """The map's entry of the vdd well round the dummies, with its opening."""
    well = nwell_ring.outer.enlarged(rule("difftap.10"), rule("difftap.10"))
    return {"net": "vdd", "box": [round(value, 3) for value in (well.left, well.bottom, well.right, well.top)],
            "opening": [round(value, 3) for value in (opening.left, opening.bottom, opening.right, opening.top)],
            "units": "every dummy"}


def draw(layout, name=NAME):
    """Draw the mirror at mirror_gd's unit size; returns (top cell, placement map)."""
    top, array, nwell_ring, substrate = mirror_gd.draw_in_rings(layout, centroid.ISLAND_W, centroid.ISLAND_L, name,
                                                                floating_gate=True, well_islands=True)

    opening = open_islands(top, array)

    # Ports
    geo.label(top, "met1", "vdd", nwell_ring.metal[0])
    geo.label(top, "met1", "vss", substrate.metal[0])
    geo.label(top, "met3", "in", array.input[0])
    geo.label(top, "met1", "vb", array.gate_straps[0])
    geo.label(top, "met2", "out", array.output[0])

    placement = centroid.placement_map(array, [nwell_ring, substrate], name)
    placement["wells"].append(vdd_well(nwell_ring, opening))
    return top, placement
