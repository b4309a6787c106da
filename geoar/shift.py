# ==============================================================================
# shift.py   Shift error of the second integrator from v2 samples
# ==============================================================================

import math
import os
import pathlib
import re
import sys

SAMPLES = "shift_samples.txt"

INSTANTS = range(7, 25)

# An offset of ota_fc or of the switch charge moves v2 by the same amount in
# every transfer, because the integrator of the bench is open. Only the quiet
# transfers before the steps measure it, since a residue of the steps still
# settles in the cycles after them. The transfer into instant 8 still carries
# the release from reset, 0.5 to 0.9 mV off the later quiet transfers at tt and
# ss_hot, so the drift is taken from the transfer into instant 9 alone. The
# resets before the second and third pair only keep v2 in the window; each of
# those pairs starts two transfers after its release.
BEFORE = (8, 9)
AFTER = (22, 24)

# shift code p of each stepped transfer, in the order of the pattern
STEPS = [
    ("up1",   10,  1),
    ("down1", 11, -1),
    ("up2",   15,  2),
    ("down2", 16, -2),
    ("up3",   20,  3),
    ("down3", 21, -3),
]

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class ShiftError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def parse(text, source="samples", instants=INSTANTS):
    """(v2 by comparator instant, quantizer step D), both in volts."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise ShiftError("%s line %d is not 'name = number': %r" % (source, number, line))
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise ShiftError("%s line %d holds no number: %r" % (source, number, line))
        if not math.isfinite(value):
            raise ShiftError("%s gives %s = %s" % (source, name, value))
        if name in values:
            raise ShiftError("%s gives %s twice" % (source, name))
        values[name] = value

    wanted = ["v2_%d" % n for n in instants] + ["step"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ShiftError("%s lacks %s" % (source, ", ".join(missing)))
    unknown = sorted(set(values) - set(wanted))
    if unknown:
        raise ShiftError("%s gives unknown %s" % (source, ", ".join(unknown)))
    if values["step"] <= 0:
        raise ShiftError("%s gives a quantizer step of %g V" % (source, values["step"]))
    return {n: values["v2_%d" % n] for n in instants}, values["step"]


def read(path, instants=INSTANTS):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ShiftError("cannot read %s: %s" % (path, error))
    return parse(text, str(path), instants)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def drift(v2, span):
    """Mean change of v2 per transfer between two instants."""
    first, last = span
    return (v2[last] - v2[first]) / (last - first)


def ratios(v2, step, offset, steps=STEPS):
    """Each step of v2, less the offset per transfer, against -2 D p."""
    return [(name, -(v2[n] - v2[n - 1] - offset) / (2 * step * p)) for name, n, p in steps]


def worst_pct(found):
    return 100 * max(abs(ratio - 1) for _, ratio in found)


def figures(v2, step):
    before = drift(v2, BEFORE)
    found = ratios(v2, step, before)
    result = {
        "error_pct":      worst_pct(found),
        "ratio_mean":     sum(ratio for _, ratio in found) / len(found),
        "drift_mv":       1e3 * before,
        "drift_after_mv": 1e3 * drift(v2, AFTER),
        "error_raw_pct":  worst_pct(ratios(v2, step, 0.0)),
    }
    for name, ratio in found:
        result["ratio_" + name] = ratio
    return result


def run_folder(argv):
    if len(argv) > 1:
        return pathlib.Path(argv[1])
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    raise ShiftError("no run folder: SIGNOFF_DIR unset and none given")


def main(argv):
    v2, step = read(run_folder(argv) / SAMPLES)
    for name, value in figures(v2, step).items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ShiftError as error:
        print("shift failed: %s" % error, file=sys.stderr)
        sys.exit(1)
