# ---------------------------------------------------------------------------
# classify.py : sequential behaviour, cell class and Liberty group
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field
from itertools import product

import networkx as nx

from . import logic, topology
from .model import Group
from .switch import HIGH, LOW, UNKNOWN

FLIP_FLOP, LATCH, CLOCK_GATE = "flip-flop", "latch", "clock gate"
COMBINATIONAL, UNCLOCKED = "combinational", "unclocked storage"

# a clock gate's enable and test pins act alike, so the test pin is told by its name
TEST_PIN_NAMES = ("SE", "TE", "SCE")


@dataclass
class Discovery:
    cell: object
    parts: list
    loops_by_level: dict
    kind: str
    clock: str = ""
    sense: str = ""
    loops: list = field(default_factory=list)
    data_inputs: list = field(default_factory=list)
    functions: dict = field(default_factory=dict)
    group: Group = None
    state_nets: dict = field(default_factory=dict)
    async_pins: dict = field(default_factory=dict)
    async_actions: dict = field(default_factory=dict)
    cell_attributes: dict = field(default_factory=dict)
    pin_attributes: dict = field(default_factory=dict)
    gate_levels: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    @property
    def inactive(self):
        """Levels that hold every asynchronous pin off."""
        return {pin: _other(level) for pin, level in self.async_pins.items()}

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


def _other(level):
    return HIGH if level == LOW else LOW


def discover(cell):
    parts = topology.components(cell)
    open_loops = {pin: topology.loops_per_level(cell, parts, pin) for pin in cell.inputs}
    every_loop = sorted({l for levels in open_loops.values() for ls in levels.values() for l in ls},
                        key=sorted)
    result = Discovery(cell, parts, open_loops, COMBINATIONAL)
    result.async_pins = _asynchronous_pins(cell, parts, every_loop)

    # loops per level with the asynchronous pins held off
    per_level = {}
    for pin in cell.inputs:
        if pin in result.async_pins:
            per_level[pin] = open_loops[pin]
        else:
            per_level[pin] = topology.loops_per_level(cell, parts, pin, result.inactive)
    result.loops_by_level = per_level

    clock = pick_clock(per_level, result.async_pins)
    if not clock:
        if every_loop:
            result.kind = UNCLOCKED
            result.loops = every_loop
            result.notes.append("storage loop closed at every level of every input: no clock")
        _combinational(result)
        return result

    result.clock = clock
    result.data_inputs = [p for p in cell.inputs if p != clock and p not in result.async_pins]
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


def pick_clock(per_level, excluded=()):
    """The input whose levels open and close the most loops; the first in port order on a tie."""
    best, most = "", 0
    for pin, levels in per_level.items():
        if pin in excluded:
            continue
        moved = len(set(levels[LOW]) ^ set(levels[HIGH]))
        if moved > most:
            best, most = pin, moved
    return best


def _asynchronous_pins(cell, parts, every_loop):
    """Pins whose one level sets the outputs and a stored state whatever the clock, data and state.

    A pin that forces only while another one is off (a reset beside a dominant set)
    is found on a later pass, with the pins already found held off. A clock gate's
    clock also forces its output, but its latch still follows the enable, so a
    net of some storage loop must be forced as well.
    """
    if not every_loop:
        return {}
    state_nets = [_state_net(cell, loop) for loop in every_loop]
    loop_nets = sorted({net for loop in every_loop for net in loop})
    found = {}
    changed = True
    while changed:
        changed = False
        for pin in cell.inputs:
            if pin in found:
                continue
            for level in (LOW, HIGH):
                if _forces(cell, parts, state_nets, loop_nets, pin, level, found):
                    found[pin] = level
                    changed = True
                    break
    return found


def _forces(cell, parts, state_nets, loop_nets, pin, level, found):
    held = {other: _other(active) for other, active in found.items()}
    free = [p for p in cell.inputs if p != pin and p not in found]
    outputs, states = set(), [set() for _ in loop_nets]
    for values in product((LOW, HIGH), repeat=len(free)):
        fixed = {**held, **dict(zip(free, values)), pin: level}
        for start in product((LOW, HIGH), repeat=len(state_nets)):
            levels = topology.settle(cell, parts, fixed, dict(zip(state_nets, start)))
            outputs.add(tuple(levels[o] for o in cell.outputs))
            for seen, net in zip(states, loop_nets):
                seen.add(levels[net])
            if len(outputs) > 1:
                return False
    (forced,) = outputs
    return all(v in (LOW, HIGH) for v in forced) and any(len(seen) == 1 and seen <= {LOW, HIGH}
                                                          for seen in states)


def _state_net(cell, loop):
    # the loop net nearest the output by name order is as good as any for a state bit
    return sorted(loop)[0]


def _settle(result, inputs, state):
    cell = result.cell
    start = {result.state_nets[l]: v for l, v in state.items()}
    return topology.settle(cell, result.parts, {**result.inactive, **inputs}, start)


def _latch(result, loop, open_level):
    cell = result.cell
    result.state_nets = {loop: _state_net(cell, loop)}
    result.sense = clock_sense(LATCH, open_level)
    output = cell.outputs[0]
    closed_level = _other(open_level)
    data = result.data_inputs

    # hold: the output keeps the stored level while closed
    holds = {}
    for s in (LOW, HIGH):
        outs = set()
        for values in product((LOW, HIGH), repeat=len(data)):
            inputs = dict(zip(data, values))
            inputs[result.clock] = closed_level
            outs.add(_settle(result, inputs, {loop: s})[output])
        holds[s] = outs.pop() if len(outs) == 1 else UNKNOWN

    # a gate: the output idles while the latch is open and shows the state while closed
    idle = set()
    for s in (LOW, HIGH):
        for values in product((LOW, HIGH), repeat=len(data)):
            inputs = dict(zip(data, values))
            inputs[result.clock] = open_level
            idle.add(_settle(result, inputs, {loop: s})[output])
    if len(idle) == 1 and idle <= {LOW, HIGH} and sorted(holds.values()) == [LOW, HIGH]:
        _clock_gate(result, loop, open_level, idle.pop(), holds)
        return

    # data_in: the output while transparent
    table = {}
    for values in product((LOW, HIGH), repeat=len(data)):
        inputs = dict(zip(data, values))
        inputs[result.clock] = open_level
        seen = {_settle(result, inputs, {loop: s})[output] for s in (LOW, HIGH)}
        table[values] = seen.pop() if len(seen) == 1 else UNKNOWN
    if UNKNOWN in holds.values() or holds[LOW] == holds[HIGH]:
        result.notes.append(f"{output} does not hold a stored level while {result.clock} is closed")

    variables = ("IQ", "IQN") if not output.upper().endswith("N") else ("IQN", "IQNN")
    data_in = logic.expression(data, table)
    enable = result.clock if open_level == HIGH else "!" + result.clock
    result.functions = {output: variables[0]}
    result.group = Group("latch", variables, {"enable": enable, "data_in": data_in})
    result.pin_attributes = {result.clock: {"clock": "true"}}
    if UNKNOWN in table.values():
        result.notes.append(f"{output} undetermined for some data levels while transparent")
    if result.async_pins:
        _clear_preset(result, loop, closed_level)


def _clock_gate(result, loop, open_level, idle, holds):
    """Integrated clock gate: a latch open while the clock idles, and the clock gated by its state."""
    cell = result.cell
    clock, data, output = result.clock, result.data_inputs, cell.outputs[0]
    closed_level = _other(open_level)
    state_net = result.state_nets[loop]
    result.kind = CLOCK_GATE
    result.sense = clock_sense(FLIP_FLOP, closed_level)

    # every level below is read back from the recorded sense
    closed_level = active_level(result.sense)
    open_level = _other(closed_level)

    # IQ is 1 when the gate passes the clock, whatever level the output idles at
    table = {}
    for values in product((LOW, HIGH), repeat=len(data)):
        inputs = {**dict(zip(data, values)), clock: open_level}
        seen = {_settle(result, inputs, {loop: s})[state_net] for s in (LOW, HIGH)}
        level = seen.pop() if len(seen) == 1 else UNKNOWN
        passes = level in (LOW, HIGH) and holds[level] in (LOW, HIGH) and holds[level] != idle
        table[values] = UNKNOWN if level not in (LOW, HIGH) else (HIGH if passes else LOW)
    if UNKNOWN in table.values():
        result.notes.append(f"the gate's stored level is undetermined for some {', '.join(data)} levels")

    letter = {LOW: "L", HIGH: "H"}
    rows = [" ".join([letter[open_level]] + [letter[v] for v in values] + [":", "-", ":",
                                                                            letter.get(table[values], "X")])
            for values in table]
    rows.append(" ".join([letter[closed_level]] + ["-"] * len(data) + [":", "-", ":", "N"]))
    gated = {(c, q): (idle if c == open_level or q == LOW else _other(idle))
             for c in (LOW, HIGH) for q in (LOW, HIGH)}
    state_function = logic.expression([clock, "IQ"], gated)

    tests = [pin for pin in data if pin.upper() in TEST_PIN_NAMES]
    enables = [pin for pin in data if pin not in tests]
    edge = "posedge" if result.sense == "rising" else "negedge"
    result.cell_attributes = {"clock_gating_integrated_cell": f"latch_{edge}" + ("_precontrol" if tests else "")}
    result.pin_attributes = {clock: {"clock": "true", "clock_gate_clock_pin": "true"},
                             output: {"clock_gate_out_pin": "true", "state_function": state_function},
                             "IQ": {"direction": "internal", "internal_node": "IQ"}}
    for pin in enables:
        result.pin_attributes[pin] = {"clock_gate_enable_pin": "true"}
    for pin in tests:
        result.pin_attributes[pin] = {"clock_gate_test_pin": "true"}
    result.gate_levels = {tuple(int(v == HIGH) for v in values): (int(level == HIGH) if level != UNKNOWN else None)
                          for values, level in table.items()}
    result.functions = {output: state_function}
    result.group = Group("statetable", (tuple([clock] + data), ("IQ",)), {"table": ", ".join(rows)})
    if len(enables) != 1:
        result.notes.append(f"a clock gate needs one enable pin, found {', '.join(enables) or 'none'}")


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
    result.pin_attributes = {result.clock: {"clock": "true"}}
    result.group = Group("ff", variables, {"clocked_on": clocked_on,
                                           "next_state": logic.expression(result.data_inputs, table)})
    if UNKNOWN in table.values():
        result.notes.append(f"{output} undetermined for some data levels at the clock edge")
    if result.async_pins:
        _clear_preset(result, slave, slave_closed)


def _clear_preset(result, loop, closed_level):
    """Clear and preset of the first state variable, typed by the level each pin forces on the output."""
    cell = result.cell
    output = cell.outputs[0]
    clock, data = result.clock, result.data_inputs
    clear, preset = [], []
    for pin, level in result.async_pins.items():
        inputs = {pin: level, clock: closed_level, **{p: LOW for p in data}}
        forced = _settle(result, inputs, {})[output]
        literal = pin if level == HIGH else "!" + pin
        if forced == HIGH:
            preset.append(literal)
            result.async_actions[pin] = "preset"
        else:
            clear.append(literal)
            result.async_actions[pin] = "clear"
    attributes = result.group.attributes
    if clear:
        attributes["clear"] = " + ".join(clear)
    if preset:
        attributes["preset"] = " + ".join(preset)
    if not (clear and preset):
        return

    # both asserted: the output gives the first variable, and the loop net opposite the
    # output's own net, read through the same stage, gives the second
    letters = {LOW: "L", HIGH: "H"}
    drivers = [net for part in result.parts if output in part.nets for net in part.inputs if net in loop]
    first_value, second_value = "X", "X"
    if len(drivers) == 1:
        (driver,) = drivers
        others = [net for net in loop if net != driver]
        normal = [_settle(result, {clock: closed_level, **{p: LOW for p in data}}, {loop: s})
                  for s in (LOW, HIGH)]
        inverting = {levels[output] != levels[driver] for levels in normal}
        partners = [net for net in others if all(levels[net] != levels[driver] for levels in normal)]
        both = _settle(result, {clock: closed_level, **{p: LOW for p in data}, **result.async_pins}, {})
        first_value = letters.get(both[output], "X")
        if len(inverting) == 1 and partners and both[partners[0]] in (LOW, HIGH):
            second = both[partners[0]]
            if inverting.pop():
                second = _other(second)
            second_value = letters[second]
    else:
        result.notes.append(f"{output} is not driven from one net of its storage loop; "
                            "clear_preset_var1 and clear_preset_var2 are X")
    attributes["clear_preset_var1"] = first_value
    attributes["clear_preset_var2"] = second_value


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
