"""Layout check of a common-centroid array against the check's own table, from the GDS itself."""

import dataclasses
import statistics
from pathlib import Path

import klayout.db as db

from .. import tech
from ..matching import placement

# Active rows of each ratio, bottom row first
PATTERNS = {"1:1": ("ABBA", "BAAB"), "1:4": ("BBABB", "BBABB")}

SUPPLY = "vdd"
GATE_LINE = "in"
OUTPUT = "out"
SUBSTRATE = "vss"
FLOATING_GATE = "fg"
QUASI_FLOATING_GATE = "qfg"
RESET = "rst"
BIAS = "vb"

PLATE_DEVICE = "sky130_fd_pr__cap_mim_m3_1"
MODELS = {("p", False): "sky130_fd_pr__pfet_01v8", ("p", True): "sky130_fd_pr__pfet_01v8_lvt",
          ("n", False): "sky130_fd_pr__nfet_01v8", ("n", True): "sky130_fd_pr__nfet_01v8_lvt"}


@dataclasses.dataclass(frozen=True)
class Kind:
    name: str
    patterns: dict         # ratio: active rows, bottom first
    devices: dict          # device: (gate net, nets of both sides of the diffusion)
    rings: tuple           # (ring kind, net) of every ring that must enclose the units
    plates: tuple = None   # (top plate net, bottom plate net) of every capm, for a kind with coupling plates
    option: str = None     # what the map names for this kind
    tie: bool = False      # gate node tied to in by cut-off pfets and reset by an nfet, outside the array
    labels: tuple = ()     # further nets that the top cell must label
    islands: str = None    # for a kind whose A and B units each sit in an n-well of their own, the wells' net
    target: str = GATE_LINE  # the DC target of the gate node, on which the tie and the reset sit

    @property
    def gate(self):
        return self.devices["A"][0]

    @property
    def nets(self):
        return tuple(dict.fromkeys([net for gate, sides in self.devices.values() for net in (gate, *sides)]
                                   + [net for _, net in self.rings] + list(self.labels)))


PMOS_RINGS = (("nwell", SUPPLY), ("substrate", "vss"))
DUMMY = (SUPPLY, (SUPPLY, SUPPLY))

# A pMOS mirror has a diode-connected A; the floating-gate mirror's A drains into in, and both gates sit on fg
GATE_DRIVEN = Kind("pmos mirror", PATTERNS,
                   {"A": (GATE_LINE, (GATE_LINE, SUPPLY)), "B": (GATE_LINE, (OUTPUT, SUPPLY)), "D": DUMMY}, PMOS_RINGS)
FLOATING = Kind("pmos floating-gate mirror", {"1:1": PATTERNS["1:1"]},
                {"A": (FLOATING_GATE, (GATE_LINE, SUPPLY)), "B": (FLOATING_GATE, (OUTPUT, SUPPLY)), "D": DUMMY},
                PMOS_RINGS, plates=(FLOATING_GATE, GATE_LINE), option="floating-gate option")
# The quasi-floating-gate mirror is the floating-gate table on qfg, with qfg tied to in outside the array
QUASI_FLOATING = Kind("pmos quasi-floating-gate mirror", {"1:1": PATTERNS["1:1"]},
                      {"A": (QUASI_FLOATING_GATE, (GATE_LINE, SUPPLY)), "B": (QUASI_FLOATING_GATE, (OUTPUT, SUPPLY)),
                       "D": DUMMY},
                      PMOS_RINGS, plates=(QUASI_FLOATING_GATE, GATE_LINE), option="quasi-floating gate", tie=True,
                      labels=(RESET,))

# The bulk-driven mirror drives the bodies from in, so every A and B unit has an n-well island on in
BULK_DRIVEN = Kind("pmos bulk-driven mirror", {"1:1": PATTERNS["1:1"]},
                   {"A": (BIAS, (GATE_LINE, SUPPLY)), "B": (BIAS, (OUTPUT, SUPPLY)), "D": DUMMY},
                   PMOS_RINGS, option="well islands", islands=GATE_LINE)

# The bulk-driven quasi-floating-gate mirror has the islands on in and the plates, and its tie and reset on vb
BULK_QUASI_FLOATING = Kind("pmos bulk-driven quasi-floating-gate mirror", {"1:1": PATTERNS["1:1"]},
                           QUASI_FLOATING.devices, PMOS_RINGS, plates=QUASI_FLOATING.plates,
                           option="quasi-floating gate with well islands", tie=True, labels=(RESET, BIAS),
                           islands=GATE_LINE, target=BIAS)

# Largest centroid difference between two devices, as a share of the unit pitch (DR-3)
CENTROID_SHARE = 0.01

# Longest stretch of a ring side without a licon, in um
CONTACT_GAP = 1.0

# Largest difference between a map position and the GDS, in um
MAP_TOLERANCE = 0.0015

CONDUCTORS = ("diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "capm")
CONNECTIONS = (("licon", "tap"), ("licon", "poly"), ("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"),
               ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"))
LABELS = ("li1", "met1", "met2", "met3", "met4")


class Undecided(Exception):
    """Raised when an input cannot be read or a question cannot be decided."""

    def __init__(self, topic, message):
        super().__init__(f"{topic}: {message}")
        self.topic = topic
        self.message = message


@dataclasses.dataclass
class Unit:
    box: db.Box            # diffusion, in dbu
    gates: list            # net names of the gate poly over the diffusion
    terminals: list        # net names of the diffusion beside the gates
    row: int = -1
    column: int = -1
    kind: Kind = GATE_DRIVEN
    sides: list = dataclasses.field(default_factory=list)   # (name, id) of each side of the diffusion
    gate_boxes: list = dataclasses.field(default_factory=list)
    side_boxes: list = dataclasses.field(default_factory=list)

    @property
    def device(self):
        if not self.gates:
            return None
        if len(self.terminals) != 2:
            return "?"
        for letter, (gate, sides) in self.kind.devices.items():
            if set(self.gates) == {gate} and sorted(self.terminals) == sorted(sides):
                return letter
        return "?"

    @property
    def diode_connected(self):
        """One side of the diffusion on the gate's own net and the other on the supply."""
        gates = set(self.gates)
        return len(gates) == 1 and sorted(self.terminals) == sorted([*gates, SUPPLY])

    def describe(self):
        gates = ", ".join(sorted(name or "(unnamed)" for name in set(self.gates)))
        terminals = " and ".join(name or "(unnamed)" for name in self.terminals) or "nothing"
        return f"gate on {gates}, diffusion on {terminals}"


class Result:
    def __init__(self, cell):
        self.cell = cell
        self.failures = []
        self.summary = ""

    def fail(self, topic, message):
        self.failures.append(f"{topic}: {message}")

    def lines(self):
        if self.failures:
            return [f"FAIL {self.cell} {failure}" for failure in self.failures]
        return [f"PASS {self.cell}: {self.summary}"]


def required_grid(ratio, patterns=PATTERNS):
    rows = patterns[ratio]
    dummies = "D" * (len(rows[0]) + 2)
    return [dummies] + [f"D{row}D" for row in rows] + [dummies]


def ratio_parts(ratio):
    first, second = ratio.split(":")
    return int(first), int(second)


def read_inputs(map_path, gds_path):
    try:
        data = placement.read_map(map_path)
    except placement.PlacementMapError as error:
        raise Undecided("map", str(error)) from None
    if data["ratio"] not in PATTERNS:
        raise Undecided("map", f"ratio {data['ratio']!r} is not in the check's table ({', '.join(PATTERNS)})")

    layout, cell = read_gds(gds_path, data["cell"])
    return data, layout, cell


def read_gds(gds_path, name):
    """A flat copy of the cell name from the GDS, so that every net and label sits in one circuit."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise Undecided("gds", f"no GDS at {gds_path}")
    source = db.Layout()
    try:
        source.read(str(gds_path))
    except RuntimeError as error:
        raise Undecided("gds", f"cannot read {gds_path}: {str(error).splitlines()[0]}") from None
    top = source.cell(name)
    if top is None:
        raise Undecided("gds", f"{gds_path} holds no cell {name}")

    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(-1, True)
    return layout, cell


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def inner_point(polygon):
    """A point inside the polygon."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        return db.Point(box.center().x, box.center().y)


class Nets:
    """Connectivity of the flat cell, with nets named by the labels of the top cell."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.threads = 1
        layers = {name: self.l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in CONDUCTORS}
        # Source and drain are the diffusion less its gates, so that a gate does not join them
        self.sd = layers["diff"] - layers["poly"]
        self.l2n.register(self.sd, "sd")
        self.layers = layers
        for name in ("tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3", "met4", "capm"):
            self.l2n.connect(layers[name])
        self.l2n.connect(self.sd)
        self.l2n.connect(self.sd, layers["licon"])
        for first, second in CONNECTIONS:
            self.l2n.connect(layers[first], layers[second])

        # A via3 inside a capm reaches the top plate, and one outside it the met3 below; capm never touches met3
        upper, lower = layers["via3"] & layers["capm"], layers["via3"] - layers["capm"]
        self.l2n.register(upper, "via3_capm")
        self.l2n.register(lower, "via3_met3")
        for via, plate in ((upper, layers["capm"]), (lower, layers["met3"])):
            self.l2n.connect(via)
            self.l2n.connect(via, plate)
            self.l2n.connect(via, layers["met4"])
        for metal in LABELS:
            texts = self.l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{metal}_label"]), f"{metal}_label")
            self.l2n.connect(layers[metal], texts)
        self.l2n.extract_netlist()
        circuit = self.l2n.netlist().circuit_by_name(cell.name)
        self.names = {net.name for net in circuit.each_net() if net.name} if circuit else set()

    def name(self, layer, point):
        return self.identity(layer, point)[0]

    def identity(self, layer, point):
        """The net's name ("" when unnamed) and an id that tells two unnamed nets apart."""
        net = self.l2n.probe_net(self.layers[layer] if layer != "sd" else self.sd, point)
        if net is None:
            return "", None
        return net.name or "", net.cluster_id


def recover_units(diff, poly, nets):
    units = []
    gate = diff & poly
    sd = diff - poly
    for polygon in diff.each():
        box = polygon.bbox()
        area = db.Region(polygon)
        gate_pieces = list((gate & area).each())
        gates = [nets.name("poly", inner_point(piece)) for piece in gate_pieces]
        side_pieces = list((sd & area).each()) if gates else []
        sides = [nets.identity("sd", inner_point(piece)) for piece in side_pieces]
        units.append(Unit(box, gates, [name for name, _ in sides], sides=sides,
                          gate_boxes=[piece.bbox() for piece in gate_pieces],
                          side_boxes=[piece.bbox() for piece in side_pieces]))
    return units


def clusters(values, tolerance):
    """Sorted positions grouped where neighbours lie within tolerance; returns each group's median."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return [statistics.median(group) for group in groups]


def nearest(centres, value):
    return min(range(len(centres)), key=lambda index: abs(centres[index] - value))


def place_units(units, result):
    """Put each unit on the grid of rows and columns that the diffusions form; returns {(row, column): unit}."""
    height = min(unit.box.height() for unit in units)
    width = min(unit.box.width() for unit in units)
    rows = clusters([unit.box.center().y for unit in units], height / 2)
    columns = clusters([unit.box.center().x for unit in units], width / 2)
    grid = {}
    for unit in units:
        unit.row, unit.column = nearest(rows, unit.box.center().y), nearest(columns, unit.box.center().x)
        if (unit.row, unit.column) in grid:
            result.fail("pattern", f"two diffusions at row {unit.row} column {unit.column}")
        grid[(unit.row, unit.column)] = unit
    return grid, len(rows), len(columns)


def unit_pitch(grid):
    """The most common distance between neighbouring units in a row, in dbu."""
    steps = [grid[(row, column + 1)].box.center().x - grid[(row, column)].box.center().x
             for row, column in grid if (row, column + 1) in grid]
    if not steps:
        raise Undecided("centroid", "no two neighbouring units in a row, so the unit pitch cannot be measured")
    return statistics.median(steps)


def check_kind(nets, data, result):
    """The cell kind from the GDS: a net labelled fg makes the floating-gate mirror, one labelled qfg the
    quasi-floating-gate mirror and one labelled vb the bulk-driven mirror, and qfg with vb the bulk-driven
    quasi-floating-gate mirror. The map's option must agree, and the map's ratio must be in the kind's table."""
    labelled = [kind for kind in (QUASI_FLOATING, FLOATING, BULK_DRIVEN) if kind.gate in nets.names]
    if labelled == [QUASI_FLOATING, BULK_DRIVEN]:
        labelled = [BULK_QUASI_FLOATING]
    if len(labelled) > 1:
        raise Undecided("kind", f"nets are labelled {' and '.join(kind.gate for kind in labelled)} in the top cell, "
                                f"and a mirror has one gate node")
    kind = labelled[0] if labelled else GATE_DRIVEN
    parameters = data["parameters"]
    named = BULK_QUASI_FLOATING if parameters.get("quasi_floating") and parameters.get("well_islands") else \
        QUASI_FLOATING if parameters.get("quasi_floating") else \
        BULK_DRIVEN if parameters.get("well_islands") else \
        FLOATING if parameters.get("floating_gate") else GATE_DRIVEN
    if named is not kind:
        if kind.option:
            result.fail("kind", f"a net is labelled {kind.gate} in the top cell, and the map does not name the "
                                f"{kind.option}, so the cell is checked as a {kind.name}")
        else:
            result.fail("kind", f"the map names the {named.option}, and no net is labelled {named.gate} in the top "
                                f"cell, so the cell is checked as a {kind.name}")
    if data["ratio"] not in kind.patterns:
        raise Undecided("map", f"ratio {data['ratio']!r} is not in the check's table for a {kind.name} "
                               f"({', '.join(kind.patterns)})")
    return kind


def n_wells(layout, cell, nets):
    """Each n-well as a region, with the nets of the n-taps inside it."""
    taps = region(layout, cell, "tap") & region(layout, cell, "nsdm")
    wells = []
    for polygon in region(layout, cell, "nwell").each():
        well = db.Region(polygon)
        wells.append((well, {nets.name("tap", inner_point(tap)) for tap in (taps & well).each()}))
    return wells


def well_of(polygon, wells):
    """The nets of the n-well that holds the whole polygon, or None outside every n-well."""
    for well, names in wells:
        if (db.Region(polygon) - well).is_empty():
            return names
    return None


def check_islands(kind, units, layout, cell, nets, result):
    """Every A and B unit must sit in an n-well that holds that unit alone, tapped to the kind's island net, and
    every dummy in an n-well on vdd; read from the n-well regions of the GDS. Returns the count of islands."""
    wells = n_wells(layout, cell, nets)
    dbu = layout.dbu
    held = {}
    for unit in units:
        for index, (well, _) in enumerate(wells):
            if (db.Region(unit.box) - well).is_empty():
                held.setdefault(index, []).append(unit)
                break
    islands = 0
    for index, members in sorted(held.items()):
        names = wells[index][1]
        box = wells[index][0].bbox()
        where = f"the n-well at ({box.left * dbu:g}, {box.bottom * dbu:g}) um"
        devices = sorted({unit.device or "?" for unit in members})
        active = [unit for unit in members if unit.device in ("A", "B")]
        tied = ", ".join(sorted(name or "(unnamed)" for name in names)) or "nothing"
        places = ", ".join(f"row {unit.row} column {unit.column} ({unit.device})"
                           for unit in sorted(members, key=lambda unit: (unit.row, unit.column)))
        if not active:
            if names != {SUPPLY}:
                result.fail("wells", f"{where} holds dummies only and is tied to {tied}, not {SUPPLY}")
            continue
        if {"A", "B"} <= set(devices):
            result.fail("wells", f"{where} holds units of both A and B ({places}), and every unit of a {kind.name} "
                                 f"has an n-well island of its own")
        elif len(members) > 1:
            result.fail("wells", f"{where} holds {len(members)} units ({places}), and every unit of a {kind.name} "
                                 f"has an n-well island of its own")
        if names != {kind.islands}:
            unit = active[0]
            result.fail("wells", f"{where}, which holds the {unit.device} unit at row {unit.row} column {unit.column}, "
                                 f"is tied to {tied}, and an island is tied to {kind.islands}")
        if len(members) == 1 and names == {kind.islands}:
            islands += 1
    return islands


def split_array(layout, cell, diff, nets, kind):
    """The array's diffusion and, for a kind with a tie, the rest. A unit of the array is p+ diffusion in
    n-well, and in a mirror with a tie only p+ diffusion in an n-well on vdd, or in an island of a kind with
    islands, counts, so the cut-off pfets in their own well and the reset nfet stay out of the grid."""
    psdm = region(layout, cell, "psdm")
    wells = n_wells(layout, cell, nets)
    array, rest = db.Region(), db.Region()
    for polygon in diff.each():
        p_plus = (db.Region(polygon) - psdm).is_empty()
        names = well_of(polygon, wells)
        if p_plus and names is not None and (not kind.tie or SUPPLY in names or names == {kind.islands}):
            array.insert(polygon)
        else:
            rest.insert(polygon)
    if not kind.tie and not rest.is_empty():
        raise Undecided("kind", "the units are not all p+ diffusion in n-well, and the table holds rings for a pMOS "
                                "mirror only")
    if array.is_empty():
        raise Undecided("pattern", f"no p+ diffusion lies in an n-well on {SUPPLY}, so the array has no unit")
    return array, rest


def check_pattern(grid, shape, ratio, result, known=True, kind=GATE_DRIVEN):
    required = required_grid(ratio, kind.patterns)
    rows, columns = shape
    name = f"{ratio} ({' over '.join(kind.patterns[ratio])})"
    # A kind whose A is no diode reports a diode-connected A by name
    gate, sides = kind.devices["A"]
    diode_refused = gate not in sides
    if (rows, columns) != (len(required), len(required[0])):
        result.fail("pattern", f"the units stand in {rows} rows of {columns}, and {name} needs {len(required)} rows "
                               f"of {len(required[0])} with its dummies")
        # Without the required shape, the dummies are looked for round the grid found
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
                    result.fail("dummy", f"{where} has no dummy unit (no diffusion)")
                elif not unit.gates:
                    result.fail("dummy", f"{where} has a diffusion but no gate poly")
                elif known and unit.device != "D":
                    result.fail("dummy", f"{where} is not a dummy ({unit.describe()})")
            elif unit is None:
                result.fail("pattern", f"{where} has no unit, and {name} needs {letter} there")
            elif not unit.gates:
                result.fail("pattern", f"{where} has a diffusion but no gate poly, and {name} needs {letter} there")
            elif not known:
                continue
            elif unit.device == "?" and letter == "A" and diode_refused and unit.diode_connected:
                result.fail("pattern", f"{where} is A diode-connected ({unit.describe()}), and a {kind.name} needs "
                                       f"A's drain on {sides[0]}")
            elif unit.device == "?":
                result.fail("pattern", f"{where} is neither A, B nor a dummy ({unit.describe()}), and {name} needs "
                                       f"{letter} there")
            elif unit.device != letter:
                result.fail("pattern", f"{where} is {unit.device}, and {name} needs {letter} there")


def check_count(units, ratio, result):
    counts = {device: sum(1 for unit in units if unit.device == device) for device in "AB"}
    first, second = ratio_parts(ratio)
    if counts["A"] == 0 or counts["A"] * second != counts["B"] * first:
        result.fail("count", f"A has {counts['A']} units and B {counts['B']}, which is not {ratio}")
    return counts


def check_centroids(units, pitch, dbu, result):
    limit = CENTROID_SHARE * pitch
    devices = {device: [unit for unit in units if unit.device == device] for device in "AB"}
    if not devices["A"] or not devices["B"]:
        result.fail("centroid", "the centroids cannot be compared without both an A and a B unit")
        return

    def mean(members, axis):
        return sum(getattr(unit.box.center(), axis) for unit in members) / len(members)

    def compare(where, axis, first, second):
        a, b = mean(first, axis), mean(second, axis)
        if abs(a - b) > limit:
            result.fail("centroid", f"{where}, A has its {axis} centroid at {a * dbu:.4f} um and B at {b * dbu:.4f} um, "
                                    f"{abs(a - b) / pitch * 100:.3f} % of the {pitch * dbu:.3f} um unit pitch apart "
                                    f"(at most {CENTROID_SHARE * 100:g} %)")

    for row in sorted({unit.row for unit in units}):
        first = [unit for unit in devices["A"] if unit.row == row]
        second = [unit for unit in devices["B"] if unit.row == row]
        if first and second:
            compare(f"in row {row}", "x", first, second)
        elif first or second:
            result.fail("centroid", f"row {row} holds only {'A' if first else 'B'}, so its centroids cannot match")
    compare("over the array", "x", devices["A"], devices["B"])
    compare("over the array", "y", devices["A"], devices["B"])


def side_gaps(licons, low, high, horizontal):
    """The longest stretch between low and high (dbu) along a side that no licon covers."""
    spans = sorted((box.left, box.right) if horizontal else (box.bottom, box.top)
                   for box in (polygon.bbox() for polygon in licons.each()))
    longest, cursor = 0, low
    for start, end in spans:
        longest = max(longest, start - cursor)
        cursor = max(cursor, end)
    return max(longest, high - cursor)


def check_ring(kind, net, layout, cell, nets, units_region, result):
    tap = region(layout, cell, "tap")
    nwell = region(layout, cell, "nwell")
    implant = region(layout, cell, "nsdm" if kind == "nwell" else "psdm")
    licon = region(layout, cell, "licon")
    taps = (tap & implant).merged()
    what = "n-tap" if kind == "nwell" else "p-tap"

    loops = []
    for polygon in taps.each():
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (units_region - hull).is_empty() and (units_region & db.Region(polygon)).is_empty():
            loops.append(polygon)
    if not loops:
        around = units_region.bbox()
        if any(polygon.bbox().contains(around.p1) and polygon.bbox().contains(around.p2) for polygon in taps.each()):
            result.fail("ring", f"the {kind} ring is open: no closed {what} loop encloses every unit")
        else:
            result.fail("ring", f"the {kind} ring is missing: no {what} loop encloses the units")
        return False

    problems = {}
    for loop in loops:
        found = []
        loop_region = db.Region(loop)
        if kind == "nwell" and not (loop_region - nwell).is_empty():
            found.append(f"the {kind} ring's {what} is not all in n-well")
        if kind == "substrate" and not (loop_region & nwell).is_empty():
            found.append(f"the {kind} ring's {what} lies partly in n-well")

        outer = loop.bbox()
        holes = (db.Region(db.Polygon(list(loop.each_point_hull()))) - loop_region).bbox()
        contacts = licon.inside(loop_region)
        bands = {"bottom": (db.Box(outer.left, outer.bottom, outer.right, holes.bottom), True),
                 "top": (db.Box(outer.left, holes.top, outer.right, outer.top), True),
                 "left": (db.Box(outer.left, outer.bottom, holes.left, outer.top), False),
                 "right": (db.Box(holes.right, outer.bottom, outer.right, outer.top), False)}
        for side, (band, horizontal) in bands.items():
            on_side = contacts.inside(db.Region(band))
            low, high = (holes.left, holes.right) if horizontal else (holes.bottom, holes.top)
            if on_side.is_empty():
                found.append(f"the {kind} ring's {side} side has no licon")
                continue
            gap = side_gaps(on_side, low, high, horizontal)
            if gap > CONTACT_GAP / layout.dbu:
                found.append(f"the {kind} ring's {side} side runs {gap * layout.dbu:.3f} um without a licon "
                             f"(at most {CONTACT_GAP:g} um)")

        point = inner_point(next(contacts.each())) if not contacts.is_empty() else inner_point(loop)
        tied = nets.name("tap", point)
        if tied != net:
            found.append(f"the {kind} ring is tied to {tied or '(unnamed)'}, not {net}")
        if not found:
            return True
        problems[len(found)] = found
    for problem in problems[min(problems)]:
        result.fail("ring", problem)
    return False


def check_plates(kind, data, layout, cell, nets, result):
    """Every capm must couple the kind's top net over its bottom net, and the map must list exactly those plates
    with their nets; returns how many plates the GDS holds."""
    dbu = layout.dbu
    found = []
    for polygon in region(layout, cell, "capm").each():
        box = polygon.bbox()
        point = inner_point(polygon)
        top, bottom = nets.name("capm", point), nets.name("met3", point)
        found.append((box, top, bottom))
        where = f"the plate at ({box.left * dbu:g}, {box.bottom * dbu:g}) um"
        if not polygon.is_box():
            result.fail("plates", f"{where} is not a rectangle")
        if (top, bottom) != kind.plates:
            result.fail("plates", f"{where} has its top on {top or '(unnamed)'} and its bottom on "
                                  f"{bottom or '(unnamed)'}, and a {kind.name} needs {kind.plates[0]} over "
                                  f"{kind.plates[1]}")

    listed = data.get("plates")
    if listed is None:
        result.fail("map", f"lists no plates, and a {kind.name} lists its coupling plates (an empty list without them)")
        return len(found)
    tolerance = MAP_TOLERANCE / dbu
    matched = set()
    for entry in listed:
        left, bottom, right, top = (value / dbu for value in entry["box"])
        where = f"({entry['box'][0]:g}, {entry['box'][1]:g}) um"
        hits = [index for index, (box, _, _) in enumerate(found)
                if max(abs(box.left - left), abs(box.bottom - bottom), abs(box.right - right), abs(box.top - top)) <= tolerance]
        if not hits:
            result.fail("map", f"lists a plate at {where} that the GDS does not hold")
            continue
        matched.add(hits[0])
        box, top_net, bottom_net = found[hits[0]]
        if entry["device"] != PLATE_DEVICE:
            result.fail("map", f"lists the plate at {where} as {entry['device']}, not {PLATE_DEVICE}")
        if entry["nets"] != {"c0": top_net, "c1": bottom_net}:
            result.fail("map", f"lists the plate at {where} on c0 {entry['nets']['c0']} and c1 {entry['nets']['c1']}, "
                               f"and the GDS has c0 on {top_net or '(unnamed)'} and c1 on {bottom_net or '(unnamed)'}")
        for side, size in (("w", box.width()), ("l", box.height())):
            if abs(entry[side] - size * dbu) > MAP_TOLERANCE:
                result.fail("map", f"gives the plate at {where} {side} = {entry[side]:g} um, and the GDS has "
                                   f"{size * dbu:g} um")
    for index, (box, _, _) in enumerate(found):
        if index not in matched:
            result.fail("map", f"lists no plate at ({box.left * dbu:g}, {box.bottom * dbu:g}) um, where the GDS has one")
    return len(found)


@dataclasses.dataclass
class Device:
    """A device outside the array, as the GDS draws it."""
    unit: Unit
    model: str
    w: float               # um, all fingers together
    lengths: list          # um, of each finger along the row
    body: set              # nets of the well or p-well taps under it
    where: str
    sides: list = dataclasses.field(default_factory=list)   # net names of the diffusion along the row

    @property
    def nf(self):
        return len(self.lengths)

    @property
    def l(self):
        """The fingers' length, or None where they differ."""
        return self.lengths[0] if len(set(self.lengths)) == 1 else None

    def shown_l(self):
        return " and ".join(f"{value:g}" for value in sorted(set(self.lengths))) or "0"

    @property
    def in_a_row(self):
        """Gates and sides alternate along one diffusion, a side at each end."""
        return bool(self.lengths) and len(self.sides) == len(self.lengths) + 1

    @property
    def gate(self):
        return ", ".join(sorted(name or "(unnamed)" for name in set(self.unit.gates))) or "nothing"

    @property
    def side_names(self):
        return sorted(name or "(unnamed)" for name, _ in self.unit.sides)

    @property
    def body_name(self):
        return ", ".join(sorted(name or "(unnamed)" for name in self.body)) or "nothing"


def body_of(polygon, p_plus, wells, layout, cell, nets):
    """The nets that bias a diffusion from below: its n-well's taps for p+, and for n+ the p-taps of its
    isolated p-well, or of the substrate outside every n-well and deep n-well. Returns (nets, note)."""
    if p_plus:
        names = well_of(polygon, wells)
        return (names, "") if names is not None else (set(), "lies in no n-well")
    nwell, deep = region(layout, cell, "nwell"), region(layout, cell, "dnwell")
    taps = region(layout, cell, "tap") & region(layout, cell, "psdm")
    for pocket in (deep - nwell).merged().each():
        pocket = db.Region(pocket)
        if (db.Region(polygon) - pocket).is_empty():
            names = {nets.name("tap", inner_point(tap)) for tap in (taps & pocket).each()}
            tied = set().union(*[well_nets for well, well_nets in wells
                                 if not (well & deep.interacting(pocket)).is_empty()])
            if tied == {SUPPLY}:
                return names, ""
            return names, f"has its deep n-well tied to {', '.join(sorted(name or '(unnamed)' for name in tied)) or 'nothing'}"
    substrate = (taps - nwell - deep)
    return {nets.name("tap", inner_point(tap)) for tap in substrate.each()}, "lies in no deep n-well"


def devices_outside(units, layout, cell, nets):
    """Each diffusion outside the array as a device with its model, size and body. The gates and sides are put
    in order along the row, which runs across the gates."""
    dbu = layout.dbu
    psdm, lvtn = region(layout, cell, "psdm"), region(layout, cell, "lvtn")
    wells = n_wells(layout, cell, nets)
    found = []
    for unit in units:
        box = unit.box
        polygon = db.Polygon(box)
        p_plus = (db.Region(polygon) - psdm).is_empty()
        low_threshold = bool(unit.gate_boxes) and all((db.Region(gate) - lvtn).is_empty() for gate in unit.gate_boxes)
        model = MODELS[("p" if p_plus else "n", low_threshold)]
        w, lengths, sides = 0.0, [], []
        if unit.gate_boxes and len(unit.side_boxes) >= 2:
            centres = [side.center() for side in unit.side_boxes]
            across_x = max(centre.x for centre in centres) - min(centre.x for centre in centres) >= \
                max(centre.y for centre in centres) - min(centre.y for centre in centres)

            def along(shape):
                return shape.center().x if across_x else shape.center().y

            for gate in sorted(unit.gate_boxes, key=along):
                length, width = (gate.width(), gate.height()) if across_x else (gate.height(), gate.width())
                lengths.append(round(length * dbu, 3))
                w += width
            sides = [name for _, (name, _) in sorted(zip(unit.side_boxes, unit.sides), key=lambda pair: along(pair[0]))]
        body, note = body_of(polygon, p_plus, wells, layout, cell, nets)
        found.append((Device(unit, model, round(w * dbu, 3), lengths, body,
                             f"the {'pfet' if p_plus else 'nfet'} at ({box.left * dbu:g}, {box.bottom * dbu:g}) um",
                             sides), note))
    return found


def check_tie(found, result, line=GATE_LINE):
    """The check's own table of the devices outside the array: two cut-off pfets in series from the target line
    (in, or vb in the bulk-driven kind) to qfg, each with its gate and its own n-well on the target, and one reset
    nfet from qfg to the target, gated by rst, in a p-well on the target over a deep n-well on vdd. Every junction
    on qfg then sits at the target."""
    gate = QUASI_FLOATING_GATE
    pfets = [(device, note) for device, note in found if device.model.startswith("sky130_fd_pr__pfet")]
    nfets = [(device, note) for device, note in found if device.model.startswith("sky130_fd_pr__nfet")]
    for device, _ in pfets:
        if len(device.unit.gate_boxes) != 1 or len(device.unit.side_boxes) != 2:
            result.fail("tie", f"{device.where} is not one gate across one diffusion ({device.unit.describe()})")

    if len(pfets) != 2:
        result.fail("tie", f"{len(pfets)} pfets lie outside the array, and qfg is tied to {line} by two cut-off "
                           f"pfets in series")
    for device, note in pfets:
        if set(device.unit.gates) != {line}:
            result.fail("tie", f"{device.where} has its gate on {device.gate}, and a cut-off pfet has it on {line}")
        if note or device.body != {line}:
            result.fail("tie", f"{device.where} {note or 'lies in an n-well on ' + device.body_name}, and a cut-off "
                               f"pfet lies in an n-well of its own on {line}")
    if len(pfets) == 2:
        first, second = (device.unit.sides for device, _ in pfets)
        shared = {identity for _, identity in first} & {identity for _, identity in second}
        ends = sorted(name for name, identity in first + second if identity not in shared)
        middle = [name for name, identity in first if identity in shared]
        if len(shared) != 1 or ends != sorted([line, gate]) or \
                set(middle) & {line, gate, SUPPLY, SUBSTRATE, OUTPUT, RESET, GATE_LINE, BIAS}:
            sides = " and ".join(", ".join(device.side_names) for device, _ in pfets)
            result.fail("tie", f"the cut-off pfets have their diffusions on {sides}, and they run in series from "
                               f"{line} to {gate} through a node of their own")

    if len(nfets) != 1:
        result.fail("reset", f"{len(nfets)} nfets lie outside the array, and qfg has one reset nfet")
    for device, note in nfets:
        if set(device.unit.gates) != {RESET}:
            result.fail("reset", f"{device.where} has its gate on {device.gate}, not {RESET}")
        if not device.in_a_row:
            result.fail("reset", f"{device.where} is not a row of gates across one diffusion ({device.unit.describe()})")
        else:
            # Every finger runs from qfg to in, so a finger with both sides on one net is reported by its place
            for finger in range(device.nf):
                pair = device.sides[finger:finger + 2]
                if sorted(pair) != sorted([line, gate]):
                    shown = " and ".join(name or "(unnamed)" for name in pair)
                    result.fail("reset", f"{device.where} has finger {finger + 1} of {device.nf} between {shown}, "
                                         f"not {gate} and {line}")
        if device.lengths and device.l is None:
            result.fail("reset", f"{device.where} has fingers of l = {device.shown_l()} um, and its fingers are "
                                 f"one length")
        if note or device.body != {line}:
            where = f"{note}, so its body is the substrate ({device.body_name})" if note == "lies in no deep n-well" \
                else note or f"has its p-well on {device.body_name}"
            result.fail("reset", f"{device.where} {where}, and the reset nfet lies in a p-well on {line} over a deep "
                                 f"n-well on {SUPPLY}")


def check_devices_map(kind, data, found, dbu, result):
    """The map must list exactly the devices outside the array, with their models, sizes and nets."""
    listed = data.get("devices")
    if listed is None:
        result.fail("map", f"lists no devices, and a {kind.name} lists its cut-off pfets and reset nfet")
        return
    tolerance = MAP_TOLERANCE / dbu
    matched = set()
    for entry in listed:
        left, bottom, right, top = (value / dbu for value in entry["box"])
        where = f"({entry['box'][0]:g}, {entry['box'][1]:g}) um"
        hits = [index for index, (device, _) in enumerate(found)
                if max(abs(device.unit.box.left - left), abs(device.unit.box.bottom - bottom),
                       abs(device.unit.box.right - right), abs(device.unit.box.top - top)) <= tolerance]
        if not hits:
            result.fail("map", f"lists a device at {where} that the GDS does not hold")
            continue
        matched.add(hits[0])
        device = found[hits[0]][0]
        if entry["device"] != device.model:
            result.fail("map", f"lists the device at {where} as {entry['device']}, and the GDS draws {device.model}")
        if abs(entry["w"] - device.w) > MAP_TOLERANCE:
            result.fail("map", f"gives the device at {where} w = {entry['w']:g} um, and the GDS has {device.w:g} um")
        if device.l is None or abs(entry["l"] - device.l) > MAP_TOLERANCE:
            result.fail("map", f"gives the device at {where} l = {entry['l']:g} um, and the GDS has "
                               f"{device.shown_l()} um")
        if entry["nf"] != device.nf:
            result.fail("map", f"gives the device at {where} nf = {entry['nf']}, and the GDS has {device.nf} "
                               f"finger{'s' if device.nf != 1 else ''}")
        nets = entry["nets"]
        drawn = {"g": device.gate, "b": device.body_name, "d and s": ", ".join(sorted(set(device.side_names)))}
        given = {"g": nets["g"], "b": nets["b"], "d and s": ", ".join(sorted({nets["d"], nets["s"]}))}
        for terminal in drawn:
            if drawn[terminal] != given[terminal]:
                result.fail("map", f"lists the device at {where} with {terminal} on {given[terminal]}, and the GDS "
                                   f"has {drawn[terminal]}")
    for index, (device, _) in enumerate(found):
        if index not in matched:
            box = device.unit.box
            result.fail("map", f"lists no device at ({box.left * dbu:g}, {box.bottom * dbu:g}) um, where the GDS "
                               f"has one")


def check_map(data, grid, shape, ratio, pitch, dbu, needed_rings, result, known=True, patterns=PATTERNS):
    required = required_grid(ratio, patterns)
    listed = {(unit["row"], unit["column"]): unit for unit in data["units"]}
    if shape == (len(required), len(required[0])):
        for row, letters in enumerate(required):
            for column in range(len(letters)):
                if (row, column) not in listed:
                    result.fail("map", f"lists no unit at row {row} column {column}")
        for (row, column), entry in sorted(listed.items()):
            where = f"row {row} column {column}"
            if row >= len(required) or column >= len(required[0]):
                result.fail("map", f"lists a unit at {where}, outside the {len(required)} by {len(required[0])} array")
                continue
            unit = grid.get((row, column))
            if unit is None:
                continue
            x, y = unit.box.left * dbu, unit.box.bottom * dbu
            if abs(entry["x"] - x) > MAP_TOLERANCE or abs(entry["y"] - y) > MAP_TOLERANCE:
                result.fail("map", f"places {where} at ({entry['x']:g}, {entry['y']:g}) um, and the GDS has its "
                                   f"diffusion at ({x:g}, {y:g}) um")
            if known and unit.device in ("A", "B", "D") and entry["device"] != unit.device:
                result.fail("map", f"lists {where} as {entry['device']}, and the GDS has {unit.device} there")

    listed_pitch = data["parameters"].get("unit_pitch")
    if listed_pitch is not None:
        try:
            placement.number(listed_pitch, "unit_pitch")
        except placement.PlacementMapError as error:
            result.fail("map", str(error))
        else:
            if abs(listed_pitch - pitch * dbu) > MAP_TOLERANCE:
                result.fail("map", f"gives a unit pitch of {listed_pitch:g} um, and the GDS units stand "
                                   f"{pitch * dbu:g} um apart")

    rings = {ring["kind"]: ring["net"] for ring in data["rings"]}
    for kind, net in needed_rings:
        if kind not in rings:
            result.fail("map", f"lists no {kind} ring")
        elif rings[kind] != net:
            result.fail("map", f"lists the {kind} ring on {rings[kind]}, and it must be tied to {net}")


def check(map_path, gds_path):
    """Check one array; returns a Result whose lines() are the report."""
    result = Result(Path(map_path).name.removesuffix(".map.json"))
    try:
        data, layout, cell = read_inputs(map_path, gds_path)
        result.cell = data["cell"]
        ratio = data["ratio"]
        dbu = layout.dbu

        diff = region(layout, cell, "diff")
        if diff.is_empty():
            raise Undecided("pattern", "the GDS holds no diffusion, so no unit")
        nets = Nets(layout, cell)
        kind = check_kind(nets, data, result)
        unlabelled = [name for name in kind.nets if name not in nets.names]
        for name in unlabelled:
            result.fail("ports", f"no net is labelled {name} in the top cell")

        array_diff, rest = split_array(layout, cell, diff, nets, kind)
        poly = region(layout, cell, "poly")
        units = recover_units(array_diff, poly, nets)
        for unit in units:
            unit.kind = kind
        outside = recover_units(rest, poly, nets)
        grid, rows, columns = place_units(units, result)
        pitch = unit_pitch(grid)

        # Without the unit nets' labels no unit can be told from another, so only the drawing is checked
        unit_nets = {net for gate, sides in kind.devices.values() for net in (gate, *sides)}
        known = not set(unlabelled) & unit_nets
        check_pattern(grid, (rows, columns), ratio, result, known, kind)
        counts = {}
        if known:
            counts = check_count(units, ratio, result)
            check_centroids(units, pitch, dbu, result)
        else:
            result.fail("pattern", f"the devices cannot be told apart without the labels {', '.join(sorted(unit_nets))}")

        # The devices outside the array sit inside both rings too
        units_region = db.Region([unit.box for unit in units + outside])
        for ring_kind, net in kind.rings:
            check_ring(ring_kind, net, layout, cell, nets, units_region, result)
        check_map(data, grid, (rows, columns), ratio, pitch, dbu, kind.rings, result, known, kind.patterns)
        plates = ""
        if kind.islands:
            count = check_islands(kind, units, layout, cell, nets, result) if known else 0
            plates = f", {count} n-well islands on {kind.islands}, one for each unit of A and B"
        if kind.plates:
            count = check_plates(kind, data, layout, cell, nets, result)
            plates += f", {count} plates of {kind.plates[0]} over {kind.plates[1]}"
        if kind.tie:
            found = devices_outside(outside, layout, cell, nets)
            check_tie(found, result, kind.target)
            check_devices_map(kind, data, found, dbu, result)
            plates += (f", {QUASI_FLOATING_GATE} tied to {kind.target} by two cut-off pfets in series in an n-well "
                       f"on {kind.target} and reset by an nfet in a p-well on {kind.target} over a deep n-well on "
                       f"{SUPPLY}")

        dummies = sum(1 for unit in units if unit.device == "D")
        result.summary = (f"{kind.name}, {ratio} {' over '.join(kind.patterns[ratio])}, A {counts.get('A')} and B "
                          f"{counts.get('B')} units, {dummies} dummies{plates}, centroids within "
                          f"{CENTROID_SHARE * 100:g} % of the {pitch * dbu:.3f} um pitch, rings "
                          f"{' and '.join(ring for ring, _ in kind.rings)} closed and contacted")
    except Undecided as error:
        result.fail(error.topic, error.message)
    return result
