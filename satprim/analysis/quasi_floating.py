"""Helpers of the hand checks of the quasi-floating-gate mirrors: a patched copy of a cell's schematic netlisted
by xschem, and the kit's MIM density at a corner."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = "xschem"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PatchError(RuntimeError):
    pass


def patched_netlist(cell, patch, folder, source=ROOT / "xschem"):
    """The cell's schematic with patch applied to a copy of source, netlisted by xschem into folder."""
    folder = Path(folder)
    copy = folder / "xschem"
    shutil.copytree(source, copy)
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    if applied.returncode != 0:
        raise PatchError(f"{patch} does not apply: {applied.stdout}{applied.stderr}")

    # A fresh HOME needs ~/.xschem, or xschem can exit 1 without a netlist
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run([XSCHEM, "-n", "-s", "-q", "-x", "--rcfile", str(copy / "xschemrc"), "--tcl",
                           "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", f"{cell}.spice",
                           str(copy / f"{cell}.sch")], capture_output=True, text=True,
                          env=dict(os.environ, HOME=str(home)))
    netlist = folder / f"{cell}.spice"
    if done.returncode != 0 or not netlist.is_file():
        raise PatchError(f"xschem wrote no {netlist.name}: {done.stdout}{done.stderr}")

    # After a missing symbol xschem exits 0 with a placeholder line
    if "IS MISSING" in netlist.read_text():
        raise PatchError(f"{netlist} holds a missing symbol")
    return netlist


def section_parameters(process):
    """The .param values that the kit's section for a process sets, by lower-case name."""
    values = {}
    for card in ngspice.section(ngspice.library(), process):
        found = re.match(rf"^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", card, re.I)
        if found:
            values[found[1].lower()] = float(found[2])
    return values


def capacitor_density(corner):
    """The kit's MIM area density (F/um2) at a corner's capacitor setting, and the growth (um) that its model
    adds to W and to L.

    Each parameter is a nominal figure plus corner_factor times the setting's shift, so we read the shift too. At
    the low setting of ff_hot the density is 1.78 fF/um2 and W and L grow by 0.055 um, not 2 fF/um2 and 0.15 um.
    """
    setting = {"low": "low", "high": "high"}.get(corner.get("cap"), "nom")
    path = ngspice.library().parent / f"continuous/parameters_cap_{setting}.spice"
    section = section_parameters(corner["process"])
    if section.get("mc_pr_switch") != 0 or "corner_factor" not in section:
        raise ValueError(f"section {corner['process']} sets no corner_factor, or draws process variation")

    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        shifted = rf"\{{\s*({NUMBER})\s*(?:\+\s*corner_factor\s*\*\s*({NUMBER})\s*)?\}}"
        found = re.search(rf"^\.param\s+{name}\s*=\s*{shifted}", path.read_text(), re.M)
        if not found:
            raise ValueError(f"{path} sets no {name} of a form we read")
        values[name] = float(found[1]) + section["corner_factor"] * float(found[2] or 0)
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6
