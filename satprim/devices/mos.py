"""The drawing shared by our MOS primitives: fingers, contacts, straps and body taps from the rules in satprim.tech.

A device is m copies of an nf-finger group, laid in one row. Body taps are placed at the left end, and wherever
the row would otherwise carry diffusion further than LATCHUP_SPAN from a tap, between copies or inside a copy
(the finger group is then split into two diffusions with a tap between them). With straps, every source and drain
column is strapped on met1, met2 and met3, the sources rise to a bus above the gate bar and the drains drop to a
bus below the row, and both buses run on all three metals.
"""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import limits, tech
from ..tech import rule

# Source and drain column: licon with its gate spacing and diff enclosure
COLUMN = 0.29
# Strapped devices carry two licons across every column to halve the contact resistance, which dominates the
# wiring (585 Ohm per licon on p+ diff). Unstrapped units keep the narrow column for the arrays that route them.
WIDE_COLUMN = round(2 * rule("licon.11") + 3 * rule("licon.1"), 3)
# Diff top to the poly licon row, held above licon.9 so that the gate met1 clears the column met1
HEAD_GAP = 0.30
# Shortest gate that holds its own poly licon with licon.8a at both ends; shorter fingers share a poly bar
HEAD_MIN_L = round(rule("licon.1") + 2 * rule("licon.8a"), 3)
# Gap between copies of the finger group
COPY_GAP = 0.54
# Gap from a body tap to the diff, split between the two implants
TAP_GAP = 0.30
TAP_WIDTH = 0.41
STRIP = 0.26
STRIP_MAX = 0.9
# Farthest that diffusion may lie from the nearer tap, kept 3 um inside LU.2 and LU.3
LATCHUP_SPAN = round(min(rule("LU.2"), rule("LU.3")) - 3.0, 3)
# Drain bus below the poly ends, source bus above the gate bar
DRAIN_BUS_TOP = round(-rule("poly.8") - 0.24, 3)
BUS_CLEAR = 0.2
BUS = 1.0

# Stated limits of every MOS primitive
W_MAX = 60.0
L_MAX = 20.0
FINGER_W_MAX = 30.0
NF_MAX = 8
M_MAX = 4


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str
    model: str
    l_min: float
    diff_implant: str      # over the channel's diffusion
    tap_implant: str       # over the body taps
    well: str = None       # drawn around everything when asked
    threshold: str = None  # over the gates


@dataclasses.dataclass
class Column:
    role: str              # "s" or "d"
    copy: int
    metal: db.DBox         # met1 strip over the column
    upper: db.DBox = None  # met3 strip over it, when strapped


@dataclasses.dataclass
class Device:
    cell: db.Cell
    w: float
    l: float
    nf: int
    m: int
    columns: list
    gates: list            # met1 gate bar of each diffusion
    diff: list             # diff box of each diffusion; a copy is split where a tap falls inside it
    terminals: dict        # name: (metal, DBox) for every pin
    layout: db.Layout = None
    taps: list = dataclasses.field(default_factory=list)
    kind: Kind = None

    @property
    def finger_w(self):
        return round(self.w / self.nf, 3)


def validate(kind, w, l, nf, m, kit):
    limits.check_kit(kit)
    limits.check_count("nf", nf, 1, NF_MAX, f"the most fingers per copy of {kind.name}")
    limits.check_count("m", m, 1, M_MAX, f"the most copies of {kind.name}")
    limits.check_length("l", l, kind.l_min, L_MAX, f"the shortest {kind.name}", f"the longest {kind.name}")
    limits.check_length("w", w, rule("difftap.2"), W_MAX, "the transistor width (difftap.2)",
                        f"the widest copy of {kind.name}")

    # The finger width follows from two parameters, so its message gives both
    finger = w / nf
    given = f"w = {limits.shown(w)} um" if nf == 1 else f"w / nf = {finger:.10g} um (w = {limits.shown(w)} um, nf = {nf})"
    if finger < rule("difftap.2") - limits.SLACK:
        raise ValueError(f"{given} is below {rule('difftap.2'):g} um, the transistor width (difftap.2)")
    if finger > FINGER_W_MAX + limits.SLACK:
        raise ValueError(f"{given} is above {FINGER_W_MAX:g} um, the widest finger of {kind.name}")
    if not tech.on_grid(finger):
        raise ValueError(f"{given} is off the {tech.GRID * 1000:g} nm grid")


def strip_span(low, high, minimum):
    """Extend a span about its centre to at least minimum."""
    if high - low >= minimum:
        return low, high
    centre = (low + high) / 2
    half = tech.snap(minimum / 2)
    return round(tech.snap(centre) - half, 3), round(tech.snap(centre) + half, 3)


def lefts_across(middle, count, size, space):
    """Left edges of count cuts side by side, centred on middle."""
    first = round(middle - (count * size + (count - 1) * space) / 2, 3)
    return [round(first + index * (size + space), 3) for index in range(count)]


def contact_strip(cell, left, width, low, high, across=1, strip=STRIP):
    """licon, li1, mcon and a met1 strip up the middle of a diff or tap column; returns the strip."""
    size = rule("licon.1")
    middle = round(left + width / 2, 3)
    licons = []
    for contact_left in lefts_across(middle, across, size, rule("licon.2")):
        licons = geo.cut_row(cell, "licon", low, high, size, rule("licon.2"), rule("licon.5c"), contact_left)

    # Two mcon columns need a little more li1 than two licon columns
    mcons_across = across
    li_width = max(across * size + (across - 1) * rule("licon.2"), mcons_across * rule("ct.1") + (mcons_across - 1) * rule("ct.2"))
    li_left = round(middle - li_width / 2, 3)
    li_low, li_high = strip_span(round(licons[0].bottom - rule("li.5"), 3), round(licons[-1].top + rule("li.5"), 3),
                                 rule("li.6") / li_width + 0.02)
    geo.box(cell, "li1", li_left, li_low, round(li_left + li_width, 3), li_high)
    for mcon_left in lefts_across(middle, mcons_across, rule("ct.1"), rule("ct.2")):
        mcons = geo.cut_row(cell, "mcon", li_low, li_high, rule("ct.1"), rule("ct.2"), rule("ct.4"), mcon_left)
    metal_low, metal_high = strip_span(round(mcons[0].bottom - rule("m1.5"), 3), round(mcons[-1].top + rule("m1.5"), 3),
                                       rule("m1.6") / strip + 0.02)
    return geo.box(cell, "met1", round(middle - strip / 2, 3), metal_low, round(middle + strip / 2, 3), metal_high)


def gate_contacts(cell, heads, finger_w):
    """Poly licons along every head span (left, right), joined on li1 and met1; returns the met1 gate bar."""
    size = rule("licon.1")
    bottom = round(finger_w + HEAD_GAP, 3)
    top = round(bottom + size, 3)
    licons = []
    for left, right in heads:
        licons += geo.cut_row(cell, "licon", left, right, size, rule("licon.2"), rule("licon.8a"), bottom, axis="x")
    enclose = rule("licon.15")
    geo.box(cell, "npc", round(licons[0].left - enclose, 3), round(bottom - enclose, 3),
            round(licons[-1].right + enclose, 3), round(top + enclose, 3))
    li_left, li_right = strip_span(round(licons[0].left - rule("li.5"), 3), round(licons[-1].right + rule("li.5"), 3), 0.4)
    geo.box(cell, "li1", li_left, bottom, li_right, round(top + rule("li.5"), 3))
    mcons = geo.cut_row(cell, "mcon", li_left, li_right, rule("ct.1"), rule("ct.2"), rule("ct.4"), bottom, axis="x")
    bar_left, bar_right = strip_span(round(mcons[0].left - rule("m1.5"), 3), round(mcons[-1].right + rule("m1.5"), 3), 0.4)
    return geo.box(cell, "met1", bar_left, round(bottom - rule("m1.5"), 3), bar_right, round(top + rule("m1.5"), 3))


def strip_width(l, column):
    """met1 and met2 strip over a wide column: as wide as m1.2 to the next strip allows, within STRIP_MAX."""
    room = int((l + column - rule("m1.2") - 0.06) / 0.01 + 1e-6) * 0.01
    least = round(2 * rule("ct.1") + rule("ct.2") + 2 * rule("m1.4"), 3)
    return round(max(least, min(STRIP_MAX, room)), 3)


def finger_group(cell, origin, l, first, count, finger_w, copy, column, across, strip):
    """One diffusion with count gates, from finger first of its copy; returns (diff box, columns, gate bar)."""
    width = round(count * l + (count + 1) * column, 3)
    diff = geo.box(cell, "diff", origin, 0.0, round(origin + width, 3), finger_w)
    poly_top = round(finger_w + HEAD_GAP + rule("licon.1") + rule("licon.8a"), 3)
    lefts = []
    for finger in range(count):
        left = round(origin + column + finger * (l + column), 3)
        geo.box(cell, "poly", left, -rule("poly.8"), round(left + l, 3), poly_top)
        lefts.append(left)
    columns = []
    for index in range(count + 1):
        left = round(origin + index * (l + column), 3)
        role = "s" if (first + index) % 2 == 0 else "d"
        columns.append(Column(role, copy, contact_strip(cell, left, column, 0.0, finger_w, across, strip)))

    if l >= HEAD_MIN_L - 1e-9:
        heads = [(left, round(left + l, 3)) for left in lefts]
    else:
        # Short fingers meet in one poly bar that holds the licons, at least a licon with licon.8a wide
        bar_left, bar_right = strip_span(lefts[0], round(lefts[-1] + l, 3), HEAD_MIN_L)
        bar_bottom = round(finger_w + HEAD_GAP - rule("licon.8a"), 3)
        geo.box(cell, "poly", bar_left, bar_bottom, bar_right, poly_top)
        heads = [(bar_left, bar_right)]
    gate = gate_contacts(cell, heads, finger_w)
    return diff, columns, gate


def plan(l, nf, m, column, tap):
    """The row from left to right: ("tap", left) and ("group", copy, first finger, fingers, left)."""
    pitch = round(l + column, 3)
    items, x, bay = [], 0.0, None
    if tap:
        items.append(("tap", 0.0))
        x = bay = TAP_WIDTH
    for copy in range(m):
        first = 0
        while first < nf:
            after_tap = bool(items) and items[-1][0] == "tap"
            left = round(x + (TAP_GAP if after_tap else COPY_GAP if items else 0.0), 3)
            count = nf - first
            if tap:
                # A bay between two taps may hold diffusion up to LATCHUP_SPAN from each
                room = bay + 2 * LATCHUP_SPAN - TAP_GAP - left
                fits = int((room - column) / pitch + 1e-9)
                if fits < 1:
                    if after_tap:
                        raise ValueError(f"one finger of l = {l:g} um does not fit between two taps")
                    items.append(("tap", round(x + TAP_GAP, 3)))
                    x = bay = round(x + TAP_GAP + TAP_WIDTH, 3)
                    continue
                count = min(count, fits)
            items.append(("group", copy, first, count, left))
            x = round(left + count * pitch + column, 3)
            first += count
            if tap and first < nf:
                items.append(("tap", round(x + TAP_GAP, 3)))
                x = bay = round(x + TAP_GAP + TAP_WIDTH, 3)
    if tap and x - bay > LATCHUP_SPAN:
        items.append(("tap", round(x + TAP_GAP, 3)))
    return items


def body_tap(cell, left, low, high):
    """A tap column from left; returns (tap, met1 strip)."""
    tap = geo.box(cell, "tap", left, low, round(left + TAP_WIDTH, 3), high)
    return tap, contact_strip(cell, left, TAP_WIDTH, low, high)


def spans_between(row_left, row_right, cuts):
    """The parts of (row_left, row_right) outside every cut (left, right)."""
    spans, cursor = [], row_left
    for left, right in sorted(cuts):
        if left > cursor + 1e-9:
            spans.append((cursor, left))
        cursor = max(cursor, right)
    if row_right > cursor + 1e-9:
        spans.append((cursor, row_right))
    return spans


def draw(layout, kind, w, l, nf, m, kit, name, straps, tap, well, implants):
    """Draw the device with w the total width of each copy (w / nf a finger), as the kit's model reads it."""
    validate(kind, w, l, nf, m, kit)
    finger_w = round(w / nf, 3)
    cell = layout.create_cell(name)
    column = WIDE_COLUMN if straps else COLUMN
    across = 2 if straps else 1
    strip = strip_width(l, column) if straps else STRIP

    items = plan(l, nf, m, column, tap)
    shift = -next(item[4] for item in items if item[0] == "group")
    diffs, columns, gates, taps, tap_strips = [], [], [], [], []
    for item in items:
        if item[0] == "tap":
            tap_box, tap_metal = body_tap(cell, round(item[1] + shift, 3), 0.0, finger_w)
            taps.append(tap_box)
            tap_strips.append(tap_metal)
        else:
            _, copy, first, count, left = item
            diff, group_columns, gate = finger_group(cell, round(left + shift, 3), l, first, count, finger_w, copy,
                                                     column, across, strip)
            diffs.append(diff)
            columns += group_columns
            gates.append(gate)
    active = geo.bounding(diffs)

    # Implants, split at every tap, and the threshold layer over each bay
    if implants:
        low, high = round(-rule("psd.5a"), 3), round(finger_w + rule("psd.5a"), 3)
        cuts = [(round(box.left - TAP_GAP / 2, 3), round(box.right + TAP_GAP / 2, 3)) for box in taps]
        for left, right in cuts:
            geo.box(cell, kind.tap_implant, left, low, right, high)
        row_left, row_right = round(active.left - rule("psd.5a"), 3), round(active.right + rule("psd.5a"), 3)
        for left, right in spans_between(row_left, row_right, cuts):
            geo.box(cell, kind.diff_implant, left, low, right, high)
        if kind.threshold:
            enclose = rule("lvtn.4b")
            bays = spans_between(active.left, active.right, [(box.left, box.right) for box in taps])
            for left, right in bays:
                inside = [box for box in diffs if box.left >= left - 1e-9 and box.right <= right + 1e-9]
                if inside:
                    span = geo.bounding(inside)
                    geo.box(cell, kind.threshold, round(span.left - enclose, 3), round(-rule("poly.8") - enclose, 3),
                            round(span.right + enclose, 3), round(finger_w + enclose, 3))

    terminals = {}
    if taps:
        terminals["b"] = ("met1", tap_strips[0])
    if well and kind.well:
        around = geo.bounding(diffs + taps)
        enclose = rule("difftap.8")
        low, high = strip_span(round(around.bottom - enclose, 3), round(around.top + enclose, 3), rule("nwell.1"))
        geo.box(cell, kind.well, round(around.left - enclose, 3), low, round(around.right + enclose, 3), high)

    device = Device(cell, w, l, nf, m, columns, gates, diffs, terminals, layout, taps, kind)
    if straps:
        strap(device)
    return device


def cut_grid(cell, name, area, size, space, enclosure):
    """Cuts of one size in rows and columns over a box, enclosed by enclosure on every side."""
    across = geo.count_across(area.width(), size, space, enclosure)
    up = geo.count_across(area.height(), size, space, enclosure)
    if not across or not up:
        raise ValueError(f"no {name} fits in a {area.width():.3f} by {area.height():.3f} um bus")
    lefts = lefts_across(tech.snap(area.center().x), across, size, space)
    bottoms = lefts_across(tech.snap(area.center().y), up, size, space)
    for left in lefts:
        for bottom in bottoms:
            geo.box(cell, name, left, bottom, round(left + size, 3), round(bottom + size, 3))


def bus(cell, left, bottom, right, top):
    """met1, met2 and met3 over one box, joined by via and via2 everywhere; returns the box."""
    area = db.DBox(left, bottom, right, top)
    for metal in ("met1", "met2", "met3"):
        geo.box(cell, metal, left, bottom, right, top)
    cut_grid(cell, "via", area, rule("via.1a"), rule("via.2"), rule("via.5a"))
    cut_grid(cell, "via2", area, rule("via2.1a"), rule("via2.2"), max(rule("via2.5"), rule("m3.4")))
    return area


def met3_strip(cell, strip, pitch):
    """A met3 strip over a column's met2 strip, joined by a row of via2, with m3.2 to columns pitch away."""
    size = rule("via2.1a")
    width = round(min(strip.width(), int((pitch - rule("m3.2")) / (2 * tech.GRID) + 1e-6) * 2 * tech.GRID), 3)
    if width < size + 2 * rule("m3.4") - 1e-9:
        raise ValueError(f"no met3 strap fits at a column pitch of {pitch:g} um")
    middle = round(strip.center().x, 3)
    geo.cut_row(cell, "via2", strip.bottom, strip.top, size, rule("via2.2"), rule("via2.5"), round(middle - size / 2, 3))
    return geo.box(cell, "met3", round(middle - width / 2, 3), strip.bottom, round(middle + width / 2, 3), strip.top)


def strap(device):
    """Join the gates on met1, the drains on a bus below the row and the sources on a bus above the gate bar."""
    cell, finger_w = device.cell, device.finger_w
    gate = geo.bounding(device.gates)
    terminals = device.terminals
    terminals["g"] = ("met1", gate)
    if len(device.gates) > 1:
        geo.box(cell, "met1", gate.left, gate.bottom, gate.right, gate.top)

    # Every column strip doubled on met2 and met3; the nearest columns stand a gate or a copy gap apart
    size = rule("via.1a")
    nearest = round(min(device.l, COPY_GAP) + WIDE_COLUMN, 3)
    for column in device.columns:
        least = max(size + 2 * rule("via.5a"), rule("via2.1a") + 2 * rule("via2.5"))
        low, high = strip_span(column.metal.bottom, column.metal.top, round(least, 3))
        if (low, high) != (column.metal.bottom, column.metal.top):
            column.metal = geo.box(cell, "met1", column.metal.left, low, column.metal.right, high)
        strip = column.metal
        count = geo.count_across(strip.width(), size, rule("via.2"), rule("via.4a"))
        for left in lefts_across(round(strip.center().x, 3), count, size, rule("via.2")):
            geo.cut_row(cell, "via", strip.bottom, strip.top, size, rule("via.2"), rule("via.5a"), left)
        geo.box(cell, "met2", strip.left, strip.bottom, strip.right, strip.top)
        column.upper = met3_strip(cell, strip, nearest)

    strips = geo.bounding([column.metal for column in device.columns])
    drain_bottom = round(DRAIN_BUS_TOP - BUS, 3)
    source_bottom = round(gate.top + BUS_CLEAR, 3)
    drain = bus(cell, strips.left, drain_bottom, strips.right, DRAIN_BUS_TOP)
    source = bus(cell, strips.left, source_bottom, strips.right, round(source_bottom + BUS, 3))
    for column in device.columns:
        strip = column.metal
        upper = column.upper
        if column.role == "d":
            for metal in ("met1", "met2"):
                geo.box(cell, metal, strip.left, DRAIN_BUS_TOP, strip.right, strip.bottom)
            geo.box(cell, "met3", upper.left, DRAIN_BUS_TOP, upper.right, upper.bottom)
        else:
            geo.box(cell, "met2", strip.left, strip.top, strip.right, source_bottom)
            geo.box(cell, "met3", upper.left, upper.top, upper.right, source_bottom)
    terminals["d"] = ("met1", drain)
    terminals["s"] = ("met2", source)


def label_terminals(device):
    """Label the pins; further body taps reach b through the well or the substrate and stay unlabelled."""
    for terminal, (metal, shape) in device.terminals.items():
        geo.label(device.cell, metal, terminal, shape)
