# ------------------------------------------------------------------
# values.py                 checked numeric inputs of the models
# ------------------------------------------------------------------
import math
import numbers


def _number(name, value, kind="a number"):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be {kind}, not {value!r}")
    return value


def positive(name, value):
    """A finite number above zero, as a float."""
    value = _number(name, value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and above zero, not {value!r}")
    return float(value)


def not_negative(name, value):
    """A finite number of zero or more, as a float."""
    value = _number(name, value)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not below zero, not {value!r}")
    return float(value)


def whole(name, value, low, high=None):
    """A whole number from low to high, as an int."""
    value = _number(name, value, "a whole number")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    value = int(value)
    if value < low or (high is not None and value > high):
        top = "" if high is None else f" to {high}"
        raise ValueError(f"{name} must be {low}{top}, not {value}")
    return value
