import re
import subprocess
from pathlib import Path

from ._checks import MeasureError

FAILURES = re.compile(r"(?im)^\s*(error\b.*|.*\btimestep too small.*|.*\bsimulation interrupted.*|.*\bno simulations run.*"
                      r"|.*\bcould not find a valid modelname.*|.*\bunknown subckt.*|.*\btoo (few|many) parameters.*)$")


def failures(log):
    """The lines of an ngspice log that make its results worthless."""
    return [match[0].strip() for match in FAILURES.finditer(log)]


def run(folder, name, deck, minutes=10):
    """Run a deck in batch mode in folder; raise MeasureError on any failure, with the log kept beside it."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise MeasureError(f"ngspice ran over {minutes} min on {path}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = failures(text)
    if done.returncode or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {path}: {reason}; see {log}")
    return text
