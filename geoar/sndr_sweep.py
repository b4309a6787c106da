# ==============================================================================
# sndr_sweep.py   SNDR of the model against input level
# ==============================================================================

import argparse
import json
import sys

import numpy as np

from geoar import model, plot, spectrum, spice
from geoar.model_sndr import SAMPLES, SETTLE, TONE, LEVEL_DBFS, amplitude

LEVELS = [float(level) for level in range(-80, -10, 2)] + [-10 + 0.5 * k for k in range(21)]
TREND_BELOW = -20.0                # dBFS, levels that set the trend
TREND_POINTS = 3
DROP = 6.0                         # dB below the trend

RUN_FOLDER = "build/signoff/geoar.sim.model_sndr/spec/model_sndr/{corner}"


class SweepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------

def overload(levels, sndrs, resets):
    """Peak SNDR, its level, the overload level and the trend offset.

    The trend is SNDR = level + offset, the offset being the median over the
    levels below TREND_BELOW. Going up in level, the overload level is the last
    one before the SNDR falls DROP below the trend, fails, or an auto-reset
    fires. sndrs holds None where a level failed.
    """
    order = np.argsort(levels)
    levels = [float(levels[k]) for k in order]
    sndrs = [sndrs[k] for k in order]
    resets = [resets[k] for k in order]
    measured = [(level, value) for level, value in zip(levels, sndrs) if value is not None]
    if not measured:
        raise SweepError("no level was measured")

    low = [value - level for level, value in measured if level < TREND_BELOW]
    if len(low) < TREND_POINTS:
        raise SweepError("fewer than %d levels below %g dBFS set the trend" % (TREND_POINTS, TREND_BELOW))
    offset = float(np.median(low))

    last = None
    for level, value, fired in zip(levels, sndrs, resets):
        if value is None or fired or value < level + offset - DROP:
            break
        last = level
    if last is None:
        raise SweepError("the lowest level is already overloaded")

    peak_level, peak = max(measured, key=lambda pair: pair[1])
    return peak, peak_level, last, offset


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def load(path):
    try:
        record = json.loads(open(path).read())
        values = record["values"]
        corner = str(record["corner"])
        seed = int(record["seed"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SweepError("cannot read parameters from %s: %s" % (path, error))
    missing = [name for name in model.NAMES if name not in values]
    if missing:
        raise SweepError("%s lacks %s" % (path, ", ".join(missing)))
    return values, corner, seed


def sweep(binary, values, folder, seed):
    """Rows of (level, signal, sndr, resets, status) and the spectrum at -6 dBFS."""
    tone_bin = spectrum.coherent_bin(TONE, SAMPLES)
    rows, shown = [], None
    for level in LEVELS:
        codes, resets = model.run(binary, values, folder, SAMPLES, SETTLE, seed=seed,
                                  amplitude=amplitude(level), tone_bin=tone_bin)
        try:
            result = spectrum.sndr(codes, SAMPLES, tone_bin)
        except spectrum.SpectrumError as error:
            rows.append((level, None, None, resets, "failed: %s" % error))
            continue
        rows.append((level, result.signal_dbfs, result.sndr_db, resets, "ok"))
        if level == LEVEL_DBFS:
            shown = result
    return rows, shown


# ------------------------------------------------------------------------------
# Records and plots
# ------------------------------------------------------------------------------

def write_csv(path, rows, source, corner, summary):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# written by geoar/sndr_sweep.py (make sndr-sweep)",
             "# SNDR of the model against input level, corner %s, parameters from %s" % (corner, source),
             "# %d samples, 100 kHz tone, 500 kHz band" % SAMPLES,
             "level_dbfs,signal_dbfs,sndr_db,auto_resets,status"]
    for level, signal, sndr, resets, status in rows:
        lines.append("%.1f,%s,%s,%d,%s" % (level, "" if signal is None else "%.3f" % signal,
                                            "" if sndr is None else "%.2f" % sndr, resets, status))
    lines += ["# %s = %s" % pair for pair in summary]
    path.write_text("\n".join(lines) + "\n")


def peak_hold(frequencies, power, points=600):
    """Largest power in each of points log-spaced groups, for a small plot."""
    edges = np.logspace(np.log10(frequencies[1]), np.log10(frequencies[-1]), points + 1)
    index = np.searchsorted(frequencies, edges)
    x, y = [], []
    for start, stop in zip(index[:-1], index[1:]):
        if stop > start:
            k = start + int(np.argmax(power[start:stop]))
            x.append(float(frequencies[k]))
            y.append(float(power[k]))
    return x, y


def plot_level(path, rows, corner, offset, overload_level):
    measured = [(level, sndr) for level, _, sndr, _, _ in rows if sndr is not None]
    chart = plot.Chart("SNDR of the model against input level, %s" % corner,
                       "input level (dBFS)", "SNDR (dB)", (-80, 0), (-20, 100))
    chart.line([level for level, _ in measured], [sndr for _, sndr in measured],
               label="model, 500 kHz band", markers=True)
    chart.line([-80, 0], [-80 + offset, offset], label="trend", dashed=True)
    chart.line([overload_level, overload_level], [-20, 100], label="overload %.1f dBFS" % overload_level)
    chart.save(path)


def plot_spectrum(path, result, corner):
    x, y = peak_hold(result.frequencies, result.power_dbfs)
    chart = plot.Chart("Model spectrum at %.1f dBFS, %s, SNDR %.1f dB" % (LEVEL_DBFS, corner, result.sndr_db),
                       "frequency (Hz)", "power (dBFS)", (1e3, 16e6), (-160, 0), log_x=True)
    chart.line(x, y, label="peak of each group of bins")
    chart.line([spectrum.BAND, spectrum.BAND], [-160, 0], label="band edge")
    chart.save(path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model against input level")
    parser.add_argument("params", nargs="?", help="params.json of a model_sndr run")
    parser.add_argument("--corner", default="tt", help="corner of the default params.json")
    arguments = parser.parse_args(argv)

    source = arguments.params or str(spice.ROOT / RUN_FOLDER.format(corner=arguments.corner) / "params.json")
    values, corner, seed = load(source)
    folder = spice.ROOT / "build" / "sndr_sweep" / corner
    binary = model.build(folder)
    rows, shown = sweep(binary, values, folder, seed)
    if shown is None:
        raise SweepError("no spectrum at %g dBFS" % LEVEL_DBFS)

    peak, peak_level, overload_level, offset = overload(
        [row[0] for row in rows], [row[2] for row in rows], [row[3] for row in rows])
    failed = sum(1 for row in rows if row[2] is None)
    summary = [("peak_sndr_db", "%.2f" % peak), ("peak_level_dbfs", "%.1f" % peak_level),
               ("overload_dbfs", "%.1f" % overload_level), ("trend_offset_db", "%.2f" % offset),
               ("failed_levels", "%d" % failed)]

    write_csv(spice.ROOT / "doc" / "results" / ("sndr_sweep_%s.csv" % corner), rows, source, corner, summary)
    plot_level(spice.ROOT / "doc" / "sndr_vs_level.png", rows, corner, offset, overload_level)
    plot_spectrum(spice.ROOT / "doc" / "spectrum.png", shown, corner)
    for level, _, sndr, resets, status in rows:
        print("%6.1f dBFS  %s  %d auto-resets  %s" % (level, "%7.2f dB" % sndr if sndr is not None else "   --   ",
                                                      resets, status))
    for name, value in summary:
        print("%s = %s" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (SweepError, model.ModelError, plot.PlotError, spectrum.SpectrumError) as error:
        print("sndr_sweep failed: %s" % error, file=sys.stderr)
        sys.exit(1)
