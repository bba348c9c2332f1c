"""ngspice against OpenSTA at one bit of each pair, on the routed block's own RC network (doc/block.rst, "Timing")."""

import argparse
import json
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, bench, benchmark, blocktiming, characterise, extract, measure, spef, tables
from .benchmark import EDGE, HOLD

# Inner bits, with a bus neighbour on each side and 0.8 pF like six of the
# eight; bit 1 has the SSDLC bits' least setup slack at tt and bit 6 ties
# for the PDIFF bits' least hold slack
BITS = (1, 6)
CORNER = "tt"
LIMIT = 0.10
EDGES = ("rise", "fall")
INVERTER = benchmark.INVERTER
# Two copies of the bit, each from its own DC point, as the Liberty's
# follower arcs start: in copy l the driver's input rises, in copy h it
# falls. Both edges come with the clock's second rise, when a PDIFF
# receiver's CLK is high as in the block.
COPIES = {"rise": "l", "fall": "h"}
PERIOD = 20e-9
FIRST_CLOCK = 5e-9
CLOCK_RAMP = 20e-12
EDGE_AT = FIRST_CLOCK + PERIOD + 0.1e-9
STOP = EDGE_AT + PERIOD
# Runs on extracted cells have stopped at bit edges with no maximum step
MAX_STEP = 10e-12
# a kit flop's D or the q port's load, behind the receiver's output
OUTPUT_LOAD = 10e-15
SPICE_SECONDS = 1800
TIMING = ROOT / "build" / "block" / "timing"
OUT = ROOT / "build" / "block" / "spice"


class SpiceCheckError(RuntimeError):
    """An input, run or waveform that gives no figure."""


# the Liberty's thresholds

def thresholds(library):
    """(delay, slew low, slew high) as fractions of a pin's swing, the same for rise and fall."""
    path = Path(library)
    if not path.is_file():
        raise SpiceCheckError(f"{path}: missing")
    text = path.read_text()
    found = {}
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                 "slew_upper_threshold_pct"):
        values = set()
        for edge in EDGES:
            match = re.search(rf"^\s*{name}_{edge}\s*:\s*([0-9.]+)\s*;", text, re.MULTILINE)
            if not match:
                raise SpiceCheckError(f"{path}: no {name}_{edge}")
            values.add(float(match.group(1)) / 100)
        if len(values) != 1:
            raise SpiceCheckError(f"{path}: {name} differs between rise and fall")
        found[name] = values.pop()
    if found["input_threshold_pct"] != found["output_threshold_pct"]:
        raise SpiceCheckError(f"{path}: input and output delay thresholds differ")
    derate = re.search(r"^\s*slew_derate_from_library\s*:\s*([0-9.]+)\s*;", text, re.MULTILINE)
    if derate and float(derate.group(1)) != 1.0:
        raise SpiceCheckError(f"{path}: slew_derate_from_library is {derate.group(1)}, not 1")
    return found["input_threshold_pct"], found["slew_lower_threshold_pct"], found["slew_upper_threshold_pct"]


# OpenSTA's side

@dataclass(frozen=True)
class Edge:
    """One edge at the driver's input: its delay to the receiver's input and the slew there."""
    source: str
    sink: str
    delay: float
    slew: float
    input_slew: float


def sta_edges(timing_json, bit, spef_path=None):
    """{edge at the driver's input: Edge} of BIT's setup paths, in s; with SPEF_PATH, only
    from a run on that same SPEF."""
    path = Path(timing_json)
    if not path.is_file():
        raise SpiceCheckError(f"{path}: missing; run python -m nimbleswing.blocktiming first")
    try:
        timing = json.loads(path.read_text())
        paths = timing["paths"]
    except (json.JSONDecodeError, KeyError) as error:
        raise SpiceCheckError(f"{path}: cannot read ({error})") from None
    if spef_path is not None:
        try:
            same = timing.get("spef_sha256") == blocktiming.digest(spef_path)
        except blocktiming.TimingError as error:
            raise SpiceCheckError(str(error)) from None
        if not same:
            raise SpiceCheckError(f"{path} was timed on another SPEF than {spef_path}")
    edges = {}
    for edge in EDGES:
        chosen = [entry for entry in paths
                  if entry["check"] == "setup" and entry["bit"] == bit.index and entry["edge"] == edge]
        if len(chosen) != 1:
            raise SpiceCheckError(f"{path}: {len(chosen)} setup paths for bit {bit.index} ({edge})")
        stages = {stage["pin"]: stage for stage in chosen[0]["launch"]}
        for pin in (bit.driver_input, bit.receiver_input):
            if pin not in stages:
                raise SpiceCheckError(f"{path}: bit {bit.index}'s {edge} path does not pass {pin}")
        source, sink = stages[bit.driver_input], stages[bit.receiver_input]
        if source["edge"] != edge:
            raise SpiceCheckError(f"{path}: bit {bit.index}'s {edge} path has a {source['edge']} edge at "
                                  f"{bit.driver_input}")
        edges[edge] = Edge(edge, sink["edge"], (sink["time"] - source["time"]) * 1e-9, sink["slew"] * 1e-9,
                           source["slew"] * 1e-9)
    return edges


# the deck

def net_between(nets, source, sink):
    """The one SPEF net whose pins include SOURCE and SINK (inst:pin)."""
    found = [net for net in nets.values() if {source, sink} <= {pin for pin, _ in net.pins}]
    if len(found) != 1:
        raise SpiceCheckError(f"{len(found)} nets join {source} and {sink} in the SPEF")
    return found[0]


def _pin(name):
    return name.replace("/", ":")


def deck(bit, nets, corner, netlists_file="cells.spice", pdk_root=None):
    """Both copies of BIT: input inverter, Q net, driver, bus net and receiver."""
    launch_q = f"launch_{bit.index}:Q"
    tx = net_between(nets, launch_q, _pin(bit.driver_input))
    wire = net_between(nets, f"drv_{bit.index}:Y", _pin(bit.receiver_input))
    for net, ends in ((tx, (launch_q, _pin(bit.driver_input))),
                      (wire, (f"drv_{bit.index}:Y", _pin(bit.receiver_input)))):
        others = sorted({pin for pin, _ in net.pins} - set(ends))
        if others:
            raise SpiceCheckError(f"net {net.name} has pins beyond {' and '.join(ends)}: {', '.join(others)}")
    try:
        tx_text = spef.subckt(tx, "tx_net", [launch_q, _pin(bit.driver_input)])
        bus_text = spef.subckt(wire, "bus_net", [f"drv_{bit.index}:Y", _pin(bit.receiver_input)])
    except spef.SpefError as error:
        raise SpiceCheckError(str(error)) from None
    vdd = "{vdd}"
    rows = [f"nimble-swing block bit {bit.index} ({bit.driver} to {bit.receiver}) on its routed RC network, "
            "generated by nimbleswing/blockspice.py",
            *bench.header(corner), f".include {netlists_file}", tx_text, bus_text,
            characterise.OPTIONS,
            f"vvdd vdd 0 {vdd}"]
    rows += [f"v{param} {param} 0 {{{param}}}" for param in ("vddl", "vref")]
    rows.append(f"vclk clk 0 pulse(0 {vdd} {FIRST_CLOCK:g} {CLOCK_RAMP:g} {CLOCK_RAMP:g} "
                f"{PERIOD / 2 - CLOCK_RAMP:g} {PERIOD:g})")
    try:
        for edge, copy in COPIES.items():
            # the inverter's input moves against the driver's
            before, after = ("0", vdd) if edge == "fall" else (vdd, "0")
            rows += [f"* copy {copy}: the driver's input {edge}s",
                     f"v{copy}_in {copy}_in 0 pwl(0 {before} {EDGE_AT:g} {before} {EDGE_AT + EDGE:g} {after})",
                     bench.cell_line(f"{copy}_in", INVERTER, {"A": f"{copy}_in", "Y": f"{copy}_q", "VDD": "vdd",
                                                               "VSS": "0"}, pdk_root),
                     f"x{copy}_tx {copy}_q {copy}_a tx_net"]
            driver = {"A": f"{copy}_a", "Y": f"{copy}_y", "VDD": "vdd", "VSS": "0", "VDDL": "vddl"}
            rows.append(bench.cell_line(f"{copy}_drv", bit.driver, driver, pdk_root))
            rows.append(f"x{copy}_bus {copy}_y {copy}_far bus_net")
            receiver = {"A": f"{copy}_far", "D": f"{copy}_far", "X": f"{copy}_out", "Q": f"{copy}_out",
                        "CLK": "clk", "VDD": "vdd", "VSS": "0", "REF": "vref", "VDDL": "vddl"}
            rows.append(bench.cell_line(f"{copy}_rcv", bit.receiver, receiver, pdk_root))
            rows.append(f"c{copy}_out {copy}_out 0 {OUTPUT_LOAD:g}")
            # the latch has two DC solutions; start it at the one of the idle input
            idle = 1 if edge == "fall" else 0
            for net, level in HOLD.get(bit.receiver, {}).items():
                rows.append(f".ic v(x{copy}_rcv.{net})={vdd if level == idle else '0'}")
    except benchmark.BenchError as error:
        raise SpiceCheckError(str(error)) from None
    vectors = " ".join(f"v({copy}_{node})" for copy in COPIES.values() for node in ("a", "y", "far", "out"))
    rows += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"save {vectors} v(clk)",
             f"tran {MAX_STEP / 10:g} {STOP:g} 0 {MAX_STEP:g}",
             f"wrdata bit.txt {vectors} v(clk)", ".endc", ".end", ""]
    return "\n".join(rows)


def run_bit(bit, nets, corner, netlists, work, pdk_root=None, timeout=SPICE_SECONDS):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "bit.txt").unlink(missing_ok=True)
    (work / "cells.spice").write_text(bench.cells_spice(netlists, pdk_root))
    done = bench.ngspice(work, "bit", deck(bit, nets, corner, pdk_root=pdk_root), pdk_root, timeout)
    if bench.stopped_early(work / "bit.log"):
        raise SpiceCheckError(f"ngspice stopped early (timestep too small): see {work / 'bit.log'}")
    # an .ic on a node that the extracted cell lacks is only a warning
    for line in (work / "bit.log").read_text(errors="replace").splitlines():
        if re.search(r"\b(warning|error)\b", line, re.IGNORECASE):
            raise SpiceCheckError(f"ngspice: {line.strip()} (see {work / 'bit.log'})")
    if done.returncode != 0:
        raise SpiceCheckError(f"ngspice failed: see {work / 'bit.log'}")
    try:
        waves = measure.read_wrdata(work / "bit.txt")
    except measure.MeasureError as error:
        raise SpiceCheckError(str(error)) from None
    if waves.time[-1] < STOP * (1 - 1e-6):
        raise SpiceCheckError(f"ngspice stopped at {waves.time[-1] * 1e9:.3f} ns of {STOP * 1e9:.3f} ns")
    return waves


# ngspice's side

def spice_edges(waves, source_levels, sink_levels, shares, copies=COPIES):
    """{edge at the driver's input: Edge} from one run, every crossing at SHARES of its own pin's levels."""
    delay_share, low_share, high_share = shares
    time = waves.time
    stop = float(time[-1])
    edges = {}
    for edge, copy in copies.items():
        source, sink = f"v({copy}_a)", f"v({copy}_far)"
        rising = edge == "rise"
        try:
            t_in = measure.crossing(time, waves[source], characterise.level(source_levels, delay_share), rising,
                                    EDGE_AT, stop)
            if t_in is None:
                raise SpiceCheckError(f"the driver's input has no {edge} edge after {EDGE_AT * 1e9:g} ns")
            first, last = (low_share, high_share) if rising else (high_share, low_share)
            in_first, in_last = (measure.crossing(time, waves[source], characterise.level(source_levels, share),
                                                  rising, EDGE_AT, stop) for share in (first, last))
            middle = characterise.level(sink_levels, delay_share)
            sink_rising = measure.value_at(time, waves[sink], t_in) < middle
            found = [measure.crossing(time, waves[sink], characterise.level(sink_levels, share), sink_rising,
                                      t_in, stop) for share in (low_share, delay_share, high_share)]
        except measure.MeasureError as error:
            raise SpiceCheckError(str(error)) from None
        if None in found or None in (in_first, in_last):
            raise SpiceCheckError(f"the receiver's input does not pass {100 * low_share:g}%, "
                                  f"{100 * delay_share:g}% and {100 * high_share:g}% of "
                                  f"{sink_levels[0]:.3f} V to {sink_levels[1]:.3f} V after the {edge} edge")
        t_low, t_mid, t_high = found
        slew = t_high - t_low if sink_rising else t_low - t_high
        if slew <= 0:
            raise SpiceCheckError(f"the receiver's input passes its slew levels out of order on the {edge} edge")
        edges[edge] = Edge(edge, "rise" if sink_rising else "fall", t_mid - t_in, slew, in_last - in_first)
    return edges


# comparison

@dataclass(frozen=True)
class Row:
    bit: int
    edge: str
    sta: Edge
    spice: Edge
    limit: float = LIMIT

    @property
    def delay_error(self):
        return (self.sta.delay - self.spice.delay) / self.spice.delay

    @property
    def slew_error(self):
        return (self.sta.slew - self.spice.slew) / self.spice.slew

    @property
    def same_sense(self):
        return self.sta.sink == self.spice.sink

    @property
    def error(self):
        return max(abs(self.delay_error), abs(self.slew_error))

    @property
    def agrees(self):
        return self.same_sense and self.error <= self.limit


def compare(bit, sta, spice, limit=LIMIT):
    rows = []
    for edge in EDGES:
        if edge not in sta or edge not in spice:
            raise SpiceCheckError(f"bit {bit}: no {edge} edge from {'OpenSTA' if edge not in sta else 'ngspice'}")
        if spice[edge].delay <= 0 or spice[edge].slew <= 0:
            raise SpiceCheckError(f"bit {bit}: ngspice's {edge} delay or slew is not positive")
        rows.append(Row(bit, edge, sta[edge], spice[edge], limit))
    return rows


def worst(rows):
    """The row that decides the bit: one in the wrong sense, else the largest error."""
    if not rows:
        raise SpiceCheckError("no rows to judge")
    return max(rows, key=lambda row: (not row.same_sense, row.error))


def miss_key(corner, bit):
    return f"nimble:block:spice:{corner}/bit{bit}"


def unlisted(results, keys, corner):
    """Disagreeing bits with no pending row, and this corner's rows of bits that agree or were not run."""
    problems, disagreeing = [], set()
    for bit, _, rows in results:
        key = miss_key(corner, bit.index)
        if not worst(rows).agrees:
            disagreeing.add(key)
            if key not in keys:
                problems.append(f"{key}: bit {bit.index} disagrees and is not listed in signoff/pending")
    prefix = re.compile(rf"^nimble:block:spice:{re.escape(corner)}/bit\d+$")
    problems += [f"{key}: listed in signoff/pending, but its bit agrees or is not checked"
                 for key in sorted(keys) if prefix.match(key) and key not in disagreeing]
    return problems


def markdown(results, corner, shares, command, commit):
    delay_share, low_share, high_share = shares
    lines = [f"# The bus block's timing against ngspice at {corner}", "",
             f"Made by `{command}` at {commit}.", "",
             "For one bit of each pair, ngspice runs the kit's input inverter, the extracted driver and receiver "
             "from `signoff extract`, and the bit's Q net and bus net written from the routed block's SPEF, with "
             "each coupling capacitor grounded as OpenSTA takes it. Two copies of the bit each start from their own "
             "DC point, as the Liberty's follower arcs do: in one the driver's input rises, in the other it falls, "
             f"{(EDGE_AT - FIRST_CLOCK - PERIOD) * 1e9:g} ns after the clock's second rise. "
             f"Every crossing is taken at the Liberty's fractions of its own pin's levels: the delay at "
             f"{100 * delay_share:g}%, the slew from {100 * low_share:g}% to {100 * high_share:g}%. "
             "OpenSTA's figures are those of the setup path of blocktiming at the same corner. A bit agrees when "
             f"both edges keep their sense and delay and slew lie within {LIMIT * 100:g}%.", "",
             "| bit | pair | edge at driver input | receiver input levels (V) | edge at receiver input, OpenSTA / ngspice "
             "| delay, OpenSTA (ns) | delay, ngspice (ns) | error | slew, OpenSTA (ns) | slew, ngspice (ns) | error "
             "| driver input slew, OpenSTA / ngspice (ns) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    verdicts = []
    for bit, levels, rows in results:
        for row in rows:
            lines.append(f"| {bit.index} | {bit.pair} | {row.edge} | {levels[0]:.3f} to {levels[1]:.3f} | "
                         f"{row.sta.sink} / {row.spice.sink} | {row.sta.delay * 1e9:.3f} | "
                         f"{row.spice.delay * 1e9:.3f} | {row.delay_error * 100:+.1f}% | {row.sta.slew * 1e9:.3f} | "
                         f"{row.spice.slew * 1e9:.3f} | {row.slew_error * 100:+.1f}% | "
                         f"{row.sta.input_slew * 1e9:.3f} / {row.spice.input_slew * 1e9:.3f} |")
        decisive = worst(rows)
        verdicts.append(f"- Bit {bit.index}: {'agrees' if decisive.agrees else 'DISAGREES'}; its worse edge is the "
                        f"{decisive.edge} at the driver's input, "
                        + ("with the receiver's input in opposite senses" if not decisive.same_sense else
                           f"{decisive.error * 100:.1f}% apart") + ".")
    lines += ["", *verdicts]
    return "\n".join(lines).rstrip() + "\n"


def check(corner_name=CORNER, bits=BITS, timing=TIMING, out=OUT, command="", commit="", pdk_root=None,
          spef_path=blocktiming.SPEF):
    corner = benchmark.corners(blocktiming.CONFIGURATION)[corner_name]
    library = blocktiming.our_liberty(blocktiming.CONFIGURATION, corner_name)[0]
    shares = thresholds(library)
    kit_shares = thresholds(blocktiming.kit_liberty(corner, pdk_root))
    if kit_shares != shares:
        raise SpiceCheckError(f"the kit's thresholds {kit_shares} differ from ours {shares}")
    chosen = [bit for bit in blocktiming.block_bits(pdk_root=pdk_root) if bit.index in bits]
    if len(chosen) != len(bits):
        raise SpiceCheckError(f"the block has no bit among {bits}")
    try:
        nets = spef.read(spef_path)
    except spef.SpefError as error:
        raise SpiceCheckError(str(error)) from None
    cells = sorted({cell for bit in chosen for cell in (bit.driver, bit.receiver)})
    try:
        netlists = extract.extract(cells, Path(out) / "extract")
    except extract.ExtractError as error:
        raise SpiceCheckError(str(error)) from None
    results = []
    for bit in chosen:
        sta = sta_edges(Path(timing) / corner_name / "timing.json", bit, spef_path)
        waves = run_bit(bit, nets, corner, [netlists[bit.driver], netlists[bit.receiver]],
                        Path(out) / f"bit{bit.index}", pdk_root)
        source_levels = characterise.swing(bit.driver, bit.driver_input.split("/")[1], corner)
        sink_levels = characterise.swing(bit.receiver, bit.receiver_input.split("/")[1], corner)
        spice = spice_edges(waves, source_levels, sink_levels, shares)
        results.append((bit, sink_levels, compare(bit.index, sta, spice)))
    return results, markdown(results, corner_name, shares, command, commit)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--report", help="a folder for the short report, runs/block")
    args = parser.parse_args(argv)
    command = " ".join(["python -m nimbleswing.blockspice"] + list(argv if argv is not None else sys.argv[1:]))
    commit = tables.commit()
    started = clock.monotonic()
    try:
        keys = blocktiming.pending_keys()
        results, text = check(command=command, commit=commit)
    except (SpiceCheckError, blocktiming.TimingError) as error:
        print(f"blockspice: {error}", file=sys.stderr)
        return 2
    blocktiming.write_report(text, f"timing_spice_{CORNER}.md", OUT, args.report)
    print(text, end="")
    problems = unlisted(results, keys, CORNER)
    for problem in problems:
        print(f"blockspice: {problem}", file=sys.stderr)
    print(f"blockspice: {clock.monotonic() - started:.0f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
