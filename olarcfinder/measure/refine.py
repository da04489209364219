# ---------------------------------------------------------------------------
# refine.py : probes and added points of every constraint table of a build (architecture 6.6)
# ---------------------------------------------------------------------------
"""After the kit's grid of every table is searched, each table gains index values where the
estimate or a probe of its last interval asks for them, in rounds run as pools.

A family is every search whose table shares one index: the leaves of one written arc and of
its worst-of members, from every start, for one table (rise or fall). Every offset placed
here comes from the seed function's raw bounds, never from the bound picker.
"""
import sys
from dataclasses import dataclass, field, replace

from . import indexpoints, measure, runner
from .jobs import probe_job, search_job

# probe points are numbered from here, apart from the points of any table
PROBE_NUMBERS = 1000


class RefineError(Exception):
    pass


@dataclass
class Family:
    setup: object
    name: str
    grid: object
    searches: list
    written: list
    refinement: object
    probes: int = 0


@dataclass
class _State:
    """Every search's raw candidates and seeds by point number, and its part results."""
    found: dict
    raw: dict = field(default_factory=dict)
    seeds: dict = field(default_factory=dict)

    def take(self, whole, result, new=True):
        if new:
            self.found.setdefault(id(whole), []).append(result)
        self.raw.setdefault(id(whole), {}).update(result.payload.get("raw", {}))
        self.seeds.setdefault(id(whole), {}).update(result.payload.get("seeds", {}))


def _roots(candidates):
    parent = {}
    for candidate in candidates:
        for member in candidate.worst_of:
            parent[id(member)] = candidate

    def root(candidate):
        while id(candidate) in parent:
            candidate = parent[id(candidate)]
        return candidate
    return root


def families(searches, confirmed):
    """Families of the searches of a build, in the order of their first search. `confirmed`
    maps id(setup) to the cell's confirmed candidates."""
    found, order = {}, []
    roots = {key: _roots(candidates) for key, candidates in confirmed.items()}
    for setup, label, whole, _ in searches:
        root = roots[id(setup)](whole.candidate)
        key = (id(setup), id(root), whole.case.table)
        if key not in found:
            grid = measure.kit_grid(setup, root)
            name = f"{setup.cell.name} {root.name} {whole.case.table}"
            tree = [root]
            for candidate in tree:
                tree += candidate.worst_of
            written = [(f"{setup.cell.name} {candidate.name} {whole.case.table}",
                        {id(leaf) for leaf in candidate.measured()})
                       for candidate in tree if not candidate.internal]
            found[key] = Family(setup, name, grid, [], written,
                                indexpoints.Refinement(name, grid.axes))
            order.append(key)
        found[key].searches.append((label, whole))
    for family in found.values():
        family.written = [(name, [whole for _, whole in family.searches if id(whole.candidate) in leaves])
                          for name, leaves in family.written]
        empty = [name for name, wholes in family.written if not wholes]
        if empty:
            raise RefineError(f"{', '.join(empty)}: no search of the table")
    return [found[key] for key in order]


def written_values(family, wholes, state, name):
    """The raw push-out grid of one written table in library units: the largest raw bound over
    its searches at each position, refused with the table's name where none has one."""
    scale = family.setup.header.time_scale
    grid = family.grid

    def value(position):
        number = grid.ids[position]
        bounds = []
        for whole in wholes:
            raw = state.raw.get(id(whole), {}).get(number)
            if raw is None:
                raise indexpoints.IndexPointError(f"{name}: no raw bound of point {number} at {position} ps")
            if raw.pushout is not None:
                bounds.append(raw.pushout / scale)
        if not bounds:
            raise indexpoints.IndexPointError(f"{name}: no search gave a raw push-out bound at {position} ps")
        return max(bounds)

    if len(grid.axes) == 1:
        return [value((slew,)) for slew in grid.axes[0]]
    return [[value((first, second)) for second in grid.axes[1]] for first in grid.axes[0]]


def _estimates(family, state):
    cells = []
    for name, wholes in family.written:
        cells += indexpoints.estimate(family.grid.axes, written_values(family, wholes, state, name), name)
    return cells


def _neighbour_seed(state, whole, number):
    """The seed a probe of `whole` reads at a grid point: its own, or for a side state only
    checked the searched one's, raised to its own raw candidates where a failed check searched."""
    if whole.searched_as is None:
        return state.seeds[id(whole)][number]
    seed = state.seeds[id(whole.searched_as)][number]
    raw = state.raw[id(whole)][number]
    pushout = seed.bound if raw.pushout is None else max(seed.bound, raw.pushout)
    passfail = seed.passfail if raw.passfail is None else max(seed.passfail, raw.passfail)
    load = seed.load if raw.pushout is None or raw.pushout <= seed.bound else raw.setter
    return replace(seed, bound=pushout, passfail=passfail, gap=pushout - passfail, load=load)


def _probe_jobs(family, state, wanted):
    """Probe jobs of the last interval of every axis with room whose midpoint the estimate does
    not add anyway, on each row or column not probed there yet, for every side state and start."""
    setup, grid, refinement = family.setup, family.grid, family.refinement
    scale = setup.header.time_scale

    # the deck checks 0.1 ps outside the candidate it is given
    step = indexpoints.PROBE_STEP * scale - measure.RESOLUTION
    jobs = []
    for axis, values in enumerate(grid.axes):
        if refinement.room(axis) <= 0 or len(values) - 2 in wanted.get(axis, []):
            continue
        for probe in indexpoints.probes(grid.axes, axis):
            # a row or column added on the other axis is probed too
            key = (axis, probe.neighbours)
            if key in refinement.probed:
                continue
            refinement.probed.add(key)
            for label, whole in family.searches:
                low, high = (_neighbour_seed(state, whole, grid.ids[neighbour]) for neighbour in probe.neighbours)
                pushout = indexpoints.between(*probe.neighbours, probe.position, low.bound, high.bound)
                passfail = indexpoints.between(*probe.neighbours, probe.position, low.passfail, high.passfail)
                seed = replace(low, bound=pushout + step, passfail=passfail + step, gap=pushout - passfail)
                number = PROBE_NUMBERS + family.probes
                family.probes += 1
                job = (f"{label} probe {number} at {probe.position}", probe_job,
                       (setup, whole, number, grid.seconds(probe.position, scale), seed,
                        sorted({low.load, high.load})))
                jobs.append((job, family, axis, probe.position))
    return jobs


def _point_part(family, position, neighbour, axis):
    """A part of one added point, seeded along `axis` from the grid point `neighbour`."""
    scale = family.setup.header.time_scale
    number = family.grid.number(position)
    slews = family.grid.seconds(position, scale)
    column = 0 if len(position) == 2 and axis == 0 else None
    return measure.Part(f"point{number}", [(number, slews)], column, neighbour[axis] * scale)


def _new_points(family, added):
    """Positions of this round's added points in the order they are searched, each with the
    grid point that seeds it and the axis it lies along: the first axis's added values at the
    other axis's values kept, then the second axis's added values at every first-axis value."""
    axes = family.grid.axes
    lower = {}
    for axis, values in added.items():
        for value in values:
            lower[(axis, value)] = axes[axis][axes[axis].index(value) - 1]
    if len(axes) == 1:
        return [[((value,), (lower[(0, value)],), 0) for value in added.get(0, [])]]
    kept = [value for value in axes[1] if value not in added.get(1, [])]
    first = [((value, second), (lower[(0, value)], second), 0) for value in added.get(0, []) for second in kept]
    second = [((value_1, value), (value_1, lower[(1, value)]), 1) for value in added.get(1, []) for value_1 in axes[0]]
    return [first, second]


def refine(searches, found, confirmed, workers=None):
    """Add index values to every table of a build and search its added points. `found` maps
    id(search) to its part results and gains the added points' parts. Returns each search's
    grid by id(search) and the refinements of each cell by id(setup)."""
    state = _State(found)
    for _, _, whole, _ in searches:
        for result in found[id(whole)]:
            state.take(whole, result, new=False)
    made = families(searches, confirmed)
    for family in made:
        family.refinement.before = indexpoints.largest(_estimates(family, state))

    for _ in range(2 * indexpoints.MOST_ADDED + 1):
        wants, jobs = {}, []
        for family in made:
            wants[id(family)] = indexpoints.wanted(_estimates(family, state))
            jobs += _probe_jobs(family, state, wants[id(family)])
        failed = {}
        if jobs:
            print(f"refine: {len(jobs)} probes of last intervals", file=sys.stderr)
        results = runner.run_pool([job for job, *_ in jobs], workers) if jobs else []
        for (job, family, axis, position), result in zip(jobs, results):
            family.refinement.probes_run += 1
            family.refinement.probe_transients += result.payload["transients"]
            if result.payload["failed"]:
                failed.setdefault(id(family), set()).add(axis)
                if position not in family.refinement.probes_failed:
                    family.refinement.probes_failed.append(position)

        rounds = []
        for family in made:
            chosen = indexpoints.choose(family.refinement, wants[id(family)], failed.get(id(family), set()))
            if not any(chosen.values()):
                continue
            before = {name: (list(map(list, family.grid.axes)), written_values(family, wholes, state, name))
                      for name, wholes in family.written[:1]}
            added = {}
            for axis, intervals in chosen.items():
                for interval in sorted(intervals, reverse=True):
                    added.setdefault(axis, []).append(family.refinement.add(axis, interval))
            rounds.append((family, added, before))
        if not rounds:
            break
        print(f"refine: {sum(len(v) for _, added, _ in rounds for v in added.values())} index values added to "
              f"{len(rounds)} tables", file=sys.stderr)

        # the searched side states along the first axis, then the second, then the checked ones
        for stage in range(2):
            jobs = []
            for family, added, _ in rounds:
                stages = _new_points(family, added)
                if stage >= len(stages):
                    continue
                for position, neighbour, axis in stages[stage]:
                    for label, whole in family.searches:
                        if whole.searched_as is not None:
                            continue
                        seed = state.seeds[id(whole)][family.grid.ids[neighbour]]
                        part = _point_part(family, position, neighbour, axis)
                        jobs.append(((f"{label} {part.name} at {position}", search_job,
                                      (family.setup, replace(whole, part=part, seed=seed))), family, whole))
            for (job, family, whole), result in zip(jobs, runner.run_pool([j for j, *_ in jobs], workers)
                                                    if jobs else []):
                state.take(whole, result)
                family.refinement.point_transients += sum(point["trials"]
                                                          for point in result.payload["points"].values())
        jobs = []
        for family, added, _ in rounds:
            positions = [position for stage in _new_points(family, added) for position, _, _ in stage]
            for label, whole in family.searches:
                if whole.searched_as is None:
                    continue
                for position in positions:
                    number = family.grid.ids[position]
                    part = measure.Part(f"point{number}", [(number, family.grid.seconds(
                        position, family.setup.header.time_scale))])
                    checks = {number: state.seeds[id(whole.searched_as)][number]}
                    jobs.append(((f"{label} {part.name} at {position}", search_job,
                                  (family.setup, replace(whole, part=part, checks=checks))), family, whole))
        for (job, family, whole), result in zip(jobs, runner.run_pool([j for j, *_ in jobs], workers)
                                                if jobs else []):
            state.take(whole, result)
            family.refinement.point_transients += sum(point["trials"] for point in result.payload["points"].values())

        # each added point's error: its raw bound less the value interpolated before it was added
        for family, added, before in rounds:
            for name, wholes in family.written[:1]:
                axes_before, values_before = before[name]
                now = written_values(family, wholes, state, name)
                for stage in _new_points(family, added):
                    for position, _, _ in stage:
                        value = _at(family.grid.axes, now, position)
                        family.refinement.measured.append(
                            (position, value - indexpoints.interpolate(axes_before, values_before, position)))
    else:
        raise RefineError("the index points did not settle within the rounds that three values an axis allow")

    grids, reports = {}, {}
    for family in made:
        cells = _estimates(family, state)
        family.refinement.after = indexpoints.largest(cells)
        family.refinement.over = [(cell.position, cell.total) for cell in cells
                                  if cell.total > indexpoints.THRESHOLD]
        for _, whole in family.searches:
            grids[id(whole)] = family.grid
        reports.setdefault(id(family.setup), []).append(family.refinement.report())
    return grids, reports


def _at(axes, values, position):
    if len(axes) == 1:
        return values[axes[0].index(position[0])]
    return values[axes[0].index(position[0])][axes[1].index(position[1])]
