# ------------------------------------------------------------------
# cost.py                   device count and transient cost of blocks
# ------------------------------------------------------------------
import argparse
import re
import sys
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
    log = bench_check.run_deck(folder, deck(cell, netlist, corner, periods), 4 * 3600)
    total = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    transient = re.search(r"Transient analysis time = ([\d.]+)", log)
    if not total or not transient:
        raise RuntimeError(f"{folder / 'run.log'} gives no analysis time")
    return float(total.group(1)), float(transient.group(1))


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.scpa.cost")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--netlists", default="build/extracted", help="folder of extracted netlists")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--out", default="build/cost")
    parser.add_argument("--core", action="store_true",
                        help="time the codes bench's 13-period solver schedule on the core over its extracted blocks")
    args = parser.parse_args(argv)
    if args.core:
        folder = core_netlists(args.netlists, args.out)
        _, seconds = bench_check.run("solver", "klu_5ps", args.corner, folder, args.out, True)
        print(f"scpa_core over extracted blocks: {bench_check.SOLVER[1]} periods at {args.corner} "
              f"in {seconds:.0f} CPU s")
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
