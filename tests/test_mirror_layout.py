import json

import klayout.db as db
import pytest

from satprim import build, geometry as geo, tech
from satprim.cells import mirror_gd
from satprim.devices import pfet
from satprim.matching import placement


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.build(folder)
    return folder


def layer_region(layout, cell, name):
    number, datatype = tech.LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()


def test_map_holds_abba_over_baab_with_dummies(built):
    data = placement.read_map(built / "cells" / "mirror_gd.map.json")
    assert placement.pattern(data) == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    assert {ring["kind"]: ring["net"] for ring in data["rings"]} == {"nwell": "vdd", "substrate": "vss"}


def test_both_devices_share_one_centroid(built):
    data = placement.read_map(built / "cells" / "mirror_gd.map.json")
    centres = {}
    for device in "AB":
        units = [unit for unit in data["units"] if unit["device"] == device]
        assert len(units) == 4
        centres[device] = (sum(unit["x"] for unit in units) / 4, sum(unit["y"] for unit in units) / 4)
    assert centres["A"] == pytest.approx(centres["B"], abs=1e-6)


def test_rings_are_closed_tap_loops(built):
    layout = db.Layout()
    layout.read(str(built / "mirror_gd.gds"))
    top = layout.cell("mirror_gd")
    tap = layer_region(layout, top, "tap")
    loops = [polygon for polygon in tap.each() if polygon.holes() > 0]
    # The n-well ring carries three tap strips across it, so it has four openings
    assert sorted(polygon.holes() for polygon in loops) == [1, 4]
    licon = layer_region(layout, top, "licon")
    for polygon in loops:
        outer = polygon.bbox()
        for edge in (db.Box(outer.left, outer.bottom, outer.right, outer.bottom + 410),
                     db.Box(outer.left, outer.top - 410, outer.right, outer.top),
                     db.Box(outer.left, outer.bottom, outer.left + 410, outer.top),
                     db.Box(outer.right - 410, outer.bottom, outer.right, outer.top)):
            assert not (licon & db.Region(edge)).is_empty()


def test_ports_are_labelled_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "mirror_gd.gds"))
    top = layout.cell("mirror_gd")
    found = set()
    for metal in ("met1", "met2"):
        number, datatype = tech.LAYERS[f"{metal}_label"]
        found |= {shape.text.string for shape in top.shapes(layout.layer(number, datatype)).each()}
    assert found == set(mirror_gd.PORTS)


def labelled(layout, cell, region, metal, text):
    """The polygons of region under the label text on metal."""
    number, datatype = tech.LAYERS[f"{metal}_label"]
    points = [shape.text for shape in cell.shapes(layout.layer(number, datatype)).each() if shape.text.string == text]
    assert len(points) == 1, f"{text} is labelled {len(points)} times"
    probe = db.Region(db.Box(points[0].x - 1, points[0].y - 1, points[0].x + 1, points[0].y + 1))
    return region.interacting(probe)


def connection_vias(gds, cell_name, map_path):
    """Vias of each unit's connection onto its met2 bus, by (row, column, device, terminal), with the layout,
    its top cell and the met1, output and supply regions."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell_name)
    met1, met2, via, diff = (layer_region(layout, top, name) for name in ("met1", "met2", "via", "diff"))
    output = labelled(layout, top, met2, "met2", "out")
    supply = met2 - output
    assert output.count() == 1 and supply.count() == 2

    # Each unit's strips, found over its own diff column; R0 and MX units have their source on the left
    units = placement.read_map(map_path)["units"]
    diffs = {(box.left, box.bottom): box for box in (polygon.bbox() for polygon in diff.each())}
    half_column = round(pfet.COLUMN / 2 / tech.DBU)
    counts = {}
    for unit in units:
        box = diffs[(round(unit["x"] / tech.DBU), round(unit["y"] / tech.DBU))]
        source_left = unit["orientation"] in ("R0", "MX")
        wanted = {"D": [("s", supply), ("d", supply)], "B": [("s", supply), ("d", output)], "A": [("s", supply)]}
        for role, bus in wanted[unit["device"]]:
            left = (role == "s") == source_left
            x = box.left + half_column if left else box.right - half_column
            y = box.center().y
            strip = met1.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
            assert strip.count() == 1, f"no met1 strip over {unit}"
            counts[(unit["row"], unit["column"], unit["device"], role)] = via.overlapping(strip).overlapping(bus).count()
    return counts, (layout, top, met1, via, supply)


def test_every_array_connection_lands_on_two_vias(built):
    counts, (layout, top, met1, via, supply) = connection_vias(built / "mirror_gd.gds", "mirror_gd",
                                                               built / "cells" / "mirror_gd.map.json")
    # 24 sources, 16 dummy drains and 4 B drains
    assert len(counts) == 44
    thin = {key: count for key, count in counts.items() if count < 2}
    assert not thin, f"connections on fewer than two vias (row, column, device, terminal): {thin}"

    # Both ends of each supply bus on the n-well ring
    ring = labelled(layout, top, met1, "met1", "vdd")
    centre = top.bbox().center().x
    for bus in supply.each():
        onto_ring = via.overlapping(db.Region(bus)).overlapping(ring)
        right = sum(1 for polygon in onto_ring.each() if polygon.bbox().center().x > centre)
        ends = (onto_ring.count() - right, right)
        assert min(ends) >= 2, f"supply bus at y = {bus.bbox().bottom * tech.DBU:.3f} um lands on the ring through {ends} vias"


def test_area_inside_the_budget(built):
    layout = db.Layout()
    layout.read(str(built / "mirror_gd.gds"))
    box = layout.cell("mirror_gd").dbbox()
    assert box.width() * box.height() < 4000


def shapes_by_cell(layout):
    """Every cell's own shapes (not its children's), per layer, as a count and an unmerged region."""
    found = {}
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            shapes = cell.shapes(index)
            if not shapes.is_empty():
                found[(cell.name, info.layer, info.datatype)] = (shapes.size(), db.Region(shapes))
    return found


def test_merged_layout_holds_each_drawn_shape_once(built):
    # GDS has no holes, so a framed implant comes back as one cut polygon: compare areas, not text
    drawn = geo.new_layout()
    mirror_gd.draw(drawn)
    merged = db.Layout()
    merged.read(str(built / "mirror_gd.gds"))
    expected, found = shapes_by_cell(drawn), shapes_by_cell(merged)
    assert found.keys() == expected.keys()
    for key, (count, region) in expected.items():
        assert found[key][0] == count, f"{key}: {found[key][0]} shapes where {count} were drawn"
        assert (found[key][1] ^ region).is_empty(), f"{key}: the merged shapes differ from the drawn ones"


def test_cell_files_hold_one_cell_each(built):
    for path in (built / "cells").glob("*.gds"):
        layout = db.Layout()
        layout.read(str(path))
        with_shapes = {cell.name for cell in layout.each_cell()
                       if any(not cell.shapes(index).is_empty() for index in layout.layer_indexes())}
        assert with_shapes <= {path.stem}, f"{path.name} holds shapes of {sorted(with_shapes - {path.stem})}"


def test_merge_fails_on_a_missing_child(built, tmp_path):
    (tmp_path / "mirror_gd.gds").write_bytes((built / "cells" / "mirror_gd.gds").read_bytes())
    with pytest.raises(FileNotFoundError, match="mirror_gd_array"):
        build.merge("mirror_gd", tmp_path, tmp_path / "merged.gds")


def good_map(built):
    return json.loads((built / "cells" / "mirror_gd.map.json").read_text())


@pytest.mark.parametrize("change, words", [
    (lambda data: data.update(version=2), "version"),
    (lambda data: data.pop("version"), "version"),
    (lambda data: data.update(units=[]), "no units"),
    (lambda data: data.pop("units"), "no units"),
    (lambda data: data.update(rings=[]), "no rings"),
    (lambda data: data.pop("rings"), "no rings"),
    (lambda data: data["units"][0].update(device="C"), "device"),
    (lambda data: data["units"][0].update(row="1"), "row"),
    (lambda data: data["units"][0].update(x="wide"), "not a number"),
    (lambda data: data["units"][1].update(row=0, column=0), "repeats"),
    (lambda data: data["units"][0].update(orientation="R45"), "orientation"),
    (lambda data: data["rings"][0].update(box=[0, 0, 1]), "four numbers"),
    (lambda data: data["rings"][0].update(box=[5, 0, 1, 1]), "empty"),
    (lambda data: data["rings"][0].update(kind="deep"), "kind"),
    (lambda data: data["rings"][0].update(net=""), "no net"),
    (lambda data: data.pop("parameters"), "parameters"),
])
def test_damaged_maps_are_refused(built, tmp_path, change, words):
    data = good_map(built)
    change(data)
    path = tmp_path / "map.json"
    path.write_text(json.dumps(data))
    with pytest.raises(placement.PlacementMapError, match=words):
        placement.read_map(path)


def test_missing_and_garbled_maps_are_refused(tmp_path):
    with pytest.raises(placement.PlacementMapError, match="no placement map"):
        placement.read_map(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"version": 1, "units": [')
    with pytest.raises(placement.PlacementMapError, match="not JSON"):
        placement.read_map(path)
    path.write_text("[1, 2]")
    with pytest.raises(placement.PlacementMapError, match="no map object"):
        placement.read_map(path)

