import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo
from satprim.analysis import ngspice
from satprim.check import mim_array as check
from satprim.devices import cap_mim
from satprim.matching import mim_array
from refusals import WRONG_TYPES, refused

from test_cap_mim import hand_capacitance

CASES = Path(__file__).resolve().parent / "cases" / "matching"
sys.path.insert(0, str(CASES))
import mim_array_cases  # noqa: E402


def draw(w=5.0, l=5.0, ratio="1:1", name="mim"):
    layout = geo.new_layout()
    cell, data = mim_array.mim_array(layout, name, w, l, ratio)
    return layout, cell, data


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(geo.layer(layout, name))).merged()


def recovered(layout, cell):
    """Each capm of the drawing with the device that the layout check reads from its nets."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(-1, True)
    return check.recover_units(flat, top, check.Plates(flat, top))


# Drawing

@pytest.mark.parametrize("ratio, rows", [("1:1", ["DDDDDD", "DABBAD", "DBAABD", "DDDDDD"]),
                                         ("1:4", ["DDDDDDD", "DBBABBD", "DBBABBD", "DDDDDDD"])])
def test_units_stand_in_the_table_pattern_with_a_dummy_ring(ratio, rows):
    layout, cell, data = draw(1.0, 1.0, ratio)
    assert region(layout, cell, "capm").count() == len(rows) * len(rows[0])
    letters = {(unit["row"], unit["column"]): unit["device"] for unit in data["units"]}
    assert ["".join(letters[(row, column)] for column in range(len(rows[0]))) for row in range(len(rows))] == rows


@pytest.mark.parametrize("ratio", ["1:1", "1:4"])
def test_every_unit_is_on_its_plates(ratio):
    layout, cell, data = draw(2.0, 3.0, ratio)
    units = recovered(layout, cell)
    assert len(units) == len(data["units"])
    found = {(round(unit.box.left * layout.dbu, 3), round(unit.box.bottom * layout.dbu, 3)): unit.device for unit in units}
    for entry in data["units"]:
        assert found[(entry["x"], entry["y"])] == entry["device"]


def test_units_are_equal_kit_sized_plates():
    layout, cell, _ = draw(2.005, 1.505, "1:4")
    sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in region(layout, cell, "capm").each())}
    assert sizes == {(2005, 1505)}


def test_map_names_generator_cell_ratio_and_parameters():
    _, _, data = draw(5.0, 5.0, "1:4", name="mim14")
    assert data["version"] == 1 and data["generator"] == "satprim.matching.mim_array"
    assert data["cell"] == "mim14" and data["ratio"] == "1:4"
    assert data["parameters"]["w"] == 5.0 and data["parameters"]["l"] == 5.0
    assert data["parameters"]["unit_pitch"] == 6.5
    assert data["parameters"]["ports"] == ["a", "b", "bot"]


def test_ports_are_labelled_on_their_metals():
    layout, cell, _ = draw()
    texts = {}
    for metal in ("met3", "met4"):
        for shape in cell.shapes(geo.layer(layout, f"{metal}_label")).each():
            texts[shape.text.string] = metal
    assert texts == {"a": "met4", "b": "met4", "bot": "met3"}


def test_one_to_one_routing_of_b_is_that_of_a_turned_half_round():
    layout, cell, _ = draw(1.0, 1.0, "1:1")
    flat = db.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell("flat")
    top.copy_tree(cell)
    top.flatten(-1, True)
    plates = check.Plates(flat, top)
    met4 = region(flat, top, "met4")
    nets = {"a": db.Region(), "b": db.Region()}
    for polygon in met4.each():
        name = plates.name(plates.met4, next(polygon.each_point_hull()))
        if name in nets:
            nets[name].insert(polygon)
    box = region(flat, top, "capm").bbox()
    turn = db.Trans(db.Trans.R180, db.Vector(box.left + box.right, box.bottom + box.top))
    assert not nets["a"].is_empty()
    assert (nets["a"].transformed(turn) ^ nets["b"]).is_empty()


# Limits

def array(**given):
    return mim_array.mim_array(geo.new_layout(), "mim", **given)


@pytest.mark.parametrize("sizes, parameter, limit", [
    ({"w": 0.995}, "w", "below 1 um, the narrowest capm (capm.1)"),
    ({"l": 0.995, "ratio": "1:4"}, "l", "below 1 um, the narrowest capm (capm.1)"),
    ({"w": 30.005}, "w", "above 30 um"),
    ({"l": 30.005, "ratio": "1:4"}, "l", "above 30 um"),
    ({"w": 1.002}, "w", "off the 5 nm grid"),
    ({"l": 1.002}, "l", "off the 5 nm grid"),
    ({"ratio": "1:2"}, "ratio", "'1:1' or '1:4'"),
    ({"ratio": "4:1"}, "ratio", "'1:1' or '1:4'"),
    ({"ratio": None}, "ratio", "'1:1' or '1:4'"),
    ({"ratio": ["1:1"]}, "ratio", "'1:1' or '1:4'"),
    ({"kit": "nokit"}, "kit", "'sky130'"),
] + [({name: value}, name, "not a length") for name in ("w", "l") for value in WRONG_TYPES])
def test_sizes_and_ratios_past_the_limits_are_refused(sizes, parameter, limit):
    refused(array, {"w": 1.0, "l": 1.0, "ratio": "1:1", **sizes}, [parameter], limit)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (30.0, 30.0), (1.0, 30.0), (30.0, 1.0), (1.005, 29.995)])
@pytest.mark.parametrize("ratio", ["1:1", "1:4"])
def test_sizes_at_the_limits_are_drawn(w, l, ratio):
    layout, cell, _ = draw(w, l, ratio)
    assert region(layout, cell, "capm").count() == (24 if ratio == "1:1" else 28)


def test_test_cells_reach_the_corners_of_the_limits_at_both_ratios():
    sizes = {(w, l, ratio) for _, w, l, ratio in mim_array_cases.CELLS}
    for ratio in ("1:1", "1:4"):
        assert {(1.0, 1.0, ratio), (30.0, 30.0, ratio), (5.0, 5.0, ratio)} <= sizes
    assert (1.0, 30.0, "1:1") in sizes and (30.0, 1.0, "1:4") in sizes


# Test cells and bench

def test_test_cell_netlists_hold_one_kit_device_per_active_unit():
    text = mim_array_cases.spice("mim14_w5_l5", 5.0, 5.0, "1:4")
    assert text.startswith("* Generated by tests/cases/matching/generate.py (mim_array_cases.py); do not edit")
    assert ".subckt mim14_w5_l5 a b bot" in text
    assert text.count(f"a bot {cap_mim.MODEL} W=5 L=5 m=1") == 2
    assert text.count(f"b bot {cap_mim.MODEL} W=5 L=5 m=1") == 8


def test_bench_prints_one_figure_per_cell_under_its_ratio():
    deck = mim_array_cases.bench(mim_array_cases.CELLS)
    assert "set num_threads=1" in deck
    for ratio, label in (("1:1", "1to1"), ("1:4", "1to4")):
        count = sum(1 for *_, each in mim_array_cases.CELLS if each == ratio)
        assert deck.count(f'echo "mim_ratio_error_{label}_pct = ') == count
    assert "/ 4 - 1)" in deck and "/ 1 - 1)" in deck


def test_missing_figure_is_refused():
    with pytest.raises(ngspice.SimulationError, match="mim_ratio_error_1to4_pct"):
        ngspice.figures("mim_ratio_error_1to1_pct = 0.01\n", ["mim_ratio_error_1to4_pct"])


# Hand check against the kit's densities

def test_one_to_one_capacitance_matches_the_kit_densities():
    """C_A and C_B of the 5 x 5 um test cell, from its netlist, against the hand figure from the drawn plates."""
    name, w, l, ratio = "mim11_w5_l5", 5.0, 5.0, "1:1"
    layout, cell, _ = draw(w, l, ratio, name=name)
    units = recovered(layout, cell)
    plates = {device: [unit.box for unit in units if unit.device == device] for device in "AB"}
    assert len(plates["A"]) == len(plates["B"]) == 4

    # Each drawn plate is 5 x 5 um, so the kit's model gives 2 fF/um2 * 5.15 um * 5.15 um = 53.045 fF a unit
    drawn = {device: sum(hand_capacitance(box.width() * layout.dbu, box.height() * layout.dbu, 1) for box in boxes)
             for device, boxes in plates.items()}
    assert drawn["A"] == pytest.approx(4 * 53.045, rel=1e-4)

    frequency = mim_array_cases.FREQUENCY
    body = [mim_array_cases.spice(name, w, l, ratio).split("\n", 1)[1]]
    body += mim_array_cases.measure_lines(1, name)
    body += [".control", f"ac lin 1 {frequency:g} {frequency:g}",
             f"let cap_a_ff = 1e15 * mag(i(vbot1a)) / (2 * pi * {frequency:g})",
             f"let cap_b_ff = 1e15 * mag(i(vbot1b)) / (2 * pi * {frequency:g})",
             'echo "cap_a_ff = $&cap_a_ff"', 'echo "cap_b_ff = $&cap_b_ff"', ".endc"]
    measured = ngspice.simulate("\n".join(body), ["cap_a_ff", "cap_b_ff"], corner="tt")
    assert measured["cap_a_ff"] == pytest.approx(drawn["A"], rel=0.01)
    assert measured["cap_b_ff"] == pytest.approx(drawn["B"], rel=0.01)
