# ----------------------------------------------------------------------------
# spice.py  batch ngspice runs and the figures they print
# ----------------------------------------------------------------------------
import math
import os
import re
import shutil
import signal
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    """An ngspice run that failed, timed out or logged an error."""


# One thread a run. A .spiceinit is used because ngspice reads num_threads
# when it sets up each circuit, and `-D num_threads=1` does not reach the
# analyses of a deck that has no .control section.
INIT_LINES = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]

ERROR = re.compile(
    r"^\s*(?:error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
    r"no such vector|unable to open|could not find a valid modelname|no such command|"
    r"^\s*undefined parameter|too (?:few|many) parameters for subcircuit",
    re.I)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:,\s*({NUMBER}))?((?:\s+\w+\s*=\s*\S+)*)\s*$")
FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!|^\s*error: measure\s+(\w+)", re.I)


def include(path):
    """An .include line of `path`, quoted so that a path with spaces reads whole; a path with a quote raises."""
    text = str(path)
    if '"' in text or "\n" in text:
        raise SimulationError(f"{text!r}: a path with a quote or a line break cannot be included")
    return f'.include "{text}"'


def init_file(folder):
    """Write the folder's .spiceinit: an inherited one (SPICE_USERINIT_DIR) plus one thread."""
    lines = []
    inherited = os.environ.get("SPICE_USERINIT_DIR")
    if inherited and Path(inherited).resolve() != Path(folder).resolve():
        source = Path(inherited) / ".spiceinit"
        if source.is_file():
            lines = source.read_text().splitlines()
    lines = [line for line in lines if not re.match(r"\s*set\s+num_threads\b", line)]
    lines += [line for line in INIT_LINES if line not in lines]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def errors(log):
    """The lines of a log that make its results worthless."""
    return [line.strip()[:200] for line in log.splitlines() if ERROR.search(line)]


def run(deck_text, folder, name, minutes=10):
    """Write folder/name.sp, run `ngspice -b` on it in folder and return the log.

    Raises SimulationError on a non-zero exit, a time-out after `minutes`, or
    any error line in the log. The log is also kept as folder/name.log.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")
    init_file(folder)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))

    # Line buffering keeps stderr messages out of printed numbers
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", "-eL"] + command
    try:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace",
                                   start_new_session=True)
    except OSError as error:
        raise SimulationError(f"{deck}: cannot start ngspice: {error}") from None
    try:
        log, _ = process.communicate(timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        log, _ = process.communicate()
        (folder / f"{name}.log").write_text(log)
        raise SimulationError(f"{deck}: timed out after {minutes:g} min") from None
    (folder / f"{name}.log").write_text(log)

    found = errors(log)
    if process.returncode != 0:
        found.append(f"exit code {process.returncode}")
    if found:
        raise SimulationError(f"{deck}: " + "; ".join(found[:3]) + (" ..." if len(found) > 3 else ""))
    return log


def values(log):
    """{name: value} of the `name = number` lines that meas, print and echo write.

    The last value of a name wins. A complex value counts only with a zero
    imaginary part, and a measure that failed once is left out.
    """
    failed = set()
    found = {}
    for line in log.splitlines():
        match = FAILED.match(line)
        if match:
            failed.add((match[1] or match[2]).lower())
            continue
        match = VALUE.match(line)
        if not match:
            continue
        if match[3] is not None and float(match[3]) != 0.0:
            continue
        found[match[1].lower()] = float(match[2])
    return {name: value for name, value in found.items() if name not in failed and math.isfinite(value)}
