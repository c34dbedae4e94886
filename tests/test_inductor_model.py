# ------------------------------------------------------------------
# test_inductor_model.py    coil model against the network elements
# ------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sailet.scpa.network import F_LO, match

ROOT = Path(__file__).resolve().parents[1]


def coil_impedance(tmp_path, inductance):
    """Impedance of the coil model at the LO frequency, from an ngspice AC run."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = f"""* coil impedance
.include {ROOT / 'models' / 'inductor_q15.lib'}
Iin 0 a AC 1
Xcoil a 0 inductor_q15 l={inductance:.6e}
.ac lin 1 {F_LO:g} {F_LO:g}
.control
run
print real(v(a)) imag(v(a))
.endc
.end
"""
    (tmp_path / "coil.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "coil.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    values = dict(re.findall(r"^(real|imag)\(v\(a\)\)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M))
    assert set(values) == {"real", "imag"}, result.stdout + result.stderr
    return complex(float(values["real"]), float(values["imag"]))


@pytest.mark.parametrize("r_array, c_total", [(10.0, 6e-12), (14.0, 4e-12)])
def test_coil_matches_network(tmp_path, r_array, c_total):
    net = match(r_array, c_total)
    impedance = coil_impedance(tmp_path, net.inductance)
    assert impedance.real == pytest.approx(net.resistance, rel=1e-4)
    assert impedance.imag == pytest.approx(2 * math.pi * F_LO * net.inductance, rel=1e-4)
    assert impedance.imag / impedance.real == pytest.approx(15.0, rel=1e-4)
