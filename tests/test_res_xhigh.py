import os
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo
from satprim import tech
from satprim.analysis import ngspice
from satprim.analysis.ngspice import SimulationError
from satprim.devices import res_xhigh
from refusals import WRONG_TYPES, refused

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/devices"
sys.path.insert(0, str(CASES))
import res_xhigh_cases as cases  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
LIMIT_PCT = 0.5


def region(resistor, name):
    layout = resistor.cell.layout()
    return db.Region(resistor.cell.begin_shapes_rec(geo.layer(layout, name))).merged()


def boxes(resistor, name):
    return sorted((shape.bbox().to_dtype(tech.DBU) for shape in region(resistor, name).each()), key=lambda box: (box.left, box.bottom))


# Geometry

@pytest.mark.parametrize("w, l, m", [(0.35, 0.51, 1), (0.69, 2.0, 1), (1.41, 5.0, 2), (2.85, 10.0, 1), (5.73, 100.0, 3)])
def test_markers_give_w_l_and_copies(w, l, m):
    resistor = res_xhigh.res_xhigh_po(geo.new_layout(), w, l, m)
    bodies = boxes(resistor, "poly_res")
    assert len(bodies) == m
    for body in bodies:
        assert body.width() == pytest.approx(w)
        assert body.height() == pytest.approx(l)
    assert (region(resistor, "poly_res") - region(resistor, "poly")).is_empty()


@pytest.mark.parametrize("w", sorted(tech.XHIGH_HEAD_LICONS))
def test_heads_hold_the_kit_licon_count(w):
    l = 2.0
    resistor = res_xhigh.res_xhigh_po(geo.new_layout(), w, l, 1)
    licons = boxes(resistor, "licon")
    slots = [box for box in licons if box.height() > 1.0]
    assert len(slots) == 2 * tech.XHIGH_HEAD_LICONS[w]
    for slot in slots:
        assert slot.width() == pytest.approx(tech.rule("licon.1b"))
        assert slot.height() == pytest.approx(tech.rule("licon.1c"))
        # each slot starts where the marker ends
        assert slot.bottom == pytest.approx(l) or slot.top == pytest.approx(0.0)
    assert (region(resistor, "licon") & region(resistor, "poly_res")).is_empty()

    # six mcons over every slot, which the bench limit's wiring estimate counts on
    mcons = region(resistor, "mcon")
    for slot in slots:
        over = mcons & db.Region(db.Box(slot.left / tech.DBU, (slot.bottom - 0.1) / tech.DBU, slot.right / tech.DBU,
                                        (slot.top + 0.1) / tech.DBU))
        assert over.count() == 6


def test_implants_enclose_every_copy():
    resistor = res_xhigh.res_xhigh_po(geo.new_layout(), 0.35, 0.51, 2)
    poly = region(resistor, "poly")
    urpm = boxes(resistor, "urpm")
    assert len(urpm) == 1 and urpm[0].width() >= tech.rule("urpm.1a") - 1e-9
    for layer, enclose in (("urpm", "rpm.3"), ("psdm", "rpm.4")):
        grown = poly.sized(round(tech.rule(enclose) / tech.DBU))
        assert (grown - region(resistor, layer)).is_empty()
    npc = boxes(resistor, "npc")
    assert len(npc) == 2
    assert npc[1].left - npc[0].right >= tech.rule("npc.2") - 1e-9


def test_tap_keeps_poly9_from_the_resistor():
    resistor = res_xhigh.res_xhigh_po(geo.new_layout(), 0.35, 0.51)
    tap, = boxes(resistor, "tap")
    poly = region(resistor, "poly").bbox().to_dtype(tech.DBU)
    assert poly.left - tap.right >= tech.rule("poly.9") - 1e-9


def test_terminals_are_labelled():
    resistor = res_xhigh.res_xhigh_po(geo.new_layout(), 1.41, 5.0, 2)
    res_xhigh.label_terminals(resistor)
    layout = resistor.cell.layout()
    texts = {shape.text.string for shape in resistor.cell.shapes(geo.layer(layout, "met1_label")).each()}
    assert texts == {"r0", "r1", "b"}
    assert resistor.terminals["r0"][1].center().y < 0 < 5.0 < resistor.terminals["r1"][1].center().y


def test_model_names_follow_the_width():
    assert res_xhigh.model_name(0.35) == "sky130_fd_pr__res_xhigh_po_0p35"
    assert res_xhigh.model_name(5.73) == "sky130_fd_pr__res_xhigh_po_5p73"


# Limits

@pytest.mark.parametrize("sizes, parameter, limit", [
    ({"l": 0.505}, "l", "below 0.51"),
    ({"l": 100.005}, "l", "above 100"),
    ({"l": 1.002}, "l", "off the 5 nm grid"),
    ({"w": 0.5}, "w", "0.35, 0.69, 1.41, 2.85 or 5.73 um"),
    ({"w": 0.345}, "w", "not a width"),
    ({"w": 5.735}, "w", "not a width"),
    ({"w": 0.352}, "w", "not a width"),
    ({"m": 0}, "m", "below 1"),
    ({"m": 17}, "m", "above 16"),
    ({"m": 1.5}, "m", "not a whole number"),
    ({"m": True}, "m", "not a whole number"),
] + [({"w": value}, "w", "not a width") for value in WRONG_TYPES]
  + [({"l": value}, "l", "not a length") for value in WRONG_TYPES])
def test_sizes_past_the_limits_are_refused(sizes, parameter, limit):
    given = {"w": 0.35, "l": 2.0, "m": 1, **sizes}
    refused(lambda **args: res_xhigh.res_xhigh_po(geo.new_layout(), **args), given, [parameter], limit)


@pytest.mark.parametrize("w, l, m", [(0.35, 0.51, 1), (5.73, 100.0, 16), (0.69, 0.515, 1)])
def test_sizes_at_the_limits_are_drawn(w, l, m):
    resistor = res_xhigh.res_xhigh_po(geo.new_layout(), w, l, m)
    assert len(boxes(resistor, "poly_res")) == m


def test_other_kit_is_refused():
    refused(lambda **args: res_xhigh.res_xhigh_po(geo.new_layout(), **args), {"w": 0.35, "l": 0.51, "kit": "nokit"},
            ["kit"])


# Test cells and bench

def test_cases_cover_the_limits():
    sizes = [(w, l, m) for _, w, l, m in cases.CELLS]
    assert (0.35, res_xhigh.L_MIN, 1) in sizes
    assert (5.73, res_xhigh.L_MAX, res_xhigh.M_MAX) in sizes
    assert {w for w, _, _ in sizes} == set(tech.XHIGH_HEAD_LICONS)


def test_committed_cases_are_current():
    for name, w, l, m in cases.CELLS:
        assert (CASES / f"{name}.spice").read_text() == cases.spice(name, w, l, m)
    assert (CASES / "tb_res.spice").read_text() == cases.bench(cases.CELLS)


def test_schematic_repeats_each_copy():
    text = cases.spice("cell", 1.41, 5.0, 3)
    devices = [line for line in text.splitlines() if line.startswith("XR")]
    assert len(devices) == 3 and all(" m=" not in line for line in devices)


def bench_errors(netlist):
    """Every res_error_pct that tb_res.spice prints with the cells taken from netlist."""
    body = ".param vdd=1.0\n" + ngspice.bench_body(CASES / "tb_res.spice", netlist)
    output = ngspice.run(ngspice.deck(body, include=[netlist]))
    values = [float(value) for value in re.findall(r"(?m)^res_error_pct = (\S+)", output)]
    if len(values) != len(cases.CELLS):
        raise SimulationError(f"the bench printed {len(values)} of {len(cases.CELLS)} figures")
    return values


def schematic_cells(folder, changed=None, garbled=None):
    """The cells' schematics in one file, one cell's l changed or one line garbled."""
    texts = []
    for name, w, l, m in cases.CELLS:
        text = cases.spice(name, w, changed[1] if changed and changed[0] == name else l, m)
        if garbled == name:
            text = text.replace(res_xhigh.model_name(w), "sky130_fd_pr__res_xhigh_po_0q35")
        texts.append(text)
    path = Path(folder, "cells.spice")
    path.write_text("\n".join(texts))
    return path


def test_bench_passes_the_drawn_sizes(tmp_path):
    errors = bench_errors(schematic_cells(tmp_path))
    assert max(errors) < 0.01


def test_bench_catches_one_grid_step_of_l(tmp_path):
    errors = bench_errors(schematic_cells(tmp_path, changed=("res_xhigh_w0p35_l0p51_m1", 0.515)))
    assert errors[0] > LIMIT_PCT
    assert max(errors[1:]) < LIMIT_PCT


def test_bench_fails_on_a_missing_cell(tmp_path):
    with pytest.raises(SimulationError):
        bench_errors(tmp_path / "none.spice")


def test_bench_fails_on_a_garbled_cell(tmp_path):
    with pytest.raises(SimulationError):
        bench_errors(schematic_cells(tmp_path, garbled="res_xhigh_w0p69_l2_m1"))


# Hand check of the kit's device, as the bench runs it at tt (27 C)

def kit_number(path, pattern):
    found = re.search(pattern, path.read_text(), re.M)
    assert found, f"{pattern} not found in {path}"
    return float(found[1])


def test_kit_resistance_against_hand_calculation():
    """R = rs * (l - dl) / (w - dw - crowding) + 2 rhead, each term at 27 C with its tc1 and tc2 from 25 C.

    From the kit's combined models: sw_sky130_fd_pr__res_xhigh_po_rs (parameters_res_nom.spice) and, in
    sky130_fd_pr__res_xhigh_po (models_resistors.spice), leff, weff, rhead0 and rbody0 with the models
    resbody and reshead. The sizes are those of the widest, shortest cell, where the heads weigh most.
    """
    name, w, l, m = "res_xhigh_w5p73_l0p51_m1", 5.73, 0.51, 1
    models = KIT / "models_resistors.spice"
    rs = kit_number(KIT / "parameters_res_nom.spice", r"^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{([\d.]+)\+")
    dl = kit_number(models, r"^\.param\s+leff = \{l-([\d.]+)\}")
    dw = kit_number(models, r"^\+ weff = \{w-([\d.]+)\+2\*sw_polycd\}")
    head = kit_number(models, r"^\+ rhead0 = \{([\d.]+)/\(weff-0\.0672\*max\(0\.69-w,0\)\+1\.41\)\}")
    assert "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}" in models.read_text()
    body_tc1 = kit_number(models, r"^\.model resbody r tc1 = \{(-[\d.e-]+)-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\}") - 5e-7 * rs
    body_tc2 = kit_number(models, r"^\.model resbody r .* tc2 = ([\d.e-]+) tnom = 25")
    head_tc1 = kit_number(models, r"^\.model reshead r tc1 = (-[\d.e-]+)")
    head_tc2 = kit_number(models, r"^\.model reshead r .* tc2 = (-[\d.e-]+) tnom = 25")

    width = w - dw - 0.0672 * max(0.69 - w, 0)
    warm = 27 - 25
    body = rs * (l - dl) / width * (1 + body_tc1 * warm + body_tc2 * warm ** 2)
    heads = 2 * head / (width + 1.41) * (1 + head_tc1 * warm + head_tc2 * warm ** 2)
    hand = (body + heads) / m
    assert 200 < hand < 230

    # The bench's own lines for this cell's kit device, and its drop
    index = [cell[0] for cell in cases.CELLS].index(name) + 1
    deck = (CASES / "tb_res.spice").read_text().splitlines()
    kept = [line for line in deck[1:] if line.split()[0] in ("Vdd", "Vlow", f"Vr{index}")
            or line.startswith(f"xr{index} ") or line.startswith(f"xr{index}_")]
    body_text = "\n".join([".param vdd=1.0", *kept, ".control", "op",
                           f"let r_kit = {cases.DROP} / i(vr{index})", "print r_kit", ".endc"])
    simulated = ngspice.simulate(body_text, ["r_kit"])["r_kit"]
    assert simulated == pytest.approx(hand, rel=0.01)
