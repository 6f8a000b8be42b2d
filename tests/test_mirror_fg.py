import json
from pathlib import Path

import klayout.db as db
import pytest

from satprim import build, geometry as geo, tech
from satprim.cells import mirror_fg, mirror_gd
from satprim.check import layout as layout_check
from satprim.check import plates as plate_check
from satprim.matching import centroid, placement
from refusals import refused
from test_centroid_ratio import SIZES_PAST

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_fg.spice"

CORNERS = [(0.42, 0.35), (0.42, 20.0), (26.0, 0.35), (26.0, 20.0), (0.835, 19.995)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.build(folder)
    return folder


@pytest.fixture(scope="module")
def flat(built):
    layout = db.Layout()
    layout.read(str(built / "mirror_fg.gds"))
    return layout, layout.cell("mirror_fg")


def region(flat, name):
    layout, top = flat
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def common_centroid(**given):
    return centroid.common_centroid(geo.new_layout(), "probe", **given)


def mirror(**given):
    return mirror_gd.draw(geo.new_layout(), name="probe", **given)


# Refusals of the option

@pytest.mark.parametrize("draw", [common_centroid, mirror])
def test_option_at_one_to_four_is_refused(draw):
    refused(draw, {"w": 5.0, "l": 5.0, "ratio": "1:4", "floating_gate": True}, ["floating_gate", "ratio"],
            "drawn at ratio = '1:1' only")


def test_option_with_a_one_to_four_pattern_is_refused():
    refused(common_centroid, {"w": 5.0, "l": 5.0, "pattern": ("BBABB", "BBABB"), "floating_gate": True},
            ["floating_gate"], "drawn at ratio = '1:1' only")


@pytest.mark.parametrize("value", ["yes", 1, 0, None, float("nan")])
def test_option_that_is_not_a_bool_is_refused(value):
    refused(common_centroid, {"w": 5.0, "l": 5.0, "floating_gate": value}, ["floating_gate"], "not True or False")


@pytest.mark.parametrize("sizes, parameter, limit", SIZES_PAST)
def test_just_past_each_size_limit_is_refused_with_the_option(sizes, parameter, limit):
    refused(mirror, {"w": 5.0, "l": 5.0, "floating_gate": True, **sizes}, [parameter], limit)


# The option at the corners of the size range

@pytest.mark.parametrize("w, l", CORNERS)
def test_corners_land_every_a_drain_on_met3_and_pass_the_layout_check(w, l, tmp_path):
    layout = geo.new_layout()
    _, data = mirror_gd.draw(layout, w, l, "probe", floating_gate=True)
    assert data["parameters"]["floating_gate"] is True and data["plates"] == []
    array = layout.cell("probe_array")
    via2 = array.shapes(geo.layer(layout, "via2"))
    assert via2.size() == 8, "two via2 under each of four A drains"
    layout.write(str(tmp_path / "probe.gds"))
    (tmp_path / "probe.map.json").write_text(json.dumps(data))
    lines = layout_check.check(tmp_path / "probe.map.json", tmp_path / "probe.gds").lines()
    assert lines[0].startswith("PASS") and "floating-gate" in lines[0], "\n".join(lines)


def test_without_the_option_nothing_lands_on_met3():
    layout = geo.new_layout()
    _, data = mirror_gd.draw(layout, 5.0, 5.0, "probe")
    assert data["parameters"]["floating_gate"] is False and "plates" not in data
    for name in ("via2", "met3"):
        assert layout.cell("probe_array").shapes(geo.layer(layout, name)).is_empty()


def test_plated_array_leaves_its_met3_to_the_caller():
    array = centroid.common_centroid(geo.new_layout(), "probe", 5.0, 5.0, floating_gate=True, input_strap=False)
    assert len(array.landings) == 8 and not array.input


# Plate floor plan of mirror_fg

def test_eight_plates_no_side_above_30_um_and_2600_um2(flat):
    capm = region(flat, "capm")
    boxes = [polygon.bbox().to_dtype(tech.DBU) for polygon in capm.each()]
    assert len(boxes) == 8 and all(polygon.is_box() for polygon in capm.each())
    assert max(max(box.width(), box.height()) for box in boxes) <= 30
    assert sum(box.width() * box.height() for box in boxes) == pytest.approx(2600, abs=1e-6)
    assert all((box.width(), box.height()) == pytest.approx((mirror_fg.PLATE_W, mirror_fg.PLATE_L)) for box in boxes)


def test_every_via2_clears_capm_by_capm8(flat):
    via2, capm = region(flat, "via2"), region(flat, "capm")
    assert via2.count() == 10, "eight under the A drains and two in the fg stack"
    assert (via2 & capm).is_empty()
    space = round(tech.rule("capm.8") / tech.DBU)
    assert via2.separation_check(capm, space).is_empty()


def test_fg_island_clears_capm_by_magic_capm11(flat):
    met3, capm = region(flat, "met3"), region(flat, "capm")
    islands = met3.not_interacting(capm)
    assert islands.count() == 1
    space = round(mirror_fg.CAPM_TO_ISLAND / tech.DBU)
    assert islands.separation_check(capm, space).is_empty()


def test_in_plate_is_one_piece_under_every_plate_and_all_met4(flat):
    met3, capm, met4 = region(flat, "met3"), region(flat, "capm"), region(flat, "met4")
    plate = met3.interacting(capm)
    assert plate.count() == 1
    assert (capm - plate).is_empty()
    # met4 leaves the in plate only over the island's opening
    island = met3.not_interacting(capm).bbox().enlarged(round(tech.rule("m3.3d") / tech.DBU))
    assert ((met4 - met3) - db.Region(island)).is_empty()
    # and the plate covers every met2 inside the n-well ring
    array_met2 = region(flat, "met2") & db.Region(plate.bbox())
    assert (array_met2 - plate - db.Region(island)).is_empty()


def test_ports_are_labelled_in_the_top_cell(flat):
    layout, top = flat
    found = {}
    for metal in ("met1", "met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"])).each():
            found[shape.text.string] = metal
    assert found == {"vdd": "met1", "vss": "met1", "in": "met3", "out": "met2", "fg": "met1"}
    assert set(found) == set(mirror_fg.PORTS)


def test_area_is_mirror_gd_area(built, flat):
    gd = db.Layout()
    gd.read(str(built / "mirror_gd.gds"))
    assert flat[1].dbbox() == gd.cell("mirror_gd").dbbox()


def test_map_lists_the_plates_and_the_option(built, flat):
    data = placement.read_map(built / "cells" / "mirror_fg.map.json")
    assert placement.pattern(data) == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    assert data["parameters"]["floating_gate"] is True
    assert data["parameters"]["plates"] == {"w": 16.25, "l": 20.0, "columns": 2, "rows": 4}
    listed = sorted(tuple(plate["box"]) for plate in data["plates"])
    drawn = sorted(tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
                   for box in (polygon.bbox().to_dtype(tech.DBU) for polygon in region(flat, "capm").each()))
    assert listed == drawn
    assert all(plate["nets"] == {"c0": "fg", "c1": "in"} and plate["device"] == "sky130_fd_pr__cap_mim_m3_1"
               for plate in data["plates"])


def test_plates_match_the_schematic_one_by_one(built):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    lines = plate_check.compare(NETLIST, built / "mirror_fg.gds", "mirror_fg")
    assert lines == ["PASS mirror_fg: sky130_fd_pr__cap_mim_m3_1 plates 8 of 16.25 by 20 um, as in the schematic"]
