# ==============================================================================
# tester.py   Production tester for the quantizer thresholds
# ==============================================================================
"""Production tester for the ten quantizer thresholds in test mode.

In test mode the chip brings out the raw thermometer code of the quantizer once
per clock cycle while the test pins are driven differentially about vcm
(tp = vcm + v/2, tn = vcm - v/2). The tester applies a coarse staircase over the
quantizer window, brackets each threshold from that capture, applies a fine
staircase of 0.5 mV steps across every bracket and 1 mV beyond it, and takes
each threshold as the midpoint between the last level with th_k = 0 and the
first with th_k = 1.

A capture is a list of levels (differential input in mV) and a list of codes,
one per clock cycle. A code is an integer whose bit k is th_k. In a capture file
each line holds one level and its code, written as ten characters of 0 and 1
with th9 first, so that the code reads as a binary number::

    # comments start with '#'
    -330.0  0000000000
    -30.0   0000011111

Each threshold is read from its own bit. A fine capture may hold codes that are
not thermometer codes (bubbles), and they are accepted as long as every bit,
with the levels in ascending order, stays low up to one point and high above
it. The threshold of that bit is then unambiguous. A bit that goes high and
then low again, or that differs between two equal levels, is rejected.
"""

import argparse
import math
import sys

import numpy as np

BITS = 10
FINE_STEP_MV = 0.5
FINE_MARGIN_MV = 1.0

# Two levels closer than this are taken as equal (mV).
LEVEL_TOLERANCE_MV = 1e-3


class CaptureError(ValueError):
    """A capture that cannot give a threshold."""


# ------------------------------------------------------------------------------
# Staircases
# ------------------------------------------------------------------------------

def coarse_staircase(low_mv=-330.0, high_mv=330.0, step_mv=10.0):
    """Levels from low_mv to high_mv inclusive, step_mv apart."""
    if not step_mv > 0:
        raise ValueError(f"coarse step must be positive, got {step_mv} mV")
    if not high_mv > low_mv:
        raise ValueError(f"coarse window is empty: {low_mv} to {high_mv} mV")
    count = int(math.floor((high_mv - low_mv) / step_mv + 1e-9)) + 1
    return [round(low_mv + i * step_mv, 6) for i in range(count)]


def fine_staircase(brackets, step_mv=FINE_STEP_MV, margin_mv=FINE_MARGIN_MV):
    """Ascending levels step_mv apart across every bracket and margin_mv beyond it.

    The margin keeps a threshold that sits on a bracket end inside the fine
    capture, since a comparator near its threshold need not decide the same
    way twice.
    """
    if not step_mv > 0:
        raise ValueError(f"fine step must be positive, got {step_mv} mV")
    if margin_mv < 0:
        raise ValueError(f"fine margin must not be negative, got {margin_mv} mV")
    levels = set()
    for low, high in brackets:
        low, high = low - margin_mv, high + margin_mv
        count = int(math.ceil((high - low) / step_mv - 1e-9)) + 1
        levels.update(round(low + i * step_mv, 6) for i in range(count))
    return sorted(levels)


# ------------------------------------------------------------------------------
# Checking a capture
# ------------------------------------------------------------------------------

def check_capture(levels, codes):
    """The capture as a float array of levels and an int array of codes."""
    levels = list(levels)
    codes = list(codes)
    if len(levels) != len(codes):
        raise CaptureError(f"capture has {len(levels)} levels but {len(codes)} codes")
    if not levels:
        raise CaptureError("capture is empty")
    values = []
    for index, level in enumerate(levels):
        try:
            value = float(level)
        except (TypeError, ValueError):
            raise CaptureError(f"level {index} ({level!r}) is not a number") from None
        if not math.isfinite(value):
            raise CaptureError(f"level {index} ({level!r}) is not finite")
        values.append(value)
    bits = []
    for index, code in enumerate(codes):
        if isinstance(code, str):
            code = parse_code(code, f"code {index}")
        elif isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise CaptureError(f"code {index} ({code!r}) is not an integer or a string of ten bits")
        elif not 0 <= code < 1 << BITS:
            raise CaptureError(f"code {index} ({code}) does not fit in ten bits")
        bits.append(int(code))
    return np.array(values), np.array(bits, dtype=np.int64)


def parse_code(text, where):
    """A code from its ten characters, th9 first."""
    if len(text) != BITS or set(text) - {"0", "1"}:
        raise CaptureError(f"{where}: code {text!r} is not ten bits of 0 and 1")
    return int(text, 2)


def format_code(code):
    return format(int(code), f"0{BITS}b")


def bit_column(codes, k):
    return (codes >> k) & 1


def _sorted_bit(levels, codes, k):
    """Levels in ascending order with bit k, and a check that equal levels agree."""
    order = np.argsort(levels, kind="stable")
    ordered = levels[order]
    bit = bit_column(codes, k)[order]
    same = np.abs(np.diff(ordered)) <= LEVEL_TOLERANCE_MV
    clash = same & (bit[1:] != bit[:-1])
    if clash.any():
        level = ordered[1:][clash][0]
        raise CaptureError(f"threshold {k} is ambiguous: th{k} is both 0 and 1 at {level:g} mV")
    return ordered, bit


# ------------------------------------------------------------------------------
# Brackets and thresholds
# ------------------------------------------------------------------------------

def find_brackets(levels, codes):
    """(low, high) in mV for each threshold, from a coarse capture.

    low is a level with th_k = 0 and high a level with th_k = 1, chosen so that
    every change of th_k in the capture lies between them.
    """
    levels, codes = check_capture(levels, codes)
    brackets = []
    for k in range(BITS):
        ordered, bit = _sorted_bit(levels, codes, k)
        _check_toggles(ordered, bit, k)
        first_high, last_low = _edges(bit)
        if first_high > last_low:
            brackets.append((float(ordered[last_low]), float(ordered[first_high])))
            continue

        # th_k changes more than once: widen the bracket to enclose all of it
        below, above = first_high - 1, last_low + 1
        if below < 0 or above >= len(bit):
            raise CaptureError(
                f"threshold {k} has no bracket: th{k} is already 1 at {ordered[first_high]:g} mV "
                f"and still 0 at {ordered[last_low]:g} mV, at the ends of the capture")
        brackets.append((float(ordered[below]), float(ordered[above])))
    return brackets


def recover_thresholds(levels, codes, resolution_mv=FINE_STEP_MV):
    """The ten thresholds in mV from a fine capture (or fine and coarse merged)."""
    levels, codes = check_capture(levels, codes)
    thresholds = []
    for k in range(BITS):
        ordered, bit = _sorted_bit(levels, codes, k)
        _check_toggles(ordered, bit, k)
        first_high, last_low = _edges(bit)
        if first_high < last_low:
            raise CaptureError(
                f"threshold {k} is ambiguous: th{k} is 1 at {ordered[first_high]:g} mV "
                f"but 0 again at {ordered[last_low]:g} mV")
        low, high = ordered[last_low], ordered[first_high]
        if high - low > resolution_mv + LEVEL_TOLERANCE_MV:
            raise CaptureError(
                f"threshold {k} is not resolved: th{k} changes between {low:g} and {high:g} mV, "
                f"more than {resolution_mv:g} mV apart (its fine bracket is missing)")
        thresholds.append(float(low + high) / 2)
    return thresholds


def _edges(bit):
    """Index of the first 1 and of the last 0 in a bit column."""
    return int(np.argmax(bit == 1)), len(bit) - 1 - int(np.argmax(bit[::-1] == 0))


def _check_toggles(ordered, bit, k):
    if not bit.any():
        raise CaptureError(f"th{k} never toggles: it is 0 from {ordered[0]:g} to {ordered[-1]:g} mV")
    if bit.all():
        raise CaptureError(f"th{k} never toggles: it is 1 from {ordered[0]:g} to {ordered[-1]:g} mV")


def find_thresholds(measure, coarse_levels=None, fine_step_mv=FINE_STEP_MV):
    """Run the whole test through measure(levels) -> codes, one code per level.

    Returns the thresholds and both captures as (levels, codes) pairs.
    """
    coarse = list(coarse_levels) if coarse_levels is not None else coarse_staircase()
    coarse_codes = list(measure(coarse))
    brackets = find_brackets(coarse, coarse_codes)
    fine = fine_staircase(brackets, fine_step_mv)
    fine_codes = list(measure(fine))
    thresholds = recover_thresholds(fine, fine_codes, fine_step_mv)
    return thresholds, (coarse, coarse_codes), (fine, fine_codes)


def threshold_errors(found, reference):
    """found - reference for each threshold, in the units given."""
    found, reference = list(found), list(reference)
    if len(found) != len(reference):
        raise ValueError(f"{len(found)} thresholds found but {len(reference)} reference values")
    if not found:
        raise ValueError("no thresholds to compare")
    return [float(a) - float(b) for a, b in zip(found, reference)]


def worst_error(found, reference):
    """(k, error) of the threshold farthest from its reference."""
    errors = threshold_errors(found, reference)
    k = max(range(len(errors)), key=lambda i: abs(errors[i]))
    return k, errors[k]


# ------------------------------------------------------------------------------
# Capture files
# ------------------------------------------------------------------------------

def read_capture(path):
    """(levels, codes) from a capture file."""
    levels, codes = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            where = f"{path}, line {number}"
            if len(fields) != 2:
                raise CaptureError(f"{where}: expected a level and a code, got {text!r}")
            try:
                level = float(fields[0])
            except ValueError:
                raise CaptureError(f"{where}: level {fields[0]!r} is not a number") from None
            if not math.isfinite(level):
                raise CaptureError(f"{where}: level {fields[0]!r} is not finite")
            levels.append(level)
            codes.append(parse_code(fields[1], where))
    if not levels:
        raise CaptureError(f"{path}: capture holds no levels")
    return levels, codes


def write_capture(path, levels, codes, comments=()):
    levels, codes = check_capture(levels, codes)
    with open(path, "w") as handle:
        for comment in comments:
            handle.write(f"# {comment}\n")
        handle.write("# level_mv  code (th9 ... th0)\n")
        for level, code in zip(levels, codes):
            handle.write(f"{level:10.3f}  {format_code(code)}\n")


# ------------------------------------------------------------------------------
# Transistor benches
# ------------------------------------------------------------------------------

def staircase_pwl(levels_mv, vcm, period_ns=31.25, start_ns=0.0, edge_ns=0.1, ramp_ns=0.0):
    """PWL points (time in s, volts) of tp and tn for a staircase.

    Level i is applied from start_ns + i * period_ns, reached edge_ns later, and
    held for the rest of that cycle. Before start_ns the pins sit at level 0.
    With ramp_ns, they rise from 0 V to level 0 over the first ramp_ns, as the
    supply does in the decks.
    """
    levels = [float(level) for level in levels_mv]
    if not levels:
        raise ValueError("staircase is empty")
    if not 0 < edge_ns < period_ns:
        raise ValueError(f"edge of {edge_ns} ns does not fit in a period of {period_ns} ns")
    if ramp_ns < 0 or (ramp_ns > 0 and ramp_ns >= start_ns):
        raise ValueError(f"ramp of {ramp_ns} ns must end before the first level at {start_ns} ns")
    positive, negative = [], []
    for i, level in enumerate(levels):
        volts = level * 1e-3
        begin = (start_ns + i * period_ns) * 1e-9
        if i == 0:
            if ramp_ns > 0:
                positive.append((0.0, 0.0))
                negative.append((0.0, 0.0))
            positive.append((ramp_ns * 1e-9, vcm + volts / 2))
            negative.append((ramp_ns * 1e-9, vcm - volts / 2))
            if begin <= 0:
                continue
        positive += [(begin, positive[-1][1]), (begin + edge_ns * 1e-9, vcm + volts / 2)]
        negative += [(begin, negative[-1][1]), (begin + edge_ns * 1e-9, vcm - volts / 2)]
    return positive, negative


def pwl_text(points, per_line=4):
    """The body of an ngspice pwl( ... ) source, with continuation lines."""
    pairs = [f"{time:.6e} {volts:.7f}" for time, volts in points]
    lines = ["  ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "\n+ ".join(lines)


def read_wrdata(path, period_ns, sample_ns, cycles, vdd):
    """Per-cycle codes from ngspice wrdata output of the ten bit voltages.

    The file holds th0 to th9 in that order, either as ten (time, value) column
    pairs or, with wr_singlescale, one time column and ten values; a header line
    of vector names is skipped. Bit k of cycle n is th_k at sample_ns +
    n * period_ns, and must lie below 0.3 vdd or above 0.7 vdd.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                if rows:
                    raise CaptureError(f"{path}, line {number}: not a row of numbers") from None
    if not rows:
        raise CaptureError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise CaptureError(f"{path}: rows have different numbers of columns")
    data = np.array(rows)
    if width == 2 * BITS:
        time = data[:, 0]
        values = data[:, 1::2]
    elif width == BITS + 1:
        time = data[:, 0]
        values = data[:, 1:]
    else:
        raise CaptureError(f"{path}: {width} columns, expected {2 * BITS} or {BITS + 1} for ten bits")
    if np.any(np.diff(time) < 0):
        raise CaptureError(f"{path}: time does not increase")

    codes = []
    for n in range(cycles):
        when = (sample_ns + n * period_ns) * 1e-9
        if not time[0] <= when <= time[-1]:
            raise CaptureError(f"{path}: cycle {n} is sampled at {when * 1e9:g} ns, outside the data")
        code = 0
        for k in range(BITS):
            volts = float(np.interp(when, time, values[:, k]))
            if volts > 0.7 * vdd:
                code |= 1 << k
            elif volts >= 0.3 * vdd:
                raise CaptureError(f"{path}: th{k} of cycle {n} reads {volts:.3f} V, neither low nor high")
        codes.append(code)
    return codes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Thresholds from test-mode capture files.")
    parser.add_argument("captures", nargs="+", help="capture files; their levels are merged")
    parser.add_argument("--brackets", action="store_true", help="print the brackets of a coarse capture")
    args = parser.parse_args(argv)
    levels, codes = [], []
    try:
        for path in args.captures:
            more_levels, more_codes = read_capture(path)
            levels += more_levels
            codes += more_codes
        if args.brackets:
            for k, (low, high) in enumerate(find_brackets(levels, codes)):
                print(f"bracket{k}_mv = {low:g} {high:g}")
        else:
            for k, value in enumerate(recover_thresholds(levels, codes)):
                print(f"threshold{k}_mv = {value:.3f}")
    except CaptureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
