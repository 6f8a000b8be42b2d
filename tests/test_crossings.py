"""Wiring scaling, kit factors, verdicts and deck composition of the corner crossings, without a sign-off run."""

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from satprim import tech
from satprim.analysis import crossings, ngspice
from satprim.analysis.crossings import Cell, CrossingError, Entry

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures/crossings"

GD_LAYERS = ["li1", "met1", "met2", "licon", "mcon", "via1"]
FG_LAYERS = ["li1", "met1", "met2", "met3", "met4", "licon", "mcon", "via1", "via2", "via3"]

EXTRACTED = """* cell, extracted
.subckt cell a b
R1 a n1 3k
r2 n1 b 4.5Meg
R3 a b 100
C1 a 0 1.2f
c2 b 0 2e-15
X1 a b n1 0 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
M1 a b 0 0 nmos w=1u l=1u
.ends cell
"""

# A bench that sets its own supply, as ours do, and prints it back
SUPPLY_BENCH = """* supply read back
xdut vdd 0 in out mirror_gd
Vdd vdd 0 {vdd}
Iin in 0 10u
Vout out 0 0.4
.param vdd=1.0
.control
op
let supply_v = v(vdd)
print supply_v
.endc
.end
"""

STAND_IN = """.subckt mirror_gd vdd vss in out
Rin vdd in 50k
Rout vdd out 40k
.ends
"""


def value(line):
    return crossings.spice_value(line.split()[3])


def fixture_entries(layers):
    return crossings.read_rule_decks(FIXTURES, layers) + crossings.read_magic_tech(FIXTURES / "sky130A.tech", layers)


def draw(path, name, layers):
    """A GDS whose top cell holds one box on each layer, half of them in a child cell, and a label."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top, child = layout.create_cell(name), layout.create_cell(f"{name}_unit")
    for number, layer in enumerate(layers):
        where = top if number % 2 else child
        gds = tech.LAYERS[layer] if isinstance(layer, str) else layer
        where.shapes(layout.layer(*gds)).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    top.shapes(layout.layer(*tech.LAYERS["met1_label"])).insert(db.Text("in", 0, 0))
    layout.write(str(path))
    return path


# Wiring scaling

def test_scaling_multiplies_r_and_c_only():
    scaled, counts = crossings.scale_wiring(EXTRACTED, 2.0, 0.5)
    lines = {line.split()[0]: line for line in scaled.splitlines() if line and line[0] not in "*."}
    assert counts == {"r": 3, "c": 2}
    assert value(lines["R1"]) == pytest.approx(6e3)
    assert value(lines["r2"]) == pytest.approx(9e6)
    assert value(lines["R3"]) == pytest.approx(200)
    assert value(lines["C1"]) == pytest.approx(0.6e-15)
    assert value(lines["c2"]) == pytest.approx(1e-15)
    for name in ("X1", "M1"):
        assert lines[name] in EXTRACTED.splitlines()


@pytest.mark.parametrize("line", ["R4 a b 1.2.3k", "C3 a 0 {cval}", "R5 a b 3x", "R6 a b"])
def test_garbled_value_fails(line):
    with pytest.raises(CrossingError):
        crossings.scale_wiring(EXTRACTED.replace(".ends cell", f"{line}\n.ends cell"), 2.0, 0.5)


# Kit factors

def test_factors_from_fixture_copies():
    entries = fixture_entries(GD_LAYERS)
    factors = crossings.wiring_factors(entries, GD_LAYERS)
    # mcon and via1 spread further than any wire, and met2 over met1 further than any rule deck entry
    assert factors["low"]["R"][0] == pytest.approx(1600 / 9300)
    assert factors["high"]["R"][0] == pytest.approx(15000 / 4500)
    assert factors["low"]["C"][0] == pytest.approx(80.4 / 133.86)
    assert factors["high"]["C"][0] == pytest.approx(313.0 / 133.86)
    assert {entry.layer for entry in entries} == {"li1", "met1", "met2", "licon", "mcon", "via1"}


def test_rule_deck_wire_ratios():
    entries = crossings.read_rule_decks(FIXTURES, ["li1"])
    li1 = [entry for entry in entries if entry.layer == "li1" and entry.quantity == "R"]
    assert min(entry.ratio("min") for entry in li1) == pytest.approx(0.0623886 / 0.0760547)
    assert max(entry.ratio("max") for entry in li1) == pytest.approx(0.10101 / 0.0760547)


def test_missing_rule_deck_fails(tmp_path):
    for corner in ("min", "max"):
        name = crossings.RULE_DECK.format(corner=corner)
        shutil.copy(FIXTURES / name, tmp_path / name)
    with pytest.raises(CrossingError, match="no RC rule deck"):
        crossings.read_rule_decks(tmp_path, GD_LAYERS)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="no Magic tech file"):
        crossings.read_magic_tech(tmp_path / "sky130A.tech", GD_LAYERS)


def test_layer_missing_from_rule_decks_fails(tmp_path):
    for corner in ("min", "nom", "max"):
        name = crossings.RULE_DECK.format(corner=corner)
        text = (FIXTURES / name).read_text()
        (tmp_path / name).write_text(text[:text.index("Metal 3 RESOVER")])
    with pytest.raises(CrossingError, match="met2"):
        crossings.read_rule_decks(tmp_path, GD_LAYERS)


def test_contact_missing_from_tech_file_fails(tmp_path):
    lines = (FIXTURES / "sky130A.tech").read_text().splitlines()
    path = tmp_path / "sky130A.tech"
    path.write_text("\n".join(line for line in lines if "contact m2c" not in line) + "\n")
    with pytest.raises(CrossingError, match="via1"):
        crossings.read_magic_tech(path, GD_LAYERS)


def test_fg_layers_from_fixture_copies():
    entries = fixture_entries(FG_LAYERS)
    factors = crossings.wiring_factors(entries, FG_LAYERS)
    # via2 and via3 spread further than mcon, met4's sidewall further than met2 over met1
    assert factors["low"]["R"][0] == pytest.approx(500 / 3410)
    assert factors["low"]["R"][1].layer in ("via2", "via3")
    assert factors["high"]["R"][0] == pytest.approx(15000 / 4500)
    assert factors["low"]["C"][0] == pytest.approx(53.7 / 94.0)
    assert factors["low"]["C"][1].layer == "met4"
    assert factors["high"]["C"][0] == pytest.approx(0.00060575 / 0.000197669)
    assert factors["high"]["C"][1].layer == "met3"
    # the via3 on a MIM top plate is read with via3
    assert any(entry.layer == "via3" and entry.where == "contact mimcc" for entry in entries)


def test_gd_factors_ignore_the_layers_it_does_not_draw():
    factors = crossings.wiring_factors(fixture_entries(FG_LAYERS), GD_LAYERS)
    assert factors["low"]["R"][0] == pytest.approx(1600 / 9300)
    assert factors["low"]["C"][0] == pytest.approx(80.4 / 133.86)


def test_layer_of_a_cell_missing_from_rule_decks_fails(tmp_path):
    for corner in ("min", "nom", "max"):
        name = crossings.RULE_DECK.format(corner=corner)
        text = (FIXTURES / name).read_text()
        (tmp_path / name).write_text(text[:text.index("Metal 5 RESOVER")])
    assert crossings.read_rule_decks(tmp_path, GD_LAYERS)
    with pytest.raises(CrossingError, match="met4"):
        crossings.read_rule_decks(tmp_path, FG_LAYERS)


def test_contact_of_a_cell_missing_from_tech_file_fails(tmp_path):
    lines = (FIXTURES / "sky130A.tech").read_text().splitlines()
    path = tmp_path / "sky130A.tech"
    path.write_text("\n".join(line for line in lines if "contact m3c" not in line) + "\n")
    assert crossings.read_magic_tech(path, GD_LAYERS)
    with pytest.raises(CrossingError, match="via2"):
        crossings.read_magic_tech(path, FG_LAYERS)


def entry(layer, quantity, low, high):
    return Entry("test", layer, quantity, f"{layer} {low} {high}", {"min": low, "nom": 1.0, "max": high})


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_factor_over_the_cell_layers(reverse):
    entries = [entry("met1", "R", 0.8, 1.2), entry("via2", "R", 0.15, 2.3),
               entry("met1", "C", 0.7, 2.5), entry("met3", "C", 0.6, 3.1),
               # more extreme than any, on a layer that the cell does not draw
               entry("met4", "R", 0.01, 9.0), entry("met4", "C", 0.01, 9.0)]
    if reverse:
        entries.reverse()
    factors = crossings.wiring_factors(entries, ["met1", "met3", "via2"])
    assert factors["low"]["R"][0] == 0.15 and factors["low"]["R"][1].layer == "via2"
    assert factors["high"]["R"][0] == 2.3 and factors["high"]["R"][1].layer == "via2"
    assert factors["low"]["C"][0] == 0.6 and factors["low"]["C"][1].layer == "met3"
    assert factors["high"]["C"][0] == 3.1 and factors["high"]["C"][1].layer == "met3"


def test_no_entry_of_the_cell_layers_fails():
    with pytest.raises(CrossingError, match="no C entry"):
        crossings.wiring_factors([entry("via2", "R", 0.15, 2.3)], ["via2"])


# Layers of a cell

def test_layers_read_from_the_gds(tmp_path):
    gd = draw(tmp_path / "gd.gds", "cell", ["nwell", "diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2",
                                            "met1_pin", "prbndry"])
    assert crossings.drawn_layers(gd, "cell") == GD_LAYERS
    fg = draw(tmp_path / "fg.gds", "cell", ["nwell", "diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2",
                                            "via2", "met3", "capm", "via3", "met4", "met4_pin"])
    assert crossings.drawn_layers(fg, "cell") == FG_LAYERS


def test_layer_outside_the_table_fails(tmp_path, monkeypatch):
    # met5 is no layer of satprim.tech
    path = draw(tmp_path / "met5.gds", "cell", ["li1", (72, 20)])
    with pytest.raises(CrossingError, match="72/20"):
        crossings.drawn_layers(path, "cell")
    # a layer of satprim.tech that the wiring table lacks
    monkeypatch.setitem(tech.LAYERS, "met5", (72, 20))
    with pytest.raises(CrossingError, match="met5 .72/20., which the wiring table"):
        crossings.drawn_layers(path, "cell")


def test_gds_without_the_cell_or_wiring_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", "cell", ["nwell", "diff", "poly"])
    with pytest.raises(CrossingError, match="no wiring layer"):
        crossings.drawn_layers(path, "cell")
    with pytest.raises(CrossingError, match="holds no cell other"):
        crossings.drawn_layers(path, "other")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "cell.gds"
    path.write_bytes(b"not a GDS file at all")
    with pytest.raises(CrossingError, match="cannot read"):
        crossings.drawn_layers(path, "cell")


def test_layout_path_from_the_configuration(tmp_path):
    (tmp_path / "a.gds").write_bytes(b"")
    (tmp_path / "own.gds").write_bytes(b"")
    config = {"library": {"layout": "{cell}.gds"}, "cell": [{"name": "b", "layout": "own.gds"}]}
    assert crossings.layout_path(config, "a", tmp_path) == tmp_path / "a.gds"
    assert crossings.layout_path(config, "b", tmp_path) == tmp_path / "own.gds"
    with pytest.raises(CrossingError, match="no layout at"):
        crossings.layout_path(config, "c", tmp_path)
    with pytest.raises(CrossingError, match="names no layout"):
        crossings.layout_path({"library": {}}, "a", tmp_path)
    with pytest.raises(CrossingError, match="not a GDS"):
        crossings.layout_path({"library": {"layout": "{cell}.mag"}}, "a", tmp_path)


# The table of cells

def test_unknown_cell_fails(capsys):
    with pytest.raises(CrossingError, match="no cell nocell"):
        crossings.pick(["mirror_gd", "nocell"])
    assert crossings.main(["nocell"]) == 1
    assert "no cell nocell" in capsys.readouterr().err
    assert crossings.main(["--list", "nocell"]) == 1


def test_cells_picked_and_listed(capsys):
    assert [cell.name for cell in crossings.pick()] == ["mirror_gd", "mirror_fg", "mirror_qfg", "mirror_bd",
                                                        "mirror_bdqfg", "comparator"]
    assert [cell.name for cell in crossings.pick(["mirror_fg"])] == ["mirror_fg"]
    assert crossings.main(["--list"]) == 0
    assert capsys.readouterr().out.splitlines() == ["mirror_gd signoff/mirror_gd.toml",
                                                    "mirror_fg signoff/mirror_fg.toml",
                                                    "mirror_qfg signoff/mirror_qfg.toml",
                                                    "mirror_bd signoff/mirror_bd.toml",
                                                    "mirror_bdqfg signoff/mirror_bdqfg.toml",
                                                    "comparator signoff/comparator.toml"]


@pytest.mark.parametrize("cell", crossings.CELLS, ids=lambda cell: cell.name)
def test_rows_of_each_cell_in_its_configuration(cell):
    config = crossings.read_config(ROOT / cell.config)
    names = {bench.get("name") for bench in config.get("bench", [])}
    for bench, required in cell.benches.items():
        assert bench in names
        rows = {row["name"] for row in crossings.bench_rows(config, bench, required)}
        assert set(required) <= rows


CONFIG = """
[library]
layout = "{cell}.gds"

[[bench]]
name = "dc"
deck = "tb_{name}.spice"

[[spec]]
name = "copy_error"
figure = "dc.copy_error_pct"
max = 3
"""


def listed(tmp_path, name, deck=True, extracted=True, layout=True):
    """A cell of the table whose configuration, deck, extraction and GDS lie in tmp_path, each left out on request."""
    (tmp_path / f"{name}.toml").write_text(CONFIG.replace("{name}", name))
    if deck:
        (tmp_path / f"tb_{name}.spice").write_text(SUPPLY_BENCH)
    if extracted:
        (tmp_path / f"{name}.spice").write_text(EXTRACTED)
    if layout:
        draw(tmp_path / f"{name}.gds", name, ["li1", "met1"])
    return Cell(name, Path(f"{name}.toml"), Path(f"{name}.spice"), {"dc": ("copy_error",)}, "a test cell")


def test_prepared_cell(tmp_path):
    prepared = crossings.prepare(listed(tmp_path, "whole"), tmp_path)
    assert prepared["layers"] == ["li1", "met1"]
    assert prepared["extracted"] == tmp_path / "whole.spice"


@pytest.mark.parametrize("missing, message", [("deck", "no deck at"), ("extracted", "no extracted netlist"),
                                              ("layout", "no layout at")])
def test_missing_file_of_a_listed_cell_fails(tmp_path, missing, message):
    whole = listed(tmp_path, "whole")
    broken = listed(tmp_path, "broken", **{missing: False})
    # every cell is checked before the first simulation, so the whole cell cannot run and hide the other
    with pytest.raises(CrossingError, match=f"broken: .*{message}"):
        crossings.run([whole, broken], output=tmp_path / "out", root=tmp_path)
    assert not (tmp_path / "out").exists()


def test_garbled_configuration_fails(tmp_path):
    cell = listed(tmp_path, "cell")
    (tmp_path / "cell.toml").write_text("[[bench]\nname = dc\n")
    with pytest.raises(CrossingError, match="cell: .*cell.toml"):
        crossings.prepare(cell, tmp_path)


def test_missing_row_of_a_listed_cell_fails(tmp_path):
    cell = listed(tmp_path, "cell")
    cell = Cell(cell.name, cell.config, cell.extracted, {"dc": ("copy_error", "supply_current")}, cell.about)
    with pytest.raises(CrossingError, match="cell: bench dc: no row supply_current"):
        crossings.prepare(cell, tmp_path)


# Document

def report_of(cell, layers, entries, lines):
    return {"cell": cell, "layers": layers, "factors": crossings.wiring_factors(entries, layers),
            "counts": {"r": 12, "c": 5}, "extracted": ROOT / cell.extracted,
            "results": {crossing.name: lines for crossing in crossings.CROSSINGS}}


def test_both_cells_rendered():
    gd, fg = crossings.CELLS[:2]
    entries = [entry("met1", "R", 0.84, 1.16), entry("met1", "C", 0.68, 2.53), entry("via1", "R", 0.44, 3.33),
               entry("met3", "C", 0.57, 3.06), entry("via2", "R", 0.15, 2.35)]
    row = {"name": "copy_error", "figure": "dc.copy_error_pct", "max": 3, "unit": "%"}
    stretch = dict(row, stretch=True)
    gd_lines = [("dc", "copy_error_pct", 2.5, row, "met"), ("dc", "rin_kohm", 7.8, None, None)]
    fg_lines = [("dc", "copy_error_pct", 3.25, stretch, "missed")]
    text = crossings.render({"entries": entries, "cells": [
        report_of(gd, ["met1", "via1"], entries, gd_lines),
        report_of(fg, ["met1", "met3", "via1", "via2"], entries, fg_lines)]})

    gd_part = text[text.index("## mirror_gd"):text.index("## mirror_fg")]
    fg_part = text[text.index("## mirror_fg"):]
    assert "| mirror_gd | `signoff/mirror_gd.toml` | `dc`, `sink` | yes |" in text
    assert "| mirror_fg | `signoff/mirror_fg.toml` | `dc`, `sink` | yes |" in text
    assert "by 0.440 (R) and 0.680 (C), and the high side by 3.330 and 2.530" in gd_part
    assert "| dc | copy_error_pct | 2.5 | copy_error | at most 3 % | met |" in gd_part
    assert "Every judged figure of `mirror_gd` meets its row at every crossing." in gd_part
    assert "by 0.150 (R) and 0.570 (C), and the high side by 3.330 and 3.060" in fg_part
    assert "`met1` and `met3`, with the contacts `via1` and `via2`" in fg_part
    assert "| dc | copy_error_pct | 3.25 | copy_error | at most 3 %, stretch | **missed** |" in fg_part
    for crossing in crossings.CROSSINGS:
        assert f"### mirror_gd at {crossing.name}" in gd_part
        assert f"- copy_error_pct of bench dc at {crossing.name} is 3.25 %, against at most 3 %, stretch" in fg_part


def test_cell_not_run_is_named():
    gd = crossings.CELLS[0]
    entries = [entry("met1", "R", 0.84, 1.16), entry("met1", "C", 0.68, 2.53)]
    text = crossings.render({"entries": entries, "cells": [report_of(gd, ["met1"], entries, [])]})
    assert "| mirror_fg | `signoff/mirror_fg.toml` | `dc`, `sink` | no |" in text
    assert "## mirror_fg" not in text

@pytest.mark.parametrize("figure, outcome", [(3.001, "missed"), (3.0, "met"), (2.999, "met"), (-0.1, "missed")])
def test_verdict_against_max(figure, outcome):
    assert crossings.verdict(figure, {"max": 3}) == outcome


@pytest.mark.parametrize("figure, outcome", [(0.999, "missed"), (1.0, "met"), (1.001, "met")])
def test_verdict_against_min(figure, outcome):
    assert crossings.verdict(figure, {"min": 1}) == outcome


def test_rows_read_from_the_configuration():
    config = crossings.read_config(ROOT / "signoff/mirror_gd.toml")
    rows = {row["name"]: row for row in crossings.bench_rows(config, "dc")}
    assert rows["copy_error"]["figure"] == "dc.copy_error_pct" and rows["copy_error"]["max"] == 3
    assert rows["supply_current"]["figure"] == "dc.idd_ua" and rows["supply_current"]["max"] == 22
    assert "mismatch" not in rows


def test_printed_figure_without_its_row_fails():
    row = {"name": "copy_error", "figure": "dc.copy_error_pct", "max": 3}
    with pytest.raises(CrossingError, match="copy_error_pct"):
        crossings.judged("dc", [("idd_ua", 20.0)], [row])


# Decks

def test_composed_deck_runs_at_the_crossing_supply(tmp_path):
    bench, netlist = tmp_path / "tb.spice", tmp_path / "mirror_gd.spice"
    bench.write_text(SUPPLY_BENCH)
    netlist.write_text(STAND_IN)
    crossing = crossings.CROSSINGS[0]
    assert crossing.vdd == 0.9

    text = crossings.compose("mirror_gd", crossing, ngspice.bench_body(bench, netlist), netlist, "reltol=1e-6",
                             {"process_index": -1})
    assert "parameters_fet_ss.spice" in text and "rescap/res_low__cap_low.spice" in text
    assert "parameters_res_nom" not in text and "res_typical" not in text
    assert dict(crossings.printed(ngspice.run(text)))["supply_v"] == pytest.approx(0.9)


def test_missing_bench_deck_fails(tmp_path):
    config = {"bench": [{"name": "dc", "deck": "build/bench/none.spice"}]}
    with pytest.raises(CrossingError, match="bench dc: no deck"):
        crossings.bench_decks(config, ["dc"], root=tmp_path)
    with pytest.raises(CrossingError, match="bench sink: no"):
        crossings.bench_decks(config, ["sink"], root=tmp_path)


