"""The guard-ring cell generator: its limits, its test cells and the latch-up reach of its widest gap."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

from satprim import geometry as geo, tech
from satprim.devices import mos
from satprim.matching import ring_cells
from refusals import WRONG_TYPES, refused

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "matching"))
import ring_cases  # noqa: E402

L_MIN = {"nwell": tech.PFET_LVT_L_MIN, "substrate": tech.NFET_L_MIN}
KINDS = list(L_MIN)


def ring(**given):
    """The cell and its map, with the layout that holds the cell."""
    layout = geo.new_layout()
    return (layout, *ring_cells.ring_cell(layout, name="ring", **given))


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(geo.layer(cell.layout(), name))).merged()


def beyond_reach(cell):
    """Diffusion farther than LU.2 and LU.3 allow from the centre of every tap licon, measured as Magic's rules
    grow the licons (square)."""
    contacts = db.Region(cell.begin_shapes_rec(geo.layer(cell.layout(), "licon"))) & region(cell, "tap")
    diff = region(cell, "diff")
    if contacts.is_empty() or diff.is_empty():
        raise ValueError("no tap licon or no diffusion to measure")
    reach = round((tech.rule("LU.3") - tech.rule("licon.1") / 2) / tech.DBU)
    return diff - contacts.sized(reach)


# Limits

@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("w", [0.42, mos.FINGER_W_MAX])
@pytest.mark.parametrize("l", ["least", mos.L_MAX])
@pytest.mark.parametrize("gap", [ring_cells.GAP, ring_cells.GAP_MAX])
def test_ends_draw(kind, w, l, gap):
    l = L_MIN[kind] if l == "least" else l
    layout, cell, data = ring(kind=kind, w=w, l=l, gap=gap)
    assert (data["parameters"]["w"], data["parameters"]["l"], data["parameters"]["gap"]) == (w, l, gap)
    assert beyond_reach(cell).is_empty()


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("sizes, parameter, limit", [
    ({"w": 0.415}, "w", "below 0.42 um"),
    ({"w": 30.005}, "w", "above 30 um"),
    ({"w": 1.002}, "w", "off the 5 nm grid"),
    ({"l": 20.005}, "l", "above 20 um"),
    ({"l": 1.002}, "l", "off the 5 nm grid"),
    ({"gap": 0.995}, "gap", "below 1 um"),
    ({"gap": 4.0}, "gap", "above 3.995 um"),
    ({"gap": 1.002}, "gap", "off the 5 nm grid"),
] + [({name: value}, name, "not a length") for name in ("w", "l", "gap") for value in WRONG_TYPES])
def test_past_each_limit_is_refused(kind, sizes, parameter, limit):
    refused(ring, {"kind": kind, "w": 1.0, "l": 1.0, "gap": 1.0, **sizes}, [parameter], limit)


@pytest.mark.parametrize("kind", KINDS)
def test_below_the_shortest_gate_is_refused(kind):
    l = round(L_MIN[kind] - tech.GRID, 3)
    refused(ring, {"kind": kind, "w": 1.0, "l": l}, ["l"], f"below {L_MIN[kind]:g} um")


@pytest.mark.parametrize("kind", ["pwell", "", None, 1])
def test_unknown_kind_is_refused(kind):
    refused(ring, {"kind": kind}, ["kind"], "'nwell' or 'substrate'")


def test_test_cells_reach_both_ends_of_every_limit():
    sizes = {(kind, w, l, gap) for _, kind, w, l, gap in ring_cases.CELLS}
    for kind in KINDS:
        assert (kind, 0.42, L_MIN[kind], ring_cells.GAP) in sizes
        assert (kind, mos.FINGER_W_MAX, mos.L_MAX, ring_cells.GAP) in sizes
        assert (kind, mos.FINGER_W_MAX, mos.L_MAX, ring_cells.GAP_MAX) in sizes


# Latch-up reach: the ring is the device's only body tap

@pytest.mark.parametrize("name, kind, w, l, gap", ring_cases.CELLS)
def test_every_test_cell_keeps_its_diffusion_within_reach(name, kind, w, l, gap):
    layout, cell, _ = ring(kind=kind, w=w, l=l, gap=gap)
    assert beyond_reach(cell).is_empty()


@pytest.mark.parametrize("kind", KINDS)
def test_one_step_past_the_widest_gap_is_measured(kind, monkeypatch):
    # The pfet's wider lvtn sets the limit, so only its ring leaves reach one step past it
    gap = round(ring_cells.GAP_MAX + tech.GRID, 3)
    monkeypatch.setattr(ring_cells, "GAP_MAX", gap)
    layout, cell, _ = ring(kind=kind, w=mos.FINGER_W_MAX, l=mos.L_MAX, gap=gap)
    beyond = beyond_reach(cell)
    if kind == "nwell":
        assert beyond.bbox().width() == round(tech.GRID * 2 / tech.DBU)
    else:
        assert beyond.is_empty()


def test_reach_needs_a_tap_and_a_diffusion():
    layout = geo.new_layout()
    cell = layout.create_cell("bare")
    geo.box(cell, "diff", 0.0, 0.0, 1.0, 1.0)
    with pytest.raises(ValueError, match="no tap licon"):
        beyond_reach(cell)
    empty = layout.create_cell("empty")
    with pytest.raises(ValueError, match="no tap licon"):
        beyond_reach(empty)
