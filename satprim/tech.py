"""SKY130 layers and the rule values that satprim draws to, from the SkyWater SKY130 periphery rules."""

KIT = "sky130"
PDK = "sky130A"

# Database unit and the manufacturing grid (x.1b)
DBU = 0.001
GRID = 0.005

# GDS layer, datatype
LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "psdm": (94, 20),
    "nsdm": (93, 44),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "prbndry": (235, 4),
    # MiM capacitor and the metals above it
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    # res_xhigh_po
    "poly_res": (66, 13),
    "urpm": (79, 20),
}

# Rule values in um, keyed by the rule's name in the periphery rules
RULES = {
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "difftap.1": 0.15,      # diff or tap width
    "difftap.2": 0.42,      # transistor width
    "difftap.3": 0.27,      # diff or tap spacing
    "difftap.4": 0.29,      # butting tap length
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff spacing to nwell
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap spacing to nwell
    "poly.1a": 0.15,        # poly width
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly on field spacing to diff
    "poly.5": 0.055,        # poly on field spacing to tap
    "poly.7": 0.25,         # diff extension beyond gate
    "poly.8": 0.13,         # poly endcap beyond diff
    "licon.1": 0.17,        # licon size, exact
    "licon.2": 0.17,        # licon spacing
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one of two adjacent sides
    "licon.7": 0.12,        # tap enclosure of licon, one direction
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one of two adjacent sides
    "licon.9": 0.235,       # poly licon spacing to p+ diff (with psdm.5a)
    "licon.11": 0.055,      # diff licon spacing to gate
    "licon.14": 0.19,       # poly licon spacing to diff
    "licon.15": 0.1,        # npc enclosure of poly licon
    "npc.1": 0.27,          # npc width
    "npc.4": 0.09,          # npc spacing to gate
    "li.1": 0.17,           # li1 width
    "li.3": 0.17,           # li1 spacing
    "li.5": 0.08,           # li1 enclosure of licon, one of two adjacent sides
    "li.6": 0.0561,         # li1 area, um2
    "ct.1": 0.17,           # mcon size, exact
    "ct.2": 0.19,           # mcon spacing
    "ct.4": 0.0,            # li1 enclosure of mcon
    "m1.1": 0.14,           # met1 width
    "m1.2": 0.14,           # met1 spacing
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one of two adjacent sides
    "m1.6": 0.083,          # met1 area, um2
    "via.1a": 0.15,         # via size, exact
    "via.2": 0.17,          # via spacing
    "via.4a": 0.055,        # met1 enclosure of via
    "via.5a": 0.085,        # met1 enclosure of via, one of two adjacent sides
    "m2.1": 0.14,           # met2 width
    "m2.2": 0.14,           # met2 spacing
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via, one of two adjacent sides
    "m2.6": 0.0676,         # met2 area, um2
    "via2.1a": 0.2,         # via2 size, exact
    "via2.2": 0.2,          # via2 spacing
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.5": 0.085,        # met2 enclosure of via2, one of two adjacent sides
    "m3.1": 0.3,            # met3 width
    "m3.2": 0.3,            # met3 spacing
    "m3.3d": 0.4,           # met3 spacing to met3 wider than 3 um (m3.3c, m3.3d)
    "m3.4": 0.065,          # met3 enclosure of via2
    "nsd.1": 0.38,          # nsdm width
    "nsd.2": 0.38,          # nsdm spacing
    "psd.5a": 0.125,        # psdm enclosure of p+ diff
    "nsd.5a": 0.125,        # nsdm enclosure of n+ diff
    "nsd.5b": 0.125,        # nsdm enclosure of n+ tap
    "psd.5b": 0.125,        # psdm enclosure of p+ tap
    "lvtn.1a": 0.38,        # lvtn width
    "lvtn.2": 0.38,         # lvtn spacing
    "lvtn.4b": 0.18,        # lvtn enclosure of gate
    # MiM capacitor, from the kit's KLayout deck and Magic's rules
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.2b": 1.2,         # spacing of separate met3 bottom plates
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm spacing to via3 outside it
    "capm.8": 0.14,         # capm spacing to via2
    "capm.11": 0.5,         # capm spacing to unrelated met3 (Magic holds 1.34)
    "via3.1": 0.2,          # via3 size, exact
    "via3.2": 0.2,          # via3 spacing
    "via3.4": 0.06,         # met3 enclosure of via3
    "via3.5": 0.09,         # met3 enclosure of via3, one of two adjacent sides
    "m4.1": 0.3,            # met4 width
    "m4.2": 0.3,            # met4 spacing
    "m4.3": 0.065,          # met4 enclosure of via3
    "m4.4a": 0.24,          # met4 area, um2
    # res_xhigh_po; the periphery rules state rpm.3 to rpm.5 for rpm, and Magic holds urpm to the same values
    "urpm.1a": 1.27,        # urpm width
    "rpm.3": 0.2,           # urpm enclosure of the precision resistor
    "rpm.4": 0.11,          # psdm enclosure of the precision resistor
    "rpm.5": 0.095,         # npc enclosure of the precision resistor
    "licon.1b": 0.19,       # licon width in a precision resistor head, exact
    "licon.1c": 2.0,        # licon length in a precision resistor head, exact
    "licon.2c": 0.51,       # spacing of slotted licons along their long sides
    "npc.2": 0.27,          # npc spacing
    "poly.9": 0.48,         # poly resistor spacing to poly, diff or tap
    # Deep n-well, as the kit's KLayout decks and Magic's rules hold it. One KLayout deck numbers the width
    # dnwell.1, and Magic reports nwell.5a and nwell.6 together as one overlap rule.
    "dnwell.2": 3.0,        # deep n-well width
    "nwell.5a": 0.4,        # nwell enclosure of the deep n-well's edge, outside it
    "nwell.6": 1.03,        # deep n-well enclosure of a hole in nwell, so nwell overlaps the edge this far inside
    "nwell.7": 4.5,         # deep n-well spacing to nwell on another net
    "LU.2": 15.0,           # n+ diff distance to a p-tap, at most
    "LU.3": 15.0,           # p+ diff distance to an n-tap, at most
}

# Widths that the kit makes of the xhigh poly resistor (rpm.1b to rpm.1f) and the licons in each head
# (rpm.1g to rpm.1k)
XHIGH_HEAD_LICONS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# Smallest gate length that the kit's model bins cover
PFET_LVT_L_MIN = 0.35
NFET_L_MIN = 0.15

# Longest side of one cap_mim_m3_1 copy. The decks set no maximum; 30 um is the largest side that the
# kit's own device generator offers (wmax, lmax in libs.tech/magic/sky130A.tcl).
CAP_MIM_SIDE_MAX = 30.0
# Most copies of one cap_mim_m3_1, the count the test cells reach
CAP_MIM_COPIES_MAX = 16


def rule(name):
    return RULES[name]


def on_grid(value):
    """True where value (um) lies on the 5 nm manufacturing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6


def snap(value):
    """value (um) rounded up to the manufacturing grid."""
    steps = value / GRID
    whole = round(steps)
    return (whole if abs(steps - whole) < 1e-6 else int(steps) + (steps > 0)) * GRID
