import klayout.db as db
import pytest

from satprim import geometry as geo
from satprim import tech
from satprim.devices import pfet
from refusals import refused


def region(device, name):
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(geo.layer(layout, name))).merged()


@pytest.mark.parametrize("w, l, nf, m", [(1.0, 0.35, 1, 1), (4.0, 1.0, 4, 1), (8.0, 4.0, 1, 4)])
def test_gate_area_matches_size(w, l, nf, m):
    device = pfet.pfet_01v8_lvt(geo.new_layout(), w, l, nf, m)
    gates = region(device, "poly") & region(device, "diff")
    assert gates.count() == nf * m
    area = gates.area() * tech.DBU ** 2
    assert area == pytest.approx(w * l * m, rel=1e-6)
    for gate in gates.each():
        box = gate.bbox().to_dtype(tech.DBU)
        assert box.width() == pytest.approx(l)
        assert box.height() == pytest.approx(w / nf)


def test_lvtn_and_nwell_cover_every_gate():
    device = pfet.pfet_01v8_lvt(geo.new_layout(), 4.0, 1.0, 4, 1)
    gates = region(device, "poly") & region(device, "diff")
    assert (gates - region(device, "lvtn")).is_empty()
    assert (region(device, "diff") - region(device, "nwell")).is_empty()


def test_terminals_are_labelled():
    device = pfet.pfet_01v8_lvt(geo.new_layout(), 1.0, 0.35)
    pfet.label_terminals(device)
    layout = device.cell.layout()
    texts = set()
    for metal in ("met1", "met2"):
        for shape in device.cell.shapes(geo.layer(layout, f"{metal}_label")).each():
            texts.add(shape.text.string)
    assert texts == {"d", "g", "s", "b"}


def test_wide_device_gets_a_second_tap():
    narrow = pfet.pfet_01v8_lvt(geo.new_layout(), 1.0, 0.35)
    wide = pfet.pfet_01v8_lvt(geo.new_layout(), 8.0, 4.0, 1, 4)
    assert region(narrow, "tap").count() == 1
    assert region(wide, "tap").count() == 2


@pytest.mark.parametrize("w, l, nf, m, parameters, limit", [
    (1.0, 0.345, 1, 1, ["l"], "below 0.35"),
    (1.0, 0.3, 1, 1, ["l"], "below 0.35"),
    (0.415, 0.35, 1, 1, ["w"], "difftap.2"),
    (0.8, 0.35, 2, 1, ["w", "nf"], "difftap.2"),
    (1.0, 0.35, 0, 1, ["nf"], "below 1"),
    (1.0, 0.35, 1, 0, ["m"], "below 1"),
    (1.0, 0.35, 1.5, 1, ["nf"], "not a whole number"),
    (1.002, 0.35, 1, 1, ["w"], "grid"),
    (1.0, 0.352, 1, 1, ["l"], "grid"),
    (1.005, 0.35, 2, 1, ["w", "nf"], "grid"),
])
def test_invalid_sizes_are_refused(w, l, nf, m, parameters, limit):
    given = {"w": w, "l": l, "nf": nf, "m": m}
    refused(lambda **args: pfet.pfet_01v8_lvt(geo.new_layout(), **args), given, parameters, limit)


def test_sizes_just_inside_the_limits_are_drawn():
    device = pfet.pfet_01v8_lvt(geo.new_layout(), 0.42, 0.35)
    assert device.finger_w == pytest.approx(0.42)


def test_other_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        pfet.pfet_01v8_lvt(geo.new_layout(), 1.0, 0.35, kit="nokit")
