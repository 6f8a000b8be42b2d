"""Layout check of a guard-ring test cell: the ring that its device needs, found in the GDS."""

import json
from pathlib import Path

from .layout import Nets, Result, Undecided, check_ring, read_gds, region

GENERATOR = "satprim.matching.ring_cells"

# The ring that each device kind needs, with its net: p+ diffusion in n-well takes an n-well ring on vdd,
# n+ diffusion in the substrate a substrate ring on vss
RINGS = {"pmos": ("nwell", "vdd"), "nmos": ("substrate", "vss")}


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise Undecided("map", f"no placement map at {path}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Undecided("map", f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict) or data.get("generator") != GENERATOR:
        raise Undecided("map", f"{path} is not a map of {GENERATOR}")
    if not isinstance(data.get("cell"), str) or not data["cell"]:
        raise Undecided("map", f"{path} has no cell")
    rings = data.get("rings")
    if not isinstance(rings, list) or not rings:
        raise Undecided("map", f"{path} lists no rings")
    return data


def device_kind(layout, cell, diff):
    """pmos for p+ diffusion in n-well, nmos for n+ diffusion outside it."""
    psdm, nsdm, nwell = (region(layout, cell, name) for name in ("psdm", "nsdm", "nwell"))
    if (diff - psdm).is_empty() and (diff - nwell).is_empty():
        return "pmos"
    if (diff - nsdm).is_empty() and (diff & nwell).is_empty():
        return "nmos"
    raise Undecided("kind", "the diffusion is neither all p+ in n-well nor all n+ in the substrate")


def check(map_path, gds_path):
    result = Result(Path(map_path).name.removesuffix(".map.json"))
    try:
        data = read_map(map_path)
        result.cell = data["cell"]
        layout, cell = read_gds(gds_path, data["cell"])
        diff = region(layout, cell, "diff")
        if diff.is_empty():
            raise Undecided("device", "the GDS holds no diffusion, so no device for the ring to guard")
        kind, net = RINGS[device_kind(layout, cell, diff)]
        nets = Nets(layout, cell)
        if net not in nets.names:
            result.fail("ports", f"no net is labelled {net} in the top cell")
        if check_ring(kind, net, layout, cell, nets, diff, result):
            listed = {ring.get("kind"): ring.get("net") for ring in data["rings"] if isinstance(ring, dict)}
            if listed.get(kind) != net:
                result.fail("map", f"does not list the {kind} ring on {net}")
        result.summary = f"{kind} ring on {net} closed and contacted around the device"
    except Undecided as error:
        result.fail(error.topic, error.message)
    return result
