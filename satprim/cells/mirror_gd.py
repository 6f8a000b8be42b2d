"""mirror_gd: the gate-driven pMOS 1:1 mirror, common-centroid inside an n-well ring and a substrate ring. The same
drawing gives the test mirror mirror_1to4 at 1:4, and the floating-gate array of mirror_fg."""

import klayout.db as db

from .. import geometry as geo
from ..matching import centroid, rings
from ..tech import rule

NAME = "mirror_gd"
PORTS = ("vdd", "vss", "in", "out")

# Unit device: each of M1 and M2 is four of these
UNIT_W = 20.0
UNIT_L = 5.0

# n-well ring to substrate ring, tap edge to tap edge
RING_GAP = 0.5


def draw_in_rings(layout, w, l, name, ratio="1:1", floating_gate=False, input_strap=True, room_above=0.0,
                  well_islands=False):
    """The array inside both rings, its supply buses landed on the n-well ring; returns the top cell, the array
    and the two rings, without ports. room_above leaves that much more height inside the rings, above the top
    dummy row, for devices of the block."""
    array = centroid.common_centroid(layout, f"{name}_array", w, l, ratio=ratio, floating_gate=floating_gate,
                                     input_strap=input_strap, well_islands=well_islands)
    top = layout.create_cell(name)
    top.insert(db.DCellInstArray(array.cell.cell_index(), db.DTrans()))

    # The extent already holds the dummy rows' gate heads
    extent = array.extent
    beyond_heads = round(centroid.END_GAP + extent.bottom, 3)
    inner = db.DBox(-centroid.EDGE_GAP, round(extent.bottom - beyond_heads, 3), round(extent.right + centroid.EDGE_GAP, 3),
                    round(extent.top + beyond_heads + room_above, 3))

    # The ring then no longer reaches the top dummy row, so an n-tap strip runs just above its gate heads (LU.3)
    if room_above:
        bottom = round(max(unit.diff.top for unit in array.units) + centroid.HEAD + centroid.HEAD_CLEAR, 3)
        array.tap_strips.append(db.DBox(inner.left, bottom, inner.right, round(bottom + centroid.TAP_STRIP, 3)))
    nwell_outer = rings.around(inner, 0.0)
    enclose = rule("difftap.10")
    well = db.DBox(round(nwell_outer.left - enclose, 3), round(nwell_outer.bottom - enclose, 3),
                   round(nwell_outer.right + enclose, 3), round(nwell_outer.top + enclose, 3))
    nwell_ring = rings.nwell_ring(top, nwell_outer, "vdd", well)
    substrate = rings.substrate_ring(top, rings.around(nwell_outer, RING_GAP), "vss")
    centroid.draw_tap_strips(top, array, nwell_ring)

    # Supply buses onto both sides of the n-well ring, each through two vias
    size = rule("via.1a")
    for bus in array.supply:
        for side in nwell_ring.metal[2:]:
            x = side.center().x
            reach = round(size / 2 + rule("m2.5"), 3)
            geo.box(top, "met2", round(min(x - reach, bus.left), 3), bus.bottom, round(max(x + reach, bus.right), 3), bus.top)
            centroid.via_pair(top, x, bus.bottom, bus.top)
    return top, array, nwell_ring, substrate


def draw(layout, w=UNIT_W, l=UNIT_L, name=NAME, ratio="1:1", floating_gate=False):
    """Draw the mirror at unit size w by l and the ratio A:B; returns (top cell, placement map). With
    floating_gate, in is the met3 strap over A's drain landings and the gate strap is the port fg."""
    top, array, nwell_ring, substrate = draw_in_rings(layout, w, l, name, ratio, floating_gate)

    # Ports
    geo.label(top, "met1", "vdd", nwell_ring.metal[0])
    geo.label(top, "met1", "vss", substrate.metal[0])
    if floating_gate:
        geo.label(top, "met3", "in", array.input[0])
        geo.label(top, "met1", "fg", array.gate_straps[0])
    else:
        geo.label(top, "met1", "in", array.gate_straps[0])
    geo.label(top, "met2", "out", array.output[0])

    return top, centroid.placement_map(array, [nwell_ring, substrate], name)
