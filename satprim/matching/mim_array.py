"""Array of equal cap_mim_m3_1 units at 1:1 (ABBA over BAAB) or 1:4 (BBABB over BBABB) inside a ring of dummies.

Every unit stands on its own met3 plate, strapped into the common bottom plate `bot`, and the top plates of A
and B are joined on met4. Met4 crosses met3 only where a stub leaves its own plate and, at 1:1, at two joins.
"""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import limits, tech
from ..devices import cap_mim
from ..tech import rule

MAP_VERSION = 1
GENERATOR = "satprim.matching.mim_array"

# Active rows by ratio A:B, bottom row first
PATTERNS = {"1:1": ("ABBA", "BAAB"), "1:4": ("BBABB", "BBABB")}

PORTS = ("a", "b", "bot")

# Where each active row's A and B units meet their bus: (row, device): (channel, slot), channel k lying between
# rows k and k + 1, and the met3 joins of the bottom plates across the channels: (channel, end column).
# At 1:1 the routing of B is that of A turned by 180 degrees, so both see the same wiring. At 1:4 A takes one
# bus in the middle channel and B a bus in each outer channel, so B's wiring is about four times A's.
ROUTES = {
    "1:1": {"buses": {(1, "A"): (0, "upper"), (1, "B"): (1, "lower"), (2, "A"): (1, "upper"), (2, "B"): (2, "lower")},
            "joins": ((0, "right"), (1, "left"), (1, "right"), (2, "left"))},
    "1:4": {"buses": {(1, "A"): (1, "middle"), (2, "A"): (1, "middle"), (1, "B"): (0, "upper"), (2, "B"): (2, "lower")},
            "joins": ((0, "left"), (1, "right"), (2, "left"))},
}

RIM = rule("capm.3")
WIRE = 0.4                # met4 stubs and buses, met3 straps
CLEAR = 1.0               # bus to the met3 rim of the row that it serves
# capm to capm across a column: neighbouring plates stay 1.34 um from each capm (Magic's capm.11)
COLUMN_GAP = 1.5
# capm to capm across a row channel: a rim, CLEAR and a bus on each side, and 1 um between the buses
ROW_GAP = 4.1

# Dummy tie-down: a via3 outside the capm, by capm.5
TIE_VIA = rule("via3.1")
TIE_MET3 = 0.09           # via3.5 on every side
TIE_MET4 = rule("m4.3")
TIE_REACH = round(RIM + TIE_VIA + TIE_MET3, 3)    # met3 beyond the capm edge

BOT_TAB = 0.6             # met3 pin tab beside the bottom-left dummy


@dataclasses.dataclass
class Unit:
    row: int
    column: int
    device: str           # A, B or D (dummy)
    plate: db.DBox        # capm

    def entry(self):
        return {"row": self.row, "column": self.column, "device": self.device, "orientation": "R0",
                "x": round(self.plate.left, 3), "y": round(self.plate.bottom, 3)}


def validate(w, l, ratio, kit):
    limits.check_choice("ratio", ratio, PATTERNS, "a ratio of the MIM array")
    cap_mim.validate(w, l, 1, kit)


def grid_rows(pattern):
    dummies = "D" * (len(pattern[0]) + 2)
    return [dummies] + [f"D{row}D" for row in pattern] + [dummies]


def centre(low, size):
    """The middle of low .. low + size, on the grid."""
    return round(low + round(size / 2 / tech.GRID) * tech.GRID, 3)


def mim_array(layout, name, w, l, ratio="1:1", kit="sky130"):
    """Draw the table's array for ratio into a new cell; returns (cell, placement map)."""
    validate(w, l, ratio, kit)
    return draw(layout, name, w, l, PATTERNS[ratio], ratio, kit)


def draw(layout, name, w, l, pattern, ratio, kit="sky130", moves=None, missing=()):
    """The array with any two active rows of A and B. moves shifts units by (dx, dy) um and missing leaves units
    out, both keyed by (row, column); the layout check's cases use them, and mim_array() uses neither."""
    moves = moves or {}
    unit = cap_mim.cap_mim_m3_1(layout, w, l, 1, kit=kit, name=f"{name}_unit", labels=False, tab=False)
    pad = unit.terminals["c0"][1]
    cell = layout.create_cell(name)
    pitch_x, pitch_y = round(w + COLUMN_GAP, 3), round(l + ROW_GAP, 3)
    rows = grid_rows(pattern)
    columns = len(rows[0])
    last = columns - 1

    # Units
    units = []
    for row, letters in enumerate(rows):
        for column, letter in enumerate(letters):
            if (row, column) in missing:
                continue
            dx, dy = moves.get((row, column), (0.0, 0.0))
            x, y = round(column * pitch_x + dx, 3), round(row * pitch_y + dy, 3)
            cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans(db.DVector(x, y))))
            units.append(Unit(row, column, letter, db.DBox(x, y, x + w, y + l)))

    # Bottom plates: a strap across every column gap, and joins across the row channels at the end columns
    plan = ROUTES[ratio]
    strap_y = centre(-WIRE / 2, l)
    # Each strap runs from capm edge to capm edge over both rims, so that a unit moved by a few nm stays joined
    for row in range(len(rows)):
        for column in range(last):
            geo.box(cell, "met3", round(column * pitch_x + w, 3), round(row * pitch_y + strap_y, 3),
                    round((column + 1) * pitch_x, 3), round(row * pitch_y + strap_y + WIRE, 3))
    for channel, end in plan["joins"]:
        x = round((0 if end == "left" else last) * pitch_x + centre(-WIRE / 2, w), 3)
        geo.box(cell, "met3", x, round(channel * pitch_y + l, 3), round(x + WIRE, 3), round((channel + 1) * pitch_y, 3))

    # Buses, each with a stub from every unit that it serves; A leaves on the left and B on the right
    def bus_span(channel, slot):
        if slot == "lower":
            bottom = round(channel * pitch_y + l + RIM + CLEAR, 3)
        elif slot == "upper":
            bottom = round((channel + 1) * pitch_y - RIM - CLEAR - WIRE, 3)
        else:
            bottom = round(channel * pitch_y + l + centre(0, ROW_GAP - WIRE), 3)
        return bottom, round(bottom + WIRE, 3)

    buses = {}
    for (row, device), (channel, slot) in plan["buses"].items():
        members = [item for item in units if item.row == row and item.device == device]
        if not members:
            continue
        low, high = bus_span(channel, slot)
        upward = channel == row
        stubs = buses.setdefault((device, low, high), [])
        for item in members:
            x = round(item.plate.left + centre(-WIRE / 2, w), 3)
            pad_middle = round(item.plate.bottom + centre(pad.bottom, pad.height()), 3)
            if upward:
                stubs.append(geo.box(cell, "met4", x, pad_middle, round(x + WIRE, 3), high))
            else:
                stubs.append(geo.box(cell, "met4", x, low, round(x + WIRE, 3), pad_middle))
    routes = {"A": [], "B": []}
    for (device, low, high), stubs in buses.items():
        routes[device].append((low, high, stubs))

    # The exits stand 2 um beyond the dummies' tie-downs, where their fringe to bot is smaller
    outside = round(TIE_REACH + 2 * CLEAR, 3)
    exits = {"A": round(-outside - WIRE, 3), "B": round(last * pitch_x + w + outside, 3)}
    ports = {}
    for device, routed in routes.items():
        if not routed:
            continue
        x = exits[device]
        for low, high, stubs in routed:
            span = geo.bounding(stubs)
            if device == "A":
                geo.box(cell, "met4", x, low, span.right, high)
            else:
                geo.box(cell, "met4", span.left, low, round(x + WIRE, 3), high)
        low, high = min(item[0] for item in routed), max(item[1] for item in routed)
        ports[device.lower()] = geo.box(cell, "met4", x, low, round(x + WIRE, 3), high)

    # Dummies: the top plate's met4 runs out over a via3 beyond the capm onto its own met3
    pad_half = round(TIE_VIA / 2 + TIE_MET4, 3)
    via_half, met3_half = round(TIE_VIA / 2, 3), round(TIE_VIA / 2 + TIE_MET3, 3)
    for item in units:
        if item.device != "D":
            continue
        plate = item.plate
        middle_x = round(plate.left + centre(0, w), 3)
        middle_y = round(plate.bottom + centre(0, l), 3)
        if item.row in (0, len(rows) - 1):
            sign = -1 if item.row == 0 else 1
            edge = plate.bottom if sign < 0 else plate.top
            via = sorted([round(edge + sign * RIM, 3), round(edge + sign * (RIM + TIE_VIA), 3)])
            geo.box(cell, "via3", round(middle_x - via_half, 3), via[0], round(middle_x + via_half, 3), via[1])
            reach = sorted([edge, round(edge + sign * TIE_REACH, 3)])
            geo.box(cell, "met3", round(middle_x - met3_half, 3), reach[0], round(middle_x + met3_half, 3), reach[1])
            far = round(edge + sign * (RIM + TIE_VIA + TIE_MET4), 3)
            geo.box(cell, "met4", round(middle_x - pad_half, 3), min(far, middle_y), round(middle_x + pad_half, 3),
                    max(far, middle_y))
        else:
            sign = -1 if item.column == 0 else 1
            edge = plate.left if sign < 0 else plate.right
            via = sorted([round(edge + sign * RIM, 3), round(edge + sign * (RIM + TIE_VIA), 3)])
            geo.box(cell, "via3", via[0], round(middle_y - via_half, 3), via[1], round(middle_y + via_half, 3))
            reach = sorted([edge, round(edge + sign * TIE_REACH, 3)])
            geo.box(cell, "met3", reach[0], round(middle_y - met3_half, 3), reach[1], round(middle_y + met3_half, 3))
            far = round(edge + sign * (RIM + TIE_VIA + TIE_MET4), 3)
            geo.box(cell, "met4", min(far, middle_x), round(middle_y - pad_half, 3), max(far, middle_x),
                    round(middle_y + pad_half, 3))

    # Pin of the common bottom plate, beside the bottom-left dummy
    ports["bot"] = geo.box(cell, "met3", round(-RIM - BOT_TAB, 3), -RIM, -RIM, round(-RIM + BOT_TAB, 3))
    for port in PORTS:
        if port in ports:
            geo.label(cell, "met3" if port == "bot" else "met4", port, ports[port])

    parameters = {"w": w, "l": l, "m": 1, "pattern": list(pattern), "ratio": ratio, "unit_pitch": pitch_x,
                  "row_pitch": pitch_y, "ports": list(PORTS), "kit": kit}
    placement = {
        "version": MAP_VERSION,
        "generator": GENERATOR,
        "cell": name,
        "ratio": ratio,
        "parameters": parameters,
        "units": [item.entry() for item in units],
    }
    return cell, placement
