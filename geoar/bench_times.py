# ==============================================================================
# bench_times.py   Wall time of every bench run of a signoff report
# ==============================================================================
# signoff writes a run's deck or command line first and its log last, so the
# time between the two files is the run's wall time.

import json
import pathlib
import sys

STARTS = ("run.sp", "command.log.cmd")
ENDS = ("run.log", "command.log")


def run_seconds(folder):
    folder = pathlib.Path(folder)
    for start, end in zip(STARTS, ENDS):
        first, last = folder / start, folder / end
        if first.is_file() and last.is_file():
            return last.stat().st_mtime - first.stat().st_mtime
    return None


def bench_times(spec_folder):
    """{bench: [(run, seconds)]} for every run folder under spec_folder."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError("no run folders in %s" % spec_folder)
    times = {}
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(run)
            if seconds is None:
                raise FileNotFoundError("run %s has no deck and log pair" % run)
            times.setdefault(bench.name, []).append((run.name, seconds))
    return times


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m geoar.bench_times build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    report = pathlib.Path(argv[1])
    json.loads(report.read_text())
    times = bench_times(report.parent / "spec")
    print("%-20s %5s %10s %10s" % ("bench", "runs", "longest_s", "total_s"))
    for bench, runs in times.items():
        seconds = [value for _, value in runs]
        print("%-20s %5d %10.0f %10.0f" % (bench, len(runs), max(seconds), sum(seconds)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError) as error:
        print("bench_times failed: %s" % error, file=sys.stderr)
        sys.exit(1)
