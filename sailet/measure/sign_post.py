# ------------------------------------------------------------------
# sign_post.py              figures of the sign bench transient
# ------------------------------------------------------------------
import math
import sys

import numpy as np

from sailet.measure.codes_post import (DRV_NODE, PA_NODE, _between, _Parser, peak_to_peak, read_wrdata,
                                       report, samples, signoff_vdd, wave_path)

# a low stretch of unit 1 longer than this, in periods, is the clock hand-over
GAP       = 1.25

ROOT      = "v(root)"
BOTTOM    = "v(bottom1)"


# --------------------------- crossings ----------------------------
def crossings(times, values, level):
    """Instants where the straight lines between samples pass level, and whether each rises."""
    times, values = samples(times, values)
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    spacing = times[index + 1] - times[index]
    return times[index] + (level - before) / (after - before) * spacing, above[index + 1]


def intervals(times, values, level, start, stop):
    """High and low stretches as (begin, end, high), both crossings between start and stop."""
    instants, rising = crossings(times, values, level)
    inside = (instants >= start) & (instants <= stop)
    instants, rising = instants[inside], rising[inside]
    return [(float(instants[index]), float(instants[index + 1]), bool(rising[index]))
            for index in range(len(instants) - 1)]


def first_pulse(instants, rising, change, release, period):
    """Width of the pulse after the longest low stretch that ends between change and release.

    The stretch is measured whole, since the old clock can stop before the sign changes.
    """
    ends = np.flatnonzero(rising & (instants > change) & (instants <= release))
    ends = ends[ends > 0]
    lengths = instants[ends] - instants[ends - 1]
    if not len(ends) or lengths.max() <= GAP * period:
        longest = f"{lengths.max() / period:.3g} periods" if len(ends) else "none"
        raise ValueError(
            f"no hand-over gap in {BOTTOM} between {change:.6g} s and {release:.6g} s, "
            f"longest low stretch {longest}")
    rise = ends[np.argmax(lengths)]
    if rise + 1 >= len(instants):
        raise ValueError(f"{BOTTOM} has no complete pulse after the hand-over gap")
    return float(instants[rise + 1] - instants[rise])


# ---------------------------- figures -----------------------------
def figures(waves, vdd, period=1 / 2.4e9, startup=9, block=6, steps=8, reach=7.5):
    """Clock pulse widths and rail ripple over every sign step."""
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"VDD must be a positive voltage, not {vdd}")
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"the period must be positive, not {period}")
    if startup < 1:
        raise ValueError(f"a start-up of {startup} periods leaves no clock before the first step")
    if int(steps) != steps or steps < 1:
        raise ValueError(f"the run needs one or more whole steps, not {steps}")
    if block < 2:
        raise ValueError(f"a block of {block} periods leaves no room for the hand-over")
    if not GAP < reach:
        raise ValueError(f"{reach} periods after a change leave no room for the hand-over gap")
    begins = [startup + block * step for step in range(steps)]
    phases = [(step + 0.5) / steps for step in range(steps)]
    changes = [begin + phase for begin, phase in zip(begins, phases)]

    # the last step's gap is looked for up to reach after its change
    end = (changes[-1] + reach) * period
    root = _between(waves, ROOT, end, period)
    bottom = _between(waves, BOTTOM, end, period)
    pa_rail = _between(waves, PA_NODE, end, period)
    drv_rail = _between(waves, DRV_NODE, end, period)

    # root clock from the first step on
    stretches = intervals(*root, vdd / 2, begins[0] * period, end)
    if not stretches:
        raise ValueError(f"{ROOT} crosses VDD/2 fewer than twice after {begins[0] * period:.6g} s")
    shortest = min(stop - start for start, stop, _ in stretches)

    # first pulse of the new sign on unit 1
    instants, rising = crossings(*bottom, vdd / 2)
    first = []
    for step, change in enumerate(changes):
        try:
            first.append(first_pulse(instants, rising, change * period, (change + reach) * period, period))
        except ValueError as error:
            raise ValueError(f"step {step}: {error}") from None

    # rails against VSS over each block
    pa_ripple = [peak_to_peak(*pa_rail, begin * period, block * period) for begin in begins]
    drv_ripple = [peak_to_peak(*drv_rail, begin * period, block * period) for begin in begins]

    results = {
        "sign_pulse_pct":    100 * shortest / period,
        "sign_first_pct":    100 * min(first) / period,
        "vdd_pa_ripple_mv":  1e3 * max(pa_ripple),
        "vdd_drv_ripple_mv": 1e3 * max(drv_ripple),
    }
    for step in range(steps):
        results[f"step{step}_first_pct"] = 100 * first[step] / period
        results[f"step{step}_pa_ripple_mv"] = 1e3 * pa_ripple[step]
        results[f"step{step}_drv_ripple_mv"] = 1e3 * drv_ripple[step]
    return results


# -------------------------- command line --------------------------
def _arguments(argv):
    parser = _Parser(prog="sign_post", description="Figures of the sign bench.")
    parser.add_argument("wavefile", nargs="?", help="wrdata output with its .names companion")
    parser.add_argument("--vdd", type=float, help="VDD in volts, whose half is the clock threshold")
    arguments = parser.parse_args(argv)

    arguments.wavefile = wave_path(arguments.wavefile, "sign.txt")
    if arguments.vdd is None:
        arguments.vdd = signoff_vdd("--vdd")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        arguments = _arguments(argv)
        return figures(read_wrdata(arguments.wavefile), arguments.vdd)

    return report("sign_post", compute)


if __name__ == "__main__":
    sys.exit(main())
