# ---------------------------------------------------------------------------
# bench.py : search cost and session memory from written reports
# ---------------------------------------------------------------------------
import json
import statistics
from pathlib import Path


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


def bench(paths):
    lines = [f"{'cell':10} {'arc':34} {'table':5} {'points':>6} {'searches':>8} {'mean':>6} {'worst':>6} "
             f"{'push-pf ps':>10}"]
    totals, points_all, worst_all, cells, searches_all = 0.0, 0, 0, [], 0
    for path in paths:
        report = _report(path, ("cell", "corner", "wall_seconds", "peak_session_mb", "arcs"))
        if report["peak_session_mb"] is None:
            raise BenchError(f"{path}: not a characterisation report (peak_session_mb is empty: "
                             f"no deck printed its rusage figure)")
        name, arcs = report["cell"].split("_ASAP7")[0], report["arcs"]
        cells.append((name, report["corner"], report["wall_seconds"], report["peak_session_mb"]))
        counted = 0
        for arc in arcs:
            for table_name, table in arc["tables"].items():
                if "trials_mean" not in table:
                    continue
                gap = statistics.median(p - f for p, f in zip(_flat(table["pushout"]), _flat(table["passfail"])))
                searches = table.get("searches", 1)
                lines.append(f"{name:10} {arc['arc']:34} {table_name:5} {table['points']:6d} {searches:8d} "
                             f"{table['trials_mean']:6.1f} {table['trials_worst']:6d} {gap:10.2f}")
                totals += table["trials_mean"] * table["points"]
                points_all += table["points"]
                searches_all += searches * table["points"]
                worst_all = max(worst_all, table["trials_worst"])
                counted += 1
        if not counted:
            raise BenchError(f"{path}: no constraint tables to count")
    lines += ["", f"{'cell':10} {'corner':6} {'wall s':>8} {'peak session MB':>16}"]
    for name, corner, wall, peak in cells:
        lines.append(f"{name:10} {corner:6} {wall:8.1f} {peak:16.1f}")
    lines += ["", f"transients per constraint point: mean {totals / points_all:.1f}, worst {worst_all}, "
                  f"over {points_all} points",
              f"transients per search: mean {totals / searches_all:.1f}, over {searches_all} searches "
              f"(one a point at each search load, and as many again for recovery and removal from the "
              f"held start)"]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# both criteria per arc class
# ---------------------------------------------------------------------------
FAMILIES = ("setup", "hold", "recovery", "removal", "min_pulse_width")


def _family(arc_name):
    timing_type = arc_name.split()[1]
    for family in FAMILIES:
        if timing_type.startswith(family):
            return family
    return None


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
             f"the swing). The Liberty carries push-out. Both are the worst over the searches of the point "
             f"(every search load, and for recovery and removal a clocked and a held start).", "",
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
# two searches on the same points
# ---------------------------------------------------------------------------
LISTED_DIFFERENCE = 0.2


def _tables(path):
    report = _report(path, ("cell", "arcs"))
    found = {}
    for arc in report["arcs"]:
        for table_name, table in arc["tables"].items():
            if "loads" in table:
                found[(report["cell"].split("_ASAP7")[0], arc["arc"], table_name)] = table
    if not found:
        raise BenchError(f"{path}: no searched constraint tables")
    return found


def _differences(table, other, where):
    """Largest push-out and pass-fail difference over every load and point, and the points over the limit."""
    if sorted(table["loads"]) != sorted(other["loads"]):
        raise BenchError(f"{where}: searched at loads {sorted(table['loads'])} and {sorted(other['loads'])}")
    largest, listed = {"pushout": 0.0, "passfail": 0.0}, []
    for load in table["loads"]:
        for criterion in largest:
            mine, theirs = _flat(table["loads"][load][criterion]), _flat(other["loads"][load][criterion])
            if len(mine) != len(theirs):
                raise BenchError(f"{where} at {load} fF: {criterion} tables of {len(mine)} and {len(theirs)} points")
            for index, (value, reference) in enumerate(zip(mine, theirs)):
                difference = abs(value - reference)
                largest[criterion] = max(largest[criterion], difference)
                if difference > LISTED_DIFFERENCE:
                    listed.append(f"{where} at {load} fF point {index} {criterion}: {value:.3f} against "
                                  f"{reference:.3f} ps")
    return largest, listed


def searches(paths, against):
    """Transients per search of the reports in `paths` and in `against`, table by table, and
    the largest bound difference between them."""
    mine, theirs = {}, {}
    for path in paths:
        mine.update(_tables(path))
    for path in against:
        theirs.update(_tables(path))
    if sorted(mine) != sorted(theirs):
        only = sorted(set(mine) ^ set(theirs))
        raise BenchError(f"the two sets of reports hold other tables: {' '.join(' '.join(key) for key in only[:4])}")
    lines = [f"{'cell':10} {'arc':34} {'table':5} {'searches':>8} {'new':>6} {'old':>6} {'push ps':>8} {'pf ps':>8}"]
    classes, listed, totals = {}, [], [0.0, 0.0, 0]
    for key in sorted(mine):
        table, other = mine[key], theirs[key]
        count = table["points"] * table["searches"]
        if other["points"] * other["searches"] != count:
            raise BenchError(f"{' '.join(key)}: {count} searches against {other['points'] * other['searches']}")
        new, old = table["trials_mean"] / table["searches"], other["trials_mean"] / other["searches"]
        largest, over = _differences(table, other, " ".join(key))
        listed += over
        lines.append(f"{key[0]:10} {key[1]:34} {key[2]:5} {count:8d} {new:6.1f} {old:6.1f} "
                     f"{largest['pushout']:8.3f} {largest['passfail']:8.3f}")
        family = _family(key[1]) or key[1].split()[1]
        entry = classes.setdefault(family, [0.0, 0.0, 0])
        for sums in (entry, totals):
            sums[0] += new * count
            sums[1] += old * count
            sums[2] += count
    lines += ["", f"{'arc class':16} {'searches':>8} {'new':>6} {'old':>6}"]
    for family, (new, old, count) in sorted(classes.items()):
        lines.append(f"{family:16} {count:8d} {new / count:6.1f} {old / count:6.1f}")
    lines += ["", f"transients per search: {totals[0] / totals[2]:.2f} new against {totals[1] / totals[2]:.2f} old, "
                  f"over {totals[2]} searches", f"bound differences over {LISTED_DIFFERENCE} ps: {len(listed)}"]
    lines += [f"  {line}" for line in listed]
    return "\n".join(lines)
