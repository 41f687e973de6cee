import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

LARGEST = re.compile(r"largest distance from N\+Activ to a substrate tie (\d+\.\d+) um")
CENTRE = re.compile(r"out of reach, centre \((-?\d+\.\d+), (-?\d+\.\d+)\)")


def klayout(script, **values):
    arguments = ["klayout", "-zz", "-r", str(script)]
    for name, value in values.items():
        arguments += ["-rd", f"{name}={value}"]
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True)


def check(path, cell="case"):
    return klayout(ROOT / "layout" / "latchup.py", gds=path, cell=cell)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    result = klayout(CASES / "latchup_layouts.py", out=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def largest(result):
    found = LARGEST.search(result.stdout)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


@pytest.mark.parametrize("case, distance", [("both_sides", 17.35), ("diagonal_near", 17.68), ("tap_in_nwell", 5.0)])
def test_every_part_within_reach_passes(layouts, case, distance):
    result = check(layouts / f"{case}.gds")
    assert result.returncode == 0, result.stdout
    assert largest(result) == pytest.approx(distance, abs=0.03)
    assert "every part of N+Activ within 20 um" in result.stdout


@pytest.mark.parametrize("case, distance, centre", [
    ("one_sided", 22.7, (9.35, 0.15)),       # the near end is in reach, the far 2.7 um are not
    ("diagonal_far", 21.21, (15.75, 15.75)),  # in reach of a square, out of reach of a disc
    ("tie_in_nwell", 30.0, (0.5, 0.15)),     # P+Activ in NWell is no tie
])
def test_a_part_out_of_reach_fails(layouts, case, distance, centre):
    result = check(layouts / f"{case}.gds")
    assert result.returncode == 1, result.stdout
    assert largest(result) == pytest.approx(distance, abs=0.03)
    assert [tuple(map(float, found)) for found in CENTRE.findall(result.stdout)] == [centre]


@pytest.mark.parametrize("case, centre_x", [("far_right", 25.5), ("far_left", -24.5)])
def test_the_farther_device_is_the_worst_in_either_order(layouts, case, centre_x):
    result = check(layouts / f"{case}.gds")
    assert result.returncode == 1
    assert largest(result) == pytest.approx(25.0, abs=0.03)
    assert [float(x) for x, _ in CENTRE.findall(result.stdout)] == [centre_x]


@pytest.mark.parametrize("case, said", [("no_device", "nothing to judge"), ("no_tie", "no substrate tie")])
def test_nothing_to_judge_fails(layouts, case, said):
    result = check(layouts / f"{case}.gds")
    assert result.returncode == 1
    assert said in result.stdout
    assert not LARGEST.search(result.stdout)


def test_a_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "cannot read" in result.stdout


def test_a_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout past its header")
    result = check(garbled)
    assert result.returncode == 1
    assert not LARGEST.search(result.stdout)


def test_a_missing_cell_fails(layouts):
    result = check(layouts / "both_sides.gds", cell="absent_cell")
    assert result.returncode == 1
    assert "no cell absent_cell" in result.stdout


def test_missing_arguments_fail():
    result = klayout(ROOT / "layout" / "latchup.py")
    assert result.returncode == 1
    assert "usage" in result.stdout


# the drawn core, and a copy with the planted fault

def draw_core(tree):
    """The core's GDS drawn by the layout script in tree, as make layout draws it."""
    (tree / "tmp").mkdir(exist_ok=True)
    gds = tree / "lna_core.gds"
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    environment = dict(os.environ, LNA_GDS=str(gds), TMPDIR=str(tree / "tmp"),
                       KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    result = subprocess.run(["klayout", "-zz", "-r", "layout/lna_core.py"], cwd=tree, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0 and gds.exists(), result.stdout + result.stderr
    return gds


@pytest.fixture(scope="module")
def trees(tmp_path_factory):
    base = tmp_path_factory.mktemp("core")
    for name in ("drawn", "planted"):
        shutil.copytree(ROOT / "layout", base / name / "layout")
    patch = ROOT / "tests" / "faults" / "pulldown_tie_left_out.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=base / "planted", capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return base


def test_the_drawn_core_passes(trees):
    result = check(draw_core(trees / "drawn"), cell="lna_core")
    assert result.returncode == 0, result.stdout
    assert largest(result) < 20.0


def test_the_core_without_the_pulldown_tie_fails(trees):
    result = check(draw_core(trees / "planted"), cell="lna_core")
    assert result.returncode == 1, result.stdout
    assert largest(result) == pytest.approx(22.6, abs=0.03)
    assert [tuple(map(float, found)) for found in CENTRE.findall(result.stdout)] == [(258.58, 17.45)]
