"""sky130_fd_pr__nfet_01v8, and its low-threshold twin sky130_fd_pr__nfet_01v8_lvt, on the shared MOS drawing."""

from .. import tech
from . import mos

MODEL = "sky130_fd_pr__nfet_01v8"
KIND = mos.Kind("nfet_01v8", MODEL, tech.NFET_L_MIN, "nsdm", "psdm")
LVT_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
LVT_KIND = mos.Kind("nfet_01v8_lvt", LVT_MODEL, tech.NFET_L_MIN, "nsdm", "psdm", threshold="lvtn")


def validate(w, l, nf, m, kit):
    mos.validate(KIND, w, l, nf, m, kit)


def nfet_01v8(layout, w, l, nf=1, m=1, kit="sky130", name=None, straps=True, tap=True, implants=True):
    """Draw the device in the substrate with w the total width of each copy (w / nf a finger).

    With tap, p+ substrate taps are placed for LU.2, the leftmost labelled b.
    """
    validate(w, l, nf, m, kit)
    name = name or f"nfet_01v8_w{w:g}_l{l:g}_nf{nf}_m{m}".replace(".", "p")
    return mos.draw(layout, KIND, w, l, nf, m, kit, name, straps, tap, False, implants)


label_terminals = mos.label_terminals


def nfet_01v8_lvt(layout, w, l, nf=1, m=1, kit="sky130", name=None, straps=True, tap=True, implants=True):
    """As nfet_01v8, with lvtn over every bay of gates. Only mirror_bdqfg's reset switch draws it, at one size."""
    mos.validate(LVT_KIND, w, l, nf, m, kit)
    name = name or f"nfet_01v8_lvt_w{w:g}_l{l:g}_nf{nf}_m{m}".replace(".", "p")
    return mos.draw(layout, LVT_KIND, w, l, nf, m, kit, name, straps, tap, False, implants)
