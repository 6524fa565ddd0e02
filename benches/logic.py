#!/usr/bin/env python3
"""Self-checking testbench of the search around its balance-sign model, and the reset test, in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError

SOURCES = [ROOT / "rtl" / "sar_search.sv"]
TESTBENCHES = {
    "sar_tb": "failures",
    "sar_reset_tb": "unknown_outputs",
}
IVERILOG = ["iverilog", "-g2012", "-Wall", "-Wno-timescale"]
MINUTES = 5


def summary(log, name):
    """The count that a testbench log prints once as 'name = N'."""
    lines = re.findall(rf"(?m)^[ \t]*{re.escape(name)}\b.*$", log)
    if not lines:
        raise MeasureError(f"no '{name} = N' line in the log")
    if len(lines) > 1:
        raise MeasureError(f"{len(lines)} '{name}' lines in the log, one expected")
    found = re.fullmatch(rf"[ \t]*{re.escape(name)} = (\d+)[ \t]*", lines[0])
    if not found:
        raise MeasureError(f"garbled summary line: {lines[0].strip()!r}")
    return int(found[1])


def tool(command, folder, log):
    """Run one tool in folder, keep its output in log, and raise on a missing tool, a time-out or an error exit."""
    if shutil.which(command[0]) is None:
        raise MeasureError(f"{command[0]} is not on the PATH")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{command[0]} ran over {MINUTES} min; see {log}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode:
        raise MeasureError(f"{command[0]} failed with exit code {done.returncode}; see {log}")
    return text


def run(folder, top):
    bench = ROOT / "tests" / "cases" / f"{top}.sv"
    tool(IVERILOG + ["-s", top, "-o", f"{top}.vvp", str(bench)] + [str(source) for source in SOURCES],
         folder, folder / f"{top}.compile.log")
    return tool(["vvp", "-n", f"{top}.vvp"], folder, folder / f"{top}.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    figures = {}
    for top, name in TESTBENCHES.items():
        log = run(folder, top)
        figures[name] = summary(log, name)
        for line in re.findall(r"(?m)^(?:error|logic|reset): .*$", log)[-21:]:
            print(f"{top}: {line}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"logic: {error}")
