# ---------------------------------------------------------------------------
# test_bench.py : search cost summary from reports
# ---------------------------------------------------------------------------
import json

import pytest

from olarcfinder.check.bench import BenchError, bench, criteria


def report(path, worst_first, worst_second):
    table = {"pushout": [[2.0, 3.0], [4.0, 6.0]], "passfail": [[1.0, 1.0], [1.0, 1.0]],
             "points": 4, "trials_mean": 10.0}
    data = {"cell": "DFFHQNx1_ASAP7_75t_R", "corner": "tt", "wall_seconds": 12.0, "peak_session_mb": 20.0,
            "arcs": [{"arc": "CLK->D setup_rising", "tables": {"rise": {**table, "trials_worst": worst_first},
                                                              "fall": {**table, "trials_worst": worst_second}}},
                     {"arc": "CLK->QN rising_edge", "tables": {"rise": {"delay": [[1.0]]}}}]}
    path.write_text(json.dumps(data))
    return path


def test_worst_is_the_greatest_in_either_order(tmp_path):
    for first, second in ((12, 17), (17, 12)):
        text = bench([report(tmp_path / "r.json", first, second)])
        assert text.splitlines()[-2] == "transients per constraint point: mean 10.0, worst 17, over 8 points"
        assert text.splitlines()[-1].startswith("transients per search: mean 10.0, over 8 searches")


def test_median_gap_and_memory(tmp_path):
    text = bench([report(tmp_path / "r.json", 12, 17)])
    # push-out minus pass-fail: 1, 2, 3, 5 has median 2.5
    assert "      2.50" in text
    assert "20.0" in text


def test_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(BenchError, match="not a characterisation report"):
        bench([tmp_path / "none.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cell\": ")
    with pytest.raises(BenchError):
        bench([garbled])
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"cell": "X", "corner": "tt", "wall_seconds": 1, "peak_session_mb": 1,
                                 "arcs": []}))
    with pytest.raises(BenchError, match="no constraint tables"):
        bench([empty])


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


def test_point_cost_sums_its_searches(tmp_path):
    path = report(tmp_path / "r.json", 22, 18)
    data = json.loads(path.read_text())
    for table in data["arcs"][0]["tables"].values():
        table.update(searches=2, trials_mean=20.0)
    path.write_text(json.dumps(data))
    lines = bench([path]).splitlines()
    assert lines[-2] == "transients per constraint point: mean 20.0, worst 22, over 8 points"
    assert lines[-1].startswith("transients per search: mean 10.0, over 16 searches")


# ---------------------------------------------------------------------------
# two searches on the same points
# ---------------------------------------------------------------------------
def searched(path, trials, shift_first=0.0, shift_second=0.0, loads=("0.72", "2.88")):
    grid = {"pushout": [[2.0, 3.0], [4.0, 6.0]], "passfail": [[1.0, 1.0], [1.0, 1.0]]}
    by_load = {load: {key: [row[:] for row in value] for key, value in grid.items()} for load in loads}
    by_load[loads[0]]["pushout"][0][1] += shift_first
    by_load[loads[-1]]["passfail"][1][0] += shift_second
    table = {**grid, "loads": by_load, "points": 4, "searches": len(loads), "trials_mean": trials * len(loads),
             "trials_worst": 30}
    data = {"cell": "DFFHQNx1_ASAP7_75t_R", "arcs": [{"arc": "CLK->D setup_rising", "tables": {"rise": table}}]}
    path.write_text(json.dumps(data))
    return path


def test_both_costs_and_the_largest_difference_in_either_order(tmp_path):
    from olarcfinder.check.bench import searches
    for first, second in ((0.15, 0.05), (0.05, 0.15)):
        text = searches([searched(tmp_path / "new.json", 8.0, first, second)], [searched(tmp_path / "old.json", 16.0)])
        row = text.splitlines()[1].split()
        assert row[-4:] == ["8.0", "16.0", f"{first:.3f}", f"{second:.3f}"]
        assert "transients per search: 8.00 new against 16.00 old, over 8 searches" in text
        assert "bound differences over 0.2 ps: 0" in text


def test_difference_just_past_the_limit_is_listed(tmp_path):
    from olarcfinder.check.bench import searches
    text = searches([searched(tmp_path / "new.json", 8.0, 0.201, 0.199)], [searched(tmp_path / "old.json", 16.0)])
    assert "bound differences over 0.2 ps: 1" in text
    assert "DFFHQNx1 CLK->D setup_rising rise at 0.72 fF point 1 pushout: 3.201 against 3.000 ps" in text


def test_other_tables_loads_or_garbled_reports_fail(tmp_path):
    from olarcfinder.check.bench import searches
    new = searched(tmp_path / "new.json", 8.0)
    with pytest.raises(BenchError, match="searched at loads"):
        searches([new], [searched(tmp_path / "old.json", 16.0, loads=("0.72", "5.76"))])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"cell\": ")
    with pytest.raises(BenchError, match="not a characterisation report"):
        searches([new], [garbled])
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"cell": "DHLx1_ASAP7_75t_R", "arcs": []}))
    with pytest.raises(BenchError, match="no searched constraint tables"):
        searches([new], [empty])
