"""OpenSTA's timing of the benchmark line against the benchmark's own ngspice run."""

import argparse
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import ROOT, benchmark, characterise, measure, proc

KIT_LIBERTY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
LIMIT = 0.10
EDGES = ("rise", "fall")
MARKS = {"^": "rise", "v": "fall"}
TIMEOUT = 120
SUPPLIES = {"VDD", "VDDL", "REF", "VREFL", "VSS"}
# The far end's two levels at tt, whose middle is the crossing. The lv driver
# runs between ground and VDDL, read off the run's own supply. The follower's
# are the swing that the characteriser gives lsdrv_ssd_2's Y.
FOLLOWER = characterise.swing("lsdrv_ssd_2", "Y", benchmark.corners()["tt"])
FAR_LEVELS = {"pdiff": (0.0, "v(l_dvddl)"), "ssdlc": FOLLOWER, "ssdlc_rated": FOLLOWER}


class StaCheckError(RuntimeError):
    pass


# design files

def receiver_pins(cell, pdk_root=None):
    """{role: pin} of a receiver: data, clock (if any) and output."""
    names = [port.upper() for port in benchmark.ports(cell, pdk_root) if port.upper() not in SUPPLIES]
    roles = {}
    for name in names:
        role = "data" if name in ("A", "D") else "clock" if name == "CLK" else "output"
        if role in roles:
            raise StaCheckError(f"{cell}: two {role} pins, {roles[role]} and {name}")
        roles[role] = name
    if "data" not in roles or "output" not in roles:
        raise StaCheckError(f"{cell}: no data input or no output among {names}")
    return roles


def sink(pair, pdk_root=None):
    return f"rx/{receiver_pins(pair.receiver, pdk_root)['data']}"


def verilog(pair, pdk_root=None):
    pins = receiver_pins(pair.receiver, pdk_root)
    ports = ["in", "out"] + (["clk"] if "clock" in pins else [])
    receiver = [f".{pins['data']}(y)", f".{pins['output']}(out)"]
    if "clock" in pins:
        receiver.insert(0, f".{pins['clock']}(clk)")
    inputs = ", ".join(port for port in ports if port != "out")
    return "\n".join([
        f"module line ({', '.join(ports)});",
        f"  input {inputs};",
        "  output out;",
        "  wire a, y;",
        f"  {benchmark.INVERTER} inv (.A(in), .Y(a));",
        f"  {pair.driver} drv (.A(a), .Y(y));",
        f"  {pair.receiver} rx ({', '.join(receiver)});",
        "endmodule",
        ""])


def spef(pair, load_pf, pdk_root=None):
    """The bench's π3 wire on net y, in ns, pF and ohm."""
    cap = load_pf * 1e-12
    resistance = benchmark.wire(cap)[1]
    far = sink(pair, pdk_root).replace("/", ":")
    nodes = ["drv:Y", "y:1", "y:2", far]
    shares = (1 / 6, 1 / 3, 1 / 3, 1 / 6)
    rows = ['*SPEF "IEEE 1481-1998"', '*DESIGN "line"', '*DATE ""', '*VENDOR "nimble-swing"',
            '*PROGRAM "nimbleswing.stacheck"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
            "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
            "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
            f"*D_NET y {load_pf:.6g}", "*CONN", "*I drv:Y O", f"*I {far} I", "*CAP"]
    rows += [f"{index} {node} {load_pf * share:.6g}" for index, (node, share) in enumerate(zip(nodes, shares), 1)]
    rows.append("*RES")
    rows += [f"{index} {nodes[index - 1]} {nodes[index]} {resistance / 3:.6g}" for index in range(1, 4)]
    rows += ["*END", ""]
    return "\n".join(rows)


def script(libraries, pair, pdk_root=None, calculator=None):
    through = sink(pair, pdk_root)
    # 20 to 80% of the bench's linear input edge
    slew = 0.6 * benchmark.EDGE * 1e9
    rows = ["set_cmd_units -time ns"]
    rows += [f"read_liberty {{{library}}}" for library in libraries]
    rows += ["read_verilog line.v", "link_design line"]
    if calculator:
        rows.append(f"set_delay_calculator {calculator}")
    rows += ["read_spef line.spef",
             "puts \"annotation\"", "report_parasitic_annotation -report_unannotated",
             "create_clock -name bench -period 100",
             "set_input_delay 0 -clock bench [get_ports in]",
             f"set_input_transition {slew:.6g} [get_ports in]"]
    for edge in EDGES:
        rows += [f'puts "path {edge}"',
                 f"report_checks -{edge}_from [get_ports in] -through [get_pins {through}] -unconstrained "
                 "-format full -fields {input_pin} -digits 4 -no_line_splits"]
    return "\n".join(rows) + "\n"


# the run

def run_sta(pair, library, load_pf=1.0, pdk_root=None, timeout=TIMEOUT, work=None, command="sta",
            calculator=None):
    """{edge at the line's input: (edge at the sink, arrival in s)} from OpenSTA, run in WORK
    or in a temporary folder. CALCULATOR names a delay calculator other than OpenSTA's default."""
    kit = benchmark.kit_file(KIT_LIBERTY, pdk_root)
    library = Path(library).resolve()
    if not library.is_file():
        raise StaCheckError(f"{library}: missing")
    if work is None:
        with tempfile.TemporaryDirectory(prefix="stacheck_") as scratch:
            return run_sta(pair, library, load_pf, pdk_root, timeout, scratch, command, calculator)

    folder = Path(work)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "line.v").write_text(verilog(pair, pdk_root))
    (folder / "line.spef").write_text(spef(pair, load_pf, pdk_root))
    (folder / "line.tcl").write_text(script([kit, library], pair, pdk_root, calculator))
    output = run_script(folder, "line.tcl", command, timeout)
    return parse_report(output, sink(pair, pdk_root))


def run_script(folder, name, command="sta", timeout=TIMEOUT):
    """OpenSTA's output for the script NAME in FOLDER, also kept in FOLDER/sta.log."""
    try:
        done = proc.run([command, "-no_splash", "-no_init", "-exit", name], cwd=folder,
                        capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise StaCheckError(f"{command}: not found") from None
    except subprocess.TimeoutExpired:
        raise StaCheckError(f"{command} ran past {timeout} s in {folder}") from None
    output = done.stdout + done.stderr
    (Path(folder) / "sta.log").write_text(output)
    if done.returncode != 0:
        raise StaCheckError(f"{command} exited with {done.returncode}: {output[-2000:]}")
    return output


# OpenSTA's report

PATH_LINE = re.compile(r"^\s*(?P<delay>-?\d+\.\d+)\s+(?P<time>-?\d+\.\d+)\s+(?P<mark>[\^v])\s+"
                       r"(?P<pin>\S+)\s+\((?P<cell>[^()]+)\)\s*$")


def _sections(text):
    """{name: lines} of the report, split at the script's own markers."""
    found, name = {}, None
    for line in text.splitlines():
        marker = re.fullmatch(r"(annotation|path (?:rise|fall))", line.strip())
        if marker:
            name = marker.group(1)
            if name in found:
                raise StaCheckError(f"the report has two sections {name!r}")
            found[name] = []
        elif name:
            found[name].append(line)
    return found


def _check_annotation(lines):
    text = "\n".join(lines)
    unannotated = re.search(r"Found (\d+) unannotated drivers\.\n(.*?)^Found (\d+) partially unannotated drivers\.",
                            text, re.MULTILINE | re.DOTALL)
    if not unannotated:
        raise StaCheckError("the report has no parasitic annotation summary")
    if "drv/Y" in unannotated.group(2).split():
        raise StaCheckError("the SPEF left the driver's net without parasitics")
    if int(unannotated.group(3)) != 0:
        raise StaCheckError(f"{unannotated.group(3)} drivers are partly annotated")


def _arrival(lines, edge, sink_pin):
    """(edge at the sink, arrival in ns) of one path section."""
    start, found = None, []
    for line in lines:
        fields = line.split()
        named = sink_pin in fields or ("in" in fields and "(in)" in fields)
        if not named:
            continue
        match = PATH_LINE.match(line)
        if not match:
            raise StaCheckError(f"cannot read the path line {line.strip()!r}")
        if match["pin"] == "in":
            start = match
        elif match["pin"] == sink_pin:
            found.append(match)
    if start is None:
        raise StaCheckError(f"the {edge} path has no line for the input port")
    if MARKS[start["mark"]] != edge:
        raise StaCheckError(f"the {edge} path starts with a {MARKS[start['mark']]} edge")
    if len(found) != 1:
        raise StaCheckError(f"the {edge} path has {len(found)} lines for {sink_pin}")
    return MARKS[found[0]["mark"]], float(found[0]["time"]) - float(start["time"])


def parse_report(text, sink_pin):
    """{edge at the line's input: (edge at the sink, arrival in s)} of the script's report."""
    for line in text.splitlines():
        if line.startswith(("Error", "Warning")):
            raise StaCheckError(f"OpenSTA: {line}")
    sections = _sections(text)
    if "annotation" not in sections:
        raise StaCheckError("the report has no parasitic annotation section")
    _check_annotation(sections["annotation"])
    arrivals = {}
    for edge in EDGES:
        if f"path {edge}" not in sections:
            raise StaCheckError(f"the report has no {edge} path")
        sense, arrival = _arrival(sections[f"path {edge}"], edge, sink_pin)
        arrivals[edge] = (sense, arrival * 1e-9)
    return arrivals


# the ngspice side

def far_level(waves, pair):
    if pair.name not in FAR_LEVELS:
        raise StaCheckError(f"no far-end levels for {pair.name}")
    low, high = (float(waves[level][0]) if isinstance(level, str) else level for level in FAR_LEVELS[pair.name])
    return (low + high) / 2


def bench_edges(waves, pair, load_pf=1.0, copy="l"):
    """{edge at the line's input: (edge at the far end, delay in s)} over the last period of COPY.

    The input crosses half of VDD and the far end the middle of its levels.
    The far end's sense comes from its own level when the input moves, so a
    line that inverts where Liberty says it does not shows up as a swapped edge.
    """
    tbit = pair.bit_time(load_pf)
    time = waves.time
    source, far = waves[f"v({copy}_in)"], waves[f"v({copy}_far)"]
    half = float(waves[f"v({copy}_vout)"][0]) / 2
    middle = far_level(waves, pair)
    bits = benchmark.pattern(benchmark.COPIES[copy])
    edges = {}
    for slot in benchmark.last_period():
        if bits[slot] == bits[slot - 1]:
            raise StaCheckError(f"slot {slot} of copy {copy} has no edge")
        # the source is the complement of the driver's input
        rising = not bits[slot]
        edge = "rise" if rising else "fall"
        start = measure.crossing(time, source, half, rising, slot * tbit - tbit / 4, slot * tbit + tbit / 4)
        if start is None:
            raise StaCheckError(f"the input has no {edge} edge at slot {slot}")
        far_rises = measure.value_at(time, far, start) < middle
        reached = measure.crossing(time, far, middle, far_rises, start, (slot + 1) * tbit)
        if reached is None:
            raise StaCheckError(f"the far end does not cross {middle:.3g} V in slot {slot}")
        edges[edge] = ("rise" if far_rises else "fall", reached - start)
    return edges


def bench_folder_edges(folder, pair, load_pf=1.0):
    waves = measure.read_wrdata(Path(folder) / f"bench_{benchmark.load_tag(load_pf)}.txt")
    return bench_edges(waves, pair, load_pf)


# comparison

@dataclass(frozen=True)
class Row:
    source: str
    sta_edge: str
    sta: float
    spice_edge: str
    spice: float
    limit: float = LIMIT

    @property
    def error(self):
        return (self.sta - self.spice) / self.spice

    @property
    def agrees(self):
        return self.sta_edge == self.spice_edge and abs(self.error) <= self.limit

    def __str__(self):
        return (f"input {self.source}: OpenSTA {self.sta_edge} {self.sta * 1e9:.4f} ns, "
                f"ngspice {self.spice_edge} {self.spice * 1e9:.4f} ns, {self.error * 100:+.1f}%")


def compare(sta, spice, limit=LIMIT):
    """One Row per edge at the line's input; both sides must have both edges."""
    rows = []
    for edge in EDGES:
        if edge not in sta or edge not in spice:
            raise StaCheckError(f"no {edge} edge from {'OpenSTA' if edge not in sta else 'ngspice'}")
        if spice[edge][1] <= 0:
            raise StaCheckError(f"ngspice's {edge} delay is not positive")
        rows.append(Row(edge, sta[edge][0], sta[edge][1], spice[edge][0], spice[edge][1], limit))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenSTA against a benchmark run on the line at one load")
    parser.add_argument("pair", choices=sorted(FAR_LEVELS))
    parser.add_argument("--lib", default=str(ROOT / "lib" / "lowswing_tt.lib"))
    parser.add_argument("--folder", help="a bench run of the pair, such as build/bench/pdiff/tt")
    parser.add_argument("--load", type=float, default=1.0)
    parser.add_argument("--calculator", help="a delay calculator other than OpenSTA's default, such as arnoldi")
    args = parser.parse_args(argv)
    pair = benchmark.BENCHES[args.pair]
    folder = args.folder or ROOT / "build" / "bench" / pair.name / "tt"
    try:
        rows = compare(run_sta(pair, args.lib, args.load, calculator=args.calculator),
                       bench_folder_edges(folder, pair, args.load))
    except (StaCheckError, measure.MeasureError, benchmark.BenchError) as error:
        print(f"stacheck: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"{row}{'' if row.agrees else '  DISAGREES'}")
    return 0 if all(row.agrees for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
