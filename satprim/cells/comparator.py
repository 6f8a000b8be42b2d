"""comparator: a pMOS-input continuous-time comparator, biased from a copy of mirror_gd."""

import dataclasses

import klayout.db as db

from .. import geometry as geo
from .. import tech
from ..matching import pair, rings
from ..tech import rule
from . import mirror_gd

NAME = "comparator"
PORTS = ("vdd", "vss", "inp", "inn", "out", "ibias")
INNER = ("nb", "pb", "tail", "d1", "d2")

# Matched rows from the pair generator, each with the comparator's net on every port of the row
ROWS = {
    "leg": ("nfet_01v8", 20.0, 1.0, 8, {"da": "nb", "ga": "nb", "gb": "nb", "db": "pb", "s": "vss", "b": "vss"}),
    "bias": ("pfet_01v8_lvt", 20.0, 4.0, 8, {"da": "pb", "ga": "pb", "gb": "pb", "db": "tail", "s": "vdd", "b": "vdd"}),
    "pair": ("pfet_01v8_lvt", 20.0, 1.5, 8, {"da": "d1", "db": "d2", "ga": "inn", "gb": "inp", "s": "tail", "b": "vdd"}),
    "load": ("nfet_01v8", 20.0, 1.0, 8, {"da": "d1", "ga": "d1", "gb": "d1", "db": "d2", "s": "vss", "b": "vss"}),
}

# Inverter devices, one unit each: the pfet on the bias line, the nfet an eighth of a load side
SINGLES = {
    "inverter_p": ("pfet_01v8_lvt", 10.0, 4.0, {"d": "out", "g": "pb", "s": "vdd"}),
    "inverter_n": ("nfet_01v8", 20.0, 1.0, {"d": "out", "g": "d2", "s": "vss"}),
}

# Floor plan: the mirror at the left, then two rows of blocks with the routing channel between them
BOTTOM_ROW = ("leg", "bias", "inverter_p")
TOP_ROW = ("pair", "load", "inverter_n")
BLOCK_GAP = 4.0
TRUNKS = ("vss", "vdd", "nb", "pb", "tail", "d1", "d2", "out")
CHANNEL_CLEAR = 2.0       # row to the nearest trunk
TRUNK_PITCH = 1.5
WIRE = 0.5                # met3 trunks and met4 drops
PAD = 0.6                 # met3 and met4 pads of a via stack
LOW_PAD = 0.4             # met2 pad over a via on met1
DROP_PITCH = 1.2          # least distance between two drops

# Single device inside its own ring
SINGLE_SIDE_GAP = 0.6
SINGLE_END_GAP = 0.6
# The gate bar runs out over the source side, so that the gate's drop clears the drain's
GATE_RUN = 2.0


@dataclasses.dataclass
class Pin:
    net: str
    layer: str             # met1 or met2, the shape the stack lands on
    shape: db.DBox         # landing shape, in the top cell
    along: bool = True     # the stack may slide along the shape in x


@dataclasses.dataclass
class Block:
    name: str
    cell: db.Cell
    pins: list
    box: db.DBox = None


def stack(cell, x, y, low):
    """Vias and pads from a met1 or met2 shape at (x, y) up to a met4 pad; returns the met4 pad."""
    if low == "met1":
        geo.square(cell, "via", x, y, rule("via.1a"))
        geo.square(cell, "met2", x, y, LOW_PAD)
    geo.square(cell, "via2", x, y, rule("via2.1a"))
    geo.square(cell, "met3", x, y, PAD)
    geo.square(cell, "via3", x, y, rule("via3.1"))
    return geo.square(cell, "met4", x, y, PAD)


def shape_under(cell, layer, point):
    """The part of the merged shape of layer in cell that holds point, within half a micron above and below it,
    so that a label on a ring's side gives that side alone."""
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(geo.layer(layout, layer))).merged()
    probe = db.Region(db.DBox(point.x - 0.001, point.y - 0.001, point.x + 0.001, point.y + 0.001).to_itype(layout.dbu))
    found = list(region.interacting(probe).each())
    if len(found) != 1:
        raise AssertionError(f"{cell.name}: {len(found)} {layer} shapes at {point}")
    band = db.DBox(-1e4, point.y - 0.5, 1e4, point.y + 0.5).to_itype(layout.dbu)
    pieces = list((db.Region(found[0]) & db.Region(band)).each())
    piece = next(item for item in pieces if item.bbox().contains(db.DPoint(point.x, point.y).to_itype(layout.dbu)))
    box = piece.bbox().to_dtype(layout.dbu)
    return db.DBox(box.left, round(point.y - 0.005, 3), box.right, round(point.y + 0.005, 3))


def relabel(cell, nets):
    """Rename the generator's port labels to the comparator's nets; returns (layer, net, shape) of each."""
    layout = cell.layout()
    found = []
    for layer in ("met1", "met2"):
        texts = cell.shapes(geo.layer(layout, f"{layer}_label"))
        for shape in list(texts.each()):
            port = shape.text_string
            if port not in nets:
                raise AssertionError(f"{cell.name}: label {port} is not a port of the row")
            shape.text_string = nets[port]
            found.append((layer, nets[port], shape_under(cell, layer, shape.text_dpos)))
    return found


def row_block(layout, key):
    kind, w, l, fingers, nets = ROWS[key]
    cell, placement = pair.draw(layout, kind, w, l, fingers, name=f"{NAME}_{key}")
    pins = [Pin(net, layer, shape) for layer, net, shape in relabel(cell, nets)]
    placement["nets"] = dict(nets)
    return Block(key, cell, pins), placement


def single_block(layout, key):
    """One nf = 1 unit inside its own ring, its source joined to the ring on met1."""
    kind, w, l, nets = SINGLES[key]
    unit = pair.unit_cell(layout, kind, w, l, tech.KIT, f"{NAME}_{key}_unit")
    cell = layout.create_cell(f"{NAME}_{key}")
    cell.insert(db.DCellInstArray(unit.cell.cell_index(), db.DTrans()))
    diff = unit.diff[0]
    gate = unit.gates[0]

    # Implants over the unit
    implant = pair.KINDS[kind].KIND.diff_implant
    enclose = rule("psd.5a")
    geo.box(cell, implant, -enclose, -enclose, round(diff.right + enclose, 3), round(diff.top + enclose, 3))
    if kind == "pfet_01v8_lvt":
        enclose = rule("lvtn.4b")
        geo.box(cell, "lvtn", -enclose, round(-rule("poly.8") - enclose, 3), round(diff.right + enclose, 3),
                round(diff.top + rule("poly.8") + enclose, 3))

    # Ring, tied to the source's net
    inner = db.DBox(round(-GATE_RUN - SINGLE_SIDE_GAP, 3), round(-rule("poly.8") - SINGLE_END_GAP, 3), round(diff.right + SINGLE_SIDE_GAP, 3),
                    round(gate.top + SINGLE_END_GAP, 3))
    outer = rings.around(inner, 0.0)
    source_net = nets["s"]
    ring = rings.nwell_ring(cell, outer, source_net) if kind == "pfet_01v8_lvt" else rings.substrate_ring(cell, outer, source_net)

    # Source onto the ring's left side
    columns = {column.role: column.metal for column in unit.columns}
    source, drain = columns["s"], columns["d"]
    middle = round(tech.snap(source.center().y), 3)
    half = round(rule("m1.1"), 3)
    side = ring.metal[2]
    geo.box(cell, "met1", side.left, round(middle - half, 3), source.right, round(middle + half, 3))

    run = geo.box(cell, "met1", -GATE_RUN, gate.bottom, gate.right, gate.top)
    landing = db.DBox(-GATE_RUN, gate.bottom, round(-GATE_RUN + PAD, 3), gate.top)

    geo.label(cell, "met1", source_net, ring.metal[0])
    geo.label(cell, "met1", nets["d"], drain)
    geo.label(cell, "met1", nets["g"], run)
    pins = [Pin(source_net, "met1", ring.metal[0]), Pin(nets["d"], "met1", drain, along=False),
            Pin(nets["g"], "met1", landing, along=False)]
    entry = {"device": kind, "w": w, "l": l, "nf": 1, "nets": {"d": nets["d"], "g": nets["g"], "s": source_net, "b": source_net}}
    return Block(key, cell, pins), entry


def mirror_block(layout):
    """mirror_gd's drawing at its own unit size, with in on ibias and out on nb."""
    cell, array, nwell_ring, substrate = mirror_gd.draw_in_rings(layout, mirror_gd.UNIT_W, mirror_gd.UNIT_L, f"{NAME}_mirror")
    nets = {"vdd": ("met1", nwell_ring.metal[3]), "vss": ("met1", substrate.metal[3]),
            "ibias": ("met1", array.gate_straps[0]), "nb": ("met2", array.output[0])}
    for net, (layer, shape) in nets.items():
        geo.label(cell, layer, net, shape)
    pins = [Pin(net, layer, shape, along=net == "nb") for net, (layer, shape) in nets.items()]
    return Block("mirror", cell, pins)


def place(top, block, x, y):
    """Put the block's bounding box at (x, y); returns the pins in the top cell's frame."""
    box = block.cell.dbbox()
    trans = db.DTrans(db.DVector(round(x - box.left, 3), round(y - box.bottom, 3)))
    top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    block.box = trans * box
    block.pins = [dataclasses.replace(pin, shape=trans * pin.shape) for pin in block.pins]


class Drops:
    """x positions of the met4 drops, kept DROP_PITCH apart over the whole cell."""

    def __init__(self):
        self.taken = []

    def free(self, x):
        return all(abs(x - other) >= DROP_PITCH - 1e-9 for other in self.taken)

    def take(self, pin, fraction):
        shape = pin.shape
        if not pin.along:
            x = round(tech.snap(shape.center().x), 3)
            if not self.free(x):
                raise AssertionError(f"no room for a drop to {pin.net} at x = {x}")
            self.taken.append(x)
            return x
        reach = PAD / 2 + 0.2
        low, high = shape.left + reach, shape.right - reach
        if high < low:
            return self.take(dataclasses.replace(pin, along=False), fraction)
        start = low + fraction * (high - low)
        for step in range(int((high - low) / 0.05) + 1):
            for x in (start + step * 0.05, start - step * 0.05):
                x = round(tech.snap(x), 3)
                if low <= x <= high and self.free(x):
                    self.taken.append(x)
                    return x
        raise AssertionError(f"no room for a drop to {pin.net} on {shape}")


def draw(layout, name=NAME):
    """Draw the comparator; returns (top cell, placement map)."""
    top = layout.create_cell(name)
    mirror = mirror_block(layout)
    blocks, placements, singles = {}, {}, {}
    for key in ROWS:
        blocks[key], placements[key] = row_block(layout, key)
    for key in SINGLES:
        blocks[key], singles[key] = single_block(layout, key)

    # Mirror at the origin, the bottom row beside it, the top row above the channel
    place(top, mirror, 0.0, 0.0)
    left = round(mirror.box.right + BLOCK_GAP, 3)
    x = left
    for key in BOTTOM_ROW:
        place(top, blocks[key], x, 0.0)
        x = round(blocks[key].box.right + BLOCK_GAP, 3)
    bottom_top = max(blocks[key].box.top for key in BOTTOM_ROW)
    first = round(bottom_top + CHANNEL_CLEAR, 3)
    trunk_y = {net: round(first + index * TRUNK_PITCH, 3) for index, net in enumerate(TRUNKS)}
    channel_top = round(trunk_y[TRUNKS[-1]] + CHANNEL_CLEAR, 3)
    x = left
    for key in TOP_ROW:
        place(top, blocks[key], x, channel_top)
        x = round(blocks[key].box.right + BLOCK_GAP, 3)

    # Drops from every pin to its trunk, or up from a port pin to a pad of its own
    drops = Drops()
    reach = {net: [] for net in TRUNKS}
    ports = {}
    pins = [(mirror, pin) for pin in mirror.pins] + [(blocks[key], pin) for key in (*BOTTOM_ROW, *TOP_ROW)
                                                    for pin in blocks[key].pins]
    pins.sort(key=lambda item: item[1].along)
    count = {}
    for block, pin in pins:
        if block is mirror and pin.net in ("vdd", "vss"):
            # Straight onto the ring's right side at the trunk; both stacks stand at their own trunk's height,
            # so they need no drop pitch between them
            x = round(tech.snap(pin.shape.center().x), 3)
            drops.taken.append(x)
            stack(top, x, trunk_y[pin.net], pin.layer)
            reach[pin.net].append(x)
            continue
        index = count.get(block.name, 0)
        count[block.name] = index + 1
        x = drops.take(pin, (index % 7 + 0.5) / 7)
        y = round(tech.snap(pin.shape.center().y), 3)
        pad = stack(top, x, y, pin.layer)
        if pin.net in trunk_y:
            target = trunk_y[pin.net]
            low, high = sorted((y, target))
            geo.box(top, "met4", round(x - WIRE / 2, 3), low, round(x + WIRE / 2, 3), high)
            geo.square(top, "via3", x, target, rule("via3.1"))
            geo.square(top, "met4", x, target, PAD)
            reach[pin.net].append(x)
        else:
            ports[pin.net] = pad

    # Trunks
    trunks = {}
    for net, xs in reach.items():
        if len(xs) < 2:
            raise AssertionError(f"{net} reaches {len(xs)} pins")
        y = trunk_y[net]
        trunks[net] = geo.box(top, "met3", round(min(xs) - PAD / 2, 3), round(y - WIRE / 2, 3),
                              round(max(xs) + PAD / 2, 3), round(y + WIRE / 2, 3))

    # Ports and inner nets by name
    for net in ("vdd", "vss", "out", *INNER):
        geo.label(top, "met3", net, trunks[net])
    for net in ("inp", "inn", "ibias"):
        geo.label(top, "met4", net, ports[net])

    placement = {
        "version": 1,
        "generator": "satprim.cells.comparator",
        "cell": name,
        "blocks": {key: {"cell": blocks[key].cell.name, "map": placements[key]} for key in ROWS},
        "mirror": {"cell": mirror.cell.name, "unit_w": mirror_gd.UNIT_W, "unit_l": mirror_gd.UNIT_L,
                   "nets": {"vdd": "vdd", "vss": "vss", "in": "ibias", "out": "nb"}},
        "singles": {key: dict(singles[key], cell=blocks[key].cell.name) for key in SINGLES},
    }
    return top, placement
