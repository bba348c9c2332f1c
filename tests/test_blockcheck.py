"""The bus block's own checks (nimbleswing.blockcheck) on facts built here
from block/geometry.tcl, and on small databases that OpenROAD writes."""

import os
import subprocess
from pathlib import Path

import pytest

from nimbleswing import ROOT, blockcheck

DBU = 1000
METAL3_PF_PER_UM = 1.82832e-4
MASTERS = blockcheck.read_bits()
GEOMETRY = blockcheck.read_geometry()
CASES = Path(__file__).resolve().parent / "cases" / "block"


def um(value):
    return round(value * DBU)


def clean_facts():
    """Facts of a block as block/floorplan.tcl and block/pdn.tcl draw it:
    every bit on its track over the whole run, the shield between bit 3 and
    bit 4, and each supply pin under a via of its own net."""
    g = GEOMETRY
    insts, nets = {}, {}
    for bit in range(8):
        driver, receiver = MASTERS[bit]
        y = um(g["core_y0"] + g["bit_rows"][bit] * g["row_height"])
        width = {"lsdrv_ssd_2": 3840, "lsdrv_lv_2": 3840, "lsrx_slc_1": 2400, "lsrx_pdiff_1": 12000}
        insts[f"drv_{bit}"] = {"master": driver, "status": "FIRM", "orient": "R0", "x": um(g["run_x0"]) - width[driver],
                               "y": y, "width": width[driver], "height": 3780, "dont_touch": True}
        insts[f"rcv_{bit}"] = {"master": receiver, "status": "FIRM", "orient": "R0", "x": um(g["run_x1"]), "y": y,
                               "width": width[receiver], "height": 3780, "dont_touch": True}
        track = (bit - 4) if bit < 4 else (bit - 3)
        yc = um(g["shield_y"] + track * g["metal3_pitch"])
        shapes = [["Metal3", um(g["run_x0"]) - 500, yc - 100, um(g["run_x1"]) + 500, yc + 100],
                  ["Metal2", um(g["run_x0"]) - 500, yc - 100, um(g["run_x0"]) - 300, y + 1000]]
        pin = "A" if receiver == "lsrx_slc_1" else "D"
        nets[f"bus[{bit}]"] = {"dont_touch": True, "length": um(3000), "bterms": [], "shapes": shapes,
                               "iterms": [[f"drv_{bit}", driver, "Y"], [f"rcv_{bit}", receiver, pin]]}
    shield = um(g["shield_y"])
    special = {"VSS": [["Metal3", um(g["core_x0"]), shield - 100, um(g["core_x1"]), shield + 100]],
               "VDD": [], "VDDL": [], "REF": []}
    pins = []
    for bit in range(4, 8):
        for inst, supply in ((f"drv_{bit}", "VDDL"), (f"rcv_{bit}", "REF")):
            x, y = insts[inst]["x"] + 2000, insts[inst]["y"] + 1000
            box = ["Metal2", x, y, x + 200, y + 1500]
            pins.append({"inst": inst, "pin": supply, "net": supply, "shapes": [box]})
            special[supply].append(["Metal2", x, y + 200, x + 200, y + 490])
    return {"complete": True, "dbu": DBU, "insts": insts, "nets": nets, "special": special,
            "supply_pins": pins,
            "supply_bterms": {"VDDL": [["VDDL", ["Metal4", 0, 0, 400, 400]]],
                              "REF": [["REF", ["Metal4", 1000, 0, 1400, 400]]]}}


def caps(value=0.6, **by_bit):
    figures = {f"bus[{bit}]": value for bit in range(8)}
    for key, figure in by_bit.items():
        figures[f"bus[{key[1:]}]"] = figure
    return figures


def judge(facts=None, figures=None):
    return blockcheck.judge(facts or clean_facts(), GEOMETRY, MASTERS, figures or caps(), METAL3_PF_PER_UM)


def test_the_clean_block_passes():
    report = judge()
    assert report.passed, report.failures
    assert [bit.track for bit in report.bits] == [-4, -3, -2, -1, 1, 2, 3, 4]


def test_a_bit_just_under_half_a_picofarad_fails():
    report = judge(figures=caps(b5=0.4999))
    assert [f for f in report.failures if f.startswith("bus[5]")] == [
        "bus[5]: 499.9 fF, under the 500 fF at which both pairs are rated"]
    assert judge(figures=caps(b5=0.5000)).passed


@pytest.mark.parametrize("low,high", [(2, 6), (6, 2)])
def test_the_least_capacitance_is_the_least_in_either_order(low, high):
    figures = caps(0.6)
    figures[f"bus[{low}]"] = 0.45
    figures[f"bus[{high}]"] = 0.55
    report = judge(figures=figures)
    assert report.least == (f"bus[{low}]", 0.45)
    assert [f.split(":")[0] for f in report.failures if "under the 500 fF" in f] == [f"bus[{low}]"]


def test_a_buffer_on_a_bus_net_fails():
    facts = clean_facts()
    facts["nets"]["bus[2]"]["iterms"].append(["rebuffer1", "sg13g2_buf_2", "A"])
    report = judge(facts)
    assert any("bus[2]: expected drv_2" in f and "rebuffer1/A (sg13g2_buf_2)" in f for f in report.failures)


def test_a_resized_driver_fails():
    facts = clean_facts()
    facts["insts"]["drv_1"]["master"] = "sg13g2_buf_4"
    facts["nets"]["bus[1]"]["iterms"][0][1] = "sg13g2_buf_4"
    failures = judge(facts).failures
    assert "drv_1: sg13g2_buf_4, the netlist has lsdrv_ssd_2" in failures


def test_an_antenna_diode_on_a_bus_net_is_listed_not_failed():
    facts = clean_facts()
    facts["nets"]["bus[5]"]["iterms"].append(["ANTENNA_1", "sg13g2_antennanp", "A"])
    report = judge(facts)
    assert report.passed, report.failures
    assert report.bits[5].diodes == ["ANTENNA_1"]


def test_a_receiver_not_firm_or_moved_fails():
    facts = clean_facts()
    facts["insts"]["rcv_3"]["status"] = "PLACED"
    facts["insts"]["drv_6"]["x"] += 480
    failures = judge(facts).failures
    assert "rcv_3: placement PLACED, not FIRM" in failures
    assert any(f.startswith("drv_6: at (") for f in failures)


def test_a_bit_off_its_side_of_the_shield_fails():
    facts = clean_facts()
    # bit 1 moved to the first track above the shield, among the pdiff bits
    shape = facts["nets"]["bus[1]"]["shapes"][0]
    shift = um(2 * GEOMETRY["metal3_pitch"]) + um(2 * GEOMETRY["metal3_pitch"])
    shape[2] += shift
    shape[4] += shift
    failures = judge(facts).failures
    assert any(f.startswith("bus[1]: at ") and "below it" in f for f in failures)


def test_a_bit_that_leaves_metal3_inside_the_run_fails():
    facts = clean_facts()
    middle = um((GEOMETRY["obst_x0"] + GEOMETRY["obst_x1"]) / 2)
    facts["nets"]["bus[0]"]["shapes"][0][3] = middle
    facts["nets"]["bus[0]"]["shapes"].append(["Metal5", middle, 0, middle + um(100), 200])
    failures = judge(facts).failures
    assert any(f.startswith("bus[0]: Metal5 inside the run") for f in failures)
    assert "bus[0]: 0 Metal3 lines span the run, not one" in failures


def test_a_run_in_two_joined_segments_passes_and_with_a_gap_fails():
    facts = clean_facts()
    shape = facts["nets"]["bus[6]"]["shapes"][0]
    middle = um((GEOMETRY["obst_x0"] + GEOMETRY["obst_x1"]) / 2)
    facts["nets"]["bus[6]"]["shapes"][0:1] = [[shape[0], middle, shape[2], shape[3], shape[4]],
                                              [shape[0], shape[1], shape[2], middle, shape[4]]]
    assert judge(facts).passed
    facts["nets"]["bus[6]"]["shapes"][0][1] = middle + 10
    assert "bus[6]: 0 Metal3 lines span the run, not one" in judge(facts).failures


def test_no_shield_fails():
    facts = clean_facts()
    facts["special"]["VSS"] = []
    assert any(f.startswith("no VSS Metal3 shield") for f in judge(facts).failures)


def test_a_vddl_pin_left_unjoined_fails():
    facts = clean_facts()
    facts["special"]["VDDL"].pop(0)
    failures = judge(facts).failures
    assert failures == ["drv_4/VDDL: touches no special wire of VDDL"]


def test_ref_joined_to_vddl_fails():
    facts = clean_facts()
    pin = next(p for p in facts["supply_pins"] if p["pin"] == "REF")
    facts["special"]["VDDL"].append(list(pin["shapes"][0]))
    failures = judge(facts).failures
    assert failures == [f"{pin['inst']}/REF: touches the special wire of VDDL"]


def test_a_supply_pin_on_no_net_fails():
    facts = clean_facts()
    facts["supply_pins"][0]["net"] = None
    assert "drv_4/VDDL: on net None, not VDDL" in judge(facts).failures


def test_a_supply_without_a_block_pin_fails():
    facts = clean_facts()
    facts["supply_bterms"]["REF"] = []
    assert "REF: no block pin" in judge(facts).failures


def test_the_hand_figure_just_past_twenty_percent_fails():
    # bit 0 has the least capacitance; the others are 44% over their hand
    # figure, as middle bits may be, and are not gated
    hand = 3000 * METAL3_PF_PER_UM
    assert judge(figures=caps(0.9, b0=hand * 1.199)).passed
    report = judge(figures=caps(0.9, b0=hand * 1.201))
    assert len(report.failures) == 1 and "bus[0]" in report.failures[0] and "beyond 20%" in report.failures[0]
    # below the hand figure: bit 0 4000 um long, so that 80% of it is still over 0.5 pF
    facts = clean_facts()
    facts["nets"]["bus[0]"]["length"] = um(4000)
    hand = 4000 * METAL3_PF_PER_UM
    assert judge(facts, caps(0.9, b0=hand * 0.801)).passed
    report = judge(facts, caps(0.9, b0=hand * 0.799))
    assert len(report.failures) == 1 and "-20.1%, beyond 20%" in report.failures[0]


@pytest.mark.parametrize("least", [3, 6])
def test_the_hand_figure_is_taken_on_the_least_bit(least):
    hand = 3000 * METAL3_PF_PER_UM
    report = judge(figures=caps(hand * 1.5, **{f"b{least}": hand * 1.1}))
    assert report.hand["bit"] == least
    assert report.passed


def test_incomplete_facts_are_an_error():
    facts = clean_facts()
    del facts["complete"]
    with pytest.raises(blockcheck.BlockCheckError, match="incomplete"):
        judge(facts)


# SPEF

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "nimble_bus"
*T_UNIT 1 NS
*C_UNIT 1 {unit}
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 bus\\[0\\]
*2 bus\\[1\\]

*D_NET *1 {first}
*CONN
*END

*D_NET *2 {second}
*CONN
*END
"""


def write_spef(tmp_path, text):
    path = tmp_path / "block.spef"
    path.write_text(text)
    return path


def test_spef_totals_through_the_name_map_in_pf_and_ff(tmp_path):
    path = write_spef(tmp_path, SPEF.format(unit="PF", first="0.61", second="0.52"))
    figures = blockcheck.read_spef(path, ["bus[0]", "bus[1]"])
    assert figures["bus[0]"] * 1000 == pytest.approx(610, rel=1e-9, abs=0)
    assert figures["bus[1]"] * 1000 == pytest.approx(520, rel=1e-9, abs=0)
    path = write_spef(tmp_path, SPEF.format(unit="FF", first="610", second="520"))
    figures = blockcheck.read_spef(path, ["bus[0]", "bus[1]"])
    assert figures["bus[0]"] * 1000 == pytest.approx(610, abs=0)


def test_a_spef_without_a_bus_net_is_an_error(tmp_path):
    path = write_spef(tmp_path, SPEF.format(unit="PF", first="0.61", second="0.52"))
    with pytest.raises(blockcheck.BlockCheckError, match=r"no D_NET for bus\[2\]"):
        blockcheck.read_spef(path, ["bus[0]", "bus[2]"])


@pytest.mark.parametrize("text,message", [
    (SPEF.format(unit="PF", first="0.61", second="0.52").replace("*C_UNIT 1 PF\n", ""), "no \\*C_UNIT"),
    (SPEF.format(unit="KF", first="0.61", second="0.52"), "unknown unit KF"),
    (SPEF.format(unit="PF", first="zero", second="0.52"), "'zero' is not a number"),
])
def test_a_garbled_spef_is_an_error(tmp_path, text, message):
    with pytest.raises(blockcheck.BlockCheckError, match=message):
        blockcheck.read_spef(write_spef(tmp_path, text), ["bus[0]", "bus[1]"])


def test_a_missing_spef_is_an_error(tmp_path):
    with pytest.raises(blockcheck.BlockCheckError, match="no such SPEF"):
        blockcheck.read_spef(tmp_path / "none.spef", ["bus[0]"])


def test_the_geometry_file_must_parse(tmp_path):
    path = tmp_path / "geometry.tcl"
    path.write_text("set core_x0 18.24\nset shield_y [expr 1]\n")
    with pytest.raises(blockcheck.BlockCheckError, match="not a 'set name number' or"):
        blockcheck.read_geometry(path)
    path.write_text("set core_x0 18.24\n")
    with pytest.raises(blockcheck.BlockCheckError, match="no value for core_y0"):
        blockcheck.read_geometry(path)


def test_setrc_without_metal3_is_an_error(tmp_path):
    path = tmp_path / "setRC.tcl"
    path.write_text("set_layer_rc -layer Metal2 -resistance 1 -capacitance 2\n")
    with pytest.raises(blockcheck.BlockCheckError, match="no set_layer_rc line for Metal3"):
        blockcheck.read_setrc(path)


# databases read by OpenROAD

def test_a_missing_database_is_an_error(tmp_path):
    with pytest.raises(blockcheck.BlockCheckError, match="no such database"):
        blockcheck.gather(tmp_path / "none.odb", tmp_path / "facts", CASES / "none.rules")


def test_a_garbled_database_is_an_error(tmp_path):
    odb = tmp_path / "garbled.odb"
    odb.write_bytes(b"this is not an OpenDB database\n" * 40)
    with pytest.raises(blockcheck.BlockCheckError, match="could not read the facts"):
        blockcheck.gather(odb, tmp_path / "facts", blockcheck.platform_dir() / "rcx_patterns.rules")


def small_database(tmp_path, variant):
    """An lv driver and a pdiff receiver with VDDL and REF drawn as
    block/pdn.tcl draws them, from tests/cases/block/supplies.tcl."""
    odb = tmp_path / f"{variant}.odb"
    env = dict(os.environ, SUPPLIES_VARIANT=variant, SUPPLIES_OUT=str(odb), PROJECT=str(ROOT),
               PLATFORM_DIR=str(blockcheck.platform_dir()))
    run = subprocess.run(["openroad", "-no_init", "-exit", str(CASES / "supplies.tcl")], capture_output=True,
                         text=True, env=env, timeout=300)
    assert run.returncode == 0 and odb.is_file(), run.stdout + run.stderr
    return odb


def supply_failures(tmp_path, variant):
    odb = small_database(tmp_path, variant)
    facts, _ = blockcheck.gather(odb, tmp_path / f"facts_{variant}", None)
    rows, failures = blockcheck.check_supplies(facts)
    return rows, failures


def test_the_small_database_joined_as_drawn_passes(tmp_path):
    rows, failures = supply_failures(tmp_path, "joined")
    assert failures == []
    assert sorted(row[0] for row in rows) == ["drv/VDDL", "rcv/REF"]


def test_a_database_with_its_vddl_pin_unjoined_fails(tmp_path):
    _, failures = supply_failures(tmp_path, "vddl_unjoined")
    assert failures == ["drv/VDDL: touches no special wire of VDDL"]


def test_a_database_with_ref_on_vddls_strap_fails(tmp_path):
    _, failures = supply_failures(tmp_path, "ref_on_vddl")
    assert failures == ["rcv/REF: touches the special wire of VDDL"]
