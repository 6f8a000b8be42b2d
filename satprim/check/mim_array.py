"""Layout check of a MIM unit-capacitor array against the check's own table, from the GDS itself."""

import dataclasses
import json
from pathlib import Path

import klayout.db as db

from .. import tech
from ..matching import placement
from .layout import Result, Undecided, check_centroids, check_count, place_units, read_gds, unit_pitch, CENTROID_SHARE

GENERATOR = "satprim.matching.mim_array"

# Active rows of each ratio, bottom row first; a ring of dummies lies all round
PATTERNS = {"1:1": ("ABBA", "BAAB"), "1:4": ("BBABB", "BBABB")}

TOP = {"A": "a", "B": "b"}
BOTTOM = "bot"

# Largest difference between a map position or unit size and the GDS, in um
MAP_TOLERANCE = 0.0015


@dataclasses.dataclass
class Unit:
    box: db.Box            # capm, in dbu
    top: str               # net of the top plate
    bottom: str            # net of the met3 under it
    row: int = -1
    column: int = -1

    @property
    def device(self):
        if self.bottom != BOTTOM:
            return "?"
        for device, net in TOP.items():
            if self.top == net:
                return device
        return "D" if self.top == BOTTOM else "?"

    def describe(self):
        return f"top plate on {self.top or '(unnamed)'}, bottom plate on {self.bottom or '(unnamed)'}"


def required_grid(ratio):
    rows = PATTERNS[ratio]
    dummies = "D" * (len(rows[0]) + 2)
    return [dummies] + [f"D{row}D" for row in rows] + [dummies]


def read_map(path):
    path = Path(path)
    if not path.is_file():
        raise Undecided("map", f"no placement map at {path}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise Undecided("map", f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise Undecided("map", f"{path} holds no map object")
    if data.get("generator") != GENERATOR:
        raise Undecided("map", f"{path} was written by {data.get('generator')!r}, not {GENERATOR}")
    try:
        if data.get("version") != placement.MAP_VERSION:
            raise placement.PlacementMapError(f"{path} has version {data.get('version')!r}")
        for key in ("cell", "ratio"):
            if not isinstance(data.get(key), str) or not data[key]:
                raise placement.PlacementMapError(f"{path} has no {key}")
        parameters = data.get("parameters")
        if not isinstance(parameters, dict):
            raise placement.PlacementMapError(f"{path} has no parameters")
        for key in ("w", "l", "unit_pitch"):
            placement.number(parameters.get(key), key)
        units = data.get("units")
        if not isinstance(units, list) or not units:
            raise placement.PlacementMapError(f"{path} lists no units")
        places = set()
        for index, unit in enumerate(units):
            what = f"unit {index}"
            if not isinstance(unit, dict):
                raise placement.PlacementMapError(f"{what} is not an object")
            place = (placement.whole(unit.get("row"), f"{what} row"),
                     placement.whole(unit.get("column"), f"{what} column"))
            if place in places:
                raise placement.PlacementMapError(f"{what} repeats row {place[0]}, column {place[1]}")
            places.add(place)
            if unit.get("device") not in placement.DEVICES:
                raise placement.PlacementMapError(f"{what} has device {unit.get('device')!r}")
            placement.number(unit.get("x"), f"{what} x")
            placement.number(unit.get("y"), f"{what} y")
    except placement.PlacementMapError as error:
        raise Undecided("map", str(error)) from None
    if data["ratio"] not in PATTERNS:
        raise Undecided("map", f"ratio {data['ratio']!r} is not in the check's table ({', '.join(PATTERNS)})")
    return data


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


class Plates:
    """Nets of the plates, named by the top cell's labels. A via3 inside a capm reaches the top plate and one
    outside it the met3 below."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1
        make = self.l2n.make_layer
        self.capm, self.met3, self.met4 = make(layer(layout, "capm"), "capm"), make(layer(layout, "met3"), "met3"), \
            make(layer(layout, "met4"), "met4")
        via3 = make(layer(layout, "via3"), "via3")
        upper, lower = via3 & self.capm, via3 - self.capm
        self.l2n.register(upper, "via3_capm")
        self.l2n.register(lower, "via3_met3")
        for name in (self.capm, self.met3, self.met4, upper, lower):
            self.l2n.connect(name)
        self.l2n.connect(self.capm, upper)
        self.l2n.connect(upper, self.met4)
        self.l2n.connect(self.met3, lower)
        self.l2n.connect(lower, self.met4)
        for metal, shapes in (("met3", self.met3), ("met4", self.met4)):
            self.l2n.connect(shapes, self.l2n.make_text_layer(layer(layout, f"{metal}_label"), f"{metal}_label"))
        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.names = {net.name for net in circuit.each_net() if net.name} if circuit else set()

    def name(self, shapes, point):
        net = self.l2n.probe_net(shapes, point)
        return net.name if net is not None and net.name else ""


def recover_units(layout, cell, plates):
    units = []
    for polygon in db.Region(cell.begin_shapes_rec(layer(layout, "capm"))).merged().each():
        box = polygon.bbox()
        units.append(Unit(box, plates.name(plates.capm, box.center()), plates.name(plates.met3, box.center())))
    return units


def check_pattern(grid, shape, ratio, result):
    required = required_grid(ratio)
    rows, columns = shape
    name = f"{ratio} ({' over '.join(PATTERNS[ratio])})"
    if (rows, columns) != (len(required), len(required[0])):
        result.fail("pattern", f"the units stand in {rows} rows of {columns}, and {name} needs {len(required)} rows "
                               f"of {len(required[0])} with its dummies")
        required = [["D" if row in (0, rows - 1) or column in (0, columns - 1) else None for column in range(columns)]
                    for row in range(rows)]
    for row, letters in enumerate(required):
        for column, letter in enumerate(letters):
            if letter is None:
                continue
            unit = grid.get((row, column))
            where = f"row {row} column {column}"
            if letter == "D":
                if unit is None:
                    result.fail("dummy", f"{where} has no dummy unit (no capm)")
                elif unit.device != "D":
                    result.fail("dummy", f"{where} is not a tied-off dummy ({unit.describe()})")
            elif unit is None:
                result.fail("pattern", f"{where} has no unit, and {name} needs {letter} there")
            elif unit.device == "?":
                result.fail("pattern", f"{where} is neither A, B nor a dummy ({unit.describe()}), and {name} needs "
                                       f"{letter} there")
            elif unit.device != letter:
                result.fail("pattern", f"{where} is {unit.device}, and {name} needs {letter} there")


def check_sizes(units, data, dbu, result):
    sizes = {(unit.box.width(), unit.box.height()) for unit in units}
    if len(sizes) > 1:
        listed = ", ".join(f"{width * dbu:g} x {height * dbu:g}" for width, height in sorted(sizes))
        result.fail("unit", f"the units are not equal: capm of {listed} um")
    width, height = max(sizes)
    w, l = data["parameters"]["w"], data["parameters"]["l"]
    if abs(width * dbu - w) > MAP_TOLERANCE or abs(height * dbu - l) > MAP_TOLERANCE:
        result.fail("map", f"gives units of {w:g} x {l:g} um, and the GDS has {width * dbu:g} x {height * dbu:g} um")


def check_map(data, grid, shape, pitch, dbu, result):
    required = required_grid(data["ratio"])
    listed = {(unit["row"], unit["column"]): unit for unit in data["units"]}
    if shape == (len(required), len(required[0])):
        for (row, column), entry in sorted(listed.items()):
            where = f"row {row} column {column}"
            unit = grid.get((row, column))
            if unit is None:
                continue
            x, y = unit.box.left * dbu, unit.box.bottom * dbu
            if abs(entry["x"] - x) > MAP_TOLERANCE or abs(entry["y"] - y) > MAP_TOLERANCE:
                result.fail("map", f"places {where} at ({entry['x']:g}, {entry['y']:g}) um, and the GDS has its "
                                   f"capm at ({x:g}, {y:g}) um")
            if unit.device in ("A", "B", "D") and entry["device"] != unit.device:
                result.fail("map", f"lists {where} as {entry['device']}, and the GDS has {unit.device} there")
        for row, letters in enumerate(required):
            for column in range(len(letters)):
                if (row, column) not in listed:
                    result.fail("map", f"lists no unit at row {row} column {column}")
    listed_pitch = data["parameters"]["unit_pitch"]
    if abs(listed_pitch - pitch * dbu) > MAP_TOLERANCE:
        result.fail("map", f"gives a unit pitch of {listed_pitch:g} um, and the GDS units stand {pitch * dbu:g} um apart")


def check(map_path, gds_path):
    """Check one MIM array; returns a Result whose lines() are the report."""
    result = Result(Path(map_path).name.removesuffix(".map.json"))
    try:
        data = read_map(map_path)
        result.cell = data["cell"]
        ratio = data["ratio"]
        layout, cell = read_gds(gds_path, data["cell"])
        dbu = layout.dbu

        plates = Plates(layout, cell)
        for port in (*TOP.values(), BOTTOM):
            if port not in plates.names:
                result.fail("ports", f"no net is labelled {port} in the top cell")
        units = recover_units(layout, cell, plates)
        if not units:
            raise Undecided("pattern", "the GDS holds no capm, so no unit")
        grid, rows, columns = place_units(units, result)
        pitch = unit_pitch(grid)

        check_pattern(grid, (rows, columns), ratio, result)
        counts = check_count(units, ratio, result)
        check_centroids(units, pitch, dbu, result)
        check_sizes(units, data, dbu, result)
        check_map(data, grid, (rows, columns), pitch, dbu, result)

        dummies = sum(1 for unit in units if unit.device == "D")
        result.summary = (f"{ratio} {' over '.join(PATTERNS[ratio])}, A {counts['A']} and B {counts['B']} units, "
                          f"{dummies} tied-off dummies all round, centroids within {CENTROID_SHARE * 100:g} % of the "
                          f"{pitch * dbu:.3f} um pitch")
    except Undecided as error:
        result.fail(error.topic, error.message)
    return result
