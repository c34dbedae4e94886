# ------------------------------------------------------------------
# phasor_check.py           31 extracted units against the phasor model
# ------------------------------------------------------------------
import argparse
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sailet import kit
from sailet.scpa import network, study

F_LO    = 2.4e9
UNITS   = 31
R_ARRAY = 10.0
C_UNIT  = 190e-15
PERIODS = 10

LIMITS  = Path(__file__).resolve().parents[2] / "signoff" / "scpa.limits.toml"


def corners(limits=LIMITS):
    """Process, VDD, temperature and res/cap/hbt case of each corner of the locked specification."""
    try:
        spec = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read the corners of {limits}: {error}") from None
    table = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typ"))
             for corner in spec.get("corner", [])}
    if not table:
        raise ValueError(f"{limits} holds no corner")
    return table


CORNERS = corners()

CORNER = """\
.lib {models}/cornerMOSlv.lib mos_{process}
.lib {models}/cornerMOShv.lib mos_{process}
.lib {models}/cornerRES.lib res_{case}
.lib {models}/cornerCAP.lib cap_{case}
.lib {models}/cornerHBT.lib hbt_{case}
.lib {models}/cornerDIO.lib dio_{process}
.temp {temp}
.param vdd={vdd}
"""


def corner_lines(corner):
    """Model libraries, temperature and VDD of one corner of the locked specification."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    process, vdd, temp, case = CORNERS[corner]
    return CORNER.format(models=kit.pdk_root() / "libs.tech" / "ngspice" / "models",
                         process=process, vdd=vdd, temp=temp, case=case)


DECK = """\
* phasor_check: {units} extracted units at code {code}, {corner}
{header}.include {unit}

.param f = {f}
.param period = {{1/f}}
.param edge = 20p
Vpa vdd_pa 0 {{vdd}}
Vdrv vdd_drv 0 {{vdd}}
Vlo lo 0 PULSE(0 {{vdd}} 0 {{edge}} {{edge}} {{period/2 - edge}} {{period}})
Von on 0 {{vdd}}
Voff off 0 0
{instances}
* L match to 50 ohm, the coil's Q set by its series resistance
Lcoil out coil {inductance}
Rcoil coil mid {resistance}
Cshunt mid 0 {shunt}
Rload mid 0 50

Bcos bcos 0 V = v(mid)*cos(2*3.14159265358979*f*time)
Bsin bsin 0 V = v(mid)*sin(2*3.14159265358979*f*time)
.options klu
.tran 0.5p {{{periods}*period}} 0 2p
.meas tran load_cos integ v(bcos) from={{{last}*period}} to={{{periods}*period}}
.meas tran load_sin integ v(bsin) from={{{last}*period}} to={{{periods}*period}}
.end
"""


def deck(code, corner, unit_netlist, match):
    """The ngspice deck of one code at one corner."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    if not 1 <= code <= UNITS:
        raise ValueError(f"code {code} is outside 1 to {UNITS}")
    instances = "\n".join(f"X{index} lo {'on' if index <= code else 'off'} out vdd_pa vdd_drv 0 scpa_unit"
                          for index in range(1, UNITS + 1))
    return DECK.format(units=UNITS, code=code, corner=corner, header=corner_lines(corner),
                       unit=Path(unit_netlist).resolve(), f=F_LO, instances=instances, inductance=match.inductance, resistance=match.resistance,
                       shunt=match.shunt, periods=PERIODS, last=PERIODS - 1)


def load_phasor(figures):
    """Load voltage phasor (amplitude, degrees) from the one-period DFT that the deck prints."""
    cos_part = study.need(figures, "load_cos") * 2 * F_LO
    sin_part = study.need(figures, "load_sin") * 2 * F_LO
    return math.hypot(cos_part, sin_part), math.degrees(math.atan2(cos_part, sin_part))


def run(code, corner, unit_netlist, out):
    """Run one deck in its own folder, one thread; returns the load phasor."""
    folder = Path(out) / f"{corner}_code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    match = network.match(R_ARRAY, UNITS * C_UNIT)
    (folder / "run.sp").write_text(deck(code, corner, unit_netlist, match))
    spiceinit = kit.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    # OMP_NUM_THREADS alone leaves ngspice on two threads; its own setting holds it to one.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=3600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {folder.name}; see {folder / 'run.log'}")
    return load_phasor(study.read_figures(folder / "run.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sailet.scpa.phasor_check")
    parser.add_argument("--unit", required=True, help="extracted scpa_unit netlist")
    parser.add_argument("--out", required=True, help="folder of the runs")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--codes", nargs="+", type=int, default=[1, 15, 31])
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    if not Path(args.unit).is_file():
        print(f"phasor_check: no extracted unit at {args.unit}", file=sys.stderr)
        return 1
    jobs = [(code, corner) for corner in args.corners for code in args.codes]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        phasors = list(pool.map(lambda job: run(job[0], job[1], args.unit, args.out), jobs))
    for (code, corner), (amplitude, phase) in zip(jobs, phasors):
        print(f"{corner} code {code}: amplitude {amplitude:.6g} V, phase {phase:.4f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
