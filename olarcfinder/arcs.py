# ---------------------------------------------------------------------------
# arcs.py : candidate timing arcs of a discovered cell
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from itertools import product

from . import logic
from .classify import FLIP_FLOP, LATCH, active_level

RISE, FALL = "rise", "fall"


class ArcError(Exception):
    pass


@dataclass
class Case:
    """One table of an arc: the stimulus that measures it."""
    table: str
    inputs: dict
    output_start: int
    output_final: int
    related_edge: str
    constrained_edge: str = ""
    data_sign: int = 0
    criterion: str = "delay"
    delay_from: tuple = ()
    prior: dict = field(default_factory=dict)


@dataclass
class Candidate:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    when: str = ""
    kind: str = "delay"
    required: bool = True
    cases: list = field(default_factory=list)

    @property
    def name(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{when}"


def _edge(level):
    return RISE if level == 1 else FALL


def _evaluate(expression, names, levels):
    function, _ = logic.parse(expression)
    return int(function({n: bool(v) for n, v in zip(names, levels)}))


def _vector_for(expression, names, wanted, fixed=None):
    """Levels of the data inputs giving `wanted`, the lowest such vector first."""
    fixed = fixed or {}
    for levels in product((0, 1), repeat=len(names)):
        vector = dict(zip(names, levels))
        if any(vector[k] != v for k, v in fixed.items()):
            continue
        if _evaluate(expression, names, levels) == wanted:
            return vector
    raise ArcError(f"no data levels give {wanted} for '{expression}'")


def _sense(expression, names, pin):
    rising = falling = False
    for levels in product((0, 1), repeat=len(names)):
        vector = dict(zip(names, levels))
        low = _evaluate(expression, names, [0 if n == pin else vector[n] for n in names])
        high = _evaluate(expression, names, [1 if n == pin else vector[n] for n in names])
        rising |= high > low
        falling |= high < low
    if rising and falling:
        return "non_unate"
    return "negative_unate" if falling else "positive_unate"


def candidates(discovery):
    try:
        if discovery.kind == FLIP_FLOP:
            return _flip_flop(discovery)
        if discovery.kind == LATCH:
            return _latch(discovery)
    except ArcError as error:
        raise ArcError(f"{discovery.cell.name}: no stimulus for the {discovery.kind} arcs: {error}") from None
    return []


def _flip_flop(d):
    clock, output, data = d.clock, d.outputs[0], d.data_inputs
    next_state = d.group.attributes["next_state"]
    capture = active_level(d.sense)
    idle = 1 - int(capture == "1")
    capture_edge = _edge(1 - idle)
    suffix = "rising" if capture_edge == RISE else "falling"
    result = []

    # clock to output
    arc = Candidate(output, clock, f"{suffix}_edge", "non_unate", kind="delay")
    for final in (1, 0):
        vector = _vector_for(next_state, data, final)
        prior = _vector_for(next_state, data, 1 - final)
        arc.cases.append(Case(_edge(final), {clock: idle, **vector}, 1 - final, final, capture_edge,
                              delay_from=(clock, capture_edge), prior={clock: idle, **prior}))
    result.append(arc)

    # setup and hold of every data pin
    for pin in data:
        for timing in ("setup", "hold"):
            arc = Candidate(pin, clock, f"{timing}_{suffix}", kind="constraint")
            for edge in (RISE, FALL):
                before = 0 if edge == RISE else 1
                old = _vector_for(next_state, data, _evaluate_at(next_state, data, pin, before), {pin: before})
                old[pin] = before
                old_out = _evaluate(next_state, data, [old[n] for n in data])
                new_out = _evaluate(next_state, data, [1 - before if n == pin else old[n] for n in data])
                if old_out == new_out:
                    continue
                if timing == "setup":
                    arc.cases.append(Case(edge, {clock: idle, **old}, old_out, new_out, capture_edge, edge, -1,
                                          delay_from=(clock, capture_edge)))
                else:
                    arc.cases.append(Case(edge, {clock: idle, **old}, new_out, old_out, capture_edge, edge, +1,
                                          delay_from=(clock, capture_edge)))
            result.append(arc)

    # clock pulse widths: the high pulse is rise_constraint, the low pulse fall_constraint
    arc = Candidate(clock, clock, "min_pulse_width", kind="mpw", required=False)
    final = 1
    vector = _vector_for(next_state, data, final)
    for table in (RISE, FALL):
        start_level = 0 if table == RISE else 1
        arc.cases.append(Case(table, {clock: start_level, **vector}, 1 - final, final, _edge(1 - start_level),
                              _edge(start_level), +1, delay_from=(clock, capture_edge)))
    result.append(arc)
    return result


def _evaluate_at(expression, names, pin, level):
    for levels in product((0, 1), repeat=len(names)):
        vector = dict(zip(names, levels))
        if vector[pin] == level:
            return _evaluate(expression, names, levels)
    raise ArcError(f"'{expression}' does not read {pin}")


def _latch(d):
    clock, output, data = d.clock, d.outputs[0], d.data_inputs
    data_in = d.group.attributes["data_in"]
    open_level = int(active_level(d.sense) == "1")
    closed = 1 - open_level
    opening, closing = _edge(open_level), _edge(closed)
    result = []

    # data to output while transparent
    for pin in data:
        sense = _sense(data_in, data, pin)
        arc = Candidate(output, pin, "combinational", sense, kind="delay")
        for final in (1, 0):
            for before in (0, 1):
                try:
                    vector = _vector_for(data_in, data, 1 - final, {pin: before})
                except ArcError:
                    continue
                after = dict(vector, **{pin: 1 - before})
                if _evaluate(data_in, data, [after[n] for n in data]) == final:
                    arc.cases.append(Case(_edge(final), {clock: open_level, **vector}, 1 - final, final,
                                          _edge(1 - before), delay_from=(pin, _edge(1 - before))))
                    break
        result.append(arc)

    # clock to output at the opening edge
    arc = Candidate(output, clock, f"{'rising' if opening == RISE else 'falling'}_edge", "non_unate", kind="delay")
    for final in (1, 0):
        vector = _vector_for(data_in, data, final)
        prior = _vector_for(data_in, data, 1 - final)
        arc.cases.append(Case(_edge(final), {clock: closed, **vector}, 1 - final, final, opening,
                              delay_from=(clock, opening), prior={clock: closed, **prior}))
    result.append(arc)

    # setup and hold at the closing edge
    suffix = "rising" if closing == RISE else "falling"
    for pin in data:
        for timing in ("setup", "hold"):
            arc = Candidate(pin, clock, f"{timing}_{suffix}", kind="constraint")
            for edge in (RISE, FALL):
                before = 0 if edge == RISE else 1
                try:
                    old = _vector_for(data_in, data, _evaluate_at(data_in, data, pin, before), {pin: before})
                except ArcError:
                    continue
                old_out = _evaluate(data_in, data, [old[n] for n in data])
                new_out = _evaluate(data_in, data, [1 - before if n == pin else old[n] for n in data])
                if old_out == new_out:
                    continue
                if timing == "setup":
                    arc.cases.append(Case(edge, {clock: open_level, **old}, old_out, new_out, closing, edge, -1,
                                          delay_from=(pin, edge)))
                else:
                    arc.cases.append(Case(edge, {clock: open_level, **old}, old_out, old_out, closing, edge, +1,
                                          criterion="excursion"))
            result.append(arc)

    # pulse width of the open phase only: a closed phase stores nothing new
    arc = Candidate(clock, clock, "min_pulse_width", kind="mpw", required=False)
    vector = _vector_for(data_in, data, 1)
    table = RISE if open_level == 1 else FALL
    arc.cases.append(Case(table, {clock: closed, **vector}, 0, 1, opening, closing, +1,
                          delay_from=(clock, opening)))
    result.append(arc)
    return result
