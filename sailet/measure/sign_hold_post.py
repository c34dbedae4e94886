# ------------------------------------------------------------------
# sign_hold_post.py         settled sign states of the core
# ------------------------------------------------------------------
import cmath
import math
import sys
from dataclasses import dataclass

from sailet.measure.codes import CODES, wrap_deg
from sailet.measure.codes_post import LOAD, _Parser, _wave, fundamental, read_wrdata, report, wave_path

TOP_CODE     = CODES - 1

# residue bands, in LSB and degrees
SETTLED      = (0.02, 0.2)
RING         = (0.1, 0.5)

FINAL        = 4
LATE         = 0.2

STATES       = ("low", "high")


@dataclass(frozen=True)
class Hold:
    amplitude: list
    phase: list
    final: complex

    def residues(self, lsb):
        """Amplitude in LSB and phase in degrees of every period against the final phasor."""
        size, angle = abs(self.final), math.degrees(cmath.phase(self.final))
        return [((amplitude - size) / lsb, wrap_deg(phase - angle))
                for amplitude, phase in zip(self.amplitude, self.phase)]


# ---------------------------- settling ----------------------------
def settled_period(residues, band):
    """First period from which every residue lies inside the band, or None if the last one is out."""
    amplitude_band, phase_band = band
    inside = [abs(amplitude) < amplitude_band and abs(phase) < phase_band for amplitude, phase in residues]
    if not inside or not inside[-1]:
        return None
    first = len(inside)
    while first > 0 and inside[first - 1]:
        first -= 1
    return first


def hold(load, start, periods, period):
    """Fundamental of every period of a hold, and the mean phasor of its last periods."""
    amplitude, phase = [], []
    for index in range(periods):
        size, angle = fundamental(*load, (start + index) * period, period)
        amplitude.append(size)
        phase.append(angle)
    last = [cmath.rect(size, math.radians(angle))
            for size, angle in zip(amplitude[-FINAL:], phase[-FINAL:])]
    return Hold(amplitude, phase, sum(last) / FINAL)


# ---------------------------- figures -----------------------------
def figures(waves, period=1 / 2.4e9, low=30, high=36):
    """Sign phase and gain on each state's first settled period, and the rails' settling after the step."""
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"the period must be positive, not {period}")
    if int(low) != low or int(high) != high or low < 1 or high <= FINAL:
        raise ValueError(f"holds of {low} and {high} periods leave no step or no final value")
    low, high = int(low), int(high)
    cycle = low + high
    end = 2 * cycle * period
    load = _wave(waves, LOAD, end, period)

    # code 31 of each state, from the edge that registers the step
    holds = [hold(load, state * cycle + low, high, period) for state in range(len(STATES))]
    before = [fundamental(*load, (state * cycle + low - 1) * period, period)[0] for state in range(len(STATES))]
    for name, steady, code1 in zip(STATES, holds, before):
        if not abs(steady.final) > 2 * code1:
            raise ValueError(
                f"sign {name}: no step from code 1 to {TOP_CODE}, {code1:.4g} V before "
                f"and {abs(steady.final):.4g} V at the end")
    lsb = abs(holds[0].final) / TOP_CODE

    # first settled period of each state, none in the last fifth
    limit = (1 - LATE) * high
    settled, ring = [], []
    for name, steady in zip(STATES, holds):
        residues = steady.residues(lsb)
        settled.append(settled_period(residues, SETTLED))
        ring.append(settled_period(residues, RING))
    late = []
    for name, first in zip(STATES, settled):
        if first is None:
            late.append(f"sign {name} never settles in its {high} periods")
        elif first > limit:
            late.append(f"sign {name} settles in period {first} of {high}, after its last fifth begins at {limit:g}")
    if late:
        found = ", ".join(f"{name} {first} and {rail}" for name, first, rail in zip(STATES, settled, ring))
        raise ValueError(
            f"{' and '.join(late)}, so the states are not compared (first periods inside "
            f"{SETTLED[0]:g} LSB and {SETTLED[1]:g} degrees and inside {RING[0]:g} LSB and "
            f"{RING[1]:g} degrees: {found})")

    low_state, high_state = holds
    low_first, high_first = settled
    phase_error = wrap_deg(high_state.phase[high_first] - low_state.phase[low_first] - 180.0)
    gain_error = (high_state.amplitude[high_first] - low_state.amplitude[low_first]) / lsb

    results = {
        "sign_phase_deg":      abs(phase_error),
        "sign_gain_lsb":       abs(gain_error),
        "rail_settle_periods": max(ring),
        "phase_error_deg":     phase_error,
        "gain_error_lsb":      gain_error,
    }
    for name, steady, first, rail in zip(STATES, holds, settled, ring):
        results[f"{name}_settled_period"] = first
        results[f"{name}_rail_settle_periods"] = rail
        results[f"{name}_amplitude_v"] = steady.amplitude[first]
        results[f"{name}_phase_deg"] = steady.phase[first]
    return results


# -------------------------- command line --------------------------
def _arguments(argv):
    parser = _Parser(prog="sign_hold_post", description="Figures of the sign_hold bench.")
    parser.add_argument("wavefile", nargs="?", help="wrdata output with its .names companion")
    arguments = parser.parse_args(argv)
    arguments.wavefile = wave_path(arguments.wavefile, "sign_hold.txt")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        arguments = _arguments(argv)
        return figures(read_wrdata(arguments.wavefile))

    return report("sign_hold_post", compute)


if __name__ == "__main__":
    sys.exit(main())
