# ------------------------------------------------------------------
# benchrun.py               bench runs and waveform files for the tests
# ------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def run_deck(tmp_path, bench, params, cells, vdd=1.2):
    """The bench as signoff runs it, with .params and the ideal cells of tests/cases ahead of its body."""
    deck = (ROOT / "benches" / bench).read_text().splitlines()
    lines = [deck[0], f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    if cells:
        lines.append(f".include {ROOT / 'tests' / 'cases' / cells}")
    lines += deck[1:]
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    log = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(log)
    figures = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, log


def write_wrdata(path, waves):
    """Two columns a vector, as ngspice's wrdata writes them, and the names companion."""
    columns = []
    for times, values in waves.values():
        columns += [times, values]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")
    path.with_name(path.name + ".names").write_text("\n".join(waves) + "\n")
    return path


def spoil(path, fault, line=500):
    """Apply one of the file faults that every post script must refuse; False if fault is none of them."""
    names = path.with_name(path.name + ".names")
    lines = path.read_text().splitlines()
    if fault == "missing file":
        path.unlink()
    elif fault == "missing names":
        names.unlink()
    elif fault == "empty file":
        path.write_text("")
    elif fault == "garbled line":
        lines[line] = lines[line].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    elif fault == "short line":
        lines[line] = " ".join(lines[line].split()[:-1])
        path.write_text("\n".join(lines) + "\n")
    else:
        return False
    return True
