"""sky130_fd_pr__pfet_01v8_lvt drawn from the rule values in satprim.tech."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import tech
from ..tech import rule

MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# Source and drain column width: licon with its gate spacing and diff enclosure
COLUMN = 0.29
# Diff top to the poly licon row, held above licon.9 so that the gate met1 clears the column met1
HEAD_GAP = 0.30
# Gap between copies of the finger group
COPY_GAP = 0.54
# Gap from the body tap to the diff, split between nsdm and psdm
TAP_GAP = 0.30
TAP_WIDTH = 0.41
STRIP = 0.26
# Widest active span served by one tap, inside LU.3 (15 um from p+ diff to an n-tap)
LATCHUP_SPAN = 12.0


@dataclasses.dataclass
class Column:
    role: str              # "s" or "d"
    copy: int
    metal: db.DBox         # met1 strip over the column


@dataclasses.dataclass
class Device:
    cell: db.Cell
    w: float
    l: float
    nf: int
    m: int
    columns: list
    gates: list            # met1 gate bar of each copy
    diff: list             # diff box of each copy
    terminals: dict        # name: (metal, DBox) for every pin
    layout: db.Layout = None

    @property
    def finger_w(self):
        return round(self.w / self.nf, 3)


def validate(w, l, nf, m, kit):
    tech.check_kit(kit)
    for name, value in (("nf", nf), ("m", m)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    if l < tech.PFET_LVT_L_MIN - 1e-9:
        raise ValueError(f"l = {l:g} um is below {tech.PFET_LVT_L_MIN:g} um, the shortest pfet_01v8_lvt")
    geo.check_grid(w, l, what="w or l")
    finger = w / nf
    if not tech.on_grid(finger):
        raise ValueError(f"w / nf = {finger:g} um is off the {tech.GRID * 1000:g} nm grid")
    if finger < rule("difftap.2") - 1e-9:
        raise ValueError(f"w / nf = {finger:g} um is below the {rule('difftap.2'):g} um transistor width (difftap.2)")


def strip_span(low, high, minimum):
    """Extend a span about its centre to at least minimum."""
    if high - low >= minimum:
        return low, high
    centre = (low + high) / 2
    half = tech.snap(minimum / 2)
    return round(tech.snap(centre) - half, 3), round(tech.snap(centre) + half, 3)


def contact_strip(cell, left, width, low, high):
    """licon, li1, mcon and a met1 strip up the middle of a diff or tap column; returns the strip."""
    size = rule("licon.1")
    contact_left = round(left + (width - size) / 2, 3)
    licons = geo.cut_row(cell, "licon", low, high, size, rule("licon.2"), rule("licon.5c"), contact_left)
    li_low, li_high = strip_span(round(licons[0].bottom - rule("li.5"), 3), round(licons[-1].top + rule("li.5"), 3),
                                 rule("li.6") / rule("li.1") + 0.02)
    geo.box(cell, "li1", contact_left, li_low, round(contact_left + size, 3), li_high)
    mcons = geo.cut_row(cell, "mcon", li_low, li_high, rule("ct.1"), rule("ct.2"), rule("ct.4"), contact_left)
    middle = round(left + width / 2, 3)
    metal_low, metal_high = strip_span(round(mcons[0].bottom - rule("m1.5"), 3), round(mcons[-1].top + rule("m1.5"), 3),
                                       rule("m1.6") / STRIP + 0.02)
    return geo.box(cell, "met1", round(middle - STRIP / 2, 3), metal_low, round(middle + STRIP / 2, 3), metal_high)


def gate_contacts(cell, lefts, l, finger_w):
    """Poly licons on every finger's head, joined on li1 and met1; returns the met1 gate bar."""
    size = rule("licon.1")
    bottom = round(finger_w + HEAD_GAP, 3)
    top = round(bottom + size, 3)
    licons = []
    for left in lefts:
        licons += geo.cut_row(cell, "licon", left, round(left + l, 3), size, rule("licon.2"), rule("licon.8a"), bottom, axis="x")
    enclose = rule("licon.15")
    geo.box(cell, "npc", round(licons[0].left - enclose, 3), round(bottom - enclose, 3),
            round(licons[-1].right + enclose, 3), round(top + enclose, 3))
    li_left, li_right = strip_span(round(licons[0].left - rule("li.5"), 3), round(licons[-1].right + rule("li.5"), 3), 0.4)
    geo.box(cell, "li1", li_left, bottom, li_right, round(top + rule("li.5"), 3))
    mcons = geo.cut_row(cell, "mcon", li_left, li_right, rule("ct.1"), rule("ct.2"), rule("ct.4"), bottom, axis="x")
    bar_left, bar_right = strip_span(round(mcons[0].left - rule("m1.5"), 3), round(mcons[-1].right + rule("m1.5"), 3), 0.4)
    return geo.box(cell, "met1", bar_left, round(bottom - rule("m1.5"), 3), bar_right, round(top + rule("m1.5"), 3))


def finger_group(cell, origin, l, nf, finger_w, copy):
    """One diffusion with nf gates; returns (diff box, columns, gate bar)."""
    width = round(nf * l + (nf + 1) * COLUMN, 3)
    diff = geo.box(cell, "diff", origin, 0.0, round(origin + width, 3), finger_w)
    poly_top = round(finger_w + HEAD_GAP + rule("licon.1") + rule("licon.8a"), 3)
    lefts = []
    for finger in range(nf):
        left = round(origin + COLUMN + finger * (l + COLUMN), 3)
        geo.box(cell, "poly", left, -rule("poly.8"), round(left + l, 3), poly_top)
        lefts.append(left)
    columns = []
    for index in range(nf + 1):
        left = round(origin + index * (l + COLUMN), 3)
        columns.append(Column("s" if index % 2 == 0 else "d", copy, contact_strip(cell, left, COLUMN, 0.0, finger_w)))
    gate = gate_contacts(cell, lefts, l, finger_w)
    return diff, columns, gate


def body_tap(cell, right, low, high):
    """An n+ tap column whose right edge is at right; returns (tap, met1 strip)."""
    left = round(right - TAP_WIDTH, 3)
    tap = geo.box(cell, "tap", left, low, right, high)
    return tap, contact_strip(cell, left, TAP_WIDTH, low, high)


def pfet_01v8_lvt(layout, w, l, nf=1, m=1, kit="sky130", name=None, straps=True, tap=True, nwell=True, implants=True):
    """Draw the device with w the total width of each copy (w / nf a finger), as the kit's model reads it.

    With straps the sources, drains and gates are joined and labelled s, d and g, and with tap an n+ body
    tap labelled b is drawn at the left. Without them the caller routes the columns itself.
    """
    validate(w, l, nf, m, kit)
    finger_w = round(w / nf, 3)
    name = name or f"pfet_01v8_lvt_w{w:g}_l{l:g}_nf{nf}_m{m}".replace(".", "p")
    cell = layout.create_cell(name)
    group_width = round(nf * l + (nf + 1) * COLUMN, 3)

    diffs, columns, gates = [], [], []
    for copy in range(m):
        diff, group_columns, gate = finger_group(cell, round(copy * (group_width + COPY_GAP), 3), l, nf, finger_w, copy)
        diffs.append(diff)
        columns += group_columns
        gates.append(gate)
    active = geo.bounding(diffs)

    # Implant and threshold layers
    psd = rule("psd.5a")
    right_tap = tap and active.width() > LATCHUP_SPAN
    implant_left = round(active.left - (TAP_GAP / 2 if tap else psd), 3)
    implant_right = round(active.right + (TAP_GAP / 2 if right_tap else psd), 3)
    lvt = rule("lvtn.4b")
    if implants:
        geo.box(cell, "psdm", implant_left, round(-psd, 3), implant_right, round(finger_w + psd, 3))
        geo.box(cell, "lvtn", round(active.left - lvt, 3), round(-rule("poly.8") - lvt, 3), round(active.right + lvt, 3),
                round(finger_w + lvt, 3))

    terminals = {}
    extent = [active]
    if tap:
        # A second tap at the right end keeps every p+ diff within LU.3 of an n-tap
        ends = [("b", round(active.left - TAP_GAP, 3), implant_left, -1)]
        if right_tap:
            ends.append(("b_right", round(active.right + TAP_GAP + TAP_WIDTH, 3), implant_right, 1))
        for terminal, right, inner, side in ends:
            tap_box, tap_metal = body_tap(cell, right, 0.0, finger_w)
            outer = round(tap_box.left - rule("nsd.5b"), 3) if side < 0 else round(tap_box.right + rule("nsd.5b"), 3)
            geo.box(cell, "nsdm", min(outer, inner), round(-rule("nsd.5b"), 3), max(outer, inner),
                    round(finger_w + rule("nsd.5b"), 3))
            terminals[terminal] = ("met1", tap_metal)
            extent.append(tap_box)
    if nwell:
        around = geo.bounding(extent)
        enclose = rule("difftap.8")
        low, high = strip_span(round(around.bottom - enclose, 3), round(around.top + enclose, 3), rule("nwell.1"))
        geo.box(cell, "nwell", round(around.left - enclose, 3), low, round(around.right + enclose, 3), high)

    device = Device(cell, w, l, nf, m, columns, gates, diffs, terminals, layout)
    if straps:
        strap(device)
    return device


def strap(device):
    """Join gates on met1 above, drains on met1 below, and sources on met2 across the middle."""
    cell, finger_w = device.cell, device.finger_w
    gate = geo.bounding(device.gates)
    terminals = device.terminals
    terminals["g"] = ("met1", geo.box(cell, "met1", gate.left, gate.bottom, gate.right, gate.top))

    drains = [column.metal for column in device.columns if column.role == "d"]
    sources = [column.metal for column in device.columns if column.role == "s"]
    bar_top = round(-rule("poly.8") - 0.24, 3)
    bar_bottom = round(bar_top - 0.29, 3)
    if drains:
        for strip in drains:
            geo.box(cell, "met1", strip.left, bar_bottom, strip.right, strip.bottom)
        span = geo.bounding(drains)
        terminals["d"] = ("met1", geo.box(cell, "met1", span.left, bar_bottom, span.right, bar_top))

    # Sources through vias onto one met2 bar at mid height
    size = rule("via.1a")
    middle = tech.snap(finger_w / 2)
    via_bottom = round(middle - size / 2, 3)
    for strip in sources:
        if strip.height() < size + 2 * rule("via.5a"):
            raise ValueError("the source strip is too short for a via")
        geo.box(cell, "via", round(strip.center().x - size / 2, 3), via_bottom, round(strip.center().x + size / 2, 3),
                round(via_bottom + size, 3))
    span = geo.bounding(sources)
    enclose = rule("m2.4")
    reach = round(rule("m2.5") - rule("via.4a"), 3)
    terminals["s"] = ("met2", geo.box(cell, "met2", round(span.left - reach, 3), round(via_bottom - enclose, 3),
                                      round(span.right + reach, 3), round(via_bottom + size + enclose, 3)))


def label_terminals(device):
    """Label the pins; the right-hand body tap reaches b through the well and stays unlabelled."""
    for terminal, (metal, shape) in device.terminals.items():
        if terminal == "b_right":
            continue
        geo.label(device.cell, metal, terminal, shape)
