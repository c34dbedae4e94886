# ------------------------------------------------------------------
# conftest.py               shared fixtures of the test suite
# ------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def magic():
    """Magic must be installed; a missing tool fails the test rather than skipping it."""
    path = shutil.which("magic")
    assert path, "magic is not on PATH"
    return path


@pytest.fixture(scope="session")
def ngspice():
    """ngspice must be installed; a missing tool fails the test rather than skipping it."""
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path
