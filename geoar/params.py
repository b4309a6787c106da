# ==============================================================================
# params.py   Model parameters of GEOAR from block runs
# ==============================================================================

import fcntl
import hashlib
import json
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

from geoar import shift, spice

TB = spice.ROOT / "tb"
CACHE = spice.ROOT / "build" / "params"

# Decks of the block runs, which corner_parameters runs side by side
DECKS = ("ota_fc", "ota_miller", "ota_miller_loop", "rdac_step", "shift",
         "quantizer_offset", "model_swing", "model_noise")

INPUT_LSB = 31.25e-3           # V differential
STEP = 60e-3                   # quantizer step D, V differential
TRIP_D = 11.0                  # overrange trip at 1.2 V, D

# Typical guesses, for tests and development only
NOMINAL = {
    "gain_miller_db":    56.0,
    "gain_fc_db":        72.0,
    "leak_pct":          0.2,
    "dac_delay":         0.17,
    "shift_ratio":       0.995,
    "thresholds_d":      [k - 4.5 for k in range(10)],
    "v1_clip_lsb":       78.0,
    "v2_clip_d":         20.0,
    "v2_over_d":         11.0,
    "noise_input_lsb":   0.0008,
    "noise_quantizer_d": 0.014,
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_{}]*)\s*=\s*(\S+)\s*$")


class ParameterError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck runs
# ------------------------------------------------------------------------------

def netlist_cells(netlist):
    text = netlist.read_text()
    cells = set(re.findall(r"^\.subckt\s+(\S+)", text, flags=re.M | re.I))
    extracted = set(re.findall(r"^\*\s*(\S+), extracted", text, flags=re.M))
    return cells, extracted


def deck_text(name, corner, cells):
    """The bench deck with the corner's cells, as signoff would run it.

    The deck's own includes of cells that the netlist holds are dropped, and
    the corner's supply is set again at the end, because some decks give
    vdd a default of their own.
    """
    template = TB / (name + ".sp")
    body = template.read_text()
    kept = []
    for line in body.splitlines():
        found = re.match(r"^\.include\s+\$ROOT/spice/(\S+)\.sp\s*$", line)
        if found and found.group(1) in cells:
            continue
        kept.append(line)
    body = "\n".join(kept).rstrip()
    if body.endswith("\n.end"):
        body = body[:-len(".end")].rstrip()
    if not body.endswith(".endc"):
        raise ParameterError("%s does not end with its control section" % template)
    body += "\n.param vdd=%g\n.end\n" % corner["vdd"]
    scratch = corner["dir"] / "params"
    scratch.mkdir(parents=True, exist_ok=True)
    stripped = scratch / (name + ".template")
    stripped.write_text(body)
    return spice.assemble(stripped, corner["header"], corner["netlist"], {}, {})


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def run_deck(name, corner, cells, wanted):
    log = spice.run(deck_text(name, corner, cells), corner["dir"] / "params", name)
    found = figures(log)
    result = {}
    for key in wanted:
        if key not in found:
            raise ParameterError("%s printed no %s" % (name, key))
        if not math.isfinite(found[key]):
            raise ParameterError("%s printed %s = %s" % (name, key, found[key]))
        result[key] = found[key]
    return result


def shift_ratio(corner, cells):
    """Mean ratio of the six steps of the shift deck, from its samples file.

    The file is removed first, because a failed run would leave an older
    one in the same folder.
    """
    samples = corner["dir"] / "params" / shift.SAMPLES
    if samples.exists():
        samples.unlink()
    run_deck("shift", corner, cells, [])
    v2, step = shift.read(samples)
    return shift.figures(v2, step)["ratio_mean"]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def circuit_lines(path):
    """The lines of a header or netlist that ngspice reads, comments left out."""
    return [line for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def cache_key(corner):
    """Hash of all that the block runs of a corner read.

    Comment lines are left out, such as the bench's name that signoff writes
    at the head of the netlist, so that modulator_dc and model_sndr, which
    list the same cells, share their block runs. So are the header's
    dc_input lines: modulator_dc sets dc_input for its own deck, and no deck
    of DECKS reads it (tests/test_params.py).
    """
    digest = hashlib.sha256()
    header = [line for line in circuit_lines(corner["header"]) if "dc_input" not in line]
    digest.update("\n".join(header).encode())
    digest.update("\n".join(circuit_lines(corner["netlist"])).encode())
    digest.update(repr(corner["vdd"]).encode())
    for folder in (TB, spice.ROOT / "spice"):
        for path in sorted(p for p in folder.iterdir() if p.is_file()):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:20]


def cached_parameters(corner, compute=None):
    """(values, sources, origin) of a corner, from its block runs once.

    The modulator_dc and model_sndr runs at one corner share one netlist and
    differ in the header only by dc_input, so the first run that gets here
    makes the block runs and writes them to build/params; the others wait on
    its lock and read them. origin names the run folder that made them.
    """
    compute = compute or corner_parameters
    CACHE.mkdir(parents=True, exist_ok=True)
    key = cache_key(corner)
    stored = CACHE / (key + ".json")
    with open(CACHE / (key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            kept = json.loads(stored.read_text())
            return kept["values"], kept["sources"], kept["origin"]
        values, sources = compute(corner)
        origin = str(corner["dir"])
        partial = stored.with_suffix(".part")
        partial.write_text(json.dumps({"values": values, "sources": sources,
                                       "origin": origin, "corner": corner["corner"]}))
        os.replace(partial, stored)
        return values, sources, origin


def corner_parameters(corner):
    """(values, sources) from the block runs at one corner."""
    cells, extracted = netlist_cells(corner["netlist"])
    needed = {"bias", "ota_miller", "ct_integrator", "rdac", "ota_fc", "sc_cmfb",
              "sc_integrator", "ladder", "comparator", "quantizer", "clockgen", "test_mux"}
    missing = sorted(needed - cells)
    if missing:
        raise ParameterError("the netlist lacks %s" % ", ".join(missing))

    def view(cell):
        return "extracted" if cell in extracted else "schematic"

    # The decks are independent, so they run side by side, one ngspice each.
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        runs = {
            "ota_fc": pool.submit(run_deck, "ota_fc", corner, cells, ["gain_db"]),
            "ota_miller": pool.submit(run_deck, "ota_miller", corner, cells, ["gain_db"]),
            "ota_miller_loop": pool.submit(run_deck, "ota_miller_loop", corner, cells,
                                           ["leak_pct"]),
            "rdac_step": pool.submit(run_deck, "rdac_step", corner, cells, ["delay_t"]),
            "shift": pool.submit(shift_ratio, corner, cells),
            "quantizer_offset": pool.submit(run_deck, "quantizer_offset", corner, cells,
                                            ["err%d_mv" % k for k in range(10)]),
            "model_swing": pool.submit(run_deck, "model_swing", corner, cells,
                                       ["v1_clip_lsb", "v2_clip_d"]),
            "model_noise": pool.submit(run_deck, "model_noise", corner, cells,
                                       ["input_uv", "v2_uv", "resistor_nv"]),
        }
    # result() raises the first failure once all the runs have ended
    fc, miller, loop, dac, ratio, offsets, swing, noise = (
        runs[name].result() for name in DECKS)

    values, sources = {}, {}

    values["gain_fc_db"] = fc["gain_db"]
    sources["gain_fc_db"] = "tb/ota_fc.sp, ota_fc %s" % view("ota_fc")

    values["gain_miller_db"] = miller["gain_db"]
    sources["gain_miller_db"] = "tb/ota_miller.sp, ota_miller %s" % view("ota_miller")

    values["leak_pct"] = loop["leak_pct"]
    sources["leak_pct"] = "tb/ota_miller_loop.sp, ct_integrator %s" % view("ct_integrator")

    values["dac_delay"] = dac["delay_t"]
    sources["dac_delay"] = "tb/rdac_step.sp, rdac and ct_integrator %s" % view("rdac")

    values["shift_ratio"] = ratio
    sources["shift_ratio"] = "tb/shift.sp, mean of six steps, sc_integrator %s" \
        % view("sc_integrator")

    values["thresholds_d"] = [((2 * k - 9) * 30.0 + offsets["err%d_mv" % k]) * 1e-3 / STEP
                              for k in range(10)]
    sources["thresholds_d"] = "tb/quantizer_offset.sp, no mismatch, quantizer %s" \
        % view("quantizer")

    values["v1_clip_lsb"] = swing["v1_clip_lsb"]
    values["v2_clip_d"] = swing["v2_clip_d"]
    sources["v1_clip_lsb"] = "tb/model_swing.sp, static swing, ct_integrator %s" \
        % view("ct_integrator")
    sources["v2_clip_d"] = "tb/model_swing.sp, static swing, ota_fc %s" % view("ota_fc")

    # The trip is a resistor ratio of the supply, so it scales with vdd.
    values["v2_over_d"] = TRIP_D * corner["vdd"] / 1.2
    sources["v2_over_d"] = "design value of spice/overrange.sp at the corner's supply, " \
        "not simulated"

    if not 5 < noise["resistor_nv"] < 30:
        raise ParameterError("a 10 kOhm rppd gave %.3g nV/rtHz in .noise, not about 4kTR"
                             % noise["resistor_nv"])
    values["noise_input_lsb"] = noise["input_uv"] * 1e-6 / INPUT_LSB
    values["noise_quantizer_d"] = noise["v2_uv"] * 1e-6 / STEP
    sources["noise_input_lsb"] = "tb/model_noise.sp, .noise estimate, 1.5 to 500 kHz, " \
        "ct_integrator and rdac %s" % view("ct_integrator")
    sources["noise_quantizer_d"] = "tb/model_noise.sp, .noise estimate of ota_fc on v2, " \
        "ota_fc %s; comparator decision noise not included" % view("ota_fc")

    return values, sources
