# ---------------------------------------------------------------------------
# classify.py : sequential behaviour, cell class and Liberty group
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from itertools import product

import networkx as nx

from . import logic, topology
from .model import Group
from .switch import HIGH, LOW, UNKNOWN

FLIP_FLOP, LATCH, COMBINATIONAL, UNCLOCKED = "flip-flop", "latch", "combinational", "unclocked storage"


@dataclass
class Discovery:
    cell: object
    parts: list
    loops_by_level: dict
    kind: str
    clock: str = ""
    sense: str = ""
    capture_level: str = ""
    loops: list = field(default_factory=list)
    data_inputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    group: Group = None
    state_nets: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def outputs(self):
        return self.cell.outputs


def clock_sense(kind, open_level):
    """Record of the active clock sense, read by every later stage.

    A flop captures on the edge into the level at which its output loop opens;
    a latch is transparent at the level at which its loop opens.
    """
    if kind == FLIP_FLOP:
        return "rising" if open_level == HIGH else "falling"
    return "high" if open_level == HIGH else "low"


def active_level(sense):
    return HIGH if sense in ("rising", "high") else LOW


def discover(cell):
    parts = topology.components(cell)
    per_level = {pin: topology.loops_per_level(cell, parts, pin) for pin in cell.inputs}
    result = Discovery(cell, parts, per_level, COMBINATIONAL)

    clocks = [pin for pin, levels in per_level.items() if levels[LOW] != levels[HIGH]]
    every_loop = sorted({l for levels in per_level.values() for ls in levels.values() for l in ls},
                        key=sorted)
    if not clocks:
        if every_loop:
            result.kind = UNCLOCKED
            result.loops = every_loop
            result.notes.append("storage loop closed at every level of every input: no clock")
        _combinational(result)
        return result

    # the clock opens and closes the most loops
    clocks.sort(key=lambda p: -len(set(per_level[p][LOW]) ^ set(per_level[p][HIGH])))
    clock = clocks[0]
    result.clock = clock
    result.data_inputs = [p for p in cell.inputs if p != clock]
    closed = {level: per_level[clock][level] for level in (LOW, HIGH)}
    loops = [l for l in sorted(set(closed[LOW]) | set(closed[HIGH]), key=sorted)
             if not (l in closed[LOW] and l in closed[HIGH])]
    result.loops = loops

    if len(loops) == 1:
        (loop,) = loops
        open_level = HIGH if loop in closed[LOW] else LOW
        result.kind = LATCH
        _latch(result, loop, open_level)
    elif len(loops) == 2:
        first, second = loops
        if (first in closed[LOW]) == (second in closed[LOW]):
            result.kind = UNCLOCKED
            result.notes.append("two loops closed at the same clock level")
            _combinational(result)
            return result
        result.kind = FLIP_FLOP
        _flip_flop(result)
    else:
        result.kind = UNCLOCKED
        result.notes.append(f"{len(loops)} clocked loops: no class of this tool fits")
        _combinational(result)
    return result


def _state_net(cell, loop):
    # the loop net nearest the output by name order is as good as any for a state bit
    return sorted(loop)[0]


def _settle(result, inputs, state):
    cell = result.cell
    start = {result.state_nets[l]: v for l, v in state.items()}
    return topology.settle(cell, result.parts, dict(inputs), start)


def _latch(result, loop, open_level):
    cell = result.cell
    result.state_nets = {loop: _state_net(cell, loop)}
    result.sense = clock_sense(LATCH, open_level)
    result.capture_level = open_level
    output = cell.outputs[0]
    closed_level = HIGH if open_level == LOW else LOW

    # data_in: the output while transparent
    table = {}
    for values in product((LOW, HIGH), repeat=len(result.data_inputs)):
        inputs = dict(zip(result.data_inputs, values))
        inputs[result.clock] = open_level
        seen = {_settle(result, inputs, {loop: s})[output] for s in (LOW, HIGH)}
        table[values] = seen.pop() if len(seen) == 1 else UNKNOWN

    # hold: the output keeps the stored level while closed
    holds = {}
    for s in (LOW, HIGH):
        outs = set()
        for values in product((LOW, HIGH), repeat=len(result.data_inputs)):
            inputs = dict(zip(result.data_inputs, values))
            inputs[result.clock] = closed_level
            outs.add(_settle(result, inputs, {loop: s})[output])
        holds[s] = outs.pop() if len(outs) == 1 else UNKNOWN
    if UNKNOWN in holds.values() or holds[LOW] == holds[HIGH]:
        result.notes.append(f"{output} does not hold a stored level while {result.clock} is closed")

    variables = ("IQ", "IQN") if not output.upper().endswith("N") else ("IQN", "IQNN")
    data_in = logic.expression(result.data_inputs, table)
    enable = result.clock if open_level == HIGH else "!" + result.clock
    result.functions = {output: variables[0]}
    result.group = Group("latch", variables, {"enable": enable, "data_in": data_in})
    if UNKNOWN in table.values():
        result.notes.append(f"{output} undetermined for some data levels while transparent")


def _flip_flop(result):
    cell = result.cell
    first, second = result.loops
    closed_low = result.loops_by_level[result.clock][LOW]
    output = cell.outputs[0]

    # the slave is the loop that reaches the output without passing through the other
    flow = nx.DiGraph()
    for part in result.parts:
        flow.add_edges_from(part.edges)

    def reaches_output(loop, other):
        graph = flow.subgraph(n for n in flow if n not in other)
        return any(net in graph and nx.has_path(graph, net, output) for net in loop)

    result.state_nets = {l: _state_net(cell, l) for l in result.loops}
    slave = second if reaches_output(second, first) else first
    master = first if slave is second else second
    slave_closed = LOW if slave in closed_low else HIGH
    slave_open = HIGH if slave_closed == LOW else LOW
    result.sense = clock_sense(FLIP_FLOP, slave_open)
    result.capture_level = slave_open
    result.loops = [master, slave]

    # next state: the master follows the data with the slave closed, then hands over
    table = {}
    for values in product((LOW, HIGH), repeat=len(result.data_inputs)):
        inputs = dict(zip(result.data_inputs, values))
        inputs[result.clock] = slave_closed
        seen = set()
        for m, s in product((LOW, HIGH), repeat=2):
            levels = _settle(result, inputs, {master: m, slave: s})
            captured = levels[result.state_nets[master]]
            after = dict(inputs)
            after[result.clock] = slave_open
            out = _settle(result, after, {master: captured, slave: s})[output] \
                if captured in (LOW, HIGH) else UNKNOWN
            seen.add(out)
        table[values] = seen.pop() if len(seen) == 1 else UNKNOWN

    variables = ("IQ", "IQN") if not output.upper().endswith("N") else ("IQN", "IQNN")
    clocked_on = result.clock if slave_open == HIGH else "!" + result.clock
    result.functions = {output: variables[0]}
    result.group = Group("ff", variables, {"clocked_on": clocked_on,
                                           "next_state": logic.expression(result.data_inputs, table)})
    if UNKNOWN in table.values():
        result.notes.append(f"{output} undetermined for some data levels at the clock edge")


def _combinational(result):
    cell = result.cell
    for output in cell.outputs:
        table = {}
        for values in product((LOW, HIGH), repeat=len(cell.inputs)):
            levels = topology.settle(cell, result.parts, dict(zip(cell.inputs, values)))
            table[values] = levels[output]
        result.functions[output] = logic.expression(cell.inputs, table)
        if any(v not in (LOW, HIGH) for v in table.values()):
            result.notes.append(f"{output} undetermined for some input levels")
