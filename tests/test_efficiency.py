# ------------------------------------------------------------------
# test_efficiency.py        linear efficiency model of the output stage
# ------------------------------------------------------------------
import math

import pytest

from sailet.scpa.efficiency import (
    alpha_max, beta, beta_from_unit, efficiency, eta_max, fundamental, peak,
)


# ------------------------ thesis points ---------------------------
def test_fundamental_of_square_wave():
    assert fundamental(1.1) == pytest.approx(0.7003, abs=1e-4)


def test_beta_0035_optimum():
    assert alpha_max(0.035) == pytest.approx(5.43, abs=0.01)
    assert eta_max(0.035) == pytest.approx(0.728, abs=0.005)


def test_beta_0082_optimum():
    """The thesis gives 3.6 to one decimal; (3.30) itself gives 3.633."""
    assert alpha_max(0.082) == pytest.approx(3.6, abs=0.05)
    assert alpha_max(0.082) == pytest.approx(3.633, abs=0.001)


def test_exact_optimum_against_approximation():
    """(3.31) drops beta against 1, so it overstates (3.24) at alpha_max.

    Exactly, eta(alpha_max) = 1 / (1 + 2 beta + 2 sqrt(beta (1 + beta))), so
    (3.31) / (3.24) - 1 = (2 beta + 2 sqrt(beta) (sqrt(1 + beta) - 1)) / (1 + 2 sqrt(beta)),
    which lies between 2 beta / (1 + 2 sqrt(beta)) and 2 beta. At beta = 0.035 that is
    5.6 %, so a 2 % bound does not hold and the test checks the 2 beta bound.
    """
    b = 0.035
    exact = efficiency(alpha_max(b), b)
    assert exact == pytest.approx(1 / (math.sqrt(1 + b) + math.sqrt(b)) ** 2, rel=1e-12)
    excess = eta_max(b) / exact - 1
    assert 2 * b / (1 + 2 * math.sqrt(b)) <= excess <= 2 * b
    assert excess == pytest.approx(0.0557, abs=0.0005)


def test_linear_model_under_simulation():
    """The thesis puts (3.24) at 2.4 GHz 3 % under the simulated 72 %."""
    assert efficiency(alpha_max(0.035), 0.035) == pytest.approx(0.69, abs=0.005)


@pytest.mark.parametrize("r_on, p_switch, expected, tolerance", [
    (0.13, 67.73e-3, 0.035, 0.002),
    (0.155, 133e-3, 0.082, 0.003),
])
def test_beta_from_thesis_stages(r_on, p_switch, expected, tolerance):
    assert beta(r_on, p_switch, 1.1) == pytest.approx(expected, abs=tolerance)


# ---------------------- unit against stage ------------------------
@pytest.mark.parametrize("r_on, p_switch, f, vdd", [
    (0.13, 67.73e-3, 2.4e9, 1.1),
    (2.3, 5.9e-3, 2.4e9, 1.2),
    (0.7, 0.02, 5e9, 0.9),
])
def test_unit_beta_matches_stage_beta(r_on, p_switch, f, vdd):
    """N cancels: R_on0 = N R_on and C_p0 = P_switch / (N f VDD^2)."""
    units = 31
    c_p0 = p_switch / (units * f * vdd ** 2)
    assert beta_from_unit(units * r_on, c_p0, f) == pytest.approx(beta(r_on, p_switch, vdd), rel=1e-12)


def test_short_circuit_term_adds():
    plain = beta_from_unit(71.0, 20e-15, 2.4e9)
    assert beta_from_unit(71.0, 20e-15, 2.4e9, t_sc=5e-12, r_sc0=1e3) == pytest.approx(
        plain * (20e-15 + 2 * 5e-12 / 1e3) / 20e-15, rel=1e-12)
    assert beta_from_unit(71.0, 20e-15, 2.4e9, t_sc=0.0, r_sc0=1e3) == plain


# ------------------------ optimum of (3.24) -----------------------
@pytest.mark.parametrize("b", [0.035, 0.082, 0.5])
def test_alpha_max_is_the_optimum(b):
    best = alpha_max(b)
    assert efficiency(0.9 * best, b) < efficiency(best, b)
    assert efficiency(1.1 * best, b) < efficiency(best, b)

    step = 1e-4 * best
    slope = (efficiency(best + step, b) - efficiency(best - step, b)) / (2 * step)
    assert abs(slope) < 1e-8


# --------------------------- sweep peak ---------------------------
def test_peak_left_of_greatest_sample():
    """Left neighbour higher: the vertex of the parabola is at alpha 2.75."""
    alpha, eta = peak([1.0, 2.0, 3.0, 4.0], [0.2, 0.7, 0.8, 0.5])
    assert alpha == pytest.approx(2.75, rel=1e-12)
    assert eta == pytest.approx(0.8125, rel=1e-12)


def test_peak_right_of_greatest_sample():
    """Right neighbour higher: the vertex of the parabola is at alpha 2.25."""
    alpha, eta = peak([1.0, 2.0, 3.0, 4.0], [0.5, 0.8, 0.7, 0.2])
    assert alpha == pytest.approx(2.25, rel=1e-12)
    assert eta == pytest.approx(0.8125, rel=1e-12)


@pytest.mark.parametrize("alphas", [
    [1.0, 2.0, 3.0, 4.0, 5.0],
    [1.0, 1.7, 3.1, 3.4, 6.0],
])
def test_peak_recovers_parabola_vertex(alphas):
    etas = [0.7 - 0.05 * (alpha - 2.9) ** 2 for alpha in alphas]
    alpha, eta = peak(alphas, etas)
    assert alpha == pytest.approx(2.9, rel=1e-12)
    assert eta == pytest.approx(0.7, rel=1e-12)


def test_peak_of_model_sweep():
    alphas = [1.0 + 0.5 * index for index in range(20)]
    etas = [efficiency(alpha, 0.035) for alpha in alphas]
    alpha, eta = peak(alphas, etas)
    assert alpha == pytest.approx(alpha_max(0.035), abs=0.05)
    assert eta == pytest.approx(efficiency(alpha_max(0.035), 0.035), abs=1e-4)


def test_peak_tie_keeps_lower_alpha():
    """Equal samples at alpha 2 and 4: the parabola about alpha 2 has its vertex at 13/6."""
    alpha, eta = peak([1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 1.0, 0.5, 1.0, 0.0])
    assert alpha == pytest.approx(13 / 6, rel=1e-12)
    assert eta == pytest.approx(49 / 48, rel=1e-12)


@pytest.mark.parametrize("alphas, etas, message", [
    ([1.0, 2.0, 3.0], [0.5, 0.6], "against"),
    ([1.0, 2.0], [0.5, 0.6], "three points"),
    ([1.0, 2.0, 3.0], [0.5, float("nan"), 0.6], "not finite"),
    ([1.0, float("inf"), 3.0], [0.5, 0.7, 0.6], "not finite"),
    ([1.0, 2.0, 3.0], [0.5, "0.7", 0.6], "not a number"),
    ([1.0, None, 3.0], [0.5, 0.7, 0.6], "not a number"),
    ([1.0, 2.0, 3.0], [0.5, True, 0.6], "not a number"),
    ([1.0, 3.0, 2.0], [0.5, 0.7, 0.6], "strictly increasing"),
    ([1.0, 2.0, 2.0], [0.5, 0.7, 0.6], "strictly increasing"),
    ([1.0, 2.0, 3.0], [0.9, 0.7, 0.6], "did not bracket"),
    ([1.0, 2.0, 3.0], [0.5, 0.7, 0.8], "did not bracket"),
    (5.0, [0.5, 0.7, 0.6], "sequence"),
])
def test_peak_refusals(alphas, etas, message):
    with pytest.raises(ValueError, match=message):
        peak(alphas, etas)


# ------------------------- garbled inputs -------------------------
GARBLED = [0, 0.0, -1.0, float("nan"), float("inf"), True, "0.035", None]


@pytest.mark.parametrize("value", GARBLED)
def test_garbled_single_inputs_fail(value):
    for function in (fundamental, alpha_max, eta_max):
        with pytest.raises(ValueError):
            function(value)


@pytest.mark.parametrize("value", GARBLED)
@pytest.mark.parametrize("call", [
    lambda value: beta(value, 67.73e-3, 1.1),
    lambda value: beta(0.13, value, 1.1),
    lambda value: beta(0.13, 67.73e-3, value),
    lambda value: beta_from_unit(value, 20e-15, 2.4e9),
    lambda value: beta_from_unit(71.0, value, 2.4e9),
    lambda value: beta_from_unit(71.0, 20e-15, value),
    lambda value: beta_from_unit(71.0, 20e-15, 2.4e9, t_sc=5e-12, r_sc0=value),
    lambda value: efficiency(value, 0.035),
    lambda value: efficiency(5.43, value),
])
def test_garbled_inputs_fail(call, value):
    with pytest.raises(ValueError):
        call(value)


@pytest.mark.parametrize("t_sc", [-1e-12, float("nan"), True, "5e-12"])
def test_garbled_short_circuit_time_fails(t_sc):
    with pytest.raises(ValueError):
        beta_from_unit(71.0, 20e-15, 2.4e9, t_sc=t_sc, r_sc0=1e3)


def test_short_circuit_time_needs_resistance():
    with pytest.raises(ValueError, match="r_sc0"):
        beta_from_unit(71.0, 20e-15, 2.4e9, t_sc=5e-12)
