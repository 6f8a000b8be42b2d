"""The own check of difftap.11, which neither DRC deck flags: synthetic cells either side of the rule, the planted
guard-ring fault, and broken inputs."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from satprim import tech
from satprim.check import taps

ROOT = Path(__file__).resolve().parents[1]


def cell_with_gap(path, gap):
    """A p+ tap of 1 x 1 um with an n-well gap um to its right."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("gap")
    def box(name, left, bottom, right, top_edge):
        index = layout.layer(*tech.LAYERS[name])
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    box("tap", 0, 0, 1, 1)
    box("psdm", -0.125, -0.125, 1.125, 1.125)
    box("nwell", 1 + gap, -1, 3 + gap, 2)
    layout.write(str(path))
    return path


def test_a_tap_at_the_rule_passes(tmp_path):
    line = taps.check(cell_with_gap(tmp_path / "gap.gds", 0.13), "gap")
    assert line.startswith("PASS gap taps")


def test_a_tap_one_grid_step_inside_the_rule_fails(tmp_path):
    line = taps.check(cell_with_gap(tmp_path / "gap.gds", 0.125), "gap")
    assert line.startswith("FAIL gap taps: 1 places") and "difftap.11" in line


@pytest.mark.parametrize("arguments, words", [
    (["missing.gds", "gap"], "no GDS at"),
    (["GOOD", "nocell"], "holds no cell nocell"),
    (["GARBLED", "gap"], "cannot read"),
])
def test_broken_inputs_fail(arguments, words, tmp_path, capsys):
    good = cell_with_gap(tmp_path / "gap.gds", 0.13)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a gds stream")
    arguments = [{"missing.gds": str(tmp_path / "missing.gds"), "GOOD": str(good), "GARBLED": str(garbled)}.get(word, word)
                 for word in arguments]
    assert taps.main(arguments) == 1
    output = capsys.readouterr().out
    assert output.startswith(f"FAIL {arguments[1]} taps: could not decide") and words in output


def test_a_cell_without_p_taps_fails(tmp_path):
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*tech.LAYERS["nwell"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(taps.Unreadable, match="draws no p\\+ tap"):
        taps.check(tmp_path / "bare.gds", "bare")


def test_the_planted_guard_ring_fault_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "satprim", copy / "satprim", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/guard_ring_spacing.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    built = subprocess.run([sys.executable, "-m", "satprim.build", str(copy / "gds"), "mirror_gd"], cwd=copy,
                           capture_output=True, text=True, env={"PYTHONPATH": str(copy), "PATH": "/usr/bin:/bin"})
    assert built.returncode == 0, built.stdout + built.stderr
    line = taps.check(copy / "gds/mirror_gd.gds", "mirror_gd")
    assert line.startswith("FAIL mirror_gd taps:"), line
