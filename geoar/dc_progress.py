# ==============================================================================
# dc_progress.py   make dc: one whole-modulator DC run with progress
# ==============================================================================
# signoff sim keeps a command's output until it ends, so the cycle reached is
# read from the ngspice log of the run while it grows.

import os
import pathlib
import re
import subprocess
import sys
import time

from geoar import modulator_dc

OUT = pathlib.Path("build/dc")
REFERENCE = re.compile(r"Reference value\s*:\s*(\S+)")


def total_cycles():
    text = modulator_dc.TEMPLATE.read_text()
    found = re.search(r"tstop\s*=\s*\{release \+ (\d+) \* period\}", text)
    if not found:
        raise ValueError("no tstop in %s" % modulator_dc.TEMPLATE)
    return int(modulator_dc.RELEASE_CYCLES + int(found.group(1)))
def time_reached(log):
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None
    found = REFERENCE.findall(text.replace("\r", "\n")[-4000:])
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m geoar.dc_progress CORNER DC_INPUT", file=sys.stderr)
        return 2
    corner, dc_input = argv[1], argv[2]
    runs = OUT / "spec" / "modulator_dc"
    command = ["signoff", "sim", "signoff/geoar.toml", "modulator_dc", "--corner", corner,
               "--at", "dc_input=%s" % dc_input, "--out", str(OUT)]
    print(" ".join(command), flush=True)

    started = time.time()
    env = dict(os.environ, GEOAR_PROGRESS="1")
    process = subprocess.Popen(command, env=env, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    cycles = total_cycles()
    last = -1
    while process.poll() is None:
        time.sleep(10)
        logs = sorted(runs.glob("%s*/modulator_dc.log" % corner))
        reached = time_reached(logs[0]) if logs else None
        if reached is not None and int(reached / modulator_dc.PERIOD) >= last + 5:
            last = int(reached / modulator_dc.PERIOD)
            print("cycle %d of %d, %.0f s" % (last, cycles, time.time() - started),
                  flush=True)

    print(process.stdout.read(), end="")
    print("wall time %.0f s" % (time.time() - started))
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv))
