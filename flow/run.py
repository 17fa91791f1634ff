#!/usr/bin/env python3
"""Run the stock sky130hd flow on tusk_token and time the routed block at its slow and fast corners."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBS = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
THREADS = "2"


class FlowError(Exception):
    pass


def route_violations(log_text):
    """Violations left by the last iteration of the detailed router."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("the detailed route log has no violation count")
    return int(counts[-1])


def report_violations(report_text):
    """Violations listed in the router's DRC report, which is empty when there are none."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def slacks(output, corner):
    found = {}
    for figure in ("setup", "hold"):
        name = f"{corner}_{figure}_slack_ns"
        values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", output, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"{name} is printed {len(values)} times by the timing session")
        found[name] = float(values[0])
    return found


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode:
        raise FlowError(f"{' '.join(map(str, command[:3]))} exited {result.returncode}, see {log}")
    return Path(log).read_text()


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TUSK_ROOT=str(ROOT), WORK_HOME=str(work), NUM_CORES=THREADS)
    started = time.monotonic()

    # stock flow up to the final database, never lvs
    run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk",
         f"WORK_HOME={work}", f"TUSK_ROOT={ROOT}", f"NUM_CORES={THREADS}", "finish"], work / "flow.log", env)
    results = work / "results/sky130hd/tusk_token/base"
    logs = work / "logs/sky130hd/tusk_token/base"
    reports = work / "reports/sky130hd/tusk_token/base"

    violations = route_violations((logs / "5_2_route.log").read_text())
    listed = report_violations((reports / "5_route_drc.rpt").read_text())
    if listed != violations:
        raise FlowError(f"the router counts {violations} violations and its report lists {listed}")
    figures = {"route_violations": violations}

    for corner, liberty in CORNERS.items():
        corner_env = dict(env, TUSK_CORNER=corner, TUSK_LIB=f"{os.environ['PDK_ROOT']}/{LIBS}/{liberty}",
                          TUSK_ODB=str(results / "6_final.odb"), TUSK_SPEF=str(results / "6_final.spef"),
                          TUSK_SDC=str(ROOT / "flow/tusk_token.sdc"))
        output = run(["openroad", "-no_init", "-no_splash", "-threads", THREADS, "-exit", str(ROOT / "flow/slack.tcl")],
                     work / f"slack_{corner}.log", corner_env)
        figures.update(slacks(output, corner))

    print(f"flow and timing took {time.monotonic() - started:.0f} s in {work}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
