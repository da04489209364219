# ---------------------------------------------------------------------------
# test_checked_load.py : a searched and a checked load bisected
# ---------------------------------------------------------------------------
import json
from pathlib import Path

from olarcfinder.liberty import libfile
from olarcfinder.measure.characterize import CHECK_STEP

import direct_fine

ROOT       = Path(__file__).resolve().parents[2]
LIBRARY    = ROOT / "build" / "lib" / "tt" / "olarcfinder_tt.lib"
SETTERS    = ROOT / "build" / "lib" / "tt" / "cells" / "DFFHQNx1.setters.json"
AGREEMENT  = 0.5


def setup_table(path):
    """The by_load grids of the rise table of DFFHQNx1's D setup_rising arc."""
    report = json.loads(path.read_text())
    entries = [entry for entry in report["arcs"]
               if not entry.get("internal") and (entry["pin"], entry["related_pin"], entry["timing_type"],
                                                 entry["when"]) == ("D", "CLK", "setup_rising", "")]
    assert len(entries) == 1, f"{path}: expected one D setup_rising arc without when, found {len(entries)}"
    assert "rise" in entries[0]["tables"], f"{path}: the D setup_rising arc has no rise table"
    return entries[0]["tables"]["rise"]["by_load"]


def first_checked_point(by_load, rows, columns):
    """Row, column, first searched load with its bound, and first load only checked, of the first
    grid point in table order that was searched at one load and only checked at another."""
    loads = sorted(by_load, key=float)
    for row in range(rows):
        for column in range(columns):
            values = {load: by_load[load][row][column] for load in loads}
            searched = [load for load in loads if values[load] is not None]
            checked = [load for load in loads if values[load] is None]
            if searched and checked:
                return row, column, float(searched[0]), values[searched[0]], float(checked[0])
    return None


def test_checked_load_lies_within_the_check_step_of_the_written_value(tmp_path):
    # runs after make sample; a missing file is a failure, not a skip
    assert LIBRARY.is_file(), f"{LIBRARY} is missing: run make sample first"
    assert SETTERS.is_file(), f"{SETTERS} is missing: run make sample first"

    # the point and its loads
    first, second, values = direct_fine.setup_table(LIBRARY)
    by_load = setup_table(SETTERS)
    loads = libfile.read_header(LIBRARY).delay_loads
    assert sorted(float(load) for load in by_load) == sorted(loads), \
        f"{SETTERS}: by_load of the setup_rising rise table has loads {sorted(by_load, key=float)}, not {loads}"
    for load, grid in by_load.items():
        assert len(grid) == len(first) and all(len(row) == len(second) for row in grid), \
            f"{SETTERS}: by_load at {load} fF is not a {len(first)} by {len(second)} grid"
    found = first_checked_point(by_load, len(first), len(second))
    assert found is not None, (f"{SETTERS}: no point of the setup_rising rise table was searched at one load "
                               f"and only checked at another")
    row, column, searched, report_bound, checked = found
    constrained, related = first[row], second[column]
    written = values[row * len(second) + column]
    where = f"DFFHQNx1 D setup_rising rise at {constrained:g}/{related:g} ps"

    # bisection of the direct runs to 0.1 ps at both loads
    entry = direct_fine.bisected(LIBRARY, f"DFFHQNx1  D  setup_rising  rise  -  {constrained:g}  {related:g}",
                          [searched, checked], tmp_path)
    assert abs(entry["written_ps"] - written) <= 1e-3, \
        f"{where}: the direct runs read {entry['written_ps']} ps where the Liberty holds {written} ps"
    bounds = {float(choice.split()[1]): bound for choice, bound in entry["bounds_ps"].items()}
    assert sorted(bounds) == sorted([searched, checked]), f"{where}: bisected at {sorted(bounds)} fF"

    # The two decks differ, so the searched load agrees to 0.5 ps, and a passed check bounds the
    # checked load at the written value plus the check step.
    at_searched, at_checked = bounds[searched], bounds[checked]
    assert abs(at_searched - report_bound) <= AGREEMENT, \
        (f"{where}: searched at {searched:g} fF, bisected {at_searched:.2f} ps against the report's "
         f"{report_bound:.2f} ps, {at_searched - report_bound:+.2f} ps apart (limit {AGREEMENT} ps)")
    assert at_checked <= written + CHECK_STEP + AGREEMENT, \
        (f"{where}: only checked at {checked:g} fF, bisected {at_checked:.2f} ps against the written "
         f"{written:.2f} ps, above the limit {written + CHECK_STEP + AGREEMENT:.2f} ps")
