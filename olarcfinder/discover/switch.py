# ---------------------------------------------------------------------------
# switch.py : switch-level evaluation of channel-connected components
# ---------------------------------------------------------------------------
from itertools import product

HIGH, LOW, UNKNOWN, FLOAT = "1", "0", "X", "Z"


def conducts(transistor, gate_value):
    """'on', 'off' or 'maybe' for a gate level."""
    if gate_value == UNKNOWN or gate_value == FLOAT:
        return "maybe"
    on = gate_value == HIGH if transistor.kind == "n" else gate_value == LOW
    return "on" if on else "off"


def evaluate(component, values):
    """Level of every net of a component, given the levels of its gate and source nets.

    Rails and primary inputs are sources. A net reached by a conducting path from
    a 1 source and by no possible path from a 0 source is 1, and the reverse 0;
    a net reached by no possible path is Z; anything else is X.
    """
    definite, possible = {}, {}
    for transistor in component.transistors:
        state = conducts(transistor, values.get(transistor.gate, UNKNOWN))
        if state == "off":
            continue
        for a, b in ((transistor.drain, transistor.source), (transistor.source, transistor.drain)):
            possible.setdefault(a, set()).add(b)
            if state == "on":
                definite.setdefault(a, set()).add(b)

    sources = {}
    for transistor in component.transistors:
        for net in (transistor.drain, transistor.source):
            if net not in component.nets:
                sources[net] = values.get(net, UNKNOWN)

    def reach(graph, start):
        seen, stack = {start}, [start]
        while stack:
            net = stack.pop()
            if net in sources:
                continue
            for other in graph.get(net, ()):
                if other not in seen:
                    seen.add(other)
                    stack.append(other)
        return seen

    result = {}
    for net in component.nets:
        sure = {sources[s] for s in reach(definite, net) if s in sources}
        maybe = {sources[s] for s in reach(possible, net) if s in sources}
        if UNKNOWN in maybe or FLOAT in maybe:
            maybe |= {HIGH, LOW}
        if not maybe:
            result[net] = FLOAT
        elif sure == {HIGH} and LOW not in maybe:
            result[net] = HIGH
        elif sure == {LOW} and HIGH not in maybe:
            result[net] = LOW
        else:
            result[net] = UNKNOWN
    return result


def assignments(names):
    for levels in product((LOW, HIGH), repeat=len(names)):
        yield dict(zip(names, levels))
