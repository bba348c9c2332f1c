"""Liberty text for the library: the model that characterise.py fills, its writer and a reader
of the tables that the Verilog generator needs."""

import re
from dataclasses import dataclass, field


class LibertyError(RuntimeError):
    pass


# the kit's library-wide thresholds, as sg13g2_stdcell_typ_1p20V_25C.lib states them
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

TEMPLATES = {
    "delay_7x7": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "constraint_4x4": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
    "power_7x7": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "passive_power_7": ("power_lut_template", ("input_transition_time",)),
}


@dataclass
class Table:
    template: str
    index: tuple          # one tuple per variable, in ns and pF
    values: list          # rows over index[0], each over index[1]; one row for a one-variable table

    def shape(self):
        return tuple(len(axis) for axis in self.index)


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict          # cell_rise, rise_transition, ... -> Table
    timing_sense: str = ""


@dataclass
class Power:
    related_pin: str
    rise: Table
    fall: Table


@dataclass
class Pin:
    name: str
    direction: str
    power_pin: str
    ground_pin: str = "VSS"
    function: str = ""
    capacitance: float = 0.0         # pF
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    clock: bool = False
    nextstate_type: str = ""
    max_transition: float = 0.0
    max_capacitance: float = 0.0
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float                      # um2
    pg_pins: dict                    # name -> (voltage name, primary_power or primary_ground)
    pins: list
    leakage: list                    # (when, pW)
    ff: tuple = ()                   # (clocked_on, next_state) of a flip-flop with IQ and IQN

    @property
    def cell_leakage(self):
        return sum(value for _, value in self.leakage) / len(self.leakage)


@dataclass
class Library:
    name: str
    voltage: float
    temperature: float
    voltages: dict                   # voltage_map name -> V
    cells: list
    generator: str = "nimbleswing.characterise"
    comment: str = ""


def _num(value):
    if value != value or value in (float("inf"), float("-inf")):
        raise LibertyError(f"value {value} is not a number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def _axis(values):
    return '"' + ", ".join(_num(value) for value in values) + '"'


def _table(name, table, indent):
    pad = " " * indent
    rows = [f"{pad}{name} ({table.template}) {{"]
    for number, axis in enumerate(table.index, 1):
        rows.append(f"{pad}  index_{number} ({_axis(axis)});")
    if len(table.index) == 1:
        if len(table.values) != 1 or len(table.values[0]) != len(table.index[0]):
            raise LibertyError(f"{name}: {len(table.values[0])} values for {len(table.index[0])} index points")
    elif len(table.values) != len(table.index[0]) or any(len(row) != len(table.index[1]) for row in table.values):
        raise LibertyError(f"{name}: the values do not fill the {table.shape()} index")
    rows.append(f"{pad}  values ( \\")
    lines = [f"{pad}    {_axis(row)}" for row in table.values]
    rows.append(", \\\n".join(lines) + " \\")
    rows.append(f"{pad}  );")
    rows.append(f"{pad}}}")
    return rows


def _pin(pin):
    rows = [f"    pin ({pin.name}) {{", f'      direction : "{pin.direction}";',
            f'      related_power_pin : "{pin.power_pin}";', f'      related_ground_pin : "{pin.ground_pin}";']
    if pin.clock:
        rows.append("      clock : true;")
    if pin.function:
        rows.append(f'      function : "{pin.function}";')
    if pin.nextstate_type:
        rows.append(f'      nextstate_type : "{pin.nextstate_type}";')
    if pin.direction == "input":
        rows += [f"      capacitance : {_num(pin.capacitance)};",
                 f"      rise_capacitance : {_num(pin.rise_capacitance)};",
                 f"      fall_capacitance : {_num(pin.fall_capacitance)};"]
    if pin.max_transition:
        rows.append(f"      max_transition : {_num(pin.max_transition)};")
    if pin.max_capacitance:
        rows.append(f"      max_capacitance : {_num(pin.max_capacitance)};")
    for timing in pin.timings:
        rows += ["      timing () {", f'        related_pin : "{timing.related_pin}";']
        if timing.timing_sense:
            rows.append(f"        timing_sense : {timing.timing_sense};")
        rows.append(f"        timing_type : {timing.timing_type};")
        for name, table in timing.tables.items():
            rows += _table(name, table, 8)
        rows.append("      }")
    for power in pin.powers:
        rows.append("      internal_power () {")
        if power.related_pin:
            rows.append(f'        related_pin : "{power.related_pin}";')
        rows += _table("rise_power", power.rise, 8) + _table("fall_power", power.fall, 8)
        rows.append("      }")
    rows.append("    }")
    return rows


def write(library):
    """The Liberty text of LIBRARY."""
    head = [f"/* generated by {library.generator}: edit the characteriser, not this file */"]
    if library.comment:
        head.append(f"/* {library.comment} */")
    rows = head + [
        f"library ({library.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
    ]
    rows += [f"  {key} : {value};" for key, value in THRESHOLDS.items()]
    rows += ["  nom_process : 1;", f"  nom_temperature : {_num(library.temperature)};",
             f"  nom_voltage : {_num(library.voltage)};"]
    for name, volts in library.voltages.items():
        rows.append(f"  voltage_map ({name}, {_num(volts)});")
    rows += [f"  operating_conditions ({library.name}) {{", "    process : 1;",
             f"    temperature : {_num(library.temperature)};", f"    voltage : {_num(library.voltage)};",
             "  }", f"  default_operating_conditions : {library.name};"]
    for name, (kind, variables) in TEMPLATES.items():
        rows.append(f"  {kind} ({name}) {{")
        for number, variable in enumerate(variables, 1):
            rows.append(f"    variable_{number} : {variable};")
        rows.append("  }")
    for cell in library.cells:
        rows += [f"  cell ({cell.name}) {{", f"    area : {_num(cell.area)};", "    dont_use : true;",
                 f"    cell_leakage_power : {_num(cell.cell_leakage)};"]
        for when, value in cell.leakage:
            rows += ["    leakage_power () {", f"      value : {_num(value)};", f'      when : "{when}";', "    }"]
        for name, (voltage, kind) in cell.pg_pins.items():
            rows += [f"    pg_pin ({name}) {{", f"      voltage_name : {voltage};", f"      pg_type : {kind};", "    }"]
        if cell.ff:
            clocked_on, next_state = cell.ff
            rows += ['    ff (IQ, IQN) {', f'      clocked_on : "{clocked_on}";', f'      next_state : "{next_state}";',
                     "    }"]
        for pin in cell.pins:
            rows += _pin(pin)
        rows.append("  }")
    rows.append("}")
    return "\n".join(rows) + "\n"


# reading back: the Verilog generator and the tests read the tables from the text

_GROUP = re.compile(r"(\w+)\s*\(([^)]*)\)\s*\{")


def parse(text):
    """A nested (kind, name, attributes, children) tree of Liberty TEXT."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL).replace("\\\n", " ")
    root = ("root", "", {}, [])
    stack = [root]
    position = 0
    statement = re.compile(r"\s*(?:(\w+)\s*\(([^)]*)\)\s*\{|(\w+)\s*:\s*([^;]*);|(\w+)\s*\(([^)]*)\)\s*;|(\}))",
                           re.DOTALL)
    while position < len(text):
        if not text[position:].strip():
            break
        match = statement.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"cannot read Liberty near line {line}: {text[position:position + 60]!r}")
        position = match.end()
        if match.group(1):
            group = (match.group(1), match.group(2).strip().strip('"'), {}, [])
            stack[-1][3].append(group)
            stack.append(group)
        elif match.group(3):
            stack[-1][2][match.group(3)] = match.group(4).strip().strip('"')
        elif match.group(5):
            stack[-1][2].setdefault(match.group(5), []).append(match.group(6).strip())
        else:
            if len(stack) == 1:
                raise LibertyError("a closing brace with no group open")
            stack.pop()
    if len(stack) != 1:
        raise LibertyError(f"{len(stack) - 1} groups are not closed")
    return root


def numbers(attribute):
    """The numbers of an index_N or values attribute, as rows."""
    rows = re.findall(r'"([^"]*)"', attribute)
    if not rows:
        raise LibertyError(f"no quoted numbers in {attribute!r}")
    try:
        return [[float(value) for value in row.split(",")] for row in rows]
    except ValueError:
        raise LibertyError(f"a value in {attribute!r} is not a number") from None


def children(group, kind):
    return [child for child in group[3] if child[0] == kind]


def table_values(group):
    """(index rows, value rows) of a table group."""
    attributes = group[2]
    if "values" not in attributes:
        raise LibertyError(f"table {group[0]} has no values")
    index = [numbers(attributes[f"index_{n}"][0])[0] for n in (1, 2) if f"index_{n}" in attributes]
    values = numbers(attributes["values"][0])
    return index, values
