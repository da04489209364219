# ---------------------------------------------------------------------------
# test_indexpoints_report.py : the index points of cell reports as Markdown
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from olarcfinder.check.indexpoints_report import IndexPointsError, main, read, report_text

CASES = Path(__file__).resolve().parent / "cases"
FLOP  = CASES / "index_points_DFFHQNx1.json"
LATCH = CASES / "index_points_DHLx1.json"
PULSE = "DHLx1_ASAP7_75t_R CLK->CLK min_pulse_width rise"
SETUP = "DHLx1_ASAP7_75t_R CLK->D setup_falling rise"


def loaded(path=LATCH):
    return json.loads(path.read_text())


def entry_of(data, table):
    return next(entry for entry in data["index_points"] if entry["table"] == table)


def saved(data, path):
    path.write_text(json.dumps(data))
    return path


def written(paths, corner="tt", run="hand-made cases"):
    return report_text(read(paths, corner), corner, run)


def section(text, number):
    return text.split(f"## {number}. ", 1)[1].split("\n## ", 1)[0]


def table_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Table |")
            and not line.startswith("| Arc class |")]


# ---------------------------------------------------------------------------
# the report of two cells
# ---------------------------------------------------------------------------
def test_cases_are_marked_as_hand_made():
    for path in (FLOP, LATCH):
        data = loaded(path)
        assert next(iter(data)) == "note" and data["note"].startswith("Written by hand for "
                                                                      "tests/test_indexpoints_report.py")


def test_summary_per_arc_class_in_either_order():
    for paths in ((FLOP, LATCH), (LATCH, FLOP)):
        rows = table_rows(section(written(paths), 2))
        # setup: 0.912 before from the flop, 0.402 after and -0.815 measured from the latch,
        # transients 14 + 63 + 30 + 61
        # min_pulse_width: 1.35 and 0.62 from the latch, +0.744 measured from the flop,
        # values 1 + 3, transients 4 + 19 + 12 + 55
        assert rows == ["| setup | 2 | 2 | 2 | 0.912 | 0.402 | -0.815 | 168 |",
                        "| hold | 2 | 0 | 0 | 0.330 | 0.330 | - | 54 |",
                        "| recovery | 0 | 0 | 0 | - | - | - | 0 |",
                        "| removal | 0 | 0 | 0 | - | - | - | 0 |",
                        "| min_pulse_width | 2 | 2 | 4 | 1.350 | 0.620 | +0.744 | 90 |"]


def test_largest_measured_error_is_taken_by_size(tmp_path):
    data = loaded()
    entry_of(data, SETUP)["measured"][1]["error_ps"] = -0.7
    rows = table_rows(section(written([FLOP, saved(data, tmp_path / "latch.json")]), 2))
    # the flop's +0.702 now outweighs the latch's -0.7
    assert rows[0] == "| setup | 2 | 2 | 2 | 0.912 | 0.402 | +0.702 | 168 |"


def test_opening_paragraph_and_table_rows():
    text = written([FLOP, LATCH], run="make release CORNER=tt")
    assert text.startswith("# Index points at TT\n\nA constraint or pulse-width table gains index values")
    opening = text.split("\n\n")[1]
    for words in ("h² / 8 times the second derivative", "exceeds 0.5 ps", "geometric midpoint",
                  "one trial per criterion 0.5 ps outside", "at most 3 values", "raw bounds of the seed function",
                  'made by the run "make release CORNER=tt"'):
        assert words in opening
    rows = table_rows(section(text, 1))
    assert len(rows) == 6
    assert (f"| {PULSE} | 226.27, 269.08, 190.27 | - | 1.350 | 0.620 | +0.580 at 226.27, +0.460 at 269.08, "
            f"-0.210 at 190.27 | 6 | 2 | 12 | 55 |") in rows
    assert ("| DFFHQNx1_ASAP7_75t_R CLK->D hold_rising rise | none | none | 0.210 | 0.210 | none | 14 | 0 | 28 "
            "| 0 |") in rows
    assert any(row.startswith(f"| {SETUP} | none | 28.28 | 0.845 | 0.402 | +0.310 at 5/28.28, -0.815 at 10/28.28,")
               for row in rows)


def test_tables_still_over_the_threshold():
    assert table_rows(section(written([FLOP, LATCH]), 3)) == [f"| {PULSE} | [8] | 269.08 to 320 | - | 0.620 |"]
    assert section(written([FLOP]), 3).strip().endswith("after 3 values an axis: none.")


@pytest.mark.parametrize("order", [1, -1])
def test_a_cell_over_in_two_tables_of_one_index_is_named_once_at_the_larger(tmp_path, order):
    # the arc and one of its conditions both leave cell [8] over, at unequal estimates
    data = loaded()
    pulse = entry_of(data, PULSE)
    first = dict(pulse["over_after"][0])
    pulse["over_after"] = [first, dict(first, estimate_ps=0.58)][::order]
    rows = table_rows(section(written([saved(data, tmp_path / "latch.json")]), 3))
    assert rows == [f"| {PULSE} | [8] | 269.08 to 320 | - | 0.620 |"]


def test_an_empty_list_is_a_report_with_no_tables(tmp_path):
    data = loaded()
    data["index_points"] = []
    text = written([saved(data, tmp_path / "latch.json")])
    assert "The cell reports hold no constraint tables." in section(text, 1)
    assert "| setup | 0 | 0 | 0 | - | - | - | 0 |" in section(text, 2)
    assert section(text, 3).strip().endswith(": none.")


# ---------------------------------------------------------------------------
# missing and garbled reports
# ---------------------------------------------------------------------------
def test_report_without_index_points_fails(tmp_path):
    data = loaded()
    del data["index_points"]
    with pytest.raises(IndexPointsError, match="latch.json: no index_points"):
        written([saved(data, tmp_path / "latch.json")])
    with pytest.raises(IndexPointsError, match="none.json: not a cell report"):
        written([tmp_path / "none.json"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text(LATCH.read_text()[:900])
    with pytest.raises(IndexPointsError, match="garbled.json: not a cell report"):
        written([garbled])


@pytest.mark.parametrize("key", ["probes", "measured", "estimate_after_ps", "over_after", "index"])
def test_missing_key_fails_with_file_and_table(tmp_path, key):
    data = loaded()
    del entry_of(data, SETUP)[key]
    with pytest.raises(IndexPointsError, match=re.escape(f"latch.json: {SETUP}: no {key}")):
        written([saved(data, tmp_path / "latch.json")])


def test_entry_without_a_table_is_named_by_its_place(tmp_path):
    data = loaded()
    del data["index_points"][0]["table"]
    with pytest.raises(IndexPointsError, match=re.escape("latch.json: index_points[0]: no table")):
        written([saved(data, tmp_path / "latch.json")])


@pytest.mark.parametrize("key, value, message", [
    ("estimate_after_ps", "0.402", "estimate_after_ps '0.402' is not a number"),
    ("estimate_before_ps", None, "estimate_before_ps None is not a number"),
    ("probe_transients", 30.5, "probe_transients 30.5 is not a count"),
    ("probes", True, "probes True is not a count"),
    ("index", [[5, 10, 20, 40, 80, 320, 160], [5, 10, 20, 28.28, 40, 80, 160, 320]], "is not one or two rising"),
    ("added", [[], ["28.28"]], "the values added to index_2"),
    ("measured", [{"at": [5, 28.28], "error_ps": "0.31"}], "is not at and a number error_ps"),
])
def test_garbled_value_fails_with_file_and_table(tmp_path, key, value, message):
    data = loaded()
    entry_of(data, SETUP)[key] = value
    with pytest.raises(IndexPointsError, match=re.escape(f"latch.json: {SETUP}: ") + ".*" + re.escape(message)):
        written([saved(data, tmp_path / "latch.json")])


def test_a_fourth_value_on_an_axis_fails(tmp_path):
    data = loaded()
    pulse = entry_of(data, PULSE)
    pulse["index"][0].insert(9, 293.44)
    pulse["added"][0].append(293.44)
    pulse["measured"].append({"at": [293.44], "error_ps": 0.1})
    with pytest.raises(IndexPointsError, match=re.escape(f"{PULSE}: index_1 gained 4 values, more than 3")):
        written([saved(data, tmp_path / "latch.json")])


def test_every_added_point_has_one_measured_error(tmp_path):
    data = loaded()
    entry_of(data, SETUP)["measured"].pop()
    with pytest.raises(IndexPointsError, match=re.escape(f"{SETUP}: 6 measured errors for 7 added points")):
        written([saved(data, tmp_path / "latch.json")])
    data = loaded()
    entry_of(data, SETUP)["measured"][0]["at"] = [5, 40]
    with pytest.raises(IndexPointsError, match=re.escape(f"{SETUP}: measured at [5, 40] is not an added point")):
        written([saved(data, tmp_path / "latch.json")])


def test_cells_over_the_threshold_just_either_side(tmp_path):
    data = loaded()
    pulse = entry_of(data, PULSE)
    pulse["estimate_after_ps"] = pulse["over_after"][0]["estimate_ps"] = 0.5
    assert "| [8] | 269.08 to 320 | - | 0.500 |" in written([saved(data, tmp_path / "latch.json")])

    pulse["estimate_after_ps"] = pulse["over_after"][0]["estimate_ps"] = 0.499
    with pytest.raises(IndexPointsError, match=re.escape(f"{PULSE}: over_after cell [8] at 0.499 ps is not over")):
        written([saved(data, tmp_path / "latch.json")])

    data = loaded()
    entry_of(data, SETUP)["estimate_after_ps"] = 0.501
    with pytest.raises(IndexPointsError, match=re.escape(f"{SETUP}: estimate after 0.501 ps disagrees")):
        written([saved(data, tmp_path / "latch.json")])
    data = loaded()
    entry_of(data, PULSE)["over_after"][0]["cell"] = [9]
    with pytest.raises(IndexPointsError, match=re.escape(f"{PULSE}: over_after cell [9] is not a cell")):
        written([saved(data, tmp_path / "latch.json")])


def test_table_name_corner_and_repeats(tmp_path):
    data = loaded()
    entry_of(data, SETUP)["table"] = "DHLx1_ASAP7_75t_R CLK->Q rising_edge rise"
    with pytest.raises(IndexPointsError, match="no timing type of setup, hold"):
        written([saved(data, tmp_path / "latch.json")])
    data = loaded()
    entry_of(data, SETUP)["table"] = SETUP.replace("DHLx1", "DLLx2")
    with pytest.raises(IndexPointsError, match="is not a table of DHLx1_ASAP7_75t_R"):
        written([saved(data, tmp_path / "latch.json")])
    with pytest.raises(IndexPointsError, match=re.escape(f"{LATCH}: a report of corner 'tt', not 'ss'")):
        written([LATCH], corner="ss")
    with pytest.raises(IndexPointsError, match=re.escape(f"{PULSE}: also in {LATCH}")):
        written([LATCH, saved(loaded(), tmp_path / "again.json")])


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def test_command_writes_the_report(tmp_path):
    out = tmp_path / "reports" / "index_points_tt.md"
    assert main([str(FLOP), str(LATCH), "--corner", "tt", "--run", "hand-made cases", "-o", str(out)]) == 0
    assert out.read_text() == written([FLOP, LATCH])


def test_command_fails_and_writes_nothing(tmp_path, capsys):
    data = loaded()
    entry_of(data, SETUP)["point_transients"] = "61"
    out = tmp_path / "index_points_tt.md"
    argv = [str(saved(data, tmp_path / "latch.json")), "--corner", "tt", "--run", "run", "-o", str(out)]
    assert main(argv) == 1
    assert f"{SETUP}: point_transients '61' is not a count" in capsys.readouterr().err
    assert not out.exists()
    with pytest.raises(SystemExit):
        main([str(LATCH), "--corner", "tt", "-o", str(out)])
