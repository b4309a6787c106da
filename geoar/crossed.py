# ==============================================================================
# crossed.py   Block benches at the crossed corners
# ==============================================================================

import argparse
import dataclasses
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from geoar.spice import ROOT

CONFIG = "tb/crossed.toml"
CORNERS = ("ff_hot_low", "ss_bcs_cold", "ff_wcs_cold", "ff_wcs_hot")
BENCHES = ("ota_fc", "ota_fc_loop", "ota_miller_loop", "ct_reset", "bias_startup", "comparator_speed",
           "rdac_step", "shift", "shift_history", "clip_levels", "quantizer_offset", "overrange",
           "model_sndr")
OUT = ROOT / "build" / "crossed"
MOST_JOBS = 8

STATUSES = ("met", "missed", "not measured", "measured")
FIGURE = re.compile(r"(\w+)=(\S+)")
NUMBER = r"-?\d+(?:\.\d*)?(?:e[-+]?\d+)?"
VALUE = re.compile(r"{0}(?:\.\.{0}(?:\(sigma {0}\))?)?".format(NUMBER), re.I)
ROW = re.compile(r"row (\w[\w.+-]*), ([a-z ]+?)(?: on the schematic)?: (.*)")
END = "Not a sign-off."


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    figures: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    seconds: float = 0.0
    code: int = 0
    failure: str = ""

    @property
    def result(self):
        if self.failure:
            return "failed: " + self.failure
        return "missed" if self.code else "ok"


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

def load_config(path):
    """Entries of a configuration and of every file that it includes."""
    entries = tomllib.loads((ROOT / path).read_text())
    included = entries.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, value in load_config(name).items():
            if isinstance(value, list):
                entries.setdefault(key, []).extend(value)
            else:
                entries.setdefault(key, value)
    return entries


def rows_of(config, bench):
    """(row, stretch) for every row on the bench that --samples 0 keeps."""
    return [(spec["name"], spec.get("stretch", False)) for spec in config.get("spec", [])
            if spec["figure"].split(".")[0] == bench and "samples" not in spec]


# ------------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------------

def parse(output, bench, corner, rows):
    """Figures and row verdicts that `signoff sim` printed for one bench and corner."""
    lines = output.splitlines()
    if not any(line.startswith(END) for line in lines):
        last = next((line for line in reversed(lines) if line.strip()), "no output")
        raise ValueError("signoff stopped early (%s)" % last.strip())

    label = re.compile(r"%s %s\b[^:]*: (.*)" % (re.escape(bench), re.escape(corner)))
    summaries = [match.group(1) for match in map(label.fullmatch, lines) if match]
    if not summaries:
        raise ValueError("no figures printed for %s at %s" % (bench, corner))

    figures = {}
    for summary in summaries:
        pieces = re.sub(r" and \d+ more$", "", summary).split(", ")
        found = [FIGURE.fullmatch(piece) for piece in pieces]
        if not all(found):
            raise ValueError("run failed: %s" % summary)
        for match in found:
            name, value = match.groups()
            if not VALUE.fullmatch(value):
                raise ValueError("%s printed no number (%s)" % (name, value))
            figures[name] = value

    verdicts = {}
    for match in filter(None, map(ROW.fullmatch, lines)):
        name, status, _ = match.groups()
        if status not in STATUSES:
            raise ValueError("row %s has an unknown verdict: %s" % (name, status))
        verdicts[name] = status
    missing = [name for name, _ in rows if name not in verdicts]
    if missing:
        raise ValueError("no verdict for %s" % ", ".join(missing))
    unmeasured = [name for name, status in verdicts.items() if status == "not measured"]
    if unmeasured:
        raise ValueError("%s not measured" % ", ".join(unmeasured))
    return figures, verdicts


def exit_mismatch(code, verdicts):
    """Failure text when signoff's exit code and its printed verdicts disagree."""
    if code != 0 and "missed" not in verdicts.values():
        return "signoff exited %d with no missed row printed" % code
    return ""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(bench, corner, rows):
    folder = OUT / bench / corner
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    run = Run(bench, corner)
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    run.seconds = time.monotonic() - start
    run.code = result.returncode

    # signoff empties the folder when it starts, so the log goes in afterwards
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(result.stdout)

    try:
        run.figures, run.verdicts = parse(result.stdout, bench, corner, rows)
        run.failure = exit_mismatch(result.returncode, run.verdicts)
    except ValueError as error:
        run.failure = str(error)
    return run


def table(runs, stretch_rows):
    def verdicts(run):
        return ", ".join("%s %s%s" % (name, status, " (stretch)" * (name in stretch_rows))
                         for name, status in run.verdicts.items()) or "-"

    lines = ["# Crossed corners", "",
             "Each block bench was run once, with the second integrator extracted as in "
             "signoff/geoar.toml and the other cells from their schematics, by `signoff sim %s BENCH "
             "--corner CORNER --samples 0 -j 1`. The figures and row verdicts are as signoff "
             "printed them, and the time is the wall time of the run." % CONFIG, "",
             "| bench | corner | figures | rows | time (s) | result |",
             "|---|---|---|---|---|---|"]
    for run in runs:
        figures = ", ".join("%s=%s" % pair for pair in run.figures.items()) or "-"
        lines.append("| %s | %s | %s | %s | %.0f | %s |" % (
            run.bench, run.corner, figures, verdicts(run), run.seconds,
            run.result.replace("|", "/")))
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m geoar.crossed")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error("--jobs takes 1 to %d" % MOST_JOBS)

    config = load_config(CONFIG)
    known = [corner["name"] for corner in config.get("corner", [])]
    absent = [name for name in CORNERS if name not in known]
    if absent:
        raise ValueError("%s has no corner %s" % (CONFIG, ", ".join(absent)))
    rows = {bench: rows_of(config, bench) for bench in BENCHES}
    stretch_rows = {name for entries in rows.values() for name, stretch in entries if stretch}

    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        runs = list(pool.map(lambda job: simulate(*job, rows[job[0]]), jobs))

    text = table(runs, stretch_rows)
    (OUT / "table.md").write_text(text)
    print(text, end="")
    bad = [run for run in runs if run.result != "ok"]
    if bad:
        print("%d of %d runs failed or missed a row" % (len(bad), len(runs)), file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as error:
        print("crossed failed: %s" % error, file=sys.stderr)
        sys.exit(1)
