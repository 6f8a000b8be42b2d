"""Guard rings: an n-tap ring in n-well and a p-tap substrate ring, closed and contacted all round."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from ..tech import rule

TAP_WIDTH = 0.41
METAL_WIDTH = 0.29


@dataclasses.dataclass
class Ring:
    kind: str              # "nwell" or "substrate"
    net: str
    outer: db.DBox         # outer edge of the tap
    width: float           # tap width
    metal: list            # the four met1 sides

    def entry(self):
        return {"kind": self.kind, "net": self.net, "width": self.width,
                "box": [round(value, 3) for value in (self.outer.left, self.outer.bottom, self.outer.right, self.outer.top)]}


def sides(outer, width):
    """Bottom, top, left and right bars of a ring; the horizontal bars run the whole width."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    return [
        (left, bottom, right, round(bottom + width, 3)),
        (left, round(top - width, 3), right, top),
        (left, round(bottom + width, 3), round(left + width, 3), round(top - width, 3)),
        (round(right - width, 3), round(bottom + width, 3), right, round(top - width, 3)),
    ]


def contacted_ring(cell, outer, implant):
    """Tap, implant, licons, li1, mcons and met1 round the rectangle outer; returns the met1 sides."""
    width = TAP_WIDTH
    enclose = rule("nsd.5b")
    for left, bottom, right, top in sides(outer, width):
        geo.box(cell, "tap", left, bottom, right, top)
    # The implant is a frame, so the array inside keeps its own implant
    dbu = cell.layout().dbu
    frame = db.Region(db.DBox(round(outer.left - enclose, 3), round(outer.bottom - enclose, 3),
                              round(outer.right + enclose, 3), round(outer.top + enclose, 3)).to_itype(dbu))
    inner = db.DBox(round(outer.left + width + enclose, 3), round(outer.bottom + width + enclose, 3),
                    round(outer.right - width - enclose, 3), round(outer.top - width - enclose, 3))
    if inner.width() > 0 and inner.height() > 0:
        frame -= db.Region(inner.to_itype(dbu))
    cell.shapes(geo.layer(cell.layout(), implant)).insert(frame)

    size = rule("licon.1")
    offset = round((width - size) / 2, 3)
    metal = []
    for index, (left, bottom, right, top) in enumerate(sides(outer, width)):
        horizontal = index < 2
        if horizontal:
            start, end, fixed = left, right, round(bottom + offset, 3)
            # The li1 bar stops at the tap's ends, so its enclosure there (li.5) sets the end clearance
            geo.cut_row(cell, "licon", start, end, size, rule("licon.2"), max(rule("licon.5c"), rule("li.5")), fixed,
                        axis="x")
            geo.box(cell, "li1", left, fixed, right, round(fixed + size, 3))
            geo.cut_row(cell, "mcon", start, end, rule("ct.1"), rule("ct.2"), 0.1, fixed, axis="x")
            edge = round(bottom + (width - METAL_WIDTH) / 2, 3)
            metal.append(geo.box(cell, "met1", left, edge, right, round(edge + METAL_WIDTH, 3)))
        else:
            # Clear the contacts of the horizontal bars by their spacing
            start, end, fixed = round(bottom + 0.06, 3), round(top - 0.06, 3), round(left + offset, 3)
            geo.cut_row(cell, "licon", start, end, size, rule("licon.2"), rule("licon.2"), fixed)
            geo.box(cell, "li1", fixed, round(bottom - offset, 3), round(fixed + size, 3), round(top + offset, 3))
            geo.cut_row(cell, "mcon", start, end, rule("ct.1"), rule("ct.2"), rule("ct.2"), fixed)
            edge = round(left + (width - METAL_WIDTH) / 2, 3)
            metal.append(geo.box(cell, "met1", edge, round(bottom - 0.06, 3), round(edge + METAL_WIDTH, 3), round(top + 0.06, 3)))
    return metal


def nwell_ring(cell, outer, net="vdd", well=None):
    """An n-tap ring whose tap has the outer edge outer, in an n-well that reaches well (default: the ring plus difftap.10)."""
    metal = contacted_ring(cell, outer, "nsdm")
    enclose = rule("difftap.10")
    well = well or db.DBox(round(outer.left - enclose, 3), round(outer.bottom - enclose, 3),
                           round(outer.right + enclose, 3), round(outer.top + enclose, 3))
    geo.box(cell, "nwell", well.left, well.bottom, well.right, well.top)
    return Ring("nwell", net, outer, TAP_WIDTH, metal)


def substrate_ring(cell, outer, net="vss"):
    """A p-tap ring in the substrate whose tap has the outer edge outer."""
    metal = contacted_ring(cell, outer, "psdm")
    return Ring("substrate", net, outer, TAP_WIDTH, metal)


def around(inner, gap):
    """The outer edge of a ring whose inner tap edge lies gap outside inner."""
    reach = round(gap + TAP_WIDTH, 3)
    return db.DBox(round(inner.left - reach, 3), round(inner.bottom - reach, 3), round(inner.right + reach, 3), round(inner.top + reach, 3))
