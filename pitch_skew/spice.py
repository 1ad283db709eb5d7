"""ngspice runs for the benches"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                   r"interrupted due to error|unable to open|"
                   r"no such vector|could not find|undefined parameter|too (few|many) parameters", re.I | re.M)
DONE = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I | re.M)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)", re.M)


class SimulationError(RuntimeError):
    pass


def log(message):
    """Progress goes to stderr, so that stdout holds figures alone."""
    print(message, file=sys.stderr, flush=True)


def run_folder():
    """The folder that signoff gives the bench, holding header.spice and cells.spice."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set: run the bench through signoff")
    folder = Path(folder)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ.get(name, "")).is_file():
            raise SimulationError(f"{name} does not name a file")
    return folder


def place_deck(name, folder, replace=None, target=None):
    """Copy a deck from benches/ into the run folder as target (its own name by default), with named words replaced."""
    text = (ROOT / "benches" / name).read_text()
    for old, new in (replace or {}).items():
        if old not in text:
            raise SimulationError(f"{name} holds no {old} to replace")
        text = text.replace(old, str(new))
    target = Path(folder) / (target or name)
    target.write_text(text)
    return target


def run(deck, analyses=1, minutes=60):
    """Run a deck in its own folder and return the log, failing on any error or unfinished analysis."""
    deck = Path(deck)
    logfile = deck.with_suffix(".log")
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    log(f"running {deck.name}")
    with open(logfile, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = logfile.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode}; see {logfile}")
    if found := ERROR.search(text):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}'; see {logfile}")
    finished = DONE.findall(text)
    if len(finished) < analyses:
        raise SimulationError(f"{len(finished)} of {analyses} analyses finished; see {logfile}")
    return text


def measures(text, names):
    """The values of named .meas results in a log; a failed or missing one is an error."""
    failed = {(a or b).lower() for a, b in FAILED_MEASURE.findall(text)}
    found = {name.lower(): float(value) for name, value in MEASURE.findall(text)}
    values = {}
    for name in names:
        if name.lower() in failed or name.lower() not in found:
            raise SimulationError(f"the measure {name} failed or is missing")
        values[name] = found[name.lower()]
    return values


def figure(name, value, digits=5):
    """Print one figure for signoff; a value that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise SimulationError(f"the figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
