"""Figures of the benchmark from the waveforms that its decks write."""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import benchmark


class MeasureError(ValueError):
    pass


@dataclass
class Waves:
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise MeasureError(f"no vector {name} in the run") from None


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    rows = []
    for number, text in enumerate(lines[1:], start=2):
        fields = text.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields for {len(names)} vectors")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {text[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return Waves(time, {name.lower(): data[:, index] for index, name in enumerate(names) if index})


# waveform primitives

def crossing(time, values, level, rising, start, stop):
    """First time in [start, stop] at which VALUES pass LEVEL in the given sense, or None."""
    inside = (time >= start) & (time <= stop)
    index = np.flatnonzero(inside)
    if index.size < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    t, v = time[index], values[index]
    below = v < level
    hits = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    if hits.size == 0:
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the run")
    return float(np.interp(at, time, values))


def integral(time, values, start, stop):
    """Trapezoidal integral of VALUES over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"[{start:g}, {stop:g}] lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, values)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def worse(*delays):
    """The longest delay, or None when any edge was not received."""
    if not delays:
        raise MeasureError("no delay to compare")
    if any(delay is None for delay in delays):
        return None
    return max(delays)


def eye(highs, lows):
    """Lowest high level minus highest low level."""
    if not highs or not lows:
        raise MeasureError("an eye needs both a high and a low level")
    return min(highs) - max(lows)


# the bench

@dataclass
class Bit:
    copy: str
    slot: int
    value: int
    edge: str
    start: float
    check: float
    received: bool
    delay: float = None
    clock: float = None


@dataclass
class Result:
    pair: str
    load_pf: float
    tbit: float
    vdd: float
    bits: list
    swing: float
    repeat: float
    energy: dict
    static: dict
    by_supply: dict
    peak: dict
    offset: float = None

    def _bits(self, slots):
        return [bit for bit in self.bits if bit.slot in slots]

    @property
    def received(self):
        return all(bit.received for bit in self._bits(benchmark.periodic_slots()))

    @property
    def first_bit(self):
        return all(bit.received for bit in self._bits((benchmark.LONE, benchmark.LONE + 1)))

    def delays(self, slots, edge=None):
        return [bit.delay for bit in self._bits(slots) if bit.edge and (edge is None or bit.edge == edge)]

    @property
    def delay(self):
        return worse(*self.delays(benchmark.last_period()))

    @property
    def first_delay(self):
        return worse(*self.delays((benchmark.LONE,)))

    def edge_delay(self, copy, edge):
        """Delay of COPY's last-period edge in the sense EDGE ('rise' or 'fall')."""
        found = [bit.delay for bit in self.bits if bit.copy == copy and bit.edge == edge
                 and bit.slot in benchmark.last_period()]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} {edge} edges in the last period of copy {copy}")
        return found[0]


def cell_supplies(pair, role, pdk_root=None):
    """Supply names of the driver (role 'd') or the receiver ('r') from its ports, such as dvdd and dvddl."""
    cell = pair.driver if role == "d" else pair.receiver
    return [f"{role}{port.lower()}" for port in benchmark.ports(cell, pdk_root)
            if port.upper() in benchmark.SUPPLY_PARAMS]


def measure_run(waves, pair, load_pf):
    """Every figure of one load's run of PAIR."""
    tbit = pair.bit_time(load_pf)
    time = waves.time
    vdd = float(waves["v(l_vout)"][0])
    half = vdd / 2
    receiver = bool(pair.receiver)
    clocked = pair.clocked

    # the source crosses half of VDD at every slot boundary where it changes
    clocked_slots = {slot for slot, _, _ in benchmark.clock_edges(clocked)}
    bits = []
    for copy, idle in benchmark.COPIES.items():
        pattern = benchmark.pattern(idle)
        source, out = waves[f"v({copy}_in)"], waves[f"v({copy}_out)"]
        clock = waves[f"v({copy}_clk)"] if clocked else None
        # the check sits where the deck's bisection put it, a bit after the
        # ideal clock edge at the bench inverter's input
        clock_source = waves[f"v({copy}_ckin)"] if clocked else None
        for slot in range(1, benchmark.SLOTS - 1):
            value = pattern[slot]
            edge = "" if value == pattern[slot - 1] else ("rise" if value else "fall")
            start = slot * tbit
            if edge:
                # the source is the complement of the driver's input
                start = crossing(time, source, half, not value, start - tbit / 4, start + tbit / 4)
                if start is None:
                    raise MeasureError(f"copy {copy}: the source has no edge at slot {slot}")
            edge_at = None
            if clocked:
                if slot not in clocked_slots:
                    continue
                ideal = crossing(time, clock_source, half, False, slot * tbit, (slot + 1.25) * tbit)
                edge_at = crossing(time, clock, half, True, slot * tbit, (slot + 1.25) * tbit)
                if ideal is None or edge_at is None:
                    raise MeasureError(f"copy {copy}: CLK has no edge in slot {slot}")
                check = ideal + tbit - benchmark.EDGE / 5
            else:
                check = (slot + 1) * tbit
            # out follows the source, so the driver's input A = 1 leaves out low
            level = value_at(time, out, check)
            received = (level < half) if value else (level > half)
            delay = None
            if edge and received:
                reached = crossing(time, out, half, not value, start, check)
                delay = None if reached is None else reached - start
            bits.append(Bit(copy, slot, value, edge, start, check, received, delay, edge_at))

    # far-end eye over the last two periods, each level taken at the end of
    # its bit, because a window's extreme would take a neighbour's level when
    # the sense is wrong
    highs, lows, levels = [], [], {}
    for copy, idle in benchmark.COPIES.items():
        far = waves[f"v({copy}_far)"]
        for slot in benchmark.periodic_slots()[-4:]:
            high = benchmark.pattern(idle)[slot] == 1
            level = value_at(time, far, (slot + 1) * tbit)
            (highs if high else lows).append(level)
            levels[(copy, slot)] = level
    slots = benchmark.periodic_slots()[-4:]
    repeat = max(abs(levels[(copy, slots[index])] - levels[(copy, slots[index + 2])])
                 for copy in benchmark.COPIES for index in range(2))

    # energy over the last period of copy l, less the static power of both
    # DC starts, where HOLD has set each receiver's state
    first, last = benchmark.last_period()
    window = (first * tbit, (last + 1) * tbit)
    energy, static, by_supply, peak = {}, {}, {}, {}
    roles = {"driver": "d"} | ({"receiver": "r"} if receiver else {})
    for cell_role, role in roles.items():
        supplies = cell_supplies(pair, role)
        if not supplies:
            raise MeasureError(f"the {cell_role} of {pair.name} has no supply port")
        power = {copy: sum(-float(waves[f"v({copy}_{name})"][0] * waves[f"i(v{copy}_{name})"][0])
                           for name in supplies) for copy in benchmark.COPIES}
        static[cell_role] = sum(power.values()) / len(power)
        drawn = 0.0
        for name in supplies:
            supply = float(waves[f"v(l_{name})"][0])
            share = -supply * integral(time, waves[f"i(vl_{name})"], *window)
            by_supply[f"{cell_role}:{name[1:].upper()}"] = share
            drawn += share
        energy[cell_role] = drawn - static[cell_role] * (window[1] - window[0])
        peak[cell_role] = max(float(np.max(np.abs(waves[f"i(v{copy}_{role}vdd)"]))) for copy in benchmark.COPIES)

    # one clock for every bit, so the offset is the latest over both starts
    offset = None
    if clocked:
        offset = max(bit.clock - bit.start for bit in bits if bit.edge)
    return Result(pair.name, load_pf, tbit, vdd, bits, eye(highs, lows), repeat, energy, static,
                  by_supply, peak, offset)


def measure_folder(folder, pair, loads=None):
    results = []
    for load in loads or pair.loads:
        waves = read_wrdata(Path(folder) / f"bench_{benchmark.load_tag(load)}.txt")
        results.append(measure_run(waves, pair, load))
    return results


# signoff's post script

def figures(result):
    """Figures that signoff's rows judge, by name; a delay that was not received is left out."""
    tag = benchmark.load_tag(result.load_pf)
    named = {f"swing_{tag}": result.swing, f"received_{tag}": int(result.received),
             f"first_bit_{tag}": int(result.first_bit)}
    if result.delay is not None:
        named[f"delay_{tag}"] = result.delay * 1e9
    if result.first_delay is not None:
        named[f"first_delay_{tag}"] = result.first_delay * 1e9
    return named


def summary(results):
    """The rows' figures over every load of the deck."""
    if not results:
        raise MeasureError("no load to judge")
    return {"swing_min": min(result.swing for result in results),
            "received_all": int(all(result.received for result in results)),
            "first_bit_all": int(all(result.first_bit for result in results))}


def post(pair_name, folder=None):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    pair = benchmark.BENCHES[pair_name]
    results = measure_folder(folder, pair)
    named = {}
    for result in results:
        named |= figures(result)
    named |= summary(results)
    for name, value in named.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the benchmark")
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("post", help="print the figures of one run for signoff")
    run.add_argument("pair", choices=sorted(benchmark.BENCHES))
    run.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        post(args.pair, args.folder)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())


# hand energy: Ctot · Vdd · Vs over the nets that each cell charges

SUPPLIES = ("VDD", "VDDL", "REF", "VREFL")


@dataclass
class Charge:
    role: str
    net: str
    supply: str
    volts: float
    swing: float
    rises: int
    ctot: float = None
    ramps: list = field(default_factory=list)

    @property
    def energy(self):
        return self.ctot * self.volts * self.swing * self.rises


DATA_INPUTS = ("A", "D")
INPUTS = (*DATA_INPUTS, "CLK")


def _channels(body):
    edges = {}
    for kind, nodes, _ in benchmark.devices(body):
        if kind == "mos":
            drain, _, source, _ = (node.upper() for node in nodes)
            edges.setdefault(drain, set()).add(source)
            edges.setdefault(source, set()).add(drain)
    return edges


def _ends(net, edges, inputs):
    """Supplies, ground and inputs that a walk along channels from NET meets first."""
    stops = {*SUPPLIES, "VSS", "0", *(name.upper() for name in inputs)}
    seen, todo, reached = {net.upper()}, [net.upper()], set()
    while todo:
        for other in edges.get(todo.pop(), ()):
            if other in seen:
                continue
            seen.add(other)
            if other in stops:
                reached.add(other)
            else:
                todo.append(other)
    return reached


def charging_supply(net, body, inputs):
    """The one supply that reaches NET through transistor channels, or None.

    The search stops at supplies, ground and the cell's inputs, whose charge
    comes from elsewhere.
    """
    reached = _ends(net, _channels(body), inputs) & set(SUPPLIES)
    if len(reached) > 1:
        raise MeasureError(f"{net} is charged from {sorted(reached)}")
    return reached.pop() if reached else None


def input_fed(body, inputs):
    """Nets (upper case) that no supply reaches but a data input does, through channels.

    The driver charges these through the receiver's input, so they move
    with its ramp and count in the driver's hand energy.
    """
    edges = _channels(body)
    data = {name.upper() for name in inputs if name.upper() in DATA_INPUTS}
    stops = {*SUPPLIES, "VSS", "0", *(name.upper() for name in inputs)}
    found = set()
    for net in edges:
        if net in stops:
            continue
        reached = _ends(net, edges, inputs)
        if reached & data and not reached & set(SUPPLIES):
            found.add(net)
    return found


def check_counted(nets, body, inputs):
    """Fail for a net that neither a supply nor a data input charges, since no figure would count it."""
    fed = input_fed(body, inputs)
    lost = [net for net in nets if charging_supply(net, body, inputs) is None and net.upper() not in fed]
    if lost:
        raise MeasureError(f"no supply or data input charges {lost}")


def rising_crossings(values, low, high):
    middle = (low + high) / 2
    below = values < middle
    return int(np.count_nonzero(below[:-1] & ~below[1:]))


def cell_nodes(pair, role, copy, pdk_root=None):
    """{cell net: bench vector} for the driver ('d') or the receiver ('r') of one copy."""
    cell = pair.driver if role == "d" else pair.receiver
    outside = {"A": f"{copy}_a", "Y": f"{copy}_y", "X": f"{copy}_y"} if role == "d" else \
        {"A": f"{copy}_far", "D": f"{copy}_far", "X": f"{copy}_x", "Q": f"{copy}_x", "CLK": f"{copy}_clk"}
    nodes = {}
    for port in benchmark.ports(cell, pdk_root):
        name = port.upper()
        if name in SUPPLIES:
            nodes[name] = f"v({copy}_{role}{name.lower()})"
        elif name in outside:
            nodes[name] = f"v({outside[name]})"
    instance = f"x{copy}_{'drv' if role == 'd' else 'rx'}"
    for net in benchmark.inner_nets(cell, pdk_root):
        nodes[net] = f"v({instance}.{net.lower()})"
    return nodes


def _held(waves, nodes_by_copy, key):
    """Every net at the DC start where KEY is low, as (net, volts)."""
    copy = min(nodes_by_copy, key=lambda c: float(waves[nodes_by_copy[c][key]][0]))
    return tuple((net, float(waves[vector][0])) for net, vector in nodes_by_copy[copy].items())


def hand_charges(waves, pair, result, library, pdk_root=None):
    """A Charge for every net that a cell of PAIR drives, each with the ramps that give its Ctot."""
    first, last = benchmark.last_period()
    window = (waves.time >= first * result.tbit) & (waves.time <= (last + 1) * result.tbit)

    def span(vector):
        values = waves[vector][window]
        low, high = float(values.min()), float(values.max())
        return low, high, rising_crossings(values, low, high)

    charges = []
    roles = (("d", pair.driver),) + ((("r", pair.receiver),) if pair.receiver else ())
    for role, cell in roles:
        ports, body = library[cell]
        nodes = {copy: cell_nodes(pair, role, copy, pdk_root) for copy in benchmark.COPIES}
        inputs = [port for port in ports if port.upper() in INPUTS]
        outputs = [port.upper() for port in ports if port.upper() in ("Y", "X", "Q")]
        for net in [*benchmark.inner_nets(cell, pdk_root), *outputs]:
            low, high, rises = span(nodes["l"][net])
            if high - low < 0.01 * result.vdd:
                continue
            check_counted([net], body, inputs)
            supply = charging_supply(net, body, inputs)
            if supply is None:
                continue
            volts = float(waves[nodes["l"][supply]][0])
            charge = Charge(role, net, supply, volts, high - low, rises)
            charge.ramps = [benchmark.Ramp(cell, net, low, high, _held(waves, nodes, net))]
            charges.append(charge)
            if net not in outputs:
                continue

            # the bench's load on an output, each piece with its own swing
            if role == "r":
                inverter = {copy: {"A": nodes[copy][net], "Y": f"v({copy}_out)", "VDD": f"v({copy}_vout)"}
                            for copy in benchmark.COPIES}
                charge.ramps.append(benchmark.Ramp(benchmark.INVERTER, "A", low, high, _held(waves, inverter, "A")))
                continue
            cap = result.load_pf * 1e-12
            for node, share in (("y", 1 / 6), ("w1", 1 / 3), ("w2", 1 / 3), ("far", 1 / 6)):
                low, high, rises = span(f"v(l_{node})")
                charges.append(Charge(role, f"wire {node}", supply, volts, high - low, rises, ctot=cap * share))
            low, high, rises = span("v(l_far)")
            far = Charge(role, "far end", supply, volts, high - low, rises)
            if pair.receiver:
                rx_ports, rx_body = library[pair.receiver]
                rx_nodes = {copy: cell_nodes(pair, "r", copy, pdk_root) for copy in benchmark.COPIES}
                rx_input = next(p.upper() for p in rx_ports if p.upper() in DATA_INPUTS)
                free = input_fed(rx_body, [p for p in rx_ports if p.upper() in INPUTS])
                held = tuple((node, volts) for node, volts in _held(waves, rx_nodes, rx_input)
                             if node.upper() not in free)
                far.ramps = [benchmark.Ramp(pair.receiver, rx_input, low, high, held)]
            else:
                inverter = {copy: {"A": f"v({copy}_far)", "Y": f"v({copy}_out)", "VDD": f"v({copy}_vout)"}
                            for copy in benchmark.COPIES}
                far.ramps = [benchmark.Ramp(benchmark.INVERTER, "A", low, high, _held(waves, inverter, "A"))]
            charges.append(far)
    return charges


def ramp_capacitance(waves, ramps):
    """Capacitance of each ramp from its charge over two ramp times, less the DC current's share."""
    first, second = benchmark.RAMP_TIMES
    caps = []
    for index, ramp in enumerate(ramps):
        charge = []
        for which, span in enumerate(benchmark.RAMP_TIMES):
            current = waves[f"i(vr{index}t{which}_ramp)"]
            charge.append(-integral(waves.time, current, benchmark.RAMP_START, benchmark.RAMP_START + span))
        caps.append((charge[0] * second - charge[1] * first) / (second - first) / (ramp.high - ramp.low))
    return caps


def hand_energy(charges, ramp_waves, roles=()):
    """Fill in each Charge's Ctot and return the hand energy of each cell role.

    A role in ROLES with no swinging net gets 0, as a cell whose nets stay put
    charges nothing.
    """
    ramps = [ramp for charge in charges for ramp in charge.ramps]
    caps = iter(ramp_capacitance(ramp_waves, ramps))
    for charge in charges:
        if charge.ramps:
            charge.ctot = sum(next(caps) for _ in charge.ramps)
    totals = dict.fromkeys(roles, 0.0)
    for charge in charges:
        totals[charge.role] = totals.get(charge.role, 0.0) + charge.energy
    return totals
