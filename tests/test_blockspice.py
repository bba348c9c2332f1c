import dataclasses
import json
import math
import shutil
import subprocess

import numpy as np
import pytest

from nimbleswing import ROOT, benchmark, blockspice, blocktiming, measure, spef
from nimbleswing.blockspice import Edge, Row, SpiceCheckError

CASES = ROOT / "tests" / "cases" / "block" / "spice"
BIT1 = blocktiming.Bit(1, "lsdrv_ssd_2", "lsrx_slc_1", "drv_1/A", "rcv_1/A", False)
SHARES = (0.5, 0.2, 0.8)
TAU = 1e-9


# the Liberty's thresholds

def test_our_liberty_states_the_kit_thresholds():
    assert blockspice.thresholds(ROOT / "lib" / "lowswing_tt.lib") == SHARES


@pytest.mark.parametrize("old, new", [
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;"),
    ("input_threshold_pct_rise : 50;", ""),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;"),
])
def test_thresholds_that_differ_or_are_missing_fail(tmp_path, old, new):
    text = (ROOT / "lib" / "lowswing_tt.lib").read_text()
    assert old in text
    changed = tmp_path / "changed.lib"
    changed.write_text(text.replace(old, new, 1))
    with pytest.raises(SpiceCheckError):
        blockspice.thresholds(changed)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(SpiceCheckError, match="missing"):
        blockspice.thresholds(tmp_path / "none.lib")


# OpenSTA's figures

def _timing(tmp_path, paths):
    path = tmp_path / "timing.json"
    path.write_text(json.dumps({"paths": paths}))
    return path


def _path(edge, sink_edge="rise", source_edge=None):
    return {"check": "setup", "bit": 1, "edge": edge,
            "launch": [{"pin": "launch_1/Q", "edge": edge, "slew": 0.03, "time": 0.35},
                       {"pin": "drv_1/A", "edge": source_edge or edge, "slew": 0.037, "time": 0.357},
                       {"pin": "drv_1/Y", "edge": edge, "slew": 6.0, "time": 3.1},
                       {"pin": "rcv_1/A", "edge": sink_edge, "slew": 6.366, "time": 4.21}]}


def test_sta_edges_take_the_driver_input_to_the_receiver_input(tmp_path):
    edges = blockspice.sta_edges(_timing(tmp_path, [_path("rise"), _path("fall", "fall")]), BIT1)
    assert edges["rise"].delay * 1e9 == pytest.approx(4.21 - 0.357, abs=1e-9)
    assert edges["rise"].slew * 1e9 == pytest.approx(6.366, abs=1e-9)
    assert edges["rise"].input_slew * 1e9 == pytest.approx(0.037, abs=1e-9)
    assert (edges["rise"].sink, edges["fall"].sink) == ("rise", "fall")


def test_sta_edges_fail_on_a_missing_path_or_file(tmp_path):
    with pytest.raises(SpiceCheckError, match="0 setup paths"):
        blockspice.sta_edges(_timing(tmp_path, [_path("rise")]), BIT1)
    with pytest.raises(SpiceCheckError, match="missing"):
        blockspice.sta_edges(tmp_path / "none.json", BIT1)


def test_sta_edges_fail_on_garbled_json(tmp_path):
    path = tmp_path / "timing.json"
    path.write_text('{"paths": [')
    with pytest.raises(SpiceCheckError, match="cannot read"):
        blockspice.sta_edges(path, BIT1)


def test_sta_edges_fail_on_a_path_that_enters_the_driver_on_the_other_edge(tmp_path):
    with pytest.raises(SpiceCheckError, match="fall edge"):
        blockspice.sta_edges(_timing(tmp_path, [_path("rise", source_edge="fall"), _path("fall")]), BIT1)


# ngspice's figures

def _waves(sink_high, sink_rises_with_input=True, tau=TAU):
    """Copy l rises and copy h falls at EDGE_AT, each sink an exponential of TAU behind its source."""
    time = np.arange(0, blockspice.STOP + 1e-12, 10e-12)
    edge = blockspice.EDGE_AT
    ramp = np.interp(time, [0, edge, edge + 0.1e-9, 1], [0, 0, 1.0, 1.0])
    settled = np.where(time > edge + 0.05e-9, 1 - np.exp(-(time - edge - 0.05e-9) / tau), 0)
    columns = {}
    for copy, rising in (("l", True), ("h", False)):
        step = settled if rising == sink_rises_with_input else 1 - settled
        columns[f"v({copy}_a)"] = 1.2 * (ramp if rising else 1 - ramp)
        columns[f"v({copy}_far)"] = sink_high * step
    return measure.Waves(time, columns)


def test_spice_edges_on_an_exponential_wire():
    edges = blockspice.spice_edges(_waves(0.3), (0.0, 1.2), (0.0, 0.3), SHARES)
    assert edges["rise"].delay * 1e9 == pytest.approx(TAU * math.log(2) * 1e9, rel=0.01)
    assert edges["rise"].slew * 1e9 == pytest.approx(TAU * math.log(4) * 1e9, rel=0.01)
    assert edges["fall"].delay * 1e9 == pytest.approx(TAU * math.log(2) * 1e9, rel=0.01)
    assert edges["rise"].input_slew * 1e12 == pytest.approx(60, rel=0.02)
    assert (edges["rise"].sink, edges["fall"].sink) == ("rise", "fall")


def test_a_crossing_at_half_of_vdd_on_a_0p3_v_wire_fails():
    with pytest.raises(SpiceCheckError, match="does not pass"):
        blockspice.spice_edges(_waves(0.3), (0.0, 1.2), (0.0, 1.2), SHARES)


def test_an_inverting_wire_shows_as_a_swapped_edge():
    spice = blockspice.spice_edges(_waves(0.3, sink_rises_with_input=False), (0.0, 1.2), (0.0, 0.3), SHARES)
    assert spice["rise"].sink == "fall"
    sta = {edge: Edge(edge, edge, spice[edge].delay, spice[edge].slew, 0) for edge in ("rise", "fall")}
    rows = blockspice.compare(1, sta, spice)
    assert not any(row.agrees for row in rows)
    assert not blockspice.worst(rows).same_sense


# the comparison

def _row(edge, sta_delay, sta_slew=1.0, spice_delay=1.0, spice_slew=1.0, sta_sink="rise", spice_sink="rise"):
    return Row(1, edge, Edge(edge, sta_sink, sta_delay * 1e-9, sta_slew * 1e-9, 0),
               Edge(edge, spice_sink, spice_delay * 1e-9, spice_slew * 1e-9, 0))


@pytest.mark.parametrize("delay, slew, agrees", [
    (1.0999, 1.0, True), (1.1001, 1.0, False), (0.9001, 1.0, True), (0.8999, 1.0, False),
    (1.0, 1.1001, False), (1.0, 0.8999, False)])
def test_the_limit_just_inside_and_just_past(delay, slew, agrees):
    assert _row("rise", delay, slew).agrees is agrees


def test_the_worse_edge_decides_in_both_orders():
    rise, fall = _row("rise", 1.05), _row("fall", 1.08)
    assert blockspice.worst([rise, fall]) is fall
    assert blockspice.worst([fall, rise]) is fall
    swapped = _row("rise", 1.0, sta_sink="rise", spice_sink="fall")
    assert blockspice.worst([fall, swapped]) is swapped
    assert blockspice.worst([swapped, fall]) is swapped


def test_compare_fails_on_a_missing_edge():
    edge = Edge("rise", "rise", 1e-9, 1e-9, 0)
    with pytest.raises(SpiceCheckError, match="no fall edge"):
        blockspice.compare(1, {"rise": edge, "fall": edge}, {"rise": edge})


# the deck on the routed network

def test_the_deck_joins_flop_driver_wire_and_receiver():
    nets = spef.read(CASES / "bit1.spef")
    text = blockspice.deck(BIT1, nets, benchmark.corners()["tt"])
    assert "xl_tx l_q l_a tx_net" in text and "xh_bus h_y h_far bus_net" in text
    assert f"0 {blockspice.MAX_STEP:g}" in text.split("tran ")[1].splitlines()[0]
    assert "sg13g2_inv_1" in text and "lsdrv_ssd_2" in text and "lsrx_slc_1" in text


def test_a_net_that_joins_nothing_fails():
    nets = spef.read(CASES / "bit1.spef")
    with pytest.raises(SpiceCheckError, match="0 nets join"):
        blockspice.net_between(nets, "launch_1:Q", "rcv_1:A")


def _without_long_segment(net, merged):
    """NET less its longest resistor; MERGED joins that resistor's two nodes."""
    longest = max(net.resistors, key=lambda resistor: resistor[2])
    resistors = tuple(resistor for resistor in net.resistors if resistor is not longest)
    if not merged:
        return dataclasses.replace(net, resistors=resistors)
    keep, drop = longest[0], longest[1]

    def rename(node):
        return keep if node == drop else node

    return dataclasses.replace(
        net, resistors=tuple((rename(a), rename(b), ohms) for a, b, ohms in resistors),
        ground=tuple((rename(node), farads) for node, farads in net.ground),
        coupling=tuple((rename(own), other, farads) for own, other, farads in net.coupling))


def test_a_network_with_its_long_segment_cut_fails():
    nets = spef.read(CASES / "bit1.spef")
    nets["bus[1]"] = _without_long_segment(nets["bus[1]"], merged=False)
    with pytest.raises(SpiceCheckError, match="reach"):
        blockspice.deck(BIT1, nets, benchmark.corners()["tt"])


def _rc_delay(tmp_path, net):
    """The far end's 50% delay of NET behind 2 kohm after a rising ramp."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "\n".join([
        "RC network of one bus bit behind a fixed source resistance",
        spef.subckt(net, "bus_net", ["drv_1:Y", "rcv_1:A"]),
        f"va l_a 0 pwl(0 0 {blockspice.EDGE_AT:g} 0 {blockspice.EDGE_AT + 0.1e-9:g} 1.2)",
        "rs l_a y 2k",
        "xbus y l_far bus_net",
        ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"tran 1p {blockspice.STOP:g} 0 10p", "wrdata rc.txt v(l_a) v(l_far)", ".endc", ".end", ""])
    (tmp_path / "rc.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-500:]
    waves = measure.read_wrdata(tmp_path / "rc.txt")
    return blockspice.spice_edges(waves, (0.0, 1.2), (0.0, 1.2), SHARES, copies={"rise": "l"})["rise"].delay


def test_a_network_with_one_segment_shorted_changes_the_delay(tmp_path):
    net = spef.read(CASES / "bit1.spef")["bus[1]"]
    (tmp_path / "whole").mkdir()
    (tmp_path / "short").mkdir()
    whole = _rc_delay(tmp_path / "whole", net)
    shorted = _rc_delay(tmp_path / "short", _without_long_segment(net, merged=True))
    # Elmore: 2k x 0.795 pF against that plus 1.49k x the 0.66 pF beyond the segment
    assert shorted < whole * 0.8
    assert whole * 1e9 == pytest.approx(math.log(2) * (2e3 * net.total + 1.4929e3 * 0.6593e-12) * 1e9, rel=0.15)


# bad SPEF

def test_a_missing_spef_stops_the_check(tmp_path):
    with pytest.raises(SpiceCheckError, match="cannot read"):
        blockspice.check(spef_path=tmp_path / "none.spef", out=tmp_path)


def test_a_garbled_spef_stops_the_check(tmp_path):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text((CASES / "bit1.spef").read_text().replace("3 *2:16 0.132611", "3 *2:16 0.13x2611"))
    with pytest.raises(SpiceCheckError, match="not a number"):
        blockspice.check(spef_path=garbled, out=tmp_path)


# runs that end early

def _fake_ngspice(log_text, stop):
    def run(work, name, text, pdk_root=None, timeout=None):
        (work / f"{name}.log").write_text(log_text)
        rows = ["time v(l_a)"] + [f"{time:.6e} 0" for time in np.linspace(0, stop, 50)]
        (work / "bit.txt").write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess([], 0)
    return run


@pytest.mark.parametrize("log_text, stop, message", [
    ("doAnalyses: TRAN:  Timestep too small; time = 2.6e-08\n", blockspice.STOP, "stopped early"),
    ("", blockspice.STOP * 0.9, "stopped at"),
])
def test_a_run_that_ends_early_gives_no_figure(tmp_path, monkeypatch, log_text, stop, message):
    monkeypatch.setattr(blockspice.bench, "ngspice", _fake_ngspice(log_text, stop))
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no cells\n")
    nets = spef.read(CASES / "bit1.spef")
    with pytest.raises(SpiceCheckError, match=message):
        blockspice.run_bit(BIT1, nets, benchmark.corners()["tt"], [netlist], tmp_path / "run")
