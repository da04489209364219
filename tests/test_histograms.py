# ---------------------------------------------------------------------------
# test_histograms.py : error bins, statistics and input checks
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from olarcfinder.check import histograms
from olarcfinder.check.histograms import PERCENT, PICO, Figure, HistogramError

CASES     = Path(__file__).parent / "cases"
LIB       = CASES / "histograms.lib"
SIGNOFF   = CASES / "histograms_report.json"
REFERENCE = CASES / "histograms_reference.csv"
DIRECT    = CASES / "histograms_direct.json"
RUN       = "signoff run on commit abc1234"


def case(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
    return copy


def failure(capsys, argv):
    assert histograms.main(argv) == 1
    return capsys.readouterr().err


def by_name(figures):
    return {figure.name: figure for figure in figures}


# ---------------------------------------------------------------------------
# Bins
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("value, edge", [
    (1.0, 1.0),
    (math.nextafter(1.0, 2.0), 1.0),
    (math.nextafter(1.0, 0.0), 0.0),
    (0.0, 0.0),
    (-1.0, -1.0),
    (math.nextafter(-1.0, -2.0), -2.0),
    (-20.0, -20.0),
    (math.nextafter(-20.0, -21.0), -math.inf),
    (math.nextafter(20.0, 19.0), 19.0),
    (20.0, math.inf),
])
def test_percent_bin_edges(value, edge):
    assert histograms.bin_of(value, PERCENT) == edge


@pytest.mark.parametrize("value, edge", [
    (0.5, 0.5),
    (0.5001, 0.5),
    (0.4999, 0.0),
    (-0.5, -0.5),
    (-0.5001, -1.0),
    (9.9999, 9.5),
    (10.0, math.inf),
    (-10.0, -10.0),
    (-10.0001, -math.inf),
])
def test_pico_bin_edges(value, edge):
    assert histograms.bin_of(value, PICO) == edge


def test_rows_span_the_values_with_empty_bins_between():
    assert histograms.rows([0.5, 0.4999, 1.6, -0.25], PICO) == [
        (-0.5, 0.0, 1), (0.0, 0.5, 1), (0.5, 1.0, 1), (1.0, 1.5, 0), (1.5, 2.0, 1)]


def test_rows_keep_outliers_in_open_rows():
    assert histograms.rows([-25.0, -20.0, 20.0, 31.0, 3.5], PERCENT)[0] == (-math.inf, -20.0, 1)
    assert histograms.rows([-25.0, -20.0, 20.0, 31.0, 3.5], PERCENT)[1] == (-20.0, -19.0, 1)
    assert histograms.rows([-25.0, -20.0, 20.0, 31.0, 3.5], PERCENT)[-1] == (20.0, math.inf, 2)
    assert histograms.rows([25.0], PERCENT) == [(20.0, math.inf, 1)]


def test_printed_rows_and_edges():
    figures = [Figure("setup", f"point {number}", value)
               for number, value in enumerate([0.5, 0.4999, 0.5, -0.5])]
    lines = histograms.histogram(figures, PICO)
    assert lines[:4] == ["bin (ps)     count  bar (one # per figure)",
                         "[-0.5, 0.0)      1  #",
                         "[ 0.0, 0.5)      1  #",
                         "[ 0.5, 1.0)      2  ##"]


def test_bars_scale_beyond_the_limit():
    figures = [Figure("hold", f"point {number}", 0.1) for number in range(120)]
    figures.append(Figure("hold", "odd", 0.7))
    lines = histograms.histogram(figures, PICO)
    assert "one # per 3 figures, rounded up" in lines[0]
    assert lines[1].endswith("  120  " + "#" * 40)
    assert lines[2].endswith("    1  #")


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values, median, mean, worst", [
    ([3.0, -7.5, 1.0, 6.0], 2.0, 0.625, -7.5),
    ([-3.0, 7.5, -1.0, -6.0], -2.0, -0.625, 7.5),
    ([6.0, -7.5, 1.0], 1.0, -0.5 / 3, -7.5),
    ([-6.0, 7.5, -1.0], -1.0, 0.5 / 3, 7.5),
])
def test_median_mean_and_worst(values, median, mean, worst):
    for ordered in (values, values[::-1]):
        figures = [Figure("delay", f"figure {value:g}", value) for value in ordered]
        result = histograms.summary(figures)
        assert result.count == len(values)
        assert result.median == pytest.approx(median, abs=1e-12)
        assert result.mean == pytest.approx(mean, abs=1e-12)
        assert result.worst.error == worst
        assert result.worst.name == f"figure {worst:g}"


def test_worst_is_named_under_the_histogram():
    figures = [Figure("hold", "small", 0.2), Figure("hold", "negative", -3.1), Figure("hold", "positive", 2.9)]
    lines = histograms.histogram(figures, PICO)
    assert lines[-4:] == ["count   3", "median  +0.20 ps", "mean    +0.00 ps", "worst   -3.10 ps  negative"]


@pytest.mark.parametrize("values, optimistic", [
    ([3.0, -0.5, -2.0, 1.0], -2.0),
    ([3.0, -2.0, -0.5, 1.0], -2.0),
    ([0.2, -0.004, 1.0], -0.004),
    ([0.0, 0.3, 1.2], None),
])
def test_worst_optimistic_is_the_most_negative_error(values, optimistic):
    for ordered in (values, values[::-1]):
        figures = [Figure("setup", f"figure {value:g}", value) for value in ordered]
        found = histograms.summary(figures).optimistic
        if optimistic is None:
            assert found is None
        else:
            assert (found.error, found.name) == (optimistic, f"figure {optimistic:g}")


def test_worst_optimistic_tie_keeps_the_first_figure_read():
    figures = [Figure("hold", "first", -1.5), Figure("hold", "larger", 4.0), Figure("hold", "second", -1.5)]
    assert histograms.summary(figures).optimistic.name == "first"


def test_worst_optimistic_line_keeps_the_sign_of_an_error_just_below_zero():
    figures = [Figure("hold", "small", 0.2), Figure("hold", "just below", -0.004)]
    lines = histograms.histogram(figures, PICO, optimistic=True)
    assert lines[-2:] == ["worst   +0.20 ps  small", "worst optimistic  -0.00 ps  just below"]
    assert histograms.histogram([Figure("hold", "zero", 0.0)], PICO, optimistic=True)[-1] == "worst optimistic  none"
    assert not any(line.startswith("worst optimistic") for line in histograms.histogram(figures, PICO))


# ---------------------------------------------------------------------------
# Hand-calculated errors
# ---------------------------------------------------------------------------
def test_signoff_error_takes_the_largest_ngspice_value():
    found, others, _ = histograms.read_signoff(SIGNOFF)
    assert others == {"capacitance": 1, "setup": 1}
    figures = by_name(histograms.signoff_figures(found, histograms.read_liberty(LIB), LIB))

    # (47.5 - 50) / 50 = -5 %, where the smaller value 40 would give +18.75 %
    delay = figures["DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise"]
    assert delay.error == pytest.approx(-5.0, abs=1e-9)
    assert delay.group == "rising_edge delay"

    # (20.5 - 20) / 20 = +2.5 %
    slew = figures["DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise"]
    assert slew.error == pytest.approx(2.5, abs=1e-9)
    assert slew.group == "rising_edge slew"

    # no timing_type is combinational
    assert figures["DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between"].group == "combinational delay"
    assert figures["DHLx1_ASAP7_75t_R/tt/delay/CLK-Q/fall"].error == pytest.approx(-1.0, abs=1e-9)


def test_reference_error_and_left_out_constraints():
    figures, constraints = histograms.read_reference(REFERENCE)
    assert constraints == [(5.0, 0.0), (20.0, 25.0)]
    medians, counted = histograms.kit_medians(figures, constraints)

    # delays 10, 1 and 0 %, one slew 5 %, the one constraint with a kit value (20 - 25) / 25
    assert medians == pytest.approx({"delay": 1.0, "slew": 5.0, "delay and slew": 3.0, "constraint": 20.0})
    assert counted == 1
    figures = by_name(figures)

    # (33 - 30) / 30 = +10 %
    rise = figures["DFFHQNx1_ASAP7_75t_R CLK-QN cell_rise [0 0]"]
    assert rise.error == pytest.approx(10.0, abs=1e-9)
    assert rise.group == "rising_edge delay"

    # (19 - 20) / 20 = -5 %
    slew = figures["DFFHQNx1_ASAP7_75t_R CLK-QN rise_transition [0 0]"]
    assert slew.error == pytest.approx(-5.0, abs=1e-9)
    assert slew.group == "rising_edge slew"
    assert figures["DHLx1_ASAP7_75t_R D-Q cell_fall [0 0]"].group == "combinational delay"


def test_direct_error_in_ps():
    figures, run, library, corner = histograms.read_direct(DIRECT)
    assert (library, corner) == ("build/lib/tt/olarcfinder_tt.lib", "tt")
    assert "--fine" in run
    figures = by_name(figures)

    # 12.3 - 11.9 = +0.4 ps, pessimistic
    setup = figures["DFFHQNx1_ASAP7_75t_R CLK-D setup_rising rise_constraint at 30/70 ps"]
    assert setup.error == pytest.approx(0.4, abs=1e-9)
    assert setup.group == "setup"

    # 10.0 - 12.5 = -2.5 ps, optimistic
    hold = figures["DFFHQNx1_ASAP7_75t_R CLK-D hold_rising fall_constraint at 320/160 ps"]
    assert hold.error == pytest.approx(-2.5, abs=1e-9)
    assert hold.group == "hold"

    # a pulse width has no related slew
    pulse = figures["DFFHQNx1_ASAP7_75t_R CLK-CLK min_pulse_width rise_constraint when D at 5 ps"]
    assert pulse.error == pytest.approx(1.0, abs=1e-9)
    assert pulse.group == "min_pulse_width"


# ---------------------------------------------------------------------------
# Whole report
# ---------------------------------------------------------------------------
def test_report_of_all_three_inputs(tmp_path, capsys):
    out = tmp_path / "histograms.md"
    assert histograms.main(["--signoff", str(SIGNOFF), "--reference", str(REFERENCE), "--direct", str(DIRECT),
                            "--lib", str(LIB), "--run", RUN, "--out", str(out)]) == 0
    text = capsys.readouterr().out
    assert out.read_text() == text
    assert text.startswith(f'# Model error by arc class for run "{RUN}"\n')
    for heading in ("## 1. Delay and slew against ngspice", "### 1.1 combinational delay (1 % bins)",
                    "### 1.2 rising_edge delay (1 % bins)", "## 2. Delay and slew against the kit",
                    "## 3. Constraints against direct runs", "### 3.1 setup (0.5 ps bins)",
                    "### 3.2 hold (0.5 ps bins)", "### 3.3 min_pulse_width (0.5 ps bins)"):
        assert heading in text
    assert "worst   -5.00 %  DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise" in text
    assert "worst   +10.00 %  DFFHQNx1_ASAP7_75t_R CLK-QN cell_rise [0 0]" in text
    assert "The file's 2 constraint rows are left out of the histograms" in text
    assert ("The median of the absolute error is 1.00 % for delays and 5.00 % for slews, and 3.00 % for both "
            "together, the figure that signoff's reference check judges. Over the 1 constraint rows whose kit "
            "value is not zero it is 20.00 %.") in text
    assert "The two values differ in 1 of the 4 figures, by at most 10 ps." in text

    # worst optimistic is printed in the constraint section only, once a class
    assert text.count("worst optimistic") == 4
    constraints = text[text.index("## 3. Constraints against direct runs"):]
    assert constraints.count("\nworst optimistic  ") == 3
    assert "worst optimistic  none\n```\n\n### 3.2 hold" in constraints
    assert "worst optimistic  -2.50 ps  DFFHQNx1_ASAP7_75t_R CLK-D hold_rising fall_constraint at 320/160 ps" \
        in constraints


SIGNOFF_PAIRS = ("Each row is an entry of the written table's own index, at which signoff's reference check "
                 "interpolates the kit's table, so a row at an index value that the kit's grid lacks holds a "
                 "written value against an interpolated kit value.")


def test_constraint_median_says_how_signoff_paired_the_tables(tmp_path):
    assert SIGNOFF_PAIRS in histograms.report(RUN, reference=REFERENCE)

    # with no constraint row whose kit value is not zero there is no median to qualify
    zero = case(tmp_path, REFERENCE, "0,20.0,25.0", "0,20.0,0.0")
    text = histograms.report(RUN, reference=zero)
    assert "constraint rows whose kit value is not zero" not in text and SIGNOFF_PAIRS not in text


def test_worst_optimistic_of_the_direct_runs_just_below_zero(tmp_path, capsys):
    # 12.3 - 12.304 = -0.004 ps, the only negative setup figure
    direct = case(tmp_path, DIRECT, '"written_ps": 12.3, "bound_ps": 11.9', '"written_ps": 12.3, "bound_ps": 12.304')
    assert histograms.main(["--direct", str(direct), "--run", RUN]) == 0
    text = capsys.readouterr().out
    assert ("worst optimistic  -0.00 ps  DFFHQNx1_ASAP7_75t_R CLK-D setup_rising rise_constraint at 30/70 ps"
            in text)
    assert "### 1.3 min_pulse_width (0.5 ps bins)" in text and text.rstrip().endswith("worst optimistic  none\n```")


def test_one_input_is_enough(capsys):
    assert histograms.main(["--direct", str(DIRECT), "--run", RUN]) == 0
    text = capsys.readouterr().out
    assert "## 1. Constraints against direct runs" in text
    assert "ngspice" not in text


def test_no_input_fails(capsys):
    assert "at least one of --signoff" in failure(capsys, ["--run", RUN])


def test_blank_run_fails(capsys):
    assert "--run must name" in failure(capsys, ["--direct", str(DIRECT), "--run", "  "])


def test_signoff_without_lib_fails(capsys):
    assert "--signoff needs --lib" in failure(capsys, ["--signoff", str(SIGNOFF), "--run", RUN])


# ---------------------------------------------------------------------------
# Missing, empty and garbled inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("option", ["--signoff", "--reference", "--direct", "--lib"])
def test_missing_input_fails(tmp_path, capsys, option):
    missing = tmp_path / "absent.txt"
    argv = ["--signoff", str(SIGNOFF), "--reference", str(REFERENCE), "--direct", str(DIRECT),
            "--lib", str(LIB), "--run", RUN]
    argv[argv.index(option) + 1] = str(missing)
    error = failure(capsys, argv)
    assert f"{missing}:" in error and "cannot be read" in error


@pytest.mark.parametrize("option, name", [
    ("--signoff", "report.json"), ("--reference", "reference.tt.csv"), ("--direct", "direct.json"),
    ("--lib", "empty.lib"),
])
def test_empty_input_fails(tmp_path, capsys, option, name):
    empty = tmp_path / name
    empty.write_text("\n  \n")
    if option == "--lib":
        argv = ["--signoff", str(SIGNOFF), "--lib", str(empty), "--run", RUN]
    else:
        argv = [option, str(empty), "--lib", str(LIB), "--run", RUN]
    error = failure(capsys, argv)
    assert error.startswith(f"histograms: {empty}: ") and error.rstrip().endswith("is empty")


@pytest.mark.parametrize("option, path, old, new, message", [
    ("--signoff", SIGNOFF, '"gate": true, "table_ps": 47.5', '"gate": tru, "table_ps": 47.5',
     "histograms_report.json:11: the sign-off report is not JSON"),
    ("--signoff", SIGNOFF, '"arcs"', '"timing"', "histograms_report.json: key checks.arcs is missing"),
    ("--signoff", SIGNOFF, '"items"', '"rows"', "histograms_report.json: key checks.arcs.items is missing"),
    ("--signoff", SIGNOFF, '"table_ps": 47.5, ', "",
     "items[2] (DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise): a delay item without table_ps"),
    ("--signoff", SIGNOFF, '"table_ps": 20.5, "ngspice_ps": [20.0, 20.0]', '"x": 1',
     "items[3] (DFFHQNx1_ASAP7_75t_R/tt/slew/CLK-QN/rise): a slew item without table_ps and ngspice_ps"),
    ("--signoff", SIGNOFF, '"ngspice_ps": [40.0, 50.0]', '"ngspice_ps": []', "ngspice_ps [] is not a list"),
    ("--signoff", SIGNOFF, '"ngspice_ps": [40.0, 50.0]', '"ngspice_ps": [40.0, "50"]',
     "ngspice_ps value '50' is not a finite number"),
    ("--signoff", SIGNOFF, '"ngspice_ps": [40.0, 50.0]', '"ngspice_ps": [0.0]', "ngspice_ps value 0 is not above zero"),
    ("--signoff", SIGNOFF, '"table_ps": 47.5', '"table_ps": NaN', "table_ps nan is not a finite number"),
    ("--signoff", SIGNOFF, "delay/CLK-QN/rise", "delay/CLK-QN/up", "is not CELL/CORNER/KIND/RELATED-PIN/EDGE"),
    ("--signoff", SIGNOFF, "delay/CLK-QN/rise", "delay/CLK/rise", "arc CLK of"),
    ("--signoff", SIGNOFF, '"status": "pass", "text": "capacitance is 0.4707 fF"',
     '"status": "pass", "text": "", "table_ps": 1.0', "kind capacitance carries table_ps"),
    ("--signoff", SIGNOFF, "DHLx1_ASAP7_75t_R/tt/delay/CLK-Q", "DHLx1_ASAP7_75t_R/ss/delay/CLK-Q",
     "figures of corners ss, tt"),
    ("--reference", REFERENCE, "cell,arc", "cell;arc", "histograms_reference.csv:1: columns are"),
    ("--reference", REFERENCE, "0 1,30.3,30.0", "0 1,30.3", "histograms_reference.csv:4: 6 fields, expected 7"),
    ("--reference", REFERENCE, "0 1,30.3,30.0", "0 1,30.3,thirty", "histograms_reference.csv:4: kit_ps 'thirty'"),
    ("--reference", REFERENCE, "0 1,30.3,30.0", "0 1,30.3,0", "histograms_reference.csv:4: kit_ps 0 is not above"),
    ("--reference", REFERENCE, "cell_fall,0 0", "cell_falls,0 0", "histograms_reference.csv:5: table 'cell_falls'"),
    ("--direct", DIRECT, '"written_ps": 12.3, "bound_ps": 11.9', '"written_ps": 12.3, "bound_ps": null',
     "points[0] (DFFHQNx1_ASAP7_75t_R CLK-D setup_rising rise_constraint at 30/70 ps): bound_ps is null"),
    ("--direct", DIRECT, '"written_ps": 10.0, ', "", "points[1]: key written_ps is missing"),
    ("--direct", DIRECT, '"timing_type": "hold_rising"', '"timing_type": "hold"', "timing_type 'hold' is not"),
    ("--direct", DIRECT, '"points": [', '"dots": [', "histograms_direct.json: key points is missing"),
    ("--direct", DIRECT, '"related_slew_ps": 70.0', '"related_slew_ps": null', "points[0]: related_slew_ps None is not"),
    ("--direct", DIRECT, '"written_ps": 28.9,', '"written_ps": 28.9', "histograms_direct.json:14: the direct runs is not JSON"),
])
def test_garbled_input_fails(tmp_path, capsys, option, path, old, new, message):
    garbled = case(tmp_path, path, old, new)
    argv = [option, str(garbled), "--run", RUN] + (["--lib", str(LIB)] if option == "--signoff" else [])
    assert message in failure(capsys, argv)


def test_garbled_liberty_fails(tmp_path, capsys):
    garbled = case(tmp_path, LIB, "timing_sense : non_unate;", "timing_sense non_unate;")
    error = failure(capsys, ["--signoff", str(SIGNOFF), "--lib", str(garbled), "--run", RUN])
    assert "histograms.lib:11: found 'non_unate'" in error


# ---------------------------------------------------------------------------
# Arcs missing from the Liberty
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise", "DFFLQNx2_ASAP7_75t_R/tt/delay/CLK-QN/rise",
     "DFFLQNx2_ASAP7_75t_R/tt/delay/CLK-QN/rise: cell DFFLQNx2_ASAP7_75t_R is not in"),
    ("DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise", "DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-Q/rise",
     "has no arc DFFHQNx1_ASAP7_75t_R CLK-Q cell_rise without when"),
    ("DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise", "DFFHQNx1_ASAP7_75t_R/tt/delay/D-QN/rise",
     "has no arc DFFHQNx1_ASAP7_75t_R D-QN cell_rise without when"),
    ("DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise", "DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN@D/rise",
     "has no arc DFFHQNx1_ASAP7_75t_R CLK-QN cell_rise when D"),
    ("DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise", "DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN~pos/rise",
     "has no arc DFFHQNx1_ASAP7_75t_R CLK-QN cell_rise without when"),
    ("DHLx1_ASAP7_75t_R/tt/delay/D-Q/fall/between", "DHLx1_ASAP7_75t_R/tt/delay/D-Q/rise/between",
     "has no arc DHLx1_ASAP7_75t_R D-Q cell_rise without when"),
])
def test_item_without_liberty_arc_fails(tmp_path, capsys, old, new, message):
    garbled = case(tmp_path, SIGNOFF, old, new)
    assert message in failure(capsys, ["--signoff", str(garbled), "--lib", str(LIB), "--run", RUN])


def test_twin_arcs_fail(tmp_path):
    twin = case(tmp_path, LIB, '    timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
                '        cell_fall (scalar) { values ("99.0"); }\n      }\n',
                '    timing () {\n        related_pin : "CLK";\n        timing_type : rising_edge;\n'
                '        cell_fall (scalar) { values ("99.0"); }\n      }\n'
                '      timing () {\n        related_pin : "CLK";\n        timing_type : falling_edge;\n'
                '        cell_fall (scalar) { values ("98.0"); }\n      }\n')
    found, _, _ = histograms.read_signoff(SIGNOFF)
    with pytest.raises(HistogramError, match=r"has 2 arcs DHLx1_ASAP7_75t_R CLK-Q cell_fall without when"):
        histograms.signoff_figures(found, histograms.read_liberty(twin), twin)


def test_when_and_sense_select_the_arc(tmp_path):
    named = case(tmp_path, SIGNOFF, "DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise",
                 "DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN~non/rise")
    found, _, _ = histograms.read_signoff(named)
    figures = by_name(histograms.signoff_figures(found, histograms.read_liberty(LIB), LIB))
    assert figures["DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN~non/rise"].group == "rising_edge delay"
