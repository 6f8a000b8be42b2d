"""mirror_fg: the floating-gate pMOS 1:1 mirror, mirror_gd's array and rings under eight cap_mim_m3_1 plates that
couple in to the floating gate fg."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from ..devices import cap_mim
from ..matching import centroid, rings
from ..tech import rule
from . import mirror_gd

NAME = "mirror_fg"
PORTS = ("vdd", "vss", "in", "out", "fg")

# Coupling plates, two columns by four rows, about 5.2 pF in all
PLATE_W = 16.25
PLATE_L = 20.0
PLATE_COLUMNS = 2
PLATE_ROWS = 4

# Magic's capm.11 holds capm this far from unrelated met3 such as the fg island; the decks ask 0.5 um
CAPM_TO_ISLAND = 1.34

# fg stack over the gate strap: two vias up the strap, two via2 and two via3 across it
VIA_STEP = round(rule("via.1a") + rule("via.2"), 3)
UPPER_STEP = round(rule("via2.1a") + rule("via2.2"), 3)
UPPER_SPAN = round(UPPER_STEP + rule("via2.1a"), 3)
ISLAND_ENCLOSURE = rule("via3.5")
PAD_HALF_WIDTH = round(UPPER_SPAN / 2 + rule("via2.4"), 3)

# met4 straps between the banks' top plates
JOIN_HALF_WIDTH = 0.4


def stack(cell, x, y):
    """The fg stack from the gate strap at (x, y) up to a met3 island; returns the island."""
    size = rule("via.1a")
    for offset in (-VIA_STEP / 2, VIA_STEP / 2):
        bottom = round(y + offset - size / 2, 3)
        geo.box(cell, "via", round(x - size / 2, 3), bottom, round(x + size / 2, 3), round(bottom + size, 3))
    pad_half_height = round(VIA_STEP / 2 + size / 2 + rule("m2.4"), 3)
    geo.box(cell, "met2", round(x - PAD_HALF_WIDTH, 3), round(y - pad_half_height, 3), round(x + PAD_HALF_WIDTH, 3),
            round(y + pad_half_height, 3))
    return rise(cell, x, y)


def rise(cell, x, y):
    """Two via2 and two via3 across (x, y), from a met2 pad up to a met3 island; returns the island."""
    # via3 stands on via2, both 0.2 um
    for name, size in (("via2", rule("via2.1a")), ("via3", rule("via3.1"))):
        for offset in (-UPPER_STEP / 2, UPPER_STEP / 2):
            left = round(x + offset - size / 2, 3)
            geo.box(cell, name, left, round(y - size / 2, 3), round(left + size, 3), round(y + size / 2, 3))
    half_width = round(UPPER_SPAN / 2 + ISLAND_ENCLOSURE, 3)
    half_height = round(rule("via3.1") / 2 + ISLAND_ENCLOSURE, 3)
    return geo.box(cell, "met3", round(x - half_width, 3), round(y - half_height, 3), round(x + half_width, 3),
                   round(y + half_height, 3))


@dataclasses.dataclass
class Plated:
    top: db.Cell
    array: centroid.Array
    nwell_ring: rings.Ring
    substrate: rings.Ring
    inner: db.DBox         # inside of the n-well ring, which the in plate covers
    plates: list           # capm of every copy
    banks: list            # met4 top plate of each bank, bottom first


def draw_plated(layout, name, room_above=0.0, well_islands=False):
    """The array in its rings under the plates, with the gate stack and the in plate, and without ports. With
    well_islands the array is mirror_bd's, each A and B unit in an n-well of its own, which the in plate taps."""
    top, array, nwell_ring, substrate = mirror_gd.draw_in_rings(layout, mirror_gd.UNIT_W, mirror_gd.UNIT_L, name,
                                                                floating_gate=True, input_strap=False,
                                                                room_above=room_above, well_islands=well_islands)

    # Gate stack in the middle of the gate region
    strap = array.gate_straps[0]
    x = round(strap.center().x, 3)
    y = round((array.gate_bars[0].top + array.gate_bars[1].bottom) / 2, 3)
    island = stack(top, x, y)

    # Plates: one row below the gap and one above it, each a bank of two copies on its own met3
    bank = cap_mim.cap_mim_m3_1(layout, PLATE_W, PLATE_L, PLATE_COLUMNS, name=f"{name}_plates", labels=False,
                                tab=False)
    span = round(PLATE_COLUMNS * PLATE_W + (PLATE_COLUMNS - 1) * rule("capm.2a"), 3)
    left = round(x - span / 2, 3)
    # The island taps land on the bottom plate at the edges of the gap, where they, and not the island, set it
    below = round(min(island.bottom - CAPM_TO_ISLAND, min(via.bottom for via in array.landings) - rule("capm.8")), 3)
    above = round(max(island.top + CAPM_TO_ISLAND, max(via.top for via in array.landings) + rule("capm.8")), 3)
    step = round(PLATE_L + rule("capm.2a"), 3)
    half = PLATE_ROWS // 2
    bottoms = [round(below - PLATE_L - index * step, 3) for index in reversed(range(half))]
    bottoms += [round(above + index * step, 3) for index in range(half)]
    plates, tops = [], []
    for bottom in bottoms:
        trans = db.DTrans(db.DVector(left, bottom))
        top.insert(db.DCellInstArray(bank.cell.cell_index(), trans))
        plates += [trans * plate for plate in bank.plates]
        tops.append(trans * bank.terminals["c0"][1])

    # Each bank's met4 joined to the next, through the island across the gap
    for lower, upper in zip(tops, tops[1:]):
        overlap = rule("m4.1")
        geo.box(top, "met4", round(x - JOIN_HALF_WIDTH, 3), round(lower.top - overlap, 3),
                round(x + JOIN_HALF_WIDTH, 3), round(upper.bottom + overlap, 3))

    # The in plate: one met3 piece inside the n-well ring, open around the island
    width = nwell_ring.width
    outer = nwell_ring.outer
    inner = db.DBox(round(outer.left + width, 3), round(outer.bottom + width, 3), round(outer.right - width, 3),
                    round(outer.top - width, 3))
    dbu = layout.dbu
    hole = island.enlarged(rule("m3.3d"), rule("m3.3d"))
    plate = db.Region(inner.to_itype(dbu)) - db.Region(hole.to_itype(dbu))
    top.shapes(geo.layer(layout, "met3")).insert(plate)
    return Plated(top, array, nwell_ring, substrate, inner, plates, tops)


def label_ports(plated):
    """The ports that every plated mirror shares: vdd, vss, in and out."""
    top, inner = plated.top, plated.inner
    geo.label(top, "met1", "vdd", plated.nwell_ring.metal[0])
    geo.label(top, "met1", "vss", plated.substrate.metal[0])
    geo.label(top, "met3", "in", db.DBox(inner.left, inner.bottom, round(inner.left + 1, 3), round(inner.bottom + 1, 3)))
    geo.label(top, "met2", "out", plated.array.output[0])


def plate_entries(plated, gate):
    """The map's plates, each with its top plate on the gate net and its bottom on in."""
    plated.array.parameters["plates"] = {"w": PLATE_W, "l": PLATE_L, "columns": PLATE_COLUMNS, "rows": PLATE_ROWS}
    return [{"device": cap_mim.MODEL, "w": PLATE_W, "l": PLATE_L, "nets": {"c0": gate, "c1": "in"},
             "box": [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)]} for box in plated.plates]


def draw(layout, name=NAME):
    """Draw the mirror at mirror_gd's unit size; returns (top cell, placement map)."""
    plated = draw_plated(layout, name)
    label_ports(plated)
    geo.label(plated.top, "met1", "fg", plated.array.gate_straps[0])
    rings_drawn = [plated.nwell_ring, plated.substrate]
    return plated.top, centroid.placement_map(plated.array, rings_drawn, name, plate_entries(plated, "fg"))
