# ------------------------------------------------------------------
# network.py                L match from 50 ohm down to the array
# ------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

F_LO    = 2.4e9
R_LOAD  = 50.0
Q_COIL  = 15.0


@dataclass(frozen=True)
class Network:
    inductance: float     # H, series from out
    resistance: float     # ohm, series resistance of that inductor
    shunt: float          # F, across the 50 ohm load
    q_match: float


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and above zero, not {value!r}")
    return float(value)


def match(r_array, c_total, q_coil=Q_COIL, f=F_LO, r_load=R_LOAD):
    """Series L (resonating C_total) and shunt C that present r_array to the array."""
    r_array = _positive("r_array", r_array)
    c_total = _positive("c_total", c_total)
    q_coil = _positive("q_coil", q_coil)
    f = _positive("f", f)
    r_load = _positive("r_load", r_load)
    if r_array >= r_load:
        raise ValueError(f"an L match cannot step {r_load:g} ohm down to {r_array:g} ohm")

    omega = 2 * math.pi * f
    q_match = math.sqrt(r_load / r_array - 1)
    reactance = q_match * r_array + 1 / (omega * c_total)
    inductance = reactance / omega
    return Network(
        inductance=inductance,
        resistance=reactance / q_coil,
        shunt=q_match / (omega * r_load),
        q_match=q_match,
    )
