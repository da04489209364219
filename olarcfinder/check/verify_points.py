# ---------------------------------------------------------------------------
# verify_points.py : point lists and written Liberty values
# ---------------------------------------------------------------------------
import math
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from ..discover import logic
from ..liberty import libfile

PS, FF = 1e-12, 1e-15

# a slew this close to an index value is on it (ps)
ON_INDEX = 1e-6


class VerifyError(Exception):
    pass


# ---------------------------------------------------------------------------
# point list
# ---------------------------------------------------------------------------
FAMILIES = {
    "setup_rising": "setup", "setup_falling": "setup", "hold_rising": "hold", "hold_falling": "hold",
    "recovery_rising": "recovery", "recovery_falling": "recovery",
    "removal_rising": "removal", "removal_falling": "removal",
    "min_pulse_width": "min_pulse_width",
}
TIMING_TYPES = tuple(FAMILIES)


@dataclass
class Point:
    cell: str
    pin: str
    timing_type: str
    table: str
    when: str
    constrained: float
    related: float | None
    where: str
    levels: dict = field(default_factory=dict)

    @property
    def family(self):
        return FAMILIES[self.timing_type]

    @property
    def pulse(self):
        return self.family == "min_pulse_width"

    @property
    def label(self):
        when = f" when {self.when}" if self.when else ""
        sides = "".join(f" {pin}={level}" for pin, level in self.levels.items())
        slews = f"{self.constrained:g}" if self.pulse else f"{self.constrained:g}/{self.related:g}"
        return f"{self.cell} {self.pin} {self.timing_type} {self.table}_constraint{when}{sides} at {slews} ps"


def read_points(path):
    """Points of a list file: cell, pin, timing type, table, when, slews in ps, side levels."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise VerifyError(f"{path}: cannot read the point list ({error.strerror})") from None
    points = []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) not in (7, 8):
            raise VerifyError(f"{where}: expected cell, pin, timing type, table, when, constrained and related "
                              f"slew and optional side levels, found {len(words)} fields")
        cell, pin, timing_type, table, when, constrained, related = words[:7]
        if timing_type not in TIMING_TYPES:
            raise VerifyError(f"{where}: timing type '{timing_type}' has no direct run, "
                              f"only {', '.join(TIMING_TYPES)}")
        if table not in ("rise", "fall"):
            raise VerifyError(f"{where}: table must be rise or fall, found '{table}'")
        pulse = FAMILIES[timing_type] == "min_pulse_width"
        if pulse != (related == "-"):
            raise VerifyError(f"{where}: a pulse width has one slew and '-' for the related slew, "
                              f"every other point two slews")
        try:
            slews = float(constrained), None if pulse else float(related)
        except ValueError:
            raise VerifyError(f"{where}: slews must be numbers in ps, found '{constrained}' and '{related}'") from None
        if min(s for s in slews if s is not None) <= 0:
            raise VerifyError(f"{where}: slews must be positive")
        levels = _levels(words[7], where) if len(words) == 8 else {}
        points.append(Point(cell, pin, timing_type, table, "" if when == "-" else when.replace("&", " * "),
                            slews[0], slews[1], where, levels))
    if not points:
        raise VerifyError(f"{path}: no points")
    return points


def _levels(text, where):
    levels = {}
    for item in text.split(","):
        name, _, level = item.partition("=")
        if not name or level not in ("0", "1"):
            raise VerifyError(f"{where}: side levels are PIN=0 or PIN=1 joined by commas, found '{text}'")
        levels[name] = int(level)
    return levels


# ---------------------------------------------------------------------------
# table lookup
# ---------------------------------------------------------------------------
def interpolate(first_index, second_index, values, first, second):
    """Bilinear value inside the grid; a point outside it is refused, not extrapolated."""
    row = _interval(first_index, first, "index_1")
    column = _interval(second_index, second, "index_2")
    x0, x1 = first_index[row], first_index[row + 1]
    y0, y1 = second_index[column], second_index[column + 1]
    u = (first - x0) / (x1 - x0)
    v = (second - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[row][column] + u * (1 - v) * values[row + 1][column]
            + (1 - u) * v * values[row][column + 1] + u * v * values[row + 1][column + 1])


def interpolate_line(index, values, position):
    """Linear value of a one-index table, refused outside it."""
    at = _interval(index, position, "index_1")
    u = (position - index[at]) / (index[at + 1] - index[at])
    return (1 - u) * values[at] + u * values[at + 1]


def _interval(index, value, name):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise VerifyError(f"{name} must rise through at least two values, found {index}")
    if not index[0] <= value <= index[-1]:
        raise VerifyError(f"{value:g} lies outside {name} ({index[0]:g} to {index[-1]:g})")
    return min(bisect_right(index, value) - 1, len(index) - 2)


# ---------------------------------------------------------------------------
# what the Liberty says
# ---------------------------------------------------------------------------
@dataclass
class Storage:
    """The stored bit of a flop, latch or clock gate, read from its Liberty group.

    `active` is the level after a flop's capturing edge, or the level at which a
    latch or gate is open. `forcing` maps each asynchronous pin to its asserted
    level and the value it stores.
    """
    kind: str
    clock: str
    active: int
    next_state: object
    variables: tuple
    output: str
    output_function: object
    inputs: list
    off_levels: dict = field(default_factory=dict)
    forcing: dict = field(default_factory=dict)

    @property
    def rest(self):
        """Clock level of the clock-in cycle's start: idle for a flop, open for a latch or gate."""
        return 1 - self.active if self.kind == "ff" else self.active

    def stored_from(self, levels):
        return int(self.next_state({pin: bool(level) for pin, level in levels.items()}))

    def advance(self, state, before, after):
        """Stored value after the inputs move from `before` to `after` (one pin at a time)."""
        if self.kind == "ff":
            if before[self.clock] != self.active and after[self.clock] == self.active:
                state = self.stored_from(before)
        elif after[self.clock] == self.active:
            state = self.stored_from(after)
        forced = {value for pin, (level, value) in self.forcing.items() if after[pin] == level}
        if len(forced) > 1:
            raise VerifyError(f"clear and preset are both asserted by {after}")
        return forced.pop() if forced else state

    def output_level(self, state, levels):
        first, second = self.variables
        if state is None:
            raise VerifyError("the output is read before a state was stored")
        values = {pin: bool(level) for pin, level in levels.items()}
        values.update({first: bool(state), second: not state})
        return int(self.output_function(values))


def _parsed(text, where):
    try:
        return logic.parse(text)
    except logic.ExpressionError as error:
        raise VerifyError(f"{where}: cannot read '{text}' ({error})") from None


def _function(text, where):
    return _parsed(text, where)[0]


def _single_literal(text, where):
    name = text.strip().strip('"').strip()
    if name.startswith("!"):
        return name[1:].strip(), 0
    if not name.replace("_", "").isalnum():
        raise VerifyError(f"{where}: '{text}' is not one pin or its inverse")
    return name, 1


def storage_of(cell_group):
    where = f"{cell_group.origin}:{cell_group.line} cell {cell_group.arguments[0]}"
    groups = cell_group.children("ff") + cell_group.children("latch") + cell_group.children("statetable")
    if len(groups) != 1:
        raise VerifyError(f"{where}: expected one ff, latch or statetable group, found {len(groups)}")
    group = groups[0]
    inputs = [pin.arguments[0] for pin in cell_group.children("pin") if pin.attribute("direction") == "input"]
    outputs = [pin for pin in cell_group.children("pin") if pin.attribute("direction") == "output"]
    if len(outputs) != 1:
        raise VerifyError(f"{where}: expected one output pin, found {len(outputs)}")
    output = outputs[0]
    key = "function" if output.has("function") else "state_function"
    output_function = _function(output.attribute(key).strip('"'), where)

    if group.name == "statetable":
        return _gate(group, inputs, output.arguments[0], output_function, where)
    if len(group.arguments) != 2:
        raise VerifyError(f"{where}: {group.label} must name two variables")
    if group.name == "ff":
        clock, active = _single_literal(group.attribute("clocked_on"), where)
        next_state = _function(group.attribute("next_state").strip('"'), where)
    else:
        clock, active = _single_literal(group.attribute("enable"), where)
        next_state = _function(group.attribute("data_in").strip('"'), where)

    # asynchronous pins are held at the level that keeps their expression false
    off_levels, forcing = {}, {}
    for name, value in (("clear", 0), ("preset", 1)):
        if not group.has(name):
            continue
        text = group.attribute(name).strip('"')
        pin, level = _single_literal(text, where)
        if pin not in inputs:
            raise VerifyError(f"{where}: {name} '{text}' is not one input pin or its inverse")
        off_levels[pin] = 1 - level
        forcing[pin] = (level, value)
    return Storage(group.name, clock, active, next_state, tuple(group.arguments), output.arguments[0],
                   output_function, inputs, off_levels, forcing)


def _gate(group, inputs, output, output_function, where):
    """A one-bit statetable, as a clock gate writes it: a latch whose one keeping row names the clock.

    Every other row stores, so the state steps as a latch's does.
    """
    if len(group.arguments) != 2 or len(group.arguments[1].split()) != 1:
        raise VerifyError(f"{where}: {group.label} must name its inputs and one state")
    names = group.arguments[0].split()
    state = group.arguments[1].strip()
    try:
        read = libfile.statetable_rows(group.attribute("table").strip('"'), names, [state],
                                       (("L", "H", "-"), ("L", "H", "-"), ("L", "H", "N")))
    except libfile.LibertyError as error:
        raise VerifyError(f"{where}: {error}") from None
    rows = [(dict(zip(names, inputs_)), following[0]) for inputs_, _, following in read]
    keeping = [inputs_ for inputs_, outcome in rows if outcome == "N"]
    pinned = [{pin: want for pin, want in row.items() if want != "-"} for row in keeping]
    if len(pinned) != 1 or len(pinned[0]) != 1:
        raise VerifyError(f"{where}: expected one statetable row that keeps {state}, set by one pin")
    (clock, closed), = pinned[0].items()
    data = [pin for pin in names if pin != clock]
    open_level = int(closed != "H")

    # the value the latch takes while open, whatever level the clock has now
    def next_state(levels):
        levels = {**levels, clock: bool(open_level)}
        stored = None
        for inputs_, outcome in rows:
            if all(want == "-" or levels[pin] == (want == "H") for pin, want in inputs_.items()):
                stored = outcome
                break
        if stored in (None, "N"):
            raise VerifyError(f"{where}: the statetable stores nothing at {levels}")
        return stored == "H"

    variables = (state, f"{state}_inverse")
    return Storage("gate", clock, open_level, next_state, variables, output, output_function,
                   [pin for pin in inputs if pin == clock or pin in data])


def constraint_value(cell_group, point):
    """The written push-out value at the point's slews, in ps, and the related pin."""
    axes, values, related = written_values(cell_group, point)
    try:
        return interpolate_at(axes, values, point), related
    except VerifyError as error:
        raise VerifyError(f"{point.where}: {point.label}: {error}") from None


def written_values(cell_group, point):
    """Indices, values in rows of index_1 (a list for a pulse width) and related pin of the point's table."""
    timing, table = _written_table(cell_group, point)
    related = timing.attribute("related_pin").strip('"')
    first = table.numbers("index_1")
    flat = table.numbers("values")
    if point.pulse:
        if len(flat) != len(first):
            raise VerifyError(f"{point.where}: {point.label}: {len(flat)} values for an index of {len(first)}")
        return (first,), flat, related
    second = table.numbers("index_2")
    if len(flat) != len(first) * len(second):
        raise VerifyError(f"{point.where}: {point.label}: {len(flat)} values for a {len(first)} by "
                          f"{len(second)} table")
    return (first, second), [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))], related


def interpolate_at(axes, values, point):
    """A table of the point's shape, read at its slews as the written value is."""
    if point.pulse:
        return interpolate_line(axes[0], values, point.constrained)
    return interpolate(axes[0], axes[1], values, point.constrained, point.related)


def value_at(values, position):
    for at in position:
        values = values[at]
    return values


def table_axes(cell_group, point):
    """Indices of the written table of the point, one for a pulse width."""
    _, table = _written_table(cell_group, point)
    return (table.numbers("index_1"),) if point.pulse else (table.numbers("index_1"), table.numbers("index_2"))


def header_axes(header, point):
    """The kit's grid of the point's table family, as the library's header holds it."""
    if point.pulse:
        return (list(header.mpw_slews),)
    return list(header.constraint_constrained_slews), list(header.constraint_related_slews)


def off_index(cell_group, point):
    """Refuses a point whose slew is a value of its written table's own index.

    A table may gain values between the kit's grid points, so a point chosen off the kit's
    grid can still land on one of them, where a direct run checks a searched value and not the
    interpolation between two of them.
    """
    _, table = _written_table(cell_group, point)
    slews = [("pulse", point.constrained)] if point.pulse else \
        [("constrained", point.constrained), ("related", point.related)]
    for number, (name, slew) in enumerate(slews, 1):
        key = f"index_{number}"
        for value in table.numbers(key):
            if math.isclose(slew, value, rel_tol=0, abs_tol=ON_INDEX):
                raise VerifyError(f"{point.where}: {point.label}: the {name} slew {slew:g} ps lies on the value "
                                  f"{value:g} ps of {key} of {table.label} at {table.origin}:{table.line}, and a "
                                  f"direct-run point must lie off every value of its table's own index")


def grid_points(axes, point):
    """Grid positions of the written values that the point's value is made from."""
    rows = _around(axes[0], point.constrained)
    if point.pulse:
        return [(row,) for row in rows]
    return [(row, column) for row in rows for column in _around(axes[1], point.related)]


def _around(index, value):
    at = _interval(index, value, "index")
    if value == index[at]:
        return [at]
    if value == index[at + 1]:
        return [at + 1]
    return [at, at + 1]


def _written_table(cell_group, point):
    where = f"{cell_group.origin}: cell {cell_group.arguments[0]} pin {point.pin}"
    found = []
    for pin in cell_group.children("pin"):
        if pin.arguments != [point.pin]:
            continue
        for timing in pin.children("timing"):
            when = timing.attribute("when").strip('"') if timing.has("when") else ""
            try:
                same = logic.same_when(when, point.when)
            except logic.ExpressionError as error:
                raise VerifyError(f"{where}: cannot compare when '{when}' with '{point.when}' ({error})") from None
            if timing.attribute("timing_type") == point.timing_type and same:
                found += [(timing, table) for table in timing.children(f"{point.table}_constraint")]
    if len(found) != 1:
        raise VerifyError(f"{where}: expected one {point.timing_type} {point.table}_constraint"
                          f"{' when ' + point.when if point.when else ''}, found {len(found)}")
    return found[0]

