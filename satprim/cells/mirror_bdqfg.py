"""mirror_bdqfg: mirror_bd's island array under mirror_qfg's plates, with qfg tied and reset to the bias vb."""

from .. import geometry as geo
from ..devices import nfet
from ..matching import centroid
from . import mirror_bd, mirror_fg, mirror_qfg

NAME = "mirror_bdqfg"
PORTS = ("vdd", "vss", "in", "out", "vb", "rst")
GATE = mirror_qfg.GATE
TARGET = "vb"

# Reset switch from qfg to vb. Its source sits at vb, the replica's gate, so its Vgs is the replica's Vsg: 0.32 V
# at ff_hot and 0.55 V at tt. There mirror_qfg's 4 um nfet_01v8 of 0.15 um conducts 0.8 uS, its threshold at
# 0.77 V in the kit's model, and left qfg 30 to 65 mV from vb at the end of the 10 us reset at six corners. A low
# threshold and 0.35 um, past the short-channel rise of the threshold, give 19 times that current a finger at tt,
# and eight fingers of 1 um brought qfg within 0.4 mV of vb by the end of the reset at every corner (start-up
# runs on the schematic). More fingers inject more charge on release: sixteen left -0.26 mV against eight's -0.12.
RESET = (nfet.nfet_01v8_lvt, 8.0, 0.35, 8)


def draw(layout, name=NAME):
    """Draw the mirror at mirror_bd's unit size; returns (top cell, placement map)."""
    plated = mirror_fg.draw_plated(layout, name, room_above=mirror_qfg.ROOM, well_islands=True)
    top, array = plated.top, plated.array
    opening = mirror_bd.open_islands(top, array)
    strip = mirror_qfg.place_strip(layout, plated, name, RESET)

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
