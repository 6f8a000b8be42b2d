import klayout.db as db
import pytest

from satprim import geometry as geo, tech
from satprim.matching import rings

LI_ENCLOSURE = round(tech.rule("li.5") / tech.DBU)


def region(cell, name):
    return db.Region(cell.shapes(geo.layer(cell.layout(), name)))


def short_licons(cell):
    """licons that li1 encloses by less than li.5 on both sides of either axis."""
    li1 = region(cell, "li1").merged()
    short = []
    for licon in region(cell, "licon").each():
        box = licon.bbox()
        across = db.Region(box.enlarged(LI_ENCLOSURE, 0))
        along = db.Region(box.enlarged(0, LI_ENCLOSURE))
        if not (across - li1).is_empty() and not (along - li1).is_empty():
            short.append(box)
    return short


def ring_cell(width, height, kind):
    # The caller holds the layout, or its cells go with it
    layout = geo.new_layout()
    cell = layout.create_cell("ring")
    outer = db.DBox(0, 0, width, height)
    if kind == "nwell":
        rings.nwell_ring(cell, outer)
    else:
        rings.substrate_ring(cell, outer)
    return layout, cell


# 400 widths on the 5 nm grid from 2 um up, in steps that walk the licon pitch through every phase
WIDTHS = [round(2.0 + step * 0.035, 3) for step in range(400)]


@pytest.mark.parametrize("kind", ["nwell", "substrate"])
def test_ring_li1_encloses_every_licon_at_every_width(kind):
    failing = {}
    for width in WIDTHS:
        layout, cell = ring_cell(width, 3.0, kind)
        short = short_licons(cell)
        if short:
            failing[width] = len(short)
    assert not failing, f"li.5 short at widths {sorted(failing)[:10]} ({len(failing)} of {len(WIDTHS)})"


def test_check_finds_a_licon_at_the_end_of_its_li1():
    layout = geo.new_layout()
    cell = layout.create_cell("probe")
    geo.box(cell, "licon", 0.0, 0.0, 0.17, 0.17)
    geo.box(cell, "li1", -0.06, 0.0, 0.5, 0.17)
    assert len(short_licons(cell)) == 1
    geo.box(cell, "li1", -0.08, 0.0, 0.5, 0.17)
    assert short_licons(cell) == []
