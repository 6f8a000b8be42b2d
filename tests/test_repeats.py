"""No GDS file that make writes draws a shape twice at the same place, and the check that says so."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo, tech
from satprim.check import repeats
from satprim.devices import pfet

ROOT = Path(__file__).resolve().parents[1]

# The layout check's own garbled case, written by make gds, which must stay unreadable here too
GARBLED_CASE = "tests/cases/check/gds_garbled.gds"


def gds_recipe(makefile):
    """The generators of the Makefile's gds target, as (arguments, output folder)."""
    lines = makefile.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("gds:")]
    assert len(starts) == 1, f"{makefile} has {len(starts)} gds targets"
    commands = []
    for line in lines[starts[0] + 1:]:
        if not line.startswith("\t"):
            break
        words = line.split()
        if words[0] == "$(PYTHON)":
            assert words[-1].startswith(("build/gds", "tests/cases/")), f"unexpected output folder in: {line}"
            commands.append((words[1:-1], words[-1]))
        else:
            assert words[:2] in (["rm", "-rf"], ["mkdir", "-p"]), f"unexpected line in the gds recipe: {line}"
    assert commands, f"no generator in the gds recipe of {makefile}"
    return commands


def gds_under(root, folders):
    return {str(path.relative_to(root)) for folder in folders for path in (root / folder).rglob("*.gds")}


@pytest.fixture(scope="module")
def expected(tmp_path_factory):
    """Every GDS path that the gds target writes, found by running its generators into a scratch folder."""
    scratch = tmp_path_factory.mktemp("make_gds")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    commands = gds_recipe(ROOT / "Makefile")
    for arguments, folder in commands:
        (scratch / folder).mkdir(parents=True, exist_ok=True)
        subprocess.run([sys.executable, *arguments, str(scratch / folder)], cwd=ROOT, env=environment, check=True,
                       capture_output=True, timeout=600)
    return sorted(gds_under(scratch, {folder for _, folder in commands})), {folder for _, folder in commands}


def written_files(root, expected, folders=()):
    """The GDS files that make wrote under root: every expected one, which must be there, and any other."""
    assert expected, "no GDS file is expected from make gds"
    missing = [path for path in expected if not (root / path).is_file()]
    assert not missing, f"make gds has not written {', '.join(missing)}"
    return sorted(set(expected) | gds_under(root, folders))


def test_make_writes_no_repeated_shape(expected):
    paths, folders = expected
    assert GARBLED_CASE in paths
    found = {}
    for path in written_files(ROOT, paths, folders):
        if path == GARBLED_CASE:
            with pytest.raises(repeats.UnreadableGds):
                repeats.repeated_shapes(ROOT / path)
            continue
        found[path] = repeats.repeated_shapes(ROOT / path)
    assert any(path.startswith("build/gds/cells/") for path in found)
    assert any(path.startswith("tests/cases/devices/") for path in found)
    repeated = {path: [str(item) for item in items[:3]] for path, items in found.items() if items}
    assert not repeated, f"{len(repeated)} of {len(found)} files repeat shapes: {repeated}"


def test_an_empty_list_fails(tmp_path):
    with pytest.raises(AssertionError, match="no GDS file"):
        written_files(tmp_path, [])


def test_a_missing_file_fails(tmp_path):
    (tmp_path / "build" / "gds").mkdir(parents=True)
    (tmp_path / "build" / "gds" / "one.gds").write_bytes(b"")
    with pytest.raises(AssertionError, match="two.gds"):
        written_files(tmp_path, ["build/gds/one.gds", "build/gds/two.gds"])


def test_a_stray_file_is_checked_too(tmp_path):
    for name in ("one.gds", "stray.gds"):
        (tmp_path / "cells").mkdir(exist_ok=True)
        (tmp_path / "cells" / name).write_bytes(b"")
    assert written_files(tmp_path, ["cells/one.gds"], ["cells"]) == ["cells/one.gds", "cells/stray.gds"]


def test_the_recipe_reader_refuses_an_unknown_line(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("gds: $(PYTHON)\n\t$(PYTHON) -m satprim.build build/gds\n\tcp a.gds build/gds\n")
    with pytest.raises(AssertionError, match="unexpected line"):
        gds_recipe(makefile)
    makefile.write_text("gds: $(PYTHON)\n\trm -rf build/gds/cells\n\nall: gds\n")
    with pytest.raises(AssertionError, match="no generator"):
        gds_recipe(makefile)


def test_the_recipe_reader_finds_every_generator():
    folders = [folder for _, folder in gds_recipe(ROOT / "Makefile")]
    assert folders[0] == "build/gds"
    assert {"tests/cases/devices", "tests/cases/matching", "tests/cases/check"} <= set(folders)


# Cases on a small pfet drawn here

def small_pfet():
    layout = geo.new_layout()
    device = pfet.pfet_01v8_lvt(layout, 1.0, 0.35, 1, 1, name="probe")
    pfet.label_terminals(device)
    return layout, device.cell


def first_box(layout, cell, name):
    return next(shape.box for shape in cell.shapes(geo.layer(layout, name)).each() if shape.is_box())


def written(folder, layout, name="probe.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def plant_repeat(layout, cell, name, times=2, moved=(0, 0), as_polygon=False):
    """Deliberate test bug: draws the first box of layer name (times - 1) more times, moved by the given
    database units, as a box or as a polygon."""
    box = first_box(layout, cell, name).moved(*moved)
    shape = db.Polygon(box) if as_polygon else box
    for _ in range(times - 1):
        cell.shapes(geo.layer(layout, name)).insert(shape)


def test_the_small_pfet_repeats_nothing(tmp_path):
    layout, _ = small_pfet()
    assert repeats.repeated_shapes(written(tmp_path, layout)) == []


def test_a_via_drawn_twice_is_found(tmp_path):
    layout, cell = small_pfet()
    plant_repeat(layout, cell, "via")
    found = repeats.repeated_shapes(written(tmp_path, layout))
    number, datatype = tech.LAYERS["via"]
    assert [(item.cell, item.layer, item.count) for item in found] == [("probe", f"{number}/{datatype}", 2)]
    assert "drawn 2 times" in str(found[0])


def test_a_via_drawn_three_times_counts_three(tmp_path):
    layout, cell = small_pfet()
    plant_repeat(layout, cell, "via", times=3)
    assert [item.count for item in repeats.repeated_shapes(written(tmp_path, layout))] == [3]


def test_a_box_and_a_polygon_of_one_outline_repeat(tmp_path):
    layout, cell = small_pfet()
    plant_repeat(layout, cell, "met1", as_polygon=True)
    assert [item.count for item in repeats.repeated_shapes(written(tmp_path, layout))] == [2]


@pytest.mark.parametrize("moved", [(1, 0), (0, 1), (-1, 0), (0, -1)])
def test_a_via_moved_by_one_unit_is_no_repeat(tmp_path, moved):
    layout, cell = small_pfet()
    plant_repeat(layout, cell, "via", moved=moved)
    assert repeats.repeated_shapes(written(tmp_path, layout)) == []


def test_one_box_on_two_layers_is_no_repeat(tmp_path):
    layout, cell = small_pfet()
    cell.shapes(geo.layer(layout, "met2")).insert(first_box(layout, cell, "via"))
    assert repeats.repeated_shapes(written(tmp_path, layout)) == []


def test_one_box_in_two_cells_is_no_repeat(tmp_path):
    layout, cell = small_pfet()
    other = layout.create_cell("other")
    other.shapes(geo.layer(layout, "via")).insert(first_box(layout, cell, "via"))
    assert repeats.repeated_shapes(written(tmp_path, layout)) == []


def test_labels(tmp_path):
    layout, cell = small_pfet()
    index = geo.layer(layout, "met1_label")
    text = next(shape.text for shape in cell.shapes(index).each())
    cell.shapes(index).insert(db.Text(text.string + "x", text.trans))
    cell.shapes(index).insert(db.Text(text.string, text.trans * db.Trans(1, 0)))
    assert repeats.repeated_shapes(written(tmp_path, layout, "near.gds")) == []
    cell.shapes(index).insert(text)
    found = repeats.repeated_shapes(written(tmp_path, layout, "twice.gds"))
    assert [(item.count, text.string in item.what) for item in found] == [(2, True)]


def test_instances(tmp_path):
    layout, cell = small_pfet()
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(1, 0)))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.M0, 0, 0)))
    assert repeats.repeated_shapes(written(tmp_path, layout, "near.gds")) == []
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0)))
    found = repeats.repeated_shapes(written(tmp_path, layout, "twice.gds"))
    assert [(item.cell, item.layer, item.count) for item in found] == [("top", "", 2)]


def test_instance_arrays(tmp_path):
    layout, cell = small_pfet()
    top = layout.create_cell("top")
    step = db.Vector(5000, 0)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), step, db.Vector(0, 5000), 3, 1))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), step, db.Vector(0, 5000), 2, 1))
    assert repeats.repeated_shapes(written(tmp_path, layout, "near.gds")) == []
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, 0), step, db.Vector(0, 5000), 3, 1))
    assert [item.count for item in repeats.repeated_shapes(written(tmp_path, layout, "twice.gds"))] == [2]


def test_unreadable_files_fail(tmp_path):
    layout, _ = small_pfet()
    good = written(tmp_path, layout).read_bytes()
    cases = {"garbled.gds": b"not a GDS file\n", "empty.gds": b"", "truncated.gds": good[:len(good) // 2]}
    for name, content in cases.items():
        (tmp_path / name).write_bytes(content)
        with pytest.raises(repeats.UnreadableGds, match="cannot read"):
            repeats.repeated_shapes(tmp_path / name)
    with pytest.raises(repeats.UnreadableGds, match="no GDS"):
        repeats.repeated_shapes(tmp_path / "absent.gds")
    geo.new_layout().write(str(tmp_path / "no_cell.gds"))
    with pytest.raises(repeats.UnreadableGds, match="no cell"):
        repeats.repeated_shapes(tmp_path / "no_cell.gds")
