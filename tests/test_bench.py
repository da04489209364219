# ---------------------------------------------------------------------------
# test_bench.py : transients per written point from reports
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from olarcfinder.check.bench import FIVE_LOAD, BenchError, against, bench, criteria, written
from olarcfinder.cli import main

CASES = Path(__file__).resolve().parent / "cases"
NEW = CASES / "bench_new_free_pin.json"
OLD = CASES / "bench_five_load_free_pin.json"
INDEX = CASES / "bench_index_points.json"
SETUP = "CLK->D setup_rising when RESETN * SETN"
RECOVERY = "CLK->SETN recovery_rising when !D * RESETN"
FREE = "SETN->SETN min_pulse_width when CLK * RESETN"
FREE_HIGH = "SETN->SETN min_pulse_width when CLK * D * RESETN"


def loaded(path=NEW):
    return json.loads(path.read_text())


def arc_of(data, name):
    return next(arc for arc in data["arcs"] if arc["arc"] == name)


def saved(data, path):
    path.write_text(json.dumps(data))
    return path


def set_trials(table, kind, index, count):
    """One point's trials from one start, with the table's figures taken again from its starts."""
    table["starts"][kind]["trials"][str(index)] = count
    per_point = {}
    for start in table["starts"].values():
        for point, trials in start["trials"].items():
            per_point[point] = per_point.get(point, 0) + trials
    table["trials_mean"] = sum(per_point.values()) / len(per_point)
    table["trials_worst"] = max(per_point.values())


def rows(text, arc, table):
    """The words after the arc name on every line of that arc and table."""
    found = [line.split(f" {arc} ", 1)[1].split() for line in text.splitlines() if f" {arc} " in line]
    return [words for words in found if words[0] == table]


def row(text, arc, table):
    found = rows(text, arc, table)
    assert len(found) == 1, found
    return found[0]


# ---------------------------------------------------------------------------
# one set of new reports
# ---------------------------------------------------------------------------
def test_free_pin_side_states_are_summed_per_written_point():
    text = bench([NEW])
    # side states of 10, 9, 11 and 7, 7, 7 transients: 17, 16, 18 per written point, one failed check
    assert row(text, FREE, "fall") == ["fall", "3", "17.0", "18", "1", "0.30"]
    assert FREE_HIGH not in text
    # worst-of arcs over written arcs are not counted
    assert not rows(text, "CLK->D setup_rising", "rise") and not rows(text, "SETN->SETN min_pulse_width", "fall")
    assert "transients per written point: mean 12.5, worst 19, over 18 points" in text
    assert "failed checks by arc class: setup 1, recovery 2, min_pulse_width 1" in text
    assert "transients per search" not in text


def test_checked_side_state_may_have_no_value_where_its_checks_passed(tmp_path):
    data = loaded()
    member = arc_of(data, FREE_HIGH)["tables"]["fall"]
    member["pushout"] = [None] * len(member["pushout"])
    member["passfail"] = [None] * len(member["passfail"])
    assert row(bench([saved(data, tmp_path / "new.json")]), FREE, "fall")[1:3] == ["3", "17.0"]

    # a written table must have a value at every point
    data = loaded()
    arc_of(data, FREE)["tables"]["fall"]["pushout"][0] = None
    with pytest.raises(BenchError, match="not numbers"):
        bench([saved(data, tmp_path / "written.json")])


def test_worst_of_a_free_pin_is_taken_over_summed_points(tmp_path):
    data = loaded()
    set_trials(arc_of(data, FREE_HIGH)["tables"]["fall"], "clocked", 1, 12)
    # 17, 21, 18: the worst is 21, not 11 + 12 of the members' own worsts
    assert row(bench([saved(data, tmp_path / "new.json")]), FREE, "fall")[1:4] == ["3", "18.7", "21"]


def test_worst_is_the_greatest_in_either_order(tmp_path):
    for setup_worst, recovery_worst in ((31, 27), (27, 31)):
        data = loaded()
        set_trials(arc_of(data, SETUP)["tables"]["rise"], "clocked", 2, setup_worst)
        set_trials(arc_of(data, RECOVERY)["tables"]["rise"], "held", 3, recovery_worst - 9)
        text = bench([saved(data, tmp_path / "new.json")])
        assert "worst 31, over 18 points" in text


def test_median_gap_and_memory():
    text = bench([NEW])
    # push-out less pass-fail of the setup rise table: 0.3, 0.3, 0.4, 0.3
    assert row(text, SETUP, "rise")[-1] == "0.30"
    assert "DFFASRHQNx1 tt        410.5             52.3" in text


def test_bench_refuses_missing_garbled_and_five_load_reports(tmp_path):
    with pytest.raises(BenchError, match="none.json: not a characterisation report"):
        bench([tmp_path / "none.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text(NEW.read_text()[:4000])
    with pytest.raises(BenchError, match="garbled.json: not a characterisation report"):
        bench([garbled])
    with pytest.raises(BenchError, match=re.escape(f"{OLD.name}: {SETUP} rise: a five-load report given as new")):
        bench([OLD])
    with pytest.raises(BenchError, match="bench_five_load_DHLx1.json: CLK->D setup_falling rise: a five-load"):
        bench([CASES / "bench_five_load_DHLx1.json"])
    data = loaded()
    data["arcs"] = data["arcs"][:1]
    with pytest.raises(BenchError, match="no written constraint tables"):
        bench([saved(data, tmp_path / "delays.json")])


def test_figures_that_disagree_with_the_starts_fail(tmp_path):
    data = loaded()
    arc_of(data, RECOVERY)["tables"]["rise"]["failed_checks"] = 1
    with pytest.raises(BenchError, match=re.escape(f"{RECOVERY} rise: points 4, mean 18.0, worst 19 and failed "
                                                   f"checks 1 disagree")):
        bench([saved(data, tmp_path / "new.json")])
    data = loaded()
    del arc_of(data, FREE_HIGH)["tables"]["fall"]["starts"]["clocked"]["trials"]["2"]
    with pytest.raises(BenchError, match=re.escape(f"{FREE_HIGH} fall: the clocked start counts")):
        bench([saved(data, tmp_path / "new.json")])


# ---------------------------------------------------------------------------
# both criteria per arc class
# ---------------------------------------------------------------------------
def criteria_report(path, pushout, passfail, kind="flip-flop"):
    table = {"pushout": pushout, "passfail": passfail, "points": len(pushout), "trials_mean": 9.0, "trials_worst": 12}
    data = {"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "class": kind, "pushout": 0.1,
            "arcs": [{"arc": "CLK->D hold_rising", "tables": {"rise": table}},
                     {"arc": "CLK->QN rising_edge", "tables": {"rise": {"delay": [[1.0]]}}}]}
    path.write_text(json.dumps(data))
    return path


def test_criteria_gap_median_and_largest_in_either_order(tmp_path):
    for push in ([[4.0, 9.0], [2.0, 3.0]], [[2.0, 3.0], [4.0, 9.0]]):
        text = criteria([criteria_report(tmp_path / "r.json", push, [[1.0, 1.0], [1.0, 1.0]])], "run here")
        # gaps 3, 8, 1, 2: median 2.5, largest 8
        assert "| hold | flip-flop | 4 | 2.50 | 8.00 |" in text
        assert text.startswith("# Constraint criteria at TT\n\nMade by `run here`.")


def test_criteria_refuse_push_out_below_pass_fail(tmp_path):
    path = criteria_report(tmp_path / "r.json", [[1.0, 2.0]], [[1.0, 2.06]])
    with pytest.raises(BenchError, match="0.06 ps below pass-fail"):
        criteria([path], "run")
    # within the search's resolution it stands
    criteria([criteria_report(tmp_path / "s.json", [[1.0, 2.0]], [[1.0, 2.04]])], "run")


def test_criteria_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(BenchError, match="not a characterisation report"):
        criteria([tmp_path / "none.json"], "run")
    path = criteria_report(tmp_path / "r.json", [[1.0]], [[1.0]])
    data = json.loads(path.read_text())
    del data["arcs"][0]["tables"]["rise"]["passfail"]
    path.write_text(json.dumps(data))
    with pytest.raises(BenchError, match="has no 'passfail' table"):
        criteria([path], "run")


def test_criteria_read_new_reports():
    text = criteria([NEW], "run")
    assert "### DFFASRHQNx1" in text
    assert f"| {FREE} | fall | 3 | 37.10 | 36.80 | 0.30 | 0.40 |" in text


# ---------------------------------------------------------------------------
# new reports against five-load reports
# ---------------------------------------------------------------------------
def shifted(tmp_path, shifts):
    """The new case with `shifts` ((arc, table, criterion, point, ps), ...) added to its written values."""
    data = loaded()
    for name, table, criterion, point, shift in shifts:
        grid = arc_of(data, name)["tables"][table][criterion]
        if len(point) == 2:
            grid[point[0]][point[1]] = round(grid[point[0]][point[1]] + shift, 6)
        else:
            grid[point[0]] = round(grid[point[0]] + shift, 6)
    return saved(data, tmp_path / "new.json")


def test_both_costs_per_written_point_and_per_class():
    text = against([NEW], [OLD])
    # five-load side states of 50 transients each: 100 a written point of the free pin
    assert row(text, FREE, "fall") == ["fall", "3", "17.0", "100.0", "1", "0.000", "0.000"]
    assert row(text, RECOVERY, "rise") == ["rise", "4", "18.0", "90.0", "2", "0.000", "0.000"]
    assert "min_pulse_width       6   13.5   75.0      1" in text
    assert "recovery              4   18.0   90.0      2" in text
    lines = text.splitlines()
    assert "transients per written point: 12.5 new against 65.0 old" in lines
    assert "failed checks by arc class: setup 1, recovery 2, min_pulse_width 1" in lines
    assert lines[-1] == "bound differences over 0.2 ps: 0"
    assert FREE_HIGH not in text and not rows(text, "SETN->SETN min_pulse_width", "fall")


def test_largest_difference_in_either_order(tmp_path):
    for first, second in ((0.15, -0.05), (-0.05, 0.15)):
        path = shifted(tmp_path, ((SETUP, "rise", "pushout", (0, 1), first), (SETUP, "rise", "pushout", (1, 0), second),
                                  (SETUP, "rise", "passfail", (1, 1), second)))
        text = against([path], [OLD])
        assert row(text, SETUP, "rise")[-2:] == ["0.150", f"{abs(second):.3f}"]
        assert row(text, SETUP, "fall")[-2:] == ["0.000", "0.000"]
        assert "bound differences over 0.2 ps: 0" in text


def test_difference_just_past_the_limit_is_listed_with_its_setter(tmp_path):
    path = shifted(tmp_path, ((SETUP, "rise", "pushout", (1, 0), 0.21), (SETUP, "rise", "passfail", (0, 1), 0.19),
                              (RECOVERY, "rise", "passfail", (1, 1), -0.21), (FREE, "fall", "pushout", (1,), 0.2),
                              (FREE, "fall", "passfail", (1,), 0.25)))
    listed = against([path], [OLD]).split("bound differences over 0.2 ps: ")[1].splitlines()
    assert listed == [
        "3",
        f"  DFFASRHQNx1 {SETUP} rise point [1, 0] push-out: 23.210 new against 23.000 old ps, "
        f"set at 46.08 fF clocked when RESETN * SETN",
        f"  DFFASRHQNx1 {RECOVERY} rise point [1, 1] pass-fail: 11.290 new against 11.500 old ps",
        f"  DFFASRHQNx1 {FREE} fall point [1] pass-fail: 37.050 new against 36.800 old ps, "
        f"set at 46.08 fF clocked when CLK * D * RESETN"]


def test_missing_or_garbled_reports_fail(tmp_path):
    with pytest.raises(BenchError, match="none.json: not a characterisation report"):
        against([tmp_path / "none.json"], [OLD])
    with pytest.raises(BenchError, match="none.json: not a characterisation report"):
        against([NEW], [tmp_path / "none.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text(OLD.read_text()[:3000])
    with pytest.raises(BenchError, match="garbled.json: not a characterisation report"):
        against([NEW], [garbled])
    data = loaded()
    arc_of(data, SETUP)["tables"]["fall"]["pushout"][1] = "6.9"
    with pytest.raises(BenchError, match=re.escape(f"new.json: {SETUP} fall: pushout has ragged rows")):
        against([saved(data, tmp_path / "new.json")], [OLD])
    data = loaded()
    del arc_of(data, RECOVERY)["tables"]["rise"]["starts"]["held"]["failed_checks"]
    with pytest.raises(BenchError, match=re.escape(f"new.json: {RECOVERY} rise: garbled")):
        against([saved(data, tmp_path / "new.json")], [OLD])


def test_mismatched_tables_fail(tmp_path):
    data = loaded()
    data["arcs"] = [arc for arc in data["arcs"] if arc["arc"] != RECOVERY and not arc["arc"].startswith(
        "CLK->SETN recovery_rising")]
    only = f"{OLD.name}: {RECOVERY} rise of DFFASRHQNx1 is only in the five-load reports"
    with pytest.raises(BenchError, match=re.escape(only)):
        against([saved(data, tmp_path / "new.json")], [OLD])

    old = loaded(OLD)
    table = arc_of(old, SETUP)["tables"]["fall"]
    for criterion in ("pushout", "passfail"):
        table[criterion] = [row + [0.0] for row in table[criterion]]
    table["points"] = 6
    with pytest.raises(BenchError, match=re.escape(f"{SETUP} fall of DFFASRHQNx1 has the shape [2, 2] against [2, 3]")):
        against([NEW], [saved(old, tmp_path / "old.json")])

    data = loaded()
    arc_of(data, FREE)["worst_of"] = ["CLK * !D * RESETN"]
    with pytest.raises(BenchError, match=re.escape(f"new.json: {FREE_HIGH}: a side state of no written arc")):
        against([saved(data, tmp_path / "new.json")], [OLD])

    old = loaded(OLD)
    arc_of(old, FREE)["worst_of"] = ["CLK * !D * RESETN", "CLK * D * !RESETN"]
    with pytest.raises(BenchError, match=re.escape(f"old.json: {FREE}: 0 arcs for its member when")):
        against([NEW], [saved(old, tmp_path / "old.json")])


def test_reports_given_in_the_wrong_place_fail(tmp_path):
    with pytest.raises(BenchError, match=re.escape(f"{OLD.name}: {SETUP} rise: a five-load report given as new")):
        against([OLD], [OLD])
    with pytest.raises(BenchError, match=re.escape(f"{NEW.name}: {SETUP} rise: a new report given as five-load")):
        against([NEW], [NEW])
    data = loaded()
    del arc_of(data, FREE_HIGH)["tables"]["fall"]["starts"]
    with pytest.raises(BenchError, match=re.escape(f"new.json: {FREE_HIGH} fall: no trial figures (starts missing)")):
        against([saved(data, tmp_path / "new.json")], [OLD])


def test_five_load_sample_holds_its_written_tables():
    for cell, setup, hold in (("DFFHQNx1", "setup_rising", "hold_rising"), ("DHLx1", "setup_falling", "hold_falling")):
        path = CASES / f"bench_five_load_{cell}.json"
        assert json.loads(path.read_text())["note"].startswith("Made by python3 -m olarcfinder characterize")
        tables = written([path], FIVE_LOAD)
        keys = {(arc, table) for _, arc, table in tables}
        assert {(f"CLK->D {setup}", "rise"), (f"CLK->D {hold}", "fall"),
                ("CLK->CLK min_pulse_width when D", "rise"), ("CLK->CLK min_pulse_width when !D", "rise")} <= keys
        # the unconditional width is the worst of two written arcs
        assert ("CLK->CLK min_pulse_width", "rise") not in keys
        assert all(entry.transients > 0 for entry in tables.values())


def test_five_load_sample_against_the_same_bounds_in_the_new_form(tmp_path):
    new_paths, old_paths = [], []
    for cell in ("DFFHQNx1", "DHLx1"):
        old_paths.append(CASES / f"bench_five_load_{cell}.json")
        data = json.loads(old_paths[-1].read_text())
        for arc in data["arcs"]:
            for table in arc["tables"].values():
                if "searches" in table:
                    indices = range(table["points"])
                    table["starts"] = {"clocked": {"trials": {str(i): 7 for i in indices},
                                                   "failed_checks": {str(i): 0 for i in indices}, "max_step_ps": 0.5}}
                    table.update(trials_mean=7.0, trials_worst=7, failed_checks=0)
                    del table["searches"], table["loads"]
        new_paths.append(saved(data, tmp_path / f"{cell}.json"))
    lines = against(new_paths, old_paths).splitlines()
    assert len([line for line in lines if line.startswith(("DFFHQNx1 ", "DHLx1 "))]) == 14
    # 21508 transients of the five-load method over the 434 written points of the 14 leaf tables
    assert "transients per written point: 7.0 new against 49.6 old" in lines
    assert "failed checks by arc class: setup 0, hold 0, min_pulse_width 0" in lines
    assert lines[-1] == "bound differences over 0.2 ps: 0"


# ---------------------------------------------------------------------------
# index points and older reports
# ---------------------------------------------------------------------------
CELL = "DFFHQNx1_ASAP7_75t_R"
INDEX_SETUP = "CLK->D setup_rising"
WIDTH_HIGH = "CLK->CLK min_pulse_width when D"
WIDTH_LOW = "CLK->CLK min_pulse_width when !D"
SETUP_POINTS = f"{CELL} {INDEX_SETUP} rise"
WIDTH_POINTS = f"{CELL} CLK->CLK min_pulse_width rise"


def points_of(data, table):
    return next(entry for entry in data["index_points"] if entry["table"] == table)


def test_index_case_is_marked_as_hand_made():
    data = loaded(INDEX)
    assert next(iter(data)) == "note" and data["note"].startswith("Written by hand for tests/test_bench.py")


def test_probe_transients_are_added_and_added_points_counted_once():
    text = bench([INDEX])
    # the tables' own trials hold their added points: 54 + 8 + 9 + 7, 6 + 6 + 6 + 10, 5 + 6 + 8 + 11
    lines = text.splitlines()
    assert "DFFHQNx1   CLK->D setup_rising                rise      12    6.5      9      0       0.30" in lines
    assert row(text, WIDTH_HIGH, "rise") == ["rise", "4", "7.0", "10", "0", "0.30"]
    assert row(text, WIDTH_LOW, "rise") == ["rise", "4", "7.5", "11", "0", "0.30"]
    assert "DFFHQNx1   CLK->D setup_rising                rise       1      3      0       12       24" in lines
    assert "DFFHQNx1   CLK->CLK min_pulse_width           rise       1      2      1       10       21" in lines
    # (136 trials + 12 + 10 probe transients) / 20 points; the 24 + 21 of added points are in the 136
    assert "transients per written point: mean 7.9, worst 11, over 20 points" in lines
    assert "index values added: 2" in lines
    assert "probe transients: 22 over 5 probes, 1 of their positions failed (in the mean, at no point)" in lines
    assert "transients of added points: 45 (in their tables' trials)" in lines
    assert "older report" not in text


def test_point_transients_must_be_the_added_points_trials(tmp_path):
    for count in (44, 46):
        data = loaded(INDEX)
        points_of(data, WIDTH_POINTS)["point_transients"] = count - 24
        with pytest.raises(BenchError, match=re.escape(f"{WIDTH_POINTS}: point_transients {count - 24} disagree "
                                                       f"with the 21 trials of its added points")):
            bench([saved(data, tmp_path / "index.json")])


def test_a_grid_that_does_not_hold_the_added_values_fails(tmp_path):
    data = loaded(INDEX)
    arc_of(data, INDEX_SETUP)["tables"]["rise"]["index"][0][2] = 60
    with pytest.raises(BenchError, match=re.escape(f"{INDEX_SETUP} rise: index [[5, 20, 60, 80], [5, 20, 80]] is "
                                                   f"not the index")):
        bench([saved(data, tmp_path / "index.json")])

    data = loaded(INDEX)
    arc_of(data, WIDTH_LOW)["tables"]["rise"]["index"] = [[5, 20, 80]]
    with pytest.raises(BenchError, match=re.escape(f"{WIDTH_LOW} rise: index [[5, 20, 80]] is not rising slews "
                                                   f"that fit its [4] points")):
        bench([saved(data, tmp_path / "index.json")])


def test_index_points_that_do_not_match_the_tables_fail(tmp_path):
    data = loaded(INDEX)
    data["index_points"] = data["index_points"][:1]
    with pytest.raises(BenchError, match=re.escape(f"{WIDTH_HIGH} rise: no index_points entry '{WIDTH_POINTS}'")):
        bench([saved(data, tmp_path / "index.json")])

    data = loaded(INDEX)
    extra = dict(points_of(data, SETUP_POINTS), table=f"{CELL} CLK->D hold_rising rise")
    data["index_points"].append(extra)
    with pytest.raises(BenchError, match=re.escape(f"{CELL} CLK->D hold_rising rise: index_points of no written")):
        bench([saved(data, tmp_path / "index.json")])

    data = loaded(INDEX)
    del data["index_points"]
    with pytest.raises(BenchError, match="index.json: its tables carry an index but the report has no index_points"):
        bench([saved(data, tmp_path / "index.json")])


def test_garbled_index_points_fail_with_file_and_table(tmp_path):
    data = loaded(INDEX)
    del points_of(data, SETUP_POINTS)["probe_transients"]
    with pytest.raises(BenchError, match=re.escape(f"index.json: {SETUP_POINTS}: no probe_transients")):
        bench([saved(data, tmp_path / "index.json")])
    data = loaded(INDEX)
    points_of(data, WIDTH_POINTS)["probe_transients"] = "10"
    with pytest.raises(BenchError, match=re.escape(f"index.json: {WIDTH_POINTS}: probe_transients '10' is not")):
        bench([saved(data, tmp_path / "index.json")])


def test_older_reports_are_named_and_still_read():
    assert bench([NEW]).splitlines()[0] == f"{NEW}: an older report without index_points, read on the kit's grid"
    lines = against([NEW], [OLD]).splitlines()
    assert lines[:2] == [f"{NEW}: an older report without index_points, read on the kit's grid",
                         f"{OLD}: an older report without index_points, read on the kit's grid"]
    for cell in ("DFFHQNx1", "DHLx1"):
        notes = []
        path = CASES / f"bench_five_load_{cell}.json"
        assert written([path], FIVE_LOAD, notes)
        assert notes == [f"{path}: an older report without index_points, read on the kit's grid"]


def five_load_of(data, drop, keep_index=False):
    """The index case in the five-load form on the kit's grid: the added row or point `drop` of
    every table left out, 45 transients a point for the setup and 50 for the pulse widths. With
    `keep_index` its tables keep the kit's index and its index points gain nothing."""
    data = json.loads(json.dumps(data))
    for arc in data["arcs"]:
        for table in arc["tables"].values():
            if "pushout" not in table:
                continue
            for criterion in ("pushout", "passfail"):
                del table[criterion][drop]
            del table["index"][0][drop]
            if not keep_index:
                del table["index"]
            if "starts" in table:
                del table["starts"], table["failed_checks"]
                table.update(points=len(_flat_points(table["pushout"])), searches=5,
                             trials_mean=45.0 if "setup" in arc["arc"] else 50.0, trials_worst=60)
    if keep_index:
        for entry in data["index_points"]:
            del entry["index"][0][drop]
            entry.update(added=[[] for _ in entry["index"]], measured=[], point_transients=0)
    else:
        del data["index_points"]
    return data


def _flat_points(grid):
    return [value for row in grid for value in row] if isinstance(grid[0], list) else grid


def test_against_compares_at_the_kit_grid_of_the_index(tmp_path):
    new = loaded(INDEX)
    old = saved(five_load_of(new, 2), tmp_path / "old.json")
    lines = against([INDEX], [old]).splitlines()
    assert lines[0] == f"{old}: an older report without index_points, read on the kit's grid"
    assert row("\n".join(lines), INDEX_SETUP, "rise") == ["rise", "12", "6.5", "45.0", "0", "0.000", "0.000"]
    # new: (78 + 12) / 12 and (28 + 30 + 10) / 8 with the probes; old per point of the kit's grid
    assert "setup                12    7.5   45.0      0" in lines
    assert "min_pulse_width       8    8.5   50.0      0" in lines
    # (405 + 300) / 15 old points
    assert "transients per written point: 7.9 new against 47.0 old" in lines
    assert "new points off the old grid, not compared: 5" in lines
    assert lines[-1] == "bound differences over 0.2 ps: 0"

    # a change at an added point is not compared; one at 80/20, after the added row, is
    table = arc_of(new, INDEX_SETUP)["tables"]["rise"]
    table["pushout"][2][0] += 5.0
    table["pushout"][3][1] = round(table["pushout"][3][1] + 0.25, 6)
    listed = against([saved(new, tmp_path / "new.json")], [old]).split("bound differences over 0.2 ps: ")[1]
    assert listed.splitlines() == [
        "1", f"  DFFHQNx1 {INDEX_SETUP} rise point [3, 1] at 80/20 ps push-out: 23.750 new against 23.500 old ps, "
             f"set at 0.72 fF clocked"]


def test_against_an_old_table_off_the_kit_grid_fails(tmp_path):
    data = five_load_of(loaded(INDEX), 2)
    table = arc_of(data, INDEX_SETUP)["tables"]["rise"]
    for criterion in ("pushout", "passfail"):
        table[criterion] = [row + [1.0] for row in table[criterion]]
    table["points"] = 12
    with pytest.raises(BenchError, match=re.escape(f"{INDEX_SETUP} rise of DFFHQNx1 has the shape [3, 4] in the "
                                                   f"old report against [3, 3] of the kit's grid")):
        against([INDEX], [saved(data, tmp_path / "old.json")])


def test_against_an_old_index_needs_each_of_its_points_in_the_new(tmp_path):
    old = five_load_of(loaded(INDEX), 2, keep_index=True)
    assert against([INDEX], [saved(old, tmp_path / "old.json")]).splitlines()[-1] == "bound differences over 0.2 ps: 0"

    arc_of(old, INDEX_SETUP)["tables"]["rise"]["index"][1][2] = 90
    points_of(old, SETUP_POINTS)["index"][1][2] = 90
    with pytest.raises(BenchError, match=re.escape(f"{INDEX_SETUP} rise of DFFHQNx1: the old points at "
                                                   f"[[5, 90], [20, 90], [80, 90]] ps have no new point")):
        against([INDEX], [saved(old, tmp_path / "old.json")])

    # a new table without an index sits on the kit's grid of the old one's index points
    new = loaded(INDEX)
    del new["index_points"]
    for arc in new["arcs"]:
        for table in arc["tables"].values():
            table.pop("index", None)
    old = saved(five_load_of(loaded(INDEX), 2, keep_index=True), tmp_path / "old.json")
    with pytest.raises(BenchError, match=re.escape(f"{INDEX_SETUP} rise of DFFHQNx1 has the shape [4, 3] in the "
                                                   f"new report against [3, 3] of the kit's grid")):
        against([saved(new, tmp_path / "new.json")], [old])


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_out_writes_the_comparison_as_markdown(tmp_path, capsys):
    out = tmp_path / "bench.md"
    argv = ["bench", str(NEW), "--against", str(OLD), "--out", str(out), "--run", "make sample"]
    assert main(argv) == 0
    printed = capsys.readouterr().out
    title, definitions, command, block = out.read_text().split("\n\n", 3)
    assert title.startswith("# ") and "`failed` counts" in definitions
    assert command == (f"The report was written by `python3 -m olarcfinder bench {NEW} --against {OLD} "
                       f"--out {out} --run 'make sample'`. The new reports were made by the run \"make sample\".")
    assert block == f"```\n{printed.rstrip()}\n```\n"


def test_out_needs_run_and_against(tmp_path):
    with pytest.raises(SystemExit):
        main(["bench", str(NEW), "--against", str(OLD), "--out", str(tmp_path / "bench.md")])
    with pytest.raises(SystemExit):
        main(["bench", str(NEW), "--out", str(tmp_path / "bench.md"), "--run", "make sample"])
    assert not (tmp_path / "bench.md").exists()


def test_command_fails_on_a_five_load_report_given_as_new(capsys):
    assert main(["bench", str(OLD), "--against", str(OLD)]) == 1
    assert "a five-load report given as new" in capsys.readouterr().err
