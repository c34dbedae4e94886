# ------------------------------------------------------------------
# bench_check.py            solver, step, settling and start-up of the codes bench
# ------------------------------------------------------------------
import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sailet import kit
from sailet.measure.codes_post import LOAD_OHM, SETTLE as DFT_START, average, fundamental, read_wrdata
from sailet.scpa.phasor_check import CORNERS, corner_lines

ROOT   = Path(__file__).resolve().parents[2]
BENCH  = ROOT / "benches" / "codes.sp"
PERIOD = 1 / 2.4e9
LEAD   = 2.25

# (name, options, step, largest step)
SETTINGS = {
    "sparse_0p5":  ("", "0.5p", "0.5p"),
    "klu_5ps":     ("klu", "5p", "5p"),
    "klu_10ps":    ("klu", "10p", "10p"),
}


def sweep(top, offset=0):
    """The codes bench's own schedule up to code top, its start-up lengthened by offset periods."""
    return [(0, 0)] + [(code, offset + 3 + 4 * code) for code in range(1, top + 1)]


# code held from each start period, with the run's length in periods
HOLD    = 36
SOLVER  = ([(0, 3), (16, 3), (31, 8)], 13)
SETTLE  = (sweep(16), 3 + 4 * 16 + HOLD)
SHORT   = (sweep(5), 3 + 4 * 5)
LONG    = (sweep(5, 27), 30 + 4 * 5)

PARTS = ("solver", "settle", "startup")

# bounds of the start-up comparison
STARTUP_LSB = 0.02
STARTUP_DEG = 0.2

HEADER = """\
* bench_check: {what}, {setting}, {corner}
{corner_lines}.include {root}/models/inductor_q15.lib
.include {netlists}/scpa_unit.spice
.include {netlists}/scpa_core.spice
"""


# The feed's bond wires ring with the decoupling for tens of periods after
# the start-up and every code step, and the start-up depends on which state
# the operating point gives the registers, which differs between solvers.
# The solver comparison therefore runs on ideal supplies.
IDEAL_FEED = "Vpa pa_core 0 {vdd}\nVdrv drv_core 0 {vdd}\nVvss vss_core 0 0"
FEED = re.compile(r"(Vpa|Lpa|Rpa|Vdrv|Ldrv|Rdrv|Lvss|Rvss|Ipre)\s")


def bench_body(text, feed=True):
    """The codes bench less its data sources, analysis and control block, with or without its feed."""
    body, skip = [], False
    for line in text.splitlines():
        if line.startswith(".control"):
            skip = True
        dropped = re.match(r"(Vd\d+\s|\.param lead|\.options|\.tran|\.end\b|\* codes:)", line)
        if not skip and not dropped and (feed or not FEED.match(line)):
            body.append(line)
        if line.startswith(".endc"):
            skip = False
    if not feed:
        body.append(IDEAL_FEED)
    return "\n".join(body)


def data_sources(schedule):
    """One step source a bit, each rising 1.25 periods before its code starts."""
    lines = []
    for bit in range(31):
        start = next((begin for code, begin in schedule if code > bit), None)
        if start is None:
            lines.append(f"Vd{bit} d{bit} 0 0")
        else:
            lines.append(f"Vd{bit} d{bit} 0 PULSE(0 {{vdd}} {{{start - LEAD}*period}} {{edge}} {{edge}} 1 2)")
    return "\n".join(lines)


def deck(what, setting, corner, netlists, feed=True):
    schedule, periods = {"solver": SOLVER, "settle": SETTLE, "short": SHORT, "long": LONG}[what]
    solver, step, largest = SETTINGS[setting]
    header = HEADER.format(what=what, setting=setting, corner=corner, corner_lines=corner_lines(corner),
                           root=ROOT, netlists=Path(netlists).resolve())
    options = f".options {solver}\n" if solver else ""
    return (f"{header}\n{bench_body(BENCH.read_text(), feed)}\n{data_sources(schedule)}\n{options}"
            f".tran {step} {{{periods}*period}} 0 {largest}\n"
            ".control\nset num_threads=1\nrun\nrusage all\nset numdgt=12\nwrdata wave.txt v(load) i(vpa)\n"
            "echo v(load) > wave.txt.names\necho i(vpa) >> wave.txt.names\n.endc\n.end\n")


def run_deck(folder, text, timeout, usage=None):
    """ngspice on one deck in its own folder with the kit's start-up file; its log, or RuntimeError.

    ngspice's own analysis times are elapsed times, so the process's CPU seconds, user and
    system, go into usage["cpu"] where a dictionary is given.
    """
    (folder / "run.sp").write_text(text)
    shutil.copy(kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=output,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, resources = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    log = (folder / "run.log").read_text()
    if usage is not None:
        usage["cpu"] = resources.ru_utime + resources.ru_stime
    if os.waitstatus_to_exitcode(status) != 0 or "error" in log.lower().replace("reltol", ""):
        raise RuntimeError(f"ngspice failed on {folder.name}; see {folder / 'run.log'}")
    return log


def run(what, setting, corner, netlists, out, feed):
    """One run in its own folder, one thread; returns its waveforms and CPU seconds."""
    folder = Path(out) / f"{what}_{setting}_{corner}_{'feed' if feed else 'ideal'}"
    folder.mkdir(parents=True, exist_ok=True)
    resources = {}
    run_deck(folder, deck(what, setting, corner, netlists, feed), 6 * 3600, resources)
    return read_wrdata(folder / "wave.txt"), resources["cpu"]


def solver_figures(waves, vdd):
    """Power and drain efficiency at code 31, and code 16's amplitude and phase."""
    load, feed = waves["v(load)"], waves["i(vpa)"]
    top, top_phase = fundamental(*load, 12 * PERIOD, PERIOD)
    mid, mid_phase = fundamental(*load, 7 * PERIOD, PERIOD)
    power = top ** 2 / (2 * LOAD_OHM)
    supplied = -vdd * average(*feed, 12 * PERIOD, PERIOD)
    return {"pout_dbm": 10 * math.log10(power / 1e-3), "drain_eff_pct": 100 * power / supplied,
            "a31_v": top, "a16_v": mid, "phase16_deg": mid_phase - top_phase}


def settle_figures(waves):
    """Code 16 in its DFT period of the sweep against the last period of its 36-period hold."""
    load = waves["v(load)"]
    start = dict(SETTLE[0])[16]
    early, early_phase = fundamental(*load, (start + DFT_START) * PERIOD, PERIOD)
    late, late_phase = fundamental(*load, (start + HOLD - 1) * PERIOD, PERIOD)
    lsb = late / 16
    return {"a16_sweep_v": early, "a16_held_v": late,
            "settle_error_lsb": (early - late) / lsb, "settle_phase_deg": early_phase - late_phase}


def startup_figures(short, long):
    """Codes 0 to 4 after the bench's 3-period start-up against the same after 30 periods.

    The LSB is a quarter of code 4 less code 0 in the long run. Code 0's phase is that of a
    fraction of an LSB and is compared as part of its vector difference only.
    """
    figures = {}
    phasors = {}
    for name, waves, (schedule, _) in (("short", short, SHORT), ("long", long, LONG)):
        if "v(load)" not in waves:
            raise ValueError(f"the {name} run holds no v(load)")
        starts = dict(schedule)
        for code in range(5):
            begin = starts[code] if code else starts[1] - 4
            phasors[name, code] = fundamental(*waves["v(load)"], (begin + DFT_START) * PERIOD, PERIOD)
    lsb = (phasors["long", 4][0] - phasors["long", 0][0]) / 4
    if not lsb > 0:
        raise ValueError("code 4 is no larger than code 0 in the long start-up")
    for code in range(5):
        (early, early_phase), (late, late_phase) = phasors["short", code], phasors["long", code]
        step = abs(early * cmath.exp(1j * math.radians(early_phase)) - late * cmath.exp(1j * math.radians(late_phase)))
        figures[f"code{code}_lsb"] = (early - late) / lsb
        figures[f"code{code}_vector_lsb"] = step / lsb
        if code:
            figures[f"code{code}_deg"] = (early_phase - late_phase + 180) % 360 - 180
    return figures


def startup_misses(figures):
    """The start-up figures outside 0.02 LSB and 0.2 degrees."""
    return [name for name, value in figures.items()
            if abs(value) > (STARTUP_DEG if name.endswith("_deg") else STARTUP_LSB)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.scpa.bench_check")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "netlist"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--settings", nargs="+", default=list(SETTINGS), choices=list(SETTINGS))
    parser.add_argument("--parts", nargs="+", default=list(PARTS), choices=list(PARTS))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    for name in ("scpa_core.spice", "scpa_unit.spice"):
        if not (Path(args.netlists) / name).is_file():
            print(f"bench_check: no {name} in {args.netlists}", file=sys.stderr)
            return 1

    vdd = CORNERS[args.corner][1]
    # the slowest run first
    jobs = []
    if "solver" in args.parts:
        jobs += [("solver", setting, False) for setting in args.settings]
    if "settle" in args.parts:
        jobs += [("settle", "klu_5ps", False), ("settle", "klu_5ps", True)]
    if "startup" in args.parts:
        jobs += [("long", "klu_5ps", True), ("short", "klu_5ps", True)]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        results = list(pool.map(lambda job: run(job[0], job[1], args.corner, args.netlists, args.out, job[2]), jobs))
    done = {job[0]: waves for job, (waves, _) in zip(jobs, results) if job[2]}

    for (what, setting, feed), (waves, seconds) in zip(jobs, results):
        figures = {}
        if what == "solver":
            figures = solver_figures(waves, vdd)
        elif what == "settle":
            figures = settle_figures(waves)
        print(f"{what} {setting} {args.corner} {'feed' if feed else 'ideal supplies'}: cpu {seconds:.0f} s"
              + "".join(f", {name} {value:.5g}" for name, value in figures.items()))
    if "startup" not in args.parts:
        return 0

    figures = startup_figures(done["short"], done["long"])
    misses = startup_misses(figures)
    print(f"startup {args.corner}: " + ", ".join(f"{name} {value:.4f}" for name, value in figures.items()))
    print(f"startup {args.corner}: " + (f"outside the bounds: {', '.join(misses)}" if misses
                                        else f"within {STARTUP_LSB} LSB and {STARTUP_DEG} degrees"))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
