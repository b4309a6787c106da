# ==============================================================================
# test_clip_levels.py   Parsing and choice of the integrator swings
# ==============================================================================

import pytest

from geoar import clip_levels

LINE = ("clip_levels ss_cold: v1_a=0.098536, v1_b=0.1981, v1_lsb_mv=12.445, "
        "v1_clip_pos_lsb=85.29, v1_clip_neg_lsb=84.376, v2_clip_pos_d=18.127, "
        "v2_clip_neg_d=18.12")


def test_parse_known_line():
    figures = clip_levels.parse("noise\n" + LINE + "\nNot a sign-off.", "ss_cold")
    assert figures["v1_clip_pos_lsb"] == pytest.approx(85.29)
    assert figures["v2_clip_neg_d"] == pytest.approx(18.12)


def test_smaller_v1_and_larger_v2_in_both_orders():
    first = {"v1_clip_pos_lsb": 70.0, "v1_clip_neg_lsb": 80.0,
             "v2_clip_pos_d": 18.0, "v2_clip_neg_d": 22.0}
    second = {"v1_clip_pos_lsb": 80.0, "v1_clip_neg_lsb": 70.0,
              "v2_clip_pos_d": 22.0, "v2_clip_neg_d": 18.0}
    assert clip_levels.levels(first) == (70.0, 22.0)
    assert clip_levels.levels(second) == (70.0, 22.0)


def test_other_corner_fails():
    with pytest.raises(ValueError):
        clip_levels.parse(LINE, "ff_cold")


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        clip_levels.parse(LINE.replace("v2_clip_neg_d=18.12", ""), "ss_cold")


def test_garbled_swing_fails():
    with pytest.raises(ValueError):
        clip_levels.parse(LINE.replace("v1_clip_neg_lsb=84.376", "v1_clip_neg_lsb=-84.376"),
                          "ss_cold")
