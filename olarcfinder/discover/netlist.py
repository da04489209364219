# ---------------------------------------------------------------------------
# netlist.py : kit .sp reader, flattening and net merging
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import kit

MODELS = {f"{kind}mos_{vt}": kind[0] for kind in ("n", "p")
          for vt in ("rvt", "lvt", "slvt", "sram")}
SUPPLIES = ("VDD", "VSS")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    nfin: int


@dataclass
class Element:
    name: str
    nodes: tuple
    value: str
    params: str = ""


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list
    line: int


@dataclass
class Cell:
    name: str
    ports: list
    transistors: list
    nets: list
    node_net: dict
    net_nodes: dict
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    source: str = ""

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port not in self.outputs]

    @property
    def outputs(self):
        driven = {t.drain for t in self.transistors} | {t.source for t in self.transistors}
        gated = {t.gate for t in self.transistors}
        return [port for port in self.ports
                if port not in SUPPLIES and port in driven and port not in gated]

    def spice(self):
        """Sub-circuit with N-prefixed devices, for ngspice with OSDI models."""
        lines = [f"* {self.name} flattened by olarcfinder from {self.source}",
                 f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            lines.append(f"N{device.name} {' '.join(device.nodes)} {device.value} {device.params}".rstrip())
        for element in self.resistors + self.capacitors:
            lines.append(f"{element.name} {' '.join(element.nodes)} {element.value}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text, origin):
    """Joined continuation lines with their first line number; comments and $ fields dropped."""
    current, start = None, 0
    for number_, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise NetlistError(f"{origin}:{number_}: continuation line with nothing to continue")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current
        current, start = stripped, number_
    if current is not None:
        yield start, current


def _words(line):
    line = line.split(";")[0]
    return [word for word in line.split() if not word.startswith("$")]


@lru_cache(maxsize=8)
def read_library(path):
    """Every .subckt of a kit netlist file, by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    subckts, current = {}, None
    for line_number, line in logical_lines(text, path):
        words = _words(line)
        if not words:
            continue
        head = words[0].lower()
        where = f"{path}:{line_number}"
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt {words[1:2]} opened inside {current.name}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = Subckt(words[1], words[2:], [], line_number)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends outside a sub-circuit")
            subckts[current.name.lower()] = current
            current = None
        elif head.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"{where}: element '{words[0]}' outside a sub-circuit")
        else:
            current.elements.append((line_number, words))
    if current is not None:
        raise NetlistError(f"{path}: sub-circuit {current.name} has no .ends")
    return subckts


class _Union:
    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def read_cell(cell, path=None, flavour="R"):
    name = kit.full_cell_name(cell, flavour)
    path = Path(path) if path else kit.netlist_path(kit.flavour_of(name, flavour))
    try:
        library = read_library(str(path))
    except NetlistError as error:
        raise NetlistError(f"{name}: {error}") from None
    top = library.get(name.lower())
    if top is None:
        raise NetlistError(f"{name}: no such cell in {path}")
    return _flatten(top, library, path)


def _flatten(top, library, path):
    ports = list(top.ports)
    port_of = {port.lower(): port for port in ports}
    for supply in SUPPLIES:
        if supply.lower() not in port_of:
            raise NetlistError(f"{top.name} ({path}:{top.line}): no {supply} port")

    devices, resistors, capacitors = [], [], []
    union = _Union()

    def node_name(prefix, node):
        key = node.lower()
        if prefix == "" and key in port_of:
            return port_of[key]
        if key == "0":
            return port_of["vss"]
        return f"{prefix}{node}"

    def walk(subckt, prefix, mapping, depth):
        if depth > 8:
            raise NetlistError(f"{top.name}: sub-circuits nested too deeply at {subckt.name}")
        for line_number, words in subckt.elements:
            where = f"{top.name} ({path}:{line_number})"
            head = words[0][0].lower()

            def local(node):
                key = node.lower()
                if key in mapping:
                    return mapping[key]
                return node_name(prefix, node)

            if head == "m":
                if len(words) < 6:
                    raise NetlistError(f"{where}: transistor '{words[0]}' has too few fields")
                model = words[5].lower()
                if model not in MODELS:
                    raise NetlistError(f"{where}: unknown model '{words[5]}' on '{words[0]}'")
                params = {}
                for word in words[6:]:
                    if "=" not in word:
                        raise NetlistError(f"{where}: cannot read '{word}' on '{words[0]}'")
                    key, value = word.split("=", 1)
                    try:
                        params[key.lower()] = number(value)
                    except ValueError:
                        raise NetlistError(f"{where}: cannot read '{word}' on '{words[0]}'") from None
                devices.append(Element(prefix + words[0], tuple(local(n) for n in words[1:5]), model,
                                       " ".join(f"{k}={v:g}" for k, v in params.items() if k in ("l", "nfin"))))
                devices[-1].meta = (where, params)
            elif head in "rc":
                if len(words) < 4:
                    raise NetlistError(f"{where}: element '{words[0]}' has too few fields")
                try:
                    number(words[3])
                except ValueError:
                    raise NetlistError(f"{where}: cannot read value '{words[3]}' of '{words[0]}'") from None
                element = Element(head.upper() + _safe(prefix + words[0]), (local(words[1]), local(words[2])), words[3])
                if head == "r":
                    union.join(*element.nodes)
                    resistors.append(element)
                else:
                    capacitors.append(element)
            elif head == "x":
                target = library.get(words[-1].lower())
                if target is None:
                    raise NetlistError(f"{where}: instance '{words[0]}' of unknown sub-circuit '{words[-1]}'")
                nodes = words[1:-1]
                if len(nodes) != len(target.ports):
                    raise NetlistError(f"{where}: instance '{words[0]}' has {len(nodes)} nodes, "
                                       f"{target.name} has {len(target.ports)} ports")
                inner = {port.lower(): local(node) for port, node in zip(target.ports, nodes)}
                walk(target, f"{prefix}{_safe(words[0])}_", inner, depth + 1)
            else:
                raise NetlistError(f"{where}: element '{words[0]}' of a kind this reader does not take")

    walk(top, "", {}, 0)
    if not devices:
        raise NetlistError(f"{top.name} ({path}:{top.line}): no transistors")

    # merged nets
    for device in devices:
        for node in device.nodes:
            union.find(node)
    for element in capacitors:
        for node in element.nodes:
            union.find(node)
    for port in ports:
        union.find(port)
    classes = {}
    for node in list(union.parent):
        classes.setdefault(union.find(node), []).append(node)
    node_net, net_nodes = {}, {}
    for root, members in classes.items():
        named = [m for m in members if m in ports]
        if len(named) > 1:
            raise NetlistError(f"{top.name}: ports {', '.join(sorted(named))} are shorted together")
        net = named[0] if named else _net_label(members)
        if net in net_nodes:
            net = f"{net}_{len(net_nodes)}"
        net_nodes[net] = sorted(members)
        for member in members:
            node_net[member] = net

    transistors = []
    for device in devices:
        where, params = device.meta
        drain, gate, source, body = (node_net[n] for n in device.nodes)
        kind = MODELS[device.value]
        if kind == "p" and body != "VDD":
            raise NetlistError(f"{where}: PMOS '{device.name}' body on {body}, not VDD")
        if kind == "n" and body != "VSS":
            raise NetlistError(f"{where}: NMOS '{device.name}' body on {body}, not VSS")
        transistors.append(Transistor(device.name, kind, drain, gate, source, body, device.value,
                                      params.get("w", 0.0), params.get("l", 0.0),
                                      int(params.get("nfin", 1))))

    used = {t.drain for t in transistors} | {t.gate for t in transistors} | {t.source for t in transistors}
    for port in ports:
        if port not in used and port not in SUPPLIES:
            raise NetlistError(f"{top.name} ({path}:{top.line}): port {port} reaches no transistor")
    for supply in SUPPLIES:
        if supply not in used:
            raise NetlistError(f"{top.name} ({path}:{top.line}): supply {supply} reaches no channel")

    nets = sorted(net_nodes)
    return Cell(top.name, ports, transistors, nets, node_net, net_nodes,
                devices, resistors, capacitors, str(path))


def _safe(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _net_label(members):
    # extracted nets carry their layout net number in the PM_ instance name
    for member in sorted(members):
        match = re.search(r"_ASAP7_75t_[A-Z]+_(\w+?)_", member)
        if match and member.startswith("x_PM"):
            return "n" + match.group(1)
    for member in sorted(members):
        match = re.fullmatch(r"N_([A-Za-z0-9]+)_\d+", member)
        if match and not match.group(1).startswith("M"):
            return "n" + match.group(1)
    return "n" + _safe(sorted(members, key=lambda m: (len(m), m))[0])
