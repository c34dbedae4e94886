# ------------------------------------------------------------------
# test_mos_match.py         mos_match figures on known currents
# ------------------------------------------------------------------
import pytest

from tests.benchrun import run_deck

CLEAN = {"err_n1": 0, "err_n2": 0, "err_n3": 0, "err_n4": 0, "err_p1": 0, "err_p2": 0,
         "os_n": 0, "os_p": 0}


def run_bench(tmp_path, params, cells="ideal_mos.spice"):
    return run_deck(tmp_path, "mos_match.sp", {**CLEAN, **params}, cells)


# --------------------------- mirrors ------------------------------
@pytest.mark.parametrize("errors, worst", [
    ((0.3, -0.5, 0.2, 0.1), -0.5),
    ((-0.5, 0.3, 0.1, 0.2), -0.5),
    ((0.1, 0.2, 0.3, -0.6), -0.6),
    ((0.1, 0.2, -0.6, 0.3), -0.6),
    ((0.4, 0.1, 0.2, -0.3), 0.4),
    ((0.1, 0.2, -0.3, 0.4), 0.4),
], ids=["out2", "out1", "out4", "out3", "positive_first", "positive_last"])
def test_nmos_mirror_takes_the_signed_worst(tmp_path, ngspice, errors, worst):
    params = {f"err_n{k}": value for k, value in enumerate(errors, start=1)}
    figures, log = run_bench(tmp_path, params)
    for k, value in enumerate(errors, start=1):
        assert figures[f"nmos_out{k}_pct"] == pytest.approx(value, abs=1e-4), log
    assert figures["nmos_mirror_pct"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("errors, worst", [((0.2, -0.7), -0.7), ((-0.7, 0.2), -0.7), ((0.5, -0.1), 0.5)])
def test_pmos_mirror_takes_the_signed_worst(tmp_path, ngspice, errors, worst):
    figures, log = run_bench(tmp_path, {"err_p1": errors[0], "err_p2": errors[1]})
    assert figures["pmos_mirror_pct"] == pytest.approx(worst, abs=1e-4), log


@pytest.mark.parametrize("error", [1.05, -1.05])
def test_mirror_just_past_the_limit(tmp_path, ngspice, error):
    figures, _ = run_bench(tmp_path, {"err_n3": error, "err_p1": error})
    assert figures["nmos_mirror_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["pmos_mirror_pct"] == pytest.approx(error, abs=1e-4)


def test_mirror_figure_agrees_with_the_printed_currents(tmp_path, ngspice):
    """The figure against a calculation from the same run's currents, ratio 6 and 1."""
    figures, _ = run_bench(tmp_path, {"err_n2": 0.37, "err_p2": -0.21})
    by_hand = 100 * (figures["i_out_n2"] / (6 * figures["i_in_n"]) - 1)
    assert figures["i_in_n"] == pytest.approx(1e-3 / 6, rel=1e-5)
    assert figures["nmos_mirror_pct"] == pytest.approx(by_hand, abs=2e-3)
    assert figures["nmos_mirror_pct"] == pytest.approx(0.37, abs=2e-3)
    by_hand = 100 * (figures["i_out_p2"] / figures["i_in_p"] - 1)
    assert figures["pmos_mirror_pct"] == pytest.approx(by_hand, abs=2e-2)


# ---------------------------- pairs -------------------------------
@pytest.mark.parametrize("offset_n, offset_p", [(0.7e-3, -0.4e-3), (-0.4e-3, 0.7e-3),
                                                (1.05e-3, -1.05e-3)])
def test_pair_offsets_keep_their_sign(tmp_path, ngspice, offset_n, offset_p):
    figures, log = run_bench(tmp_path, {"os_n": offset_n, "os_p": offset_p})
    assert figures["nmos_pair_mv"] == pytest.approx(1e3 * offset_n, abs=0.02), log
    assert figures["pmos_pair_mv"] == pytest.approx(1e3 * offset_p, abs=0.02), log


def test_pair_outside_the_sweep_gives_no_figure(tmp_path, ngspice):
    figures, log = run_bench(tmp_path, {"os_n": 0.05})
    assert "nmos_pair_mv" not in figures, log
    assert figures["pmos_pair_mv"] == pytest.approx(0.0, abs=0.02)


def test_missing_cells_give_no_figure(tmp_path, ngspice):
    figures, log = run_bench(tmp_path, {}, cells=None)
    assert not any(name.endswith(("_pct", "_mv")) for name in figures), log
