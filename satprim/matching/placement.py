"""Reads a placement map written by a matching generator, refusing anything it cannot parse."""

import json
from pathlib import Path

from .centroid import MAP_VERSION

DEVICES = {"A", "B", "D"}
ORIENTATIONS = {"R0", "MY", "MX", "R180"}
RING_KINDS = {"nwell", "substrate"}
TERMINALS = ("d", "g", "s", "b")


class PlacementMapError(ValueError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlacementMapError(f"{what} is {value!r}, not a number")
    return float(value)


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise PlacementMapError(f"{what} is {value!r}, not a whole number")
    return value


def read_box(box, what):
    """A map's [left, bottom, right, top], which must be four numbers around some area."""
    if not isinstance(box, list) or len(box) != 4:
        raise PlacementMapError(f"{what} box is not four numbers")
    left, bottom, right, top = (number(value, f"{what} box") for value in box)
    if left >= right or bottom >= top:
        raise PlacementMapError(f"{what} box is empty")
    return left, bottom, right, top


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise PlacementMapError(f"no placement map at {path}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PlacementMapError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise PlacementMapError(f"{path} holds no map object")
    if data.get("version") != MAP_VERSION:
        raise PlacementMapError(f"{path} has version {data.get('version')!r}; this reader takes {MAP_VERSION}")
    for key in ("generator", "cell", "ratio"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise PlacementMapError(f"{path} has no {key}")
    if not isinstance(data.get("parameters"), dict):
        raise PlacementMapError(f"{path} has no parameters")
    for option in ("floating_gate", "quasi_floating", "well_islands"):
        if not isinstance(data["parameters"].get(option, False), bool):
            raise PlacementMapError(f"{path} has {option} {data['parameters'][option]!r}, not true or false")

    units = data.get("units")
    if not isinstance(units, list) or not units:
        raise PlacementMapError(f"{path} lists no units")
    places = set()
    for index, unit in enumerate(units):
        what = f"{path} unit {index}"
        if not isinstance(unit, dict):
            raise PlacementMapError(f"{what} is not an object")
        place = (whole(unit.get("row"), f"{what} row"), whole(unit.get("column"), f"{what} column"))
        if place in places:
            raise PlacementMapError(f"{what} repeats row {place[0]}, column {place[1]}")
        places.add(place)
        if unit.get("device") not in DEVICES:
            raise PlacementMapError(f"{what} has device {unit.get('device')!r}")
        if unit.get("orientation") not in ORIENTATIONS:
            raise PlacementMapError(f"{what} has orientation {unit.get('orientation')!r}")
        number(unit.get("x"), f"{what} x")
        number(unit.get("y"), f"{what} y")

    rings = data.get("rings")
    if not isinstance(rings, list) or not rings:
        raise PlacementMapError(f"{path} lists no rings")
    for index, ring in enumerate(rings):
        what = f"{path} ring {index}"
        if not isinstance(ring, dict) or ring.get("kind") not in RING_KINDS:
            raise PlacementMapError(f"{what} has no known kind")
        if not isinstance(ring.get("net"), str) or not ring["net"]:
            raise PlacementMapError(f"{what} has no net")
        number(ring.get("width"), f"{what} width")
        read_box(ring.get("box"), what)

    # Coupling plates, listed by a floating-gate array only
    plates = data.get("plates", [])
    if not isinstance(plates, list):
        raise PlacementMapError(f"{path} plates is not a list")
    for index, plate in enumerate(plates):
        what = f"{path} plate {index}"
        if not isinstance(plate, dict) or not isinstance(plate.get("device"), str) or not plate["device"]:
            raise PlacementMapError(f"{what} has no device")
        nets = plate.get("nets")
        if not isinstance(nets, dict) or set(nets) != {"c0", "c1"} or \
                not all(isinstance(net, str) and net for net in nets.values()):
            raise PlacementMapError(f"{what} nets are not a net each for c0 and c1")
        number(plate.get("w"), f"{what} w")
        number(plate.get("l"), f"{what} l")
        read_box(plate.get("box"), what)

    # Devices of the block outside the array, by their diffusion
    devices = data.get("devices", [])
    if not isinstance(devices, list):
        raise PlacementMapError(f"{path} devices is not a list")
    for index, device in enumerate(devices):
        what = f"{path} device {index}"
        if not isinstance(device, dict) or not isinstance(device.get("device"), str) or not device["device"]:
            raise PlacementMapError(f"{what} has no device")
        nets = device.get("nets")
        if not isinstance(nets, dict) or set(nets) != set(TERMINALS) or \
                not all(isinstance(net, str) and net for net in nets.values()):
            raise PlacementMapError(f"{what} nets are not a net each for {', '.join(TERMINALS)}")
        number(device.get("w"), f"{what} w")
        number(device.get("l"), f"{what} l")
        if whole(device.get("nf"), f"{what} nf") < 1:
            raise PlacementMapError(f"{what} nf is 0, and a device has one finger or more")
        read_box(device.get("box"), what)
    return data


def pattern(data):
    """The device letters as rows of text, bottom row first."""
    rows = {}
    for unit in data["units"]:
        rows.setdefault(unit["row"], {})[unit["column"]] = unit["device"]
    return ["".join(columns[index] for index in sorted(columns)) for _, columns in sorted(rows.items())]
