import pytest

from lna import results
from lna.results import ResultsError

HEADER = "row,where,value,unit,netlist\n"
GAIN = {"name": "gain", "figure": "sparam.g", "min": 10, "unit": "dB", "about": "gain"}
NOISE = {"name": "nf", "figure": "noise.nf", "min": 0, "max": 9, "unit": "dB", "about": "noise"}


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("order", [(12.0, 9.5), (9.5, 12.0)])
def test_worst_of_a_minimum_row_in_both_orders(order):
    measured = [("tt", order[0], "schematic"), ("slow_hot", order[1], "schematic")]
    assert results.worst(GAIN, measured)[1] == 9.5


@pytest.mark.parametrize("order", [(6.0, 8.9), (8.9, 6.0)])
def test_worst_of_a_window_row_in_both_orders(order):
    measured = [("tt", order[0], "schematic"), ("fast_hot", order[1], "schematic")]
    assert results.worst(NOISE, measured)[1] == 8.9


@pytest.mark.parametrize("order", [(31.0, 51.0), (51.0, 31.0)])
def test_worst_under_a_maximum_with_a_zero_floor(order):
    settle = {"name": "settle", "min": 0, "max": 100, "unit": "ns", "about": "settling"}
    measured = [("fast_hot", order[0], "schematic"), ("slow_cold", order[1], "schematic")]
    assert results.worst(settle, measured)[1] == 51.0


@pytest.mark.parametrize("order", [(1.0, 1.55), (1.55, 1.0)])
def test_worst_of_a_true_window(order):
    window = {"name": "vce", "min": 0.9, "max": 1.6, "unit": "V", "about": "vce"}
    measured = [("slow_cold", order[0], "schematic"), ("fast_cold", order[1], "schematic")]
    assert results.worst(window, measured)[1] == 1.55


def test_margin_sign():
    assert results.margin(GAIN, 12.0) == pytest.approx(2.0)
    assert results.margin(GAIN, 8.0) == pytest.approx(-2.0)
    assert results.margin(NOISE, 9.5) == pytest.approx(-0.5)
    assert results.margin(NOISE, -1.0) == pytest.approx(-1.0)


def test_table_marks_a_miss(tmp_path):
    values = results.read_values(write(tmp_path, HEADER + "gain,tt,12.5,dB,schematic\n"
                                                          "gain,slow_hot,9.25,dB,schematic\n"))
    text = results.table([GAIN], values)
    assert "| gain | gain | at least 10 dB | 12.5 | 9.25 | slow_hot | schematic | missed |" in text


def test_unmeasured_row_is_said(tmp_path):
    values = results.read_values(write(tmp_path, HEADER + "gain,tt,12.5,dB,schematic\n"))
    assert "not measured" in results.table([GAIN, NOISE], values)


@pytest.mark.parametrize("text", ["", "row,value\ngain,1\n", HEADER,
                                  HEADER + "gain,tt,abc,dB,schematic\n",
                                  HEADER + "gain,tt,nan,dB,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ResultsError):
        results.read_values(write(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(ResultsError):
        results.read_values(tmp_path / "absent.csv")


def test_block_is_replaced_once():
    text = f"intro\n{results.START}\nold\n{results.END}\nrest\n"
    assert results.replace_block(text, "new") == f"intro\n{results.START}\nnew\n{results.END}\nrest\n"
    with pytest.raises(ResultsError):
        results.replace_block("no markers", "new")


@pytest.mark.parametrize("netlist, row, said", [
    ("schematic", GAIN, "schematic"), ("configured", GAIN, "extracted"),
    ("configured", {**GAIN, "figure": "model.gain_error_low_db"}, "model on the extracted core")])
def test_source_names_the_netlist(tmp_path, netlist, row, said):
    values = results.read_values(write(tmp_path, HEADER + f"gain,tt,12.5,dB,{netlist}\n"))
    assert f"| tt | {said} | met |" in results.table([row], values)


def test_unknown_netlist_fails(tmp_path):
    values = results.read_values(write(tmp_path, HEADER + "gain,tt,12.5,dB,drawn\n"))
    with pytest.raises(ResultsError, match="drawn"):
        results.table([GAIN], values)


# model against the testbenches

def model_log(low_wakeup=52.0, high_wakeup=53.0, estimate=60.0, extra=""):
    figures = {"model_nf_low_db": 8.25, "lna_nf_low_db": 8.5, "model_nf_high_db": 7.6,
               "lna_nf_high_db": 7.0, "wakeup_thermal_tau_ns": 5.21, "wakeup_estimate_ns": estimate,
               "lna_wakeup_low_ns": low_wakeup, "lna_wakeup_high_ns": high_wakeup}
    return "".join(f"{name} = {value:.6f}\n" for name, value in figures.items()) + extra


def model_folder(tmp_path, text_of=lambda corner: model_log()):
    for corner in results.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "command.log").write_text(text_of(corner))
    return tmp_path


def corner_line(table, corner):
    return next(line for line in table.splitlines() if line.startswith(f"| {corner} |"))


def test_comparison_lists_every_corner_with_its_figures(tmp_path):
    table = results.comparison(model_folder(tmp_path))
    line = corner_line(table, "slow_hot")
    assert "| 8.25 dB | 8.50 dB | 7.60 dB | 7.00 dB | 5.21 ns | 60.0 ns | 53.0 ns | +7.0 ns |" in line
    assert len([line for line in table.splitlines() if line.startswith("|")]) == 2 + len(results.CORNERS)
    assert table.endswith("lies over the testbench at every corner. It is a first-order figure, not a bound, "
                          "and the testbench figure is the one to design against.")


@pytest.mark.parametrize("short, said", [
    ({"fast_cold": 41.5}, "falls short of the testbench at fast_cold by 2.8 ns."),
    ({"tt": 43.6, "fast_cold": 41.5}, "falls short of the testbench at tt by 0.7 ns and fast_cold by 2.8 ns."),
    ({"fast_cold": 44.3}, "lies over the testbench at every corner."),
])
def test_comparison_names_the_corners_under_the_testbench(tmp_path, short, said):
    folder = model_folder(tmp_path, lambda corner: model_log(44.3, 44.0, short.get(corner, 60.0)))
    assert said in results.comparison(folder)


@pytest.mark.parametrize("low, high", [(70.0, 40.0), (40.0, 70.0)])
def test_comparison_takes_the_slower_state_in_both_orders(tmp_path, low, high):
    folder = model_folder(tmp_path, lambda corner: model_log(low, high, 58.0))
    assert corner_line(results.comparison(folder), "tt").endswith("| 58.0 ns | 70.0 ns | -12.0 ns |")


def test_comparison_without_a_corner_fails(tmp_path):
    folder = model_folder(tmp_path)
    (folder / "fast_hot" / "command.log").unlink()
    with pytest.raises(ResultsError, match="no such file"):
        results.comparison(folder)


@pytest.mark.parametrize("text", [model_log(extra="lna_wakeup_low_ns 12\n"),
                                  model_log(extra="wakeup_margin_ns = nan\n"),
                                  model_log().replace("lna_nf_high_db", "lna_nf_hi_db")])
def test_comparison_of_a_garbled_log_fails(tmp_path, text):
    folder = model_folder(tmp_path, lambda corner: text if corner == "slow_cold" else model_log())
    with pytest.raises(ResultsError):
        results.comparison(folder)
