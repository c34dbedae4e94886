# ------------------------------------------------------------------
# test_sign_hold_post.py    settled sign states of the core
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from sailet.measure.sign_hold_post import figures, main, settled_period
from tests.benchrun import spoil, write_wrdata

PERIOD = 1 / 2.4e9
OMEGA  = 2 * math.pi / PERIOD
LOW    = 30
HIGH   = 36
CYCLE  = LOW + HIGH
RUN    = 2 * CYCLE
POINTS = 200
TOP    = 0.9
LSB    = TOP / 31
ANGLE  = 35.0
LATENCY = 2
NAMES  = ["v(load)", "v(pa_core)", "v(drv_core)", "v(vss_core)"]


# ------------------------------------------------------------------
# synthetic run
# ------------------------------------------------------------------
def bench(points=POINTS, periods=RUN, residue=None, phase=0.0, gain=0.0, step=True):
    """Code 1 then code 31 in each state, each period's fundamental set on its own.

    The output follows each registered change LATENCY periods later. residue maps
    (state, period after the registering edge) to an amplitude residue in LSB and a phase
    residue in degrees. Sign high adds 180 degrees and the given phase and gain.
    """
    residue = residue or {}
    count = int(math.ceil(periods))
    amplitude, angle = np.empty(count), np.empty(count)
    for index in range(count):
        state, offset = divmod(max(index - LATENCY, 0), CYCLE)
        turn = 180.0 + phase if state else 0.0
        if offset < LOW:
            amplitude[index], angle[index] = (LSB if step else TOP), ANGLE + turn
            continue
        size, shift = residue.get((state, offset - LOW + LATENCY), (0.0, 0.0))
        amplitude[index] = TOP + (gain * LSB if state else 0.0) + size * LSB
        angle[index] = ANGLE + turn + shift

    # constant within each period, so every period's DFT is exact
    times = np.arange(round(periods * points) + 1) * PERIOD / points
    which = np.minimum((times / PERIOD + 1e-9).astype(int), count - 1)
    theta = np.radians(angle[which])
    load = amplitude[which] * (np.sin(OMEGA * times + theta) + 0.1 * np.sin(3 * OMEGA * times + theta))
    rail = 1.2 + 0.01 * np.sin(OMEGA * times)
    return dict(zip(NAMES, [(times, load), (times, rail), (times, rail - 0.1), (times, 0 * times)]))


def ring(state, start, stop, size=(0.5, 2.0)):
    """Residues over periods start to stop of one state's hold."""
    return {(state, index): size for index in range(start, stop)}


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------
# clean run and the sense of the figures
# ------------------------------------------------------------------
def test_clean_run_settles_once_the_code_arrives():
    result = figures(bench())
    assert result["sign_phase_deg"] == pytest.approx(0.0, abs=1e-6)
    assert result["sign_gain_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert result["rail_settle_periods"] == LATENCY
    for state in ("low", "high"):
        assert result[f"{state}_settled_period"] == LATENCY
        assert result[f"{state}_rail_settle_periods"] == LATENCY
    assert result["low_amplitude_v"] == pytest.approx(TOP, rel=1e-3)


@pytest.mark.parametrize("phase, gain", [(1.5, 0.08), (-1.5, -0.08), (2.1, 0.0), (0.0, 0.11)])
def test_high_less_low_keeps_its_sense(phase, gain):
    result = figures(bench(phase=phase, gain=gain))
    assert result["phase_error_deg"] == pytest.approx(phase, abs=1e-6)
    assert result["gain_error_lsb"] == pytest.approx(gain, abs=1e-6)
    assert result["sign_phase_deg"] == pytest.approx(abs(phase), abs=1e-6)
    assert result["sign_gain_lsb"] == pytest.approx(abs(gain), abs=1e-6)


# ------------------------------------------------------------------
# band edges
# ------------------------------------------------------------------
@pytest.mark.parametrize("size, first", [
    ((0.019, 0.0), 10), ((0.021, 0.0), 11), ((-0.019, 0.0), 10), ((-0.021, 0.0), 11),
    ((0.0, 0.19), 10), ((0.0, 0.21), 11), ((0.0, -0.19), 10), ((0.0, -0.21), 11),
])
def test_residue_just_inside_and_outside_the_band(size, first):
    """Periods 0 to 9 are far out, period 10 sits at the band's edge, the rest are exact."""
    residue = ring(1, 0, 10)
    residue[(1, 10)] = size
    result = figures(bench(residue=residue))
    assert result["high_settled_period"] == first
    assert result["low_settled_period"] == LATENCY

    # the figure is read on the settled period, so a residue inside the band is in it
    inside = first == 10
    assert result["gain_error_lsb"] == pytest.approx(size[0] if inside else 0.0, abs=1e-3)
    assert result["phase_error_deg"] == pytest.approx(size[1] if inside else 0.0, abs=1e-3)


@pytest.mark.parametrize("size, first", [
    ((0.099, 0.0), 10), ((0.101, 0.0), 11), ((0.0, 0.49), 10), ((0.0, -0.51), 11),
])
def test_rail_settling_band_edges(size, first):
    residue = ring(0, 0, 10)
    residue[(0, 10)] = size
    result = figures(bench(residue=residue))
    assert result["low_rail_settle_periods"] == first
    assert result["rail_settle_periods"] == first
    assert result["low_settled_period"] == 11


def test_ring_that_reenters_the_band_late_counts_from_its_last_exit():
    """In the band from period 4, out again in periods 20 and 21."""
    residue = {**ring(0, 0, 4), **ring(0, 20, 22, (0.05, 0.0))}
    result = figures(bench(residue=residue))
    assert result["low_settled_period"] == 22
    assert result["low_rail_settle_periods"] == 4


@pytest.mark.parametrize("last, first", [(27, 28), (28, None)])
def test_last_exit_just_before_and_inside_the_last_fifth(last, first):
    """36 periods put the hold's last fifth from 28.8 on, so an out period 28 overlaps it."""
    residue = {**ring(1, 0, 3), (1, last): (0.03, 0.0)}
    if first is None:
        with pytest.raises(ValueError, match=r"sign high settles in period 29 of 36, after its last fifth begins at 28.8"):
            figures(bench(residue=residue))
    else:
        assert figures(bench(residue=residue))["high_settled_period"] == first


def test_hold_that_never_settles_gives_no_figure(tmp_path, capsys):
    """A ring of 0.05 LSB that lasts to the end of the sign-low hold."""
    residue = {(0, index): (0.05 * math.cos(2 * math.pi * index / 8.9), 0.0) for index in range(HIGH)}
    path = write_wrdata(tmp_path / "sign_hold.txt", bench(residue=residue))
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sign low never settles in its 36 periods, so the states are not compared" in captured.err
    assert "low None and 2, high 2 and 2)" in captured.err


def test_settled_period_needs_the_last_period_inside():
    assert settled_period([(0.5, 0.0), (0.0, 0.0), (0.03, 0.0)], (0.02, 0.2)) is None
    assert settled_period([], (0.02, 0.2)) is None
    assert settled_period([(0.5, 0.0), (0.0, 0.0), (0.0, 0.0)], (0.02, 0.2)) == 1
    assert settled_period([(0.0, 0.0), (0.0, 0.3), (0.0, 0.0)], (0.02, 0.2)) == 2


# ------------------------------------------------------------------
# larger of the two states, in both orders
# ------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(12, 7), (7, 12), (9, 20), (20, 9)])
def test_rail_settling_takes_the_larger_state(low, high):
    residue = {**ring(0, 0, low, (0.3, 1.0)), **ring(1, 0, high, (-0.3, -1.0))}
    result = figures(bench(residue=residue))
    assert result["low_rail_settle_periods"] == low
    assert result["high_rail_settle_periods"] == high
    assert result["rail_settle_periods"] == max(low, high)


# ------------------------------------------------------------------
# command line, missing and garbled input
# ------------------------------------------------------------------
def test_main_prints_every_figure(tmp_path, capsys, monkeypatch):
    write_wrdata(tmp_path / "sign_hold.txt", bench(phase=-0.4, residue=ring(1, 0, 14)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    rows = printed(capsys)
    assert float(rows["sign_phase_deg"]) == pytest.approx(0.4, abs=1e-5)
    assert float(rows["phase_error_deg"]) == pytest.approx(-0.4, abs=1e-5)
    assert rows["rail_settle_periods"] == "14"
    assert rows["high_settled_period"] == "14"
    assert rows["low_settled_period"] == str(LATENCY)


def garble(tmp_path, fault):
    waves = bench(periods=RUN - 0.01 if fault == "too short" else RUN, step=fault != "no step")
    path = write_wrdata(tmp_path / "sign_hold.txt", waves)
    names = path.with_name(path.name + ".names")
    if spoil(path, fault):
        return path
    if fault == "missing vector":
        names.write_text("\n".join(["v(out)"] + NAMES[1:]) + "\n")
    elif fault == "no output":
        table = np.loadtxt(path)
        table[:, 1] = 0.0
        np.savetxt(path, table, fmt="% .8e")
    return path


FAULTS = {
    "missing file":   "cannot read waveform file",
    "missing names":  "cannot read names file",
    "empty file":     "is empty",
    "garbled line":   "not a number",
    "short line":     "columns",
    "too short":      "before the run ends",
    "missing vector": "hold no v(load)",
    "no step":        "no step from code 1 to 31",
    "no output":      "no step from code 1 to 31",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_makes_main_fail(fault, tmp_path, capsys):
    path = garble(tmp_path, fault)
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sign_hold_post: ")
    assert FAULTS[fault] in captured.err


@pytest.mark.parametrize("arguments, message", [([], "SIGNOFF_DIR"), (["a", "b"], "unrecognized")])
def test_main_fails_on_bad_arguments(arguments, message, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(arguments) == 1
    assert message in capsys.readouterr().err
