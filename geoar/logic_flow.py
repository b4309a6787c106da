# ==============================================================================
# logic_flow.py   Routed geoar_ctrl through OpenROAD, slack and violations
# ==============================================================================
# The stock OpenROAD flow is run afresh in build/flow up to the final GDS,
# which the platform's KLayout deck then checks. Slack is read from
# flow/corner_report.tcl, which times the routed, extracted design at each
# corner with the SDC's derate.

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = pathlib.Path("ihp-sg13g2") / "geoar_ctrl" / "base"

CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"-early": 0.95, "-late": 1.05}
DECK = pathlib.Path("platforms") / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not pathlib.Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    return pathlib.Path(home)


def run_flow(work=WORK):
    home = flow_home()
    for tool in ("openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError("%s not found" % tool)

    work = pathlib.Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"

    command = ["make", "-C", str(home), "DESIGN_CONFIG=%s" % CONFIG,
               "WORK_HOME=%s" % work, "NUM_CORES=%d" % CORES, "finish"]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError("flow exited with %d, see %s" % (result.returncode, log))
    return work


def run_drc(work, density):
    """The platform's KLayout deck on the final GDS, on one thread.

    With density False the deck leaves out its density and fill-coverage
    rules, which judge a whole chip after its fill rather than a block.
    """
    gds = pathlib.Path(work) / "results" / STAGE / "6_final.gds"
    if not gds.is_file():
        raise FlowError("final GDS %s is missing" % gds)
    name = "6_drc_full" if density else "6_drc"
    report = pathlib.Path(work) / "reports" / STAGE / (name + ".lyrdb")
    log = pathlib.Path(work) / "logs" / STAGE / (name + ".log")
    command = ["klayout", "-b", "-rd", "in_gds=%s" % gds, "-rd", "report_file=%s" % report,
               "-rd", "threads=1", "-rd", "densityRules=%s" % ("true" if density else "false"),
               "-r", str(flow_home() / DECK)]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError("KLayout DRC exited with %d, see %s" % (result.returncode, log))
    return report


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("report %s is missing" % path)
    return path.read_text()


def parse_corner_slack(text):
    """{(corner, check): (worst_ns, tns_ns)} from 6_corner_slack.rpt."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["corner", "check", "worst_ns", "tns_ns"]:
        raise FlowError("corner slack report has no header")
    slack = {}
    for line in lines[1:]:
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s*", line)
        if not match:
            raise FlowError("unreadable corner slack line: %r" % line)
        key = (match.group(1), match.group(2))
        if key in slack:
            raise FlowError("corner slack line repeated: %r" % line)
        slack[key] = (float(match.group(3)), float(match.group(4)))
    missing = [key for key in ((c, k) for c in CORNERS for k in CHECKS) if key not in slack]
    if missing:
        raise FlowError("corner slack report lacks %s" % ", ".join("%s %s" % key for key in missing))
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)][0] for corner in CORNERS)


def check_derate(sdc_text):
    """The final SDC must still carry the 5% derate, early and late."""
    found = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        for flag in DERATES:
            if flag in words:
                found.setdefault(flag, []).append(float(words[-1]))
    for flag, factor in DERATES.items():
        factors = found.get(flag, [])
        if not factors or any(abs(value - factor) > 1e-6 for value in factors):
            raise FlowError("final SDC lacks set_timing_derate %s %g" % (flag, factor))


def parse_route_log(text):
    """Violations after the last detailed-route pass and the antenna check.

    The router's report file is left empty when it is clean, so its log is
    read instead.
    """
    route = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", text)
    if not route:
        raise FlowError("route log has no violation count")
    if not nets or not pins:
        raise FlowError("route log has no antenna check")
    return int(route[-1]), int(nets[-1]) + int(pins[-1])


def parse_lyrdb(text):
    """Markers in a KLayout report database, which must list its rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError("unreadable DRC report: %s" % error)
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise FlowError("DRC report has no rules or no marker list")
    return len(items.findall("item"))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def figures(work=WORK):
    reports = pathlib.Path(work) / "reports" / STAGE
    results = pathlib.Path(work) / "results" / STAGE
    logs = pathlib.Path(work) / "logs" / STAGE

    check_derate(read(results / "6_final.sdc"))
    slack = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    route, antennas = parse_route_log(read(logs / "5_2_route.log"))
    drc = parse_lyrdb(read(reports / "6_drc.lyrdb"))
    drc_full = parse_lyrdb(read(reports / "6_drc_full.lyrdb"))

    values = {}
    for corner in CORNERS:
        for check in CHECKS:
            values["%s_slack_%s_ns" % (check, corner)] = slack[(corner, check)][0]
    values["setup_slack_ns"] = worst_slack(slack, "setup")
    values["hold_slack_ns"] = worst_slack(slack, "hold")
    values["route_drc"] = route
    values["antenna_violations"] = antennas
    values["klayout_drc"] = drc
    values["density_markers"] = drc_full - drc
    values["route_violations"] = route + antennas + drc
    return values


def main():
    started = time.time()
    work = run_flow()
    run_drc(work, density=False)
    run_drc(work, density=True)
    wall = time.time() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures(work).items():
        if isinstance(value, int):
            print("%s = %d" % (name, value))
        else:
            print("%s = %.4f" % (name, value))
    print("wall_s = %.1f" % wall)
    print("cpu_s = %.1f" % (usage.ru_utime + usage.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        print("logic_flow failed: %s" % error, file=sys.stderr)
        sys.exit(1)
