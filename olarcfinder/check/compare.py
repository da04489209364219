# ---------------------------------------------------------------------------
# compare.py : discovered arcs and groups against the kit Liberty
# ---------------------------------------------------------------------------
import copy
import os
from collections import Counter
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from ..measure import characterize
from ..discover import classify, kit, logic, netlist
from ..liberty import libfile

OURS, KIT = "olarcfinder", "the kit"

STORAGE_KINDS      = ("ff", "latch", "statetable")
UNREAD_KINDS       = ("bus", "bundle", "ff_bank", "latch_bank")
GROUP_EXPRESSIONS  = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset")
CLEAR_PRESET_VARS  = ("clear_preset_var1", "clear_preset_var2")
CLEAR_PRESET_LEVEL = ("L", "H", "N", "T", "X")
IGNORED_GROUP_KEYS = ("power_down_function",)
CELL_ATTRIBUTES    = ("clock_gating_integrated_cell",)
PIN_ATTRIBUTES     = ("direction", "function", "state_function", "internal_node", "clock",
                      "clock_gate_enable_pin", "clock_gate_clock_pin", "clock_gate_out_pin",
                      "clock_gate_test_pin")
PIN_EXPRESSIONS    = ("function", "state_function")
TABLE_NAMES        = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_constraint", "fall_constraint")

# statetable entries
INPUT_VALUES   = ("L", "H", "-", "R", "F", "~R", "~F")
CURRENT_VALUES = ("L", "H", "-")
NEXT_VALUES    = ("L", "H", "-", "N", "X")
EDGE_VALUES    = ("R", "F", "~R", "~F")


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class ArcKey:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str
    tables: tuple = field(default=(), compare=False)

    def text(self):
        words = [f"pin {self.pin}", f"related_pin {self.related_pin}", self.timing_type]
        if self.timing_sense:
            words.append(self.timing_sense)
        if self.when:
            words.append(f'when "{self.when}"')
        return " ".join(words)


@dataclass
class Description:
    cell: str
    arcs: list = field(default_factory=list)
    groups: dict = field(default_factory=dict)
    variables: dict = field(default_factory=dict)
    cell_attributes: dict = field(default_factory=dict)
    pin_attributes: dict = field(default_factory=dict)


def _flat(text):
    return " ".join(str(text).split())


def _quoted(text):
    return f'"{_flat(text)}"'


# ---------------------------------------------------------------------------
# Kit side
# ---------------------------------------------------------------------------
def _check_expression(cell, item, origin):
    try:
        logic.parse(item.value)
    except logic.ExpressionError as error:
        raise CompareError(f"{origin}:{item.line}: cell {cell}: {item.name} "
                           f"'{item.value}' cannot be read: {error}") from None


def _single(cell, group, name):
    found = [item for item in group.attributes if item.name == name]
    if len(found) > 1:
        raise CompareError(f"{group.origin}:{found[1].line}: cell {cell}: "
                           f"{group.label} repeats attribute '{name}'")
    return found[0] if found else None


def _kit_arcs(cell, pin_name, timing):
    related = _single(cell, timing, "related_pin")
    if related is None or not related.value.split():
        raise CompareError(f"{timing.origin}:{timing.line}: cell {cell}: "
                           f"pin {pin_name} has a timing group without related_pin")
    kind = _single(cell, timing, "timing_type")
    sense = _single(cell, timing, "timing_sense")
    when = _single(cell, timing, "when")
    if when is not None:
        _check_expression(cell, when, timing.origin)

    # a related_pin that lists several pins gives one arc for each
    tables = tuple(sorted({group.name for group in timing.groups if group.name in TABLE_NAMES}))
    return [ArcKey(pin_name, related_pin,
                   kind.value if kind else "combinational",
                   sense.value if sense else "",
                   _flat(when.value) if when else "", tables)
            for related_pin in related.value.split()]


def _kit_storage(cell, group, description):
    if group.name in description.groups:
        raise CompareError(f"{group.origin}:{group.line}: cell {cell}: "
                           f"second {group.name} group, which compare cannot hold")
    values = {}
    for name in sorted({item.name for item in group.attributes}):
        item = _single(cell, group, name)
        if name in GROUP_EXPRESSIONS:
            _check_expression(cell, item, group.origin)
        values[name] = item.value
    if group.complex:
        raise CompareError(f"{group.origin}:{group.complex[0].line}: cell {cell}: "
                           f"{group.label} holds '{group.complex[0].name}', which compare does not read")

    if group.name == "statetable":
        if len(group.arguments) != 2:
            raise CompareError(f"{group.origin}:{group.line}: cell {cell}: "
                               f"statetable needs input and state names, found {group.label}")
        inputs, states = (tuple(argument.split()) for argument in group.arguments)
        if "table" not in values:
            raise CompareError(f"{group.origin}:{group.line}: cell {cell}: statetable has no table")
        try:
            _table_rows(values["table"], inputs, states)
        except CompareError as error:
            raise CompareError(f"{group.origin}:{group.line}: cell {cell}: {error}") from None
        description.variables[group.name] = (inputs, states)
    else:
        description.variables[group.name] = tuple(group.arguments)
    description.groups[group.name] = values


def kit_description(cell_group):
    if cell_group.name != "cell" or len(cell_group.arguments) != 1:
        raise CompareError(f"{cell_group.origin}:{cell_group.line}: expected cell (NAME), "
                           f"found {cell_group.label}")
    cell = cell_group.arguments[0]
    description = Description(cell)

    for name in CELL_ATTRIBUTES:
        item = _single(cell, cell_group, name)
        if item is not None:
            description.cell_attributes[name] = item.value

    for group in cell_group.groups:
        if group.name in UNREAD_KINDS:
            raise CompareError(f"{group.origin}:{group.line}: cell {cell}: "
                               f"{group.label} is a group that compare does not read")
        if group.name in STORAGE_KINDS:
            _kit_storage(cell, group, description)
        if group.name != "pin":
            continue

        # pins, one group may name several
        for pin_name in group.arguments:
            if pin_name in description.pin_attributes:
                raise CompareError(f"{group.origin}:{group.line}: cell {cell}: pin {pin_name} appears twice")
            attributes = {}
            for name in PIN_ATTRIBUTES:
                item = _single(cell, group, name)
                if item is None:
                    continue
                if name in PIN_EXPRESSIONS:
                    _check_expression(cell, item, group.origin)
                attributes[name] = item.value
            description.pin_attributes[pin_name] = attributes
            for timing in group.children("timing"):
                description.arcs.extend(_kit_arcs(cell, pin_name, timing))
    return description


_cache = {}


def read_kit(path, names):
    path = Path(path)
    try:
        status = os.stat(path)
    except OSError as error:
        raise CompareError(f"{', '.join(names)}: the kit Liberty cannot be read: {error}") from None
    key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
    held = _cache.setdefault(key, {})

    # the whole file is parsed for any missing cell, so ask once for all of them
    missing = [name for name in names if name not in held]
    if missing:
        try:
            groups = libfile.read_cells(path, missing)
        except (OSError, libfile.LibertyError) as error:
            raise CompareError(f"{', '.join(missing)}: {error}") from None
        for name in missing:
            held[name] = kit_description(groups[name])
    return {name: copy.deepcopy(held[name]) for name in names}


# ---------------------------------------------------------------------------
# Functions
# ---------------------------------------------------------------------------
def _equivalent(cell, what, first, second):
    try:
        return logic.equivalent(first, second)
    except logic.ExpressionError as error:
        raise CompareError(f"{cell}: {what} '{first}' against '{second}' "
                           f"cannot be compared: {error}") from None


def _same_when(cell, ours, theirs):
    if not ours or not theirs:
        return ours == theirs
    return _equivalent(cell, "when", ours, theirs)


def _table_rows(table, inputs, states):
    try:
        return libfile.statetable_rows(table, inputs, states, (INPUT_VALUES, CURRENT_VALUES, NEXT_VALUES))
    except libfile.LibertyError as error:
        raise CompareError(str(error)) from None


def _matches(token, value):
    # level tokens match steady levels only, so a level row never fires on an edge
    if token == "-":
        return True
    if token.startswith("~"):
        return value != token[1:]
    return value == token


def _next_states(table, inputs, states, names, alphabets):
    # names that the table does not list are inputs it does not read
    rows = _table_rows(table, inputs, states)
    result = {}
    for vector in product(*(alphabets[name] for name in names)):
        levels = dict(zip(names, vector))
        for present in product("LH", repeat=len(states)):
            found = {}
            for number, (row_inputs, row_current, row_next) in enumerate(rows, 1):
                if not all(_matches(token, levels[name]) for name, token in zip(inputs, row_inputs)):
                    continue
                if not all(_matches(token, level) for token, level in zip(row_current, present)):
                    continue
                found[number] = tuple(level if token == "N" else token
                                      for token, level in zip(row_next, present))
            if len(set(found.values())) > 1:
                first, second = sorted(found)[:2]
                raise CompareError(f"statetable rows {first} and {second} disagree at "
                                   f"{' '.join(vector)} : {' '.join(present)}")
            result[vector, present] = next(iter(found.values())) if found else None
    return result


def _same_statetable(cell, ours, theirs):
    (our_table, (our_inputs, our_states)), (kit_table, (kit_inputs, kit_states)) = ours, theirs
    if len(our_states) != len(kit_states):
        return False
    tables = ((our_table, our_inputs, our_states), (kit_table, kit_inputs, kit_states))
    try:
        # an input takes edges as well as levels when either table has an edge row for it
        edges = set()
        for table, inputs, states in tables:
            for row_inputs, _, _ in _table_rows(table, inputs, states):
                edges |= {name for name, token in zip(inputs, row_inputs) if token in EDGE_VALUES}
        names = sorted(set(our_inputs) | set(kit_inputs))
        alphabets = {name: ("L", "H", "R", "F") if name in edges else ("L", "H") for name in names}
        ours_next, kit_next = (_next_states(*table, names, alphabets) for table in tables)
    except CompareError as error:
        raise CompareError(f"{cell}: {error}") from None
    return ours_next == kit_next


# ---------------------------------------------------------------------------
# Differences
# ---------------------------------------------------------------------------
def _value_text(kind, names):
    if kind == "statetable":
        inputs, states = names
        return f"{' '.join(inputs)}, {' '.join(states)}"
    return ", ".join(names)


def _same_variables(kind, ours, theirs):
    if kind == "statetable":
        return sorted(ours[0]) == sorted(theirs[0]) and tuple(ours[1]) == tuple(theirs[1])
    return tuple(ours) == tuple(theirs)


def _compare_values(label, ours, theirs, same):
    found = []
    for name in sorted(set(ours) | set(theirs)):
        if name not in theirs:
            found.append(f"{label} {name}: only in {OURS}")
        elif name not in ours:
            found.append(f"{label} {name}: only in {KIT}")
        elif not same(name, ours[name], theirs[name]):
            found.append(f"{label} {name}: {_quoted(ours[name])} in {OURS}, "
                         f"{_quoted(theirs[name])} in {KIT}")
    return found


def _arc_differences(cell, ours, theirs):
    left = list(theirs)
    only_ours, found = [], []

    # when is a function, so each arc of ours takes the first equal kit arc
    for arc in ours:
        for index, other in enumerate(left):
            if (arc.pin, arc.related_pin, arc.timing_type, arc.timing_sense) == \
               (other.pin, other.related_pin, other.timing_type, other.timing_sense) and \
               _same_when(cell, arc.when, other.when):
                if arc.tables and other.tables and arc.tables != other.tables:
                    found.append(f"arc tables: {arc.text()}: \"{', '.join(arc.tables)}\" in {OURS}, "
                                 f"\"{', '.join(other.tables)}\" in {KIT}")
                del left[index]
                break
        else:
            only_ours.append(arc)

    for side, arcs in ((OURS, only_ours), (KIT, left)):
        for text, count in Counter(arc.text() for arc in arcs).items():
            repeat = f" ({count} times)" if count > 1 else ""
            found.append(f"arc only in {side}: {text}{repeat}")
    return found


def _group_differences(cell, ours, theirs):
    found = []
    for kind in sorted(set(ours.groups) | set(theirs.groups)):
        if kind not in theirs.groups:
            found.append(f"group {kind} only in {OURS}")
            continue
        if kind not in ours.groups:
            found.append(f"group {kind} only in {KIT}")
            continue

        # state variable names
        if kind not in ours.variables or kind not in theirs.variables:
            raise CompareError(f"{cell}: group {kind} has no state variable names")
        our_names, kit_names = ours.variables[kind], theirs.variables[kind]
        if not _same_variables(kind, our_names, kit_names):
            found.append(f"group {kind} variables: {_quoted(_value_text(kind, our_names))} in {OURS}, "
                         f"{_quoted(_value_text(kind, kit_names))} in {KIT}")

        def same(name, first, second):
            if name in GROUP_EXPRESSIONS:
                return _equivalent(cell, f"group {kind} {name}", first, second)
            if name in CLEAR_PRESET_VARS:
                for value in (first, second):
                    if _flat(value) not in CLEAR_PRESET_LEVEL:
                        raise CompareError(f"{cell}: group {kind} {name} '{value}' is not one of "
                                           f"{' '.join(CLEAR_PRESET_LEVEL)}")
            if kind == "statetable" and name == "table":
                return _same_statetable(cell, (first, our_names), (second, kit_names))
            return _flat(first) == _flat(second)

        kept = {side: {name: value for name, value in groups[kind].items() if name not in IGNORED_GROUP_KEYS}
                for side, groups in ((OURS, ours.groups), (KIT, theirs.groups))}
        found += _compare_values(f"group {kind} attribute", kept[OURS], kept[KIT], same)
    return found


def _check_description(side, description):
    cell = description.cell
    expressions = [(f"{arc.text()} when", arc.when) for arc in description.arcs if arc.when]
    for kind, values in description.groups.items():
        expressions += [(f"group {kind} {name}", value) for name, value in values.items()
                        if name in GROUP_EXPRESSIONS]
    for pin, values in description.pin_attributes.items():
        expressions += [(f"pin {pin} {name}", value) for name, value in values.items()
                        if name in PIN_EXPRESSIONS]
    for what, value in expressions:
        try:
            logic.parse(value)
        except logic.ExpressionError as error:
            raise CompareError(f"{cell}: {what} '{value}' in {side} cannot be read: {error}") from None

    if "statetable" in description.groups:
        if "statetable" not in description.variables:
            raise CompareError(f"{cell}: group statetable in {side} has no input and state names")
        try:
            _table_rows(description.groups["statetable"].get("table", ""),
                        *description.variables["statetable"])
        except CompareError as error:
            raise CompareError(f"{cell}: {error} in {side}") from None


def differences(ours, theirs):
    if ours.cell != theirs.cell:
        raise CompareError(f"{ours.cell} cannot be compared with the kit's {theirs.cell}")
    cell = ours.cell
    _check_description(OURS, ours)
    _check_description(KIT, theirs)
    found = _arc_differences(cell, ours.arcs, theirs.arcs)
    found += _group_differences(cell, ours, theirs)

    def plain(name, first, second):
        return _flat(first) == _flat(second)

    def pin_same(name, first, second):
        if name in PIN_EXPRESSIONS:
            return _equivalent(cell, f"pin {name}", first, second)
        return _flat(first) == _flat(second)

    found += _compare_values("cell attribute", ours.cell_attributes, theirs.cell_attributes, plain)
    for pin in sorted(set(ours.pin_attributes) | set(theirs.pin_attributes)):
        found += _compare_values(f"pin {pin} attribute", ours.pin_attributes.get(pin, {}),
                                 theirs.pin_attributes.get(pin, {}), pin_same)
    return sorted(found)


# ---------------------------------------------------------------------------
# Expected differences
# ---------------------------------------------------------------------------
def read_expected(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CompareError(f"expected differences cannot be read: {error}") from None

    expected, first_line = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [part.strip() for part in line.split("|")]
        if len(fields) != 3:
            raise CompareError(f"{path}:{number}: expected CELL | difference | reason, "
                               f"found {len(fields)} fields")
        cell, difference, reason = fields
        if not cell or not difference:
            raise CompareError(f"{path}:{number}: a row needs a cell and a difference")
        if not reason:
            raise CompareError(f"{path}:{number}: {cell} '{difference}' has no reason")

        # a short name would never meet a checked cell and the row would pass unseen
        if kit.full_cell_name(cell) != cell:
            raise CompareError(f"{path}:{number}: cell '{cell}' must be named in full")
        key = (cell, difference)
        if key in expected:
            raise CompareError(f"{path}:{number}: {cell} '{difference}' is already "
                               f"listed at line {first_line[key]}")
        expected[key] = reason
        first_line[key] = number
    return expected


def judge(found, expected, cells_checked):
    checked = set(cells_checked) | set(found)
    unexplained = sorted({(cell, text) for cell, texts in found.items() for text in texts
                          if (cell, text) not in expected})
    stale = sorted((cell, text) for cell, text in expected
                   if cell in checked and text not in found.get(cell, ()))
    return unexplained, stale


# ---------------------------------------------------------------------------
# Discovered side
# ---------------------------------------------------------------------------
RELEASE_CELLS = ("DFFHQNx1", "DFFLQNx2", "DHLx1", "DLLx2", "ICGx1", "DFFASRHQNx1")
EXPECTED = Path(__file__).resolve().parents[2] / "tests" / "cases" / "kit_arc_differences.txt"


def describe(discovery, confirmed):
    """The cell as olarcfinder would write it: confirmed arcs, storage group and pin attributes."""
    cell = discovery.cell
    description = Description(cell.name)
    description.arcs = [ArcKey(c.pin, c.related_pin, c.timing_type, c.timing_sense, c.when, _table_names(c))
                        for c in confirmed if not c.internal]
    if discovery.group is not None:
        description.groups[discovery.group.kind] = dict(discovery.group.attributes)
        description.variables[discovery.group.kind] = tuple(discovery.group.variables)
    description.cell_attributes = dict(discovery.cell_attributes)

    for pin in cell.inputs:
        description.pin_attributes[pin] = {"direction": "input"}
    for pin in cell.outputs:
        description.pin_attributes[pin] = {"direction": "output"}
        function = discovery.functions.get(pin, "")
        state_function = discovery.pin_attributes.get(pin, {}).get("state_function")
        if function and function != logic.UNDETERMINED and not state_function:
            description.pin_attributes[pin]["function"] = function
    for pin, attributes in discovery.pin_attributes.items():
        description.pin_attributes.setdefault(pin, {}).update(attributes)
    return description


def _table_names(candidate):
    if candidate.kind == "delay":
        names = [name for table in candidate.tables for name in (f"cell_{table}", f"{table}_transition")]
    else:
        names = [f"{table}_constraint" for table in candidate.tables]
    return tuple(sorted(names))


def _confirmed_arcs(names, corner, root, workers):
    """Confirm every candidate of the cells that have any; the others carry no arcs."""
    kinds = (classify.FLIP_FLOP, classify.LATCH, classify.CLOCK_GATE)
    discoveries = {name: classify.discover(netlist.read_cell(name)) for name in names}
    setups = [characterize.prepare(name, corner, root, kinds=kinds)
              for name, found in discoveries.items() if found.kind in kinds]
    checked = {found.setup.cell.name: found for found in characterize.confirm_cells(setups, workers)}
    result = {}
    for name, found in discoveries.items():
        confirmation = checked.get(found.cell.name)
        result[name] = (found, confirmation)
    return result


def run(names, expected_path=EXPECTED, corner="tt", root="build", workers=None):
    """Lines to print and the exit status of one comparison."""
    names = [kit.full_cell_name(name) for name in names]
    expected = read_expected(expected_path)
    checked = _confirmed_arcs(names, corner, root, workers)
    theirs = read_kit(kit.corner(corner).kit_lib, names)

    lines, found = [], {}
    for name in names:
        discovery, confirmation = checked[name]
        confirmed = confirmation.confirmed if confirmation else []
        candidates = confirmation.candidates if confirmation else []
        rejected = confirmation.rejected if confirmation else []
        runs = sum(c.internal for c in candidates)
        confirmed_runs = sum(c.internal for c in confirmed)
        candidates = [c for c in candidates if not c.internal]
        confirmed = [c for c in confirmed if not c.internal]
        written = {c.name for c in candidates}
        rejected_runs = [entry for entry in rejected if entry["arc"] not in written]
        rejected = [entry for entry in rejected if entry["arc"] in written]
        found[name] = differences(describe(discovery, confirmed), theirs[name])
        explained = sum((name, text) in expected for text in found[name])
        lines.append(f"{name}: {discovery.kind}, {len(candidates)} candidate arcs, {len(confirmed)} confirmed, "
                     f"{len(rejected)} rejected, {len(found[name])} differences from the kit, "
                     f"{explained} explained")
        if runs:
            lines.append(f"  {runs} more runs at the levels that conditions leave free, {confirmed_runs} confirmed")
        for note in discovery.notes:
            lines.append(f"  note: {note}")
        for entry in rejected + rejected_runs:
            lines.append(f"  rejected: {entry['arc']}: {entry['reason']}")
        for text in found[name]:
            state = "explained" if (name, text) in expected else "UNEXPLAINED"
            lines.append(f"  {state}: {text}")

    unexplained, stale = judge(found, expected, names)
    for cell, text in stale:
        lines.append(f"{cell}: listed difference no longer occurs: {text}")
    total = sum(len(texts) for texts in found.values())
    if unexplained or stale:
        lines.append(f"compare failed: {len(unexplained)} unexplained and {len(stale)} stale "
                     f"of {total} differences over {len(names)} cells")
        return lines, 1
    lines.append(f"compare passed: {total} differences over {len(names)} cells, every one explained "
                 f"in {expected_path}")
    return lines, 0
