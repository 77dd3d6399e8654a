import inspect
import math
import re

from furb.draw import nm

# stated bound on the width of a tie ring, in um; one contact row (0.3 um) makes the tie, and at 10 um the
# ring's contact array stays under 30 rows
RING_MOST = 10.0


def parameters(function):
    """The keywords a primitive takes, in its own order."""
    return [name for name, each in inspect.signature(function).parameters.items()
            if each.kind is not inspect.Parameter.VAR_KEYWORD]


def check_unknown(unknown, function):
    if unknown:
        raise ValueError(f"unknown parameter {', '.join(sorted(unknown))}; {function.__name__} takes "
                         f"{', '.join(parameters(function))}")


def check_choice(label, value, choices):
    """A string out of choices; a list, a number or any other type is refused by name."""
    if not isinstance(value, str) or value not in choices:
        raise ValueError(f"{label} = {value!r} is none of {', '.join(choices)}")
    return value


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ValueError(f"name {name!r} is no cell name (a letter, then letters, digits or _)")


def check_length(label, value, grid, most, source=None):
    """A length in um: a finite number above zero, at most most, on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{label} must be a number in um, not {type(value).__name__} {value!r}")
    try:
        finite = math.isfinite(value)
    except OverflowError:
        finite = False
    if not finite:
        raise ValueError(f"{label} = {value!r} um is no finite number")
    if not value > 0:
        raise ValueError(f"{label} = {value!r} um must be above zero")
    # the bound goes before the grid, because nm() of a huge value overflows
    if value > most + 1e-9:
        named = f"{source} = {most:.10g} um" if source else f"{most:.10g} um"
        raise ValueError(f"{label} = {value:.10g} um is over {named}")
    step = nm(grid)
    if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % step:
        raise ValueError(f"{label} = {value!r} um is off the {grid:g} um grid")
    return float(value)


def check_positive(label, value, unit=""):
    """A finite number above zero, not a bool."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        shown = f"{value!r} {unit}" if unit else repr(value)
        raise ValueError(f"{label} = {shown} is no positive finite number")
    return value


def check_whole(label, value):
    """An integer of 1 or more, not a bool."""
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{label} = {value!r} is no whole number of 1 or more")
    return value


def check_count(label, value, least, most):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{label} must be an integer, not {type(value).__name__} {value!r}")
    if value < least:
        raise ValueError(f"{label} = {value} is under {least}")
    if value > most:
        raise ValueError(f"{label} = {value} is over {most}")
    return value


# CELL SIZE
def die_side(kit):
    """The shorter side of the largest die the kit's seal ring PCell draws, in um."""
    return min(kit.rule("sealring_complete_maxL"), kit.rule("sealring_complete_maxW"))


def check_outline(cell):
    """Raises where the drawn cell is wider or taller than die_side; returns the cell."""
    side = die_side(cell.kit)
    bounds = cell.canvas.bounds()
    for label, value in (("width", bounds.width()), ("height", bounds.height())):
        if value > nm(side):
            raise ValueError(f"{cell.name} is {value / 1000:.10g} um in {label}, over the {side:g} um side of the "
                             "kit's largest die (sealring_complete_maxL, sealring_complete_maxW)")
    return cell
