# ------------------------------------------------------------------
# test_npn_match.py         npn_match figures on known junctions
# ------------------------------------------------------------------
import math

import pytest

from tests.benchrun import run_deck

THERMAL = 0.0258653


def run_bench(tmp_path, params, cells="ideal_npn.spice"):
    return run_deck(tmp_path, "npn_match.sp", {"os_large": 0, "os_small": 0, **params}, cells)


@pytest.mark.parametrize("large, small", [(0.4e-3, -0.7e-3), (-0.4e-3, 0.7e-3), (1.05e-3, -1.05e-3)])
def test_offset_is_first_less_second(tmp_path, ngspice, large, small):
    """The second device needs `large` more VBE, so the figure is its negative."""
    figures, log = run_bench(tmp_path, {"os_large": large, "os_small": small})
    assert figures["vbe_offset_mv"] == pytest.approx(-1e3 * large, abs=1e-3), log
    assert figures["vbe_offset_small_mv"] == pytest.approx(-1e3 * small, abs=1e-3), log


def test_vbe_agrees_with_the_junction_law(tmp_path, ngspice):
    """VBE at 500 uA from VT ln(Ic/Is), against the printed value."""
    figures, _ = run_bench(tmp_path, {})
    assert figures["vbe1"] == pytest.approx(THERMAL * math.log(500e-6 / 1e-16), abs=5e-5)
    assert figures["vbe3"] == pytest.approx(THERMAL * math.log(100e-6 / 2.5e-17), abs=5e-5)


def test_missing_cells_give_no_figure(tmp_path, ngspice):
    figures, log = run_bench(tmp_path, {}, cells=None)
    assert "vbe_offset_mv" not in figures and "vbe_offset_small_mv" not in figures, log
