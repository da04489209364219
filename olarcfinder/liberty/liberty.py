# ---------------------------------------------------------------------------
# liberty.py : NLDM Liberty writer and per-cell library merge
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import math
import re
import shlex
import sys
from pathlib import Path

import numpy

from . import libfile
from .libfile import LibertyError

DELAY_TABLES      = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")

DELAY_TYPES = {
    "combinational", "combinational_rise", "combinational_fall",
    "rising_edge", "falling_edge", "preset", "clear",
    "three_state_enable", "three_state_disable",
    "three_state_enable_rise", "three_state_enable_fall",
    "three_state_disable_rise", "three_state_disable_fall",
}
CONSTRAINT_TYPES = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
    "non_seq_setup_rising", "non_seq_setup_falling",
    "non_seq_hold_rising", "non_seq_hold_falling",
}
MPW_TYPES = {"min_pulse_width"}

TEMPLATE_VARIABLES = {
    "delay_template":          libfile.DELAY_VARIABLES,
    "constraint_template":     libfile.CONSTRAINT_VARIABLES,
    "mpw_constraint_template": libfile.MPW_VARIABLES,
}

STORAGE_ATTRIBUTES = {
    "ff":         ("clocked_on", "next_state", "clear", "preset",
                   "clear_preset_var1", "clear_preset_var2"),
    "latch":      ("enable", "data_in", "clear", "preset",
                   "clear_preset_var1", "clear_preset_var2"),
    "statetable": ("table",),
}
UNQUOTED_ATTRIBUTES = ("clear_preset_var1", "clear_preset_var2")

# statetable entries by section: inputs, current state, next state
TABLE_ENTRIES = (
    {"L", "H", "-", "L/H", "H/L", "R", "F", "~R", "~F"},
    {"L", "H", "-", "L/H", "H/L"},
    {"L", "H", "-", "L/H", "H/L", "X", "N"},
)

# cell and pin attributes past the fixed ones: value form and, for a pin, its directions
CELL_ATTRIBUTES = {
    "clock_gating_integrated_cell": "word",
}
PIN_ATTRIBUTES = {
    "clock_gate_clock_pin":  ("boolean", ("input",)),
    "clock_gate_enable_pin": ("boolean", ("input",)),
    "clock_gate_test_pin":   ("boolean", ("input",)),
    "clock_gate_out_pin":    ("boolean", ("output",)),
    "state_function":        ("string",  ("output",)),
    "internal_node":         ("string",  ("internal",)),
}
_VALUE_FORMS = {
    "boolean": re.compile(r"true|false"),
    "word":    re.compile(r"[A-Za-z_][A-Za-z0-9_]*"),
    "string":  re.compile(r'[^"\\\n]+'),
}

_TEMPLATE_USE = re.compile(r"\(((delay|constraint|mpw_constraint)_template_(\d+)x(\d+))\)")


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
def _number(value, digits=5, where="value"):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} cannot be written to Liberty")
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def _exact(value):
    return _number(value, 12)


def _row(values, where):
    return ", ".join(_number(value, where=where) for value in values)


def template_name(family, rows, columns):
    # the kit names its one-index mpw template as if it were square
    if family == "mpw_constraint_template":
        columns = rows
    return f"{family}_{rows}x{columns}"


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def _family(arc, key, where):
    if key in DELAY_TABLES and arc.timing_type in DELAY_TYPES:
        return "delay_template"
    if key in CONSTRAINT_TABLES and arc.timing_type in CONSTRAINT_TYPES:
        return "constraint_template"
    if key in CONSTRAINT_TABLES and arc.timing_type in MPW_TYPES:
        return "mpw_constraint_template"
    raise LibertyError(f"{where}: table {key} does not belong to timing_type {arc.timing_type}")


def _shape(table, two_axes, where):
    try:
        index_1 = numpy.asarray(table.index_1, dtype=float)
        index_2 = numpy.asarray(table.index_2, dtype=float)
        values = numpy.asarray(table.values, dtype=float)
    except ValueError as error:
        raise LibertyError(f"{where}: table is not numeric or not rectangular ({error})") from None
    if index_1.ndim != 1 or index_1.size == 0:
        raise LibertyError(f"{where}: index_1 must be a non-empty list")
    if two_axes:
        if index_2.ndim != 1 or index_2.size == 0:
            raise LibertyError(f"{where}: index_2 must be a non-empty list")
        expected = (index_1.size, index_2.size)
    else:
        if index_2.size:
            raise LibertyError(f"{where}: a min_pulse_width table has no index_2")
        expected = (1, index_1.size)
        if values.ndim == 1:
            values = values.reshape(1, -1)
    if values.shape != expected:
        raise LibertyError(f"{where}: values are {values.shape}, the index calls for {expected}")
    return index_1, index_2, values


def _table_lines(key, table, family, where):
    two_axes = family != "mpw_constraint_template"
    index_1, index_2, values = _shape(table, two_axes, where)
    name = template_name(family, index_1.size, index_2.size)
    lines = [f"{key} ({name}) {{",
             f'  index_1 ("{_row(index_1, where)}");']
    if two_axes:
        lines.append(f'  index_2 ("{_row(index_2, where)}");')
    lines.append("  values ( \\")
    for number, row in enumerate(values):
        tail = ", \\" if number < len(values) - 1 else " \\"
        lines.append(f'    "{_row(row, where)}"{tail}')
    lines += ["  );", "}"]
    return lines


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def sdf_condition(when):
    return when.replace("!", "~").replace("*", "&").replace("+", "|")


def _timing_lines(cell, arc):
    where = f"{cell.name} pin {arc.pin} arc from {arc.related_pin} ({arc.timing_type})"
    if not arc.tables:
        raise LibertyError(f"{where}: arc has no tables")
    unknown = sorted(set(arc.tables) - set(DELAY_TABLES + CONSTRAINT_TABLES))
    if unknown:
        raise LibertyError(f"{where}: unknown table {', '.join(unknown)}")

    lines = ["timing () {",
             f'  related_pin : "{arc.related_pin}";',
             f"  timing_type : {arc.timing_type};"]
    if arc.timing_sense:
        lines.append(f"  timing_sense : {arc.timing_sense};")
    if arc.when:
        lines.append(f'  when : "{arc.when}";')
        lines.append(f'  sdf_cond : "{sdf_condition(arc.when)}";')
    for key in DELAY_TABLES + CONSTRAINT_TABLES:
        if key in arc.tables:
            family = _family(arc, key, where)
            lines += ["  " + line for line in
                      _table_lines(key, arc.tables[key], family, f"{where} {key}")]
    lines.append("}")
    return lines


def _attribute_line(key, value, form, where):
    if not isinstance(value, str) or not _VALUE_FORMS[form].fullmatch(value):
        raise LibertyError(f"{where}: {key} '{value}' is not a {form} value")
    return f'{key} : "{value}";' if form == "string" else f"{key} : {value};"


def _pin_attribute_lines(cell, pin):
    where = f"{cell.name} pin {pin.name}"
    lines = []
    for key, value in pin.attributes.items():
        if key not in PIN_ATTRIBUTES:
            raise LibertyError(f"{where}: unknown pin attribute {key}")
        form, directions = PIN_ATTRIBUTES[key]
        if pin.direction not in directions:
            raise LibertyError(f"{where}: {key} belongs on an {' or '.join(directions)} pin, "
                               f"not an {pin.direction} one")
        lines.append("  " + _attribute_line(key, value, form, where))
    return lines


def _internal_pin_lines(cell, pin):
    where = f"{cell.name} pin {pin.name}"
    if "internal_node" not in pin.attributes:
        raise LibertyError(f"{where}: an internal pin needs internal_node")
    if pin.clock or pin.function:
        raise LibertyError(f"{where}: an internal pin takes no clock or function")
    return [f"pin ({pin.name}) {{",
            "  direction : internal;"] + _pin_attribute_lines(cell, pin) + ["}"]


def _pin_lines(cell, pin, header):
    where = f"{cell.name} pin {pin.name}"
    if pin.direction == "internal":
        return _internal_pin_lines(cell, pin)
    lines = [f"pin ({pin.name}) {{",
             f"  direction : {pin.direction};",
             "  related_power_pin : VDD;",
             "  related_ground_pin : VSS;"]
    if pin.clock:
        lines.append("  clock : true;")
    lines += _pin_attribute_lines(cell, pin)

    if pin.direction == "input":
        for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
            value = getattr(pin, key)
            if not value > 0:
                raise LibertyError(f"{where}: {key} is {value}, an input needs a measured value")
        lines += [f"  max_transition : {_exact(header.max_transition)};",
                  f"  capacitance : {_number(pin.capacitance, 6, where)};",
                  f"  rise_capacitance : {_number(pin.rise_capacitance, 6, where)};",
                  f"  fall_capacitance : {_number(pin.fall_capacitance, 6, where)};"]
    elif pin.direction == "output":
        if pin.function and "state_function" in pin.attributes:
            raise LibertyError(f"{where}: an output takes function or state_function, not both")
        if pin.function:
            lines.append(f'  function : "{pin.function}";')
        lines.append(f"  max_capacitance : {_exact(max(header.delay_loads))};")
    else:
        raise LibertyError(f"{where}: direction '{pin.direction}' is not input, output or internal")

    for arc in cell.arcs:
        if arc.pin == pin.name:
            lines += ["  " + line for line in _timing_lines(cell, arc)]
    lines.append("}")
    return lines


def _statetable_rows(cell, inputs, states, table):
    try:
        rows = libfile.statetable_rows(table, inputs, states, TABLE_ENTRIES)
    except LibertyError as error:
        raise LibertyError(f"{cell.name}: {error}") from None
    return [" : ".join(" ".join(section) for section in row) for row in rows]


def _statetable_lines(cell, group):
    variables = group.variables
    if not all(isinstance(names, (tuple, list)) and names for names in variables):
        raise LibertyError(f"{cell.name}: statetable needs input and state names, has {variables}")
    inputs, states = variables
    names = {pin.name for pin in cell.pins}
    missing = [name for name in inputs if name not in names]
    if missing:
        raise LibertyError(f"{cell.name}: statetable input {', '.join(missing)} is not a pin of the cell")
    nodes = {pin.attributes.get("internal_node") for pin in cell.pins if pin.direction == "internal"}
    missing = [name for name in states if name not in nodes]
    if missing:
        raise LibertyError(f"{cell.name}: statetable state {', '.join(missing)} has no internal pin")
    if "table" not in group.attributes:
        raise LibertyError(f"{cell.name}: statetable has no table")

    rows = _statetable_rows(cell, inputs, states, group.attributes["table"])
    lines = [f'statetable ("{" ".join(inputs)}", "{" ".join(states)}") {{']
    for number, row in enumerate(rows):
        start = '  table : "' if number == 0 else " " * 11
        tail = ", \\" if number < len(rows) - 1 else '";'
        lines.append(f"{start}{row}{tail}")
    lines.append("}")
    return lines


def _storage_lines(cell):
    group = cell.group
    if group is None or group.kind not in STORAGE_ATTRIBUTES:
        raise LibertyError(f"{cell.name}: storage group must be ff, latch or statetable, "
                           f"not {group and group.kind}")
    if len(group.variables) != 2:
        raise LibertyError(f"{cell.name}: {group.kind} needs two state variables, has {group.variables}")
    unknown = sorted(set(group.attributes) - set(STORAGE_ATTRIBUTES[group.kind]))
    if unknown:
        raise LibertyError(f"{cell.name}: {group.kind} has no attribute {', '.join(unknown)}")
    if group.kind == "statetable":
        return _statetable_lines(cell, group)

    lines = [f"{group.kind} ({','.join(group.variables)}) {{"]
    for key, value in group.attributes.items():
        quoted = value if key in UNQUOTED_ATTRIBUTES else f'"{value}"'
        lines.append(f"  {key} : {quoted};")
    lines.append("}")
    return lines


def _combinational(cell):
    """True for a cell with no storage: a function on every output and combinational arcs only."""
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    return bool(outputs) and all(pin.function for pin in outputs) \
        and not any(pin.direction == "internal" for pin in cell.pins) \
        and all(arc.timing_type == "combinational" for arc in cell.arcs)


def cell_text(cell, header):
    names = [pin.name for pin in cell.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"{cell.name}: pin names repeat: {', '.join(names)}")
    ports = [pin for pin in cell.pins if pin.direction != "internal"]
    internal = [pin for pin in cell.pins if pin.direction == "internal"]
    port_names = {pin.name for pin in ports}
    for arc in cell.arcs:
        if arc.pin not in port_names or arc.related_pin not in port_names:
            raise LibertyError(f"{cell.name}: arc {arc.related_pin} -> {arc.pin} names a pin the cell lacks")
    if not cell.area > 0:
        raise LibertyError(f"{cell.name}: area is {cell.area}")

    body = [f"area : {_number(cell.area, 6, cell.name)};"]
    for key, value in cell.attributes.items():
        if key not in CELL_ATTRIBUTES:
            raise LibertyError(f"{cell.name}: unknown cell attribute {key}")
        body.append(_attribute_line(key, value, CELL_ATTRIBUTES[key], cell.name))
    body += ["pg_pin (VDD) {",
             '  voltage_name : "VDD";',
             "  pg_type : primary_power;",
             "}",
             "pg_pin (VSS) {",
             '  voltage_name : "VSS";',
             "  pg_type : primary_ground;",
             "}"]
    for pin in ports:
        body += _pin_lines(cell, pin, header)
    if cell.group is not None or not _combinational(cell):
        body += _storage_lines(cell)

    # internal pins after the statetable, as in the kit
    for pin in internal:
        body += _pin_lines(cell, pin, header)

    lines = [f"  cell ({cell.name}) {{"] + ["    " + line for line in body] + ["  }"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------
def _templates_used(header, cell_texts):
    # header templates come first and are always declared, so read_header
    # works on every file this module writes
    grids = {
        "delay_template":          (header.delay_slews, header.delay_loads),
        "constraint_template":     (header.constraint_constrained_slews, header.constraint_related_slews),
        "mpw_constraint_template": (header.mpw_slews, []),
    }
    names = {}
    for family, (index_1, index_2) in grids.items():
        names[template_name(family, len(index_1), len(index_2))] = (family, index_1, index_2)
    extra = set()
    for text in cell_texts:
        for match in _TEMPLATE_USE.finditer(text):
            if match.group(1) not in names:
                extra.add((match.group(1), match.group(2) + "_template"))
    for name, family in sorted(extra):
        names[name] = (family, None, None)
    return names


def _template_lines(name, family, index_1, index_2):
    lines = [f"lu_table_template ({name}) {{"]
    for number, variable in enumerate(TEMPLATE_VARIABLES[family], start=1):
        lines.append(f"  variable_{number} : {variable};")

    # Templates off the header grid are declared without an index, because
    # every table carries its own and OpenSTA needs none in the template.
    if index_1 is not None:
        lines.append(f'  index_1 ("{", ".join(_exact(value) for value in index_1)}");')
        if index_2:
            lines.append(f'  index_2 ("{", ".join(_exact(value) for value in index_2)}");')
    lines.append("}")
    return lines


def library_text(name, header, cell_texts, comment_lines):
    lines = []
    for line in comment_lines:
        if "*/" in line:
            raise LibertyError(f"comment line would close the comment early: {line}")
        lines.append(f"/* {line} */")

    load_scale, load_unit = header.capacitance_unit
    body = [
        "delay_model : table_lookup;",
        f'time_unit : "{header.time_unit}";',
        f'voltage_unit : "{header.voltage_unit}";',
        f'current_unit : "{header.current_unit}";',
        f'leakage_power_unit : "{header.leakage_power_unit}";',
        f'pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f"capacitive_load_unit ({_exact(load_scale)},{load_unit});",
        f"input_threshold_pct_rise : {_exact(header.input_threshold_rise)};",
        f"input_threshold_pct_fall : {_exact(header.input_threshold_fall)};",
        f"output_threshold_pct_rise : {_exact(header.output_threshold_rise)};",
        f"output_threshold_pct_fall : {_exact(header.output_threshold_fall)};",
        f"slew_lower_threshold_pct_rise : {_exact(header.slew_lower_rise)};",
        f"slew_lower_threshold_pct_fall : {_exact(header.slew_lower_fall)};",
        f"slew_upper_threshold_pct_rise : {_exact(header.slew_upper_rise)};",
        f"slew_upper_threshold_pct_fall : {_exact(header.slew_upper_fall)};",
        f"slew_derate_from_library : {_exact(header.slew_derate)};",
        f"nom_process : {_exact(header.process)};",
        f"nom_temperature : {_exact(header.temperature)};",
        f"nom_voltage : {_exact(header.voltage)};",
        f"voltage_map (VDD, {_exact(header.voltage)});",
        "voltage_map (VSS, 0);",
        f"operating_conditions ({header.operating_conditions}) {{",
        f"  process : {_exact(header.process)};",
        f"  temperature : {_exact(header.temperature)};",
        f"  voltage : {_exact(header.voltage)};",
        "}",
        f"default_operating_conditions : {header.operating_conditions};",
        f"default_max_transition : {_exact(header.max_transition)};",
    ]
    for template, (family, index_1, index_2) in _templates_used(header, cell_texts).items():
        body += _template_lines(template, family, index_1, index_2)

    lines.append(f"library ({name}) {{")
    lines += ["  " + line for line in body]
    text = "\n".join(lines) + "\n"
    for cell in cell_texts:
        text += cell if cell.endswith("\n") else cell + "\n"
    return text + "}\n"


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------
def header_differences(first, second):
    return [item.name for item in dataclasses.fields(first)
            if item.name != "library"
            and getattr(first, item.name) != getattr(second, item.name)]


def merge(paths, out_path, name, comment_lines):
    if not paths:
        raise LibertyError(f"{out_path}: no per-cell Liberty files to merge")

    header = first_path = None
    cells = {}
    for path in paths:
        text = Path(path).read_text()
        library = libfile.parse(text, str(path))
        this_header = libfile.header_of(library)
        if header is None:
            header, first_path = this_header, path
        else:
            differences = header_differences(header, this_header)
            if differences:
                raise LibertyError(f"{first_path} and {path} have different headers "
                                   f"({', '.join(differences)})")

        groups = library.children("cell")
        if not groups:
            raise LibertyError(f"{path}:{library.line}: {library.label} has no cell")
        for group in groups:
            if len(group.arguments) != 1:
                raise LibertyError(f"{path}:{group.line}: expected cell (NAME), found {group.label}")
            cell = group.arguments[0]
            if cell in cells:
                raise LibertyError(f"cell {cell} is in both {cells[cell][1]} and {path}:{group.line}")
            cells[cell] = (text[group.start:group.end], f"{path}:{group.line}")

    texts = [cells[cell][0] for cell in sorted(cells)]
    Path(out_path).write_text(library_text(name, header, texts, comment_lines))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.liberty")
    commands = parser.add_subparsers(dest="command", required=True)
    merging = commands.add_parser("merge", help="join per-cell libraries into one")
    merging.add_argument("--name", required=True, help="library name")
    merging.add_argument("-o", "--output", required=True, help="merged Liberty file")
    merging.add_argument("--note", action="append", default=[], help="a comment line for the header")
    merging.add_argument("files", nargs="+", help="per-cell Liberty files")
    arguments = parser.parse_args(argv)

    command = " ".join(shlex.quote(word) for word in ["python3", "-m", "olarcfinder.liberty"] + argv)
    try:
        merge(arguments.files, arguments.output, arguments.name,
              ["Written by olarcfinder"] + arguments.note + [f"Command: {command}"])
    except (LibertyError, OSError) as error:
        print(f"liberty merge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
