# ---------------------------------------------------------------------------
# topology.py : components, signal-flow edges and storage loops
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import networkx as nx

from . import switch
from .netlist import SUPPLIES
from .switch import HIGH, LOW, UNKNOWN, FLOAT

MAX_SETTLE_PASSES = 64


@dataclass
class Component:
    nets: frozenset
    transistors: list
    inputs: list
    outputs: list
    edges: dict = field(default_factory=dict)

    @property
    def label(self):
        return "{" + ", ".join(sorted(self.nets)) + "}"


def components(cell):
    """Channel-connected components; rails and primary inputs are sources, not members."""
    sources = set(SUPPLIES) | set(cell.inputs)
    graph = nx.Graph()
    for transistor in cell.transistors:
        ends = [n for n in (transistor.drain, transistor.source) if n not in sources]
        for net in ends:
            graph.add_node(net)
        if len(ends) == 2:
            graph.add_edge(*ends)

    gates = {t.gate for t in cell.transistors}
    result = []
    for nets in sorted(nx.connected_components(graph), key=lambda c: sorted(c)):
        members = [t for t in cell.transistors
                   if t.drain in nets or t.source in nets]
        inputs = sorted({t.gate for t in members})
        outputs = sorted(n for n in nets if n in gates or n in cell.outputs)
        component = Component(frozenset(nets), members, inputs, outputs)
        component.edges = flow_edges(component)
        result.append(component)
    return result


def flow_edges(component):
    """Edges input -> output, each with the assignments of the other inputs that enable it.

    An edge holds where flipping the input moves the output between two definite levels.
    """
    edges = {}
    rails = {"VDD": HIGH, "VSS": LOW}
    for values in switch.assignments(component.inputs):
        base = switch.evaluate(component, {**rails, **values})
        for name in component.inputs:
            flipped = dict(values)
            flipped[name] = HIGH if values[name] == LOW else LOW
            other = switch.evaluate(component, {**rails, **flipped})
            for output in component.outputs:
                a, b = base[output], other[output]
                if a in (HIGH, LOW) and b in (HIGH, LOW) and a != b:
                    condition = {k: v for k, v in values.items() if k != name}
                    edges.setdefault((name, output), []).append(condition)
    return edges


def settle(cell, parts, fixed, start=None):
    """Fixed point of the whole cell from the levels in `fixed` and the initial levels in `start`.

    A floating net keeps its level. Definite levels spread first, so a stored state
    given in `start` survives its own loop; unknowns then spread until nothing changes.
    """
    levels = {net: UNKNOWN for net in cell.nets}
    levels.update({"VDD": HIGH, "VSS": LOW})
    levels.update(start or {})
    levels.update(fixed)

    for allow_unknown in (False, True):
        for _ in range(MAX_SETTLE_PASSES):
            changed = False
            for part in parts:
                for net, level in switch.evaluate(part, levels).items():
                    if net in fixed or level == FLOAT or level == levels[net]:
                        continue
                    if level == UNKNOWN and not allow_unknown:
                        continue
                    levels[net] = level
                    changed = True
            if not changed:
                break
        else:
            # no fixed point within the pass count: the cell oscillates here
            for part in parts:
                for net in part.nets:
                    if net not in fixed:
                        levels[net] = UNKNOWN
            return levels
    return levels


def propagate(cell, parts, fixed):
    """Levels that follow from `fixed` alone, every other input and net unknown."""
    return settle(cell, parts, fixed)


def loops(parts, known):
    """Storage loops under the known levels: strongly connected parts of the enabled flow graph."""
    graph = nx.DiGraph()
    for part in parts:
        for (source, target), conditions in part.edges.items():
            if any(all(known.get(net, UNKNOWN) in (UNKNOWN, level) for net, level in c.items())
                   for c in conditions):
                graph.add_edge(source, target)
    found = []
    for nets in nx.strongly_connected_components(graph):
        if len(nets) > 1 or any(graph.has_edge(n, n) for n in nets):
            found.append(frozenset(nets))
    return sorted(found, key=lambda s: sorted(s))


def loops_per_level(cell, parts, candidate, fixed=None):
    result = {}
    for level in (LOW, HIGH):
        known = propagate(cell, parts, {**(fixed or {}), candidate: level})
        known[candidate] = level
        result[level] = loops(parts, known)
    return result
