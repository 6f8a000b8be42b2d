"""sky130_fd_pr__pfet_01v8_lvt on the shared MOS drawing."""

from .. import tech
from . import mos
from .mos import COLUMN, COPY_GAP, HEAD_GAP, LATCHUP_SPAN, STRIP, TAP_GAP, TAP_WIDTH, Column, Device  # noqa: F401

MODEL = "sky130_fd_pr__pfet_01v8_lvt"
KIND = mos.Kind("pfet_01v8_lvt", MODEL, tech.PFET_LVT_L_MIN, "psdm", "nsdm", well="nwell", threshold="lvtn")


def validate(w, l, nf, m, kit):
    mos.validate(KIND, w, l, nf, m, kit)


def pfet_01v8_lvt(layout, w, l, nf=1, m=1, kit="sky130", name=None, straps=True, tap=True, nwell=True, implants=True):
    """Draw the device with w the total width of each copy (w / nf a finger), as the kit's model reads it.

    With straps the sources, drains and gates are joined and labelled s, d and g, and with tap n+ body taps
    are placed for LU.3, the leftmost labelled b. Without them the caller routes the columns and taps itself.
    """
    validate(w, l, nf, m, kit)
    name = name or f"pfet_01v8_lvt_w{w:g}_l{l:g}_nf{nf}_m{m}".replace(".", "p")
    return mos.draw(layout, KIND, w, l, nf, m, kit, name, straps, tap, nwell, implants)


label_terminals = mos.label_terminals
