import re
from pathlib import Path

import pytest

from lna import blocks, states
from lna.blocks import NetlistError

ROOT = Path(__file__).resolve().parent.parent


def corner(tmp_path):
    return blocks.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", None)


@pytest.mark.parametrize("bench", states.BENCHES)
def test_state_parameters_follow_the_header(tmp_path, bench):
    decks = {state: states.state_deck(bench, corner(tmp_path), state) for state in states.STATES}
    for state, text in decks.items():
        lines = text.splitlines()
        header = lines.index(f".include {tmp_path / 'header.spice'}")
        assert lines[header + 1] == states.STATES[state]
        # the deck's nominal parameters come first, so the header and the state override them
        nominal = next(index for index, line in enumerate(lines) if line.startswith(".param "))
        assert nominal < header
        assert "bandsel=0" in lines[nominal] and "hold=" in lines[nominal]
        assert re.search(r"\.csparam bandsel", text)
        assert f".include {tmp_path / 'cells.spice'}" in lines
    low, high = (decks[state].splitlines() for state in ("low", "high"))
    assert [a for a, b in zip(low, high) if a != b] == [states.STATES["low"]]


def test_deck_without_header_place_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "testbench", lambda bench, corner: "title\n.param vdd=2.5\n.end\n")
    with pytest.raises(NetlistError, match="header"):
        states.state_deck("p1db", corner(tmp_path), "low")


def test_missing_environment_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert states.main(["p1db"]) == 1
    assert states.main(["sparam"]) == 2
    assert states.main([]) == 2
