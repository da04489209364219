# ---------------------------------------------------------------------------
# arcs.py : candidate timing arcs of a discovered cell
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from itertools import product

from . import logic, topology
from .classify import CLOCK_GATE, COMBINATIONAL, FLIP_FLOP, LATCH, active_level
from .switch import HIGH, LOW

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
    worst_of: list = field(default_factory=list)
    unsupported: str = ""
    internal: bool = False

    @property
    def name(self):
        when = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin} {self.timing_type}{when}"

    @property
    def tables(self):
        return list(dict.fromkeys(case.table for member in self.measured() for case in member.cases))

    def measured(self):
        """The candidates whose transients make this arc's tables."""
        if not self.worst_of:
            return [self]
        return [leaf for member in self.worst_of for leaf in member.measured()]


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


def _asserted(full, inactive):
    """True when the side levels assert some asynchronous pin that the arc needs held off."""
    return any(full.get(pin, level) != level for pin, level in inactive.items())


def _data_edges(expression, data, pin, full):
    """Both edges of a data pin with the stored value before and after, or None if one moves nothing."""
    edges = []
    for edge in (RISE, FALL):
        before = 0 if edge == RISE else 1
        old = {**{p: full[p] for p in data if p != pin}, pin: before}
        old_out = _evaluate(expression, data, [old[n] for n in data])
        new_out = _evaluate(expression, data, [1 - before if n == pin else old[n] for n in data])
        if old_out == new_out:
            return None
        edges.append((edge, old, old_out, new_out))
    return edges


def candidates(discovery):
    try:
        if discovery.kind == FLIP_FLOP:
            return _flip_flop(discovery) + _asynchronous(discovery)
        if discovery.kind == LATCH:
            return _latch(discovery) + _asynchronous(discovery)
        if discovery.kind == CLOCK_GATE:
            return _clock_gate(discovery)
        if discovery.kind == COMBINATIONAL and not discovery.notes:
            return _combinational(discovery)
    except ArcError as error:
        raise ArcError(f"{discovery.cell.name}: no stimulus for the {discovery.kind} arcs: {error}") from None
    return []


# ---------------------------------------------------------------------------
# Sensitising conditions
# ---------------------------------------------------------------------------
class _Levels:
    """Switch-level questions about one discovered cell, with answers kept."""

    def __init__(self, discovery):
        self.discovery = discovery
        self.cell = discovery.cell
        self.watched = set(self.cell.outputs)
        for loop in discovery.loops:
            self.watched |= set(loop)
        self.state_nets = sorted(set(discovery.state_nets.values()))
        self.adjacent = {t.gate for t in self.cell.transistors
                         if t.drain in self.watched or t.source in self.watched}
        self.memo = {}

    def settle(self, inputs, start):
        key = (tuple(sorted(inputs.items())), tuple(sorted(start.items())))
        if key not in self.memo:
            fixed = {pin: HIGH if level else LOW for pin, level in inputs.items()}
            self.memo[key] = topology.settle(self.cell, self.discovery.parts, fixed, start)
        return self.memo[key]

    def starts(self):
        for states in product((LOW, HIGH), repeat=len(self.state_nets)):
            yield dict(zip(self.state_nets, states))

    def relevant(self, pin, partial):
        """True when the pin can move a storage or output net, or drives a device on one."""
        if pin in self.adjacent:
            return True
        free = [p for p in self.cell.inputs if p != pin and p not in partial]
        for levels in product((0, 1), repeat=len(free)):
            inputs = {**partial, **dict(zip(free, levels))}
            for start in self.starts():
                low = self.settle({**inputs, pin: 0}, start)
                high = self.settle({**inputs, pin: 1}, start)
                if any(low[net] != high[net] for net in self.watched):
                    return True
        return False

    def output(self, inputs):
        """Output levels the inputs allow, over every stored state."""
        return {self.settle(inputs, start)[self.cell.outputs[0]] for start in self.starts()}


def conditions(levels, side, sensitised):
    """Distinct sensitising conditions: a partition of side-input levels, split only on pins that matter.

    `sensitised` takes a full assignment of the side inputs. A pin that cannot move any
    storage or output net under the levels chosen so far is dropped from the condition,
    and the condition is kept only if the arc is sensitised at both of its levels.
    Returns the conditions as (partial assignment, every full assignment) pairs.
    """
    found = []

    def walk(partial, remaining, dropped):
        if not remaining:
            fulls = [{**partial, **dict(zip(dropped, values))}
                     for values in product((0, 1), repeat=len(dropped))]
            if all(sensitised(full) for full in fulls):
                found.append((partial, fulls))
            return
        pin, rest = remaining[0], remaining[1:]
        if levels.relevant(pin, partial):
            for level in (0, 1):
                walk({**partial, pin: level}, rest, dropped)
        else:
            walk(partial, rest, dropped + [pin])

    walk({}, list(side), [])
    return found


def when_text(partial, order):
    return " * ".join(pin if partial[pin] else "!" + pin for pin in order if pin in partial)


def _side_order(discovery, excluded):
    """Side inputs, the clock first, then in port order."""
    order = [discovery.clock] + [p for p in discovery.cell.inputs if p != discovery.clock]
    return [p for p in order if p not in excluded]


def _with_conditions(levels, base, side, make_cases):
    """The arc under each distinct sensitising condition, and unconditionally as the worst of them.

    With no pin to split on, the arc is one unconditional candidate. A condition that
    leaves pins out is measured at every level of them and is the worst of those runs,
    because a pin that moves no stored level can still sit in the data path's stack.
    """
    found = conditions(levels, side, lambda full: make_cases(full) is not None)
    if not found:
        return [base]

    def measured(target, fulls):
        if len(fulls) == 1:
            target.cases = make_cases(fulls[0])
            return [target]
        runs = [Candidate(base.pin, base.related_pin, base.timing_type, base.timing_sense,
                          when_text(full, side), base.kind, base.required, make_cases(full), internal=True)
                for full in fulls]
        target.worst_of = runs
        return runs + [target]

    if len(found) == 1 and not found[0][0]:
        return measured(base, found[0][1])
    result, members = [], []
    for partial, fulls in found:
        member = Candidate(base.pin, base.related_pin, base.timing_type, base.timing_sense,
                           when_text(partial, side), base.kind, base.required)
        result += measured(member, fulls)
        members.append(member)
    base.worst_of = members
    return result + [base]


def _setup_hold(d, levels, function, clock_level, suffix, inactive, make_case):
    """Setup and hold of every data pin, each edge of the pin made into a case by `make_case`."""
    clock, data = d.clock, d.data_inputs
    result = []
    for pin in data:
        others = [p for p in data if p != pin]
        side = _side_order(d, {clock, pin}) if others or inactive else []
        for timing in ("setup", "hold"):
            def make_cases(full, pin=pin, timing=timing):
                edges = _data_edges(function, data, pin, full)
                if edges is None or _asserted(full, inactive):
                    return None
                return [make_case(timing, pin, edge, {clock: clock_level, **old, **inactive}, old_out, new_out)
                        for edge, old, old_out, new_out in edges]

            arc = Candidate(pin, clock, f"{timing}_{suffix}", kind="constraint")
            result += _with_conditions(levels, arc, side, make_cases)
    return result


# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------
def _flip_flop(d):
    clock, output, data = d.clock, d.outputs[0], d.data_inputs
    next_state = d.group.attributes["next_state"]
    inactive = {pin: int(level == HIGH) for pin, level in d.inactive.items()}
    capture = active_level(d.sense)
    idle = 1 - int(capture == "1")
    capture_edge = _edge(1 - idle)
    suffix = "rising" if capture_edge == RISE else "falling"
    levels = _Levels(d)
    result = []

    # clock to output
    arc = Candidate(output, clock, f"{suffix}_edge", "non_unate", kind="delay")
    for final in (1, 0):
        vector = _vector_for(next_state, data, final)
        arc.cases.append(Case(_edge(final), {clock: idle, **vector, **inactive}, 1 - final, final, capture_edge,
                              delay_from=(clock, capture_edge)))
    result.append(arc)

    # setup and hold of every data pin
    def flop_case(timing, pin, edge, inputs, old_out, new_out):
        if timing == "setup":
            return Case(edge, inputs, old_out, new_out, capture_edge, edge, -1, delay_from=(clock, capture_edge))
        return Case(edge, inputs, new_out, old_out, capture_edge, edge, +1, delay_from=(clock, capture_edge))

    result += _setup_hold(d, levels, next_state, idle, suffix, inactive, flop_case)

    # clock pulse widths: the high pulse is rise_constraint, the low pulse fall_constraint
    def pulse_cases(full):
        if _asserted(full, inactive):
            return None
        vector = {p: full[p] for p in data}
        final = _evaluate(next_state, data, [vector[n] for n in data])
        cases = []
        for table in (RISE, FALL):
            start_level = 0 if table == RISE else 1
            cases.append(Case(table, {clock: start_level, **vector, **inactive}, 1 - final, final,
                              _edge(1 - start_level), _edge(start_level), +1, delay_from=(clock, capture_edge)))
        return cases

    arc = Candidate(clock, clock, "min_pulse_width", kind="mpw", required=False)
    result += _with_conditions(levels, arc, _side_order(d, {clock}), pulse_cases)
    return result


# ---------------------------------------------------------------------------
# Asynchronous pins
# ---------------------------------------------------------------------------
def _asynchronous(d):
    """Clear and preset delays, recovery, removal and pulse width of each asynchronous pin."""
    if not d.async_pins:
        return []
    clock, output, data = d.clock, d.outputs[0], d.data_inputs
    next_state = d.group.attributes.get("next_state", "")
    capture_edge = _edge(int(active_level(d.sense) == HIGH))
    suffix = "rising" if capture_edge == RISE else "falling"
    idle = 0 if capture_edge == RISE else 1
    levels = _Levels(d)
    result = []

    for pin, active_text in d.async_pins.items():
        active = int(active_text == HIGH)
        others = {p: 1 - int(level == HIGH) for p, level in d.async_pins.items() if p != pin}
        side = _side_order(d, {pin})

        # delays: every edge of the pin that moves the output, typed by the way it moves
        for pin_start in (1 - active, active):
            for final in (1, 0):
                def delay_cases(full, pin_start=pin_start, final=final):
                    before = {**full, pin: pin_start}
                    for start in levels.starts():
                        first = levels.settle(before, start)
                        if first[output] != (HIGH if final == 0 else LOW):
                            continue
                        second = levels.settle({**full, pin: 1 - pin_start}, first)
                        if second[output] == (HIGH if final else LOW):
                            return [Case(_edge(final), before, 1 - final, final, _edge(1 - pin_start),
                                         delay_from=(pin, _edge(1 - pin_start)))]
                    return None

                timing = "preset" if final else "clear"
                sense = "positive_unate" if (1 - pin_start) == final else "negative_unate"
                arc = Candidate(output, pin, timing, sense, kind="delay")
                arcs_found = _with_conditions(levels, arc, side, delay_cases)
                if arcs_found[-1].cases or arcs_found[-1].worst_of:
                    result += arcs_found

        # recovery and removal against the capturing clock edge
        release = _edge(1 - active)
        data_side = _side_order(d, {pin, clock})
        forced = levels.output({**{p: 0 for p in data}, clock: idle, **others, pin: active})
        forced_level = int(forced.pop() == HIGH) if len(forced) == 1 else None
        for timing in ("recovery", "removal"):
            if d.kind != FLIP_FLOP:
                closing = "falling" if active_level(d.sense) == HIGH else "rising"
                result.append(Candidate(pin, clock, f"{timing}_{closing}", kind="constraint",
                                        unsupported=f"{timing} of a {d.kind}'s asynchronous pin is not built"))
                continue

            def release_cases(full, timing=timing):
                if forced_level is None or _asserted(full, others):
                    return None
                vector = {p: full[p] for p in data}
                captured = _evaluate(next_state, data, [vector[n] for n in data])
                if captured == forced_level:
                    return None
                inputs = {clock: idle, **vector, **others, pin: active}
                if timing == "recovery":
                    return [Case(release, inputs, forced_level, captured, capture_edge, release, -1,
                                 delay_from=(clock, capture_edge))]
                return [Case(release, inputs, forced_level, forced_level, capture_edge, release, +1,
                             criterion="excursion")]

            arc = Candidate(pin, clock, f"{timing}_{suffix}", kind="constraint")
            result += _with_conditions(levels, arc, data_side, release_cases)

        # pulse width of the asserted level
        def pulse_cases(full):
            if forced_level is None or _asserted(full, others):
                return None
            inputs = {**full, pin: 1 - active}
            if (HIGH if forced_level == 0 else LOW) not in levels.output(inputs):
                return None
            return [Case(_edge(active), inputs, 1 - forced_level, forced_level, _edge(active), _edge(1 - active),
                         +1, delay_from=(pin, _edge(active)))]

        arc = Candidate(pin, pin, "min_pulse_width", kind="mpw", required=False)
        result += _with_conditions(levels, arc, side, pulse_cases)
    return result


# ---------------------------------------------------------------------------
# Latch
# ---------------------------------------------------------------------------
def _latch(d):
    clock, output, data = d.clock, d.outputs[0], d.data_inputs
    data_in = d.group.attributes["data_in"]
    inactive = {pin: int(level == HIGH) for pin, level in d.inactive.items()}
    open_level = int(active_level(d.sense) == "1")
    closed = 1 - open_level
    opening, closing = _edge(open_level), _edge(closed)
    levels = _Levels(d)
    result = []

    # data to output while transparent; the enable level belongs to the arc, not to its condition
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
                    arc.cases.append(Case(_edge(final), {clock: open_level, **vector, **inactive}, 1 - final, final,
                                          _edge(1 - before), delay_from=(pin, _edge(1 - before))))
                    break
        result.append(arc)

    # clock to output at the opening edge
    arc = Candidate(output, clock, f"{'rising' if opening == RISE else 'falling'}_edge", "non_unate", kind="delay")
    for final in (1, 0):
        vector = _vector_for(data_in, data, final)
        arc.cases.append(Case(_edge(final), {clock: closed, **vector, **inactive}, 1 - final, final, opening,
                              delay_from=(clock, opening)))
    result.append(arc)

    # setup and hold at the closing edge
    suffix = "rising" if closing == RISE else "falling"

    def latch_case(timing, pin, edge, inputs, old_out, new_out):
        if timing == "setup":
            return Case(edge, inputs, old_out, new_out, closing, edge, -1, delay_from=(pin, edge))
        return Case(edge, inputs, old_out, old_out, closing, edge, +1, criterion="excursion")

    result += _setup_hold(d, levels, data_in, open_level, suffix, inactive, latch_case)

    # pulse width of the open phase only: a closed phase stores nothing new
    def pulse_cases(full):
        if _asserted(full, inactive):
            return None
        vector = {p: full[p] for p in data}
        final = _evaluate(data_in, data, [vector[n] for n in data])
        table = RISE if open_level == 1 else FALL
        return [Case(table, {clock: closed, **vector, **inactive}, 1 - final, final, opening, closing, +1,
                     delay_from=(clock, opening))]

    arc = Candidate(clock, clock, "min_pulse_width", kind="mpw", required=False)
    result += _with_conditions(levels, arc, _side_order(d, {clock}), pulse_cases)
    return result


# ---------------------------------------------------------------------------
# Clock gate
# ---------------------------------------------------------------------------
def _clock_gate(d):
    """Gated clock, enable and test timing of an integrated clock gate.

    Where the gate turns off or stays off, the gated clock must hold its idle level,
    so those tables are judged on its excursion.
    """
    clock, output, data = d.clock, d.outputs[0], d.data_inputs
    closed = int(active_level(d.sense) == HIGH)
    open_level = 1 - closed
    closing = _edge(closed)
    levels = _Levels(d)
    undetermined = [vector for vector, level in d.gate_levels.items() if level is None]
    if undetermined or len(d.gate_levels) != 2 ** len(data):
        raise ArcError(f"the gate's stored level is undetermined for {len(undetermined) or 'some'} "
                       f"of {2 ** len(data)} levels of {', '.join(data)}")

    def gate(full):
        return d.gate_levels[tuple(full[p] for p in data)]

    idle = int(logic.parse(d.functions[output])[0]({clock: bool(open_level), "IQ": True}))
    active = 1 - idle
    result = []

    # clock through the gate while enabled
    def through_cases(full):
        if gate(full) != 1:
            return None
        vector = {p: full[p] for p in data}
        return [Case(_edge(active), {clock: open_level, **vector}, idle, active, closing,
                     delay_from=(clock, closing)),
                Case(_edge(idle), {clock: closed, **vector}, active, idle, _edge(open_level),
                     delay_from=(clock, _edge(open_level)))]

    sense = "positive_unate" if _edge(active) == closing else "negative_unate"
    arc = Candidate(output, clock, "combinational", sense, kind="delay")
    result += _with_conditions(levels, arc, _side_order(d, {clock}), through_cases)

    # enable and test against the closing edge
    suffix = "rising" if closing == RISE else "falling"
    for pin in data:
        others = [p for p in data if p != pin]
        for timing in ("setup", "hold"):
            def make_cases(full, pin=pin, timing=timing):
                cases = []
                for edge in (RISE, FALL):
                    before = 0 if edge == RISE else 1
                    old = {**{p: full[p] for p in others}, pin: before}
                    old_gate, new_gate = gate(old), gate({**old, pin: 1 - before})
                    if old_gate == new_gate:
                        return None
                    kept = new_gate if timing == "setup" else old_gate
                    sign = -1 if timing == "setup" else +1
                    inputs = {clock: open_level, **old}
                    if kept:
                        cases.append(Case(edge, inputs, idle, active, closing, edge, sign,
                                          delay_from=(clock, closing)))
                    else:
                        cases.append(Case(edge, inputs, idle, idle, closing, edge, sign, criterion="excursion"))
                return cases

            arc = Candidate(pin, clock, f"{timing}_{suffix}", kind="constraint")
            result += _with_conditions(levels, arc, others, make_cases)

    # pulse width of the open phase, which loads the latch
    def pulse_cases(full):
        vector = {p: full[p] for p in data}
        final = gate(vector)
        shown = {1: active, 0: idle}
        return [Case(_edge(open_level), {clock: closed, **vector}, shown[1 - final], shown[final],
                     _edge(open_level), closing, +1,
                     delay_from=(clock, closing if final else _edge(open_level)))]

    arc = Candidate(clock, clock, "min_pulse_width", kind="mpw", required=False)
    result += _with_conditions(levels, arc, list(data), pulse_cases)
    return result


# ---------------------------------------------------------------------------
# Combinational cell
# ---------------------------------------------------------------------------
def _combinational(d):
    """Every input to every output, one arc for each sense that the side inputs allow.

    An input whose side levels give one sense is a single arc, the worst over those levels.
    An input that is positive under some side levels and negative under others is split
    by `when`, one unate arc per side state, as a non_unate table would mix both edges.
    """
    inputs = d.cell.inputs
    result = []
    for output in d.outputs:
        function = d.functions[output]
        for pin in inputs:
            side = [p for p in inputs if p != pin]
            by_sense = {}
            for levels in product((0, 1), repeat=len(side)):
                full = dict(zip(side, levels))
                low = _evaluate(function, inputs, [0 if n == pin else full[n] for n in inputs])
                high = _evaluate(function, inputs, [1 if n == pin else full[n] for n in inputs])
                if low != high:
                    by_sense.setdefault("positive_unate" if high > low else "negative_unate", []).append(full)

            def cases(full, sense):
                found = []
                for final in (1, 0):
                    before = final if sense == "negative_unate" else 1 - final
                    found.append(Case(_edge(final), {**full, pin: before}, 1 - final, final, _edge(1 - before),
                                      delay_from=(pin, _edge(1 - before))))
                return found

            if len(by_sense) == 1:
                ((sense, fulls),) = by_sense.items()
                arc = Candidate(output, pin, "combinational", sense, kind="delay")
                if len(fulls) == 1:
                    arc.cases = cases(fulls[0], sense)
                    result.append(arc)
                    continue
                runs = [Candidate(output, pin, "combinational", sense, when_text(full, side), "delay",
                                  cases=cases(full, sense), internal=True) for full in fulls]
                arc.worst_of = runs
                result += runs + [arc]
                continue
            for sense, fulls in sorted(by_sense.items(), reverse=True):
                for full in fulls:
                    result.append(Candidate(output, pin, "combinational", sense, when_text(full, side), "delay",
                                            cases=cases(full, sense)))
    return result

