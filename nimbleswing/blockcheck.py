"""The bus block's own checks on its routed database (doc/block.rst).

For every bus bit: the routed length from driver pin to receiver pin, the
capacitance that OpenRCX extracts with the platform's rules (at least
0.5 pF), the driver and receiver FIRM where block/floorplan.tcl put them,
nothing but the two cells on the net, and the bit's Metal3 track beside its
neighbours and the grounded shield over the whole run. For every VDDL and
REF pin of our cells: a special wire of its own net touches it and none of
another net does, and each of the two nets has a block pin. The capacitance
of the bit with the least, the one that the 0.5 pF limit bears on, must lie
within 20% of its routed length times the platform's Metal3 capacitance per
um (setRC.tcl); every bit's ratio is reported.

The facts come from nimbleswing/blockfacts.py, run in OpenROAD's Python.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, proc, spef, tables

GEOMETRY = ROOT / "block" / "geometry.tcl"
NETLIST = ROOT / "block" / "nimble_bus.v"
FACTS_SCRIPT = Path(__file__).resolve().parent / "blockfacts.py"
MIN_CAP_PF = 0.5
HAND_TOLERANCE = 0.20
SUPPLIES = ("VDDL", "REF")
# the kit's antenna diode, which the flow's antenna repair may add to a long
# net: neither a repeater nor a resize, so it is listed and not failed
DIODES = ("sg13g2_antennanp",)
GEOMETRY_KEYS = ("core_x0", "core_y0", "core_x1", "core_y1", "row_height", "run_x0", "run_x1",
                 "obst_x0", "obst_x1", "bit_rows", "shield_y", "metal3_pitch", "bus_tracks")
# OpenROAD reads the block, extracts it and writes its SPEF in seconds
FACTS_SECONDS = 600
SET_LINE = re.compile(r"^set\s+(\w+)\s+(-?[0-9.]+|\{[-0-9. ]*\})\s*$")
INSTANCE = re.compile(r"^\s*(\w+)\s+((?:drv|rcv)_(\d+))\s*\((.*)\);\s*$")
SETRC = re.compile(r"^set_layer_rc\s+-layer\s+(\w+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)\s*$")


class BlockCheckError(RuntimeError):
    """An input that cannot be read: a missing or garbled file or tool run."""


@dataclass
class Bit:
    bit: int
    net: str
    driver: str
    receiver: str
    length_um: float = 0.0
    cap_pf: float = 0.0
    track: object = None
    hand_pf: float = 0.0
    diodes: list = field(default_factory=list)
    failures: list = field(default_factory=list)


@dataclass
class Report:
    bits: list
    supply: list
    hand: dict
    failures: list

    @property
    def passed(self):
        return not self.failures

    @property
    def least(self):
        """(net, pF) of the bus net with the least capacitance."""
        bit = min(self.bits, key=lambda bit: bit.cap_pf)
        return bit.net, bit.cap_pf


def read_geometry(path=GEOMETRY):
    path = Path(path)
    if not path.is_file():
        raise BlockCheckError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = SET_LINE.match(text)
        if not match:
            raise BlockCheckError(f"{path}:{number}: not a 'set name number' or 'set name {{numbers}}' line: {text}")
        value = match.group(2)
        if value.startswith("{"):
            values[match.group(1)] = [float(item) for item in value[1:-1].split()]
        else:
            values[match.group(1)] = float(value)
    missing = [key for key in GEOMETRY_KEYS if key not in values]
    if missing:
        raise BlockCheckError(f"{path}: no value for {', '.join(missing)}")
    if not isinstance(values["bit_rows"], list) or len(values["bit_rows"]) != 8:
        raise BlockCheckError(f"{path}: bit_rows must list the rows of the 8 bits")
    return values


def read_bits(path=NETLIST):
    """bit -> (driver master, receiver master) from the block's netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockCheckError(f"{path}: no such file")
    masters = {}
    for line in path.read_text().splitlines():
        match = INSTANCE.match(line)
        if match:
            masters[match.group(2)] = match.group(1)
    bits = {}
    for name in masters:
        if name.startswith("drv_"):
            bit = int(name[4:])
            if f"rcv_{bit}" not in masters:
                raise BlockCheckError(f"{path}: drv_{bit} has no rcv_{bit}")
            bits[bit] = (masters[name], masters[f"rcv_{bit}"])
    if sorted(bits) != list(range(8)):
        raise BlockCheckError(f"{path}: expected drivers drv_0 to drv_7, found {sorted(bits)}")
    return bits


def read_setrc(path):
    """layer -> capacitance in pF/um from the platform's setRC.tcl."""
    path = Path(path)
    if not path.is_file():
        raise BlockCheckError(f"{path}: no such file")
    caps = {}
    for line in path.read_text().splitlines():
        match = SETRC.match(line.strip())
        if match:
            caps[match.group(1)] = float(match.group(3))
    if "Metal3" not in caps:
        raise BlockCheckError(f"{path}: no set_layer_rc line for Metal3")
    return caps


def read_spef(path, nets):
    """net -> total capacitance in pF of each named net's D_NET."""
    path = Path(path)
    if not path.is_file():
        raise BlockCheckError(f"{path}: no such SPEF")
    try:
        found = spef.read(path)
    except spef.SpefError as error:
        raise BlockCheckError(str(error)) from None
    missing = [net for net in nets if net not in found]
    if missing:
        raise BlockCheckError(f"{path}: no D_NET for {', '.join(missing)}")
    return {net: found[net].total * 1e12 for net in nets}


def bus_net(bit):
    return f"bus[{bit}]"


def touches(a, b):
    """Two [layer, x0, y0, x1, y1] boxes on one layer that overlap or abut."""
    return a[0] == b[0] and a[1] <= b[3] and b[1] <= a[3] and a[2] <= b[4] and b[2] <= a[4]


def expected_place(geometry, dbu, bit, inst, is_driver):
    y = round((geometry["core_y0"] + geometry["bit_rows"][bit] * geometry["row_height"]) * dbu)
    if is_driver:
        x = round(geometry["run_x0"] * dbu) - inst["width"]
    else:
        x = round(geometry["run_x1"] * dbu)
    return x, y


def spanning_lines(shapes, x0, x1):
    """The y centres at which collinear Metal3 segments, joined end to end,
    cover x0 to x1."""
    by_centre = {}
    for shape in shapes:
        by_centre.setdefault((shape[2] + shape[4]) / 2, []).append((shape[1], shape[3]))
    centres = []
    for centre, spans in sorted(by_centre.items()):
        reach = None
        for start, end in sorted(spans):
            if reach is None:
                if start > x0:
                    break
                reach = end
            elif start <= reach:
                reach = max(reach, end)
            else:
                break
        if reach is not None and reach >= x1:
            centres.append(centre)
    return centres


def check_bit(facts, geometry, bit, masters, caps):
    dbu = facts["dbu"]
    name = bus_net(bit)
    driver, receiver = f"drv_{bit}", f"rcv_{bit}"
    result = Bit(bit, name, driver, receiver)
    net = facts["nets"].get(name)
    if net is None:
        result.failures.append(f"{name}: no such net in the database")
        return result
    result.length_um = net["length"] / dbu
    result.cap_pf = caps[name]
    if result.cap_pf < MIN_CAP_PF:
        result.failures.append(f"{name}: {result.cap_pf * 1000:.1f} fF, under the {MIN_CAP_PF * 1000:.0f} fF "
                               "at which both pairs are rated")
    if not net["dont_touch"]:
        result.failures.append(f"{name}: not dont_touch")

    # nothing but the driver's output and the receiver's input on the net
    result.diodes = [inst for inst, master, _pin in net["iterms"] if master in DIODES]
    terms = sorted((inst, master) for inst, master, _pin in net["iterms"] if master not in DIODES)
    wanted = sorted([(driver, masters[0]), (receiver, masters[1])])
    if terms != wanted or net["bterms"]:
        found = ", ".join(f"{inst}/{pin} ({master})" for inst, master, pin in net["iterms"])
        found += "".join(f", port {bterm}" for bterm in net["bterms"])
        result.failures.append(f"{name}: expected {driver} ({masters[0]}) and {receiver} ({masters[1]}) "
                               f"alone, found {found or 'nothing'}")

    for inst_name, is_driver in ((driver, True), (receiver, False)):
        inst = facts["insts"].get(inst_name)
        if inst is None:
            result.failures.append(f"{inst_name}: not in the database")
            continue
        want = masters[0] if is_driver else masters[1]
        if inst["master"] != want:
            result.failures.append(f"{inst_name}: {inst['master']}, the netlist has {want}")
        if inst["status"] != "FIRM":
            result.failures.append(f"{inst_name}: placement {inst['status']}, not FIRM")
        if not inst["dont_touch"]:
            result.failures.append(f"{inst_name}: not dont_touch")
        x, y = expected_place(geometry, dbu, bit, inst, is_driver)
        if (inst["x"], inst["y"]) != (x, y):
            result.failures.append(f"{inst_name}: at ({inst['x'] / dbu:.3f}, {inst['y'] / dbu:.3f}) um, "
                                   f"placed at ({x / dbu:.3f}, {y / dbu:.3f})")

    # the bit's track over the run: one Metal3 line from end to end
    x0 = round(geometry["obst_x0"] * dbu)
    x1 = round(geometry["obst_x1"] * dbu)
    inside = [s for s in net["shapes"] if s[1] < x1 and s[3] > x0]
    others = [s for s in inside if s[0] != "Metal3" and s[1] > x0 and s[3] < x1]
    if others:
        result.failures.append(f"{name}: {others[0][0]} inside the run at x {others[0][1] / dbu:.3f} um")
    centres = spanning_lines([s for s in inside if s[0] == "Metal3"], x0, x1)
    if len(centres) != 1:
        result.failures.append(f"{name}: {len(centres)} Metal3 lines span the run, not one")
        return result
    pitch = geometry["metal3_pitch"] * dbu
    offset = (centres[0] - geometry["shield_y"] * dbu) / pitch
    track = round(offset)
    result.track = track
    tracks = int(geometry["bus_tracks"])
    side = range(-tracks, 0) if bit < 4 else range(1, tracks + 1)
    if abs(offset - track) > 1e-6 or track not in side:
        where = "below" if bit < 4 else "above"
        result.failures.append(f"{name}: at {centres[0] / dbu:.3f} um, {offset:+.2f} tracks from the shield, "
                               f"not on one of the {tracks} tracks {where} it")
    return result


def check_shield(facts, geometry):
    dbu = facts["dbu"]
    y = geometry["shield_y"] * dbu
    x0 = round(geometry["obst_x0"] * dbu)
    x1 = round(geometry["obst_x1"] * dbu)
    for shape in facts["special"].get("VSS", []):
        if shape[0] == "Metal3" and shape[1] <= x0 and shape[3] >= x1 and abs((shape[2] + shape[4]) / 2 - y) < 1:
            return []
    return [f"no VSS Metal3 shield at y {geometry['shield_y']:.3f} um over the run"]


def check_supplies(facts):
    """Each VDDL and REF pin touches its own net's special wire and no other's."""
    rows = []
    failures = []
    for supply in SUPPLIES:
        pins = [pin for pin in facts["supply_pins"] if pin["pin"] == supply]
        if not pins:
            failures.append(f"{supply}: no cell pin named {supply} in the database")
        bterms = facts["supply_bterms"].get(supply, [])
        if not any(len(bterm) > 1 for bterm in bterms):
            failures.append(f"{supply}: no block pin")
        for pin in pins:
            label = f"{pin['inst']}/{pin['pin']}"
            own = []
            other = set()
            for net, shapes in facts["special"].items():
                for shape in shapes:
                    if any(touches(shape, pin_shape) for pin_shape in pin["shapes"]):
                        if net == supply:
                            own.append(shape)
                        else:
                            other.add(net)
            problems = []
            if pin["net"] != supply:
                problems.append(f"on net {pin['net']}, not {supply}")
            if not own:
                problems.append(f"touches no special wire of {supply}")
            if other:
                problems.append(f"touches the special wire of {', '.join(sorted(other))}")
            rows.append((label, supply, len(own), sorted(other)))
            failures.extend(f"{label}: {problem}" for problem in problems)
    return rows, failures


def judge(facts, geometry, masters, caps, metal3_cap_pf_per_um):
    """The report of one routed block from its facts, its geometry, the
    netlist's masters per bit and the extracted capacitance of each bus net."""
    if not facts.get("complete"):
        raise BlockCheckError("the facts of the block are incomplete: the OpenROAD run stopped part-way")
    bits = [check_bit(facts, geometry, bit, masters[bit], caps) for bit in range(8)]
    failures = [failure for bit in bits for failure in bit.failures]
    tracks = [bit.track for bit in bits if bit.track is not None]
    if len(set(tracks)) != len(tracks):
        failures.append(f"two bits share a Metal3 track: {tracks}")
    failures.extend(check_shield(facts, geometry))
    supply, supply_failures = check_supplies(facts)
    failures.extend(supply_failures)
    for bit in bits:
        bit.hand_pf = bit.length_um * metal3_cap_pf_per_um
    chosen = min(bits, key=lambda bit: bit.cap_pf)
    hand_pf = chosen.hand_pf
    ratio = chosen.cap_pf / hand_pf if hand_pf > 0 else float("inf")
    hand = {"bit": chosen.bit, "length_um": chosen.length_um, "per_um_pf": metal3_cap_pf_per_um,
            "hand_pf": hand_pf, "extracted_pf": chosen.cap_pf, "ratio": ratio}
    if abs(ratio - 1) > HAND_TOLERANCE:
        failures.append(f"{chosen.net}: {chosen.cap_pf * 1000:.1f} fF extracted against {hand_pf * 1000:.1f} fF "
                        f"from its {chosen.length_um:.1f} um at {metal3_cap_pf_per_um * 1e3:.4f} fF/um, "
                        f"{(ratio - 1) * 100:+.1f}%, beyond {HAND_TOLERANCE * 100:.0f}%")
    return Report(bits, supply, hand, failures)


def gather(odb, folder, rcx, openroad="openroad"):
    """Runs blockfacts.py in OpenROAD on the database; returns the facts and
    the SPEF path, or None for that when rcx is None (no extraction)."""
    odb = Path(odb)
    if not odb.is_file():
        raise BlockCheckError(f"{odb}: no such database")
    if shutil.which(openroad) is None:
        raise BlockCheckError(f"{openroad} is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "facts.json"
    spef = folder / "block.spef"
    for stale in (out, spef):
        stale.unlink(missing_ok=True)
    env = dict(os.environ,
               BLOCKFACTS_ODB=str(odb.resolve()), BLOCKFACTS_OUT=str(out.resolve()),
               BLOCKFACTS_NETS=" ".join(bus_net(bit) for bit in range(8)),
               BLOCKFACTS_PINS=" ".join(SUPPLIES))
    if rcx is not None:
        env.update(BLOCKFACTS_RCX=str(rcx), BLOCKFACTS_SPEF=str(spef.resolve()))
    else:
        spef = None
    try:
        run = proc.run([openroad, "-no_init", "-python", "-exit", str(FACTS_SCRIPT)], timeout=FACTS_SECONDS,
                       capture_output=True, text=True, env=env, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BlockCheckError(f"OpenROAD did not finish the facts of {odb} in {FACTS_SECONDS} s") from None
    (folder / "facts.out").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not out.is_file():
        tail = (run.stdout + run.stderr).strip().splitlines()[-5:]
        raise BlockCheckError(f"OpenROAD could not read the facts of {odb} (exit {run.returncode}): "
                              + " | ".join(tail))
    try:
        facts = json.loads(out.read_text())
    except json.JSONDecodeError as error:
        raise BlockCheckError(f"{out}: not JSON ({error})") from None
    return facts, spef


def markdown(report, command, commit):
    lines = ["# The bus block's run length, wire load and supplies", "",
             f"Made by `{command}` at {commit}.", "",
             "| bit | net | driver | receiver | routed length (um) | OpenRCX C (fF) | length x setRC Metal3 (fF) "
             "| ratio | Metal3 track from the shield | result |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for bit in report.bits:
        track = f"{bit.track:+d}" if bit.track is not None else "none"
        ratio = f"{bit.cap_pf / bit.hand_pf:.3f}" if bit.hand_pf > 0 else "none"
        lines.append(f"| {bit.bit} | {bit.net} | {bit.driver} | {bit.receiver} | {bit.length_um:.1f} | "
                     f"{bit.cap_pf * 1000:.1f} | {bit.hand_pf * 1000:.1f} | {ratio} | {track} | "
                     f"{'met' if not bit.failures else 'FAILED'} |")
    hand = report.hand
    net, least = report.least
    lines += ["", f"Least capacitance: {net}, {least * 1000:.1f} fF (limit {MIN_CAP_PF * 1000:.0f} fF).",
              ""]
    diodes = [f"{bit.net}: {', '.join(bit.diodes)}" for bit in report.bits if bit.diodes]
    lines += [f"Antenna diodes on the bus: {'; '.join(diodes) or 'none'}.", ""]
    lines += [f"Hand figure for the bit with the least capacitance, bit {hand['bit']}: {hand['length_um']:.1f} um x {hand['per_um_pf'] * 1e3:.4f} fF/um "
              f"(setRC.tcl, Metal3) = {hand['hand_pf'] * 1000:.1f} fF; OpenRCX gives {hand['extracted_pf'] * 1000:.1f} fF, "
              f"{(hand['ratio'] - 1) * 100:+.1f}% (limit 20%).", "",
              "| supply pin | net | own special shapes touching | other nets touching |", "|---|---|---|---|"]
    for label, supply, own, other in report.supply:
        lines.append(f"| {label} | {supply} | {own} | {', '.join(other) or 'none'} |")
    lines += ["", "Result: " + ("every check met." if report.passed else "FAILED:"), ""]
    lines += [f"- {failure}" for failure in report.failures]
    return "\n".join(lines).rstrip() + "\n"


def platform_dir():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockCheckError("FLOW_HOME is not set, so the platform's RC figures cannot be found")
    return Path(home) / "platforms" / "ihp-sg13g2"


def run_check(odb, folder, command="", commit=""):
    platform = platform_dir()
    rcx = platform / "rcx_patterns.rules"
    if not rcx.is_file():
        raise BlockCheckError(f"{rcx}: no such rule file")
    geometry = read_geometry()
    masters = read_bits()
    metal3 = read_setrc(platform / "setRC.tcl")["Metal3"]
    facts, spef = gather(odb, folder, rcx)
    caps = read_spef(spef, [bus_net(bit) for bit in range(8)])
    report = judge(facts, geometry, masters, caps, metal3)
    return report, markdown(report, command, commit)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("odb", help="the routed block, build/block/6_final.odb")
    parser.add_argument("--folder", default="build/block/check", help="where the facts and the SPEF go")
    parser.add_argument("--out", help="the markdown report")
    args = parser.parse_args(argv)
    command = "python -m nimbleswing.blockcheck " + " ".join(argv if argv is not None else sys.argv[1:])
    commit = tables.commit()
    try:
        report, text = run_check(args.odb, args.folder, command, commit)
    except BlockCheckError as error:
        print(f"blockcheck: {error}", file=sys.stderr)
        return 2
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    print(text, end="")
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
