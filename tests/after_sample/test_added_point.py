# ---------------------------------------------------------------------------
# test_added_point.py : an added index point against a second simulation
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import direct_fine

ROOT      = Path(__file__).resolve().parents[2]
LIBRARY   = ROOT / "build" / "lib" / "tt" / "olarcfinder_tt.lib"
REPORT    = ROOT / "build" / "lib" / "tt" / "cells" / "DFFHQNx1.json"
CELL      = "DFFHQNx1_ASAP7_75t_R"
TABLE     = f"{CELL} CLK->D setup_rising rise"
AGREEMENT = 0.5


def test_first_added_point_of_the_setup_table_against_hand_and_direct_runs(tmp_path):
    # runs after make sample; a missing file is a failure, not a skip
    assert LIBRARY.is_file() and REPORT.is_file(), "the sample is not built: run make sample first"
    report = json.loads(REPORT.read_text())
    entry = next((entry for entry in report["index_points"] if entry["table"] == TABLE), None)
    assert entry is not None, f"{REPORT}: no index_points entry for {TABLE}"
    assert entry["measured"], f"{REPORT}: {TABLE} gained no index value, so no added point can be checked"
    first = entry["measured"][0]
    constrained, related = first["at"]
    first_axis, second_axis, values = direct_fine.setup_table(LIBRARY)
    assert constrained in first_axis and related in second_axis, f"{first['at']} is not on the written grid"

    # the measured error by hand: the written value less the line between its neighbours on the
    # kit's grid, which the first added point was added to
    row, column = first_axis.index(constrained), second_axis.index(related)
    width = len(second_axis)
    written = values[row * width + column]
    gained = 0 if constrained in entry["added"][0] else 1
    axis, at = (first_axis, constrained) if gained == 0 else (second_axis, related)
    kit = [value for value in axis if value not in entry["added"][gained]]
    low, high = axis.index(max(v for v in kit if v < at)), axis.index(min(v for v in kit if v > at))
    share = (at - axis[low]) / (axis[high] - axis[low])
    if gained == 0:
        line = (1 - share) * values[low * width + column] + share * values[high * width + column]
    else:
        line = (1 - share) * values[row * width + low] + share * values[row * width + high]
    assert abs((written - line) - first["error_ps"]) <= 0.01, \
        f"{TABLE} at {first['at']}: written {written} less {line:.3f} is not the reported {first['error_ps']} ps"

    # the second simulation: direct runs bisect the point at the load that set it
    table = next(e for e in report["arcs"] if e["arc"] == "CLK->D setup_rising")["tables"]["rise"]
    setter = table["setters"][table["set_by"][row][column]]["load"]
    entry = direct_fine.bisected(LIBRARY, f"DFFHQNx1  D  setup_rising  rise  -  {constrained:g}  {related:g}", [setter],
                          tmp_path)
    bisected, = entry["bounds_ps"].values()
    assert abs(bisected - written) <= AGREEMENT, \
        (f"{TABLE} at {first['at']}: direct runs bisect {bisected:.2f} ps at {setter:g} fF against the written "
         f"{written:.2f} ps (limit {AGREEMENT} ps)")
