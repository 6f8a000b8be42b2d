"""Wiring scaling, kit factors, verdicts and deck composition of the corner crossings, without a sign-off run."""

import shutil
from pathlib import Path

import pytest

from satprim.analysis import crossings, ngspice
from satprim.analysis.crossings import CrossingError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests/fixtures/crossings"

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
    entries = crossings.read_rule_decks(FIXTURES) + crossings.read_magic_tech(FIXTURES / "sky130A.tech")
    factors = crossings.wiring_factors(entries)
    # mcon and via1 spread further than any wire, and met2 over met1 further than any rule deck entry
    assert factors["low"]["R"][0] == pytest.approx(1600 / 9300)
    assert factors["high"]["R"][0] == pytest.approx(15000 / 4500)
    assert factors["low"]["C"][0] == pytest.approx(80.4 / 133.86)
    assert factors["high"]["C"][0] == pytest.approx(313.0 / 133.86)
    assert {entry.layer for entry in entries} == {"li1", "met1", "met2", "licon", "mcon", "via1"}


def test_rule_deck_wire_ratios():
    entries = crossings.read_rule_decks(FIXTURES)
    li1 = [entry for entry in entries if entry.layer == "li1" and entry.quantity == "R"]
    assert min(entry.ratio("min") for entry in li1) == pytest.approx(0.0623886 / 0.0760547)
    assert max(entry.ratio("max") for entry in li1) == pytest.approx(0.10101 / 0.0760547)


def test_missing_rule_deck_fails(tmp_path):
    for corner in ("min", "max"):
        name = crossings.RULE_DECK.format(corner=corner)
        shutil.copy(FIXTURES / name, tmp_path / name)
    with pytest.raises(CrossingError, match="no RC rule deck"):
        crossings.read_rule_decks(tmp_path)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(CrossingError, match="no Magic tech file"):
        crossings.read_magic_tech(tmp_path / "sky130A.tech")


def test_layer_missing_from_rule_decks_fails(tmp_path):
    for corner in ("min", "nom", "max"):
        name = crossings.RULE_DECK.format(corner=corner)
        text = (FIXTURES / name).read_text()
        (tmp_path / name).write_text(text[:text.index("Metal 3 RESOVER")])
    with pytest.raises(CrossingError, match="met2"):
        crossings.read_rule_decks(tmp_path)


def test_contact_missing_from_tech_file_fails(tmp_path):
    lines = (FIXTURES / "sky130A.tech").read_text().splitlines()
    path = tmp_path / "sky130A.tech"
    path.write_text("\n".join(line for line in lines if "contact m2c" not in line) + "\n")
    with pytest.raises(CrossingError, match="via1"):
        crossings.read_magic_tech(path)


# Verdicts

@pytest.mark.parametrize("figure, outcome", [(3.001, "missed"), (3.0, "met"), (2.999, "met"), (-0.1, "missed")])
def test_verdict_against_max(figure, outcome):
    assert crossings.verdict(figure, {"max": 3}) == outcome


@pytest.mark.parametrize("figure, outcome", [(0.999, "missed"), (1.0, "met"), (1.001, "met")])
def test_verdict_against_min(figure, outcome):
    assert crossings.verdict(figure, {"min": 1}) == outcome


def test_rows_read_from_the_configuration():
    rows = {row["name"]: row for row in crossings.bench_rows(crossings.read_config(), "dc")}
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

    text = crossings.compose(crossing, ngspice.bench_body(bench, netlist), netlist, "reltol=1e-6",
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


def test_missing_extracted_netlist_fails(tmp_path):
    deck = tmp_path / "tb.spice"
    deck.write_text(SUPPLY_BENCH)
    config = tmp_path / "cell.toml"
    config.write_text(f"""
[[bench]]
name = "dc"
deck = "{deck}"

[[spec]]
name = "copy_error"
figure = "dc.copy_error_pct"
max = 3

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 22
""")
    with pytest.raises(CrossingError, match="no extracted netlist"):
        crossings.run(["dc"], config_path=config, extracted=tmp_path / "none.spice", output=tmp_path)
