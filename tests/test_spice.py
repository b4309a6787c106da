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


def test_run_twice_retries_a_small_step_once(monkeypatch, capsys):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        if len(decks) == 1:
            raise spice.StepTooSmall("deck.log: timestep too small")
        return "done"

    monkeypatch.setattr(spice, "run", run)
    assert spice.run_twice("title\n.tran 2n {tstop}\n.end\n", "folder", "deck") == "done"
    assert decks[1] == "title\n.tran %s {tstop}\n.end\n" % spice.RETRY_STEP
    assert "run again" in capsys.readouterr().out


def test_run_twice_fails_on_a_second_stop(monkeypatch):
    def run(text, folder, name):
        raise spice.StepTooSmall("deck.log: timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.StepTooSmall):
        spice.run_twice("title\n.tran 2n {tstop}\n", "folder", "deck")


@pytest.mark.parametrize("error, tran", [
    (spice.SimulationError("deck.log: error on line 3"), ".tran 2n {tstop}"),
    (spice.StepTooSmall("deck.log: timestep too small"), ".tran 1n {tstop}"),
])
def test_run_twice_runs_once_otherwise(monkeypatch, error, tran):
    calls = []

    def run(text, folder, name):
        calls.append(text)
        raise error

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(type(error)):
        spice.run_twice("title\n%s\n" % tran, "folder", "deck")
    assert len(calls) == 1
