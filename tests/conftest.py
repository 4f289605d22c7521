# ---------------------------------------------------------------------------
# tests/conftest.py : shared fixtures for the measurement tests
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rc_raw(tmp_path_factory):
    """Binary and ASCII raw files of the RC case, made by ngspice."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file cases cannot be made")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc.cir", folder)
    subprocess.run(["ngspice", "-b", "rc.cir"], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder / "rc.raw", folder / "rc_ascii.raw"
