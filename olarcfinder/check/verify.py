# ---------------------------------------------------------------------------
# verify.py : direct runs of written constraint values
# ---------------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from ..discover import kit, netlist
from ..liberty import libfile
from ..measure import runner
from .verify_points import (FF, PS, Point, Storage, VerifyError, constraint_value, grid_points, header_axes,
                            off_index, read_points, storage_of, written_values)
from .verify_setters import (disagreement, load_grids, read_reports, report_index, report_table, searched_bounds,
                             setters, upper_bounds, when_levels)
from .verify_stimulus import HOLD_OPEN, SETTLE, deck_text, trial

MARGIN        = 2e-12
SETTLE_PER_FF = 15e-12
FAR           = 200e-12
FAR_PULSE     = 300e-12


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
    """Direct runs of one point: (reference delay, inside passed, outside passed) for each
    load and side choice, keyed (load, choice).

    `setting` holds the keys of the runs whose load and side state set the written value,
    and `searched` the search bound at each index load for the margins, None where a grid
    value around the point was only checked at that load.
    """
    point: Point
    written: float
    runs: dict
    setting: list | None = None
    searched: dict = field(default_factory=dict)
    target: float | None = None

    @property
    def inside(self):
        return all(inside for _, inside, _ in self.runs.values())

    @property
    def outside(self):
        """True when the outside run passes wherever the value was set, so the value is loose."""
        return all(self.runs[key][2] for key in self.setting)

    @property
    def verdict(self):
        # with no setter known the outside runs cannot be judged, and the point is a miss either way
        if not self.setting:
            return "miss: fails inside" if not self.inside else \
                "miss: no report names the load and side state that set the value"
        return verdict(self.inside, self.outside)

    @property
    def margins(self):
        """Written value less the search bound at each load, None where it was only checked there;
        printed and not judged."""
        return {load: None if bound is None else self.written - bound for load, bound in self.searched.items()}


@dataclass
class Bench:
    """Everything the direct runs of one point share."""
    point: Point
    cell: object
    group: object
    storage: Storage
    clock: str
    written: float
    sides: dict
    corner: object
    vdd: float
    temperature: float
    load: float
    root: Path
    held: bool = False

    @property
    def far(self):
        if self.point.pulse:
            return self.point.constrained / 0.8 + FAR_PULSE / PS
        return self.point.constrained / 0.8 + self.point.related / 0.8 + FAR / PS

    @property
    def never(self):
        """An offset that must fail: the far-fail end, or a pulse too narrow to leave the rail."""
        return -self.point.constrained / 0.8 if self.point.pulse else -self.far

    def deck(self, offset):
        # the window grows with the load, so a heavy load is not failed for settling late, and so
        # does the wait before the measured edges where an output moved in the preamble (a clock
        # gate's, or one that an asynchronous pin forced) needs longer than 150 ps to settle
        trial_ = trial(self.storage, self.point, self.clock, offset, self.sides, self.vdd, self.held,
                       SETTLE + self.load * SETTLE_PER_FF, max(HOLD_OPEN, self.load * SETTLE_PER_FF))
        return trial_, deck_text(trial_, self.cell, self.corner, self.vdd, self.temperature, self.load * FF)

    @property
    def choice(self):
        sides = ",".join(f"{pin}={level}" for pin, level in sorted(self.sides.items()))
        return f"at {self.load:g} fF with {sides or 'no side pins'}" + (", held" if self.held else "")

    @property
    def folder(self):
        return (f"{self.load:g}ff_" + "".join(f"{pin.lower()}{level}" for pin, level in sorted(self.sides.items()))
                + ("_held" if self.held else ""))

    def job(self, folder, deck):
        return (deck, self.root / "verify" / self.point.cell / folder, self.cell.spice(),
                str(self.root / "cache"), str(kit.osdi_path()))


def benches_for(library_path, point, corner_name, root, loads, header=None, group=None):
    """One bench for every load and every level of the pins that the point's when leaves free."""
    header = header or libfile.read_header(library_path)
    cell = netlist.read_cell(point.cell)
    group = group or libfile.read_cells(library_path, [cell.name])[cell.name]
    storage = storage_of(group)
    written, clock = constraint_value(group, point)
    if point.pulse and clock != point.pin:
        raise VerifyError(f"{point.where}: {point.label}: a pulse width related to {clock}, not to its own pin")
    if not point.pulse and clock != storage.clock:
        raise VerifyError(f"{point.where}: {point.label}: related pin {clock} is not the clock {storage.clock}")
    starts = (False, True) if point.family in ("recovery", "removal") else (False,)
    return [Bench(point, cell, group, storage, storage.clock, written, sides, kit.corner(corner_name),
                  header.voltage, header.temperature, load, Path(root), held)
            for sides in side_levels(storage, cell, point) for load in loads for held in starts]


def side_levels(storage, cell, point):
    """Levels of every input but the constrained pin and the clock, one dict a choice.

    Asynchronous pins are off, the when and the side levels fix what they name, and a pin
    left free takes both levels, because the written value must hold at the worst of them.
    """
    levels = {pin: level for pin, level in storage.off_levels.items() if pin != point.pin}
    try:
        levels.update(when_levels(point.when))
    except VerifyError as error:
        raise VerifyError(f"{point.where}: {point.label}: {error}") from None
    levels.update(point.levels)
    unknown = [p for p in levels if p not in cell.inputs]
    if unknown:
        raise VerifyError(f"{point.where}: {point.label}: {', '.join(unknown)} is not an input of the cell")
    free = [p for p in storage.inputs if p not in (point.pin, storage.clock) and p not in levels]
    return [{**levels, **dict(zip(free, vector))} for vector in product((0, 1), repeat=len(free))]


_STOP = re.compile(r"^tran (\S+) (\d+(?:\.\d+)?)p ", re.M)
_LAST_STEP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")
RETRIES = 2


def _run(deck, folder, cell_text, cache, osdi):
    """One direct run; a time step that collapses at the stop time is run again 0.5 ps longer.

    ngspice sometimes ends a transient with a step of about 1e-24 s at the very stop
    time, a rounding fault that moves with the stop time and touches no measured value.
    """
    for attempt in range(RETRIES + 1):
        try:
            return runner.run(deck, folder, files={"cell.sp": cell_text}, cache_dir=cache, osdi=osdi)
        except runner.RunError as error:
            stop = _STOP.search(deck)
            last = _LAST_STEP.search(str(error))
            # ngspice prints the time to four digits, so "at the stop time" is within 0.1 %
            at_stop = stop and last and abs(float(last.group(1)) / (float(stop.group(2)) * PS) - 1) <= 1e-3
            if attempt == RETRIES or not at_stop:
                raise
            deck = deck[:stop.start(2)] + f"{float(stop.group(2)) + 0.5:g}" + deck[stop.end(2):]


def _merged(records):
    merged = {}
    for record in records:
        merged.update(record)
    return merged


def direct_runs(library_path, points, corner_name="tt", root="build", pushout=0.10, loads=None, workers=None,
                margin=MARGIN / PS, reports=None, off_grid=False):
    """Three runs a point, load and side choice: far-pass reference, written value plus and minus the margin.

    The written value is the worst over the loads and side states, so it must pass inside at
    every one of them and fail outside at the load and side state that set it, which the
    characterisation reports name. Every index load of the library's header runs unless
    `loads` is given. With `off_grid`, a point on its table's own index fails the run.
    """
    header = libfile.read_header(library_path)
    loads = list(header.delay_loads) if loads is None else loads
    names = {point.cell: netlist.read_cell(point.cell).name for point in points}
    groups = libfile.read_cells(library_path, sorted(set(names.values())))
    reports = reports or {}

    # the fixed list must lie off every table's own index before anything runs; the review points
    # and the fine search of a checked load sit on grid points by design
    planned, jobs, looked_up = [], [], {}
    for point in points if off_grid else []:
        off_index(groups[names[point.cell]], point)
    for number, point in enumerate(points):
        group = groups[names[point.cell]]
        places = benches_for(library_path, point, corner_name, root, loads, header, group)
        setting, searched, upper = _setting(reports.get(names[point.cell]), point, group, places,
                                            header.delay_loads, header_axes(header, point))
        target, load = outside_target(places[0].written, upper)
        looked_up[number] = (setting, searched, target, load)
        for place in places:
            offsets = {"reference": place.far, "inside": place.written + margin, "outside": target - margin}
            trials = {}
            for name, offset in offsets.items():
                trials[name], deck = place.deck(offset)
                jobs.append((f"{point.label} {place.choice} {name}", _run,
                             place.job(f"point{number:02d}_{place.folder}_{name}", deck)))
            planned.append((number, point, place, trials))

    outcomes = runner.run_pool(jobs, workers)
    found = {}
    for index, (number, point, place, trials) in enumerate(planned):
        records = {name: _merged(outcomes[3 * index + k].records)
                   for k, name in enumerate(("reference", "inside", "outside"))}
        vdd = header.voltage
        if not outcome(records["reference"], trials["reference"], None, vdd, pushout):
            raise VerifyError(f"{point.where}: {point.label}: the far-pass reference run {place.choice} did not pass")
        reference = records["reference"].get("delay") if trials["reference"].delay_from else None
        inside = outcome(records["inside"], trials["inside"], reference, vdd, pushout)
        outside = outcome(records["outside"], trials["outside"], reference, vdd, pushout)
        setting, searched, target, load = looked_up[number]
        result = found.setdefault(number, Result(point, place.written, {}, None if setting is None else [], searched,
                                                 target))
        result.runs[(place.load, place.choice)] = (reference, inside, outside)
        if setting is not None and sets(place, setting, load):
            result.setting.append((place.load, place.choice))
    for number, result in found.items():
        if result.setting == []:
            named = ", ".join(setter.label for setter in looked_up[number][0])
            raise VerifyError(f"{result.point.where}: {result.point.label}: no run has the load and side state "
                              f"that set the value ({named})")
    return [found[number] for number in sorted(found)]


def outside_target(written, upper, slack=0.05):
    """The value that the outside run is placed 2 ps below, and the setter load whose run must fail there.

    `upper` holds, for each setter load, the most that the report lets that load's bound be at
    the point. A tie goes to the lighter load.
    """
    if not upper:
        return written, None
    load = min(upper, key=lambda at: (-upper[at], at))

    # The outside run goes 2 ps below the largest upper bound over the setter loads, capped at the
    # written value, and must fail at that load and side state.
    bound = min(upper[load], written)
    if written - bound > slack:
        return bound, load
    return written, None


def sets(place, setting, load=None):
    """True when the bench's run is one whose outside failure the verdict needs: that of a setter,
    or, where the outside run was moved below the written value, a setter at the given load or
    any run there when no setter names it."""
    if load is None:
        return any(setter.matches(place) for setter in setting)
    if not math.isclose(place.load, load, rel_tol=1e-6):
        return False
    at_load = [setter for setter in setting if math.isclose(setter.load, load, rel_tol=1e-6)]
    return not at_load or any(setter.matches(place) for setter in at_load)


def _setting(report, point, group, places, loads, grid):
    """Setters of the point's value, the search bound at each index load (None where only checked)
    and the upper bound at each setter load, or (None, {}, {}) when no report of the cell was given.
    `grid` is the header's grid of the point's table family."""
    if report is None:
        return None, {}, {}
    path, content = report
    related = places[0].clock if not point.pulse else point.pin
    table = report_table(content, path, point, related)
    axes, written, _ = written_values(group, point)
    where = f"{path}: {point.label}"
    report_index(table, where, point, axes, grid)
    setting = setters(table, where, grid_points(axes, point))
    grids = load_grids(table, where, point, axes, loads)
    searched = searched_bounds(grids, point, axes)
    disagreement(places[0].written, searched, where)
    upper = upper_bounds(grids, written, point, axes, sorted({setter.load for setter in setting}), where)
    return setting, searched, upper


def fine_boundary(place, pushout=0.10, resolution=0.1, folder="fine"):
    """Least passing offset of one bench by bisection with direct runs, in ps, for error figures."""
    point = place.point

    def passes(offset, reference):
        trial_, deck = place.deck(offset)
        record = _merged(_run(*place.job(folder, deck)).records)
        return outcome(record, trial_, reference, place.vdd, pushout), trial_, record

    passed, trial_, record = passes(place.far, None)
    if not passed:
        raise VerifyError(f"{point.where}: {point.label}: the far-pass reference run did not pass")
    reference = record.get("delay") if trial_.delay_from else None
    low, high = place.never, place.far
    if passes(low, reference)[0]:
        raise VerifyError(f"{point.where}: {point.label}: passes at the far-fail offset {low:.1f} ps")
    for _ in range(64):
        if high - low <= resolution:
            return place.written, high, point.pin if point.pulse else place.clock
        middle = (low + high) / 2
        if passes(middle, reference)[0]:
            high = middle
        else:
            low = middle
    raise VerifyError(f"{point.label}: bisection did not close")


def report(results, margin=MARGIN / PS):
    """One line a point: inside and outside at each load, '*' where the value was set, then the
    margin at each load, or 'checked' where a grid value around the point was only checked
    there. A point holds when every inside run passes and the outside
    run fails at the load and side state that set the value."""
    loads = sorted({load for result in results for load, _ in result.runs})
    columns = " ".join(f"{format(load, 'g') + ' fF':>12}" for load in loads)
    lines = [f"{'point':80} {'written':>8} {columns}  verdict",
             f"{'':80} {'':8} " + " ".join(f"{'+' + format(margin, 'g'):>5} {'-' + format(margin, 'g'):>6}"
                                          for _ in loads)]
    for result in results:
        cells = []
        for load in loads:
            keys = [key for key in result.runs if key[0] == load]
            inside = all(result.runs[key][1] for key in keys)
            outside = all(result.runs[key][2] for key in keys)
            mark = "*" if any(key in (result.setting or []) for key in keys) else " "
            cells.append(f"{'pass' if inside else 'fail':>5} {'pass' if outside else 'fail':>5}{mark}")
        lines.append(f"{result.point.label:80} {result.written:8.2f} {' '.join(cells)}  {result.verdict}")
        if result.margins:
            shown = ", ".join(f"{load:g} fF " + ("checked" if value is None else f"{value:+.2f}")
                              for load, value in sorted(result.margins.items()))
            lines.append(f"{'':4}written less search bound: {shown}")
        if result.target is not None and result.target != result.written:
            lines.append(f"{'':4}outside runs {margin:g} ps below the largest upper bound at the point over "
                         f"the setter loads, {result.target:.2f} ps, because the grid values around it were set "
                         f"at different loads or side states")
    misses = [r for r in results if r.verdict != "holds"]
    lines += ["", f"{len(results) - len(misses)} of {len(results)} points hold, {margin:g} ps either side of "
                  f"the written value at {', '.join(format(load, 'g') for load in loads)} fF; '*' marks the load "
                  f"whose side state set the value, where the outside run must fail, and the margins are not judged"]
    return "\n".join(lines), misses


def _fine(job):
    # the bench is built again in the worker, because its parsed functions do not pickle
    library, point, corner, root, load, sides, held, pushout, folder = job
    place = next(bench for bench in benches_for(library, point, corner, root, [load])
                 if bench.sides == sides and bench.held == held)
    written, bound, related = fine_boundary(place, pushout, folder=folder)
    return runner.Result([{"written": written, "bound": bound, "related": related}], None, False, "")


def fine_bounds(library, points, corner="tt", root="build", pushout=0.10, loads=None, workers=None):
    """Written value, bound at each load and side choice, and related pin, a search per worker.
    Every index load of the library's header runs unless `loads` is given."""
    loads = list(libfile.read_header(library).delay_loads) if loads is None else loads
    jobs, owners = [], []
    for number, point in enumerate(points):
        for place in benches_for(library, point, corner, root, loads):
            jobs.append((f"{point.label} fine search {place.choice}", _fine,
                         ((library, point, corner, root, place.load, place.sides, place.held, pushout,
                           f"fine{number:02d}_{place.folder}"),)))
            owners.append((number, place))
    found = [None] * len(points)
    for (number, place), result in zip(owners, runner.run_pool(jobs, workers)):
        record = result.records[0]
        if found[number] is None:
            found[number] = (record["written"], {}, record["related"])
        found[number][1][(place.load, place.choice)] = record["bound"]
    return found


def earlier_bounds(library, points, path):
    """Written values read from `library` beside the bounds of an earlier `--fine --json` run of
    the same points. A bisection runs between offsets set by the slews alone, so its bound does
    not depend on the library it was first read against."""
    where = f"{path}"
    try:
        entries = json.loads(Path(path).read_text())["points"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VerifyError(f"{where}: no fine bounds to read ({error})") from None
    if not isinstance(entries, list) or len(entries) != len(points):
        raise VerifyError(f"{where}: holds {len(entries) if isinstance(entries, list) else 'no'} points where the "
                          f"list gives {len(points)}")
    names = {point.cell: netlist.read_cell(point.cell).name for point in points}
    groups = libfile.read_cells(library, sorted(set(names.values())))
    found = []
    for number, (point, entry) in enumerate(zip(points, entries)):
        mine = {"cell": names[point.cell], "pin": point.pin, "timing_type": point.timing_type,
                "table": point.table, "when": point.when, "levels": point.levels,
                "constrained_slew_ps": point.constrained, "related_slew_ps": point.related}
        theirs = {key: entry.get(key) if isinstance(entry, dict) else None for key in mine}
        if theirs != mine:
            raise VerifyError(f"{where}: point {number + 1} is {theirs}, not {point.label}")
        bounds = {}
        for choice, bound in entry.get("bounds_ps", {}).items():
            if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not math.isfinite(bound):
                raise VerifyError(f"{where}: {point.label}: bound {bound!r} {choice} is not a number")
            bounds[(None, choice)] = float(bound)
        if not bounds:
            raise VerifyError(f"{where}: {point.label}: no bound")
        written, related = constraint_value(groups[names[point.cell]], point)
        found.append((written, bounds, related))
    return found


def fine_report(points, found, pushout):
    lines = [f"{'point':80} {'written':>8} {'direct':>8} {'error':>7}  worst at"]
    for point, (written, bounds, _) in zip(points, found):
        worst = max(bounds, key=bounds.get)
        lines.append(f"{point.label:80} {written:8.2f} {bounds[worst]:8.2f} {written - bounds[worst]:+7.2f}  "
                     f"{worst[1][3:]}")
    lines += ["", f"direct bounds by bisection to 0.1 ps, push-out {pushout:g}; error is written less the "
                  f"larger direct bound, negative where the written value is optimistic"]
    return "\n".join(lines)


def fine_json(library, corner, run, points, found, cells):
    entries = []
    for point, (written, bounds, related) in zip(points, found):
        entries.append({"cell": cells[point.cell], "pin": point.pin, "related_pin": related,
                        "timing_type": point.timing_type, "table": point.table, "when": point.when,
                        "levels": point.levels, "constrained_slew_ps": point.constrained,
                        "related_slew_ps": point.related, "written_ps": round(written, 4),
                        "bound_ps": round(max(bounds.values()), 4),
                        "bounds_ps": {choice: round(bound, 4) for (_, choice), bound in bounds.items()}})
    return {"library": str(library), "corner": corner, "run": run, "points": entries}


def _loads(text):
    try:
        loads = [float(word) for word in text.split(",")]
    except ValueError:
        raise VerifyError(f"--load takes loads in fF joined by commas, found '{text}'") from None
    if not loads or min(loads) <= 0:
        raise VerifyError(f"--load takes positive loads in fF, found '{text}'")
    return loads


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.verify",
                                     description="Direct runs of written constraint values")
    parser.add_argument("library", help="written Liberty to read the values from")
    parser.add_argument("--points", required=True,
                        help="point list: cell, pin, timing type, table, when, slews in ps, side levels")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default="build")
    parser.add_argument("--pushout", type=float, default=0.10)
    parser.add_argument("--load", help="output loads in fF, joined by commas (default: every index load "
                                        "of the library's header)")
    parser.add_argument("--reports", nargs="*", default=[],
                        help="characterize's JSON reports of the cells, which name the load and side state that "
                             "set each value")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--off-grid", action="store_true",
                        help="fail on a point that lies on a value of its table's own index")
    parser.add_argument("--fine", action="store_true",
                        help="find each point's bound by a fine search of direct runs instead")
    parser.add_argument("--json", help="with --fine, also write the bounds to this file")
    parser.add_argument("--bounds", metavar="FILE",
                        help="with --fine, take the bounds of an earlier --json file and read only the written values")
    args = parser.parse_args(argv)
    if args.json and not args.fine:
        parser.error("--json needs --fine")
    if args.bounds and not args.fine:
        parser.error("--bounds needs --fine")
    try:
        points = read_points(args.points)
        loads = None if args.load is None else _loads(args.load)
        if args.fine:
            found = earlier_bounds(args.library, points, args.bounds) if args.bounds else \
                fine_bounds(args.library, points, args.corner, args.root, args.pushout, loads, args.workers)
            print(fine_report(points, found, args.pushout))
            if args.json:
                cells = {point.cell: netlist.read_cell(point.cell).name for point in points}
                run = "python3 -m olarcfinder.check.verify " + " ".join(argv if argv is not None else sys.argv[1:])
                Path(args.json).write_text(json.dumps(fine_json(args.library, args.corner, run, points, found,
                                                                cells), indent=1) + "\n")
            return 0
        if not args.reports:
            parser.error("direct runs need --reports, which name the load and side state that set each value")
        results = direct_runs(args.library, points, args.corner, args.root, args.pushout, loads, args.workers,
                              reports=read_reports(args.reports), off_grid=args.off_grid)
    except (VerifyError, libfile.LibertyError, runner.RunError, netlist.NetlistError, kit.KitError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 2
    text, misses = report(results)
    print(text)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
