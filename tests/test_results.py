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
