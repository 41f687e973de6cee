import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def simulate(folder, decks):
    """Run each case deck in folder with ngspice, leaving only what the decks wrote."""
    for deck in decks:
        shutil.copy(CASES / deck, folder)
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                                text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        (folder / deck).unlink()
    return folder


@pytest.fixture
def run_folder(simulated, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(simulated, folder)
    return folder
