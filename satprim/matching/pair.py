"""Interdigitated differential pair: one row of nf = 1 units, ABBA repeated, a dummy at each end, inside a body ring."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import limits, tech
from ..devices import nfet, pfet
from ..tech import rule
from . import centroid, rings

MAP_VERSION = 1
GENERATOR = "satprim.matching.pair"
PORTS = ("da", "db", "ga", "gb", "s", "b")

KINDS = {"pfet_01v8_lvt": pfet, "nfet_01v8": nfet}

# Stated limits
FINGER_W_MAX = 20.0
L_MAX = 20.0
FINGERS_MIN = 2
FINGERS_MAX = 8

UNIT_GAP = 0.42           # diff to diff between neighbouring units
BUS = centroid.BUS        # met2 bus height, two vias stacked across
REACH = centroid.REACH    # strip overrun past its far bus
BUS_SPACE = 0.3
DRAIN_CLEAR = 0.4         # diff bottom to the first drain bus
GATE_CLEAR = 0.4          # gate pad top to the first gate bus
RISER = 0.26              # met1 gate riser
BUS_OVERRUN = 0.1         # bus end past the outer strip, for m2.5 round the end vias
SIDE_GAP = 0.6            # outer diff to the ring's tap
END_GAP = 0.3             # far strip end to the ring's tap


@dataclasses.dataclass
class Unit:
    column: int
    device: str            # A, B or D
    orientation: str       # R0 or MY
    diff: db.DBox

    def entry(self):
        return {"row": 0, "column": self.column, "device": self.device, "orientation": self.orientation,
                "x": round(self.diff.left, 3), "y": round(self.diff.bottom, 3)}


def pattern_for(fingers):
    """Active units from left to right: ABBA repeated, so both centroids sit on the row's centre."""
    return "ABBA" * (fingers // 2)


def validate(kind, w, l, fingers, kit):
    limits.check_kit(kit)
    limits.check_choice("kind", kind, KINDS, "a device of the pair")
    if not isinstance(fingers, int) or isinstance(fingers, bool):
        raise ValueError(f"fingers = {limits.shown(fingers)} is not a whole number")
    if fingers < FINGERS_MIN or fingers > FINGERS_MAX or fingers % 2:
        raise ValueError(f"fingers = {fingers} is not an even count from {FINGERS_MIN} to {FINGERS_MAX} a side")
    limits.check_length("w", w, rule("difftap.2"), FINGER_W_MAX, "the transistor width (difftap.2)",
                        "the widest finger of the pair (LU.2, LU.3)")
    limits.check_length("l", l, KINDS[kind].KIND.l_min, L_MAX, f"the shortest {kind}", "the longest finger of the pair")


def unit_cell(layout, kind, w, l, kit, name):
    if kind == "pfet_01v8_lvt":
        return pfet.pfet_01v8_lvt(layout, w, l, 1, 1, kit=kit, name=name, straps=False, tap=False, nwell=False,
                                  implants=False)
    return nfet.nfet_01v8(layout, w, l, 1, 1, kit=kit, name=name, straps=False, tap=False, implants=False)


def met1(cell, box):
    return geo.box(cell, "met1", box.left, box.bottom, box.right, box.top)


def draw(layout, kind, w, l, fingers, name=None, kit="sky130"):
    """Draw the pair at finger size w by l with fingers units per side; returns (top cell, placement map)."""
    validate(kind, w, l, fingers, kit)
    name = name or f"pair_{kind.split('_')[0]}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p")
    unit = unit_cell(layout, kind, w, l, kit, f"{name}_unit")
    unit_width, height = unit.diff[0].width(), unit.diff[0].height()
    pitch = round(unit_width + UNIT_GAP, 3)
    top = layout.create_cell(name)

    letters = "D" + pattern_for(fingers) + "D"
    count = len(letters)
    width = round(count * pitch - UNIT_GAP, 3)

    # Right half mirrored, so that A and B each have as many units of either hand
    units, placed = [], []
    for column, letter in enumerate(letters):
        mirrored = column >= count / 2
        trans = centroid.place(unit_width, height, column * pitch, 0.0, False, mirrored)
        top.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
        units.append(Unit(column, letter, "MY" if mirrored else "R0", trans * unit.diff[0]))
        placed.append(({column_.role: trans * column_.metal for column_ in unit.columns}, trans * unit.gates[0]))

    # Heights of the buses: drains and source below the row, gates above
    da_top = round(-DRAIN_CLEAR, 3)
    da = (round(da_top - BUS, 3), da_top)
    db_ = (round(da[0] - BUS_SPACE - BUS, 3), round(da[0] - BUS_SPACE, 3))
    source = (round(db_[0] - BUS_SPACE - BUS, 3), round(db_[0] - BUS_SPACE, 3))
    pad_top = placed[0][1].top
    ga = (round(pad_top + GATE_CLEAR, 3), round(pad_top + GATE_CLEAR + BUS, 3))
    gb = (round(ga[1] + BUS_SPACE, 3), round(ga[1] + BUS_SPACE + BUS, 3))
    drain_end = round(db_[0] - REACH, 3)
    source_end = round(source[0] - REACH, 3)
    gate_end = round(gb[1] + REACH, 3)

    # Every A and B strip runs to the same far end, past both buses of its kind, and lands on its own bus
    # through two vias, so both sides see the same metal, length and vias
    drains = {"A": da, "B": db_}
    gates = {"A": ga, "B": gb}
    for item, (strips, pad) in zip(units, placed):
        if item.device == "D":
            continue
        drain, source_strip = strips["d"], strips["s"]
        met1(top, db.DBox(drain.left, drain_end, drain.right, drain.top))
        centroid.via_pair(top, drain.center().x, *drains[item.device])
        met1(top, db.DBox(source_strip.left, source_end, source_strip.right, source_strip.top))
        centroid.via_pair(top, source_strip.center().x, *source)
        middle = tech.snap(pad.center().x - RISER / 2)
        riser = met1(top, db.DBox(middle, pad.bottom, round(middle + RISER, 3), gate_end))
        centroid.via_pair(top, riser.center().x, *gates[item.device])

    # Buses over the active units
    active = [strips for item, (strips, _) in zip(units, placed) if item.device != "D"]
    bus_left = round(min(strip.left for strips in active for strip in strips.values()) - BUS_OVERRUN, 3)
    bus_right = round(max(strip.right for strips in active for strip in strips.values()) + BUS_OVERRUN, 3)
    buses = {}
    for port, (low, high) in (("da", da), ("db", db_), ("s", source), ("ga", ga), ("gb", gb)):
        buses[port] = geo.box(top, "met2", bus_left, low, bus_right, high)

    # Ring round the row and its buses
    inner = db.DBox(-SIDE_GAP, round(source_end - END_GAP, 3), round(width + SIDE_GAP, 3), round(gate_end + END_GAP, 3))
    outer = rings.around(inner, 0.0)
    if kind == "pfet_01v8_lvt":
        ring = rings.nwell_ring(top, outer, "b")
    else:
        ring = rings.substrate_ring(top, outer, "b")

    # Dummies: gate, source and drain joined over the gate pad and run out to the ring's side
    for item, (strips, pad) in zip(units, placed):
        if item.device != "D":
            continue
        for strip in strips.values():
            met1(top, db.DBox(strip.left, strip.bottom, strip.right, pad.top))
        joined = geo.bounding(list(strips.values()) + [pad])
        side = ring.metal[2] if item.column == 0 else ring.metal[3]
        left, right = (side.left, joined.right) if item.column == 0 else (joined.left, side.right)
        met1(top, db.DBox(left, pad.bottom, right, pad.top))

    # Implants over the row
    implant = pfet.KIND.diff_implant if kind == "pfet_01v8_lvt" else nfet.KIND.diff_implant
    enclose = rule("psd.5a")
    geo.box(top, implant, round(-enclose, 3), round(-enclose, 3), round(width + enclose, 3), round(height + enclose, 3))
    if kind == "pfet_01v8_lvt":
        enclose = rule("lvtn.4b")
        geo.box(top, "lvtn", round(-enclose, 3), round(-enclose, 3), round(width + enclose, 3), round(height + enclose, 3))

    for port, bus in buses.items():
        geo.label(top, "met2", port, bus)
    geo.label(top, "met1", "b", ring.metal[0])

    parameters = {"kind": kind, "w": w, "l": l, "fingers": fingers, "nf": 1, "pattern": letters,
                  "unit_pitch": pitch, "kit": kit}
    placement = {
        "version": MAP_VERSION,
        "generator": GENERATOR,
        "cell": name,
        "ratio": "1:1",
        "parameters": parameters,
        "units": [item.entry() for item in units],
        "rings": [ring.entry()],
    }
    return top, placement
