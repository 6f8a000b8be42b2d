import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo
from satprim.check import plates
from satprim.devices import cap_mim

ROOT = Path(__file__).resolve().parents[1]

# Two 2 by 3 um plates on one bottom plate
CELL = "probe"


@pytest.fixture
def gds(tmp_path):
    layout = geo.new_layout()
    top = layout.create_cell(CELL)
    bank = cap_mim.cap_mim_m3_1(layout, 2.0, 3.0, 2, name="probe_bank", labels=False, tab=False)
    top.insert(db.DCellInstArray(bank.cell.cell_index(), db.DTrans()))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


def netlist(tmp_path, *lines, cell=CELL, end=True):
    path = tmp_path / "probe.spice"
    body = [f".subckt {cell} a b", *lines] + ([".ends"] if end else [])
    path.write_text("* probe\n" + "\n".join(body) + "\n")
    return path


def cap(name="C1", w="2", l="3", extra=""):
    return f"X{name} a b sky130_fd_pr__cap_mim_m3_1 W={w} L={l} {extra}".strip()


def compare(schematic, gds):
    return plates.compare(schematic, gds, CELL)


def passes(lines):
    return len(lines) == 1 and lines[0].startswith("PASS")


@pytest.mark.parametrize("lines", [
    [cap("C1"), cap("C2")],
    [cap("C1", extra="MF=2 m=1")],
    [cap("C1", extra="MF=1 m=2")],
    ["XC1 a b sky130_fd_pr__cap_mim_m3_1 W=2", "+ L=3 MF=2"],
    [cap("C1", w="2.0004"), cap("C2", l="3.0004")],
])
def test_plates_as_drawn_pass(tmp_path, gds, lines):
    result = compare(netlist(tmp_path, *lines), gds)
    assert passes(result), result


@pytest.mark.parametrize("lines, words", [
    # W and L traded, in the schematic and in the layout's orientation
    ([cap("C1", w="3", l="2"), cap("C2", w="3", l="2")], "the schematic has 2 and the layout 0 plates of 3 by 2 um"),
    ([cap("C1", w="2", l="3"), cap("C2", w="3", l="2")], "the schematic has 1 and the layout 2 plates of 2 by 3 um"),
    # one grid step and just past half a database unit, both ways
    ([cap("C1", w="2.005"), cap("C2")], "plates of 2.005 by 3 um"),
    ([cap("C1", w="1.995"), cap("C2")], "plates of 1.995 by 3 um"),
    ([cap("C1", w="2.0006"), cap("C2")], "plates of 2.001 by 3 um"),
    ([cap("C1", l="2.9994"), cap("C2")], "plates of 2 by 2.999 um"),
    # the same area in other plates, which LVS lets through
    ([cap("C1", w="4", l="3")], "the schematic has 1 and the layout 0 plates of 4 by 3 um"),
    # one plate too few and one too many
    ([cap("C1")], "the schematic has 1 and the layout 2 plates of 2 by 3 um"),
    ([cap("C1"), cap("C2"), cap("C3")], "the schematic has 3 and the layout 2"),
    ([cap("C1", extra="MF=3")], "the schematic has 3 and the layout 2"),
])
def test_plates_that_differ_fail(tmp_path, gds, lines, words):
    result = compare(netlist(tmp_path, *lines), gds)
    assert all(line.startswith("FAIL") for line in result)
    assert any(words in line for line in result), result


@pytest.mark.parametrize("lines, words", [
    ([cap("C1", w="'2*1'"), cap("C2")], "is not a plain number"),
    ([cap("C1", w="2u"), cap("C2")], "is not a plain number"),
    ([cap("C1", extra="MF=1.5")], "is not a whole count"),
    ([cap("C1", extra="MF=0")], "is not a whole count"),
    (["XC1 a b sky130_fd_pr__cap_mim_m3_1 L=3"], "no W or L"),
    (["XC1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=3 stray"], "cannot read 'stray'"),
    (["R1 a b 1k"], "holds no sky130_fd_pr__cap_mim_m3_1"),
])
def test_garbled_or_empty_schematic_fails(tmp_path, gds, lines, words):
    result = compare(netlist(tmp_path, *lines), gds)
    assert result[0].startswith("FAIL") and any(words in line for line in result), result


def test_schematic_without_the_cell_fails(tmp_path, gds):
    result = compare(netlist(tmp_path, cap("C1"), cap("C2"), cell="other"), gds)
    assert result == [f"FAIL {CELL} plates: {tmp_path / 'probe.spice'} holds no .subckt {CELL}"]


def test_unterminated_subcircuit_fails(tmp_path, gds):
    result = compare(netlist(tmp_path, cap("C1"), cap("C2"), end=False), gds)
    assert "never ends" in result[0]


def test_missing_files_fail(tmp_path, gds):
    schematic = netlist(tmp_path, cap("C1"), cap("C2"))
    assert "no schematic netlist" in compare(tmp_path / "absent.spice", gds)[0]
    assert "no GDS at" in compare(schematic, tmp_path / "absent.gds")[0]
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a GDS file\n")
    assert "cannot read" in compare(schematic, garbled)[0]


def test_layout_without_the_cell_or_capm_fails(tmp_path):
    schematic = netlist(tmp_path, cap("C1"))
    layout = geo.new_layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    assert "holds no cell probe" in compare(schematic, path)[0]
    top = layout.create_cell(CELL)
    geo.box(top, "met3", 0, 0, 3, 3)
    layout.write(str(path))
    assert any("the layout holds no capm" in line for line in compare(schematic, path))


def test_capm_that_is_not_a_rectangle_fails(tmp_path):
    layout = geo.new_layout()
    top = layout.create_cell(CELL)
    geo.box(top, "capm", 0, 0, 2, 3)
    geo.box(top, "capm", 2, 0, 3, 1)
    path = tmp_path / "notch.gds"
    layout.write(str(path))
    result = compare(netlist(tmp_path, "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=3 L=3"), path)
    assert any("is not a rectangle" in line for line in result), result


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "satprim.check.plates", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_exit_status(tmp_path, gds):
    good = netlist(tmp_path, cap("C1"), cap("C2"))
    done = command(good, gds, CELL)
    assert done.returncode == 0 and done.stdout.startswith("PASS"), done.stdout + done.stderr
    done = command(tmp_path / "absent.spice", gds, CELL)
    assert done.returncode == 1 and done.stdout.startswith("FAIL"), done.stdout + done.stderr
    assert command(good, gds).returncode == 2
