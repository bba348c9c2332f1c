"""OpenSTA's timing of the bus block (nimbleswing.blocktiming) on a two-bit
copy of the block, and its report reader on short texts."""

import re
from pathlib import Path

import pytest

from nimbleswing import ROOT, benchmark, blocktiming
from nimbleswing.blocktiming import Bit, TimedPath, Stage, Timing, TimingError

CASES = Path(__file__).resolve().parent / "cases" / "block" / "timing"
NETLIST = CASES / "two_bits.v"
SPEF = CASES / "two_bits.spef"
SDC = ROOT / "block" / "nimble_bus.sdc"
SSDLC = Bit(0, "lsdrv_ssd_2", "lsrx_slc_1", "drv_0/A", "rcv_0/A", False)
PDIFF = Bit(4, "lsdrv_lv_2", "lsrx_pdiff_1", "drv_4/A", "rcv_4/D", True)
BITS = [SSDLC, PDIFF]


def libraries():
    return [blocktiming.kit_liberty(benchmark.corners("lowswing")["tt"]), ROOT / "lib" / "lowswing_tt.lib"]


def timed(work, netlist=NETLIST, sdc=SDC, spef=SPEF):
    text = blocktiming.run_sta(libraries(), BITS, work, netlist=netlist, sdc=sdc, spef=spef)
    return blocktiming.parse(text, BITS, "tt")


def edited(source, old, new, folder, name):
    """SOURCE with its one OLD replaced by NEW, written to FOLDER/NAME."""
    text = source.read_text()
    assert text.count(old) == 1, f"{source.name} has {text.count(old)} of {old!r}"
    path = folder / name
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return timed(tmp_path_factory.mktemp("good"))


# the two-bit block through OpenSTA

def test_the_fixture_bits_are_those_of_the_block():
    found = {bit.index: bit for bit in blocktiming.block_bits()}
    assert [found[bit.index] for bit in BITS] == BITS


def test_two_bits_time_without_complaint(good):
    assert sorted(good.paths) == sorted((check, bit.index, edge) for bit in BITS
                                        for check in blocktiming.CHECKS for edge in blocktiming.EDGES)
    assert sorted(good.unannotated) == ["capture_0/Q_N", "launch_0/Q_N", "launch_4/Q_N"]
    assert sorted(good.unconstrained) == ["capture_0/CLK", "capture_0/Q_N", "launch_0/CLK", "launch_0/Q_N",
                                          "launch_4/CLK", "launch_4/Q_N", "rcv_4/CLK"]
    assert good.worst_setup > 0


def test_the_bus_wire_stage_matches_the_report(good):
    path = good.paths[("setup", 0, "rise")]
    found = blocktiming.stages(path, SSDLC)

    assert found["bus wire"] > 0
    gap = path.stage("rcv_0/A").time - path.stage("drv_0/A").time
    assert found["driver"] + found["bus wire"] == pytest.approx(gap, abs=1e-3)
    # the SPEF's 0.5 pF and the receiver's input pin
    assert 0.5 < path.stage("drv_0/Y").cap < 0.52


def test_the_pdiff_path_ends_at_the_receiver(good):
    path = good.paths[("setup", 4, "rise")]
    assert path.launch[-1].pin == "rcv_4/D"
    assert set(blocktiming.stages(path, PDIFF)) == set(blocktiming.STAGES[:5])


# bad inputs through OpenSTA

def test_a_spef_net_missing_from_the_netlist_fails(tmp_path):
    spef = tmp_path / "ghost.spef"
    spef.write_text(SPEF.read_text() + "\n*D_NET ghost 0.001\n*CONN\n*I *22:Y O *D lsdrv_ssd_2\n"
                                       "*CAP\n1 ghost:1 0.001\n*END\n")
    with pytest.raises(TimingError, match=r"net ghost\b"):
        timed(tmp_path / "run", spef=spef)


def test_a_cell_in_no_liberty_fails(tmp_path):
    netlist = edited(NETLIST, "sg13g2_dfrbp_1 capture_0", "nokit_dff capture_0", tmp_path, "nokit.v")
    with pytest.raises(TimingError, match="nokit_dff"):
        timed(tmp_path / "run", netlist=netlist)


def test_outputs_without_an_output_delay_fail(tmp_path):
    sdc = edited(SDC, "set_output_delay", "# set_output_delay", tmp_path, "no_output_delay.sdc")
    with pytest.raises(TimingError, match="set_output_delay"):
        timed(tmp_path / "run", sdc=sdc)


def test_outputs_without_an_output_delay_are_named(tmp_path):
    sdc = edited(SDC, "set_output_delay", "# set_output_delay", tmp_path, "no_output_delay.sdc")
    with pytest.raises(TimingError) as caught:
        timed(tmp_path / "run", sdc=sdc)
    assert "q[0]" in str(caught.value) and "q[4]" in str(caught.value)


def test_a_bus_net_without_parasitics_fails(tmp_path):
    text = SPEF.read_text()
    start = text.index("*D_NET *1 ")
    end = text.index("*END\n", start) + len("*END\n")
    spef = tmp_path / "no_bus_0.spef"
    spef.write_text(text[:start] + text[end:])

    with pytest.raises(TimingError, match=r"no parasitics for drv_0/Y$"):
        timed(tmp_path / "run", spef=spef)


def test_a_cut_spef_fails(tmp_path):
    text = SPEF.read_text()
    spef = tmp_path / "cut.spef"
    spef.write_text(text[:text.index("*RES", text.index("*D_NET *2 ")) + 10])
    with pytest.raises(TimingError, match="syntax error"):
        timed(tmp_path / "run", spef=spef)


def test_a_missing_input_fails_before_the_run(tmp_path):
    with pytest.raises(TimingError, match="none.spef: missing"):
        timed(tmp_path / "run", spef=tmp_path / "none.spef")
    assert not (tmp_path / "run").exists()


def test_a_missing_sta_fails(tmp_path):
    with pytest.raises(TimingError, match="nimble_no_sta is not installed"):
        blocktiming.run_sta(libraries(), BITS, tmp_path, netlist=NETLIST, spef=SPEF, command="nimble_no_sta")


# the report reader

SETUP_PATH = """\
Startpoint: launch_0 (rising edge-triggered flip-flop clocked by clk)
Endpoint: capture_0 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock source latency
   0.0113    0.0282    0.0096    0.0096 ^ clk_tx (in)
             0.0283    0.0000    0.0096 ^ launch_0/CLK (sg13g2_dfrbp_1)
   0.0064    0.0403    0.2088    0.2183 ^ launch_0/Q (sg13g2_dfrbp_1)
             0.0403    0.0002    0.2185 ^ drv_0/A (lsdrv_ssd_2)
   0.5062    3.8316    1.8822    2.1007 ^ drv_0/Y (lsdrv_ssd_2)
             3.9244    0.5500    2.6506 ^ rcv_0/A (lsrx_slc_1)
   0.0076    0.3115    1.2669    3.9175 ^ rcv_0/X (lsrx_slc_1)
             0.3115    0.0002    3.9177 ^ capture_0/D (sg13g2_dfrbp_1)
                                 3.9177   data arrival time

                      20.0000   20.0000   clock clk (rise edge)
                       0.0000   20.0000   clock source latency
   0.0109    0.0278    0.0092   20.0092 ^ clk_rx (in)
             0.0278    0.0000   20.0092 ^ capture_0/CLK (sg13g2_dfrbp_1)
                       0.0000   20.0092   clock reconvergence pessimism
                      -0.2047   19.8044   library setup time
                                19.8044   data required time
-------------------------------------------------------------------------------
                                19.8044   data required time
                                -3.9177   data arrival time
-------------------------------------------------------------------------------
                                15.8867   slack (MET)
"""

UNCONSTRAINED = """\
max_delay/setup group unconstrained

                                     Required  Actual
Endpoint                               Delay   Delay   Slack
------------------------------------------------------------
{}
"""
UNCONSTRAINED_LINE = "{:<40} INF   10.01     INF (MET)"
CLEAN = {
    "annotation": ["Found 1 unannotated drivers.", " launch_0/Q_N", "Found 0 partially unannotated drivers."],
    "check_setup": [],
    "unconstrained": UNCONSTRAINED.format(UNCONSTRAINED_LINE.format("launch_0/CLK (sg13g2_dfrbp_1)")).splitlines(),
    "worst": ["worst slack max 15.8867", "worst slack min 4.0373"],
    "end": [],
}


def report(sections=CLEAN, **changed):
    sections = {**sections, **changed}
    return "".join(f"== {name}\n" + "".join(f"{line}\n" for line in lines) for name, lines in sections.items())


def test_the_short_report_parses():
    timing = blocktiming.parse(report(), [], "tt")
    assert (timing.worst_setup, timing.worst_hold) == (15.8867, 4.0373)
    assert timing.unannotated == ["launch_0/Q_N"]
    assert timing.unconstrained == ["launch_0/CLK"]


@pytest.mark.parametrize("name", ["annotation", "check_setup", "unconstrained", "worst", "end"])
def test_a_missing_section_fails(name):
    sections = {key: lines for key, lines in CLEAN.items() if key != name}
    with pytest.raises(TimingError, match=f"no {name} section"):
        blocktiming.parse(report(sections), [])


def test_a_missing_path_section_fails():
    with pytest.raises(TimingError, match="no section 'setup 0 rise'"):
        blocktiming.parse(report(), [SSDLC])


def test_a_section_twice_fails():
    with pytest.raises(TimingError, match="two sections 'worst'"):
        blocktiming.parse(report() + "== worst\n", [])


@pytest.mark.parametrize("line", ["  q[0]", "Unclocked register/latch pins."])
def test_any_line_from_check_setup_fails(line):
    with pytest.raises(TimingError, match=re.escape(f"check_setup: {line}")):
        blocktiming.parse(report(check_setup=[line]), [])


@pytest.mark.parametrize("where", ["before the first section", "annotation", "worst", "after the end"])
@pytest.mark.parametrize("line", ["Warning 1651: block.spef line 279, drv_4 not connected to net tx[4].",
                                  "Error: 1670 block.spef line 87, syntax error"])
def test_an_opensta_message_anywhere_fails(where, line):
    if where == "before the first section":
        text = f"{line}\n" + report()
    elif where == "after the end":
        text = report() + f"{line}\n"
    else:
        text = report(**{where: [*CLEAN[where], line]})
    with pytest.raises(TimingError, match=re.escape(line)):
        blocktiming.parse(text, [])


def test_the_worst_slacks_read_the_same_in_either_order():
    lines = ["worst slack max 11.9899", "worst slack min -0.0223"]
    assert blocktiming.parse_worst(lines) == blocktiming.parse_worst(lines[::-1]) == (11.9899, -0.0223)


@pytest.mark.parametrize("lines", [["worst slack max 11.9899"],
                                   ["worst slack max 11.9899", "worst slack max 1.0", "worst slack min 0.1"],
                                   ["worst slack max INF", "worst slack min 0.1"]])
def test_a_short_or_doubled_worst_slack_fails(lines):
    with pytest.raises(TimingError):
        blocktiming.parse_worst(lines)


def test_the_setup_path_reads():
    path = blocktiming.parse_path(SETUP_PATH.splitlines(), "setup", 0, "rise")
    assert (path.arrival, path.required, path.slack) == (3.9177, 19.8044, 15.8867)
    assert path.launch[-1].pin == "capture_0/D"
    assert blocktiming.capture_terms(path) == (20.0092, -0.2047)


@pytest.mark.parametrize("old,new", [
    ("^ launch_0/Q (sg13g2_dfrbp_1)", "^ launch_0/Q"),
    ("0.2088    0.2183", "0.2088    x.2183"),
    ("data arrival time\n\n", "data arrival time\n  arrival ends here\n"),
])
def test_a_garbled_path_line_fails(old, new):
    assert SETUP_PATH.count(old) == 1
    with pytest.raises(TimingError, match="cannot read the setup path line"):
        blocktiming.parse_path(SETUP_PATH.replace(old, new).splitlines(), "setup", 0, "rise")


def test_a_path_without_slack_fails():
    lines = SETUP_PATH.splitlines()[:-1]
    with pytest.raises(TimingError, match="no setup path for bit 0"):
        blocktiming.parse_path(lines, "setup", 0, "rise")


@pytest.mark.parametrize("endpoint", ["launch_0/CLK (sg13g2_dfrbp_1)", "capture_3/CLK (sg13g2_dfrbp_1)",
                                      "rcv_7/CLK (lsrx_pdiff_1)", "launch_5/Q_N (sg13g2_dfrbp_1)",
                                      "capture_1/Q_N (sg13g2_dfrbp_1)", "clkload0/X (sg13g2_buf_1)"])
def test_an_allowed_unconstrained_endpoint_passes(endpoint):
    lines = UNCONSTRAINED.format(UNCONSTRAINED_LINE.format(endpoint)).splitlines()
    assert blocktiming.parse_unconstrained(lines) == [endpoint.split()[0]]


@pytest.mark.parametrize("endpoint", ["q[0] (output)", "rcv_4/Q (lsrx_pdiff_1)", "drv_0/Y (lsdrv_ssd_2)",
                                      "clkbuf_0_clk_tx/X (sg13g2_buf_16)", "rcv_4/Q_N (lsrx_pdiff_1)"])
def test_any_other_unconstrained_endpoint_fails(endpoint):
    lines = UNCONSTRAINED.format("\n".join([UNCONSTRAINED_LINE.format("launch_0/CLK (sg13g2_dfrbp_1)"),
                                            UNCONSTRAINED_LINE.format(endpoint)])).splitlines()
    with pytest.raises(TimingError, match=rf"^unconstrained: {re.escape(endpoint.split()[0])}$"):
        blocktiming.parse_unconstrained(lines)


def test_a_garbled_unconstrained_line_fails():
    lines = UNCONSTRAINED.format("No paths found.").splitlines()
    with pytest.raises(TimingError, match="No paths found"):
        blocktiming.parse_unconstrained(lines)


# misses against signoff/pending

def timing(slacks, corner="tt"):
    """A Timing of both bits whose paths have slack 1.0 ns, less those in SLACKS."""
    paths = {}
    for bit in BITS:
        endpoint = "rcv_4/D" if bit.clocked else "capture_0/D"
        for check in blocktiming.CHECKS:
            for edge in blocktiming.EDGES:
                key = (check, bit.index, edge)
                path = TimedPath(check, bit.index, edge, slack=slacks.get(key, 1.0))
                path.launch = [Stage(endpoint, bit.receiver, edge, 0.1, 0.0, 1.0)]
                paths[key] = path
    return Timing(corner, 1.0, 1.0, [], [], paths)


@pytest.mark.parametrize("rise,fall,edge", [(-0.308, -0.099, "rise"), (-0.099, -0.308, "fall")])
def test_the_worse_edge_is_the_miss(rise, fall, edge):
    found = blocktiming.misses(timing({("hold", 4, "rise"): rise, ("hold", 4, "fall"): fall}), BITS)
    assert found == {"nimble:block:hold:tt/bit4": (-0.308, "rcv_4/D", edge)}


@pytest.mark.parametrize("slack,missed", [(0.0, False), (-0.001, True)])
def test_a_miss_starts_below_zero(slack, missed):
    found = blocktiming.misses(timing({("setup", 0, "fall"): slack}), BITS)
    assert found == ({"nimble:block:setup:tt/bit0": (slack, "capture_0/D", "fall")} if missed else {})


def test_a_miss_without_a_pending_row_is_reported():
    found = blocktiming.misses(timing({("hold", 4, "fall"): -0.022}), BITS)
    assert blocktiming.unlisted(found, set(), "tt") == [
        "nimble:block:hold:tt/bit4: slack -0.022 ns at rcv_4/D is not listed in signoff/pending"]
    assert blocktiming.unlisted(found, {"nimble:block:hold:tt/bit4"}, "tt") == []


def test_a_pending_row_without_a_miss_is_stale():
    assert blocktiming.unlisted({}, {"nimble:block:setup:tt/bit0"}, "tt") == [
        "nimble:block:setup:tt/bit0: listed in signoff/pending, but its slack is not negative"]


def test_a_pending_row_of_the_other_corner_is_ignored():
    found = blocktiming.misses(timing({("hold", 4, "fall"): -0.022}), BITS)
    keys = {"nimble:block:hold:tt/bit4", "nimble:block:hold:ss/bit4", "nimble:block:setup:ss/bit0"}
    assert blocktiming.unlisted(found, keys, "tt") == []


def test_pending_keys_skip_comments_and_a_missing_file_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# block timing\nnimble:block:hold:tt/bit4   a reason\n\n")
    assert blocktiming.pending_keys(pending) == {"nimble:block:hold:tt/bit4"}
    with pytest.raises(TimingError, match="missing"):
        blocktiming.pending_keys(tmp_path / "none")


# the corner's Liberty

@pytest.mark.parametrize("name,library", [("tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
                                          ("ss", "sg13g2_stdcell_slow_1p08V_125C.lib")])
def test_the_kit_liberty_of_each_corner(name, library):
    assert blocktiming.kit_liberty(benchmark.corners("lowswing")[name]).name == library


def test_a_process_without_a_kit_liberty_fails():
    corner = {**benchmark.corners("lowswing")["tt"], "name": "nokit", "process": "nokit"}
    with pytest.raises(TimingError, match="no kit Liberty for process nokit"):
        blocktiming.kit_liberty(corner)


def test_a_kit_liberty_missing_from_the_kit_fails(tmp_path):
    with pytest.raises(TimingError, match="sg13g2_stdcell_typ_1p20V_25C.lib: missing"):
        blocktiming.kit_liberty(benchmark.corners("lowswing")["tt"], pdk_root=tmp_path)


def test_our_liberty_of_each_corner():
    assert blocktiming.our_liberty("lowswing", "tt") == [ROOT / "lib" / "lowswing_tt.lib"]
    assert blocktiming.our_liberty("lowswing", "ss") == [ROOT / "lib" / "lowswing_ss.lib"]


@pytest.mark.parametrize("configuration,corner,message", [("lowswing", "ff", "no corner ff"),
                                                          ("nokit", "tt", "no such configuration")])
def test_our_liberty_of_a_missing_corner_fails(configuration, corner, message):
    with pytest.raises(TimingError, match=message):
        blocktiming.our_liberty(configuration, corner)


def test_doc_block_lists_every_allowed_unconstrained_pin():
    text = (ROOT / "doc" / "block.rst").read_text()
    for _, shown, _ in blocktiming.UNCONSTRAINED:
        for pins in shown:
            assert f"``{pins}``" in text
