# ------------------------------------------------------------------
# test_network.py           matching network of the SCPA core
# ------------------------------------------------------------------
import math

import pytest

from sailet.scpa.network import F_LO, match


# ------------------------ reference points ------------------------
@pytest.mark.parametrize("r_array, c_total, inductance, resistance, shunt", [
    (14.0, 4e-12, 2.59e-9, 2.60, 2.13e-12),
    (10.0, 6e-12, 2.06e-9, 2.07, 2.65e-12),
])
def test_reference_points(r_array, c_total, inductance, resistance, shunt):
    net = match(r_array, c_total)
    assert net.inductance == pytest.approx(inductance, abs=0.005e-9)
    assert net.resistance == pytest.approx(resistance, abs=0.005)
    assert net.shunt == pytest.approx(shunt, abs=0.005e-12)


def test_array_sees_r_array():
    """Second calculation: the lossless network's impedance, with C_total, is real and equal to R_l."""
    omega = 2 * math.pi * F_LO
    net = match(10.0, 6e-12)
    load = 1 / (1 / 50 + 1j * omega * net.shunt)
    seen = load + 1j * omega * net.inductance + 1 / (1j * omega * 6e-12)
    assert seen.real == pytest.approx(10.0, rel=1e-9)
    assert abs(seen.imag) < 1e-9


def test_coil_q_sets_resistance():
    assert match(10.0, 6e-12, q_coil=30).resistance == pytest.approx(match(10.0, 6e-12).resistance / 2)


# ----------------------------- limits -----------------------------
def test_just_under_load_matches():
    assert match(49.99, 6e-12).q_match > 0


@pytest.mark.parametrize("r_array", [50.0, 50.01, 75.0])
def test_no_l_match_at_or_above_load(r_array):
    with pytest.raises(ValueError, match="cannot step"):
        match(r_array, 6e-12)


# ------------------------- garbled inputs -------------------------
@pytest.mark.parametrize("args", [
    ("10", 6e-12), (None, 6e-12), (10.0, None), (True, 6e-12),
    (float("nan"), 6e-12), (10.0, float("inf")), (0.0, 6e-12), (-10.0, 6e-12), (10.0, -6e-12),
])
def test_garbled_inputs_fail(args):
    with pytest.raises(ValueError):
        match(*args)


@pytest.mark.parametrize("key", ["q_coil", "f", "r_load"])
def test_garbled_keywords_fail(key):
    with pytest.raises(ValueError):
        match(10.0, 6e-12, **{key: 0})


# --------------------------- bond wire ----------------------------
def test_bond_takes_its_share_of_the_coil():
    """0.25 nH of VSS bond: the coil is 2.06 less 0.25 nH, its r that of 1.81 nH at Q = 15."""
    plain, bonded = match(10.0, 6e-12), match(10.0, 6e-12, l_bond=0.25e-9)
    assert bonded.inductance == pytest.approx(plain.inductance - 0.25e-9, rel=1e-12)
    assert bonded.resistance == pytest.approx(2 * math.pi * F_LO * bonded.inductance / 15, rel=1e-12)
    assert bonded.resistance == pytest.approx(1.82, abs=0.01)
    assert bonded.shunt == plain.shunt


def test_array_sees_r_array_through_coil_and_bond():
    omega = 2 * math.pi * F_LO
    net = match(10.0, 6e-12, q_coil=1e12, l_bond=0.25e-9)
    load = 1 / (1 / 50 + 1j * omega * net.shunt)
    seen = load + 1j * omega * (net.inductance + 0.25e-9) + 1 / (1j * omega * 6e-12)
    assert seen.real == pytest.approx(10.0, rel=1e-6)
    assert abs(seen.imag) < 1e-6


@pytest.mark.parametrize("l_bond, words", [(-1e-12, "not below zero"), (3e-9, "leaves no coil"),
                                           (float("nan"), "not below zero"), ("0.25n", "must be a number")])
def test_bad_bond_refused(l_bond, words):
    with pytest.raises(ValueError, match=words):
        match(10.0, 6e-12, l_bond=l_bond)
