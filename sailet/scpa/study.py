# ------------------------------------------------------------------
# study.py                  beta and load-sweep figures of the unit
# ------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

from sailet.measure.codes_post import report
from sailet.scpa import efficiency

F_LO    = 2.4e9
UNITS   = 31
SHARES  = 9
Q_LOADS = (7.0, 10.0, 14.0)
FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_figures(path):
    """Every `name = number` line of an ngspice log; a missing, empty or garbled log raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such ngspice output")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path.name}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value):
            raise ValueError(f"{path.name}: {match.group(1)} is {value}")
        figures[match.group(1)] = value
    if not figures:
        raise ValueError(f"{path.name}: no figure in the ngspice output")
    return figures


def need(figures, name):
    if name not in figures:
        raise ValueError(f"the ngspice output has no {name}")
    return figures[name]


def sweep(figures):
    """alpha and drain efficiency of each lossless load point, alpha against the measured R_on0."""
    ron0 = need(figures, "ron0_ohm")
    if ron0 <= 0:
        raise ValueError(f"R_on0 of {ron0} ohm is not a resistance")
    alphas, etas = [], []
    for index in range(1, SHARES + 1):
        power = need(figures, f"pdc{index}")
        if power <= 0:
            raise ValueError(f"supply power pdc{index} = {power} W is not a load")
        alphas.append(need(figures, f"rshare{index}") / ron0)
        etas.append(need(figures, f"pout{index}") / power)
    return alphas, etas


def study(figures):
    """The study's figures of one run, by model and by sweep."""
    ron0 = need(figures, "ron0_ohm")
    cp0 = need(figures, "cp0_ff") * 1e-15
    rstatic = need(figures, "rstatic_ohm")
    if rstatic <= 0:
        raise ValueError(f"static resistance of {rstatic} ohm is not a resistance")

    beta = efficiency.beta_from_unit(ron0, cp0, F_LO)
    alpha_model = efficiency.alpha_max(beta)
    alpha_sweep, eta_sweep = efficiency.peak(*sweep(figures))
    results = {
        "beta": beta,
        "alpha_max_model": alpha_model,
        "eta_max_model_pct": 100 * efficiency.efficiency(alpha_model, beta),
        "eta_max_approx_pct": 100 * efficiency.eta_max(beta),
        "alpha_max_sweep": alpha_sweep,
        "eta_max_sweep_pct": 100 * eta_sweep,
        "ron_array_ohm": ron0 / UNITS,
        "ron_ratio": ron0 / rstatic,
    }

    # Q = 15 coil: the array's power is the unit's times the unit count
    for index, load in enumerate(Q_LOADS, start=1):
        power = need(figures, f"poutq{index}")
        supply = need(figures, f"pdcq{index}")
        if power <= 0 or supply <= 0:
            raise ValueError(f"Q = 15 point {index} has no power")
        tag = f"{load:g}ohm"
        results[f"q15_pout_{tag}_dbm"] = 10 * math.log10(UNITS * power / 1e-3)
        results[f"q15_eff_{tag}_pct"] = 100 * power / supply
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("study: give the ngspice output or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return report("study", lambda: study(read_figures(path)))


if __name__ == "__main__":
    sys.exit(main())
