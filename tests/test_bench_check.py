# ------------------------------------------------------------------
# test_bench_check.py       decks and figures of the codes bench check
# ------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from sailet.scpa import bench_check

PERIOD = bench_check.PERIOD


def waves(amplitudes, current=0.02, periods=22, points=200):
    """A load sine whose amplitude steps at whole periods, and a flat VDD_PA current."""
    times = np.arange(periods * points + 1) * PERIOD / points
    size = np.array([amplitudes.get(int(t / PERIOD), amplitudes["rest"]) for t in times])
    load = size * np.sin(2 * math.pi * times / PERIOD)
    return {"v(load)": (times, load), "i(vpa)": (times, np.full(len(times), -current))}


def test_ideal_deck_drops_every_feed_element():
    body = bench_check.bench_body(bench_check.BENCH.read_text(), feed=False)
    assert not re.search(r"^(Lpa|Rpa|Ldrv|Rdrv|Lvss|Rvss)\s", body, re.M)
    assert "Vpa pa_core 0 {vdd}" in body and "Vvss vss_core 0 0" in body
    assert "Xdut lo_p lo_n sign" in body and "Rload load 0 50" in body


def test_feed_deck_keeps_the_bond_wires_and_drops_the_sweep():
    body = bench_check.bench_body(bench_check.BENCH.read_text(), feed=True)
    assert "Lvss  vss_core vss_mid  0.25n" in body
    assert not re.search(r"^(Vd\d+|\.tran|\.options|\.control)", body, re.M)


def test_data_sources_lead_each_code_by_the_bench_lead():
    lines = bench_check.data_sources(bench_check.SETTLE[0]).splitlines()
    starts = {int(re.match(r"Vd(\d+)", line).group(1)): line for line in lines}
    assert f"{{{3 - bench_check.LEAD}*period}}" in starts[14]
    assert f"{{{10 - bench_check.LEAD}*period}}" in starts[15]
    assert starts[16].endswith(" 0 0")


def test_solver_figures_match_a_hand_calculation():
    figures = bench_check.solver_figures(waves({7: 0.6, "rest": 1.2}), 1.2)
    power = 1.2 ** 2 / 2 / 50
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(power / 1e-3), abs=2e-3)
    assert figures["drain_eff_pct"] == pytest.approx(100 * power / (1.2 * 0.02), rel=1e-3)
    assert figures["a16_v"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("early, late, expected", [(0.65, 0.64, 0.25), (0.64, 0.65, -16 * 0.01 / 0.65)])
def test_settle_error_keeps_its_sign_in_both_orders(early, late, expected):
    figures = bench_check.settle_figures(waves({13: early, 21: late, "rest": 0.5}))
    assert figures["settle_error_lsb"] == pytest.approx(expected, rel=1e-3)


def test_a_run_too_short_fails():
    with pytest.raises(ValueError, match="not inside"):
        bench_check.settle_figures(waves({"rest": 0.6}, periods=20))


def test_missing_netlists_fail(tmp_path, capsys):
    assert bench_check.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no scpa_core.spice" in capsys.readouterr().err
