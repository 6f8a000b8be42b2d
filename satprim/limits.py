"""Refusals of a generator's parameters, each naming the parameter, the value given and the limit."""

import math
import numbers

from . import tech

# Slack on range comparisons, far below the 5 nm grid
SLACK = 1e-9


def shown(value):
    """The value as the caller wrote it: a whole number plainly, a float or anything else as Python prints it."""
    if isinstance(value, numbers.Integral) and not isinstance(value, bool):
        return str(int(value))
    if is_number(value) and math.isfinite(value):
        return repr(float(value))
    return repr(value)


def is_number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def listed(choices):
    """The choices written as 'a', 'b' or 'c'."""
    names = [repr(choice) for choice in choices]
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} or {names[-1]}"


def check_length(name, value, low, high, low_reason, high_reason):
    """Refuse a length in um that is not a finite number, lies outside low to high or is off the grid."""
    if not is_number(value) or not math.isfinite(value):
        raise ValueError(f"{name} = {shown(value)} is not a length in um")
    if value < low - SLACK:
        raise ValueError(f"{name} = {shown(value)} um is below {low:g} um, {low_reason}")
    if value > high + SLACK:
        raise ValueError(f"{name} = {shown(value)} um is above {high:g} um, {high_reason}")
    if not tech.on_grid(value):
        raise ValueError(f"{name} = {shown(value)} um is off the {tech.GRID * 1000:g} nm grid")


def check_count(name, value, low, high, high_reason):
    """Refuse a count that is not a whole number or lies outside low to high."""
    if not isinstance(value, numbers.Integral) or isinstance(value, bool):
        raise ValueError(f"{name} = {shown(value)} is not a whole number")
    if value < low:
        raise ValueError(f"{name} = {value} is below {low}")
    if value > high:
        raise ValueError(f"{name} = {value} is above {high}, {high_reason}")


def check_choice(name, value, choices, what):
    """Refuse a value that is not one of choices (text only, so that 1 never passes for '1')."""
    if not isinstance(value, str) or value not in choices:
        raise ValueError(f"{name} = {shown(value)} is not {what} ({listed(choices)})")


def check_kit(kit):
    check_choice("kit", kit, (tech.KIT,), "a kit that satprim draws for")
