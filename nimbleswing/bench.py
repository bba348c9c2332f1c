"""The review's benchmark line (its Fig. 1) as ngspice decks, run by `make bench`."""

import argparse
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ROOT, extract, measure, proc, tables
from .benchmark import (BISECT_STEPS, BUF4, COPIES, DECKS, EDGE, HOLD, INVERTER, KIT_SPICE, LOAD_FF,
                        MODELS, PAIRS, RAMP_START, RAMP_TIMES, RATED, REFERENCE, SLOTS,
                        STEPS_PER_BIT, SUPPLY_PARAMS, BenchError, NoConvergence, base, checks, clock_edges, corners,
                        devices, inner_nets, kit_file, load_tag, pattern, ports, subckt_text, subckts, wire)


# deck

def _pwl(points):
    return "pwl(" + " ".join(f"{{{time}}} {value}" for time, value in points) + ")"


def _data_pwl(idle):
    # the bench inverter inverts, so its input is the complement of the driver's
    bits = pattern(idle)
    level = {0: "{vdd}", 1: "0"}
    points = [("0", level[bits[0]])]
    for slot in range(1, SLOTS):
        if bits[slot] != bits[slot - 1]:
            points.append((f"{slot}*tbit-{EDGE / 2:g}", level[bits[slot - 1]]))
            points.append((f"{slot}*tbit+{EDGE / 2:g}", level[bits[slot]]))
    return _pwl(points)


def _clock_pwl():
    # CLK comes through a bench inverter as well, so its input is inverted
    points = [("0", "{vdd}")]
    for slot, offset, high in clock_edges():
        start = f"{slot}*tbit+{offset}" if isinstance(offset, str) else f"{slot + offset}*tbit"
        points += [(f"{start}-{EDGE / 2:g}", "{vdd}"), (f"{start}+{EDGE / 2:g}", "0"),
                   (f"{start}+{high}*tbit-{EDGE / 2:g}", "0"),
                   (f"{start}+{high}*tbit+{EDGE / 2:g}", "{vdd}")]
    return _pwl(points)


def cell_line(instance, cell, nets, pdk_root):
    try:
        return f"x{instance} " + " ".join(nets[port.upper()] for port in ports(cell, pdk_root)) + f" {cell}"
    except KeyError as missing:
        raise BenchError(f"{cell}: the bench has no net for port {missing}") from None


def _supply(prefix, role, param):
    return f"v{prefix}_{role} {prefix}_{role} 0 {{{param}}}"


def line(prefix, idle, driver, receiver, pdk_root=None):
    """One bench line: input inverter, driver, π3 wire, receiver (if any), load inverter."""
    rows = [f"* line {prefix}: {driver}" + (f" to {receiver}" if receiver else "")
            + f", input idles {'high' if idle else 'low'}"]
    rows.append(f"v{prefix}_src {prefix}_in 0 {_data_pwl(idle)}")
    rows.append(_supply(prefix, "vin", "vdd"))
    rows.append(cell_line(f"{prefix}_in", INVERTER, {"Y": f"{prefix}_a", "A": f"{prefix}_in",
                                                      "VDD": f"{prefix}_vin", "VSS": "0"}, pdk_root))

    nets = {"A": f"{prefix}_a", "Y": f"{prefix}_y", "X": f"{prefix}_y", "VSS": "0"}
    for port in ports(driver, pdk_root):
        if port.upper() in SUPPLY_PARAMS:
            role = f"d{port.lower()}"
            rows.append(_supply(prefix, role, SUPPLY_PARAMS[port.upper()]))
            nets[port.upper()] = f"{prefix}_{role}"
    rows.append(cell_line(f"{prefix}_drv", driver, nets, pdk_root))

    rows += [f"c{prefix}_w0 {prefix}_y 0 {{cw/6}}",
             f"r{prefix}_w1 {prefix}_y {prefix}_w1 {{rw/3}}",
             f"c{prefix}_w1 {prefix}_w1 0 {{cw/3}}",
             f"r{prefix}_w2 {prefix}_w1 {prefix}_w2 {{rw/3}}",
             f"c{prefix}_w2 {prefix}_w2 0 {{cw/3}}",
             f"r{prefix}_w3 {prefix}_w2 {prefix}_far {{rw/3}}",
             f"c{prefix}_w3 {prefix}_far 0 {{cw/6}}"]

    far = f"{prefix}_far"
    if receiver:
        nets = {"A": far, "D": far, "X": f"{prefix}_x", "Q": f"{prefix}_x", "VSS": "0",
                "CLK": f"{prefix}_clk"}
        for port in ports(receiver, pdk_root):
            if port.upper() in SUPPLY_PARAMS:
                role = f"r{port.lower()}"
                rows.append(_supply(prefix, role, SUPPLY_PARAMS[port.upper()]))
                nets[port.upper()] = f"{prefix}_{role}"
            if port.upper() == "CLK":
                rows.append(f"v{prefix}_ck {prefix}_ckin 0 {_clock_pwl()}")
                rows.append(_supply(prefix, "vck", "vdd"))
                rows.append(cell_line(f"{prefix}_ck", INVERTER,
                                       {"Y": f"{prefix}_clk", "A": f"{prefix}_ckin",
                                        "VDD": f"{prefix}_vck", "VSS": "0"}, pdk_root))
        rows.append(cell_line(f"{prefix}_rx", receiver, nets, pdk_root))
        for net, level in HOLD.get(base(receiver), {}).items():
            rows.append(f".ic v(x{prefix}_rx.{net})={'{vdd}' if level == idle else '0'}")
        far = f"{prefix}_x"

    rows.append(_supply(prefix, "vout", "vdd"))
    rows.append(cell_line(f"{prefix}_out", INVERTER, {"Y": f"{prefix}_out", "A": far,
                                                       "VDD": f"{prefix}_vout", "VSS": "0"}, pdk_root))
    rows.append(f"c{prefix}_load {prefix}_out 0 {LOAD_FF:g}")
    return rows


def saved(pair, pdk_root=None):
    """Vectors that each load's run writes, in order."""
    vectors = []
    driver, receiver = pair.driver, pair.receiver
    for prefix in COPIES:
        nodes = ["in", "a", "y", "w1", "w2", "far", "out"] + (["x"] if receiver else [])
        sources = [f"v{prefix}_vin", f"v{prefix}_vout"]
        sources += [f"v{prefix}_d{port.lower()}" for port in ports(driver, pdk_root) if port.upper() in SUPPLY_PARAMS]
        if receiver:
            rx_ports = [port.upper() for port in ports(receiver, pdk_root)]
            sources += [f"v{prefix}_r{port.lower()}" for port in rx_ports if port in SUPPLY_PARAMS]
            if "CLK" in rx_ports:
                nodes += ["ckin", "clk"]
                sources.append(f"v{prefix}_vck")
        vectors += [f"v({prefix}_{node})" for node in nodes]
        vectors += [f"v({source[1:]})" for source in sources]
        vectors += [f"i({source})" for source in sources]
        vectors += [f"v(x{prefix}_drv.{net})" for net in inner_nets(driver, pdk_root)]
        if receiver:
            vectors += [f"v(x{prefix}_rx.{net})" for net in inner_nets(receiver, pdk_root)]
    return [vector.lower() for vector in vectors]


def _tran(tbit):
    step = tbit / STEPS_PER_BIT
    return f"tran {step:.6g} {(SLOTS + 0.5) * tbit:.12g} 0 {step:.6g}"


def _bisection(tbit):
    # the offset moves on a grid of whole steps. At the earliest capture the
    # amplifier sees the trip point itself, and its decision there turns on
    # the time step, so the final run adds one step of margin
    grid = 2 ** BISECT_STEPS
    step = f"{tbit / grid:.12g}"
    rows = ["set lo = 0", f"set hi = {grid}",
            f"repeat {BISECT_STEPS}",
            "  let mid = ($lo + $hi) / 2",
            f"  let toff = mid * {step}",
            "  alterparam toff = $&toff",
            "  reset",
            f"  {_tran(tbit)}",
            "  let half = 0.5 * v(l_vout)[0]"]
    caught = []
    for name, copy, slot in checks():
        # out follows the source, so a captured bit leaves out at the complement of A
        expected = 1 - pattern(COPIES[copy])[slot]
        rows.append(f"  let at_{name} = {slot + 1} * {tbit:.12g} + toff - {EDGE / 5:g}")
        rows.append(f"  meas tran {name} find v({copy}_out) at=$&at_{name}")
        caught.append(f"({name} {'gt' if expected else 'lt'} half)")
    rows.append("  let caught = " + " * ".join(caught))
    rows += ["  if caught", "    set hi = $&mid", "  else", "    set lo = $&mid", "  end",
             "  echo bisection $lo $hi", "  destroy all", "end",
             f"let toff = min($hi + 1, {grid}) * {step}", "alterparam toff = $&toff"]
    return rows


def deck(pair, loads=None, pdk_root=None):
    """The benchmark deck of PAIR: every load in one ngspice process, each written to bench_LOAD.txt."""
    rows = [f"nimble-swing benchmark of {pair.name}, generated by nimbleswing/bench.py; "
            "edit the generator, not this deck",
            ".param cw=1p rw=1304 tbit=5n toff=0",
            # Plain trapezoidal integration stopped a bisection run of the drawn
            # lsdrv_lv_2 with its latch at ss and 3.0 pF with "timestep too small",
            # and gear stopped signoff's own run of this deck at tt. Damped
            # trapezoidal integration finished both, but stopped at the latch of
            # lsrx_pdiff_1 at tt once that cell was routed again for pin access.
            # A tenth of the default reltol finished that run as well
            ".option method=trap xmu=0.4 reltol=1e-4"]
    for prefix, idle in COPIES.items():
        rows += [""] + line(prefix, idle, pair.driver, pair.receiver, pdk_root)

    vectors = " ".join(saved(pair, pdk_root))
    rows += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10", f"save {vectors}"]
    for load in loads or pair.loads:
        cap = load * 1e-12
        tbit = pair.bit_time(load)
        rows += ["", f"* {load:g} pF, {wire(cap)[0]:.2f} mm, bit time {tbit * 1e9:.2f} ns",
                 f"alterparam cw = {cap:g}", f"alterparam rw = {wire(cap)[1]:.6g}",
                 f"alterparam tbit = {tbit:.12g}"]
        if pair.clocked:
            rows += _bisection(tbit)
        rows += ["reset", _tran(tbit), f"wrdata bench_{load_tag(load)}.txt {vectors}", "destroy all"]
    rows += [".endc", ".end", ""]
    return "\n".join(rows)


# charge ramps for the hand energy

def flatten(cell, library, prefix):
    """Device lines of CELL with every node renamed PREFIX_node, VSS on ground."""
    ports, body = library[cell]
    rows = []
    for index, (kind, nodes, rest) in enumerate(devices(body)):
        named = ["0" if node.upper() == "VSS" else f"{prefix}_{node.lower()}" for node in nodes]
        rows.append(" ".join([f"{'x' if kind == 'mos' else kind}{prefix}_{index}", *named, *rest]))
    return rows


def ramp_deck(ramps, library, corner):
    """Every ramp twice, once over each of RAMP_TIMES, in one transient."""
    rows = ["nimble-swing charge ramps, generated by nimbleswing/bench.py", *header(corner)]
    vectors = []
    for index, ramp in enumerate(ramps):
        for which, span in enumerate(RAMP_TIMES):
            prefix = f"r{index}t{which}"
            rows += flatten(ramp.cell, library, prefix)
            for node, volts in ramp.held:
                if node.upper() != "VSS" and node.lower() != ramp.net.lower():
                    rows.append(f"v{prefix}_h_{node.lower()} {prefix}_{node.lower()} 0 {volts:.6g}")
            source = f"v{prefix}_ramp"
            rows.append(f"{source} {prefix}_{ramp.net.lower()} 0 pwl(0 {ramp.low:.6g} {RAMP_START:g} {ramp.low:.6g} "
                        f"{RAMP_START + span:g} {ramp.high:.6g})")
            vectors.append(f"i({source})")
    stop = RAMP_START + max(RAMP_TIMES) + 0.1e-9
    rows += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"tran 2p {stop:g} 0 5p", f"wrdata ramps.txt {' '.join(vectors)}", ".endc", ".end", ""]
    return "\n".join(rows)


def run_ramps(ramps, library, corner, work, pdk_root=None, timeout=1200):
    work = Path(work)
    if ngspice(work, "ramps", ramp_deck(ramps, library, corner), pdk_root, timeout).returncode != 0:
        raise BenchError(f"ngspice failed on the charge ramps: see {work / 'ramps.log'}")
    return work / "ramps.txt"


def hand_run(folder, pair, result, corner):
    """The charges and the hand energy of each cell of PAIR for RESULT's run in FOLDER."""
    folder = Path(folder)
    waves = measure.read_wrdata(folder / f"bench_{load_tag(result.load_pf)}.txt")
    library = subckts((folder / "cells.spice").read_text())
    charges = measure.hand_charges(waves, pair, result, library)
    ramps = [ramp for charge in charges for ramp in charge.ramps]
    ramp_waves = measure.read_wrdata(run_ramps(ramps, library, corner, folder / "ramps"))
    roles = ("d", "r") if pair.receiver else ("d",)
    return charges, measure.hand_energy(charges, ramp_waves, roles)


# running

def ngspice(work, name, text, pdk_root=None, timeout=3600):
    """Run deck TEXT as WORK/NAME.sp beside the kit's .spiceinit, its output in NAME.log."""
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_file(MODELS / ".spiceinit", pdk_root), work / ".spiceinit")
    (work / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    if pdk_root:
        env["PDK_ROOT"] = str(pdk_root)
    with (work / f"{name}.log").open("w") as log:
        try:
            return proc.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                            env=env, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError(f"ngspice ran past {timeout} s on {work / name}.sp") from None


def header(corner):
    rows = [f".lib cornerMOSlv.lib mos_{corner['process']}", f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}"]
    rows += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return rows


def cells_spice(netlists, pdk_root=None):
    """The bench inverter from the kit's SPICE netlist, then the extracted cells."""
    text = [subckt_text(kit_file(KIT_SPICE, pdk_root).read_text(), INVERTER)]
    text += [Path(path).read_text() for path in netlists]
    return "\n".join(text)


def run_corner(pair, corner, netlists, work, loads=None, pdk_root=None, timeout=3600):
    """Run the deck of PAIR at CORNER in WORK with the extracted NETLISTS; returns WORK."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("bench_*.txt"):
        old.unlink()
    (work / "cells.spice").write_text(cells_spice(netlists, pdk_root))
    body = deck(pair, loads, pdk_root).split("\n")
    text = "\n".join([body[0], *header(corner), ".include cells.spice", *body[1:]])
    done = ngspice(work, "run", text, pdk_root, timeout)
    # in batch mode a transient that stops early leaves the run going on to the next load
    if stopped_early(work / "run.log"):
        raise NoConvergence(f"ngspice did not converge at {corner['name']} (timestep too small): "
                            f"see {work / 'run.log'}")
    if done.returncode != 0:
        raise BenchError(f"ngspice failed at {corner['name']}: see {work / 'run.log'}")
    return work


def stopped_early(log):
    """True when ngspice's log says that a transient stopped on its time step."""
    return "timestep too small" in Path(log).read_text(errors="replace").lower()


def write_decks(out_dir, pdk_root=None):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for pair in DECKS:
        (out_dir / f"bench_{pair.name}.sp").write_text(deck(pair, pdk_root=pdk_root))


def run_all(jobs=1, corner_names=("tt", "ss", "ss_cold"), build=None, out=None, command="make bench"):
    """Every deck at every corner, then the tables, plots, hand energies and ratings."""
    # taken before any report is rewritten, so the run's own writes do not count as changes
    revision = tables.commit()
    build = Path(build or ROOT / "build" / "bench")
    out = Path(out or ROOT / "runs" / "bench")
    out.mkdir(parents=True, exist_ok=True)
    cells = sorted({cell for deck_pair in DECKS for cell in deck_pair.cells})
    netlists = extract.extract(cells, build / "extract")
    known = corners()
    runs = [(deck_pair, name) for deck_pair in DECKS for name in corner_names]

    def one(job):
        deck_pair, name = job
        folder = run_corner(deck_pair, known[name], [netlists[cell] for cell in deck_pair.cells],
                            build / deck_pair.name / name)
        results = measure.measure_folder(folder, deck_pair)
        if deck_pair in RATED.values():
            return results, None
        at_1p0 = next(result for result in results if abs(result.load_pf - 1.0) < 1e-9)
        return results, hand_run(folder, deck_pair, at_1p0, known[name])[1]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = dict(zip(runs, pool.map(one, runs)))

    hand_rows = []
    for name in corner_names:
        references, reference_hand = done[(BUF4, name)]
        at_1p0 = next(r for r in references if abs(r.load_pf - 1.0) < 1e-9)
        for pair in PAIRS.values():
            results, hand = done[(pair, name)]
            (out / f"{pair.name}_{name}.md").write_text(tables.pair_table(pair, name, results, references, command, revision))
            tables.plot(pair, name, results, references, out / f"{pair.name}_{name}.png")
            result = next(r for r in results if abs(r.load_pf - 1.0) < 1e-9)
            hand_rows += [(name, pair.driver, hand["d"], result.energy["driver"]),
                          (name, pair.receiver, hand["r"], result.energy["receiver"])]
        hand_rows.append((name, REFERENCE, reference_hand["d"], at_1p0.energy["driver"]))
    (out / "hand_energy.md").write_text(tables.hand_table(hand_rows, command, revision))

    rated = RATED["ssdlc_rated"]
    if {"tt", "ss"} <= set(corner_names):
        text = tables.rating(rated, {name: done[(rated, name)][0] for name in corner_names}, command, revision)
        for cell in rated.cells:
            (ROOT / "cells" / cell / "rating.md").write_text(text)
    return done


def main(argv=None):
    parser = argparse.ArgumentParser(description="the review's benchmark on extracted netlists")
    sub = parser.add_subparsers(dest="command", required=True)
    decks = sub.add_parser("decks", help="write the benchmark decks")
    decks.add_argument("--out", default=str(ROOT / "build" / "benches"))
    run = sub.add_parser("run", help="run every deck at every corner and write runs/bench")
    run.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    run.add_argument("--corners", default="tt,ss,ss_cold")
    args = parser.parse_args(argv)
    if args.command == "decks":
        write_decks(args.out)
    else:
        run_all(args.jobs, tuple(args.corners.split(",")))


if __name__ == "__main__":
    main()
