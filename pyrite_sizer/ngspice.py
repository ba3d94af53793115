"""Batch ngspice runs, each in its own folder with the kit's .spiceinit beside the deck.

A run fails on a non-zero exit, on any error line ngspice prints, and on a result line that
does not parse. Results are printed from the control script as `name = value` lines.
"""
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from . import kit

ERROR_PATTERNS = re.compile(
    r"^\s*(error|fatal)|\berror:|could not find|unknown (subckt|model|parameter)|"
    r"no such (vector|node)|timestep too small|singular matrix|is not defined|"
    r"measure .* failed|meas.*\bfailed|simulation\(s\) aborted",
    re.I,
)
RESULT = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
# KLU warns of a singular matrix at a node whose pivot falls under its tolerance while ngspice searches
# the operating point of an extracted transmitter (an inner node of a stack between two devices that are
# off, a model's noise node, a supply piece), and ngspice goes on to converge. Runs on KLU may pass
# these lines, which are counted and kept beside the run; a run that aborts or fails still fails.
KLU_SINGULAR = re.compile(r"^\s*warning: singular matrix:\s+check node \S+\s*$", re.I)


class SimulationError(RuntimeError):
    pass


# ngspice runs started by this process, for the search's account of its cost
_started = [0]
_lock = threading.Lock()


def run_count():
    return _started[0]


def prepare(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    return folder


def problem(output, tolerate=None):
    """The first line of output that makes a run fail, and the lines that tolerate let pass."""
    passed = []
    for line in output.splitlines():
        if tolerate is not None and tolerate.match(line):
            passed.append(line.strip())
            continue
        if ERROR_PATTERNS.search(line):
            return line.strip(), passed
    return None, passed


def run(deck, folder, name="deck.sp", runs=1, tolerate=None):
    folder = prepare(folder)
    path = folder / name
    path.write_text(deck)
    env = dict(os.environ, PDK_ROOT=str(kit.pdk_root()), PDK=kit.NAME, OMP_NUM_THREADS="1")
    with _lock:
        _started[0] += 1
    try:
        done = subprocess.run(
            ["ngspice", "-b", name], cwd=folder, env=env, capture_output=True, text=True,
            stdin=subprocess.DEVNULL,
        )
    except FileNotFoundError as missing:
        raise SimulationError("ngspice is not on PATH") from missing
    output = done.stdout + done.stderr
    (folder / (path.stem + ".out")).write_text(output)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {path}: {last_lines(output)}")
    line, passed = problem(output, tolerate)
    if line is not None:
        raise SimulationError(f"ngspice reported an error in {path}: {line}")
    if passed:
        (folder / (path.stem + ".warnings")).write_text("\n".join(passed) + "\n")
    return output


def results(output, names, marker="RESULT"):
    """Collect `RESULT name = value` lines; every expected name must appear exactly once."""
    found = {}
    for line in output.splitlines():
        if not line.startswith(marker + " "):
            continue
        match = RESULT.match(line[len(marker) + 1:].strip())
        if not match:
            raise SimulationError(f"unparsed result line: {line.strip()}")
        key, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"unparsed value in result line: {line.strip()}") from None
        if key in found:
            raise SimulationError(f"result {key} printed twice")
        found[key] = value
    missing = [key for key in names if key not in found]
    if missing:
        raise SimulationError(f"results missing from the ngspice output: {', '.join(missing)}")
    return found


def last_lines(text, count=5):
    return " | ".join(text.strip().splitlines()[-count:])
