"""sky130_fd_pr__cap_mim_m3_1 drawn from the rule values in satprim.tech."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import limits, tech
from ..tech import rule

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# met3 tab below the bottom plate for its pin, kept short because met4 edges couple to any met3 nearby
TAB_WIDTH = 0.6
TAB_HEIGHT = 0.3


@dataclasses.dataclass
class Device:
    cell: db.Cell
    w: float
    l: float
    m: int
    plates: list           # capm box of each copy
    terminals: dict        # name: (metal, DBox), c0 the top plate and c1 the bottom plate
    layout: db.Layout = None


def validate(w, l, m, kit):
    limits.check_kit(kit)
    for name, value in (("w", w), ("l", l)):
        limits.check_length(name, value, rule("capm.1"), tech.CAP_MIM_SIDE_MAX, "the narrowest capm (capm.1)",
                            "the longest cap_mim_m3_1 side we draw")
    limits.check_count("m", m, 1, tech.CAP_MIM_COPIES_MAX, "the most copies of one cap_mim_m3_1 we draw")


def cut_positions(start, end, size, space, enclosure):
    """Lower edges of the most cuts that fit in start..end with the enclosure, centred on the grid."""
    count = geo.count_across(end - start, size, space, enclosure)
    while count > 0:
        span = count * size + (count - 1) * space
        first = max(tech.snap(start + enclosure), round(int((start + (end - start - span) / 2) / tech.GRID + 1e-6) * tech.GRID, 3))
        if first + span <= end - enclosure + 1e-9:
            return [round(first + index * (size + space), 3) for index in range(count)]
        count -= 1
    raise ValueError(f"no cut fits in {end - start:.3f} um")


def cap_mim_m3_1(layout, w, l, m=1, kit="sky130", name=None, labels=True, tab=True):
    """Draw m copies of a w x l capm plate (w along x) side by side on one met3 bottom plate.

    Every copy's top plate is joined through a via3 array to one met4 plate, labelled c0, and a met3 tab
    below the bottom plate's left end is labelled c1, the kit device's terminal order (top plate first).
    Without the tab, c1 is the bottom plate itself (array units are joined by their caller).
    """
    validate(w, l, m, kit)
    name = name or f"cap_mim_m3_1_w{w:g}_l{l:g}_m{m}".replace(".", "p")
    cell = layout.create_cell(name)
    pitch = round(w + rule("capm.2a"), 3)
    size, space = rule("via3.1"), rule("via3.2")

    # Top plates and their vias
    plates, vias = [], []
    rows = cut_positions(0.0, l, size, space, rule("capm.4"))
    for copy in range(m):
        left = round(copy * pitch, 3)
        right = round(left + w, 3)
        plates.append(geo.box(cell, "capm", left, 0.0, right, l))
        for x in cut_positions(left, right, size, space, rule("capm.4")):
            for y in rows:
                vias.append(geo.box(cell, "via3", x, y, round(x + size, 3), round(y + size, 3)))

    # One met4 over every via and across the gaps. Magic couples the plate's met4 to the met3 below it,
    # so the met4 is held to the via enclosure; narrow bridges over the gaps added more edge coupling than
    # they saved.
    cuts = geo.bounding(vias)
    enclose = rule("m4.3")
    top = geo.box(cell, "met4", round(cuts.left - enclose, 3), round(cuts.bottom - enclose, 3),
                  round(cuts.right + enclose, 3), round(cuts.top + enclose, 3))

    # Bottom plate and its pin tab
    around = rule("capm.3")
    span = geo.bounding(plates)
    left, bottom = round(span.left - around, 3), round(-around, 3)
    plate = geo.box(cell, "met3", left, bottom, round(span.right + around, 3), round(l + around, 3))
    if tab:
        tab = geo.box(cell, "met3", left, round(bottom - TAB_HEIGHT, 3), round(left + TAB_WIDTH, 3), bottom)
    else:
        tab = plate

    device = Device(cell, w, l, m, plates, {"c0": ("met4", top), "c1": ("met3", tab)}, layout)
    if labels:
        for terminal, (metal, shape) in device.terminals.items():
            geo.label(cell, metal, terminal, shape)
    return device
