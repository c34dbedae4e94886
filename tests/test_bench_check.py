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
    """A load sine of amplitudes[k] over each period from k, which may be a half, and a flat VDD_PA current."""
    times = np.arange(periods * points + 1) * PERIOD / points
    size = np.full(len(times), amplitudes["rest"])
    for start, value in amplitudes.items():
        if start != "rest":
            size[(times >= start * PERIOD) & (times < (start + 1) * PERIOD)] = value
    load = size * np.sin(2 * math.pi * times / PERIOD)
    return {"v(load)": (times, load), "i(vpa)": (times, np.full(len(times), -current))}


def test_ideal_deck_drops_every_feed_element():
    body = bench_check.bench_body(bench_check.BENCH.read_text(), feed=False)
    assert not re.search(r"^(Lpa|Rpa|Ldrv|Rdrv|Lvss|Rvss|Ipre)\s", body, re.M)
    assert "Vpa pa_core 0 {vdd}" in body and "Vvss vss_core 0 0" in body
    assert "Xdut lo_p lo_n sign" in body and "Rload load 0 50" in body


def test_feed_deck_keeps_the_bond_wires_and_drops_the_sweep():
    body = bench_check.bench_body(bench_check.BENCH.read_text(), feed=True)
    assert "Lvss  vss_core vss_mid  0.25n" in body
    assert re.search(r"^Ipre\s", body, re.M) and re.search(r"^\.ic v\(xdut\.q0\)=0", body, re.M)
    assert not re.search(r"^(Vd\d+|\.tran|\.options|\.control)", body, re.M)


def sources(schedule):
    lines = bench_check.data_sources(schedule).splitlines()
    return {int(re.match(r"Vd(\d+)", line).group(1)): line for line in lines}


def test_settle_run_sweeps_as_the_bench_then_holds_code_16():
    starts = sources(bench_check.SETTLE[0])
    assert f"{{{7 - bench_check.LEAD}*period}}" in starts[0]
    assert f"{{{67 - bench_check.LEAD}*period}}" in starts[15]
    assert starts[16].endswith(" 0 0")
    assert bench_check.SETTLE[1] == 67 + 36


def test_bench_data_sources_match_the_sweep():
    bench = {int(bit): start for bit, start in
             re.findall(r"^Vd(\d+)\s+d\d+\s+0 PULSE\(0 \{vdd\} \{\((\d+) - lead\)", bench_check.BENCH.read_text(), re.M)}
    starts = sources(bench_check.sweep(31))
    for bit in range(31):
        assert f"{{{int(bench[bit]) - bench_check.LEAD}*period}}" in starts[bit]


def test_long_start_up_delays_every_code_by_27_periods():
    short, long = sources(bench_check.SHORT[0]), sources(bench_check.LONG[0])
    for bit in range(5):
        assert f"{{{3 + 4 * (bit + 1) - bench_check.LEAD}*period}}" in short[bit]
        assert f"{{{30 + 4 * (bit + 1) - bench_check.LEAD}*period}}" in long[bit]
    assert short[5].endswith(" 0 0") and long[5].endswith(" 0 0")
    assert (bench_check.SHORT[1], bench_check.LONG[1]) == (23, 50)


def test_solver_figures_match_a_hand_calculation():
    figures = bench_check.solver_figures(waves({7: 0.6, "rest": 1.2}), 1.2)
    power = 1.2 ** 2 / 2 / 50
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(power / 1e-3), abs=2e-3)
    assert figures["drain_eff_pct"] == pytest.approx(100 * power / (1.2 * 0.02), rel=1e-3)
    assert figures["a16_v"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("early, late, expected", [(0.65, 0.64, 0.25), (0.64, 0.65, -16 * 0.01 / 0.65)])
def test_settle_error_keeps_its_sign_in_both_orders(early, late, expected):
    figures = bench_check.settle_figures(waves({69.5: early, 102: late, "rest": 0.5}, periods=103))
    assert figures["settle_error_lsb"] == pytest.approx(expected, rel=1e-3)
    assert figures["a16_sweep_v"] == pytest.approx(early, rel=1e-3)
    assert figures["a16_held_v"] == pytest.approx(late, rel=1e-3)


def test_a_run_too_short_fails():
    with pytest.raises(ValueError, match="not inside"):
        bench_check.settle_figures(waves({"rest": 0.6}, periods=102))


# ------------------------------------------------------------------
# start-up comparison
# ------------------------------------------------------------------
LSB = 0.04


def startup_waves(schedule, periods, errors=None, points=100):
    """Code n at 0.002 + n LSB and 30 degrees, each code moved by its errors (LSB, degrees).

    Each code takes over an eighth of a period after its start, so no DFT period ends on a step.
    """
    errors = errors or {}
    times = np.arange(periods * points + 1) * PERIOD / points
    code = np.zeros(len(times), dtype=int)
    for number, start in schedule[1:]:
        code[times >= (start + 0.125) * PERIOD] = number
    shift = np.array([errors.get(number, (0.0, 0.0)) for number in range(6)])
    amplitude = 0.002 + (code + shift[code, 0]) * LSB
    phase = np.radians(30.0 + shift[code, 1])
    load = amplitude * np.sin(2 * math.pi * times / PERIOD + phase)
    return {"v(load)": (times, load), "i(vpa)": (times, np.full(len(times), -0.01))}


def compare(errors):
    short = startup_waves(*bench_check.SHORT, errors)
    long = startup_waves(*bench_check.LONG)
    figures = bench_check.startup_figures(short, long)
    return figures, bench_check.startup_misses(figures)


def test_identical_start_ups_agree():
    figures, misses = compare({})
    assert misses == []
    assert all(abs(value) < 1e-6 for value in figures.values())
    assert "code0_deg" not in figures and "code4_deg" in figures


@pytest.mark.parametrize("error, missed", [(0.0199, False), (0.0201, True), (-0.0199, False), (-0.0201, True)])
def test_amplitude_either_side_of_0_02_lsb(error, missed):
    figures, misses = compare({2: (error, 0.0)})
    assert figures["code2_lsb"] == pytest.approx(error, abs=1e-5)
    assert ("code2_lsb" in misses) == missed


@pytest.mark.parametrize("error, missed", [(0.199, False), (0.201, True), (-0.199, False), (-0.201, True)])
def test_phase_either_side_of_0_2_degrees(error, missed):
    figures, misses = compare({3: (0.0, error)})
    assert figures["code3_deg"] == pytest.approx(error, abs=1e-4)
    assert misses == (["code3_deg"] if missed else [])


@pytest.mark.parametrize("turn, missed", [(20.0, False), (25.0, True)])
def test_code_0_counts_by_its_vector_not_its_phase(turn, missed):
    """Code 0 is 0.05 LSB, so turning it by 20 degrees moves it 0.0174 LSB and by 25 degrees 0.0216."""
    figures, misses = compare({0: (0.0, turn)})
    step = 2 * 0.002 / LSB * math.sin(math.radians(turn / 2))
    assert figures["code0_vector_lsb"] == pytest.approx(step, rel=1e-3)
    assert (misses == ["code0_vector_lsb"]) == missed and (misses == []) != missed


@pytest.mark.parametrize("errors, missed", [
    ({1: (0.03, 0.0), 3: (-0.01, 0.0)}, ["code1_lsb", "code1_vector_lsb"]),
    ({1: (-0.01, 0.0), 3: (0.03, 0.0)}, ["code3_lsb", "code3_vector_lsb"]),
    ({1: (0.0, 0.3), 4: (0.0, 0.1)}, ["code1_deg"]),
    ({1: (0.0, 0.1), 4: (0.0, -0.25)}, ["code4_deg"]),
])
def test_every_miss_is_named_in_both_orders(errors, missed):
    assert compare(errors)[1] == missed


def test_start_up_without_the_load_fails():
    short = startup_waves(*bench_check.SHORT)
    del short["v(load)"]
    with pytest.raises(ValueError, match="no v\\(load\\)"):
        bench_check.startup_figures(short, startup_waves(*bench_check.LONG))


def test_short_long_run_fails():
    with pytest.raises(ValueError, match="not inside"):
        bench_check.startup_figures(startup_waves(*bench_check.SHORT), startup_waves(bench_check.LONG[0], 49))


def test_long_run_without_a_step_fails():
    long = startup_waves(*bench_check.LONG, {4: (-4.02, 0.0)})
    with pytest.raises(ValueError, match="no larger than code 0"):
        bench_check.startup_figures(startup_waves(*bench_check.SHORT), long)


@pytest.mark.parametrize("errors, status, verdict", [
    ({}, 0, "within 0.02 LSB and 0.2 degrees"),
    ({2: (0.0, 0.25)}, 1, "outside the bounds: code2_deg"),
])
def test_main_fails_on_a_miss(errors, status, verdict, tmp_path, monkeypatch, capsys):
    for name in ("scpa_core.spice", "scpa_unit.spice"):
        (tmp_path / name).write_text("")
    runs = {"short": startup_waves(*bench_check.SHORT, errors), "long": startup_waves(*bench_check.LONG)}
    monkeypatch.setattr(bench_check, "run", lambda what, *rest: (runs[what], 10.0))
    arguments = ["--netlists", str(tmp_path), "--out", str(tmp_path / "out"), "--parts", "startup"]
    assert bench_check.main(arguments) == status
    assert capsys.readouterr().out.splitlines()[-1] == f"startup tt: {verdict}"


def test_garbled_wave_file_fails(tmp_path, monkeypatch):
    def garbled(folder, text, timeout, usage):
        (folder / "wave.txt").write_text("1e-12 0.1 2e-12\n")
        (folder / "wave.txt.names").write_text("v(load)\ni(vpa)\n")
        usage["cpu"] = 1.0
    monkeypatch.setattr(bench_check, "run_deck", garbled)
    with pytest.raises(ValueError, match="3 columns, expected 4"):
        bench_check.run("short", "klu_5ps", "tt", tmp_path, tmp_path / "out", True)


def test_missing_netlists_fail(tmp_path, capsys):
    assert bench_check.main(["--netlists", str(tmp_path), "--out", str(tmp_path / "out")]) == 1
    assert "no scpa_core.spice" in capsys.readouterr().err
