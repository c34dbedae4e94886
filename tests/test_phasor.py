# ------------------------------------------------------------------
# test_phasor.py            AM-AM and AM-PM of partial codes
# ------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from sailet.scpa.network import F_LO, match
from sailet.scpa.phasor import linearity, load_phasor, power_dbm, sweep

C_UNIT  = 194e-15
R_SW    = 71.0
R_ST    = 47.0
VDD     = 1.2
PLAN    = match(10.0, 31 * C_UNIT, q_coil=15)


def signed_inl(amplitudes, code):
    lsb = (amplitudes[-1] - amplitudes[0]) / (len(amplitudes) - 1)
    return (amplitudes[code] - amplitudes[0]) / lsb - code


# -------------------------- straight line -------------------------
def test_equal_resistances_give_a_line():
    """The admittance at out is then the same at every code, so A(n) is exactly proportional to n."""
    result = linearity(R_ST, R_ST, C_UNIT, PLAN, VDD)
    assert result.inl_lsb < 1e-9
    assert result.ampm_deg < 1e-9

    amplitudes, _ = sweep(R_ST, R_ST, C_UNIT, PLAN, VDD)
    assert amplitudes[0] == 0.0
    for n, amplitude in enumerate(amplitudes):
        assert amplitude == pytest.approx(n / 31 * amplitudes[-1], rel=1e-12)


def test_code_zero_borrows_full_scale_phase():
    amplitudes, phases = sweep(R_SW, R_ST, C_UNIT, PLAN, VDD)
    assert amplitudes[0] == 0.0
    assert phases[0] == phases[31]
    assert len(amplitudes) == len(phases) == 32


# ------------------------ nodal solution --------------------------
def stamp(matrix, first, second, admittance):
    """Admittance between two nodes; None is ground."""
    for node in (first, second):
        if node is not None:
            matrix[node, node] += admittance
    if first is not None and second is not None:
        matrix[first, second] -= admittance
        matrix[second, first] -= admittance


@pytest.mark.parametrize("n, l_bond", [(1, 0.0), (12, 0.3e-9), (30, 0.0)])
def test_nodal_matrix_agrees(n, l_bond):
    """Second calculation: every unit, the coil and the load as nodes of one admittance matrix.

    Nodes 0 to 30 sit between each unit's resistance and its capacitor, then out,
    the node between the coil's inductance and its resistance, and load. An on unit's
    source is its Norton current V_f / R_sw.
    """
    omega = 2 * math.pi * F_LO
    source = 2 / math.pi * VDD
    out, coil, load = 31, 32, 33
    matrix = np.zeros((34, 34), dtype=complex)
    current = np.zeros(34, dtype=complex)

    for unit in range(31):
        resistance = R_SW if unit < n else R_ST
        stamp(matrix, unit, None, 1 / resistance)
        stamp(matrix, unit, out, 1j * omega * C_UNIT)
        if unit < n:
            current[unit] = source / resistance

    stamp(matrix, out, coil, 1 / (1j * omega * (PLAN.inductance + l_bond)))
    stamp(matrix, coil, load, 1 / PLAN.resistance)
    stamp(matrix, load, None, 1 / 50.0 + 1j * omega * PLAN.shunt)
    voltages = np.linalg.solve(matrix, current)

    expected = complex(voltages[load])
    found = load_phasor(n, R_SW, R_ST, C_UNIT, PLAN, VDD, l_bond=l_bond)
    assert abs(found - expected) < 1e-9 * abs(expected)


# ------------------------- bowed AM-AM ----------------------------
def test_unequal_resistances_bow_the_line():
    assert linearity(R_SW, R_ST, C_UNIT, PLAN, VDD).inl_lsb > 0.1


def test_swapped_resistances_bow_the_other_way():
    higher, _ = sweep(R_SW, R_ST, C_UNIT, PLAN, VDD)
    lower, _ = sweep(R_ST, R_SW, C_UNIT, PLAN, VDD)
    above = signed_inl(higher, 15)
    below = signed_inl(lower, 15)
    assert above > 0.1
    assert below < -0.1


# ------------------------- full-scale power -----------------------
def test_full_scale_power_matches_hand_formula():
    """Lossless match to R_l = 10 ohm: P = (V_f^2 / 2) R_l / (R_on + R_l)^2 with R_on = 2.3 ohm."""
    lossless = match(10.0, 31 * C_UNIT, q_coil=1e9)
    source = 2 / math.pi * VDD
    hand = source ** 2 / 2 * 10.0 / (2.3 + 10.0) ** 2
    found = power_dbm(31, 31 * 2.3, R_ST, C_UNIT, lossless, VDD)
    assert found == pytest.approx(10 * math.log10(hand / 1e-3), abs=0.05)


def test_coil_loss_lowers_power():
    lossless = match(10.0, 31 * C_UNIT, q_coil=1e9)
    assert power_dbm(31, R_SW, R_ST, C_UNIT, PLAN, VDD) < power_dbm(31, R_SW, R_ST, C_UNIT, lossless, VDD)


# ------------------------- garbled inputs -------------------------
@pytest.mark.parametrize("n", [-1, 32, 2.5, float("nan"), True, "3", None])
def test_code_outside_range_fails(n):
    with pytest.raises(ValueError, match="n must"):
        load_phasor(n, R_SW, R_ST, C_UNIT, PLAN, VDD)


def test_code_beyond_smaller_array_fails():
    with pytest.raises(ValueError, match="n must"):
        load_phasor(8, R_SW, R_ST, C_UNIT, PLAN, VDD, units=7)


def test_power_at_code_zero_fails():
    with pytest.raises(ValueError, match="no power"):
        power_dbm(0, R_SW, R_ST, C_UNIT, PLAN, VDD)


@pytest.mark.parametrize("units", [0, -31, 31.5, True, "31", None])
def test_garbled_units_fail(units):
    with pytest.raises(ValueError, match="units"):
        sweep(R_SW, R_ST, C_UNIT, PLAN, VDD, units=units)


def test_code_measure_needs_31_units():
    with pytest.raises(ValueError, match="31 units"):
        linearity(R_SW, R_ST, C_UNIT, PLAN, VDD, units=15)


GARBLED = [0, 0.0, -1.0, float("nan"), float("inf"), True, "71", None]


@pytest.mark.parametrize("value", GARBLED)
@pytest.mark.parametrize("position", [1, 2, 3, 5], ids=["r_sw", "r_st", "c_u", "vdd"])
@pytest.mark.parametrize("function", [load_phasor, power_dbm])
def test_garbled_arguments_fail(function, position, value):
    args = [5, R_SW, R_ST, C_UNIT, PLAN, VDD]
    args[position] = value
    with pytest.raises(ValueError):
        function(*args)


@pytest.mark.parametrize("value", GARBLED)
@pytest.mark.parametrize("position", [0, 1, 2, 4], ids=["r_sw", "r_st", "c_u", "vdd"])
@pytest.mark.parametrize("function", [sweep, linearity])
def test_garbled_sweep_arguments_fail(function, position, value):
    args = [R_SW, R_ST, C_UNIT, PLAN, VDD]
    args[position] = value
    with pytest.raises(ValueError):
        function(*args)


@pytest.mark.parametrize("value", GARBLED)
@pytest.mark.parametrize("key", ["f", "r_load"])
def test_garbled_keywords_fail(key, value):
    with pytest.raises(ValueError):
        sweep(R_SW, R_ST, C_UNIT, PLAN, VDD, **{key: value})


@pytest.mark.parametrize("l_bond", [-0.1e-9, float("inf"), True, "0.3e-9", None])
def test_garbled_bond_fails(l_bond):
    with pytest.raises(ValueError, match="l_bond"):
        sweep(R_SW, R_ST, C_UNIT, PLAN, VDD, l_bond=l_bond)


class Bare:
    inductance = PLAN.inductance
    shunt = PLAN.shunt


@pytest.mark.parametrize("network", [None, "PLAN", Bare()])
def test_network_without_elements_fails(network):
    with pytest.raises(ValueError, match="network needs"):
        sweep(R_SW, R_ST, C_UNIT, network, VDD)


@pytest.mark.parametrize("field, value", [
    ("inductance", 0.0), ("inductance", -2e-9), ("shunt", 0.0),
    ("resistance", -1.0), ("resistance", float("nan")), ("shunt", True),
])
def test_network_with_bad_element_fails(field, value):
    network = dataclasses.replace(PLAN, **{field: value})
    with pytest.raises(ValueError, match=field):
        sweep(R_SW, R_ST, C_UNIT, network, VDD)
