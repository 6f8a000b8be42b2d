"""Common-centroid pMOS mirror array at 1:1 (ABBA over BAAB) or 1:4 (BBABB over BBABB), with dummies at every row
end and a dummy row above and below.

Every unit is one pfet_01v8_lvt cell placed with its own orientation. A is the diode-connected device, so its
drains run up onto the gate bar; B drains drop onto an output bus; sources, dummies and wells go to the supply.
The two gate bars meet in one met1 strap on the centre line. With floating_gate, A's drains stay off the gate
bar and land on met3 instead, and the gate bars with their strap are the floating gate.
"""

import dataclasses
import math

import klayout.db as db

from .. import geometry as geo
from .. import limits
from ..devices import mos, pfet
from ..tech import rule

MAP_VERSION = 1

# Active rows by ratio A:B, bottom row first. Note that ABBBBA rows copy 1:2, not 1:4: they hold two A units
# for four B units.
PATTERNS = {"1:1": ("ABBA", "BAAB"), "1:4": ("BBABB", "BBABB")}
PATTERN_1TO1 = PATTERNS["1:1"]
PATTERN_1TO4 = PATTERNS["1:4"]

# Wider units put diffusion in the dummy rows more than 15 um from an n-tap (LU.3)
UNIT_W_MAX = 26.0

UNIT_GAP = 0.42           # diff to diff between neighbouring units
BUS_REGION = 1.4          # diff to diff across a bus region (tap strip and two met2 buses)
HEAD = round(pfet.HEAD_GAP + rule("licon.1") + rule("licon.8a"), 3)  # diff edge to the top of a poly head
HEAD_CLEAR = 0.15         # poly head to a tap strip, with nsd.5b of implant between
TAP_STRIP = 0.41          # tap strip width
# Every strip lands on its bus through two vias stacked across the bus, so that one open via loses no unit
VIAS_ACROSS = round(2 * rule("via.1a") + rule("via.2"), 3)
BUS = round(VIAS_ACROSS + 2 * rule("m2.4"), 3)         # met2 bus height
# The 0.26 um strip encloses a via by only via.4a at its sides, so its end must clear the outer via by via.5a
REACH = round(rule("via.5a") - rule("m2.4"), 3)        # strip overrun past a bus
# Diff edge to the nearer bus, with m1.2 left between a dummy drain's end and a B drain's end on one column
BUS_INSET = round((BUS_REGION - 2 * BUS - 2 * REACH - rule("m1.2")) / 2, 3)
EDGE_GAP = 1.4            # array edge to the inner edge of the n-well ring, room for the output risers
END_GAP = 1.2             # outer diff to the ring across a dummy row's gate heads
RISER = 0.3               # width of a vertical met2 output riser

# A drain landing of the floating-gate array: a met1 pad at the gate end of the drain strip, two vias across it,
# a met2 pad and two via2. The pad reaches over the unit's own gate, because the neighbour across the unit gap
# may be the other A of the row with its landing facing this one. Offsets are from the drain strip's centre.
LANDING_WIDTH = round(2 * rule("via.1a") + rule("via.2") + 2 * rule("via.4a"), 3)
# Inner edge m1.2 clear of the unit's source strip at the shortest gate
LANDING_INWARD = round(pfet.KIND.l_min + pfet.COLUMN - pfet.STRIP / 2 - rule("m1.2"), 3)
LANDING_OUTWARD = round(LANDING_WIDTH - LANDING_INWARD, 3)
LANDING_REACH = round(pfet.HEAD_GAP - rule("m1.5") - rule("m1.2"), 3)  # strip end past the diff, m1.2 short of the gate bar
LANDING_HEIGHT = round(rule("via.1a") + 2 * rule("via.5a"), 3)
LANDING_MET2_HEIGHT = round(rule("via2.1a") + 2 * rule("via2.5"), 3)
LANDING_MET2_WIDTH = round(2 * rule("via2.1a") + rule("via2.2") + 2 * rule("via2.4"), 3)

# Well islands of the bulk-driven array: each A and B unit in an n-well of its own, tapped along its source
# side, nwell.2a from its neighbours' wells. The dummies keep the vdd well and a tap strip in each bus region.
ISLAND_W = 20.0
ISLAND_L = 5.0
ISLAND_TAP_SIDE = round(pfet.TAP_GAP + pfet.TAP_WIDTH + rule("difftap.10"), 3)     # diff edge to the island edge
ISLAND_GAP = round(rule("difftap.8") + rule("nwell.2a") + ISLAND_TAP_SIDE, 3)
ISLAND_BUS_REGION = round(pfet.TAP_GAP + TAP_STRIP + rule("difftap.10") + rule("nwell.2a") + rule("difftap.8"), 3)
ISLAND_PAD_WIDTH = round(rule("via2.1a") + 2 * rule("via2.4"), 3)
ISLAND_PAD_HEIGHT = round(2 * rule("via2.1a") + rule("via2.2") + 2 * rule("via2.5"), 3)


@dataclasses.dataclass
class Unit:
    row: int
    column: int
    device: str            # A, B or D (dummy)
    orientation: str       # R0, MY (mirrored in x), MX (mirrored in y) or R180
    trans: db.DTrans
    diff: db.DBox

    def entry(self):
        return {"row": self.row, "column": self.column, "device": self.device, "orientation": self.orientation,
                "x": round(self.diff.left, 3), "y": round(self.diff.bottom, 3)}


@dataclasses.dataclass
class Array:
    cell: db.Cell
    units: list
    extent: db.DBox          # every unit's drawing, before rings
    gate_straps: list        # met1 straps joining the gate bars
    gate_bars: list
    output: list             # met2 output buses
    supply: list             # met2 supply buses
    tap_strips: list         # tap boxes of the n-tap strips
    parameters: dict
    landings: list = dataclasses.field(default_factory=list)  # via2 of each A drain landing, floating gate only
    input: list = dataclasses.field(default_factory=list)     # met3 strap joining the landings, when drawn
    islands: list = dataclasses.field(default_factory=list)   # (unit, n-well, tap) of each unit, well islands only


def orientation_of(flipped, mirrored):
    return {(False, False): "R0", (False, True): "MY", (True, False): "MX", (True, True): "R180"}[(flipped, mirrored)]


def place(unit_width, unit_height, x, y, flipped, mirrored):
    """The transform that puts a unit's diff at (x, y), flipped about x and mirrored about y as asked."""
    rotation = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M90,
                (True, False): db.DTrans.M0, (True, True): db.DTrans.R180}[(flipped, mirrored)]
    return db.DTrans(rotation, db.DVector(round(x + unit_width * mirrored, 3), round(y + unit_height * flipped, 3)))


def via_pair(cell, x, low, high):
    """Two vias centred at x, one above the other, between the heights low and high (a bus); returns them."""
    size, space = rule("via.1a"), rule("via.2")
    if high - low < VIAS_ACROSS + 2 * rule("m2.4") - 1e-9:
        raise ValueError(f"a bus {high - low:.3f} um tall cannot hold two vias")
    middle = round((low + high) / 2, 3)
    bottom = round(round((middle - VIAS_ACROSS / 2) / 0.005) * 0.005, 3)
    vias = []
    for index in range(2):
        via_bottom = round(bottom + index * (size + space), 3)
        vias.append(geo.box(cell, "via", round(x - size / 2, 3), via_bottom, round(x + size / 2, 3),
                            round(via_bottom + size, 3)))
    return vias


def extend(cell, strip, to):
    """Extend a met1 strip vertically so that it reaches the height to."""
    geo.box(cell, "met1", strip.left, min(strip.bottom, to), strip.right, max(strip.top, to))


def land_drain(cell, strip, diff, gate_up):
    """Land an A drain on met3 at the gate end of its strip, two vias at each level; returns the two via2."""
    if gate_up:
        end = round(diff.top + LANDING_REACH, 3)
        low = round(end - LANDING_HEIGHT, 3)
    else:
        end = round(diff.bottom - LANDING_REACH, 3)
        low = end
    extend(cell, strip, end)

    middle = round(strip.center().x, 3)
    inward = 1 if middle < diff.center().x else -1
    left, right = sorted([round(middle + inward * LANDING_INWARD, 3), round(middle - inward * LANDING_OUTWARD, 3)])
    geo.box(cell, "met1", left, low, right, round(low + LANDING_HEIGHT, 3))
    centre = round((left + right) / 2, 3)

    size, space = rule("via.1a"), rule("via.2")
    via_low = round(low + rule("via.5a"), 3)
    for offset in (-(size + space) / 2, (size + space) / 2):
        via_left = round(centre + offset - size / 2, 3)
        geo.box(cell, "via", via_left, via_low, round(via_left + size, 3), round(via_low + size, 3))

    level = round(via_low + size / 2, 3)
    pad_low = round(level - LANDING_MET2_HEIGHT / 2, 3)
    geo.box(cell, "met2", round(centre - LANDING_MET2_WIDTH / 2, 3), pad_low, round(centre + LANDING_MET2_WIDTH / 2, 3),
            round(pad_low + LANDING_MET2_HEIGHT, 3))
    size, space = rule("via2.1a"), rule("via2.2")
    via_low = round(level - size / 2, 3)
    landed = []
    for offset in (-(size + space) / 2, (size + space) / 2):
        via_left = round(centre + offset - size / 2, 3)
        landed.append(geo.box(cell, "via2", via_left, via_low, round(via_left + size, 3), round(via_low + size, 3)))
    return landed


def land_tap(cell, strip, diff, gate_up):
    """Land an island tap's met1 strip on met3 at the gate end, two vias and two via2 stacked along it; returns
    the via2. The strip ends where an A drain strip ends, m1.2 short of the gate bar."""
    if gate_up:
        end = round(diff.top + LANDING_REACH, 3)
        extend(cell, strip, end)
        pad = db.DBox(0, round(end - ISLAND_PAD_HEIGHT, 3), 0, end)
    else:
        end = round(diff.bottom - LANDING_REACH, 3)
        extend(cell, strip, end)
        pad = db.DBox(0, end, 0, round(end + ISLAND_PAD_HEIGHT, 3))
    middle = round(strip.center().x, 3)
    geo.box(cell, "met2", round(middle - ISLAND_PAD_WIDTH / 2, 3), pad.bottom, round(middle + ISLAND_PAD_WIDTH / 2, 3),
            pad.top)

    size, space = rule("via.1a"), rule("via.2")
    for index in range(2):
        low = round(pad.top - rule("via.5a") - size - index * (size + space), 3) if gate_up else \
            round(pad.bottom + rule("via.5a") + index * (size + space), 3)
        geo.box(cell, "via", round(middle - size / 2, 3), low, round(middle + size / 2, 3), round(low + size, 3))
    size, space = rule("via2.1a"), rule("via2.2")
    landed = []
    for index in range(2):
        low = round(pad.bottom + rule("via2.5") + index * (size + space), 3)
        landed.append(geo.box(cell, "via2", round(middle - size / 2, 3), low, round(middle + size / 2, 3),
                              round(low + size, 3)))
    return landed


def validate_pattern(pattern, given):
    """Refuse rows that the array cannot draw; messages give the pattern as the caller wrote it (given)."""
    shown = f"pattern = {given!r}"
    if isinstance(pattern, str) or not pattern or any(not isinstance(row, str) for row in pattern):
        raise ValueError(f"{shown} is not a sequence of rows of text, such as ('ABBA', 'BAAB')")
    if len(pattern) != 2:
        raise ValueError(f"{shown} has {len(pattern)} rows; the array is drawn for two active rows")
    if any(len(row) != len(pattern[0]) for row in pattern):
        raise ValueError(f"{shown} has rows of unequal length")
    if set("".join(pattern)) - set("AB"):
        raise ValueError(f"{shown} holds devices other than A and B")
    for row in pattern:
        if row != row[::-1]:
            raise ValueError(f"{shown} has the row {row}, which is not symmetric about its centre")
    # Equal counts in both rows put the centroids of A and B on one height as well
    for device in "AB":
        counts = [row.count(device) for row in pattern]
        if counts[0] != counts[1]:
            raise ValueError(f"{shown} holds {counts[0]} and {counts[1]} units of {device}; both rows need the same")
    if not all(device in "".join(pattern) for device in "AB"):
        raise ValueError(f"{shown} needs units of both A and B")


def ratio_of(pattern):
    """The ratio A:B that the pattern copies, in lowest terms, such as '1:4'."""
    count_a, count_b = ("".join(pattern).count(device) for device in "AB")
    if not count_a or not count_b:
        raise ValueError(f"pattern = {pattern!r} needs units of both A and B")
    divisor = math.gcd(count_a, count_b)
    return f"{count_a // divisor}:{count_b // divisor}"


def pattern_for(ratio):
    limits.check_choice("ratio", ratio, PATTERNS, "a ratio of the common-centroid generator")
    return PATTERNS[ratio]


def resolve(pattern, ratio):
    """The pattern and its ratio, from either or both; anything outside the table is refused."""
    if pattern is None:
        ratio = "1:1" if ratio is None else ratio
        return pattern_for(ratio), ratio
    if ratio is not None:
        pattern_for(ratio)
    given = pattern
    if not isinstance(pattern, str):
        try:
            pattern = tuple(pattern)
        except TypeError:
            raise ValueError(f"pattern = {given!r} is not a sequence of rows of text, such as ('ABBA', 'BAAB')") from None
    validate_pattern(pattern, given)
    drawn = ratio_of(pattern)
    if ratio is not None and ratio != drawn:
        raise ValueError(f"pattern = {given!r} copies {drawn}, not ratio = {ratio!r}")
    if drawn not in PATTERNS:
        raise ValueError(f"pattern = {given!r} copies {drawn}; the generator draws {limits.listed(PATTERNS)}")
    # Only the table's own patterns have test cells at the edges of the size limits
    if pattern != PATTERNS[drawn]:
        raise ValueError(f"pattern = {given!r} is not the table's pattern for {drawn}, which the generator draws "
                         f"only as {PATTERNS[drawn]!r}")
    return pattern, drawn


def validate(w, l, pattern=None, ratio=None, kit="sky130", floating_gate=False, well_islands=False):
    """Check every parameter of the array before anything is drawn; returns the pattern and its ratio."""
    limits.check_kit(kit)
    if not isinstance(floating_gate, bool):
        raise ValueError(f"floating_gate = {limits.shown(floating_gate)} is not True or False")
    if not isinstance(well_islands, bool):
        raise ValueError(f"well_islands = {limits.shown(well_islands)} is not True or False")
    pattern, ratio = resolve(pattern, ratio)
    # The floating-gate mirrors are 1:1, and the layout check holds no other table for them
    if floating_gate and ratio != "1:1":
        raise ValueError(f"floating_gate = True is drawn at ratio = '1:1' only, not ratio = {ratio!r}")
    # The islands are drawn and checked at mirror_bd's one size, with A's drains landed as in the floating gate
    if well_islands:
        if ratio != "1:1":
            raise ValueError(f"well_islands = True is drawn at ratio = '1:1' only, not ratio = {ratio!r}")
        if not floating_gate:
            raise ValueError("well_islands = True needs floating_gate = True, which lands A's drains off the gate bar")
        if abs(w - ISLAND_W) > limits.SLACK or abs(l - ISLAND_L) > limits.SLACK:
            raise ValueError(f"well_islands = True is drawn at w = {ISLAND_W:g} um, l = {ISLAND_L:g} um only, not "
                             f"w = {limits.shown(w)} um, l = {limits.shown(l)} um")
    limits.check_length("w", w, rule("difftap.2"), UNIT_W_MAX, "the narrowest unit (difftap.2)",
                        "the widest unit of the common-centroid array (LU.3 in the dummy rows)")
    limits.check_length("l", l, pfet.KIND.l_min, mos.L_MAX, "the shortest pfet_01v8_lvt",
                        "the longest unit of the common-centroid array")
    return pattern, ratio


def common_centroid(layout, name, w, l, pattern=None, kit="sky130", ratio=None, floating_gate=False,
                    input_strap=True, well_islands=False):
    """Draw the array into a new cell and return it with its routing handles. The pattern is the table's for
    ratio ('1:1' when neither is given), or the one given, whose unit counts must give a ratio of the table.

    With floating_gate, A's drains land on met3 and stay off the gate bars. A met3 strap then joins the
    landings unless input_strap is False, where the caller's own met3 (a capacitor plate) joins them.

    With well_islands every A and B unit gets an n-well of its own with an n-tap along its source side, landed
    on met3 beside the A drains, so that the met3 strap joins the bodies to A's drains.
    """
    pattern, ratio = validate(w, l, pattern, ratio, kit, floating_gate, well_islands)
    unit = pfet.pfet_01v8_lvt(layout, w, l, 1, 1, kit=kit, name=f"{name}_unit", straps=False, tap=False, nwell=False,
                              implants=False)
    unit_width = unit.diff[0].width()
    unit_height = unit.diff[0].height()
    unit_gap = ISLAND_GAP if well_islands else UNIT_GAP
    bus_region = ISLAND_BUS_REGION if well_islands else BUS_REGION
    bus_inset = round((bus_region - 2 * BUS - 2 * REACH - rule("m1.2")) / 2, 3)
    pitch = round(unit_width + unit_gap, 3)
    cell = layout.create_cell(name)

    rows = ["D" * (len(pattern[0]) + 2)] + ["D" + row + "D" for row in pattern] + ["D" * (len(pattern[0]) + 2)]
    columns = len(rows[0])

    # Row heights: dummy, bus region, active, gate region, active (flipped), bus region, dummy
    bottoms = [0.0]
    bottoms.append(round(bottoms[0] + unit_height + bus_region, 3))
    gate_region = round(2 * (HEAD + HEAD_CLEAR) + TAP_STRIP, 3)
    bottoms.append(round(bottoms[1] + unit_height + gate_region, 3))
    bottoms.append(round(bottoms[2] + unit_height + bus_region, 3))
    flips = [True, False, True, False]
    width = round(columns * pitch - unit_gap, 3)

    units = []
    for row, (letters, bottom, flipped) in enumerate(zip(rows, bottoms, flips)):
        for column, letter in enumerate(letters):
            # With an odd count the centre unit is mirrored in flipped rows, so the array is symmetric about its
            # centre point as well
            mirrored = column >= columns / 2 or (column * 2 + 1 == columns and flipped)
            trans = place(unit_width, unit_height, column * pitch, bottom, flipped, mirrored)
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
            units.append(Unit(row, column, letter, orientation_of(flipped, mirrored), trans, trans * unit.diff[0]))

    # Bus regions: supply bus on the dummy side, output bus on the active side
    regions = [(round(bottoms[0] + unit_height, 3), bottoms[1]), (round(bottoms[2] + unit_height, 3), bottoms[3])]
    left_edge, right_edge = round(-EDGE_GAP, 3), round(width + EDGE_GAP, 3)
    supply_y = [(round(regions[0][0] + bus_inset, 3), round(regions[0][0] + bus_inset + BUS, 3)),
                (round(regions[1][1] - bus_inset - BUS, 3), round(regions[1][1] - bus_inset, 3))]
    output_y = [(round(regions[0][1] - bus_inset - BUS, 3), round(regions[0][1] - bus_inset, 3)),
                (round(regions[1][0] + bus_inset, 3), round(regions[1][0] + bus_inset + BUS, 3))]
    riser_left = [round(-EDGE_GAP / 2 - RISER / 2, 3), round(width + EDGE_GAP / 2 - RISER / 2, 3)]
    output = [geo.box(cell, "met2", riser_left[0], low, round(riser_left[1] + RISER, 3), high) for low, high in output_y]
    for left in riser_left:
        geo.box(cell, "met2", left, output_y[0][0], round(left + RISER, 3), output_y[1][1])

    # Tap strips across the middle of each bus region and of the gate region put an n-tap on both sides of
    # every active row, so that tall units keep every p+ diff within LU.3 of a tap
    tap_strips = []
    gate_middle = (bottoms[1] + unit_height + bottoms[2]) / 2
    if well_islands:
        # Only the dummy rows need them, so each strip hugs its dummy row and the islands keep nwell.2a clear
        for bottom in (round(regions[0][0] + pfet.TAP_GAP, 3), round(regions[1][1] - pfet.TAP_GAP - TAP_STRIP, 3)):
            tap_strips.append(db.DBox(left_edge, bottom, right_edge, round(bottom + TAP_STRIP, 3)))
    else:
        for low, high in regions + [(gate_middle, gate_middle)]:
            middle = (low + high) / 2
            bottom = round(round((middle - TAP_STRIP / 2) / 0.005) * 0.005, 3)
            tap_strips.append(db.DBox(left_edge, bottom, right_edge, round(bottom + TAP_STRIP, 3)))

    # Source and drain columns
    # A dummy row and its active row share a supply bus, and their strips in one column meet there at the same
    # x, so each landing is drawn once
    row_bus = {0: 0, 1: 0, 2: 1, 3: 1}
    landed = set()

    def land(x, low, high):
        place = (round(x, 3), low, high)
        if place not in landed:
            landed.add(place)
            via_pair(cell, x, low, high)

    gate_bars, landings, islands = [], [], []
    for row in range(4):
        row_units = [item for item in units if item.row == row]
        region = row_bus[row]
        supply_low, supply_high = supply_y[region]
        output_low, output_high = output_y[region]
        toward_bus_up = row in (0, 2)
        supply_far = round(supply_high + REACH, 3) if toward_bus_up else round(supply_low - REACH, 3)
        output_far = round(output_high + REACH, 3) if toward_bus_up else round(output_low - REACH, 3)
        pads = []
        for item in row_units:
            strips = {column.role: item.trans * column.metal for column in unit.columns}
            pad = item.trans * unit.gates[0]
            pads.append(pad)
            gate_far = pad.bottom if toward_bus_up else pad.top
            extend(cell, strips["s"], supply_far)
            land(strips["s"].center().x, supply_low, supply_high)
            if item.device == "D":
                extend(cell, strips["d"], supply_far)
                land(strips["d"].center().x, supply_low, supply_high)
                extend(cell, strips["s"], gate_far)
                bridge = strips["s"] + pad
                geo.box(cell, "met1", bridge.left, pad.bottom, bridge.right, pad.top)
            elif item.device == "B":
                extend(cell, strips["d"], output_far)
                land(strips["d"].center().x, output_low, output_high)
            elif floating_gate:
                landings += land_drain(cell, strips["d"], item.diff, gate_up=not toward_bus_up)
            else:
                extend(cell, strips["d"], gate_far)
            if well_islands and item.device != "D":
                islands.append(draw_island(cell, item, strips["s"], gate_up=not toward_bus_up))
                landings += islands[-1][3]
        if row in (1, 2):
            active = pads[1:-1]
            bar = geo.bounding(active)
            gate_bars.append(geo.box(cell, "met1", bar.left, bar.bottom, bar.right, bar.top))

    # Strap joining the two gate groups on the centre line
    # An odd column count can put the centre 2.5 nm off the grid
    centre = round(round(width / 2 / 0.005) * 0.005, 3)
    low, high = sorted([gate_bars[0].top, gate_bars[1].bottom])
    strap = geo.box(cell, "met1", round(centre - 0.2, 3), round(low - 0.1, 3), round(centre + 0.2, 3), round(high + 0.1, 3))

    # Supply buses run to the ring, where the cell drops vias onto it
    supply = [geo.box(cell, "met2", left_edge, low, right_edge, high) for low, high in supply_y]

    # met3 over every A landing, across the gate region
    input_metal = []
    if landings and input_strap:
        span, enclose = geo.bounding(landings), rule("m3.4")
        input_metal.append(geo.box(cell, "met3", round(span.left - enclose, 3), round(span.bottom - enclose, 3),
                                   round(span.right + enclose, 3), round(span.top + enclose, 3)))

    # psdm and lvtn over each row of units, or over each unit where island taps stand between them
    psd, lvt = rule("psd.5a"), rule("lvtn.4b")
    if well_islands:
        for item in units:
            box = item.diff
            geo.box(cell, "psdm", round(box.left - psd, 3), round(box.bottom - psd, 3), round(box.right + psd, 3),
                    round(box.top + psd, 3))
            geo.box(cell, "lvtn", round(box.left - lvt, 3), round(box.bottom - lvt, 3), round(box.right + lvt, 3),
                    round(box.top + lvt, 3))
    else:
        for row, bottom in enumerate(bottoms):
            geo.box(cell, "psdm", round(-psd, 3), round(bottom - psd, 3), round(width + psd, 3), round(bottom + unit_height + psd, 3))
            geo.box(cell, "lvtn", round(-lvt, 3), round(bottom - lvt, 3), round(width + lvt, 3), round(bottom + unit_height + lvt, 3))

    extent = db.DBox(0, round(-pfet.HEAD_GAP - 0.25, 3), width, round(bottoms[3] + unit_height + pfet.HEAD_GAP + 0.25, 3))
    parameters = {"w": w, "l": l, "nf": 1, "pattern": list(pattern), "ratio": ratio, "unit_pitch": pitch, "kit": kit,
                  "floating_gate": floating_gate}
    if well_islands:
        parameters["well_islands"] = True
    return Array(cell, units, extent, [strap], gate_bars, output, supply, tap_strips, parameters, landings, input_metal,
                 [island[:3] for island in islands])


def draw_island(cell, item, source, gate_up):
    """An n-tap along the unit's source side and the n-well round the unit and its tap; returns
    (unit, n-well, tap, via2 of the tap's landing)."""
    diff = item.diff
    if source.center().x < diff.center().x:
        left = round(diff.left - pfet.TAP_GAP - pfet.TAP_WIDTH, 3)
    else:
        left = round(diff.right + pfet.TAP_GAP, 3)
    tap, strip = mos.body_tap(cell, left, diff.bottom, diff.top)
    enclose = rule("nsd.5b")
    geo.box(cell, "nsdm", round(tap.left - enclose, 3), round(tap.bottom - enclose, 3), round(tap.right + enclose, 3),
            round(tap.top + enclose, 3))
    around = geo.bounding([diff, tap])
    enclose = max(rule("difftap.8"), rule("difftap.10"))
    well = geo.box(cell, "nwell", round(around.left - enclose, 3), round(around.bottom - enclose, 3),
                   round(around.right + enclose, 3), round(around.top + enclose, 3))
    return item, well, tap, land_tap(cell, strip, diff, gate_up)


def draw_tap_strips(cell, array, ring):
    """The n-tap strips, joined to the ring's tap and li1 at both ends."""
    size = rule("licon.1")
    for strip in array.tap_strips:
        left, right = ring.outer.left, ring.outer.right
        geo.box(cell, "tap", left, strip.bottom, right, strip.top)
        enclose = rule("nsd.5b")
        geo.box(cell, "nsdm", round(left, 3), round(strip.bottom - enclose, 3), round(right, 3), round(strip.top + enclose, 3))
        contact = round(strip.bottom + (strip.height() - size) / 2, 3)
        inner_left, inner_right = round(left + ring.width + 0.3, 3), round(right - ring.width - 0.3, 3)
        geo.cut_row(cell, "licon", inner_left, inner_right, size, rule("licon.2"), 0.0, contact, axis="x")
        offset = round((ring.width - size) / 2, 3)
        geo.box(cell, "li1", round(left + offset, 3), contact, round(right - offset, 3), round(contact + size, 3))


def placement_map(array, rings, cell_name, plates=None, devices=None):
    """The map of the array; a floating-gate array also lists its capacitor plates (none without them), and a
    block with devices of its own outside the array lists those."""
    data = {
        "version": MAP_VERSION,
        "generator": "satprim.matching.centroid",
        "cell": cell_name,
        "ratio": array.parameters["ratio"],
        "parameters": array.parameters,
        "units": [unit.entry() for unit in array.units],
        "rings": [ring.entry() for ring in rings],
    }
    if array.parameters["floating_gate"] and (not array.parameters.get("well_islands") or plates is not None):
        data["plates"] = list(plates or [])
    if array.islands:
        data["wells"] = [{"net": "in", "box": [round(value, 3) for value in (well.left, well.bottom, well.right, well.top)],
                          "unit": {"row": unit.row, "column": unit.column, "device": unit.device}}
                         for unit, well, _ in array.islands]
    if devices is not None:
        data["devices"] = list(devices)
    return data
