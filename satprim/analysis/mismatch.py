"""Hand figures of mismatch from the kit's model files and an operating point."""

import math
import os
import re
from pathlib import Path

from . import ngspice

MODELS = "sky130A/libs.tech/combined/continuous"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Operating point of one device and the mobility terms of its bin
POINT = ("id", "gm", "vth", "vgsteff", "vbs", "leff", "weff")
CARD = ("mobmod", "binunit", "toxe") + tuple(f"{prefix}{name}" for name in ("ua", "ub", "uc")
                                             for prefix in ("", "l", "w", "p"))


class MismatchError(ValueError):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), MODELS)


def subcircuit(text, model):
    found = re.search(rf"(?ms)^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends", text)
    if not found:
        raise MismatchError(f"the kit has no subcircuit {model}")
    return [line for line in found[1].splitlines() if not line.lstrip().startswith("*")]


def vth_sigma(model, w, l, folder=None):
    """Sigma of delvto (V) of one nf = 1 instance of w by l um with mult = 1.

    The pfet adds Avt / sqrt(l w mult) to delvto. The nfet draws it inside swx_vth, which delvto then
    multiplies by a size factor that grows at small sizes (4.15 at 0.42 by 0.15 um).
    """
    folder = Path(folder or kit_folder())
    lines = subcircuit((folder / "models_fet.spice").read_text(), model)
    coefficient = f"sw_mm_vth0_{model}"
    value = re.search(rf"(?m)^\+\s*{re.escape(coefficient)}\s*=\s*({NUMBER})\s*(;.*)?$",
                      (folder / "models_global.spice").read_text())
    if not value:
        raise MismatchError(f"{coefficient} has no value in the kit")

    term = f"{coefficient}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    drawn = [line for line in lines if "AGAUSS" in line]
    if len(drawn) != 1 or drawn[0].count("AGAUSS") != 1 or term not in drawn[0]:
        raise MismatchError(f"{model} has not exactly one mismatch term {term}")
    delvto = [line for line in lines if re.search(r"\bdelvto\s*=", line)]
    if len(delvto) != 1:
        raise MismatchError(f"{model} has not exactly one delvto")

    avt = float(value[1])
    if term in delvto[0]:
        return avt / math.sqrt(w * l)
    scaled = re.search(r"delvto\s*=\s*\{swx_vth\*([0-9.*/+() wl]+)\}", delvto[0])
    if not scaled or "swx_vth" not in drawn[0]:
        raise MismatchError(f"{model} scales its mismatch in a way that is not read here: {delvto[0].strip()}")
    factor = eval(scaled[1], {"__builtins__": {}}, {"w": w, "l": l})
    return avt * factor / math.sqrt(w * l)


def probe_lines(device, prefix):
    """Control lines that print the operating point of device (an ngspice instance path) and its bin's card."""
    lines = [f"let {prefix}_{name} = @{device}[{name}]\nprint {prefix}_{name}" for name in POINT]
    lines.append("set width=200")
    lines.append(f"echo card {prefix}")
    lines.append(f"showmod {device} : {' '.join(CARD)}")
    return "\n".join(lines)


def read_point(output, prefix):
    """The operating point and the bin's mobility terms that probe_lines printed."""
    point = ngspice.figures(output, [f"{prefix}_{name}" for name in POINT])
    point = {name: point[f"{prefix}_{name}"] for name in POINT}

    marker = f"card {prefix}"
    lines = output.splitlines()
    if lines.count(marker) != 1:
        raise MismatchError(f"no model card printed for {prefix}")
    card = {}
    for line in lines[lines.index(marker) + 1:]:
        if line.startswith("card "):
            break
        words = line.split()
        if len(words) == 2 and words[0] in CARD and words[0] not in card:
            if not re.fullmatch(NUMBER, words[1]):
                raise MismatchError(f"{prefix}: {words[0]} = {words[1]} is not a number")
            card[words[0]] = float(words[1])
        if len(card) == len(CARD):
            break
    missing = [name for name in CARD if name not in card]
    if missing:
        raise MismatchError(f"{prefix}: the model card printed no {', '.join(missing)}")
    return point, card


def binned(card, name, leff, weff):
    """A binned parameter at the device's effective size (binunit 1 takes um, 2 takes m)."""
    scale = {1: 1e6, 2: 1.0}.get(card["binunit"])
    if scale is None:
        raise MismatchError(f"binunit {card['binunit']:g} is not read here")
    length, width = leff * scale, weff * scale
    return (card[name] + card[f"l{name}"] / length + card[f"w{name}"] / width
            + card[f"p{name}"] / (length * width))


def mobility_factor(point, card):
    """Input offset per volt of delvto on one side of a pair, which is also the drain current that a volt
    of delvto moves, in units of gm.

    The kit's only mismatch is delvto, and it does not move the current by a whole gm per volt. The models
    use mobmod = 0, where the current goes as u0 / D with D = 1 + (ua + uc Vbs) E + ub E^2 and the vertical
    field E = (Vgsteff + 2 Vth) / toxe, so Vth sets the mobility too. gm already holds the Vgsteff part, and
    the 2 Vth part gives r = 1 + 2 (Id / gm) dD/dE / (D toxe). The pfet_01v8_lvt bins have dD/dE < 0, so a
    device with the higher threshold also has the higher mobility and r < 1. Vth, Vgsteff and Vbs are the
    model's own, with an nfet's sign for either kind.
    """
    if card["mobmod"] != 0:
        raise MismatchError(f"mobmod {card['mobmod']:g} is not read here, only 0")
    if point["gm"] <= 0 or point["id"] == 0:
        raise MismatchError(f"no gain to take Id / gm from (id {point['id']:g}, gm {point['gm']:g})")
    ua, ub, uc = (binned(card, name, point["leff"], point["weff"]) for name in ("ua", "ub", "uc"))
    field = (point["vgsteff"] + 2 * point["vth"]) / card["toxe"]
    slope = ua + uc * point["vbs"]
    degradation = 1 + slope * field + ub * field ** 2
    return 1 + 2 * abs(point["id"] / point["gm"]) * (slope + 2 * ub * field) / (degradation * card["toxe"])


def pair_offset_sigma(sigma_vth, fingers, factor=1.0):
    """Sigma of a pair's input offset: n fingers a side average their draws, and the offset is the
    difference of the two sides, times the mobility factor."""
    return factor * math.sqrt(2 / fingers) * sigma_vth


def mirror_ratio_sigma(sigma_vth, gm_over_id_in, units_in, gm_over_id_out, units_out):
    """Sigma of 100 Iout / (k Iin) of a mirror of nf = 1 units, in %, from gm / Id of each side at its own
    point and the unit counts (each side averages its units' draws)."""
    return 100 * sigma_vth * math.hypot(gm_over_id_in / math.sqrt(units_in), gm_over_id_out / math.sqrt(units_out))
