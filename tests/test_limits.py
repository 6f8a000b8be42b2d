"""The shared refusals: each names the parameter and the value as given."""

import re

import pytest

from satprim import limits
from refusals import named


@pytest.mark.parametrize("value, text", [
    (0.415, "0.415"), (20.0025, "20.0025"), (100.0025, "100.0025"), (3, "3"), (2.0, "2.0"), (True, "True"),
    (None, "None"), ("1", "'1'"), (float("nan"), "nan"), (float("inf"), "inf"),
])
def test_values_are_shown_as_written(value, text):
    assert limits.shown(value) == text


def length(value):
    limits.check_length("size", value, 0.42, 26.0, "the least", "the most")


@pytest.mark.parametrize("value", [0.42, 26.0, 1.005])
def test_lengths_at_and_inside_the_ends_pass(value):
    length(value)


@pytest.mark.parametrize("value, words", [
    (0.415, "size = 0.415 um is below 0.42 um, the least"),
    (26.005, "size = 26.005 um is above 26 um, the most"),
    (1.002, "size = 1.002 um is off the 5 nm grid"),
    (float("nan"), "size = nan is not a length in um"),
    (float("inf"), "size = inf is not a length in um"),
    (False, "size = False is not a length in um"),
    ("1", "size = '1' is not a length in um"),
    (None, "size = None is not a length in um"),
])
def test_lengths_past_the_ends_are_refused(value, words):
    with pytest.raises(ValueError) as refusal:
        length(value)
    assert str(refusal.value) == words


@pytest.mark.parametrize("value, words", [
    (0, "count = 0 is below 1"), (9, "count = 9 is above 8, the most"), (2.0, "count = 2.0 is not a whole number"),
    (True, "count = True is not a whole number"), (None, "count = None is not a whole number"),
])
def test_counts_past_the_ends_are_refused(value, words):
    with pytest.raises(ValueError) as refusal:
        limits.check_count("count", value, 1, 8, "the most")
    assert str(refusal.value) == words


@pytest.mark.parametrize("value", [1, 8])
def test_counts_at_the_ends_pass(value):
    limits.check_count("count", value, 1, 8, "the most")


@pytest.mark.parametrize("value", ["1:2", 1, None, ["1:1"], {"1:1": 1}])
def test_choices_outside_the_list_are_refused(value):
    with pytest.raises(ValueError, match=r"ratio = .* is not a ratio \('1:1' or '1:4'\)"):
        limits.check_choice("ratio", value, ("1:1", "1:4"), "a ratio")


def test_other_kit_is_refused():
    limits.check_kit("sky130")
    with pytest.raises(ValueError, match=r"kit = 'nokit' is not a kit that satprim draws for \('sky130'\)"):
        limits.check_kit("nokit")


def test_the_tests_match_a_name_only_with_its_whole_value():
    assert re.search(named("w", 0.415), "w = 0.415 um is below 0.42 um")
    assert re.search(named("nf", 2), "w / nf = 0.4 um (w = 0.8 um, nf = 2) is below 0.42 um")
    assert not re.search(named("w", 0.41), "w = 0.415 um is below 0.42 um")
    assert not re.search(named("nf", 0.4), "w / nf = 0.4 um is below 0.42 um")
    assert not re.search(named("l", 1.0), "wl = 1.0 um")
    assert not re.search(named("w", "1"), "w = 1 um")
