# ------------------------------------------------------------------
# test_passive_match.py     rppd_match and cmim_match on known values
# ------------------------------------------------------------------
import pytest

from tests.benchrun import run_deck

DEFAULTS = {"low_large": 1, "low_small": 1, "ca": "440f", "cb": "440f", "csa": "100f", "csb": "100f"}


def run_bench(tmp_path, bench, params, cells="ideal_passives.spice"):
    return run_deck(tmp_path, bench, {**DEFAULTS, **params}, cells)


def tap_error(low):
    """Middle tap over half the string, in %, with the lower half scaled by `low`."""
    return 100 * (2 * low / (1 + low) - 1)


# ----------------------------- rppd -------------------------------
@pytest.mark.parametrize("low_large, low_small", [(1.01, 0.99), (0.99, 1.01), (1.0101, 0.9899)])
def test_tap_error_sign_and_size(tmp_path, ngspice, low_large, low_small):
    figures, log = run_bench(tmp_path, "rppd_match.sp", {"low_large": low_large, "low_small": low_small})
    assert figures["tap_error_pct"] == pytest.approx(tap_error(low_large), abs=1e-4), log
    assert figures["tap_error_small_pct"] == pytest.approx(tap_error(low_small), abs=1e-4), log


def test_tap_error_just_past_the_limit(tmp_path, ngspice):
    figures, _ = run_bench(tmp_path, "rppd_match.sp", {"low_large": 1.0102, "low_small": 0.9898})
    assert figures["tap_error_pct"] > 0.5 and figures["tap_error_small_pct"] < -0.5


def test_string_current_by_hand(tmp_path, ngspice):
    """1.2 V across 8 kohm and 4 kohm in parallel is 450 uA out of the source."""
    figures, _ = run_bench(tmp_path, "rppd_match.sp", {})
    assert figures["i_string"] == pytest.approx(-1.2 / 8e3 - 1.2 / 4e3, rel=1e-4)


# ----------------------------- cmim -------------------------------
@pytest.mark.parametrize("ca, cb, error", [("444.4f", "440f", 1.0), ("440f", "444.4f", -0.990099),
                                           ("444.62f", "440f", 1.05)])
def test_ratio_error_sign_and_size(tmp_path, ngspice, ca, cb, error):
    figures, log = run_bench(tmp_path, "cmim_match.sp", {"ca": ca, "cb": cb, "csa": cb, "csb": ca})
    assert figures["ratio_error_pct"] == pytest.approx(error, abs=2e-3), log
    assert figures["ratio_error_small_pct"] == pytest.approx(100 * (1 / (1 + error / 100) - 1), abs=2e-3), log


def test_capacitance_by_hand(tmp_path, ngspice):
    """The printed plate capacitance against the value drawn, and not the top plate's parasitic."""
    figures, _ = run_bench(tmp_path, "cmim_match.sp", {"ca": "439.68f", "cb": "220f"})
    assert figures["c_a_ff"] == pytest.approx(439.68, rel=1e-3)
    assert figures["c_b_ff"] == pytest.approx(220.0, rel=1e-3)


@pytest.mark.parametrize("bench, figure", [("rppd_match.sp", "tap_error_pct"), ("cmim_match.sp", "ratio_error_pct")])
def test_missing_cells_give_no_figure(tmp_path, ngspice, bench, figure):
    figures, log = run_bench(tmp_path, bench, {}, cells=None)
    assert figure not in figures, log
