import random

import klayout.db as db
import pytest

from satprim import geometry as geo
from satprim import tech
from satprim.devices import mos, nfet, pfet
from refusals import WRONG_TYPES, refused

DRAW = {"pfet": pfet.pfet_01v8_lvt, "nfet": nfet.nfet_01v8}
L_MIN = {"pfet": tech.PFET_LVT_L_MIN, "nfet": tech.NFET_L_MIN}


def region(device, name):
    layout = device.cell.layout()
    return db.Region(device.cell.begin_shapes_rec(geo.layer(layout, name))).merged()


def um(value):
    return round(value / tech.DBU)


def random_sizes(kind, count, seed):
    """Sizes drawn evenly over the stated limits, on the grid."""
    draw = random.Random(seed)
    sizes = []
    while len(sizes) < count:
        nf, m = draw.randint(1, mos.NF_MAX), draw.randint(1, mos.M_MAX)
        finger = round(draw.uniform(0.42, min(mos.FINGER_W_MAX, mos.W_MAX / nf)) / tech.GRID) * tech.GRID
        l = round(draw.uniform(L_MIN[kind], mos.L_MAX) / tech.GRID) * tech.GRID
        sizes.append((round(finger * nf, 3), round(l, 3), nf, m))
    return sizes


EDGES = [
    (0.42, "lmin", 1, 1),
    (60.0, 20.0, 8, 4),
    (60.0, "lmin", 8, 4),
    (60.0, "lmin", 2, 1),
    (30.0, 20.0, 1, 4),
    (60.0, 8.0, 6, 4),
    (59.76, 0.35, 6, 1),
    (38.73, 2.83, 6, 2),
    (7.47, 6.575, 3, 4),
]


def cases():
    for kind in DRAW:
        for w, l, nf, m in EDGES + random_sizes(kind, 30, 11):
            yield kind, w, L_MIN[kind] if l == "lmin" else l, nf, m


@pytest.mark.parametrize("kind, w, l, nf, m", list(cases()))
def test_every_gate_has_the_size_asked(kind, w, l, nf, m):
    device = DRAW[kind](geo.new_layout(), w, l, nf, m)
    gates = region(device, "poly") & region(device, "diff")
    assert gates.count() == nf * m
    for gate in gates.each():
        box = gate.bbox()
        assert (box.width(), box.height()) == (um(l), um(w / nf))


@pytest.mark.parametrize("kind, w, l, nf, m", list(cases()))
def test_every_diffusion_lies_within_latchup_reach_of_a_tap(kind, w, l, nf, m):
    device = DRAW[kind](geo.new_layout(), w, l, nf, m)
    taps, diff = region(device, "tap"), region(device, "diff")
    reach = mos.LATCHUP_SPAN + mos.TAP_GAP
    assert reach < tech.rule("LU.3")
    assert (diff - taps.sized(um(reach))).is_empty()


@pytest.mark.parametrize("kind, w, l, nf, m", list(cases()))
def test_met3_straps_keep_their_rules(kind, w, l, nf, m):
    device = DRAW[kind](geo.new_layout(), w, l, nf, m)
    met2, met3, vias = region(device, "met2"), region(device, "met3"), region(device, "via2")
    assert len(device.columns) == nf * m + len(device.diff)
    assert all(column.upper is not None for column in device.columns)
    assert met3.width_check(um(tech.rule("m3.1"))).is_empty()
    assert met3.space_check(um(tech.rule("m3.2"))).is_empty()
    assert (vias - met2.sized(-um(tech.rule("via2.4")))).is_empty()
    assert (vias - met3.sized(-um(tech.rule("m3.4")))).is_empty()
    # Every column reaches its bus on met3 too
    assert met3.count() == 2


def test_met3_strap_needs_its_pitch():
    least = tech.rule("via2.1a") + 2 * tech.rule("m3.4") + tech.rule("m3.2")
    layout = geo.new_layout()
    cell = layout.create_cell("strap")
    strip = db.DBox(0.0, 0.0, 0.6, 2.0)
    assert mos.met3_strip(cell, strip, round(least, 3)).width() == pytest.approx(least - tech.rule("m3.2"))
    with pytest.raises(ValueError, match="no met3 strap fits"):
        mos.met3_strip(cell, strip, round(least - 0.01, 3))


@pytest.mark.parametrize("kind", DRAW)
def test_latchup_check_sees_a_missing_tap(kind):
    device = DRAW[kind](geo.new_layout(), 60.0, 8.0, 6, 4)
    taps, diff = region(device, "tap"), region(device, "diff")
    middle = list(taps.each())[1:-1]
    assert middle
    assert not (diff - (taps - db.Region(middle)).sized(um(tech.rule("LU.3")))).is_empty()


def test_taps_split_a_wide_copy():
    device = pfet.pfet_01v8_lvt(geo.new_layout(), 60.0, 8.0, 6, 1)
    assert len(device.diff) == 3
    assert len(device.taps) == 4
    for left, diff, right in zip(device.taps, device.diff, device.taps[1:]):
        assert left.right < diff.left and diff.right < right.left


def test_one_tap_serves_a_small_device():
    device = nfet.nfet_01v8(geo.new_layout(), 1.0, 0.15)
    assert len(device.taps) == 1


@pytest.mark.parametrize("kind", DRAW)
def test_terminals_are_labelled(kind):
    device = DRAW[kind](geo.new_layout(), 4.0, 1.0, 4, 2)
    mos.label_terminals(device)
    layout = device.cell.layout()
    texts = set()
    for metal in ("met1", "met2"):
        for shape in device.cell.shapes(geo.layer(layout, f"{metal}_label")).each():
            texts.add(shape.text.string)
    assert texts == {"d", "g", "s", "b"}


def test_nfet_layers():
    device = nfet.nfet_01v8(geo.new_layout(), 4.0, 0.15, 4, 2)
    gates = region(device, "poly") & region(device, "diff")
    assert (region(device, "diff") - region(device, "nsdm")).is_empty()
    assert (region(device, "tap") - region(device, "psdm")).is_empty()
    assert (region(device, "nsdm") & region(device, "psdm")).is_empty()
    for name in ("nwell", "lvtn"):
        assert region(device, name).is_empty()
    assert gates.count() == 8


def test_nfet_lvt_layers():
    # Drawn only as mirror_bdqfg's reset, eight fingers of 1 um at 0.35 um
    device = nfet.nfet_01v8_lvt(geo.new_layout(), 8.0, 0.35, 8, 1, straps=False)
    gates = region(device, "poly") & region(device, "diff")
    assert device.kind.model == "sky130_fd_pr__nfet_01v8_lvt"
    assert (region(device, "diff") - region(device, "nsdm")).is_empty()
    assert (gates - region(device, "lvtn")).is_empty()
    assert region(device, "nwell").is_empty()
    assert gates.count() == 8


def test_nfet_lvt_refuses_a_short_gate_and_another_kit():
    refused(lambda **args: nfet.nfet_01v8_lvt(geo.new_layout(), **args), {"w": 1.0, "l": 0.145}, ["l"],
            "below 0.15 um")
    refused(lambda **args: nfet.nfet_01v8_lvt(geo.new_layout(), **args), {"w": 1.0, "l": 0.35, "kit": "nokit"},
            ["kit"], "'sky130'")


def test_pfet_layers():
    device = pfet.pfet_01v8_lvt(geo.new_layout(), 60.0, 0.35, 8, 4)
    gates = region(device, "poly") & region(device, "diff")
    assert (region(device, "diff") - region(device, "psdm")).is_empty()
    assert (region(device, "tap") - region(device, "nsdm")).is_empty()
    assert (region(device, "nsdm") & region(device, "psdm")).is_empty()
    assert (gates - region(device, "lvtn")).is_empty()
    assert (region(device, "tap") - region(device, "nwell")).is_empty()


def test_short_fingers_share_a_poly_bar():
    device = nfet.nfet_01v8(geo.new_layout(), 1.5, 0.15, 3, 1)
    assert region(device, "poly").count() == 1


def test_unstrapped_unit_keeps_the_narrow_column():
    device = pfet.pfet_01v8_lvt(geo.new_layout(), 1.0, 0.35, straps=False, tap=False, nwell=False, implants=False)
    assert device.diff[0].width() == pytest.approx(0.35 + 2 * pfet.COLUMN)


@pytest.mark.parametrize("kind", DRAW)
@pytest.mark.parametrize("w, l, nf, m", [(60.0, 20.0, 8, 4), (30.0, 20.0, 1, 1), (0.42, "lmin", 1, 1)])
def test_sizes_on_the_limits_are_drawn(kind, w, l, nf, m):
    l = L_MIN[kind] if l == "lmin" else l
    device = DRAW[kind](geo.new_layout(), w, l, nf, m)
    assert device.finger_w == pytest.approx(w / nf)


@pytest.mark.parametrize("kind", DRAW)
@pytest.mark.parametrize("sizes, parameters, limit", [
    ({"w": 0.415}, ["w"], "below 0.42 um"),
    ({"w": 60.005, "nf": 8}, ["w"], "above 60 um"),
    ({"w": 1.002}, ["w"], "off the 5 nm grid"),
    ({"l": 20.005}, ["l"], "above 20 um"),
    ({"l": 1.002}, ["l"], "off the 5 nm grid"),
    ({"w": 30.005}, ["w"], "above 30 um, the widest finger"),
    ({"w": 0.8, "nf": 2}, ["w", "nf"], "below 0.42 um"),
    ({"w": 1.005, "nf": 2}, ["w", "nf"], "off the 5 nm grid"),
    ({"nf": 0}, ["nf"], "below 1"),
    ({"nf": 9}, ["nf"], "above 8"),
    ({"nf": 2.0}, ["nf"], "not a whole number"),
    ({"nf": True}, ["nf"], "not a whole number"),
    ({"nf": None}, ["nf"], "not a whole number"),
    ({"m": 0}, ["m"], "below 1"),
    ({"m": 5}, ["m"], "above 4"),
    ({"m": 1.5}, ["m"], "not a whole number"),
] + [({name: value}, [name], "not a length") for name in ("w", "l") for value in WRONG_TYPES])
def test_sizes_past_the_limits_are_refused(kind, sizes, parameters, limit):
    given = {"w": 4.0, "l": 1.0, "nf": 1, "m": 1, **sizes}
    refused(lambda **args: DRAW[kind](geo.new_layout(), **args), given, parameters, limit)


@pytest.mark.parametrize("kind", DRAW)
def test_gates_below_the_shortest_are_refused(kind):
    l = round(L_MIN[kind] - tech.GRID, 3)
    refused(lambda **args: DRAW[kind](geo.new_layout(), **args), {"w": 1.0, "l": l}, ["l"],
            f"below {L_MIN[kind]:g} um")


@pytest.mark.parametrize("kind", DRAW)
@pytest.mark.parametrize("kit", ["nokit", None])
def test_other_kit_is_refused(kind, kit):
    refused(lambda **args: DRAW[kind](geo.new_layout(), **args), {"w": 1.0, "l": 0.35, "kit": kit}, ["kit"], "'sky130'")
