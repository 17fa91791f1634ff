#!/usr/bin/env python3
"""Figures of the TUSK benches, read from the tables that the decks write with wrdata.

Usage: measure.py BENCH FOLDER. Prints one "name = value" line a figure and exits non-zero
when a figure cannot be measured. The stress bench reads the run's netlist and rawfiles instead
of a table.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# tables

def read_table(path, scale="time", until=None):
    """Columns of a wrdata table by lower-case name; the first must be scale, and reach until if given."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise MeasureError(f"{path}: the first line is not a header starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line") from None
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {len(names)} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    if until is not None and data[-1, 0] < until * (1 - 1e-6):
        raise MeasureError(f"{path}: {scale} stops at {data[-1, 0]:.4g}, short of {until:.4g}")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the table has no column {name}") from None


# waveform primitives

def crossings(time, signal, level, edge="both"):
    """Times where signal crosses level, interpolated; edge is rise, fall or both."""
    above = signal > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        if edge == "rise" and not rising or edge == "fall" and rising:
            continue
        v0, v1 = signal[index], signal[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)))
    return found


def crossing(time, signal, level, edge, after=-math.inf, before=math.inf):
    """The first crossing in the window; a missing one is an error."""
    for when in crossings(time, signal, level, edge):
        if after <= when <= before:
            return when
    raise MeasureError(f"no {edge} crossing of {level:.4g} between {after:.4g} and {before:.4g} s")


def transition(time, signal, low, high, edge, after=-math.inf):
    """10 to 90% style transition time between the levels low and high."""
    if edge == "rise":
        start = crossing(time, signal, low, "rise", after)
        return crossing(time, signal, high, "rise", start) - start
    start = crossing(time, signal, high, "fall", after)
    return crossing(time, signal, low, "fall", start) - start


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def level_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, signal))


def settled_extreme(time, signal, start, stop, lowest=True, settle=1e-9, turn=0.02):
    """Lowest level of signal in start..stop once its edge is over (the highest with lowest=False).

    The edge is over settle after start, or sooner where the signal first turns back by more than
    turn volts from its running maximum (minimum). A node that stalls just past the threshold
    thus reads its stall level, and one that dips back reads the bottom of the dip.
    """
    if not time[0] <= start and start + settle < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run or is shorter than {settle:.3g} s")
    sign = 1.0 if lowest else -1.0
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = sign * np.interp(times, time, signal)
    back = np.nonzero(np.maximum.accumulate(values) - values > turn)[0]
    over = min(start + settle, times[back[0]]) if len(back) else start + settle
    rest = values[times >= over]
    return float(sign * min(np.min(rest, initial=np.inf), sign * level_at(time, signal, over)))


def ramp_threshold(time, level, output):
    """Input level at which an inverter's output equals its input, from one slow ramp of the input up and back down.

    The mean of the crossing going up and the one coming down takes out the inverter's lag.
    """
    difference = output - level
    if np.min(difference) > -0.5 * np.max(level):
        raise MeasureError("the inverter's output never fell well below its ramped input")
    down, up = crossings(time, difference, 0.0, "fall"), crossings(time, difference, 0.0, "rise")
    if len(down) != 1 or len(up) != 1 or up[0] < down[0]:
        raise MeasureError(f"the inverter met its input {len(down)} times going up and {len(up)} times coming down, expected once each")
    return (level_at(time, level, down[0]) + level_at(time, level, up[0])) / 2


def spare_threshold(table):
    """Input threshold of the spare inverter that the bench ramps after its pulse."""
    return ramp_threshold(column(table, "time"), column(table, "v(spare_in)"), column(table, "v(spare_a_n)"))


# benches

def input_pulse(table):
    """Time base, supply levels at the end of the run, and the 50% edges of the pulse on d."""
    time = column(table, "time")
    vdd, vhs = (level_at(time, column(table, name), time[-1]) for name in ("v(vdd)", "v(vhs)"))
    d = column(table, "v(d)")
    d_rise = crossing(time, d, vdd / 2, "rise")
    return time, vdd, vhs, d_rise, crossing(time, d, vdd / 2, "fall", d_rise)


def latch_figures(time, latch, vhs, d_rise, d_fall, threshold):
    """Shifter delays, edges and margins against the buffer's input threshold at the latch node lp."""
    rise = crossing(time, latch, threshold, "rise", d_rise, d_fall)
    fall = crossing(time, latch, threshold, "fall", d_fall)
    return {
        "latch_rise_ns": transition(time, latch, 0.1 * vhs, 0.9 * vhs, "rise", d_rise) * 1e9,
        "latch_fall_ns": transition(time, latch, 0.1 * vhs, 0.9 * vhs, "fall", d_fall) * 1e9,
        "shift_rise_ns": (crossing(time, latch, vhs / 2, "rise", d_rise) - d_rise) * 1e9,
        "shift_fall_ns": (crossing(time, latch, vhs / 2, "fall", d_fall) - d_fall) * 1e9,
        "threshold_v": threshold,
        "margin_rise_v": settled_extreme(time, latch, rise, d_fall) - threshold,
        "margin_fall_v": threshold - settled_extreme(time, latch, fall, time[-1], lowest=False),
    }


def gate_level(time, gate, current, level=1e-3):
    """Gate voltage at which a spare output device, its gate ramped, first carries level of drain current."""
    if not current[0] < level < np.max(current):
        raise MeasureError(f"the spare's current does not start below {level:.3g} A and pass it")
    return level_at(time, gate, crossing(time, current, level, "rise"))


def dead_times(time, pg, ng, pg_level, ng_level, d_rise, d_fall):
    """Time from one output device falling below its 1 mA gate level to the other rising above its own,
    for the rising and the falling row line; negative where both carry more than 1 mA.

    The device that turns off is taken at its last crossing and the one that turns on at its first,
    so that a gate that dips and recovers cannot hide an overlap.
    """
    def last(signal, level, edge, after, before):
        found = [when for when in crossings(time, signal, level, edge) if after <= when <= before]
        if not found:
            raise MeasureError(f"no {edge} crossing of {level:.4g} between {after:.4g} and {before:.4g} s")
        return found[-1]

    end = time[-1]
    return {
        "dead_time_rise_ns": (crossing(time, pg, pg_level, "fall", d_rise, d_fall) - last(ng, ng_level, "fall", d_rise, d_fall)) * 1e9,
        "dead_time_fall_ns": (crossing(time, ng, ng_level, "rise", d_fall, end) - last(pg, pg_level, "rise", d_fall, end)) * 1e9,
    }


def peak_currents(time, out, row, d_rise, d_fall, resistance=20.0):
    """Largest current of the output pair into the row line as it rises, and out of it as it falls,
    read across the line's series resistor."""
    current = (out - row) / resistance
    rising = (time >= d_rise) & (time < d_fall)
    falling = time >= d_fall
    if not rising.any() or not falling.any():
        raise MeasureError("no samples between the edges of d")
    return {"out_peak_rise_ma": float(np.max(current[rising])) * 1e3,
            "out_peak_fall_ma": float(np.max(-current[falling])) * 1e3}


def edge_figures(table, charge_window=300e-9):
    """Rise, fall and delays at the row line for one pulse on d, the charge from vhs during the fall,
    the latch node's figures against the threshold of a spare of the buffer's input inverter, the
    dead times of the output pair against the 1 mA gate levels of spares of its devices, and the
    pair's peak currents."""
    time, vdd, vhs, d_rise, d_fall = input_pulse(table)
    row, vhs_current = column(table, "v(row)"), column(table, "i(vhs)")
    row_rise = crossing(time, row, vhs / 2, "rise", d_rise, d_fall)
    row_fall = crossing(time, row, vhs / 2, "fall", d_fall)
    start = d_fall - 5e-9
    threshold = spare_threshold(table)
    pg_level = gate_level(time, column(table, "v(spare_pg)"), column(table, "i(vspare_pdrain)"))
    ng_level = gate_level(time, column(table, "v(spare_ng)"), -column(table, "i(vspare_ndrain)"))
    return {
        "rise_ns": transition(time, row, 0.1 * vhs, 0.9 * vhs, "rise", d_rise) * 1e9,
        "fall_ns": transition(time, row, 0.1 * vhs, 0.9 * vhs, "fall", d_fall) * 1e9,
        "delay_rise_ns": (row_rise - d_rise) * 1e9,
        "delay_fall_ns": (row_fall - d_fall) * 1e9,
        **latch_figures(time, column(table, "v(xchannel.lp)"), vhs, d_rise, d_fall, threshold),
        # ngspice gives a source's current into its positive node
        "fall_charge_pc": -integral(time, vhs_current, start, start + charge_window) * 1e12,
        **dead_times(time, column(table, "v(xchannel.pg)"), column(table, "v(xchannel.ng)"), pg_level, ng_level, d_rise, d_fall),
        "pg_1ma_v": pg_level,
        "ng_1ma_v": ng_level,
        **peak_currents(time, column(table, "v(out)"), row, d_rise, d_fall),
    }


def shifter_figures(table):
    """The latch node's figures of the shifter alone, against the threshold of a spare of its input inverter."""
    time, vdd, vhs, d_rise, d_fall = input_pulse(table)
    return latch_figures(time, column(table, "v(lp)"), vhs, d_rise, d_fall, spare_threshold(table))


def width_error(table):
    """Row-line width minus input width, both at their 50% crossings."""
    time, vdd, vhs, d_rise, d_fall = input_pulse(table)
    row = column(table, "v(row)")
    row_rise = crossing(time, row, vhs / 2, "rise", d_rise)
    row_fall = crossing(time, row, vhs / 2, "fall", row_rise)
    return {"error_ns": ((row_fall - row_rise) - (d_fall - d_rise)) * 1e9,
            "input_ns": (d_fall - d_rise) * 1e9}


def idle_currents(table, settle=1e-6, span=200e-9):
    """Mean vhs current of the channel holding each level, taken settle after each edge of d."""
    time, _, _, d_rise, d_fall = input_pulse(table)
    vhs_current = column(table, "i(vhs)")

    def mean(start):
        return -integral(time, vhs_current, start, start + span) / span * 1e6

    return {"hs_high_ua": mean(d_rise + settle), "hs_low_ua": mean(d_fall + settle)}


def walk_slots(table, slots, tolerance=25e-9, margin=0.1):
    """Count the slots in which the selected row pulses at its polarity with its own width.

    slots: list of (start, stop, selected, pol, widths), pol a sequence of 0/1 a channel and
    widths the width of each channel's wid pulse in seconds. Every other row must stay on its
    idle side of 50% through the slot and end it within margin of its idle rail.
    """
    time = column(table, "time")
    vhs = level_at(time, column(table, "v(vhs)"), time[-1])
    rows = [column(table, f"v(row{channel})") for channel in range(4)]
    good, notes = 0, []
    for number, (start, stop, selected, pol, widths) in enumerate(slots):
        faults = []
        for channel, row in enumerate(rows):
            idle = vhs if pol[channel] else 0.0
            found = [when for when in crossings(time, row, vhs / 2) if start < when < stop]
            ends_idle = abs(level_at(time, row, stop - 5e-9) - idle) <= margin * vhs
            if channel != selected:
                if found or not ends_idle:
                    faults.append(f"row {channel} left its idle level")
                continue
            if len(found) != 2:
                faults.append(f"row {channel} made {len(found)} crossings")
                continue
            if not ends_idle:
                faults.append(f"row {channel} did not end at its idle level")
                continue
            away = "fall" if pol[channel] else "rise"
            if found[0] not in crossings(time, row, vhs / 2, away):
                faults.append(f"row {channel} pulsed at the wrong polarity")
                continue
            width = found[1] - found[0]
            if abs(width - widths[channel]) > tolerance:
                faults.append(f"row {channel} pulse {width * 1e9:.1f} ns, expected {widths[channel] * 1e9:.0f} ns")
        good += not faults
        notes.append(f"slot {number}: " + ("good" if not faults else "; ".join(faults)))
    return good, notes


def power_figures(table, start, stop, resistance=20.0, edges_per_us=2.0):
    """Supply power less the load's own energy, over the window start to stop.

    The load term is vhs times the charge that the row lines take while their resistor current
    flows into them, which holds the driver's loss during the charge as well.
    """
    time = column(table, "time")
    vdd_level, vhs_level = column(table, "v(vdd)"), column(table, "v(vhs)")
    energy = integral(time, -column(table, "i(vdd)") * vdd_level, start, stop)
    energy += integral(time, -column(table, "i(vhs)") * vhs_level, start, stop)
    charge, edges = 0.0, 0
    vhs = level_at(time, vhs_level, stop)
    for channel in range(4):
        out, row = column(table, f"v(out{channel})"), column(table, f"v(row{channel})")
        current = (out - row) / resistance
        charge += integral(time, np.clip(current, 0, None), start, stop)
        edges += sum(start < when < stop for when in crossings(time, row, vhs / 2))
    span = stop - start
    expected = round(edges_per_us * span * 1e6)
    if edges != expected:
        raise MeasureError(f"{edges} row-line edges in {span * 1e6:.3g} us, expected {expected}")
    load = vhs * charge
    return {"power_mw": (energy - load) / span * 1e3, "raw_mw": energy / span * 1e3,
            "load_mw": load / span * 1e3, "edges": edges}


def startup_outputs(table, groups, when):
    """Rows at their idle level at time when: groups is a list of (prefix, pol)."""
    time = column(table, "time")
    good = 0
    for prefix, pol in groups:
        vhs = level_at(time, column(table, f"v({prefix}vhs)"), when)
        for channel in range(4):
            level = level_at(time, column(table, f"v({prefix}row{channel})"), when)
            good += abs(level - (vhs if pol[channel] else 0.0)) <= 0.1 * vhs
    return good


def settling(time, signal, start, stop, tolerance):
    """Time from start until signal stays within tolerance of its level 2 ns before start, judged up to 2 ns before stop."""
    base = level_at(time, signal, start - 2e-9)
    inside = (time > start) & (time <= stop - 2e-9)
    away = np.nonzero(np.abs(signal[inside] - base) > tolerance)[0]
    if away.size == 0:
        return 0.0
    last = time[inside][away[-1]]
    if last >= time[inside][-1]:
        raise MeasureError(f"no settling within {tolerance:.3g} of {base:.4g} before {stop:.4g} s")
    return float(last - start)


def neighbour_figures(table, tolerance=1e-3):
    """Victim delays beside a neighbour switching earlier, less the same delays alone, and nbias settling."""
    time = column(table, "time")
    vdd, vhs = (level_at(time, column(table, name), time[-1]) for name in ("v(vdd)", "v(vhs)"))

    def delays(pin, row_name):
        d, row = column(table, pin), column(table, row_name)
        d_rise = crossing(time, d, vdd / 2, "rise")
        d_fall = crossing(time, d, vdd / 2, "fall", d_rise)
        return (crossing(time, row, vhs / 2, "rise", d_rise, d_fall) - d_rise,
                crossing(time, row, vhs / 2, "fall", d_fall) - d_fall, d_rise, d_fall)

    pair_rise, pair_fall, _, _ = delays("v(d_victim)", "v(row_victim)")
    alone_rise, alone_fall, d_rise, d_fall = delays("v(d_alone)", "v(row_alone)")
    nbias = column(table, "v(nbias_alone)")
    settle = max(settling(time, nbias, d_rise, d_fall, tolerance), settling(time, nbias, d_fall, time[-1], tolerance))
    return {"delay_shift_rise_ns": (pair_rise - alone_rise) * 1e9, "delay_shift_fall_ns": (pair_fall - alone_fall) * 1e9,
            "nbias_settle_ns": settle * 1e9}


def pulse_peaks(table, widths):
    """Peak of the row line for each short pulse on d, in percent of vhs; widths are the nominal ones in order."""
    time = column(table, "time")
    vdd, vhs = (level_at(time, column(table, name), time[-1]) for name in ("v(vdd)", "v(vhs)"))
    d, row = column(table, "v(d)"), column(table, "v(row)")
    rises, falls = crossings(time, d, vdd / 2, "rise"), crossings(time, d, vdd / 2, "fall")
    if len(rises) != len(widths) or len(falls) != len(widths):
        raise MeasureError(f"{len(rises)} pulses on d, expected {len(widths)}")
    figures = {}
    for number, (width, rise, fall) in enumerate(zip(widths, rises, falls)):
        if abs((fall - rise) - width) > 1e-9:
            raise MeasureError(f"pulse {number} on d is {(fall - rise) * 1e9:.2f} ns wide, expected {width * 1e9:g} ns")
        stop = rises[number + 1] if number + 1 < len(rises) else time[-1]
        window = (time >= rise) & (time < stop)
        figures[f"peak_{width * 1e9:g}ns_pct"] = float(np.max(row[window])) / vhs * 100
    return figures


# netlists

MOS_MODEL = re.compile(r"sky130_fd_pr__\w*fet\w*$")
RATINGS = (("lv", re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")),
           ("hv", re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5$")))
GROUNDS = ("0", "gnd")


@dataclass
class Device:
    name: str
    model: str
    rating: str
    drain: str
    gate: str
    source: str
    body: str


def netlist_lines(path, kit=None, title=True, depth=0):
    """Logical lines of a SPICE deck and of the files it includes, in lower case.

    Comments and control blocks are dropped. Includes that lie under kit (the PDK) hold
    models, not the circuit, and are not read.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    if depth > 20:
        raise MeasureError(f"{path}: includes nest too deep")
    physical = path.read_text().split("\n")[1 if title else 0:]
    joined = []
    for line in physical:
        line = re.sub(r"(^|\s)[$;].*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}: continuation without a line")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines, control = [], False
    for line in joined:
        line = re.sub(r"\s*=\s*", "=", line)
        key = line.split()[0].lower()
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif control:
            continue
        elif key in (".include", ".inc", ".lib"):
            target = Path(line.split(None, 1)[1].split()[0].strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            if kit is not None and target.resolve().is_relative_to(Path(kit).resolve()):
                continue
            if key == ".lib":
                raise MeasureError(f"{path}: .lib outside the kit is not read ({target})")
            lines += netlist_lines(target, kit, False, depth + 1)
        else:
            lines.append(line.lower())
    return lines


def mos_devices(lines, within):
    """Every MOS device under the top-level instances within, with nodes as ngspice names them.

    Subcircuit instances are flattened, so a hierarchy of blocks and a flat extracted netlist
    read alike. A device is an M element, or an X element whose model is a kit FET.
    """
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} is defined inside {current[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            subcircuits[current[0]] = current[1:]
            current = None
        elif not words[0].startswith("."):
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")

    def expand(elements, prefix, ports, depth):
        if depth > 50:
            raise MeasureError(f"subcircuits nest too deep at {prefix}")
        for words in elements:
            name = words[0]
            if name[0] not in "xm":
                continue
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            if len(positional) < 2:
                raise MeasureError(f"element {prefix}{name} has no model")
            model, nodes = positional[-1], positional[:-1]
            if name[0] == "m":
                if len(positional) != 5:
                    raise MeasureError(f"device {prefix}{name} is not drain, gate, source, body and model")
                model, nodes = positional[4], positional[:4]

            def net(node):
                return "0" if node in GROUNDS else ports.get(node, prefix + node)

            if name[0] == "m" or MOS_MODEL.match(model):
                if len(nodes) != 4:
                    raise MeasureError(f"device {prefix}{name} has {len(nodes)} terminals, not 4")
                rating = next((rating for rating, pattern in RATINGS if pattern.match(model)), None)
                if rating is None:
                    raise MeasureError(f"device {prefix}{name}: no rating known for {model}")
                yield Device(prefix + name, model, rating, *(net(node) for node in nodes))
            elif name[0] == "x":
                if model not in subcircuits:
                    raise MeasureError(f"instance {prefix}{name}: no subcircuit {model}")
                names, body = subcircuits[model]
                if len(names) != len(nodes):
                    raise MeasureError(f"instance {prefix}{name} has {len(nodes)} nodes, {model} has {len(names)} ports")
                yield from expand(body, f"{prefix}{name}.", dict(zip(names, map(net, nodes))), depth + 1)

    devices = []
    for instance in within:
        chosen = [words for words in top if words[0] == instance]
        if len(chosen) != 1:
            raise MeasureError(f"the netlist has {len(chosen)} top-level instances named {instance}")
        devices += expand(chosen, "", {}, 0)
    if not devices:
        raise MeasureError(f"no MOS device under {', '.join(within)}")
    return devices


# rawfiles

def read_rawfile(path):
    """Node voltages of an ngspice rawfile, ascii or binary, with one real plot, by node name, and its time."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such rawfile")
    content = path.read_bytes()
    marks = [(content.find(mark), mark) for mark in (b"\nValues:\n", b"\nBinary:\n")]
    marks = [(place, mark) for place, mark in marks if place >= 0]
    if not marks:
        raise MeasureError(f"{path}: no values")
    place, mark = min(marks)
    header, body, binary = content[:place].decode("latin-1"), content[place + len(mark):], mark == b"\nBinary:\n"
    fields, variables, listing = {}, [], False
    for line in header.split("\n"):
        if listing:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(variables)):
                raise MeasureError(f"{path}: unreadable variable line {line!r}")
            variables.append((words[1].lower(), words[2].lower()))
        elif line.strip() == "Variables:":
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("flags", "").lower() or len(variables) != count or count < 2:
        raise MeasureError(f"{path}: expected {count} real variables, found {len(variables)}")
    if variables[0] != ("time", "time"):
        raise MeasureError(f"{path}: the first variable is not time")
    if points < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if binary:
        if len(body) != points * count * 8:
            raise MeasureError(f"{path}: {len(body)} bytes of values, expected {points} points of {count} doubles")
        data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        words = body.split()
        if len(words) != points * (count + 1):
            raise MeasureError(f"{path}: expected {points} points of {count} values")
        try:
            data = np.array(words, dtype=float).reshape(points, count + 1)
        except ValueError:
            raise MeasureError(f"{path}: unparsed value") from None
        if np.any(data[:, 0] != np.arange(points)):
            raise MeasureError(f"{path}: garbled point numbers")
        data = data[:, 1:]
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    voltages = {}
    for column, (name, kind) in enumerate(variables[1:], 1):
        if kind == "voltage":
            voltages[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, column]
    return time, voltages


# stress

PAIRS = {"vgs": ("gate", "source"), "vgd": ("gate", "drain"), "vds": ("drain", "source"), "vgb": ("gate", "body")}
PEAK_PAIRS = {"lv": ("vgs", "vgd", "vds"), "hv": ("vgs", "vgd", "vds")}
SETTLED_PAIRS = {"lv": ("vgs", "vgd", "vds", "vgb"), "hv": ("vgs", "vgd")}


def node_voltage(voltages, node, like):
    if node == "0":
        return np.zeros_like(like)
    try:
        return voltages[node]
    except KeyError:
        raise MeasureError(f"the rawfile has no node {node}") from None


def stress_figures(devices, time, voltages, pairs=PEAK_PAIRS, within=None):
    """Largest |voltage| between each pair of terminals for each rating, over the samples where within is set
    (all if None), as {rating_pair_max: (volts, device, time)}."""
    chosen = np.ones(len(time), bool) if within is None else np.asarray(within, bool)
    if not chosen.any():
        raise MeasureError("no sample to judge")
    worst = {}
    for device in devices:
        for pair in pairs.get(device.rating, ()):
            first, second = (node_voltage(voltages, getattr(device, terminal), time) for terminal in PAIRS[pair])
            difference = np.where(chosen, np.abs(first - second), -np.inf)
            index = int(np.argmax(difference))
            key = f"{device.rating}_{pair}_max"
            if key not in worst or difference[index] > worst[key][0]:
                worst[key] = (float(difference[index]), device.name, float(time[index]))
    keys = [f"{rating}_{pair}_max" for rating, names in pairs.items() for pair in names]
    missing = [key for key in keys if key not in worst]
    if missing:
        raise MeasureError(f"no device for {', '.join(missing)}")
    return {key: worst[key] for key in keys}


def edges_of_d(time, voltages):
    """Rising and falling 50% crossings of d, against vdd at the end of the run."""
    vdd = level_at(time, node_voltage(voltages, "vdd", time), time[-1])
    d = node_voltage(voltages, "d", time)
    return crossings(time, d, vdd / 2, "rise"), crossings(time, d, vdd / 2, "fall")


def peak_figures(devices, windows, each=None):
    """Largest of the stress figures over the edge windows, {name: (time, voltages)} with name rise or fall.
    Where each is a dict, it also gets every window's own figures under the window's name.

    Each window must hold exactly its own edge of d, and its row line must start at the level that d
    held, since a window opens from the operating point of that level.
    """
    if sorted(windows) != ["fall", "rise"]:
        raise MeasureError(f"edge windows {', '.join(sorted(windows))}, expected rise and fall")
    worst = {}
    for name, (time, voltages) in windows.items():
        rises, falls = edges_of_d(time, voltages)
        if (len(rises), len(falls)) != ((1, 0) if name == "rise" else (0, 1)):
            raise MeasureError(f"the {name} window holds {len(rises)} rising and {len(falls)} falling edges of d")
        vhs = level_at(time, node_voltage(voltages, "vhs", time), time[0])
        start = vhs if name == "fall" else 0.0
        if abs(node_voltage(voltages, "row", time)[0] - start) > 0.1 * vhs:
            raise MeasureError(f"the row line does not open the {name} window at {start:.3g} V")
        found = stress_figures(devices, time, voltages)
        if each is not None:
            each[name] = found
        for key, (value, device, when) in found.items():
            if key not in worst or value > worst[key][0]:
                worst[key] = (value, device, f"{when * 1e9:.2f} ns into the {name} window")
    return worst


def settled_intervals(time, voltages, delay=20e-9, guard=2e-9):
    """From delay after each edge of d to guard before the next one, or to the end of the run.

    The guard keeps the start of the next edge, which moves d before its 50% crossing, out of the
    interval. Both levels of d must be held, and every interval must hold samples.
    """
    rises, falls = edges_of_d(time, voltages)
    if not rises or not falls:
        raise MeasureError(f"the settled run has {len(rises)} rising and {len(falls)} falling edges of d, both are needed")
    edges = sorted(rises + falls)
    intervals = []
    for number, edge in enumerate(edges):
        stop = edges[number + 1] - guard if number + 1 < len(edges) else time[-1]
        inside = (time >= edge + delay) & (time <= stop)
        if not inside.any():
            raise MeasureError(f"no settled interval after the edge of d at {edge * 1e9:.1f} ns")
        intervals.append((edge + delay, stop))
    return intervals


def settled_figures(devices, time, voltages, decimals=4):
    """Stress figures over the settled intervals, with the largest of each rating's judged pairs:
    every pair of terminals of the 1.8 V devices and the gate of the 5 V devices.

    A settled device between a rail and ground sees exactly that rail, which is also the limit, so
    the figures are rounded to 0.1 mV, coarser than what the settled run resolves.
    """
    within = np.zeros(len(time), bool)
    for start, stop in settled_intervals(time, voltages):
        within |= (time >= start) & (time <= stop)
    found = stress_figures(devices, time, voltages, SETTLED_PAIRS, within)
    worst = {f"settled_{key}": (round(value, decimals), device, f"{when * 1e6:.3f} us")
             for key, (value, device, when) in found.items()}
    for name, rating in (("settled_lv_max", "lv"), ("settled_hv_gate_max", "hv")):
        worst[name] = max((worst[f"settled_{rating}_{pair}_max"] for pair in SETTLED_PAIRS[rating]), key=lambda entry: entry[0])
    return worst


# command line

STRESS_BLOCKS = ("xchannel", "xbias")

WALK_SLOT = 400e-9
WALK_FIRST_EDGE = 300e-9
WALK_WIDTHS = (100e-9, 150e-9, 200e-9, 250e-9)
WALK_FORWARD_POL = (1, 1, 0, 0)
WALK_REVERSE_POL = (1, 0, 1, 0)
PULSE_WIDTHS = (3e-9, 8e-9, 12e-9, 15e-9, 30e-9, 50e-9)
PULSE_SWEEP_WIDTHS = tuple(width * 1e-9 for width in (2, 4, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60))


def walk_schedule():
    """Forward through channels 0 to 3, one empty slot, then reverse from 3 to 0."""
    slots = []
    for number, selected in zip((0, 1, 2, 3, 5, 6, 7, 8), (0, 1, 2, 3, 3, 2, 1, 0)):
        start = WALK_FIRST_EDGE + number * WALK_SLOT
        pol = WALK_FORWARD_POL if number < 4 else WALK_REVERSE_POL
        slots.append((start, start + WALK_SLOT, selected, pol, WALK_WIDTHS))
    return slots


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("edge", "shifter", "width", "idle", "walk", "power", "startup", "neighbour", "pulse", "pulse_sweep", "stress"))
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if args.bench == "stress":
        devices = mos_devices(netlist_lines(folder / "run.sp", os.environ.get("PDK_ROOT")), STRESS_BLOCKS)
        each = {}
        worst = peak_figures(devices, {edge: read_rawfile(folder / f"stress_{edge}.raw") for edge in ("rise", "fall")}, each)
        worst.update(settled_figures(devices, *read_rawfile(folder / "stress_settled.raw")))
        named = {device.name: device for device in devices}
        for edge, found in each.items():
            for name, (value, device, when) in found.items():
                nodes = " to ".join(getattr(named[device], terminal) for terminal in PAIRS[name.split("_")[1]])
                print(f"{name} on the {edge}: {value:.4f} V, {device} ({nodes}) at {when * 1e9:.2f} ns")
        for name, (value, device, where) in worst.items():
            print(f"{name} worst: {device} at {where}")
        for name, (value, device, where) in worst.items():
            print(f"{name} = {value:.6g}")
        return
    table = read_table(folder / f"{args.bench}.txt")
    if args.bench == "edge":
        figures = edge_figures(table)
    elif args.bench == "shifter":
        figures = shifter_figures(table)
    elif args.bench == "width":
        figures = width_error(table)
    elif args.bench == "idle":
        figures = idle_currents(table)
    elif args.bench == "walk":
        good, notes = walk_slots(table, walk_schedule())
        print("\n".join(notes))
        figures = {"good_slots": good}
    elif args.bench == "neighbour":
        figures = neighbour_figures(table)
    elif args.bench == "pulse":
        figures = pulse_peaks(table, PULSE_WIDTHS)
    elif args.bench == "pulse_sweep":
        figures = pulse_peaks(table, PULSE_SWEEP_WIDTHS)
    elif args.bench == "power":
        figures = power_figures(table, 2e-6, 6e-6)
    else:
        figures = {"good_outputs": startup_outputs(table, [("a", (1, 0, 1, 0)), ("b", (0, 1, 0, 1))], column(table, "time")[-1]),
                   **{f"nodd_row{channel}_v": level_at(column(table, "time"), column(table, f"v(brow{channel})"), 5e-6)
                      for channel in range(4)}}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
