#!/usr/bin/env python3
"""Stock ORFS flow for foyfront_logic in build/flow, then its sign-off figures."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from foyfront import flow_report  # noqa: E402

WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast", "tt")


def main():
    if "FLOW_HOME" not in os.environ:
        print("flow: FLOW_HOME is not set", file=sys.stderr)
        return 1
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    make = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk"]
    env = dict(os.environ, TMPDIR="/tmp")

    # flow, then one report per corner
    steps = [(make, env)]
    for corner in CORNERS:
        report = WORK / f"report_{corner}.txt"
        steps.append((make + ["run", f"RUN_SCRIPT={ROOT}/flow/report.tcl", f"RUN_LOG_NAME_STEM=report_{corner}"],
                      dict(env, FLOW_CORNER=corner, FLOW_REPORT=str(report))))
    with open(WORK / "flow.log", "w") as log:
        for command, step_env in steps:
            done = subprocess.run(command, cwd=WORK, env=step_env, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode:
                print(f"flow: '{' '.join(command[3:]) or 'make'}' exited {done.returncode}, see {WORK / 'flow.log'}",
                      file=sys.stderr)
                return 1

    try:
        figures = flow_report.read(WORK / f"report_{corner}.txt" for corner in CORNERS)
    except flow_report.FlowReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = round((usage.ru_utime + usage.ru_stime) / 60, 2)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
