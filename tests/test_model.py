import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.05e-9
VDD = 1.8
ROW_FARAD = 100e-12


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def sweep(vhs, current):
    drain = np.linspace(0.0, vhs, model.DRAIN_STEPS + 1)
    return {"v-sweep": drain, "i(vout)": current(drain)}


def ramp(time, start, span):
    return np.clip((time - start) / span, 0, 1)


def resistor_include(pmos_ohm, nmos_ohm, rise_ns, fall_ns):
    """Parameters of a pair of plain resistors over the whole vhs grid."""
    curves, delays = {}, {}
    for vhs in model.VHS_GRID:
        drain = np.linspace(0.0, vhs, model.DRAIN_STEPS + 1)
        curves[vhs] = ((vhs - drain) / pmos_ohm, drain / nmos_ohm)
        delays[vhs] = (rise_ns * 1e-9, fall_ns * 1e-9)
    return model.params_include("a test", curves, delays)


# tables

def test_read_columns_garbled_and_missing(tmp_path):
    good = write(tmp_path / "good.txt", {"time": np.array([0.0, 1.0]), "v(row)": np.array([0.0, 2.0])})
    assert model.read_columns(good, "time")["v(row)"][1] == 2.0
    with pytest.raises(model.BenchError):
        model.read_columns(tmp_path / "absent.txt", "time")
    with pytest.raises(model.BenchError):
        model.read_columns(good, "v-sweep")
    assert model.read_columns(good, "time", until=1.0)["time"][-1] == 1.0
    with pytest.raises(model.BenchError):
        model.read_columns(good, "time", until=2.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(row)\n0 0\n1e-9 nan\n")
    with pytest.raises(model.BenchError):
        model.read_columns(garbled, "time")
    garbled.write_text("time v(row)\n0 0\n1e-9 0.5 extra\n")
    with pytest.raises(model.BenchError):
        model.read_columns(garbled, "time")


# dc curves

def test_device_curves_known_answer():
    vhs = 3.0
    pmos = model.device_curve(sweep(vhs, lambda out: 0.02 * (1 - (out / vhs) ** 2)), vhs, True)
    nmos = model.device_curve(sweep(vhs, lambda out: -0.03 * np.tanh(out)), vhs, False)
    assert pmos[0] == pytest.approx(0.02)
    assert pmos[-1] == pytest.approx(0.0)
    assert nmos[-1] == pytest.approx(0.03 * math.tanh(3.0))
    assert nmos[0] == pytest.approx(0.0)


def test_device_curves_swapped_fail():
    vhs = 3.0
    pmos = sweep(vhs, lambda out: 0.02 * (1 - out / vhs))
    nmos = sweep(vhs, lambda out: -0.02 * out / vhs)
    with pytest.raises(model.BenchError):
        model.device_curve(pmos, vhs, False)
    with pytest.raises(model.BenchError):
        model.device_curve(nmos, vhs, True)


def test_device_curve_wrong_sweep_fails():
    with pytest.raises(model.BenchError):
        model.device_curve(sweep(5.5, lambda out: 0.02 * (1 - out / 5.5)), 3.0, True)
    bumpy = sweep(3.0, lambda out: 0.02 * (1 - out / 3.0) + 0.005 * (np.abs(out - 1.5) < 0.05))
    with pytest.raises(model.BenchError):
        model.device_curve(bumpy, 3.0, True)
    with pytest.raises(model.BenchError):
        model.device_curve({"v-sweep": np.linspace(0, 3.0, 41)}, 3.0, True)


# delays and edges

def delay_table(rise_on, fall_on, span=2e-9, current=0.02):
    """d rising at 20 ns and falling at 120 ns; the row resistor's current ramps over span from each turn-on."""
    time = np.arange(0, 200e-9, STEP)
    d = VDD * (ramp(time, 19.5e-9, 1e-9) - ramp(time, 119.5e-9, 1e-9))
    flow = current * (ramp(time, 20e-9 + rise_on, span) - ramp(time, 20e-9 + rise_on + span, span))
    flow -= current * (ramp(time, 120e-9 + fall_on, span) - ramp(time, 120e-9 + fall_on + span, span))
    row = np.full_like(time, 1.0)
    return {"time": time, "v(d)": d, "v(out)": row + model.ROW_OHM * flow, "v(row)": row}


def test_turn_on_delays_known_answer():
    table = delay_table(3e-9, 5e-9)
    rise = model.turn_on_delay(table, VDD, 0.02, True, 0.0)
    fall = model.turn_on_delay(table, VDD, 0.02, False, 50e-9)
    assert rise == pytest.approx(4e-9, abs=0.02e-9)
    assert fall == pytest.approx(6e-9, abs=0.02e-9)


def test_turn_on_needs_the_current():
    table = delay_table(3e-9, 5e-9, current=0.005)
    with pytest.raises(MeasureError):
        model.turn_on_delay(table, VDD, 0.02, True, 0.0)
    with pytest.raises(model.BenchError):
        model.turn_on_delay({key: value for key, value in table.items() if key != "v(out)"}, VDD, 0.02, True, 0.0)


def rc_table(vhs, rise_tau, fall_tau, delay=5e-9):
    time = np.arange(0, 700e-9, STEP)
    d = VDD * (ramp(time, 49.5e-9, 1e-9) - ramp(time, 349.5e-9, 1e-9))
    start, stop = 50e-9 + delay, 350e-9 + delay
    row = np.where(time > start, vhs * (1 - np.exp(-(time - start) / rise_tau)), 0.0)
    peak = vhs * (1 - math.exp(-(stop - start) / rise_tau))
    row = np.where(time > stop, peak * np.exp(-(time - stop) / fall_tau), row)
    return {"time": time, "v(d)": d, "v(row)": row}


def test_edge_figures_known_answer():
    figures = model.edge_figures(rc_table(3.0, 8e-9, 5e-9), 3.0, VDD)
    assert figures["rise"] == pytest.approx(8e-9 * math.log(9), rel=0.005)
    assert figures["fall"] == pytest.approx(5e-9 * math.log(9), rel=0.005)
    assert figures["delay_rise"] == pytest.approx(5e-9 + 8e-9 * math.log(2), rel=0.005)
    assert figures["delay_fall"] == pytest.approx(5e-9 + 5e-9 * math.log(2), rel=0.005)


def test_edge_figures_without_an_edge_fail():
    table = rc_table(3.0, 8e-9, 5e-9)
    table["v(row)"] = np.minimum(table["v(row)"], 2.0)
    with pytest.raises(MeasureError):
        model.edge_figures(table, 3.0, VDD)


def test_error_sign():
    assert model.error_pct(11e-9, 10e-9) == pytest.approx(10.0)
    assert model.error_pct(10e-9, 11e-9) == pytest.approx(-100 / 11)
    with pytest.raises(model.BenchError):
        model.error_pct(10e-9, 0.0)


# decks and tools

def test_fixture_leaves_out_the_schematic(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text(".include ../cells/tusk_channel.spice\n.include mirror.sp\nrrow out row 20\n")
    lines = model.fixture_lines(fixture)
    assert lines == [f".include {tmp_path / 'mirror.sp'}", "rrow out row 20"]
    fixture.write_text(".include\n")
    with pytest.raises(model.BenchError):
        model.fixture_lines(fixture)


def test_kit_cell(tmp_path):
    kit = tmp_path / model.KIT_CELLS
    kit.parent.mkdir(parents=True)
    kit.write_text(".subckt other A Y\n.ends\n.subckt sky130_fd_sc_hd__buf_2 A X\nX0 a b c d nfet\n.ends\n")
    assert model.kit_cell(tmp_path, model.DRIVER).splitlines()[1] == "X0 a b c d nfet"
    with pytest.raises(model.BenchError):
        model.kit_cell(tmp_path, "nokit_buf_2")
    with pytest.raises(model.BenchError):
        model.kit_cell(tmp_path / "nokit", model.DRIVER)


def test_run_fails_on_exit_and_on_error_lines(tmp_path):
    model.run(["sh", "-c", "echo fine"], tmp_path, "fine.log")
    with pytest.raises(model.BenchError):
        model.run(["sh", "-c", "exit 3"], tmp_path, "exit.log")
    with pytest.raises(model.BenchError):
        model.run(["sh", "-c", "echo 'Error: no such vector'"], tmp_path, "error.log")
    with pytest.raises(model.BenchError):
        model.run(["sh", "-c", "echo 'doAnalyses: TRAN:  Timestep too small'"], tmp_path, "step.log")


def test_environment_must_be_complete():
    variables = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VDD": "1.8",
                 "SIGNOFF_VHS": "3.0", "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27", "PDK_ROOT": "/pdk"}
    assert model.environment_from(variables)["vhs"] == 3.0
    for name in variables:
        with pytest.raises(model.BenchError):
            model.environment_from({key: value for key, value in variables.items() if key != name})
    with pytest.raises(model.BenchError):
        model.environment_from({**variables, "SIGNOFF_VHS": "3,0"})


# the model in icarus

@pytest.mark.parametrize("vhs", [3.0, 4.25, 5.5])
def test_model_charges_through_both_resistances(tmp_path, vhs):
    """Pull-up of 80 ohm and pull-down of 30 ohm: each edge is an RC with its device's resistance plus 20 ohm."""
    (tmp_path / "tusk_channel_rn_params_tt.svh").write_text(resistor_include(80.0, 30.0, 4.0, 6.0))
    figures = model.edge_figures(model.run_model(tmp_path, vhs), vhs)
    rise_tau, fall_tau = 100.0 * ROW_FARAD, 50.0 * ROW_FARAD
    assert figures["rise"] == pytest.approx(rise_tau * math.log(9), rel=0.01)
    assert figures["fall"] == pytest.approx(fall_tau * math.log(9), rel=0.01)
    assert figures["delay_rise"] == pytest.approx(4e-9 + rise_tau * math.log(2), abs=0.15e-9)
    assert figures["delay_fall"] == pytest.approx(6e-9 + fall_tau * math.log(2), abs=0.15e-9)


def test_model_without_parameters_fails(tmp_path):
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, 3.0)
    (tmp_path / "tusk_channel_rn_params_tt.svh").write_text("localparam integer VHS_POINTS = ;\n")
    with pytest.raises(model.BenchError):
        model.run_model(tmp_path, 3.0)


def test_model_holds_through_unknown_and_short_drive(tmp_path):
    (tmp_path / "tusk_channel_rn_params_tt.svh").write_text(resistor_include(80.0, 30.0, 4.0, 6.0))
    bench = Path(__file__).resolve().parent / "cases" / "model_hold.sv"
    model.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", "hold.vvp", str(model.MODEL), str(bench)],
              tmp_path, "iverilog.log")
    model.run(["vvp", "-n", "hold.vvp"], tmp_path, "vvp.log")
    assert "model_hold passed" in (tmp_path / "vvp.log").read_text()


def test_model_takes_its_include_from_the_given_folder(tmp_path):
    """The include folder's 80 ohm pull-up sets the rise, and a folder with no include fails."""
    includes, work = tmp_path / "includes", tmp_path / "work"
    includes.mkdir()
    work.mkdir()
    (includes / "tusk_channel_rn_params_tt.svh").write_text(resistor_include(80.0, 30.0, 4.0, 6.0))
    figures = model.edge_figures(model.run_model(work, 3.0, includes), 3.0)
    assert figures["rise"] == pytest.approx(100.0 * ROW_FARAD * math.log(9), rel=0.01)
    with pytest.raises(model.BenchError):
        model.run_model(work, 3.0, tmp_path / "nokit")


def test_corner_define_chooses_its_set(tmp_path):
    """Each corner's set has its own pull-up, and the rise follows the one of the corner compiled; tt without one."""
    includes = tmp_path / "includes"
    includes.mkdir()
    pull_up = dict(zip(model.MODEL_CORNERS, (40.0, 60.0, 80.0, 100.0, 120.0)))
    for corner, ohm in pull_up.items():
        (includes / model.params_name(corner)).write_text(resistor_include(ohm, 30.0, 4.0, 6.0))
    for corner in (*model.MODEL_CORNERS, None):
        work = tmp_path / f"work_{corner}"
        work.mkdir()
        rise = model.edge_figures(model.run_model(work, 3.0, includes, corner), 3.0)["rise"]
        ohm = pull_up[corner or "tt"] + model.ROW_OHM
        assert rise == pytest.approx(ohm * ROW_FARAD * math.log(9), rel=0.01), corner


def test_corner_without_a_set_fails(tmp_path):
    (tmp_path / "tusk_channel_rn_params_tt.svh").write_text(resistor_include(80.0, 30.0, 4.0, 6.0))
    work = tmp_path / "work"
    work.mkdir()
    with pytest.raises(model.BenchError):
        model.run_model(work, 3.0, tmp_path, "ff_cold")
    with pytest.raises(model.BenchError):
        model.run_model(work, 3.0, tmp_path, "nokit")
    with pytest.raises(model.BenchError):
        model.params_name("TT")


def test_committed_sets_name_their_corner():
    for corner in model.MODEL_CORNERS:
        first = (model.MODEL_DIR / model.params_name(corner)).read_text().splitlines()[0]
        assert first.startswith("// generated by make model-params (benches/model.py) from ngspice runs of "
                                f"tusk_channel at {corner}, "), corner
