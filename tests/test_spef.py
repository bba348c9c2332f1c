import re
from dataclasses import replace
from pathlib import Path

import pytest

from nimbleswing import spef

CASES = Path(__file__).parent / "cases" / "spef"
EXCERPT = CASES / "bus_excerpt.spef"


def femto(farads):
    return round(farads / 1e-15, 6)


def variant(tmp_path, *edits):
    text = EXCERPT.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "variant.spef"
    path.write_text(text)
    return path


def elements(text, kind):
    return [line.split() for line in text.splitlines() if line.startswith(kind)]


@pytest.fixture(scope="module")
def nets():
    return spef.read(EXCERPT)


# reading

def test_the_excerpt_reads_in_farads_and_ohms(nets):
    assert list(nets) == ["bus[2]", "bus[3]", "q[4]", "clknet_0_clk_rx"]
    bus = nets["bus[2]"]
    assert femto(bus.total) == 793.913
    assert bus.pins == (("rcv_2:A", "I"), ("drv_2:Y", "O"))
    assert [(node, femto(farads)) for node, farads in bus.ground] == [
        ("rcv_2:A", 0.481235), ("drv_2:Y", 0.19134), ("bus[2]:16", 264.418),
        ("bus[2]:14", 264.374), ("bus[2]:8", 0.628079)]
    assert [(own, other, femto(farads)) for own, other, farads in bus.coupling] == [
        ("rcv_2:A", "rcv_3:A", 0.413582), ("bus[2]:14", "bus[3]:8", 0.0),
        ("bus[2]:16", "bus[3]:10", 0.0), ("bus[2]:8", "bus[1]:8", 0.0),
        ("bus[2]:16", "bus[1]:16", 263.407)]
    assert bus.resistors == (("drv_2:Y", "bus[2]:8", 42.1208), ("bus[2]:8", "bus[2]:14", 44.312),
                             ("bus[2]:14", "bus[2]:16", 1494.94), ("bus[2]:16", "rcv_2:A", 44.312))


def test_ports_keep_their_plain_names(nets):
    assert nets["q[4]"].pins == (("q[4]", "O"), ("rcv_4:Q", "O"))
    assert nets["q[4]"].coupling[0][:2] == ("q[4]", "clknet_0_clk_rx:38")
    assert nets["clknet_0_clk_rx"].coupling[0][:2] == ("clknet_0_clk_rx:38", "q[4]")


def test_femtofarads_and_kilohms_are_scaled():
    net = spef.read(CASES / "ff_kohm.spef")["bus[0]"]
    assert net.total == pytest.approx(794.408e-15, rel=1e-12, abs=0)
    assert femto(dict(net.ground)["bus[0]:16"]) == 132.525
    assert net.resistors[2][2] == pytest.approx(1491.98, rel=1e-12)


# subcircuit

def test_the_subcircuit_grounds_every_capacitor(nets):
    bus = nets["bus[2]"]
    text = spef.subckt(bus, "bus2", ["drv_2:Y", "rcv_2:A"])
    capacitors = elements(text, "C")
    assert len(capacitors) == len(bus.ground) + len(bus.coupling)
    assert {fields[2] for fields in capacitors} == {"0"}
    expected = sum(farads for _, farads in bus.ground) + sum(farads for _, _, farads in bus.coupling)
    assert sum(float(fields[3]) for fields in capacitors) == pytest.approx(expected, rel=1e-9, abs=0)
    assert len(elements(text, "R")) == 4


def test_the_ports_follow_the_order_given(nets):
    ports = ["clkbuf_1_1__f_clk_rx:A", "clkbuf_0_clk_rx:X", "clkbuf_1_0__f_clk_rx:A"]
    text = spef.subckt(nets["clknet_0_clk_rx"], "clock", ports)
    header = text.splitlines()[0].split()
    spef_names = dict(fields[1:] for fields in elements(text, "* n"))
    assert header[:2] == [".subckt", "clock"]
    assert [spef_names[node] for node in header[2:]] == ports
    assert all(re.fullmatch(r"n\d+|0", node) for fields in elements(text, "R") + elements(text, "C")
               for node in fields[1:3])


def test_a_cut_series_segment_strands_the_far_side(nets):
    bus = nets["bus[2]"]
    cut = replace(bus, resistors=bus.resistors[:1] + bus.resistors[2:])
    with pytest.raises(spef.SpefError, match=re.escape("bus[2]:14")):
        spef.subckt(cut, "bus2", ["drv_2:Y", "rcv_2:A"])


def test_a_shorted_segment_drops_one_resistor(nets, tmp_path):
    shorted = spef.read(variant(tmp_path, ("2 *2:8 *2:14 44.312 \n", ""), ("*2:14", "*2:8")))["bus[2]"]
    before = spef.subckt(nets["bus[2]"], "bus2", ["drv_2:Y", "rcv_2:A"])
    after = spef.subckt(shorted, "bus2", ["drv_2:Y", "rcv_2:A"])
    assert after != before
    assert len(elements(after, "R")) == len(elements(before, "R")) - 1


def test_a_port_that_is_not_a_pin_fails(nets):
    with pytest.raises(spef.SpefError, match=re.escape("rcv_3:A")):
        spef.subckt(nets["bus[2]"], "bus2", ["drv_2:Y", "rcv_3:A"])


@pytest.mark.parametrize("change", [
    dict(resistors=(("drv_2:Y", "rcv_2:A", 0.0),)),
    dict(ground=(("drv_2:Y", -1e-18),)),
    dict(resistors=()),
])
def test_a_bad_element_fails(nets, change):
    with pytest.raises(spef.SpefError):
        spef.subckt(replace(nets["bus[2]"], **change), "bus2", ["drv_2:Y", "rcv_2:A"])


# bad input

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(spef.SpefError, match="absent.spef"):
        spef.read(tmp_path / "absent.spef")


def test_a_file_without_nets_fails(tmp_path):
    path = tmp_path / "header.spef"
    path.write_text(EXCERPT.read_text().split("*D_NET")[0])
    with pytest.raises(spef.SpefError, match="no \\*D_NET"):
        spef.read(path)


@pytest.mark.parametrize("edits", [
    [("3 *2:16 0.264418", "3 *2:16 0.26x418")],
    [("3 *2:16 0.264418", "3 *2:16")],
    [("10 *1:16 *2:16 0.263407", "10 *1:16 *3:10 0.263407")],
    [("*END\n\n*D_NET *3", "\n*D_NET *3")],
    [("*I *8:A I", "*I *80:A I")],
    [("*D_NET *3 0.529862", "*D_NET *2 0.529862")],
], ids=["not_a_number", "field_count", "foreign_coupling", "no_end", "unknown_reference", "second_d_net"])
def test_a_bad_line_fails_with_its_number(tmp_path, edits):
    with pytest.raises(spef.SpefError, match=r"variant\.spef:\d+: "):
        spef.read(variant(tmp_path, *edits))


@pytest.mark.parametrize("edits", [
    [("*C_UNIT 1 PF", "*C_UNIT 1 NF")],
    [("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM")],
    [("*C_UNIT 1 PF\n", "")],
    [("*R_UNIT 1 OHM\n", "")],
], ids=["capacitance_unit", "resistance_unit", "no_capacitance_unit", "no_resistance_unit"])
def test_an_unknown_or_missing_unit_fails(tmp_path, edits):
    with pytest.raises(spef.SpefError, match="UNIT"):
        spef.read(variant(tmp_path, *edits))
