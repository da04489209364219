# ---------------------------------------------------------------------------
# test_spot.py : spot check against a sample Liberty
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from olarcfinder.check import spot
from olarcfinder.check.spot import DIFFERS, PS, Figure

ROOT   = Path(__file__).resolve().parent.parent
SAMPLE = ROOT / "lib" / "olarcfinder_tt.lib"
CASES  = Path(__file__).parent / "cases"


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("error, passes", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_tolerance_edge(error, passes):
    passed, line = spot.judge(Figure("QN <- CLK rising_edge cell_rise", (86.0 + error) * PS, 86.0 * PS))
    assert passed is passes
    assert (DIFFERS in line) is not passes


def test_figure_missing_from_sample_differs():
    passed, line = spot.judge(Figure("D <- CLK setup_rising rise_constraint", 9.5 * PS, None))
    assert not passed and DIFFERS in line


def test_failed_measurement_fails_without_reading_as_a_wrong_value():
    figure = Figure("QN <- CLK falling_edge cell_rise", None, 86.0 * PS,
                    unmeasured="measurement failed (ngspice not found on PATH)")
    passed, line = spot.judge(figure)
    assert not passed and "could not be compared" in line and DIFFERS not in line


def test_missing_ngspice_fails_without_the_fault_phrase(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert spot.main(["DFFHQNx1", "--sample", str(SAMPLE), "--root", str(tmp_path)]) == 1
    assert DIFFERS not in capsys.readouterr().out


def test_timing_type_must_match():
    assert spot.judge_type("QN", "CLK", "rising_edge", "rising_edge")[0]
    passed, line = spot.judge_type("QN", "CLK", "falling_edge", "rising_edge")
    assert not passed and DIFFERS in line


# ---------------------------------------------------------------------------
# sample file
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell, sample, words", [
    ("DFFHQNx1", CASES / "missing.lib",         "missing.lib"),
    ("DFFHQNx1", CASES / "liberty_garbled.lib", "liberty_garbled.lib:4"),
    ("DFFLQNx2", CASES / "sample_before_clock_in.lib",
     "sample_before_clock_in.lib:6: library (olarcfinder_tt) has no cell DFFLQNx2"),
])
def test_unusable_sample_fails(cell, sample, words, tmp_path, capsys):
    assert spot.main([cell, "--sample", str(sample), "--root", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert words in error and "Traceback" not in error
    assert not (tmp_path / "spot").exists()


# ---------------------------------------------------------------------------
# a table's own index
# ---------------------------------------------------------------------------
# The setup table gained 226.27 ps on index_1, so 320 ps is its eighth row where the 7x7 template
# of its family puts 320 ps seventh.
HAND = CASES / "index_points.lib"
FLOP = "DFFHQNx1_ASAP7_75t_R"


def hand_value(sample, point):
    timing = spot.sample_timing(sample, "D", "CLK", spot.SETUP_TYPES)
    return spot.sample_value(sample, timing, "rise_constraint", point, (sample.time_scale, sample.time_scale))


@pytest.mark.parametrize("point, value", [
    ((320 * PS, 40 * PS), 31.9),
    ((226.27 * PS, 40 * PS), 26.3),
    ((160 * PS, 320 * PS), 2.1),
    ((40 * PS, 40 * PS), 9.7),
])
def test_sample_value_is_read_on_the_table_own_index(point, value):
    seconds, reason = hand_value(spot.read_sample(HAND, FLOP), point)
    assert reason == "" and seconds == pytest.approx(value * PS)


def test_sample_point_off_the_table_own_index_has_no_value():
    seconds, reason = hand_value(spot.read_sample(HAND, FLOP), (250 * PS, 40 * PS))
    assert seconds is None and "grid has no point there" in reason


SETUP_INDEX = ('          index_1 ("5, 10, 20, 40, 80, 160, 226.27, 320");\n'
               '          index_2 ("5, 10, 20, 40, 80, 160, 320");\n')


@pytest.mark.parametrize("kept, missing", [
    ('          index_2 ("5, 10, 20, 40, 80, 160, 320");\n', "index_1"),
    ('          index_1 ("5, 10, 20, 40, 80, 160, 226.27, 320");\n', "index_2"),
    ("", "index_1 or index_2"),
])
def test_sample_table_without_its_own_index_fails(tmp_path, kept, missing):
    text = HAND.read_text()
    assert SETUP_INDEX in text
    path = tmp_path / "index_points.lib"
    path.write_text(text.replace(SETUP_INDEX, kept, 1))
    with pytest.raises(spot.LibertyError, match=f"index_points.lib:85: rise_constraint has no {missing} of its own"):
        hand_value(spot.read_sample(path, FLOP), (40 * PS, 40 * PS))


def test_sample_table_whose_values_miss_its_own_index_fails(tmp_path):
    path = tmp_path / "index_points.lib"
    row = '            "36.2, 34.5, 31.2, 26.3, 20.4, 13.6, 5.8", \\\n'
    assert row in HAND.read_text()
    path.write_text(HAND.read_text().replace(row, "", 1))
    with pytest.raises(spot.LibertyError, match="holds 49 values for a 8 by 7 grid"):
        hand_value(spot.read_sample(path, FLOP), (40 * PS, 40 * PS))


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def test_flop_agrees_with_sample(tmp_path, capsys):
    assert spot.main(["DFFHQNx1", "--sample", str(SAMPLE), "--root", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith("QN <- CLK rising_edge cell_rise at 40 ps, 5.76 fF: ")
    assert lines[1].startswith("QN <- CLK rising_edge cell_fall at 40 ps, 5.76 fF: ")
    assert lines[2].startswith("D <- CLK setup_rising rise_constraint at 40 ps, 40 ps: ")
    assert all(line.endswith("within 0.5 ps") for line in lines[:3])
