import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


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


def run_module(module, arguments, cwd, signoff_dir=None):
    """A project module run as signoff runs it, with SIGNOFF_DIR set only when given."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"stray output line {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values
