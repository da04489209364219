# ---------------------------------------------------------------------------
# bench.py : search cost and session memory from written reports
# ---------------------------------------------------------------------------
import json
import shlex
import statistics
from dataclasses import dataclass
from math import prod
from numbers import Real
from pathlib import Path

from .indexpoints_report import IndexPointsError, report_entries


class BenchError(Exception):
    pass


def _flat(table):
    return [v for row in table for v in row] if table and isinstance(table[0], list) else list(table)


def _report(path, keys):
    """A characterisation report with the named keys, or a BenchError naming the file."""
    try:
        report = json.loads(Path(path).read_text())
        for key in keys:
            report[key]
        return report
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: not a characterisation report ({error})") from None


def _short(cell):
    return cell.split("_ASAP7")[0]


# ---------------------------------------------------------------------------
# arc classes
# ---------------------------------------------------------------------------
FAMILIES = ("setup", "hold", "recovery", "removal", "min_pulse_width")


def _family(arc_name):
    timing_type = arc_name.split()[1]
    for family in FAMILIES:
        if timing_type.startswith(family):
            return family
    return None


def _class_of(arc):
    return _family(arc["arc"]) or arc["arc"].split()[1]


def _class_order(name):
    return (FAMILIES.index(name), name) if name in FAMILIES else (len(FAMILIES), name)


# ---------------------------------------------------------------------------
# written points and their transients
# ---------------------------------------------------------------------------
NEW, FIVE_LOAD = "new", "five-load"
NEW_FIGURES = ("starts", "points", "trials_mean", "trials_worst", "failed_checks")
FIVE_LOAD_FIGURES = ("searches", "points", "trials_mean", "trials_worst")
STARTS = ("clocked", "held")


@dataclass
class Written:
    """One table the Liberty carries as measured, with the transients of all its points. `index`
    is the table's own (None in an older report, whose tables sit on the kit's grid), `per_point`
    the transients by point number (new reports) and `points` the index points of its family."""
    path: str
    cell: str
    arc: str
    table: str
    family: str
    shape: tuple
    pushout: list
    passfail: list
    set_by: list
    setters: list
    transients: float
    worst: int
    failed: int
    index: list | None = None
    per_point: list | None = None
    points: object = None


def _numbers(values, allow_none=False):
    return all((isinstance(value, Real) and not isinstance(value, bool)) or (allow_none and value is None)
               for value in values)


def _shape(grid, where, name, allow_none=False):
    """(rows, columns) of a 2-D grid or (points,) of a 1-D one, every entry a number, or None where
    `allow_none` lets a side state that was only checked have no value of its own."""
    if not isinstance(grid, list) or not grid:
        raise BenchError(f"{where}: {name} is not a table")
    if any(isinstance(row, list) for row in grid):
        widths = {len(row) if isinstance(row, list) else None for row in grid}
        if len(widths) != 1 or None in widths or 0 in widths or \
                not _numbers((v for row in grid for v in row), allow_none):
            raise BenchError(f"{where}: {name} has ragged rows or entries that are not numbers")
        return (len(grid), widths.pop())
    if not _numbers(grid, allow_none):
        raise BenchError(f"{where}: {name} has entries that are not numbers")
    return (len(grid),)


def _method_error(where, leaf, method):
    if method == NEW and "starts" not in leaf and ("searches" in leaf or "loads" in leaf):
        return BenchError(f"{where}: a five-load report given as new (searches at fixed loads, no starts)")
    if method == FIVE_LOAD and "starts" in leaf:
        return BenchError(f"{where}: a new report given as five-load (starts, no searches at fixed loads)")
    return None


def _new_cost(where, leaf, points):
    """Transients of every point of one leaf table, summed over its starts and loads, and its failed checks."""
    if "clocked" not in leaf["starts"]:
        raise BenchError(f"{where}: no clocked start")
    per_point, failed = [0] * points, 0
    for kind, start in leaf["starts"].items():
        if kind not in STARTS:
            raise BenchError(f"{where}: start {kind!r} is neither clocked nor held")
        indices = sorted(int(index) for index in start["trials"])
        if indices != list(range(points)) or sorted(int(index) for index in start["failed_checks"]) != indices:
            raise BenchError(f"{where}: the {kind} start counts trials or failed checks at points "
                             f"{indices[:6]}, not at each of the {points} points")
        for index, trials in start["trials"].items():
            per_point[int(index)] += trials
        failed += sum(start["failed_checks"].values())

    # the summary figures must agree with the per-point counts they were taken from
    mean = sum(per_point) / points
    if (leaf["points"] != points or abs(mean - leaf["trials_mean"]) > 1e-6 * max(1.0, mean)
            or max(per_point) != leaf["trials_worst"] or failed != leaf["failed_checks"]):
        raise BenchError(f"{where}: points {leaf['points']}, mean {leaf['trials_mean']}, worst "
                         f"{leaf['trials_worst']} and failed checks {leaf['failed_checks']} disagree with the "
                         f"starts ({points}, {mean}, {max(per_point)}, {failed})")
    return per_point, failed


def _five_load_cost(where, leaf, points):
    if leaf["points"] != points:
        raise BenchError(f"{where}: {leaf['points']} points in a table of {points}")
    return leaf["trials_mean"] * points


def _leaf_cost(where, leaf, points, method):
    """Transients of a leaf table at every load, start and search, as per-point counts (new) or a total."""
    error = _method_error(where, leaf, method)
    if error:
        raise error
    figures = NEW_FIGURES if method == NEW else FIVE_LOAD_FIGURES
    missing = [key for key in figures if key not in leaf]
    if missing:
        raise BenchError(f"{where}: no trial figures ({', '.join(missing)} missing)")
    if method == NEW:
        return _new_cost(where, leaf, points)
    return _five_load_cost(where, leaf, points), 0


def _members(arcs, arc, where):
    """The arcs a worst-of arc is written from, matched by pin, related pin, timing type and condition."""
    found = []
    for when in arc["worst_of"]:
        matches = [other for other in arcs if other is not arc and other.get("when") == when
                   and all(other.get(key) == arc.get(key) for key in ("pin", "related_pin", "timing_type"))]
        if len(matches) != 1:
            raise BenchError(f"{where}: {len(matches)} arcs for its member when {when!r}")
        found.append(matches[0])
    return found


def _written_table(path, cell, arcs, arc, name, table, method):
    where = f"{path}: {arc['arc']} {name}"
    if "worst_of" in arc:
        members = _members(arcs, arc, where)
        internal = [bool(member.get("internal")) for member in members]
        if not any(internal):
            return None
        if not all(internal):
            raise BenchError(f"{where}: worst of internal and written arcs at once")
        leaves = []
        for member in members:
            if name not in member["tables"]:
                raise BenchError(f"{where}: its member {member['arc']} has no {name} table")
            leaves.append((f"{path}: {member['arc']} {name}", member["tables"][name]))
    else:
        leaves = [(where, table)]

    shape = _shape(table["pushout"], where, "pushout")
    if _shape(table["passfail"], where, "passfail") != shape:
        raise BenchError(f"{where}: pushout and passfail of other shapes")
    index = _index(table, where, shape)
    points = len(_flat(table["pushout"]))
    per_point, transients, failed = [0] * points, 0.0, 0
    for leaf_where, leaf in leaves:
        if _shape(leaf["pushout"], leaf_where, "pushout", allow_none="worst_of" in arc) != shape:
            raise BenchError(f"{leaf_where}: another shape than the arc it is written into")
        if leaf.get("index") != index:
            raise BenchError(f"{leaf_where}: index {leaf.get('index')} against {index} of the arc it is written into")
        cost, leaf_failed = _leaf_cost(leaf_where, leaf, points, method)
        if method == NEW:
            per_point = [total + count for total, count in zip(per_point, cost)]
            transients += sum(cost)
        else:
            transients += cost
        failed += leaf_failed

    set_by, setters = table.get("set_by"), table.get("setters")
    if method == NEW:
        if set_by is None or setters is None or _shape(set_by, where, "set_by") != shape:
            raise BenchError(f"{where}: no set_by grid of the table's shape")
        if not all(isinstance(index, int) and 0 <= index < len(setters) and "load" in setters[index]
                   and "start" in setters[index] for index in _flat(set_by)):
            raise BenchError(f"{where}: set_by points outside its {len(setters)} setters")
    return Written(str(path), cell, arc["arc"], name, _class_of(arc), shape, table["pushout"], table["passfail"],
                   set_by, setters, transients, max(per_point) if method == NEW else 0, failed, index,
                   per_point if method == NEW else None)


def _index(table, where, shape):
    """A table's own index, which must fit its grid, or None where it has none."""
    index = table.get("index")
    if index is None:
        return None
    if not isinstance(index, list) or len(index) != len(shape) or any(
            not isinstance(axis, list) or len(axis) != size or not _numbers(axis)
            or any(low >= high for low, high in zip(axis, axis[1:])) for axis, size in zip(index, shape)):
        raise BenchError(f"{where}: index {index!r} is not rising slews that fit its {list(shape)} points")
    return index


def written(paths, method, notes=None):
    """Every written constraint table of the reports, keyed (cell, arc, table). Each older report,
    one without index_points, adds a line to `notes`."""
    found = {}
    for path in paths:
        report = _report(path, ("cell", "arcs"))
        try:
            cell, arcs = _short(report["cell"]), list(report["arcs"])
        except (AttributeError, TypeError) as error:
            raise BenchError(f"{path}: not a characterisation report ({error})") from None
        counted, covered, mine = 0, set(), []
        for arc in arcs:
            name = ""
            try:
                if arc.get("internal"):
                    continue
                if "worst_of" in arc and _constraint(arc):
                    covered.update(id(member) for member in _members(arcs, arc, f"{path}: {arc['arc']}"))
                for name, table in arc["tables"].items():
                    if "pushout" not in table:
                        continue
                    entry = _written_table(path, cell, arcs, arc, name, table, method)
                    if entry is None:
                        continue
                    key = (cell, arc["arc"], name)
                    if key in found:
                        raise BenchError(f"{path}: {arc['arc']} {name} of {cell} also in {found[key].path}")
                    found[key] = entry
                    mine.append(entry)
                    counted += 1
            except (KeyError, TypeError, AttributeError, ValueError, IndexError) as error:
                where = f"{arc.get('arc', 'an arc')} {name}" if isinstance(arc, dict) else "an arc"
                raise BenchError(f"{path}: {where.strip()}: garbled ({type(error).__name__} {error})") from None
        if not counted:
            raise BenchError(f"{path}: no written constraint tables")

        # a side state outside every written arc would drop its transients from the count
        for arc in arcs:
            if arc.get("internal") and _constraint(arc) and id(arc) not in covered:
                raise BenchError(f"{path}: {arc['arc']}: a side state of no written arc")

        if "index_points" in report:
            _index_points(path, report, arcs, mine)
        elif any(entry.index is not None for entry in mine):
            raise BenchError(f"{path}: its tables carry an index but the report has no index_points")
        elif notes is not None:
            notes.append(f"{path}: an older report without index_points, read on the kit's grid")
    return found


def _roots(arcs, path):
    """The arc at the top of each arc's worst-of chain, by name."""
    parent = {}
    for arc in arcs:
        if "worst_of" in arc:
            for member in _members(arcs, arc, f"{path}: {arc['arc']}"):
                parent[member["arc"]] = arc["arc"]

    def root(name):
        while name in parent:
            name = parent[name]
        return name
    return root


def _index_points(path, report, arcs, tables):
    """Give each written table the index points of its family, the tables of a root arc and all
    its worst-of members. An added point's own searches are trials of its table, so their
    transients are counted there, once, and its family's figure must agree with them."""
    try:
        found = {entry.table: entry for entry in report_entries(path, report)}
    except IndexPointsError as error:
        raise BenchError(str(error)) from None
    root, members = _roots(arcs, path), {}
    for table in tables:
        name = f"{report['cell']} {root(table.arc)} {table.table}"
        if name not in found:
            raise BenchError(f"{path}: {table.arc} {table.table}: no index_points entry {name!r}")
        if table.index != found[name].index:
            raise BenchError(f"{path}: {table.arc} {table.table}: index {table.index} is not the index "
                             f"{found[name].index} of {name}")
        table.points = found[name]
        members.setdefault(name, []).append(table)

    for name, entry in found.items():
        if name not in members:
            raise BenchError(f"{path}: {name}: index_points of no written table")
        # the kit's points keep their numbers and an added point takes the next free one
        kit_points = prod(len(axis) for axis in entry.kit_index())
        counted = sum(sum(table.per_point[kit_points:]) for table in members[name] if table.per_point)
        if counted != entry.point_transients:
            raise BenchError(f"{path}: {name}: point_transients {entry.point_transients} disagree with the "
                             f"{counted} trials of its added points in its tables")


def _constraint(arc):
    return any("pushout" in table for table in arc["tables"].values())


# ---------------------------------------------------------------------------
# one set of reports
# ---------------------------------------------------------------------------
def _failed_by_class(tables):
    classes = {}
    for entry in tables:
        classes[entry.family] = classes.get(entry.family, 0) + entry.failed
    return "failed checks by arc class: " + ", ".join(f"{family} {classes[family]}"
                                                        for family in sorted(classes, key=_class_order))


def bench(paths):
    """Transients per written point of new reports, table by table, and the session figures per cell."""
    cells = []
    for path in paths:
        report = _report(path, ("cell", "corner", "wall_seconds", "peak_session_mb", "arcs"))
        if report["peak_session_mb"] is None:
            raise BenchError(f"{path}: not a characterisation report (peak_session_mb is empty: "
                             f"no deck printed its rusage figure)")
        cells.append((_short(report["cell"]), report["corner"], report["wall_seconds"], report["peak_session_mb"]))
    notes = []
    tables = written(paths, NEW, notes)
    families = _families(tables.values())

    named = max([10] + [len(entry.cell) for entry in tables.values()])
    width = max([34] + [len(entry.arc) for entry in tables.values()])
    lines = notes + ([""] if notes else [])
    lines += [f"{'cell':{named}} {'arc':{width}} {'table':5} {'points':>6} {'mean':>6} {'worst':>6} {'failed':>6} "
              f"{'push-pf ps':>10}"]
    transients, points, worst = 0.0, 0, 0
    for entry in tables.values():
        count = len(_flat(entry.pushout))
        gap = statistics.median(p - f for p, f in zip(_flat(entry.pushout), _flat(entry.passfail)))
        lines.append(f"{entry.cell:{named}} {entry.arc:{width}} {entry.table:5} {count:6d} "
                     f"{entry.transients / count:6.1f} {entry.worst:6d} {entry.failed:6d} {gap:10.2f}")
        transients += entry.transients
        points += count
        worst = max(worst, entry.worst)

    if families:
        lines += ["", *_family_lines(families, named, width)]

    lines += ["", f"{'cell':{named}} {'corner':6} {'wall s':>8} {'peak session MB':>16}"]
    for name, corner, wall, peak in cells:
        lines.append(f"{name:{named}} {corner:6} {wall:8.1f} {peak:16.1f}")
    transients += sum(points_of.probe_transients for _, points_of in families)
    lines += ["", f"transients per written point: mean {transients / points:.1f}, worst {worst}, over {points} points",
              *_index_totals(families), _failed_by_class(tables.values())]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# index points of the written tables
# ---------------------------------------------------------------------------
def _families(tables):
    """Each family's index points once, with the first of its written tables."""
    found = {}
    for entry in tables:
        if entry.points is not None:
            found.setdefault(id(entry.points), (entry, entry.points))
    return list(found.values())


def _family_lines(families, named, width):
    lines = [f"{'cell':{named}} {'index points of':{width}} {'table':5} {'added':>6} {'probes':>6} {'failed':>6} "
             f"{'probe tr':>8} {'point tr':>8}"]
    for entry, points in families:
        root, table = points.table.split(" ", 1)[1].rsplit(" ", 1)
        lines.append(f"{entry.cell:{named}} {root:{width}} {table:5} {points.values_added:6d} {points.probes:6d} "
                     f"{len(points.probes_failed):6d} {points.probe_transients:8d} {points.point_transients:8d}")
    return lines


def _index_totals(families):
    """Values added and the transients of probes and added points. A probe belongs to no
    written point, so its transients raise the mean and not any point's worst."""
    if not families:
        return []
    return [f"index values added: {sum(points.values_added for _, points in families)}",
            f"probe transients: {sum(points.probe_transients for _, points in families)} over "
            f"{sum(points.probes for _, points in families)} probes, "
            f"{sum(len(points.probes_failed) for _, points in families)} of their positions failed "
            f"(in the mean, at no point)",
            f"transients of added points: {sum(points.point_transients for _, points in families)} "
            f"(in their tables' trials)"]


# ---------------------------------------------------------------------------
# both criteria per arc class
# ---------------------------------------------------------------------------
def criteria(paths, run):
    """Push-out and pass-fail bounds of every constraint table, and their gap per arc class."""
    cells, classes, corners_seen = [], {}, set()
    for path in paths:
        report = _report(path, ("cell", "class", "pushout", "corner", "arcs"))
        name, kind, pushout = report["cell"].split("_ASAP7")[0], report["class"], report["pushout"]
        corners_seen.add(report["corner"])
        arcs = report["arcs"]
        rows = []
        for arc in arcs:
            family = _family(arc["arc"])
            if family is None or arc.get("internal"):
                continue
            for table_name, table in arc["tables"].items():
                try:
                    push, passfail = _flat(table["pushout"]), _flat(table["passfail"])
                except KeyError as error:
                    raise BenchError(f"{path}: {arc['arc']} {table_name} has no {error} table") from None
                if len(push) != len(passfail) or not push:
                    raise BenchError(f"{path}: {arc['arc']} {table_name} has criteria of unequal size")
                gaps = [p - f for p, f in zip(push, passfail)]
                if min(gaps) < -0.05:
                    raise BenchError(f"{path}: {arc['arc']} {table_name}: push-out lies "
                                     f"{-min(gaps):.2f} ps below pass-fail")
                rows.append((arc["arc"], table_name, len(push), statistics.median(push),
                             statistics.median(passfail), statistics.median(gaps), max(gaps)))
                if "worst_of" not in arc:
                    classes.setdefault((family, kind), []).extend(gaps)
        if not rows:
            raise BenchError(f"{path}: no constraint tables")
        cells.append((name, pushout, rows))

    lines = [f"# Constraint criteria at {', '.join(corner.upper() for corner in sorted(corners_seen))}", "",
             f"Made by `{run}`. Each point carries two criteria: pass-fail (the far-pass outcome is seen) and "
             f"push-out (the delay stays within 1 + f of its far-pass reference, or the excursion within f of "
             f"the swing). The Liberty carries push-out. Both are the worst over the index loads of the point, "
             f"and for recovery and removal over a clocked and a held start.", "",
             "The table below gives, for every class of constraint arc, the number of points and the push-out "
             "less pass-fail gap at the median and at its largest, over the measured conditions.", "",
             "| Arc class | Cell class | Points | Median gap (ps) | Largest gap (ps) |",
             "|---|---|---|---|---|"]
    for (family, kind), gaps in sorted(classes.items()):
        lines.append(f"| {family} | {kind} | {len(gaps)} | {statistics.median(gaps):.2f} | {max(gaps):.2f} |")
    for name, pushout, rows in cells:
        lines += ["", f"### {name}", "",
                  f"The table below gives the median of each criterion over the table's points, with f = {pushout:g}.",
                  "", "| Arc | Table | Points | Push-out (ps) | Pass-fail (ps) | Median gap (ps) | Largest gap (ps) |",
                  "|---|---|---|---|---|---|---|"]
        for arc, table, count, push, passfail, gap, largest in rows:
            lines.append(f"| {arc} | {table} | {count} | {push:.2f} | {passfail:.2f} | {gap:.2f} | {largest:.2f} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# new reports against five-load reports of the same cells
# ---------------------------------------------------------------------------
LISTED_DIFFERENCE = 0.2
CRITERIA = (("pushout", "push-out"), ("passfail", "pass-fail"))


def _points(shape):
    if len(shape) == 1:
        return [(i,) for i in range(shape[0])]
    return [(i, j) for i in range(shape[0]) for j in range(shape[1])]


def _at(grid, point):
    for index in point:
        grid = grid[index]
    return grid


def _setter(entry, point):
    setter = entry.setters[_at(entry.set_by, point)]
    when = f" when {setter['when']}" if setter.get("when") else ""
    return f", set at {setter['load']:g} fF {setter['start']}{when}"


def _slews_at(axes, point):
    return tuple(axis[index] for axis, index in zip(axes, point))


def _pairs(new, old):
    """(new position, old position, slews) of every point both tables hold. Two tables without
    an index both sit on the kit's grid and pair by position, with no slews. Otherwise a table
    without one sits on the kit's grid of the other's index points."""
    where = f"{new.path} and {old.path}: {new.arc} {new.table} of {new.cell}"
    if new.index is None and old.index is None:
        if new.shape != old.shape:
            raise BenchError(f"{where} has the shape {list(new.shape)} against {list(old.shape)}")
        return [(point, point, None) for point in _points(new.shape)]
    new_axes = new.index if new.index is not None else old.points.kit_index()
    old_axes = old.index if old.index is not None else new.points.kit_index()
    for side, entry, axes in (("new", new, new_axes), ("old", old, old_axes)):
        kit_shape = tuple(len(axis) for axis in axes)
        if entry.shape != kit_shape:
            raise BenchError(f"{where} has the shape {list(entry.shape)} in the {side} report against "
                             f"{list(kit_shape)} of the kit's grid")
    new_at = {_slews_at(new_axes, point): point for point in _points(new.shape)}
    old_at = {_slews_at(old_axes, point): point for point in _points(old.shape)}
    missing = [list(slews) for slews in old_at if slews not in new_at]
    if missing:
        raise BenchError(f"{where}: the old points at {missing[:4]} ps have no new point")
    return [(point, old_at[slews], slews) for slews, point in new_at.items() if slews in old_at]


def _differences(new, old, pairs):
    """Largest push-out and pass-fail difference over the points both tables hold, and the points
    over the limit."""
    largest, listed = {}, []
    for criterion, label in CRITERIA:
        largest[criterion] = 0.0
        for point, old_point, slews in pairs:
            mine, theirs = _at(getattr(new, criterion), point), _at(getattr(old, criterion), old_point)
            # rounded to 1e-6 ps so that float noise does not list a difference of exactly 0.2 ps
            difference = round(abs(mine - theirs), 6)
            largest[criterion] = max(largest[criterion], difference)
            if difference > LISTED_DIFFERENCE:
                setter = _setter(new, point) if mine > theirs else ""
                at = f" at {'/'.join(f'{slew:g}' for slew in slews)} ps" if slews else ""
                listed.append(f"{new.cell} {new.arc} {new.table} point {list(point)}{at} {label}: {mine:.3f} new "
                              f"against {theirs:.3f} old ps{setter}")
    return largest, listed


def against(paths, old_paths):
    """Transients per written point of new reports against five-load reports of the same cells,
    table by table and per arc class, with every written bound that moved by more than 0.2 ps."""
    if not old_paths:
        raise BenchError("no five-load reports to compare against")
    notes = []
    new_tables, old_tables = written(paths, NEW, notes), written(old_paths, FIVE_LOAD, notes)
    for key in sorted(set(new_tables) ^ set(old_tables)):
        holder = new_tables.get(key) or old_tables.get(key)
        side = "new" if key in new_tables else "five-load"
        raise BenchError(f"{holder.path}: {key[1]} {key[2]} of {key[0]} is only in the {side} reports")

    named = max([10] + [len(key[0]) for key in new_tables])
    width = max([34] + [len(key[1]) for key in new_tables])
    lines = notes + ([""] if notes else [])
    lines += [f"{'cell':{named}} {'arc':{width}} {'table':5} {'points':>6} {'new':>6} {'old':>6} {'failed':>6} "
              f"{'push ps':>8} {'pf ps':>8}"]
    classes, totals, listed, off_grid = {}, [0, 0.0, 0, 0.0, 0], [], 0
    for key in new_tables:
        new, old = new_tables[key], old_tables[key]
        pairs = _pairs(new, old)
        count, old_count = len(_points(new.shape)), len(_points(old.shape))
        off_grid += count - len(pairs)
        largest, over = _differences(new, old, pairs)
        listed += over
        lines.append(f"{new.cell:{named}} {new.arc:{width}} {new.table:5} {count:6d} {new.transients / count:6.1f} "
                     f"{old.transients / old_count:6.1f} {new.failed:6d} {largest['pushout']:8.3f} "
                     f"{largest['passfail']:8.3f}")
        for sums in (classes.setdefault(new.family, [0, 0.0, 0, 0.0, 0]), totals):
            sums[0] += count
            sums[1] += new.transients
            sums[2] += old_count
            sums[3] += old.transients
            sums[4] += new.failed
    families = _families(new_tables.values())
    for entry, points in families:
        classes[entry.family][1] += points.probe_transients
        totals[1] += points.probe_transients

    lines += ["", f"{'arc class':16} {'points':>6} {'new':>6} {'old':>6} {'failed':>6}"]
    for family in sorted(classes, key=_class_order):
        count, new_sum, old_count, old_sum, failed = classes[family]
        lines.append(f"{family:16} {count:6d} {new_sum / count:6.1f} {old_sum / old_count:6.1f} {failed:6d}")
    count, new_sum, old_count, old_sum = totals[:4]
    lines += ["", f"transients per written point: {new_sum / count:.1f} new against {old_sum / old_count:.1f} old",
              *_index_totals(families), _failed_by_class(new_tables.values())]
    if off_grid:
        lines.append(f"new points off the old grid, not compared: {off_grid}")
    lines.append(f"bound differences over {LISTED_DIFFERENCE} ps: {len(listed)}")
    lines += [f"  {line}" for line in listed]
    return "\n".join(lines)


def markdown(text, words, run):
    """The comparison as a report: its definitions, the command and run that made it, and its
    output as a fenced block."""
    command = shlex.join(["python3", "-m", "olarcfinder", *words])
    return ("# Cost of one search a point against five at TT\n\n"
            "The table counts the transients of every written constraint point, over every index load, start "
            "and side state, for one search a point checked at the other six loads (`new`) and for the five "
            "full searches a point of release 0.2 at 0.72, 2.88, 5.76, 11.52 and 23.04 fF (`old`), on the same "
            "points. `failed` counts the loads where a check trial failed and started a search. A table that "
            "gained index values is compared at the points of the old grid only, and the class and total figures "
            "of `new` also hold the transients of the probes of last intervals, which belong to no point. The "
            "last two columns are the largest difference of the written push-out and pass-fail values between "
            "the two, in ps, and every written value that differs by more than 0.2 ps is listed below the totals "
            "with the load that set the new one where it is the larger. Push-out uses f = 0.10.\n\n"
            f"The report was written by `{command}`. The new reports were made by the run \"{run}\".\n\n"
            f"```\n{text}\n```\n")
