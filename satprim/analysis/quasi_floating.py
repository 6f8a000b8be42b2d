"""Helpers of the hand checks of the quasi-floating-gate mirrors: the benches on a cell's schematic netlist, the
offset of qfg over the corners, a patched copy of the schematic netlisted by xschem, and the kit's MIM density
at a corner."""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, trapped_charge as charge

ROOT = Path(__file__).resolve().parents[2]
XSCHEM = "xschem"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Largest |V(qfg) - V(target)| in mV
OFFSET_MV = 1.0


class PatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Benches:
    """A quasi-floating cell's benches on its schematic netlist, with the options of its sign-off."""
    cell: str
    options: str = "reltol=1e-6 abstol=1e-16"

    @property
    def netlist(self):
        return ROOT / f"build/netlist/{self.cell}.spice"

    @property
    def corners(self):
        return {corner["name"]: corner for corner in charge.corners(ROOT / f"signoff/{self.cell}.limits.toml")}

    def bench(self, name):
        return ROOT / f"build/bench/tb_{self.cell}_{name}.spice"

    def deck(self, corner, bench, netlist=None, gmin=None, body=None):
        netlist = netlist or self.netlist
        body = body if body is not None else ngspice.bench_body(self.bench(bench), netlist)
        options = self.options + (f" gmin={gmin}" if gmin else "")
        return charge.compose(self.corners[corner], body, netlist, options)

    def dc_figures(self, corner, netlist=None, gmin=None):
        return ngspice.figures(ngspice.run(self.deck(corner, "dc", netlist, gmin)),
                               ["qfg_offset_mv", "vin_mv", "ratio_pct"])

    def offsets(self, netlist=None, gmin="1e-15"):
        """V(qfg) - V(target) in mV at every corner, from the dc bench at gmin."""
        corners = list(self.corners)
        with ThreadPoolExecutor(max_workers=min(len(corners), ngspice.cores())) as pool:
            found = pool.map(lambda name: self.dc_figures(name, netlist, gmin)["qfg_offset_mv"], corners)
        return dict(zip(corners, found))

    def gmin_moves(self, figures=("qfg_offset_mv", "vin_mv"), gmins=("1e-12", "1e-15")):
        """How far each figure moves between the two gmin values, {(corner, figure): mV}."""
        jobs = [(name, gmin) for name in self.corners for gmin in gmins]
        with ThreadPoolExecutor(max_workers=min(len(jobs), ngspice.cores())) as pool:
            found = dict(zip(jobs, pool.map(lambda job: self.dc_figures(job[0], gmin=job[1]), jobs)))
        return {(name, figure): abs(found[(name, gmins[0])][figure] - found[(name, gmins[1])][figure])
                for name in self.corners for figure in figures}

    def startup_output(self, corner, reset=True):
        """The start-up bench's output, with rst never asserted when reset is false."""
        body = ngspice.bench_body(self.bench("startup"), self.netlist)
        if not reset:
            body, count = re.subn(r"^Vrst rst 0 dc 0 pwl\(.*\)$", "Vrst rst 0 0", body, flags=re.M)
            if count != 1:
                raise ValueError(f"the start-up bench of {self.cell} holds no reset pulse")
        return ngspice.run(self.deck(corner, "startup", body=body))


def worst_offset(found):
    """The corner of the largest |V(qfg) - V(target)|, from {corner: mV}."""
    if not found:
        raise ValueError("no corner to judge")
    name = max(found, key=lambda corner: abs(found[corner]))
    return name, found[name]


def held(found, limit=OFFSET_MV):
    """True when every corner's offset is within the limit; a figure that is not a number is never held."""
    name, value = worst_offset(found)
    return all(math.isfinite(value) for value in found.values()) and abs(value) <= limit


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
