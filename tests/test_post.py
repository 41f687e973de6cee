import math
from pathlib import Path

import pytest

from conftest import figures, run_module, simulate

ROOT = Path(__file__).resolve().parent.parent
DECKS = ["rlc_sparam.cir", "pad_noise.cir", "rl_wake.cir", "cubic_p1db.cir"]
LN_3_PERCENT = math.log(1 / 0.03)


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("run"), DECKS)


def post(bench, cwd, signoff_dir=None):
    return run_module("lna.post", [bench], cwd, signoff_dir)


# closed forms of the stand-in circuits

def test_sparam_of_series_resonators(run_folder):
    values = figures(post("sparam", run_folder))
    assert set(values) == {
        "s21_low_db", "s21_high_db", "s11_low_db", "s11_high_db",
        "mu_low_min", "mup_low_min", "mu_high_min", "mup_high_min",
        "f_peak_low_ghz", "f_peak_high_ghz", "s21_peak_low_db", "s21_peak_high_db",
        "s22_low_db", "s22_high_db", "s12_low_db", "s12_high_db",
        "mu_low_loop_min", "mup_low_loop_min", "mu_low_loop2x_min", "mup_low_loop2x_min",
        "mu_high_loop_min", "mup_high_loop_min", "mu_high_loop2x_min", "mup_high_loop2x_min"}

    # low: 50 ohm in series at resonance, so S21 = 2/3 and S11 = 1/3
    assert values["s21_low_db"] == pytest.approx(20 * math.log10(2 / 3), abs=1e-5)
    assert values["s11_low_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-5)
    assert values["f_peak_low_ghz"] == 125.0
    assert values["s21_peak_low_db"] == pytest.approx(values["s21_low_db"], abs=1e-6)
    assert values["mu_low_min"] == pytest.approx(1.0, abs=1e-5)
    assert values["mup_low_min"] == pytest.approx(1.0, abs=1e-5)

    # high: a 200 ohm shunt at port 2 as well, whose chain matrix is [[1.25, 50], [0.005, 1]]
    a, b, c, d = 1.25, 50.0, 0.005, 1.0
    denominator = a + b / 50 + c * 50 + d
    assert values["s21_high_db"] == pytest.approx(20 * math.log10(2 / denominator), abs=1e-5)
    assert values["s11_high_db"] == pytest.approx(
        20 * math.log10((a + b / 50 - c * 50 - d) / denominator), abs=1e-5)
    assert values["f_peak_high_ghz"] == 140.0
    assert values["s21_peak_high_db"] == pytest.approx(values["s21_high_db"], abs=1e-6)
    assert values["s12_low_db"] == pytest.approx(values["s21_low_db"], abs=1e-6)
    assert values["s22_low_db"] == pytest.approx(values["s11_low_db"], abs=1e-6)

    # a lossy shunt makes the passive two-port absolutely stable, so mu rises above 1
    # in the second run of the low state and in the first run of the high state
    assert values["mu_low_loop_min"] == pytest.approx(1.0, abs=1e-5)
    assert values["mu_low_loop2x_min"] > 1.05
    assert values["mu_high_loop2x_min"] == pytest.approx(1.0, abs=1e-5)
    assert values["mu_high_min"] == pytest.approx(1.0, abs=1e-5)
    assert values["mup_high_min"] == pytest.approx(1.0, abs=1e-5)

    # the nearest unstable load is -200 ohm, which cancels the shunt
    assert values["mu_high_loop_min"] == pytest.approx(250 / 150, abs=1e-5)
    assert 1.0 < values["mup_high_loop_min"] < 1.001


def test_noise_of_matched_pads(run_folder):
    values = figures(post("noise", run_folder))
    assert values == pytest.approx({"nf_low_db": 3.0, "nf_high_db": 6.0}, abs=1e-4)


def test_wakeup_of_first_order_loads(run_folder):
    values = figures(post("wakeup", run_folder))
    assert set(values) == {"settle_low_ns", "settle_high_ns", "power_low_mw", "power_high_mw",
                           "ic1_low_ma", "ic2_low_ma", "ic1_high_ma", "ic2_high_ma"}

    # low: 20 ns then 30 ns from 1 V, high: 25 ns then 10 ns from 2 V
    assert values["settle_low_ns"] == pytest.approx(30 * LN_3_PERCENT, abs=0.05)
    assert values["settle_high_ns"] == pytest.approx(25 * LN_3_PERCENT, abs=0.05)

    # a third load of 1 mA per volt with a 200 ns time constant is still rising
    still_rising = 200 / 20 * (math.exp(-330 / 200) - math.exp(-350 / 200))
    assert values["power_low_mw"] == pytest.approx(4 - still_rising, rel=1e-4)
    assert values["power_high_mw"] == pytest.approx(4 * (4 - still_rising), rel=1e-4)

    # settled currents: the supply over 1 kohm and 500 ohm, 1 V in the low state and 2 V in the high
    currents = {name: values[name] for name in ("ic1_low_ma", "ic2_low_ma", "ic1_high_ma", "ic2_high_ma")}
    assert currents == pytest.approx({"ic1_low_ma": 1.0, "ic2_low_ma": 2.0, "ic1_high_ma": 2.0,
                                      "ic2_high_ma": 4.0}, rel=1e-4)


def test_p1db_of_cubic_compressors(run_folder):
    values = figures(post("p1db", run_folder))
    expected = {}
    for state, a3 in (("low", 2.0), ("high", 4.0)):
        c = 0.75 * a3 / 4.0
        smallest = (0.02 / 2) ** 2
        drive = (1 - 10 ** -0.05 * (1 - c * smallest)) / c
        expected[f"ip1db_{state}_dbm"] = 10 * math.log10(4 * drive / 400 / 1e-3)
    ip1db = {name: values.pop(name) for name in expected}
    assert ip1db == pytest.approx(expected, abs=0.05)

    # only the -30 dBm step is at or under -20 dBm, where the output peaks at 4 x 10 mV
    assert values == pytest.approx({"vcb1_peak_low_v": 1.04, "vcb2_peak_low_v": 1.02,
                                    "vcb1_peak_high_v": 1.04, "vcb2_peak_high_v": 1.02},
                                   abs=1e-3)


def test_signoff_dir_is_preferred(run_folder, tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    assert figures(post("noise", empty, signoff_dir=run_folder))["nf_high_db"] == pytest.approx(6.0, abs=1e-4)
    result = post("noise", run_folder, signoff_dir=empty)
    assert result.returncode != 0
    assert "noise_low.txt" in result.stderr


# bad folders

def break_file(folder, name, change):
    path = folder / name
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(change(lines))


@pytest.mark.parametrize("bench, name", [
    ("sparam", "sp_high_lin.txt"),
    ("noise", "noise_high.txt"),
    ("noise", "noise_low.txt"),
    ("wakeup", "wake_high.txt"),
    ("wakeup", "wake_low.txt"),
])
def test_missing_file_fails(run_folder, bench, name):
    (run_folder / name).unlink()
    if bench == "sparam":
        (run_folder / "sp_high_log.txt").unlink()
    result = post(bench, run_folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_missing_p1db_state_fails(run_folder):
    for path in run_folder.glob("p1db_high_*.txt"):
        path.unlink()
    result = post("p1db", run_folder)
    assert result.returncode != 0
    assert "p1db_high_" in result.stderr


@pytest.mark.parametrize("bench, name, change", [
    ("sparam", "sp_low_lin.txt", lambda lines: ""),
    ("sparam", "sp_low_log.txt", lambda lines: "".join(lines[:1])),
    ("sparam", "sp_high_lin.txt", lambda lines: "".join(lines[:5] + [" 2.1e11 0.5\n"] + lines[6:])),
    ("noise", "noise_low.txt", lambda lines: "".join(lines).replace("inoise_spectrum", "inoise spectrum")),
    ("noise", "noise_high.txt", lambda lines: "".join(lines[:2] + [" 1.4e11 garbled\n"] + lines[3:])),
    ("wakeup", "wake_low.txt", lambda lines: "".join(lines[:9] + [" 1e-9 nan 1e-3 1e-3\n"] + lines[10:])),
    ("wakeup", "wake_high.txt", lambda lines: "".join(lines).replace("ic2", "ic3")),
    ("p1db", "p1db_low_3.txt", lambda lines: "".join(lines[:-1])[:-20] + "\n"),
    ("p1db", "p1db_high_9.txt", lambda lines: "".join(lines[1:])),
], ids=["empty", "header only", "short row", "bad header", "garbled number", "nan",
        "missing vector", "cut line", "no header"])
def test_garbled_file_fails(run_folder, bench, name, change):
    break_file(run_folder, name, change)
    result = post(bench, run_folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


def test_sparam_must_span_band(run_folder):
    (run_folder / "sp_low_log.txt").unlink()
    result = post("sparam", run_folder)
    assert result.returncode != 0
    assert "span" in result.stderr


def test_noise_centre_outside_data(run_folder):
    break_file(run_folder, "noise_high.txt", lambda lines: "".join(lines[:2]))
    result = post("noise", run_folder)
    assert result.returncode != 0
    assert "outside" in result.stderr


@pytest.mark.parametrize("vector", ["ic1", "ic2"])
def test_negative_current_fails(run_folder, vector):
    path = run_folder / "wake_low.txt"
    lines = path.read_text().splitlines()
    column = lines[0].split().index(vector)
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = repr(-float(fields[column]))
        rows.append(" ".join(fields))
    path.write_text("\n".join(lines[:1] + rows) + "\n")
    result = post("wakeup", run_folder)
    assert result.returncode != 0
    assert "not positive" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda lines: "".join(lines).replace("ic1", "ic"), "ic1"),
    (lambda lines: "".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 60e-9]),
     "too soon"),
], ids=["current missing", "record cut 10 ns after the edge"])
def test_wakeup_currents_need_whole_record(run_folder, change, message):
    break_file(run_folder, "wake_high.txt", change)
    result = post("wakeup", run_folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_p1db_without_compression_fails(run_folder):
    for path in run_folder.glob("p1db_low_*.txt"):
        if path.name not in ("p1db_low_0.txt", "p1db_low_1.txt"):
            path.unlink()
    result = post("p1db", run_folder)
    assert result.returncode != 0
    assert "falls only" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["nobench"], ["sparam", "noise"]])
def test_bad_arguments(tmp_path, arguments):
    result = run_module("lna.post", arguments, tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


@pytest.mark.parametrize("bench", ["sparam", "noise", "wakeup", "p1db"])
def test_empty_folder_fails(tmp_path, bench):
    result = post(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
