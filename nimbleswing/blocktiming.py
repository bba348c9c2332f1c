"""OpenSTA's timing of the routed bus block at tt and ss on its own parasitics (doc/block.rst, "Timing")."""

import argparse
import hashlib
import json
import re
import shutil
import sys
import time
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import ROOT, benchmark, blockcheck, stacheck, tables

SCRIPT = ROOT / "block" / "timing.tcl"
SOURCE_NETLIST = ROOT / "block" / "nimble_bus.v"
NETLIST = ROOT / "build" / "block" / "6_final.v"
SDC = ROOT / "block" / "nimble_bus.sdc"
SPEF = ROOT / "build" / "block" / "check" / "block.spef"
OUT = ROOT / "build" / "block" / "timing"
PENDING = ROOT / "signoff" / "pending"
# VDDL and REF are 0.30 V in the block, so every bit belongs to lowswing; a
# 0.80 V bit of lowswing_clc waits for lsrx_clc_1
CONFIGURATION = "lowswing"
CORNERS = ("tt", "ss")
EDGES = ("rise", "fall")
CHECKS = ("setup", "hold")
DIGITS = 4
# OpenSTA reads, extracts nothing and times 32 paths in seconds
SECONDS = 300
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{process}_{volts}V_{temp}C.lib"
KIT_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}

# What `report_checks -unconstrained` may list: the pattern, the pins as
# doc/block.rst names them, and why
UNCONSTRAINED = (
    (r"(launch|capture|rcv)_\d+/CLK", ("launch_*/CLK", "capture_*/CLK", "rcv_*/CLK"),
     "a clock pin, where a clock path ends; its arrival enters the checks of its cell"),
    (r"(launch|capture)_\d+/Q_N", ("launch_*/Q_N", "capture_*/Q_N"),
     "a kit flop's inverted output, which drives nothing"),
    (r"clkload\d+/X", ("clkload*/X",), "a load cell that CTS hangs on a clock net; its output drives nothing"),
)
# drivers that may lack parasitics: the outputs that drive nothing
UNANNOTATED = UNCONSTRAINED[1:]


class TimingError(RuntimeError):
    """An input or a report that cannot be read, or a run that did not finish."""


# the block's bits

@dataclass(frozen=True)
class Bit:
    index: int
    driver: str
    receiver: str
    driver_input: str
    receiver_input: str
    clocked: bool

    @property
    def pair(self):
        return "PDIFF" if self.clocked else "SSDLC"


def driver_input(cell, pdk_root=None):
    inputs = [port.upper() for port in benchmark.ports(cell, pdk_root)
              if port.upper() not in stacheck.SUPPLIES and port.upper() not in ("X", "Y")]
    if len(inputs) != 1:
        raise TimingError(f"{cell}: expected one input pin, found {inputs}")
    return inputs[0]


def block_bits(netlist=SOURCE_NETLIST, pdk_root=None):
    bits = []
    try:
        masters = blockcheck.read_bits(netlist)
        for index, (driver, receiver) in sorted(masters.items()):
            pins = stacheck.receiver_pins(receiver, pdk_root)
            bits.append(Bit(index, driver, receiver, f"drv_{index}/{driver_input(driver, pdk_root)}",
                            f"rcv_{index}/{pins['data']}", "clock" in pins))
    except (blockcheck.BlockCheckError, stacheck.StaCheckError, benchmark.BenchError) as error:
        raise TimingError(str(error)) from None
    return bits


# the corner's Liberty

def kit_liberty(corner, pdk_root=None):
    """The kit's stdcell Liberty at the corner's process, supply and temperature."""
    if corner["process"] not in KIT_PROCESS:
        raise TimingError(f"corner {corner['name']}: no kit Liberty for process {corner['process']}")
    temp = f"{corner['temp']:g}".replace("-", "m")
    name = KIT_LIBERTY.format(process=KIT_PROCESS[corner["process"]],
                              volts=f"{corner['vdd']:.2f}".replace(".", "p"), temp=temp)
    try:
        return benchmark.kit_file(Path(name), pdk_root)
    except benchmark.BenchError as error:
        raise TimingError(str(error)) from None


def our_liberty(configuration, corner_name, root=ROOT):
    path = root / "signoff" / f"{configuration}.toml"
    if not path.is_file():
        raise TimingError(f"{path}: no such configuration")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    for corner in config.get("corner", []):
        if corner.get("name") == corner_name:
            libraries = [root / library for library in corner.get("lib", [])]
            missing = [str(library) for library in libraries if not library.is_file()]
            if not libraries or missing:
                raise TimingError(f"{path}: corner {corner_name} has no Liberty {' '.join(missing)}")
            return libraries
    raise TimingError(f"{path}: no corner {corner_name}")


# the run

def _tcl_list(items):
    return "{" + " ".join("{" + str(item) + "}" for item in items) + "}"


def script(libraries, netlist, sdc, spef, bits, digits=DIGITS):
    rows = [f"set libraries {_tcl_list(libraries)}",
            f"set netlist {{{netlist}}}",
            f"set sdc {{{sdc}}}",
            f"set spef {{{spef}}}",
            "set bits {" + " ".join(f"{{{bit.index} {bit.driver_input} {bit.receiver_input} "
                                    f"{int(bit.clocked)}}}" for bit in bits) + "}",
            f"set digits {digits}",
            f"source {{{SCRIPT}}}"]
    return "\n".join(rows) + "\n"


def run_sta(libraries, bits, work, netlist=NETLIST, sdc=SDC, spef=SPEF, command="sta", timeout=SECONDS):
    """OpenSTA's output for one corner's LIBRARIES, run in WORK."""
    for path in (*libraries, netlist, sdc, spef, SCRIPT):
        if not Path(path).is_file():
            raise TimingError(f"{path}: missing")
    if shutil.which(command) is None:
        raise TimingError(f"{command} is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.tcl").write_text(script([Path(lib).resolve() for lib in libraries], Path(netlist).resolve(),
                                         Path(sdc).resolve(), Path(spef).resolve(), bits))
    try:
        return stacheck.run_script(work, "run.tcl", command, timeout)
    except stacheck.StaCheckError as error:
        raise TimingError(str(error)) from None


# OpenSTA's report

NUMBER = r"-?\d+\.\d+"
PIN_LINE = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+){{2,3}}{NUMBER})\s+(?P<mark>[\^v])\s+"
                      rf"(?P<pin>\S+)\s+\((?P<cell>[^()]+)\)\s*$")
TEXT_LINE = re.compile(rf"^\s*(?P<numbers>(?:{NUMBER}\s+)*{NUMBER})\s+(?P<text>[a-z][A-Za-z0-9_ ()/]*?)\s*$")
HEADER_LINE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): .*$|^\s*(Cap\s+)?Slew\s+Delay\s+Time\s+"
                         r"Description\s*$|^-+$|^\s*$")
END_LINE = re.compile(r"^(?P<pin>\S+) \((?P<cell>[^()]+)\)\s+(?:INF|-?\d+\.\d+)\s+-?\d+\.\d+\s+\S+ \((?:MET|VIOLATED)\)$")
MARKS = {"^": "rise", "v": "fall"}
KNOWN_WARNINGS = (
    (re.compile(r"net (\S+) not found"), "the SPEF names net {0}, which is not in the netlist"),
    (re.compile(r"module (\S+) not found"), "cell {0} is in no Liberty that was read"),
)


@dataclass
class Stage:
    pin: str
    cell: str
    edge: str
    slew: float
    delay: float
    time: float
    cap: float = None


@dataclass
class TimedPath:
    check: str
    bit: int
    edge: str
    startpoint: str = ""
    endpoint: str = ""
    launch: list = field(default_factory=list)
    capture: list = field(default_factory=list)
    terms: dict = field(default_factory=dict)
    arrival: float = None
    required: float = None
    slack: float = None

    def stage(self, pin):
        found = [stage for stage in self.launch if stage.pin == pin]
        if len(found) != 1:
            raise TimingError(f"the {self.check} path of bit {self.bit} ({self.edge}) has {len(found)} lines "
                              f"for {pin}")
        return found[0]


@dataclass
class Timing:
    corner: str
    worst_setup: float
    worst_hold: float
    unannotated: list
    unconstrained: list
    paths: dict


def sections(text):
    """{name: lines} split at the script's "== NAME" lines."""
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in found:
                raise TimingError(f"the report has two sections {name!r}")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def check_messages(text):
    """Stops at OpenSTA's first warning or error, with the name that it gives."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if not re.match(r"^(Warning|Error)\b", line):
            continue
        for pattern, message in KNOWN_WARNINGS:
            match = pattern.search(line)
            if match:
                raise TimingError(f"{message.format(match.group(1))} ({line.strip()})")
        # check_setup lists the pins of a warning on the indented lines below it
        named = []
        for follower in lines[number + 1:]:
            if not follower.startswith(" ") or not follower.strip():
                break
            named.append(follower.strip())
        raise TimingError(f"OpenSTA: {line.strip()}" + (f" {', '.join(named)}" if named else ""))


def allowed(pin, table):
    return next((reason for pattern, _, reason in table if re.fullmatch(pattern, pin)), None)


def parse_annotation(lines):
    text = "\n".join(lines)
    match = re.search(r"^Found (\d+) unannotated drivers\.\n(.*?)^Found (\d+) partially unannotated drivers\.\n?"
                      r"(.*)\Z", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise TimingError("the report has no parasitic annotation summary")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise TimingError(f"the annotation summary counts {match.group(1)} unannotated drivers and lists {len(pins)}")
    if int(match.group(3)) != 0:
        raise TimingError(f"{match.group(3)} drivers are partly annotated: {' '.join(match.group(4).split())}")
    stray = [pin for pin in pins if allowed(pin, UNANNOTATED) is None]
    if stray:
        raise TimingError(f"no parasitics for {', '.join(stray)}")
    return pins


def parse_unconstrained(lines):
    """The endpoints of the unconstrained group, which always holds the clock pins."""
    pins, headed = [], False
    for line in lines:
        stripped = line.strip()
        if stripped == "max_delay/setup group unconstrained":
            headed = True
            continue
        if not stripped or stripped.startswith("-") or re.match(r"^Required\s+Actual$", stripped) \
                or re.match(r"^Endpoint\s+Delay\s+Delay\s+Slack$", stripped):
            continue
        match = END_LINE.match(stripped)
        if not match:
            raise TimingError(f"cannot read the unconstrained line {stripped!r}")
        pins.append(match["pin"])
    if not headed or not pins:
        raise TimingError("the unconstrained section lists no group of endpoints")
    stray = [pin for pin in pins if allowed(pin, UNCONSTRAINED) is None]
    if stray:
        raise TimingError(f"unconstrained: {', '.join(stray)}")
    return pins


def parse_worst(lines):
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", line.strip())
        if not match or match.group(1) in found:
            raise TimingError(f"cannot read the worst slack line {line.strip()!r}")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"max", "min"}:
        raise TimingError("the report lacks a worst setup or hold slack")
    return found["max"], found["min"]


def parse_path(lines, check, bit, edge):
    path = TimedPath(check, bit, edge)
    part = "launch"
    for line in lines:
        if HEADER_LINE.match(line):
            heading = re.match(r"^(Startpoint|Endpoint): (\S+)", line)
            if heading:
                if getattr(path, heading.group(1).lower()):
                    raise TimingError(f"the {check} section of bit {bit} ({edge}) holds more than one path")
                setattr(path, heading.group(1).lower(), heading.group(2))
            continue
        pin = PIN_LINE.match(line)
        if pin:
            numbers = [float(value) for value in pin["numbers"].split()]
            cap = numbers.pop(0) if len(numbers) == 4 else None
            stage = Stage(pin["pin"], pin["cell"], MARKS[pin["mark"]], *numbers, cap=cap)
            getattr(path, part).append(stage)
            continue
        text = TEXT_LINE.match(line)
        if not text:
            raise TimingError(f"cannot read the {check} path line {line.strip()!r} of bit {bit} ({edge})")
        value = float(text["numbers"].split()[-1])
        label = text["text"]
        # the summary under the dashes repeats both times, the arrival negated
        if label == "data arrival time":
            if path.arrival is None:
                path.arrival = value
            part = "capture"
        elif label == "data required time":
            if path.required is None:
                path.required = value
        elif label in ("slack (MET)", "slack (VIOLATED)"):
            if path.slack is not None:
                raise TimingError(f"the {check} section of bit {bit} ({edge}) holds more than one slack")
            path.slack = value
        else:
            delay = float(text["numbers"].split()[0])
            path.terms.setdefault(f"{part}: {label}", delay)
    if path.slack is None or path.arrival is None or path.required is None or not path.launch:
        raise TimingError(f"no {check} path for bit {bit} ({edge}): {' '.join(' '.join(lines).split())[:200]}")
    return path


def parse(text, bits, corner=""):
    check_messages(text)
    found = sections(text)
    for name in ("annotation", "check_setup", "unconstrained", "worst", "end"):
        if name not in found:
            raise TimingError(f"the report has no {name} section")
    setup_lines = [line for line in found["check_setup"] if line.strip()]
    if setup_lines:
        raise TimingError(f"check_setup: {' | '.join(setup_lines)}")
    worst_setup, worst_hold = parse_worst(found["worst"])
    paths = {}
    for bit in bits:
        for edge in EDGES:
            for check in CHECKS:
                name = f"{check} {bit.index} {edge}"
                if name not in found:
                    raise TimingError(f"the report has no section {name!r}")
                path = parse_path(found[name], check, bit.index, edge)
                if path.stage(bit.driver_input).edge != edge:
                    raise TimingError(f"the {name} path passes {bit.driver_input} on a "
                                      f"{path.stage(bit.driver_input).edge} edge")
                stages(path, bit)
                capture_terms(path)
                paths[(check, bit.index, edge)] = path
    return Timing(corner, worst_setup, worst_hold, parse_annotation(found["annotation"]),
                  parse_unconstrained(found["unconstrained"]), paths)


# stages of a bit's path

STAGES = ("launch clock", "CLK to Q", "to driver", "driver", "bus wire", "receiver", "to capture")


def stages(path, bit):
    """{stage: delay} of the launch side, from the launch flop's clock to the capture point."""
    launch = path.launch
    index = launch.index(path.stage(bit.driver_input))
    if index < 2 or not launch[index - 2].pin.endswith("/CLK"):
        raise TimingError(f"bit {bit.index}: no launch clock pin two lines before {bit.driver_input}")
    ending = 1 if bit.clocked else 3
    if index + 2 + ending != len(launch) or launch[index + 2].pin != bit.receiver_input:
        raise TimingError(f"bit {bit.index}: the path does not run driver, wire, receiver "
                          f"({' '.join(stage.pin for stage in launch[index:])})")
    if not launch[index + 1].pin.startswith(f"drv_{bit.index}/") or (
            not bit.clocked and not launch[index + 3].pin.startswith(f"rcv_{bit.index}/")):
        raise TimingError(f"bit {bit.index}: the path leaves its own driver or receiver "
                          f"({' '.join(stage.pin for stage in launch[index:])})")
    found = {"launch clock": launch[index - 2].time, "CLK to Q": launch[index - 1].delay,
             "to driver": launch[index].delay, "driver": launch[index + 1].delay,
             "bus wire": launch[index + 2].delay}
    if not bit.clocked:
        found["receiver"] = launch[index + 3].delay
        found["to capture"] = launch[index + 4].delay
    return found


def capture_terms(path):
    """(capture clock, setup or hold time) of the required side."""
    clock = [stage for stage in path.capture if stage.pin.endswith("/CLK")]
    if not clock:
        raise TimingError(f"the {path.check} path of bit {path.bit} has no capture clock pin")
    key = f"capture: library {path.check} time"
    if key not in path.terms:
        raise TimingError(f"the {path.check} path of bit {path.bit} has no library {path.check} time")
    return clock[-1].time, path.terms[key]


# misses

def pending_keys(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: missing")
    keys = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            keys.add(fields[0])
    return keys


def miss_key(check, corner, bit):
    return f"nimble:block:{check}:{corner}/bit{bit}"


def misses(timing, bits):
    """{key: (slack, endpoint, edge)} of every bit and check whose worse edge has negative slack."""
    found = {}
    for bit in bits:
        for check in CHECKS:
            worst = min((timing.paths[(check, bit.index, edge)] for edge in EDGES), key=lambda path: path.slack)
            if worst.slack < 0:
                found[miss_key(check, timing.corner, bit.index)] = (worst.slack, worst.launch[-1].pin, worst.edge)
    return found


def unlisted(found, keys, corner):
    """Negative slacks with no pending row, and rows of this corner with nothing failing."""
    problems = [f"{key}: slack {slack:.3f} ns at {endpoint} is not listed in signoff/pending"
                for key, (slack, endpoint, _) in sorted(found.items()) if key not in keys]
    prefix = re.compile(rf"^nimble:block:({'|'.join(CHECKS)}):{re.escape(corner)}/bit\d+$")
    problems += [f"{key}: listed in signoff/pending, but its slack is not negative"
                 for key in sorted(keys) if prefix.match(key) and key not in found]
    return problems


# reports

def _ns(value):
    return "" if value is None else f"{value:.3f}"


def markdown(timing, bits, corner, libraries, period, command, commit):
    kit, *ours = libraries
    lines = [f"# The bus block's timing at {corner['name']}", "",
             f"Made by `{command}` at {commit}.", "",
             f"OpenSTA with the arnoldi delay calculator read {Path(kit).name} from the kit and "
             f"{', '.join(str(Path(lib).relative_to(ROOT)) if Path(lib).is_relative_to(ROOT) else str(lib) for lib in ours)}, "
             "the routed netlist, block/nimble_bus.sdc with the clock propagated, and the SPEF that OpenRCX "
             "writes from the routed block with the platform's rules.", ""]
    if corner["name"] != "tt":
        lines += ["The platform has one nominal OpenRCX rule file, so this corner's timing runs on nominal "
                  f"wiring and not on {corner.get('res', 'its')} resistors and {corner.get('cap', 'its')} "
                  "capacitors.", ""]
    lines += [f"Every bit is a {CONFIGURATION} bit (VDDL and REF at 0.30 V); lowswing_clc has no bit in the block.",
              "", f"Clock period {period:g} ns. Worst setup slack {timing.worst_setup:.3f} ns, worst hold slack "
              f"{timing.worst_hold:.3f} ns.", "",
              "## Setup", "",
              "Each bit's path from the launch flop's clock to the capture point, for each edge at the driver's "
              "input, in ns. The capture point is the kit flop's D behind an SSDLC receiver and the PDIFF "
              "receiver's own D.", "",
              "| bit | pair | edge at driver input | " + " | ".join(STAGES)
              + " | arrival | capture clock | setup time | required | slack |",
              "|" + "---|" * (len(STAGES) + 8)]
    for bit in bits:
        for edge in EDGES:
            path = timing.paths[("setup", bit.index, edge)]
            found = stages(path, bit)
            clock, term = capture_terms(path)
            lines.append(f"| {bit.index} | {bit.pair} | {edge} | "
                         + " | ".join(_ns(found.get(stage)) or "none" for stage in STAGES)
                         + f" | {_ns(path.arrival)} | {_ns(clock)} | {_ns(-term)} | {_ns(path.required)} | "
                         f"{_ns(path.slack)} |")
    lines += ["", "## Hold", "", "The same paths at their shortest, in ns.", "",
              "| bit | pair | edge at driver input | arrival | capture clock | hold time | required | slack |",
              "|---|---|---|---|---|---|---|---|"]
    for bit in bits:
        for edge in EDGES:
            path = timing.paths[("hold", bit.index, edge)]
            clock, term = capture_terms(path)
            lines.append(f"| {bit.index} | {bit.pair} | {edge} | {_ns(path.arrival)} | {_ns(clock)} | {_ns(term)} | "
                         f"{_ns(path.required)} | {_ns(path.slack)} |")
    lines += ["", "## The bus wire", "",
              "Load and slews of each bit's driver and receiver on the setup path (pF and ns).", "",
              "| bit | edge at driver input | driver input slew | driver load | driver output slew "
              "| receiver input edge | receiver input slew |", "|---|---|---|---|---|---|---|"]
    for bit in bits:
        for edge in EDGES:
            path = timing.paths[("setup", bit.index, edge)]
            source = path.stage(bit.driver_input)
            driven = path.launch[path.launch.index(source) + 1]
            sink = path.stage(bit.receiver_input)
            lines.append(f"| {bit.index} | {edge} | {_ns(source.slew)} | {_ns(driven.cap)} | {_ns(driven.slew)} | "
                         f"{sink.edge} | {_ns(sink.slew)} |")
    lines += ["", "## Unconstrained and unannotated pins", "",
              f"`report_checks -unconstrained` listed {len(timing.unconstrained)} endpoints and OpenSTA found "
              f"{len(timing.unannotated)} drivers without parasitics, each of a kind that doc/block.rst lists:", ""]
    for pattern, shown, reason in UNCONSTRAINED:
        count = sum(1 for pin in timing.unconstrained if re.fullmatch(pattern, pin))
        lines.append(f"- {', '.join(f'`{pins}`' for pins in shown)} ({count} unconstrained): {reason}")
    lines += ["", f"Without parasitics: {' '.join(timing.unannotated) or 'none'}.", ""]
    found = misses(timing, bits)
    lines += ["## Misses", ""]
    lines += [f"- `{key}`: {edge} at the driver's input, slack {slack:.3f} ns at {endpoint}"
              for key, (slack, endpoint, edge) in sorted(found.items())] or ["None."]
    return "\n".join(lines).rstrip() + "\n"


def to_json(timing, spef):
    return {"corner": timing.corner, "spef": str(spef), "spef_sha256": digest(spef),
            "worst_setup": timing.worst_setup, "worst_hold": timing.worst_hold,
            "paths": [asdict(path) for path in timing.paths.values()]}


def period(sdc=SDC):
    match = re.search(r"^set\s+clk_period\s+([0-9.]+)\s*$", Path(sdc).read_text(), re.MULTILINE)
    if not match:
        raise TimingError(f"{sdc}: no clk_period")
    return float(match.group(1))


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()


def time_corner(name, out=OUT, command="", commit="", pdk_root=None, spef=SPEF):
    corner = benchmark.corners(CONFIGURATION)[name]
    libraries = [kit_liberty(corner, pdk_root), *our_liberty(CONFIGURATION, name)]
    bits = block_bits(pdk_root=pdk_root)
    work = Path(out) / name
    # the ngspice check reads this file, so a failed run must not leave the last one's
    (work / "timing.json").unlink(missing_ok=True)
    text = run_sta(libraries, bits, work, spef=spef)
    timing = parse(text, bits, name)
    report = markdown(timing, bits, corner, libraries, period(), command, commit)
    (work / "timing.json").write_text(json.dumps(to_json(timing, spef), indent=1))
    return timing, bits, report


def write_report(text, name, out, report=None):
    """NAME in the build folder OUT and, when given, in the short reports' folder REPORT."""
    for folder in (out, report):
        if folder:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / name).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--report", help="a folder for the short reports, runs/block")
    args = parser.parse_args(argv)
    command = " ".join(["python -m nimbleswing.blocktiming"] + list(argv if argv is not None else sys.argv[1:]))
    commit = tables.commit()
    started = time.monotonic()
    problems = []
    try:
        keys = pending_keys()
        for name in args.corners.split(","):
            timing, bits, text = time_corner(name, command=command, commit=commit)
            write_report(text, f"timing_{name}.md", OUT, args.report)
            print(text)
            problems += unlisted(misses(timing, bits), keys, name)
    except TimingError as error:
        print(f"blocktiming: {error}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"blocktiming: {problem}", file=sys.stderr)
    print(f"blocktiming: {time.monotonic() - started:.0f} s")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
