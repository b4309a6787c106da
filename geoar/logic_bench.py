# ==============================================================================
# logic_bench.py   Self-checking Verilator bench of the control logic
# ==============================================================================

import re
import sys

from geoar.rtl_sim import BenchError, BUILD_SECONDS, RUN_SECONDS, run_tool, sources, work_folder

SOURCES = ("tb/geoar_ctrl_tb.sv", "model/geoar_model.sv", "rtl/geoar_ctrl.sv")
SEQUENCES = ("table", "override", "auto_reset", "test_mode", "rst_n",
             "bubbles", "random", "loop_held", "loop_tone")

SEQUENCE_LINE = re.compile(r"sequence (\w+) +cycles +(\d+) +failures (\d+)")
TOTAL_LINE = re.compile(r"failures = (\d+)")
MISMATCH_LINE = re.compile(r"mismatch \S.*")
FINISH_LINE = re.compile(r"- \S+:\d+: Verilog \$finish")

# Verilator 5.046 drops the assignments of the sequence index between the
# task calls of the bench's initial block, so its life analysis is turned off.
VERILATOR = ["verilator", "--binary", "--timing", "-fno-life", "-j", "2",
             "-Wall", "-Wno-DECLFILENAME", "--timescale", "1ns/1ps",
             "--top-module", "geoar_ctrl_tb", "-o", "geoar_ctrl_tb"]


def parse(text):
    """Total failures, failures by sequence and mismatch lines of one run."""
    total = None
    by_sequence = {}
    mismatches = []
    for line in text.splitlines():
        line = line.rstrip()
        sequence = SEQUENCE_LINE.fullmatch(line)
        if sequence:
            name, cycles, failures = sequence.group(1), int(sequence.group(2)), int(sequence.group(3))
            if name in by_sequence:
                raise BenchError("sequence %s reported twice" % name)
            if cycles == 0:
                raise BenchError("sequence %s ran no cycles" % name)
            by_sequence[name] = failures
        elif TOTAL_LINE.fullmatch(line):
            if total is not None:
                raise BenchError("failures reported twice")
            total = int(TOTAL_LINE.fullmatch(line).group(1))
        elif MISMATCH_LINE.fullmatch(line):
            mismatches.append(line)
        elif not FINISH_LINE.fullmatch(line):
            raise BenchError("unparsed line: %r" % line)
    if total is None:
        raise BenchError("no failures line")
    if tuple(by_sequence) != SEQUENCES:
        raise BenchError("sequences %s, expected %s" % (", ".join(by_sequence), ", ".join(SEQUENCES)))
    if sum(by_sequence.values()) != total:
        raise BenchError("sequence failures add up to %d, not %d" % (sum(by_sequence.values()), total))
    return total, by_sequence, mismatches


def main():
    folder = work_folder("logic_bench")
    run_tool(VERILATOR + ["--Mdir", str(folder / "obj")] + sources(*SOURCES),
             folder, "build.log", BUILD_SECONDS)
    text = run_tool([str(folder / "obj" / "geoar_ctrl_tb"), "+verilator+quiet"],
                    folder, "bench.log", RUN_SECONDS)
    total, by_sequence, mismatches = parse(text)

    for line in mismatches:
        print(line, file=sys.stderr)
    for name, failures in by_sequence.items():
        print("failures_%s = %d" % (name, failures))
    print("failures = %d" % total)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print("logic_bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
