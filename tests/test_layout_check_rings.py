"""The layout check of the guard-ring test cells, on cells drawn here and edited one shape at a time."""

import json

import klayout.db as db
import pytest

from satprim import geometry as geo, tech
from satprim.check import __main__ as command
from satprim.devices import mos
from satprim.matching import ring_cells, rings


def drawn(folder, kind, edit=None, **sizes):
    layout = geo.new_layout()
    name = f"probe_{kind}"
    cell, placement = ring_cells.ring_cell(layout, kind, name, **sizes)
    if edit:
        edit(layout, cell, placement)
    cell.flatten(-1, True)
    gds, map_path = folder / f"{name}.gds", folder / f"{name}.map.json"
    layout.write(str(gds))
    map_path.write_text(json.dumps(placement))
    return map_path, gds


def lines(map_path, gds):
    check, problem = command.generator_of(map_path)
    assert check is not None, problem
    return check(map_path, gds).lines()


def delete_side(side):
    """Delete one bar of the ring's tap: bottom, top, left or right."""
    def edit(layout, cell, placement):
        outer = db.DBox(*placement["rings"][0]["box"])
        bars = dict(zip(("bottom", "top", "left", "right"), rings.sides(outer, placement["rings"][0]["width"])))
        box = db.DBox(*bars[side]).to_itype(tech.DBU)
        shapes = cell.shapes(layout.layer(*tech.LAYERS["tap"]))
        for shape in list(shapes.each()):
            if shape.bbox() == box:
                shapes.erase(shape)
                return
        raise AssertionError(f"no {side} tap bar drawn")
    return edit


def relabel(layout, cell, placement):
    for metal in ("met1",):
        shapes = cell.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"]))
        for shape in list(shapes.each()):
            if shape.text.string in ("vdd", "vss"):
                shape.text = db.Text("other", shape.text.trans)


@pytest.mark.parametrize("kind", ["nwell", "substrate"])
def test_good_ring_cells_pass(kind, tmp_path):
    found = lines(*drawn(tmp_path, kind))
    assert found[0].startswith("PASS"), found


@pytest.mark.parametrize("kind, w, l", [("nwell", 0.42, tech.PFET_LVT_L_MIN), ("substrate", 0.42, tech.NFET_L_MIN)])
def test_the_smallest_ring_cells_pass(kind, w, l, tmp_path):
    found = lines(*drawn(tmp_path, kind, w=w, l=l))
    assert found[0].startswith("PASS"), found


@pytest.mark.parametrize("kind", ["nwell", "substrate"])
def test_the_largest_ring_cells_pass(kind, tmp_path):
    found = lines(*drawn(tmp_path, kind, w=mos.FINGER_W_MAX, l=mos.L_MAX, gap=ring_cells.GAP_MAX))
    assert found[0].startswith("PASS"), found


@pytest.mark.parametrize("kind", ["nwell", "substrate"])
@pytest.mark.parametrize("side", ["bottom", "right"])
def test_a_deleted_side_fails(kind, side, tmp_path):
    found = lines(*drawn(tmp_path, kind, delete_side(side)))
    assert any(f"ring: the {kind} ring is open" in line for line in found), found


def test_a_ring_on_the_wrong_net_fails(tmp_path):
    found = lines(*drawn(tmp_path, "substrate", relabel))
    assert any("no net is labelled vss" in line for line in found), found
    assert any("tied to other, not vss" in line for line in found), found


def test_missing_and_garbled_inputs_fail(tmp_path):
    map_path, gds = drawn(tmp_path, "nwell")
    assert lines(map_path, tmp_path / "absent.gds")[0].startswith("FAIL")
    map_path.write_text('{"generator": "satprim.matching.ring_cells", "cell": ')
    assert command.main([str(map_path), str(gds)]) == 1
    map_path.write_text(json.dumps({"generator": "satprim.matching.ring_cells", "cell": "probe_nwell", "rings": []}))
    assert any("lists no rings" in line for line in lines(map_path, gds))
    # A map of a generator that no check knows fails
    map_path.write_text(json.dumps({"generator": "satprim.matching.nothing", "cell": "probe_nwell"}))
    assert command.main([str(map_path), str(gds)]) == 1
