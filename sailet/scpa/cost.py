# ------------------------------------------------------------------
# cost.py                   device count and transient cost of blocks
# ------------------------------------------------------------------
import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sailet.scpa import bench_check
from sailet.scpa.core import ScpaCore
from sailet.scpa.phasor_check import corner_lines

PERIODS = 10
STEP    = "5p"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

COMMON = """\
.param period = {1/2.4e9}
.param edge = 20p
"""

# Each block is driven as the core drives it, with every supply ideal
# except the decoupling's own bond wire.
STIMULI = {
    "scpa_registers": """\
Vdrv vdd_drv 0 {vdd}
Vlo_p lo_p 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vlo_n lo_n 0 PULSE({vdd} 0 0 {edge} {edge} {period/2 - edge} {period})
Vtap tap 0 PULSE(0 {vdd} {period/4} {edge} {edge} {period/2 - edge} {period})
Vsign sign 0 0
Vdata data 0 PULSE(0 {vdd} {0.75*period} {edge} {edge} {period - edge} {2*period})
""",
    "scpa_lo_tree": """\
Vdrv vdd_drv 0 {vdd}
Vroot root 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
""",
    "scpa_unit": """\
Vpa vdd_pa 0 {vdd}
Vdrv vdd_drv 0 {vdd}
Vlo lo 0 PULSE(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
Vd d 0 {vdd}
Rload out 0 310
""",
    "scpa_decap": """\
Vfeed feed 0 {vdd}
Lfeed feed bond 0.5n
Rfeed bond rail 0.1
Iload rail 0 PULSE(0 30m 0 {edge} {edge} {period/2 - edge} {period})
""",
}



def count_devices(text):
    """MOS fingers, resistors and capacitors of an extracted netlist."""
    counts = {"mos": 0, "resistors": 0, "capacitors": 0, "other": 0}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        card = words[0][0].upper()
        if card == "X":
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1] if plain else ""
            counts["mos" if model in MOS_MODELS else "other"] += 1
        elif card == "M":
            counts["mos"] += 1
        elif card == "R":
            counts["resistors"] += 1
        elif card == "C":
            counts["capacitors"] += 1
        else:
            raise ValueError(f"unread line in the extracted netlist: {line[:60]!r}")
    if counts["mos"] == 0:
        raise ValueError("the extracted netlist holds no MOS")
    return counts


def instance(cell, ports):
    """The block on the stimulus's nets: vss on ground and every d input on one data source."""
    nets = ["0" if port == "vss" else "data" if re.fullmatch(r"d\d+", port) else port for port in ports]
    return f"Xdut {' '.join(nets)} {cell}"


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"the netlist holds no subcircuit {cell}")
    return match.group(1).split()


def deck(cell, netlist, corner, periods=PERIODS):
    if cell not in STIMULI:
        raise ValueError(f"no stimulus for {cell}")
    ports = subckt_ports(Path(netlist).read_text(), cell)
    return (f"* cost: {cell}, {periods} periods, {corner}\n{corner_lines(corner)}"
            f".include {Path(netlist).resolve()}\n{COMMON}{STIMULI[cell]}{instance(cell, ports)}\n"
            f".options klu\n.tran {STEP} {{{periods}*period}} 0 {STEP}\n"
            ".control\nset num_threads=1\nrun\nrusage all\n.endc\n.end\n")


def run(cell, netlist, corner, out, periods=PERIODS):
    """CPU seconds of one run and of its transient alone, one thread, in its own folder."""
    folder = Path(out) / f"{cell}_{corner}_{periods}"
    folder.mkdir(parents=True, exist_ok=True)
    resources = {}
    log = bench_check.run_deck(folder, deck(cell, netlist, corner, periods), 4 * 3600, resources)
    return resources["cpu"], usage(log, periods, resources["cpu"])["seconds"] * periods


def core_netlists(extracted, out):
    """A folder with the extracted unit, and the core's own subcircuit over its extracted blocks.

    The blocks are joined by ideal wires, as the core's schematic joins them,
    so this stands in for the drawn core until it exists.
    """
    core = ScpaCore()
    folder = Path(out) / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    blocks = [core.unit.name, core.registers.name, core.tree.name, core.decap.name]
    texts = {}
    for name in blocks:
        path = Path(extracted) / f"{name}.spice"
        if not path.is_file():
            raise FileNotFoundError(f"no extracted netlist {path}")
        texts[name] = path.read_text()
    own = own_subcircuit(core)
    (folder / "scpa_unit.spice").write_text(texts[core.unit.name])
    (folder / "scpa_core.spice").write_text("\n".join(texts[name] for name in blocks[1:]) + "\n" + own)
    return folder


def own_subcircuit(core):
    """The core's own subcircuit alone, without its blocks."""
    text = core.netlist()
    start = text.index(f".subckt {core.name} ")
    return text[start:]


# ----------------------------- core -------------------------------
CORE_PERIODS = 3
CORE_RUNS    = 3
CORE_CORNERS = ("tt", "ss_hot")
USAGE = {"equations": "Circuit Equations", "iterations": "Transient iterations",
         "points": "Transient timepoints", "transient": "Transient analysis time",
         "elapsed": r"Total elapsed time \(seconds\)"}


def block_instances(own, blocks):
    """How often the core's own subcircuit places each block."""
    found = dict.fromkeys(blocks, 0)
    for line in own.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0][0] in "Xx" and words[-1] in found:
            found[words[-1]] += 1
    missing = [name for name, count in found.items() if not count]
    if missing:
        raise ValueError(f"the core places no {', '.join(missing)}")
    return found


def core_mos(folder, core=None):
    """lv MOS of the joined core: each block's extracted count times its instances."""
    core = core or ScpaCore()
    instances = block_instances(own_subcircuit(core), [core.unit.name, core.registers.name, core.tree.name,
                                                       core.decap.name])
    texts = {core.unit.name: (Path(folder) / "scpa_unit.spice").read_text()}
    joined = (Path(folder) / "scpa_core.spice").read_text()
    for name in instances:
        if name != core.unit.name:
            start = joined.index(f".subckt {name} ")
            texts[name] = joined[start:joined.index(".ends", start)]
    return sum(count_devices(texts[name])["mos"] * count for name, count in instances.items())


def core_deck(corner, netlists, periods, saved=None):
    """The core on the codes bench's feed and network at code 31 and sign low.

    Without saved, the deck only finds the operating point and writes it to saved.ic. With it,
    the operating point is held to the saved node voltages, so only the transient costs time.
    """
    header = bench_check.HEADER.format(what="cost", setting=f"code 31 for {periods} periods", corner=corner,
                                       corner_lines=corner_lines(corner), root=bench_check.ROOT,
                                       netlists=Path(netlists).resolve())
    body = bench_check.bench_body(bench_check.BENCH.read_text(), feed=True)
    data = "\n".join(f"Vd{bit} d{bit} 0 {{vdd}}" for bit in range(31))
    if saved is None:
        # the registers' floating nodes need the shunt to find the point in reasonable time
        analysis, control = ".options rshunt=1e12\n", "op\nwrnodev saved.ic\n"
    else:
        analysis = f".include {Path(saved).resolve()}\n.tran {STEP} {{{periods}*period}} 0 {STEP}\n"
        control = "run\nrusage all\n"
    return (f"{header}\n{body}\n{data}\n.save v(out)\n.options klu\n{analysis}"
            f".control\nset num_threads=1\n{control}.endc\n.end\n")


def usage(log, periods, cpu):
    """Equations, Newton iterations a time point and CPU seconds a period of one run.

    ngspice gives elapsed times only, so the run's CPU seconds are shared out in the
    proportion of the transient's elapsed time to the run's.
    """
    found = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{label} = ([-+\d.eE]+)\s*$", log, re.MULTILINE)
        if not match:
            raise ValueError(f"the run's log gives no {label.replace(chr(92), '')!r}")
        found[key] = float(match.group(1))
    if found["points"] <= 0 or found["transient"] <= 0 or periods <= 0 or not cpu > 0:
        raise ValueError("the run has no time points, no transient time, no CPU time or no periods")
    if found["transient"] > found["elapsed"]:
        raise ValueError("the run's transient took longer than the whole run")
    return {"equations": int(found["equations"]), "iterations": found["iterations"] / found["points"],
            "seconds": cpu * found["transient"] / found["elapsed"] / periods}


def median(values):
    values = sorted(values)
    if not values:
        raise ValueError("no runs to take the median of")
    middle = len(values) // 2
    return values[middle] if len(values) % 2 else (values[middle - 1] + values[middle]) / 2


def held_point(text):
    """The saved point's lines for the core's own nodes.

    KLU cannot hold a node that has no diagonal element, such as a source's node behind a bond
    wire, and the bench's own nodes follow from its sources and the core.
    """
    lines = [line for line in text.splitlines() if line.replace(" ", "").startswith(".icv(xdut.")]
    if not lines:
        raise ValueError("the saved operating point holds no node of the core")
    return "\n".join(lines) + "\n"


def core_cost(corner, netlists, out, periods=CORE_PERIODS, runs=CORE_RUNS, jobs=1, reuse=False):
    """Median equations, iterations a point and CPU-s a period of runs from one saved operating point."""
    folder = Path(out) / f"core_{corner}"
    saved = folder / "saved"
    saved.mkdir(parents=True, exist_ok=True)
    if not (reuse and (saved / "saved.ic").is_file()):
        bench_check.run_deck(saved, core_deck(corner, netlists, periods), 4 * 3600)
    if not (saved / "saved.ic").is_file():
        raise RuntimeError(f"{saved / 'run.log'}: the operating point was not written")
    (folder / "held.ic").write_text(held_point((saved / "saved.ic").read_text()))

    def timed(number):
        run_folder = folder / f"run{number}"
        run_folder.mkdir(exist_ok=True)
        resources = {}
        log = bench_check.run_deck(run_folder, core_deck(corner, netlists, periods, folder / "held.ic"), 4 * 3600,
                                   resources)
        return usage(log, periods, resources["cpu"])

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = list(pool.map(timed, range(runs)))
    return {key: median([result[key] for result in results]) for key in results[0]}, results


def extraction_seconds(config, cells):
    """Wall seconds of signoff's extraction of each block, run one after another."""
    seconds = {}
    for cell in cells:
        start = time.perf_counter()
        result = subprocess.run(["signoff", "extract", config, cell], capture_output=True, text=True)
        if result.returncode != 0:
            raise RuntimeError(f"signoff extract {cell} failed: {(result.stdout + result.stderr).strip()[-300:]}")
        seconds[cell] = time.perf_counter() - start
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.scpa.cost")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlists", default="build/extracted", help="folder of extracted netlists")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--out", default="build/cost")
    parser.add_argument("--core", action="store_true",
                        help="time the core over its extracted blocks at code 31 on the codes bench's feed")
    parser.add_argument("--corners", nargs="+", default=list(CORE_CORNERS), help="corners of --core")
    parser.add_argument("--runs", type=int, default=CORE_RUNS, help="runs of --core, whose median is given")
    parser.add_argument("--reuse-point", action="store_true",
                        help="with --core, start from an operating point that an earlier run saved in --out")
    parser.add_argument("--extract", metavar="CONFIG",
                        help="with --core, first run and time signoff extract CONFIG on each block")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if args.core:
        core = ScpaCore()
        if args.extract:
            blocks = [core.unit.name, core.registers.name, core.tree.name, core.decap.name]
            for cell, seconds in extraction_seconds(args.extract, blocks).items():
                print(f"{cell}: extracted in {seconds:.0f} s")
        folder = core_netlists(args.netlists, args.out)
        mos = core_mos(folder, core)
        for corner in args.corners:
            figures, runs = core_cost(corner, folder, args.out, CORE_PERIODS, args.runs, args.jobs,
                                      args.reuse_point)
            each = ", ".join(f"{run['seconds']:.1f}" for run in runs)
            print(f"scpa_core over extracted blocks at {corner}: {mos} MOS, {figures['equations']} equations, "
                  f"{figures['iterations']:.2f} iterations a point, {figures['seconds']:.1f} CPU-s a period "
                  f"(median of {len(runs)} runs of {CORE_PERIODS} periods: {each})")
        return 0
    for cell in args.cells:
        netlist = Path(args.netlists) / f"{cell}.spice"
        if not netlist.is_file():
            print(f"{cell}: no extracted netlist {netlist}", file=sys.stderr)
            return 1
        counts = count_devices(netlist.read_text())
        total, transient = run(cell, netlist, args.corner, args.out, args.periods)
        print(f"{cell}: {counts['mos']} MOS, {counts['resistors']} R, {counts['capacitors']} C, "
              f"{counts['other']} other; {args.periods} periods at {args.corner} in {total:.1f} CPU s, "
              f"{transient:.1f} s of them in the transient")
    return 0


if __name__ == "__main__":
    sys.exit(main())
