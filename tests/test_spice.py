# ==============================================================================
# test_spice.py   Deck assembly of the command benches
# ==============================================================================

import pytest

from geoar import spice


def test_assemble_fills_placeholders(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\n.model m d_cosim(simulation=\"@LOGIC@\")\nlet x = @vp[dc]\n")
    deck = spice.assemble(template, "header.spice", "cells.spice", {"dc_input": 0.8},
                          {"LOGIC": "/lib/ctrl.so"})
    lines = deck.splitlines()
    assert lines[0] == "title line"
    assert lines[1:4] == [".include header.spice", ".include cells.spice", ".param dc_input = 0.8"]
    assert 'simulation="/lib/ctrl.so"' in deck
    assert "@vp[dc]" in deck


def test_assemble_rejects_unfilled_placeholder(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title line\nwrdata @OUT@ v(a)\n")
    with pytest.raises(spice.SimulationError, match="@OUT@"):
        spice.assemble(template, "h", "c", {}, {})


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER"):
        spice.corner_from_env()
