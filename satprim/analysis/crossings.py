"""Corner crossings of the listed cells: each transistor extreme against the opposite wiring extreme, outside CI."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import ngspice
from .. import tech

ROOT = Path(__file__).resolve().parents[2]
OUTPUT = ROOT / "build/crossings"
DOCUMENT = ROOT / "doc/crossings.md"
COMMAND = "make crossings"
MODULE = "python -m satprim.analysis.crossings"

SEED = 1


@dataclass(frozen=True)
class Cell:
    name: str
    config: Path
    extracted: Path
    benches: dict
    about: str


# Cells and the benches that each runs, with the rows that must be there to judge each bench. Paths are
# relative to the project's root.
CELLS = [
    Cell("mirror_gd", Path("signoff/mirror_gd.toml"), Path("build/extracted/mirror_gd.spice"),
         {"dc": ("copy_error", "supply_current"), "sink": ("sink_copy_error",)},
         "the gate-driven pMOS 1:1 current mirror that biases the other blocks (see `doc/mirror_gd.md`)"),
    Cell("mirror_fg", Path("signoff/mirror_fg.toml"), Path("build/extracted/mirror_fg.spice"),
         {"dc": ("copy_error", "supply_current"), "sink": ("sink_copy_error",)},
         "the floating-gate pMOS 1:1 mirror, whose gates share one node `fg` that cap_mim_m3_1 plates couple "
         "from `in`"),
    Cell("mirror_qfg", Path("signoff/mirror_qfg.toml"), Path("build/extracted/mirror_qfg.spice"),
         {"dc": ("copy_error", "supply_current", "qfg_offset"), "sink": ("sink_copy_error",),
          "startup": ("startup",)},
         "the quasi-floating-gate pMOS 1:1 mirror, whose gate node `qfg` is coupled from `in` by the same plates "
         "and tied to it at DC by a pfet held in cut-off, with a reset switch for the start-up"),
    Cell("mirror_bd", Path("signoff/mirror_bd.toml"), Path("build/extracted/mirror_bd.spice"),
         {"dc": ("copy_error", "supply_current"), "sink": ("sink_copy_error",)},
         "the bulk-driven pMOS 1:1 mirror, whose gates sit at `vb` from the bench's replica leg and whose input "
         "drives the wells of its units"),
    Cell("mirror_bdqfg", Path("signoff/mirror_bdqfg.toml"), Path("build/extracted/mirror_bdqfg.spice"),
         {"dc": ("copy_error", "supply_current", "qfg_offset"), "sink": ("sink_copy_error",),
          "startup": ("startup",)},
         "the bulk-driven quasi-floating-gate pMOS 1:1 mirror, whose input drives the units' wells and couples "
         "into `qfg` through the plates, with `qfg` tied to the replica's `vb` at DC and reset to it at start-up"),
    Cell("comparator", Path("signoff/comparator.toml"), Path("build/extracted/comparator.spice"),
         {"tran": ("decides", "delay")},
         "the continuous-time comparator, a pfet_01v8_lvt input pair on an nfet mirror load with an inverter "
         "output, biased from a copy of `mirror_gd` (see `doc/comparator.md`)"),
]


@dataclass(frozen=True)
class Crossing:
    name: str
    fet: str
    temp: float
    vdd: float
    wiring: str


# The kit's resistor and capacitor models follow the wiring side. The slow and cold case also runs at the
# nominal supply, because a gate-driven input leaves its sink about 0.1 V there at 0.9 V.
CROSSINGS = [
    Crossing("ss_cold_lowrc_0v9", "ss", -40, 0.9, "low"),
    Crossing("ff_hot_highrc_0v9", "ff", 125, 0.9, "high"),
    Crossing("ss_cold_lowrc_1v0", "ss", -40, 1.0, "low"),
]

# RC rule decks, the set fitted to Magic, which extracts our layouts
RULE_DECKS = Path("sky130A/libs.tech/openlane")
RULE_DECK = "rules.openrcx.sky130A.{corner}.magic"
MAGIC_TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
RULE_COLUMNS = {"resistance": 3, "coupling": 1, "fringe": 2}
MAGIC_VARIANTS = {"min": "lrlc", "nom": "", "max": "hrhc"}


@dataclass(frozen=True)
class Wiring:
    drawn: tuple
    rule: int | None
    magic: frozenset


# Each wiring layer by its names in satprim.tech, with its metal number in the rule decks (which count the
# routing layers from li1 up and hold no contacts) and its wire or contact types in Magic. Magic reads a
# via3 that lands on a MIM top plate as a type of its own, mimcc.
WIRING = {
    "li1": Wiring(("li1", "li1_pin"), 1, frozenset({"allli"})),
    "met1": Wiring(("met1", "met1_pin"), 2, frozenset({"allm1"})),
    "met2": Wiring(("met2", "met2_pin"), 3, frozenset({"allm2"})),
    "met3": Wiring(("met3", "met3_pin"), 4, frozenset({"allm3"})),
    "met4": Wiring(("met4", "met4_pin"), 5, frozenset({"allm4"})),
    "licon": Wiring(("licon",), None, frozenset({"ndc", "nsc", "pdc", "psc", "pc"})),
    "mcon": Wiring(("mcon",), None, frozenset({"mcon"})),
    "via1": Wiring(("via",), None, frozenset({"m2c"})),
    "via2": Wiring(("via2",), None, frozenset({"m3c"})),
    "via3": Wiring(("via3",), None, frozenset({"via3", "mimcc"})),
}

# Drawn layers that belong to the devices or to no net, which give no factor. Labels are text only.
DEVICE_LAYERS = {"nwell", "dnwell", "diff", "tap", "poly", "npc", "psdm", "nsdm", "lvtn", "capm", "prbndry",
                 "poly_res", "urpm"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
PRINTED = re.compile(r"([A-Za-z_]\w*) = (\S+)")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Entry:
    source: str
    layer: str
    quantity: str
    where: str
    values: dict

    def ratio(self, corner):
        return self.values[corner] / self.values["nom"]


def pick(names=()):
    """The cells of the table named, in the table's order, or every cell."""
    known = [cell.name for cell in CELLS]
    for name in names:
        if name not in known:
            raise CrossingError(f"no cell {name} in the table of crossings (it holds {', '.join(known)})")
    return [cell for cell in CELLS if not names or cell.name in names]


# Configuration

def read_config(path, root=ROOT):
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"no configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(root / name, root).items():
            if isinstance(value, list):
                data[key] = data.get(key, []) + value
            elif isinstance(value, dict):
                data[key] = {**value, **data.get(key, {})}
            else:
                data.setdefault(key, value)
    return data


def bench_decks(config, names, root=ROOT):
    entries = {bench.get("name"): bench for bench in config.get("bench", [])}
    decks = {}
    for name in names:
        if name not in entries:
            raise CrossingError(f"bench {name}: no [[bench]] of that name in the configuration")
        if "deck" not in entries[name]:
            raise CrossingError(f"bench {name}: no deck, and a command bench cannot run as a crossing")
        deck = root / entries[name]["deck"]
        if not deck.is_file():
            raise CrossingError(f"bench {name}: no deck at {deck} (make all writes the bench decks)")
        decks[name] = deck
    return decks


def bench_rows(config, bench, required=()):
    """The rows that judge a single run of the bench, which leaves out statistics over seeds."""
    rows = [spec for spec in config.get("spec", [])
            if spec.get("figure", "").startswith(f"{bench}.") and "samples" not in spec and "statistic" not in spec]
    for name in required:
        if not any(row.get("name") == name for row in rows):
            raise CrossingError(f"bench {bench}: no row {name} in the configuration to judge it")
    return rows


def process_params(config, fet):
    """The .params that the sign-off's corners of this process pass to the benches."""
    found = [corner.get("params", {}) for corner in config.get("corner", []) if corner.get("process") == fet]
    if not found:
        raise CrossingError(f"no sign-off corner of process {fet} to take its parameters from")
    if any(params != found[0] for params in found):
        raise CrossingError(f"the sign-off corners of process {fet} disagree on their parameters")
    return found[0]


def spice_options(config):
    spice = config.get("spice", {})
    unknown = set(spice) - {"options", "kind", "kit"}
    if unknown:
        raise CrossingError(f"[spice] keys {', '.join(sorted(unknown))} are not carried into the crossing decks")
    return spice.get("options", ngspice.OPTIONS)


def layout_path(config, name, root=ROOT):
    """The GDS that the sign-off reads for the cell, from its own [[cell]] entry or the [library] default."""
    entries = [cell for cell in config.get("cell", []) if cell.get("name") == name]
    layout = (entries[0] if entries else {}).get("layout") or config.get("library", {}).get("layout")
    if not layout:
        raise CrossingError("the configuration names no layout")
    path = root / layout.format(cell=name)
    if path.suffix != ".gds":
        raise CrossingError(f"layout {path} is not a GDS, the only kind whose layers are read here")
    if not path.is_file():
        raise CrossingError(f"no layout at {path} (make all writes the layouts)")
    return path


def drawn_layers(path, name):
    """The wiring layers that the cell's GDS draws on, under WIRING's names. A layer that is neither
    wiring nor a device layer fails, so that no wiring goes without a factor."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CrossingError(f"cannot read {path} ({error})") from None
    top = layout.cell(name)
    if top is None:
        raise CrossingError(f"{path} holds no cell {name}")

    by_number = {number: layer for layer, number in tech.LAYERS.items()}
    found = set()
    for index in layout.layer_indexes():
        if top.begin_shapes_rec(index).at_end():
            continue
        info = layout.get_info(index)
        layer = by_number.get((info.layer, info.datatype))
        if layer is None:
            raise CrossingError(f"{path} draws on {info.layer}/{info.datatype}, which is no layer of "
                                "satprim.tech, so the crossings have no factor for it")
        if layer.endswith("_label") or layer in DEVICE_LAYERS:
            continue
        wiring = [wire for wire, entry in WIRING.items() if layer in entry.drawn]
        if not wiring:
            raise CrossingError(f"{path} draws on {layer} ({info.layer}/{info.datatype}), which the "
                                "wiring table of the crossings lacks")
        found.add(wiring[0])
    if not found:
        raise CrossingError(f"{path} draws on no wiring layer")
    return [wire for wire in WIRING if wire in found]


# Wiring factors

def rule_tables(path):
    """Each table of an OpenRCX rule deck, by its heading and width, as rows of four numbers."""
    if not path.is_file():
        raise CrossingError(f"no RC rule deck at {path}")
    tables, heading, rows, count = {}, None, None, 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "Metal":
            heading = " ".join(words)
        elif words[0] == "DIST":
            if heading is None or len(words) != 5:
                raise CrossingError(f"{path}:{number}: a DIST line out of place")
            rows, count = [], int(words[2])
            tables[(heading, words[4])] = rows
        elif words == ["END", "DIST"]:
            if rows is None or len(rows) != count:
                raise CrossingError(f"{path}:{number}: {heading} has {len(rows or [])} rows, not {count}")
            rows = None
        elif rows is not None:
            try:
                values = [float(word) for word in words]
            except ValueError:
                values = []
            if len(values) != 4:
                raise CrossingError(f"{path}:{number}: '{line.strip()}' is not a row of four numbers")
            rows.append(values)
    return tables


def read_rule_decks(folder, layers):
    folder = Path(folder)
    names = {corner: folder / RULE_DECK.format(corner=corner) for corner in ("min", "nom", "max")}
    tables = {corner: rule_tables(path) for corner, path in names.items()}
    nominal = tables["nom"]
    for corner in ("min", "max"):
        if tables[corner].keys() != nominal.keys():
            raise CrossingError(f"{names[corner]} and {names['nom']} hold different tables")

    source = RULE_DECK.format(corner="{min,nom,max}")
    entries = []
    for layer in layers:
        index = WIRING[layer].rule
        if index is None:
            continue
        headings = [key for key in nominal if key[0].split()[:2] == ["Metal", str(index)]]
        for heading, width in headings:
            columns = ["resistance"] if "RESOVER" in heading else ["coupling", "fringe"]
            for row, values in enumerate(nominal[(heading, width)]):
                corners = {corner: tables[corner][(heading, width)][row] for corner in ("min", "max")}
                if any(other[0] != values[0] for other in corners.values()):
                    raise CrossingError(f"{heading}, width {width}, row {row + 1}: the decks differ in distance")
                for column in columns:
                    place = RULE_COLUMNS[column]
                    # A zero entry is no wiring at that distance, so it scales nothing
                    if values[place] == 0:
                        continue
                    entries.append(Entry(source, layer, "R" if column == "resistance" else "C",
                                         f"{heading}, width {width}, distance {values[0]:g}, {column}",
                                         {"min": corners["min"][place], "nom": values[place],
                                          "max": corners["max"][place]}))
        for quantity in ("R", "C"):
            if not any(entry.layer == layer and entry.quantity == quantity for entry in entries):
                raise CrossingError(f"{layer} (Metal {index}) has no {quantity} table in {names['nom']}")
    return entries


def magic_values(path):
    """Every resist, contact and capacitance line of the tech file's extract section, by variant."""
    if not path.is_file():
        raise CrossingError(f"no Magic tech file at {path}")
    wanted = set(MAGIC_VARIANTS.values())
    values = {variant: {} for variant in wanted}
    inside, current = False, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words[0] == "end":
            break
        if words[0] == "variants":
            names = "".join(words[1:])
            current = None if names == "*" else {name.strip("()") for name in names.split(",")}
            continue
        if words[0] not in ("resist", "contact") and not words[0].startswith("default"):
            continue
        numbers = [index for index, word in enumerate(words) if re.fullmatch(r"[0-9.]+", word)]
        if not numbers:
            continue
        key = " ".join(words[:numbers[0]])
        for variant in wanted:
            if current is None or variant in current:
                values[variant][key] = float(words[numbers[0]])
    if not inside:
        raise CrossingError(f"{path} has no extract section")
    return values


def magic_layer(key, layers):
    """The layer among layers that a tech file line belongs to, with R or C, or None."""
    words = key.split()
    wires = {layer: WIRING[layer].magic for layer in layers if WIRING[layer].rule is not None}
    contacts = {layer: WIRING[layer].magic for layer in layers if WIRING[layer].rule is None}
    if words[0] == "resist":
        types = set(words[1].split("/")[0].strip("()").split(","))
        for layer, names in wires.items():
            if names & types:
                return layer, "R"
    elif words[0] == "contact":
        for layer, names in contacts.items():
            if names & set(words[1].split(",")):
                return layer, "R"
    elif len(words) > 1:
        for layer, names in wires.items():
            if words[1] in names:
                return layer, "C"
    return None


def read_magic_tech(path, layers):
    path = Path(path)
    values = magic_values(path)
    nominal = values[MAGIC_VARIANTS["nom"]]
    source = f"{path.name} ({'), ('.join(MAGIC_VARIANTS.values())})"
    entries = []
    for key, value in nominal.items():
        found = magic_layer(key, layers)
        if not found or value == 0:
            continue
        corners = {}
        for corner, variant in MAGIC_VARIANTS.items():
            if key not in values[variant]:
                raise CrossingError(f"{path}: '{key}' has no value in the extract variant ({variant})")
            corners[corner] = values[variant][key]
        entries.append(Entry(source, found[0], found[1], key, corners))

    for layer in layers:
        quantities = ("R", "C") if WIRING[layer].rule is not None else ("R",)
        for quantity in quantities:
            if not any(entry.layer == layer and entry.quantity == quantity for entry in entries):
                raise CrossingError(f"{layer} has no {quantity} line in the extract section of {path}")
    return entries


def kit_entries(layers, pdk_root=None):
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return read_rule_decks(pdk_root / RULE_DECKS, layers) + read_magic_tech(pdk_root / MAGIC_TECH, layers)


def wiring_factors(entries, layers):
    """The R and C factor of each wiring side over the entries of the given layers, with the entry it was
    read from: the smallest min/nom ratio for low, the largest max/nom ratio for high."""
    factors = {"low": {}, "high": {}}
    for quantity in ("R", "C"):
        chosen = [entry for entry in entries if entry.quantity == quantity and entry.layer in layers]
        if not chosen:
            raise CrossingError(f"no {quantity} entry of {', '.join(layers)} to take a factor from")
        low = min(chosen, key=lambda entry: entry.ratio("min"))
        high = max(chosen, key=lambda entry: entry.ratio("max"))
        factors["low"][quantity] = (low.ratio("min"), low)
        factors["high"][quantity] = (high.ratio("max"), high)
    return factors


# Netlist scaling

def spice_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise CrossingError(f"'{text}' is not a SPICE value")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def scale_wiring(text, resistance, capacitance):
    """The netlist with the value of every R and C line multiplied, and a count of each."""
    factors = {"r": resistance, "c": capacitance}
    counts = {"r": 0, "c": 0}
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        kind = words[0][0].lower() if words else ""
        if kind in factors:
            if len(words) < 4:
                raise CrossingError(f"line {number}: '{line.strip()}' has no value")
            try:
                value = spice_value(words[3])
            except CrossingError as error:
                raise CrossingError(f"line {number}: {error}") from None
            words[3] = f"{value * factors[kind]:.9g}"
            line = " ".join(words)
            counts[kind] += 1
        lines.append(line)
    return "\n".join(lines) + "\n", counts


# Decks and runs

def compose(cell, crossing, body, netlist, options, params):
    cards = ngspice.crossed_section(ngspice.library(), crossing.fet, crossing.wiring, crossing.wiring)
    lines = [f"* {cell} crossing {crossing.name}: {crossing.fet}, {crossing.temp:g} C, {crossing.vdd:g} V, "
             f"res and cap {crossing.wiring}",
             *cards,
             f".option seed={SEED} {options}",
             f".temp {crossing.temp:g}",
             f'.include "{Path(netlist).resolve()}"',
             body.rstrip(),
             # ngspice takes the last .param of a name, so these win over the bench's own
             f".param vdd={crossing.vdd:g}",
             *(f".param {name}={value:g}" for name, value in params.items()),
             ".end", ""]
    return "\n".join(lines)


def printed(output):
    """Every 'name = number' line of a run, in order."""
    found = []
    for line in output.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if not match:
            continue
        text = match[2].split(",")[0]
        if not ngspice.NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise CrossingError(f"figure {match[1]} = {match[2]} is not a number")
        found.append((match[1].lower(), float(text)))
    if not found:
        raise CrossingError("the run printed no figures")
    return found


def verdict(value, row):
    low, high = row.get("min"), row.get("max")
    if high is not None and value > high:
        return "missed"
    if low is not None and value < low:
        return "missed"
    # A negative figure under a lone max reads as a sign error, as signoff takes it
    if high is not None and low is None and value < 0 <= high:
        return "missed"
    return "met"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    stretch = ", stretch" if row.get("stretch") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}{stretch}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}{stretch}"
    return f"at least {row['min']:g}{unit}{stretch}"


def judged(bench, figures, rows):
    """One line per printed figure and row on it, rows without a figure failing."""
    names = {name for name, _ in figures}
    for row in rows:
        if row["figure"].split(".", 1)[1].lower() not in names:
            raise CrossingError(f"bench {bench} printed no {row['figure']}, which row {row['name']} judges")

    lines = []
    for name, value in figures:
        matching = [row for row in rows if row["figure"].split(".", 1)[1].lower() == name]
        if not matching:
            lines.append((bench, name, value, None, None))
        for row in matching:
            lines.append((bench, name, value, row, verdict(value, row)))
    return lines


def prepare(cell, root=ROOT):
    """Everything a cell's runs read, checked before any simulation starts."""
    try:
        config = read_config(root / cell.config, root)
        decks = bench_decks(config, cell.benches, root)
        rows = {bench: bench_rows(config, bench, required) for bench, required in cell.benches.items()}
        options = spice_options(config)
        extracted = root / cell.extracted
        if not extracted.is_file():
            raise CrossingError(f"no extracted netlist at {extracted} "
                                f"(signoff extract {cell.config} {cell.name})")
        layers = drawn_layers(layout_path(config, cell.name, root), cell.name)
    except CrossingError as error:
        raise CrossingError(f"{cell.name}: {error}") from None
    return {"cell": cell, "config": config, "decks": decks, "rows": rows, "options": options,
            "extracted": extracted, "layers": layers}


def run_cell(prepared, entries, output):
    cell, config, extracted = prepared["cell"], prepared["config"], prepared["extracted"]
    factors = wiring_factors(entries, prepared["layers"])

    results = {}
    for crossing in CROSSINGS:
        folder = Path(output) / cell.name / crossing.name
        folder.mkdir(parents=True, exist_ok=True)
        scaled, counts = scale_wiring(extracted.read_text(), factors[crossing.wiring]["R"][0],
                                      factors[crossing.wiring]["C"][0])
        if not counts["r"] or not counts["c"]:
            raise CrossingError(f"{cell.name}: {extracted} holds {counts['r']} R and {counts['c']} C lines, "
                                "so it is no RC extraction")
        netlist = folder / extracted.name
        netlist.write_text(scaled)

        params = process_params(config, crossing.fet)
        lines = []
        for bench, deck in prepared["decks"].items():
            text = compose(cell.name, crossing, ngspice.bench_body(deck, netlist), netlist, prepared["options"],
                           params)
            (folder / f"{bench}.sp").write_text(text)
            try:
                log = ngspice.run(text)
            except ngspice.SimulationError as error:
                raise CrossingError(f"{cell.name}, {crossing.name}, bench {bench}: {error}") from None
            (folder / f"{bench}.log").write_text(log)
            try:
                lines += judged(bench, printed(log), prepared["rows"][bench])
            except CrossingError as error:
                raise CrossingError(f"{cell.name}, {crossing.name}: {error}") from None
        results[crossing.name] = lines
    return {"cell": cell, "layers": prepared["layers"], "factors": factors, "counts": counts,
            "results": results, "extracted": extracted}


def run(cells, output=OUTPUT, pdk_root=None, root=ROOT):
    prepared = [prepare(cell, root) for cell in cells]
    layers = [layer for layer in WIRING if any(layer in each["layers"] for each in prepared)]
    entries = kit_entries(layers, pdk_root)
    return {"entries": entries, "cells": [run_cell(each, entries, output) for each in prepared]}


# Document

def number(value):
    return f"{value:.5g}"


def shown(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def misses(results):
    return [(crossing, line) for crossing, lines in results.items() for line in lines if line[4] == "missed"]


def layer_table(entries):
    groups = {}
    for entry in entries:
        groups.setdefault((entry.layer, entry.source), []).append(entry)

    lines = ["| layer | read from | R min/nom | R max/nom | C min/nom | C max/nom |",
             "|---|---|---:|---:|---:|---:|"]
    order = list(WIRING)
    for (layer, source), group in sorted(groups.items(), key=lambda item: (order.index(item[0][0]), item[0][1])):
        cells = []
        for quantity in ("R", "C"):
            chosen = [entry for entry in group if entry.quantity == quantity]
            if chosen:
                cells += [f"{min(entry.ratio('min') for entry in chosen):.3f}",
                          f"{max(entry.ratio('max') for entry in chosen):.3f}"]
            else:
                cells += ["", ""]
        lines.append(f"| {layer} | `{source}` | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def factor_table(factors):
    lines = ["| factor | value | layer | read from | entry | corner value | nominal value |",
             "|---|---:|---|---|---|---:|---:|"]
    for side, corner in (("low", "min"), ("high", "max")):
        for quantity in ("R", "C"):
            factor, entry = factors[side][quantity]
            lines.append(f"| {quantity} {side} | {factor:.3f} | {entry.layer} | `{entry.source}` | {entry.where} | "
                         f"{entry.values[corner]:g} | {entry.values['nom']:g} |")
    return "\n".join(lines)


def out_of_order(entries):
    """Per source: capacitance entries above nominal in the min set, below it in the max set, and all."""
    counts = {}
    for entry in entries:
        if entry.quantity == "C":
            above, below, total = counts.get(entry.source, (0, 0, 0))
            counts[entry.source] = (above + (entry.values["min"] > entry.values["nom"]),
                                    below + (entry.values["max"] < entry.values["nom"]), total + 1)
    return counts


def result_table(lines):
    text = ["| bench | figure | value | row | limit | verdict |", "|---|---|---:|---|---|---|"]
    for bench, name, value, row, outcome in lines:
        if row is None:
            text.append(f"| {bench} | {name} | {number(value)} | | | |")
        else:
            marked = "**missed**" if outcome == "missed" else outcome
            text.append(f"| {bench} | {name} | {number(value)} | {row['name']} | {limit_text(row)} | {marked} |")
    return "\n".join(text)


def listing(names):
    names = [f"`{name}`" for name in names] or ["none"]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def cell_section(report):
    cell, factors, results = report["cell"], report["factors"], report["results"]
    wires = [layer for layer in report["layers"] if WIRING[layer].rule is not None]
    contacts = [layer for layer in report["layers"] if WIRING[layer].rule is None]
    low, high = factors["low"], factors["high"]

    text = [
        f"## {cell.name}",
        "",
        f"`{cell.name}` is {cell.about}. Its GDS draws its wiring on {listing(wires)}, "
        f"{f'with the contacts {listing(contacts)}' if contacts else 'with no contact'}. The extraction (`{shown(report['extracted'])}`) holds {report['counts']['r']} "
        f"wiring resistors and {report['counts']['c']} wiring capacitors. The low side scales them by "
        f"{low['R'][0]:.3f} (R) and {low['C'][0]:.3f} (C), and the high side by {high['R'][0]:.3f} and "
        f"{high['C'][0]:.3f}, set by these numbers:",
        "",
        factor_table(factors),
        "",
    ]
    for crossing in CROSSINGS:
        text += [f"### {cell.name} at {crossing.name}", "", result_table(results[crossing.name]), ""]

    missed = misses(results)
    if missed:
        text += [f"These figures of `{cell.name}` miss their rows:", ""]
        for crossing, (bench, name, value, row, _) in missed:
            unit = f" {row['unit']}" if row.get("unit") else ""
            text.append(f"- {name} of bench {bench} at {crossing} is {number(value)}{unit}, "
                        f"against {limit_text(row)} ({row['name']})")
    else:
        text.append(f"Every judged figure of `{cell.name}` meets its row at every crossing.")
    text.append("")
    return text


def render(report):
    ran = {each["cell"].name for each in report["cells"]}
    entries = report["entries"]

    text = [
        f"Generated by `{COMMAND}` (`{MODULE}`). Edit the module, not this file.",
        "",
        "# Corner crossings",
        "",
        "The sign-off corners move the transistors, the kit's resistor and capacitor models and the temperature "
        "together, but every corner simulates the extracted wiring at the nominal R and C that Magic wrote. "
        "The crossings pair each transistor extreme with the opposite wiring extreme at a supply 10 % low, and "
        "the slow and cold case again at the nominal 1.0 V. Each cell's benches run once at each crossing on "
        "the Magic RC extraction of its layout. The crossings are not part of `make check`, so CI never runs "
        "them.",
        "",
        "| crossing | transistors | temperature (C) | supply (V) | resistor and capacitor models | wiring |",
        "|---|---|---:|---:|---|---|",
    ]
    for crossing in CROSSINGS:
        text.append(f"| {crossing.name} | {crossing.fet} | {crossing.temp:g} | {crossing.vdd:g} | "
                    f"res_{crossing.wiring}__cap_{crossing.wiring} | {crossing.wiring} R and C |")

    text += [
        "",
        f"These are the cells that `{COMMAND}` runs. A cell can be run on its own (`{COMMAND} CELLS=mirror_gd`), "
        "and the document then holds that cell alone.",
        "",
        "| cell | configuration | benches | in this run |",
        "|---|---|---|---|",
    ]
    for cell in CELLS:
        text.append(f"| {cell.name} | `{cell.config}` | {', '.join(f'`{bench}`' for bench in cell.benches)} | "
                    f"{'yes' if cell.name in ran else 'no'} |")

    text += [
        "",
        "Each deck is composed like a sign-off deck: the kit's section for the fet corner with its resistor and "
        "capacitor files swapped for those of the crossing, the scaled netlist and the bench's own lines. "
        "The bench sets `.param vdd` itself, so the crossing's `.param vdd` is placed after the bench, because "
        "ngspice takes the last value given to a parameter (`tests/test_crossings.py` runs such a deck and reads "
        f"the supply back). The decks, their logs and the scaled netlists are in `{shown(OUTPUT)}/CELL/`.",
        "",
        "Every figure that a bench prints is listed. A figure is judged against each row of the cell's "
        "configuration and its included limits on that figure, and rows over mismatch samples are left out "
        "because a crossing runs one sample. A figure without such a row has no verdict.",
        "",
        "## Wiring factors",
        "",
        "The value of every resistor and capacitor of the extraction is multiplied by the factor of its "
        "crossing, and the devices are left as extracted. The factors are set per cell from the wiring layers "
        "and contacts that its GDS draws on. Each is the extreme ratio to nominal over every number the kit "
        "gives for those layers, so it bounds the cell's wiring on that side: the smallest min/nom ratio for "
        "low and the largest max/nom ratio for high. A GDS layer that is neither in the module's wiring table "
        "nor a device layer stops the run. Poly and diffusion count as parts of the devices and set no factor.",
        "",
        "The MIM capacitor (capm) is a device, not wiring. Magic writes it as a `sky130_fd_pr__cap_mim_m3_1` "
        "instance, which the scaling leaves alone, and its value follows the crossing's capacitor model file "
        "(`parameters_cap_low.spice` or `parameters_cap_high.spice`). The resistors and capacitors that Magic "
        "writes for the met3 bottom plates and the met4 top wiring are scaled with the rest. Magic reads the via3 "
        "on a top plate as a contact type of its own (mimcc), which is read with via3.",
        "",
        f"The OpenRCX rule decks (`$PDK_ROOT/{RULE_DECKS}/{RULE_DECK.format(corner='{min,nom,max}')}`, the set "
        "fitted to Magic) hold each wire's resistance and its coupling and fringe capacitance per width and "
        "spacing, but no contact resistance. The kit has no min or max Magic tech file, but the extract section "
        f"of `$PDK_ROOT/{MAGIC_TECH}` holds a low variant (lrlc) and a high variant (hrhc) beside the typical one, "
        "contacts included. Both are read. The extreme ratios of each layer drawn by the cells of this run are "
        "below. Note that the kit's capacitance corners are not in order entry by entry, which is why the C "
        "factors spread this far:",
        "",
        *(f"- in `{source}`, {above} of {total} capacitance entries are above nominal in the min set and "
          f"{below} below it in the max set" for source, (above, below, total) in out_of_order(entries).items()),
        "",
        layer_table(entries),
        "",
    ]
    for each in report["cells"]:
        text += cell_section(each)
    return "\n".join(text)


def main(arguments=None, document=DOCUMENT, output=OUTPUT):
    parser = argparse.ArgumentParser(prog=MODULE, description="Corner crossings of the cells in the table.")
    parser.add_argument("cells", nargs="*", help="cells to run (every cell of the table by default)")
    parser.add_argument("--list", action="store_true",
                        help="print each cell with its configuration and run nothing")
    options = parser.parse_args(arguments)

    try:
        cells = pick(options.cells)
        if options.list:
            for cell in cells:
                print(cell.name, cell.config)
            return 0
        report = run(cells, output)
    except (CrossingError, ngspice.SimulationError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    Path(document).write_text(render(report))
    missed = 0
    for each in report["cells"]:
        for crossing, lines in each["results"].items():
            for bench, name, value, row, outcome in lines:
                judgement = f"  {outcome} ({row['name']}, {limit_text(row)})" if row else ""
                print(f"{each['cell'].name} {crossing} {bench} {name} = {number(value)}{judgement}")
        missed += len(misses(each["results"]))
    print(f"wrote {document}")

    if missed:
        print(f"crossings: {missed} figures missed their rows", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
