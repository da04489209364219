# ---------------------------------------------------------------------------
# measure.py : deck rendering and reading for delay, search and capacitance
# ---------------------------------------------------------------------------
import math
import re
from bisect import bisect_right
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import bounds, runner, seeds
from ..discover import classify, kit, topology
from ..discover.switch import HIGH, LOW

DECKS = Path(__file__).parent / "decks"

# timing of every deck, in seconds
LEAD            = 40e-12
DELAY_SETTLE    = 60e-12
SETTLE_PER_FF   = 12e-12
CONFIRM_SETTLE  = 150e-12
MAX_STEP        = 2e-12
RESOLUTION      = 0.1e-12
SEED_WIDTH      = 4e-12
MAX_WIDEN       = 8
MAX_TRIALS      = 60
MAX_EXTEND      = 3
MARGIN          = 100e-12
PRIOR_SLEW      = 10e-12
PRIOR_WIDTH     = 80e-12
PRIOR_GAP       = 40e-12
PRIOR_SETTLE    = 100e-12

# search window after the last measured ramp: (1 + f) delay + 1.25 transition + 50 ps
WINDOW_TRANSITION = 1.25
WINDOW_EXTRA      = 50e-12

# load index of a table's first search, by arc class: the load with the largest bound at most
# points of the load study of the sample cells (reports/load_study_tt.md)
FIRST_LOAD = {"setup": 0, "hold": 0, "recovery": 0, "removal": 0, "min_pulse_width": 0}

# confirmation runs before any delay table exists, so at a light load with a short window
CONFIRM_LOAD_INDEX = 1

# model-guided search: reach of a step while one side is unverified, the closing distance and
# the span of ln() the law may be solved over
REACH      = 4e-12
CLOSE      = 0.08e-12
LAW_RANGE  = 40

# start histories of a search
CLOCKED, HELD = "clocked", "held"

COLLAPSED = re.compile(r"Timestep too small")


class MeasureError(Exception):
    pass


@dataclass
class Setup:
    """What every deck of one cell at one corner shares."""
    discovery: object
    corner: object
    header: object
    root: Path
    cache: Path
    pushout: float = 0.10

    @property
    def cell(self):
        return self.discovery.cell

    @property
    def vdd(self):
        return self.header.voltage

    def folder(self, job):
        return self.root / "runs" / kit.short_cell_name(self.cell.name) / self.corner.name / job

    def run(self, job, deck):
        return runner.run(deck, self.folder(job), files={"cell.sp": self.cell.spice()},
                          cache_dir=str(self.cache), osdi=str(kit.osdi_path()))


def render(name, values):
    text = (DECKS / name).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("$&", ""):
        leftover = [w for w in text.split() if w.count("@") >= 2]
        if leftover:
            raise MeasureError(f"{name}: placeholders left unfilled: {leftover[:3]}")
    return text


def seconds(value):
    return f"{value:.6g}"


# ---------------------------------------------------------------------------
# initial levels
# ---------------------------------------------------------------------------
def initial_levels(discovery, inputs, output_level):
    """Switch-level solution for the input levels with the output at the wanted rail."""
    cell = discovery.cell
    fixed = {pin: HIGH if level else LOW for pin, level in inputs.items()}
    output = discovery.outputs[0]
    loops = list(discovery.state_nets)
    for states in product((LOW, HIGH), repeat=len(loops)):
        start = {discovery.state_nets[l]: s for l, s in zip(loops, states)}
        levels = topology.settle(cell, discovery.parts, fixed, start)
        if levels[output] == (HIGH if output_level else LOW) and _driven(cell, levels):
            return _fill_floating(cell, levels)
    raise MeasureError(f"{cell.name}: no stored state gives {output}={output_level} "
                       f"with {', '.join(f'{k}={v}' for k, v in inputs.items())}")


def _driven(cell, levels):
    gates = {t.gate for t in cell.transistors}
    return all(levels[n] in (HIGH, LOW) for n in cell.nets if n in gates or n in cell.ports)


def _fill_floating(cell, levels):
    # a stack node between two off devices floats: start it at the rail of its devices
    filled = dict(levels)
    for net in cell.nets:
        if filled[net] in (HIGH, LOW):
            continue
        kinds = {t.kind for t in cell.transistors if net in (t.drain, t.source)}
        filled[net] = HIGH if kinds == {"p"} else LOW
    return filled


# ---------------------------------------------------------------------------
# start state, clocked in
# ---------------------------------------------------------------------------
@dataclass
class Start:
    """Edges that store the start state through one clock cycle, then set the case's levels."""
    levels: dict
    inputs: dict
    edges: dict
    begin: float


def resting_level(discovery):
    """Clock level at which nothing new is stored."""
    active = int(classify.active_level(discovery.sense) == HIGH)
    return active if discovery.kind == classify.CLOCK_GATE else 1 - active


def clock_in(discovery, case):
    """One clock cycle that stores the case's start state, and the moves to its start levels.

    The cycle runs with data at levels that store the wanted state and every asynchronous
    pin at the level that the case starts from. The clock then takes its start level, and
    the other pins follow one gap later, so a flop that starts with its clock at the active
    level captures before its data moves.
    A floating stack node then holds the charge of a real cycle instead of the rail set by
    .ic, which moved the D-falling hold of DFFHQNx1 by 4.3 ps at 320 ps of D slew.
    """
    cell, clock = discovery.cell, discovery.clock
    output = discovery.outputs[0]
    rest = resting_level(discovery)
    # an asynchronous pin that the case starts asserted stays asserted through the cycle, as
    # during a reset with the clock running; asserting it only after the cycle left an
    # internal node of DFFASRHQNx1 charged otherwise and its RESETN recovery 10 ps short
    asynchronous = {pin: case.inputs.get(pin, int(level == HIGH)) for pin, level in discovery.inactive.items()}
    data = [pin for pin in cell.inputs if pin != clock and pin not in asynchronous]
    wanted = HIGH if case.output_start else LOW
    own = tuple(case.inputs[pin] for pin in data)
    vectors = sorted(product((0, 1), repeat=len(data)), key=lambda vector: vector != own)

    def fixed(levels):
        return {pin: HIGH if level else LOW for pin, level in levels.items()}

    for vector in vectors:
        loaded = {clock: rest, **dict(zip(data, vector)), **asynchronous}
        opened = {**loaded, clock: 1 - rest}
        clocked = {**loaded, clock: case.inputs[clock]}
        stored = None
        for states in product((LOW, HIGH), repeat=len(discovery.state_nets)):
            start = dict(zip(discovery.state_nets.values(), states))
            levels = topology.settle(cell, discovery.parts, fixed(loaded), start)
            levels = topology.settle(cell, discovery.parts, fixed(opened), levels)
            cycled = topology.settle(cell, discovery.parts, fixed(loaded), levels)
            levels = topology.settle(cell, discovery.parts, fixed(clocked), cycled)
            levels = topology.settle(cell, discovery.parts, fixed(case.inputs), levels)
            if levels[output] != wanted or not _driven(cell, cycled):
                break
            stored = stored or cycled
        else:
            edges = _prior_edges(loaded, case.inputs, clock)
            return Start(_fill_floating(cell, stored), loaded, edges, _begin(loaded, case.inputs, clock))
    raise MeasureError(f"{cell.name}: no data levels clocked in give {output}={case.output_start} "
                       f"with {', '.join(f'{k}={v}' for k, v in case.inputs.items())}")


def held(discovery, case):
    """Start for a case that asserts an asynchronous pin: the inputs at the case's levels since
    power-up and no clock-in cycle, the deck beginning at its operating point.

    The asserted pin forces the state, so the operating point converges. It leaves floating
    nodes where a long reset with the clock stopped leaves them, which moved the RESETN
    removal of DFFASRHQNx1 by 4 ps against a reset held through a clock cycle.
    """
    levels = initial_levels(discovery, case.inputs, case.output_start)
    edges = {pin: [] for pin in case.inputs}
    return Start(levels, dict(case.inputs), edges, LEAD + PRIOR_SETTLE)


def asserts(discovery, case):
    """True when the case starts with an asynchronous pin asserted."""
    return any(case.inputs.get(pin) == 1 - int(level == HIGH) for pin, level in discovery.inactive.items())


def _prior_times(loaded, inputs, clock):
    moved = LEAD + PRIOR_WIDTH + PRIOR_GAP
    clock_time = moved if inputs[clock] != loaded[clock] else None
    others_time = moved + PRIOR_GAP if clock_time is not None else moved
    return clock_time, others_time


def _prior_edges(loaded, inputs, clock):
    clock_time, others_time = _prior_times(loaded, inputs, clock)
    edges = {pin: [] for pin in loaded}
    edges[clock] = [LEAD, LEAD + PRIOR_WIDTH] + ([clock_time] if clock_time is not None else [])
    for pin, level in inputs.items():
        if pin != clock and level != loaded[pin]:
            edges[pin].append(others_time)
    return {pin: [(seconds(time), seconds(PRIOR_SLEW)) for time in times] for pin, times in edges.items()}


def _begin(loaded, inputs, clock):
    return _prior_times(loaded, inputs, clock)[1] + PRIOR_SETTLE


def ic_lines(discovery, levels, vdd):
    cell = discovery.cell
    lines = []
    for net in sorted(cell.nets):
        if net in cell.ports and net not in cell.outputs:
            continue
        volts = vdd if levels[net] == HIGH else 0.0
        nodes = [f"v({node})={volts:g}" if node in cell.ports else f"v(xcell.{node})={volts:g}"
                 for node in cell.net_nodes[net]]
        for start in range(0, len(nodes), 6):
            lines.append(".ic " + " ".join(nodes[start:start + 6]))
    return "\n".join(lines)


def _ports(cell):
    return " ".join(cell.ports)


def _probes(cell):
    return " ".join(f"v({pin})" for pin in cell.inputs + cell.outputs)


def _ramp(start_level, time, slew):
    """PWL pairs of one straight ramp whose 10-90 % time is `slew`, centred on `time`."""
    first = "{vdd}" if start_level else "0"
    second = "0" if start_level else "{vdd}"
    return [(f"{{{time}-{slew}/1.6}}", first), (f"{{{time}+{slew}/1.6}}", second)]


def _ramps(start_level, edges):
    points = [("0", "{vdd}" if start_level else "0")]
    level = start_level
    for time, slew in edges:
        points += _ramp(level, time, slew)
        level = 1 - level
    return points


def _source(pin, start_level, edges):
    points = _ramps(start_level, edges)
    return f"v{pin.lower()} {pin} 0 pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def _pulse(pin, start_level, prior, start):
    """Clock pulse 50 %-to-50 % wide `off`; below one full ramp it becomes a runt triangle."""
    ramp = "(rslew/0.8)"
    begin = "(tc-rslew/1.6)"
    rise = f"min({ramp},(off+{ramp})/2)"
    share = f"min(1,(off+{ramp})/(2*{ramp}))"
    peak = f"{{vdd*{share}}}" if start_level == 0 else f"{{vdd-vdd*{share}}}"
    rest = "{vdd}" if start_level else "0"
    points = _ramps(start, prior) + [(f"{{{begin}}}", rest), (f"{{{begin}+{rise}}}", peak),
                                     (f"{{max(td-rslew/1.6,{begin}+{rise}+1f)}}", peak), ("{td+rslew/1.6}", rest)]
    return f"v{pin.lower()} {pin} 0 pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def _static(pin, level):
    return f"v{pin.lower()} {pin} 0 {'{vdd}' if level else '0'}"


def _stimulus(cell, case, start, moving):
    """Sources of every input: the clock-in edges, then the measured edges in `moving`."""
    sources = []
    for pin in cell.inputs:
        prior = start.edges[pin]
        if pin in moving:
            sources.append(moving[pin](start.inputs[pin], prior))
        elif prior:
            sources.append(_source(pin, start.inputs[pin], prior))
        else:
            sources.append(_static(pin, case.inputs[pin]))
    return sources


# ---------------------------------------------------------------------------
# delay tables
# ---------------------------------------------------------------------------
def serpentine(rows, columns):
    order = []
    for i in range(rows):
        cols = range(columns) if i % 2 == 0 else reversed(range(columns))
        order += [(i, j) for j in cols]
    return order


def delay_deck(setup, arc, case, points):
    cell, header = setup.cell, setup.header
    output = arc.pin

    # a cell with no storage starts at its operating point, as a held start does
    if setup.discovery.kind == classify.COMBINATIONAL:
        start = held(setup.discovery, case)
    else:
        start = clock_in(setup.discovery, case)
    moving = {arc.related_pin: lambda level, prior: _source(arc.related_pin, level, prior + [("tedge", "slew")])}
    sources = _stimulus(cell, case, start, moving)
    rise = case.table == "rise"
    blocks = []
    for index, (slew, load) in points:
        blocks.append(render("delay_point.sp", {
            "POINT": index, "SLEW": seconds(slew), "LOAD": seconds(load),
            "LEAD": seconds(start.begin), "WAIT": seconds(PRIOR_SETTLE), "SETTLE": seconds(DELAY_SETTLE),
            "SETTLE_PER_FF": seconds(SETTLE_PER_FF), "MAX_STEP": seconds(MAX_STEP), "MAX_EXTEND": MAX_EXTEND,
            "OUTPUT": output, "RELATED": arc.related_pin,
            "RELATED_EDGE": case.related_edge, "OUTPUT_EDGE": case.table,
            "START": case.output_start, "FINAL": case.output_final,
            "FIRST": "lower" if rise else "upper", "SECOND": "upper" if rise else "lower",
        }))
    return render("delay.sp", {
        "TITLE": f"{cell.name} {arc.name} {case.table} at {setup.corner.name}",
        "MODEL_CARD": setup.corner.model_card, "TEMP": f"{header.temperature:g}",
        "VDD": f"{setup.vdd:g}", "SOURCES": "\n".join(sources), "PORTS": _ports(cell),
        "CELL": cell.name, "OUTPUT": output, "IC": ic_lines(setup.discovery, start.levels, setup.vdd),
        "SAVE": _probes(cell), "SLEW_LOWER": f"{header.slew_lower_rise / 100:g}", "SLEW_UPPER": f"{header.slew_upper_rise / 100:g}",
        "POINTS": "\n".join(blocks),
    })


def measure_delay(setup, arc, case, slews=None, loads=None):
    """Delay and transition tables, in library time units, indexed [slew][load]."""
    header = setup.header
    slews = slews or header.delay_slews
    loads = loads or header.delay_loads
    points = []
    for i, j in serpentine(len(slews), len(loads)):
        points.append((i * len(loads) + j, (slews[i] * header.time_scale, loads[j] * header.capacitance_scale)))
    deck = delay_deck(setup, arc, case, points)
    job = f"{_job_name(arc)}_{case.table}"
    result = setup.run(job, deck)
    found = {}
    for record in result.records:
        index = int(record["point"])
        if record.get("class") != "pass":
            raise MeasureError(f"{setup.cell.name} {arc.name} {case.table} point {index}: "
                               f"output started at {record.get('start')} V and ended at {record.get('level')} V "
                               f"after {int(record.get('waited', 0))} longer waits and "
                               f"{int(record.get('extended', 0))} longer windows, not within 10 % of the "
                               f"expected rails; deck {setup.folder(job)}/deck.sp")
        found[index] = (record["delay"] / header.time_scale, record["transition"] / header.time_scale)
    missing = [index for index, _ in points if index not in found]
    if missing:
        raise MeasureError(f"{setup.cell.name} {arc.name} {case.table}: no result for points {missing}")
    delay = [[found[i * len(loads) + j][0] for j in range(len(loads))] for i in range(len(slews))]
    transition = [[found[i * len(loads) + j][1] for j in range(len(loads))] for i in range(len(slews))]
    return delay, transition, result


def _job_name(arc):
    name = f"{arc.timing_type}_{arc.related_pin}_{arc.pin}"
    if arc.when:
        name += "_when_" + "_".join(word.replace("!", "n") for word in arc.when.split() if word != "*")
    return name.lower()


# ---------------------------------------------------------------------------
# search windows from the delay tables
# ---------------------------------------------------------------------------
@dataclass
class Settling:
    """Delay and transition tables into the output, in seconds, indexed [slew][load]."""
    slews: list
    loads: list
    delays: list
    transitions: list
    pushout: float

    def window(self, slews, load):
        """Time a trial runs on after its last measured ramp, rounded up to a whole ps.

        The worst delay and transition of every table at the point's slews and load set it,
        so a heavily loaded output settles before the trial is classed.
        """
        try:
            column = next(j for j, value in enumerate(self.loads) if math.isclose(value, load, rel_tol=1e-6))
        except StopIteration:
            raise MeasureError(f"load {load:g} fF is not on the delay grid {self.loads}") from None
        delay = max(_along(self.slews, table, slew, column) for table in self.delays for slew in slews)
        transition = max(_along(self.slews, table, slew, column) for table in self.transitions for slew in slews)
        if delay <= 0 or transition <= 0:
            raise MeasureError(f"delay {delay:.4g} s and transition {transition:.4g} s must be positive "
                               f"to size a window at {load:g} fF")
        window = (1 + self.pushout) * delay + WINDOW_TRANSITION * transition + WINDOW_EXTRA
        return math.ceil(window / 1e-12 - 1e-6) * 1e-12


def _along(slews, table, slew, column):
    """Linear value along the slew axis of one load column, refused outside the grid."""
    if not slews[0] * (1 - 1e-6) <= slew <= slews[-1] * (1 + 1e-6):
        raise MeasureError(f"slew {slew:.4g} s lies outside the delay grid ({slews[0]:.4g} to {slews[-1]:.4g} s)")
    if len(slews) == 1:
        return table[0][column]
    slew = min(max(slew, slews[0]), slews[-1])
    at = min(bisect_right(slews, slew) - 1, len(slews) - 2)
    share = (slew - slews[at]) / (slews[at + 1] - slews[at])
    return (1 - share) * table[at][column] + share * table[at + 1][column]


def settling(setup, payloads, slews=None, loads=None):
    """Settling of a cell from its measured (delay, transition) tables in library units, on the
    header's delay grid unless other slews and loads are given."""
    header = setup.header
    if not payloads:
        raise MeasureError(f"{setup.cell.name}: no delay table to size the search windows from")
    scale = header.time_scale
    slews = header.delay_slews if slews is None else slews
    loads = header.delay_loads if loads is None else loads
    return Settling([slew * scale for slew in slews], list(loads),
                    [[[value * scale for value in row] for row in delay] for delay, _ in payloads],
                    [[[value * scale for value in row] for row in transition] for _, transition in payloads],
                    setup.pushout)


def settling_at(setup, candidates, slews, loads):
    """Settling measured at some slews and loads only, from every delay candidate's cases."""
    payloads = []
    for candidate in candidates:
        if candidate.kind != "delay" or candidate.worst_of:
            continue
        for case in candidate.cases:
            delay, transition, _ = measure_delay(setup, candidate, case, slews=slews, loads=loads)
            payloads.append((delay, transition))
    return settling(setup, payloads, slews, loads)


# ---------------------------------------------------------------------------
# searches: setup, hold and pulse width
# ---------------------------------------------------------------------------
def search_deck(setup, arc, case, points, settled=None, start_kind=CLOCKED, max_step=MAX_STEP, part=None, seed=None,
                checks=None, confirm=False, loads=None):
    """One session over `points`.

    A confirmation runs the short bracket check of search_point.sp at one light load before
    any delay table exists. Every other session is a part of a guided table: each point is
    searched at one load and checked at the other index loads, its windows sized from
    `settled`. A column starts from the seed of its first-row point, and a part whose points
    are only checked (another side state of a free pin) takes each point's candidates from
    `checks`. A probe is a part of one point only checked at `loads`, a few of the index loads.
    """
    cell, header = setup.cell, setup.header
    if confirm == (part is not None):
        raise MeasureError(f"{cell.name} {arc.name}: a search deck is either a confirmation or a part of a table")
    if part is not None and settled is None:
        raise MeasureError(f"{cell.name} {arc.name}: a search needs the delay tables to size its windows")
    if part is not None and part.column is not None and seed is None and checks is None:
        raise MeasureError(f"{cell.name} {arc.name}: column {part.column} needs the seed of its first-row point")
    output = setup.discovery.outputs[0]
    start = held(setup.discovery, case) if start_kind == HELD else clock_in(setup.discovery, case)
    if arc.kind == "mpw":
        moving = {arc.related_pin: lambda level, prior: _pulse(arc.related_pin, case.inputs[arc.related_pin],
                                                                prior, level)}
    else:
        moving = {arc.related_pin: lambda level, prior: _source(arc.related_pin, level, prior + [("tc", "rslew")]),
                  arc.pin: lambda level, prior: _source(arc.pin, level, prior + [("td", "cslew")])}
    sources = _stimulus(cell, case, start, moving)

    if case.criterion == "delay":
        trig_pin, trig_edge = case.delay_from
        out_edge = "rise" if case.output_final else "fall"
        measure = (f"meas tran dly trig v({trig_pin}) val=$&half {trig_edge}=last "
                   f"targ v({output}) val=$&half {out_edge}=last\n    let const.delay = dly")
    else:
        measure = "let const.delay = 0"

    blocks = []
    loads = header.delay_loads if loads is None else loads
    step = (DECKS / "guided_step.sp").read_text().rstrip("\n")
    for index, (constrained, related) in points:
        far_pass, far_fail = bracket(arc, constrained, related)
        values = {
            "POINT": index, "CSLEW": seconds(constrained), "RSLEW": seconds(related),
            "FAR_PASS": seconds(far_pass), "FAR_FAIL": seconds(far_fail),
            "DATA_SIGN": case.data_sign, "LEAD": seconds(start.begin), "WAIT": seconds(PRIOR_SETTLE),
            "MAX_EXTEND": MAX_EXTEND, "MAX_STEP": seconds(max_step), "OUTPUT": output,
            "START": case.output_start, "FINAL": case.output_final,
            "MEASURE": measure, "MAX_TRIALS": MAX_TRIALS, "UIC": "" if start_kind == HELD else "uic",
        }
        if confirm:
            blocks.append(render("search_point.sp", {
                **values, "WINDOW": seconds(CONFIRM_SETTLE), "MAX_WIDEN": 0, "SEED_WIDTH": seconds(SEED_WIDTH),
                "FIRST_PHASE": 0 if case.criterion == "delay" else 1,
                "CRITERION_DELAY": int(case.criterion == "delay"), "CONFIRM": 1}))
            continue
        windows = [settled.window((constrained, related), load) for load in loads]
        blocks.append(render("guided_point.sp", {
            **values, "STEP": step, "CHAIN": seconds(constrained if part.column is not None else related),
            "WINDOWS": _vector(windows), "MAX_WIDEN": MAX_WIDEN,
            "REACH": seconds(REACH), "CRITERION_DELAY": int(case.criterion == "delay"),
            "CHECK_ONLY": int(checks is not None), "PRESET": preset(checks[index]) if checks is not None else ""}))
    first = loads[CONFIRM_LOAD_INDEX] if confirm else loads[0]
    return render("search.sp", {
        "TITLE": f"{cell.name} {arc.name} {case.table} at {setup.corner.name}" + (f", {part.name}" if part else ""),
        "MODEL_CARD": setup.corner.model_card, "TEMP": f"{header.temperature:g}",
        "VDD": f"{setup.vdd:g}", "SOURCES": "\n".join(sources), "PORTS": _ports(cell),
        "CELL": cell.name, "OUTPUT": output, "LOAD": seconds(first * header.capacitance_scale), "SAVE": _probes(cell),
        "IC": "" if start_kind == HELD else ic_lines(setup.discovery, start.levels, setup.vdd),
        "PUSHOUT": f"{setup.pushout:g}", "RESOLUTION": seconds(RESOLUTION),
        "CARRY": "" if confirm else carry(setup, arc, case, part, seed, loads),
        "POINTS": "\n".join(blocks),
    })


def first_load(arc):
    """Load index of a table's first search, named by the load study for the arc's class."""
    family = "min_pulse_width" if arc.kind == "mpw" else arc.timing_type.rsplit("_", 1)[0]
    if family not in FIRST_LOAD:
        raise MeasureError(f"{arc.name}: no first search load for the arc class '{family}'")
    return FIRST_LOAD[family]


def carry(setup, arc, case, part, seed=None, loads=None):
    """Control-block lines that start a part's chain: the index loads (or the few loads of a
    probe), and the first point's search load and neighbour figures, from a seed or none."""
    header = setup.header
    loads = [load * header.capacitance_scale for load in (header.delay_loads if loads is None else loads)]
    first = part.first_slew if seed else 0
    lines = [f"compose loads values {_vector(loads)}", f"let nloads = {len(loads)}",
             f"let nbload = {seed.load if seed else first_load(arc)}",
             f"let nbn = {int(bool(seed))}", f"let nb1 = {seconds(seed.bound) if seed else 0}",
             f"let nb1s = {seconds(first)}", "let nb2 = 0", "let nb2s = 0",
             f"let ntau = {seconds(seed.tau) if seed else 0}", f"let ngap = {seconds(seed.gap) if seed else 0}",
             f"let nslope = {seed.slope:.6g}" if seed else "let nslope = 0",
             "let refd = 0",
             f"let close = {seconds(CLOSE)}", f"let lawspan = {seconds(seeds.LIMITS[case.criterion][2])}",
             f"let lawrange = {LAW_RANGE}", f"let taumin = {seconds(seeds.LIMITS[case.criterion][0])}",
             f"let taumax = {seconds(seeds.LIMITS[case.criterion][1])}"]
    return "\n".join(lines)


def _vector(values):
    """Values of a deck vector. ngspice's compose makes a scalar of a single value, which cannot
    be indexed, so a probe at one load repeats it; the deck reads only the first nloads."""
    values = list(values) * (2 if len(values) == 1 else 1)
    return " ".join(seconds(value) for value in values)


def preset(seed):
    """Candidates and neighbour figures of a point that is only checked, from the seed of the
    same point under the side state that was searched."""
    return "\n".join([f"let cpo = {seconds(seed.bound)}", f"let cpf = {seconds(seed.passfail)}", "let nbn = 1",
                      f"let nb1 = {seconds(seed.bound)}", f"let ntau = {seconds(seed.tau)}",
                      f"let ngap = {seconds(seed.gap)}", f"let nslope = {seed.slope:.6g}"])


def bracket(arc, constrained, related):
    """Far-pass and far-fail offsets of one point."""
    ramps = (constrained + related) / 1.6
    if arc.kind == "mpw":
        return related / 0.8 + 4 * MARGIN, 0.5e-12
    return ramps + MARGIN, -(ramps + MARGIN)


def starts_of(discovery, case):
    """Start histories to search a case from: a case that asserts an asynchronous pin also
    starts held, because its bound depends on how long the pin has been asserted."""
    return (CLOCKED, HELD) if asserts(discovery, case) else (CLOCKED,)


@dataclass
class Part:
    """Points of a table that one search job runs: the first row or one column."""
    name: str
    points: list
    column: int | None = None
    first_slew: float = 0.0


def table_points(setup, arc):
    """Every point of a search table as (index, (constrained, related) slews in seconds), and its shape."""
    header, scale = setup.header, setup.header.time_scale
    if arc.kind == "mpw":
        slews = header.mpw_slews
        return [(i, (s * scale, s * scale)) for i, s in enumerate(slews)], (len(slews),)
    cs, rs = header.constraint_constrained_slews, header.constraint_related_slews
    return ([(i * len(rs) + j, (cs[i] * scale, rs[j] * scale)) for i in range(len(cs)) for j in range(len(rs))],
            (len(cs), len(rs)))


@dataclass
class Grid:
    """The index of a search table in library units, one or two rising axes, and the point
    number of each position. The kit's points keep the numbers of `table_points`; an added
    point takes the next free number."""
    axes: list
    ids: dict

    def positions(self):
        if len(self.axes) == 1:
            return [(slew,) for slew in self.axes[0]]
        return [(first, second) for first in self.axes[0] for second in self.axes[1]]

    def number(self, position):
        """The number of a position, a new one where it has none yet."""
        if position not in self.ids:
            self.ids[position] = max(self.ids.values(), default=-1) + 1
        return self.ids[position]

    def seconds(self, position, scale):
        """Constrained and related slews of a position in seconds, both the slew for a pulse."""
        if len(position) == 1:
            return position[0] * scale, position[0] * scale
        return position[0] * scale, position[1] * scale


def kit_grid(setup, arc):
    """The kit's grid of a search table, numbered as `table_points` numbers it."""
    header = setup.header
    if arc.kind == "mpw":
        return Grid([list(header.mpw_slews)], {(slew,): i for i, slew in enumerate(header.mpw_slews)})
    cs, rs = list(header.constraint_constrained_slews), list(header.constraint_related_slews)
    return Grid([cs, rs], {(cs[i], rs[j]): i * len(rs) + j for i in range(len(cs)) for j in range(len(rs))})


def parts_of(setup, arc):
    """Jobs of one table: the first row (the first constrained slew), then each related slew's column."""
    points, shape = table_points(setup, arc)
    if len(shape) == 1:
        return [Part("row", points)]
    rows, columns = shape
    first = points[0][1][0]
    return [Part("row", points[:columns])] + [Part(f"column{j}", [points[i * columns + j] for i in range(1, rows)],
                                                   j, first) for j in range(columns)]


def _run_part(setup, job, deck):
    """Run one part's deck, made by `deck(max_step)`; the result, job name and step limit used.

    A trial next to the metastable point can collapse the time step; the part runs once more
    with half the step limit, which carried the DFFASRHQNx1 hold at 23.04 fF through.
    """
    try:
        return setup.run(job, deck(MAX_STEP)), job, MAX_STEP
    except runner.RunError as error:
        if not COLLAPSED.search(str(error)):
            raise
    job += "_half_step"
    return setup.run(job, deck(MAX_STEP / 2)), job, MAX_STEP / 2


def measure_search(setup, arc, case, settled, start_kind=CLOCKED, part=None, seed=None, checks=None):
    """Both bounds of every point of one part in library units, what set them at each load,
    and every point's seed for the columns and the other side states."""
    header = setup.header
    if part is None:
        raise MeasureError(f"{setup.cell.name} {arc.name}: a search job runs one part of its table")
    job = f"{_job_name(arc)}_{case.table}" + ("_held" if start_kind == HELD else "") + \
        ("_checked" if checks is not None else "") + f"_{part.name}"
    result, job, max_step = _run_part(setup, job, lambda step: search_deck(
        setup, arc, case, part.points, settled=settled, start_kind=start_kind, max_step=step, part=part, seed=seed,
        checks=checks))
    where = f"{setup.cell.name} {arc.name} {case.table} (deck {setup.folder(job)}/deck.sp)"
    order = [index for index, _ in part.points]
    picked = bounds.pick_points(result.records, order, arc.timing_type, where, len(header.delay_loads))

    # nothing is seeded from a side state that is only checked
    found_seeds = {}
    try:
        if checks is None:
            found_seeds = seeds.job_seeds(result.records, order, where, case.criterion, seed.tau if seed else 0.0)
        raw = seeds.job_raw(result.records, order, where)
    except seeds.SeedError as error:
        raise MeasureError(str(error)) from None
    scale = header.time_scale
    points = {}
    for index in order:
        one = picked[index]
        points[index] = {"pushout": None if one.pushout is None else one.pushout / scale,
                         "passfail": None if one.passfail is None else one.passfail / scale,
                         "setter": one.setter, "trials": one.trials, "failed_checks": one.failed_checks,
                         "by_load": {load: None if bound is None else bound / scale
                                     for load, bound in one.by_load.items()},
                         "reference": {load: value / scale for load, value in one.reference.items()}}
    return {"points": points, "max_step": max_step, "seeds": found_seeds, "raw": raw}, result


def measure_probe(setup, arc, case, settled, start_kind, number, slews, seed, load_indices):
    """One probe of a last interval: the point `number` at `slews` (seconds) only checked at
    the index loads `load_indices`, its push-out check 0.1 ps outside `seed.bound` and its
    pass-fail check 0.1 ps outside `seed.passfail`. The index loads where a check failed, and
    the transients the probe took."""
    header = setup.header
    if not load_indices or sorted(set(load_indices)) != list(load_indices):
        raise MeasureError(f"{setup.cell.name} {arc.name}: probe {number} needs rising load indices, "
                           f"not {load_indices}")
    loads = [header.delay_loads[index] for index in load_indices]
    part = Part(f"probe{number}", [(number, slews)])
    job = f"{_job_name(arc)}_{case.table}" + ("_held" if start_kind == HELD else "") + f"_{part.name}"
    result, job, _ = _run_part(setup, job, lambda step: search_deck(
        setup, arc, case, part.points, settled=settled, start_kind=start_kind, max_step=step, part=part,
        checks={number: seed}, loads=loads))
    where = f"{setup.cell.name} {arc.name} {case.table} probe {number} (deck {setup.folder(job)}/deck.sp)"
    try:
        trials, ends, waits = bounds.point_lines(result.records, where)
        end = ends.get(number)
        if end is None or end["phase"] != "done" or number not in trials:
            raise MeasureError(f"{where}: the probe did not finish" + ("" if end is None else
                               f" ({end['phase']} after {int(end['trials'])} trials)"))
        ran = bounds.point_loads(trials[number], where)
    except bounds.BoundError as error:
        raise MeasureError(str(error)) from None
    if sorted(load.index for load in ran) != list(range(len(loads))) or not all(load.checked for load in ran):
        raise MeasureError(f"{where}: checked at load indices {sorted(load.index for load in ran)}, expected a "
                           f"check at each of {len(loads)}")
    failed = [load_indices[load.index] for load in ran if load.pushout_failed or load.passfail_failed]
    return {"failed": failed, "transients": int(end["trials"])}, result


def search_table(setup, arc, found, grid=None):
    """One table's grids from the results of its parts: both criteria, the load index that set
    each push-out value, the search bound at each load (None where only checked), the trials,
    failed checks and references of each point, and the table's index in library units (the
    kit's grid, or `grid` where the table gained values)."""
    grid = kit_grid(setup, arc) if grid is None else grid
    axes, shape = grid.axes, tuple(len(axis) for axis in grid.axes)
    points = [(grid.ids[position], position) for position in grid.positions()]
    loads = setup.header.delay_loads
    merged = {}
    for part in found:
        for index, values in part["points"].items():
            if index in merged:
                raise MeasureError(f"{setup.cell.name} {arc.name}: point {index} searched twice")
            merged[index] = values
    missing = [index for index, _ in points if index not in merged]
    if missing:
        raise MeasureError(f"{setup.cell.name} {arc.name}: no search result for points {missing}")

    def values(value):
        if len(shape) == 1:
            return [value(merged[grid.ids[(slew,)]]) for slew in axes[0]]
        return [[value(merged[grid.ids[(first, second)]]) for second in axes[1]] for first in axes[0]]

    tables = {criterion: values(lambda point, criterion=criterion: point[criterion])
              for criterion in ("pushout", "passfail", "setter")}
    tables["by_load"] = {load_index: values(lambda point, load_index=load_index: point["by_load"][load_index])
                         for load_index in range(len(loads))}
    tables["trials"] = {index: merged[index]["trials"] for index, _ in points}
    tables["failed_checks"] = {index: merged[index]["failed_checks"] for index, _ in points}
    tables["reference"] = {index: merged[index]["reference"] for index, _ in points}
    tables["max_step"] = max(part["max_step"] for part in found)
    tables["index"] = [list(axis) for axis in axes]
    return tables


# ---------------------------------------------------------------------------
# pin capacitance
# ---------------------------------------------------------------------------
def measure_capacitance(setup, slew_index=0):
    """Charge drawn from each input's source over one edge, divided by the swing.

    Every level of every other input is tried, and the largest value is kept per edge,
    because a closed latch or master shows less of its input than an open one.
    """
    cell, header = setup.cell, setup.header
    slew = header.delay_slews[slew_index] * header.time_scale
    results, ranges = {}, {}
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for edge in ("rise", "fall"):
            start = 0 if edge == "rise" else 1
            values = []
            for side_levels in product((0, 1), repeat=len(others)):
                side = dict(zip(others, side_levels))
                values.append(_capacitance_run(setup, pin, edge, start, side, slew))
            results[(pin, edge)] = max(values)
            ranges[(pin, edge)] = (min(values), max(values))
    return results, ranges


def _capacitance_run(setup, pin, edge, start, side, slew):
    cell, header = setup.cell, setup.header
    inputs = {**side, pin: start}
    levels = _any_levels(setup.discovery, inputs)
    sources = []
    for other in cell.inputs:
        if other == pin:
            sources.append(_source(pin, start, [("tedge", "slew")]))
        else:
            sources.append(_static(other, inputs[other]))
    side_text = " ".join(f"{k}={v}" for k, v in side.items())
    deck = render("capacitance.sp", {
        "TITLE": f"{cell.name} {pin} {edge} capacitance with {side_text} at {setup.corner.name}",
        "MODEL_CARD": setup.corner.model_card, "TEMP": f"{header.temperature:g}",
        "VDD": f"{setup.vdd:g}", "SOURCES": "\n".join(sources), "PORTS": _ports(cell),
        "CELL": cell.name, "IC": ic_lines(setup.discovery, levels, setup.vdd),
        "SLEW": seconds(slew), "LEAD": seconds(LEAD), "SETTLE": seconds(DELAY_SETTLE),
        "MAX_STEP": seconds(MAX_STEP / 4), "SOURCE": f"v{pin.lower()}", "PIN": pin,
    })
    job = f"capacitance_{pin}_{edge}_" + "_".join(f"{k}{v}" for k, v in side.items())
    result = setup.run(job.lower(), deck)
    if len(result.records) != 1 or "charge" not in result.records[0]:
        raise MeasureError(f"{cell.name} {pin} {edge} capacitance: no charge figure in "
                           f"{setup.folder(job.lower())}/ngspice.log")
    return abs(result.records[0]["charge"]) / setup.vdd / header.capacitance_scale


def _any_levels(discovery, inputs):
    for output_level in (0, 1):
        try:
            return initial_levels(discovery, inputs, output_level)
        except MeasureError:
            continue
    raise MeasureError(f"{discovery.cell.name}: no settled state for {inputs}")
