# ==============================================================================
# shift_history.py   Shift error after a code of the same sign
# ==============================================================================
# Reads the samples of tb/shift_history.sp. The steps judged are one position
# from v2 near zero, each right after a three-position step of the same sign,
# where charge left on the shift rails from the last transfer shows. The steps
# after a code of the other sign are printed beside them.

import sys

from geoar import shift

SAMPLES = "shift_history_samples.txt"

INSTANTS = range(13, 28)

# The transfer into instant 15 is the last quiet one before the steps, and 25
# to 27 are quiet after them.
BEFORE = (14, 15)
AFTER = (25, 27)

# (name, instant, p) of the steps judged
SAME_SIGN = [
    ("down1_after_down3", 18, -1),
    ("up1_after_up3",     23,  1),
]

# steps after a code of the other sign, printed only
OTHER_SIGN = [
    ("up1_after_down1",   19,  1),
    ("down1_after_up1",   24, -1),
]


def figures(v2, step):
    before = shift.drift(v2, BEFORE)
    same = shift.ratios(v2, step, before, SAME_SIGN)
    other = shift.ratios(v2, step, before, OTHER_SIGN)
    result = {
        "error_pct":       shift.worst_pct(same),
        "error_other_pct": shift.worst_pct(other),
        "drift_mv":        1e3 * before,
        "drift_after_mv":  1e3 * shift.drift(v2, AFTER),
    }
    for name, ratio in same + other:
        result["ratio_" + name] = ratio
    return result


def main(argv):
    v2, step = shift.read(shift.run_folder(argv) / SAMPLES, INSTANTS)
    for name, value in figures(v2, step).items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except shift.ShiftError as error:
        print("shift_history failed: %s" % error, file=sys.stderr)
        sys.exit(1)
