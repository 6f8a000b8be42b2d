"""Layout check of an interdigitated pair against the check's own table, from the GDS itself."""

from pathlib import Path

import klayout.db as db

from . import layout as common
from .layout import Result, Undecided

GENERATOR = "satprim.matching.pair"

# Active units from left to right for n fingers a side, between a dummy at each end
REPEAT = "ABBA"
FINGER_COUNTS = (2, 4, 6, 8)

# Each device by the nets of its gate and of both sides of its diffusion
DEVICES = {"A": ("ga", ["da", "s"]), "B": ("gb", ["db", "s"]), "D": ("b", ["b", "b"])}
PORTS = ("da", "db", "ga", "gb", "s", "b")

# The ring that ties the body of each kind
RINGS = {"pfet": (("nwell", "b"),), "nfet": (("substrate", "b"),)}

CENTROID_SHARE = common.CENTROID_SHARE


def required_row(fingers):
    return "D" + REPEAT * (fingers // 2) + "D"


def device_table(nets):
    """DEVICES with each port replaced by the net that a block of larger cells ties it to."""
    return {letter: (nets[gate], [nets[side] for side in sides]) for letter, (gate, sides) in DEVICES.items()}


def device_of(unit, devices=DEVICES):
    if not unit.gates:
        return None
    for letter, (gate, terminals) in devices.items():
        if set(unit.gates) == {gate} and sorted(unit.terminals) == sorted(terminals):
            return letter
    return "?"


def fingers_of(data):
    fingers = data["parameters"].get("fingers")
    if isinstance(fingers, bool) or fingers not in FINGER_COUNTS:
        raise Undecided("map", f"fingers is {fingers!r}; the check's table holds {', '.join(map(str, FINGER_COUNTS))}")
    return fingers


def kind_of(layout, cell, diff):
    """pfet for p+ diffusion in n-well, nfet for n+ diffusion outside it."""
    nwell = common.region(layout, cell, "nwell")
    if (diff - common.region(layout, cell, "psdm")).is_empty() and (diff - nwell).is_empty():
        return "pfet"
    if (diff - common.region(layout, cell, "nsdm")).is_empty() and (diff & nwell).is_empty():
        return "nfet"
    raise Undecided("kind", "the units are neither all p+ diffusion in n-well nor all n+ diffusion outside it")


def check_row(grid, rows, required, devices, result):
    name = f"{required[1:-1]} with a dummy at each end"
    if rows != 1:
        result.fail("pattern", f"the units stand in {rows} rows, and the pair is one row")
    columns = max(column for _, column in grid) + 1
    if columns != len(required):
        result.fail("count", f"the row holds {columns} units, and {name} needs {len(required)}")
    for column in range(max(columns, len(required))):
        unit = grid.get((0, column))
        letter = required[column] if column < len(required) else None
        where = f"column {column}"
        if letter == "D" or column in (0, columns - 1):
            if unit is None:
                result.fail("dummy", f"{where} has no dummy unit (no diffusion)")
            elif not unit.gates:
                result.fail("dummy", f"{where} has a diffusion but no gate poly")
            elif devices[id(unit)] != "D":
                result.fail("dummy", f"{where} is not a dummy ({unit.describe()})")
        elif letter is None:
            continue
        elif unit is None:
            result.fail("pattern", f"{where} has no unit, and {name} needs {letter} there")
        elif not unit.gates:
            result.fail("pattern", f"{where} has a diffusion but no gate poly, and {name} needs {letter} there")
        elif devices[id(unit)] != letter:
            found = devices[id(unit)]
            what = f"is {found}" if found in DEVICES else f"is neither A, B nor a dummy ({unit.describe()})"
            result.fail("pattern", f"{where} {what}, and {name} needs {letter} there")


def check_centroids(units, devices, pitch, dbu, result):
    members = {letter: [unit for unit in units if devices[id(unit)] == letter] for letter in "AB"}
    if not members["A"] or not members["B"]:
        result.fail("centroid", "the centroids cannot be compared without both an A and a B unit")
        return
    for axis in ("x", "y"):
        a, b = (sum(getattr(unit.box.center(), axis) for unit in group) / len(group) for group in members.values())
        if abs(a - b) > CENTROID_SHARE * pitch:
            result.fail("centroid", f"A has its {axis} centroid at {a * dbu:.4f} um and B at {b * dbu:.4f} um, "
                                    f"{abs(a - b) / pitch * 100:.3f} % of the {pitch * dbu:.3f} um finger pitch apart "
                                    f"(at most {CENTROID_SHARE * 100:g} %)")


def check_map(data, grid, devices, required, pitch, dbu, rings, result):
    listed = {(unit["row"], unit["column"]): unit for unit in data["units"]}
    for column in range(len(required)):
        if (0, column) not in listed:
            result.fail("map", f"lists no unit at column {column}")
    for (row, column), entry in sorted(listed.items()):
        unit = grid.get((row, column))
        if row != 0 or column >= len(required):
            result.fail("map", f"lists a unit at row {row} column {column}, outside the row of {len(required)}")
            continue
        if unit is None:
            continue
        x, y = unit.box.left * dbu, unit.box.bottom * dbu
        if abs(entry["x"] - x) > common.MAP_TOLERANCE or abs(entry["y"] - y) > common.MAP_TOLERANCE:
            result.fail("map", f"places column {column} at ({entry['x']:g}, {entry['y']:g}) um, and the GDS has its "
                               f"diffusion at ({x:g}, {y:g}) um")
        if devices[id(unit)] in DEVICES and entry["device"] != devices[id(unit)]:
            result.fail("map", f"lists column {column} as {entry['device']}, and the GDS has {devices[id(unit)]} there")

    listed_pitch = data["parameters"].get("unit_pitch")
    try:
        common.placement.number(listed_pitch, "unit_pitch")
    except common.placement.PlacementMapError as error:
        result.fail("map", str(error))
    else:
        if abs(listed_pitch - pitch * dbu) > common.MAP_TOLERANCE:
            result.fail("map", f"gives a finger pitch of {listed_pitch:g} um, and the GDS units stand {pitch * dbu:g} um apart")

    found = {ring["kind"]: ring["net"] for ring in data["rings"]}
    for kind, net in rings:
        if kind not in found:
            result.fail("map", f"lists no {kind} ring")
        elif found[kind] != net:
            result.fail("map", f"lists the {kind} ring on {found[kind]}, and it must be tied to {net}")


def check(map_path, gds_path, nets=None):
    """Check one pair; returns a Result whose lines() are the report. nets gives the net that each port is
    labelled with where the pair sits inside a larger cell, as in the comparator."""
    result = Result(Path(map_path).name.removesuffix(".map.json"))
    try:
        data, layout, cell = common.read_inputs(map_path, gds_path)
        result.cell = data["cell"]
        if data["generator"] != GENERATOR:
            raise Undecided("map", f"generator {data['generator']!r} is not {GENERATOR}")
        fingers = fingers_of(data)
        required = required_row(fingers)
        dbu = layout.dbu

        diff = common.region(layout, cell, "diff")
        if diff.is_empty():
            raise Undecided("pattern", "the GDS holds no diffusion, so no unit")
        kind = kind_of(layout, cell, diff)
        names = nets or {port: port for port in PORTS}
        if sorted(names) != sorted(PORTS) or not all(isinstance(net, str) and net for net in names.values()):
            raise Undecided("map", f"the net table {names!r} does not give a net for each of {', '.join(PORTS)}")
        table = device_table(names)
        if len({(gate, tuple(sorted(sides))) for gate, sides in table.values()}) != len(table):
            raise Undecided("map", f"the net table {names!r} leaves two devices of the pair alike")
        nets = common.Nets(layout, cell)
        unlabelled = sorted({names[port] for port in PORTS} - nets.names)
        for net in unlabelled:
            result.fail("ports", f"no net is labelled {net} in the top cell")
        if unlabelled:
            raise Undecided("pattern", f"the devices cannot be told apart without the labels {', '.join(unlabelled)}")

        units = common.recover_units(diff, common.region(layout, cell, "poly"), nets)
        devices = {id(unit): device_of(unit, table) for unit in units}
        grid, rows, _ = common.place_units(units, result)
        pitch = common.unit_pitch(grid)

        check_row(grid, rows, required, devices, result)
        counts = {letter: sum(1 for unit in units if devices[id(unit)] == letter) for letter in "AB"}
        if counts["A"] != fingers or counts["B"] != fingers:
            result.fail("count", f"A has {counts['A']} fingers and B {counts['B']}, and the pair needs {fingers} each")
        check_centroids(units, devices, pitch, dbu, result)

        units_region = db.Region([unit.box for unit in units])
        for ring_kind, net in RINGS[kind]:
            common.check_ring(ring_kind, names[net], layout, cell, nets, units_region, result)
        check_map(data, grid, devices, required, pitch, dbu, RINGS[kind], result)

        result.summary = (f"{kind} pair {required}, {fingers} fingers a side, centroids within "
                          f"{CENTROID_SHARE * 100:g} % of the {pitch * dbu:.3f} um finger pitch, "
                          f"{RINGS[kind][0][0]} ring on {names['b']} closed and contacted")
    except Undecided as error:
        result.fail(error.topic, error.message)
    return result
