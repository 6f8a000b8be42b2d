"""Refusals must name the parameter that the caller gave and its value, as the caller wrote it."""

import re

import pytest

# Values of the wrong type that every size parameter must refuse
WRONG_TYPES = ["1", None, True, float("nan")]


def written(value):
    return str(value) if isinstance(value, int) and not isinstance(value, bool) else repr(value)


def named(parameter, value):
    """A pattern for 'parameter = value', not inside another name (w / nf is not nf)."""
    return rf"(?<!/ )(?<!\w){re.escape(parameter)} = {re.escape(written(value))}(?![\w.])"


def refused(draw, given, parameters, limit=None):
    """draw(**given) raises a ValueError that names each of parameters with its value, and the limit if given."""
    first, *others = parameters
    with pytest.raises(ValueError, match=named(first, given[first])) as refusal:
        draw(**given)
    message = str(refusal.value)
    for parameter in others:
        assert re.search(named(parameter, given[parameter]), message), message
    if limit is not None:
        assert limit in message, message
    return message
