import math
import os
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import path_check  # noqa: E402
from path_check import PathError  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"
KIT_LEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
KIT_MAX_LEF = KIT / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__max.tlef"
KIT_TECH = KIT / "libs.tech/magic/sky130A.tech"

# round values, so that every answer below can be worked by hand
LEF = """
LAYER li1
  TYPE ROUTING ;
  RESISTANCE RPERSQ 10 ;
END li1
LAYER mcon
  TYPE CUT ;
  RESISTANCE 10 ;
  DCCURRENTDENSITY AVERAGE 0.4 ; # mA per via
END mcon
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2 ;
  ACCURRENTDENSITY RMS 5 ;
  RESISTANCE RPERSQ 0.1 ;
END met1
LAYER via
  TYPE CUT ;
  RESISTANCE 5 ;
  DCCURRENTDENSITY AVERAGE 0.3 ;
END via
LAYER met2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.1 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END met2
LAYER via2
  TYPE CUT ;
  RESISTANCE 2 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via2
LAYER met3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.05 ;
END met3
LAYER via3
  TYPE CUT ;
  RESISTANCE 2 ;
  DCCURRENTDENSITY AVERAGE 0.5 ;
END via3
LAYER met4
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.05 ;
END met4
LAYER via4
  TYPE CUT ;
  RESISTANCE 0.5 ;
  DCCURRENTDENSITY AVERAGE 2 ;
END via4
LAYER met5
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.02 ;
END met5
"""


# Only the first style's first variant counts, so the later lines carry
# values that would show if they were read.
TECH = """
tech
  format 35
  test
end

extract
 style ngspice variants (),(high)
 variants (),(high)
 resist (allm1)/metal1 125
 variants ()
 contact ndc,nsc 50000
 contact pdc,psc 150000
 contact mvndc,mvnsc,mvndic 100000
 contact mvpdc,mvpsc,mvpdic 300000
 variants (high)
 contact mvndc,mvnsc,mvndic 900000
 contact mvpdc,mvpsc,mvpdic 900000
 variants *
 contact mcon 9300

 style other
 contact mvndc,mvnsc,mvndic 1000
end
"""


@pytest.fixture
def lef(tmp_path):
    path = tmp_path / "test.tlef"
    path.write_text(LEF)
    return path


@pytest.fixture
def tech(tmp_path):
    path = tmp_path / "test.tech"
    path.write_text(TECH)
    return path


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("top")

    def shape(self, cell, key, shape):
        cell.shapes(self.layout.layer(*key)).insert(shape)

    def implant(self, cell, shape, implant, thick):
        if implant:
            self.shape(cell, (93, 44) if implant == "n" else (94, 20), shape)
        if thick:
            self.shape(cell, (75, 20), shape)

    def place(self, cell, name, x, y):
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        instance.set_property(61, name)

    def device(self, name, x, y, columns=2, rows=2, implant="n", thick=True):
        """Diffusion with a contact and an mcon cut every 0.5 um both ways, li1 over it."""
        cell = self.layout.create_cell(f"dev_{name}")
        self.shape(cell, (65, 20), box(0, 0, 0.5 * columns, 0.5 * rows))
        self.shape(cell, (67, 20), box(0, 0, 0.5 * columns, 0.5 * rows))
        self.implant(cell, box(-0.2, -0.2, 0.5 * columns + 0.2, 0.5 * rows + 0.2), implant, thick)
        for i in range(columns):
            for j in range(rows):
                self.shape(cell, (66, 44), square(0.25 + 0.5 * i, 0.25 + 0.5 * j, 0.17))
                self.shape(cell, (67, 44), square(0.25 + 0.5 * i, 0.25 + 0.5 * j, 0.17))
        self.place(cell, name, x, y)

    def fingers(self, name, x, y, stripes=3):
        """Two-contact stripes 1 um apart with a gate between each pair, li1 and met1 on every stripe."""
        cell = self.layout.create_cell(f"dev_{name}")
        self.shape(cell, (65, 20), box(0, 0, stripes - 0.5, 1))
        self.implant(cell, box(-0.2, -0.2, stripes - 0.3, 1.2), "n", True)
        for k in range(stripes):
            if k:
                self.shape(cell, (66, 20), box(k - 0.5, -0.2, k, 1.2))
            self.shape(cell, (67, 20), box(k + 0.15, 0, k + 0.35, 1))
            self.shape(cell, (68, 20), box(k + 0.1, 0, k + 0.4, 1))
            for cy in (0.25, 0.75):
                self.shape(cell, (66, 44), square(k + 0.25, cy, 0.17))
                self.shape(cell, (67, 44), square(k + 0.25, cy, 0.17))
        self.place(cell, name, x, y)

    def metal(self, layer, shape):
        self.shape(self.top, path_check.METALS[layer], shape)

    def cut(self, layer, shape):
        self.shape(self.top, path_check.CUTS[layer][0], shape)

    def label(self, layer, text, x, y):
        key = next(key for key, name in path_check.LABELS.items() if name == layer)
        self.top.shapes(self.layout.layer(*key)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def strap(tmp_path, length, name="strap.gds"):
    """A met1 strap 1 um wide from a device to the port label at its far end."""
    drawing = Drawing()
    drawing.device("m1", 0, 0)
    drawing.metal("met1", box(0, 0, length + 1, 1))
    drawing.label("met1", "a", length + 0.75, 0.5)
    return drawing.write(tmp_path / name)


def via_array(tmp_path, cuts, name="array.gds"):
    """A device on a met1 plate, cuts of via1 in a row to a met2 strap 10 um long, the port at its end."""
    drawing = Drawing()
    drawing.device("m1", 0, 0)
    drawing.metal("met1", box(0, 0, 8, 2))
    drawing.metal("met2", box(1, 0, 16, 2))
    for k in range(cuts):
        drawing.cut("via", square(2.5 + 0.5 * k, 1.0, 0.15))
    drawing.label("met2", "a", 15.75, 1.0)
    return drawing.write(tmp_path / name)


def fingers(tmp_path, sources=(0, 2), drains=((1, 0.75),), name="fingers.gds"):
    """Three stripes, the outer two on a met2 strap to port a, the middle one on a strap to port b."""
    drawing = Drawing()
    drawing.fingers("m1", 0, 0)
    drawing.metal("met2", box(0, 0.05, 10, 0.45))
    drawing.metal("met2", box(1, 0.55, 10, 0.95))
    for k in sources:
        drawing.cut("via", square(k + 0.25, 0.25, 0.15))
    for k, y in drains:
        drawing.cut("via", square(k + 0.25, y, 0.15))
    drawing.label("met2", "a", 9.75, 0.25)
    drawing.label("met2", "b", 9.75, 0.75)
    return drawing.write(tmp_path / name)


def stripe(tmp_path, implant, thick=True, name="stripe.gds"):
    """A stripe of five contacts under a met1 strap to the port."""
    drawing = Drawing()
    drawing.device("m1", 0, 0, columns=1, rows=5, implant=implant, thick=thick)
    drawing.metal("met1", box(0, 0, 10, 2.5))
    drawing.label("met1", "a", 9.75, 1.25)
    return drawing.write(tmp_path / name)


def resistance(gds, lef, tech, device="m1", net="a"):
    kit, results = path_check.measure(gds, lef, lef, tech, paths=[("a", net, device)])
    return results["a"]


def test_strap_squares(tmp_path, lef, tech):
    short = resistance(strap(tmp_path, 10, "short.gds"), lef, tech)["ohm"]
    long = resistance(strap(tmp_path, 20, "long.gds"), lef, tech)["ohm"]
    assert long - short == pytest.approx(0.1 * 10, rel=0.01)
    # squares from the contacts' middle to the port's near edge, four mcon cuts in parallel
    assert long == pytest.approx(0.1 * (20.25 - 0.5) + 10 / 4, rel=0.03)


def test_strap_current_per_width(tmp_path, lef, tech):
    result = resistance(strap(tmp_path, 20), lef, tech)
    assert result["per_width"]["met1"] == pytest.approx(1.0, rel=0.1)
    assert result["per_cut"]["mcon"] == pytest.approx(0.25, rel=0.1)


def test_via_array_cut_count(tmp_path, lef, tech):
    four = resistance(via_array(tmp_path, 4, "four.gds"), lef, tech)
    eight = resistance(via_array(tmp_path, 8, "eight.gds"), lef, tech)
    assert four["parts"]["via"] == pytest.approx(5 / 4, rel=0.05)
    assert eight["parts"]["via"] == pytest.approx(5 / 8, rel=0.05)
    assert four["ohm"] - eight["ohm"] == pytest.approx(5 / 4 - 5 / 8, rel=0.1)
    assert four["per_cut"]["via"] == pytest.approx(1 / 4, rel=0.2)
    assert eight["per_cut"]["via"] == pytest.approx(1 / 8, rel=0.2)


def test_missing_cut_raises_path(tmp_path, lef, tech):
    two = resistance(via_array(tmp_path, 2, "two.gds"), lef, tech)["ohm"]
    one = resistance(via_array(tmp_path, 1, "one.gds"), lef, tech)["ohm"]
    assert one - two == pytest.approx(5 / 1 - 5 / 2, rel=0.1)


def test_missing_cut_breaks_path(tmp_path, lef, tech):
    with pytest.raises(PathError, match="no contact"):
        resistance(via_array(tmp_path, 0), lef, tech)


def test_stripe_contacts_in_parallel(tmp_path, lef, tech):
    for implant, thick, kind, each in (("n", True, "mvndc", 100), ("p", True, "mvpdc", 300), ("p", False, "pdc", 150)):
        result = resistance(stripe(tmp_path, implant, thick, f"{kind}.gds"), lef, tech)
        assert result["contacts"] == 5
        assert result["kind"] == kind
        assert result["contact_ohm"] == pytest.approx(each / 5, rel=1e-9)
        assert result["total_ohm"] == pytest.approx(result["ohm"] + each / 5, rel=1e-9)


def test_stripe_contacts_of_the_kit(tmp_path, lef):
    assert resistance(stripe(tmp_path, "n"), lef, KIT_TECH)["contact_ohm"] == pytest.approx(185 / 5, rel=1e-9)
    assert resistance(stripe(tmp_path, "p"), lef, KIT_TECH)["contact_ohm"] == pytest.approx(585 / 5, rel=1e-9)


def test_contacts_counted_by_terminal(tmp_path, lef, tech):
    paths = [("a", "a", "m1"), ("b", "b", "m1")]
    kit, results = path_check.measure(fingers(tmp_path), lef, lef, tech, paths=paths)
    assert results["a"]["contacts"] == 4
    assert results["b"]["contacts"] == 2
    assert results["a"]["contact_ohm"] == pytest.approx(100 / 4, rel=1e-9)
    assert results["b"]["contact_ohm"] == pytest.approx(100 / 2, rel=1e-9)


def test_stripe_cut_off_fails(tmp_path, lef, tech):
    with pytest.raises(PathError, match="2 of 4 contacts of m1 on a reach no port"):
        resistance(fingers(tmp_path, sources=(0,)), lef, tech)
    with pytest.raises(PathError, match="2 of 4 contacts"):
        resistance(fingers(tmp_path, sources=(2,)), lef, tech)


def test_terminals_shorted_fail(tmp_path, lef, tech):
    with pytest.raises(PathError, match="both terminals of m1 reach a"):
        resistance(fingers(tmp_path, drains=((1, 0.25), (1, 0.75))), lef, tech)


def test_device_without_implant_fails(tmp_path, lef, tech):
    with pytest.raises(PathError, match="neither n\\+ and p\\+"):
        resistance(stripe(tmp_path, None), lef, tech)


def test_worse_device_in_both_orders(tmp_path, lef, tech, capsys):
    for pmos, nmos in ((10, 20), (20, 10)):
        drawing = Drawing()
        drawing.device("outp", 30 - pmos, 0)
        drawing.device("outn", 30 - nmos, 10)
        drawing.metal("met1", box(30 - pmos, 0, 31, 1))
        drawing.metal("met1", box(30 - nmos, 10, 31, 11))
        drawing.metal("met1", box(30, 0, 31, 11))
        drawing.label("met1", "out", 30.5, 5.5)
        gds = drawing.write(tmp_path / f"pair_{pmos}.gds")
        paths = [("out_pmos", "out", "outp"), ("out_nmos", "out", "outn")]
        kit, results = path_check.measure(gds, lef, lef, tech, paths=paths)
        figures = path_check.report(kit, results)
        farther = "out_pmos_ohm" if pmos > nmos else "out_nmos_ohm"
        nearer = "out_nmos_ohm" if pmos > nmos else "out_pmos_ohm"
        assert figures[farther] - figures[nearer] == pytest.approx(0.1 * 10, rel=0.02)
        assert figures["out_ohm"] == figures[farther]
    assert "out_ohm = " in capsys.readouterr().out


def test_report_scales_with_rate(tmp_path, lef, tech, capsys):
    kit, results = path_check.measure(strap(tmp_path, 20), lef, lef, tech, paths=[("a", "a", "m1")])
    slow = path_check.report(kit, results, rate=1e6)
    fast = path_check.report(kit, results, rate=2e6)
    assert fast["a_share_125c"] == pytest.approx(2 * slow["a_share_125c"], rel=1e-6)
    # a quarter of the current in each mcon cut, 550 pC an edge at 1 M edges/s, limit 0.4 mA a cut
    assert slow["a_share_125c"] == pytest.approx(0.25 * 0.55 / (0.4 * path_check.derating()), rel=0.1)


def test_derating_to_125c():
    assert path_check.derating() == pytest.approx(0.282, abs=0.003)


def test_kit_lef_values():
    rules = path_check.read_lef(KIT_LEF)
    assert rules["met1"]["sheet"] == 0.125
    assert rules["li1"]["sheet"] == 12.8
    assert rules["mcon"]["cut"] == 9.3
    assert rules["via"]["cut"] == 4.5
    assert rules["via"]["average"] == 0.29
    assert rules["met1"]["average"] == 2.8
    assert rules["met1"]["rms"] == 6.1
    assert rules["met4"]["sheet"] == 0.047


def test_kit_max_lef_and_tech_values():
    kit = path_check.load_kit(KIT_MAX_LEF, KIT_LEF, KIT_TECH)
    assert kit.layers["met1"]["sheet"] == 0.145
    assert kit.layers["li1"]["sheet"] == 17.0
    assert kit.layers["via"]["cut"] == 15.0
    assert kit.layers["met3"]["sheet"] == 0.056
    assert kit.layers["via"]["average"] == 0.29
    assert kit.layers["met1"]["rms"] == 6.1
    assert kit.licon["mvndc"] == 185
    assert kit.licon["mvpdc"] == 585
    assert kit.resistance_file == "sky130_fd_sc_hd__max.tlef"


def test_first_style_and_variant_of_tech(tech):
    values = path_check.read_tech(tech)
    assert values["mvndc"] == 100
    assert values["mvpdc"] == 300
    assert values["ndc"] == 50


def test_missing_or_garbled_tech_fails(tmp_path, lef, tech):
    with pytest.raises(PathError, match="no technology file"):
        path_check.read_tech(tmp_path / "none.tech")
    binary = tmp_path / "binary.tech"
    binary.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(PathError):
        path_check.read_tech(binary)
    cases = {"no extract style": "tech\n test\nend\n",
             "no contact resistance for mvpdc": TECH.replace(" contact mvpdc,mvpsc,mvpdic 300000\n", ""),
             "gives no resistance": TECH.replace("300000", "3e5x")}
    for message, text in cases.items():
        path = tmp_path / "bad.tech"
        path.write_text(text)
        with pytest.raises(PathError, match=message):
            path_check.read_tech(path)
    gds = strap(tmp_path, 10)
    assert path_check.main([str(gds), "--lef", str(lef), "--current-lef", str(lef), "--tech", str(tmp_path / "none.tech")]) == 1


def test_lef_without_layer_fails(tmp_path):
    path = tmp_path / "short.tlef"
    path.write_text(LEF.split("LAYER via2")[0])
    with pytest.raises(PathError, match="has no layer"):
        path_check.read_lef(path)


def test_missing_gds_fails(tmp_path, lef, tech):
    with pytest.raises(PathError, match="no GDS"):
        path_check.measure(tmp_path / "none.gds", lef, lef, tech)
    assert path_check.main([str(tmp_path / "none.gds"), "--lef", str(lef), "--current-lef", str(lef), "--tech", str(tech)]) == 1


def test_garbled_gds_fails(tmp_path, lef, tech):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(PathError):
        path_check.measure(garbled, lef, lef, tech)
    assert path_check.main([str(garbled), "--lef", str(lef), "--current-lef", str(lef), "--tech", str(tech)]) == 1


def test_missing_label_and_device_fail(tmp_path, lef, tech):
    gds = strap(tmp_path, 10)
    with pytest.raises(PathError, match="no port label"):
        resistance(gds, lef, tech, net="b")
    with pytest.raises(PathError, match="no device"):
        resistance(gds, lef, tech, device="m2")


def test_unconnected_port_fails(tmp_path, lef, tech):
    drawing = Drawing()
    drawing.device("m1", 0, 0)
    drawing.metal("met1", box(0, 0, 5, 1))
    drawing.metal("met1", box(6, 0, 10, 1))
    drawing.label("met1", "a", 9.5, 0.5)
    with pytest.raises(PathError, match="no contact"):
        resistance(drawing.write(tmp_path / "open.gds"), lef, tech)


def test_netlist_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt tusk_channel d out nbias vdd vhs vss\n.ends\n")
    assert path_check.ports(netlist, "tusk_channel") == {"d", "out", "nbias", "vdd", "vhs", "vss"}
    with pytest.raises(PathError, match="no subcircuit"):
        path_check.ports(netlist, "tusk_bias")
    with pytest.raises(PathError, match="no netlist"):
        path_check.ports(tmp_path / "none.spice", "tusk_channel")


def test_sliver_at_a_corner_is_not_judged(tmp_path, lef, tech):
    drawing = Drawing()
    drawing.device("m1", 0, 0)
    drawing.metal("met1", box(0, 0, 21, 1))
    drawing.metal("met1", box(5, 0.995, 15, 1.01))
    drawing.label("met1", "a", 20.75, 0.5)
    result = resistance(drawing.write(tmp_path / "sliver.gds"), lef, tech)
    assert result["per_width"]["met1"] == pytest.approx(1.0, rel=0.1)
