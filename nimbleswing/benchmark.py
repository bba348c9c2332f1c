"""The review's benchmark line: wire, loads, pattern, pairs, bit time and clock edges."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ROOT

# the review's wire
OHM_PER_MM = 300.0
FARAD_PER_MM = 0.23e-12
LOADS_PF = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
LOAD_FF = 20e-15
SHORTEST_BIT = 5e-9

# pattern slots: idle, lone bit, two idle slots, four periods of 1010, a tail
LONE = 1
PERIODIC = 4
PERIODS = 4
SLOTS = PERIODIC + 2 * PERIODS + 1
# both DC starts: the driver's input idles low in copy l and high in copy h
COPIES = {"l": 0, "h": 1}

EDGE = 100e-12
BISECT_STEPS = 7
STEPS_PER_BIT = 100

REFERENCE = "sg13g2_buf_4"
INVERTER = "sg13g2_inv_1"
KIT_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
MODELS = Path("ihp-sg13g2/libs.tech/ngspice")
SUPPLY_PARAMS = {"VDD": "vdd", "VDDL": "vddl", "REF": "vref", "VREFL": "vrefl"}
# The latch nets of the clocked receiver and their level while the driver's
# input idles high. A latch has more than one DC solution, so the DC start
# holds them at the state that matches the idle input.
HOLD = {"lsrx_pdiff_1": {"lq": 1, "lqb": 0}}
# schematics kept outside cells/, by cell name: the sizing loop's candidates
SCHEMATICS = {}

# the study corner beside the two of the locked limits file
STUDY_CORNERS = ({"name": "ss_cold", "process": "ss", "vdd": 1.08, "temp": -40,
                  "params": {"vddl": 0.3, "vref": 0.3, "vrefl": 0.2}},)


class BenchError(RuntimeError):
    pass


class NoConvergence(BenchError):
    """ngspice stopped a transient with "Timestep too small"."""


@dataclass(frozen=True)
class Pair:
    name: str
    driver: str
    receiver: str = ""
    loads: tuple = LOADS_PF
    # (load in pF, bit time in s) where the pair runs slower than bit_time()
    bits: tuple = ()

    def bit_time(self, load_pf):
        for load, tbit in self.bits:
            if abs(load - load_pf) < 1e-9:
                return tbit
        if self.bits:
            raise BenchError(f"{self.name} has no bit time at {load_pf:g} pF")
        return bit_time(load_pf * 1e-12)

    @property
    def clocked(self):
        return self.receiver.startswith("lsrx_pdiff")

    @property
    def cells(self):
        return tuple(cell for cell in (self.driver, self.receiver) if cell)


PAIRS = {
    "ssdlc": Pair("ssdlc", "lsdrv_ssd_2", "lsrx_slc_1"),
    "pdiff": Pair("pdiff", "lsdrv_lv_2", "lsrx_pdiff_1"),
}
# sg13g2_buf_4 alone on the same line between the same inverters
BUF4 = Pair("buf4", REFERENCE)
# The SSDLC pair's rated region: 20 ns of bit per pF of wire and at least
# 10 ns, the bit times at which the DC study and the ss runs leave margin
RATED = {
    "ssdlc_rated": Pair("ssdlc_rated", "lsdrv_ssd_2", "lsrx_slc_1", loads=(0.5, 1.0, 3.0),
                        bits=((0.5, 10e-9), (1.0, 20e-9), (3.0, 60e-9))),
}
DECKS = (*PAIRS.values(), BUF4, *RATED.values())
BENCHES = {pair.name: pair for pair in DECKS}


def wire(cap):
    """Length in mm and resistance in ohm of the review's wire of capacitance CAP (F)."""
    length = cap / FARAD_PER_MM
    return length, OHM_PER_MM * length


def bit_time(cap):
    return max(SHORTEST_BIT, 3 * wire(cap)[1] * cap)


def load_tag(load_pf):
    return f"{load_pf:.1f}".replace(".", "p")


def pattern(idle):
    """The driver's input, one value per slot, for a copy that idles at IDLE."""
    bits = [idle] * SLOTS
    bits[LONE] = 1 - idle
    for slot in range(PERIODIC, PERIODIC + 2 * PERIODS):
        bits[slot] = 1 - idle if (slot - PERIODIC) % 2 == 0 else idle
    return bits


def clock_edges(clocked=True):
    """(slot, offset parameter or fixed fraction of a bit, high time in bits) of each CLK rise."""
    if not clocked:
        return []
    # a short pulse in slot 0 sets the latch to the idle level, then one edge
    # a bit at the same offset from every data edge, as a real clock gives
    return [(0, 0.125, 0.125)] + [(slot, "toff", 0.5) for slot in range(LONE, SLOTS - 1)]


def checks():
    """(name, copy, slot) of each bit that the clock bisection tests: every clocked bit of both copies."""
    clocked = [slot for slot, offset, _ in clock_edges() if offset == "toff"]
    return [(f"c{copy}{slot}", copy, slot) for copy in COPIES for slot in clocked]


# ports

def base(cell):
    """The library cell of a loop candidate named CELL__ID."""
    return cell.split("__")[0]


def schematic(cell):
    return Path(SCHEMATICS.get(cell, ROOT / "cells" / cell / f"{cell}.cdl"))


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BenchError(f"no .subckt {name}")
    return match.group(1).split()


def ports(cell, pdk_root=None):
    if cell.startswith("sg13g2_"):
        return subckt_ports(kit_file(KIT_SPICE, pdk_root).read_text(), cell)
    return subckt_ports(schematic(cell).read_text(), cell)


def inner_nets(cell, pdk_root=None):
    """Nets of a cell's schematic that are not ports, in their order of appearance."""
    if cell.startswith("sg13g2_"):
        text = subckt_text(kit_file(KIT_SPICE, pdk_root).read_text(), cell)
    else:
        text = schematic(cell).read_text()
    own = {port.upper() for port in ports(cell, pdk_root)}
    nets = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "MmXx" and not line.lower().startswith(".subckt"):
            for net in fields[1:4]:
                if net.upper() not in own and net not in nets:
                    nets.append(net)
    return nets


def subckt_text(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no .subckt {name}")
    return match.group(0) + "\n"


def kit_file(relative, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    return path


MODEL_LIBRARY = "cornerMOSlv.lib"


def kit_inputs(pdk_root=None):
    """Every kit file that a bench run reads: the model library and each file
    that it includes, the .spiceinit and each OSDI file that it loads, and the
    stdcell SPICE netlist of the bench inverters."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "")
    found = []
    pending = [kit_file(MODELS / "models" / MODEL_LIBRARY, pdk_root), kit_file(KIT_SPICE, pdk_root)]
    while pending:
        path = pending.pop(0)
        if path in found:
            continue
        found.append(path)
        for name in _included(path.read_text(errors="replace")):
            named = path.parent / name
            if not named.is_file():
                raise BenchError(f"{path} includes {name}, which is missing")
            pending.append(named)
    spiceinit = kit_file(MODELS / ".spiceinit", pdk_root)
    found.append(spiceinit)
    for line in spiceinit.read_text().splitlines():
        fields = line.split(maxsplit=1)
        if len(fields) == 2 and fields[0].lower() == "osdi":
            named = Path(fields[1].strip().strip("'\"").replace("$PDK_ROOT", str(root))
                         .replace("$PDK", "ihp-sg13g2"))
            if not named.is_file():
                raise BenchError(f"{spiceinit} loads {named}, which is missing")
            found.append(named)
    return found


def _included(text):
    """Files named by .include and by .lib FILE SECTION lines; a .lib line with
    one name opens a section and names no file."""
    for line in text.splitlines():
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword in (".include", ".inc") and len(fields) >= 2 or keyword == ".lib" and len(fields) >= 3:
            yield fields[1].strip("'\"")


# charge ramps for the hand energy

RAMP_START = 0.5e-9
RAMP_TIMES = (1e-9, 2e-9)


def subckts(text):
    """{name: (ports, device lines)} of a flat netlist."""
    found, name = {}, None
    for raw in text.splitlines():
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif head == ".ends":
            name = None
        elif name:
            found[name][1].append(fields)
    return found


def devices(body):
    """(kind, nodes, rest) of each device line: four nodes for a MOSFET, two for C and R."""
    for fields in body:
        head = fields[0][0].lower()
        if head in "xm" and len(fields) > 5 and fields[5].lower().startswith("sg13_"):
            yield "mos", fields[1:5], fields[5:]
        elif head in "cr":
            yield head, fields[1:3], fields[3:]
        else:
            raise BenchError(f"cannot read device line {' '.join(fields)}")



@dataclass(frozen=True)
class Ramp:
    cell: str
    net: str
    low: float
    high: float
    held: tuple



# corners

def corners(config="lowswing"):
    with (ROOT / "signoff" / f"{config}.limits.toml").open("rb") as handle:
        locked = tomllib.load(handle)["corner"]
    return {corner["name"]: corner for corner in (*locked, *STUDY_CORNERS)}




def periodic_slots():
    return tuple(range(PERIODIC, PERIODIC + 2 * PERIODS))


def last_period():
    return periodic_slots()[-2:]
