import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def simulate(tmp_path):
    """Run one deck of tests/cases in a scratch folder and return the raw file it writes."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        deck = tmp_path / f"{name}.sp"
        shutil.copy(CASES / f"{name}.sp", deck)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        raw = tmp_path / f"{name}.raw"
        assert result.returncode == 0 and raw.exists(), result.stdout + result.stderr
        return raw

    return run
