# ------------------------------------------------------------------
# registers_post.py         figures of the registers bench transient
# ------------------------------------------------------------------
import math
import sys

import numpy as np

from sailet.measure.codes_post import _between, _Parser, _wave, read_wrdata, report, signoff_vdd, wave_path
from sailet.measure.sign_post import GAP, crossings, intervals

BITS      = 31

# greatest lag, in periods, of a data change against its own lo_p edge
LAG       = 0.75

# spread, in periods, of a register's answers to changes on one edge
RESOLVE   = 0.25

# an output must hold its new side this long, in periods, to answer a change;
# the selected-clock bank's outputs dip for about a tenth of a period at its
# clock edge, which is no answer
HOLD      = 0.5

LO        = "v(lo_p)"
SIGN      = "v(sign)"
ROOT      = "v(root)"
REGISTERED = "v(xregisters.sign_rq)"
QUADS     = 8

# a d change this far, in periods, outside its step's set-up and hold is clean,
# and only the answers to clean changes give the units' lead and lag
CLEAN     = 0.06

# periods at code 31 and sign low, before the first d step, that give the tree's skew
SKEW_FROM = 2
SKEW_TO   = 8

# d steps of the bench: name, period of the lo_p edge, rising data
EVENTS    = (("fall_low", 8, False), ("rise_low", 10, True),
             ("fall_high", 119, False), ("rise_high", 121, True))
SIGN_FROM = 12
SWEEP_FROM = 69
PHASES    = 8
STEPS     = 29
RUN       = 125


def data(bit):
    return f"v(d{bit})"


def output(bit):
    return f"v(q{bit})"


def quad(index):
    return f"v(quad{index})"


# --------------------------- boundaries ---------------------------
def boundary(offsets, captured, what):
    """Set-up and hold from offsets and whether each change was captured (True), missed (False) or neither (None).

    Every captured change must come earlier than every other, and every missed one later.
    """
    offsets = [float(offset) for offset in offsets]
    if len(offsets) != len(captured) or not offsets:
        raise ValueError(f"{what}: needs one capture result for each of one or more offsets")
    new = [offset for offset, state in zip(offsets, captured) if state is True]
    old = [offset for offset, state in zip(offsets, captured) if state is False]
    if not new or not old:
        raise ValueError(f"{what}: offsets {1e12 * min(offsets):.4g} to {1e12 * max(offsets):.4g} ps "
                         f"do not span the capture boundary ({len(new)} captured, {len(old)} missed)")
    rest_new = [offset for offset, state in zip(offsets, captured) if state is not True]
    rest_old = [offset for offset, state in zip(offsets, captured) if state is not False]
    if max(new) >= min(rest_new) or max(rest_old) >= min(old):
        order = sorted(zip(offsets, captured), key=lambda pair: pair[0])
        pattern = "".join({True: "N", False: "O", None: "-"}[state] for _, state in order)
        raise ValueError(f"{what}: capture is not monotonic in offset ({pattern}, "
                         "N new, O old, - neither, by rising offset)")
    return -max(new), min(old)


# ------------------------------ edges -----------------------------
def nearest(edges, instant, period, what):
    """The lo_p rising crossing nearest to instant, which must lie within half a period."""
    if not len(edges):
        raise ValueError(f"{LO} never rises through VDD/2")
    edge = edges[np.argmin(np.abs(edges - instant))]
    if abs(edge - instant) > period / 2:
        raise ValueError(f"{what}: no rising edge of {LO} within half a period of {instant:.6g} s")
    return float(edge)


def frame(edges, instant, period, what):
    """The lo_p rising crossing from a quarter period after instant to three quarters before it.

    Offsets against it run from -T/4 to 3T/4, the lead and lag that the codes bench gives its data.
    """
    inside = edges[(edges >= instant - LAG * period) & (edges < instant + (1 - LAG) * period)]
    if len(inside) != 1:
        raise ValueError(f"{what}: {len(inside)} rising edges of {LO} from {1 - LAG:g} period after "
                         f"{instant:.6g} s to {LAG:g} before it, not one")
    return float(inside[0])


# ------------------------------ tree ------------------------------
def tree_skew(waves, vdd, end, period, start, stop, quads=QUADS):
    """Largest spread of the quad outputs' VDD/2 crossings of one clock edge, either sense.

    Every crossing of quad0 a quarter period or more inside the window is one edge, and every
    other quad must cross the same way within a quarter period of it.
    """
    edges = [crossings(*_between(waves, quad(index), end, period), vdd / 2) for index in range(quads)]
    reference, rising = edges[0]
    inside = (reference >= start + period / 4) & (reference <= stop - period / 4)
    if not np.any(inside):
        raise ValueError(f"{quad(0)} does not cross VDD/2 between {start:.6g} s and {stop:.6g} s")
    worst = 0.0
    for moment, up in zip(reference[inside], rising[inside]):
        found = [moment]
        for index, (instants, senses) in enumerate(edges[1:], 1):
            near = instants[(senses == up) & (np.abs(instants - moment) <= period / 4)]
            if len(near) != 1:
                raise ValueError(f"{quad(index)} {'rises' if up else 'falls'} through VDD/2 {len(near)} times "
                                 f"within a quarter period of {quad(0)} at {moment:.6g} s, not once")
            found.append(float(near[0]))
        worst = max(worst, max(found) - min(found))
    return worst


# ------------------------------ steps -----------------------------
def answer(times, values, level, change, up, period):
    """First crossing of level towards the new side after change that the output then holds for HOLD periods."""
    instants, rising = crossings(times, values, level)
    for index in np.flatnonzero((instants > change) & (rising == up)):
        following = instants[index + 1] if index + 1 < len(instants) else math.inf
        if following - instants[index] >= HOLD * period:
            return float(instants[index])
    return None


def data_step(waves, bits, edges, end, vdd, period, name, period_index, rising, answers=None):
    """Set-up and hold of every d bit stepping near one lo_p edge, from the lag of its q's answer.

    Where answers is a list, every (offset, answer instant) pair is added to it.
    """
    edge = nearest(edges, period_index * period, period, name)
    found = []
    for bit in range(bits):
        times, values = _wave(waves, data(bit), end, period)
        instants, up = crossings(times, values, vdd / 2)
        inside = (instants > edge - (1 - LAG) * period) & (instants <= edge + LAG * period)
        if np.count_nonzero(inside) != 1 or bool(up[inside][0]) != rising:
            raise ValueError(f"{name}: {data(bit)} must cross VDD/2 once, "
                             f"{'rising' if rising else 'falling'}, from {1 - LAG:g} period before "
                             f"the edge at {edge:.6g} s to {LAG:g} after it, not {np.count_nonzero(inside)} times")
        change = float(instants[inside][0])
        moment = answer(*_between(waves, output(bit), end, period), vdd / 2, change, rising, period)
        if moment is None:
            raise ValueError(f"{name}: {output(bit)} never holds its new level after {change:.6g} s")
        found.append((change - edge, moment - edge))
        if answers is not None:
            answers.append((change - edge, moment))
    return answer_boundary(found, period, name)


def unit_window(quads, answers, setup, hold, period, what):
    """Least lead of a clean answer before the next rising quad crossing, and least lag after the one before it.

    quads holds each quad output's rising VDD/2 crossings. A clean answer follows a change at least
    CLEAN periods outside the step's set-up and hold; the lead is what the units get as their set-up,
    and the lag as their hold.
    """
    clean = [moment for offset, moment in answers
             if offset <= -setup - CLEAN * period or offset >= hold + CLEAN * period]
    if not clean:
        raise ValueError(f"{what}: no d change lies {CLEAN:g} period outside the set-up and hold")
    lead = lag = math.inf
    for rises in quads:
        for moment in clean:
            before, after = rises[rises < moment], rises[rises > moment]
            if not len(before) or not len(after):
                raise ValueError(f"{what}: an answer at {moment:.6g} s has no rising quad crossing "
                                 "on both sides")
            lag = min(lag, moment - before[-1])
            lead = min(lead, after[0] - moment)
    return lead, lag


def sign_steps(sign, registered, root, level, edges, end, period, first, steps, phases):
    """Offset of every sign step and the lag of the sign register's answer, both against the step's own lo_p edge.

    The first phases steps must also give one hand-over gap each at the root before the next step.
    """
    instants, rising = sign
    inside = instants >= first
    instants, rising = instants[inside], rising[inside]
    if len(instants) != steps:
        raise ValueError(f"{SIGN} crosses VDD/2 {len(instants)} times after {first:.6g} s, "
                         f"not once for each of {steps} steps")
    if any(bool(up) != (step % 2 == 0) for step, up in enumerate(rising)):
        raise ValueError(f"{SIGN} must step alternately up and down, from low")

    found = []
    for step, change in enumerate(instants):
        edge = frame(edges, change, period, f"sign step {step}")
        stop = instants[step + 1] if step + 1 < steps else end
        if step < phases:
            gaps = [start for start, finish, high in intervals(*root, level, change, stop)
                    if not high and finish - start > GAP * period]
            if len(gaps) != 1:
                raise ValueError(f"sign step {step}: {len(gaps)} hand-over gaps in {ROOT} "
                                 f"between {change:.6g} s and {stop:.6g} s, not one")
        moment = answer(*registered, level, change, not rising[step], period)
        if moment is None or moment >= stop:
            raise ValueError(f"sign step {step}: {REGISTERED} does not "
                             f"{'fall' if rising[step] else 'rise'} for good between {change:.6g} s and {stop:.6g} s")
        found.append((change - edge, moment - edge))
    return found


def answer_boundary(found, period, what):
    """Set-up and hold from (offset, answer lag) pairs: an answer a whole period late marks a missed edge.

    An answer between the two, from a register that resolves slowly inside its window, is neither.
    """
    offsets, starts = zip(*found)
    earliest = min(starts)
    captured = []
    for offset, start in found:
        late = (start - earliest) / period
        if late > 1 + RESOLVE:
            raise ValueError(f"{what}: the register answers the step at offset {1e12 * offset:.4g} ps "
                             f"{late:.3g} periods after the earliest, more than one")
        captured.append(True if late <= RESOLVE else False if late >= 1 - RESOLVE else None)
    return boundary(offsets, captured, what)


# ---------------------------- figures -----------------------------
def figures(waves, vdd, period=1 / 2.4e9, bits=BITS, events=EVENTS, sign_from=SIGN_FROM, sweep_from=SWEEP_FROM,
            phases=PHASES, steps=STEPS, run=RUN):
    """Shortest clock pulse at the root over the sign steps, set-up and hold of d and sign against lo_p,
    the skew of the tree's quad outputs, and the lead and lag of q against the quads' rising edges."""
    vdd = float(vdd)
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"VDD must be a positive voltage, not {vdd}")
    if not (period > 0 and math.isfinite(period)):
        raise ValueError(f"the period must be positive, not {period}")
    end = run * period
    lo = _wave(waves, LO, end, period)
    root = _between(waves, ROOT, end, period)
    instants, rising = crossings(*lo, vdd / 2)
    edges = instants[rising]

    # root clock over the phase steps
    stretches = intervals(*root, vdd / 2, sign_from * period, sweep_from * period)
    if not stretches:
        raise ValueError(f"{ROOT} crosses VDD/2 fewer than twice between {sign_from * period:.6g} s "
                         f"and {sweep_from * period:.6g} s")
    shortest = min(stop - start for start, stop, _ in stretches)

    # d against lo_p
    results = {"pulse_pct": 100 * shortest / period}
    answers = {name: [] for name, _, _ in events}
    steps_d = {name: data_step(waves, bits, edges, end, vdd, period, name, index, up, answers[name])
               for name, index, up in events}
    skew = tree_skew(waves, vdd, end, period, SKEW_FROM * period, SKEW_TO * period)
    quads = []
    for index in range(QUADS):
        instants, up = crossings(*_between(waves, quad(index), end, period), vdd / 2)
        quads.append(instants[up])
    windows = {name: unit_window(quads, answers[name], *steps_d[name], period, name) for name in steps_d}

    # sign against lo_p, each direction alone
    sign = crossings(*_wave(waves, SIGN, end, period), vdd / 2)
    registered = _between(waves, REGISTERED, end, period)
    found = sign_steps(sign, registered, root, vdd / 2, edges, end, period, (sign_from - 0.5) * period, steps,
                       phases)
    steps_sign = {direction: answer_boundary(found[parity::2], period, f"sign {direction}")
                  for parity, direction in enumerate(("rise", "fall"))}

    results["setup_ps"] = 1e12 * max(setup for setup, _ in steps_d.values())
    results["hold_ps"] = 1e12 * max(hold for _, hold in steps_d.values())
    results["sign_setup_ps"] = 1e12 * max(setup for setup, _ in steps_sign.values())
    results["sign_hold_ps"] = 1e12 * max(hold for _, hold in steps_sign.values())
    results["tree_skew_ps"] = 1e12 * skew
    results["unit_lead_ps"] = 1e12 * min(lead for lead, _ in windows.values())
    results["unit_lag_ps"] = 1e12 * min(lag for _, lag in windows.values())
    for name, (setup, hold) in steps_d.items():
        results[f"{name}_setup_ps"] = 1e12 * setup
        results[f"{name}_hold_ps"] = 1e12 * hold
        results[f"{name}_unit_lead_ps"] = 1e12 * windows[name][0]
        results[f"{name}_unit_lag_ps"] = 1e12 * windows[name][1]
    for direction, (setup, hold) in steps_sign.items():
        results[f"sign_{direction}_setup_ps"] = 1e12 * setup
        results[f"sign_{direction}_hold_ps"] = 1e12 * hold
    return results


# -------------------------- command line --------------------------
def _arguments(argv):
    parser = _Parser(prog="registers_post", description="Figures of the registers bench.")
    parser.add_argument("wavefile", nargs="?", help="wrdata output with its .names companion")
    parser.add_argument("--vdd", type=float, help="VDD in volts, whose half is every threshold")
    arguments = parser.parse_args(argv)

    arguments.wavefile = wave_path(arguments.wavefile, "registers.txt")
    if arguments.vdd is None:
        arguments.vdd = signoff_vdd("--vdd")
    if not (math.isfinite(arguments.vdd) and arguments.vdd > 0):
        raise ValueError(f"VDD must be a positive voltage, not {arguments.vdd}")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv

    def compute():
        arguments = _arguments(argv)
        return figures(read_wrdata(arguments.wavefile), arguments.vdd)

    return report("registers_post", compute)


if __name__ == "__main__":
    sys.exit(main())
