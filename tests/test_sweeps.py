import math
import shutil
from pathlib import Path

import pytest

from conftest import figures, run_module, simulate
from lna import sweeps as sweeps_module
from lna.measure import MeasureError
from lna.sweeps import CROSSING_ROWS, LOOP_STEPS_PH

ROOT = Path(__file__).resolve().parent.parent
CROSSING = "benches/crossing/lna_crossing.toml"


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("run"), ["loop_sweep.cir"])


def sweeps(*arguments, cwd=ROOT, signoff_dir=None):
    return run_module("lna.sweeps", arguments, cwd, signoff_dir)


def pad_and_reactance(loss_db, reactance):
    """Lowered stability factor, the other factor and |S21| of a matched pad and a reactance.

    The pad alone has both factors at 1/k^2. A lossless series or shunt element at one port
    leaves the factor of the other port alone and lowers its own port's to (R + a)/(1 + a R),
    with R = 1/k^2 and a the magnitude of the element's own S11 (reactance or susceptance
    normalised to 50 ohm).
    """
    k = 10 ** (-loss_db / 20)
    pad = 1 / k ** 2
    a = reactance / math.sqrt(4 + reactance ** 2)
    return (pad + a) / (1 + a * pad), pad, 2 * k / math.sqrt(4 + reactance ** 2)


# closed forms of the stand-in circuit

def test_bypass_of_pads_and_reactances(run_folder):
    values = figures(sweeps("bypass", cwd=run_folder))
    assert len(values) == 2 * 3 * len(LOOP_STEPS_PH)
    for step in LOOP_STEPS_PH:
        # low: shunt inductor at port 2, so mu falls and is least at 1 GHz, the first point
        lowered, pad, s21 = pad_and_reactance(1 + step / 10, 1.0)
        assert values[f"mu_low_{step}ph_min"] == pytest.approx(lowered, abs=1e-6)
        assert values[f"mup_low_{step}ph_min"] == pytest.approx(pad, abs=1e-6)
        _, _, s21 = pad_and_reactance(1 + step / 10, 1 / 125)
        assert values[f"s21_low_{step}ph_db"] == pytest.approx(20 * math.log10(s21), abs=1e-5)

        # high: series inductor at port 1, so mu-prime falls and is least at 220 GHz, the last point
        lowered, pad, _ = pad_and_reactance(2 + step / 20, 1.0)
        assert values[f"mu_high_{step}ph_min"] == pytest.approx(pad, abs=1e-6)
        assert values[f"mup_high_{step}ph_min"] == pytest.approx(lowered, abs=1e-6)
        _, _, s21 = pad_and_reactance(2 + step / 20, 140 / 220)
        assert values[f"s21_high_{step}ph_db"] == pytest.approx(20 * math.log10(s21), abs=1e-5)


def test_signoff_dir_is_preferred(run_folder, tmp_path):
    assert "mu_low_0ph_min" in figures(sweeps("bypass", cwd=tmp_path, signoff_dir=run_folder))
    result = sweeps("bypass", cwd=run_folder, signoff_dir=tmp_path)
    assert result.returncode == 1
    assert "loop0ph_low_" in result.stderr


def test_bypass_table(run_folder):
    result = sweeps("bypass-table", str(run_folder))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 + len(LOOP_STEPS_PH)
    assert lines[2].split("|")[1:4] == [" 0 ", " 1.092 ", " 1.259 "]
    assert lines[-1].startswith("| 30 | 1.394 | 2.512 | -4.00 |")


# bad folders

def test_missing_step_fails(run_folder):
    for path in run_folder.glob("loop20ph_high_*.txt"):
        path.unlink()
    result = sweeps("bypass", cwd=run_folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "loop20ph_high_" in result.stderr


def test_sweep_must_span_band(run_folder):
    (run_folder / "loop5ph_low_lin.txt").unlink()
    result = sweeps("bypass", cwd=run_folder)
    assert result.returncode == 1
    assert "span" in result.stderr


@pytest.mark.parametrize("name, change", [
    ("loop10ph_low_dec.txt", lambda text: ""),
    ("loop25ph_high_lin.txt", lambda text: text.replace("s_2_1", "s_2_x")),
    ("loop30ph_low_lin.txt", lambda text: text.replace("\n", "\n 2.1e11 garbled\n", 3)),
    ("loop0ph_high_dec.txt", lambda text: text[:-40] + "\n"),
], ids=["empty", "missing vector", "garbled number", "cut line"])
def test_garbled_file_fails(run_folder, name, change):
    path = run_folder / name
    path.write_text(change(path.read_text()))
    result = sweeps("bypass", cwd=run_folder)
    assert result.returncode == 1
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("arguments", [
    [], ["nothing"], ["bypass", "extra"], ["bypass-table"], ["crossing-table", CROSSING, "build"]])
def test_bad_arguments(arguments):
    result = sweeps(*arguments)
    assert result.returncode == 2
    assert "usage" in result.stderr


# crossing table

def write_values(folder, case, values):
    path = folder / case / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{case},{value},,schematic" for row, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def crossings(tmp_path):
    # every row differs between the cases, in both orders
    for index, case in enumerate(["cold", "hot"]):
        values = {row: (number + 1) * (10 if index else 1) for number, row in enumerate(CROSSING_ROWS)}
        values["nf_low"] = 8.5 - index
        write_values(tmp_path, case, values)
    return tmp_path


def table_cells(stdout):
    rows = {}
    for line in stdout.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells[1:]
    return rows


def test_crossing_table(crossings):
    result = sweeps("crossing-table", CROSSING, str(crossings), "cold", "hot")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "| Row | Limit | cold | hot |"
    rows = table_cells(result.stdout)
    assert list(rows) == list(CROSSING_ROWS)
    assert rows["gain_low"] == ["at least 10 dB", "1", "10"]
    assert rows["nf_low"] == ["0 to 9 dB", "8.5", "7.5"]
    assert rows["base_off_high"] == ["0 to 0.05 V", str(len(CROSSING_ROWS)),
                                     str(10 * len(CROSSING_ROWS))]


def test_crossing_cases_in_either_order(crossings):
    result = sweeps("crossing-table", CROSSING, str(crossings), "hot", "cold")
    assert result.returncode == 0, result.stderr
    assert table_cells(result.stdout)["nf_low"] == ["0 to 9 dB", "7.5", "8.5"]


def test_crossing_missing_row_fails(crossings):
    path = crossings / "hot" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("idd_open,")))
    result = sweeps("crossing-table", CROSSING, str(crossings), "cold", "hot")
    assert result.returncode == 1
    assert table_cells(result.stdout)["idd_open"][1:] == [str(CROSSING_ROWS.index("idd_open") + 1),
                                                          "no value"]
    assert "hot: no values of idd_open" in result.stderr
    assert "cold:" not in result.stderr


def test_crossing_value_of_another_case_fails(crossings):
    path = crossings / "hot" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("mu_low,hot,", "mu_low,cold,"))
    result = sweeps("crossing-table", CROSSING, str(crossings), "cold", "hot")
    assert result.returncode == 1
    assert "hot: no values of mu_low" in result.stderr


@pytest.mark.parametrize("change", [
    lambda text: text.replace("wakeup_low,cold,11", "wakeup_low,cold,garbled"),
    lambda text: text.replace("row,where", "name,where"),
    lambda text: text.splitlines()[0] + "\n",
], ids=["garbled number", "bad header", "header only"])
def test_crossing_garbled_values_fail(crossings, change):
    path = crossings / "cold" / "spec" / "values.csv"
    path.write_text(change(path.read_text()))
    result = sweeps("crossing-table", CROSSING, str(crossings), "cold", "hot")
    assert result.returncode == 1
    assert "cold:" in result.stderr


def test_crossing_missing_case_fails(crossings):
    result = sweeps("crossing-table", CROSSING, str(crossings), "cold", "hot", "warm")
    assert result.returncode == 1
    assert "warm:" in result.stderr
    assert table_cells(result.stdout)["gain_high"][-1] == "no value"


def test_crossing_unreadable_config_fails(crossings, tmp_path):
    result = sweeps("crossing-table", str(tmp_path / "none.toml"), str(crossings), "cold")
    assert result.returncode == 1
    assert "none.toml" in result.stderr


# compression over the corners

def reading(input_dbm, **vce):
    entry = {name: 1.0 for name in ("vce_ce1", "vce_cb1", "vce_ce2", "vce_cb2", "vce_switch")}
    entry.update(vce, input_dbm=input_dbm, gain_db=10.0)
    return entry


def test_vce_limit_between_levels_in_either_order():
    readings = [reading(-30, vce_cb2=1.40), reading(-27, vce_cb2=1.50, vce_ce1=1.52),
                reading(-24, vce_cb2=1.72), reading(-21, vce_cb2=1.95)]
    # the worst device at -27 dBm is ce1 (1.52 V), and cb2 crosses 1.6 V at a third of the next step
    expected = -27 + 3 * (1.6 - 1.52) / (1.72 - 1.52)
    assert sweeps_module.vce_limit_input(readings) == pytest.approx(expected)
    assert sweeps_module.vce_limit_input(readings[::-1]) == pytest.approx(expected)
    assert sweeps_module.worst_vce(readings[1]) == ("vce_ce1", 1.52)
    assert sweeps_module.vce_limit_input(readings[:2]) is None
    with pytest.raises(MeasureError, match="lowest level"):
        sweeps_module.vce_limit_input(readings[2:])


@pytest.fixture(scope="module")
def compressors(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("cubic"), ["cubic_p1db.cir"])


def cubic_crest(amplitude, a3):
    drive = amplitude / 2
    return 4 * drive * (1 - 0.25 * drive ** 2) - a3 * drive ** 3


def test_compression_table_of_cubic_records(compressors, tmp_path):
    runs = {}
    for corner in ("tt", "fast_cold"):
        shutil.copytree(compressors, tmp_path / corner)
        runs[corner] = tmp_path / corner
    corners = list(runs)
    table = sweeps_module.compression(runs, limit=2.5)

    # cb2 (1.6 + 2 x crest) crosses 2.5 V between the 0.06 and 0.6 levels
    def dbm(amplitude):
        return 10 * math.log10(amplitude ** 2 / 400 / 1e-3)
    for state, a3 in (("low", 2.0), ("high", 4.0)):
        low, high = 1.6 + 2 * cubic_crest(0.06, a3), 1.6 + 2 * cubic_crest(0.6, a3)
        expected = dbm(0.06) + (2.5 - low) / (high - low) * (dbm(0.6) - dbm(0.06))
        assert table["fast_cold", state]["vce_limit"] == pytest.approx(expected, abs=0.02)
        assert table["tt", state]["gain"] == pytest.approx(20 * math.log10(4), abs=0.01)
        assert table["fast_cold", state]["ip1db"] is not None
    text = "\n".join(sweeps_module.compression_table(table, corners))
    assert "| fast_cold | high |" in text
    assert "set at" in text

    # a sweep cut before it compresses 1 dB is written as such, not as a compression point
    lines = (runs["tt"] / "p1db_low.txt").read_text().splitlines(keepends=True)
    keep = lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 6.3e-9]
    (runs["tt"] / "p1db_low.txt").write_text("".join(keep))
    table = sweeps_module.compression(runs, limit=2.5)
    assert table["tt", "low"]["ip1db"] is None
    assert table["tt", "low"]["drop"] == pytest.approx(0.52, abs=0.05)
    assert "over -0.5 (falls 0.50 dB)" in "\n".join(sweeps_module.compression_table(table, corners))

    with pytest.raises(MeasureError, match="lowest level"):
        sweeps_module.compression(runs)
    (runs["tt"] / "p1db_high.txt").unlink()
    with pytest.raises(MeasureError, match="p1db_high.txt"):
        sweeps_module.compression(runs, limit=2.5)


@pytest.mark.parametrize("argument", ["tt", "tt=", "=folder", "tt=no/such/folder"])
def test_compression_table_command_needs_corner_and_run(argument):
    result = sweeps("compression-table", argument)
    assert result.returncode == 1
    assert "CORNER=FOLDER" in result.stderr
