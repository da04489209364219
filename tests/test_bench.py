# ---------------------------------------------------------------------------
# test_bench.py : search cost summary from reports
# ---------------------------------------------------------------------------
import json

import pytest

from olarcfinder.bench import BenchError, bench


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
        assert text.splitlines()[-1] == "transients per constraint point: mean 10.0, worst 17, over 8 points"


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
