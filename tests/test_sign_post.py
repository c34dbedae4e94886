# ------------------------------------------------------------------
# test_sign_post.py         figures of the sign bench transient
# ------------------------------------------------------------------
import math
import re
import subprocess

import numpy as np
import pytest

from sailet.measure.sign_post import figures, intervals, main, read_wrdata
from tests.benchrun import spoil, write_wrdata

PERIOD  = 1 / 2.4e9
OMEGA   = 2 * math.pi / PERIOD
START   = 9
BLOCK   = 6
STEPS   = 8
REACH   = 7.5
RUN     = START + BLOCK * STEPS + 3
POINTS  = 200
VDD     = 1.2
VDD_DRV = 1.1
EDGE    = 0.04
NAMES   = ["v(root)", "v(bottom1)", "v(pa_core)", "v(drv_core)", "v(vss_core)"]
SUMMARY = ["sign_pulse_pct", "sign_first_pct", "vdd_pa_ripple_mv", "vdd_drv_ripple_mv"]
ROWS    = ["first_pct", "pa_ripple_mv", "drv_ripple_mv"]


# ------------------------------------------------------------------
# synthetic run
# ------------------------------------------------------------------
def begin(step):
    return START + BLOCK * step


def change(step):
    return begin(step) + (step + 0.5) / STEPS


def clock(gaps):
    """Half-level pulses in periods, and the index of each step's first new-sign pulse.

    lo_p runs until the first step. The old clock runs three periods into the next block,
    and the new one starts a gap after its last pulse.
    """
    pulses = [(n, n + 0.5) for n in range(1, START + 1)]
    firsts = []
    for step in range(STEPS):
        shift = 0.5 if step % 2 == 0 else 0.0
        earliest = pulses[-1][1] + gaps.get(step, 2.0)
        stop = min(begin(step + 1) + 3, RUN - 1)
        starts = [n + shift for n in range(begin(step), stop) if earliest <= n + shift < stop]
        firsts.append(len(pulses))
        pulses += [(start, start + 0.5) for start in starts]
    return pulses, firsts


def trapezoid(times, pulses, delay):
    """Unit pulses with straight edges, so crossings between samples are exact."""
    corners, levels = [], []
    for start, stop in pulses:
        for edge, (before, after) in ((start, (0, 1)), (stop, (1, 0))):
            corners += [(edge + delay - EDGE / 2) * PERIOD, (edge + delay + EDGE / 2) * PERIOD]
            levels += [before, after]
    return np.interp(times, corners, levels)


def bench(points=POINTS, periods=RUN, gaps=None, first=None, runt=None, pa_ripple=None, drv_ripple=None):
    """Waveforms of the sign bench.

    The rails ripple 40 mV and 30 mV in every block, and 200 mV and 150 mV
    in the start-up and after the last block.
    """
    times = np.arange(round(periods * points) + 1) * PERIOD / points
    pulses, firsts = clock(gaps or {})

    # first new-sign pulse on unit 1, runt at the root
    bottom, root = list(pulses), list(pulses)
    for step, width in (first or {}).items():
        start = bottom[firsts[step]][0]
        bottom[firsts[step]] = (start, start + width)
    for step, width in (runt or {}).items():
        index = next(index for index, (start, _) in enumerate(root) if start >= begin(step) + 4)
        root[index] = (root[index][0], root[index][0] + width)

    # rails with a VSS bounce common to all
    position = times / PERIOD
    pa_swing, drv_swing = np.full(len(times), 0.2), np.full(len(times), 0.15)
    for step in range(STEPS):
        held = (position >= begin(step)) & (position <= begin(step) + BLOCK)
        pa_swing[held] = (pa_ripple or {}).get(step, 0.040)
        drv_swing[held] = (drv_ripple or {}).get(step, 0.030)
    vss = 0.01 + 0.025 * np.sin(5 * OMEGA * times + 1.0)
    pa_node = vss + VDD - 0.05 + pa_swing / 2 * np.sin(OMEGA * times)
    drv_node = vss + VDD_DRV - 0.03 + drv_swing / 2 * np.sin(OMEGA * times)

    values = [vss + VDD * trapezoid(times, root, 0.10),
              vss + VDD * trapezoid(times, bottom, 0.15),
              pa_node, drv_node, vss]
    return {name: (times, value) for name, value in zip(NAMES, values)}


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# ------------------------------------------------------------------
# clean run
# ------------------------------------------------------------------
def test_clean_run():
    result = figures(bench(), VDD)
    assert list(result) == SUMMARY + [f"step{step}_{row}" for step in range(STEPS) for row in ROWS]
    assert result["sign_pulse_pct"] == pytest.approx(50.0, abs=1e-6)
    assert result["sign_first_pct"] == pytest.approx(50.0, abs=1e-6)
    assert result["vdd_pa_ripple_mv"] == pytest.approx(40.0, abs=1e-6)
    assert result["vdd_drv_ripple_mv"] == pytest.approx(30.0, abs=1e-6)
    for step in range(STEPS):
        assert result[f"step{step}_first_pct"] == pytest.approx(50.0, abs=1e-6)
        assert result[f"step{step}_pa_ripple_mv"] == pytest.approx(40.0, abs=1e-6)
        assert result[f"step{step}_drv_ripple_mv"] == pytest.approx(30.0, abs=1e-6)


# ------------------------------------------------------------------
# one fault, and the worst of two in both orders
# ------------------------------------------------------------------
@pytest.mark.parametrize("fault, name, expected", [
    ({"first": {6: 0.39}}, "sign_first_pct", 39.0),
    ({"runt": {2: 0.38}}, "sign_pulse_pct", 38.0),
    ({"drv_ripple": {1: 0.061}}, "vdd_drv_ripple_mv", 61.0),
    ({"drv_ripple": {0: 0.058, 7: 0.062}}, "vdd_drv_ripple_mv", 62.0),
    ({"drv_ripple": {0: 0.062, 7: 0.058}}, "vdd_drv_ripple_mv", 62.0),
    ({"runt": {2: 0.45, 5: 0.41}}, "sign_pulse_pct", 41.0),
    ({"runt": {2: 0.41, 5: 0.45}}, "sign_pulse_pct", 41.0),
    ({"runt": {6: 0.39}}, "sign_pulse_pct", 39.0),
    ({"first": {2: 0.45, 5: 0.40}}, "sign_first_pct", 40.0),
    ({"first": {2: 0.40, 5: 0.45}}, "sign_first_pct", 40.0),
    ({"pa_ripple": {2: 0.045, 5: 0.055}}, "vdd_pa_ripple_mv", 55.0),
    ({"pa_ripple": {2: 0.055, 5: 0.045}}, "vdd_pa_ripple_mv", 55.0),
])
def test_summary_row(fault, name, expected):
    result = figures(bench(**fault), VDD)
    assert result[name] == pytest.approx(expected, abs=1e-3)

    # every other summary row stays clean
    clean = {"sign_pulse_pct": 50.0, "sign_first_pct": 50.0, "vdd_pa_ripple_mv": 40.0, "vdd_drv_ripple_mv": 30.0}
    del clean[name]
    for other, value in clean.items():
        assert result[other] == pytest.approx(value, abs=1e-3), other


@pytest.mark.parametrize("fault, row, step, expected, clean", [
    ({"first": {6: 0.39}}, "first_pct", 6, 39.0, 50.0),
    ({"pa_ripple": {5: 0.061}}, "pa_ripple_mv", 5, 61.0, 40.0),
    ({"drv_ripple": {7: 0.061}}, "drv_ripple_mv", 7, 61.0, 30.0),
])
def test_step_row_names_the_step(fault, row, step, expected, clean):
    result = figures(bench(**fault), VDD)
    for other in range(STEPS):
        value = expected if other == step else clean
        assert result[f"step{other}_{row}"] == pytest.approx(value, abs=1e-3)


def test_start_up_runt_is_not_counted():
    assert figures(bench(runt={-1: 0.2}), VDD)["sign_pulse_pct"] == pytest.approx(50.0, abs=1e-6)


def test_gap_ending_in_the_next_block_is_found():
    """Step 1's new clock rises 7.15 periods into the block, inside the window's end at 7.6875."""
    result = figures(bench(gaps={1: 4.0}), VDD)
    assert result["step1_first_pct"] == pytest.approx(50.0, abs=1e-6)


def test_gap_ending_after_the_window_fails():
    """Step 1's new clock rises 8.15 periods into the block, after the window's end at 7.6875."""
    with pytest.raises(ValueError, match="step 1: no hand-over gap"):
        figures(bench(gaps={1: 4.5}), VDD)


def test_intervals_drop_stretches_cut_by_the_window():
    times = np.arange(8.0)
    values = np.array([0, 1, 1, 0, 0, 1, 1, 0])
    assert intervals(times, values, 0.5, 1.0, 7.0) == [(2.5, 4.5, False), (4.5, 6.5, True)]
    assert intervals(times, values, 0.5, 0.0, 5.0) == [(0.5, 2.5, True), (2.5, 4.5, False)]
    assert intervals(times, values, 0.5, 3.0, 4.0) == []


def test_ripple_past_60_mv_is_printed_whole(tmp_path, capsys):
    path = write_wrdata(tmp_path / "sign.txt", bench(points=100, pa_ripple={5: 0.061}))
    assert main([str(path), "--vdd", "1.2"]) == 0
    rows = printed(capsys)
    assert rows["vdd_pa_ripple_mv"] == "61"
    assert rows["step5_pa_ripple_mv"] == "61"


# ------------------------------------------------------------------
# ngspice comparison
# ------------------------------------------------------------------
def test_pulse_width_against_ngspice(ngspice, tmp_path):
    """180 ps flat top and 20 ps edges make 200 ps at half level, and 216.67 ps low."""
    deck = """pulse width at half level
vclock clock 0 pulse(0 1.2 50p 20p 20p 180p 416.67p)
rclock clock 0 1k
.control
set numdgt=12
tran 1p 2.2n 0 2p
wrdata clock.txt v(clock)
echo v(clock) > clock.txt.names
meas tran width trig v(clock) val=0.6 rise=2 targ v(clock) val=0.6 fall=2
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    measured = re.search(r"^width\s*=\s*(\S+)", run.stdout, re.MULTILINE)
    assert measured, run.stdout

    times, values = read_wrdata(tmp_path / "clock.txt")["v(clock)"]
    stretches = intervals(times, values, 0.6, 0.0, times[-1])
    high = [stop - start for start, stop, level in stretches if level]
    low = [stop - start for start, stop, level in stretches if not level]
    assert len(high) >= 4 and len(low) >= 4
    for width in high:
        assert width == pytest.approx(200e-12, abs=0.5e-12)
    for width in low:
        assert width == pytest.approx(416.67e-12 - 200e-12, abs=0.5e-12)
    assert high[1] == pytest.approx(float(measured.group(1)), abs=0.5e-12)


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
def test_main_reads_the_signoff_environment(tmp_path, capsys, monkeypatch):
    """At 1.0 V the threshold sits 5/12 up a 1.2 V edge, so lows lose a sixth of an edge."""
    write_wrdata(tmp_path / "sign.txt", bench(points=100))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    assert main([]) == 0
    rows = printed(capsys)
    assert float(rows["sign_pulse_pct"]) == pytest.approx(100 * (0.5 - EDGE / 6), abs=1e-4)
    assert float(rows["sign_first_pct"]) == pytest.approx(100 * (0.5 + EDGE / 6), abs=1e-4)


@pytest.mark.parametrize("environment, arguments, message", [
    ({}, [], "SIGNOFF_DIR"),
    ({"SIGNOFF_DIR": "."}, [], "SIGNOFF_VDD"),
    ({"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2V"}, [], "not a number"),
    ({}, ["sign.txt", "--vdd", "high"], "invalid float"),
    ({}, ["sign.txt", "--vdd", "0"], "positive"),
    ({}, ["sign.txt", "--vdd", "-1.2"], "positive"),
    ({}, ["sign.txt", "--vdd-pa", "1.2"], "unrecognized"),
])
def test_main_fails_on_bad_arguments(environment, arguments, message, tmp_path, capsys, monkeypatch):
    write_wrdata(tmp_path / "sign.txt", bench(points=100))
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, str(tmp_path) if value == "." else value)
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


# ------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------
def garble(tmp_path, fault):
    waves = bench(points=100, periods=change(STEPS - 1) + REACH - 0.01 if fault == "too short" else RUN,
                  gaps={3: 1.0} if fault == "no gap" else None)
    times, vss = waves["v(vss_core)"]
    if fault == "flat root":
        waves["v(root)"] = (times, vss)
    path = write_wrdata(tmp_path / "sign.txt", waves)
    names = path.with_name(path.name + ".names")
    if spoil(path, fault):
        return path
    if fault == "missing vector":
        names.write_text("\n".join(NAMES[:-1] + ["v(vss)"]) + "\n")
    return path


FAULTS = {
    "missing file":   "cannot read waveform file",
    "missing names":  "cannot read names file",
    "empty file":     "is empty",
    "garbled line":   "not a number",
    "too short":      "before the run ends",
    "missing vector": "hold no v(vss_core)",
    "no gap":         "step 3: no hand-over gap",
    "flat root":      "fewer than twice",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_makes_main_fail(fault, tmp_path, capsys):
    path = garble(tmp_path, fault)
    assert main([str(path), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sign_post: ")
    assert FAULTS[fault] in captured.err


def test_reach_past_the_last_change_is_enough():
    end = change(STEPS - 1) + REACH
    assert figures(bench(periods=end), VDD)["sign_first_pct"] == pytest.approx(50.0, abs=1e-6)


def test_missing_first_pulse_fails():
    """Unit 1 rises after the last hand-over gap and never falls."""
    waves = bench()
    times, vss = waves["v(vss_core)"]
    stuck = times > (begin(STEPS - 1) + 5.3) * PERIOD
    waves["v(bottom1)"][1][stuck] = vss[stuck] + VDD
    with pytest.raises(ValueError, match="step 7: .*no complete pulse"):
        figures(waves, VDD)
