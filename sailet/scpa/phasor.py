# ------------------------------------------------------------------
# phasor.py                 AM-AM and AM-PM of partial codes
# ------------------------------------------------------------------
import cmath
import math
import numbers

from sailet.measure import codes
from sailet.scpa.network import F_LO, R_LOAD

UNITS = 31


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and above zero, not {value!r}")
    return float(value)


def _not_negative(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} must be finite and not below zero, not {value!r}")
    return float(value)


def _whole(name, value, low, high=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if not math.isfinite(value) or value != int(value):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    value = int(value)
    if value < low or (high is not None and value > high):
        top = "" if high is None else f" to {high}"
        raise ValueError(f"{name} must be {low}{top}, not {value}")
    return value


def _stage(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond):
    """Checked values, in the order of the arguments."""
    try:
        inductance = network.inductance
        resistance = network.resistance
        shunt = network.shunt
    except AttributeError:
        raise ValueError("network needs inductance, resistance and shunt, as from match()") from None

    # an ideal coil has no series resistance, so zero is allowed there
    return dict(
        r_sw=_positive("r_sw", r_sw),
        r_st=_positive("r_st", r_st),
        c_u=_positive("c_u", c_u),
        inductance=_positive("network inductance", inductance),
        resistance=_not_negative("network resistance", resistance),
        shunt=_positive("network shunt", shunt),
        vdd=_positive("vdd", vdd),
        units=_whole("units", units, 1),
        f=_positive("f", f),
        r_load=_positive("r_load", r_load),
        l_bond=_not_negative("l_bond", l_bond),
    )


def _phasor(n, stage):
    omega = 2 * math.pi * stage["f"]
    source = 2 / math.pi * stage["vdd"]

    # Thevenin equivalent of the array at out
    on = 1 / (stage["r_sw"] + 1 / (1j * omega * stage["c_u"]))
    off = 1 / (stage["r_st"] + 1 / (1j * omega * stage["c_u"]))
    total = n * on + (stage["units"] - n) * off
    v_th = n * on * source / total
    z_th = 1 / total

    # series coil and bond, then the shunt C across the load
    series = z_th + 1j * omega * (stage["inductance"] + stage["l_bond"]) + stage["resistance"]
    load = 1 / (1 / stage["r_load"] + 1j * omega * stage["shunt"])
    return v_th * load / (series + load)


# ----------------------------- codes ------------------------------
def load_phasor(n, r_sw, r_st, c_u, network, vdd,
                units=UNITS, f=F_LO, r_load=R_LOAD, l_bond=0.0):
    """Complex load voltage at code n, LO fundamental of the on units at phase zero."""
    stage = _stage(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond)
    return _phasor(_whole("n", n, 0, stage["units"]), stage)


def sweep(r_sw, r_st, c_u, network, vdd,
          units=UNITS, f=F_LO, r_load=R_LOAD, l_bond=0.0):
    """Load amplitudes and phases in degrees for codes 0 to units."""
    stage = _stage(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond)
    phasors = [_phasor(n, stage) for n in range(stage["units"] + 1)]
    amplitudes = [abs(phasor) for phasor in phasors]
    phases = [math.degrees(cmath.phase(phasor)) for phasor in phasors]

    # code 0 has no phase of its own, so it borrows the full-scale one
    phases[0] = phases[-1]
    return amplitudes, phases


def linearity(r_sw, r_st, c_u, network, vdd,
              units=UNITS, f=F_LO, r_load=R_LOAD, l_bond=0.0):
    """INL, DNL and AM-PM of the sweep, as sailet.measure.codes.linearity gives them."""
    units = _whole("units", units, 1)
    if units != codes.CODES - 1:
        raise ValueError(f"the code measure takes {codes.CODES - 1} units, not {units}")
    amplitudes, phases = sweep(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond)
    return codes.linearity(amplitudes, phases)


def power_dbm(n, r_sw, r_st, c_u, network, vdd,
              units=UNITS, f=F_LO, r_load=R_LOAD, l_bond=0.0):
    """Power into r_load at code n."""
    stage = _stage(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond)
    n = _whole("n", n, 0, stage["units"])
    if n == 0:
        raise ValueError("code 0 delivers no power, so it has no level in dBm")
    power = abs(_phasor(n, stage)) ** 2 / (2 * stage["r_load"])
    return 10 * math.log10(power / 1e-3)
