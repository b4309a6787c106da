# ==============================================================================
# modulator_dc.py   Mean code of geoar_core on a held DC input
# ==============================================================================
# The input is present before rst_n is released and is never ramped. After the
# release 32 cycles settle and the next 128 are averaged; auto-resets are
# counted over the whole run after the release. The model then runs on the
# same input and cycles with the parameters of block runs at the same corner,
# which the first run at that corner makes and the others read.

import os
import resource
import time

import numpy as np

from geoar import measure, model, model_sndr, params, spice

PERIOD = 31.25e-9
RELEASE_CYCLES = 12.25
SETTLE = 32
AVERAGE = 128
SAMPLE_PHASE = 0.75            # after clkl at T/2 and the code registers

TEMPLATE = spice.ROOT / "tb" / "modulator_dc.sp"
LOGIC = spice.ROOT / "build" / "cosim" / "geoar_ctrl_cosim.so"


def cycle_instants(first_cycle, count):
    return (np.arange(count) + first_cycle + SAMPLE_PHASE) * PERIOD


def main():
    corner = spice.corner_from_env()
    dc_input = float(os.environ["SIGNOFF_DC_INPUT"])
    if not LOGIC.is_file():
        raise spice.SimulationError("logic library %s is missing (make cosim)" % LOGIC)

    folder = corner["dir"]
    out = folder / "modulator_dc.data"
    deck = spice.assemble(TEMPLATE, corner["header"], corner["netlist"],
                          {"dc_input": dc_input},
                          {"OUT": out.name})
    started = time.time()
    spice.run_twice(deck, folder, "modulator_dc")
    wall = time.time() - started

    stamps, values = measure.read_wrdata(out, 11)
    release = RELEASE_CYCLES * PERIOD
    first = int(np.ceil(RELEASE_CYCLES))
    instants = cycle_instants(first + SETTLE, AVERAGE)
    bits = measure.sample(stamps, values[:, :6], instants)
    codes = measure.codes_from_bits(bits, corner["vdd"])
    mean, error = measure.mean_code_error(codes, dc_input)
    resets = measure.rising_edges(stamps, values[:, 6], corner["vdd"] / 2, after=release + PERIOD)

    all_codes = measure.codes_from_bits(
        measure.sample(stamps, values[:, :6], cycle_instants(first, SETTLE + AVERAGE)),
        corner["vdd"])
    np.savetxt(folder / "codes.txt", all_codes, fmt="%d",
               header="33-level codes (offset binary) from cycle %d after release" % first)

    print("mean_code_lsb = %.4f" % mean)
    print("ideal_code_lsb = %.4f" % (dc_input * 16))
    print("code_error_lsb = %.4f" % abs(error))
    print("auto_resets = %d" % resets)
    print("wall_s = %.1f" % wall)

    started = time.time()
    values, sources, origin = params.cached_parameters(corner)
    print("# block runs of the model's parameters made in %s" % origin)
    model_sndr.print_values(values, sources)
    model_mean, model_resets = model.dc_mean_code(folder, values, dc_input * 16)
    print("# model, same input and cycles, seed 1")
    print("model_mean_code_lsb = %.4f" % model_mean)
    print("model_auto_resets = %d" % model_resets)
    print("model_error_lsb = %.4f" % abs(model_mean - mean))
    print("model_wall_s = %.1f" % (time.time() - started))
    print("cpu_s = %.1f" % resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime)


if __name__ == "__main__":
    spice.bench_main("modulator_dc", main,
                     (measure.MeasurementError, model.ModelError, params.ParameterError))
