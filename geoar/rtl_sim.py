# ==============================================================================
# rtl_sim.py   Builds and runs of the logic benches
# ==============================================================================

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

BUILD_SECONDS = 1200
RUN_SECONDS = 600


class BenchError(RuntimeError):
    pass


def work_folder(name):
    """$SIGNOFF_DIR under signoff, else build/NAME of this tree."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(*paths):
    found = [ROOT / path for path in paths]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise BenchError("missing source %s" % ", ".join(missing))
    return [str(path) for path in found]


def run_tool(command, folder, log_name, seconds):
    """Runs one tool in folder; returns its stdout, raising on any failure."""
    log = pathlib.Path(folder) / log_name
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True, timeout=seconds)
    except FileNotFoundError:
        raise BenchError("%s not found" % command[0])
    except subprocess.TimeoutExpired:
        raise BenchError("%s timed out after %d s" % (command[0], seconds))
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (command[0], result.returncode, log))
    return result.stdout
