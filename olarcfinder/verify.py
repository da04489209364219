# ---------------------------------------------------------------------------
# verify.py : direct runs of written constraint values
# ---------------------------------------------------------------------------
import argparse
import math
import sys
from bisect import bisect_right
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, libfile, logic, netlist, runner

DECK        = Path(__file__).parent / "decks" / "direct.sp"
MARGIN      = 2e-12
MAX_STEP    = 1e-12
POWER_UP    = 50e-12
HOLD_OPEN   = 150e-12
SETTLE      = 300e-12
FAR         = 200e-12
PS, FF      = 1e-12, 1e-15


class VerifyError(Exception):
    pass


# ---------------------------------------------------------------------------
# point list
# ---------------------------------------------------------------------------
@dataclass
class Point:
    cell: str
    timing_type: str
    table: str
    when: str
    constrained: float
    related: float
    where: str

    @property
    def label(self):
        when = f" when {self.when}" if self.when else ""
        return (f"{self.cell} {self.timing_type} {self.table}_constraint{when} at "
                f"{self.constrained:g}/{self.related:g} ps")


TIMING_TYPES = ("setup_rising", "setup_falling", "hold_rising", "hold_falling")


def read_points(path):
    """Points of a list file: cell, timing type, table, when (- for none), both slews in ps."""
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
        if len(words) != 6:
            raise VerifyError(f"{where}: expected cell, timing type, table, when, constrained and related "
                              f"slew, found {len(words)} fields")
        cell, timing_type, table, when, constrained, related = words
        if timing_type not in TIMING_TYPES:
            raise VerifyError(f"{where}: timing type '{timing_type}' has no direct run, "
                              f"only {', '.join(TIMING_TYPES)}")
        if table not in ("rise", "fall"):
            raise VerifyError(f"{where}: table must be rise or fall, found '{table}'")
        try:
            slews = float(constrained), float(related)
        except ValueError:
            raise VerifyError(f"{where}: slews must be numbers in ps, found '{constrained}' and '{related}'") from None
        if min(slews) <= 0:
            raise VerifyError(f"{where}: slews must be positive")
        points.append(Point(cell, timing_type, table, "" if when == "-" else when.replace("&", " * "),
                            slews[0], slews[1], where))
    if not points:
        raise VerifyError(f"{path}: no points")
    return points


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
    """Clocking and the stored value of a flop or latch, read from its Liberty group."""
    kind: str
    clock: str
    active: int
    next_state: object
    variables: tuple
    output: str
    output_function: object
    inputs: list
    off_levels: dict = field(default_factory=dict)

    def output_level(self, stored):
        first, second = self.variables
        return int(self.output_function({first: bool(stored), second: not stored}))

    def stored_from(self, levels):
        return int(self.next_state({pin: bool(level) for pin, level in levels.items()}))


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
        raise VerifyError(f"{where}: clock '{text}' is not one pin or its inverse")
    return name, 1


def storage_of(cell_group):
    where = f"{cell_group.origin}:{cell_group.line} cell {cell_group.arguments[0]}"
    groups = cell_group.children("ff") + cell_group.children("latch")
    if len(groups) != 1:
        raise VerifyError(f"{where}: expected one ff or latch group, found {len(groups)}")
    group = groups[0]
    kind = group.name
    if len(group.arguments) != 2:
        raise VerifyError(f"{where}: {group.label} must name two variables")
    if kind == "ff":
        clock, active = _single_literal(group.attribute("clocked_on"), where)
        next_state = _function(group.attribute("next_state").strip('"'), where)
    else:
        clock, active = _single_literal(group.attribute("enable"), where)
        next_state = _function(group.attribute("data_in").strip('"'), where)

    inputs, outputs = [], []
    for pin in cell_group.children("pin"):
        direction = pin.attribute("direction")
        (outputs if direction == "output" else inputs).append(pin)
    if len(outputs) != 1:
        raise VerifyError(f"{where}: expected one output pin, found {len(outputs)}")
    output = outputs[0]

    # asynchronous pins are held at the level that keeps their expression false
    off_levels = {}
    for name in ("clear", "preset"):
        if group.has(name):
            text = group.attribute(name).strip('"')
            function, read = _parsed(text, where)
            pins = [pin.arguments[0] for pin in inputs if pin.arguments[0] in read]
            for levels in _vectors(pins):
                if not function({p: bool(v) for p, v in levels.items()}):
                    off_levels.update(levels)
                    break
            else:
                raise VerifyError(f"{where}: no level of {', '.join(pins)} keeps {name} '{text}' off")
    return Storage(kind, clock, active, next_state, tuple(group.arguments), output.arguments[0],
                   _function(output.attribute("function").strip('"'), where),
                   [pin.arguments[0] for pin in inputs], off_levels)


def _vectors(pins):
    for number in range(2 ** len(pins)):
        yield {pin: (number >> (len(pins) - 1 - k)) & 1 for k, pin in enumerate(pins)}


def constraint_value(cell_group, pin_name, point):
    """The written push-out value at the point's slews, in ps."""
    where = f"{cell_group.origin}: cell {cell_group.arguments[0]} pin {pin_name}"
    found = []
    for pin in cell_group.children("pin"):
        if pin.arguments != [pin_name]:
            continue
        for timing in pin.children("timing"):
            when = timing.attribute("when").strip('"') if timing.has("when") else ""
            try:
                same = logic.same_when(when, point.when)
            except logic.ExpressionError as error:
                raise VerifyError(f"{where}: cannot compare when '{when}' with '{point.when}' ({error})") from None
            if timing.attribute("timing_type") == point.timing_type and same:
                found += timing.children(f"{point.table}_constraint")
    if len(found) != 1:
        raise VerifyError(f"{where}: expected one {point.timing_type} {point.table}_constraint"
                          f"{' when ' + point.when if point.when else ''}, found {len(found)}")
    table = found[0]
    first, second = table.numbers("index_1"), table.numbers("index_2")
    flat = table.numbers("values")
    if len(flat) != len(first) * len(second):
        raise VerifyError(f"{where}: {len(flat)} values for a {len(first)} by {len(second)} table")
    values = [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))]
    try:
        return interpolate(first, second, values, point.constrained, point.related)
    except VerifyError as error:
        raise VerifyError(f"{point.where}: {point.label}: {error}") from None


def related_pin(cell_group, pin_name, point):
    for pin in cell_group.children("pin"):
        if pin.arguments == [pin_name]:
            for timing in pin.children("timing"):
                if timing.attribute("timing_type") == point.timing_type:
                    return timing.attribute("related_pin").strip('"')
    raise VerifyError(f"{point.where}: {point.label}: no timing group names a related pin")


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


def _ramp_points(level, centre, slew, vdd):
    half = slew / 1.6
    return [(centre - half, level * vdd), (centre + half, (1 - level) * vdd)]


def pwl(pin, start, edges, vdd):
    """Straight ramps, each 10-90 % in its slew, centred on its 50 % time."""
    points = [(0.0, start * vdd)]
    level = start
    for centre, slew in sorted(edges):
        ramp = _ramp_points(level, centre, slew, vdd)
        if ramp[0][0] <= points[-1][0]:
            raise VerifyError(f"{pin}: edge at {centre / PS:.2f} ps overlaps the one before")
        points += ramp
        level = 1 - level
    return f"v{pin.lower()} {pin} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def trial(storage, point, data_pin, clock_pin, offset, sides, vdd):
    """Stimulus of one direct run at `offset` ps, positive on the passing side.

    A flop's state is clocked in by one full cycle with the data at the value to store.
    A latch is opened, closed and opened again with the data at its old value.
    The data then takes its old value, and the measured edges follow.
    """
    if clock_pin != storage.clock:
        raise VerifyError(f"{point.label}: related pin {clock_pin} is not the clock {storage.clock}")
    edge_sense = 1 if point.timing_type.endswith("rising") else 0
    setup = point.timing_type.startswith("setup")
    old = 0 if point.table == "rise" else 1
    new = 1 - old
    rslew, cslew = point.related * PS, point.constrained * PS
    levels = dict(sides)

    captured = storage.stored_from({**levels, data_pin: new if setup else old})
    if storage.kind == "ff":
        if edge_sense != storage.active:
            raise VerifyError(f"{point.label}: a {point.timing_type} arc on a flop clocked on "
                              f"{'rising' if storage.active else 'falling'} edges")
        rest = 1 - storage.active
        load_data = old if setup else new
    else:
        if edge_sense == storage.active:
            raise VerifyError(f"{point.label}: a latch's constraints belong to its closing edge")
        rest = storage.active
        load_data = old
    loaded = storage.stored_from({**levels, data_pin: load_data})
    if loaded == captured and (storage.kind == "ff" or setup):
        raise VerifyError(f"{point.label}: {data_pin} does not change the stored value with these side levels")

    # clock-in cycle
    first = POWER_UP + rslew / 1.6
    second = first + rslew / 0.8 + HOLD_OPEN
    clock_edges = [(first, rslew), (second, rslew)]
    data_edges = []
    ready = second + rslew / 1.6
    if load_data != old:
        move = ready + cslew / 1.6 + HOLD_OPEN / 3
        data_edges.append((move, cslew))
        ready = move + cslew / 1.6
    ready += HOLD_OPEN

    # measured edges, offset between 50 % points
    ramps = rslew / 1.6 + cslew / 1.6
    sign = -1 if setup else +1
    clock_time = ready + ramps + max(0.0, -sign * offset * PS) + 1 * PS
    data_time = clock_time + sign * offset * PS
    clock_edges.append((clock_time, rslew))
    data_edges.append((data_time, cslew))
    last = max(clock_time + rslew / 1.6, data_time + cslew / 1.6)

    start_level = storage.output_level(loaded)
    final_level = storage.output_level(captured)
    if storage.kind == "latch" and not setup:
        delay_from = ()
    elif storage.kind == "latch":
        delay_from = (data_pin, "rise" if new else "fall")
    else:
        delay_from = (clock_pin, "rise" if storage.active else "fall")
    return Trial(f"{point.label} offset {offset:+.3f} ps",
                 {clock_pin: clock_edges, data_pin: data_edges},
                 {**levels, clock_pin: rest, data_pin: load_data},
                 storage.output, start_level, final_level,
                 check=min(clock_time - rslew / 1.6, data_time - cslew / 1.6) - 2 * PS,
                 end=last + SETTLE, delay_from=delay_from)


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
        "END": f"{trial_.end:.6e}", "DELAY": delay,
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
    point: Point
    written: float
    reference: float
    inside: bool
    outside: bool

    @property
    def verdict(self):
        return verdict(self.inside, self.outside)


@dataclass
class Bench:
    """Everything the direct runs of one point share."""
    point: Point
    cell: object
    group: object
    storage: Storage
    pin: str
    clock: str
    sides: dict
    corner: object
    vdd: float
    temperature: float
    load: float
    root: Path

    @property
    def far(self):
        return self.point.constrained / 0.8 + self.point.related / 0.8 + FAR / PS

    def deck(self, offset):
        trial_ = trial(self.storage, self.point, self.pin, self.clock, offset, self.sides, self.vdd)
        return trial_, deck_text(trial_, self.cell, self.corner, self.vdd, self.temperature, self.load * FF)

    def job(self, folder, deck):
        return (deck, self.root / "verify" / self.point.cell / folder, self.cell.spice(),
                str(self.root / "cache"), str(kit.osdi_path()))


def bench_for(library_path, point, corner_name, root, load, header=None, group=None):
    header = header or libfile.read_header(library_path)
    cell = netlist.read_cell(point.cell)
    group = group or libfile.read_cells(library_path, [cell.name])[cell.name]
    storage = storage_of(group)
    pin = _constrained_pin(group, point)
    clock = related_pin(group, pin, point)
    return Bench(point, cell, group, storage, pin, clock, _side_levels(storage, cell, point, pin, clock),
                 kit.corner(corner_name), header.voltage, header.temperature, load, Path(root))


def _run(deck, folder, cell_text, cache, osdi):
    return runner.run(deck, folder, files={"cell.sp": cell_text}, cache_dir=cache, osdi=osdi)


def _merged(records):
    merged = {}
    for record in records:
        merged.update(record)
    return merged


def direct_runs(library_path, points, corner_name="tt", root="build", pushout=0.10, load=1.44, workers=None,
                margin=MARGIN / PS):
    """Three runs a point: far-pass reference, written value plus and minus the margin."""
    header = libfile.read_header(library_path)
    names = {point.cell: netlist.read_cell(point.cell).name for point in points}
    groups = libfile.read_cells(library_path, sorted(set(names.values())))

    planned, jobs = [], []
    for number, point in enumerate(points):
        place = bench_for(library_path, point, corner_name, root, load, header, groups[names[point.cell]])
        written = constraint_value(place.group, place.pin, point)
        offsets = {"reference": place.far, "inside": written + margin, "outside": written - margin}
        trials = {}
        for name, offset in offsets.items():
            trials[name], deck = place.deck(offset)
            jobs.append((f"{point.label} {name}", _run, place.job(f"point{number:02d}_{name}", deck)))
        planned.append((point, written, trials))

    outcomes = runner.run_pool(jobs, workers)
    results = []
    for index, (point, written, trials) in enumerate(planned):
        records = {name: _merged(outcomes[3 * index + k].records)
                   for k, name in enumerate(("reference", "inside", "outside"))}
        vdd = header.voltage
        if not outcome(records["reference"], trials["reference"], None, vdd, pushout):
            raise VerifyError(f"{point.where}: {point.label}: the far-pass reference run did not pass")
        reference = records["reference"].get("delay") if trials["reference"].delay_from else None
        inside = outcome(records["inside"], trials["inside"], reference, vdd, pushout)
        outside = outcome(records["outside"], trials["outside"], reference, vdd, pushout)
        results.append(Result(point, written, reference, inside, outside))
    return results


def fine_boundary(library_path, point, corner_name="tt", root="build", pushout=0.10, load=1.44,
                  resolution=0.1, folder="fine"):
    """Least passing offset by bisection with direct runs, in ps, for error figures."""
    place = bench_for(library_path, point, corner_name, root, load)

    def passes(offset, reference):
        trial_, deck = place.deck(offset)
        record = _merged(_run(*place.job(folder, deck)).records)
        return outcome(record, trial_, reference, place.vdd, pushout), trial_, record

    passed, trial_, record = passes(place.far, None)
    if not passed:
        raise VerifyError(f"{point.where}: {point.label}: the far-pass reference run did not pass")
    reference = record.get("delay") if trial_.delay_from else None
    low, high = -place.far, place.far
    if passes(low, reference)[0]:
        raise VerifyError(f"{point.where}: {point.label}: passes at the far-fail offset {low:.1f} ps")
    for _ in range(64):
        if high - low <= resolution:
            return high
        middle = (low + high) / 2
        if passes(middle, reference)[0]:
            high = middle
        else:
            low = middle
    raise VerifyError(f"{point.label}: bisection did not close")


def _constrained_pin(group, point):
    found = {pin.arguments[0] for pin in group.children("pin")
             for timing in pin.children("timing") if timing.attribute("timing_type") == point.timing_type}
    if len(found) != 1:
        raise VerifyError(f"{point.where}: {point.label}: {len(found)} pins carry {point.timing_type}")
    return found.pop()


def _side_levels(storage, cell, point, pin, clock):
    levels = dict(storage.off_levels)
    for literal in point.when.split("*") if point.when else []:
        literal = literal.strip().strip("()").strip()
        name, level = (literal[1:], 0) if literal.startswith("!") else (literal, 1)
        levels[name] = level
    missing = [p for p in cell.inputs if p not in (pin, clock) and p not in levels]
    if missing:
        raise VerifyError(f"{point.where}: {point.label}: no level for {', '.join(missing)}; "
                          f"name it in the point's when")
    return levels


def report(results, margin=MARGIN / PS):
    lines = [f"{'point':64} {'written':>8} {'ref ps':>7} {'+' + format(margin, 'g') + ' ps':>7} "
             f"{'-' + format(margin, 'g') + ' ps':>7}  verdict"]
    for result in results:
        reference = f"{result.reference / PS:7.2f}" if result.reference else f"{'-':>7}"
        lines.append(f"{result.point.label:64} {result.written:8.2f} {reference} "
                     f"{'pass' if result.inside else 'fail':>7} {'pass' if result.outside else 'fail':>7}  "
                     f"{result.verdict}")
    misses = [r for r in results if r.verdict != "holds"]
    lines += ["", f"{len(results) - len(misses)} of {len(results)} points hold"]
    return "\n".join(lines), misses


def _fine(job):
    library, point, corner, root, pushout, load, folder = job
    bound = fine_boundary(library, point, corner, root, pushout, load, folder=folder)
    return runner.Result([{"bound": bound}], None, False, "")


def fine_report(library, points, corner="tt", root="build", pushout=0.10, load=1.44, workers=None):
    """Written value against the bound of a fine search by direct runs, a point per worker."""
    jobs = [(f"{point.label} fine search", _fine,
             ((library, point, corner, root, pushout, load, f"fine{number:02d}"),))
            for number, point in enumerate(points)]
    bounds = [result.records[0]["bound"] for result in runner.run_pool(jobs, workers)]
    lines = [f"{'point':64} {'written':>8} {'direct':>8} {'error':>7}"]
    for point, bound in zip(points, bounds):
        cell = netlist.read_cell(point.cell)
        group = libfile.read_cells(library, [cell.name])[cell.name]
        written = constraint_value(group, _constrained_pin(group, point), point)
        lines.append(f"{point.label:64} {written:8.2f} {bound:8.2f} {written - bound:+7.2f}")
    lines += ["", f"direct bounds by bisection to 0.1 ps at {load:g} fF, push-out {pushout:g}; "
                  f"error is written less direct, negative where the written value is optimistic"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.verify",
                                     description="Direct runs of written setup and hold values")
    parser.add_argument("library", help="written Liberty to read the values from")
    parser.add_argument("--points", required=True, help="point list: cell, timing type, table, when, slews in ps")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default="build")
    parser.add_argument("--pushout", type=float, default=0.10)
    parser.add_argument("--load", type=float, default=1.44, help="output load in fF")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--fine", action="store_true",
                        help="find each point's bound by a fine search of direct runs instead")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.points)
        if args.fine:
            print(fine_report(args.library, points, args.corner, args.root, args.pushout, args.load, args.workers))
            return 0
        results = direct_runs(args.library, points, args.corner, args.root,
                              args.pushout, args.load, args.workers)
    except (VerifyError, libfile.LibertyError, runner.RunError, netlist.NetlistError, kit.KitError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 2
    text, misses = report(results)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
