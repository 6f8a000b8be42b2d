from pathlib import Path

import klayout.db as db
import pytest

from satprim import build, tech
from satprim.cells import mirror_fg, mirror_qfg
from satprim.check import plates as plate_check
from satprim.matching import centroid, placement

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/netlist/mirror_qfg.spice"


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
    return read(built, "mirror_qfg")


def region(flat, name):
    layout, top = flat
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def um(value):
    return round(value / tech.DBU)


@pytest.fixture(scope="module")
def data(built):
    return placement.read_map(built / "cells" / "mirror_qfg.map.json")


# Outline and array

def test_area_is_mirror_fg_grown_by_the_strip_and_under_4000_um2(built, flat):
    layout, cell = read(built, "mirror_fg")
    fg = cell.dbbox()
    box = flat[1].dbbox()
    assert (box.left, box.bottom, box.right) == pytest.approx((fg.left, fg.bottom, fg.right))
    assert box.height() == pytest.approx(fg.height() + mirror_qfg.ROOM)
    assert box.width() * box.height() == pytest.approx(3905.0, abs=0.05)
    assert box.width() * box.height() < 4000


def test_array_and_plates_are_mirror_fg_s(built, data):
    fg = placement.read_map(built / "cells" / "mirror_fg.map.json")
    assert data["units"] == fg["units"]
    assert placement.pattern(data) == ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]
    assert [plate["box"] for plate in data["plates"]] == [plate["box"] for plate in fg["plates"]]
    assert all(plate["nets"] == {"c0": "qfg", "c1": "in"} for plate in data["plates"])
    assert data["parameters"]["floating_gate"] is True and data["parameters"]["quasi_floating"] is True


def test_ports_have_pins_and_the_inner_nets_only_names(flat):
    layout, top = flat
    labels = {}
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*tech.LAYERS[f"{metal}_label"])).each():
            labels[shape.text.string] = metal
    assert labels == {"vdd": "met1", "vss": "met1", "in": "met3", "out": "met2", "rst": "met1", "qfg": "met1",
                      "tie": "li1"}
    assert set(mirror_qfg.PORTS) == set(labels) - {"qfg", "tie"}
    pin_count = sum(top.shapes(layout.layer(*tech.LAYERS[f"{metal}_pin"])).size() for metal in ("met1", "met2", "met3"))
    assert pin_count == len(mirror_qfg.PORTS), "qfg and tie carry no pin"


# Wells of the strip

def test_in_well_stands_nwell_2a_from_the_vdd_well(flat):
    wells = list(region(flat, "nwell").each())
    assert len(wells) == 2
    tie_well = min(wells, key=lambda polygon: polygon.area())
    others = region(flat, "nwell") - db.Region(tie_well)
    assert db.Region(tie_well).separation_check(others, um(tech.rule("nwell.2a"))).is_empty()
    assert region(flat, "nwell").width_check(um(tech.rule("nwell.1"))).is_empty()


def test_cutoff_pfets_lie_in_the_in_well_and_the_reset_in_the_deep_well(flat, data):
    nwell, deep = region(flat, "nwell"), region(flat, "dnwell")
    tie_well = db.Region(min(nwell.each(), key=lambda polygon: polygon.area()))
    lower, upper, reset = (db.Region(db.Box(*(um(value) for value in device["box"]))) for device in data["devices"])
    assert (lower - tie_well).is_empty() and (upper - tie_well).is_empty()
    assert (reset - (deep - nwell)).is_empty()


def test_deep_well_keeps_its_rules(flat):
    nwell, deep, psdm = region(flat, "nwell"), region(flat, "dnwell"), region(flat, "psdm")
    assert deep.count() == 1 and deep.is_box()
    assert deep.width_check(um(tech.rule("dnwell.2"))).is_empty()

    # nwell over the edge, nwell.5a outside and nwell.6 inside
    band = deep.sized(um(tech.rule("nwell.5a"))) - deep.sized(-um(tech.rule("nwell.6")))
    assert (band - nwell).is_empty()
    pocket = deep - nwell
    assert pocket.count() == 1
    assert (pocket.sized(um(tech.rule("nwell.6"))) - deep).is_empty()

    # nwell.7 to the in well, and no p+ implant across the deep well's edge (dnwell.5)
    tie_well = db.Region(min(nwell.each(), key=lambda polygon: polygon.area()))
    assert deep.separation_check(tie_well, um(tech.rule("nwell.7"))).is_empty()
    assert (deep.edges() & psdm).is_empty()


def test_top_dummy_row_keeps_an_n_tap_strip(flat, data):
    # The ring stands ROOM further up, out of LU.3 of the top dummy row, so a strip across the ring takes over
    diff_top = max(unit["y"] for unit in data["units"]) + data["parameters"]["w"]
    ring = next(ring for ring in data["rings"] if ring["kind"] == "nwell")
    bottom = diff_top + centroid.HEAD + centroid.HEAD_CLEAR
    strip = db.DBox(ring["box"][0], bottom, ring["box"][2], bottom + centroid.TAP_STRIP)
    taps = region(flat, "tap") & region(flat, "nsdm")
    assert (db.Region(strip.to_itype(tech.DBU)) - taps).is_empty()
    assert ring["box"][3] - ring["width"] - diff_top == pytest.approx(mirror_qfg.RING_INNER)


# Metal of the strip

def test_qfg_island_clears_capm_and_every_via2_clears_capm(flat):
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
    islands = met3.not_interacting(capm)
    assert holes.count() == 2
    assert (holes - islands.sized(um(tech.rule("m3.3d")))).is_empty()


def test_map_lists_the_devices_as_drawn(data, flat):
    devices = data["devices"]
    assert [(device["device"], device["w"], device["l"], device["nf"]) for device in devices] == [
        ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 20.0, 1), ("sky130_fd_pr__pfet_01v8_lvt", 0.42, 20.0, 1),
        ("sky130_fd_pr__nfet_01v8", 4.0, 0.15, 4)]
    assert [device["nets"] for device in devices] == [
        {"d": "tie", "g": "in", "s": "in", "b": "in"}, {"d": "qfg", "g": "in", "s": "tie", "b": "in"},
        {"d": "qfg", "g": "rst", "s": "in", "b": "in"}]
    drawn = sorted(tuple(round(value * tech.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))
                   for box in (polygon.bbox() for polygon in region(flat, "diff").each()))
    assert all(tuple(device["box"]) in drawn for device in devices)


def test_reset_fingers_share_their_drains_between_gates(flat, data):
    # Four gates of 1 by 0.15 um on one diffusion, with in at both ends, so the two drains on qfg lie inside
    diff = db.Region(db.Box(*(um(value) for value in data["devices"][2]["box"])))
    gates = sorted((diff & region(flat, "poly")).each(), key=lambda polygon: polygon.bbox().left)
    assert [(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates] == [(um(0.15), um(1.0))] * 4
    sides = sorted((diff - region(flat, "poly")).each(), key=lambda polygon: polygon.bbox().left)
    assert [polygon.bbox().width() for polygon in sides] == [um(0.29)] * 5

    # Each drain column reaches the met2 bar through a via and no source column does
    vias = region(flat, "via")
    on_via = [not (db.Region(polygon) & vias).is_empty() for polygon in sides]
    assert on_via == [False, True] * 2 + [False]


# Schematic

def subcircuit():
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    lines = plate_check.subcircuit_lines(NETLIST, "mirror_qfg")
    return {line.split()[0]: line.split() for line in lines}


def test_schematic_holds_the_tie_and_the_reset():
    devices = subcircuit()
    assert devices["XMT1"][1:6] == ["tie", "in", "in", "in", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["XMT2"][1:6] == ["qfg", "in", "tie", "in", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["XMR"][1:6] == ["qfg", "rst", "in", "in", "sky130_fd_pr__nfet_01v8"]
    assert {"W=4", "L=0.15", "nf=4"} <= set(devices["XMR"])
    assert mirror_qfg.RESET_W == 4.0 and mirror_qfg.RESET_L == 0.15 and mirror_qfg.RESET_NF == 4
    for name in ("XMT1", "XMT2", "XMR"):
        words = devices[name]
        assert all(any(word.startswith(f"{key}=") for word in words) for key in ("ad", "as", "pd", "ps"))
    assert sum(name.startswith("XM1") or name.startswith("XM2") for name in devices) == 8
    assert all("qfg" in devices[name][2] for name in devices if name.startswith(("XM1", "XM2")))
    copies = [word for words in devices.values() for word in words if word.startswith(("m=", "mult="))]
    assert copies and set(copies) == {"m=1", "mult=1"}


def test_plates_match_the_schematic_one_by_one(built):
    assert NETLIST.is_file(), f"{NETLIST} is missing; make netlist writes it"
    lines = plate_check.compare(NETLIST, built / "mirror_qfg.gds", "mirror_qfg")
    assert lines == ["PASS mirror_qfg: sky130_fd_pr__cap_mim_m3_1 plates 8 of 16.25 by 20 um, as in the schematic"]


def test_plate_check_fails_on_the_copy_without_a_plate():
    gds = ROOT / "tests/cases/check/mirror_qfg_plate_deleted.gds"
    assert gds.is_file(), f"{gds} is missing; make gds writes the cases"
    lines = plate_check.compare(NETLIST, gds, "mirror_qfg")
    assert lines == ["FAIL mirror_qfg plates: the schematic has 8 and the layout 7 plates of 16.25 by 20 um"]
