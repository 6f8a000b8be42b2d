"""Shapes, labels and instances that a GDS file draws more than once at the same place in one cell."""

import collections
import dataclasses
from pathlib import Path

import klayout.db as db


class UnreadableGds(Exception):
    """The file cannot be judged: it is missing, not a GDS file, or holds no cell."""


@dataclasses.dataclass(frozen=True)
class Repeat:
    cell: str
    layer: str              # "68/44", or "" for a cell instance
    what: str
    count: int

    def __str__(self):
        where = f"{self.cell} {self.layer}" if self.layer else self.cell
        return f"{where}: {self.what} drawn {self.count} times"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise UnreadableGds(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise UnreadableGds(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if layout.cells() == 0:
        raise UnreadableGds(f"{path} holds no cell")
    return layout


def shape_key(shape, dbu):
    if shape.is_text():
        text = shape.text
        return f"label {text.string!r} at {text.trans.to_dtype(dbu)}"
    if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
        return f"polygon ({shape.polygon.to_dtype(dbu)})"
    raise UnreadableGds(f"unexpected shape {shape} on layer {shape.layer_info}")


def instance_key(instance):
    key = f"instance of {instance.cell.name} at {instance.dcplx_trans}"
    if instance.is_regular_array():
        key += f" in an array of {instance.na} by {instance.nb}, steps {instance.da} and {instance.db}"
    return key


def repeated_shapes(path):
    """Every repeat in the GDS file at path, cell by cell; UnreadableGds when the file cannot be judged."""
    layout = read(path)
    dbu = layout.dbu
    repeats = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            counts = collections.Counter(shape_key(shape, dbu) for shape in cell.shapes(index).each())
            info = layout.get_info(index)
            repeats += [Repeat(cell.name, f"{info.layer}/{info.datatype}", key, count)
                        for key, count in sorted(counts.items()) if count > 1]
        # Each cell is compared on its own, so a shape that a child also draws at that place is not a repeat
        counts = collections.Counter(instance_key(instance) for instance in cell.each_inst())
        repeats += [Repeat(cell.name, "", key, count) for key, count in sorted(counts.items()) if count > 1]
    return repeats
