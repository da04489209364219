# ---------------------------------------------------------------------------
# test_loadstudy.py : search loads chosen from bounds at every load
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from olarcfinder.discover import kit
from olarcfinder.liberty import libfile
from olarcfinder.check import loadstudy
from olarcfinder.measure import measure
from olarcfinder.check.loadstudy import Row, StudyError


def row(*bounds, loads=(0.72, 5.76, 46.08)):
    return Row("p", 0.0, dict(zip(loads, bounds)))


def test_gap_is_the_largest_bound_less_the_largest_searched():
    # unequal values in both orders
    assert row(10.0, 12.0, 11.0).gap((0.72, 46.08)) == pytest.approx(1.0)
    assert row(11.0, 12.0, 10.0).gap((0.72, 46.08)) == pytest.approx(1.0)
    assert row(12.0, 10.0, 11.0).gap((0.72,)) == 0.0


def test_least_set_meets_the_limit_and_just_past_it_does_not():
    # the peak at 5.76 fF is 0.5 ps above the ends: the ends alone still fit
    rows = [row(10.0, 10.5, 10.0), row(20.0, 19.0, 18.0)]
    assert loadstudy.least_set(rows) == (0.72,)
    rows = [row(10.0, 10.51, 10.0), row(20.0, 19.0, 18.0)]
    assert loadstudy.least_set(rows) == (0.72, 5.76)


def test_least_set_takes_a_falling_and_a_rising_bound_in_either_order():
    falling, rising = row(25.5, 22.2, 19.5), row(29.0, 37.0, 36.0)
    for rows in ([falling, rising], [rising, falling]):
        assert loadstudy.least_set(rows) == (0.72, 5.76)


def write(tmp_path, points):
    path = tmp_path / "study.json"
    path.write_text(json.dumps({"points": points}))
    return path


def study_point(bounds, **changes):
    point = {"cell": "DHLx1_ASAP7_75t_R", "pin": "D", "timing_type": "setup_falling", "table": "fall", "when": "",
             "levels": {}, "constrained_slew_ps": 250.0, "related_slew_ps": 200.0, "written_ps": 29.2,
             "bounds_ps": bounds}
    point.update(changes)
    return point


def test_study_keeps_the_largest_side_state_of_each_load(tmp_path):
    bounds = {"at 0.72 fF with D=0": 26.0, "at 0.72 fF with D=1": 27.0, "at 5.76 fF with D=1": 36.9,
              "at 5.76 fF with D=0": 35.0}
    (read,) = loadstudy.read_study(write(tmp_path, [study_point(bounds)]))
    assert read.bounds == {0.72: 27.0, 5.76: 36.9}
    assert read.label == "DHLx1 D setup_falling fall at 250/200"


@pytest.mark.parametrize("points, message", [
    ([], "no points"),
    ([study_point({"at 0.72 fF": 1.0, "near 5.76 fF": 2.0})], "cannot read the bound"),
    ([study_point({"at 0.72 fF": 1.0, "at 5.76 fF": None})], "cannot read the bound"),
    ([study_point({"at 0.72 fF": 1.0})], "same two loads or more"),
    ([study_point({"at 0.72 fF": 1.0, "at 5.76 fF": 2.0}), study_point({"at 0.72 fF": 1.0, "at 1.44 fF": 2.0})],
     "same two loads or more"),
    ([{"cell": "x"}], "needs cell"),
])
def test_garbled_study_fails(tmp_path, points, message):
    with pytest.raises(StudyError, match=message):
        loadstudy.read_study(write(tmp_path, points))


def test_missing_study_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        loadstudy.read_study(tmp_path / "none.json")
    assert loadstudy.main([str(tmp_path / "none.json")]) == 2


def test_command_fails_when_the_named_loads_fall_short(tmp_path, capsys):
    path = write(tmp_path, [study_point({"at 0.72 fF": 26.0, "at 5.76 fF": 36.9})])
    assert loadstudy.main([str(path), "--loads", "0.72"]) == 1
    assert loadstudy.main([str(path), "--loads", "0.72,5.76"]) == 0
    assert loadstudy.main([str(path)]) == 0
    assert "Searched loads 5.76 fF" in capsys.readouterr().out
    assert loadstudy.main([str(path), "--loads", "1.44"]) == 2


def test_committed_study_names_the_first_search_load_of_each_arc_class():
    rows = loadstudy.read_study(Path(__file__).parent.parent / "reports" / "load_study_tt.json")
    loads = libfile.read_header(kit.corner("tt").kit_lib).delay_loads
    assert loadstudy.first_loads(rows) == {family: loads[index] for family, index in measure.FIRST_LOAD.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_first_load_is_where_the_largest_bound_lies_most_often(order):
    rows = [Row("a", 0, {0.72: 5.0, 2.88: 6.0}, "setup"), Row("b", 0, {0.72: 7.0, 2.88: 6.5}, "setup"),
            Row("c", 0, {0.72: 1.0, 2.88: 2.0}, "setup"), Row("d", 0, {0.72: 3.0, 2.88: 3.0}, "hold")]
    assert loadstudy.first_loads(rows[::order]) == {"setup": 2.88, "hold": 0.72}


def test_a_tie_between_loads_goes_to_the_lighter_one():
    rows = [Row("a", 0, {0.72: 5.0, 2.88: 6.0}, "setup"), Row("b", 0, {0.72: 7.0, 2.88: 6.5}, "setup")]
    assert loadstudy.first_loads(rows) == {"setup": 0.72}
