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
