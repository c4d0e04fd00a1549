import os
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run_deck(tmp_path):
    """Runs a deck of tests/cases in a folder of its own; its tables land there."""

    def run(name):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on the PATH")
        text = (CASES / name).read_text().replace("$casedir", str(tmp_path))
        deck = tmp_path / name
        deck.write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                                capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run
