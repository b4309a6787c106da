# ==============================================================================
# model.py   Verilator runs of the real-number model
# ==============================================================================

import math
import pathlib
import re
import subprocess

import numpy as np

from geoar import spice

SOURCES = ("rtl/geoar_ctrl.sv", "model/geoar_model.sv", "tb/model_tb.sv")
FULL_SCALE = 16                    # LSB, peak

# Timing of the whole-modulator DC bench
DC_SETTLE = 32
DC_AVERAGE = 128

# Plusarg of each scalar parameter
PLUSARGS = {
    "gain_miller_db":    "gain_miller_db",
    "gain_fc_db":        "gain_fc_db",
    "leak_pct":          "leak_pct",
    "dac_delay":         "dac_delay",
    "shift_ratio":       "shift_ratio",
    "v1_clip_lsb":       "v1_clip",
    "v2_clip_d":         "v2_clip",
    "v2_over_d":         "v2_over",
    "noise_input_lsb":   "noise_input_lsb",
    "noise_quantizer_d": "noise_quantizer_d",
}
NAMES = tuple(PLUSARGS) + ("thresholds_d",)

# The loop with infinite gains and no error or noise, at the typical swings
IDEAL = {
    "gain_miller_db":    math.inf,
    "gain_fc_db":        math.inf,
    "leak_pct":          0.0,
    "dac_delay":         0.0,
    "shift_ratio":       1.0,
    "thresholds_d":      [k - 4.5 for k in range(10)],
    "v1_clip_lsb":       78.0,
    "v2_clip_d":         20.0,
    "v2_over_d":         11.0,
    "noise_input_lsb":   0.0,
    "noise_quantizer_d": 0.0,
}


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder, root=spice.ROOT):
    """Builds the model testbench into folder/model; returns the executable."""
    folder = pathlib.Path(folder).resolve() / "model"
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb"
    if binary.exists():
        binary.unlink()
    command = ["verilator", "--binary", "--timing", "-O2", "-Wall", "-Wno-DECLFILENAME",
               "--timescale", "1ns/1ps", "--top-module", "model_tb", "--build-jobs", "2",
               "-MAKEFLAGS", "OPT_FAST=-O2", "--Mdir", str(folder), "-o", "model_tb"]
    command += [str(pathlib.Path(root) / source) for source in SOURCES]
    log = folder / "build.log"
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError("cannot start verilator: %s" % error)
    log.write_text(result.stdout)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError("verilator build failed, see %s" % log)
    return binary


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def plusargs(values, seed):
    """Plusargs of a values dict; an infinite gain is left out, as the model's default."""
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError("model parameters missing: %s" % ", ".join(missing))
    arguments = ["+seed=%d" % int(seed)]
    for name, plusarg in PLUSARGS.items():
        value = float(values[name])
        if name.startswith("gain_") and value == math.inf:
            continue
        if not math.isfinite(value):
            raise ModelError("model parameter %s = %r" % (name, values[name]))
        arguments.append("+%s=%.9g" % (plusarg, value))
    thresholds = [float(value) for value in values["thresholds_d"]]
    if len(thresholds) != 10 or not all(math.isfinite(value) for value in thresholds):
        raise ModelError("thresholds_d needs ten finite values, got %r" % (values["thresholds_d"],))
    arguments += ["+thr%d=%.9g" % (k, value) for k, value in enumerate(thresholds)]
    return arguments


def figure(text, name):
    found = re.findall(r"^%s = (\d+)$" % name, text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError("model run printed no single '%s' line" % name)
    return int(found[0])


def run(binary, values, folder, samples, settle, seed=1, dc=None, amplitude=None, tone_bin=None):
    """Codes (LSB, -16..+16) of one run and its auto-reset count.

    The input is dc (LSB), or a sine of amplitude (LSB, peak) in tone_bin of
    samples, coherent with the record.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if (dc is None) == (amplitude is None):
        raise ModelError("give either dc or amplitude")
    if amplitude is not None:
        name = "sine_%g_%d" % (amplitude, tone_bin)
        stimulus = ["+amplitude=%.9g" % amplitude, "+bin=%d" % tone_bin]
    else:
        name = "dc_%g" % dc
        stimulus = ["+dc=%.9g" % dc]
    out = folder / ("codes_%s_seed%d.txt" % (name, seed))
    if out.exists():
        out.unlink()
    command = [str(binary)] + plusargs(values, seed) + stimulus
    command += ["+samples=%d" % samples, "+settle=%d" % settle, "+out=%s" % out]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise ModelError("cannot start the model: %s" % error)
    (folder / (out.stem + ".log")).write_text(" ".join(command) + "\n" + result.stdout)
    if result.returncode != 0:
        raise ModelError("model run exited with %d: %s" % (result.returncode, result.stdout.strip()[-300:]))
    if figure(result.stdout, "samples") != samples:
        raise ModelError("model run recorded %s codes, not %d" % (figure(result.stdout, "samples"), samples))
    resets = figure(result.stdout, "auto_resets")
    return read_codes(out, samples), resets


def read_codes(path, samples):
    """Codes of a record file, one integer a line, exactly samples of them."""
    try:
        lines = pathlib.Path(path).read_text().split()
        codes = np.array([int(line) for line in lines])
    except (OSError, ValueError) as error:
        raise ModelError("cannot read codes from %s: %s" % (path, error))
    if codes.size != samples:
        raise ModelError("%s holds %d codes, not %d" % (path, codes.size, samples))
    if np.any(np.abs(codes) > FULL_SCALE):
        raise ModelError("%s holds a code outside -16..+16" % path)
    return codes


def dc_mean_code(folder, values, input_lsb, seed=1, binary=None):
    """Mean code and auto-resets on a held input, timed as the whole-modulator DC bench.

    The input is present before the release; 32 cycles settle and the next
    128 are averaged. Auto-resets count from the release to the last code.
    """
    if binary is None:
        binary = build(folder)
    codes, resets = run(binary, values, folder, DC_AVERAGE, DC_SETTLE, seed=seed, dc=input_lsb)
    return float(np.mean(codes)), resets
