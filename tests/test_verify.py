# ---------------------------------------------------------------------------
# test_verify.py : direct runs of written constraint values
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from olarcfinder import libfile, netlist, verify
from olarcfinder.verify import VerifyError

CASES = Path(__file__).parent / "cases"
BEFORE = CASES / "sample_before_clock_in.lib"
PS = 1e-12


def write(tmp_path, text):
    path = tmp_path / "points.txt"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# point list
# ---------------------------------------------------------------------------
def test_point_list_reads_both_forms_of_when(tmp_path):
    points = verify.read_points(write(tmp_path, "# comment\nDFFHQNx1 setup_rising rise - 10 20\n"
                                                "DFFASRHQNx1 hold_rising fall SETN&RESETN 40 5.5  # side levels\n"))
    assert [(p.cell, p.when, p.constrained, p.related) for p in points] == \
        [("DFFHQNx1", "", 10.0, 20.0), ("DFFASRHQNx1", "SETN * RESETN", 40.0, 5.5)]


@pytest.mark.parametrize("text, message", [
    ("DFFHQNx1 setup_rising rise - 10\n", "found 5 fields"),
    ("DFFHQNx1 recovery_rising rise - 10 10\n", "has no direct run"),
    ("DFFHQNx1 setup_rising both - 10 10\n", "rise or fall"),
    ("DFFHQNx1 setup_rising rise - ten 10\n", "must be numbers"),
    ("DFFHQNx1 setup_rising rise - 0 10\n", "must be positive"),
    ("# only a comment\n", "no points"),
])
def test_garbled_point_lists_fail(tmp_path, text, message):
    with pytest.raises(VerifyError, match=message):
        verify.read_points(write(tmp_path, text))


def test_missing_point_list_fails(tmp_path):
    with pytest.raises(VerifyError, match="cannot read the point list"):
        verify.read_points(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# table lookup
# ---------------------------------------------------------------------------
FIRST = [5.0, 10.0, 20.0]
SECOND = [1.0, 3.0, 7.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 11.0],
          [6.0, 13.0, 29.0]]


def test_interpolation_on_and_off_the_grid():
    assert verify.interpolate(FIRST, SECOND, VALUES, 10.0, 3.0) == 7.0
    assert verify.interpolate(FIRST, SECOND, VALUES, 20.0, 7.0) == 29.0

    # off the grid in both axes, first interval: u = 0.4, v = 0.25 by hand
    hand = 0.6 * 0.75 * 1 + 0.4 * 0.75 * 3 + 0.6 * 0.25 * 2 + 0.4 * 0.25 * 7
    assert verify.interpolate(FIRST, SECOND, VALUES, 7.0, 1.5) == pytest.approx(hand)

    # last interval of both axes: u = 0.5, v = 0.75
    hand = 0.5 * 0.25 * 7 + 0.5 * 0.25 * 13 + 0.5 * 0.75 * 11 + 0.5 * 0.75 * 29
    assert verify.interpolate(FIRST, SECOND, VALUES, 15.0, 6.0) == pytest.approx(hand)

    # the axes are not swapped: a table that differs only along index_1
    assert verify.interpolate(FIRST, SECOND, VALUES, 20.0, 1.0) == 6.0
    assert verify.interpolate(FIRST, SECOND, VALUES, 5.0, 7.0) == 4.0


@pytest.mark.parametrize("first, second, message", [
    (4.9, 3.0, "outside index_1"),
    (20.1, 3.0, "outside index_1"),
    (10.0, 0.9, "outside index_2"),
    (10.0, 7.1, "outside index_2"),
])
def test_interpolation_refuses_points_outside_the_grid(first, second, message):
    with pytest.raises(VerifyError, match=message):
        verify.interpolate(FIRST, SECOND, VALUES, first, second)


def test_interpolation_refuses_an_unordered_index():
    with pytest.raises(VerifyError, match="must rise"):
        verify.interpolate([5.0, 5.0, 20.0], SECOND, VALUES, 10.0, 3.0)


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------
def flop():
    cell = netlist.read_cell("DFFHQNx1")
    group = libfile.read_cells(BEFORE, [cell.name])[cell.name]
    return cell, group, verify.storage_of(group)


def centres(trial, pin):
    return [centre for centre, _ in trial.edges[pin]]


def test_offset_is_between_the_half_swing_points_with_the_data_edge_on_the_right_side():
    _, _, storage = flop()
    setup = verify.Point("DFFHQNx1", "setup_rising", "fall", "", 320, 160, "test")
    hold = verify.Point("DFFHQNx1", "hold_rising", "fall", "", 320, 160, "test")
    before = verify.trial(storage, setup, "D", "CLK", 10.0, {}, 0.7)
    after = verify.trial(storage, hold, "D", "CLK", 10.0, {}, 0.7)
    assert centres(before, "CLK")[-1] - centres(before, "D")[-1] == pytest.approx(10 * PS)
    assert centres(after, "D")[-1] - centres(after, "CLK")[-1] == pytest.approx(10 * PS)
    assert [slew for _, slew in before.edges["CLK"]] == [160 * PS] * 3
    assert [slew for _, slew in before.edges["D"]] == [320 * PS]


def test_state_is_clocked_in_before_the_measured_edges():
    _, _, storage = flop()
    # setup, D falling: D stays high through the clock-in cycle and QN = !D starts low
    setup = verify.trial(storage, verify.Point("DFFHQNx1", "setup_rising", "fall", "", 20, 20, "t"),
                         "D", "CLK", 0.0, {}, 0.7)
    assert setup.starts == {"CLK": 0, "D": 1}
    assert len(setup.edges["D"]) == 1
    assert (setup.start_level, setup.final_level) == (0, 1)

    # hold, D falling: a low D is clocked in, then D rises before the measured edge
    hold = verify.trial(storage, verify.Point("DFFHQNx1", "hold_rising", "fall", "", 20, 20, "t"),
                        "D", "CLK", 0.0, {}, 0.7)
    assert hold.starts == {"CLK": 0, "D": 0}
    first, second, measured = centres(hold, "CLK")
    move, _ = centres(hold, "D")
    assert first < second < move < measured
    assert (hold.start_level, hold.final_level) == (1, 0)
    assert hold.check < min(measured, centres(hold, "D")[-1]) - 10 * PS


def test_latch_setup_opens_and_measures_from_data():
    cell = netlist.read_cell("DHLx1")
    group = libfile.read_cells(BEFORE, [cell.name])[cell.name]
    storage = verify.storage_of(group)
    trial = verify.trial(storage, verify.Point("DHLx1", "setup_falling", "rise", "", 20, 20, "t"),
                         "D", "CLK", 5.0, {}, 0.7)
    assert trial.starts == {"CLK": 1, "D": 0}
    assert trial.delay_from == ("D", "rise")
    assert (trial.start_level, trial.final_level) == (0, 1)
    hold = verify.trial(storage, verify.Point("DHLx1", "hold_falling", "rise", "", 20, 20, "t"),
                        "D", "CLK", 5.0, {}, 0.7)
    assert hold.delay_from == () and (hold.start_level, hold.final_level) == (0, 0)


def test_wrong_clock_edge_is_refused():
    _, _, storage = flop()
    with pytest.raises(VerifyError, match="clocked on rising edges"):
        verify.trial(storage, verify.Point("DFFHQNx1", "setup_falling", "rise", "", 20, 20, "t"),
                     "D", "CLK", 0.0, {}, 0.7)


def test_deck_carries_the_load_and_the_ramps():
    cell, _, storage = flop()
    trial = verify.trial(storage, verify.Point("DFFHQNx1", "setup_rising", "rise", "", 20, 40, "t"),
                         "D", "CLK", 3.0, {}, 0.7)
    from olarcfinder import kit
    text = verify.deck_text(trial, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
    assert "cload QN 0 1.440000e-15" in text
    clock = re.search(r"vclk CLK 0 pwl\((.*)\)", text).group(1).split()
    times = [float(t) for t in clock[0::2]]
    # each ramp lasts slew / 0.8
    assert times[2] - times[1] == pytest.approx(40 * PS / 0.8)
    assert "@" not in text


def kit_flop_with_set_and_reset():
    from olarcfinder import kit
    name = "DFFASRHQNx1_ASAP7_75t_R"
    return libfile.read_cells(kit.corner("tt").kit_lib, [name])[name]


def test_side_pins_are_held_off_by_their_own_expressions():
    # RESETN's name holds SETN, which must not take SETN for a pin of the clear expression
    storage = verify.storage_of(kit_flop_with_set_and_reset())
    assert storage.off_levels == {"SETN": 1, "RESETN": 1}


def test_when_is_matched_as_a_function():
    group = kit_flop_with_set_and_reset()
    point = verify.Point("DFFASRHQNx1", "setup_rising", "rise", "SETN * RESETN", 5, 5, "here")
    table = next(timing for pin in group.children("pin") if pin.arguments == ["D"]
                 for timing in pin.children("timing")
                 if timing.attribute("timing_type") == "setup_rising" and timing.has("when"))
    first = table.children("rise_constraint")[0].numbers("values")[0]
    assert verify.constraint_value(group, "D", point) == pytest.approx(first)
    with pytest.raises(VerifyError, match="found 0"):
        verify.constraint_value(group, "D", verify.Point("DFFASRHQNx1", "setup_rising", "rise", "!SETN",
                                                          5, 5, "here"))


def test_latch_hold_deck_measures_no_delay():
    from olarcfinder import kit
    cell = netlist.read_cell("DHLx1")
    storage = verify.storage_of(libfile.read_cells(BEFORE, [cell.name])[cell.name])
    for table in ("rise", "fall"):
        trial = verify.trial(storage, verify.Point("DHLx1", "hold_falling", table, "", 40, 40, "t"),
                             "D", "CLK", 5.0, {}, 0.7)
        text = verify.deck_text(trial, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
        assert "meas tran dly" not in text and "vhigh max" in text


def test_side_pin_without_a_level_is_named():
    cell = netlist.read_cell("DFFASRHQNx1")
    storage = verify.Storage("ff", "CLK", 1, None, ("IQ", "IQN"), "QN", None, cell.inputs)
    point = verify.Point("DFFASRHQNx1", "setup_rising", "rise", "", 20, 20, "here")
    with pytest.raises(VerifyError, match="no level for"):
        verify._side_levels(storage, cell, point, "D", "CLK")


# ---------------------------------------------------------------------------
# judgement
# ---------------------------------------------------------------------------
def delay_trial(start=0, final=1):
    return verify.Trial("t", {}, {}, "QN", start, final, 0.0, 1.0, delay_from=("CLK", "rise"))


def test_pushout_limit_is_inclusive_and_just_past_it_fails():
    trial = delay_trial()
    passed = {"start": 0.0, "end": 0.7, "high": 0.7, "low": 0.0, "delay": 110e-12}
    assert verify.outcome(passed, trial, 100e-12, 0.7, 0.10)
    assert not verify.outcome({**passed, "delay": 110.01e-12}, trial, 100e-12, 0.7, 0.10)
    assert not verify.outcome({**passed, "end": 0.62}, trial, 100e-12, 0.7, 0.10)


def test_excursion_limit_in_both_senses():
    rising_start = verify.Trial("t", {}, {}, "Q", 0, 0, 0.0, 1.0)
    falling_start = verify.Trial("t", {}, {}, "Q", 1, 1, 0.0, 1.0)
    quiet = {"start": 0.0, "end": 0.0, "high": 0.0699, "low": 0.0}
    assert verify.outcome(quiet, rising_start, None, 0.7, 0.10)
    assert not verify.outcome({**quiet, "high": 0.0701}, rising_start, None, 0.7, 0.10)
    high = {"start": 0.7, "end": 0.7, "high": 0.7, "low": 0.6301}
    assert verify.outcome(high, falling_start, None, 0.7, 0.10)
    assert not verify.outcome({**high, "low": 0.6299}, falling_start, None, 0.7, 0.10)


def test_wrong_start_or_missing_figures_fail():
    trial = delay_trial()
    with pytest.raises(VerifyError, match="before the edges"):
        verify.outcome({"start": 0.7, "end": 0.7, "high": 0.7, "low": 0.0}, trial, 1e-10, 0.7, 0.1)
    with pytest.raises(VerifyError, match="no 'low' figure"):
        verify.outcome({"start": 0.0, "end": 0.7, "high": 0.7}, trial, 1e-10, 0.7, 0.1)
    with pytest.raises(VerifyError, match="no delay"):
        verify.outcome({"start": 0.0, "end": 0.7, "high": 0.7, "low": 0.0}, trial, 1e-10, 0.7, 0.1)


@pytest.mark.parametrize("inside, outside, verdict", [
    (True, False, "holds"),
    (False, False, "miss: fails inside"),
    (True, True, "miss: passes outside"),
    (False, True, "miss: fails inside and passes outside"),
])
def test_verdict(inside, outside, verdict):
    assert verify.verdict(inside, outside) == verdict


# ---------------------------------------------------------------------------
# the library before the start state was clocked in
# ---------------------------------------------------------------------------
def test_review_points_refute_the_library_written_before_clocking_in(tmp_path):
    points = verify.read_points(CASES / "direct_runs.txt")
    results = verify.direct_runs(BEFORE, points, root=tmp_path, workers=8)
    text, misses = verify.report(results)
    assert [result.verdict for result in results] == ["miss: fails inside"] * 6, text
    assert len(misses) == 6
