# ---------------------------------------------------------------------------
# libfile.py : strict Liberty reader for kit headers and cells
# ---------------------------------------------------------------------------
import re
from collections import namedtuple
from dataclasses import dataclass, field

from ..discover import model


class LibertyError(Exception):
    pass


def fail(origin, line, message):
    raise LibertyError(f"{origin}:{line}: {message}")


# ---------------------------------------------------------------------------
# Tree
# ---------------------------------------------------------------------------
@dataclass
class Attribute:
    name: str
    value: str
    line: int


@dataclass
class Complex:
    name: str
    values: list
    line: int


@dataclass
class Group:
    name: str
    arguments: list
    origin: str
    line: int
    start: int = 0
    end: int = 0
    end_line: int = 0
    attributes: list = field(default_factory=list)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def label(self):
        return f"{self.name} ({', '.join(self.arguments)})"

    def has(self, name):
        return any(item.name == name for item in self.attributes + self.complex)

    def _one(self, items, name):
        found = [item for item in items if item.name == name]
        if not found:
            fail(self.origin, self.line, f"{self.label} has no attribute '{name}'")
        if len(found) > 1:
            fail(self.origin, found[1].line, f"{self.label} repeats attribute '{name}'")
        return found[0]

    def attribute(self, name):
        return self._one(self.attributes, name).value

    def number(self, name):
        item = self._one(self.attributes, name)
        return _float(item.value, self.origin, item.line, name)

    def complex_values(self, name):
        return self._one(self.complex, name).values

    def numbers(self, name):
        # index and values strings hold comma separated numbers
        item = self._one(self.complex, name)
        numbers = []
        for value in item.values:
            for word in value.split(","):
                numbers.append(_float(word.strip(), self.origin, item.line, name))
        return numbers

    def children(self, name):
        return [group for group in self.groups if group.name == name]

    def child(self, name, argument):
        found = [group for group in self.children(name) if group.arguments == [argument]]
        if not found:
            fail(self.origin, self.line, f"{self.label} has no group {name} ({argument})")
        if len(found) > 1:
            fail(self.origin, found[1].line, f"{self.label} repeats group {name} ({argument})")
        return found[0]


def _float(text, origin, line, name):
    try:
        return float(text)
    except ValueError:
        fail(origin, line, f"'{name}' holds '{text}', which is not a number")


# ---------------------------------------------------------------------------
# Tokens
# ---------------------------------------------------------------------------
Token = namedtuple("Token", "kind value line last_line offset")

_TOKEN = re.compile(r"""
    (?P<blank>[ \t\r\f\n]+)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\[ \t\r]*\n|\\[^\n])*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)

_CONTINUATION = re.compile(r"\\[ \t\r]*\n")


def _stray(text, offset):
    if text.startswith("/*", offset):
        return "comment is never closed"
    if text[offset] == '"':
        return "string is not closed on its line"
    if text[offset] == "\\":
        return "backslash is not at the end of its line"
    return f"unexpected character {text[offset]!r}"


def _tokens(text, origin):
    offset, line = 0, 1
    while offset < len(text):
        match = _TOKEN.match(text, offset)
        if match is None:
            fail(origin, line, _stray(text, offset))
        kind, chunk = match.lastgroup, match.group()
        last_line = line + chunk.count("\n")
        if kind == "string":
            yield Token("string", _CONTINUATION.sub("", chunk[1:-1]), line, last_line, offset)
        elif kind == "word":
            yield Token("word", chunk, line, last_line, offset)
        elif kind == "punct":
            yield Token(chunk, chunk, line, last_line, offset)
        line = last_line
        offset = match.end()


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
class _Parser:
    def __init__(self, text, origin):
        self.text = text
        self.origin = origin
        self.stream = _tokens(text, origin)
        self.line = 1
        self.ahead = None

    def take(self):
        if self.ahead is not None:
            token, self.ahead = self.ahead, None
            return token
        token = next(self.stream, None)
        if token is not None:
            self.line = token.line
        return token

    def end_statement(self, last, name):
        # The kit leaves out a few semicolons at line ends, as OpenSTA allows,
        # so a line break closes a statement too.
        token = self.take()
        if token is not None and token.kind == ";":
            return
        if token is not None and token.line > last.last_line:
            self.ahead = token
            return
        self.unexpected(token, f"';' or a new line after '{name}'")

    def expect(self, kinds, what):
        token = self.take()
        if token is None or token.kind not in kinds:
            self.unexpected(token, what)
        return token

    def unexpected(self, token, what):
        if token is None:
            fail(self.origin, self.line, f"file ends where {what} was expected")
        fail(self.origin, token.line, f"found '{token.value}' where {what} was expected")

    def arguments(self, name):
        values = []
        token = self.take()
        if token is not None and token.kind == ")":
            return values, token
        while True:
            if token is None or token.kind not in ("word", "string"):
                self.unexpected(token, f"an argument of '{name.value}'")
            values.append(token.value)
            token = self.expect((",", ")"), f"',' or ')' in the arguments of '{name.value}'")
            if token.kind == ")":
                return values, token
            token = self.take()

    def open_group(self, name, arguments):
        line_start = self.text.rfind("\n", 0, name.offset) + 1
        start = line_start if not self.text[line_start:name.offset].strip() else name.offset
        return Group(name.value, arguments, self.origin, name.line, start)

    def body(self, group, stop_at=None):
        # returns True when stopped at a stop_at group, leaving the rest unread
        while True:
            token = self.take()
            if token is None:
                fail(self.origin, self.line,
                     f"file ends inside {group.label} opened at line {group.line}")
            if token.kind == "}":
                group.end = token.offset + 1
                group.end_line = token.line
                return False
            if token.kind != "word":
                self.unexpected(token, "an attribute, a group or '}'")
            follow = self.take()
            if follow is not None and follow.kind == ":":
                value = self.expect(("word", "string"), f"a value for '{token.value}'")
                self.end_statement(value, token.value)
                group.attributes.append(Attribute(token.value, value.value, token.line))
            elif follow is not None and follow.kind == "(":
                arguments, close = self.arguments(token)
                opening = self.take()
                if opening is None or opening.kind != "{":
                    self.ahead = opening
                    self.end_statement(close, token.value)
                    group.complex.append(Complex(token.value, arguments, token.line))
                    continue
                if token.value == stop_at:
                    return True
                child = self.open_group(token, arguments)
                self.body(child)
                group.groups.append(child)
            else:
                self.unexpected(follow, f"':' or '(' after '{token.value}'")


def parse(text, origin, stop_at=None):
    parser = _Parser(text, origin)
    name = parser.expect(("word",), "a group name")
    parser.expect(("(",), f"'(' after '{name.value}'")
    arguments, _ = parser.arguments(name)
    parser.expect(("{",), f"'{{' to open {name.value}")
    root = parser.open_group(name, arguments)
    if parser.body(root, stop_at):
        return root
    extra = parser.take()
    if extra is not None:
        fail(origin, extra.line, f"text after the end of {root.label}")
    return root


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------
DELAY_VARIABLES      = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
MPW_VARIABLES        = ("constrained_pin_transition",)


def _variables(template):
    names = []
    for number in (1, 2, 3):
        key = f"variable_{number}"
        if template.has(key):
            names.append(template.attribute(key))
    return tuple(names)


def _template(library, usual_name, variables):
    # the kit's own name wins when more than one template fits the variables
    matches = [template for template in library.children("lu_table_template")
               if _variables(template) == variables]
    if not matches:
        fail(library.origin, library.line,
             f"{library.label} has no lu_table_template on {', '.join(variables)} "
             f"(the kit calls it {usual_name})")
    named = [template for template in matches if template.arguments == [usual_name]]
    if named:
        return named[0]
    if len(matches) > 1:
        fail(library.origin, matches[1].line,
             f"{library.label} has several lu_table_templates on {', '.join(variables)}: "
             + ", ".join(template.arguments[0] for template in matches))
    return matches[0]


def _grid(template, key):
    values = template.numbers(key)
    if not values or any(later <= earlier for earlier, later in zip(values, values[1:])):
        fail(template.origin, template.line, f"{template.label} {key} is not a rising list")
    return values


def _check_conditions(library, conditions, key, nominal):
    value = conditions.number(key)
    if value != nominal:
        fail(conditions.origin, conditions.line,
             f"{conditions.label} {key} {value:g} differs from the library's nom_{key} {nominal:g}")


def header_of(library):
    if library.name != "library" or len(library.arguments) != 1:
        fail(library.origin, library.line, f"expected library (NAME), found {library.label}")

    # units
    load_unit = library.complex_values("capacitive_load_unit")
    if len(load_unit) != 2:
        fail(library.origin, library.line, "capacitive_load_unit needs a number and a unit")
    load_scale = _float(load_unit[0], library.origin, library.line, "capacitive_load_unit")
    if load_unit[1].lower() not in ("ff", "pf"):
        fail(library.origin, library.line, f"capacitive_load_unit unit '{load_unit[1]}' is not ff or pf")

    # operating point
    name = library.attribute("default_operating_conditions")
    conditions = library.child("operating_conditions", name)
    voltage = library.number("nom_voltage")
    temperature = library.number("nom_temperature")
    process = library.number("nom_process")
    _check_conditions(library, conditions, "voltage", voltage)
    _check_conditions(library, conditions, "temperature", temperature)
    _check_conditions(library, conditions, "process", process)

    # templates
    delay = _template(library, "delay_template_7x7", DELAY_VARIABLES)
    constraint = _template(library, "constraint_template_7x7", CONSTRAINT_VARIABLES)
    mpw = _template(library, "mpw_constraint_template_7x7", MPW_VARIABLES)

    return model.Header(
        library=library.arguments[0],
        time_unit=library.attribute("time_unit"),
        capacitance_unit=(load_scale, load_unit[1]),
        voltage_unit=library.attribute("voltage_unit"),
        current_unit=library.attribute("current_unit"),
        leakage_power_unit=library.attribute("leakage_power_unit"),
        pulling_resistance_unit=library.attribute("pulling_resistance_unit"),
        voltage=voltage,
        temperature=temperature,
        process=process,
        operating_conditions=name,
        input_threshold_rise=library.number("input_threshold_pct_rise"),
        input_threshold_fall=library.number("input_threshold_pct_fall"),
        output_threshold_rise=library.number("output_threshold_pct_rise"),
        output_threshold_fall=library.number("output_threshold_pct_fall"),
        slew_lower_rise=library.number("slew_lower_threshold_pct_rise"),
        slew_lower_fall=library.number("slew_lower_threshold_pct_fall"),
        slew_upper_rise=library.number("slew_upper_threshold_pct_rise"),
        slew_upper_fall=library.number("slew_upper_threshold_pct_fall"),
        slew_derate=library.number("slew_derate_from_library"),
        delay_slews=_grid(delay, "index_1"),
        delay_loads=_grid(delay, "index_2"),
        constraint_constrained_slews=_grid(constraint, "index_1"),
        constraint_related_slews=_grid(constraint, "index_2"),
        mpw_slews=_grid(mpw, "index_1"),
        max_transition=library.number("default_max_transition"),
    )


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def _read(path):
    with open(path) as handle:
        return handle.read()


def read_header(path):
    # the header ends where the first cell begins, so the cells are never parsed
    return header_of(parse(_read(path), str(path), stop_at="cell"))


def read_cells(path, names):
    library = parse(_read(path), str(path))
    cells = {}
    for group in library.children("cell"):
        if len(group.arguments) != 1:
            fail(group.origin, group.line, f"expected cell (NAME), found {group.label}")
        if group.arguments[0] in cells:
            fail(group.origin, group.line, f"cell {group.arguments[0]} appears twice")
        cells[group.arguments[0]] = group
    missing = [name for name in names if name not in cells]
    if missing:
        fail(library.origin, library.line, f"{library.label} has no cell {', '.join(missing)}")
    return {name: cells[name] for name in names}


# ---------------------------------------------------------------------------
# statetable rows
# ---------------------------------------------------------------------------
STATETABLE_SECTIONS = ("inputs", "current states", "next states")


def statetable_rows(table, inputs, states, allowed):
    """Rows of a statetable as (inputs, current, next) tuples of entries.

    `allowed` holds the entries a reader takes in each section, because a reader may
    take fewer than Liberty defines.
    """
    if not isinstance(table, str) or not table.strip():
        raise LibertyError("statetable has an empty table")
    widths = (len(inputs), len(states), len(states))
    rows = []
    for number, text in enumerate(table.split(","), start=1):
        flat = " ".join(text.split())
        sections = [tuple(section.split()) for section in text.split(":")]
        if len(sections) != 3:
            raise LibertyError(f"statetable row {number} '{flat}' does not have three sections")
        for section, width, entries, what in zip(sections, widths, allowed, STATETABLE_SECTIONS):
            if len(section) != width:
                raise LibertyError(f"statetable row {number} '{flat}' has {len(section)} {what}, "
                                   f"the table names {width}")
            wrong = [entry for entry in section if entry not in entries]
            if wrong:
                raise LibertyError(f"statetable row {number} '{flat}' holds {', '.join(wrong)} among its {what}")
        rows.append(tuple(sections))
    return rows
