# ------------------------------------------------------------------
# codes_post.py             figures of the codes bench transient
# ------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from sailet.measure.codes import linearity

LOAD_OHM  = 50.0
BACKOFF   = 10 ** (6 / 10)

# share of a period by which a window may overrun the samples, since wrdata prints 9 digits
TOLERANCE = 1e-6

# Sweep timing in periods. A code's first bottom-plate pulse comes 0.3 period
# before its hold starts at ff_cold and 0.5 after at ss_hot, so its DFT period
# starts 2.5 periods into the hold and ends before the next code's first pulse.
STARTUP   = 3
HOLD      = 4
SETTLE    = 2.5
CODES     = 32

LOAD      = "v(load)"
PA_FEED   = "i(vpa)"
DRV_FEED  = "i(vdrv)"
PA_NODE   = "v(pa_core)"
DRV_NODE  = "v(drv_core)"
VSS_NODE  = "v(vss_core)"


# ------------------------- wrdata reader --------------------------
def _lines(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {what} {path}: {error.strerror}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{what} {path} is empty")
    return lines


def _numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Vectors of an ngspice wrdata file, named by its FILE.names companion."""
    path = Path(path)
    names = [fields for _, fields in _lines(f"{path}.names", "names file")]
    if any(len(fields) != 1 for fields in names):
        raise ValueError(f"names file {path}.names must hold one name a line")
    names = [fields[0].lower() for fields in names]
    if len(set(names)) != len(names):
        raise ValueError(f"names file {path}.names repeats a name")

    # t v pairs, one per vector
    rows = _lines(path, "waveform file")
    for number, fields in rows:
        if len(fields) != 2 * len(names):
            raise ValueError(
                f"{path} line {number}: {len(fields)} columns, "
                f"expected {2 * len(names)} for {len(names)} vectors")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        number = next(number for number, fields in rows if not _numeric(fields))
        raise ValueError(f"{path} line {number}: a field is not a number") from None
    if not np.all(np.isfinite(table)):
        number = rows[int(np.argmin(np.all(np.isfinite(table), axis=1)))][0]
        raise ValueError(f"{path} line {number}: a value is not finite")

    waves = {}
    for index, name in enumerate(names):
        times, values = table[:, 2 * index], table[:, 2 * index + 1]
        if len(times) < 2:
            raise ValueError(f"{path}: {name} has fewer than two samples")
        if np.any(np.diff(times) <= 0):
            number = rows[int(np.argmax(np.diff(times) <= 0)) + 1][0]
            raise ValueError(f"{path} line {number}: time of {name} does not increase")
        waves[name] = (times, values)
    return waves


# ---------------------- one-period measures -----------------------
def samples(times, values):
    """Equal one-dimensional arrays of finite samples at increasing times."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError("times and values must be equal one-dimensional arrays of two or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times do not increase")
    return times, values


def _window(times, values, start, period):
    times, values = samples(times, values)
    if not (period > 0 and math.isfinite(period) and math.isfinite(start)):
        raise ValueError(f"window start {start} and period {period} must be finite, period positive")
    slack = TOLERANCE * period
    if start < times[0] - slack or start + period > times[-1] + slack:
        raise ValueError(
            f"window {start:.6g} s to {start + period:.6g} s is not inside "
            f"the samples, {times[0]:.6g} s to {times[-1]:.6g} s")
    return times, values


def fundamental(times, values, start, period, points=512):
    """Amplitude and phase in degrees of A sin(w t + phi) over one whole period."""
    times, values = _window(times, values, start, period)
    if int(points) != points or points < 8:
        raise ValueError(f"a DFT needs at least 8 points, not {points}")

    # uniform grid, phase against time 0
    grid = start + period * np.arange(int(points)) / points
    sampled = np.interp(grid, times, values)
    omega = 2 * math.pi / period
    sine = 2 * np.mean(sampled * np.sin(omega * grid))
    cosine = 2 * np.mean(sampled * np.cos(omega * grid))
    return math.hypot(sine, cosine), math.degrees(math.atan2(cosine, sine))


def average(times, values, start, period):
    """Mean over one period of the straight lines between samples."""
    times, values = _window(times, values, start, period)
    inside = (times > start) & (times < start + period)
    edges = np.interp([start, start + period], times, values)
    points = np.concatenate(([start], times[inside], [start + period]))
    levels = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    area = np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2)
    return float(area / period)


def peak_to_peak(times, values, start, period):
    """Raw samples only, so a narrow spike is not smoothed by resampling."""
    times, values = _window(times, values, start, period)
    slack = TOLERANCE * period
    inside = (times >= start - slack) & (times <= start + period + slack)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start:.6g} s and {start + period:.6g} s")
    return float(np.ptp(values[inside]))


# ---------------------------- figures -----------------------------
def _wave(waves, name, end, period):
    if name not in waves:
        raise ValueError(f"the waveforms hold no {name}")
    times, values = (np.asarray(vector, dtype=float) for vector in waves[name])
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError(f"{name} needs equal time and value arrays of two or more samples")
    if times[-1] < end - TOLERANCE * period:
        raise ValueError(f"{name} ends at {times[-1]:.6g} s, before the run ends at {end:.6g} s")
    return times, values


def _between(waves, node, end, period):
    """Node voltage against VSS inside the core, on the common time base."""
    times, values = _wave(waves, node, end, period)
    vss_times, vss = _wave(waves, VSS_NODE, end, period)
    if len(times) != len(vss_times) or np.any(times != vss_times):
        raise ValueError(f"{node} and {VSS_NODE} are not sampled at the same times")
    return times, values - vss


def _supply(name, volts):
    volts = float(volts)
    if not (math.isfinite(volts) and volts > 0):
        raise ValueError(f"{name} must be a positive voltage, not {volts}")
    return volts


def figures(waves, vdd_pa, vdd_drv, period=1 / 2.4e9, startup=STARTUP, hold=HOLD, settle=SETTLE, codes=CODES):
    """Power, efficiency, linearity and ripple of a code sweep, then A and phase of every code."""
    vdd_pa = _supply("VDD_PA", vdd_pa)
    vdd_drv = _supply("VDD_DRV", vdd_drv)
    if not (0 <= settle <= hold - 1 and startup >= 0):
        raise ValueError(f"a hold of {hold} periods leaves no DFT period after {settle} to settle")
    if codes < 2:
        raise ValueError(f"a sweep needs two or more codes, not {codes}")
    end = (startup + hold * codes) * period
    load = _wave(waves, LOAD, end, period)
    pa_feed = _wave(waves, PA_FEED, end, period)
    drv_feed = _wave(waves, DRV_FEED, end, period)
    pa_rail = _between(waves, PA_NODE, end, period)
    drv_rail = _between(waves, DRV_NODE, end, period)
    starts = [(startup + hold * code + settle) * period for code in range(codes)]

    # fundamental of every code
    amplitude, phase = zip(*(fundamental(*load, start, period) for start in starts))
    power = [value ** 2 / (2 * LOAD_OHM) for value in amplitude]
    top = codes - 1
    if power[top] <= 0:
        raise ValueError(f"code {top} gives no output")

    def drain(code):
        supplied = -vdd_pa * average(*pa_feed, starts[code], period)
        if supplied <= 0:
            raise ValueError(f"VDD_PA delivers no power at code {code}")
        return 100 * power[code] / supplied

    # 6 dB back-off: highest code at or below the line
    backoff = [code for code in range(codes) if power[code] <= power[top] / BACKOFF]
    if not backoff:
        raise ValueError("no code lies 6 dB or more below the top code")

    # code 0 has no real fundamental, so it takes the top code's phase
    result = linearity(amplitude, [phase[top]] + list(phase[1:]))

    results = {
        "pout_dbm":      10 * math.log10(power[top] / 1e-3),
        "drain_eff_pct": drain(top),
        "inl_lsb":       result.inl_lsb,
        "dnl_lsb":       result.dnl_lsb,
        "ampm_deg":      result.ampm_deg,
        "eff_6db_pct":   drain(max(backoff)),
    }

    # both supplies at the top code
    supplied = (-vdd_pa * average(*pa_feed, starts[top], period)
                - vdd_drv * average(*drv_feed, starts[top], period))
    if supplied <= 0:
        raise ValueError(f"the supplies deliver no power at code {top}")
    results["total_eff_pct"] = 100 * power[top] / supplied

    # rails against VSS at the top code
    results["vdd_pa_ripple_mv"] = 1e3 * peak_to_peak(*pa_rail, starts[top], period)
    results["vdd_drv_ripple_mv"] = 1e3 * peak_to_peak(*drv_rail, starts[top], period)

    for code in range(codes):
        results[f"code{code:02d}_amplitude_v"] = amplitude[code]
        results[f"code{code:02d}_phase_deg"] = phase[code]
    return results


# -------------------------- command line --------------------------
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ValueError(message)


def wave_path(given, name):
    """The waveform file named on the command line, or NAME in the run's SIGNOFF_DIR."""
    if given is not None:
        return given
    if not os.environ.get("SIGNOFF_DIR"):
        raise ValueError("give the waveform file or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def signoff_vdd(option):
    """VDD from the run's SIGNOFF_VDD, where the command line gives none."""
    if not os.environ.get("SIGNOFF_VDD"):
        raise ValueError(f"give {option} or set SIGNOFF_VDD")
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise ValueError(f"SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}") from None


def report(program, compute):
    """Print each figure as name = value, or the error and 1."""
    try:
        results = compute()
    except ValueError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def _arguments(argv):
    parser = _Parser(prog="codes_post", description="Figures of the codes bench.")
    parser.add_argument("wavefile", nargs="?", help="wrdata output with its .names companion")
    parser.add_argument("--vdd-pa", type=float, help="VDD_PA in volts")
    parser.add_argument("--vdd-drv", type=float, help="VDD_DRV in volts")
    arguments = parser.parse_args(argv)

    arguments.wavefile = wave_path(arguments.wavefile, "codes.txt")
    for name in ("vdd_pa", "vdd_drv"):
        if getattr(arguments, name) is None:
            setattr(arguments, name, signoff_vdd(f"--{name.replace('_', '-')}"))
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        arguments = _arguments(argv)
        return figures(read_wrdata(arguments.wavefile), arguments.vdd_pa, arguments.vdd_drv)

    return report("codes_post", compute)


if __name__ == "__main__":
    sys.exit(main())
