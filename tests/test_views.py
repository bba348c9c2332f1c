import re

import klayout.db as db
import pytest

from nimbleswing import netlist, views
from nimbleswing.cells import TOPOLOGIES


def test_clocked_receiver_captures_on_the_rising_edge(tmp_path):
    out = tmp_path / "lsrx_pdiff_1.v"
    views.write_verilog("lsrx_pdiff_1", out)
    text = out.read_text()
    assert "module lsrx_pdiff_1 (Q, CLK, D);" in text
    assert "always @(posedge CLK) Q <= D;" in text


def test_driver_passes_its_input(tmp_path):
    out = tmp_path / "lsdrv_lv_2.v"
    views.write_verilog("lsdrv_lv_2", out)
    assert "buf (Y, A);" in out.read_text()


def test_extra_supply_is_a_port_of_the_schematic():
    sizes = netlist.load_sizes(netlist.ROOT / "cells" / "lsdrv_lv_2" / "sizes.toml")
    cdl = netlist.write_cdl("lsdrv_lv_2", netlist.fold("lsdrv_lv_2", sizes), "sizes.toml")
    assert ".SUBCKT lsdrv_lv_2 A Y VDDL VDD VSS" in cdl
    assert "VDDL:B" in cdl


# the LEF writer on a drawn stand-in for lsdrv_ssd_2

def _box(cell, layout, spec, *coords):
    cell.shapes(layout.layer(*spec)).insert(db.Box(*coords))


def _label(cell, layout, text, x, y):
    cell.shapes(layout.layer(8, 25)).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def _stand_in(path, y_label=(1330, 900), shared=False, a_gate=True, y_contact=True, y_on_metal2=False,
              second_y=False):
    """Y in two Metal1 pieces joined through Metal2, A on a gate over two
    diffusions, a tie under VDD, and one Metal1 and one Metal2 shape of an
    inner net."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lsdrv_ssd_2")
    _box(cell, layout, (189, 4), 0, 0, 1920, 3780)
    for spec in ((8, 0), (8, 2)):
        _box(cell, layout, spec, 0, -220, 1920, 220)
        _box(cell, layout, spec, 0, 3560, 1920, 4000)
    _label(cell, layout, "VSS", 960, 0)
    _label(cell, layout, "VDD", 960, 3780)
    # the well tie: VDD reaches diffusion, and still gets no antenna figure
    _box(cell, layout, (1, 0), 0, 3650, 1920, 3910)
    _box(cell, layout, (6, 0), 400, 3700, 560, 3860)
    # A: a poly contact on a gate across two diffusions, 0.13 x (0.5 + 0.6) um
    _box(cell, layout, (1, 0), 100, 700, 1000, 1200)
    _box(cell, layout, (1, 0), 100, 2400, 1000, 3000)
    _box(cell, layout, (5, 0), 380, 600, 510, 3200)
    _box(cell, layout, (5, 0), 330, 1550, 560, 1800)
    if a_gate:
        _box(cell, layout, (6, 0), 365, 1595, 525, 1755)
    for spec in ((8, 0), (8, 2)):
        _box(cell, layout, spec, 300, 1500, 590, 1850)
    _label(cell, layout, "A", 445, 1675)
    # Y: a contact on a 0.35 x 0.5 um diffusion, and a second piece through Metal2
    _box(cell, layout, (1, 0), 1150, 700, 1500, 1200)
    if y_contact:
        _box(cell, layout, (6, 0), 1250, 800, 1410, 960)
    for spec in ((8, 0), (8, 2)):
        _box(cell, layout, spec, 1200, 600, 1460, 1300)
    _box(cell, layout, (8, 0), 1200, 2400, 1460, 3000)
    _box(cell, layout, (19, 0), 1235, 1050, 1425, 1240)
    _box(cell, layout, (19, 0), 1235, 2600, 1425, 2790)
    _box(cell, layout, (10, 0), 1230, 1000, 1430, 2840)
    if y_on_metal2:
        _box(cell, layout, (10, 2), 1230, 1000, 1430, 2840)
        cell.shapes(layout.layer(10, 25)).insert(db.Text("Y", db.Trans(db.Vector(1330, 1900))))
    else:
        _label(cell, layout, "Y", *y_label)
    # an inner net
    _box(cell, layout, (8, 0), 650, 2000, 950, 2300)
    if second_y:
        _box(cell, layout, (8, 2), 650, 2000, 950, 2300)
        _label(cell, layout, "Y", 800, 2150)
    _box(cell, layout, (10, 0), 700, 300, 900, 1000)
    if shared:
        _box(cell, layout, (8, 0), 590, 1100, 1200, 1760)
    layout.write(str(path))


def _section(text, start, end):
    return text[text.index(start):text.index(end, text.index(start))]


def test_lef_port_holds_every_shape_of_its_net(tmp_path):
    _stand_in(tmp_path / "cell.gds")
    views.write_lef(tmp_path / "cell.gds", "lsdrv_ssd_2", tmp_path / "cell.lef")
    text = (tmp_path / "cell.lef").read_text()
    y = _section(text, "  PIN Y", "  END Y")
    assert "RECT 1.2 0.6 1.46 1.3 ;" in y
    assert "RECT 1.2 2.4 1.46 3 ;" in y
    assert "LAYER Metal2 ;\n        RECT 1.23 1 1.43 2.84 ;" in y
    obs = _section(text, "  OBS", "  END\n")
    assert "RECT 0.65 2 0.95 2.3 ;" in obs
    assert "RECT 0.7 0.3 0.9 1 ;" in obs
    assert "1.23 1 1.43 2.84" not in obs and "1.2 2.4 1.46 3" not in obs


def test_lef_antenna_figures_from_the_layout(tmp_path):
    _stand_in(tmp_path / "cell.gds")
    views.write_lef(tmp_path / "cell.gds", "lsdrv_ssd_2", tmp_path / "cell.lef")
    text = (tmp_path / "cell.lef").read_text()
    a = _section(text, "  PIN A", "  END A")
    # 0.13 um of gate over 0.5 and 0.6 um of diffusion
    assert "ANTENNAGATEAREA 0.1430 LAYER Metal1 ;" in a
    assert "ANTENNADIFFAREA" not in a
    y = _section(text, "  PIN Y", "  END Y")
    assert "ANTENNADIFFAREA 0.1750 LAYER Metal1 ;" in y
    assert "ANTENNAGATEAREA" not in y
    assert "ANTENNA" not in _section(text, "  PIN VDD", "  END VDD")


def test_lef_refuses_a_label_off_its_pin(tmp_path):
    # the second piece of Y has no pin shape
    _stand_in(tmp_path / "cell.gds", y_label=(1330, 2700))
    with pytest.raises(views.ViewError, match="label Y is on no Metal1 pin shape"):
        views.write_lef(tmp_path / "cell.gds", "lsdrv_ssd_2", tmp_path / "cell.lef")


def test_lef_refuses_two_ports_on_one_net(tmp_path):
    _stand_in(tmp_path / "cell.gds", shared=True)
    with pytest.raises(views.ViewError, match=r"ports \['A', 'Y'\] share a net"):
        views.write_lef(tmp_path / "cell.gds", "lsdrv_ssd_2", tmp_path / "cell.lef")


def test_lef_finds_the_net_of_a_label_on_metal2(tmp_path):
    _stand_in(tmp_path / "cell.gds", y_on_metal2=True)
    views.write_lef(tmp_path / "cell.gds", "lsdrv_ssd_2", tmp_path / "cell.lef")
    y = _section((tmp_path / "cell.lef").read_text(), "  PIN Y", "  END Y")
    assert "RECT 1.2 0.6 1.46 1.3 ;" in y and "RECT 1.23 1 1.43 2.84 ;" in y
    assert "ANTENNADIFFAREA 0.1750" in y


@pytest.mark.parametrize("options, says", [
    ({"a_gate": False}, "input A reaches no gate"),
    ({"y_contact": False}, "output Y reaches no diffusion"),
    ({"second_y": True}, "labels of Y sit on two nets"),
])
def test_lef_refuses_a_port_that_the_layout_does_not_wire(tmp_path, options, says):
    _stand_in(tmp_path / "cell.gds", **options)
    with pytest.raises(views.ViewError, match=says):
        views.write_lef(tmp_path / "cell.gds", "lsdrv_ssd_2", tmp_path / "cell.lef")


@pytest.mark.parametrize("cell", ["lsdrv_ssd_2", "lsrx_slc_1", "lsdrv_lv_2", "lsrx_pdiff_1"])
def test_committed_gate_area_is_the_schematic_gates(cell):
    """Each input's ANTENNAGATEAREA against W times L of the devices it drives in sizes.toml."""
    sizes = netlist.load_sizes(netlist.ROOT / "cells" / cell / "sizes.toml")["devices"]
    text = (netlist.ROOT / "lef" / f"{cell}.lef").read_text()
    topology = TOPOLOGIES[cell]
    for pin in topology.inputs:
        hand = sum(sizes[d.name]["w"] * sizes[d.name]["l"] for d in topology.devices if d.gate == pin)
        found = re.search(r"ANTENNAGATEAREA ([\d.]+)", _section(text, f"  PIN {pin}\n", f"  END {pin}\n"))
        assert found, f"{cell} {pin} has no ANTENNAGATEAREA"
        assert float(found.group(1)) == pytest.approx(hand, rel=1e-3, abs=0)
    for pin in topology.outputs:
        assert "ANTENNADIFFAREA" in _section(text, f"  PIN {pin}\n", f"  END {pin}\n")
