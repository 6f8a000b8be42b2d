"""mirror_bdqfg: mirror_bd's island array under mirror_qfg's plates, with qfg tied and reset to the bias vb."""

from .. import geometry as geo
from ..matching import centroid
from . import mirror_bd, mirror_fg, mirror_qfg

NAME = "mirror_bdqfg"
PORTS = ("vdd", "vss", "in", "out", "vb", "rst")
GATE = mirror_qfg.GATE
TARGET = "vb"


def draw(layout, name=NAME):
    """Draw the mirror at mirror_bd's unit size; returns (top cell, placement map)."""
    plated = mirror_fg.draw_plated(layout, name, room_above=mirror_qfg.ROOM, well_islands=True)
    top, array = plated.top, plated.array
    opening = mirror_bd.open_islands(top, array)
    strip = mirror_qfg.place_strip(layout, plated, name)

    # vb: the reset's comb runs on under the cut-off row to both of its taps
    bar = mirror_qfg.comb(top, strip)
    taps = [strip.tie_trans * tap for tap in strip.tie.taps]
    bar = geo.box(top, "met1", bar.left, bar.bottom, taps[-1].right, bar.top)
    for tap in taps:
        geo.box(top, "met1", tap.left, bar.top, tap.right, tap.bottom)
    mirror_qfg.wire_gate(top, plated, strip)

    # Ports, and the inner nets by name
    mirror_fg.label_ports(plated)
    geo.label(top, "met1", TARGET, bar)
    mirror_qfg.label_strip(top, strip)
    geo.text(top, "met1", GATE, array.gate_straps[0].center())

    array.parameters["quasi_floating"] = True
    array.parameters["room_above"] = mirror_qfg.ROOM
    placement = centroid.placement_map(array, [plated.nwell_ring, plated.substrate], name,
                                       mirror_fg.plate_entries(plated, GATE), mirror_qfg.strip_devices(strip, TARGET))
    placement["wells"].append(mirror_bd.vdd_well(plated.nwell_ring, opening))
    return top, placement
