# ==============================================================================
# measure.py   Codes, means and reset counts from transient data
# ==============================================================================

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, columns):
    """Reads ngspice wrdata output of `columns` vectors into (time, values).

    wrdata writes a time column before every vector, so a row holds
    2 * columns numbers.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError("cannot read %s: %s" % (path, error))
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementError("%s has shape %s, expected %d columns"
                               % (path, data.shape, 2 * columns))
    return data[:, 0], data[:, 1::2]


def sample(time, values, instants):
    """Values at each instant, taken from the last point at or before it."""
    time = np.asarray(time)
    instants = np.asarray(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasurementError("sample instants run past the simulated time")
    index = np.searchsorted(time, instants, side="right") - 1
    return np.asarray(values)[index]


def codes_from_bits(bits, vdd):
    """Offset-binary codes from bit voltages, MSB first in each row.

    A bit between 20% and 80% of vdd is undecided and fails the reading.
    """
    bits = np.atleast_2d(np.asarray(bits, dtype=float))
    level = bits / vdd
    if np.any((level > 0.2) & (level < 0.8)):
        raise MeasurementError("a code bit is between the logic levels")
    weights = 2 ** np.arange(bits.shape[1] - 1, -1, -1)
    return (level > 0.5).astype(int) @ weights


def mean_code_error(codes, dc_input, full_scale=16):
    """Mean of the 33-level code y = code - 16 against the ideal dc_input x 16."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise MeasurementError("no codes to average")
    if np.any((codes < 0) | (codes > 2 * full_scale)):
        raise MeasurementError("code outside 0..%d" % (2 * full_scale))
    mean = float(np.mean(codes)) - full_scale
    return mean, mean - dc_input * full_scale


def rising_edges(time, signal, threshold, after=None):
    """Number of rising crossings of threshold, counted after the given time."""
    time = np.asarray(time)
    signal = np.asarray(signal)
    if time.size != signal.size or time.size < 2:
        raise MeasurementError("signal and time differ in length or are empty")
    high = signal > threshold
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if after is not None:
        edges = edges[time[edges] > after]
    return int(edges.size)
