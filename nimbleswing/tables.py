"""Tables and plots of the benchmark for runs/bench/ and the cells' ratings."""

import os
import re
import subprocess
from pathlib import Path

from . import ROOT, bench

HEIGHT_UM = 3.78
# energy at 1.0 pF and tt against sg13g2_buf_4, from the plan's budgets
BUDGET = {"ssdlc": 1 / 3, "pdiff": 1 / 6}
# differences of hand and measured energy past this share are listed
AGREEMENT = 0.10


def commit():
    """Short hash of HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def width_um(cell, pdk_root=None):
    if cell.startswith("sg13g2_"):
        text = bench.kit_file(bench.KIT_LEF, pdk_root).read_text()
        block = re.search(rf"^MACRO {cell}\s*$(.*?)^END {cell}", text, re.MULTILINE | re.DOTALL)
        text = block.group(1) if block else ""
    else:
        text = (ROOT / "lef" / f"{cell}.lef").read_text()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        raise ValueError(f"{cell}: no SIZE in its LEF")
    return float(size.group(1))


def _ns(value):
    return "not received" if value is None else f"{value * 1e9:.3f}"


def _fj(value):
    return f"{value * 1e15:.1f}"


def _ratio(value, reference):
    return "-" if value is None or reference is None else f"{value / reference:.3f}"


def working(result):
    return result.received and result.first_bit and result.swing > 0


def pair_table(pair, corner, results, references, command):
    """Markdown of one pair at one corner, with sg13g2_buf_4 beside every load."""
    areas = {cell: width_um(cell) * HEIGHT_UM for cell in (*pair.cells, bench.REFERENCE)}
    pair_area = sum(areas[cell] for cell in pair.cells)
    rows = [f"# {pair.driver} with {pair.receiver} at {corner}", "",
            f"Made by `{command}` at commit {commit()}. The cells are the netlists that "
            "`signoff extract` writes, between an sg13g2_inv_1 from the kit's SPICE netlist and "
            "an sg13g2_inv_1 with 20 fF, on the review's π3 wire of 300 ohm/mm and 0.23 pF/mm. "
            "sg13g2_buf_4, also extracted, runs on the same wire between the same inverters.", "",
            "## Timing and function", "",
            "| load (pF) | wire (mm) | bit time (ns) | every bit received | first bits received | delay (ns) "
            "| first-bit delay (ns) | buf_4 delay (ns) | delay ratio | swing (V) | buf_4 swing (V) "
            + ("| clock offset (ns) " if pair.clocked else "") + "|",
            "|---" * (11 + pair.clocked) + "|"]
    for result, reference in zip(results, references):
        cells = [f"{result.load_pf:.1f}", f"{bench.wire(result.load_pf * 1e-12)[0]:.2f}",
                 f"{result.tbit * 1e9:.2f}", "yes" if result.received else "no",
                 "yes" if result.first_bit else "no", _ns(result.delay), _ns(result.first_delay),
                 _ns(reference.delay), _ratio(result.delay, reference.delay), f"{result.swing:.3f}",
                 f"{reference.swing:.3f}"]
        if pair.clocked:
            cells.append(_ns(result.offset.get("periodic")))
        rows.append("| " + " | ".join(cells) + " |")

    rows += ["", "## Energy and current", "",
             "| load (pF) | driver (fJ) | receiver (fJ) | pair (fJ) | buf_4 (fJ) | energy ratio "
             "| driver peak (mA) | receiver peak (mA) | buf_4 peak (mA) | driver static (nW) | receiver static (nW) |",
             "|---" * 11 + "|"]
    for result, reference in zip(results, references):
        total = sum(result.energy.values())
        rows.append("| " + " | ".join([
            f"{result.load_pf:.1f}", _fj(result.energy["driver"]), _fj(result.energy["receiver"]), _fj(total),
            _fj(reference.energy["driver"]), _ratio(total, reference.energy["driver"]),
            f"{result.peak['driver'] * 1e3:.3f}", f"{result.peak['receiver'] * 1e3:.3f}",
            f"{reference.peak['driver'] * 1e3:.3f}", f"{result.static['driver'] * 1e9:.2f}",
            f"{result.static['receiver'] * 1e9:.2f}"]) + " |")

    rows += ["", "## Area", "",
             "| cell | width (um) | area (um2) |", "|---|---|---|"]
    for cell in (*pair.cells, bench.REFERENCE):
        rows.append(f"| {cell} | {areas[cell] / HEIGHT_UM:.2f} | {areas[cell]:.2f} |")
    rows += [f"| pair | {pair_area / HEIGHT_UM:.2f} | {pair_area:.2f} |", "",
             f"The pair takes {pair_area / areas[bench.REFERENCE]:.2f} times the area of sg13g2_buf_4.", ""]

    good = [f"{r.load_pf:.1f} pF ({r.tbit * 1e9:.2f} ns bits)" for r in results if working(r)]
    rows += [("The pair works, with every bit received and an open eye, at " + ", ".join(good) + ".")
             if good else "The pair works at no load of this table.", ""]

    at_1p0 = [(r, ref) for r, ref in zip(results, references) if abs(r.load_pf - 1.0) < 1e-9]
    if at_1p0 and pair.name in BUDGET:
        result, reference = at_1p0[0]
        ratio = sum(result.energy.values()) / reference.energy["driver"]
        budget = BUDGET[pair.name]
        verdict = "within" if ratio <= budget else "over"
        rows += [f"At 1.0 pF the pair draws {ratio:.3f} of sg13g2_buf_4's energy, {verdict} the plan's "
                 f"budget of {budget:.3f}" + (" (judged at tt only)." if corner == "tt" else
                                            " (at this corner the ratio is reported only)."), ""]
    rows += _notes(pair, results)
    return "\n".join(rows)


def _notes(pair, results):
    rows = ["## How the figures are taken", "",
            "Each load starts from the DC operating point twice, once with the driver's input low and once "
            "with it high. A lone bit of the other polarity follows after one bit time, then two idle bits, "
            f"then {bench.PERIODS} periods of 1010 at the bit time max(5 ns, 3 Rw Cw). Delay, swing and energy "
            "come from the periodic part. The delay is the worse of rise and fall over the last period "
            "of both starts, from 50% of the first inverter's input to 50% of the last inverter's output. "
            "The first-bit delay is the worse of the lone bits' leading edges. Swing is the far-end eye "
            "over the last two periods, with each bit's level taken at the end of its bit time. Energy is drawn from each cell's own supplies over the last period "
            "of the start with the input low, less its static power (the mean of both DC starts) over the same time. "
            "Peak current is the largest VDD current of the cell over the whole pattern.", ""]
    if pair.clocked:
        rows += [f"CLK reaches {pair.receiver} through an sg13g2_inv_1 on a supply of its own. Its rising edge is "
                 f"placed by a bisection of {bench.BISECT_STEPS} steps at the earliest offset from the data "
                 "edge at which every periodic bit of both starts is captured, and apart for the lone bits. "
                 "The delay therefore holds that offset and clock-to-Q.", ""]
    worst = max(result.repeat for result in results)
    rows += [f"The far-end levels of the last two periods differ by at most {worst * 1e3:.1f} mV over "
             "these loads.", ""]
    return rows


def plot(pair, corner, results, references, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    loads = [result.load_pf for result in results]
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    delays = [result.delay * 1e9 if result.delay is not None else float("nan") for result in results]
    left.plot(loads, delays, "o-", label=f"{pair.driver} + {pair.receiver}")
    left.plot(loads, [r.delay * 1e9 for r in references], "s--", label=bench.REFERENCE)
    left.set_xlabel("wire capacitance (pF)")
    left.set_ylabel("delay (ns)")
    left.legend(fontsize=7)
    right.plot(loads, [sum(r.energy.values()) * 1e15 for r in results], "o-", label="pair")
    right.plot(loads, [r.energy["driver"] * 1e15 for r in results], ".:", label=pair.driver)
    right.plot(loads, [r.energy["receiver"] * 1e15 for r in results], ".:", label=pair.receiver)
    right.plot(loads, [r.energy["driver"] * 1e15 for r in references], "s--", label=bench.REFERENCE)
    right.set_xlabel("wire capacitance (pF)")
    right.set_ylabel("energy per transition (fJ)")
    right.legend(fontsize=7)
    figure.suptitle(f"{pair.name} at {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)


def hand_table(rows, command):
    """rows: (corner, cell, hand, measured) at 1.0 pF."""
    text = ["# Hand energy against measured energy at 1.0 pF", "",
            f"Made by `{command}` at commit {commit()}. The hand energy is the sum of Ctot·Vdd·Vs over the "
            "nets that a cell charges, counted once for each time the net rises in a period. Ctot comes from "
            "ramping that net alone on the extracted netlist, with every other net held at the DC start "
            "where it is low, over 1 ns and 2 ns so that the DC current through the devices drops out. "
            "A driver's output adds the four capacitors of the bench wire, each with the swing of its own node, "
            "and the receiver's input (for sg13g2_buf_4 the load inverter's) with the far end's swing. A "
            "receiver's output adds the load inverter's input. The measured energy is the benchmark's energy "
            "per transition. A difference against less than 1 fJ is not given.", "",
            "| corner | cell | hand (fJ) | measured (fJ) | difference |", "|---|---|---|---|---|"]
    misses = []
    for corner, cell, hand, measured in rows:
        if abs(measured) < 1e-15:
            difference = "-"
            misses.append(f"- {cell} at {corner}: the measured energy is under 1 fJ, so there is no comparison.")
        else:
            share = (hand - measured) / measured
            difference = f"{share * 100:+.1f}%"
            if abs(share) > AGREEMENT:
                misses.append(f"- {cell} at {corner}: the hand figure is {difference} off the measured one.")
        text.append(f"| {corner} | {cell} | {_fj(hand)} | {_fj(measured)} | {difference} |")
    text += ["", "## Misses", "",
             f"Every cell whose two figures differ by more than {AGREEMENT:.0%}, or that draws too little "
             "to compare, is listed here.", ""]
    text += misses or ["None."]
    return "\n".join(text) + "\n"


def rating(pair, by_corner, command, corner="ss"):
    """The loads at which the pair works at CORNER, for the cells' folders."""
    results = by_corner[corner]
    good = [r for r in results if working(r)]
    lines = [f"# Rated region of {pair.driver} with {pair.receiver}", "",
             f"Generated by `{command}` at commit {commit()} from the benchmark at {corner}; do not edit.", ""]
    if good:
        lines.append("The pair has a working eye at " + ", ".join(
            f"{r.load_pf:.1f} pF with {r.tbit * 1e9:.2f} ns bits" for r in good) + ".")
    else:
        lines.append(f"The pair has no working eye at {corner} at any load of the benchmark "
                     f"({', '.join(f'{r.load_pf:.1f}' for r in results)} pF) at the plan's bit times.")
    lines += ["", "| corner | load (pF) | bit time (ns) | swing (V) | every bit received | first bits received |",
              "|---|---|---|---|---|---|"]
    for name, rows in by_corner.items():
        for r in rows:
            lines.append(f"| {name} | {r.load_pf:.1f} | {r.tbit * 1e9:.2f} | {r.swing:.3f} | "
                         f"{'yes' if r.received else 'no'} | {'yes' if r.first_bit else 'no'} |")
    return "\n".join(lines) + "\n"
