import pytest

from lna import plots
from lna.measure import MeasureError


@pytest.mark.parametrize("first_lines, said", [
    ("* The cells of bench sparam\n* lna_core, extracted by Magic\n", "extracted core"),
    ("* The cells of bench sparam\n* lna_core\n", "schematic")])
def test_netlist_of_a_run_folder(tmp_path, first_lines, said):
    (tmp_path / "cells.spice").write_text(first_lines + ".subckt lna_core in1 a\n.ends\n")
    assert plots.netlist_of(tmp_path) == said


def test_netlist_of_a_folder_without_cells_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.netlist_of(tmp_path)
