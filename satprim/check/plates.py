"""python -m satprim.check.plates SCHEMATIC GDS CELL: every cap_mim_m3_1 of the schematic is drawn once, at its own
W and L, as a capm rectangle of the cell (W along x, as Magic extracts it).

signoff's LVS merges parallel MIM capacitors into one total area, so it passes plates of another size or count
that add up to the same area. This check compares them one by one, to the database unit.
"""

import collections
import re
import sys
from pathlib import Path

import klayout.db as db

from .. import tech

MODEL = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = re.compile(r"^[+-]?(\d+(\.\d*)?|\.\d+)([eE][+-]?\d+)?$")


class Unreadable(Exception):
    pass


def subcircuit_lines(path, cell):
    """The instance lines of one .subckt, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no schematic netlist at {path}")
    lines, inside, found = [], False, False
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside = found = True
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if inside:
            if line.startswith("+"):
                if not lines:
                    raise Unreadable(f"{path} continues a line that does not exist: {line}")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    if not found:
        raise Unreadable(f"{path} holds no .subckt {cell}")
    if inside:
        raise Unreadable(f"{path} never ends .subckt {cell}")
    return lines


def value(text, what):
    if not NUMBER.match(text):
        raise Unreadable(f"{what} = {text} is not a plain number")
    return float(text)


def schematic_plates(path, cell):
    """Counter of (W, L) in database units over every copy of every cap_mim_m3_1 instance."""
    plates = collections.Counter()
    for line in subcircuit_lines(path, cell):
        words = line.split()
        if MODEL not in words:
            continue
        parameters = {}
        for word in words[words.index(MODEL) + 1:]:
            if "=" not in word:
                raise Unreadable(f"cannot read {word!r} in: {line}")
            key, text = word.split("=", 1)
            parameters[key.lower()] = text
        if "w" not in parameters or "l" not in parameters:
            raise Unreadable(f"no W or L in: {line}")
        name = words[0]
        w, l = value(parameters["w"], f"{name} W"), value(parameters["l"], f"{name} L")
        copies = 1
        for key in ("mf", "m"):
            if key in parameters:
                count = value(parameters[key], f"{name} {key}")
                if count != int(count) or count < 1:
                    raise Unreadable(f"{name} {key} = {parameters[key]} is not a whole count")
                copies *= int(count)
        plates[(round(w / tech.DBU), round(l / tech.DBU))] += copies
    return plates


def read_cell(path, cell):
    """The layout of the GDS at path and its cell of that name."""
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    top = layout.cell(cell)
    if top is None:
        raise Unreadable(f"{path} holds no cell {cell}")
    return layout, top


def layout_plates(path, cell):
    """Counter of (width, height) in database units of every capm polygon of the cell, merged and flat."""
    layout, top = read_cell(path, cell)
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise Unreadable(f"{path} has a database unit of {layout.dbu} um, not {tech.DBU} um")
    capm = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"]))).merged()
    plates, problems = collections.Counter(), []
    for polygon in capm.each():
        box = polygon.bbox()
        if not polygon.is_box():
            problems.append(f"the capm at ({box.left * tech.DBU:g}, {box.bottom * tech.DBU:g}) um is not a rectangle")
        plates[(box.width(), box.height())] += 1
    return plates, problems


def size(key):
    return f"{key[0] * tech.DBU:g} by {key[1] * tech.DBU:g} um"


def compare(schematic, gds, cell):
    """The report lines: one PASS line, or a FAIL line per difference."""
    try:
        wanted = schematic_plates(schematic, cell)
        drawn, problems = layout_plates(gds, cell)
    except Unreadable as error:
        return [f"FAIL {cell} plates: {error}"]
    failures = list(problems)
    if not wanted:
        failures.append(f"the schematic holds no {MODEL}, so there is nothing to compare")
    if not drawn:
        failures.append("the layout holds no capm")
    for key in sorted(set(wanted) | set(drawn)):
        if wanted[key] != drawn[key]:
            failures.append(f"the schematic has {wanted[key]} and the layout {drawn[key]} plates of {size(key)}")
    if failures:
        return [f"FAIL {cell} plates: {failure}" for failure in failures]
    listed = ", ".join(f"{count} of {size(key)}" for key, count in sorted(wanted.items()))
    return [f"PASS {cell}: {MODEL} plates {listed}, as in the schematic"]


def main(arguments):
    if len(arguments) != 3:
        print("usage: python -m satprim.check.plates SCHEMATIC GDS CELL", file=sys.stderr)
        return 2
    try:
        lines = compare(*arguments)
    except Exception as error:  # noqa: BLE001
        lines = [f"FAIL {arguments[2]} plates: could not decide ({type(error).__name__}: {error})"]
    print("\n".join(lines))
    return 1 if lines[0].startswith("FAIL") else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
