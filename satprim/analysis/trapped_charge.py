"""Trapped charge of mirror_fg's floating gate, solved per sign-off corner on the schematic netlists.

At each corner the current drawn out of fg is chosen so that V(in) of mirror_fg's dc bench equals V(in) of
mirror_gd's at Vout = 0.4 V and Iin = 10 uA. The benches then hold that current fixed in every run of the corner.
"""

import json
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/mirror_fg.limits.toml"
CONFIG = ROOT / "signoff/mirror_fg.toml"
OUTPUT = ROOT / "xschem/trapped_charge.json"
DECKS = {"mirror_gd": ROOT / "build/bench/tb_mirror_gd_dc.spice", "mirror_fg": ROOT / "build/bench/tb_mirror_fg_dc.spice"}
NETLISTS = {"mirror_gd": ROOT / "build/netlist/mirror_gd.spice", "mirror_fg": ROOT / "build/netlist/mirror_fg.spice"}

# Largest V(in) difference from mirror_gd's that the solved charge may leave, in mV
BOUND_MV = 5.0

# Secant steps and the V(in) error that ends them, in mV
STEPS = 4
SETTLED_MV = 0.01

TRAP = re.compile(r"^Btrap fg 0 I = .*$", re.M)


class ChargeError(RuntimeError):
    pass


def corners(path=LIMITS):
    data = tomllib.loads(Path(path).read_text())
    found = data.get("corner", [])
    if not found:
        raise ChargeError(f"{path} names no corner")
    return found


def options(path=CONFIG):
    return tomllib.loads(Path(path).read_text()).get("spice", {}).get("options", ngspice.OPTIONS)


def compose(corner, body, netlist, spice_options):
    """A deck at a sign-off corner: the kit's section with the corner's resistor and capacitor files, its
    temperature and process_index, the netlist and the bench body."""
    process = corner["process"]
    if "res" in corner or "cap" in corner:
        cards = ngspice.crossed_section(ngspice.library(), process, corner["res"], corner["cap"])
    else:
        cards = ngspice.section(ngspice.library(), process)
    params = corner.get("params", {})
    if "process_index" not in params:
        raise ChargeError(f"corner {corner['name']} passes no process_index to the benches")
    return "\n".join([f"* satprim trapped charge at {corner['name']}", *cards, f".option {spice_options}",
                      f".temp {corner['temp']:g}", *(f".param {name}={value:g}" for name, value in params.items()),
                      f'.include "{Path(netlist).resolve()}"', body.rstrip(), ".end", ""])


def body(cell, current=None):
    """The dc bench of a cell, less its models and its own cells; with current, the trapped charge as a fixed
    source in place of the per-corner expression."""
    text = ngspice.bench_body(DECKS[cell], NETLISTS[cell])
    if current is None:
        return text
    found = TRAP.findall(text)
    if len(found) != 1:
        raise ChargeError(f"{DECKS[cell]} holds {len(found)} trapped-charge sources, not one")
    return TRAP.sub(f"Itrap fg 0 {current:.9e}", text)


def vin_mv(output):
    """V(in) that a dc bench printed; anything else than one number fails."""
    return ngspice.figures(output, ["vin_mv"])["vin_mv"]


def simulate_vin(corner, cell, current, spice_options):
    return vin_mv(ngspice.run(compose(corner, body(cell, current), NETLISTS[cell], spice_options)))


def solve(corner, spice_options):
    """The current out of fg that puts mirror_fg's V(in) on mirror_gd's at this corner."""
    target = simulate_vin(corner, "mirror_gd", None, spice_options)
    points = [(current, simulate_vin(corner, "mirror_fg", current, spice_options)) for current in (0.0, 1e-12)]
    for _ in range(STEPS):
        (low, v_low), (high, v_high) = points[-2:]
        if v_high == v_low:
            raise ChargeError(f"{corner['name']}: V(in) does not move with the trapped charge")
        guess = high + (target - v_high) * (high - low) / (v_high - v_low)
        points.append((guess, simulate_vin(corner, "mirror_fg", guess, spice_options)))
        if abs(points[-1][1] - target) < SETTLED_MV:
            break
    current, reached = points[-1]
    gap(reached, target, corner["name"])
    return {"process_index": corner["params"]["process_index"], "temp": corner["temp"], "vdd": corner["vdd"],
            "current": current, "vin_mv": round(reached, 4), "vin_gd_mv": round(target, 4),
            "vsg_gd_mv": round(1e3 * corner["vdd"] - target, 4)}


def gap(vin, vin_gd, name, bound=BOUND_MV):
    """|V(in) - mirror_gd's V(in)| in mV; fails past the bound."""
    difference = abs(vin - vin_gd)
    if not difference <= bound:
        raise ChargeError(f"{name}: V(in) is {vin:.3f} mV against mirror_gd's {vin_gd:.3f} mV, "
                          f"{difference:.3f} mV apart (at most {bound:g})")
    return difference


def worst(gaps):
    """The corner of the largest gap, from {corner: mV}."""
    if not gaps:
        raise ChargeError("no corner to compare")
    name = max(gaps, key=lambda corner: gaps[corner])
    return name, gaps[name]


def main(output=OUTPUT):
    spice_options = options()
    found = corners()
    with ThreadPoolExecutor(max_workers=min(len(found), ngspice.cores())) as pool:
        solved = list(pool.map(lambda corner: solve(corner, spice_options), found))
    data = {"generator": "python -m satprim.analysis.trapped_charge, on the schematic netlists; do not edit",
            "mirror_fg": {"unit": "A drawn out of fg", "corners": {corner["name"]: entry
                                                                   for corner, entry in zip(found, solved)}}}
    Path(output).write_text(json.dumps(data, indent=1) + "\n")
    for corner, entry in zip(found, solved):
        print(f"{corner['name']}: {entry['current']:.4e} A, V(in) {entry['vin_mv']:.3f} mV "
              f"against mirror_gd's {entry['vin_gd_mv']:.3f} mV")


if __name__ == "__main__":
    main(*sys.argv[1:2])
