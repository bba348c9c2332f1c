"""Verilog models of the cells with a specify block taken from their Liberty tables."""

import argparse
import math
import sys
from decimal import ROUND_CEILING, ROUND_FLOOR, ROUND_HALF_EVEN, Decimal
from pathlib import Path

from . import liberty, views
from .cells import TOPOLOGIES

REFERENCE = "lowswing_tt"
TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
DELAY_TABLES = ("cell_rise", "cell_fall")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")


class VerilogError(RuntimeError):
    pass


def _library(name, text):
    try:
        root = liberty.parse(text)
    except liberty.LibertyError as error:
        raise VerilogError(f"{name}: {error}") from error
    groups = liberty.children(root, "library")
    if len(groups) != 1:
        raise VerilogError(f"{name}: {len(groups)} library groups, expected one")
    return groups[0]


def _cell(name, library, cell):
    found = [group for group in liberty.children(library, "cell") if group[1] == cell]
    if not found:
        raise VerilogError(f"{name}: no cell {cell}")
    if len(found) > 1:
        raise VerilogError(f"{name}: cell {cell} appears {len(found)} times")
    return found[0]


def _timing(name, cell_group, pin, related, timing_type):
    pins = [group for group in liberty.children(cell_group, "pin") if group[1] == pin]
    found = [group for p in pins for group in liberty.children(p, "timing")
             if group[2].get("related_pin") == related and group[2].get("timing_type") == timing_type]
    if len(found) != 1:
        raise VerilogError(f"{name}: {cell_group[1]} has {len(found)} {timing_type} arcs "
                           f"of {pin} from {related}, expected one")
    return found[0]


def _table(name, library, timing, table, arc):
    groups = liberty.children(timing, table)
    if len(groups) != 1:
        raise VerilogError(f"{name}: arc {arc} has {len(groups)} {table} tables, expected one")
    group = groups[0]
    try:
        index, values = liberty.table_values(group)
    except liberty.LibertyError as error:
        raise VerilogError(f"{name}: arc {arc}, {table}: {error}") from error
    if len(index) != 2 or len(values) != len(index[0]) or any(len(row) != len(index[1]) for row in values):
        raise VerilogError(f"{name}: arc {arc}, {table}: the values do not fill a two-variable index")
    if not all(math.isfinite(value) for row in values for value in row):
        raise VerilogError(f"{name}: arc {arc}, {table}: a value is not finite")

    unit = library[2].get("time_unit", "1ns")
    if unit not in TIME_UNITS:
        raise VerilogError(f"{name}: time_unit {unit} is not one we convert")
    scale = TIME_UNITS[unit]
    variables = {}
    for template in library[3]:
        if template[0] == "lu_table_template" and template[1] == group[1]:
            variables = template[2]
    names = [variables.get(f"variable_{n}", f"index_{n}") for n in (1, 2)]
    return index, [[value * scale for value in row] for row in values], names


def _figure(value, low, high):
    """VALUE printed in four significant figures, within [LOW, HIGH]."""
    # Rounding can step out of a narrow intersection, so we round towards it
    # and take more figures only when no four-figure number lies inside.
    if value == 0:
        return "0"
    for digits in range(4, 13):
        for rounding in (ROUND_HALF_EVEN, ROUND_FLOOR, ROUND_CEILING):
            number = Decimal(repr(value))
            number = number.quantize(Decimal(1).scaleb(number.adjusted() - digits + 1), rounding=rounding)
            if low <= float(number) <= high:
                return format(number, "f")
    raise VerilogError(f"no printable number within [{low!r}, {high!r}]")


def _figures(cell, parsed, pin, related, timing_type, tables, arc):
    """The printed figures of TABLES of one arc, and the comment naming their source."""
    names = [name for name, _, _ in parsed]
    reference = names.index(REFERENCE) if REFERENCE in names else 0
    texts = []
    points = []
    notes = []
    for table in tables:
        ranges = []
        for position, (name, library, cell_group) in enumerate(parsed):
            timing = _timing(name, cell_group, pin, related, timing_type)
            index, values, variables = _table(name, library, timing, table, arc)
            flat = [value for row in values for value in row]
            ranges.append((name, min(flat), max(flat)))
            if position == reference:
                row, column = len(index[0]) // 2, len(index[1]) // 2
                middle = values[row][column]
                point = f"{variables[0]} {index[0][row]:g}, {variables[1]} {index[1][column]:g}"

        low = max(low for _, low, _ in ranges)
        high = min(high for _, _, high in ranges)
        if low > high:
            spans = ", ".join(f"{name} [{low:g}, {high:g}]" for name, low, high in ranges)
            raise VerilogError(f"{cell}: arc {arc}, {table}: the ranges have no common value: {spans}")
        value = min(max(middle, low), high)
        texts.append(_figure(value, low, high))
        points.append((table, point))
        if value != middle:
            notes.append(f"{table} clamped from {middle:g} into [{low:g}, {high:g}]")

    if len({point for _, point in points}) == 1:
        where = f"at {points[0][1]}"
    else:
        where = "; ".join(f"{table} at {point}" for table, point in points)
    comment = f"// {arc} from {names[reference]} {where}"
    return texts, "; ".join([comment] + notes)


def module_text(cell, libraries):
    """The Verilog module of CELL, its specify block from LIBRARIES, a list of (name, Liberty text)."""
    if cell not in TOPOLOGIES:
        raise VerilogError(f"{cell}: no topology in nimbleswing.cells")
    if not libraries:
        raise VerilogError(f"{cell}: no Liberty library holds the cell")
    parsed = []
    for name, text in libraries:
        library = _library(name, text)
        parsed.append((name, library, _cell(name, library, cell)))
    topology = TOPOLOGIES[cell]
    (sink,) = topology.outputs
    lines = [f"// generated by nimbleswing.verilog from the Liberty tables of {cell}: "
             "edit the generator, not this file", "`timescale 1ns/1ps"]

    if topology.clock:
        clock = topology.clock
        (data,) = [p for p in topology.inputs if p != clock]
        (rise, fall), delay = _figures(cell, parsed, sink, clock, "rising_edge", DELAY_TABLES,
                                       f"{clock} => {sink}")
        (setup_rise, setup_fall), setup = _figures(cell, parsed, data, clock, "setup_rising",
                                                   CONSTRAINT_TABLES, f"setup of {data}")
        (hold_rise, hold_fall), hold = _figures(cell, parsed, data, clock, "hold_rising",
                                                CONSTRAINT_TABLES, f"hold of {data}")
        declarations = ["  reg notifier;"]
        specify = [
            f"    {delay}",
            f"    (posedge {clock} => ({sink} : {data})) = ({rise}, {fall});",
            f"    {setup}",
            f"    {hold}",
            f"    $setuphold (posedge {clock}, posedge {data}, {setup_rise}, {hold_rise}, notifier);",
            f"    $setuphold (posedge {clock}, negedge {data}, {setup_fall}, {hold_fall}, notifier);",
        ]
    else:
        (source,) = topology.inputs
        # buf passes both edges through, so the arc must be positive unate
        for name, _, cell_group in parsed:
            sense = _timing(name, cell_group, sink, source, "combinational")[2].get("timing_sense", "")
            if sense != "positive_unate":
                raise VerilogError(f"{name}: arc {source} => {sink} of {cell} is {sense or 'without a sense'}, "
                                   "not positive_unate")
        (rise, fall), delay = _figures(cell, parsed, sink, source, "combinational", DELAY_TABLES,
                                       f"{source} => {sink}")
        declarations = []
        specify = [f"    {delay}", f"    ({source} => {sink}) = ({rise}, {fall});"]
    lines += views.module_lines(cell, declarations, specify)
    return "\n".join(lines)


def write(libs, out_dir):
    """OUT_DIR/CELL/CELL.v for every cell of the Liberty files LIBS; returns the paths."""
    libraries = []
    for path in libs:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise VerilogError(f"{path}: {error}") from error
        library = _library(str(path), text)
        libraries.append((library[1], text, [group[1] for group in liberty.children(library, "cell")]))

    # every corner of a configuration must hold the same cells
    families = {}
    for name, _, cells in libraries:
        families.setdefault(name.rpartition("_")[0] or name, []).append((name, set(cells)))
    for family, members in families.items():
        every = set().union(*(cells for _, cells in members))
        for name, cells in members:
            if cells != every:
                raise VerilogError(f"{name}: lacks {sorted(every - cells)}, which other corners of {family} hold")

    # all modules first, so a failure leaves no half-written set
    order = list(dict.fromkeys(cell for _, _, cells in libraries for cell in cells))
    texts = {cell: module_text(cell, [(name, text) for name, text, cells in libraries if cell in cells])
             for cell in order}
    paths = []
    for cell, text in texts.items():
        folder = Path(out_dir) / cell
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{cell}.v"
        path.write_text(text)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog models with specify blocks from Liberty tables")
    parser.add_argument("libs", nargs="+", help="Liberty files")
    parser.add_argument("--out", required=True, help="folder that gets CELL/CELL.v")
    args = parser.parse_args(argv)
    try:
        paths = write(args.libs, args.out)
    except VerilogError as error:
        sys.exit(f"nimbleswing.verilog: {error}")
    for path in paths:
        print(path)


if __name__ == "__main__":
    main()
