# ------------------------------------------------------------------
# network.py                L match from 50 ohm down to the array
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from sailet import values

F_LO    = 2.4e9
R_LOAD  = 50.0
Q_COIL  = 15.0


@dataclass(frozen=True)
class Network:
    inductance: float     # H, series from out
    resistance: float     # ohm, series resistance of that inductor
    shunt: float          # F, across the 50 ohm load
    q_match: float


def match(r_array, c_total, q_coil=Q_COIL, f=F_LO, r_load=R_LOAD, l_bond=0.0):
    """Series L (resonating C_total) and shunt C that present r_array to the array.

    A bond inductance l_bond in the same series branch takes its share of the
    series reactance, and the coil's resistance is that of the coil alone.
    """
    r_array = values.positive("r_array", r_array)
    l_bond = values.not_negative("l_bond", l_bond)
    c_total = values.positive("c_total", c_total)
    q_coil = values.positive("q_coil", q_coil)
    f = values.positive("f", f)
    r_load = values.positive("r_load", r_load)
    if r_array >= r_load:
        raise ValueError(f"an L match cannot step {r_load:g} ohm down to {r_array:g} ohm")

    omega = 2 * math.pi * f
    q_match = math.sqrt(r_load / r_array - 1)
    reactance = q_match * r_array + 1 / (omega * c_total)
    inductance = reactance / omega - l_bond
    if inductance <= 0:
        raise ValueError(f"a bond of {l_bond:g} H leaves no coil for {reactance:g} ohm of series reactance")
    return Network(
        inductance=inductance,
        resistance=omega * inductance / q_coil,
        shunt=q_match / (omega * r_load),
        q_match=q_match,
    )
