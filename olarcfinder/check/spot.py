# ---------------------------------------------------------------------------
# spot.py : one delay and one setup point against a sample
# ---------------------------------------------------------------------------
import argparse
import dataclasses
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from ..discover import arcs, kit
from ..measure import bounds, characterize, measure, runner
from ..liberty import libfile
from ..discover.arcs import ArcError
from ..measure.bounds import BoundError
from ..liberty.libfile import LibertyError
from ..measure.measure import MeasureError
from ..discover.netlist import NetlistError
from ..measure.runner import RunError

DIFFERS        = "differs from the sample"
TOLERANCE      = 0.5
PS, FF         = 1e-12, 1e-15
TIME_UNITS     = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}
LOAD_UNITS     = {"ff": 1e-15, "pf": 1e-12}
EDGE_TYPES     = ("rising_edge", "falling_edge")
SETUP_TYPES    = ("setup_rising", "setup_falling")
MATCH          = 1e-6


# ---------------------------------------------------------------------------
# Figures and their verdicts
# ---------------------------------------------------------------------------
@dataclass
class Figure:
    """One table entry in seconds, with the reason when a side is missing."""
    name: str
    measured: float | None = None
    sample: float | None = None
    failure: str = ""
    unmeasured: str = ""


@dataclass
class Outcome:
    seconds: float | None = None
    failure: str = ""
    cached: bool = False


def judge(figure, tolerance=TOLERANCE):
    """Whether the figure passes, and its report line."""
    if figure.failure:
        return False, f"{figure.name}: {figure.failure}, so the figure {DIFFERS}"

    # a run that could not be made is no wrong value, so it must not read as one
    if figure.unmeasured:
        return False, f"{figure.name}: {figure.unmeasured}, so the figure could not be compared"
    if figure.measured is None:
        return False, f"{figure.name}: not measured, so the figure {DIFFERS}"
    if figure.sample is None:
        return False, f"{figure.name}: {figure.measured / PS:.2f} ps measured, none in the sample, so it {DIFFERS}"

    error = (figure.measured - figure.sample) / PS
    text = f"{figure.name}: {figure.measured / PS:.2f} ps measured, {figure.sample / PS:.2f} ps in the sample"
    if abs(error) <= tolerance:
        return True, f"{text}, within {tolerance:g} ps"
    return False, f"{text}, {error:+.2f} ps off, which {DIFFERS} by more than {tolerance:g} ps"


def judge_type(pin, related_pin, found, held):
    """Whether discovery and the sample agree on an arc's timing type, and the line when they do not."""
    if found == held:
        return True, ""
    return False, f"{pin} <- {related_pin}: discovery gives {found}, the sample {held}, so the arc type {DIFFERS}"


# ---------------------------------------------------------------------------
# Sample Liberty
# ---------------------------------------------------------------------------
@dataclass
class Sample:
    path: str
    library: object
    cell: object
    time_scale: float
    load_scale: float


def read_sample(path, cell_name):
    """The sample's library and cell groups. Every error raised is a LibertyError naming the file."""
    origin = str(path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LibertyError(f"{origin}: cannot read the sample ({error.strerror or error})") from None
    library = libfile.parse(text, origin)

    time_unit = library.attribute("time_unit")
    if time_unit not in TIME_UNITS:
        libfile.fail(origin, library.line, f"time_unit '{time_unit}' is not one of {', '.join(TIME_UNITS)}")
    load_unit = library.complex_values("capacitive_load_unit")
    if len(load_unit) != 2 or load_unit[1].lower() not in LOAD_UNITS:
        libfile.fail(origin, library.line, f"capacitive_load_unit ({', '.join(load_unit)}) is not a number and ff or pf")
    try:
        load_scale = float(load_unit[0]) * LOAD_UNITS[load_unit[1].lower()]
    except ValueError:
        libfile.fail(origin, library.line, f"capacitive_load_unit '{load_unit[0]}' is not a number")

    found = [group for group in library.children("cell") if group.arguments == [cell_name]]
    if not found:
        libfile.fail(origin, library.line, f"{library.label} has no cell {cell_name}")
    if len(found) > 1:
        libfile.fail(origin, found[1].line, f"cell {cell_name} appears twice")
    return Sample(origin, library, found[0], TIME_UNITS[time_unit], load_scale)


def sample_timing(sample, pin, related_pin, types, when=""):
    """The one timing group of `pin` against `related_pin` whose type is in `types`, or None."""
    groups = [group for group in sample.cell.children("pin") if group.arguments == [pin]]
    if len(groups) > 1:
        libfile.fail(sample.path, groups[1].line, f"pin {pin} appears twice in {sample.cell.label}")
    found = []
    for group in groups:
        for timing in group.children("timing"):
            if (timing.attribute("related_pin") == related_pin and timing.attribute("timing_type") in types
                    and (timing.attribute("when") if timing.has("when") else "") == when):
                found.append(timing)
    if len(found) > 1:
        libfile.fail(sample.path, found[1].line,
                     f"pin {pin} has more than one {' or '.join(types)} arc from {related_pin}")
    return found[0] if found else None


def sample_value(sample, timing, table_name, point, scales):
    """Seconds held at `point` (SI units, scaled into the sample by `scales`), else a reason it has none."""
    tables = timing.children(table_name)
    if not tables:
        return None, f"the sample has no {table_name} table"
    if len(tables) > 1:
        libfile.fail(sample.path, tables[1].line, f"{timing.label} repeats {table_name}")
    table = tables[0]

    # A table is read on its own index only. A constraint table that gained index values names a
    # template without one, and the kit-named template keeps the kit's grid whatever the table holds.
    missing = [key for key in ("index_1", "index_2") if not table.has(key)]
    if missing:
        libfile.fail(sample.path, table.line, f"{table_name} has no {' or '.join(missing)} of its own")
    index_1, index_2 = table.numbers("index_1"), table.numbers("index_2")
    values = table.numbers("values")
    if len(values) != len(index_1) * len(index_2):
        libfile.fail(sample.path, table.line,
                     f"{table_name} holds {len(values)} values for a {len(index_1)} by {len(index_2)} grid")

    row = _position(index_1, point[0], scales[0])
    column = _position(index_2, point[1], scales[1])
    if row is None or column is None:
        return None, f"the sample's {table_name} grid has no point there"
    return values[row * len(index_2) + column] * sample.time_scale, ""


def _position(axis, wanted, scale):
    for position, value in enumerate(axis):
        if abs(value * scale - wanted) <= MATCH * abs(wanted):
            return position
    return None


# ---------------------------------------------------------------------------
# Measurement jobs
# ---------------------------------------------------------------------------
def _delay_point(setup, candidate, case, slew, load):
    try:
        delay, _, result = measure.measure_delay(setup, candidate, case, slews=[slew], loads=[load])
    except (MeasureError, RunError) as error:
        return Outcome(failure=f"measurement failed ({error})")
    return Outcome(delay[0][0] * setup.header.time_scale, cached=result.cached)


def _setup_point(setup, candidate, case, constrained, related, settled):
    """Push-out value of one point as characterisation writes it: searched at the first load of
    its arc class and checked at every other index load, from each start."""
    if isinstance(settled, str):
        return Outcome(failure=f"measurement failed ({settled})")
    found, cached = [], True
    part = measure.Part("row", [(0, (constrained, related))])
    for start_kind in measure.starts_of(setup.discovery, case):
        job = f"spot_{measure._job_name(candidate)}_{case.table}_{start_kind}"
        where = f"{setup.cell.name} {candidate.name} {case.table} (deck {setup.folder(job)}/deck.sp)"
        try:
            deck = measure.search_deck(setup, candidate, case, part.points, settled=settled, start_kind=start_kind,
                                       part=part)
            result = setup.run(job, deck)
            picked = bounds.pick_points(result.records, [0], candidate.timing_type, where,
                                        len(setup.header.delay_loads))
        except (MeasureError, RunError, BoundError) as error:
            return Outcome(failure=f"measurement failed ({error})")
        found.append(picked[0].pushout)
        cached = cached and result.cached
    return Outcome(max(found), cached=cached)


# ---------------------------------------------------------------------------
# Spot check of one cell
# ---------------------------------------------------------------------------
@dataclass
class Plan:
    candidate: object
    types: tuple
    table: str
    table_name: str
    where: str
    point: tuple
    scales: tuple
    job: tuple


def spot(name, sample_path, corner="tt", root="build", tolerance=TOLERANCE):
    """(passed, line) for every check of the cell."""
    full_name = kit.full_cell_name(name)
    sample = read_sample(sample_path, full_name)
    try:
        setup = characterize.prepare(name, corner, root)
    except characterize.CharacterisationError as error:
        return [(False, f"{error}, so the cell {DIFFERS}")]
    _check_conditions(sample, setup.header)
    try:
        candidates = arcs.candidates(setup.discovery)
    except ArcError as error:
        return [(False, f"{error}, so the cell {DIFFERS}")]

    # runs go under ROOT/spot, because a characterisation beside this one wipes its own run folders
    setup = dataclasses.replace(setup, root=Path(root) / "spot")
    header = setup.header
    time, capacitance = header.time_scale, header.capacitance_scale

    # middle of the kit's grids
    slew = header.delay_slews[len(header.delay_slews) // 2]
    load = header.delay_loads[len(header.delay_loads) // 2]
    constrained = header.constraint_constrained_slews[len(header.constraint_constrained_slews) // 2] * time
    related = header.constraint_related_slews[len(header.constraint_related_slews) // 2] * time

    # arcs to check
    results = []
    clock = setup.discovery.clock
    edge = _first(candidates, lambda c: c.kind == "delay" and c.related_pin == clock)
    check = _first(candidates, lambda c: c.timing_type.startswith("setup_"))
    plans = []
    if edge is None:
        results.append((False, f"{full_name}: discovery gives no clock-to-output arc, so the cell {DIFFERS}"))
    else:
        where = f"at {slew * time / PS:g} ps, {load * capacitance / FF:g} fF"
        for table in ("rise", "fall"):
            plans.append(Plan(edge, _types(EDGE_TYPES, edge), table, f"cell_{table}", where,
                              (slew * time, load * capacitance), (sample.time_scale, sample.load_scale),
                              (_delay_point, slew, load)))
    if check is None:
        results.append((False, f"{full_name}: discovery gives no setup arc, so the cell {DIFFERS}"))
    else:
        where = f"at {constrained / PS:g} ps, {related / PS:g} ps"
        plans.append(Plan(check, _types(SETUP_TYPES, check), "rise", "rise_constraint", where,
                          (constrained, related), (sample.time_scale, sample.time_scale),
                          (_setup_point, constrained, related, _settling(setup, candidates, constrained, related))))

    # sample side and timing types
    figures, jobs, typed = [], [], set()
    for plan in plans:
        candidate = plan.candidate
        figure = Figure(f"{candidate.pin} <- {candidate.related_pin} {candidate.timing_type} "
                        f"{plan.table_name} {plan.where}")
        figures.append(figure)
        timing = sample_timing(sample, candidate.pin, candidate.related_pin, plan.types, candidate.when)
        if timing is None:
            figure.failure = (f"the sample has no {' or '.join(plan.types)} arc of {candidate.pin} "
                              f"from {candidate.related_pin}")
        else:
            if id(candidate) not in typed:
                typed.add(id(candidate))
                same, line = judge_type(candidate.pin, candidate.related_pin, candidate.timing_type,
                                        timing.attribute("timing_type"))
                if not same:
                    results.append((False, line))
            figure.sample, figure.failure = sample_value(sample, timing, plan.table_name, plan.point, plan.scales)

        # an unconditional arc made as the worst of its conditions is measured under each of them
        members = candidate.measured()
        function, *arguments = plan.job
        for member in members:
            case = next((c for c in member.cases if c.table == plan.table), None)
            if case is None:
                figure.failure = figure.failure or f"discovery gives no {plan.table} case for {member.name}"
                continue
            label = figure.name + (f" when {member.when}" if member is not candidate else "")
            jobs.append((figure, (label, function, (setup, member, case, *arguments))))

    # one ngspice session a condition of a figure
    workers = min(len(jobs), os.cpu_count() or 1)
    outcomes = runner.run_pool([job for _, job in jobs], workers) if jobs else []
    measured = {}
    for (figure, _), outcome in zip(jobs, outcomes):
        figure.unmeasured = figure.unmeasured or outcome.failure
        if outcome.seconds is not None:
            measured.setdefault(id(figure), []).append(outcome.seconds)
    for figure in figures:
        if id(figure) in measured and not figure.failure and not figure.unmeasured:
            figure.measured = max(measured[id(figure)])

    return results + [judge(figure, tolerance) for figure in figures]


def _settling(setup, candidates, constrained, related):
    """Windows for the setup searches, or the reason as text when the delays cannot be measured."""
    scale = setup.header.time_scale
    try:
        return measure.settling_at(setup, candidates, sorted({constrained / scale, related / scale}),
                                   list(setup.header.delay_loads))
    except (MeasureError, RunError) as error:
        return f"no delay tables to size the search windows: {error}"


def _first(candidates, test):
    """The first unconditional candidate that passes the test, else the first conditional one."""
    found = [candidate for candidate in candidates if test(candidate)]
    plain = [candidate for candidate in found if not candidate.when]
    return (plain or found or [None])[0]


def _types(usual, candidate):
    return tuple(dict.fromkeys(usual + (candidate.timing_type,)))


def _check_conditions(sample, header):
    library = sample.library
    for key, value in (("nom_voltage", header.voltage), ("nom_temperature", header.temperature)):
        if library.number(key) != value:
            libfile.fail(sample.path, library.line, f"{key} {library.number(key):g} is not the corner's {value:g}")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.spot",
                                     description="one clock-to-output and one setup point against a sample Liberty")
    parser.add_argument("cell")
    parser.add_argument("--sample", required=True, help="Liberty file holding the cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default="build", help="folder of the cache and of the spot runs")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest difference in ps (default 0.5)")
    options = parser.parse_args(argv)
    if not options.tolerance > 0:
        parser.error("--tolerance must be above 0")

    try:
        results = spot(options.cell, options.sample, options.corner, options.root, options.tolerance)
    except (LibertyError, NetlistError, kit.KitError, OSError) as error:
        print(f"spot: {error}", file=sys.stderr)
        return 1

    for _, line in results:
        print(line)
    cell = kit.full_cell_name(options.cell)
    failed = sum(1 for passed, _ in results if not passed)
    if failed:
        print(f"{cell} at {options.corner}: {failed} of {len(results)} checks differ from {options.sample}")
        return 1
    print(f"{cell} at {options.corner}: {len(results)} figures within {options.tolerance:g} ps of {options.sample}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
