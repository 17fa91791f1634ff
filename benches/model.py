#!/usr/bin/env python3
"""Real-number model of one channel against its transistors, a command bench of signoff."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossing, read_table, transition  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "benches" / "channel_fixture.sp"
MODEL_DIR = ROOT / "model"
MODEL = MODEL_DIR / "tusk_channel_rn.sv"
MODEL_BENCH = MODEL_DIR / "tusk_channel_rn_edge.sv"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DRIVER = "sky130_fd_sc_hd__buf_2"

# corners with a committed parameter set; each is chosen by the define TUSK_CORNER_<NAME>
MODEL_CORNERS = ("tt", "ss_cold", "ff_cold", "sf_hot", "fs_hot")
VHS_GRID = (3.0, 3.5, 4.0, 4.5, 5.0, 5.5)
DRAIN_STEPS = 40
ROW_OHM = 20.0
TURN_ON_SHARE = 0.5
STEP_NS = 0.1

# pulses on d, at the 50% points of the source's ramps: the edge bench's, and a shorter one for the delays
EDGE_RISE, EDGE_FALL, EDGE_STOP = 50.5e-9, 350.5e-9, 700e-9
DELAY_RISE, DELAY_FALL, DELAY_STOP = 20.5e-9, 220.5e-9, 280e-9


# lines of a tool's log that void the run, besides those starting with error or fatal
FAILURE_WORDS = ("error:", "aborted", "timestep too small", "iteration limit")


class BenchError(Exception):
    pass


# tables

def read_columns(path, scale, until=None):
    """Columns of a wrdata table by lower-case name; the first must be scale, and reach until if given."""
    try:
        return read_table(path, scale, until)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def column(table, name):
    try:
        return table[name]
    except KeyError:
        raise BenchError(f"the table has no column {name}") from None


# measurements

def device_curve(table, vhs, pull_up, steps=DRAIN_STEPS):
    """Output current at full drive on the drain grid k vhs / steps, from a DC sweep of vout.

    The pmos current flows from vhs into out and the nmos current from out to ground, both
    positive. The curve must fall towards the device's own rail and vanish there.
    """
    drain, current = column(table, "v-sweep"), column(table, "i(vout)")
    grid = np.linspace(0.0, vhs, steps + 1)
    if abs(drain[0]) > 1e-6 or abs(drain[-1] - vhs) > 1e-6 or len(drain) != steps + 1:
        raise BenchError(f"the sweep does not run from 0 to {vhs} V in {steps} steps")
    if np.any(np.abs(drain - grid) > 1e-6):
        raise BenchError("the sweep points are not on the drain grid")
    curve = current if pull_up else -current
    peak = curve[0] if pull_up else curve[-1]
    rail = curve[-1] if pull_up else curve[0]
    name = "pmos" if pull_up else "nmos"
    if peak < 1e-3:
        raise BenchError(f"the {name} gives {peak * 1e3:.3g} mA at full swing, the channel does not drive")
    if abs(rail) > 0.01 * peak:
        raise BenchError(f"the {name} gives {rail * 1e3:.3g} mA at its own rail")
    slope = np.diff(curve) if pull_up else -np.diff(curve)
    if np.any(slope > 0.001 * peak):
        raise BenchError(f"the {name} curve is not monotonic over the drain swing")
    return curve


def turn_on_delay(table, vdd, full_current, rising, start):
    """Time from d 50% to the row resistor's current reaching TURN_ON_SHARE of the device's DC current.

    The model switches its device on as a step, and the step that carries the same charge as a
    linear turn-on sits at the middle of the ramp, so the share is one half.
    """
    time = column(table, "time")
    d = column(table, "v(d)")
    current = (column(table, "v(out)") - column(table, "v(row)")) / ROW_OHM
    edge = "rise" if rising else "fall"
    d_edge = crossing(time, d, vdd / 2, edge, start)
    if rising:
        on = crossing(time, current, TURN_ON_SHARE * full_current, "rise", d_edge)
    else:
        on = crossing(time, current, -TURN_ON_SHARE * full_current, "fall", d_edge)
    return on - d_edge


def edge_figures(table, vhs, vdd=None):
    """Rise and fall, 10 to 90% of vhs at the row line, and the 50% delays from d."""
    time, row, d = column(table, "time"), column(table, "v(row)"), column(table, "v(d)")
    threshold = (vdd if vdd is not None else 1.0) / 2
    d_rise = crossing(time, d, threshold, "rise")
    d_fall = crossing(time, d, threshold, "fall", d_rise)
    return {
        "rise": transition(time, row, 0.1 * vhs, 0.9 * vhs, "rise", d_rise),
        "fall": transition(time, row, 0.1 * vhs, 0.9 * vhs, "fall", d_fall),
        "delay_rise": crossing(time, row, vhs / 2, "rise", d_rise, d_fall) - d_rise,
        "delay_fall": crossing(time, row, vhs / 2, "fall", d_fall) - d_fall,
    }


def error_pct(model, transistors):
    if transistors <= 0:
        raise BenchError("the transistors' edge time is not positive")
    return (model - transistors) / transistors * 100


# decks

def kit_cell(pdk_root, name):
    """Text of one subcircuit of the kit's standard-cell SPICE."""
    path = Path(pdk_root) / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        if inside:
            lines.append(line)
            if words[:1] == [".ends"]:
                return "\n".join(lines) + "\n"
    raise BenchError(f"{path}: no subcircuit {name}")


def fixture_lines(path=FIXTURE):
    """The channel fixture, with its schematic includes left out, since the netlist under test comes
    from signoff, and its other includes made absolute."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if len(words) != 2:
                raise BenchError(f"{path}: unparsed include {line!r}")
            if words[1].startswith("../cells/"):
                continue
            line = f".include {(Path(path).parent / words[1]).resolve()}"
        lines.append(line)
    return lines


def deck(title, environment, body, control):
    head = [title, f".include {environment['header']}", f".include {environment['netlist']}",
            ".include driver.spice", *fixture_lines()]
    return "\n".join(head + body + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                                    "option numdgt=10", *control, ".endc", ".end"]) + "\n"


def curves_deck(environment):
    control = []
    for vhs in VHS_GRID:
        for name, level in (("pmos", environment["vdd"]), ("nmos", 0.0)):
            control += [f"alterparam vhs = {vhs}", f"alterparam drive = {level}", "reset",
                        f"dc vout 0 {vhs} {vhs / DRAIN_STEPS:.10g}", f"wrdata {name}_{vhs}.txt i(vout)"]
    return deck("TUSK model bench: DC curves of the output pair at full drive", environment,
                [".param drive = 0", "vsource dsrc 0 {drive}", "vout out 0 0"], control)


def pulse_source(rise, fall):
    return (f"vsource dsrc 0 pwl(0 0 {rise - 0.5e-9:.6g} 0 {rise + 0.5e-9:.6g} {{vdd}} "
            f"{fall - 0.5e-9:.6g} {{vdd}} {fall + 0.5e-9:.6g} 0)")


def delays_deck(environment):
    control = []
    for vhs in VHS_GRID:
        control += [f"alterparam vhs = {vhs}", "reset", f"tran 0.05n {DELAY_STOP:.6g} 0 0.5n",
                    f"wrdata delay_{vhs}.txt v(d) v(out) v(row)"]
    return deck("TUSK model bench: turn-on delays of the output pair", environment,
                [pulse_source(DELAY_RISE, DELAY_FALL)], ["save v(d) v(out) v(row)", *control])


def edge_deck(environment):
    return deck("TUSK model bench: edge of the transistors", environment,
                [pulse_source(EDGE_RISE, EDGE_FALL)],
                ["save v(d) v(row)", f"tran 0.05n {EDGE_STOP:.6g} 0 0.5n", "wrdata edge.txt v(d) v(row)"])


def run(command, folder, log):
    """Run a tool in folder, keep its output in log, and fail on a non-zero exit or an error line."""
    with open(Path(folder) / log, "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (Path(folder) / log).read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FAILURE_WORDS)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{' '.join(map(str, command))} failed ({result.returncode}): {(bad or ['see ' + log])[0]}")


def spice(folder, name, text):
    (Path(folder) / name).write_text(text)
    run(["ngspice", "-b", name], folder, name.replace(".sp", ".log"))


# model parameters

def params_include(source, curves, delays):
    """The model's parameter include: curves[vhs] = (pmos, nmos) on the drain grid, delays[vhs] = (rise, fall) in s."""
    count = len(VHS_GRID)
    steps = set(np.diff(VHS_GRID).round(9))
    if len(steps) != 1:
        raise BenchError("the vhs grid is not evenly spaced")
    lines = [f"// generated by make model-params (benches/model.py) from {source}, do not edit",
             f"localparam integer VHS_POINTS = {count};",
             f"localparam real VHS_FIRST = {VHS_GRID[0]};",
             f"localparam real VHS_STEP = {steps.pop()};",
             f"localparam integer DRAIN_STEPS = {DRAIN_STEPS};", ""]
    for name, which in (("delay_rise_ns", 0), ("delay_fall_ns", 1)):
        lines += [f"function automatic real {name}(input integer vhs_index);", "  case (vhs_index)"]
        lines += [f"    {index}: return {delays[vhs][which] * 1e9:.6f};" for index, vhs in enumerate(VHS_GRID)]
        lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    for name, which in (("pmos_point", 0), ("nmos_point", 1)):
        lines += [f"function automatic real {name}(input integer vhs_index, input integer drain_index);",
                  "  case (vhs_index)"]
        for index, vhs in enumerate(VHS_GRID):
            lines += [f"    {index}: case (drain_index)"]
            lines += [f"      {point}: return {current:.6e};" for point, current in enumerate(curves[vhs][which])]
            lines += ["      default: return 0.0;", "    endcase"]
        lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


def params_name(corner):
    """File name of a corner's parameter include; a corner without one fails."""
    if corner not in MODEL_CORNERS:
        raise BenchError(f"the model has no parameter set for the corner {corner!r}")
    return f"tusk_channel_rn_params_{corner}.svh"


def corner_define(corner):
    params_name(corner)
    return f"-DTUSK_CORNER_{corner.upper()}"


def run_model(folder, vhs, include_dir=None, corner=None):
    """Compile and run the model's edge in Icarus in folder, with the parameter set of corner (tt if not given)
    from include_dir (folder if not given); returns its table. Icarus looks in its working folder first, so
    folder must hold no other include."""
    timing = {"STEP_NS": STEP_NS, "RISE_NS": EDGE_RISE * 1e9, "FALL_NS": EDGE_FALL * 1e9, "STOP_NS": EDGE_STOP * 1e9}
    overrides = [f"-Ptusk_channel_rn_edge.{name}={value:.6g}" for name, value in timing.items()]
    defines = [] if corner is None else [corner_define(corner)]
    include_dir = folder if include_dir is None else include_dir
    run(["iverilog", "-g2012", "-I", str(include_dir), *defines, *overrides, "-o", "model.vvp", str(MODEL),
         str(MODEL_BENCH)], folder, "iverilog.log")
    run(["vvp", "-n", "model.vvp", f"+vhs={vhs}", "+table=model.txt"], folder, "vvp.log")
    return read_columns(Path(folder) / "model.txt", "time", EDGE_STOP - 2 * STEP_NS * 1e-9)


# bench

def environment_from(variables):
    try:
        return {"folder": Path(variables["SIGNOFF_DIR"]), "header": variables["SIGNOFF_HEADER"],
                "netlist": variables["SIGNOFF_NETLIST"], "vdd": float(variables["SIGNOFF_VDD"]),
                "vhs": float(variables["SIGNOFF_VHS"]), "corner": variables["SIGNOFF_CORNER"],
                "temp": variables["SIGNOFF_TEMP"], "pdk_root": variables["PDK_ROOT"]}
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    except ValueError as error:
        raise BenchError(f"unparsed supply: {error}") from None


def measure_channel(environment):
    """DC curves and turn-on delays over the vhs grid."""
    folder = environment["folder"]
    (folder / "driver.spice").write_text(kit_cell(environment["pdk_root"], DRIVER))
    spice(folder, "curves.sp", curves_deck(environment))
    spice(folder, "delays.sp", delays_deck(environment))
    curves, delays = {}, {}
    for vhs in VHS_GRID:
        pmos = device_curve(read_columns(folder / f"pmos_{vhs}.txt", "v-sweep"), vhs, True)
        nmos = device_curve(read_columns(folder / f"nmos_{vhs}.txt", "v-sweep"), vhs, False)
        table = read_columns(folder / f"delay_{vhs}.txt", "time", DELAY_STOP)
        rise = turn_on_delay(table, environment["vdd"], pmos[0], True, 0.0)
        fall = turn_on_delay(table, environment["vdd"], nmos[-1], False, DELAY_RISE + 10e-9)
        curves[vhs], delays[vhs] = (pmos, nmos), (rise, fall)
    return curves, delays


def main():
    environment = environment_from(os.environ)
    vhs, folder, corner = environment["vhs"], environment["folder"], environment["corner"]
    if vhs not in VHS_GRID:
        raise BenchError(f"vhs {vhs} V is not on the model's grid {VHS_GRID}")
    source = (f"ngspice runs of tusk_channel at {corner}, vdd {environment['vdd']} V, "
              f"{environment['temp']} C, in its run at vhs {vhs} V")

    # a fresh parameter set from this run, which make model-params commits, written before the committed
    # set is judged so that a corner's first set can be made
    curves, delays = measure_channel(environment)
    (folder / params_name(corner)).write_text(params_include(source, curves, delays))

    # the model as it ships: the committed set of this corner, chosen by its define in the model folder
    spice(folder, "edge.sp", edge_deck(environment))
    transistors = edge_figures(read_columns(folder / "edge.txt", "time", EDGE_STOP), vhs, environment["vdd"])
    committed = folder / "committed"
    committed.mkdir(exist_ok=True)
    model = edge_figures(run_model(committed, vhs, MODEL_DIR, corner), vhs)

    pmos, nmos = curves[vhs]
    figures = {
        "rise_error_pct": error_pct(model["rise"], transistors["rise"]),
        "fall_error_pct": error_pct(model["fall"], transistors["fall"]),
        "pmos_current_ma": pmos[0] * 1e3,
        "nmos_current_ma": nmos[-1] * 1e3,
        "delay_rise_ns": delays[vhs][0] * 1e9,
        "delay_fall_ns": delays[vhs][1] * 1e9,
        "rise_ns": transistors["rise"] * 1e9,
        "fall_ns": transistors["fall"] * 1e9,
        "model_rise_ns": model["rise"] * 1e9,
        "model_fall_ns": model["fall"] * 1e9,
        "row_delay_rise_ns": transistors["delay_rise"] * 1e9,
        "row_delay_fall_ns": transistors["delay_fall"] * 1e9,
        "model_row_delay_rise_ns": model["delay_rise"] * 1e9,
        "model_row_delay_fall_ns": model["delay_fall"] * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
