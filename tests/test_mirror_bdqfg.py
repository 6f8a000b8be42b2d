import itertools
from pathlib import Path

import klayout.db as db
import pytest

from satprim import build, tech
from satprim.cells import mirror_bdqfg, mirror_fg, mirror_qfg
from satprim.check import plates as plate_check
from satprim.matching import placement

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_bdqfg.spice"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.build(folder)
    return folder


def read(built, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    return layout, layout.cell(name)


@pytest.fixture(scope="module")
def flat(built):
    layout, top = read(built, "mirror_bdqfg")
    top.flatten(-1, True)
    return layout, top


def region(flat, name):
    layout, top = flat
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def um(value):
    return round(value / tech.DBU)


@pytest.fixture(scope="module")
def data(built):
    return placement.read_map(built / "cells" / "mirror_bdqfg.map.json")


# Outline and array

def test_area_is_mirror_bd_grown_by_the_strip(built, flat):
    layout, cell = read(built, "mirror_bd")
    bd = cell.dbbox()
    box = flat[1].dbbox()
    assert (box.left, box.bottom, box.right) == pytest.approx((bd.left, bd.bottom, bd.right))
    assert box.height() == pytest.approx(bd.height() + mirror_qfg.ROOM)
    assert box.width() * box.height() == pytest.approx(4909.0, abs=0.05)


def test_array_and_islands_are_mirror_bd_s(built, data):
    bd = placement.read_map(built / "cells" / "mirror_bd.map.json")
    assert data["units"] == bd["units"]
    assert placement.pattern(data) == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    islands = [well for well in data["wells"] if well["net"] == "in"]
    assert islands == [well for well in bd["wells"] if well["net"] == "in"] and len(islands) == 8
    parameters = data["parameters"]
    assert parameters["well_islands"] is True and parameters["quasi_floating"] is True
    assert parameters["plates"] == {"w": 16.25, "l": 20.0, "columns": 2, "rows": 4}


def test_plates_keep_mirror_fg_s_plan(data):
    assert len(data["plates"]) == 8
    assert all(plate["nets"] == {"c0": "qfg", "c1": "in"} for plate in data["plates"])
    assert {(plate["w"], plate["l"]) for plate in data["plates"]} == {(mirror_fg.PLATE_W, mirror_fg.PLATE_L)}
    for plate in data["plates"]:
        left, bottom, right, top = plate["box"]
        assert (right - left, top - bottom) == pytest.approx((16.25, 20.0))


# Wells

def test_wells_stand_nwell_2a_apart_and_keep_nwell_1(flat):
    nwell = region(flat, "nwell")
    for first, second in itertools.combinations(list(nwell.each()), 2):
        assert db.Region(first).separation_check(db.Region(second), um(tech.rule("nwell.2a"))).is_empty()
    assert nwell.width_check(um(tech.rule("nwell.1"))).is_empty()


def test_every_p_diffusion_lies_within_lu3_of_a_tap_of_its_own_well(flat):
    # Magic measures from the centre of a tap licon, so the licons grow by LU.3 less half a licon
    diff, taps = region(flat, "diff") - region(flat, "nsdm"), region(flat, "tap") & region(flat, "nsdm")
    licons = region(flat, "licon")
    reach = um(tech.rule("LU.3") - tech.rule("licon.1") / 2)
    for well in region(flat, "nwell").each():
        well = db.Region(well)
        own = licons & (taps & well)
        assert not own.is_empty()
        assert (diff.inside(well) - own.sized(reach)).is_empty()


# Metal

def test_every_via2_clears_capm_and_both_qfg_islands_clear_it(flat):
    met3, capm, via2 = region(flat, "met3"), region(flat, "capm"), region(flat, "via2")
    islands = met3.not_interacting(capm)
    assert islands.count() == 2, "the gate stack's island and the strip's"
    assert islands.separation_check(capm, um(mirror_fg.CAPM_TO_ISLAND)).is_empty()
    assert (via2 & capm).is_empty()
    assert via2.separation_check(capm, um(tech.rule("capm.8"))).is_empty()


def test_in_plate_is_one_piece_open_only_at_both_islands(flat):
    met3, capm = region(flat, "met3"), region(flat, "capm")
    plate = met3.interacting(capm)
    assert plate.count() == 1 and (capm - plate).is_empty()
    holes = db.Region(plate.bbox()) - plate
    assert holes.count() == 2
    assert (holes - met3.not_interacting(capm).sized(um(tech.rule("m3.3d")))).is_empty()


def test_ports_have_pins_and_the_inner_nets_only_names(flat):
    layout, top = flat
    labels = {}
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"])).each():
            labels[shape.text.string] = metal
    assert labels == {"vdd": "met1", "vss": "met1", "in": "met3", "out": "met2", "vb": "met1", "rst": "met1",
                      "qfg": "met1", "tie": "li1"}
    assert mirror_bdqfg.PORTS == ("vdd", "vss", "in", "out", "vb", "rst")
    pin_count = sum(top.shapes(layout.layer(*tech.LAYERS[f"{metal}_pin"])).size() for metal in ("met1", "met2", "met3"))
    assert pin_count == len(mirror_bdqfg.PORTS), "qfg and tie carry no pin"


def test_map_puts_the_tie_and_the_reset_on_vb(data, flat):
    devices = data["devices"]
    assert [(device["device"], device["w"], device["l"], device["nf"]) for device in devices] == [
        ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 20.0, 1), ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 20.0, 1),
        ("sky130_fd_pr__nfet_01v8_lvt", 8.0, 0.35, 8)]
    assert [device["nets"] for device in devices] == [
        {"d": "tie", "g": "vb", "s": "vb", "b": "vb"}, {"d": "qfg", "g": "vb", "s": "tie", "b": "vb"},
        {"d": "qfg", "g": "rst", "s": "vb", "b": "vb"}]
    drawn = {tuple(round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))
             for box in (polygon.bbox() for polygon in region(flat, "diff").each())}
    assert all(tuple(device["box"]) in drawn for device in devices)


# Schematic

def subcircuit():
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    lines = plate_check.subcircuit_lines(NETLIST, "mirror_bdqfg")
    return {line.split()[0]: line.split() for line in lines}


def test_schematic_ports_units_tie_and_reset():
    header = next(line for line in NETLIST.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split() == [".subckt", "mirror_bdqfg", "vdd", "vss", "in", "out", "vb", "rst"]
    devices = subcircuit()
    units = [words for name, words in devices.items() if name.startswith(("XM1", "XM2"))]
    assert len(units) == 8
    assert all(words[2:6] == ["qfg", "vdd", "in", "sky130_fd_pr__pfet_01v8_lvt"] for words in units)
    assert sorted(words[1] for words in units) == ["in"] * 4 + ["out"] * 4
    assert devices["XMT1"][1:6] == ["tie", "vb", "vb", "vb", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["XMT2"][1:6] == ["qfg", "vb", "tie", "vb", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["XMR"][1:6] == ["qfg", "rst", "vb", "vb", "sky130_fd_pr__nfet_01v8_lvt"]
    assert {"W=8", "L=0.35", "nf=8"} <= set(devices["XMR"])
    for name in ("XMT1", "XMT2", "XMR", "XM1a", "XM2d"):
        assert all(any(word.startswith(f"{key}=") for word in devices[name]) for key in ("ad", "as", "pd", "ps"))
    assert [words[1:3] for name, words in devices.items() if name.startswith("XC")] == [["qfg", "in"]] * 8
    copies = [word for words in devices.values() for word in words if word.startswith(("m=", "mult="))]
    assert copies and set(copies) == {"m=1", "mult=1"}


def test_plates_match_the_schematic_one_by_one(built):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    lines = plate_check.compare(NETLIST, built / "mirror_bdqfg.gds", "mirror_bdqfg")
    assert lines == ["PASS mirror_bdqfg: sky130_fd_pr__cap_mim_m3_1 plates 8 of 16.25 by 20 um, as in the schematic"]


def test_plate_check_fails_on_the_copy_without_a_plate():
    gds = ROOT / "tests/cases/check/mirror_bdqfg_plate_deleted.gds"
    assert gds.is_file(), f"{gds} is missing; make gds writes the cases"
    lines = plate_check.compare(NETLIST, gds, "mirror_bdqfg")
    assert lines == ["FAIL mirror_bdqfg plates: the schematic has 8 and the layout 7 plates of 16.25 by 20 um"]
