"""Writes every block's cells, one cell per file, and merges each top cell with its children."""

import functools
import json
import sys
from pathlib import Path

import klayout.db as db

from . import geometry as geo
from .cells import comparator, mirror_bd, mirror_bdqfg, mirror_fg, mirror_gd, mirror_qfg

BLOCKS = {
    "mirror_gd": mirror_gd.draw,
    "mirror_1to4": functools.partial(mirror_gd.draw, name="mirror_1to4", ratio="1:4"),
    "mirror_fg": mirror_fg.draw,
    "mirror_qfg": mirror_qfg.draw,
    "mirror_bd": mirror_bd.draw,
    "mirror_bdqfg": mirror_bdqfg.draw,
    "comparator": comparator.draw,
}


def write_cells(layout, folder):
    """One GDS per cell, holding that cell's own shapes; its children stay references to cells it does not define."""
    for cell in layout.each_cell():
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_this_cell(cell.cell_index())
        options.keep_instances = True
        layout.write(str(folder / f"{cell.name}.gds"), options)


def merge(top, folder, output):
    """Read the top cell's file and, by name, each child's own file; a missing child is an error."""
    merged = db.Layout()
    merged.dbu = 0.001
    waiting, seen = [top], set()
    while waiting:
        name = waiting.pop()
        if name in seen:
            continue
        seen.add(name)
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing, so {top} cannot be merged")
        part = db.Layout()
        part.read(str(path))
        cell = part.cell(name)
        if cell is None:
            raise ValueError(f"{path} does not hold the cell {name}")
        waiting += [part.cell(index).name for index in cell.each_child_cell()]
    # In name order, because a set's order changes from run to run, and with it the order of the merged file
    for name in sorted(seen):
        merged.read(str(folder / f"{name}.gds"))
    merged.write(str(output))


def build(root, names=None):
    """Write the blocks named (every block by default) into root."""
    root = Path(root)
    unknown = sorted(set(names or ()) - set(BLOCKS))
    if unknown:
        raise ValueError(f"no block named {', '.join(unknown)}; the blocks are {', '.join(BLOCKS)}")
    folder = root / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in BLOCKS.items():
        if names and name not in names:
            continue
        layout = geo.new_layout()
        top, placement = draw(layout)
        write_cells(layout, folder)
        (folder / f"{name}.map.json").write_text(json.dumps(placement, indent=1) + "\n")
        merge(name, folder, root / f"{name}.gds")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds", sys.argv[2:])
