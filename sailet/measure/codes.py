# ------------------------------------------------------------------
# codes.py                  AM-AM and AM-PM figures of a code sweep
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

CODES = 32


@dataclass(frozen=True)
class Linearity:
    inl_lsb: float
    inl_code: int
    dnl_lsb: float
    dnl_code: int
    ampm_deg: float
    ampm_code: int


def _numbers(name, values):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a sequence of numbers") from None
    if len(values) != CODES:
        raise ValueError(f"{name} needs {CODES} codes, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def _worst(errors, first):
    """Largest magnitude and its code; the lower code wins a tie."""
    code = max(range(len(errors)), key=lambda index: (abs(errors[index]), -index))
    return abs(errors[code]), code + first


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def linearity(amplitude, phase_deg):
    """INL and DNL against the endpoint line through A(0) and A(31), and AM-PM against code 31."""
    amplitude = _numbers("amplitude", amplitude)
    phase_deg = _numbers("phase", phase_deg)
    lsb = (amplitude[-1] - amplitude[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError("code 31 must give more amplitude than code 0")

    inl = [(a - amplitude[0]) / lsb - n for n, a in enumerate(amplitude)]
    dnl = [(amplitude[n] - amplitude[n - 1]) / lsb - 1 for n in range(1, CODES)]
    ampm = [wrap_deg(phase_deg[n] - phase_deg[-1]) for n in range(1, CODES)]
    inl_lsb, inl_code = _worst(inl, 0)
    dnl_lsb, dnl_code = _worst(dnl, 1)
    ampm_deg, ampm_code = _worst(ampm, 1)
    return Linearity(inl_lsb, inl_code, dnl_lsb, dnl_code, ampm_deg, ampm_code)
