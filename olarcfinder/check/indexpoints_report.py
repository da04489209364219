# ---------------------------------------------------------------------------
# indexpoints_report.py : index values each constraint table gained
# ---------------------------------------------------------------------------
import argparse
import json
import math
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from ..measure.indexpoints import MOST_ADDED, PROBE_STEP, THRESHOLD

CLASSES = ("setup", "hold", "recovery", "removal", "min_pulse_width")
KEYS    = ("table", "index", "added", "estimate_before_ps", "estimate_after_ps", "measured", "probes",
           "probes_failed", "probe_transients", "point_transients", "over_after")


class IndexPointsError(Exception):
    pass


@dataclass
class Entry:
    """One table family's index points as its cell report gives them, slews and errors in ps."""
    path: str
    table: str
    arc_class: str
    index: list
    added: list
    before: float
    after: float
    measured: list
    probes: int
    probes_failed: list
    probe_transients: int
    point_transients: int
    over: list

    @property
    def values_added(self):
        return sum(len(values) for values in self.added)

    @property
    def transients(self):
        return self.probe_transients + self.point_transients

    def kit_index(self):
        return [[value for value in axis if value not in added] for axis, added in zip(self.index, self.added)]

    def added_points(self):
        """Positions of the index that hold an added value on either axis."""
        positions = [()]
        for axis in self.index:
            positions = [position + (value,) for position in positions for value in axis]
        return [position for position in positions
                if any(value in added for value, added in zip(position, self.added))]


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------
def _number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def arc_class(table):
    """The arc class named by the timing type word of a table name."""
    for word in table.split():
        for name in CLASSES:
            if word == name or word.startswith(f"{name}_"):
                return name
    return None


def _index(value, where):
    if not isinstance(value, list) or len(value) not in (1, 2) or any(
            not isinstance(axis, list) or len(axis) < 2 or not all(_number(slew) for slew in axis)
            or any(low >= high for low, high in zip(axis, axis[1:])) for axis in value):
        raise IndexPointsError(f"{where}: index {value!r} is not one or two rising lists of slews")
    return value


def _added(value, index, where):
    if not isinstance(value, list) or len(value) != len(index) or not all(isinstance(axis, list) for axis in value):
        raise IndexPointsError(f"{where}: added {value!r} is not one list of values for each of the "
                               f"{len(index)} axes")
    for number, (values, axis) in enumerate(zip(value, index), 1):
        if len(values) > MOST_ADDED:
            raise IndexPointsError(f"{where}: index_{number} gained {len(values)} values, more than {MOST_ADDED}")
        if len(set(values)) != len(values) or not all(_number(slew) and slew in axis for slew in values):
            raise IndexPointsError(f"{where}: the values added to index_{number} ({values!r}) are not each "
                                   f"once in its index")
    return value


def _position(value, index, where, name):
    if not isinstance(value, list) or len(value) != len(index) or not all(_number(slew) for slew in value):
        raise IndexPointsError(f"{where}: {name} {value!r} is not a position of {len(index)} slews")
    return tuple(value)


def _measured(value, owner, where):
    if not isinstance(value, list):
        raise IndexPointsError(f"{where}: measured is not a list")
    found, wanted = [], set(owner.added_points())
    for item in value:
        if not isinstance(item, dict) or set(item) != {"at", "error_ps"} or not _number(item["error_ps"]):
            raise IndexPointsError(f"{where}: measured entry {item!r} is not at and a number error_ps")
        at = _position(item["at"], owner.index, where, "measured at")
        if at not in wanted or at in (position for position, _ in found):
            raise IndexPointsError(f"{where}: measured at {list(at)} is not an added point measured once")
        found.append((at, item["error_ps"]))
    if len(found) != len(wanted):
        raise IndexPointsError(f"{where}: {len(found)} measured errors for {len(wanted)} added points")
    return found


def _over(value, owner, where):
    if not isinstance(value, list):
        raise IndexPointsError(f"{where}: over_after is not a list")
    found = []
    for item in value:
        if not isinstance(item, dict) or set(item) != {"cell", "estimate_ps"} or not _number(item["estimate_ps"]):
            raise IndexPointsError(f"{where}: over_after entry {item!r} is not a cell and a number estimate_ps")
        cell = item["cell"]
        if not isinstance(cell, list) or len(cell) != len(owner.index) or not all(
                _count(k) and k < len(axis) - 1 for k, axis in zip(cell, owner.index)):
            raise IndexPointsError(f"{where}: over_after cell {cell!r} is not a cell of the index")
        # the estimate is rounded to 1e-3 ps, so a cell just over the threshold may read as 0.5
        if item["estimate_ps"] < THRESHOLD:
            raise IndexPointsError(f"{where}: over_after cell {cell} at {item['estimate_ps']:g} ps is not over "
                                   f"{THRESHOLD:g} ps")
        found.append((tuple(cell), item["estimate_ps"]))
    largest = max((estimate for _, estimate in found), default=None)
    if (largest is None and owner.after > THRESHOLD) or (largest is not None and largest != owner.after):
        raise IndexPointsError(f"{where}: estimate after {owner.after:g} ps disagrees with its cells still over "
                               f"{THRESHOLD:g} ps ({largest if largest is not None else 'none'})")
    return found


def read_entry(path, number, raw, cell):
    """One entry of a report's index_points, refused with the file and table named."""
    table = raw.get("table") if isinstance(raw, dict) else None
    where = f"{path}: {table}" if isinstance(table, str) and table else f"{path}: index_points[{number}]"
    if not isinstance(raw, dict):
        raise IndexPointsError(f"{where}: not a table entry")
    missing = [key for key in KEYS if key not in raw]
    if missing:
        raise IndexPointsError(f"{where}: no {', '.join(missing)}")
    if not isinstance(table, str) or not table.startswith(f"{cell} "):
        raise IndexPointsError(f"{where}: table {table!r} is not a table of {cell}")
    family = arc_class(table)
    if family is None:
        raise IndexPointsError(f"{where}: no timing type of {', '.join(CLASSES)} in the table name")

    index = _index(raw["index"], where)
    for key in ("estimate_before_ps", "estimate_after_ps"):
        if not _number(raw[key]) or raw[key] < 0:
            raise IndexPointsError(f"{where}: {key} {raw[key]!r} is not a number of ps")
    for key in ("probes", "probe_transients", "point_transients"):
        if not _count(raw[key]):
            raise IndexPointsError(f"{where}: {key} {raw[key]!r} is not a count")
    if not isinstance(raw["probes_failed"], list):
        raise IndexPointsError(f"{where}: probes_failed is not a list")
    failed = [_position(value, index, where, "failed probe") for value in raw["probes_failed"]]

    found = Entry(str(path), table, family, index, _added(raw["added"], index, where), raw["estimate_before_ps"],
                  raw["estimate_after_ps"], [], raw["probes"], failed, raw["probe_transients"],
                  raw["point_transients"], [])
    found.measured = _measured(raw["measured"], found, where)
    found.over = _over(raw["over_after"], found, where)

    # a probe or an added point takes one transient at least
    if len(failed) > found.probes or (found.probes == 0) != (found.probe_transients == 0):
        raise IndexPointsError(f"{where}: {found.probes} probes, {len(failed)} failed, of "
                               f"{found.probe_transients} transients")
    if (found.values_added == 0) != (found.point_transients == 0):
        raise IndexPointsError(f"{where}: {found.values_added} values added with {found.point_transients} "
                               f"transients of added points")
    return found


def report_entries(path, report):
    """Every entry of a loaded cell report's index_points."""
    if not isinstance(report, dict) or not isinstance(report.get("cell"), str):
        raise IndexPointsError(f"{path}: not a cell report (no cell)")
    if "index_points" not in report:
        raise IndexPointsError(f"{path}: no index_points, a report written before tables gained index values")
    if not isinstance(report["index_points"], list):
        raise IndexPointsError(f"{path}: index_points is not a list")
    found = [read_entry(path, number, raw, report["cell"]) for number, raw in enumerate(report["index_points"])]
    names = [item.table for item in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise IndexPointsError(f"{path}: {', '.join(twice)}: more than one entry")
    return found


def read(paths, corner):
    """Entries of every cell report, each report of `corner`, no table in two of them."""
    found, seen = [], {}
    for path in paths:
        try:
            report = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise IndexPointsError(f"{path}: not a cell report ({error})") from None
        if not isinstance(report, dict) or report.get("corner") != corner:
            where = report.get("corner") if isinstance(report, dict) else None
            raise IndexPointsError(f"{path}: a report of corner {where!r}, not {corner!r}")
        for item in report_entries(path, report):
            if item.table in seen:
                raise IndexPointsError(f"{path}: {item.table}: also in {seen[item.table]}")
            seen[item.table] = path
            found.append(item)
    return found


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def _slews(position):
    return "/".join(f"{slew:g}" for slew in position)


def _values(item, axis):
    if axis >= len(item.index):
        return "-"
    return ", ".join(f"{value:g}" for value in item.added[axis]) or "none"


def largest_error(errors):
    """The error of greatest size, its sign kept, the first on a tie."""
    return max(errors, key=abs, default=None)


def _ps(value, signed=False):
    if value is None:
        return "-"
    return f"{value:+.3f}" if signed else f"{value:.3f}"


def summary(entries_read):
    """Figures of each arc class: tables, tables that gained values, values added, largest
    estimate before and after, largest measured error and transients added."""
    rows = {}
    for name in CLASSES:
        mine = [item for item in entries_read if item.arc_class == name]
        rows[name] = (len(mine), sum(1 for item in mine if item.values_added),
                      sum(item.values_added for item in mine),
                      max((item.before for item in mine), default=None),
                      max((item.after for item in mine), default=None),
                      largest_error([error for item in mine for _, error in item.measured]),
                      sum(item.transients for item in mine))
    return rows


def _interval(item, cell, axis):
    if axis >= len(item.index):
        return "-"
    values = item.index[axis]
    return f"{values[cell[axis]]:g} to {values[cell[axis] + 1]:g}"


def report_text(entries_read, corner, run):
    lines = [f"# Index points at {corner.upper()}", "",
             f"A constraint or pulse-width table gains index values beyond the kit's slew grid where linear "
             f"interpolation between its grid points would miss the bound. The error of linear interpolation at "
             f"the middle of each cell of a table is estimated as h² / 8 times the second derivative, where h is "
             f"the width of the interval and the derivative comes from second divided differences, and the "
             f"estimates of both axes are summed. A cell whose estimate exceeds {THRESHOLD:g} ps gains the "
             f"geometric midpoint of its interval, rounded to 0.01 ps, on the axis with the larger share. The last "
             f"interval of each axis is probed on every row and column by one trial per criterion {PROBE_STEP:g} ps "
             f"outside the value interpolated between the raw bounds of its two neighbours, at each neighbour's "
             f"setter load, and a probe that fails adds the midpoint of that interval. An axis gains at most "
             f"{MOST_ADDED} values. Every figure is taken from the raw bounds of the seed function, never from the "
             f"written values. The cell reports were made by the run \"{run}\".", "",
             "## 1. Tables", ""]
    if entries_read:
        lines += ["The table below gives each constraint table with the values its axes gained, in the order they "
                  "were added, and its largest estimated error over all cells before and after. The measured "
                  "error of an added point is its raw bound less the value interpolated at its slews before it "
                  "was added. The transients are those of the probes and of the added points' own searches.", "",
                  "| Table | index_1 added (ps) | index_2 added (ps) | Estimate before (ps) | Estimate after (ps) "
                  "| Measured error at slews (ps) | Probes | Probes failed | Probe transients | Point transients |",
                  "|---|---|---|---:|---:|---|---:|---:|---:|---:|"]
        for item in entries_read:
            measured = ", ".join(f"{error:+.3f} at {_slews(at)}" for at, error in item.measured) or "none"
            lines.append(f"| {item.table} | {_values(item, 0)} | {_values(item, 1)} | {_ps(item.before)} | "
                         f"{_ps(item.after)} | {measured} | {item.probes} | {len(item.probes_failed)} | "
                         f"{item.probe_transients} | {item.point_transients} |")
    else:
        lines.append("The cell reports hold no constraint tables.")

    lines += ["", "## 2. Arc classes", "",
              "The table below sums the tables of each arc class. The largest measured error is the one of "
              "greatest size, with its sign, and the transients added are those of probes and added points "
              "together.", "",
              "| Arc class | Tables | Tables that gained values | Values added | Largest estimate before (ps) "
              "| Largest estimate after (ps) | Largest measured error (ps) | Transients added |",
              "|---|---:|---:|---:|---:|---:|---:|---:|"]
    for name, (count, gained, added, before, after, measured, transients) in summary(entries_read).items():
        lines.append(f"| {name} | {count} | {gained} | {added} | {_ps(before)} | {_ps(after)} | "
                     f"{_ps(measured, signed=True)} | {transients} |")

    # a family's written tables share one index, so a cell over in several of them is named once
    # with its largest estimate
    largest = {}
    for item in entries_read:
        for cell, estimate in item.over:
            key = (id(item), tuple(cell))
            if key not in largest or estimate > largest[key][2]:
                largest[key] = (item, cell, estimate)
    over = list(largest.values())
    lines += ["", f"## 3. Tables still over {THRESHOLD:g} ps", ""]
    if over:
        lines += [f"The table below names every cell still estimated over {THRESHOLD:g} ps after {MOST_ADDED} "
                  f"values an axis, with the slews that bound it, and the largest estimate over the tables "
                  f"written on that index (the arc and each of its conditions).", "",
                  "| Table | Cell | index_1 interval (ps) | index_2 interval (ps) | Estimate (ps) |",
                  "|---|---|---|---|---:|"]
        for item, cell, estimate in over:
            lines.append(f"| {item.table} | {list(cell)} | {_interval(item, cell, 0)} | {_interval(item, cell, 1)} "
                         f"| {_ps(estimate)} |")
    else:
        lines.append(f"Cells still estimated over {THRESHOLD:g} ps after {MOST_ADDED} values an axis: none.")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.indexpoints_report",
                                     description="index values each constraint table gained, from cell reports")
    parser.add_argument("reports", nargs="+", metavar="CELL.json")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the run that made the cell reports")
    parser.add_argument("-o", "--out", required=True, metavar="FILE", help="Markdown file to write")
    options = parser.parse_args(argv)
    try:
        text = report_text(read(options.reports, options.corner), options.corner, options.run)
        Path(options.out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.out).write_text(text)
    except (IndexPointsError, OSError) as error:
        print(f"indexpoints_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
