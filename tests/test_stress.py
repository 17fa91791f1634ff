import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

POINTS = 80
VHS = 5.0

DECK = """\
STRESS test deck
.include {kit}/models.spice
.include cells.spice
.subckt blk a y vhs vss
xinner a vss inner
XMp y ng vhs vhs sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58
+ pd=4.58 ps=4.58 $ continued line
M1 n2 a vss vss sky130_fd_pr__nfet_01v8 w = 1 l = 0.15
cwire y vss 5f
.ends
vhs vhs 0 {{vhs}}
xblk a y vhs 0 blk
xdrv big big 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.control
tran 1n 80n
.endc
.end
"""

CELLS = """\
* cells
.subckt inner in gnd
XM1 n1 in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner
"""

FLAT = """\
STRESS test deck, extracted
.include cells.spice
vhs vhs 0 {{vhs}}
xblk a y vhs 0 blk
.end
"""

FLAT_CELLS = """\
* NGSPICE file created from blk.ext - technology: sky130A
.subckt blk a y vhs vss
X0 xinner_n1 a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 y ng vhs vhs sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X2 n2 a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C0 y vss 5f
.ends
"""


VDD = 1.8
VHS = 5.0
RISE, FALL, END = 1000e-9, 2000e-9, 3000e-9
NS = 1e-9

LV = measure.Device("xa.xm1", "sky130_fd_pr__nfet_01v8", "lv", drain="n1", gate="g", source="s", body="0")
HV = measure.Device("xa.xm2", "sky130_fd_pr__pfet_g5v0d10v5", "hv", drain="y", gate="ng", source="vhs", body="vhs")


def write_raw(path, time, voltages, binary=False, garble=False):
    """An ngspice rawfile of the node voltages and one current, ascii or binary."""
    names = list(voltages)
    lines = ["Title: stress test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 2}", f"No. Points: {len(time)}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{number}\tv({name})\tvoltage" for number, name in enumerate(names, 1)]
    lines.append(f"\t{len(names) + 1}\ti(vhs)\tcurrent")
    columns = np.column_stack([time] + [voltages[name] for name in names] + [np.zeros_like(time)])
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + columns.astype("<f8").tobytes())
        return
    lines.append("Values:")
    for index, row in enumerate(columns):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        if garble and index == 5:
            lines[-1] = "\tnonsense"
    path.write_text("\n".join(lines) + "\n")


def levels(time, d, kicks=()):
    """The test devices at their levels: lv vgs 1.3, vgd 0.9, vds 0.4, vgb 1.5; hv vgs 1.0, vgd 3.5, vds 4.5.

    kicks are (node, time, value) spikes of one sample.
    """
    voltages = {"d": d, "vdd": np.full_like(time, VDD), "vhs": np.full_like(time, VHS),
                "row": d / VDD * VHS, "g": np.full_like(time, 1.5), "s": np.full_like(time, 0.2),
                "n1": np.full_like(time, 0.6), "ng": np.full_like(time, 4.0), "y": np.full_like(time, 0.5)}
    for node, when, value in kicks:
        voltages[node] = voltages[node].copy()
        voltages[node][int(np.argmin(np.abs(time - when)))] = value
    return voltages


def settled_run(kicks=(), end=END, edges=(RISE, FALL)):
    time = np.arange(0, round(end / NS) + 1) * NS
    corners, values, level = [0.0], [0.0], 0.0
    for edge in edges:
        corners += [edge - NS, edge + NS]
        values += [level, VDD - level]
        level = VDD - level
    d = np.interp(time, corners + [end + NS], values + [level])
    return time, levels(time, d, kicks)


def window(edge, kicks=()):
    """A 90 ns edge window with d stepping 10 ns in, rising for edge rise and falling for fall."""
    time = np.arange(0, 9001) * 0.01 * NS
    d = np.interp(time, [9.9 * NS, 10.1 * NS], [0.0, VDD] if edge == "rise" else [VDD, 0.0])
    return time, levels(time, d, kicks)


def settled(kicks=(), devices=(LV, HV), **run):
    return measure.settled_figures(list(devices), *settled_run(kicks, **run))


def peaks(rise=(), fall=(), devices=(LV, HV)):
    return measure.peak_figures(list(devices), {"rise": window("rise", rise), "fall": window("fall", fall)})


def devices_of(tmp_path, deck=DECK, cells=CELLS, within=("xblk",), kit=True):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck.format(kit=tmp_path / "kit"))
    (folder / "cells.spice").write_text(cells)
    lines = measure.netlist_lines(folder / "run.sp", tmp_path / "kit" if kit else None)
    return {device.name: device for device in measure.mos_devices(lines, within)}


# netlists

def test_devices_of_a_hierarchy(tmp_path):
    devices = devices_of(tmp_path)
    assert sorted(devices) == ["xblk.m1", "xblk.xinner.xm1", "xblk.xmp"]
    assert devices["xblk.xinner.xm1"] == measure.Device("xblk.xinner.xm1", "sky130_fd_pr__nfet_01v8", "lv",
                                                        "xblk.xinner.n1", "a", "0", "0")
    assert devices["xblk.xmp"] == measure.Device("xblk.xmp", "sky130_fd_pr__pfet_g5v0d10v5", "hv",
                                                 "y", "xblk.ng", "vhs", "vhs")
    assert (devices["xblk.m1"].drain, devices["xblk.m1"].gate) == ("xblk.n2", "a")


def test_devices_of_a_flat_extracted_netlist(tmp_path):
    devices = devices_of(tmp_path, FLAT, FLAT_CELLS)
    assert devices["xblk.x0"].drain == "xblk.xinner_n1"
    assert devices["xblk.x1"].rating == "hv"
    assert len(devices) == 3


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        devices_of(tmp_path, DECK.replace("cells.spice", "absent.spice"))


def test_kit_include_is_read_without_a_kit(tmp_path):
    with pytest.raises(MeasureError):
        devices_of(tmp_path, kit=False)


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_pr__pfet_g5v0d10v5 w=2", "sky130_fd_pr__nfet_05v0_nvt w=2"),
    ("xinner a vss inner", "xinner a vss absent"),
    ("xinner a vss inner", "xinner a inner"),
    ("xblk a y vhs 0 blk", "xother a y vhs 0 blk"),
    ("M1 n2 a vss vss sky130_fd_pr__nfet_01v8", "M1 n2 a vss sky130_fd_pr__nfet_01v8"),
])
def test_garbled_netlist_fails(tmp_path, old, new):
    assert old in DECK
    with pytest.raises(MeasureError):
        devices_of(tmp_path, DECK.replace(old, new))


# settled figures

def test_settled_known_levels():
    worst = settled()
    figures = {name: value for name, (value, _, _) in worst.items()}
    assert figures == pytest.approx({"settled_lv_vgs_max": 1.3, "settled_lv_vgd_max": 0.9, "settled_lv_vds_max": 0.4,
                                     "settled_lv_vgb_max": 1.5, "settled_hv_vgs_max": 1.0, "settled_hv_vgd_max": 3.5,
                                     "settled_lv_max": 1.5, "settled_hv_gate_max": 3.5}, abs=1e-12)
    assert worst["settled_lv_max"][1] == "xa.xm1"
    assert worst["settled_hv_gate_max"][1] == "xa.xm2"


def test_settled_intervals_from_edges_of_d():
    time, voltages = settled_run()
    intervals = measure.settled_intervals(time, voltages)
    assert np.ravel(intervals) == pytest.approx([RISE + 20 * NS, FALL - 2 * NS, FALL + 20 * NS, END])


@pytest.mark.parametrize("when", [RISE + 10 * NS, FALL + 19 * NS, FALL - 1 * NS, RISE - 300 * NS])
def test_settled_ignores_kicks_outside_the_intervals(when):
    worst = settled([("g", when, 2.5)])
    assert worst["settled_lv_vgb_max"][0] == pytest.approx(1.5)
    assert worst["settled_lv_max"][0] == pytest.approx(1.5)


@pytest.mark.parametrize("when", [RISE + 21 * NS, RISE + 500 * NS, FALL - 3 * NS, FALL + 400 * NS, END])
def test_settled_sees_kicks_inside_the_intervals(when):
    worst = settled([("g", when, 2.5)])
    assert worst["settled_lv_max"][0] == pytest.approx(2.5)
    assert worst["settled_lv_vgs_max"][0] == pytest.approx(2.3)
    assert worst["settled_lv_max"][2] == f"{round(when / NS) * 1e-3:.3f} us"


def test_settled_gate_of_the_5v_devices():
    worst = settled([("y", FALL + 500 * NS, -0.3), ("y", FALL + 10 * NS, -2.0)])
    assert worst["settled_hv_gate_max"][0] == pytest.approx(4.3)
    assert worst["settled_hv_vgd_max"][0] == pytest.approx(4.3)
    assert worst["settled_hv_vgs_max"][0] == pytest.approx(1.0)


def test_settled_rounds_to_a_tenth_of_a_millivolt():
    assert settled([("g", RISE + 500 * NS, 1.98004)])["settled_lv_max"][0] == 1.98
    assert settled([("g", RISE + 500 * NS, 1.98006)])["settled_lv_max"][0] == 1.9801


@pytest.mark.parametrize("first, second", [(5.6, 5.2), (5.2, 5.6)])
def test_settled_worst_of_two_devices(first, second):
    other = measure.Device("xa.xm3", HV.model, "hv", drain="y", gate="ng2", source="vhs", body="vhs")
    time, voltages = settled_run([("ng", RISE + 100 * NS, VHS - first)])
    voltages["ng2"] = np.full_like(time, 4.0)
    voltages["ng2"][int(np.argmin(np.abs(time - FALL - 100 * NS)))] = VHS - second
    worst = measure.settled_figures([LV, HV, other], time, voltages)
    assert worst["settled_hv_gate_max"][0] == pytest.approx(max(first, second))
    assert worst["settled_hv_gate_max"][1] == ("xa.xm2" if first > second else "xa.xm3")


@pytest.mark.parametrize("run", [{"end": FALL + 10 * NS}, {"edges": (RISE,)}, {"edges": ()},
                                 {"edges": (RISE, RISE + 15 * NS)}])
def test_settled_missing_interval_fails(run):
    with pytest.raises(MeasureError):
        settled(**run)


# edge windows

def test_peaks_known_answers():
    worst = peaks(rise=[("g", 10.5 * NS, 2.1)], fall=[("y", 12.0 * NS, -0.7)])
    figures = {name: value for name, (value, _, _) in worst.items()}
    assert figures == pytest.approx({"lv_vgs_max": 1.9, "lv_vgd_max": 1.5, "lv_vds_max": 0.4,
                                     "hv_vgs_max": 1.0, "hv_vgd_max": 4.7, "hv_vds_max": 5.7}, abs=1e-9)
    assert worst["lv_vgs_max"][1:] == ("xa.xm1", "10.50 ns into the rise window")
    assert worst["hv_vds_max"][1:] == ("xa.xm2", "12.00 ns into the fall window")


@pytest.mark.parametrize("first, second", [(2.3, 2.1), (2.1, 2.3)])
def test_peaks_worst_of_the_two_windows(first, second):
    worst = peaks(rise=[("g", 11 * NS, first)], fall=[("g", 13 * NS, second)])
    assert worst["lv_vgs_max"][0] == pytest.approx(max(first, second) - 0.2)
    assert worst["lv_vgs_max"][2].endswith("rise window" if first > second else "fall window")


@pytest.mark.parametrize("first, second", [(2.3, 2.1), (2.1, 2.3)])
def test_peaks_of_each_window_kept_apart(first, second):
    each = {}
    measure.peak_figures([LV, HV], {"rise": window("rise", [("g", 11 * NS, first)]),
                                    "fall": window("fall", [("g", 13 * NS, second)])}, each)
    assert each["rise"]["lv_vgs_max"][0] == pytest.approx(first - 0.2)
    assert each["fall"]["lv_vgs_max"][0] == pytest.approx(second - 0.2)


@pytest.mark.parametrize("first, second", [(5.6, 5.2), (5.2, 5.6)])
def test_peaks_worst_of_two_devices(first, second):
    other = measure.Device("xa.xm3", HV.model, "hv", drain="y", gate="ng2", source="vhs", body="vhs")
    windows = {"rise": window("rise", [("ng", 20 * NS, 5.0 + first)]), "fall": window("fall")}
    for time, voltages in windows.values():
        voltages["ng2"] = np.full_like(time, 4.0)
    windows["rise"][1]["ng2"][3000] = 5.0 + second
    worst = measure.peak_figures([LV, HV, other], windows)
    assert worst["hv_vgs_max"][0] == pytest.approx(max(first, second))
    assert worst["hv_vgs_max"][1] == ("xa.xm2" if first > second else "xa.xm3")


def test_peaks_swapped_windows_fail():
    with pytest.raises(MeasureError):
        measure.peak_figures([LV, HV], {"rise": window("fall"), "fall": window("rise")})


def test_peaks_missing_window_fails():
    with pytest.raises(MeasureError):
        measure.peak_figures([LV, HV], {"rise": window("rise")})


def test_peaks_row_line_away_from_its_level_fails():
    time, voltages = window("fall")
    voltages["row"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.peak_figures([LV, HV], {"rise": window("rise"), "fall": (time, voltages)})


def test_node_missing_from_rawfile_fails():
    time, voltages = settled_run()
    del voltages["ng"]
    with pytest.raises(MeasureError):
        measure.settled_figures([LV, HV], time, voltages)


# rawfiles

@pytest.mark.parametrize("binary", [False, True])
def test_rawfile_reads_back(tmp_path, binary):
    time, voltages = window("rise")
    write_raw(tmp_path / "w.raw", time, voltages, binary)
    read_time, read = measure.read_rawfile(tmp_path / "w.raw")
    assert read_time == pytest.approx(time, abs=1e-20)
    assert set(read) == set(voltages)
    assert read["d"] == pytest.approx(voltages["d"])


def test_rawfile_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_rawfile(tmp_path / "none.raw")


def test_rawfile_garbled_value_fails(tmp_path):
    write_raw(tmp_path / "w.raw", *window("rise"), garble=True)
    with pytest.raises(MeasureError):
        measure.read_rawfile(tmp_path / "w.raw")


@pytest.mark.parametrize("binary", [False, True])
def test_rawfile_truncated_fails(tmp_path, binary):
    write_raw(tmp_path / "w.raw", *window("rise"), binary)
    content = (tmp_path / "w.raw").read_bytes()
    (tmp_path / "w.raw").write_bytes(content[: len(content) - 100])
    with pytest.raises(MeasureError):
        measure.read_rawfile(tmp_path / "w.raw")


def test_rawfile_without_values_fails(tmp_path):
    write_raw(tmp_path / "w.raw", *window("rise"))
    (tmp_path / "w.raw").write_text((tmp_path / "w.raw").read_text().split("Values:")[0])
    with pytest.raises(MeasureError):
        measure.read_rawfile(tmp_path / "w.raw")


def test_rawfile_time_going_back_fails(tmp_path):
    time, voltages = window("rise")
    time = time.copy()
    time[50] = time[10]
    write_raw(tmp_path / "w.raw", time, voltages, binary=True)
    with pytest.raises(MeasureError):
        measure.read_rawfile(tmp_path / "w.raw")


# command line

def command_folder(tmp_path, binary=True):
    cells = CELLS + ".subckt tusk_bias a\n.ends\n"
    deck = DECK.replace("xblk a y vhs 0 blk", "xchannel a y vhs 0 blk\nxbias a tusk_bias")
    kit = tmp_path / "kit"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck.format(kit=kit))
    (folder / "cells.spice").write_text(cells)

    def nodes(time, voltages, kick=None):
        found = {"d": voltages["d"], "vdd": voltages["vdd"], "vhs": voltages["vhs"], "row": voltages["row"],
                 "a": np.full_like(time, 1.2), "xchannel.xinner.n1": np.zeros_like(time),
                 "xchannel.n2": np.zeros_like(time), "y": np.zeros_like(time),
                 "xchannel.ng": np.full_like(time, VHS), "big": np.full_like(time, 9.0)}
        if kick:
            found["a"][kick] = 1.9
        return found

    write_raw(folder / "stress_rise.raw", window("rise")[0], nodes(*window("rise"), kick=1100), binary)
    write_raw(folder / "stress_fall.raw", window("fall")[0], nodes(*window("fall")), binary)
    write_raw(folder / "stress_settled.raw", settled_run()[0], nodes(*settled_run(), kick=1500), binary)
    return folder, kit


@pytest.mark.parametrize("binary", [False, True])
def test_stress_command_line(tmp_path, monkeypatch, capsys, binary):
    folder, kit = command_folder(tmp_path, binary)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    measure.main(["stress", str(folder)])
    printed = capsys.readouterr().out
    assert "lv_vgs_max = 1.9\n" in printed
    assert "lv_vgs_max worst: xchannel.xinner.xm1 at 11.00 ns into the rise window" in printed
    assert "hv_vgd_max = 5\n" in printed
    assert "settled_lv_max = 1.9\n" in printed
    assert "settled_lv_max worst: xchannel.m1 at 1.500 us" in printed or \
        "settled_lv_max worst: xchannel.xinner.xm1 at 1.500 us" in printed
    assert "settled_hv_gate_max = 5\n" in printed


@pytest.mark.parametrize("name", ["stress_rise.raw", "stress_fall.raw", "stress_settled.raw"])
def test_stress_command_line_without_a_rawfile_fails(tmp_path, monkeypatch, name):
    folder, kit = command_folder(tmp_path)
    (folder / name).unlink()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(MeasureError):
        measure.main(["stress", str(folder)])
