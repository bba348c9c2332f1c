import pytest

from nimbleswing import ROOT, netlist

LIMITS = {"n": 0.96, "p": 1.24}


def sizes(**widths):
    table = {name: {"w": 0.5, "l": 0.13} for name in ("MN1", "MP1", "MN2", "MP2", "MNF", "MPF")}
    for name, w in widths.items():
        table[name] = {"w": w, "l": 0.13}
    return {"devices": table}


def fingers_of(fingers, name):
    return [f for f in fingers if f.name == name or f.name.startswith(name + "_")]


def test_limits_follow_the_technology_file():
    assert netlist.finger_limits() == LIMITS


def test_width_at_the_limit_stays_one_finger():
    fingers = netlist.fold("lsdrv_ssd_2", sizes(MNF=0.96), LIMITS)
    assert [(f.name, f.w) for f in fingers_of(fingers, "MNF")] == [("MNF", 0.96)]


def test_width_just_past_the_limit_folds_into_two():
    fingers = netlist.fold("lsdrv_ssd_2", sizes(MNF=0.965), LIMITS)
    folded = fingers_of(fingers, "MNF")
    assert [f.name for f in folded] == ["MNF_1", "MNF_2"]
    assert all(f.w <= LIMITS["n"] for f in folded)
    assert sum(f.w for f in folded) >= 0.965


def lengths_of(fingers, name):
    return [(f.name, f.drain, f.source, f.l) for f in fingers_of(fingers, name)]


def test_length_at_the_limit_stays_one_segment():
    table = sizes()
    table["devices"]["MN1"]["l"] = 0.13
    assert lengths_of(netlist.fold("lsdrv_ssd_2", table, LIMITS, (0.13, 0.13)), "MN1") == [
        ("MN1", "n1", "VSS", 0.13)]


def test_length_just_past_the_limit_becomes_a_stack():
    table = sizes()
    table["devices"]["MN1"]["l"] = 0.135
    assert lengths_of(netlist.fold("lsdrv_ssd_2", table, LIMITS, (0.13, 0.13)), "MN1") == [
        ("MN1_s1", "n1", "mn1_1", 0.13), ("MN1_s2", "mn1_1", "VSS", 0.13)]


def test_stack_segments_share_the_length():
    table = sizes()
    table["devices"]["MN1"]["l"] = 0.5
    stack = netlist.fold("lsdrv_ssd_2", table, LIMITS, (0.13, 0.19))
    assert [(f.name, f.l) for f in fingers_of(stack, "MN1")] == [
        ("MN1_s1", 0.17), ("MN1_s2", 0.17), ("MN1_s3", 0.17)]


def test_each_finger_gets_its_own_stack():
    table = sizes(MNF=1.5)
    table["devices"]["MNF"]["l"] = 0.26
    stack = netlist.fold("lsdrv_ssd_2", table, LIMITS, (0.13, 0.13))
    assert [(f.name, f.drain, f.source) for f in fingers_of(stack, "MNF")] == [
        ("MNF_1_s1", "VDD", "mnf_1_1"), ("MNF_1_s2", "mnf_1_1", "Y"),
        ("MNF_2_s1", "VDD", "mnf_2_1"), ("MNF_2_s2", "mnf_2_1", "Y")]


def test_gate_below_the_kit_fails():
    table = sizes()
    table["devices"]["MN1"]["l"] = 0.125
    with pytest.raises(netlist.SizeError, match="MN1"):
        netlist.fold("lsdrv_ssd_2", table, LIMITS, (0.13, 0.13))


def test_pitch_that_holds_no_gate_fails():
    with pytest.raises(netlist.SizeError, match="column"):
        netlist.fold("lsdrv_ssd_2", sizes(), LIMITS, (0.13, 0.07))


def test_length_limits_follow_the_technology_file():
    assert netlist.length_limits() == (0.13, 0.13)


def test_pmos_limit_is_its_own():
    assert len(fingers_of(netlist.fold("lsdrv_ssd_2", sizes(MPF=1.24), LIMITS), "MPF")) == 1
    assert len(fingers_of(netlist.fold("lsdrv_ssd_2", sizes(MPF=1.245), LIMITS), "MPF")) == 2


def test_fingers_stay_on_the_grid():
    for w in (1.0, 1.925, 2.4, 3.33):
        for f in netlist.fold("lsdrv_ssd_2", sizes(MNF=w), LIMITS):
            assert abs(f.w / netlist.GRID_UM - round(f.w / netlist.GRID_UM)) < 1e-6


@pytest.mark.parametrize("bad", [0, -0.5, "wide", None, True, float("nan"), float("inf")])
def test_bad_width_names_the_device(bad):
    with pytest.raises(netlist.SizeError, match="MN2"):
        netlist.fold("lsdrv_ssd_2", sizes(MN2=bad), LIMITS)


def test_missing_and_unknown_devices_fail():
    table = sizes()
    del table["devices"]["MPF"]
    with pytest.raises(netlist.SizeError, match="MPF"):
        netlist.fold("lsdrv_ssd_2", table, LIMITS)
    table = sizes()
    table["devices"]["MX9"] = {"w": 1, "l": 0.13}
    with pytest.raises(netlist.SizeError, match="MX9"):
        netlist.fold("lsdrv_ssd_2", table, LIMITS)
    with pytest.raises(netlist.SizeError):
        netlist.fold("lsdrv_ssd_2", {}, LIMITS)
    with pytest.raises(netlist.SizeError):
        netlist.fold("nokit_cell", sizes(), LIMITS)


def test_missing_sizes_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.load_sizes(tmp_path / "sizes.toml")
    with pytest.raises(FileNotFoundError):
        netlist.build("lsdrv_ssd_2", tmp_path / "sizes.toml", tmp_path)


def test_garbled_sizes_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[devices]\nMN1 = {w = \n")
    with pytest.raises(Exception):
        netlist.load_sizes(path)


def test_models_and_ports(tmp_path):
    cdl, spice = netlist.build("lsrx_slc_1", ROOT / "cells/lsrx_slc_1/sizes.toml", tmp_path)
    text = cdl.read_text()
    assert ".SUBCKT lsrx_slc_1 A X VDD VSS" in text
    assert "*.PININFO A:I X:O VDD:B VSS:B" in text
    assert "sg13_lv_nmos" in text and "sg13_lv_pmos" in text
    layout_text = spice.read_text()
    assert " nmos " in layout_text and " pmos " in layout_text and "sg13_" not in layout_text.split("\n", 1)[1]
