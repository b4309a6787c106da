# ==============================================================================
# model_sndr.py   SNDR of the model at a corner's block parameters
# ==============================================================================

import json
import math
import time

from geoar import model, params, spectrum, spice

SAMPLES = 65536
SETTLE = 1024
SEED = 1
TONE = 100e3
LEVEL_DBFS = -6.0

NOISE = ("noise_input_lsb", "noise_quantizer_d")


def amplitude(level_dbfs):
    """Peak of a sine at level_dbfs, in LSB."""
    return spectrum.FULL_SCALE * 10 ** (level_dbfs / 20)


def print_values(values, sources):
    for name in model.NAMES:
        if name == "thresholds_d":
            for k, value in enumerate(values[name]):
                print("thresholds_d_%d = %.6g" % (k, value))
        else:
            print("%s = %.6g" % (name, values[name]))
        print("# source: %s" % sources.get(name, "unknown"))
    print("# %s are estimates from .noise, because the devices of ngspice are "
          "silent in transient" % " and ".join(NOISE))


def write_values(path, corner, values, sources):
    record = {
        "corner": corner["corner"],
        "seed": SEED,
        "values": {name: values[name] for name in model.NAMES},
        "sources": {name: sources.get(name, "unknown") for name in model.NAMES},
    }
    path.write_text(json.dumps(record, indent=2) + "\n")


def main():
    corner = spice.corner_from_env()
    folder = corner["dir"]
    values, sources, origin = params.cached_parameters(corner)
    print("# block runs of the model's parameters made in %s" % origin)
    print_values(values, sources)
    write_values(folder / "params.json", corner, values, sources)

    tone_bin = spectrum.coherent_bin(TONE, SAMPLES)
    started = time.time()
    binary = model.build(folder)
    codes, resets = model.run(binary, values, folder, SAMPLES, SETTLE, seed=SEED,
                              amplitude=amplitude(LEVEL_DBFS), tone_bin=tone_bin)
    result = spectrum.sndr(codes, SAMPLES, tone_bin)
    wall = time.time() - started
    if not math.isfinite(result.sndr_db):
        raise spectrum.SpectrumError("SNDR is not finite")

    print("# model, %d samples from cycle %d after the release, seed %d"
          % (SAMPLES, SETTLE, SEED))
    print("tone_khz = %.3f" % (tone_bin * spectrum.FS / SAMPLES / 1e3))
    print("signal_dbfs = %.3f" % result.signal_dbfs)
    print("sndr_db = %.2f" % result.sndr_db)
    print("auto_resets = %d" % resets)
    print("samples = %d" % codes.size)
    print("wall_s = %.1f" % wall)


if __name__ == "__main__":
    spice.bench_main("model_sndr", main,
                     (model.ModelError, spectrum.SpectrumError, params.ParameterError))
