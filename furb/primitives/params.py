import re

from furb.draw import nm


def check_unknown(unknown):
    if unknown:
        raise ValueError(f"unknown parameter {', '.join(sorted(unknown))}")


def check_name(name):
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
        raise ValueError(f"name {name!r} is no cell name (a letter, then letters, digits or _)")


def check_length(label, value, grid):
    """A length in um: a real number above zero on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{label} must be a number in um, not {type(value).__name__} {value!r}")
    if not value > 0:
        raise ValueError(f"{label} = {value!r} um must be above zero")
    step = nm(grid)
    if abs(value * 1000 - nm(value)) > 1e-6 or nm(value) % step:
        raise ValueError(f"{label} = {value!r} um is off the {grid:g} um grid")
    return float(value)


def check_count(label, value, least, most):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{label} must be an integer, not {type(value).__name__} {value!r}")
    if value < least:
        raise ValueError(f"{label} = {value} is under {least}")
    if value > most:
        raise ValueError(f"{label} = {value} is over {most}")
    return value
