import json
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from nimbleswing import ROOT, benchmark, blockspice, blocktiming, measure, spef
from nimbleswing.blockspice import Edge, Row, SpiceCheckError
from nimbleswing.blocktiming import Bit, TimingError

BIT1_SPEF = ROOT / "tests" / "cases" / "block" / "spice" / "bit1.spef"
SSDLC = Bit(0, "lsdrv_ssd_2", "lsrx_slc_1", "drv_0/A", "rcv_0/A", False)
PDIFF = Bit(6, "lsdrv_lv_2", "lsrx_pdiff_1", "drv_6/A", "rcv_6/D", True)
BIT1 = Bit(1, "lsdrv_ssd_2", "lsrx_slc_1", "drv_1/A", "rcv_1/A", False)


# report texts

HEAD = """\
Startpoint: launch_{index} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {ending} (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: {kind}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000   clock clk (rise edge)
                       0.0000    0.0000   clock source latency
   0.0247    0.0417    0.0210    0.0210 ^ clk_tx (in)
             0.0182    0.0010    0.1618 ^ launch_{index}/CLK (sg13g2_dfrbp_1)
   0.0055    0.0369    0.2014    0.3632 {mark} launch_{index}/Q (sg13g2_dfrbp_1)
             0.0369    0.0004    0.3636 {mark} {driver_input} ({driver})
   0.8007    6.0822    2.7866    3.1502 {mark} drv_{index}/Y ({driver})
"""
SSDLC_TAIL = """\
             6.3613    1.0643    4.2144 {mark} rcv_{index}/A (lsrx_slc_1)
   0.0052    0.4015    1.5397    5.7541 {mark} rcv_{index}/X (lsrx_slc_1)
             0.4015    0.0002    5.7543 {mark} capture_{index}/D (sg13g2_dfrbp_1)
"""
PDIFF_TAIL = """\
             1.9358    0.9345    1.4993 {mark} {receiver}/D (lsrx_pdiff_1)
"""
CAPTURE = """\
                                 {arrival}   data arrival time

                      {clock}   {clock}   clock clk (rise edge)
                       0.0000   {clock}   clock source latency
   0.0220    0.0390    0.0188   {clock} ^ clk_rx (in)
             0.0184    0.0010   {clock} ^ {capture}/CLK ({capture_cell})
                      {term}   {required}   library {check} time
                                {required}   data required time
-------------------------------------------------------------------------------
                                {required}   data required time
                                -{arrival}   data arrival time
-------------------------------------------------------------------------------
                                {slack}   slack ({verdict})
"""


def path_text(bit, check, edge, slack=1.0, receiver=None, wire=""):
    """One report_checks path of BIT; RECEIVER renames a PDIFF bit's capture instance, WIRE sits after the driver."""
    mark = "^" if edge == "rise" else "v"
    receiver = receiver or f"rcv_{bit.index}"
    capture = receiver if bit.clocked else f"capture_{bit.index}"
    tail = PDIFF_TAIL if bit.clocked else SSDLC_TAIL
    arrival = "1.4993" if bit.clocked else "5.7543"
    clock = "20.0000" if check == "setup" else "0.0000"
    fields = dict(index=bit.index, ending=capture, kind="max" if check == "setup" else "min", mark=mark,
                  driver_input=bit.driver_input, driver=bit.driver, receiver=receiver, arrival=arrival,
                  clock=clock, capture=capture, capture_cell=bit.receiver if bit.clocked else "sg13g2_dfrbp_1",
                  term="-0.2351" if check == "setup" else "1.6091", required="1.0000", check=check,
                  slack=f"{slack:.4f}", verdict="MET" if slack >= 0 else "VIOLATED")
    return (HEAD + wire + tail + CAPTURE).format(**fields)


def report(bits, unconstrained=None, **paths):
    """A whole OpenSTA run for BITS; PATHS replaces a section by its name with underscores."""
    sections = {
        "annotation": "Found 1 unannotated drivers.\n launch_0/Q_N\nFound 0 partially unannotated drivers.\n",
        "check_setup": "",
        "unconstrained": ("max_delay/setup group unconstrained\n\n"
                          "                                     Required  Actual\n"
                          "Endpoint                               Delay   Delay   Slack\n"
                          "------------------------------------------------------------\n"
                          "launch_0/CLK (sg13g2_dfrbp_1)            INF   10.17     INF (MET)\n")
        if unconstrained is None else unconstrained,
        "worst": "worst slack max 1.0000\nworst slack min 1.0000\n",
    }
    for bit in bits:
        for edge in blocktiming.EDGES:
            for check in blocktiming.CHECKS:
                name = f"{check} {bit.index} {edge}"
                sections[name] = paths.get(name.replace(" ", "_")) or path_text(bit, check, edge)
    sections["end"] = ""
    return "".join(f"== {name}\n{text}" for name, text in sections.items())


def markdown(timing, bits):
    corner = benchmark.corners("lowswing")["tt"]
    return blocktiming.markdown(timing, bits, corner, [Path("kit.lib"), ROOT / "lib" / "lowswing_tt.lib"],
                                20.0, "", "")


def test_the_probe_report_reads():
    timing = blocktiming.parse(report([SSDLC, PDIFF]), [SSDLC, PDIFF], "tt")
    assert "## Misses" in markdown(timing, [SSDLC, PDIFF])


# OpenSTA's report

def test_a_hold_path_to_another_receiver_fails():
    stray = path_text(PDIFF, "hold", "fall", slack=-0.3, receiver="rcv_5")
    with pytest.raises(TimingError):
        timing = blocktiming.parse(report([PDIFF], hold_6_fall=stray), [PDIFF], "tt")
        markdown(timing, [PDIFF])


def test_a_second_path_in_one_section_fails():
    text = path_text(SSDLC, "hold", "rise", slack=-0.3) + "\n" + path_text(SSDLC, "hold", "rise", slack=2.0)
    with pytest.raises(TimingError):
        blocktiming.parse_path(text.splitlines(), "hold", 0, "rise")


def test_an_empty_unconstrained_section_fails():
    with pytest.raises(TimingError):
        blocktiming.parse(report([], unconstrained=""), [], "tt")


def test_a_failed_report_leaves_no_timing_json(tmp_path, monkeypatch):
    buffered = ("             6.3613    0.5000    3.6502 ^ rebuffer_0/A (sg13g2_buf_1)\n"
                "   0.4000    0.3000    0.4000    4.0502 ^ rebuffer_0/X (sg13g2_buf_1)\n")
    text = report([SSDLC], setup_0_rise=path_text(SSDLC, "setup", "rise", wire=buffered))

    def run_sta(libraries, bits, work, **options):
        work.mkdir(parents=True, exist_ok=True)
        return text

    monkeypatch.setattr(blocktiming, "block_bits", lambda pdk_root=None: [SSDLC])
    monkeypatch.setattr(blocktiming, "run_sta", run_sta)
    with pytest.raises(TimingError, match="driver, wire, receiver"):
        blocktiming.time_corner("tt", out=tmp_path)
    assert not (tmp_path / "tt" / "timing.json").exists()


# the ngspice deck and run

def test_a_third_pin_on_the_bus_net_fails(tmp_path):
    text = BIT1_SPEF.read_text()
    text = text.replace("*88 rcv_3\n", "*88 rcv_3\n*99 antenna_1\n")
    text = text.replace("*I *70:Y O *D lsdrv_ssd_2\n*CAP\n1 *86:A",
                        "*I *70:Y O *D lsdrv_ssd_2\n*I *99:A I *D sg13g2_antennanp\n*CAP\n1 *86:A")
    text = text.replace("15 *1:16 *2:16 0.263309\n", "15 *1:16 *2:16 0.263309\n16 *99:A 0.0002\n")
    text = text.replace("4 *2:16 *86:A 46.3492 \n", "4 *2:16 *86:A 46.3492 \n5 *2:16 *99:A 12.5\n")
    path = tmp_path / "antenna.spef"
    path.write_text(text)
    nets = spef.read(path)
    assert ("antenna_1:A", "I") in nets["bus[1]"].pins

    with pytest.raises(SpiceCheckError):
        blockspice.deck(BIT1, nets, benchmark.corners()["tt"])


def _pdiff_nets(tmp_path):
    """Bit 1's nets with its receiver's input named D, as on a PDIFF bit."""
    path = tmp_path / "pdiff.spef"
    path.write_text(BIT1_SPEF.read_text().replace("*86:A", "*86:D"))
    return spef.read(path)


def test_an_ignored_latch_initial_condition_fails(tmp_path, monkeypatch):
    bit = Bit(1, "lsdrv_lv_2", "lsrx_pdiff_1", "drv_1/A", "rcv_1/D", True)
    nets = _pdiff_nets(tmp_path)
    assert ".ic v(xl_rcv.lq)" in blockspice.deck(bit, nets, benchmark.corners()["tt"])

    def ngspice(work, name, text, pdk_root=None, timeout=None):
        (work / f"{name}.log").write_text("Warning : IC on non-existent node - xl_rcv.lq, ignored\n"
                                          "   Please check line .ic v(xl_rcv.lq)=0\n")
        rows = ["time v(l_a)"] + [f"{time:.6e} 0" for time in np.linspace(0, blockspice.STOP, 50)]
        (work / "bit.txt").write_text("\n".join(rows) + "\n")
        return subprocess.CompletedProcess([], 0)

    monkeypatch.setattr(blockspice.bench, "ngspice", ngspice)
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* no cells\n")
    with pytest.raises(SpiceCheckError):
        blockspice.run_bit(bit, nets, benchmark.corners()["tt"], [netlist], tmp_path / "run")


# OpenSTA's figures against the SPEF

def _follower_waves():
    """Copy l rises and copy h falls at EDGE_AT; each far end moves between the follower's idle levels."""
    time = np.arange(0, blockspice.STOP + 1e-12, 10e-12)
    edge = blockspice.EDGE_AT
    ramp = np.interp(time, [0, edge, edge + 0.1e-9, 1], [0, 0, 1.0, 1.0])
    settled = np.where(time > edge + 0.05e-9, 1 - np.exp(-(time - edge - 0.05e-9) / 3e-9), 0)
    return measure.Waves(time, {"v(l_a)": 1.2 * ramp, "v(l_far)": 0.12 + 0.96 * settled,
                                "v(h_a)": 1.2 * (1 - ramp), "v(h_far)": 1.08 - 0.96 * settled})


def test_a_timing_json_of_another_spef_fails(tmp_path, monkeypatch):
    paths = [{"check": "setup", "bit": 1, "edge": edge,
              "launch": [{"pin": "drv_1/A", "edge": edge, "slew": 0.037, "time": 0.357},
                         {"pin": "rcv_1/A", "edge": edge, "slew": 6.4, "time": 4.2}]} for edge in ("rise", "fall")]
    timing = tmp_path / "timing" / "tt" / "timing.json"
    timing.parent.mkdir(parents=True)
    timing.write_text(json.dumps({"corner": "tt", "paths": paths}))
    parasitics = tmp_path / "block.spef"
    parasitics.write_text(BIT1_SPEF.read_text())
    earlier = parasitics.stat().st_mtime - 3600
    os.utime(timing, (earlier, earlier))

    monkeypatch.setattr(blockspice.extract, "extract", lambda cells, work: {cell: tmp_path / cell for cell in cells})
    monkeypatch.setattr(blockspice, "run_bit", lambda *args, **kwargs: _follower_waves())
    with pytest.raises(SpiceCheckError):
        blockspice.check(bits=(1,), timing=tmp_path / "timing", out=tmp_path / "out", spef_path=parasitics)


# pending rows

def test_a_spice_row_of_an_unchecked_bit_is_stale(tmp_path, monkeypatch):
    sta = Edge("rise", "rise", 2e-9, 1e-9, 0)
    spice = Edge("rise", "rise", 1e-9, 1e-9, 0)
    results = [(Bit(index, "lsdrv_ssd_2", "lsrx_slc_1", f"drv_{index}/A", f"rcv_{index}/A", False), (0.5, 0.7),
                [Row(index, "rise", sta, spice)]) for index in blockspice.BITS]
    keys = {blockspice.miss_key("tt", index) for index in (*blockspice.BITS, 2)}

    monkeypatch.setattr(blockspice, "check", lambda **kwargs: (results, "report\n"))
    monkeypatch.setattr(blockspice.blocktiming, "pending_keys", lambda: keys)
    monkeypatch.setattr(blockspice.tables, "commit", lambda: "0000000")
    monkeypatch.setattr(blockspice, "OUT", tmp_path)
    assert blockspice.main([]) == 1
