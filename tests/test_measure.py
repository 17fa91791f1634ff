import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.1e-9
VDD, VHS = 1.8, 5.0
RC = 20.0 * 100e-12


def timebase(stop):
    return np.arange(0, stop, STEP)


def pulse(time, start, stop, level, edge=1e-9):
    """Trapezoid from 0 to level, rising at start and falling at stop (50% points)."""
    return level * np.clip(np.minimum((time - start) / edge + 0.5, (stop - time) / edge + 0.5), 0, 1)


def rc_follow(time, start, stop, level, tau=RC):
    """Row line charged from start and discharged from stop through tau."""
    row = np.zeros_like(time)
    on = (time >= start) & (time < stop)
    row[on] = level * (1 - np.exp(-(time[on] - start) / tau))
    peak = level * (1 - math.exp(-(stop - start) / tau))
    off = time >= stop
    row[off] = peak * np.exp(-(time[off] - stop) / tau)
    return row


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def inverter_ramp(time, switching, start=600e-9, span=180e-9, lag=2e-9, gain=20.0):
    """Spare inverter input ramped from 0 to VHS and back over 2 span from start, and its output,
    which meets the input at switching but lags it by lag."""
    level = VHS * np.clip(np.minimum((time - start) / span, (start + 2 * span - time) / span), 0, 1)
    late = np.interp(time - lag, time, level)
    return {"v(spare_in)": level, "v(spare_a_n)": np.clip(switching - gain * (late - switching), 0, VHS)}


def latch_node(time, rise, fall, dips=(), bumps=(), edge=1e-9):
    """lp rising at rise and falling at fall (50% points), less a triangular dip (when, depth) while high
    and plus a bump (when, height) while low, each 4 ns wide at its base."""
    lp = pulse(time, rise, fall, VHS, edge)
    for when, depth in dips:
        lp -= depth * np.clip(1 - np.abs(time - when) / 2e-9, 0, None)
    for when, height in bumps:
        lp += height * np.clip(1 - np.abs(time - when) / 2e-9, 0, None)
    return lp


PG_LEVEL, NG_LEVEL = 3.9, 0.9


def spare_ramps(time, pg_level=PG_LEVEL, ng_level=NG_LEVEL, start=700e-9, span=400e-9):
    """Gates of the spare output devices ramped across the rail from start, each drain current
    rising linearly by 1 mA for every 0.1 V of gate drive past the level where it carries 1 mA."""
    ng = VHS * np.clip((time - start) / span, 0, 1)
    pg = VHS - ng
    return {"v(spare_pg)": pg, "v(spare_ng)": ng,
            "i(vspare_pdrain)": np.clip(1e-3 + (pg_level - pg) * 1e-2, 0, None),
            "i(vspare_ndrain)": -np.clip(1e-3 + (ng - ng_level) * 1e-2, 0, None)}


def output_gates(time, rise, fall, gaps=(2e-9, 3e-9), edge=1e-9):
    """pg and ng around a row line rising at rise and falling at fall. As the line rises ng falls
    through its 1 mA level at rise and pg through its own gaps[0] later; as it falls pg rises
    through its level at fall and ng through its own gaps[1] later."""
    def ramp(when, start_level, end_level, through):
        # a linear edge of length edge that passes through at when
        fraction = np.clip((time - when) / edge + (through - start_level) / (end_level - start_level), 0, 1)
        return start_level + (end_level - start_level) * fraction

    ng = np.where(time < (rise + fall) / 2, ramp(rise, VHS, 0, NG_LEVEL), ramp(fall + gaps[1], 0, VHS, NG_LEVEL))
    pg = np.where(time < (rise + fall) / 2, ramp(rise + gaps[0], VHS, 0, PG_LEVEL), ramp(fall, 0, VHS, PG_LEVEL))
    return {"v(xchannel.pg)": pg, "v(xchannel.ng)": ng}


def row_current(time, rise, fall, peaks=(0.08, 0.07), span=10e-9):
    """Current into the row line, a triangle of peaks[0] from rise and one of -peaks[1] from fall."""
    return (peaks[0] * np.clip(1 - np.abs(time - rise - span / 2) / (span / 2), 0, None)
            - peaks[1] * np.clip(1 - np.abs(time - fall - span / 2) / (span / 2), 0, None))


def channel_table(time, d_start, d_stop, row_start, row_stop, vhs_current=None, tau=RC, switching=2.2, gaps=(2e-9, 3e-9),
                  peaks=(0.08, 0.07)):
    row = rc_follow(time, row_start, row_stop, VHS, tau)
    return {"time": time, **inverter_ramp(time, switching), "v(d)": pulse(time, d_start, d_stop, VDD), "v(xchannel.lp)": pulse(time, d_start + 2e-9, d_stop + 3e-9, VHS, 2e-9),
            "v(out)": row + 20.0 * row_current(time, row_start, row_stop, peaks), "v(row)": row,
            "v(vdd)": np.full_like(time, VDD), "v(vhs)": np.full_like(time, VHS),
            "i(vhs)": np.zeros_like(time) if vhs_current is None else vhs_current,
            **spare_ramps(time), **output_gates(time, d_start + 5e-9, d_stop + 5e-9, gaps)}


# primitives

def test_crossings_separate_edges():
    time = timebase(100e-9)
    signal = pulse(time, 20e-9, 60e-9, 1.0)
    assert measure.crossings(time, signal, 0.5, "rise") == pytest.approx([20e-9], abs=1e-12)
    assert measure.crossings(time, signal, 0.5, "fall") == pytest.approx([60e-9], abs=1e-12)


def test_transition_of_rc_edge():
    time = timebase(1e-6)
    row = rc_follow(time, 10e-9, 500e-9, VHS)
    assert measure.transition(time, row, 0.1 * VHS, 0.9 * VHS, "rise") == pytest.approx(math.log(9) * RC, rel=1e-3)
    assert measure.transition(time, row, 0.1 * VHS, 0.9 * VHS, "fall") == pytest.approx(math.log(9) * RC, rel=1e-3)


def test_missing_crossing_fails():
    time = timebase(100e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, np.zeros_like(time), 0.5, "rise")


def test_window_outside_run_fails():
    time = timebase(100e-9)
    with pytest.raises(MeasureError):
        measure.integral(time, np.ones_like(time), 50e-9, 200e-9)


# edge

def test_edge_known_answer():
    time = timebase(1e-6)
    current = np.zeros_like(time)
    current[(time > 360e-9) & (time < 370e-9)] = -0.5e-3  # 5 pC drawn during the fall
    current[(time > 60e-9) & (time < 70e-9)] = -1e-3      # 10 pC during the rise is not counted
    figures = measure.edge_figures(channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9, current))
    assert figures["rise_ns"] == pytest.approx(math.log(9) * RC * 1e9, rel=2e-3)
    assert figures["fall_ns"] == pytest.approx(math.log(9) * RC * 1e9, rel=2e-3)
    assert figures["delay_rise_ns"] == pytest.approx(12 + math.log(2) * RC * 1e9, abs=0.05)
    assert figures["delay_fall_ns"] == pytest.approx(20 + math.log(2) * RC * 1e9, abs=0.05)
    assert figures["fall_charge_pc"] == pytest.approx(5.0, abs=0.05)
    assert figures["latch_rise_ns"] == pytest.approx(1.6, abs=0.05)
    assert figures["latch_fall_ns"] == pytest.approx(1.6, abs=0.05)
    assert figures["shift_rise_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["shift_fall_ns"] == pytest.approx(3.0, abs=0.05)
    # lp ramps 2.5 V a ns, so it is 2.5 V past the threshold 1 ns after crossing it; low, it is clamped at 0
    assert figures["threshold_v"] == pytest.approx(2.2, abs=1e-3)
    assert figures["margin_rise_v"] == pytest.approx(2.5, abs=0.01)
    assert figures["margin_fall_v"] == pytest.approx(2.2, abs=0.01)


def test_edge_slow_line_reads_twice_the_time():
    time = timebase(2e-6)
    figures = measure.edge_figures(channel_table(time, 50e-9, 850e-9, 60e-9, 860e-9, tau=2 * RC))
    assert figures["rise_ns"] == pytest.approx(2 * math.log(9) * RC * 1e9, rel=2e-3)


def test_edge_without_response_fails():
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 60e-9, 360e-9)
    table["v(row)"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.edge_figures(table)


# dead time of the output pair

def test_gate_level_of_known_ramp():
    time = timebase(1.2e-6)
    spares = spare_ramps(time, 4.2, 0.8)
    assert measure.gate_level(time, spares["v(spare_ng)"], -spares["i(vspare_ndrain)"]) == pytest.approx(0.8, abs=2e-3)
    assert measure.gate_level(time, spares["v(spare_pg)"], spares["i(vspare_pdrain)"]) == pytest.approx(4.2, abs=2e-3)


def test_gate_level_fails_below_1ma():
    time = timebase(1.2e-6)
    gate = VHS * np.clip((time - 700e-9) / 400e-9, 0, 1)
    with pytest.raises(MeasureError):
        measure.gate_level(time, gate, np.full_like(time, 0.5e-3))


def test_dead_time_known_gap():
    time = timebase(1e-6)
    figures = measure.edge_figures(channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9))
    assert figures["dead_time_rise_ns"] == pytest.approx(2.0, abs=0.02)
    assert figures["dead_time_fall_ns"] == pytest.approx(3.0, abs=0.02)
    assert figures["pg_1ma_v"] == pytest.approx(PG_LEVEL, abs=2e-3)
    assert figures["ng_1ma_v"] == pytest.approx(NG_LEVEL, abs=2e-3)


@pytest.mark.parametrize("rise, fall", [(1.5e-9, 4e-9), (4e-9, 1.5e-9)])
def test_dead_time_unequal_gaps_in_both_orders(rise, fall):
    time = timebase(1e-6)
    figures = measure.edge_figures(channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9, gaps=(rise, fall)))
    assert figures["dead_time_rise_ns"] == pytest.approx(rise * 1e9, abs=0.02)
    assert figures["dead_time_fall_ns"] == pytest.approx(fall * 1e9, abs=0.02)


def test_overlap_reads_negative():
    time = timebase(1e-6)
    figures = measure.edge_figures(channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9, gaps=(-0.7e-9, -1.2e-9)))
    assert figures["dead_time_rise_ns"] == pytest.approx(-0.7, abs=0.02)
    assert figures["dead_time_fall_ns"] == pytest.approx(-1.2, abs=0.02)


def test_gate_that_dips_back_is_taken_at_its_last_crossing():
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9)
    ng = table["v(xchannel.ng)"].copy()
    # ng comes back above its level for 2 ns, 1 ns after pg has passed its own
    back = (time > 58e-9) & (time < 60e-9)
    ng[back] = 2.0
    table["v(xchannel.ng)"] = ng
    figures = measure.edge_figures(table)
    assert figures["dead_time_rise_ns"] < 0


def test_dead_time_without_gate_column_fails():
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9)
    del table["v(xchannel.ng)"]
    with pytest.raises(MeasureError):
        measure.edge_figures(table)


def test_dead_time_without_spare_current_fails():
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9)
    del table["i(vspare_pdrain)"]
    with pytest.raises(MeasureError):
        measure.edge_figures(table)


@pytest.mark.parametrize("rise, fall", [(0.083, 0.074), (0.061, 0.09)])
def test_peak_currents_of_each_edge_in_both_orders(rise, fall):
    time = timebase(1e-6)
    figures = measure.edge_figures(channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9, peaks=(rise, fall)))
    assert figures["out_peak_rise_ma"] == pytest.approx(rise * 1e3, rel=0.01)
    assert figures["out_peak_fall_ma"] == pytest.approx(fall * 1e3, rel=0.01)


def test_peak_current_without_output_column_fails():
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9)
    del table["v(out)"]
    with pytest.raises(MeasureError):
        measure.edge_figures(table)


def test_dead_time_of_gate_that_never_switches_fails():
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9)
    table["v(xchannel.pg)"] = np.full_like(time, VHS)
    with pytest.raises(MeasureError):
        measure.edge_figures(table)


def test_garbled_dead_time_table_fails(tmp_path):
    time = timebase(1e-6)
    write(tmp_path / "edge.txt", channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9))
    lines = (tmp_path / "edge.txt").read_text().split("\n")
    lines[3000] = lines[3000].rsplit(" ", 1)[0]
    (tmp_path / "edge.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.main(["edge", str(tmp_path)])


# latch node against the buffer's threshold

@pytest.mark.parametrize("switching", [1.1, 2.2])
def test_threshold_of_inverter_ramp(switching):
    time = timebase(1e-6)
    spare = inverter_ramp(time, switching)
    # a 2 ns lag on a 27.8 V/us ramp moves each crossing by 56 mV, in opposite directions
    assert measure.ramp_threshold(time, spare["v(spare_in)"], spare["v(spare_a_n)"]) == pytest.approx(switching, abs=2e-3)


def test_ramp_that_never_switches_fails():
    time = timebase(1e-6)
    spare = inverter_ramp(time, 2.2)
    with pytest.raises(MeasureError):
        measure.ramp_threshold(time, spare["v(spare_in)"], np.full_like(time, VHS))


def test_ramp_that_switches_twice_going_up_fails():
    time = timebase(1e-6)
    spare = inverter_ramp(time, 2.2)
    output = spare["v(spare_a_n)"].copy()
    output[(time > 700e-9) & (time < 710e-9)] = VHS
    with pytest.raises(MeasureError):
        measure.ramp_threshold(time, spare["v(spare_in)"], output)


def test_margins_known_answer():
    time = timebase(200e-9)
    lp = latch_node(time, 20e-9, 100e-9, dips=[(40e-9, 1.8)], bumps=[(120e-9, 0.9)])
    figures = measure.latch_figures(time, lp, VHS, 19e-9, 99e-9, 2.2)
    assert figures["margin_rise_v"] == pytest.approx(VHS - 1.8 - 2.2, abs=0.01)
    assert figures["margin_fall_v"] == pytest.approx(2.2 - 0.9, abs=0.01)
    assert figures["shift_rise_ns"] == pytest.approx(1.0, abs=0.01)
    assert figures["shift_fall_ns"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1.6, 0.6), (0.6, 1.6)])
def test_margins_take_the_worst_dip_in_either_order(first, second):
    time = timebase(200e-9)
    lp = latch_node(time, 20e-9, 100e-9, dips=[(40e-9, first), (70e-9, second)],
                    bumps=[(120e-9, first / 2), (150e-9, second / 2)])
    figures = measure.latch_figures(time, lp, VHS, 19e-9, 99e-9, 2.2)
    assert figures["margin_rise_v"] == pytest.approx(VHS - 1.6 - 2.2, abs=0.01)
    assert figures["margin_fall_v"] == pytest.approx(2.2 - 0.8, abs=0.01)


def test_dip_through_the_threshold_reads_negative():
    time = timebase(200e-9)
    lp = latch_node(time, 20e-9, 100e-9, dips=[(40e-9, 3.5)], bumps=[(120e-9, 2.7)])
    figures = measure.latch_figures(time, lp, VHS, 19e-9, 99e-9, 2.2)
    assert figures["margin_rise_v"] == pytest.approx(VHS - 3.5 - 2.2, abs=0.01)
    assert figures["margin_fall_v"] == pytest.approx(2.2 - 2.7, abs=0.01)


def test_stall_near_the_threshold_is_read():
    # lp parks 0.2 V past the threshold for 5 ns before the rest of its edge
    time = timebase(200e-9)
    lp = np.interp(time, [0, 20e-9, 20.5e-9, 25.5e-9, 27e-9, 100e-9, 100.5e-9, 105.5e-9, 107e-9, 200e-9],
                   [0, 0, 2.4, 2.4, VHS, VHS, 2.0, 2.0, 0, 0])
    figures = measure.latch_figures(time, lp, VHS, 19e-9, 99e-9, 2.2)
    assert figures["margin_rise_v"] == pytest.approx(0.2, abs=0.01)
    assert figures["margin_fall_v"] == pytest.approx(0.2, abs=0.01)


def test_latch_that_never_crosses_fails():
    time = timebase(200e-9)
    lp = np.minimum(latch_node(time, 20e-9, 100e-9), 2.0)
    with pytest.raises(MeasureError):
        measure.latch_figures(time, lp, VHS, 19e-9, 99e-9, 2.2)


# width

@pytest.mark.parametrize("early, late, error", [(10e-9, 15e-9, 5.0), (15e-9, 10e-9, -5.0)])
def test_width_error_sign(early, late, error):
    time = timebase(1e-6)
    figures = measure.width_error(channel_table(time, 50e-9, 250e-9, 50e-9 + early, 250e-9 + late))
    assert figures["input_ns"] == pytest.approx(200, abs=0.05)
    assert figures["error_ns"] == pytest.approx(error, abs=0.05)


# idle

@pytest.mark.parametrize("high, low", [(0.3e-6, 1.2e-6), (1.2e-6, 0.3e-6)])
def test_idle_currents_both_orders(high, low):
    time = timebase(3e-6)
    current = np.where((time > 100e-9) & (time < 1.6e-6), -high, -low)
    figures = measure.idle_currents(channel_table(time, 100e-9, 1.6e-6, 110e-9, 1.61e-6, current))
    assert figures["hs_high_ua"] == pytest.approx(high * 1e6, rel=1e-3)
    assert figures["hs_low_ua"] == pytest.approx(low * 1e6, rel=1e-3)


# walk

def walk_table(selected_width=None, extra=None, invert=None):
    """Ideal rows following the walk schedule, with optional faults."""
    time = timebase(4.0e-6)
    rows = []
    for channel in range(4):
        level = np.zeros_like(time)
        for start, stop, selected, pol, widths in measure.walk_schedule():
            idle = pol[channel]
            level[(time >= start) & (time < stop)] = idle
            if channel == selected or channel == extra:
                width = widths[channel] if selected_width is None else selected_width[channel]
                on = (time >= start + 60e-9) & (time < start + 60e-9 + width)
                level[on] = 1 - idle if channel != invert else idle
        rows.append(level)
    first, change = measure.walk_schedule()[0][0], measure.walk_schedule()[4][0]
    for channel, row in enumerate(rows):
        row[time < first] = measure.WALK_FORWARD_POL[channel]
        gap = (time >= measure.walk_schedule()[3][1]) & (time < change)
        row[gap] = measure.WALK_FORWARD_POL[channel]
        row[gap & (time >= change - 300e-9)] = measure.WALK_REVERSE_POL[channel]
        row[time >= measure.walk_schedule()[-1][1]] = measure.WALK_REVERSE_POL[channel]
    table = {"time": time, "v(vhs)": np.full_like(time, VHS)}
    for channel, level in enumerate(rows):
        table[f"v(row{channel})"] = VHS * level
    return table


def test_walk_all_good():
    good, notes = measure.walk_slots(walk_table(), measure.walk_schedule())
    assert good == 8, notes


def test_walk_exchanged_widths_fail():
    widths = list(measure.WALK_WIDTHS)
    widths[1], widths[2] = widths[2], widths[1]
    good, _ = measure.walk_slots(walk_table(selected_width=widths), measure.walk_schedule())
    assert good == 4


def test_walk_second_row_pulsing_fails():
    good, _ = measure.walk_slots(walk_table(extra=0), measure.walk_schedule())
    assert good == 2  # the two slots where channel 0 is selected anyway


def test_walk_row_held_is_not_a_pulse():
    good, _ = measure.walk_slots(walk_table(invert=3), measure.walk_schedule())
    assert good == 6


# power

def power_table(edges=True, overhead=0.0):
    """A token ring: row c high from 1 + c + 4k us for 1 us, each charged from an ideal vhs through 20 ohm into 100 pF."""
    time = timebase(7e-6)
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vhs)": np.full_like(time, VHS),
             "i(vdd)": np.full_like(time, -overhead / VDD), "i(vhs)": np.zeros_like(time)}
    for channel in range(4):
        row, out = np.zeros_like(time), np.zeros_like(time)
        for start in np.arange(1e-6 + channel * 1e-6, 7e-6, 4e-6) if edges else []:
            high = (time >= start) & (time < start + 1e-6)
            row[high] = VHS * (1 - np.exp(-(time[high] - start) / RC))
            out[high] = VHS
            low = time >= start + 1e-6
            row[low] = row[high][-1] * np.exp(-(time[low] - start - 1e-6) / RC)
        table["i(vhs)"] -= np.clip((out - row) / 20.0, 0, None)
        table[f"v(out{channel})"], table[f"v(row{channel})"] = out, row
    return table


def test_power_of_ideal_switch_is_zero():
    figures = measure.power_figures(power_table(), 2.5e-6, 6.5e-6)
    half_cv2 = 0.5 * 100e-12 * VHS ** 2 * 4 / 4e-6 * 1e3  # four rises in 4 us, in mW
    assert figures["edges"] == 8
    # the sampled step of out adds about 2% to both supply and load charge
    assert figures["load_mw"] == pytest.approx(4 * 100e-12 * VHS ** 2 / 4e-6 * 1e3, rel=0.03)
    assert abs(figures["power_mw"]) < 0.01 * half_cv2
    assert abs(figures["raw_mw"] - figures["load_mw"] / 2) > 0.5 * half_cv2  # the half-CV^2 reading is wrong


def test_power_counts_overhead():
    figures = measure.power_figures(power_table(overhead=0.1e-3), 2.5e-6, 6.5e-6)
    assert figures["power_mw"] == pytest.approx(0.1, rel=0.02)


def test_power_without_edges_fails():
    with pytest.raises(MeasureError):
        measure.power_figures(power_table(edges=False), 2.5e-6, 6.5e-6)


# tables

def test_table_round_trip(tmp_path):
    time = timebase(10e-9)
    write(tmp_path / "edge.txt", {"time": time, "v(d)": time * 2})
    table = measure.read_table(tmp_path / "edge.txt")
    assert table["v(d)"][-1] == pytest.approx(2 * time[-1])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    (tmp_path / "edge.txt").write_text("time v(d)\n0 1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "edge.txt")


def test_missing_column_fails(tmp_path):
    time = timebase(10e-9)
    write(tmp_path / "edge.txt", {"time": time, "v(d)": time})
    with pytest.raises(MeasureError):
        measure.edge_figures(measure.read_table(tmp_path / "edge.txt"))


def test_command_line_fails_without_spare_ramp(tmp_path):
    time = timebase(1e-6)
    table = channel_table(time, 50e-9, 350e-9, 62e-9, 370e-9)
    write(tmp_path / "edge.txt", {name: values for name, values in table.items() if name != "v(spare_a_n)"})
    with pytest.raises(MeasureError):
        measure.main(["edge", str(tmp_path)])
    write(tmp_path / "edge.txt", table)
    measure.main(["edge", str(tmp_path)])


def test_command_line_fails_on_missing_table(tmp_path, capsys):
    with pytest.raises(MeasureError):
        measure.main(["edge", str(tmp_path)])


# neighbour

def decay(time, start, amplitude, tau=10e-9):
    return np.where(time >= start, amplitude * np.exp(-(time - start) / tau), 0.0)


def test_settling_of_exponential():
    time = timebase(400e-9)
    signal = 0.75 + decay(time, 100e-9, 10e-3)
    assert measure.settling(time, signal, 100e-9, 400e-9, 1e-3) == pytest.approx(10e-9 * math.log(10), abs=0.2e-9)
    assert measure.settling(time, np.full_like(time, 0.75), 100e-9, 400e-9, 1e-3) == 0.0


def test_settling_that_never_ends_fails():
    time = timebase(400e-9)
    with pytest.raises(MeasureError):
        measure.settling(time, 0.75 + decay(time, 100e-9, 10e-3, tau=1e-6), 100e-9, 400e-9, 1e-3)


def neighbour_table(shift_rise, shift_fall, kick_rise, kick_fall):
    time = timebase(1.2e-6)
    tau = 2e-9
    table = {"time": time, "v(vdd)": np.full_like(time, VDD), "v(vhs)": np.full_like(time, VHS)}
    for name, rise_extra, fall_extra in (("victim", shift_rise, shift_fall), ("alone", 0.0, 0.0)):
        table[f"v(d_{name})"] = pulse(time, 210e-9, 710e-9, VDD)
        table[f"v(row_{name})"] = rc_follow(time, 215e-9 + rise_extra, 716e-9 + fall_extra, VHS, tau)
    table["v(d_neighbour)"] = pulse(time, 200e-9, 700e-9, VDD)
    table["v(nbias_pair)"] = np.full_like(time, 0.75)
    table["v(nbias_alone)"] = 0.75 + decay(time, 210e-9, kick_rise) + decay(time, 710e-9, kick_fall)
    return table


@pytest.mark.parametrize("kick_rise, kick_fall", [(10e-3, 100e-3), (100e-3, 10e-3)])
def test_neighbour_known_answer(kick_rise, kick_fall):
    figures = measure.neighbour_figures(neighbour_table(0.5e-9, -0.3e-9, kick_rise, kick_fall))
    assert figures["delay_shift_rise_ns"] == pytest.approx(0.5, abs=0.02)
    assert figures["delay_shift_fall_ns"] == pytest.approx(-0.3, abs=0.02)
    assert figures["nbias_settle_ns"] == pytest.approx(10 * math.log(100), abs=0.2)


def test_neighbour_without_victim_fails():
    table = neighbour_table(0, 0, 10e-3, 10e-3)
    del table["v(row_victim)"]
    with pytest.raises(MeasureError):
        measure.neighbour_figures(table)


# short pulses

def pulse_table(widths, tau=10e-9):
    time = timebase(100e-9 + 300e-9 * len(widths))
    d, row = np.zeros_like(time), np.zeros_like(time)
    for number, width in enumerate(widths):
        start = 100e-9 + 300e-9 * number
        d += pulse(time, start, start + width, VDD, edge=0.2e-9)
        row += rc_follow(time, start + 5e-9, start + 5e-9 + width, VHS, tau)
    return {"time": time, "v(d)": d, "v(row)": row, "v(vdd)": np.full_like(time, VDD), "v(vhs)": np.full_like(time, VHS)}


def test_pulse_peaks_known_answer():
    widths = measure.PULSE_WIDTHS
    figures = measure.pulse_peaks(pulse_table(widths), widths)
    for width in widths:
        expected = (1 - math.exp(-width / 10e-9)) * 100
        assert figures[f"peak_{width * 1e9:g}ns_pct"] == pytest.approx(expected, abs=0.5)


def test_pulse_sweep_peaks_rise_with_width():
    widths = measure.PULSE_SWEEP_WIDTHS
    figures = measure.pulse_peaks(pulse_table(widths), widths)
    peaks = [figures[f"peak_{width * 1e9:g}ns_pct"] for width in widths]
    assert peaks == sorted(peaks)
    assert figures["peak_12ns_pct"] == pytest.approx((1 - math.exp(-1.2)) * 100, abs=0.5)


def test_pulse_peaks_missing_pulse_fails():
    widths = measure.PULSE_WIDTHS
    with pytest.raises(MeasureError):
        measure.pulse_peaks(pulse_table(widths[:-1]), widths)


def test_pulse_peaks_wrong_width_fails():
    widths = measure.PULSE_WIDTHS
    with pytest.raises(MeasureError):
        measure.pulse_peaks(pulse_table((3e-9, 8e-9, 16e-9, 15e-9, 30e-9, 50e-9)), widths)
