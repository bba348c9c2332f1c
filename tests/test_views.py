from nimbleswing import netlist, views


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
