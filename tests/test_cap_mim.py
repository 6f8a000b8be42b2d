import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo
from satprim import tech
from satprim.analysis import ngspice
from satprim.devices import cap_mim
from refusals import WRONG_TYPES, refused

CASES = Path(__file__).resolve().parent / "cases" / "devices"
sys.path.insert(0, str(CASES))
import cap_mim_cases  # noqa: E402

COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
MODEL_FILE = COMBINED / "models_capacitors.spice"
NOMINAL = COMBINED / "parameters_cap_nom.spice"


def region(device, name):
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(geo.layer(layout, name))).merged()


def um(value):
    return value / 1000


# Layout

@pytest.mark.parametrize("w, l, m", [(1.0, 1.0, 1), (1.0, 1.0, 4), (5.0, 8.0, 3), (2.005, 1.505, 2), (30.0, 1.0, 1)])
def test_plates_have_the_drawn_size(w, l, m):
    device = cap_mim.cap_mim_m3_1(geo.new_layout(), w, l, m)
    plates = region(device, "capm")
    assert plates.count() == m
    for plate in plates.each():
        box = plate.bbox().to_dtype(tech.DBU)
        assert box.width() == pytest.approx(w)
        assert box.height() == pytest.approx(l)


@pytest.mark.parametrize("w, l, m", [(1.0, 1.0, 1), (2.005, 1.505, 2), (5.0, 8.0, 3)])
def test_enclosures_hold_their_rules(w, l, m):
    device = cap_mim.cap_mim_m3_1(geo.new_layout(), w, l, m)
    plates, vias = region(device, "capm"), region(device, "via3")
    met3, met4 = region(device, "met3"), region(device, "met4")

    def inside(inner, outer, margin):
        return (inner.sized(int(round(margin / tech.DBU))) - outer).is_empty()

    assert vias.count() > 0
    assert inside(vias, plates, tech.rule("capm.4"))
    assert inside(vias, met4, tech.rule("m4.3"))
    assert inside(plates, met3, tech.rule("capm.3"))
    assert met3.count() == 1 and met4.count() == 1


def test_pins_are_labelled_on_their_plates():
    device = cap_mim.cap_mim_m3_1(geo.new_layout(), 2.0, 3.0, 2)
    layout = device.cell.layout()
    texts = {}
    for metal in ("met3", "met4"):
        for shape in device.cell.shapes(geo.layer(layout, f"{metal}_label")).each():
            texts[shape.text.string] = (metal, shape.text.trans.disp)
    assert set(texts) == {"c0", "c1"}
    assert texts["c0"][0] == "met4"
    assert texts["c1"][0] == "met3"
    # Magic puts a met3 label over capm on the top plate, so the bottom plate's label lies outside it
    point = texts["c1"][1]
    assert not region(device, "capm").interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))


def test_labels_can_be_left_off():
    device = cap_mim.cap_mim_m3_1(geo.new_layout(), 2.0, 3.0, labels=False)
    assert region(device, "met4_label").is_empty() and region(device, "met3_pin").is_empty()


# Limits

@pytest.mark.parametrize("sizes, parameter, limit", [
    ({"w": 0.995}, "w", "below 1 um, the narrowest capm (capm.1)"),
    ({"l": 0.995}, "l", "below 1 um, the narrowest capm (capm.1)"),
    ({"w": 30.005}, "w", "above 30 um"),
    ({"l": 30.005}, "l", "above 30 um"),
    ({"w": 1.002}, "w", "off the 5 nm grid"),
    ({"l": 2.003}, "l", "off the 5 nm grid"),
    ({"m": 0}, "m", "below 1"),
    ({"m": -1}, "m", "below 1"),
    ({"m": 17}, "m", "above 16"),
    ({"m": 1.5}, "m", "not a whole number"),
    ({"m": 2.0}, "m", "not a whole number"),
    ({"m": True}, "m", "not a whole number"),
    ({"m": None}, "m", "not a whole number"),
] + [({name: value}, name, "not a length") for name in ("w", "l") for value in WRONG_TYPES])
def test_sizes_past_the_limits_are_refused(sizes, parameter, limit):
    given = {"w": 1.0, "l": 1.0, "m": 1, **sizes}
    refused(lambda **args: cap_mim.cap_mim_m3_1(geo.new_layout(), **args), given, [parameter], limit)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (30.0, 30.0), (1.0, 30.0), (1.005, 29.995)])
@pytest.mark.parametrize("m", [1, tech.CAP_MIM_COPIES_MAX])
def test_sizes_at_the_limits_are_drawn(w, l, m):
    device = cap_mim.cap_mim_m3_1(geo.new_layout(), w, l, m)
    assert region(device, "capm").count() == m


def test_other_kit_is_refused():
    refused(lambda **args: cap_mim.cap_mim_m3_1(geo.new_layout(), **args), {"w": 2.0, "l": 2.0, "kit": "nokit"},
            ["kit"])


# Test cells and bench

def test_bench_prints_one_figure_per_cell():
    deck = cap_mim_cases.bench(cap_mim_cases.CELLS)
    assert deck.count('echo "cap_error_pct = ') == len(cap_mim_cases.CELLS)
    assert "set num_threads=1" in deck
    for name, w, l, m in cap_mim_cases.CELLS:
        assert re.search(rf"^x\S+ \S+ \S+ {name}$", deck, re.M)
        assert f"{cap_mim.MODEL} W={w:g} L={l:g} m={m}" in deck


def test_test_cells_cover_the_limits():
    sizes = {(w, l) for _, w, l, _ in cap_mim_cases.CELLS}
    low, high = tech.rule("capm.1"), tech.CAP_MIM_SIDE_MAX
    assert {(low, low), (high, high), (low, high), (high, low)} <= sizes
    assert any(m >= 2 for *_, m in cap_mim_cases.CELLS)


def test_test_cell_netlists_name_the_kit_device():
    text = cap_mim_cases.spice("cap_mim_w5_l8_m3", 5.0, 8.0, 3)
    assert text.startswith("* Generated by tests/cases/devices/cap_mim_cases.py; do not edit")
    assert ".subckt cap_mim_w5_l8_m3 c0 c1" in text
    assert "XC1 c0 c1 sky130_fd_pr__cap_mim_m3_1 W=5 L=8 m=3" in text


# Hand check against the kit's model

def kit_densities(model_file=MODEL_FILE, parameter_file=NOMINAL):
    """Area density (fF/um2) and side growth (um) of cap_mim_m3_1 at the nominal corner.

    The kit's model is C = sw_cap_mim_ca * (w + sw_cap_mim_dw) * (l + sw_cap_mim_dw), so its perimeter
    density is sw_cap_mim_ca * sw_cap_mim_dw / 2 (0.15 fF/um at 2 fF/um2 and 0.15 um).
    """
    model = Path(model_file).read_text()
    body = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)^\.ends", model)
    if not body:
        raise ValueError(f"{model_file} has no sky130_fd_pr__cap_mim_m3_1")
    text = re.sub(r"\s+", "", body[1])
    for form in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*"):
        if form not in text:
            raise ValueError(f"the kit's cap_mim_m3_1 no longer has the form {form}")

    parameters = Path(parameter_file).read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"(?m)^\.param\s+{name}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+\s*corner_factor\*", parameters)
        if not found:
            raise ValueError(f"{parameter_file} has no nominal value of {name}")
        values[name] = float(found[1])
    # The model reads sw_cap_mim_ca in F/um2 and sw_cap_mim_dw in m
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def hand_capacitance(w, l, m):
    """fF"""
    area, grow = kit_densities()
    perimeter = area * grow / 2
    return m * (area * w * l + perimeter * 2 * (w + l) + area * grow ** 2)


def test_kit_densities_are_read():
    area, grow = kit_densities()
    assert area == pytest.approx(2.0)
    assert grow == pytest.approx(0.15)


def test_garbled_model_is_refused(tmp_path):
    model = tmp_path / "models_capacitors.spice"
    model.write_text(MODEL_FILE.read_text().replace("sw_cap_mim_ca*wc*lc", "sw_cap_mim_ca*wc"))
    with pytest.raises(ValueError, match="form"):
        kit_densities(model_file=model)
    parameters = tmp_path / "parameters_cap_nom.spice"
    parameters.write_text(re.sub(r"(?m)^\.param sw_cap_mim_dw.*$", ".param sw_cap_mim_dw = {oops}", NOMINAL.read_text()))
    with pytest.raises(ValueError, match="sw_cap_mim_dw"):
        kit_densities(parameter_file=parameters)


def test_missing_model_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit_densities(model_file=tmp_path / "none.spice")


def test_missing_figure_is_refused():
    with pytest.raises(ngspice.SimulationError, match="cap_ff"):
        ngspice.figures("cap_error_pct = 1.0\n", ["cap_ff"])


def test_bench_measurement_on_the_kit_device_matches_the_hand_value():
    w, l, m = 5.0, 8.0, 3
    frequency = cap_mim_cases.FREQUENCY
    lines = cap_mim_cases.measure_lines("r", f"{cap_mim.MODEL} W={w:g} L={l:g} m={m}")
    body = "\n".join(lines + [".control", f"ac lin 1 {frequency:g} {frequency:g}",
                              f"let cap_ff = 1e15 * mag(i(vbr)) / (2 * pi * {frequency:g})",
                              'echo "cap_ff = $&cap_ff"', ".endc"])
    measured = ngspice.simulate(body, ["cap_ff"], corner="tt")["cap_ff"]

    # 3 * 2 fF/um2 * 5.15 um * 8.15 um = 251.8 fF
    expected = hand_capacitance(w, l, m)
    assert expected == pytest.approx(251.835, rel=1e-4)
    assert measured == pytest.approx(expected, rel=0.01)


# Lower bound of the capacitance row, against a plate drawn short

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
SHORT = 0.13


def cap_match_row():
    rows = [row for row in tomllib.loads((ROOT / "signoff/devices.toml").read_text())["spec"]
            if row["name"] == "cap_match"]
    assert len(rows) == 1
    return rows[0]


def shorten_plates(device, length):
    """Deliberate test bug: every capm plate of a drawn cell cut back from the top by length (um).

    The via3 array keeps its place, 70 nm inside the cut plate at 1 by 1 um.
    """
    layout = device.cell.layout()
    shapes = device.cell.shapes(geo.layer(layout, "capm"))
    plates = [shape.dbox for shape in shapes.each()]
    shapes.clear()
    for plate in plates:
        shapes.insert(db.DBox(plate.left, plate.bottom, plate.right, round(plate.top - length, 3)))


def extract(folder, cells):
    """Magic's extraction of each (name, w, l, m, short) through signoff extract; returns the netlist paths."""
    for name, w, l, m, short in cells:
        layout = geo.new_layout()
        device = cap_mim.cap_mim_m3_1(layout, w, l, m, name=name)
        if short:
            shorten_plates(device, short)
        layout.write(str(folder / f"{name}.gds"))
        # The schematic follows the layout, as a generator that draws and writes one wrong size would
        (folder / f"{name}.spice").write_text(cap_mim_cases.spice(name, w, round(l - short, 3), m))
    config = folder / "cap_short_plate.toml"
    config.write_text("\n".join([
        'include = "signoff/devices.limits.toml"',
        "[library]",
        f"cells = [{', '.join(repr(name) for name, *_ in cells)}]",
        f'layout = "{folder}/{{cell}}.gds"',
        f'schematic = "{folder}/{{cell}}.spice"',
        'parasitics = "c"',
        *[f'[[cell]]\nname = "{name}"\nports = "c0 c1"' for name, *_ in cells], ""]))
    done = subprocess.run(["signoff", "extract", str(config), *[name for name, *_ in cells]], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: EXTRACTED / f"{name}.spice" for name, *_ in cells}


def bench_error(name, w, l, m, netlist, fet, wiring, folder):
    """The cap bench's figure for one extracted cell against the kit's device at w, l and m."""
    deck = folder / f"tb_{name}.spice"
    deck.write_text(cap_mim_cases.bench([(name, w, l, m)]))
    lines = [f"* {name} at {fet}, cap {wiring}", *ngspice.crossed_section(ngspice.library(), fet, wiring, wiring),
             f".include \"{netlist}\"", ngspice.bench_body(deck, netlist), ".end", ""]
    values = re.findall(r"(?m)^cap_error_pct = (\S+)", ngspice.run("\n".join(lines)))
    assert len(values) == 1
    return float(values[0])


def test_short_plate_fails_the_lower_bound(tmp_path):
    row = cap_match_row()
    cells = [("cap_check_w1_l1_m16", 1.0, 1.0, 16, 0.0), ("cap_short_w1_l1_m16", 1.0, 1.0, 16, SHORT)]
    netlists = extract(tmp_path, cells)
    assert "l=0.87" in netlists["cap_short_w1_l1_m16"].read_text()

    # ff with low capacitance reads highest and ss with high capacitance lowest
    for fet, wiring in (("ff", "low"), ("ss", "high")):
        drawn = bench_error("cap_check_w1_l1_m16", 1.0, 1.0, 16, netlists["cap_check_w1_l1_m16"], fet, wiring, tmp_path)
        short = bench_error("cap_short_w1_l1_m16", 1.0, 1.0, 16, netlists["cap_short_w1_l1_m16"], fet, wiring, tmp_path)
        assert row["min"] < drawn < row["max"]
        assert short < row["min"]
        # The same plate passed the old row of |error| at most 10 %
        assert abs(short) < row["max"]
