import itertools
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo, tech
from satprim.cells import mirror_bd
from satprim.matching import centroid

from refusals import refused

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_bd.spice"


@pytest.fixture(scope="module")
def drawn():
    layout = geo.new_layout()
    top, data = mirror_bd.draw(layout)
    top.flatten(-1, True)
    return layout, top, data


def region(drawn, name):
    layout, top, _ = drawn
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def um(value):
    return round(value / tech.DBU)


# Outline

def test_area_is_the_costed_one(drawn):
    box = drawn[1].dbbox()
    assert (box.width(), box.height()) == pytest.approx((50.87, 91.78))
    assert box.width() * box.height() == pytest.approx(4668.85, abs=0.05)


def test_pitch_and_bus_regions_follow_the_well_rules():
    assert centroid.ISLAND_GAP == pytest.approx(2.34)
    assert centroid.ISLAND_BUS_REGION == pytest.approx(2.34)


# Wells

def test_every_active_unit_has_an_island_of_its_own(drawn):
    _, _, data = drawn
    diff, taps = region(drawn, "diff"), region(drawn, "tap")
    wells = list(region(drawn, "nwell").each())
    assert len(wells) == 9
    islands = [db.Region(well) for well in wells if well.bbox().width() < um(10)]
    assert len(islands) == 8
    active = {(unit["row"], unit["column"]) for unit in data["units"] if unit["device"] in "AB"}
    for island in islands:
        assert diff.inside(island).count() == 1 and taps.inside(island).count() == 1
    listed = {(well["unit"]["row"], well["unit"]["column"]) for well in data["wells"] if "unit" in well}
    assert listed == active
    boxes = sorted(tuple(um(value) for value in well["box"]) for well in data["wells"] if "unit" in well)
    drawn_boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (island.bbox() for island in islands))
    assert boxes == drawn_boxes


def test_wells_stand_nwell_2a_apart_and_keep_nwell_1(drawn):
    nwell = region(drawn, "nwell")
    wells = list(nwell.each())
    for first, second in itertools.combinations(wells, 2):
        assert db.Region(first).separation_check(db.Region(second), um(tech.rule("nwell.2a"))).is_empty()
    assert nwell.width_check(um(tech.rule("nwell.1"))).is_empty()


def test_every_p_diffusion_lies_within_lu3_of_a_tap_of_its_own_well(drawn):
    # Magic measures from the centre of a tap licon, so the licons grow by LU.3 less half a licon
    diff, taps = region(drawn, "diff") - region(drawn, "nsdm"), region(drawn, "tap") & region(drawn, "nsdm")
    licons = region(drawn, "licon")
    reach = um(tech.rule("LU.3") - tech.rule("licon.1") / 2)
    for well in region(drawn, "nwell").each():
        well = db.Region(well)
        own = licons & (taps & well)
        assert not own.is_empty()
        assert (diff.inside(well) - own.sized(reach)).is_empty()


# Ports

def test_ports_are_labelled_on_their_metals(drawn):
    layout, top, _ = drawn
    found = {}
    for metal in ("met1", "met2", "met3"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"])).each():
            found[shape.text_string] = metal
    assert found == {"vdd": "met1", "vss": "met1", "in": "met3", "vb": "met1", "out": "met2"}


def test_schematic_puts_every_body_on_in_and_every_gate_on_vb():
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    lines = NETLIST.read_text().splitlines()
    assert lines[1].split() == [".subckt", "mirror_bd", "vdd", "vss", "in", "out", "vb"]
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert len(devices) == 8
    assert all(words[2:5] == ["vb", "vdd", "in"] for words in devices)
    assert sorted(words[1] for words in devices) == ["in"] * 4 + ["out"] * 4


# Refusals: the islands are drawn at one size, at 1:1, with A's drains landed

def array(**given):
    keywords = {"w": 20.0, "l": 5.0, "floating_gate": True, "well_islands": True, **given}
    return centroid.common_centroid(geo.new_layout(), "islands", **keywords)


@pytest.mark.parametrize("given", [{"w": 19.995}, {"w": 20.005}, {"l": 4.995}, {"l": 5.005}])
def test_islands_refuse_another_size(given):
    message = refused(array, {"w": 20.0, "l": 5.0, **given}, list(given), "w = 20 um, l = 5 um only")
    assert message.startswith("well_islands = True is drawn at")


def test_islands_refuse_1to4():
    with pytest.raises(ValueError, match="well_islands = True is drawn at ratio = '1:1' only"):
        centroid.validate(20.0, 5.0, ratio="1:4", floating_gate=False, well_islands=True)


def test_islands_need_the_landed_drains():
    with pytest.raises(ValueError, match="well_islands = True needs floating_gate = True"):
        array(floating_gate=False)


@pytest.mark.parametrize("value", ["yes", 1, None])
def test_islands_refuse_a_value_that_is_no_bool(value):
    with pytest.raises(ValueError, match=r"well_islands = .* is not True or False"):
        array(well_islands=value)
