# ==============================================================================
# test_sndr_sweep.py   Peak and overload picks of geoar.sndr_sweep
# ==============================================================================

import json

import pytest

from geoar import model, sndr_sweep

LEVELS = [-60.0, -40.0, -30.0, -20.0, -10.0, -6.0, -4.0, -2.0, 0.0]


def curve(offset=80.0, drops=None):
    drops = drops or {}
    return [level + offset - drops.get(level, 0.0) for level in LEVELS]


def test_overload_where_sndr_leaves_the_trend():
    # at -4 dBFS 5 dB below the trend still counts, 7 dB at -2 does not
    sndrs = curve(drops={-4.0: 5.0, -2.0: 7.0, 0.0: 40.0})
    peak, peak_level, overload, offset = sndr_sweep.overload(LEVELS, sndrs, [0] * len(LEVELS))
    assert offset == pytest.approx(80.0)
    assert overload == -4.0
    assert peak == pytest.approx(74.0)
    assert peak_level == -6.0


def test_order_of_the_levels_does_not_matter():
    sndrs = curve(drops={-2.0: 7.0, 0.0: 40.0})
    forward = sndr_sweep.overload(LEVELS, sndrs, [0] * len(LEVELS))
    backward = sndr_sweep.overload(LEVELS[::-1], sndrs[::-1], [0] * len(LEVELS))
    assert forward == backward
    assert forward[2] == -4.0


def test_auto_reset_ends_the_range():
    resets = [0] * len(LEVELS)
    resets[LEVELS.index(-6.0)] = 1
    _, _, overload, _ = sndr_sweep.overload(LEVELS, curve(), resets)
    assert overload == -10.0


def test_failed_level_ends_the_range():
    sndrs = curve()
    sndrs[LEVELS.index(-2.0)] = None
    peak, peak_level, overload, _ = sndr_sweep.overload(LEVELS, sndrs, [0] * len(LEVELS))
    assert overload == -4.0
    assert (peak, peak_level) == (pytest.approx(80.0), 0.0)


def test_too_few_low_levels_fail():
    levels = [-10.0, -6.0, -2.0, 0.0]
    with pytest.raises(sndr_sweep.SweepError):
        sndr_sweep.overload(levels, [70.0, 74.0, 78.0, 80.0], [0] * 4)
    with pytest.raises(sndr_sweep.SweepError):
        sndr_sweep.overload(LEVELS, [None] * len(LEVELS), [0] * len(LEVELS))


def test_load_rejects_incomplete_parameters(tmp_path):
    path = tmp_path / "params.json"
    values = dict(model.IDEAL)
    values["gain_fc_db"] = 70.0
    values["gain_miller_db"] = 80.0
    path.write_text(json.dumps({"corner": "tt", "seed": 1, "values": values}))
    assert sndr_sweep.load(path)[1:] == ("tt", 1)
    del values["dac_delay"]
    path.write_text(json.dumps({"corner": "tt", "seed": 1, "values": values}))
    with pytest.raises(sndr_sweep.SweepError):
        sndr_sweep.load(path)
    path.write_text("{not json")
    with pytest.raises(sndr_sweep.SweepError):
        sndr_sweep.load(path)
    with pytest.raises(sndr_sweep.SweepError):
        sndr_sweep.load(tmp_path / "missing.json")
