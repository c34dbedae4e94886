# ------------------------------------------------------------------
# phasor.py                 AM-AM and AM-PM of partial codes
# ------------------------------------------------------------------
import cmath
import math

from sailet import values
from sailet.measure import codes
from sailet.scpa.network import F_LO, R_LOAD

UNITS = 31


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
        r_sw=values.positive("r_sw", r_sw),
        r_st=values.positive("r_st", r_st),
        c_u=values.positive("c_u", c_u),
        inductance=values.positive("network inductance", inductance),
        resistance=values.not_negative("network resistance", resistance),
        shunt=values.positive("network shunt", shunt),
        vdd=values.positive("vdd", vdd),
        units=values.whole("units", units, 1),
        f=values.positive("f", f),
        r_load=values.positive("r_load", r_load),
        l_bond=values.not_negative("l_bond", l_bond),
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
    return _phasor(values.whole("n", n, 0, stage["units"]), stage)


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
    units = values.whole("units", units, 1)
    if units != codes.CODES - 1:
        raise ValueError(f"the code measure takes {codes.CODES - 1} units, not {units}")
    amplitudes, phases = sweep(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond)
    return codes.linearity(amplitudes, phases)


def power_dbm(n, r_sw, r_st, c_u, network, vdd,
              units=UNITS, f=F_LO, r_load=R_LOAD, l_bond=0.0):
    """Power into r_load at code n."""
    stage = _stage(r_sw, r_st, c_u, network, vdd, units, f, r_load, l_bond)
    n = values.whole("n", n, 0, stage["units"])
    if n == 0:
        raise ValueError("code 0 delivers no power, so it has no level in dBm")
    power = abs(_phasor(n, stage)) ** 2 / (2 * stage["r_load"])
    return 10 * math.log10(power / 1e-3)
