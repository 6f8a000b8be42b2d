"""Helpers shared by the layout check's case files."""

import json


def planted(full, edit, *arguments):
    """A maker of the cell from full() with one edit applied to its layout and map."""
    def make():
        layout, data = full()
        edit(layout, data, *arguments)
        return layout, data
    return make


def write_maps(folder, good, changes, prefix, generator):
    """One damaged copy of the good map per change, as prefix_NAME.map.json."""
    data = json.loads((folder / good).read_text())
    for name, change in changes.items():
        copy = json.loads(json.dumps(data))
        change(copy)
        copy["written_by"] = generator
        (folder / f"{prefix}_{name}.map.json").write_text(json.dumps(copy, indent=1) + "\n")
