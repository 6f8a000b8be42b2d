"""The mismatch study's statistics and its refusal of a run that printed no ratio."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study/mismatch"))

import analyze  # noqa: E402
import mc  # noqa: E402

CELLS = """.subckt mirror_gd vdd vss in out
X1 in__1 in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5
X3 vdd in out__2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=5
R1 in in__1 12.5
.ends
"""


def test_sigma_and_its_standard_error():
    sigma, error = mc.sigma_with_error([1.0, 2.0, 3.0, 4.0])
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert error == pytest.approx(math.sqrt(5 / 3) / math.sqrt(6))


def test_fit_recovers_a_line():
    slope, residual = analyze.fit([0.0, 1.0, 3.0, 2.0], [1.0, 3.0, 7.0, 5.0])
    assert slope == pytest.approx(2.0)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_roles_follow_the_drain_and_source_nets(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text(CELLS)
    monkeypatch.setattr(analyze, "DECKS", tmp_path)
    assert analyze.roles("cells.spice") == {"x1": "M1", "x2": "dummy", "x3": "M2"}


def test_run_without_a_ratio_fails(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text("* prints nothing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setattr(mc, "DECKS", tmp_path)
    monkeypatch.setattr(mc, "SCRATCH", tmp_path / "runs")
    monkeypatch.setattr(mc, "HERE", tmp_path)
    monkeypatch.setitem(mc.VARIANTS, "empty", ("cells.spice", "deck.sp", "plain"))
    mc.write_inits()
    with pytest.raises(RuntimeError, match="no result"):
        mc.one_run("empty", 1)
