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


def spikes(base, *pairs):
    """A constant base with single-point spikes given as (index, value)."""
    signal = np.full(POINTS, float(base))
    for index, value in pairs:
        signal[index] = value
    return signal


def waves(inner="xblk.xinner.n1"):
    return {
        "a": spikes(0, (10, 1.5)),
        inner: spikes(0, (10, -0.4), (20, 0.7)),
        "xblk.n2": spikes(0),
        "y": spikes(0, (30, 5.2), (50, -0.3)),
        "xblk.ng": spikes(VHS, (40, -0.1), (50, 5.4)),
        "vhs": spikes(VHS),
        "big": spikes(9.0),
    }


def write_raw(path, voltages, points=POINTS, garble=False, first=0):
    time = (first + np.arange(points)) * 1e-9
    names = list(voltages)
    lines = ["Title: stress test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) + 2}", f"No. Points: {points}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{number}\tv({name})\tvoltage" for number, name in enumerate(names, 1)]
    lines.append(f"\t{len(names) + 1}\ti(vhs)\tcurrent")
    lines.append("Values:")
    for index in range(points):
        lines.append(f" {index}\t{time[index]:.15e}")
        lines += [f"\t{voltages[name][index]:.15e}" for name in names]
        lines.append("\tnonsense" if garble and index == 5 else "\t0.0")
    path.write_text("\n".join(lines) + "\n")


def run_folder(tmp_path, deck=DECK, cells=CELLS, voltages=None):
    kit = tmp_path / "kit"
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck.format(kit=kit))
    (folder / "cells.spice").write_text(cells)
    write_raw(folder / "stress.raw", waves() if voltages is None else voltages)
    return folder, kit


def figures_of(folder, kit, within=("xblk",)):
    devices = measure.mos_devices(measure.netlist_lines(folder / "run.sp", kit), within)
    return measure.stress_figures(devices, *measure.read_rawfile(folder / "stress.raw"))


# known answer

def test_stress_known_peaks(tmp_path):
    figures, worst = figures_of(*run_folder(tmp_path))
    assert figures == pytest.approx({"lv_vgs_max": 1.5, "lv_vgd_max": 1.9, "lv_vds_max": 0.7,
                                     "hv_vgs_max": 5.1, "hv_vgd_max": 5.7, "hv_vds_max": 5.3}, abs=1e-9)
    assert worst["lv_vgd_max"] == pytest.approx(("xblk.xinner.xm1", 10e-9))
    assert worst["lv_vds_max"] == pytest.approx(("xblk.xinner.xm1", 20e-9))
    assert worst["hv_vgs_max"] == pytest.approx(("xblk.xmp", 40e-9))
    assert worst["hv_vds_max"] == pytest.approx(("xblk.xmp", 50e-9))


def test_stress_flat_extracted_netlist(tmp_path):
    folder, kit = run_folder(tmp_path, FLAT, FLAT_CELLS, waves("xblk.xinner_n1"))
    figures, worst = figures_of(folder, kit)
    assert figures["lv_vgd_max"] == pytest.approx(1.9)
    assert figures["hv_vgd_max"] == pytest.approx(5.7)
    assert worst["lv_vds_max"][0] == "xblk.x0"


def test_stress_ignores_devices_outside_the_blocks(tmp_path):
    folder, kit = run_folder(tmp_path)
    devices = measure.mos_devices(measure.netlist_lines(folder / "run.sp", kit), ("xblk",))
    assert sorted(device.name for device in devices) == ["xblk.m1", "xblk.xinner.xm1", "xblk.xmp"]
    assert {device.name: device.rating for device in devices}["xblk.xmp"] == "hv"


@pytest.mark.parametrize("first, second", [(5.6, 5.2), (5.2, 5.6)])
def test_stress_worst_of_two_devices(tmp_path, first, second):
    cells = CELLS + """\
.subckt pair a vhs
XMa vhs ga a vhs sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMb vhs gb a vhs sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends
"""
    deck = DECK.replace("xdrv big", "xpair a vhs pair\nxdrv big")
    voltages = waves()
    voltages["xpair.ga"] = spikes(0, (60, first))
    voltages["xpair.gb"] = spikes(0, (70, second))
    folder, kit = run_folder(tmp_path, deck, cells, voltages)
    figures, worst = figures_of(folder, kit, ("xblk", "xpair"))
    assert figures["hv_vgs_max"] == pytest.approx(max(first, second))
    assert worst["hv_vgs_max"][0] == ("xpair.xma" if first > second else "xpair.xmb")


# inputs that must fail

def test_stress_missing_netlist_fails(tmp_path):
    folder, kit = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        figures_of(folder, kit)


def test_stress_kit_include_is_read_without_a_kit(tmp_path):
    folder, _ = run_folder(tmp_path)
    with pytest.raises(MeasureError):
        figures_of(folder, None)


def test_stress_missing_rawfile_fails(tmp_path):
    folder, kit = run_folder(tmp_path)
    (folder / "stress.raw").unlink()
    with pytest.raises(MeasureError):
        figures_of(folder, kit)


def test_stress_garbled_rawfile_fails(tmp_path):
    folder, kit = run_folder(tmp_path)
    write_raw(folder / "stress.raw", waves(), garble=True)
    with pytest.raises(MeasureError):
        figures_of(folder, kit)


def test_stress_truncated_rawfile_fails(tmp_path):
    folder, kit = run_folder(tmp_path)
    text = (folder / "stress.raw").read_text()
    (folder / "stress.raw").write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError):
        figures_of(folder, kit)


def test_stress_binary_rawfile_fails(tmp_path):
    folder, kit = run_folder(tmp_path)
    text = (folder / "stress.raw").read_text()
    (folder / "stress.raw").write_text(text.split("Values:")[0] + "Binary:\n")
    with pytest.raises(MeasureError):
        figures_of(folder, kit)


def test_stress_node_missing_from_rawfile_fails(tmp_path):
    voltages = waves()
    del voltages["xblk.ng"]
    with pytest.raises(MeasureError):
        figures_of(*run_folder(tmp_path, voltages=voltages))


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_pr__pfet_g5v0d10v5 w=2", "sky130_fd_pr__nfet_05v0_nvt w=2"),
    ("xinner a vss inner", "xinner a vss absent"),
    ("xinner a vss inner", "xinner a inner"),
    ("xblk a y vhs 0 blk", "xother a y vhs 0 blk"),
    ("M1 n2 a vss vss sky130_fd_pr__nfet_01v8", "M1 n2 a vss sky130_fd_pr__nfet_01v8"),
])
def test_stress_garbled_netlist_fails(tmp_path, old, new):
    assert old in DECK
    with pytest.raises(MeasureError):
        figures_of(*run_folder(tmp_path, DECK.replace(old, new)))


def test_stress_without_a_rating_class_fails(tmp_path):
    deck = DECK.replace("XMp y ng vhs vhs sky130_fd_pr__pfet_g5v0d10v5", "XMp y ng vhs vhs sky130_fd_pr__pfet_01v8")
    with pytest.raises(MeasureError):
        figures_of(*run_folder(tmp_path, deck))


def split_windows(folder, voltages, split=40):
    """The run's nodes as two rawfiles, one a window, the second starting where the first stops."""
    write_raw(folder / "stress_rise.raw", {name: value[:split] for name, value in voltages.items()}, split)
    write_raw(folder / "stress_fall.raw", {name: value[split:] for name, value in voltages.items()}, POINTS - split,
              first=split)


# two windows

def test_rawfiles_join_in_time(tmp_path):
    split_windows(tmp_path, waves())
    time, voltages = measure.read_rawfiles([tmp_path / "stress_rise.raw", tmp_path / "stress_fall.raw"])
    assert time == pytest.approx(np.arange(POINTS) * 1e-9)
    assert voltages["y"] == pytest.approx(waves()["y"])


def test_rawfiles_out_of_order_fail(tmp_path):
    split_windows(tmp_path, waves())
    with pytest.raises(MeasureError):
        measure.read_rawfiles([tmp_path / "stress_fall.raw", tmp_path / "stress_rise.raw"])


def test_rawfiles_of_other_nodes_fail(tmp_path):
    split_windows(tmp_path, waves())
    write_raw(tmp_path / "other.raw", {"y": spikes(0)}, first=100)
    with pytest.raises(MeasureError):
        measure.read_rawfiles([tmp_path / "stress_rise.raw", tmp_path / "other.raw"])


def command_folder(tmp_path):
    cells = CELLS + ".subckt tusk_bias a\n.ends\n"
    deck = DECK.replace("xblk a y vhs 0 blk", "xchannel a y vhs 0 blk\nxbias a tusk_bias")
    voltages = {name.replace("xblk.", "xchannel."): value for name, value in waves("xblk.xinner.n1").items()}
    folder, kit = run_folder(tmp_path, deck, cells, voltages)
    (folder / "stress.raw").unlink()
    split_windows(folder, voltages)
    return folder, kit


def test_stress_command_line_without_fall_window_fails(tmp_path, monkeypatch):
    folder, kit = command_folder(tmp_path)
    (folder / "stress_fall.raw").unlink()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(MeasureError):
        measure.main(["stress", str(folder)])


def test_stress_command_line(tmp_path, monkeypatch, capsys):
    folder, kit = command_folder(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    measure.main(["stress", str(folder)])
    printed = capsys.readouterr().out
    assert "hv_vgd_max = 5.7\n" in printed
    assert "lv_vgd_max worst: xchannel.xinner.xm1 at 10.00 ns" in printed
