# ------------------------------------------------------------------
# test_study.py             beta study figures on an ideal stage
# ------------------------------------------------------------------
import re

import pytest

from sailet.scpa import efficiency, study
from tests.benchrun import run_deck


def run_bench(tmp_path, r_known, c_known):
    """The bench with the ideal stage in place of the extracted unit; its figures as the post script reads them."""
    run_deck(tmp_path, "beta_study.sp", {"r_known": r_known, "c_known": c_known}, "ideal_stage.spice")
    return study.read_figures(tmp_path / "run.log")


@pytest.fixture(scope="module")
def ideal(tmp_path_factory, ngspice):
    path = tmp_path_factory.mktemp("ideal")
    return run_bench(path, 51.0, "58f"), path


def test_ron0_of_a_known_switch(ideal):
    figures, _ = ideal
    assert figures["ron0_ohm"] == pytest.approx(51.01, rel=0.01)


def test_cp0_of_a_known_capacitor(ideal):
    figures, _ = ideal
    assert figures["cp0_ff"] == pytest.approx(58.0, rel=0.01)


def test_static_resistance_of_a_known_switch(ideal):
    figures, _ = ideal
    assert figures["rstatic_ohm"] == pytest.approx(51.01, rel=0.01)


def test_beta_from_the_run_agrees_with_the_model(ideal):
    figures, _ = ideal
    results = study.study(figures)
    assert results["beta"] == pytest.approx(efficiency.beta_from_unit(51.01, 58e-15, 2.4e9), rel=0.02)
    assert results["ron_ratio"] == pytest.approx(1.0, abs=0.01)


def test_sweep_of_an_ideal_stage_follows_the_model(ideal):
    """With a constant R_on and a linear C_p the sweep is the model, less the harmonics that the coil passes."""
    figures, _ = ideal
    alphas, etas = study.sweep(figures)
    beta = study.study(figures)["beta"]
    for alpha, eta in zip(alphas, etas):
        assert eta == pytest.approx(efficiency.efficiency(alpha, beta), abs=0.03)


def test_main_prints_every_figure(ideal, capsys):
    _, path = ideal
    assert study.main([str(path / "run.log")]) == 0
    printed = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert {"beta", "alpha_max_model", "alpha_max_sweep", "eta_max_sweep_pct", "ron_ratio",
            "q15_pout_10ohm_dbm", "q15_eff_10ohm_pct"} <= set(printed)


# ------------------------- refused input --------------------------
def test_missing_output_fails(tmp_path, capsys):
    assert study.main([str(tmp_path / "none.log")]) == 1
    assert "no such ngspice output" in capsys.readouterr().err


def test_empty_output_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    with pytest.raises(ValueError, match="no figure"):
        study.read_figures(tmp_path / "run.log")


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("ron0_ohm = 5.1e+01\ncp0_ff = nonsense\n")
    with pytest.raises(ValueError, match="cp0_ff is not a number"):
        study.read_figures(tmp_path / "run.log")


def test_missing_figure_fails(ideal):
    figures, _ = ideal
    figures = dict(figures)
    del figures["pout4"]
    with pytest.raises(ValueError, match="no pout4"):
        study.study(figures)


def test_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert study.main([]) == 2
