# ==============================================================================
# spice.py   ngspice runs for the command benches
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys
import threading

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

ROOT = pathlib.Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


class StepTooSmall(SimulationError):
    pass


def corner_from_env():
    """The corner that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: %s unset" % ", ".join(missing))
    return {
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
    }


def write_spiceinit(folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    osdi = pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise SimulationError("kit model %s not found" % path)
        lines.append("osdi %s" % path)
    # Runs side by side in one folder (test_mode's parts, the model's block
    # runs) write it too, so it is replaced whole and never read half written.
    target = pathlib.Path(folder) / ".spiceinit"
    partial = target.with_name(".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, target)


def assemble(template, header, netlist, params, substitutions):
    """A runnable deck: title line, kit header, cells, parameters, template body.

    $ROOT is replaced by the project folder, as signoff does in its own decks.
    """
    text = pathlib.Path(template).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    for key, value in substitutions.items():
        body = body.replace("@%s@" % key, str(value))
    left = re.findall(r"@[A-Z]+@", body)
    if left:
        raise SimulationError("placeholder %s left unfilled in %s" % (left[0], template))
    lines = [title, ".include %s" % header, ".include %s" % netlist]
    lines += [".param %s = %s" % (key, value) for key, value in params.items()]
    return "\n".join(lines) + "\n" + body


def run(deck_text, folder, name):
    """Runs one deck in folder; returns the log, raising on any failure.

    The log is written while ngspice runs. With GEOAR_PROGRESS set, ngspice
    runs without -b, which makes it print the time reached ('Reference
    value') as it goes, for make dc to show.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    log = folder / (name + ".log")
    deck.write_text(deck_text)
    command = ["ngspice", deck.name] if os.environ.get("GEOAR_PROGRESS") \
        else ["ngspice", "-b", deck.name]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace").replace("\r", "\n")
    for line in output.splitlines():
        lowered = line.lower()
        # 'simulation interrupted' is left out: decks that step with 'stop when'
        # and 'resume' print it on every step
        figure = re.match(r"^\s*\w+\s*=", line)
        if "timestep too small" in lowered:
            raise StepTooSmall("%s: %s" % (log, line.strip()))
        if (lowered.startswith("error") and not figure) or "run simulation(s) aborted" in lowered:
            raise SimulationError("%s: %s" % (log, line.strip()))
    if result.returncode != 0:
        raise SimulationError("ngspice exited with %d, see %s" % (result.returncode, log))
    return output


# The kit's compiled models have no voltage limiting, so once in many
# whole-modulator runs Newton diverges at one step and every retry of that
# step fails (design note 20). The run is then made once more with a smaller
# maximum step, which moves every time point.
RETRY_STEP = "1.9n"


def run_twice(deck_text, folder, name):
    """run(), and once more with .tran at RETRY_STEP after 'timestep too small'."""
    try:
        return run(deck_text, folder, name)
    except StepTooSmall as first:
        retried = deck_text.replace("\n.tran 2n ", "\n.tran %s " % RETRY_STEP)
        if retried == deck_text:
            raise
        print("# %s; run again with a maximum step of %s" % (first, RETRY_STEP))
        return run(retried, folder, name)


def bench_main(name, main, errors=()):
    """Runs a command bench; any failure exits non-zero with one line on stderr."""
    try:
        main()
    except (SimulationError, KeyError, ValueError, OSError) + tuple(errors) as error:
        print("%s failed: %s" % (name, error), file=sys.stderr)
        sys.exit(1)
