import json

import klayout.db as db
import pytest

from satprim import build, geometry as geo, tech
from satprim.cells import mirror_gd
from satprim.matching import centroid, placement
from refusals import WRONG_TYPES, refused
from test_mirror_layout import connection_vias


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    build.build(folder)
    return folder


def read(built, name):
    return placement.read_map(built / "cells" / f"{name}.map.json")


# Map

def test_map_holds_bbabb_over_bbabb_with_dummies(built):
    data = read(built, "mirror_1to4")
    assert placement.pattern(data) == ["DDDDDDD", "DBBABBD", "DBBABBD", "DDDDDDD"]
    assert data["ratio"] == data["parameters"]["ratio"] == "1:4"
    assert data["parameters"]["pattern"] == ["BBABB", "BBABB"]
    assert {ring["kind"]: ring["net"] for ring in data["rings"]} == {"nwell": "vdd", "substrate": "vss"}


def test_map_of_the_one_to_one_mirror_says_so(built):
    data = read(built, "mirror_gd")
    assert data["ratio"] == data["parameters"]["ratio"] == "1:1"


def test_units_counted_against_the_ratio(built):
    data = read(built, "mirror_1to4")
    counts = {device: sum(unit["device"] == device for unit in data["units"]) for device in "ABD"}
    assert counts == {"A": 2, "B": 8, "D": 18}


def test_both_devices_share_one_centroid(built):
    data = read(built, "mirror_1to4")
    centres = {}
    for device in "AB":
        units = [unit for unit in data["units"] if unit["device"] == device]
        centres[device] = (sum(unit["x"] for unit in units) / len(units), sum(unit["y"] for unit in units) / len(units))
    assert centres["A"] == pytest.approx(centres["B"], abs=1e-6)


def test_units_are_symmetric_about_the_centre_point(built):
    # Turning the array by 180 degrees about its centre brings every unit onto one of the same device,
    # turned the same way
    data = read(built, "mirror_1to4")
    width = data["parameters"]["unit_pitch"] - centroid.UNIT_GAP
    height = data["parameters"]["w"]
    turned = {"R0": "R180", "R180": "R0", "MX": "MY", "MY": "MX"}
    centres = {(round(unit["x"] + width / 2, 3), round(unit["y"] + height / 2, 3)): unit for unit in data["units"]}
    xs, ys = [x for x, _ in centres], [y for _, y in centres]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for (x, y), unit in centres.items():
        partner = centres[(round(2 * middle[0] - x, 3), round(2 * middle[1] - y, 3))]
        assert partner["device"] == unit["device"]
        assert partner["orientation"] == turned[unit["orientation"]]


def test_gate_strap_sits_on_the_centre_line():
    layout = geo.new_layout()
    array = centroid.common_centroid(layout, "probe", 20.0, 5.0, ratio="1:4")
    strap = array.gate_straps[0]
    assert strap.center().x == pytest.approx(array.extent.center().x, abs=0.0025)


def test_off_grid_units_keep_the_strap_on_the_grid():
    layout = geo.new_layout()
    array = centroid.common_centroid(layout, "probe", 0.835, 19.995, ratio="1:4")
    strap = array.gate_straps[0]
    for edge in (strap.left, strap.right):
        assert round(edge / tech.GRID) * tech.GRID == pytest.approx(edge, abs=1e-9)


# Ratio and pattern

@pytest.mark.parametrize("ratio, pattern", [("1:1", ("ABBA", "BAAB")), ("1:4", ("BBABB", "BBABB"))])
def test_ratio_picks_its_pattern(ratio, pattern):
    layout = geo.new_layout()
    array = centroid.common_centroid(layout, "probe", 1.0, 1.0, ratio=ratio)
    assert tuple(array.parameters["pattern"]) == pattern
    assert array.parameters["ratio"] == ratio


def test_ratio_is_derived_from_the_pattern():
    layout = geo.new_layout()
    array = centroid.common_centroid(layout, "probe", 1.0, 1.0, ("BBABB", "BBABB"))
    assert array.parameters["ratio"] == "1:4"
    assert centroid.ratio_of(("ABBA", "BAAB")) == "1:1"


def test_one_to_one_is_the_default():
    layout = geo.new_layout()
    assert centroid.common_centroid(layout, "probe", 1.0, 1.0).parameters["ratio"] == "1:1"


def common_centroid(**given):
    return centroid.common_centroid(geo.new_layout(), "probe", **given)


def mirror(**given):
    return mirror_gd.draw(geo.new_layout(), name="probe", **given)


@pytest.mark.parametrize("ratio", ["1:3", "1:8", "4:1", "1-4", "", "nokit", 4, ["1:1"]])
def test_unknown_ratio_is_refused(ratio):
    refused(common_centroid, {"w": 1.0, "l": 1.0, "ratio": ratio}, ["ratio"], "'1:1' or '1:4'")


def test_unknown_ratio_is_refused_by_the_cell():
    refused(mirror, {"ratio": "1:2"}, ["ratio"], "'1:1' or '1:4'")


def test_abbbba_rows_copy_one_to_two_and_are_refused():
    assert centroid.ratio_of(("ABBBBA", "ABBBBA")) == "1:2"
    refused(common_centroid, {"w": 1.0, "l": 1.0, "pattern": ("ABBBBA", "ABBBBA")}, ["pattern"], "copies 1:2")
    refused(common_centroid, {"w": 1.0, "l": 1.0, "pattern": ("ABBBBA", "ABBBBA"), "ratio": "1:4"},
            ["pattern", "ratio"], "copies 1:2")


@pytest.mark.parametrize("pattern", [("BAAB", "ABBA"), ("ABBA", "ABBA"), ("BBABBBBABB", "BBABBBBABB"),
                                     ["BAAB", "ABBA"]])
def test_patterns_outside_the_table_are_refused(pattern):
    refused(common_centroid, {"w": 1.0, "l": 1.0, "pattern": pattern}, ["pattern"], "only as")


def test_pattern_and_ratio_must_agree():
    refused(common_centroid, {"w": 1.0, "l": 1.0, "pattern": ("ABBA", "BAAB"), "ratio": "1:4"}, ["pattern", "ratio"],
            "copies 1:1")


@pytest.mark.parametrize("pattern, message", [
    (("BBABB", "ABBBA"), "both rows need the same"),
    (("BBABB",), "two active rows"),
    (("BBABB", "BBABB", "BBABB"), "two active rows"),
    (("BBABB", "BABB"), "unequal length"),
    (("BBABB", "BBCBB"), "other than A and B"),
    (("BBAB", "BABB"), "not symmetric"),
    (("BBBB", "BBBB"), "both A and B"),
    (("BBABB", None), "sequence of rows"),
    ("BBABB", "sequence of rows"),
    ((), "sequence of rows"),
    (4, "not a sequence of rows"),
])
def test_garbled_pattern_is_refused(pattern, message):
    refused(common_centroid, {"w": 1.0, "l": 1.0, "pattern": pattern}, ["pattern"], message)


# Size limits, at both ratios

@pytest.mark.parametrize("w, l", [(0.42, 0.35), (0.42, 20.0), (26.0, 0.35), (26.0, 20.0), (0.835, 19.995)])
@pytest.mark.parametrize("ratio", ["1:1", "1:4"])
def test_edges_are_drawn(w, l, ratio):
    _, data = mirror_gd.draw(geo.new_layout(), w, l, "probe", ratio=ratio)
    assert data["parameters"]["w"] == w and data["parameters"]["l"] == l


SIZES_PAST = [
    ({"w": 26.005}, "w", "above 26 um"),
    ({"w": 0.415}, "w", "below 0.42 um"),
    ({"w": 5.0025}, "w", "off the 5 nm grid"),
    ({"l": 0.345}, "l", "below 0.35 um"),
    ({"l": 20.005}, "l", "above 20 um"),
    ({"l": 5.0025}, "l", "off the 5 nm grid"),
] + [({name: value}, name, "not a length") for name in ("w", "l") for value in WRONG_TYPES]


@pytest.mark.parametrize("sizes, parameter, limit", SIZES_PAST)
@pytest.mark.parametrize("ratio", ["1:1", "1:4"])
def test_just_past_each_limit_is_refused(sizes, parameter, limit, ratio):
    refused(mirror, {"w": 5.0, "l": 5.0, "ratio": ratio, **sizes}, [parameter], limit)


@pytest.mark.parametrize("sizes, parameter, limit", SIZES_PAST)
def test_just_past_each_limit_is_refused_by_the_array(sizes, parameter, limit):
    refused(common_centroid, {"w": 5.0, "l": 5.0, **sizes}, [parameter], limit)


def test_other_kit_is_refused_by_the_array():
    refused(common_centroid, {"w": 5.0, "l": 5.0, "kit": "nokit"}, ["kit"])


# Placement map reader on the 1:4 map

def test_reader_refuses_a_map_without_ratio(built, tmp_path):
    data = json.loads((built / "cells" / "mirror_1to4.map.json").read_text())
    del data["ratio"]
    path = tmp_path / "broken.map.json"
    path.write_text(json.dumps(data))
    with pytest.raises(placement.PlacementMapError, match="no ratio"):
        placement.read_map(path)


def test_reader_refuses_a_truncated_map(built, tmp_path):
    path = tmp_path / "truncated.map.json"
    path.write_text((built / "cells" / "mirror_1to4.map.json").read_text()[:200])
    with pytest.raises(placement.PlacementMapError, match="not JSON"):
        placement.read_map(path)


# Layout

def test_ports_are_labelled_in_the_top_cell(built):
    layout = db.Layout()
    layout.read(str(built / "mirror_1to4.gds"))
    top = layout.cell("mirror_1to4")
    found = set()
    for metal in ("met1", "met2"):
        number, datatype = tech.LAYERS[f"{metal}_label"]
        found |= {shape.text.string for shape in top.shapes(layout.layer(number, datatype)).each()}
    assert found == set(mirror_gd.PORTS)


def test_every_array_connection_lands_on_two_vias(built):
    counts, _ = connection_vias(built / "mirror_1to4.gds", "mirror_1to4", built / "cells" / "mirror_1to4.map.json")
    # 28 sources, 18 dummy drains and 8 B drains
    assert len(counts) == 54
    thin = {key: count for key, count in counts.items() if count < 2}
    assert not thin, f"connections on fewer than two vias (row, column, device, terminal): {thin}"
