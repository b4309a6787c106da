# ==============================================================================
# results.py   Recorded sign-off figures and the datasheet plots
# ==============================================================================
# record reads the run folders that a signoff run or sim left and writes the
# tables under doc/results; plot draws the datasheet's pictures from those
# tables alone, so a plot can be redrawn without a simulation.

import argparse
import pathlib
import re
import sys

from geoar import plot, spice

RESULTS = spice.ROOT / "doc" / "results"
DC_TABLE = RESULTS / "dc_transfer.csv"
THRESHOLD_TABLE = RESULTS / "threshold_errors.csv"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
DC_FOLDER = re.compile(r"^(\w+?)_dc_input_(-?[0-9.]+)$")
SAMPLE_FOLDER = re.compile(r"^tt_sample_(\d+)$")


class ResultError(RuntimeError):
    pass


def figures(path):
    found = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def dc_rows(run):
    rows = []
    for folder in sorted((run / "spec" / "modulator_dc").glob("*")):
        match = DC_FOLDER.match(folder.name)
        if not match:
            continue
        found = figures(folder / "command.log")
        wanted = ("mean_code_lsb", "ideal_code_lsb", "model_mean_code_lsb", "auto_resets")
        if any(name not in found for name in wanted):
            raise ResultError("%s lacks one of %s" % (folder / "command.log", ", ".join(wanted)))
        rows.append((match.group(1), float(match.group(2))) + tuple(found[name] for name in wanted))
    if not rows:
        raise ResultError("no modulator_dc runs under %s" % run)
    return rows


def threshold_rows(run):
    rows = []
    for folder in (run / "spec" / "quantizer_offset").glob("tt_sample_*"):
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        found = figures(folder / "run.log")
        errors = [found.get("err%d_mv" % k) for k in range(10)]
        if None in errors:
            raise ResultError("%s lacks a threshold error" % (folder / "run.log"))
        rows.append([int(match.group(1))] + errors)
    if not rows:
        raise ResultError("no quantizer_offset samples under %s" % run)
    return sorted(rows)


def record(run, name):
    run = pathlib.Path(run)
    RESULTS.mkdir(parents=True, exist_ok=True)
    where = "/".join(run.resolve().parts[-3:])
    head = "# written by geoar/results.py from %s of the %s\n" % (where, name)

    lines = [head + "# mean 33-level code over 128 cycles, transistors with sc_integrator "
             "extracted; model on the same input and cycles",
             "corner,dc_input_fs,mean_code_lsb,ideal_code_lsb,model_mean_code_lsb,auto_resets"]
    lines += ["%s,%g,%.4f,%.4f,%.4f,%d" % row for row in dc_rows(run)]
    DC_TABLE.write_text("\n".join(lines) + "\n")

    lines = [head + "# threshold error of each comparator in mV, schematic with wire loads, "
             "fixed-seed mismatch at tt",
             "sample," + ",".join("err%d_mv" % k for k in range(10))]
    lines += [",".join([str(row[0])] + ["%.2f" % value for value in row[1:]])
              for row in threshold_rows(run)]
    THRESHOLD_TABLE.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def read_table(path):
    lines = [line for line in pathlib.Path(path).read_text().splitlines()
             if line and not line.startswith("#")]
    if len(lines) < 2:
        raise ResultError("%s holds no rows" % path)
    names = lines[0].split(",")
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(names):
            raise ResultError("%s: %r has %d cells, not %d" % (path, line, len(cells), len(names)))
        rows.append(dict(zip(names, cells)))
    return rows


def plot_dc(path):
    rows = read_table(DC_TABLE)
    chart = plot.Chart("Mean code error on transistors and the model",
                       "DC input (of full scale)", "mean code - ideal (LSB)", (-1, 1), (-0.5, 0.5))
    for corner in sorted({row["corner"] for row in rows}):
        points = sorted((float(row["dc_input_fs"]),
                         float(row["mean_code_lsb"]) - float(row["ideal_code_lsb"]))
                        for row in rows if row["corner"] == corner)
        chart.line([x for x, _ in points], [y for _, y in points], label=corner, markers=True)
    points = sorted((float(row["dc_input_fs"]),
                     float(row["model_mean_code_lsb"]) - float(row["ideal_code_lsb"]))
                    for row in rows if row["corner"] == "tt")
    chart.line([x for x, _ in points], [y for _, y in points], label="model, tt", dashed=True)
    chart.save(path)


def plot_thresholds(path):
    rows = read_table(THRESHOLD_TABLE)
    chart = plot.Chart("Threshold errors of %d mismatch samples, tt" % len(rows),
                       "comparator", "threshold error (mV)", (-0.5, 9.5), (-20, 20))
    for row in rows:
        chart.line(range(10), [float(row["err%d_mv" % k]) for k in range(10)], markers=True)
    chart.save(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="recorded figures and datasheet plots")
    parser.add_argument("action", choices=("record", "plot"))
    parser.add_argument("run", nargs="?", help="run folder of signoff (build/signoff/geoar)")
    parser.add_argument("--name", default="a signoff run", help="the run, for the tables' header")
    arguments = parser.parse_args(argv)
    if arguments.action == "record":
        if not arguments.run:
            parser.error("record needs the run folder")
        record(arguments.run, arguments.name)
    else:
        plot_dc(spice.ROOT / "doc" / "dc_transfer.png")
        plot_thresholds(spice.ROOT / "doc" / "threshold_errors.png")


if __name__ == "__main__":
    try:
        main()
    except (ResultError, plot.PlotError, OSError) as error:
        print("results failed: %s" % error, file=sys.stderr)
        sys.exit(1)
