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


def cubic_gain_db(amplitude, a3):
    """Settled gain of the stand-in compressor for a source amplitude."""
    c = (1 + 0.75 * a3) / 4
    return 20 * math.log10(4 * (1 - c * (amplitude / 2) ** 2))


def cubic_peak(amplitude, a3):
    """Crest of the stand-in's output, cubic term included, with the bias settled."""
    drive = amplitude / 2
    return 4 * drive * (1 - 0.25 * drive ** 2) - a3 * drive ** 3


def source_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 400 / 1e-3)


def test_p1db_of_cubic_compressors(run_folder):
    values = figures(post("p1db", run_folder))
    levels = [0.02, 0.06, 0.6, 0.7, 0.8, 0.9, 1.0]
    for state, a3 in (("low", 2.0), ("high", 4.0)):
        # the settled gains, joined by straight lines as the testbench's levels are
        gains = [cubic_gain_db(amplitude, a3) for amplitude in levels]
        target = gains[0] - 1
        step = next(index for index, gain in enumerate(gains) if gain <= target)
        share = (gains[step - 1] - target) / (gains[step - 1] - gains[step])
        expected = source_dbm(levels[step - 1]) + share * (
            source_dbm(levels[step]) - source_dbm(levels[step - 1]))
        assert values[f"ip1db_{state}_dbm"] == pytest.approx(expected, abs=0.01)
        assert values[f"gain_{state}_db"] == pytest.approx(gains[0], abs=0.002)

        # the 0.06 level (-20.5 dbm) is the highest at or under -20 dbm
        crest = cubic_peak(0.06, a3)
        assert values[f"vce_ce1_peak_{state}_v"] == pytest.approx(1 + crest, abs=1e-3)
        assert values[f"vce_cb1_peak_{state}_v"] == pytest.approx(1.2 + 0.5 * crest, abs=1e-3)
        assert values[f"vce_ce2_peak_{state}_v"] == pytest.approx(1.4 + 0.25 * crest, abs=1e-3)
        assert values[f"vce_cb2_peak_{state}_v"] == pytest.approx(1.6 + 2 * crest, abs=1e-3)
        assert values[f"vce_switch_peak_{state}_v"] == pytest.approx(0.1 * 0.03, abs=1e-4)
    assert values["ip1db_low_dbm"] > values["ip1db_high_dbm"] + 1.5


def test_overload_of_cubic_compressors(run_folder):
    values = figures(post("overload", run_folder))
    for state, a3 in (("low", 2.0), ("high", 4.0)):
        crest = cubic_peak(0.5, a3)
        assert values[f"overload_input_{state}_dbm"] == pytest.approx(source_dbm(0.5), abs=0.01)
        assert values[f"overload_gain_{state}_db"] == pytest.approx(cubic_gain_db(0.5, a3), abs=0.01)
        assert values[f"vce_ce1_overload_{state}_v"] == pytest.approx(1 + crest, abs=2e-3)
        assert values[f"vce_cb1_overload_{state}_v"] == pytest.approx(1.2 + 0.5 * crest, abs=2e-3)
        assert values[f"vce_ce2_overload_{state}_v"] == pytest.approx(1.4 + 0.25 * crest, abs=2e-3)
        assert values[f"vce_cb2_overload_{state}_v"] == pytest.approx(1.6 + 2 * crest, abs=4e-3)
        assert values[f"vce_overload_{state}_v"] == values[f"vce_cb2_overload_{state}_v"]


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


@pytest.mark.parametrize("bench, name", [("p1db", "p1db_high.txt"), ("p1db", "p1db_low.txt"),
                                         ("overload", "overload_high.txt")])
def test_missing_tone_record_fails(run_folder, bench, name):
    (run_folder / name).unlink()
    result = post(bench, run_folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert name in result.stderr


@pytest.mark.parametrize("bench, name, change", [
    ("sparam", "sp_low_lin.txt", lambda lines: ""),
    ("sparam", "sp_low_log.txt", lambda lines: "".join(lines[:1])),
    ("sparam", "sp_high_lin.txt", lambda lines: "".join(lines[:5] + [" 2.1e11 0.5\n"] + lines[6:])),
    ("noise", "noise_low.txt", lambda lines: "".join(lines).replace("inoise_spectrum", "inoise spectrum")),
    ("noise", "noise_high.txt", lambda lines: "".join(lines[:2] + [" 1.4e11 garbled\n"] + lines[3:])),
    ("wakeup", "wake_low.txt", lambda lines: "".join(lines[:9] + [" 1e-9 nan 1e-3 1e-3\n"] + lines[10:])),
    ("wakeup", "wake_high.txt", lambda lines: "".join(lines).replace("ic2", "ic3")),
    ("p1db", "p1db_low.txt", lambda lines: "".join(lines[:-1])[:-20] + "\n"),
    ("p1db", "p1db_high.txt", lambda lines: "".join(lines[1:])),
    ("overload", "overload_low.txt", lambda lines: "".join(lines).replace("vce_cb2", "vce_cb")),
], ids=["empty", "header only", "short row", "bad header", "garbled number", "nan",
        "missing vector", "cut line", "no header", "vector renamed"])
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


def keep_before(folder, name, seconds):
    break_file(folder, name, lambda lines: "".join(
        lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < seconds]))


def test_p1db_without_compression_fails(run_folder):
    # cut at 6.3 ns, the third level (0.6, 0.5 dB into compression) is held for 1.55 ns
    keep_before(run_folder, "p1db_low.txt", 6.3e-9)
    result = post("p1db", run_folder)
    assert result.returncode != 0
    assert "falls only" in result.stderr


def test_p1db_level_cut_short_is_not_read(run_folder):
    full = figures(post("p1db", run_folder))

    # the last level held for 1 ns is taken for a ramp, and the high state compresses before it
    keep_before(run_folder, "p1db_high.txt", 14.75e-9)
    assert figures(post("p1db", run_folder))["ip1db_high_dbm"] == pytest.approx(full["ip1db_high_dbm"])

    keep_before(run_folder, "p1db_high.txt", 2.4e-9)
    result = post("p1db", run_folder)
    assert result.returncode != 0
    assert "needs two or more" in result.stderr


def test_p1db_needs_a_level_at_the_vce_input(run_folder):
    # without the -30 and -20.5 dbm levels the first level read is 0.6, over -20 dbm, and the
    # high state still compresses 1 dB from there
    path = run_folder / "p1db_high.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) > 4.5e-9]))
    result = post("p1db", run_folder)
    assert result.returncode != 0
    assert "no level at -20" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["nobench"], ["sparam", "noise"]])
def test_bad_arguments(tmp_path, arguments):
    result = run_module("lna.post", arguments, tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


@pytest.mark.parametrize("bench", ["sparam", "noise", "wakeup", "p1db", "overload"])
def test_empty_folder_fails(tmp_path, bench):
    result = post(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
