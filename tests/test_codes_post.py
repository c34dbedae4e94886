# ------------------------------------------------------------------
# test_codes_post.py        figures of the codes bench transient
# ------------------------------------------------------------------
import functools
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from sailet.measure.codes_post import average, figures, fundamental, main, read_wrdata
from tests.benchrun import spoil, write_wrdata

PERIOD  = 1 / 2.4e9
OMEGA   = 2 * math.pi / PERIOD
CODES   = 32
RUN     = 131
VDD_PA  = 1.2
VDD_DRV = 1.1
NAMES   = ["v(load)", "i(vpa)", "i(vdrv)", "v(pa_core)", "v(drv_core)", "v(vss_core)"]
FIGURES = ["pout_dbm", "drain_eff_pct", "inl_lsb", "dnl_lsb", "ampm_deg", "eff_6db_pct",
           "total_eff_pct", "vdd_pa_ripple_mv", "vdd_drv_ripple_mv"]


@pytest.fixture(scope="session")
def ngspice():
    """ngspice must be installed; a missing simulator fails the test rather than skipping it."""
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


# ------------------------------------------------------------------
# synthetic sweep
# ------------------------------------------------------------------
@functools.lru_cache
def sample_times(periods=RUN, points=600, seed=1):
    """Jittered steps like a solver's, with every quarter period kept so rail peaks are sampled."""
    rng = np.random.default_rng(seed)
    step = PERIOD / points
    grid = np.arange(periods * points + 1) * step
    grid[1:-1] += rng.uniform(-0.3, 0.3, len(grid) - 2) * step
    quarters = np.arange(1, 4 * periods) * PERIOD / 4

    # drop steps that would print at the same time as a quarter
    nearest = np.rint(grid / (PERIOD / 4)) * PERIOD / 4
    keep = np.abs(grid - nearest) > 0.05 * step
    keep[0] = keep[-1] = True
    return np.unique(np.concatenate((grid[keep], quarters)))


def ramp(top=1.0, bottom=0.0):
    return bottom + (top - bottom) * np.arange(CODES) / (CODES - 1)


def sweep(amplitude, phase_deg=None, pa_mean=None, drv_mean=None,
          pa_ripple=0.040, drv_ripple=0.030, times=None, points=600, takeover=0.125):
    """Code n drives a_n sin(w t + phi_n) with a third harmonic into the load.

    Each code takes over an eighth of a period after its hold starts unless told
    otherwise, so no DFT period ends on a step.
    """
    amplitude = np.asarray(amplitude, dtype=float)
    phase = np.radians(np.full(CODES, 35.0) if phase_deg is None else np.asarray(phase_deg))
    pa_mean = 0.0005 + 0.0004 * np.arange(CODES) if pa_mean is None else np.asarray(pa_mean)
    drv_mean = 0.001 + 0.00005 * np.arange(CODES) if drv_mean is None else np.asarray(drv_mean)
    t = sample_times(points=points) if times is None else times
    code = np.clip((t / PERIOD - 3 - takeover) // 4, 0, CODES - 1).astype(int)

    # load with a harmonic the DFT must reject
    load = amplitude[code] * (np.sin(OMEGA * t + phase[code]) + 0.2 * np.sin(3 * OMEGA * t + 0.4))

    # feed currents, negative while delivering
    pa_current = -pa_mean[code] * (1 + 0.8 * np.sin(2 * OMEGA * t + 0.3))
    drv_current = -drv_mean[code] * (1 + 0.5 * np.cos(4 * OMEGA * t))

    # VSS bounce common to every rail; larger ripple until half a period before code 31's DFT
    bounce = 0.01 + 0.025 * np.sin(5 * OMEGA * t + 1.0)
    late = t >= (RUN - 2) * PERIOD
    pa_swing = np.where(late, pa_ripple, 0.2) / 2
    drv_swing = np.where(late, drv_ripple, 0.15) / 2
    pa_node = VDD_PA - 0.05 + pa_swing * np.sin(OMEGA * t) + bounce
    drv_node = VDD_DRV - 0.03 + drv_swing * np.sin(OMEGA * t) + bounce

    values = [load, pa_current, drv_current, pa_node, drv_node, bounce]
    return {name: (t, value) for name, value in zip(NAMES, values)}


def bowed():
    """Asymmetric bow on an endpoint line, a stray code 0 phase and a slow AM-PM drift."""
    n = np.arange(CODES)
    x = n / (CODES - 1)
    amplitude = 0.004 + 0.0305 * n - 0.012 * x * (1 - x) * (1 + 2 * x)
    phase = 35 + 3 * (1 - x) ** 2 - 0.8 * np.sin(7 * x)
    phase[0] = -150.0
    return amplitude, phase


def wrap(angle):
    return (angle + 180) % 360 - 180


# ------------------------------------------------------------------
# every figure against its closed form
# ------------------------------------------------------------------
def test_every_figure_against_closed_form():
    amplitude, phase = bowed()
    pa_mean = 0.0005 + 0.0004 * np.arange(CODES)
    drv_mean = 0.001 + 0.00005 * np.arange(CODES)
    result = figures(sweep(amplitude, phase, pa_mean, drv_mean), VDD_PA, VDD_DRV)

    # straight lines between 600 steps a period lower the fundamental by about (w h)^2 / 12, 1e-5

    # independent linearity: endpoint line, AM-PM against code 31
    lsb = (amplitude[-1] - amplitude[0]) / (CODES - 1)
    inl = np.max(np.abs((amplitude - amplitude[0]) / lsb - np.arange(CODES)))
    dnl = np.max(np.abs(np.diff(amplitude) / lsb - 1))
    ampm = np.max(np.abs(wrap(phase[1:] - phase[-1])))

    power = amplitude ** 2 / 100
    backoff = max(n for n in range(CODES) if power[n] <= power[-1] / 10 ** 0.6)
    assert backoff == 15

    assert list(result)[:len(FIGURES)] == FIGURES
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(power[-1] / 1e-3), abs=5e-4)
    assert result["drain_eff_pct"] == pytest.approx(100 * power[-1] / (VDD_PA * pa_mean[-1]), rel=2e-4)
    assert result["inl_lsb"] == pytest.approx(inl, abs=2e-3)
    assert result["dnl_lsb"] == pytest.approx(dnl, abs=2e-3)
    assert result["ampm_deg"] == pytest.approx(ampm, abs=0.01)
    assert result["eff_6db_pct"] == pytest.approx(
        100 * power[backoff] / (VDD_PA * pa_mean[backoff]), rel=2e-4)
    assert result["total_eff_pct"] == pytest.approx(
        100 * power[-1] / (VDD_PA * pa_mean[-1] + VDD_DRV * drv_mean[-1]), rel=2e-4)
    assert result["vdd_pa_ripple_mv"] == pytest.approx(40.0, abs=1e-6)
    assert result["vdd_drv_ripple_mv"] == pytest.approx(30.0, abs=1e-6)

    for n in range(CODES):
        assert result[f"code{n:02d}_amplitude_v"] == pytest.approx(amplitude[n], rel=1e-4)
    for n in range(1, CODES):
        assert result[f"code{n:02d}_phase_deg"] == pytest.approx(phase[n], abs=0.01)


def test_code_zero_phase_does_not_reach_ampm():
    amplitude, phase = bowed()
    results = []
    for stray in (-150.0, 90.0):
        phase[0] = stray
        results.append(figures(sweep(amplitude, phase), VDD_PA, VDD_DRV)["ampm_deg"])
    assert results[0] == pytest.approx(results[1], abs=1e-9)


# ------------------------------------------------------------------
# hand calculations
# ------------------------------------------------------------------
def test_efficiency_by_hand():
    """1 V at code 31 is 10 mW; 12.5 mA from 1.2 V is 15 mW and 2 mA from 1.1 V is 2.2 mW."""
    pa_mean = np.full(CODES, 0.0125)
    drv_mean = np.full(CODES, 0.002)
    result = figures(sweep(ramp(1.0), None, pa_mean, drv_mean), VDD_PA, VDD_DRV)
    assert result["pout_dbm"] == pytest.approx(10.0, abs=5e-4)
    assert result["drain_eff_pct"] == pytest.approx(100 * 10 / 15, rel=2e-4)
    assert result["total_eff_pct"] == pytest.approx(100 * 10 / 17.2, rel=2e-4)


def test_average_is_exact_for_straight_segments():
    times = np.array([0.0, 0.1, 0.5, 0.7, 1.0, 1.3]) * PERIOD
    values = np.array([0.0, 1.0, 1.0, -1.0, 2.0, 0.0])
    # areas from 0.2 to 1.2: 0.3 + 0.2 * 0 + 0.3 * 0.5 + 0.2 * (2 + 2/3) / 2
    assert average(times, values, 0.2 * PERIOD, PERIOD) == pytest.approx(
        0.3 + 0.15 + 0.1 * (2 + 2 / 3))


@pytest.mark.parametrize("amplitude, phase", [(0.75, 30.0), (0.2, -120.0), (1.3, 179.0)])
def test_fundamental_of_a_sine(amplitude, phase):
    times = sample_times(periods=3, seed=7)
    values = 0.3 + amplitude * np.sin(OMEGA * times + math.radians(phase))
    found, angle = fundamental(times, values, 1.37 * PERIOD, PERIOD)
    assert found == pytest.approx(amplitude, rel=1e-4)
    assert wrap(angle - phase) == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------
# 6 dB back-off code
# ------------------------------------------------------------------
def backoff_sweep(amplitude):
    """Drain efficiency of code n is 30 + n percent, so the figure names the code."""
    amplitude = np.asarray(amplitude, dtype=float)
    pa_mean = amplitude ** 2 / 100 / (VDD_PA * (0.30 + 0.01 * np.arange(CODES)))
    return figures(sweep(amplitude, None, pa_mean), VDD_PA, VDD_DRV)


LINE = 10 ** (-6 / 20)


@pytest.mark.parametrize("scale, code", [(1 - 1e-3, 16), (1 + 1e-3, 15)])
def test_backoff_either_side_of_the_line(scale, code):
    amplitude = ramp(1.0)
    amplitude[16] = LINE * scale
    assert backoff_sweep(amplitude)["eff_6db_pct"] == pytest.approx(30 + code, rel=2e-4)


@pytest.mark.parametrize("low, high", [(0.3, 0.45), (0.45, 0.3)])
def test_backoff_takes_highest_code_not_greatest_power(low, high):
    amplitude = ramp(1.0, 0.8)
    amplitude[10], amplitude[20] = low, high
    assert backoff_sweep(amplitude)["eff_6db_pct"] == pytest.approx(50, rel=2e-4)


@pytest.mark.parametrize("scale, expected", [(1 - 1e-3, 50), (1 + 1e-3, 40)])
def test_backoff_upper_candidate_either_side(scale, expected):
    amplitude = ramp(1.0, 0.8)
    amplitude[10], amplitude[20] = 0.3, LINE * scale
    assert backoff_sweep(amplitude)["eff_6db_pct"] == pytest.approx(expected, rel=2e-4)


def test_no_code_below_the_line_fails():
    amplitude = ramp(1.0, 0.8)
    with pytest.raises(ValueError, match="6 dB"):
        backoff_sweep(amplitude)


# ------------------------------------------------------------------
# worst code in both orders
# ------------------------------------------------------------------
def bent(bends, top=1.0):
    amplitude = ramp(top, 0.01)
    lsb = (top - 0.01) / (CODES - 1)
    for code, error in bends.items():
        amplitude[code] += error * lsb
    return amplitude


@pytest.mark.parametrize("bends, inl", [
    ({5: 0.3, 20: -0.4}, 0.4),
    ({5: 0.4, 20: -0.3}, 0.4),
    ({5: -0.45, 20: 0.2}, 0.45),
    ({5: 0.2, 20: 0.45}, 0.45),
])
def test_inl_and_dnl_follow_the_worst_code(bends, inl):
    result = figures(sweep(bent(bends)), VDD_PA, VDD_DRV)
    assert result["inl_lsb"] == pytest.approx(inl, abs=2e-3)
    assert result["dnl_lsb"] == pytest.approx(inl, abs=2e-3)


@pytest.mark.parametrize("shifts, ampm", [
    ({3: 2.0, 25: -4.0}, 4.0),
    ({3: -4.0, 25: 2.0}, 4.0),
    ({3: 1.5, 25: 2.5}, 2.5),
    ({3: 2.5, 25: 1.5}, 2.5),
])
def test_ampm_follows_the_worst_code(shifts, ampm):
    phase = np.full(CODES, 170.0)
    for code, shift in shifts.items():
        phase[code] += shift
    result = figures(sweep(ramp(1.0, 0.01), phase), VDD_PA, VDD_DRV)
    assert result["ampm_deg"] == pytest.approx(ampm, abs=0.01)


# ------------------------------------------------------------------
# DFT period inside each hold
# ------------------------------------------------------------------
@pytest.mark.parametrize("takeover, clean", [(-0.49, True), (-0.51, False), (2.49, True), (2.51, False)])
def test_dft_period_lies_between_the_code_steps(takeover, clean):
    """The DFT period runs from 2.5 to 3.5 periods into each hold of 4."""
    amplitude = ramp(1.0, 0.01)
    result = figures(sweep(amplitude, takeover=takeover), VDD_PA, VDD_DRV)
    found = np.array([result[f"code{n:02d}_amplitude_v"] for n in range(CODES)])
    if clean:
        assert found == pytest.approx(amplitude, rel=1e-4)
    else:
        assert np.max(np.abs(found[:-1] / amplitude[:-1] - 1)) > 1e-3


@pytest.mark.parametrize("settle, message", [(3.0, None), (3.01, "leaves no DFT period"), (-0.01, "leaves no DFT period")])
def test_dft_period_must_fit_its_hold(settle, message):
    waves = sweep(ramp(1.0))
    if message is None:
        assert figures(waves, VDD_PA, VDD_DRV, settle=settle)["pout_dbm"] == pytest.approx(10.0, abs=5e-4)
    else:
        with pytest.raises(ValueError, match=message):
            figures(waves, VDD_PA, VDD_DRV, settle=settle)


# ------------------------------------------------------------------
# ripple past its limit
# ------------------------------------------------------------------
@pytest.mark.parametrize("ripple", [0.0599, 0.0601])
def test_ripple_either_side_of_60_mv_is_not_clipped(ripple, tmp_path, capsys):
    waves = sweep(ramp(1.0), pa_ripple=ripple, drv_ripple=ripple, points=60)
    path = write_wrdata(tmp_path / "codes.txt", waves)
    assert main([str(path), "--vdd-pa", "1.2", "--vdd-drv", "1.1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["vdd_pa_ripple_mv"] == f"{1e3 * ripple:g}"
    assert printed["vdd_drv_ripple_mv"] == f"{1e3 * ripple:g}"


def test_ripple_is_taken_against_vss_inside_code_31():
    """The bounce alone is 50 mV peak to peak and the earlier ripple 200 mV; neither may show."""
    result = figures(sweep(ramp(1.0), pa_ripple=0.01, drv_ripple=0.02), VDD_PA, VDD_DRV)
    assert result["vdd_pa_ripple_mv"] == pytest.approx(10.0, abs=1e-6)
    assert result["vdd_drv_ripple_mv"] == pytest.approx(20.0, abs=1e-6)


# ------------------------------------------------------------------
# ngspice comparisons
# ------------------------------------------------------------------
def simulate(ngspice, directory, deck):
    path = directory / "deck.sp"
    path.write_text(deck)
    run = subprocess.run([ngspice, "-b", str(path)], cwd=directory,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def names_lines(path, names):
    return "\n".join(f"echo {name} {'>' if index == 0 else '>>'} {path}.names"
                     for index, name in enumerate(names))


def test_dft_against_ngspice_fourier(ngspice, tmp_path):
    """Trapezoid square wave through an RC; ngspice's fourier takes the last period of the run."""
    stop = 5 * PERIOD
    deck = f"""fundamental of a filtered square wave
vsq in 0 pulse(0 1.2 0 20p 20p 188.33p {PERIOD:.12e})
rf in out 100
cf out 0 0.4p
.control
set numdgt=12
tran 0.5p {stop:.12e} 0 1p
wrdata wave.txt v(out)
{names_lines("wave.txt", ["v(out)"])}
fourier 2.4g v(out)
.endc
.end
"""
    output = simulate(ngspice, tmp_path, deck)
    row = re.search(r"^\s*1\s+(\S+)\s+(\S+)\s+(\S+)", output, re.MULTILINE)
    assert row, output
    frequency, magnitude, angle = (float(field) for field in row.groups())
    assert frequency == pytest.approx(2.4e9)

    times, values = read_wrdata(tmp_path / "wave.txt")["v(out)"]
    found, phase = fundamental(times, values, stop - PERIOD, PERIOD)
    assert magnitude > 0.1
    assert found == pytest.approx(magnitude, rel=0.01)
    assert wrap(phase - angle) == pytest.approx(0.0, abs=1.0)


def test_whole_sweep_against_ngspice_rms_and_mean(ngspice, tmp_path):
    """A stepped sine into 50 ohm over the bench's 131 periods, with ideal supply loads."""
    levels = 0.02 + 0.03 * np.arange(CODES)
    corners = [f"0 {levels[0]:.6f}"]
    for code in range(1, CODES):
        edge = (3 + 4 * code) * PERIOD
        corners.append(f"{edge:.12e} {levels[code - 1]:.6f} {edge + 2e-12:.12e} {levels[code]:.6f}")
    stop = RUN * PERIOD
    window = f"from={stop - PERIOD:.12e} to={stop:.12e}"
    deck = f"""stepped sine into a resistive load
venv env 0 pwl({' '.join(corners)})
bload load 0 v = v(env) * sin(2 * pi * 2.4e9 * time + 0.5)
rload load 0 50
vpa pa 0 dc 1.2
rpa pa pa_core 0.1
bpa pa_core vss_core i = v(env) * 0.012 * (1 + 0.5 * sin(2 * pi * 4.8e9 * time))
vdrv drv 0 dc 1.1
rdrv drv drv_core 0.1
bdrv drv_core vss_core i = 0.002
rvss vss_core 0 0.05
.control
set numdgt=12
tran 1p {stop:.12e} 0 2p
wrdata codes.txt v(load) i(vpa) i(vdrv) v(pa_core) v(drv_core) v(vss_core)
{names_lines("codes.txt", NAMES)}
meas tran vrms rms v(load) {window}
meas tran ipa avg i(vpa) {window}
meas tran idrv avg i(vdrv) {window}
.endc
.end
"""
    output = simulate(ngspice, tmp_path, deck)
    measured = {name: float(value) for name, value in
                re.findall(r"^(vrms|ipa|idrv)\s*=\s*(\S+)", output, re.MULTILINE)}
    assert set(measured) == {"vrms", "ipa", "idrv"}, output

    result = figures(read_wrdata(tmp_path / "codes.txt"), 1.2, 1.1)
    pout = measured["vrms"] ** 2 / 50
    supplied = -1.2 * measured["ipa"]
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(pout / 1e-3), abs=0.04)
    assert result["drain_eff_pct"] == pytest.approx(100 * pout / supplied, rel=0.01)
    assert result["total_eff_pct"] == pytest.approx(
        100 * pout / (supplied - 1.1 * measured["idrv"]), rel=0.01)

    # hand figures: 0.95 V into 50 ohm, 11.4 mA mean from 1.2 V
    assert pout == pytest.approx(0.95 ** 2 / 100, rel=0.01)
    assert result["drain_eff_pct"] == pytest.approx(100 * 0.95 ** 2 / 100 / (1.2 * 0.95 * 0.012), rel=0.01)
    for code in range(CODES):
        assert result[f"code{code:02d}_amplitude_v"] == pytest.approx(levels[code], rel=1e-3)
        assert result[f"code{code:02d}_phase_deg"] == pytest.approx(math.degrees(0.5), abs=0.1)
    assert result["inl_lsb"] == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------
# command line
# ------------------------------------------------------------------
def test_main_prints_every_figure(tmp_path, capsys):
    path = write_wrdata(tmp_path / "codes.txt", sweep(bowed()[0], points=60))
    assert main([str(path), "--vdd-pa", "1.2", "--vdd-drv", "1.1"]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:len(FIGURES)] == FIGURES
    assert len(lines) == len(FIGURES) + 2 * CODES
    for line in lines:
        name, value = line.split(" = ")
        assert re.fullmatch(r"[a-z0-9_]+", name)
        assert math.isfinite(float(value))


def test_main_reads_the_signoff_environment(tmp_path, capsys, monkeypatch):
    waves = sweep(ramp(1.0), None, np.full(CODES, 0.0125), np.full(CODES, 0.002), points=150)
    write_wrdata(tmp_path / "codes.txt", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.25")
    assert main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["drain_eff_pct"]) == pytest.approx(100 * 10 / (1.25 * 12.5), rel=1e-3)
    assert float(printed["total_eff_pct"]) == pytest.approx(
        100 * 10 / (1.25 * 12.5 + 1.25 * 2), rel=1e-3)


@pytest.mark.parametrize("environment, arguments, message", [
    ({}, [], "SIGNOFF_DIR"),
    ({"SIGNOFF_DIR": "."}, [], "SIGNOFF_VDD"),
    ({"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2V"}, [], "not a number"),
    ({}, ["codes.txt", "--vdd-pa", "1.2", "--vdd-drv", "fast"], "invalid float"),
    ({}, ["codes.txt", "--vdd-pa", "1.2", "--vdd-drv", "0"], "positive"),
    ({}, ["codes.txt", "--frequency", "2.4e9"], "unrecognized"),
])
def test_main_fails_on_bad_arguments(environment, arguments, message, tmp_path, capsys, monkeypatch):
    write_wrdata(tmp_path / "codes.txt", sweep(ramp(1.0), points=60))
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
def short_sweep(periods, points=600):
    times = sample_times(points=points)
    return sweep(ramp(1.0), times=times[times <= periods * PERIOD])


def garble(tmp_path, fault):
    path = write_wrdata(tmp_path / "codes.txt", sweep(ramp(1.0), points=60))
    names = path.with_name(path.name + ".names")
    lines = path.read_text().splitlines()
    if spoil(path, "garbled line" if fault == "non-numeric" else fault):
        return path
    if fault == "blank file":
        path.write_text("\n  \n")
    elif fault == "empty names":
        names.write_text("\n")
    elif fault == "two names a line":
        names.write_text("v(load) i(vpa)\n")
    elif fault == "repeated name":
        names.write_text("\n".join(NAMES[:-1] + ["V(LOAD)"]) + "\n")
    elif fault == "missing vector":
        names.write_text("\n".join(NAMES[:-1] + ["v(vss)"]) + "\n")
    elif fault == "long line":
        lines[500] += " 1.0 2.0"
        path.write_text("\n".join(lines) + "\n")
    elif fault == "not finite":
        fields = lines[500].split()
        fields[3] = "nan"
        lines[500] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "time goes back":
        lines[500], lines[501] = lines[501], lines[500]
        path.write_text("\n".join(lines) + "\n")
    elif fault == "time repeats":
        lines[501] = lines[500]
        path.write_text("\n".join(lines) + "\n")
    elif fault == "too short":
        write_wrdata(path, short_sweep(RUN - 0.01, points=60))
    return path


FAULTS = {
    "missing file":     "cannot read waveform file",
    "missing names":    "cannot read names file",
    "empty file":       "is empty",
    "blank file":       "is empty",
    "empty names":      "is empty",
    "two names a line": "one name a line",
    "repeated name":    "repeats a name",
    "missing vector":   "hold no v(vss_core)",
    "non-numeric":      "not a number",
    "short line":       "11 columns, expected 12",
    "long line":        "14 columns, expected 12",
    "not finite":       "not finite",
    "time goes back":   "does not increase",
    "time repeats":     "does not increase",
    "too short":        "before the run ends",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_raises(fault, tmp_path):
    path = garble(tmp_path, fault)
    with pytest.raises(ValueError, match=re.escape(FAULTS[fault])):
        figures(read_wrdata(path), VDD_PA, VDD_DRV)


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_makes_main_fail(fault, tmp_path, capsys):
    path = garble(tmp_path, fault)
    assert main([str(path), "--vdd-pa", "1.2", "--vdd-drv", "1.1"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("codes_post: ")
    assert FAULTS[fault] in captured.err


def test_exactly_131_periods_is_enough():
    assert figures(short_sweep(RUN), VDD_PA, VDD_DRV)["pout_dbm"] == pytest.approx(10.0, abs=5e-4)


@pytest.mark.parametrize("start", [-0.01 * PERIOD, 2.01 * PERIOD])
def test_window_just_outside_the_samples_fails(start):
    times = np.linspace(0, 3 * PERIOD, 3001)
    values = np.sin(OMEGA * times)
    with pytest.raises(ValueError, match="not inside the samples"):
        fundamental(times, values, start, PERIOD)


@pytest.mark.parametrize("start", [0.0, 2.0 * PERIOD])
def test_window_at_the_sample_edges_passes(start):
    times = np.linspace(0, 3 * PERIOD, 3001)
    values = np.sin(OMEGA * times)
    assert fundamental(times, values, start, PERIOD)[0] == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("fault, message", [
    ("back", "do not increase"),
    ("repeat", "do not increase"),
    ("nan", "not finite"),
    ("short", "equal one-dimensional"),
])
def test_fundamental_refuses_bad_samples(fault, message):
    times = np.linspace(0, 3 * PERIOD, 3001)
    values = np.sin(OMEGA * times)
    if fault == "back":
        times[1500], times[1501] = times[1501], times[1500]
    elif fault == "repeat":
        times[1501] = times[1500]
    elif fault == "nan":
        values[1500] = np.nan
    elif fault == "short":
        values = values[:-1]
    with pytest.raises(ValueError, match=message):
        fundamental(times, values, PERIOD, PERIOD)


def test_missing_vector_in_a_dictionary_fails():
    waves = sweep(ramp(1.0), points=60)
    del waves["i(vdrv)"]
    with pytest.raises(ValueError, match=re.escape("hold no i(vdrv)")):
        figures(waves, VDD_PA, VDD_DRV)


def test_code_31_without_output_fails():
    with pytest.raises(ValueError, match="no output"):
        figures(sweep(np.zeros(CODES)), VDD_PA, VDD_DRV)


def test_supply_delivering_no_power_fails():
    with pytest.raises(ValueError, match="VDD_PA delivers no power"):
        figures(sweep(ramp(1.0), None, -np.full(CODES, 0.01)), VDD_PA, VDD_DRV)
