# ==============================================================================
# test_params.py   Figures and decks of the model's block runs
# ==============================================================================

import re

import pytest

from geoar import params


def corner(tmp_path, vdd=1.08):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* bias\n.subckt bias vdd vss ib_mil ib_fc\n.ends\n"
                       "* sc_integrator, extracted by Magic\n.subckt sc_integrator v1p\n.ends\n")
    return {"header": tmp_path / "header.spice", "netlist": netlist, "dir": tmp_path,
            "vdd": vdd, "corner": "ss_cold"}


def test_figures_read_echo_lines():
    log = "Note: gmin\ngain_db = 72.5\nerr3_mv = -1.25\nleak_pct = \nratio_mean = 0.9971\n"
    found = params.figures(log)
    assert found == {"gain_db": 72.5, "err3_mv": -1.25, "ratio_mean": 0.9971}


def test_netlist_views(tmp_path):
    cells, extracted = params.netlist_cells(corner(tmp_path)["netlist"])
    assert cells == {"bias", "sc_integrator"}
    assert extracted == {"sc_integrator"}


def test_deck_drops_supplied_cells_and_sets_supply(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "TB", tmp_path)
    (tmp_path / "probe.sp").write_text(
        "probe   title\n.include $ROOT/spice/bias.sp\n.include $ROOT/spice/ladder.sp\n"
        ".param vdd = 1.2\n.control\nop\n.endc\n")
    where = corner(tmp_path)
    deck = params.deck_text("probe", where, {"bias"})
    lines = deck.splitlines()
    assert lines[0] == "probe   title"
    assert not any(line.endswith("spice/bias.sp") for line in lines)
    assert any(line.endswith("spice/ladder.sp") for line in lines)
    assert lines[-2:] == [".param vdd=1.08", ".end"]


def test_deck_without_control_section_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(params, "TB", tmp_path)
    (tmp_path / "probe.sp").write_text("probe   title\nr1 a 0 1k\n.end\n")
    with pytest.raises(params.ParameterError, match="control"):
        params.deck_text("probe", corner(tmp_path), set())


def test_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(params.spice, "run", lambda *args: "gain_db = 70\n")
    monkeypatch.setattr(params, "deck_text", lambda *args: "deck")
    with pytest.raises(params.ParameterError, match="leak_pct"):
        params.run_deck("ota_miller_loop", corner(tmp_path), set(), ["leak_pct"])


def test_nan_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(params.spice, "run", lambda *args: "gain_db = nan\n")
    monkeypatch.setattr(params, "deck_text", lambda *args: "deck")
    with pytest.raises(params.ParameterError, match="gain_db"):
        params.run_deck("ota_fc", corner(tmp_path), set(), ["gain_db"])


def test_netlist_without_cells_fails(tmp_path):
    with pytest.raises(params.ParameterError, match="lacks"):
        params.corner_parameters(corner(tmp_path))


def shift_samples(step_ratio):
    codes = {n: p for _, n, p in params.shift.STEPS}
    v2, lines = 0.01, []
    for n in params.shift.INSTANTS:
        v2 += -0.12 * codes.get(n, 0) * step_ratio - 0.2e-3
        lines.append("v2_%d = %.9e" % (n, v2))
    return "\n".join(lines + ["step = 0.06"]) + "\n"


def test_shift_ratio_from_the_samples_file(tmp_path, monkeypatch):
    def run(text, folder, name):
        (folder / "shift_samples.txt").write_text(shift_samples(0.99))
        return "v2_7 = 0.01\n"

    monkeypatch.setattr(params.spice, "run", run)
    monkeypatch.setattr(params, "deck_text", lambda *args: "deck")
    (tmp_path / "params").mkdir()
    assert params.shift_ratio(corner(tmp_path), set()) == pytest.approx(0.99)


def test_shift_ratio_ignores_an_older_file(tmp_path, monkeypatch):
    (tmp_path / "params").mkdir()
    (tmp_path / "params" / "shift_samples.txt").write_text(shift_samples(1.0))
    monkeypatch.setattr(params.spice, "run", lambda *args: "step = 0.06\n")
    monkeypatch.setattr(params, "deck_text", lambda *args: "deck")
    with pytest.raises(params.shift.ShiftError, match="cannot read"):
        params.shift_ratio(corner(tmp_path), set())


# ------------------------------------------------------------------------------
# Block runs made once a corner
# ------------------------------------------------------------------------------

def cached_corner(tmp_path, monkeypatch, dc_input="-0.7"):
    monkeypatch.setattr(params, "CACHE", tmp_path / "cache")
    where = corner(tmp_path)
    where["dir"] = tmp_path / ("run" + dc_input)
    where["header"] = tmp_path / ("header" + dc_input)
    where["header"].write_text("* tt dc_input=%s\n.temp 27\n.param dc_input=%s\n"
                               % (dc_input, dc_input))
    return where


def test_second_run_reads_the_first(tmp_path, monkeypatch):
    made = []

    def compute(where):
        made.append(where["dir"])
        return {"shift_ratio": 1.0012, "thresholds_d": [0.5, -0.25]}, {"shift_ratio": "tb"}

    first = params.cached_parameters(cached_corner(tmp_path, monkeypatch), compute)
    second = params.cached_parameters(cached_corner(tmp_path, monkeypatch, "0.8"), compute)
    assert made == [tmp_path / "run-0.7"]
    assert first == second
    assert second[0] == {"shift_ratio": 1.0012, "thresholds_d": [0.5, -0.25]}
    assert second[2] == str(tmp_path / "run-0.7")


def counting(made):
    """A stand-in for the block runs that counts its calls in made."""
    def compute(where):
        made.append(1)
        return {"leak_pct": 0.2}, {}
    return compute


def test_other_netlist_or_header_runs_again(tmp_path, monkeypatch):
    made = []
    compute = counting(made)
    where = cached_corner(tmp_path, monkeypatch)
    params.cached_parameters(where, compute)
    where["netlist"].write_text(where["netlist"].read_text() + "rload v1p 0 1k\n")
    params.cached_parameters(where, compute)
    where["header"].write_text(where["header"].read_text() + ".temp -40\n")
    params.cached_parameters(where, compute)
    assert len(made) == 3


def test_comment_lines_do_not_count(tmp_path, monkeypatch):
    made = []
    compute = counting(made)
    where = cached_corner(tmp_path, monkeypatch)
    where["netlist"].write_text("* The cells of bench modulator_dc\n"
                                + where["netlist"].read_text())
    params.cached_parameters(where, compute)
    where["netlist"].write_text(where["netlist"].read_text().replace(
        "bench modulator_dc", "bench model_sndr"))
    where["header"].write_text(where["header"].read_text().replace("* tt dc_input=-0.7", "* tt"))
    params.cached_parameters(where, compute)
    assert len(made) == 1


def test_failed_block_runs_leave_nothing(tmp_path, monkeypatch):
    def compute(where):
        raise params.ParameterError("ota_fc printed no gain_db")

    where = cached_corner(tmp_path, monkeypatch)
    with pytest.raises(params.ParameterError):
        params.cached_parameters(where, compute)
    assert list((tmp_path / "cache").glob("*.json")) == []


def test_no_block_deck_reads_dc_input():
    source = (params.spice.ROOT / "geoar" / "params.py").read_text()
    called = set(re.findall(r'run_deck(?:\(|, )"(\w+)"', source))
    assert called == set(params.DECKS)
    for name in params.DECKS:
        assert "dc_input" not in (params.TB / (name + ".sp")).read_text()


def test_one_failed_block_deck_fails_the_corner(tmp_path, monkeypatch):
    where = corner(tmp_path)
    where["netlist"].write_text("".join(".subckt %s a\n.ends\n" % cell for cell in (
        "bias", "ota_miller", "ct_integrator", "rdac", "ota_fc", "sc_cmfb", "sc_integrator",
        "ladder", "comparator", "quantizer", "clockgen", "test_mux")))
    ran = []

    def run_deck(name, where, cells, wanted):
        ran.append(name)
        if name == "model_swing":
            raise params.ParameterError("model_swing printed no v2_clip_d")
        return {key: 1.0 for key in wanted}

    monkeypatch.setattr(params, "run_deck", run_deck)
    monkeypatch.setattr(params, "shift_ratio", lambda *args: 1.0)
    with pytest.raises(params.ParameterError, match="v2_clip_d"):
        params.corner_parameters(where)
    assert sorted(ran) == sorted(name for name in params.DECKS if name != "shift")
