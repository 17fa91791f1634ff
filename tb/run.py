#!/usr/bin/env python3
"""Run the token register's self-checking bench and its reset test in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELL_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


class LogicError(Exception):
    pass


def figure(text, name):
    """The one non-negative count printed as 'name = N'."""
    values = re.findall(rf"^{re.escape(name)} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise LogicError(f"'{name} = N' is printed {len(values)} times")
    return int(values[0])


def bench_failures(text):
    if figure(text, "judged checks") == 0:
        raise LogicError("the bench judged nothing")
    return figure(text, "logic.failures")


def reset_unknowns(text):
    if figure(text, "reset samples") == 0:
        raise LogicError("the reset test sampled nothing")
    return figure(text, "unknown_outputs")


def run(command, log):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise LogicError(f"{command[0]} exited {result.returncode}, see {log}")
    return result.stdout


def simulate(name, sources, work, defines=()):
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, "-I", "model", *defines, *sources], work / f"{name}.compile.log")
    return run(["vvp", "-n", image], work / f"{name}.log")


def main():
    if not os.environ.get("PDK_ROOT"):
        raise LogicError("PDK_ROOT is not set")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    work.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ["PDK_ROOT"]) / CELL_MODELS

    # gate netlist of this tree's RTL
    gates = work / "token"
    gates.mkdir(exist_ok=True)
    result = subprocess.run(["yosys", "-q", "-l", gates / "synth.log", "-c", "scripts/synth_token.tcl"], cwd=ROOT,
                            env=dict(os.environ, TOKEN_OUT=str(gates), TMPDIR="/tmp"), capture_output=True, text=True)
    if result.returncode:
        raise LogicError(f"yosys exited {result.returncode}, see {gates / 'synth.log'}")

    failures = bench_failures(simulate("bench", ["tb/tusk_token_tb.sv", "rtl/tusk_token.sv",
                                                 "model/tusk_channel_rn.sv"], work))
    unknown_rtl = reset_unknowns(simulate("reset_rtl", ["tb/tusk_token_reset_tb.sv", "rtl/tusk_token.sv"], work))
    unknown_gates = reset_unknowns(simulate(
        "reset_gates", ["tb/tusk_token_reset_tb.sv", gates / "tusk_token.v",
                        cells / "primitives.v", cells / "sky130_fd_sc_hd.v"],
        work, ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]))

    print(f"unknown output bits after reset: {unknown_rtl} on the RTL, {unknown_gates} on the gate netlist")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
