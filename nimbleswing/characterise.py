"""NLDM Liberty of the library cells from ngspice runs on the netlists that `signoff extract` writes."""

import argparse
import math
import re
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, bench, benchmark, extract, liberty, measure
from .benchmark import SUPPLY_PARAMS
from .cells import TOPOLOGIES

CONFIGS = {
    "lowswing": ("lsdrv_ssd_2", "lsrx_slc_1", "lsdrv_lv_2", "lsrx_pdiff_1"),
    "lowswing_clc": ("lsdrv_lv_2",),
}
CORNERS = ("tt", "ss")
HEIGHT_UM = 3.78

# index axes in ns and pF
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
# a 13 mm wire of the benchmark is 3.0 pF; the delay bends below 0.2 pF
DRIVER_LOADS = (0.001, 0.05, 0.2, 0.5, 1.0, 2.0, 3.2)
# 12 ns is the far-end slew of that wire at ss
RECEIVER_SLEWS = (0.0186, 0.1, 0.3, 1.0, 2.5, 6.0, 12.0)
CLOCK_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)
DATA_SLEWS = (0.0186, 1.0, 4.0, 12.0)
CONSTRAINT_LOAD = 0.001

# straight ramps: the 20% to 80% transition is 0.6 of the ramp
SLEW_SHARE = 0.6
BISECT_STEPS = 6
BRACKET_TRIES = 6
PUSH_OUT = 1.01

# The SSDLC wire has no rail levels. Driver output and receiver input share
# the follower levels of runs/ssdlc/levels.md (Y 20 ns after a step into
# 1.0 pF: 0.503 V and 0.715 V at tt, 0.492 V and 0.609 V at ss), so that the
# driver's output slew is the receiver's input index. Each level is the line
# through both corners in VDD, (offset, slope), because signoff's [[cell]]
# levels take an expression of the corner's parameters.
FOLLOWER_LINES = ((0.393, 0.091667), (-0.345, 0.88333))
FOLLOWER_PINS = {("lsdrv_ssd_2", "Y"), ("lsrx_slc_1", "A")}
# pins whose swing is that of another supply than VDD
PIN_SUPPLY = {("lsdrv_lv_2", "Y"): "VDDL", ("lsrx_pdiff_1", "D"): "REF"}

# A combinational edge starts from the DC point with the input at its first
# level, or right after the opposite edge has settled; the slower is kept.
# The follower's idle wire creeps towards the rail, so for it the DC point is
# the slower start.
START_STATES = ("dc", "edge")

OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-16"
# the bisections run some 600 transients a corner, at a looser tolerance
CONSTRAINT_OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16"
CONSTRAINT_STEP = 20e-12


class CharacteriseError(RuntimeError):
    pass


# pins and levels

def kind(cell):
    topology = TOPOLOGIES[cell]
    if topology.clock:
        return "flop"
    return "driver" if topology.outputs == ("Y",) else "receiver"


def power_pin(cell, pin):
    return PIN_SUPPLY.get((cell, pin), "VDD")


def supply_volts(supply, corner):
    if supply == "VDD":
        return corner["vdd"]
    return corner["params"][SUPPLY_PARAMS[supply]]


def swing(cell, pin, corner):
    """(low, high) in V of PIN, the levels its thresholds are fractions of."""
    if (cell, pin) in FOLLOWER_PINS:
        return tuple(round(offset + slope * corner["vdd"], 6) for offset, slope in FOLLOWER_LINES)
    return 0.0, supply_volts(power_pin(cell, pin), corner)


def level(levels, share):
    low, high = levels
    return low + share * (high - low)


def supplies(cell):
    return [port for port in TOPOLOGIES[cell].ports if port in SUPPLY_PARAMS]


# waveforms

@dataclass
class Edge:
    delay: float        # s, input 50% to output 50%
    slew: float         # s, 20% to 80% of the output's levels
    energy: float       # J from the supplies, leakage taken off
    charge: float       # C drawn from the input's source
    moved: float = 0.0  # V, the output's last sample less its first


def crossings(time, values, levels, rising, start, stop):
    """Times of the 20%, 50% and 80% crossings of LEVELS after START, in the sense of the edge."""
    found = []
    for share in (0.2, 0.5, 0.8):
        at = measure.crossing(time, values, level(levels, share), rising, start, stop)
        found.append(at)
    return found


def edge(waves, source, sink, in_levels, out_levels, in_rising, out_rising, start, volts, what):
    """The delay, slew and energy of one run whose input edge starts at START."""
    time = waves.time
    stop = float(time[-1])
    t_in = measure.crossing(time, waves[f"v({source})"], level(in_levels, 0.5), in_rising, start, stop)
    if t_in is None:
        raise CharacteriseError(f"{what}: the input never reaches its 50% level")
    t20, t50, t80 = crossings(time, waves[f"v({sink})"], out_levels, out_rising, start, stop)
    if None in (t20, t50, t80):
        shares = [share for share, at in zip((20, 50, 80), (t20, t50, t80)) if at is None]
        raise CharacteriseError(f"{what}: {sink} never reaches its {shares[0]}% level "
                                f"({level(out_levels, shares[0] / 100):.4g} V) by {stop * 1e9:.4g} ns")
    slew = (t80 - t20) if out_rising else (t20 - t80)
    if slew <= 0:
        raise CharacteriseError(f"{what}: {sink} passes 20% and 80% out of order")
    out = waves[f"v({sink})"]
    return Edge(t50 - t_in, slew, supply_energy(waves, volts, start, stop),
                abs(measure.integral(time, waves[f"i(v{source})"], start, stop)),
                float(out[-1]) - measure.value_at(time, out, start))


def supply_energy(waves, volts, start, stop):
    """Energy from the supplies in VOLTS over [START, STOP], less the leakage at both ends."""
    time = waves.time
    total = 0.0
    leak = 0.0
    for name, value in volts.items():
        current = -waves[f"i(v{name.lower()})"]
        total += value * measure.integral(time, current, start, stop)
        before = measure.value_at(time, current, start)
        after = measure.value_at(time, current, stop)
        leak += value * (before + after) / 2 * (stop - start)
    return total - leak


def slowest(measured):
    """The measurement of the slowest side state: {state: Edge} -> (state, Edge)."""
    if not measured:
        raise CharacteriseError("no side state was measured")
    return max(measured.items(), key=lambda item: item[1].delay)


# decks

def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _alter(source, points):
    return f"alter @{source}[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def _tran(window, fine):
    return f"tran {fine / 4:.4g} {window:.9g} 0 {fine:.4g}"


def deck_head(cell, corner, title, options=OPTIONS):
    """Title, corner, the extracted cell and its supplies; the cell's pins are nets of their own names."""
    rows = [f"{title}, generated by nimbleswing/characterise.py", *bench.header(corner),
            ".include cells.spice", options]
    nets = {port: ("0" if port == "VSS" else port.lower()) for port in TOPOLOGIES[cell].ports}
    rows.append("xdut " + " ".join(nets[port] for port in benchmark.ports(cell)) + f" {cell}")
    for supply in supplies(cell):
        rows.append(f"v{supply.lower()} {supply.lower()} 0 {supply_volts(supply, corner):.6g}")
    return rows


def saved(cell):
    topology = TOPOLOGIES[cell]
    pins = [pin.lower() for pin in (*topology.inputs, *topology.outputs)]
    return ([f"v({pin})" for pin in pins] + [f"i(v{pin})" for pin in topology.inputs]
            + [f"i(v{supply.lower()})" for supply in supplies(cell)])


def control(cell, body):
    vectors = " ".join(saved(cell))
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            f"save {vectors}", *body, "quit", ".endc", ".end", ""]


@dataclass
class Point:
    name: str
    slew: float         # ns, the swept input's 20% to 80% transition
    load: float         # pF
    rising: bool        # the output's edge


def settle(cell, load_pf):
    """ns left after the input ramp for the output to pass 80%."""
    if cell.startswith("lsdrv_ssd"):
        return 12 + 30 * load_pf
    return 3 + 8 * load_pf


def combinational_runs(cell, corner, points):
    """Two transients of each point, one from each of START_STATES; {run: (window, edge start)}."""
    (source,) = TOPOLOGIES[cell].inputs
    (sink,) = TOPOLOGIES[cell].outputs
    low, high = swing(cell, source, corner)
    rows = deck_head(cell, corner, f"arcs of {cell} at {corner['name']}")
    rows += [f"v{source.lower()} {source.lower()} 0 {_pwl([(0, low), (1, low)])}",
             f"cload {sink.lower()} 0 1f"]
    body = []
    windows = {}
    for point in points:
        ramp = point.slew * 1e-9 / SLEW_SHARE
        first, last = (low, high) if point.rising else (high, low)
        wait = settle(cell, point.load) * 1e-9
        for state in START_STATES:
            if state == "dc":
                start = 0.2e-9
                wave = [(0, first), (start, first), (start + ramp, last), (1, last)]
            else:
                start = 0.2e-9 + ramp + wait
                wave = [(0, last), (0.2e-9, last), (0.2e-9 + ramp, first), (start, first), (start + ramp, last),
                        (1, last)]
            window = start + ramp + wait
            run = run_name(point, state)
            windows[run] = (window, start)
            body += [_alter(f"v{source.lower()}", wave), f"alter cload = {point.load * 1e-12:.6g}",
                     _tran(window, window / 2000), f"wrdata {run}.txt {' '.join(saved(cell))}", "destroy all"]
    return "\n".join(rows + control(cell, body)), windows


def run_name(point, state):
    return point.name if state == "dc" else f"{point.name}_{state}"


# D takes its first level at 3 ns, once the storing pulse has ended
DATA_AT = 3e-9


def storing_pulse(vdd):
    """CLK's first points: a short pulse that stores D's level before the measured edge."""
    return [(0, 0), (1e-9, 0), (1.03e-9, vdd), (2.5e-9, vdd), (2.53e-9, 0)]


def flop_edges(corner, clock_slew, rising):
    """D and CLK of the clock-to-Q runs: a short clock pulse stores the other level, D moves, then the measured edge."""
    vref = supply_volts("REF", corner)
    vdd = corner["vdd"]
    old, new = (0.0, vref) if rising else (vref, 0.0)
    edge_at = 6e-9
    ramp = clock_slew * 1e-9 / SLEW_SHARE
    data = [(0, old), (DATA_AT, old), (DATA_AT + 30e-12, new), (1, new)]
    clk = storing_pulse(vdd) + [(edge_at, 0), (edge_at + ramp, vdd), (1, vdd)]
    return data, clk, edge_at, ramp


def clock_runs(cell, corner, points):
    rows = deck_head(cell, corner, f"clock-to-Q arcs of {cell} at {corner['name']}")
    rows += [f"vd d 0 {_pwl([(0, 0), (1, 0)])}", f"vclk clk 0 {_pwl([(0, 0), (1, 0)])}", "cload q 0 1f"]
    body = []
    windows = {}
    for point in points:
        data, clk, edge_at, ramp = flop_edges(corner, point.slew, point.rising)
        window = edge_at + ramp + settle(cell, point.load) * 1e-9
        windows[point.name] = (window, edge_at)
        body += [_alter("vd", data), _alter("vclk", clk), f"alter cload = {point.load * 1e-12:.6g}",
                 _tran(window, min(ramp / 10, 20e-12) + 1e-13),
                 f"wrdata {point.name}.txt {' '.join(saved(cell))}", "destroy all"]
    return "\n".join(rows + control(cell, body)), windows


@dataclass
class Constraint:
    name: str           # setup or hold
    data_rising: bool


def constraint_deck(cell, corner, constraint, order):
    """Every point of one constraint arc in one ngspice run: the clock-to-Q reference at each
    clock slew, then for each point a bracket around the last answer and a bisection.

    The offset is D's 50% crossing before CLK's (setup) or after it (hold). A capture
    counts when Q passes 50% towards the expected level within 1% of the reference
    clock-to-Q, never falls back past 50% and ends beyond 90%."""
    vdd = corner["vdd"]
    vref = supply_volts("REF", corner)
    rising = constraint.data_rising
    # setup stores the new level of D, hold the old one
    expected_high = rising if constraint.name == "setup" else not rising
    rows = deck_head(cell, corner, f"{constraint.name} of {cell} at {corner['name']}, D "
                     f"{'rising' if rising else 'falling'}", CONSTRAINT_OPTIONS)
    rows += [f"vd d 0 {_pwl([(0, 0), (1, 0)])}", f"vclk clk 0 {_pwl([(0, 0), (1, 0)])}",
             f"cload q 0 {CONSTRAINT_LOAD * 1e-12:g}"]
    body = []
    half = vdd / 2

    def checks(target_high, t_check, t_end):
        sense, worst = ("gt", "min") if target_high else ("lt", "max")
        return [f"meas tran q_check find v(q) at={t_check}",
                f"meas tran q_after {worst} v(q) from={t_check} to={t_end}",
                f"meas tran q_end find v(q) at={t_end}",
                f"let ok = (q_check {sense} {half:.6g}) * (q_after {sense} {half:.6g}) * "
                f"(q_end {sense} {(0.9 if target_high else 0.1) * vdd:.6g})"]

    # reference clock-to-Q with D settled long before
    for index, clock_slew in enumerate(CLOCK_SLEWS):
        data, clk, edge_at, ramp = flop_edges(corner, clock_slew, expected_high)
        t50 = edge_at + ramp / 2
        window = edge_at + ramp + 4e-9
        body += [_alter("vd", data), _alter("vclk", clk), _tran(window, CONSTRAINT_STEP),
                 f"meas tran reference when v(q)={half:.6g} {'rise' if expected_high else 'fall'}=1 from={t50:.6g}",
                 f"let reference = reference - {t50:.6g}", f"set reference_{index} = $&reference",
                 f"echo reference {index} $&reference", "destroy all"]

    body.append("set answer = 0")
    previous = order[0]
    for number, (data_index, clock_index) in enumerate(order):
        data_slew, clock_slew = DATA_SLEWS[data_index], CLOCK_SLEWS[clock_index]
        data_ramp = data_slew * 1e-9 / SLEW_SHARE
        clock_ramp = clock_slew * 1e-9 / SLEW_SHARE
        # the bracket opens with the step from the neighbour's slews
        moved = (abs(data_slew - DATA_SLEWS[previous[0]]) + abs(clock_slew - CLOCK_SLEWS[previous[1]])) / SLEW_SHARE
        width = 20e-12 + data_ramp / 40 + moved * 1e-9 / 10
        previous = (data_index, clock_index)
        # D has settled at its first level, with Q opposite the expected one, well before the bracket
        # setup and hold stay within some half of D's ramp
        reach = 0.6 * data_ramp + 3e-9
        edge_at = 4e-9 + data_ramp + reach
        t50 = edge_at + clock_ramp / 2
        t_end = t50 + data_ramp / 2 + reach + 2e-9
        first_data = (0.0 if rising else vref)
        last_data = vref - first_data
        stored = vref if expected_high else 0.0
        # a short pulse stores the level opposite the expected Q
        clk = storing_pulse(vdd) + [(edge_at, 0), (edge_at + clock_ramp, vdd), (1, vdd)]
        prefix = [(0, vref - stored), (DATA_AT, vref - stored), (DATA_AT + 30e-12, first_data)]
        sign = -1 if constraint.name == "setup" else 1

        def run(offset_expr):
            # D's 50% crossing at t50 - offset (setup) or t50 + offset (hold)
            return [f"let t_data = {t50:.6g} + ({sign}) * ({offset_expr}) - {data_ramp / 2:.6g}",
                    f"let t_done = t_data + {data_ramp:.6g}",
                    "alter @vd[pwl] = [ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in prefix)
                    + f" $&t_data {first_data:.6g} $&t_done {last_data:.6g} 1 {last_data:.6g} ]",
                    _alter("vclk", clk), _tran(t_end, CONSTRAINT_STEP),
                    f"let t_check = {t50:.6g} + {PUSH_OUT} * $reference_{clock_index}",
                    *checks(expected_high, "$&t_check", f"{t_end - 1e-12:.6g}"),
                    "set ok = $&ok", "destroy all"]

        body += [f"* point {number}: D {data_slew} ns, CLK {clock_slew} ns",
                 f"set width = {width:.6g}", "set bracketed = 0", f"repeat {BRACKET_TRIES}",
                 "  let open = 1 - $bracketed",
                 "  if open",
                 *["    " + line for line in run("$answer - $width")], "    set low_ok = $ok",
                 *["    " + line for line in run("$answer + $width")], "    set high_ok = $ok",
                 "    echo try $width $low_ok $high_ok",
                 "    let good = (1 - $low_ok) * $high_ok",
                 "    if good", "      set bracketed = 1", "    else",
                 "      let wider = 2 * $width", "      set width = $&wider", "    end",
                 "  end", "end",
                 f"echo bracket {number} $bracketed $answer $width",
                 "let low = $answer - $width", "let high = $answer + $width",
                 "set low = $&low", "set high = $&high",
                 f"repeat {BISECT_STEPS}",
                 "  let middle = ($low + $high) / 2", "  set middle = $&middle",
                 *["  " + line for line in run("$middle")],
                 "  if $ok", "    set high = $middle", "  else", "    set low = $middle", "  end",
                 "end",
                 f"echo answer {number} $low $high",
                 "set answer = $high"]
    return "\n".join(rows + control(cell, body))


def snake(rows, columns):
    """Grid points in an order where each follows a neighbour."""
    order = []
    for row in range(rows):
        cols = range(columns) if row % 2 == 0 else reversed(range(columns))
        order += [(row, col) for col in cols]
    return order


# leakage and the flop's own runs

def leakage_states(cell):
    """(when, input levels, stored Q) of each static state."""
    topology = TOPOLOGIES[cell]
    if topology.clock:
        states = []
        for clock_high, data, stored in ((0, 0, 0), (0, 1, 0), (0, 0, 1), (0, 1, 1), (1, 0, 0), (1, 1, 1)):
            when = "&".join([("" if clock_high else "!") + "CLK", ("" if data else "!") + "D",
                             ("" if stored else "!") + "Q"])
            states.append((when, {"CLK": clock_high, "D": data}, stored))
        return states
    (source,) = topology.inputs
    return [(f"!{source}", {source: 0}, None), (source, {source: 1}, None)]


# The latch has more than one DC solution, so each state's copy starts its
# operating point from the stored level and, with CLK high, from the side of
# the amplifier that D decides (D high lifts ob).
def state_nodes(cell, levels, stored):
    if not TOPOLOGIES[cell].clock:
        return {}
    nodes = {"lq": stored, "lqb": 1 - stored}
    if levels["CLK"]:
        nodes.update(ob=levels["D"], oa=1 - levels["D"])
    return nodes


def leakage_deck(cell, corner):
    """A copy of the cell for each static state, each with its own sources, in one operating point."""
    topology = TOPOLOGIES[cell]
    rows = [f"leakage of {cell} at {corner['name']}, generated by nimbleswing/characterise.py",
            *bench.header(corner), ".include cells.spice", OPTIONS]
    body = ["op"]
    for number, (_, levels, stored) in enumerate(leakage_states(cell)):
        nets = {"VSS": "0"}
        terms = []
        for port in topology.ports:
            if port == "VSS":
                continue
            net = f"{port.lower()}_{number}"
            nets[port] = net
            if port in SUPPLY_PARAMS:
                value = supply_volts(port, corner)
            else:
                low, high = swing(cell, port, corner)
                value = high if levels.get(port) else low
            if port in topology.outputs:
                continue
            rows.append(f"v{net} {net} 0 {value:.6g}")
            terms.append(f"{value:.6g} * i(v{net})")
        rows.append(f"x{number} " + " ".join(nets[port] for port in benchmark.ports(cell)) + f" {cell}")
        vdd = corner["vdd"]
        for node, bit in state_nodes(cell, levels, stored).items():
            rows.append(f".nodeset v(x{number}.{node})={vdd if bit else 0}")
        body += [f"let leakage_{number} = -({' + '.join(terms)})", f"echo leakage {number} $&leakage_{number}"]
    return "\n".join(rows + [".control", "set num_threads=1", *body, "quit", ".endc", ".end", ""])


def passive_deck(cell, corner):
    """The flop's clock edges with Q unchanged, at both levels of D, and D's edges with CLK low."""
    vdd = corner["vdd"]
    vref = supply_volts("REF", corner)
    rows = deck_head(cell, corner, f"input energy of {cell} at {corner['name']}")
    rows += [f"vd d 0 {_pwl([(0, 0), (1, 0)])}", f"vclk clk 0 {_pwl([(0, 0), (1, 0)])}", "cload q 0 1f"]
    body = []
    for index, slew in enumerate(KIT_SLEWS):
        ramp = slew * 1e-9 / SLEW_SHARE
        for data in (0, 1):
            level_d = vref if data else 0.0
            fall_at = 6e-9 + ramp + 4e-9
            clk = [(0, 0), (1e-9, 0), (1.03e-9, vdd), (3e-9, vdd), (3.03e-9, 0), (6e-9, 0), (6e-9 + ramp, vdd),
                   (fall_at, vdd), (fall_at + ramp, 0), (1, 0)]
            body += [_alter("vd", [(0, level_d), (1, level_d)]), _alter("vclk", clk),
                     _tran(fall_at + ramp + 4e-9, min(ramp / 10, 20e-12) + 1e-13),
                     f"wrdata clock_{index}_{data}.txt {' '.join(saved(cell))}", "destroy all"]
    # D moves while CLK is low, after a pulse has stored a low
    pulse = [(0, 0), (1e-9, 0), (1.03e-9, vdd), (3e-9, vdd), (3.03e-9, 0), (1, 0)]
    for index, slew in enumerate(RECEIVER_SLEWS):
        ramp = slew * 1e-9 / SLEW_SHARE
        fall_at = 6e-9 + ramp + 4e-9
        data = [(0, 0), (6e-9, 0), (6e-9 + ramp, vref), (fall_at, vref), (fall_at + ramp, 0), (1, 0)]
        body += [_alter("vd", data), _alter("vclk", pulse),
                 _tran(fall_at + ramp + 4e-9, min(ramp / 10, 20e-12) + 1e-13),
                 f"wrdata data_{index}.txt {' '.join(saved(cell))}", "destroy all"]
    return "\n".join(rows + control(cell, body))


# running

@dataclass
class Job:
    config: str
    corner: dict
    cell: str
    arc: str
    text: str
    folder: Path = None


def ngspice_job(job, netlist, timeout):
    job.folder.mkdir(parents=True, exist_ok=True)
    for old in job.folder.glob("*.txt"):
        old.unlink()
    (job.folder / "cells.spice").write_text(Path(netlist).read_text())
    done = bench.ngspice(job.folder, "run", job.text, timeout=timeout)
    log = (job.folder / "run.log").read_text(errors="replace")
    what = f"{job.cell}, {job.arc} at {job.corner['name']} ({job.config})"
    if bench.stopped_early(job.folder / "run.log"):
        point = _point_of_failure(job.folder, job.text)
        raise CharacteriseError(f"{what}: ngspice did not converge{point}: see {job.folder / 'run.log'}")
    if done.returncode != 0:
        raise CharacteriseError(f"{what}: ngspice failed: see {job.folder / 'run.log'}")
    # a failed measure or let leaves the last value standing, so any error voids the run
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise CharacteriseError(f"{what}: ngspice reported {len(errors)} errors, the first: {errors[0]}")
    return log


def _point_of_failure(folder, text):
    written = [name for name in re.findall(r"^\s*wrdata (\S+)\.txt", text, re.MULTILINE)]
    for name in written:
        if not (folder / f"{name}.txt").is_file():
            return f" at point {name}"
    return ""


def read_point(job, name, window):
    path = job.folder / f"{name}.txt"
    what = f"{job.cell}, {job.arc} at {job.corner['name']} ({job.config}), point {name}"
    try:
        waves = measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{what}: {error}") from None
    if waves.time[-1] < window * (1 - 1e-5):
        raise CharacteriseError(f"{what}: the run stopped at {waves.time[-1] * 1e9:.4g} ns "
                                f"before its end at {window * 1e9:.4g} ns")
    return waves, what


# one cell at one corner

@dataclass
class Arc:
    name: str
    job: Job
    points: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)     # run: (window, edge start)
    states: tuple = ("dc",)
    order: list = field(default_factory=list)


def plan(config, corner, cell, work):
    """The ngspice runs of CELL at CORNER, one process each."""
    topology = TOPOLOGIES[cell]
    folder = Path(work) / config / corner["name"] / cell
    arcs = []

    def add(name, text, **extra):
        arcs.append(Arc(name, Job(config, corner, cell, name, text, folder / name), **extra))

    if topology.clock:
        for rising in (True, False):
            points = [Point(f"{'r' if rising else 'f'}_{i}_{j}", slew, load, rising)
                      for i, slew in enumerate(KIT_SLEWS) for j, load in enumerate(KIT_LOADS)]
            text, windows = clock_runs(cell, corner, points)
            add(f"clock_{'rise' if rising else 'fall'}", text, points=points, windows=windows)
        # the first point runs twice, the second time from its own first answer
        grid_order = snake(len(DATA_SLEWS), len(CLOCK_SLEWS))
        order = [grid_order[0], *grid_order]
        for name in ("setup", "hold"):
            for rising in (True, False):
                text = constraint_deck(cell, corner, Constraint(name, rising), order)
                add(f"{name}_{'rise' if rising else 'fall'}", text, order=order)
        add("passive", passive_deck(cell, corner))
    else:
        slews, loads = (KIT_SLEWS, DRIVER_LOADS) if kind(cell) == "driver" else (RECEIVER_SLEWS, KIT_LOADS)
        for rising in (True, False):
            points = [Point(f"{'r' if rising else 'f'}_{i}_{j}", slew, load, rising)
                      for i, slew in enumerate(slews) for j, load in enumerate(loads)]
            text, windows = combinational_runs(cell, corner, points)
            add("rise" if rising else "fall", text, points=points, windows=windows, states=START_STATES)
    add("leakage", leakage_deck(cell, corner))
    return arcs


def grid(points, values):
    """Rows over the first index of a 7 by 7 table, from {point name: value}."""
    size = int(round(math.sqrt(len(points))))
    table = [[None] * size for _ in range(size)]
    for point in points:
        _, i, j = point.name.split("_")
        table[int(i)][int(j)] = values[point.name]
    return table


def edges_of(arc, cell, corner):
    topology = TOPOLOGIES[cell]
    (sink,) = topology.outputs
    source = topology.clock or topology.inputs[0]
    volts = {supply: supply_volts(supply, corner) for supply in supplies(cell)}
    found = {}
    for point in arc.points:
        measured = {}
        for state in arc.states:
            run = run_name(point, state)
            window, start = arc.windows[run]
            waves, what = read_point(arc.job, run, window)
            measured[state] = edge(waves, source.lower(), sink.lower(), swing(cell, source, corner),
                                   swing(cell, sink, corner), True if topology.clock else point.rising,
                                   point.rising, start, volts, what)
        found[point.name] = slowest(measured)[1]
    return found


def constraint_answers(arc, log):
    """{(data index, clock index): ns} from the echo lines of a constraint run."""
    what = f"{arc.job.cell}, {arc.name} at {arc.job.corner['name']} ({arc.job.config})"
    references = re.findall(r"^reference (\d+) (\S*)$", log, re.MULTILINE)
    if len(references) != len(CLOCK_SLEWS) or any(not value for _, value in references):
        raise CharacteriseError(f"{what}: the reference clock-to-Q runs did not all measure")
    brackets = dict(re.findall(r"^bracket (\d+) (\d) ", log, re.MULTILINE))
    answers = {int(n): (float(low), float(high))
               for n, low, high in re.findall(r"^answer (\d+) (\S+) (\S+)$", log, re.MULTILINE)}
    found = {}
    for number, point in enumerate(arc.order):
        if brackets.get(str(number)) != "1":
            raise CharacteriseError(f"{what}: point {number} (D {DATA_SLEWS[point[0]]} ns, CLK "
                                    f"{CLOCK_SLEWS[point[1]]} ns): the bounds never bracketed the answer")
        if number not in answers:
            raise CharacteriseError(f"{what}: point {number} has no answer")
        found[point] = answers[number][1] * 1e9
    return found


def _ns(seconds):
    return seconds * 1e9


def _pj(joules):
    return joules * 1e12


def internal_energy(found, point, supply_volts_out):
    """pJ of one output edge beyond the load's own charge, which a rising output draws from its supply."""
    measured = found[point.name]
    load = point.load * 1e-12 * supply_volts_out * max(measured.moved, 0.0) if point.rising else 0.0
    return _pj(measured.energy - load)


def cell_width(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharacteriseError(f"lef/{cell}.lef has no SIZE")
    return float(match.group(1))


def leakage_of(arc, cell, log):
    """(when, pW) of each state from the operating point's echo lines."""
    found = dict(re.findall(r"^leakage (\d+) (\S+)$", log, re.MULTILINE))
    states = []
    for number, (when, _, _) in enumerate(leakage_states(cell)):
        try:
            states.append((when, float(found[str(number)]) * 1e12))
        except (KeyError, ValueError):
            raise CharacteriseError(f"{cell}, leakage at {arc.job.corner['name']} ({arc.job.config}): "
                                    f"state {when} has no figure") from None
    return states


def passive_of(arc, cell, corner):
    """Energies in pJ of CLK's edges with Q unchanged and of D's edges with CLK low."""
    volts = {supply: supply_volts(supply, corner) for supply in supplies(cell)}
    clock_rise, clock_fall, data_rise, data_fall = [], [], [], []
    charges = {"CLK": [], "D": []}
    for index, slew in enumerate(KIT_SLEWS):
        ramp = slew * 1e-9 / SLEW_SHARE
        fall_at = 6e-9 + ramp + 4e-9
        rises, falls = [], []
        for data in (0, 1):
            waves, what = read_point(arc.job, f"clock_{index}_{data}", fall_at + ramp + 4e-9)
            rises.append(supply_energy(waves, volts, 6e-9 - 0.1e-9, fall_at - 0.1e-9))
            falls.append(supply_energy(waves, volts, fall_at - 0.1e-9, float(waves.time[-1])))
            if index == 0 and data == 0:
                current = waves["i(vclk)"]
                charges["CLK"] = [abs(measure.integral(waves.time, current, 6e-9 - 0.1e-9, fall_at - 0.1e-9)),
                                  abs(measure.integral(waves.time, current, fall_at - 0.1e-9,
                                                       float(waves.time[-1])))]
        clock_rise.append(_pj(max(rises)))
        clock_fall.append(_pj(max(falls)))
    for index, slew in enumerate(RECEIVER_SLEWS):
        ramp = slew * 1e-9 / SLEW_SHARE
        fall_at = 6e-9 + ramp + 4e-9
        waves, what = read_point(arc.job, f"data_{index}", fall_at + ramp + 4e-9)
        data_rise.append(_pj(supply_energy(waves, volts, 6e-9 - 0.1e-9, fall_at - 0.1e-9)))
        data_fall.append(_pj(supply_energy(waves, volts, fall_at - 0.1e-9, float(waves.time[-1]))))
        if index == 0:
            charges["D"] = [abs(measure.integral(waves.time, waves["i(vd)"], 6e-9 - 0.1e-9, fall_at - 0.1e-9)),
                            abs(measure.integral(waves.time, waves["i(vd)"], fall_at - 0.1e-9,
                                                 float(waves.time[-1])))]
    return {"clock": (clock_rise, clock_fall), "data": (data_rise, data_fall), "charges": charges}


def _table(template, index, values):
    return liberty.Table(template, tuple(index), [list(row) for row in values])


def _capacitance(pin, rise, fall, swing_volts):
    pin.rise_capacitance = rise / swing_volts * 1e12
    pin.fall_capacitance = fall / swing_volts * 1e12
    pin.capacitance = (pin.rise_capacitance + pin.fall_capacitance) / 2


def cell_model(cell, corner, arcs, logs):
    """The Liberty cell of CELL at CORNER from its finished runs."""
    topology = TOPOLOGIES[cell]
    by_name = {arc.name: arc for arc in arcs}
    (sink,) = topology.outputs
    pg_pins = {"VDD": ("VDD", "primary_power"), "VSS": ("VSS", "primary_ground")}
    for supply in supplies(cell):
        pg_pins.setdefault(supply, (supply, "primary_power"))
    out_supply = supply_volts(power_pin(cell, sink), corner)
    leakage = leakage_of(by_name["leakage"], cell, logs["leakage"])
    area = cell_width(cell) * HEIGHT_UM

    if topology.clock:
        rise = edges_of(by_name["clock_rise"], cell, corner)
        fall = edges_of(by_name["clock_fall"], cell, corner)
        rise_points, fall_points = by_name["clock_rise"].points, by_name["clock_fall"].points
        index = (KIT_SLEWS, KIT_LOADS)
        q = liberty.Pin(sink, "output", power_pin(cell, sink), function="IQ", max_capacitance=KIT_LOADS[-1])
        q.timings.append(liberty.Timing("CLK", "rising_edge", {
            "cell_rise": _table("delay_7x7", index, grid(rise_points, {k: _ns(e.delay) for k, e in rise.items()})),
            "rise_transition": _table("delay_7x7", index, grid(rise_points, {k: _ns(e.slew) for k, e in rise.items()})),
            "cell_fall": _table("delay_7x7", index, grid(fall_points, {k: _ns(e.delay) for k, e in fall.items()})),
            "fall_transition": _table("delay_7x7", index, grid(fall_points, {k: _ns(e.slew) for k, e in fall.items()})),
        }, "non_unate"))
        q.powers.append(liberty.Power("CLK", _table("power_7x7", index, grid(rise_points, {
            p.name: internal_energy(rise, p, out_supply) for p in rise_points})), _table("power_7x7", index, grid(
                fall_points, {p.name: internal_energy(fall, p, out_supply) for p in fall_points}))))
        passive = passive_of(by_name["passive"], cell, corner)
        clk = liberty.Pin("CLK", "input", "VDD", clock=True, max_transition=KIT_SLEWS[-1])
        _capacitance(clk, *passive["charges"]["CLK"], corner["vdd"])
        clk.powers.append(liberty.Power("", _table("passive_power_7", (KIT_SLEWS,), [passive["clock"][0]]),
                                        _table("passive_power_7", (KIT_SLEWS,), [passive["clock"][1]])))
        data = liberty.Pin("D", "input", power_pin(cell, "D"), nextstate_type="data",
                           max_transition=RECEIVER_SLEWS[-1])
        _capacitance(data, *passive["charges"]["D"], supply_volts(power_pin(cell, "D"), corner))
        data.powers.append(liberty.Power("", _table("passive_power_7", (RECEIVER_SLEWS,), [passive["data"][0]]),
                                         _table("passive_power_7", (RECEIVER_SLEWS,), [passive["data"][1]])))
        for name, timing_type in (("setup", "setup_rising"), ("hold", "hold_rising")):
            tables = {}
            for edge_name, key in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                arc = by_name[f"{name}_{edge_name}"]
                answers = constraint_answers(arc, logs[arc.name])
                values = [[answers[(i, j)] for j in range(len(CLOCK_SLEWS))] for i in range(len(DATA_SLEWS))]
                tables[key] = _table("constraint_4x4", (DATA_SLEWS, CLOCK_SLEWS), values)
            data.timings.append(liberty.Timing("CLK", timing_type, tables))
        pins = [data, clk, q]
        return liberty.Cell(cell, area, pg_pins, pins, leakage, ff=("CLK", "D"))

    (source,) = topology.inputs
    rise_arc, fall_arc = by_name["rise"], by_name["fall"]
    rise = edges_of(rise_arc, cell, corner)
    fall = edges_of(fall_arc, cell, corner)
    slews, loads = (KIT_SLEWS, DRIVER_LOADS) if kind(cell) == "driver" else (RECEIVER_SLEWS, KIT_LOADS)
    index = (slews, loads)
    out = liberty.Pin(sink, "output", power_pin(cell, sink), function=source, max_capacitance=loads[-1])
    out.timings.append(liberty.Timing(source, "combinational", {
        "cell_rise": _table("delay_7x7", index, grid(rise_arc.points, {k: _ns(e.delay) for k, e in rise.items()})),
        "rise_transition": _table("delay_7x7", index, grid(rise_arc.points, {k: _ns(e.slew) for k, e in rise.items()})),
        "cell_fall": _table("delay_7x7", index, grid(fall_arc.points, {k: _ns(e.delay) for k, e in fall.items()})),
        "fall_transition": _table("delay_7x7", index, grid(fall_arc.points, {k: _ns(e.slew) for k, e in fall.items()})),
    }, "positive_unate"))
    out.powers.append(liberty.Power(source, _table("power_7x7", index, grid(rise_arc.points, {
        p.name: internal_energy(rise, p, out_supply) for p in rise_arc.points})), _table("power_7x7", index, grid(
            fall_arc.points, {p.name: internal_energy(fall, p, out_supply) for p in fall_arc.points}))))
    pin = liberty.Pin(source, "input", power_pin(cell, source), max_transition=slews[-1])
    low, high = swing(cell, source, corner)
    _capacitance(pin, rise[rise_arc.points[0].name].charge, fall[fall_arc.points[0].name].charge, high - low)
    return liberty.Cell(cell, area, pg_pins, [pin, out], leakage)


# the whole library

def library_name(config, corner_name):
    return f"{config}_{corner_name}"


def characterise(work, out, jobs=1, configs=None, corner_names=CORNERS, timeout=3600, netlists=None):
    """Every cell of every configuration at every corner; writes OUT/CONFIG_CORNER.lib once all have run."""
    work = Path(work).resolve()
    out = Path(out)
    configs = configs or CONFIGS
    cells = sorted({cell for config in configs for cell in CONFIGS[config]})
    if netlists is None:
        netlists = extract.extract(cells, work / "extract")
    for cell in cells:
        if cell not in netlists or not Path(netlists[cell]).is_file():
            raise CharacteriseError(f"{cell}: no extracted netlist")
    plans = {}
    for config in configs:
        known = benchmark.corners(config)
        for name in corner_names:
            for cell in CONFIGS[config]:
                plans[(config, name, cell)] = plan(config, known[name], cell, work)
    runs = [arc for arcs in plans.values() for arc in arcs]
    # the longest runs first, so that the pool ends together
    weight = {"setup": 4, "hold": 4, "clock": 2}
    runs.sort(key=lambda arc: -weight.get(arc.name.split("_")[0], 1))

    def one(arc):
        began = clock.perf_counter()
        log = ngspice_job(arc.job, netlists[arc.job.cell], timeout)
        return arc.job.folder, log, clock.perf_counter() - began

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        finished = list(pool.map(one, runs))
    logs = {folder: log for folder, log, _ in finished}
    seconds = sum(spent for _, _, spent in finished)

    texts = {}
    for config in configs:
        known = benchmark.corners(config)
        for name in corner_names:
            corner = known[name]
            models = []
            for cell in CONFIGS[config]:
                arcs = plans[(config, name, cell)]
                models.append(cell_model(cell, corner, arcs, {arc.name: logs[arc.job.folder] for arc in arcs}))
            voltages = {"VDD": corner["vdd"], "VSS": 0.0}
            for cell in CONFIGS[config]:
                for supply in supplies(cell):
                    voltages[supply] = supply_volts(supply, corner)
            library = liberty.Library(library_name(config, name), corner["vdd"], corner["temp"],
                                      voltages, models, comment=f"{config} at {name}: VDD {corner['vdd']} V, "
                                      f"{corner['temp']} C, mos_{corner['process']}")
            texts[library.name] = liberty.write(library)
    # every library is written only once all of them have been made
    out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out / f"{name}.lib.new").write_text(text)
    for name in texts:
        (out / f"{name}.lib.new").replace(out / f"{name}.lib")
    return {name: out / f"{name}.lib" for name in texts}, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty of the library cells from ngspice")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--work", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--out", default=str(ROOT / "build" / "lib"))
    parser.add_argument("--config", action="append", choices=sorted(CONFIGS), help="default: both")
    args = parser.parse_args(argv)
    began = clock.perf_counter()
    written, seconds = characterise(args.work, args.out, args.jobs, args.config)
    for path in written.values():
        print(f"wrote {path}")
    print(f"characterisation: {seconds / 60:.1f} core-minutes of ngspice, "
          f"{(clock.perf_counter() - began) / 60:.1f} minutes on {args.jobs} jobs")


if __name__ == "__main__":
    main()
