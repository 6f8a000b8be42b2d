"""Drawing helpers on klayout.db in um, on the manufacturing grid."""

import klayout.db as db

from . import tech


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    """Draw a rectangle and return it as a DBox."""
    shape = db.DBox(left, bottom, right, top)
    for value in (left, bottom, right, top):
        if not tech.on_grid(value):
            raise ValueError(f"{name} edge at {value:.4f} um is off grid")
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def square(cell, name, x, y, size):
    """Draw a square of side size centred at (x, y) and return it as a DBox."""
    half = size / 2
    return box(cell, name, round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))


def cut(cell, name, boxes):
    """Open the boxes in a cell's own shapes on one layer."""
    dbu = cell.layout().dbu
    shapes = cell.shapes(layer(cell.layout(), name))
    kept = db.Region(shapes) - db.Region([box.to_itype(dbu) for box in boxes])
    shapes.clear()
    shapes.insert(kept)


def text(cell, metal, name, point):
    """A net name without a pin, in the top cell, so that extraction keeps the name of an inner net."""
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(db.DText(name, db.DTrans(point)))


def label(cell, metal, text, shape):
    """A port: a pin shape and a label on the metal's label purpose, in the top cell."""
    cell.shapes(layer(cell.layout(), f"{metal}_pin")).insert(shape)
    cell.shapes(layer(cell.layout(), f"{metal}_label")).insert(db.DText(text, db.DTrans(shape.center())))


def count_across(length, size, space, enclosure):
    """How many cuts of size and space fit in length with enclosure at both ends."""
    usable = length - 2 * enclosure
    if usable < size - 1e-9:
        return 0
    return int((usable - size) / (size + space) + 1e-9) + 1


def cut_row(cell, name, start, end, size, space, enclosure, fixed_low, axis="y"):
    """Cuts of one size spread evenly along a span, centred; returns their DBoxes.

    axis "y" puts the row along y from start to end with the cut's x from fixed_low.
    """
    low_limit, high_limit = tech.snap(start + enclosure), end - enclosure
    count = count_across(end - start, size, space, enclosure)
    pitch = size + space
    while count > 0:
        span = count * size + (count - 1) * space
        first = max(low_limit, round(int((start + (end - start - span) / 2) / tech.GRID + 1e-6) * tech.GRID, 3))
        if first + span <= high_limit + 1e-9:
            break
        count -= 1
    if count == 0:
        raise ValueError(f"no {name} fits in {end - start:.3f} um")
    cuts = []
    for index in range(count):
        low = round(first + index * pitch, 3)
        if axis == "y":
            cuts.append(box(cell, name, fixed_low, low, round(fixed_low + size, 3), round(low + size, 3)))
        else:
            cuts.append(box(cell, name, low, fixed_low, round(low + size, 3), round(fixed_low + size, 3)))
    return cuts


def bounding(shapes):
    result = db.DBox()
    for shape in shapes:
        result += shape
    return result
