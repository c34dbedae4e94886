# ------------------------------------------------------------------
# test_bench_measures.py    unit bench measures on known waveforms
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 2.4e9
VDD = 1.2


def pulse_train(starts, widths, edge=20e-12, stop=16 * PERIOD):
    """PWL text of trapezoid pulses, each width taken between the half-VDD points."""
    points = [(0.0, 0.0)]
    for start, width in zip(starts, widths):
        points += [(start - edge / 2, 0.0), (start + edge / 2, VDD),
                   (start + width - edge / 2, VDD), (start + width + edge / 2, 0.0)]
    points.append((stop + PERIOD, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def run_bench(tmp_path, bench, params):
    """The bench as signoff runs it, with the ideal unit in place of the extracted one."""
    params = dict(params)
    unit = (ROOT / "tests" / "cases" / "ideal_unit.spice").read_text()
    (tmp_path / "unit.spice").write_text(unit.replace("@BOTTOM_PWL@", params.pop("bottom_pwl")))
    deck = (ROOT / "benches" / bench).read_text().splitlines()
    lines = [deck[0], f".param vdd={VDD}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines += [".include unit.spice"] + deck[1:]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout + result.stderr


def unit_params(gate_fall_at, bottom_start=150e-12, bottom_width=200e-12):
    starts = [k * PERIOD + bottom_start for k in range(17)]
    return {
        "gate_fall_at": f"{gate_fall_at:.6e}",
        "gate_tfall": "60p",
        "gate_trise": "40p",
        "gate_low": f"{PERIOD / 2 - 60e-12:.6e}",
        "bottom_pwl": pulse_train(starts, [bottom_width] * 17),
    }


# ----------------------------- unit -------------------------------
@pytest.mark.parametrize("gate_fall_at, rise_first, fall_first", [
    (100e-12, True, True),
    (PERIOD / 2 - 20e-12, False, True),
    (PERIOD - 30e-12, True, False),
], ids=["steady", "rise_at_window", "fall_at_window"])
def test_unit_edges_duty_delay(tmp_path, ngspice, gate_fall_at, rise_first, fall_first):
    """Edges of 60 and 40 ps give 48 and 32 ps from 10 to 90 %, also where the window opens mid-edge."""
    figures, log = run_bench(tmp_path, "unit.sp", unit_params(gate_fall_at))
    assert (figures["g90r1"] > figures["g10r"]) == rise_first
    assert (figures["g10f1"] > figures["g90f"]) == fall_first
    assert figures["gate_fall_ps"] == pytest.approx(48.0, abs=0.5), log
    assert figures["gate_rise_ps"] == pytest.approx(32.0, abs=0.5), log
    assert figures["gate_edge_ps"] == pytest.approx(48.0, abs=0.5)
    assert figures["duty_pct"] == pytest.approx(100 * 200e-12 / PERIOD, abs=0.1)
    assert figures["delay_ps"] == pytest.approx(150.0 - 10.0, abs=0.5)


@pytest.mark.parametrize("width, duty", [(0.44 * PERIOD, 44.0), (0.56 * PERIOD, 56.0)])
def test_unit_duty_either_side_of_limits(tmp_path, ngspice, width, duty):
    figures, _ = run_bench(tmp_path, "unit.sp", unit_params(100e-12, bottom_width=width))
    assert figures["duty_pct"] == pytest.approx(duty, abs=0.1)


def test_unit_bottom_never_switching_gives_no_duty(tmp_path, ngspice):
    params = unit_params(100e-12)
    params["bottom_pwl"] = f"0 0 {20 * PERIOD:.6e} 0"
    figures, log = run_bench(tmp_path, "unit.sp", params)
    assert "duty_pct" not in figures, log


# ------------------------- unit_retime ----------------------------
@pytest.mark.parametrize("first, last", [(0.24, 0.36), (0.36, 0.24)])
def test_retime_first_last_and_count(tmp_path, ngspice, first, last):
    starts = [k * PERIOD + 150e-12 for k in range(5, 11)]
    widths = [first * PERIOD] + [0.5 * PERIOD] * 4 + [last * PERIOD]
    params = unit_params(100e-12)
    params["bottom_pwl"] = pulse_train(starts, widths, stop=14 * PERIOD)
    figures, log = run_bench(tmp_path, "unit_retime.sp", params)
    assert figures["first_pulse_pct"] == pytest.approx(100 * first, abs=0.1), log
    assert figures["last_pulse_pct"] == pytest.approx(100 * last, abs=0.1)
    assert figures["pulses"] == 6


def test_retime_counts_a_seventh_pulse(tmp_path, ngspice):
    starts = [k * PERIOD + 150e-12 for k in range(4, 11)]
    params = unit_params(100e-12)
    params["bottom_pwl"] = pulse_train(starts, [0.5 * PERIOD] * 7, stop=14 * PERIOD)
    figures, _ = run_bench(tmp_path, "unit_retime.sp", params)
    assert figures["pulses"] == 7


def test_unit_duty_with_window_inside_a_pulse(tmp_path, ngspice):
    figures, log = run_bench(tmp_path, "unit.sp", unit_params(100e-12, bottom_start=PERIOD - 50e-12))
    assert figures["bf1"] < figures["br1"], log
    assert figures["duty_pct"] == pytest.approx(100 * 200e-12 / PERIOD, abs=0.1)
    assert figures["delay_ps"] == pytest.approx(1e12 * PERIOD - 60.0, abs=0.5)
