#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure import flow

PLATFORM = "ihp-sg13g2"
THREADS = 2

# The platform's full deck, run on one thread. Its density rules are switched off, because they
# hold over a finished chip after its fill and can't be met by a block of 110 um on its own.
DRC_DECK = Path("platforms") / PLATFORM / "drc" / "sg13g2_maximal.lydrc"


def run(command, log):
    # the flow's own make must not join the jobs of a make that called this script
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if status:
        raise MeasureError(f"{command[0]} stopped with status {status}, see {log}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()
    if args.out is None:
        raise MeasureError("give --out or run under signoff (SIGNOFF_DIR)")
    if not os.environ.get("FLOW_HOME"):
        raise MeasureError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    work = args.out.resolve() / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    started = time.monotonic()

    # stock flow, synthesis to the final GDS
    run(["make", "-C", str(flow_home),
         f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={work}",
         f"NUM_CORES={THREADS}"],
        work / "flow.log")
    results = work / "results" / PLATFORM / "sar_search" / "base"
    reports = work / "reports" / PLATFORM / "sar_search" / "base"

    # kit rules on the final layout
    run(["klayout", "-b", "-r", str(flow_home / DRC_DECK),
         "-rd", f"in_gds={results / '6_final.gds'}",
         "-rd", f"report_file={reports / '6_drc.lyrdb'}",
         "-rd", "densityRules=false",
         "-rd", "threads=1"],
        work / "drc.log")

    slack = {(check, corner): flow.worst_slack(flow.read_report(reports / f"6_{check}_{corner}.rpt"), corner)
             for check in ("setup", "hold") for corner in ("slow", "fast")}
    violations = (flow.route_violations(flow.read_report(reports / "5_route_drc.rpt"))
                  + flow.drc_errors(flow.read_report(reports / "6_drc.lyrdb")))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s CPU", file=sys.stderr)
    print(f"setup_slack_ns = {slack['setup', 'slow']:.3f}")
    print(f"hold_slack_ns = {slack['hold', 'fast']:.3f}")
    print(f"setup_slack_fast_ns = {slack['setup', 'fast']:.3f}")
    print(f"hold_slack_slow_ns = {slack['hold', 'slow']:.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"flow: {error}")
