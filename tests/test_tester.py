# ==============================================================================
# test_tester.py   Tests of the production threshold tester
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from geoar import tester
from geoar.tester import CaptureError

CASES = Path(__file__).parent / "cases"

IDEAL_MV = [(2 * k - 9) * 30.0 for k in range(10)]
KNOWN_MV = [-266.8, -214.7, -148.9, -90.3, -24.2, 27.4, 90.9, 144.7, 212.2, 268.6]


def model(thresholds):
    def measure(levels):
        return [sum(1 << k for k, value in enumerate(thresholds) if level > value) for level in levels]
    return measure


def recovered(*names):
    levels, codes = [], []
    for name in names:
        more_levels, more_codes = tester.read_capture(CASES / name)
        levels += more_levels
        codes += more_codes
    return tester.recover_thresholds(levels, codes)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_model_capture_gives_known_thresholds():
    found = recovered("known_fine.txt")
    assert found == pytest.approx(KNOWN_MV, abs=0.25)


def test_descending_capture_gives_the_same_thresholds():
    assert recovered("known_fine_descending.txt") == recovered("known_fine.txt")


def test_coarse_and_fine_merged_give_the_same_thresholds():
    assert recovered("known_coarse.txt", "known_fine.txt") == recovered("known_fine.txt")


def test_brackets_enclose_each_threshold():
    brackets = tester.find_brackets(*tester.read_capture(CASES / "known_coarse.txt"))
    for (low, high), value in zip(brackets, KNOWN_MV):
        assert low < value < high
        assert high - low == pytest.approx(10.0)


def test_whole_run_recovers_offsets_with_their_sign():
    offsets = [3.0, -3.0, 1.5, -0.7, 4.2, -4.2, 0.0, 2.6, -5.1, 0.9]
    thresholds = [ideal + offset for ideal, offset in zip(IDEAL_MV, offsets)]
    found, coarse, fine = tester.find_thresholds(model(thresholds))
    errors = tester.threshold_errors(found, IDEAL_MV)
    assert errors == pytest.approx(offsets, abs=0.25)
    assert len(coarse[0]) == 67
    assert all(b - a == pytest.approx(0.5) for a, b in zip(fine[0], fine[0][1:]) if b - a < 5)


@pytest.mark.parametrize("first, second", [(12.3, 8.1), (8.1, 12.3)])
def test_crossed_neighbours_in_both_orders(first, second):
    thresholds = list(IDEAL_MV)
    thresholds[4], thresholds[5] = first, second
    found, _, _ = tester.find_thresholds(model(thresholds))
    assert found[4] == pytest.approx(first, abs=0.25)
    assert found[5] == pytest.approx(second, abs=0.25)


def test_bubbles_are_tolerated_when_each_bit_is_monotonic():
    levels, codes = tester.read_capture(CASES / "bubble_fine.txt")
    thermometer = {(1 << n) - 1 for n in range(11)}
    assert any(code not in thermometer for code in codes)
    found = tester.recover_thresholds(levels, codes)
    assert found[4] == pytest.approx(12.3, abs=0.25)
    assert found[5] == pytest.approx(8.1, abs=0.25)


@pytest.mark.parametrize("errors, worst", [([0.2, -1.5, 0.7], (1, -1.5)), ([0.2, 0.7, -1.5], (2, -1.5)),
                                           ([1.1, -0.4, 0.3], (0, 1.1)), ([0.3, -0.4, 1.1], (2, 1.1))])
def test_worst_error_picks_the_largest_magnitude(errors, worst):
    reference = [10.0, 20.0, 30.0]
    found = [value + error for value, error in zip(reference, errors)]
    k, error = tester.worst_error(found, reference)
    assert k == worst[0]
    assert error == pytest.approx(worst[1])


# ------------------------------------------------------------------------------
# Transistor captures
# ------------------------------------------------------------------------------

def test_transistor_capture_shows_the_bench_offset():
    plain = recovered("transistor_offset_0mv_fine.txt")
    offset = recovered("transistor_offset_3mv_fine.txt")
    assert tester.threshold_errors(offset, plain) == pytest.approx([3.0] * 10, abs=0.5)


def test_transistor_capture_is_near_the_ideal_thresholds():
    plain = recovered("transistor_offset_0mv_fine.txt")
    assert plain == pytest.approx(IDEAL_MV, abs=2.0)


# ------------------------------------------------------------------------------
# Garbled captures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("garbled_short_code.txt", "line 23: code '000000011' is not ten bits"),
    ("garbled_level.txt", "line 33: level '-30.0x' is not a number"),
    ("garbled_fields.txt", "line 43: expected a level and a code"),
])
def test_unreadable_lines_are_named(name, message):
    with pytest.raises(CaptureError, match=message):
        tester.read_capture(CASES / name)


def test_stuck_bit_fails():
    with pytest.raises(CaptureError, match="th3 never toggles"):
        tester.find_brackets(*tester.read_capture(CASES / "garbled_stuck_bit.txt"))


def test_missing_bracket_fails():
    with pytest.raises(CaptureError, match="threshold 7 is not resolved"):
        recovered("garbled_missing_bracket.txt")


def test_bit_that_returns_low_fails():
    with pytest.raises(CaptureError, match="threshold 6 is ambiguous"):
        recovered("garbled_ambiguous.txt")


def test_conflicting_equal_levels_fail():
    levels, codes = tester.read_capture(CASES / "known_fine.txt")
    codes.append(codes[levels.index(-24.0)] & ~(1 << 4))
    levels.append(-24.0)
    with pytest.raises(CaptureError, match="threshold 4 is ambiguous: th4 is both 0 and 1 at -24 mV"):
        tester.recover_thresholds(levels, codes)


def test_lists_of_different_lengths_fail():
    with pytest.raises(CaptureError, match="3 levels but 2 codes"):
        tester.recover_thresholds([0.0, 1.0, 2.0], [0, 1])


@pytest.mark.parametrize("levels, codes, message", [
    ([0.0, "x"], [0, 1], r"level 1 \('x'\) is not a number"),
    ([0.0, 1.0], [0, 1 << 10], "code 1 .* does not fit in ten bits"),
    ([0.0, 1.0], [0, "01"], "code 1: code '01' is not ten bits"),
    ([], [], "capture is empty"),
])
def test_garbled_lists_fail(levels, codes, message):
    with pytest.raises(CaptureError, match=message):
        tester.recover_thresholds(levels, codes)


def test_empty_and_missing_files_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing here\n")
    with pytest.raises(CaptureError, match="holds no levels"):
        tester.read_capture(empty)
    with pytest.raises(FileNotFoundError):
        tester.read_capture(tmp_path / "absent.txt")


def test_command_line_reports_a_garbled_file(capsys):
    assert tester.main([str(CASES / "garbled_stuck_bit.txt"), "--brackets"]) == 1
    assert "th3 never toggles" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Staircases and bench files
# ------------------------------------------------------------------------------

def test_coarse_staircase_spans_the_window():
    levels = tester.coarse_staircase()
    assert levels[0] == -330.0 and levels[-1] == 330.0 and len(levels) == 67


def test_fine_staircase_covers_brackets_with_margin():
    levels = tester.fine_staircase([(10.0, 20.0), (-40.0, -30.0)])
    assert levels[0] == -41.0 and levels[-1] == 21.0
    assert 15.25 not in levels and 15.5 in levels
    assert len(levels) == 2 * 25


def test_pwl_puts_half_the_level_on_each_pin():
    vcm = 0.6
    tp, tn = tester.staircase_pwl([0.0, 20.0, -10.0], vcm, period_ns=31.25, start_ns=5.0, edge_ns=0.1)
    times = [point[0] for point in tp]
    assert all(b > a for a, b in zip(times, times[1:]))

    def value(points, when_ns):
        return np.interp(when_ns * 1e-9, [p[0] for p in points], [p[1] for p in points])

    for cycle, level in enumerate([0.0, 20.0, -10.0]):
        when = 5.0 + cycle * 31.25 + 15.0
        assert value(tp, when) - value(tn, when) == pytest.approx(level * 1e-3)
        assert value(tp, when) + value(tn, when) == pytest.approx(2 * vcm)
    assert value(tp, 36.25) == pytest.approx(vcm)
    assert value(tp, 36.35) == pytest.approx(vcm + 0.010)
    assert "\n+ " in tester.pwl_text(tp, per_line=2)



def test_pwl_ramps_the_pins_with_the_supply():
    vcm = 0.6
    tp, tn = tester.staircase_pwl([30.0, -10.0], vcm, period_ns=31.25, start_ns=100.0,
                                  edge_ns=0.1, ramp_ns=50.0)
    assert tp[0] == (0.0, 0.0) and tn[0] == (0.0, 0.0)
    times = [point[0] for point in tp]
    assert all(b > a for a, b in zip(times, times[1:]))

    def value(points, when_ns):
        return np.interp(when_ns * 1e-9, [p[0] for p in points], [p[1] for p in points])

    assert value(tp, 25.0) == pytest.approx((vcm + 0.015) / 2)
    assert value(tp, 60.0) - value(tn, 60.0) == pytest.approx(0.030)
    assert value(tp, 145.0) - value(tn, 145.0) == pytest.approx(-0.010)


def test_pwl_refuses_a_ramp_past_the_first_level():
    with pytest.raises(ValueError):
        tester.staircase_pwl([0.0], 0.6, start_ns=40.0, ramp_ns=50.0)
    with pytest.raises(ValueError):
        tester.staircase_pwl([0.0], 0.6, start_ns=40.0, ramp_ns=-1.0)

def write_wrdata(path, codes, single_scale, vdd=1.2, period_ns=31.25, low=0.0):
    rows = []
    for n, code in enumerate(codes):
        for when in (n * period_ns + 1.0, (n + 1) * period_ns - 1.0):
            bits = [low if not code >> k & 1 else vdd for k in range(10)]
            rows.append((when * 1e-9, bits))
    with open(path, "w") as handle:
        for when, bits in rows:
            if single_scale:
                handle.write(" ".join(f"{x:.6e}" for x in [when, *bits]) + "\n")
            else:
                handle.write(" ".join(f"{when:.6e} {bit:.6e}" for bit in bits) + "\n")


@pytest.mark.parametrize("single_scale", [False, True])
def test_wrdata_codes_keep_their_bit_order(tmp_path, single_scale):
    codes = [0b0000000001, 0b1000000000, 0b0000011111, 0]
    path = tmp_path / "bits.txt"
    write_wrdata(path, codes, single_scale)
    assert tester.read_wrdata(path, 31.25, 20.0, len(codes), 1.2) == codes


def test_wrdata_undecided_bit_fails(tmp_path):
    path = tmp_path / "bits.txt"
    write_wrdata(path, [0, 1], False, low=0.6)
    with pytest.raises(CaptureError, match="th0 of cycle 0 reads 0.600 V, neither low nor high"):
        tester.read_wrdata(path, 31.25, 20.0, 2, 1.2)


def test_wrdata_short_record_fails(tmp_path):
    path = tmp_path / "bits.txt"
    write_wrdata(path, [0, 1], False)
    with pytest.raises(CaptureError, match="cycle 2 is sampled at 82.5 ns, outside the data"):
        tester.read_wrdata(path, 31.25, 20.0, 3, 1.2)
