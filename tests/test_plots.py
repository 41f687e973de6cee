import math
import shutil

import pytest
from PIL import Image

from conftest import figures, run_module, simulate
from lna import plots
from lna.measure import MeasureError

EXTRACTED = "* The cells of bench sparam\n* lna_core, extracted by Magic\n.subckt lna_core in1 a\n.ends\n"
SCHEMATIC = "* The cells of bench sparam\n* lna_core\n.subckt lna_core in1 a\n.ends\n"
LN_3_PERCENT = math.log(1 / 0.03)


@pytest.mark.parametrize("first_lines, said", [(EXTRACTED, "extracted core"), (SCHEMATIC, "schematic")])
def test_netlist_of_a_run_folder(tmp_path, first_lines, said):
    (tmp_path / "cells.spice").write_text(first_lines)
    assert plots.netlist_of(tmp_path) == said


def test_netlist_of_a_folder_without_cells_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.netlist_of(tmp_path)


# run folders of the stand-in decks, one per corner

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    base = tmp_path_factory.mktemp("runs")
    decks = {"sparam": ["series_lc_sparam.cir"], "noise": ["pad_noise.cir"], "wakeup": ["rl_wake.cir"]}
    for bench, deck in decks.items():
        first = base / bench / "tt"
        first.mkdir(parents=True)
        simulate(first, deck)
        (first / "cells.spice").write_text(EXTRACTED)
        shutil.copytree(first, base / bench / "slow_hot")
    return base


@pytest.fixture
def runs(run_folder):
    return run_folder


def plot(kind, output, *folders):
    return run_module("lna.plots", [kind, str(output), *map(str, folders)], cwd=output.parent)


def check_png(path, *folders):
    image = Image.open(path)
    assert path.stat().st_size < 80_000
    assert image.info["dpi"] == pytest.approx((90, 90), abs=0.5)
    for folder in folders:
        assert str(folder) in image.info["Source"]


# closed forms of the stand-in circuits

def test_sparam_plot_of_series_resonators(runs):
    output = runs / "sparam.png"
    values = figures(plot("sparam", output, runs / "sparam" / "tt"))
    check_png(output, runs / "sparam" / "tt")

    # 110 ohm in the loop, so S21 is 100/110 at resonance and falls 3 dB where the
    # reactance is 110 ohm times sqrt(10**0.3 - 1)
    reactance = 110 * math.sqrt(10 ** 0.3 - 1)
    for state, centre, inductance in (("low", 125e9, 1e-9), ("high", 140e9, 0.5e-9)):
        root = math.sqrt(reactance ** 2 + 4 * inductance ** 2 * (2 * math.pi * centre) ** 2)
        lower = (root - reactance) / (4 * math.pi * inductance) / 1e9
        upper = (root + reactance) / (4 * math.pi * inductance) / 1e9
        assert values[f"tt_f_peak_{state}_ghz"] == centre / 1e9
        assert values[f"tt_s21_peak_{state}_db"] == pytest.approx(20 * math.log10(100 / 110), abs=1e-4)
        assert values[f"tt_s21_{state}_db"] == pytest.approx(20 * math.log10(100 / 110), abs=1e-4)
        assert values[f"tt_s11_{state}_db"] == pytest.approx(20 * math.log10(10 / 110), abs=1e-3)
        assert values[f"tt_band_3db_{state}_lower_ghz"] == pytest.approx(lower, abs=0.05)
        assert values[f"tt_band_3db_{state}_upper_ghz"] == pytest.approx(upper, abs=0.05)
        assert values[f"tt_bandwidth_3db_{state}_ghz"] == pytest.approx(
            reactance / (2 * math.pi * inductance) / 1e9, abs=0.1)


def test_noise_plot_of_matched_pads(runs):
    output = runs / "nf.png"
    folders = runs / "noise" / "tt", runs / "noise" / "slow_hot"
    values = figures(plot("noise", output, *folders))
    check_png(output, *folders)
    for corner in ("tt", "slow_hot"):
        for ghz in (120, 125, 130):
            assert values[f"{corner}_nf_low_{ghz}ghz_db"] == pytest.approx(3.0, abs=1e-4)
        for ghz in (135, 140, 145):
            assert values[f"{corner}_nf_high_{ghz}ghz_db"] == pytest.approx(6.0, abs=1e-4)


def test_wakeup_plot_of_first_order_loads(runs):
    output = runs / "wakeup.png"
    folders = runs / "wakeup" / "tt", runs / "wakeup" / "slow_hot"
    values = figures(plot("wakeup", output, *folders))
    check_png(output, *folders)

    # low: 1 mA in 20 ns and 2 mA in 30 ns, high: 2 mA in 25 ns and 4 mA in 10 ns
    assert values["tt_settle_low_ns"] == pytest.approx(30 * LN_3_PERCENT, abs=0.05)
    assert values["tt_settle_high_ns"] == pytest.approx(25 * LN_3_PERCENT, abs=0.05)
    assert values["slow_hot_ic1_low_ma"] == pytest.approx(1.0, rel=1e-4)
    assert values["slow_hot_ic2_low_ma"] == pytest.approx(2.0, rel=1e-4)
    assert values["tt_ic1_high_ma"] == pytest.approx(2.0, rel=1e-4)
    assert values["tt_ic2_high_ma"] == pytest.approx(4.0, rel=1e-4)


# bad runs draw nothing

def refused(result, output, said):
    assert result.returncode == 1
    assert result.stdout == ""
    assert said in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("kind, name", [
    ("sparam", "sp_high_lin.txt"),
    ("sparam", "cells.spice"),
    ("noise", "noise_low.txt"),
    ("wakeup", "wake_high.txt"),
])
def test_missing_file_fails(runs, kind, name):
    (runs / kind / "slow_hot" / name).unlink()
    output = runs / f"{kind}.png"
    folders = [runs / kind / "slow_hot"] if kind == "sparam" else [runs / kind / "tt", runs / kind / "slow_hot"]
    refused(plot(kind, output, *folders), output, name if name != "sp_high_lin.txt" else "sp_high_")


@pytest.mark.parametrize("kind, name, change", [
    ("sparam", "sp_low_lin.txt", lambda text: text.replace("e+10", "e+1O", 1)),
    ("noise", "noise_high.txt", lambda text: "\n".join(text.splitlines()[:3] + [" 1.3e11"])),
    ("wakeup", "wake_low.txt", lambda text: text.replace("ic2", "ic3")),
], ids=["bad number", "cut line", "missing vector"])
def test_garbled_file_fails(runs, kind, name, change):
    path = runs / kind / "tt" / name
    path.write_text(change(path.read_text()))
    output = runs / f"{kind}.png"
    folders = [runs / kind / "tt"] if kind == "sparam" else [runs / kind / "tt", runs / kind / "slow_hot"]
    refused(plot(kind, output, *folders), output, name)


def test_noise_must_span_the_plot(runs):
    path = runs / "noise" / "tt" / "noise_low.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    output = runs / "nf.png"
    refused(plot("noise", output, runs / "noise" / "tt", runs / "noise" / "slow_hot"), output, "span")


def test_runs_of_one_corner_fail(runs):
    output = runs / "nf.png"
    refused(plot("noise", output, runs / "noise" / "tt", runs / "noise" / "tt"), output, "one corner")


def test_runs_of_mixed_netlists_fail(runs):
    (runs / "noise" / "slow_hot" / "cells.spice").write_text(SCHEMATIC)
    output = runs / "nf.png"
    refused(plot("noise", output, runs / "noise" / "tt", runs / "noise" / "slow_hot"), output,
            "one netlist")


@pytest.mark.parametrize("arguments", [[], ["sparam", "out.png"], ["sparam", "out.png", "a", "b"],
                                       ["bode", "out.png", "a"]])
def test_bad_arguments(tmp_path, arguments):
    result = run_module("lna.plots", arguments, tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr
