# ---------------------------------------------------------------------------
# verify_setters.py : setters and search bounds from characterisation reports
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..discover import logic
from ..measure.characterize import CHECK_STEP
from .verify_points import ON_INDEX, VerifyError, grid_points, interpolate_at, value_at


# ---------------------------------------------------------------------------
# what the characterisation report says set each value
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Setter:
    """The load, start and condition of the search that set one written value."""
    load: float
    held: bool
    when: str

    def matches(self, bench):
        if not math.isclose(self.load, bench.load, rel_tol=1e-6) or self.held != bench.held:
            return False
        return all(bench.sides.get(pin, level) == level for pin, level in when_levels(self.when).items())

    @property
    def label(self):
        return f"{self.load:g} fF" + (f" {self.when}" if self.when else "") + (" held" if self.held else "")


def when_levels(text):
    """Pin levels of a product of literals, such as '!D * RESETN'."""
    levels = {}
    for literal in text.split("*") if text else []:
        literal = literal.strip().strip("()").strip()
        name, level = (literal[1:].strip(), 0) if literal.startswith("!") else (literal, 1)
        if not name.replace("_", "").isalnum():
            raise VerifyError(f"'{text}' is not a product of pins and inverted pins")
        levels[name] = level
    return levels


def read_reports(paths):
    """Characterisation reports by full cell name."""
    found = {}
    for path in paths:
        try:
            report = json.loads(Path(path).read_text())
        except OSError as error:
            raise VerifyError(f"{path}: cannot read the report ({error.strerror})") from None
        except ValueError as error:
            raise VerifyError(f"{path}: not a JSON report ({error})") from None
        if not isinstance(report, dict) or not isinstance(report.get("arcs"), list) or "cell" not in report:
            raise VerifyError(f"{path}: a report names its cell and lists its arcs")
        if report["cell"] in found:
            raise VerifyError(f"{path}: a second report of {report['cell']}, after {found[report['cell']][0]}")
        found[report["cell"]] = (path, report)
    return found


def report_table(report, path, point, related):
    """The report's entry for the point's table."""
    where = f"{path}: {point.label}"
    entries = []
    for entry in report["arcs"]:
        if entry.get("internal") or (entry.get("pin"), entry.get("timing_type"), entry.get("related_pin")) != \
                (point.pin, point.timing_type, related):
            continue
        try:
            if logic.same_when(entry.get("when", ""), point.when):
                entries.append(entry)
        except logic.ExpressionError as error:
            raise VerifyError(f"{where}: cannot compare when '{entry.get('when')}' ({error})") from None
    if len(entries) != 1:
        raise VerifyError(f"{where}: expected one such arc in the report, found {len(entries)}")
    table = entries[0].get("tables", {}).get(point.table, {})
    if not all(key in table for key in ("set_by", "setters", "by_load")):
        raise VerifyError(f"{where}: the report names no load and side state that set the "
                          f"{point.table} table; characterise the cell again")
    return table


def report_index(table, where, point, axes, header_axes):
    """Checks that the report's grids of the table follow the written table's own index.

    A report written before tables gained index values carries no index, and its grids lie on
    the header's grid, so it is read only where the written table holds that grid.
    """
    name = f"{where}: the {point.timing_type} {point.table} table"
    shape = [len(axis) for axis in axes]
    if "index" not in table:
        if not _same_axes(axes, header_axes):
            raise VerifyError(f"{name} has no index in the report, so its grids lie on the header's grid "
                              f"{_axes_text(header_axes)}, and the written table's own index is "
                              f"{_axes_text(axes)}; characterise the cell again")
    else:
        index = table["index"]
        if not isinstance(index, list) or len(index) != len(axes) or not all(_slews(axis) for axis in index):
            raise VerifyError(f"{name}: the report's index {index!r} is not {len(axes)} lists of slews in ps")
        if not _same_axes(axes, index):
            raise VerifyError(f"{name}: the report's index {_axes_text(index)} differs from the written "
                              f"table's own {_axes_text(axes)}")
    if not _fits(table["set_by"], shape):
        raise VerifyError(f"{name}: set_by is not a {' by '.join(map(str, shape))} grid as the written table is")


def _slews(axis):
    return isinstance(axis, list) and axis and all(
        not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) for value in axis)


def _same_axes(first, second):
    return len(first) == len(second) and all(
        len(one) == len(other) and all(math.isclose(a, b, rel_tol=0, abs_tol=ON_INDEX) for a, b in zip(one, other))
        for one, other in zip(first, second))


def _axes_text(axes):
    return " by ".join("(" + ", ".join(format(value, "g") for value in axis) + ")" for axis in axes)


def _fits(grid, shape):
    if not shape:
        return not isinstance(grid, list)
    return isinstance(grid, list) and len(grid) == shape[0] and all(_fits(item, shape[1:]) for item in grid)


def setter_at(table, where, position):
    """The setter of the written value at one grid position."""
    entry = table["set_by"]
    try:
        for at in position:
            entry = entry[at]
        entry = table["setters"][entry]
        if entry["start"] not in ("clocked", "held"):
            raise ValueError(entry["start"])
        return Setter(float(entry["load"]), entry["start"] == "held", entry["when"])
    except (IndexError, KeyError, TypeError, ValueError):
        raise VerifyError(f"{where}: garbled set_by entry at {position}") from None


def setters(table, where, positions):
    """Setters of the written values at the grid positions that the point's value is made from."""
    found = []
    for position in positions:
        setter = setter_at(table, where, position)
        if setter not in found:
            found.append(setter)
    return found


# ---------------------------------------------------------------------------
# search bounds at each load
# ---------------------------------------------------------------------------
def load_grids(table, where, point, axes, loads):
    """The by_load grids of the table keyed by index load, None where a point was only checked."""
    name = f"{where}: by_load of the {point.timing_type} {point.table} table"
    by_load = table["by_load"]
    if not isinstance(by_load, dict):
        raise VerifyError(f"{name} is not keyed by load")
    grids = {}
    for key, grid in by_load.items():
        try:
            load = float(key)
        except ValueError:
            raise VerifyError(f"{name} has the key '{key}', not a load in fF") from None
        known = [index_load for index_load in loads if math.isclose(index_load, load, rel_tol=1e-6)]
        if not known:
            raise VerifyError(f"{name} has {key} fF, not one of the index loads "
                              f"{', '.join(format(at, 'g') for at in loads)} fF")
        if known[0] in grids:
            raise VerifyError(f"{name} has {key} fF twice")
        grids[known[0]] = _grid(grid, axes, f"{name} at {key} fF")
    missing = [load for load in loads if load not in grids]
    if missing:
        raise VerifyError(f"{name} has no grid at {', '.join(format(load, 'g') for load in missing)} fF")
    return grids


def _grid(grid, axes, where):
    shape = [len(index) for index in axes]
    wanted = f"a row of {shape[0]}" if len(shape) == 1 else f"a {' by '.join(map(str, shape))} grid"

    def walk(item, depth):
        if depth == len(shape):
            if item is None:
                return None
            if isinstance(item, list):
                raise VerifyError(f"{where}: not {wanted} as the written table is")
            if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                raise VerifyError(f"{where}: {item!r} is neither a bound in ps nor null")
            return float(item)
        if not isinstance(item, list) or len(item) != shape[depth]:
            raise VerifyError(f"{where}: not {wanted} as the written table is")
        return [walk(entry, depth + 1) for entry in item]
    return walk(grid, 0)


def _at_load(grids, load, where):
    for index_load, grid in grids.items():
        if math.isclose(index_load, load, rel_tol=1e-6):
            return grid
    raise VerifyError(f"{where}: a setter at {load:g} fF, which is not an index load")


def searched_bounds(grids, point, axes):
    """The search bound at each load interpolated at the point as the written value is, or None
    where a grid value that the interpolation uses was only checked at that load."""
    positions = grid_points(axes, point)
    bounds = {}
    for load, grid in grids.items():
        if any(value_at(grid, position) is None for position in positions):
            bounds[load] = None
        else:
            bounds[load] = interpolate_at(axes, _gaps_zeroed(grid), point)
    return bounds


def _gaps_zeroed(grid):
    # the interpolation gives the grid values it does not use a weight of exactly zero
    if isinstance(grid, list):
        return [_gaps_zeroed(item) for item in grid]
    return 0.0 if grid is None else grid


def upper_bounds(grids, written, point, axes, loads, where):
    """At each of the given loads, the most that the report lets the bound be at the point.

    At a grid value that is the search bound where one ran, and the written value plus the
    check step where only a check trial passed.
    """
    bounds = {}
    for load in loads:
        grid = _at_load(grids, load, where)
        bounds[load] = interpolate_at(axes, _upper(grid, written), point)
    return bounds


def _upper(grid, written):
    if isinstance(grid, list):
        return [_upper(item, value) for item, value in zip(grid, written)]
    return written + CHECK_STEP if grid is None else grid


def disagreement(written, searched, where, slack=0.05):
    """Fails where a search bound interpolated at the point lies above the written value."""
    for load, bound in sorted(searched.items()):
        if bound is not None and bound > written + slack:
            raise VerifyError(f"{where}: written {written:.2f} ps lies below the search bound {bound:.2f} ps at "
                              f"{load:g} fF, so the library and its setters disagree")
