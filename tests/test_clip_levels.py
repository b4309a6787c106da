# ==============================================================================
# test_clip_levels.py   Parsing and choice of the loop's levels
# ==============================================================================

import pytest

from geoar import clip_levels

LINE = ("clip_levels ss_cold: v1_a=0.098536, v1_b=0.1981, v1_lsb_mv=12.445, "
        "v1_clip_pos_lsb=85.29, v1_clip_neg_lsb=84.376, v2_clip_pos_d=18.127, "
        "v2_clip_neg_d=18.12")
TRIP_LINE = "overrange ss_cold: d_mv=59.97, resets=2, over_fire_d=11.2, over_hold_d=10.8"


def swings(text=LINE):
    return clip_levels.parse(text, "clip_levels", "ss_cold", clip_levels.SWINGS)


def test_parse_known_line():
    figures = swings("noise\n" + LINE + "\nNot a sign-off.")
    assert figures["v1_clip_pos_lsb"] == pytest.approx(85.29)
    assert figures["v2_clip_neg_d"] == pytest.approx(18.12)


def test_smaller_v1_larger_v2_and_mid_trip_in_both_orders():
    trip = {"over_fire_d": 11.2, "over_hold_d": 10.8}
    first = {"v1_clip_pos_lsb": 70.0, "v1_clip_neg_lsb": 80.0,
             "v2_clip_pos_d": 18.0, "v2_clip_neg_d": 22.0}
    second = {"v1_clip_pos_lsb": 80.0, "v1_clip_neg_lsb": 70.0,
              "v2_clip_pos_d": 22.0, "v2_clip_neg_d": 18.0}
    assert clip_levels.levels(first, trip) == pytest.approx((70.0, 22.0, 11.0))
    assert clip_levels.levels(second, trip) == pytest.approx((70.0, 22.0, 11.0))


def test_trip_from_its_own_line():
    trip = clip_levels.parse(TRIP_LINE, "overrange", "ss_cold", clip_levels.TRIP)
    assert trip == {"over_fire_d": 11.2, "over_hold_d": 10.8}


def test_trip_that_acted_below_what_it_left_fails():
    swing = swings()
    with pytest.raises(ValueError):
        clip_levels.levels(swing, {"over_fire_d": 9.0, "over_hold_d": 10.0})


def test_other_corner_fails():
    with pytest.raises(ValueError):
        clip_levels.parse(LINE, "clip_levels", "ff_cold", clip_levels.SWINGS)


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        swings(LINE.replace("v2_clip_neg_d=18.12", ""))


def test_garbled_swing_fails():
    with pytest.raises(ValueError):
        swings(LINE.replace("v1_clip_neg_lsb=84.376", "v1_clip_neg_lsb=-84.376"))


def test_trips_of_both_polarities_may_overlap_by_less_than_a_step():
    trip = {"over_fire_d": 10.98, "over_hold_d": 11.02}
    assert clip_levels.levels(swings(), trip)[2] == pytest.approx(11.0)

