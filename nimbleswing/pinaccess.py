"""Pin access of a cell's LEF in one row between kit cells, by OpenROAD's detailed router."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, proc

SITE = 0.48
ROW = 3.78
# the platform's Metal2 tracks repeat every 0.42 um from the die origin, so
# seven site offsets cover every position of a cell against them
TRACK_PERIOD_SITES = 7
ORIENTATIONS = ("R0", "MX", "MY", "R180")
ROW_PHASES = 4
# a free row above and below the highest and lowest placement
ROWS = 2 * ROW_PHASES + 2
NEIGHBOUR = "sg13g2_inv_1"
NEIGHBOUR_WIDTH = 1.44
# one OpenROAD run reads four LEFs and finds the access points of three cells
RUN_SECONDS = 300

NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.")
NO_PATTERN = re.compile(r"\[WARNING DRT-0087\] No valid pattern for unique instance (\S+), master is (\S+)\.")
ERROR = re.compile(r"\[ERROR (\S+)\] (.*)")
DONE = "PINACCESS DONE"
# stands for every connected pin when no access pattern of the instance is clean
PATTERN = "(pattern)"


class PinAccessError(RuntimeError):
    pass


@dataclass
class Macro:
    name: str
    width: float
    height: float
    signals: tuple


@dataclass
class Result:
    cell: str
    cases: int = 0
    # (instance, pin) -> [(site offset, orientation), ...]
    unreachable: dict = field(default_factory=dict)

    @property
    def passed(self):
        return self.cases > 0 and not self.unreachable


def platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PinAccessError("FLOW_HOME is not set, so the ihp-sg13g2 platform cannot be found")
    folder = Path(home) / "platforms" / "ihp-sg13g2"
    for name in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "make_tracks.tcl"):
        if not (folder / name).is_file():
            raise PinAccessError(f"{folder / name} is missing")
    return folder


def read_macro(lef):
    """The one macro of a cell LEF: name, size and signal pins."""
    lef = Path(lef)
    if not lef.is_file():
        raise PinAccessError(f"{lef}: no such LEF")
    text = lef.read_text()
    macros = re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)
    if len(macros) != 1:
        raise PinAccessError(f"{lef}: expected one complete MACRO, found {len(macros)}")
    name, body = macros[0]
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
    if not size:
        raise PinAccessError(f"{lef}: {name} has no SIZE")
    pins = re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S)
    started = re.findall(r"^\s*PIN\s+(\S+)\s*$", body, re.M)
    if not pins or len(pins) != len(started):
        unended = sorted(set(started) - {pin for pin, _ in pins}) or started
        raise PinAccessError(f"{lef}: {name} has no complete PIN {' '.join(unended)}")
    signals = []
    for pin, pin_body in pins:
        use = re.search(r"^\s*USE\s+(\S+)\s*;", pin_body, re.M)
        if not use:
            raise PinAccessError(f"{lef}: pin {pin} of {name} has no USE")
        if not re.search(r"^\s*PORT\s*$.*?^\s*END\s*$", pin_body, re.M | re.S):
            raise PinAccessError(f"{lef}: pin {pin} of {name} has no PORT")
        if use.group(1) == "SIGNAL":
            signals.append(pin)
    if not signals:
        raise PinAccessError(f"{lef}: {name} has no signal pin")
    kind = re.search(r"^\s*CLASS\s+([^;]*?)\s*;", body, re.M)
    if not kind or kind.group(1) != "CORE":
        raise PinAccessError(f"{lef}: {name} is of CLASS {kind.group(1) if kind else 'none'}, not CORE")
    width, height = float(size.group(1)), float(size.group(2))
    if abs(height - ROW) > 1e-6:
        raise PinAccessError(f"{lef}: {name} is {height} um tall, not one {ROW} um row")
    if abs(width / SITE - round(width / SITE)) > 1e-6:
        raise PinAccessError(f"{lef}: {name} is {width} um wide, not a whole number of sites")
    return Macro(name, width, height, tuple(signals))


def _verilog(macro, connected):
    nets = ["la", "ly", "ra", "ry"] + [f"n_{pin}" for pin in connected]
    ours = ", ".join(f".{pin}(n_{pin})" for pin in connected)
    return "\n".join([
        "module pinaccess ();",
        f"  wire {', '.join(nets)};",
        f"  {NEIGHBOUR} left (.A(la), .Y(ly));",
        f"  {macro.name} dut ({ours});",
        f"  {NEIGHBOUR} right (.A(ra), .Y(ry));",
        "endmodule",
        "",
    ])


def row_of(offset, orientation):
    """Rows alternate R0 and MX from the bottom. The 0.48 um Metal1 and Metal3
    tracks meet every second row at four heights, so the offsets take turns."""
    return 2 * (offset % ROW_PHASES) + (2 if orientation in ("R0", "MY") else 1)


def _script(folder, lef, macro, offset, orientation):
    y = row_of(offset, orientation) * ROW
    x = NEIGHBOUR_WIDTH + offset * SITE
    sites = round((2 * NEIGHBOUR_WIDTH + (TRACK_PERIOD_SITES - 1) * SITE + macro.width) / SITE) + 4
    return "\n".join([
        f"read_lef {folder / 'lef' / 'sg13g2_tech.lef'}",
        f"read_lef {folder / 'lef' / 'sg13g2_stdcell.lef'}",
        f"read_lef {Path(lef).resolve()}",
        "read_verilog pinaccess.v",
        "link_design pinaccess",
        f"initialize_floorplan -site CoreSite -die_area {{0 0 {sites * SITE:.2f} {ROWS * ROW:.2f}}}"
        f" -core_area {{0 0 {sites * SITE:.2f} {ROWS * ROW:.2f}}}",
        f"source {folder / 'make_tracks.tcl'}",
        "proc put {name x y orient} {",
        "  set inst [[ord::get_db_block] findInst $name]",
        "  $inst setOrient $orient",
        "  $inst setLocation [ord::microns_to_dbu $x] [ord::microns_to_dbu $y]",
        "  $inst setPlacementStatus FIRM",
        "}",
        f"put left {x - NEIGHBOUR_WIDTH:.3f} {y:.3f} {orientation}",
        f"put dut {x:.3f} {y:.3f} {orientation}",
        f"put right {x + macro.width:.3f} {y:.3f} {orientation}",
        "set_routing_layers -signal Metal2-Metal5",
        "pin_access",
        f'puts "{DONE}"',
        "",
    ])


def parse_log(text):
    """(instance, pin, master) of the unreachable pin, or None when the run ended clean."""
    found = NO_ACCESS.search(text)
    if found:
        return found.groups()
    # DRT-0085: access points exist, but no set of them is clean together
    if "[ERROR DRT-0085]" in text:
        found = NO_PATTERN.search(text)
        if not found:
            raise PinAccessError("OpenROAD stopped with DRT-0085 and named no instance")
        return found.group(1), PATTERN, found.group(2)
    errors = ERROR.findall(text)
    if errors:
        code, message = errors[0]
        raise PinAccessError(f"OpenROAD stopped with {code}: {message}")
    if DONE not in text.splitlines():
        raise PinAccessError("OpenROAD did not reach the end of its script")
    return None


def run_case(lef, macro, offset, orientation, work, openroad="openroad"):
    """Unreachable pins of one placement: each run that stops on a pin is
    repeated without that pin, so every pin is judged."""
    folder = platform()
    if shutil.which(openroad) is None:
        raise PinAccessError(f"{openroad} is not installed")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    connected = list(macro.signals)
    missed = []
    for _ in range(len(macro.signals) + 1):
        (work / "pinaccess.v").write_text(_verilog(macro, connected))
        (work / "pinaccess.tcl").write_text(_script(folder, lef, macro, offset, orientation))
        try:
            done = proc.run([openroad, "-no_init", "-no_splash", "-exit", "pinaccess.tcl"], cwd=work,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=RUN_SECONDS)
        except subprocess.TimeoutExpired:
            raise PinAccessError(f"{macro.name} at offset {offset} {orientation}: OpenROAD ran past "
                                 f"{RUN_SECONDS} s") from None
        log = done.stdout
        (work / "openroad.log").write_text(log)
        try:
            stopped = parse_log(log)
        except PinAccessError as error:
            raise PinAccessError(f"{macro.name} at offset {offset} {orientation}: {error} "
                                 f"(see {work / 'openroad.log'})") from None
        if stopped is None:
            if done.returncode != 0:
                raise PinAccessError(f"{macro.name} at offset {offset} {orientation}: OpenROAD exit "
                                     f"{done.returncode}")
            return missed
        instance, pin, _ = stopped
        missed.append((instance, pin))
        if instance != "dut" or pin not in connected:
            # a kit neighbour's pin cannot be left out, nor can a whole pattern
            return missed
        connected.remove(pin)
        if not connected:
            return missed
    raise PinAccessError(f"{macro.name} at offset {offset} {orientation}: more stops than pins")


def check(lef, work, jobs=1, offsets=range(TRACK_PERIOD_SITES), orientations=ORIENTATIONS):
    macro = read_macro(lef)
    result = Result(macro.name)
    cases = [(offset, orientation) for orientation in orientations for offset in offsets]

    def one(case):
        offset, orientation = case
        return case, run_case(lef, macro, offset, orientation, Path(work) / f"{offset}_{orientation}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for case, missed in pool.map(one, cases):
            result.cases += 1
            for key in missed:
                result.unreachable.setdefault(key, []).append(case)
    return result


def describe(result):
    if result.cases == 0:
        return [f"{result.cell}: FAIL, no placement was tried"]
    if result.passed:
        return [f"{result.cell}: every signal pin reached at {result.cases} placements"]
    lines = [f"{result.cell}: FAIL"]
    for (instance, pin), cases in sorted(result.unreachable.items()):
        if len(cases) == result.cases:
            where = f"every one of the {result.cases} placements"
        else:
            where = ", ".join(f"{offset * SITE:.2f} um {orientation}" for offset, orientation in cases)
        owner = result.cell if instance == "dut" else f"{NEIGHBOUR} {instance} beside {result.cell}"
        if pin == PATTERN:
            lines.append(f"  DRT-0085 no clean access pattern for {owner} at {where}")
        else:
            lines.append(f"  DRT-0073 no access point for {owner} {pin} at {where}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin access of cell LEFs between kit cells")
    parser.add_argument("lefs", nargs="+", type=Path)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "pinaccess")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    failed = False
    for lef in args.lefs:
        try:
            result = check(lef, args.work / lef.stem, args.jobs)
        except PinAccessError as error:
            print(f"{lef}: FAIL, {error}")
            failed = True
            continue
        print("\n".join(describe(result)))
        failed |= not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
