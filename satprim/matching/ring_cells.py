"""Guard rings as cells of their own, each around one small device whose body it ties: an n-well ring on vdd
around a pfet_01v8_lvt and a substrate ring on vss around an nfet_01v8."""

import klayout.db as db

from .. import geometry as geo
from ..devices import nfet, pfet
from . import rings

GENERATOR = "satprim.matching.ring_cells"
MAP_VERSION = 1
KINDS = {"nwell": "vdd", "substrate": "vss"}

# Device edge to the ring's inner tap edge, past the implant and well spacings
GAP = 1.0


def ring_cell(layout, kind, name, w=1.0, l=0.5, gap=GAP):
    """The ring of the kind around a device of w by l; returns (cell, placement map)."""
    if kind not in KINDS:
        raise ValueError(f"no ring of kind {kind!r}; the kinds are {', '.join(KINDS)}")
    if gap < GAP:
        raise ValueError(f"gap = {gap:g} um is below {GAP:g} um, the least device to ring spacing we draw")
    net = KINDS[kind]
    if kind == "nwell":
        device = pfet.pfet_01v8_lvt(layout, w, l, name=f"{name}_device", tap=False, nwell=False)
    else:
        device = nfet.nfet_01v8(layout, w, l, name=f"{name}_device", tap=False)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(device.cell.cell_index(), db.DTrans()))

    core = device.cell.dbbox()
    outer = rings.around(db.DBox(core.left, core.bottom, core.right, core.top), gap)
    outer = db.DBox(*(round(round(value / 0.005) * 0.005, 3) for value in (outer.left, outer.bottom, outer.right, outer.top)))
    drawn = rings.nwell_ring(cell, outer, net) if kind == "nwell" else rings.substrate_ring(cell, outer, net)

    for terminal in ("d", "g", "s"):
        metal, shape = device.terminals[terminal]
        geo.label(cell, metal, terminal, shape)
    geo.label(cell, "met1", net, drawn.metal[0])
    model = pfet.MODEL if kind == "nwell" else nfet.MODEL
    placement = {"version": MAP_VERSION, "generator": GENERATOR, "cell": name,
                 "parameters": {"kind": kind, "w": w, "l": l, "gap": gap, "model": model},
                 "rings": [drawn.entry()]}
    return cell, placement
