# ---------------------------------------------------------------------------
# verify.py : direct runs of written constraint values
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from ..discover import kit, logic, netlist
from ..liberty import libfile
from ..measure import runner

DECK        = Path(__file__).parent / "decks" / "direct.sp"
MARGIN      = 2e-12
MAX_STEP    = 1e-12
POWER_UP    = 50e-12
HOLD_OPEN   = 150e-12
SETTLE      = 300e-12
SETTLE_PER_FF = 15e-12
FAR         = 200e-12
FAR_PULSE   = 300e-12
PS, FF      = 1e-12, 1e-15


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
    timing, table = _written_table(cell_group, point)
    related = timing.attribute("related_pin").strip('"')
    first = table.numbers("index_1")
    flat = table.numbers("values")
    try:
        if point.pulse:
            if len(flat) != len(first):
                raise VerifyError(f"{len(flat)} values for an index of {len(first)}")
            return interpolate_line(first, flat, point.constrained), related
        second = table.numbers("index_2")
        if len(flat) != len(first) * len(second):
            raise VerifyError(f"{len(flat)} values for a {len(first)} by {len(second)} table")
        values = [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))]
        return interpolate(first, second, values, point.constrained, point.related), related
    except VerifyError as error:
        raise VerifyError(f"{point.where}: {point.label}: {error}") from None


def table_axes(cell_group, point):
    """Indices of the written table of the point, one for a pulse width."""
    _, table = _written_table(cell_group, point)
    return (table.numbers("index_1"),) if point.pulse else (table.numbers("index_1"), table.numbers("index_2"))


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


# ---------------------------------------------------------------------------
# what the characterisation report says set each value
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Setter:
    """The load, start and condition of the search that set one written value."""
    load: float
    held: bool
    when: str

    def matches(self, bench):
        if not math.isclose(self.load, bench.load, rel_tol=1e-6) or self.held != bench.held:
            return False
        return all(bench.sides.get(pin, level) == level for pin, level in when_levels(self.when).items())

    @property
    def label(self):
        return f"{self.load:g} fF" + (f" {self.when}" if self.when else "") + (" held" if self.held else "")


def when_levels(text):
    """Pin levels of a product of literals, such as '!D * RESETN'."""
    levels = {}
    for literal in text.split("*") if text else []:
        literal = literal.strip().strip("()").strip()
        name, level = (literal[1:].strip(), 0) if literal.startswith("!") else (literal, 1)
        if not name.replace("_", "").isalnum():
            raise VerifyError(f"'{text}' is not a product of pins and inverted pins")
        levels[name] = level
    return levels


def read_reports(paths):
    """Characterisation reports by full cell name."""
    found = {}
    for path in paths:
        try:
            report = json.loads(Path(path).read_text())
        except OSError as error:
            raise VerifyError(f"{path}: cannot read the report ({error.strerror})") from None
        except ValueError as error:
            raise VerifyError(f"{path}: not a JSON report ({error})") from None
        if not isinstance(report, dict) or not isinstance(report.get("arcs"), list) or "cell" not in report:
            raise VerifyError(f"{path}: a report names its cell and lists its arcs")
        if report["cell"] in found:
            raise VerifyError(f"{path}: a second report of {report['cell']}, after {found[report['cell']][0]}")
        found[report["cell"]] = (path, report)
    return found


def report_table(report, path, point, related):
    """The report's entry for the point's table."""
    where = f"{path}: {point.label}"
    entries = []
    for entry in report["arcs"]:
        if entry.get("internal") or (entry.get("pin"), entry.get("timing_type"), entry.get("related_pin")) != \
                (point.pin, point.timing_type, related):
            continue
        try:
            if logic.same_when(entry.get("when", ""), point.when):
                entries.append(entry)
        except logic.ExpressionError as error:
            raise VerifyError(f"{where}: cannot compare when '{entry.get('when')}' ({error})") from None
    if len(entries) != 1:
        raise VerifyError(f"{where}: expected one such arc in the report, found {len(entries)}")
    table = entries[0].get("tables", {}).get(point.table, {})
    if not all(key in table for key in ("set_by", "setters", "by_load")):
        raise VerifyError(f"{where}: the report names no load and side state that set the "
                          f"{point.table} table; characterise the cell again")
    return table


def setters(table, where, positions):
    """Setters of the written values at the grid positions that the point's value is made from."""
    found = []
    for position in positions:
        entry = table["set_by"]
        try:
            for at in position:
                entry = entry[at]
            entry = table["setters"][entry]
            if entry["start"] not in ("clocked", "held"):
                raise ValueError(entry["start"])
            setter = Setter(float(entry["load"]), entry["start"] == "held", entry["when"])
        except (IndexError, KeyError, TypeError, ValueError):
            raise VerifyError(f"{where}: garbled set_by entry at {position}") from None
        if setter not in found:
            found.append(setter)
    return found


def searched_bounds(table, where, point, axes):
    """The search bound at each searched load, interpolated at the point as the written value is."""
    bounds = {}
    for load, values in table["by_load"].items():
        try:
            if point.pulse:
                bounds[float(load)] = interpolate_line(axes[0], values, point.constrained)
            else:
                bounds[float(load)] = interpolate(axes[0], axes[1], values, point.constrained, point.related)
        except (IndexError, TypeError, ValueError):
            raise VerifyError(f"{where}: garbled by_load table at {load} fF") from None
    return bounds


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------
@dataclass
class Trial:
    """One transient: the edges of every input and what a pass must show."""
    title: str
    edges: dict
    starts: dict
    output: str
    start_level: int
    final_level: int
    check: float
    end: float
    delay_from: tuple = ()
    held: bool = False


def _ramp(level, centre, slew, vdd):
    half = slew / 1.6
    return [(centre - half, level * vdd), (centre + half, (1 - level) * vdd)]


def pwl(pin, start, edges, vdd):
    """Straight ramps, each 10-90 % in its slew, centred on its 50 % time.

    Two ramps that overlap make a triangle that turns where they cross, which is a
    pulse narrower than its own ramps (a runt). A pulse that would not rise above
    the rail is left out.
    """
    points = [(0.0, start * vdd)]
    level = start
    for centre, slew in edges:
        (t0, v0), (t1, v1) = _ramp(level, centre, slew, vdd)
        if t0 <= points[-1][0]:
            if len(points) < 3:
                raise VerifyError(f"{pin}: edge at {centre / PS:.2f} ps overlaps the start")
            (s0, w0), (s1, w1) = points[-2], points[-1]

            # crossing of the two ramps' lines
            first, second = (w1 - w0) / (s1 - s0), (v1 - v0) / (t1 - t0)
            cross = (v0 - w0 + first * s0 - second * t0) / (first - second)
            peak = w0 + first * (cross - s0)
            if (peak - w0) * (w1 - w0) <= 0:
                points.pop()
                level = 1 - level
                continue
            points[-1] = (cross, peak)
            points.append((t1, v1))
        else:
            points += [(t0, v0), (t1, v1)]
        level = 1 - level
    return f"v{pin.lower()} {pin} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def _edge_name(level):
    return "rise" if level else "fall"


def _loading(storage, point, pin, clock, pre):
    """Levels that the clock-in cycle runs with."""
    family = point.family
    if family in ("recovery", "removal") or (storage.kind == "ff" and family == "setup") \
            or storage.kind != "ff" and family in ("setup", "hold"):
        return dict(pre)
    if family == "hold":
        return {**pre, pin: 1 - pre[pin]}

    # a pulse must store the value other than the one it leaves
    target = storage.stored_from(pre) if pin == clock else storage.forcing[pin][1]
    data = [p for p in storage.inputs if p != clock and p not in storage.forcing]
    ordered = sorted(product((0, 1), repeat=len(data)),
                     key=lambda vector: sum(v != pre[p] for p, v in zip(data, vector)))
    for vector in ordered:
        loaded = {**pre, **dict(zip(data, vector))}
        if storage.stored_from(loaded) != target:
            return loaded
    raise VerifyError(f"{point.label}: no data level stores the value that the pulse does not")


def trial(storage, point, clock, offset, sides, vdd, held=False, settle=SETTLE, quiet=HOLD_OPEN):
    """Stimulus of one direct run at `offset` ps, positive on the passing side.

    The state is clocked in from power-up by one cycle of the clock out of its resting
    level and back, with the data at the loading levels. The clock then takes its level
    before the measured edges, the other pins follow, and the measured edges come last.
    A held run of recovery or removal has no cycle: every input sits at its level before
    the measured edges from the operating point on, the asserted pin forcing the state.
    What a pass shows comes from stepping the Liberty's own state through the same edges.
    """
    pin, family = point.pin, point.family
    rslew = (point.constrained if point.pulse else point.related) * PS
    cslew = point.constrained * PS
    rising = point.table == "rise"

    # levels before the measured edges
    pre = dict(sides)
    if point.pulse:
        pre[pin] = 0 if rising else 1
        if pin in storage.forcing and storage.forcing[pin][0] != 1 - pre[pin]:
            raise VerifyError(f"{point.label}: the {point.table} table of {pin} does not assert it")
        if pin == clock and storage.kind != "ff" and pre[pin] == storage.active:
            raise VerifyError(f"{point.label}: the pulse of a {storage.kind} must open it")
    else:
        edge_level = int(point.timing_type.endswith("rising"))
        capturing = storage.active if storage.kind == "ff" else 1 - storage.active
        if edge_level != capturing:
            raise VerifyError(f"{point.label}: a {storage.kind} clocked on "
                              f"{_edge_name(capturing)} edges of {clock} has no {point.timing_type} arc")
        pre[clock] = 1 - edge_level
        pre[pin] = 0 if rising else 1
        if family in ("recovery", "removal"):
            if pin not in storage.forcing or storage.forcing[pin][0] != pre[pin]:
                raise VerifyError(f"{point.label}: {pin} is not released by a {point.table} edge")
    loading = _loading(storage, point, pin, clock, pre)
    if held and family not in ("recovery", "removal"):
        raise VerifyError(f"{point.label}: only recovery and removal start held")

    # clock-in cycle and the moves to the levels before the measured edges
    starts = dict(pre) if held else {**loading, clock: storage.rest}
    edges = {p: [] for p in starts}
    ready = POWER_UP
    if not held:
        first = POWER_UP + rslew / 1.6
        second = first + rslew / 0.8 + HOLD_OPEN
        edges[clock] += [(first, rslew), (second, rslew)]
        ready = second + rslew / 1.6 + HOLD_OPEN / 3
        if pre[clock] != storage.rest:
            edges[clock].append((ready + rslew / 1.6, rslew))
            ready += rslew / 0.8 + HOLD_OPEN / 3
        moved = [p for p in pre if p != clock and pre[p] != loading[p]]
        for p in moved:
            edges[p].append((ready + cslew / 1.6, cslew))
        if moved:
            ready += cslew / 0.8
    ready += quiet

    # measured edges, offset between 50 % points
    if point.pulse:
        ramp = rslew / 0.8
        opening = ready + ramp / 2 + 1 * PS
        measured = [(opening, pin, rslew), (opening + offset * PS, pin, rslew)]
    else:
        ramps = rslew / 1.6 + cslew / 1.6
        sign = -1 if family in ("setup", "recovery") else +1
        clock_time = ready + ramps + max(0.0, -sign * offset * PS) + 1 * PS
        measured = [(clock_time, clock, rslew), (clock_time + sign * offset * PS, pin, cslew)]
    for centre, p, slew in measured:
        edges[p].append((centre, slew))
    check = min(centre - slew / 1.6 for centre, _, slew in measured) - 2 * PS
    last = max(centre + slew / 1.6 for centre, _, slew in measured)

    start_level, final_level, delay_from = expected(storage, point, clock, starts, edges, measured)
    return Trial(f"{point.label}{' held' if held else ''} offset {offset:+.3f} ps",
                 {p: e for p, e in edges.items() if e}, starts, storage.output, start_level, final_level,
                 check, last + settle, delay_from, held)


def expected(storage, point, clock, starts, edges, measured):
    """Output before the measured edges, after them, and the edge whose move it must follow.

    The Liberty state is stepped through the edges with the measured ones in their
    passing order. A trial whose output must not move is judged on its excursion.
    The failing order must end otherwise, or the point would test nothing.
    """
    events = sorted((centre, p) for p, times in edges.items() for centre, _ in times)
    first_measured = min(centre for centre, _, _ in measured)
    levels, state = dict(starts), storage.advance(None, starts, starts) if storage.forcing else None
    for centre, p in events:
        if centre >= first_measured:
            break
        before = dict(levels)
        levels[p] = 1 - levels[p]
        state = storage.advance(state, before, levels)
    if state is None:
        raise VerifyError(f"{point.label}: the clock-in cycle stores nothing")

    def run(order):
        now, current, moves = dict(levels), state, []
        output = storage.output_level(current, now)
        for p in order:
            before = dict(now)
            now[p] = 1 - now[p]
            current = storage.advance(current, before, now)
            level = storage.output_level(current, now)
            if level != output:
                moves.append((p, _edge_name(now[p])))
            output = level
        return output, moves

    # a pulse fails by not being there at all
    if point.pulse:
        passing, failing = [point.pin, point.pin], []
    else:
        passing = [point.pin, clock] if point.family in ("setup", "recovery") else [clock, point.pin]
        failing = list(reversed(passing))
    start_level = storage.output_level(state, levels)
    final_level, moves = run(passing)
    failed_level, failed_moves = run(failing)
    if (final_level, bool(moves)) == (failed_level, bool(failed_moves)):
        raise VerifyError(f"{point.label}: the measured edges end alike in either order with "
                          f"{', '.join(f'{p}={v}' for p, v in sorted(levels.items()))}")
    return start_level, final_level, moves[-1] if moves else ()


def deck_text(trial_, cell, corner, vdd, temperature, load):
    sources = []
    for pin in cell.inputs:
        edges = trial_.edges.get(pin, [])
        sources.append(pwl(pin, trial_.starts[pin], edges, vdd) if edges else
                       f"v{pin.lower()} {pin} 0 {trial_.starts[pin] * vdd:g}")
    delay = ""
    if trial_.delay_from:
        origin, edge = trial_.delay_from
        delay = (f"if abs(vend - {trial_.final_level * vdd:g}) < {0.1 * vdd:g}\n"
                 f"  meas tran dly trig v({origin}) val={vdd / 2:g} {edge}=last "
                 f"targ v({trial_.output}) val={vdd / 2:g} {'rise' if trial_.final_level else 'fall'}=last\n"
                 f"  echo \"OLF delay=$&dly\"\nend")
    values = {
        "TITLE": trial_.title, "MODEL_CARD": str(corner.model_card), "TEMP": f"{temperature:g}", "VDD": f"{vdd:g}",
        "SOURCES": "\n".join(sources), "PORTS": " ".join(cell.ports), "CELL": cell.name,
        "OUTPUT": trial_.output, "LOAD": f"{load:.6e}", "SAVE": " ".join(f"v({p})" for p in cell.inputs + cell.outputs),
        "STOP": f"{math.ceil((trial_.end + 5 * PS) / PS)}p", "MAX_STEP": f"{MAX_STEP:.6e}", "CHECK": f"{trial_.check:.6e}",
        "END": f"{trial_.end:.6e}", "DELAY": delay, "UIC": "" if trial_.held else "uic",
    }
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    return text


# ---------------------------------------------------------------------------
# judgement
# ---------------------------------------------------------------------------
def outcome(record, trial_, reference, vdd, pushout):
    """True when the trial shows the far-pass behaviour within the push-out limit."""
    for key in ("start", "end", "high", "low"):
        if key not in record:
            raise VerifyError(f"{trial_.title}: no '{key}' figure in the run's lines")
    if abs(record["start"] - trial_.start_level * vdd) > 0.1 * vdd:
        raise VerifyError(f"{trial_.title}: output was {record['start']:.3f} V before the edges, "
                          f"not at the clocked-in level {trial_.start_level}")
    if abs(record["end"] - trial_.final_level * vdd) > 0.1 * vdd:
        return False
    if not trial_.delay_from:
        excursion = record["high"] if trial_.start_level == 0 else vdd - record["low"]
        return excursion <= pushout * vdd
    if "delay" not in record:
        raise VerifyError(f"{trial_.title}: settled at the right level but no delay was measured")
    if reference is None:
        return True
    return record["delay"] <= (1 + pushout) * reference


def verdict(inside, outside):
    """A point holds when it passes just inside and fails just outside."""
    if inside and not outside:
        return "holds"
    if not inside and outside:
        return "miss: fails inside and passes outside"
    return "miss: fails inside" if not inside else "miss: passes outside"


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
@dataclass
class Result:
    """Direct runs of one point: (reference delay, inside passed, outside passed) for each
    load and side choice, keyed (load, choice).

    `setting` holds the keys of the runs whose load and side state set the written value,
    and `searched` the search bound at each searched load, for the margins.
    """
    point: Point
    written: float
    runs: dict
    setting: list | None = None
    searched: dict = field(default_factory=dict)
    target: float | None = None

    @property
    def inside(self):
        return all(inside for _, inside, _ in self.runs.values())

    @property
    def outside(self):
        """True when the outside run passes wherever the value was set, so the value is loose."""
        return all(self.runs[key][2] for key in self.setting)

    @property
    def verdict(self):
        # with no setter known the outside runs cannot be judged, and the point is a miss either way
        if not self.setting:
            return "miss: fails inside" if not self.inside else \
                "miss: no report names the load and side state that set the value"
        return verdict(self.inside, self.outside)

    @property
    def margins(self):
        """Written value less the search bound at each searched load, printed and not judged."""
        return {load: self.written - bound for load, bound in self.searched.items()}


@dataclass
class Bench:
    """Everything the direct runs of one point share."""
    point: Point
    cell: object
    group: object
    storage: Storage
    clock: str
    written: float
    sides: dict
    corner: object
    vdd: float
    temperature: float
    load: float
    root: Path
    held: bool = False

    @property
    def far(self):
        if self.point.pulse:
            return self.point.constrained / 0.8 + FAR_PULSE / PS
        return self.point.constrained / 0.8 + self.point.related / 0.8 + FAR / PS

    @property
    def never(self):
        """An offset that must fail: the far-fail end, or a pulse too narrow to leave the rail."""
        return -self.point.constrained / 0.8 if self.point.pulse else -self.far

    def deck(self, offset):
        # the window grows with the load, so a heavy load is not failed for settling late, and so
        # does the wait before the measured edges where an output moved in the preamble (a clock
        # gate's, or one that an asynchronous pin forced) needs longer than 150 ps to settle
        trial_ = trial(self.storage, self.point, self.clock, offset, self.sides, self.vdd, self.held,
                       SETTLE + self.load * SETTLE_PER_FF, max(HOLD_OPEN, self.load * SETTLE_PER_FF))
        return trial_, deck_text(trial_, self.cell, self.corner, self.vdd, self.temperature, self.load * FF)

    @property
    def choice(self):
        sides = ",".join(f"{pin}={level}" for pin, level in sorted(self.sides.items()))
        return f"at {self.load:g} fF with {sides or 'no side pins'}" + (", held" if self.held else "")

    @property
    def folder(self):
        return (f"{self.load:g}ff_" + "".join(f"{pin.lower()}{level}" for pin, level in sorted(self.sides.items()))
                + ("_held" if self.held else ""))

    def job(self, folder, deck):
        return (deck, self.root / "verify" / self.point.cell / folder, self.cell.spice(),
                str(self.root / "cache"), str(kit.osdi_path()))


def benches_for(library_path, point, corner_name, root, loads, header=None, group=None):
    """One bench for every load and every level of the pins that the point's when leaves free."""
    header = header or libfile.read_header(library_path)
    cell = netlist.read_cell(point.cell)
    group = group or libfile.read_cells(library_path, [cell.name])[cell.name]
    storage = storage_of(group)
    written, clock = constraint_value(group, point)
    if point.pulse and clock != point.pin:
        raise VerifyError(f"{point.where}: {point.label}: a pulse width related to {clock}, not to its own pin")
    if not point.pulse and clock != storage.clock:
        raise VerifyError(f"{point.where}: {point.label}: related pin {clock} is not the clock {storage.clock}")
    starts = (False, True) if point.family in ("recovery", "removal") else (False,)
    return [Bench(point, cell, group, storage, storage.clock, written, sides, kit.corner(corner_name),
                  header.voltage, header.temperature, load, Path(root), held)
            for sides in side_levels(storage, cell, point) for load in loads for held in starts]


def side_levels(storage, cell, point):
    """Levels of every input but the constrained pin and the clock, one dict a choice.

    Asynchronous pins are off, the when and the side levels fix what they name, and a pin
    left free takes both levels, because the written value must hold at the worst of them.
    """
    levels = {pin: level for pin, level in storage.off_levels.items() if pin != point.pin}
    try:
        levels.update(when_levels(point.when))
    except VerifyError as error:
        raise VerifyError(f"{point.where}: {point.label}: {error}") from None
    levels.update(point.levels)
    unknown = [p for p in levels if p not in cell.inputs]
    if unknown:
        raise VerifyError(f"{point.where}: {point.label}: {', '.join(unknown)} is not an input of the cell")
    free = [p for p in storage.inputs if p not in (point.pin, storage.clock) and p not in levels]
    return [{**levels, **dict(zip(free, vector))} for vector in product((0, 1), repeat=len(free))]


_STOP = re.compile(r"^tran (\S+) (\d+(?:\.\d+)?)p ", re.M)
_LAST_STEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
RETRIES = 2


def _run(deck, folder, cell_text, cache, osdi):
    """One direct run; a time step that collapses at the stop time is run again 0.5 ps longer.

    ngspice sometimes ends a transient with a step of about 1e-24 s at the very stop
    time, a rounding fault that moves with the stop time and touches no measured value.
    """
    for attempt in range(RETRIES + 1):
        try:
            return runner.run(deck, folder, files={"cell.sp": cell_text}, cache_dir=cache, osdi=osdi)
        except runner.RunError as error:
            stop = _STOP.search(deck)
            last = _LAST_STEP.search(str(error))
            # ngspice prints the time to four digits, so "at the stop time" is within 0.1 %
            at_stop = stop and last and abs(float(last.group(1)) / (float(stop.group(2)) * PS) - 1) <= 1e-3
            if attempt == RETRIES or not at_stop:
                raise
            deck = deck[:stop.start(2)] + f"{float(stop.group(2)) + 0.5:g}" + deck[stop.end(2):]


def _merged(records):
    merged = {}
    for record in records:
        merged.update(record)
    return merged


def direct_runs(library_path, points, corner_name="tt", root="build", pushout=0.10, loads=None, workers=None,
                margin=MARGIN / PS, reports=None):
    """Three runs a point, load and side choice: far-pass reference, written value plus and minus the margin.

    The written value is the worst over the loads and side states, so it must pass inside at
    every one of them and fail outside at the load and side state that set it, which the
    characterisation reports name. Every index load of the library's header runs unless
    `loads` is given.
    """
    header = libfile.read_header(library_path)
    loads = list(header.delay_loads) if loads is None else loads
    names = {point.cell: netlist.read_cell(point.cell).name for point in points}
    groups = libfile.read_cells(library_path, sorted(set(names.values())))
    reports = reports or {}

    planned, jobs, looked_up = [], [], {}
    for number, point in enumerate(points):
        group = groups[names[point.cell]]
        places = benches_for(library_path, point, corner_name, root, loads, header, group)
        setting, searched = _setting(reports.get(names[point.cell]), point, group, places)
        target, load = outside_target(places[0].written, searched, f"{point.where}: {point.label}")
        looked_up[number] = (setting, searched, target, load)
        for place in places:
            offsets = {"reference": place.far, "inside": place.written + margin, "outside": target - margin}
            trials = {}
            for name, offset in offsets.items():
                trials[name], deck = place.deck(offset)
                jobs.append((f"{point.label} {place.choice} {name}", _run,
                             place.job(f"point{number:02d}_{place.folder}_{name}", deck)))
            planned.append((number, point, place, trials))

    outcomes = runner.run_pool(jobs, workers)
    found = {}
    for index, (number, point, place, trials) in enumerate(planned):
        records = {name: _merged(outcomes[3 * index + k].records)
                   for k, name in enumerate(("reference", "inside", "outside"))}
        vdd = header.voltage
        if not outcome(records["reference"], trials["reference"], None, vdd, pushout):
            raise VerifyError(f"{point.where}: {point.label}: the far-pass reference run {place.choice} did not pass")
        reference = records["reference"].get("delay") if trials["reference"].delay_from else None
        inside = outcome(records["inside"], trials["inside"], reference, vdd, pushout)
        outside = outcome(records["outside"], trials["outside"], reference, vdd, pushout)
        setting, searched, target, load = looked_up[number]
        result = found.setdefault(number, Result(point, place.written, {}, None if setting is None else [], searched,
                                                 target))
        result.runs[(place.load, place.choice)] = (reference, inside, outside)
        if setting is not None and sets(place, setting, load):
            result.setting.append((place.load, place.choice))
    for number, result in found.items():
        if result.setting == []:
            named = ", ".join(setter.label for setter in looked_up[number][0])
            raise VerifyError(f"{result.point.where}: {result.point.label}: no run has the load and side state "
                              f"that set the value ({named})")
    return [found[number] for number in sorted(found)]


def outside_target(written, searched, where, slack=0.05):
    """The value that the outside run is placed 2 ps below, and the load that sets it there.

    That is the written value, unless the grid values around the point were set at different
    loads: interpolating their worst then lies above every load's own bound interpolated at
    the point, and the outside run goes below the largest of those instead, at its load. A
    tie goes to the lighter load.
    """
    if not searched:
        return written, None
    load = min(searched, key=lambda at: (-searched[at], at))
    bound = searched[load]
    if bound > written + slack:
        raise VerifyError(f"{where}: written {written:.2f} ps lies below the search bound {bound:.2f} ps at "
                          f"{load:g} fF, so the library and its setters disagree")
    if written - bound > slack:
        return bound, load
    return written, None


def sets(place, setting, load=None):
    """True when the bench's run is one whose outside failure the verdict needs: that of a setter,
    or, where the outside run sits below a load's own bound, a setter at that load or any run
    there when no setter names it."""
    if load is None:
        return any(setter.matches(place) for setter in setting)
    if not math.isclose(place.load, load, rel_tol=1e-6):
        return False
    at_load = [setter for setter in setting if math.isclose(setter.load, load, rel_tol=1e-6)]
    return not at_load or any(setter.matches(place) for setter in at_load)


def _setting(report, point, group, places):
    """Setters of the point's value and the search bound at each searched load, or (None, {})
    when no report of the cell was given."""
    if report is None:
        return None, {}
    path, content = report
    related = places[0].clock if not point.pulse else point.pin
    table = report_table(content, path, point, related)
    axes = table_axes(group, point)
    where = f"{path}: {point.label}"
    return setters(table, where, grid_points(axes, point)), searched_bounds(table, where, point, axes)


def fine_boundary(place, pushout=0.10, resolution=0.1, folder="fine"):
    """Least passing offset of one bench by bisection with direct runs, in ps, for error figures."""
    point = place.point

    def passes(offset, reference):
        trial_, deck = place.deck(offset)
        record = _merged(_run(*place.job(folder, deck)).records)
        return outcome(record, trial_, reference, place.vdd, pushout), trial_, record

    passed, trial_, record = passes(place.far, None)
    if not passed:
        raise VerifyError(f"{point.where}: {point.label}: the far-pass reference run did not pass")
    reference = record.get("delay") if trial_.delay_from else None
    low, high = place.never, place.far
    if passes(low, reference)[0]:
        raise VerifyError(f"{point.where}: {point.label}: passes at the far-fail offset {low:.1f} ps")
    for _ in range(64):
        if high - low <= resolution:
            return place.written, high, point.pin if point.pulse else place.clock
        middle = (low + high) / 2
        if passes(middle, reference)[0]:
            high = middle
        else:
            low = middle
    raise VerifyError(f"{point.label}: bisection did not close")


def report(results, margin=MARGIN / PS):
    """One line a point: inside and outside at each load, '*' where the value was set, then the
    margin of each searched load. A point holds when every inside run passes and the outside
    run fails at the load and side state that set the value."""
    loads = sorted({load for result in results for load, _ in result.runs})
    columns = " ".join(f"{format(load, 'g') + ' fF':>12}" for load in loads)
    lines = [f"{'point':80} {'written':>8} {columns}  verdict",
             f"{'':80} {'':8} " + " ".join(f"{'+' + format(margin, 'g'):>5} {'-' + format(margin, 'g'):>6}"
                                          for _ in loads)]
    for result in results:
        cells = []
        for load in loads:
            keys = [key for key in result.runs if key[0] == load]
            inside = all(result.runs[key][1] for key in keys)
            outside = all(result.runs[key][2] for key in keys)
            mark = "*" if any(key in (result.setting or []) for key in keys) else " "
            cells.append(f"{'pass' if inside else 'fail':>5} {'pass' if outside else 'fail':>5}{mark}")
        lines.append(f"{result.point.label:80} {result.written:8.2f} {' '.join(cells)}  {result.verdict}")
        if result.margins:
            shown = ", ".join(f"{load:g} fF {value:+.2f}" for load, value in sorted(result.margins.items()))
            lines.append(f"{'':4}written less search bound: {shown}")
        if result.target is not None and result.target != result.written:
            lines.append(f"{'':4}outside runs {margin:g} ps below the largest search bound at the point, "
                         f"{result.target:.2f} ps, because the grid values around it were set at different loads")
    misses = [r for r in results if r.verdict != "holds"]
    lines += ["", f"{len(results) - len(misses)} of {len(results)} points hold, {margin:g} ps either side of "
                  f"the written value at {', '.join(format(load, 'g') for load in loads)} fF; '*' marks the load "
                  f"whose side state set the value, where the outside run must fail, and the margins are not judged"]
    return "\n".join(lines), misses


def _fine(job):
    # the bench is built again in the worker, because its parsed functions do not pickle
    library, point, corner, root, load, sides, held, pushout, folder = job
    place = next(bench for bench in benches_for(library, point, corner, root, [load])
                 if bench.sides == sides and bench.held == held)
    written, bound, related = fine_boundary(place, pushout, folder=folder)
    return runner.Result([{"written": written, "bound": bound, "related": related}], None, False, "")


def fine_bounds(library, points, corner="tt", root="build", pushout=0.10, loads=None, workers=None):
    """Written value, bound at each load and side choice, and related pin, a search per worker.
    Every index load of the library's header runs unless `loads` is given."""
    loads = list(libfile.read_header(library).delay_loads) if loads is None else loads
    jobs, owners = [], []
    for number, point in enumerate(points):
        for place in benches_for(library, point, corner, root, loads):
            jobs.append((f"{point.label} fine search {place.choice}", _fine,
                         ((library, point, corner, root, place.load, place.sides, place.held, pushout,
                           f"fine{number:02d}_{place.folder}"),)))
            owners.append((number, place))
    found = [None] * len(points)
    for (number, place), result in zip(owners, runner.run_pool(jobs, workers)):
        record = result.records[0]
        if found[number] is None:
            found[number] = (record["written"], {}, record["related"])
        found[number][1][(place.load, place.choice)] = record["bound"]
    return found


def fine_report(points, found, pushout):
    lines = [f"{'point':80} {'written':>8} {'direct':>8} {'error':>7}  worst at"]
    for point, (written, bounds, _) in zip(points, found):
        worst = max(bounds, key=bounds.get)
        lines.append(f"{point.label:80} {written:8.2f} {bounds[worst]:8.2f} {written - bounds[worst]:+7.2f}  "
                     f"{worst[1][3:]}")
    lines += ["", f"direct bounds by bisection to 0.1 ps, push-out {pushout:g}; error is written less the "
                  f"larger direct bound, negative where the written value is optimistic"]
    return "\n".join(lines)


def fine_json(library, corner, run, points, found, cells):
    entries = []
    for point, (written, bounds, related) in zip(points, found):
        entries.append({"cell": cells[point.cell], "pin": point.pin, "related_pin": related,
                        "timing_type": point.timing_type, "table": point.table, "when": point.when,
                        "levels": point.levels, "constrained_slew_ps": point.constrained,
                        "related_slew_ps": point.related, "written_ps": round(written, 4),
                        "bound_ps": round(max(bounds.values()), 4),
                        "bounds_ps": {choice: round(bound, 4) for (_, choice), bound in bounds.items()}})
    return {"library": str(library), "corner": corner, "run": run, "points": entries}


def _loads(text):
    try:
        loads = [float(word) for word in text.split(",")]
    except ValueError:
        raise VerifyError(f"--load takes loads in fF joined by commas, found '{text}'") from None
    if not loads or min(loads) <= 0:
        raise VerifyError(f"--load takes positive loads in fF, found '{text}'")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.verify",
                                     description="Direct runs of written constraint values")
    parser.add_argument("library", help="written Liberty to read the values from")
    parser.add_argument("--points", required=True,
                        help="point list: cell, pin, timing type, table, when, slews in ps, side levels")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default="build")
    parser.add_argument("--pushout", type=float, default=0.10)
    parser.add_argument("--load", help="output loads in fF, joined by commas (default: every index load "
                                        "of the library's header)")
    parser.add_argument("--reports", nargs="*", default=[],
                        help="characterize's JSON reports of the cells, which name the load and side state that "
                             "set each value")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--fine", action="store_true",
                        help="find each point's bound by a fine search of direct runs instead")
    parser.add_argument("--json", help="with --fine, also write the bounds to this file")
    args = parser.parse_args(argv)
    if args.json and not args.fine:
        parser.error("--json needs --fine")
    try:
        points = read_points(args.points)
        loads = None if args.load is None else _loads(args.load)
        if args.fine:
            found = fine_bounds(args.library, points, args.corner, args.root, args.pushout, loads, args.workers)
            print(fine_report(points, found, args.pushout))
            if args.json:
                cells = {point.cell: netlist.read_cell(point.cell).name for point in points}
                run = "python3 -m olarcfinder.check.verify " + " ".join(argv if argv is not None else sys.argv[1:])
                Path(args.json).write_text(json.dumps(fine_json(args.library, args.corner, run, points, found,
                                                                cells), indent=1) + "\n")
            return 0
        if not args.reports:
            parser.error("direct runs need --reports, which name the load and side state that set each value")
        results = direct_runs(args.library, points, args.corner, args.root, args.pushout, loads, args.workers,
                              reports=read_reports(args.reports))
    except (VerifyError, libfile.LibertyError, runner.RunError, netlist.NetlistError, kit.KitError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 2
    text, misses = report(results)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
