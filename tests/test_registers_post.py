# ------------------------------------------------------------------
# test_registers_post.py    figures of the registers bench transient
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sailet.measure.registers_post import boundary, figures, main, read_wrdata, unit_window
from tests.benchrun import run_deck, spoil, write_wrdata

ROOT    = Path(__file__).resolve().parents[1]
PERIOD  = 1 / 2.4e9
PS      = 1e-12
EDGE    = 20 * PS
VDD     = 1.2
RUN     = 125
BITS    = 31

# the bench's schedule: d steps and the sign steps
STAGGER = 11 * PS
FIRST   = -80 * PS
OFFSETS = [FIRST + bit * STAGGER for bit in range(31)]
EVENTS  = {"fall_low": (8, False), "rise_low": (10, True), "fall_high": (119, False), "rise_high": (121, True)}
SIGN0   = 12
BLOCK   = 7
SWEEP0  = 69
SPACING = 2
PHASES  = 8
STEPS   = 29

# root pulses start this long after their clock's edge, and the quads follow the root
ROOT_DELAY = 53 * PS
QUAD_DELAY = 150 * PS
Q_DELAY    = 300 * PS
RQ_DELAY   = 290 * PS

# boundaries of the clean run, offsets in seconds, the new value captured below them
CLEAN   = {"fall_low": 100 * PS, "rise_low": 160 * PS, "fall_high": 100 * PS, "rise_high": 160 * PS,
           "code": 100 * PS, "sign_rise": 37 * PS, "sign_fall": 12 * PS}
SUMMARY = ["pulse_pct", "setup_ps", "hold_ps", "sign_setup_ps", "sign_hold_ps", "tree_skew_ps"]

# each quad output's delay beyond QUAD_DELAY, so the clean tree's skew is 1.1 ps
SKEWS   = (0.0, 0.4 * PS, 1.1 * PS, 0.2 * PS, 0.9 * PS, 0.5 * PS, 0.3 * PS, 0.7 * PS)


# ------------------------------------------------------------------
# synthetic run
# ------------------------------------------------------------------
def sign_change(step):
    """Start of the sign's 20 ps ramp, as the bench places it."""
    if step < PHASES:
        return (SIGN0 + BLOCK * step + step / 8 + 1 / 16) * PERIOD
    start = SWEEP0 + SPACING * (step - PHASES) + 1
    return start * PERIOD + (-100 + 25 * ((step - PHASES) // 2)) * PS


def code_return(step):
    """The code falls with the sign and returns three periods later, or one in the offset sweep."""
    return sign_change(step) + (3 if step < PHASES else 1) * PERIOD


def sign_offsets(direction):
    """Offset of every sign step of one direction against its own lo_p edge, from -T/4 to 3T/4."""
    found = []
    for step in range(STEPS):
        if (step % 2 == 0) != (direction == "rise"):
            continue
        offset = sign_change(step) / PERIOD % 1
        found.append((offset - (offset > 0.75)) * PERIOD)
    return found


def expected(offsets, edge):
    """Set-up and hold of a boundary that no offset meets."""
    return -max(offset for offset in offsets if offset < edge), min(offset for offset in offsets if offset > edge)


def trapezoid(times, changes, start):
    """Levels 0 and 1 from start, each change (ramp start, new level) a 20 ps ramp."""
    corners, levels, level = [0.0], [start], start
    for moment, new in sorted(changes):
        corners += [moment, moment + EDGE]
        levels += [level, new]
        level = new
    corners.append(RUN * PERIOD + 1e-9)
    levels.append(level)
    return np.interp(times, corners, levels)


def pulses(times, starts, delay=0.0):
    changes = []
    for start in starts:
        changes += [(start + delay, 1), (start + delay + PERIOD / 2, 0)]
    return trapezoid(times, changes, 0)


def captured_edge(change, edge, flip=False):
    """lo_p edge, in periods, that registers a change whose ramp starts at change, or the other one."""
    own = round(change / PERIOD - 0.25)
    return own + ((change - own * PERIOD >= edge) != flip)


def root_starts(sign_edges):
    """Pulse starts of the selected clock. The old clock's last pulse starts a period after the
    registering edge (lo_p) or 1.5 periods after it (lo_n), and the new clock's first 2.5 periods later."""
    starts, phase, begin = [], 0.0, 0.0
    for edge in sign_edges:
        last = edge + 1 + phase
        starts += [n + phase for n in range(int(np.ceil(begin - phase)), int(last - phase) + 1)]
        begin, phase = last + 2.5, 0.5 - phase
    starts += [n + phase for n in range(int(np.ceil(begin - phase)), RUN)]
    return [start * PERIOD + ROOT_DELAY for start in starts if start < RUN - 0.5]


def data_changes(bit, code_changes, bounds, neither=None, wrong=None):
    """Changes of one d bit and of its q, each (ramp start, new level)."""
    changes, registered = [], []
    for event, (index, rising) in EVENTS.items():
        change = index * PERIOD + FIRST + bit * STAGGER
        changes.append((change, int(rising)))
        edge = captured_edge(change, bounds[event], (wrong or {}).get(event) == bit)
        if (neither or {}).get(event) == bit:
            edge = index + 0.5
        registered.append((edge * PERIOD + Q_DELAY, int(rising)))
    if bit:
        changes += code_changes
        registered += [(captured_edge(change, bounds["code"]) * PERIOD + Q_DELAY, level)
                       for change, level in code_changes]
    return changes, registered


def code_steps():
    return [change for step in range(STEPS) for change in ((sign_change(step), 0), (code_return(step), 1))]


def bench(points=60, bounds=None, neither=None, wrong=None, runt=None, sign_wrong=None, skews=SKEWS,
          runt_at=SIGN0 + 4 * BLOCK + 5, dips=None, dip=0.1 * PERIOD):
    """Waveforms of the registers bench from an ideal flop with the given boundaries.

    neither: {event: bit} whose q answers half a period after a capture, half before a miss.
    dips: {bit: [instants]} where q falls to 0 for dip seconds.
    wrong: {event: bit} that captures the opposite of what its offset gives.
    runt: width in periods of the first root pulse after period runt_at.
    sign_wrong: sign step registered a period later than its offset gives.
    """
    bounds = dict(CLEAN, **(bounds or {}))
    dips = dips or {}
    times = np.arange(round(RUN * points) + 1) * PERIOD / points
    lo = trapezoid(times, [(n * PERIOD, 1) for n in range(RUN + 1)]
                   + [(n * PERIOD + PERIOD / 2, 0) for n in range(RUN + 1)], 0)

    # sign and the code with it
    sign_changes, code_changes, sign_edges = [], [], []
    for step in range(STEPS):
        change = sign_change(step)
        sign_changes.append((change, 1 - step % 2))
        code_changes += [(change, 0), (code_return(step), 1)]
        direction = "sign_rise" if step % 2 == 0 else "sign_fall"
        sign_edges.append(captured_edge(change, bounds[direction], step == sign_wrong))
    sign = trapezoid(times, sign_changes, 0)
    registered = trapezoid(times, [(edge * PERIOD + RQ_DELAY, step % 2) for step, edge in enumerate(sign_edges)], 1)

    # root, with an optional runt in the fifth sign block
    starts = root_starts(sign_edges)
    if runt is not None:
        index = next(i for i, start in enumerate(starts) if start > runt_at * PERIOD)
        root_changes = []
        for number, start in enumerate(starts):
            width = runt * PERIOD if number == index else PERIOD / 2
            root_changes += [(start, 1), (start + width, 0)]
        root = trapezoid(times, root_changes, 0)
    else:
        root = pulses(times, starts)
    quads = [pulses(times, starts, QUAD_DELAY + skew) for skew in skews]

    # every bit and its registered copy
    vss = 0.01 + 0.02 * np.sin(5 * 2 * np.pi * times / PERIOD + 1.0)
    waves = {"v(lo_p)": lo * VDD, "v(sign)": sign * VDD, "v(xregisters.sign_rq)": vss + registered * VDD,
             "v(root)": vss + root * VDD,
             "v(vss_core)": vss}
    waves.update({f"v(quad{index})": vss + quad * VDD for index, quad in enumerate(quads)})
    outputs = {}
    for bit in range(BITS):
        changes, registered = data_changes(bit, code_changes, bounds, neither, wrong)
        waves[f"v(d{bit})"] = trapezoid(times, changes, 1) * VDD
        q = trapezoid(times, registered, 1)
        for moment in dips.get(bit, ()):
            q[(times > moment) & (times < moment + dip)] = 0.0
        outputs[f"v(q{bit})"] = vss + q * VDD
    waves.update(outputs)
    return {name: (times, values) for name, values in waves.items()}


def clean_figures(bounds=None):
    """The figures that the bench should give for these boundaries."""
    bounds = dict(CLEAN, **(bounds or {}))
    result = {"pulse_pct": 50.0}
    steps = {event: expected(OFFSETS, bounds[event]) for event in EVENTS}
    signs = {direction: expected(sign_offsets(direction), bounds[f"sign_{direction}"])
             for direction in ("rise", "fall")}
    result["setup_ps"] = 1e12 * max(setup for setup, _ in steps.values())
    result["hold_ps"] = 1e12 * max(hold for _, hold in steps.values())
    result["sign_setup_ps"] = 1e12 * max(setup for setup, _ in signs.values())
    result["sign_hold_ps"] = 1e12 * max(hold for _, hold in signs.values())
    result["tree_skew_ps"] = 1.1
    # q answers Q_DELAY after its edge; the quads rise QUAD_DELAY after the root,
    # on lo_p with the sign low and on lo_n with it high
    rise = ROOT_DELAY + QUAD_DELAY
    window = {"low": (PERIOD + rise + min(SKEWS) - Q_DELAY, Q_DELAY - rise - max(SKEWS)),
              "high": (PERIOD / 2 + rise + min(SKEWS) - Q_DELAY, Q_DELAY - (PERIOD / 2 + rise + max(SKEWS) - PERIOD))}
    windows = {event: window[event.split("_")[1]] for event in EVENTS}
    result["unit_lead_ps"] = 1e12 * min(lead for lead, _ in windows.values())
    result["unit_lag_ps"] = 1e12 * min(lag for _, lag in windows.values())
    for event, (setup, hold) in steps.items():
        result[f"{event}_setup_ps"] = 1e12 * setup
        result[f"{event}_hold_ps"] = 1e12 * hold
        result[f"{event}_unit_lead_ps"] = 1e12 * windows[event][0]
        result[f"{event}_unit_lag_ps"] = 1e12 * windows[event][1]
    for direction, (setup, hold) in signs.items():
        result[f"sign_{direction}_setup_ps"] = 1e12 * setup
        result[f"sign_{direction}_hold_ps"] = 1e12 * hold
    return result


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def assert_figures(result, wanted):
    assert list(result) == list(wanted)
    for name, value in wanted.items():
        assert result[name] == pytest.approx(value, abs=0.05), name


# ------------------------------------------------------------------
# clean run
# ------------------------------------------------------------------
def test_clean_run():
    wanted = clean_figures()
    assert wanted["setup_ps"] == pytest.approx(-96.0)
    assert wanted["hold_ps"] == pytest.approx(162.0)
    assert wanted["sign_setup_ps"] == pytest.approx(0.0, abs=1e-6)
    assert wanted["sign_hold_ps"] == pytest.approx(50.0)
    assert wanted["unit_lead_ps"] == pytest.approx(111.33, abs=0.01)
    assert wanted["unit_lag_ps"] == pytest.approx(95.9, abs=0.01)
    assert_figures(figures(bench(), VDD), wanted)
    assert list(figures(bench(), VDD))[:6] == SUMMARY


# ------------------------------------------------------------------
# limits, and the worst of two in both orders
# ------------------------------------------------------------------
@pytest.mark.parametrize("bounds, name, value", [
    ({"rise_high": 247 * PS}, "hold_ps", 250.0),
    ({"sign_fall": 260 * PS}, "sign_hold_ps", 286.5),
    ({"sign_fall": -90 * PS}, "sign_setup_ps", 100.0),
    ({"fall_low": 175 * PS, "fall_high": 170 * PS}, "hold_ps", 184.0),
    ({"fall_low": 170 * PS, "fall_high": 175 * PS}, "hold_ps", 184.0),
    ({"fall_low": 20 * PS, "fall_high": 40 * PS}, "setup_ps", -19.0),
    ({"fall_low": 40 * PS, "fall_high": 20 * PS}, "setup_ps", -19.0),
    ({"sign_rise": 90 * PS, "sign_fall": 60 * PS}, "sign_hold_ps", 100.0),
    ({"sign_rise": 60 * PS, "sign_fall": 90 * PS}, "sign_hold_ps", 100.0),
])
def test_figure_past_limit_or_worst(bounds, name, value):
    result = figures(bench(bounds=bounds), VDD)
    assert result[name] == pytest.approx(value, abs=0.05)
    assert_figures(result, clean_figures(bounds))


def test_runt_past_the_limit_is_the_shortest_pulse():
    result = figures(bench(runt=0.399), VDD)
    assert result["pulse_pct"] == pytest.approx(39.9, abs=1e-6)


def test_runt_after_the_phase_steps_is_not_a_sign_step_pulse():
    """Pulses after the offset sweep starts come from steps closer than a hand-over, so they are not read."""
    assert figures(bench(runt=0.3, runt_at=SWEEP0 + 40), VDD)["pulse_pct"] == pytest.approx(50.0, abs=1e-6)


def test_silent_sign_register_fails():
    waves = bench()
    times, values = waves["v(xregisters.sign_rq)"]
    late = times > sign_change(12)
    values = values.copy()
    values[late] = values[late][0]
    waves["v(xregisters.sign_rq)"] = (times, values)
    with pytest.raises(ValueError, match=r"sign step 12: v\(xregisters.sign_rq\) does not fall"):
        figures(waves, VDD)


def test_slow_answer_is_neither_captured_nor_missed():
    """Bits 15 to 18 fall at 85, 96, 107 and 118 ps, about a boundary at 100 ps."""
    result = figures(bench(neither={"fall_low": 17}), VDD)
    assert result["fall_low_setup_ps"] == pytest.approx(-96.0, abs=0.05)
    assert result["fall_low_hold_ps"] == pytest.approx(118.0, abs=0.05)
    result = figures(bench(neither={"fall_low": 16}), VDD)
    assert result["fall_low_setup_ps"] == pytest.approx(-85.0, abs=0.05)
    assert result["fall_low_hold_ps"] == pytest.approx(107.0, abs=0.05)


# ------------------------------------------------------------------
# the units' lead and lag
# ------------------------------------------------------------------
RISES = np.array([0.0, 1.0, 2.0]) * PERIOD


@pytest.mark.parametrize("moment, lead, lag", [
    (PERIOD - 187.9 * PS, 187.9, 228.77),    # just under the units' 188 ps set-up at ss_hot
    (20.9 * PS, 395.77, 20.9),               # just under 21 ps
])
def test_unit_window_just_past_its_limits(moment, lead, lag):
    found = unit_window([RISES], [(-100 * PS, moment)], 0.0, 0.0, PERIOD, "step")
    assert 1e12 * found[0] == pytest.approx(lead, abs=0.01)
    assert 1e12 * found[1] == pytest.approx(lag, abs=0.01)


@pytest.mark.parametrize("late", [0, 1])
def test_unit_window_takes_the_worst_quad_and_answer(late):
    quads = [RISES, RISES + 5 * PS]
    answers = [(-100 * PS, 100 * PS), (300 * PS, 300 * PS)]
    lead, lag = unit_window(quads[::1 - 2 * late], answers[::1 - 2 * late], 0.0, 0.0, PERIOD, "step")
    assert 1e12 * lead == pytest.approx(116.67, abs=0.01)
    assert 1e12 * lag == pytest.approx(95.0, abs=0.01)


def test_unit_window_reads_clean_answers_only():
    """An answer to a change inside the step's window plus CLEAN periods is not read."""
    answers = [(-60 * PS, 390 * PS), (40 * PS, 200 * PS)]
    lead, _ = unit_window([RISES], answers, 30 * PS, 0.0, PERIOD, "step")
    assert 1e12 * lead == pytest.approx(26.67, abs=0.01)
    lead, _ = unit_window([RISES], answers, 50 * PS, 0.0, PERIOD, "step")
    assert 1e12 * lead == pytest.approx(216.67, abs=0.01)


@pytest.mark.parametrize("answers, rises, message", [
    ([(0.0, 100 * PS)], RISES, "no d change"),
    ([(-100 * PS, 3 * PERIOD)], RISES, "no rising quad crossing"),
    ([(-100 * PS, 100 * PS)], np.array([]), "no rising quad crossing"),
])
def test_unit_window_fails_without_what_it_reads(answers, rises, message):
    with pytest.raises(ValueError, match=message):
        unit_window([rises], answers, 0.0, 0.0, PERIOD, "step")


def test_boundary_between_two_equal_offsets_fails():
    with pytest.raises(ValueError, match="not monotonic"):
        boundary([1e-11, 2e-11, 2e-11, 3e-11], [True, True, False, False], "tie")
    assert boundary([1e-11, 2e-11, 2e-11, 3e-11], [True, None, None, False], "tie") == (-1e-11, 3e-11)


# ------------------------------------------------------------------
# tree skew
# ------------------------------------------------------------------
@pytest.mark.parametrize("late, value", [
    ({5: 2.01 * PS}, 2.01),
    ({3: 2.5 * PS, 6: 1.5 * PS}, 2.5),
    ({3: 1.5 * PS, 6: 2.5 * PS}, 2.5),
    ({0: 1.8 * PS}, 1.8),
])
def test_tree_skew_is_the_widest_spread(late, value):
    skews = [late.get(index, 0.0) for index in range(8)]
    assert figures(bench(skews=skews), VDD)["tree_skew_ps"] == pytest.approx(value, abs=1e-3)


def test_tree_skew_takes_the_worst_edge():
    """One rising edge of quad4, 3 ps later than its others, in the fifth period."""
    waves = bench()
    times, values = waves["v(quad4)"]
    window = (times > 4.3 * PERIOD) & (times < 4.9 * PERIOD)
    values = values.copy()
    values[window] = np.interp(times[window] - 3 * PS, times, values)
    waves["v(quad4)"] = (times, values)
    result = figures(waves, VDD)
    assert result["tree_skew_ps"] == pytest.approx(0.9 + 3.0, abs=0.05)


@pytest.mark.parametrize("change, message", [
    ("missing", r"the waveforms hold no v\(quad6\)"),
    ("flat", r"v\(quad6\) rises through VDD/2 0 times"),
    ("late", r"v\(quad6\) rises through VDD/2 0 times"),
])
def test_unreadable_quad_fails(change, message):
    waves = bench()
    times, values = waves["v(quad6)"]
    if change == "missing":
        del waves["v(quad6)"]
    elif change == "flat":
        waves["v(quad6)"] = (times, waves["v(vss_core)"][1])
    else:
        waves["v(quad6)"] = (times, np.interp(times - PERIOD / 3, times, values))
    with pytest.raises(ValueError, match=message):
        figures(waves, VDD)


# ------------------------------------------------------------------
# failures
# ------------------------------------------------------------------
@pytest.mark.parametrize("fault, message", [
    ({"wrong": {"rise_low": 3}}, "rise_low: capture is not monotonic"),
    ({"wrong": {"fall_high": 25}}, "fall_high: capture is not monotonic"),
    ({"sign_wrong": 12}, "sign rise: capture is not monotonic"),
    ({"bounds": {"rise_low": 260 * PS}}, "rise_low: offsets -80 to 250 ps do not span"),
    ({"bounds": {"fall_high": -90 * PS}}, "fall_high: offsets -80 to 250 ps do not span"),
    ({"bounds": {"sign_fall": 300 * PS}}, "sign fall: offsets"),
])
def test_unreadable_capture_fails(fault, message):
    with pytest.raises(ValueError, match=message):
        figures(bench(**fault), VDD)


def test_missing_hand_over_gap_fails():
    waves = bench()
    times, vss = waves["v(vss_core)"]
    root = pulses(times, [n * PERIOD + ROOT_DELAY for n in range(RUN - 1)])
    waves["v(root)"] = (times, vss + root * VDD)
    with pytest.raises(ValueError, match="sign step 0: 0 hand-over gaps"):
        figures(waves, VDD)


def test_stuck_data_bit_fails():
    waves = bench()
    times, _ = waves["v(d7)"]
    waves["v(d7)"] = (times, np.full(len(times), VDD))
    with pytest.raises(ValueError, match=r"fall_low: v\(d7\) must cross VDD/2 once"):
        figures(waves, VDD)


def test_flat_quad_clock_fails():
    waves = bench()
    times, vss = waves["v(vss_core)"]
    waves["v(quad0)"] = (times, vss)
    with pytest.raises(ValueError, match=r"v\(quad0\) does not cross VDD/2"):
        figures(waves, VDD)


@pytest.mark.parametrize("dip, changes", [(0.1, False), (0.49, False), (0.51, True)])
def test_dip_shorter_than_half_a_period_is_no_answer(dip, changes):
    """Bits 16 to 30 miss the fall_low edge; each q dips at that edge's answer, a period early."""
    edge = EVENTS["fall_low"][0] * PERIOD
    dips = {bit: [edge + Q_DELAY] for bit in range(16, BITS)}
    if changes:
        with pytest.raises(ValueError, match="fall_low: offsets -80 to 250 ps do not span"):
            figures(bench(dips=dips, dip=dip * PERIOD), VDD)
    else:
        assert_figures(figures(bench(dips=dips, dip=dip * PERIOD), VDD), clean_figures())


def test_missing_answer_fails():
    waves = bench()
    times, values = waves["v(q9)"]
    waves["v(q9)"] = (times, np.full(len(times), values[0]))
    with pytest.raises(ValueError, match=r"fall_low: v\(q9\) never holds its new level"):
        figures(waves, VDD)


# ------------------------------------------------------------------
# the bench itself, on ideal registers
# ------------------------------------------------------------------
def pwl(start, changes):
    points = [(0.0, start * VDD)]
    level = start
    for moment, new in sorted(changes):
        points += [(moment, level * VDD), (moment + EDGE, new * VDD)]
        level = new
    return "\n+ ".join(f"{moment:.12e} {level:g}" for moment, level in points)


def test_bench_on_ideal_registers(tmp_path, ngspice):
    """Every q and the registered sign answer a period or two after the change, as a flop with
    the clean boundaries would, so the deck's sources and vectors give the clean figures."""
    edges = [captured_edge(sign_change(step), CLEAN["sign_rise" if step % 2 == 0 else "sign_fall"])
             for step in range(STEPS)]
    points = []
    for start in root_starts(edges):
        points += [(start, 0), (start + EDGE, VDD), (start + PERIOD / 2, VDD), (start + PERIOD / 2 + EDGE, 0)]
    pwl_root = "\n+ ".join(f"{moment:.12e} {level:g}" for moment, level in points)
    answers = [(0.0, VDD)]
    for step, edge in enumerate(edges):
        moment = edge * PERIOD + RQ_DELAY
        answers += [(moment, VDD * (1 - step % 2)), (moment + EDGE, VDD * (step % 2))]
    registered = "\n+ ".join(f"{moment:.12e} {level:g}" for moment, level in answers)
    cells = ((ROOT / "tests" / "cases" / "ideal_registers.spice").read_text()
             .replace("@ROOT_PWL@", pwl_root).replace("@SIGN_PWL@", registered))
    for bit in range(BITS):
        cells = cells.replace(f"@Q{bit}_PWL@", pwl(1, data_changes(bit, code_steps(), CLEAN)[1]))
    (tmp_path / "ideal_registers.spice").write_text(cells)

    _, log = run_deck(tmp_path, "registers.sp", {"quad_delay": "20p"},
                      str(tmp_path / "ideal_registers.spice"), vdd=VDD)
    assert (tmp_path / "registers.txt").exists(), log
    result = figures(read_wrdata(tmp_path / "registers.txt"), VDD)

    wanted = clean_figures()
    wanted["tree_skew_ps"] = 0.0
    # the deck's quads run on lo_p, 20 ps late, whatever the sign
    for prefix in ["", *(f"{event}_" for event in EVENTS)]:
        wanted[f"{prefix}unit_lead_ps"] = 1e12 * (PERIOD + 20 * PS - Q_DELAY)
        wanted[f"{prefix}unit_lag_ps"] = 1e12 * (Q_DELAY - 20 * PS)
    assert_figures(result, wanted)


# ------------------------------------------------------------------
# command line and files
# ------------------------------------------------------------------
def test_main_reads_the_signoff_environment(tmp_path, capsys, monkeypatch):
    write_wrdata(tmp_path / "registers.txt", bench(points=44))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert main([]) == 0
    rows = printed(capsys)
    for name, value in clean_figures().items():
        assert float(rows[name]) == pytest.approx(value, abs=0.05), name


@pytest.mark.parametrize("environment, arguments, message", [
    ({}, [], "SIGNOFF_DIR"),
    ({"SIGNOFF_DIR": "."}, [], "SIGNOFF_VDD"),
    ({"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "1.2V"}, [], "not a number"),
    ({}, ["registers.txt", "--vdd", "high"], "invalid float"),
    ({}, ["registers.txt", "--vdd", "0"], "positive"),
    ({}, ["registers.txt", "--vdd-pa", "1.2"], "unrecognized"),
])
def test_main_fails_on_bad_arguments(environment, arguments, message, tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    (tmp_path / "registers.txt").write_text("0 0\n")
    (tmp_path / "registers.txt.names").write_text("v(lo_p)\n")
    for name, value in environment.items():
        monkeypatch.setenv(name, str(tmp_path) if value == "." else value)
    assert main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    """One clean run written once; each garbling test works on a copy."""
    folder = tmp_path_factory.mktemp("clean")
    return write_wrdata(folder / "registers.txt", bench(points=44))


FAULTS = {
    "missing file":   "cannot read waveform file",
    "missing names":  "cannot read names file",
    "empty file":     "is empty",
    "garbled line":   "not a number",
    "too short":      "before the run ends",
    "missing vector": "hold no v(q30)",
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_makes_main_fail(fault, written, tmp_path, capsys):
    path = tmp_path / "registers.txt"
    names = tmp_path / "registers.txt.names"
    lines = written.read_text().splitlines()
    path.write_text("\n".join(lines[:-50] if fault == "too short" else lines) + "\n")
    names.write_text(written.with_name("registers.txt.names").read_text())
    if not spoil(path, fault, line=700) and fault == "missing vector":
        names.write_text(names.read_text().replace("v(q30)", "v(q31)"))
    assert main([str(path), "--vdd", "1.2"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("registers_post: ")
    assert FAULTS[fault] in captured.err
