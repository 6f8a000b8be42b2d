"""Guard rings as cells of their own, each around one device whose body it ties: an n-well ring on vdd
around a pfet_01v8_lvt and a substrate ring on vss around an nfet_01v8."""

import klayout.db as db

from .. import geometry as geo
from .. import limits
from ..devices import mos, nfet, pfet
from ..tech import rule
from . import rings

GENERATOR = "satprim.matching.ring_cells"
MAP_VERSION = 1
KINDS = {"nwell": "vdd", "substrate": "vss"}
DEVICES = {"nwell": pfet, "substrate": nfet}

# Device edge to the ring's inner tap edge, past the implant and well spacings
GAP = 1.0
# The ring is the device's only body tap. Magic measures LU.2 and LU.3 (15 um) from the centre of a tap licon,
# 0.205 um inside the ring's tap edge, and the widest device across (l = 20 um, 21.24 um of diffusion and
# 0.18 um of lvtn each side) puts its middle 10.8 um plus the gap from the ring.
GAP_MAX = 3.995


def validate(kind, w, l, gap):
    limits.check_choice("kind", kind, KINDS, "a ring kind")
    device = DEVICES[kind].KIND.name
    limits.check_length("w", w, rule("difftap.2"), mos.FINGER_W_MAX, "the transistor width (difftap.2)",
                        f"the widest finger of {device}")
    limits.check_length("l", l, DEVICES[kind].KIND.l_min, mos.L_MAX, f"the shortest {device}", f"the longest {device}")
    limits.check_length("gap", gap, GAP, GAP_MAX, "the least device to ring spacing we draw",
                        "the widest that keeps the largest device within LU.2 and LU.3 of the ring")


def ring_cell(layout, kind, name, w=1.0, l=0.5, gap=GAP):
    """The ring of the kind around a device of w by l; returns (cell, placement map)."""
    validate(kind, w, l, gap)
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
