"""sky130_fd_pr__res_xhigh_po, the 2 kOhm/sq poly resistor, drawn from the rule values in satprim.tech."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import limits, tech
from ..tech import rule
from .mos import contact_strip

MODEL = "sky130_fd_pr__res_xhigh_po"

# Magic reads the body as the poly_res marker less 80 nm at each end and holds that to its 0.35 um
# resistor width rule, so the marker must be at least 0.51 um long
L_MIN = 0.51
L_MAX = 100.0
M_MAX = 16

# Contacted head beyond the marker: the slotted licon and the poly around its far end
HEAD = round(rule("licon.1c") + rule("licon.8a"), 3)
# Gap between copies, so that their npc stays npc.2 apart
COPY_GAP = round(2 * rule("rpm.5") + rule("npc.2"), 3)
# Substrate tap beside the first copy
TAP_GAP = rule("poly.9")
TAP_WIDTH = 0.41


@dataclasses.dataclass
class Resistor:
    cell: db.Cell
    w: float
    l: float
    m: int
    bodies: list           # poly_res box of each copy
    terminals: dict        # name: (metal, DBox) for every pin
    layout: db.Layout = None


def model_name(w):
    """The kit's subcircuit for a width, as Magic names the device it extracts."""
    return f"{MODEL}_{w:.2f}".replace(".", "p")


def validate(w, l, m, kit):
    limits.check_kit(kit)
    widths = sorted(tech.XHIGH_HEAD_LICONS)
    if not limits.is_number(w) or not any(abs(w - width) < limits.SLACK for width in widths):
        raise ValueError(f"w = {limits.shown(w)} is not a width that the kit makes of {MODEL} "
                         f"({', '.join(f'{width:g}' for width in widths[:-1])} or {widths[-1]:g} um, rpm.1b to rpm.1f)")
    limits.check_length("l", l, L_MIN, L_MAX, "the shortest marker that passes Magic's P+ poly.1a check",
                        "the longest res_xhigh_po that satprim draws")
    limits.check_count("m", m, 1, M_MAX, "the most copies that satprim draws")


def head(cell, left, w, low):
    """Slotted licons, li1 and mcons across one head whose licons start at low; returns the li1 box."""
    count = tech.XHIGH_HEAD_LICONS[w]
    size, space = rule("licon.1b"), rule("licon.2c")
    span = count * size + (count - 1) * space
    first = round(left + (w - span) / 2, 3)
    high = round(low + rule("licon.1c"), 3)
    lefts = [round(first + index * (size + space), 3) for index in range(count)]
    for licon_left in lefts:
        geo.box(cell, "licon", licon_left, low, round(licon_left + size, 3), high)

    enclose = rule("li.5")
    li = geo.box(cell, "li1", round(first - enclose, 3), round(low - enclose, 3), round(first + span + enclose, 3),
                 round(high + enclose, 3))
    # mcons down the middle of each slot; met1 over the head encloses them by m1.5 on the long sides
    inset = round((size - rule("ct.1")) / 2, 3)
    for licon_left in lefts:
        geo.cut_row(cell, "mcon", li.bottom, li.top, rule("ct.1"), rule("ct.2"), rule("m1.5"), round(licon_left + inset, 3))
    return li


def res_xhigh_po(layout, w, l, m=1, kit="sky130", name=None):
    """Draw m straight copies of the resistor side by side, joined at both heads, with a substrate tap.

    Each copy's poly_res marker runs l between the inner edges of its head licons, which is the l that
    Magic extracts and the kit's model reads. The pins are r0 (bottom heads), r1 (top heads) and b (tap).
    """
    validate(w, l, m, kit)
    w = min(tech.XHIGH_HEAD_LICONS, key=lambda width: abs(width - w))
    name = name or f"res_xhigh_po_w{w:g}_l{l:g}_m{m}".replace(".", "p")
    cell = layout.create_cell(name)

    npc = rule("rpm.5")
    bodies, polys, bottoms, tops = [], [], [], []
    for copy in range(m):
        left = round(copy * (w + COPY_GAP), 3)
        right = round(left + w, 3)
        polys.append(geo.box(cell, "poly", left, -HEAD, right, round(l + HEAD, 3)))
        bodies.append(geo.box(cell, "poly_res", left, 0.0, right, l))
        bottoms.append(head(cell, left, w, -rule("licon.1c")))
        tops.append(head(cell, left, w, l))
        geo.box(cell, "npc", round(left - npc, 3), round(-HEAD - npc, 3), round(right + npc, 3), round(l + HEAD + npc, 3))
    poly = geo.bounding(polys)

    # Implant and marker around every copy
    enclose = rule("rpm.3")
    low, high = round(poly.left - enclose, 3), round(poly.right + enclose, 3)
    if high - low < rule("urpm.1a"):
        middle = tech.snap(poly.center().x)
        low, high = round(middle - rule("urpm.1a") / 2, 3), round(middle + rule("urpm.1a") / 2, 3)
    geo.box(cell, "urpm", low, round(poly.bottom - enclose, 3), high, round(poly.top + enclose, 3))

    # p+ substrate tap, its psdm merged with the resistor's
    tap_right = round(poly.left - TAP_GAP, 3)
    tap = geo.box(cell, "tap", round(tap_right - TAP_WIDTH, 3), poly.bottom, tap_right, poly.top)
    tap_metal = contact_strip(cell, tap.left, TAP_WIDTH, tap.bottom, tap.top)
    psd = max(rule("psd.5b"), rule("rpm.4"))
    geo.box(cell, "psdm", round(tap.left - psd, 3), round(poly.bottom - psd, 3), round(poly.right + rule("rpm.4"), 3),
            round(poly.top + psd, 3))

    terminals = {"b": ("met1", tap_metal)}
    for terminal, heads in (("r0", bottoms), ("r1", tops)):
        span = geo.bounding(heads)
        terminals[terminal] = ("met1", geo.box(cell, "met1", span.left, span.bottom, span.right, span.top))
    return Resistor(cell, w, l, m, bodies, terminals, layout)


def label_terminals(resistor):
    for terminal, (metal, shape) in resistor.terminals.items():
        geo.label(resistor.cell, metal, terminal, shape)
