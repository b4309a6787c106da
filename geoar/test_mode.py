# ==============================================================================
# test_mode.py   Test-mode thresholds against lone-comparator ramps
# ==============================================================================
# geoar_core runs in test mode on the tester's coarse, middle and fine
# staircases. Each lone comparator is then ramped on its own ladder taps, and
# the worst difference is the figure.

import resource
import time
from concurrent.futures import ThreadPoolExecutor

from geoar import spice, tester

PERIOD_NS = 31.25
WARMUP_CYCLES = 6
# level i is applied a quarter cycle into cycle WARMUP + i, decided at the next
# clock edge, registered at T/2 after it and read at 3T/4 after it
START_NS = (WARMUP_CYCLES + 0.25) * PERIOD_NS
SAMPLE_NS = (WARMUP_CYCLES + 1.75) * PERIOD_NS
MIDDLE_STEP_MV = 2.0
# the supply ramp of tb/geoar_core_bench.inc (tramp)
RAMP_NS = 50.0
PARTS = 3

CORE_TEMPLATE = spice.ROOT / "tb" / "test_mode.sp"
RAMP_TEMPLATE = spice.ROOT / "tb" / "comparator_ramp.sp"
LOGIC = spice.ROOT / "build" / "cosim" / "geoar_ctrl_cosim.so"


class Core:
    """geoar_core in test mode as the tester's measure(levels) -> codes."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0

    def __call__(self, levels):
        # Each part of a staircase starts from its own warm-up, so the parts
        # run side by side and the test mode no longer sets the wall time.
        self.runs += 1
        size = -(-len(levels) // PARTS)
        parts = [levels[start:start + size] for start in range(0, len(levels), size)]
        names = ["test_mode_%d_%d" % (self.runs, index + 1) for index in range(len(parts))]
        with ThreadPoolExecutor(max_workers=len(parts)) as pool:
            results = list(pool.map(self.simulate, parts, names))
        return [code for result in results for code in result]

    def simulate(self, levels, name):
        folder = self.corner["dir"]
        vcm = self.corner["vdd"] / 2
        positive, negative = tester.staircase_pwl(levels, vcm, PERIOD_NS, START_NS,
                                                  ramp_ns=RAMP_NS)
        cycles = len(levels)
        tstop = (SAMPLE_NS + cycles * PERIOD_NS) * 1e-9
        deck = spice.assemble(CORE_TEMPLATE, self.corner["header"], self.corner["netlist"],
                              {"tstop": "%.6e" % tstop},
                              {"OUT": name + ".data",
                               "TP": tester.pwl_text(positive), "TN": tester.pwl_text(negative)})
        spice.run_twice(deck, folder, name)
        codes = tester.read_wrdata(folder / (name + ".data"), PERIOD_NS, SAMPLE_NS,
                                   cycles, self.corner["vdd"])
        tester.write_capture(folder / (name + ".capture"), levels, codes,
                             ["geoar_core in test mode, corner %s" % self.corner["corner"]])
        return codes


def ramp_threshold(corner, k):
    text = RAMP_TEMPLATE.read_text()
    line = ".param k        = 9"
    if line not in text:
        raise spice.SimulationError("%s has no line %r to set k" % (RAMP_TEMPLATE, line))
    folder = corner["dir"] / ("ramp_%d" % k)
    folder.mkdir(exist_ok=True)
    template = folder / "comparator_ramp.sp"
    template.write_text(text.replace(line, ".param k        = %d" % k))
    deck = spice.assemble(template, corner["header"], corner["netlist"], {}, {})
    log = spice.run(deck, folder, "comparator_ramp")
    for row in log.splitlines():
        if row.startswith("thr_mv = "):
            return float(row.split("=")[1])
    raise spice.SimulationError("comparator %d ramp printed no threshold" % k)


def main():
    corner = spice.corner_from_env()
    if not LOGIC.is_file():
        raise spice.SimulationError("logic library %s is missing (make cosim)" % LOGIC)
    started = time.time()

    # A middle staircase of 2 mV steps narrows each coarse bracket first, which
    # takes about a third fewer cycles than 0.5 mV steps across 10 mV brackets.
    # the lone-comparator ramps are short and run beside the core
    pool = ThreadPoolExecutor(max_workers=1)
    ramps = [pool.submit(ramp_threshold, corner, k) for k in range(tester.BITS)]

    core = Core(corner)
    coarse = tester.coarse_staircase()
    coarse_codes = core(coarse)
    brackets = tester.find_brackets(coarse, coarse_codes)
    middle = tester.fine_staircase(brackets, step_mv=MIDDLE_STEP_MV, margin_mv=MIDDLE_STEP_MV / 2)
    middle_codes = core(middle)
    brackets = tester.find_brackets(coarse + middle, coarse_codes + middle_codes)
    fine = tester.fine_staircase(brackets, margin_mv=tester.FINE_STEP_MV)
    fine_codes = core(fine)
    found = tester.recover_thresholds(fine, fine_codes)
    reference = [ramp.result() for ramp in ramps]
    pool.shutdown()
    errors = tester.threshold_errors(found, reference)
    worst, error = tester.worst_error(found, reference)

    for k in range(tester.BITS):
        print("thr%d_mv = %.2f" % (k, found[k]))
        print("ramp%d_mv = %.2f" % (k, reference[k]))
    print("cycles = %d" % (len(coarse) + len(middle) + len(fine)))
    print("worst_comparator = %d" % worst)
    print("error_mv = %.3f" % max(abs(value) for value in errors))
    print("wall_s = %.1f" % (time.time() - started))
    print("cpu_s = %.1f" % resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    spice.bench_main("test_mode", main, (tester.CaptureError,))
