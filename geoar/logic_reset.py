# ==============================================================================
# logic_reset.py   Icarus reset test of the control logic
# ==============================================================================

import re
import sys

from geoar.rtl_sim import BenchError, BUILD_SECONDS, RUN_SECONDS, run_tool, sources, work_folder

SOURCES = ("tb/reset_tb.sv", "rtl/geoar_ctrl.sv")

TOTAL_LINE = re.compile(r"unknown_outputs = (\d+)")
UNKNOWN_LINE = re.compile(r"unknown \w+ cycle \d+: [01xz]+")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def parse(text):
    """Unknown output bits after the release, and the lines that name them."""
    total = None
    unknown = []
    for line in text.splitlines():
        line = line.rstrip()
        match = TOTAL_LINE.fullmatch(line)
        if match:
            if total is not None:
                raise BenchError("unknown_outputs reported twice")
            total = int(match.group(1))
        elif UNKNOWN_LINE.fullmatch(line):
            unknown.append(line)
        elif not FINISH_LINE.fullmatch(line):
            raise BenchError("unparsed line: %r" % line)
    if total is None:
        raise BenchError("no unknown_outputs line")
    if total == 0 and unknown:
        raise BenchError("unknown outputs listed under a total of 0")
    return total, unknown


def compile_log_errors(folder):
    """Icarus can report an unsupported construct and still exit 0."""
    log = (folder / "compile.log").read_text()
    return [line for line in log.splitlines()
            if "sorry" in line.lower() or "error" in line.lower()]


def main():
    folder = work_folder("logic_reset")
    image = folder / "reset_tb.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image)] + sources(*SOURCES),
             folder, "compile.log", BUILD_SECONDS)
    errors = compile_log_errors(folder)
    if errors:
        raise BenchError("iverilog: %s" % errors[0])
    text = run_tool(["vvp", "-n", str(image)], folder, "reset.log", RUN_SECONDS)
    total, unknown = parse(text)

    for line in unknown:
        print(line, file=sys.stderr)
    print("unknown_outputs = %d" % total)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print("logic_reset failed: %s" % error, file=sys.stderr)
        sys.exit(1)
