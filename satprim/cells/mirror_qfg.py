"""mirror_qfg: mirror_fg with its gate node qfg tied to in by two cut-off pfets and reset to in by an nfet."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import tech
from ..devices import mos, nfet, pfet
from ..matching import centroid, rings
from ..tech import rule
from . import mirror_fg

NAME = "mirror_qfg"
PORTS = ("vdd", "vss", "in", "out", "rst")
GATE = "qfg"
TIE = "tie"

# Cut-off pfets, each with gate, source and body at in
TIE_W = 0.42
TIE_L = 20.0

# Reset switch from qfg to in, as four fingers of 1 um with the drains between them, which halves the drain
# junction on qfg against one 4 um finger. Fewer, wider fingers would push the deep n-well out of the strip.
RESET_W = 4.0
RESET_L = 0.15
RESET_NF = 4
RESET = (nfet.nfet_01v8, RESET_W, RESET_L, RESET_NF)

# The two cut-off rows share one poly, contacted once between them, licon.9 from both p+ diffusions
ROW_GAP = round(2 * rule("licon.9") + rule("licon.1"), 3)
TIE_HEIGHT = round(2 * TIE_W + ROW_GAP, 3)
TIE_LENGTH = round(2 * pfet.COLUMN + TIE_L, 3)
TIE_WELL_HEIGHT = round(TIE_HEIGHT + 2 * rule("difftap.8"), 3)

# Strip above the top dummy row, from its diffusion: gate heads, an n-tap strip, then the vdd well opened by
# nwell.2a around the in well
STRIP_TAP_TOP = round(centroid.HEAD + centroid.HEAD_CLEAR + centroid.TAP_STRIP, 3)
OPENING_BOTTOM = round(STRIP_TAP_TOP + rule("difftap.10"), 3)
TIE_WELL_BOTTOM = round(OPENING_BOTTOM + rule("nwell.2a"), 3)
OPENING_TOP = round(TIE_WELL_BOTTOM + TIE_WELL_HEIGHT + rule("nwell.2a"), 3)
# Where the opening faces the n-well ring, the ring's n-well is its tap and difftap.10 on either side, so the
# ring stands back from the opening until that n-well is nwell.1 wide
RING_CLEAR = round(rule("nwell.1") - rings.TAP_WIDTH - rule("difftap.10"), 3)
RING_INNER = round(OPENING_TOP + RING_CLEAR, 3)
ROOM = round(RING_INNER - centroid.END_GAP, 3)

# A via, a met2 pad and a via2 from a met1 strip up to the in plate
PAD = round(rule("via2.1a") + 2 * rule("via2.5"), 3)

# met2 wires of qfg
WIRE = round(rule("via.1a") + 2 * rule("m2.4"), 3)


@dataclasses.dataclass
class Tie:
    cell: db.Cell
    diffs: list            # lower and upper diffusion
    well: db.DBox
    taps: list             # met1 strips of the left and right taps
    drain: db.DBox         # met1 strip of the upper row's drain, on qfg
    link: db.DBox          # li1 between the rows' inner columns, the node tie


def tie_stack(layout, name):
    """The two cut-off pfets, one above the other in their own n-well, drawn at the lower diffusion's corner.

    The lower pfet runs from in (left) to tie (right) and the upper one, mirrored, from tie (right) to qfg
    (left), so tie is a short li1 link at the right end. The gates are one poly, contacted at the left end and
    tied to the left tap with the lower source.
    """
    cell = layout.create_cell(name)
    column = pfet.COLUMN
    lower = geo.box(cell, "diff", 0.0, 0.0, TIE_LENGTH, TIE_W)
    upper = geo.box(cell, "diff", 0.0, round(TIE_W + ROW_GAP, 3), TIE_LENGTH, TIE_HEIGHT)
    geo.box(cell, "poly", column, -rule("poly.8"), round(column + TIE_L, 3), round(TIE_HEIGHT + rule("poly.8"), 3))

    # Source and drain columns
    strips = {}
    for row, diff in (("lower", lower), ("upper", upper)):
        for side, left in (("left", 0.0), ("right", round(column + TIE_L, 3))):
            strips[(row, side)] = mos.contact_strip(cell, left, column, diff.bottom, diff.top)

    # Taps at both ends, because the diffusion is longer than LU.3 allows from one
    taps = []
    for left in (round(-pfet.TAP_GAP - pfet.TAP_WIDTH, 3), round(TIE_LENGTH + pfet.TAP_GAP, 3)):
        _, strip = mos.body_tap(cell, left, 0.0, TIE_HEIGHT)
        taps.append(strip)

    # Gate contact between the rows, on li1 to the left tap
    size = rule("licon.1")
    contact_left = round(column + rule("licon.8a"), 3)
    contact_bottom = round(TIE_W + rule("licon.9"), 3)
    contact = geo.box(cell, "licon", contact_left, contact_bottom, round(contact_left + size, 3),
                      round(contact_bottom + size, 3))
    geo.box(cell, "npc", *(round(value, 3) for value in
                           (contact.left - rule("licon.15"), contact.bottom - rule("licon.15"),
                            contact.right + rule("licon.15"), contact.top + rule("licon.15"))))
    tap_li = round(taps[0].center().x - rule("li.1") / 2, 3)
    geo.box(cell, "li1", tap_li, contact.bottom, round(contact.right + rule("li.5"), 3), contact.top)

    # Lower source onto the left tap, and the node tie between the rows' right columns
    half = round(rule("li.1") / 2, 3)
    middle = round(TIE_W / 2, 3)
    geo.box(cell, "li1", tap_li, round(middle - half, 3), round(column / 2 + half, 3), round(middle + half, 3))
    right = round(column + TIE_L + column / 2, 3)
    link = geo.box(cell, "li1", round(right - half, 3), middle, round(right + half, 3), round(upper.center().y, 3))

    # Implants and the in well
    low, high = round(-rule("psd.5a"), 3), round(TIE_HEIGHT + rule("psd.5a"), 3)
    gap = round(pfet.TAP_GAP / 2, 3)
    geo.box(cell, "psdm", -gap, low, round(TIE_LENGTH + gap, 3), high)
    for tap_left in (round(-pfet.TAP_GAP - pfet.TAP_WIDTH, 3), round(TIE_LENGTH + pfet.TAP_GAP, 3)):
        geo.box(cell, "nsdm", round(tap_left - gap, 3), low, round(tap_left + pfet.TAP_WIDTH + gap, 3), high)
    enclose = rule("lvtn.4b")
    geo.box(cell, "lvtn", -enclose, round(-rule("poly.8") - enclose, 3), round(TIE_LENGTH + enclose, 3),
            round(TIE_HEIGHT + rule("poly.8") + enclose, 3))
    well = geo.box(cell, "nwell", round(-pfet.TAP_GAP - pfet.TAP_WIDTH - rule("difftap.10"), 3), -rule("difftap.8"),
                   round(TIE_LENGTH + pfet.TAP_GAP + pfet.TAP_WIDTH + rule("difftap.10"), 3),
                   round(TIE_HEIGHT + rule("difftap.8"), 3))
    return Tie(cell, [lower, upper], well, taps, strips[("upper", "left")], link)


def up_to_plate(cell, x, y):
    """A via, a met2 pad and a via2 at (x, y), from a met1 strip up to the in plate."""
    geo.square(cell, "via", x, y, rule("via.1a"))
    geo.square(cell, "met2", x, y, PAD)
    geo.square(cell, "via2", x, y, rule("via2.1a"))


def entry(model, w, l, nf, box, nets):
    return {"device": model, "w": w, "l": l, "nf": nf,
            "box": [round(value, 3) for value in (box.left, box.bottom, box.right, box.top)], "nets": nets}


@dataclasses.dataclass
class Strip:
    tie: Tie
    tie_trans: db.DTrans
    tie_well: db.DBox
    reset: object
    reset_trans: db.DTrans
    reset_diff: db.DBox
    deep: db.DBox
    body: db.DBox          # met1 strip of the reset's p-tap
    sources: list          # met1 strips of the reset's sources
    drains: list           # met1 strips of the reset's drains, on qfg
    bar: db.DBox = None    # met1 comb under the reset's sources and tap


def place_strip(layout, plated, name, reset=RESET):
    """The cut-off pfets and the reset switch in the strip above the array, with their wells; no wiring.

    reset is the switch's generator, total width, length and finger count.
    """
    top, array, inner = plated.top, plated.array, plated.inner
    base = max(unit.diff.top for unit in array.units)
    if abs(inner.top - (base + RING_INNER)) > 1e-6:
        raise AssertionError(f"the n-well ring stands {inner.top - base:.3f} um above the array, not {RING_INNER} um")

    # Cut-off pfets at the right, their well nwell.2a inside the vdd well's opening
    tie = tie_stack(layout, f"{name}_tie")
    tie_x = round(inner.right - RING_CLEAR - rule("nwell.2a") - tie.well.right, 3)
    tie_y = round(base + TIE_WELL_BOTTOM - tie.well.bottom, 3)
    tie_trans = db.DTrans(db.DVector(tie_x, tie_y))
    top.insert(db.DCellInstArray(tie.cell.cell_index(), tie_trans))
    tie_well = tie_trans * tie.well
    opening = tie_well.enlarged(rule("nwell.2a"), rule("nwell.2a"))

    # Reset switch in a p-well over a deep n-well, nwell.7 from the tie's well, level with the lower cut-off row
    generator, reset_w, reset_l, reset_nf = reset
    reset = generator(layout, reset_w, reset_l, reset_nf, 1, name=f"{name}_reset", straps=False)
    reset_diff = geo.bounding(reset.diff)
    head = round(reset.finger_w + centroid.HEAD, 3)
    space = rule("difftap.9")
    pwell = db.DBox(round(reset.taps[0].left - space, 3), round(reset_diff.bottom - space, 3),
                    round(reset_diff.right + space, 3), round(head + space, 3))
    deep = pwell.enlarged(rule("nwell.6"), rule("nwell.6"))
    reset_x = round(tie_well.left - rule("nwell.7") - deep.right, 3)
    reset_trans = db.DTrans(db.DVector(reset_x, tie_y))
    top.insert(db.DCellInstArray(reset.cell.cell_index(), reset_trans))
    pwell, deep = reset_trans * pwell, reset_trans * deep
    geo.box(top, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
    geo.cut(top, "nwell", [opening, pwell])

    body = reset_trans * reset.terminals["b"][1]
    sources = [reset_trans * column.metal for column in reset.columns if column.role == "s"]
    drains = [reset_trans * column.metal for column in reset.columns if column.role == "d"]
    return Strip(tie, tie_trans, tie_well, reset, reset_trans, reset_diff, deep, body, sources, drains)


def comb(top, strip):
    """The reset's sources and p-tap joined on met1 below the row; returns the bar."""
    bar_top = round(min(drain.bottom for drain in strip.drains) - rule("m1.2"), 3)
    bar_bottom = round(bar_top - rule("m1.1"), 3)
    strip.bar = geo.box(top, "met1", strip.body.left, bar_bottom, strip.sources[-1].right, bar_top)
    for column in [strip.body, *strip.sources]:
        geo.box(top, "met1", column.left, bar_top, column.right, column.bottom)
    return strip.bar


def wire_gate(top, plated, strip):
    """qfg: the drains on met2 to a rise between the wells, and on met4 to the top bank."""
    tie_trans, drains = strip.tie_trans, strip.drains
    riser_x = round(tech.snap((strip.deep.right + strip.tie_well.left) / 2), 3)
    tie_drain = tie_trans * strip.tie.drain
    half, reach = round(WIRE / 2, 3), round(rule("via.1a") / 2 + rule("m2.5"), 3)
    reset_y = round(drains[0].center().y, 3)
    tie_point = (round(tie_drain.center().x, 3), round(tie_drain.center().y, 3))
    for x, y in [(round(column.center().x, 3), reset_y) for column in drains] + [tie_point]:
        geo.square(top, "via", x, y, rule("via.1a"))
    for first, last, y in ((drains[0].center().x, drains[-1].center().x, reset_y), (tie_point[0], tie_point[0], tie_point[1])):
        geo.box(top, "met2", round(min(first - reach, riser_x), 3), round(y - half, 3), round(max(last + reach, riser_x), 3),
                round(y + half, 3))
    low, high = sorted((reset_y, tie_point[1]))
    riser_y = round(tech.snap((low + high) / 2), 3)
    geo.box(top, "met2", round(riser_x - mirror_fg.PAD_HALF_WIDTH, 3), round(low - half, 3),
            round(riser_x + mirror_fg.PAD_HALF_WIDTH, 3), round(high + half, 3))
    island = mirror_fg.rise(top, riser_x, riser_y)
    bank = plated.banks[-1]
    geo.box(top, "met4", round(riser_x - mirror_fg.JOIN_HALF_WIDTH, 3), round(bank.top - rule("m4.1"), 3),
            round(riser_x + mirror_fg.JOIN_HALF_WIDTH, 3), island.top)
    geo.cut(top, "met3", [island.enlarged(rule("m3.3d"), rule("m3.3d"))])
    top.shapes(geo.layer(top.layout(), "met3")).insert(island)


def label_strip(top, strip):
    """rst on the reset's gate bar, and the inner node tie by name."""
    geo.label(top, "met1", "rst", strip.reset_trans * strip.reset.gates[0])
    geo.text(top, "li1", TIE, (strip.tie_trans * strip.tie.link).center())


def strip_devices(strip, target):
    """The map's entries of the cut-off pfets and the reset switch, with every terminal but qfg's on target."""
    lower, upper = (strip.tie_trans * diff for diff in strip.tie.diffs)
    reset = strip.reset
    return [entry(pfet.MODEL, TIE_W, TIE_L, 1, lower, {"d": TIE, "g": target, "s": target, "b": target}),
            entry(pfet.MODEL, TIE_W, TIE_L, 1, upper, {"d": GATE, "g": target, "s": TIE, "b": target}),
            entry(reset.kind.model, reset.w, reset.l, reset.nf, strip.reset_trans * strip.reset_diff,
                  {"d": GATE, "g": "rst", "s": target, "b": target})]


def draw(layout, name=NAME):
    """Draw the mirror at mirror_gd's unit size; returns (top cell, placement map)."""
    plated = mirror_fg.draw_plated(layout, name, room_above=ROOM)
    top, array = plated.top, plated.array
    strip = place_strip(layout, plated, name)

    # in: both cut-off taps, and the reset's tap and sources combed together on met1 below the row
    for tap in strip.tie.taps:
        centre = strip.tie_trans * tap.center()
        up_to_plate(top, round(centre.x, 3), round(tech.snap(centre.y), 3))
    comb(top, strip)
    up_to_plate(top, round(strip.body.center().x, 3), round(strip.body.center().y, 3))
    wire_gate(top, plated, strip)

    # Ports, and the inner nets by name
    mirror_fg.label_ports(plated)
    label_strip(top, strip)
    geo.text(top, "met1", GATE, array.gate_straps[0].center())

    array.parameters["quasi_floating"] = True
    array.parameters["room_above"] = ROOM
    placement = centroid.placement_map(array, [plated.nwell_ring, plated.substrate], name,
                                       mirror_fg.plate_entries(plated, GATE), strip_devices(strip, "in"))
    return top, placement
