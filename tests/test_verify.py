# ---------------------------------------------------------------------------
# test_verify.py : direct runs of written constraint values
# ---------------------------------------------------------------------------
import json
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from olarcfinder.liberty import libfile
from olarcfinder.discover import netlist
from olarcfinder.check import verify, verify_points, verify_setters, verify_stimulus
from olarcfinder.check.verify_points import VerifyError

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
    points = verify_points.read_points(write(tmp_path, "# comment\nDFFHQNx1 D setup_rising rise - 10 20\n"
                                                       "DFFASRHQNx1 D hold_rising fall SETN&RESETN 40 5.5  # sides\n"
                                                       "DFFHQNx1 CLK min_pulse_width fall - 30 - D=1\n"))
    assert [(p.cell, p.pin, p.when, p.constrained, p.related, p.levels) for p in points] == \
        [("DFFHQNx1", "D", "", 10.0, 20.0, {}), ("DFFASRHQNx1", "D", "SETN * RESETN", 40.0, 5.5, {}),
         ("DFFHQNx1", "CLK", "", 30.0, None, {"D": 1})]


@pytest.mark.parametrize("text, message", [
    ("DFFHQNx1 D setup_rising rise - 10\n", "found 6 fields"),
    ("DFFHQNx1 D non_seq_setup_rising rise - 10 10\n", "has no direct run"),
    ("DFFHQNx1 D setup_rising both - 10 10\n", "rise or fall"),
    ("DFFHQNx1 D setup_rising rise - ten 10\n", "must be numbers"),
    ("DFFHQNx1 D setup_rising rise - 0 10\n", "must be positive"),
    ("DFFHQNx1 D setup_rising rise - 10 -\n", "one slew"),
    ("DFFHQNx1 CLK min_pulse_width rise - 10 10\n", "one slew"),
    ("DFFHQNx1 CLK min_pulse_width rise - 10 - D:1\n", "side levels"),
    ("DFFHQNx1 CLK min_pulse_width rise - 10 - D=2\n", "side levels"),
    ("# only a comment\n", "no points"),
])
def test_garbled_point_lists_fail(tmp_path, text, message):
    with pytest.raises(VerifyError, match=message):
        verify_points.read_points(write(tmp_path, text))


def test_missing_point_list_fails(tmp_path):
    with pytest.raises(VerifyError, match="cannot read the point list"):
        verify_points.read_points(tmp_path / "absent.txt")


# ---------------------------------------------------------------------------
# table lookup
# ---------------------------------------------------------------------------
FIRST = [5.0, 10.0, 20.0]
SECOND = [1.0, 3.0, 7.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 11.0],
          [6.0, 13.0, 29.0]]


def test_interpolation_on_and_off_the_grid():
    assert verify_points.interpolate(FIRST, SECOND, VALUES, 10.0, 3.0) == 7.0
    assert verify_points.interpolate(FIRST, SECOND, VALUES, 20.0, 7.0) == 29.0

    # off the grid in both axes, first interval: u = 0.4, v = 0.25 by hand
    hand = 0.6 * 0.75 * 1 + 0.4 * 0.75 * 3 + 0.6 * 0.25 * 2 + 0.4 * 0.25 * 7
    assert verify_points.interpolate(FIRST, SECOND, VALUES, 7.0, 1.5) == pytest.approx(hand)

    # last interval of both axes: u = 0.5, v = 0.75
    hand = 0.5 * 0.25 * 7 + 0.5 * 0.25 * 13 + 0.5 * 0.75 * 11 + 0.5 * 0.75 * 29
    assert verify_points.interpolate(FIRST, SECOND, VALUES, 15.0, 6.0) == pytest.approx(hand)

    # the axes are not swapped: a table that differs only along index_1
    assert verify_points.interpolate(FIRST, SECOND, VALUES, 20.0, 1.0) == 6.0
    assert verify_points.interpolate(FIRST, SECOND, VALUES, 5.0, 7.0) == 4.0


@pytest.mark.parametrize("first, second, message", [
    (4.9, 3.0, "outside index_1"),
    (20.1, 3.0, "outside index_1"),
    (10.0, 0.9, "outside index_2"),
    (10.0, 7.1, "outside index_2"),
])
def test_interpolation_refuses_points_outside_the_grid(first, second, message):
    with pytest.raises(VerifyError, match=message):
        verify_points.interpolate(FIRST, SECOND, VALUES, first, second)


def test_line_interpolation_off_the_grid_and_in_the_last_interval():
    index, values = [5.0, 10.0, 20.0, 40.0], [2.0, 3.0, 7.0, 19.0]
    assert verify_points.interpolate_line(index, values, 10.0) == 3.0
    assert verify_points.interpolate_line(index, values, 7.5) == pytest.approx(2.5)
    # last interval: a quarter of the way from 20 to 40
    assert verify_points.interpolate_line(index, values, 25.0) == pytest.approx(10.0)
    assert verify_points.interpolate_line(index, values, 40.0) == 19.0
    for outside in (4.9, 40.1):
        with pytest.raises(VerifyError, match="outside index_1"):
            verify_points.interpolate_line(index, values, outside)


def test_interpolation_refuses_an_unordered_index():
    with pytest.raises(VerifyError, match="must rise"):
        verify_points.interpolate([5.0, 5.0, 20.0], SECOND, VALUES, 10.0, 3.0)


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------
def flop():
    cell = netlist.read_cell("DFFHQNx1")
    group = libfile.read_cells(BEFORE, [cell.name])[cell.name]
    return cell, group, verify_points.storage_of(group)


def point(cell, pin, timing_type, table, constrained, related, when="", levels=None):
    return verify_points.Point(cell, pin, timing_type, table, when, constrained, related, "test", levels or {})


def centres(trial, pin):
    return [centre for centre, _ in trial.edges[pin]]


def test_offset_is_between_the_half_swing_points_with_the_data_edge_on_the_right_side():
    _, _, storage = flop()
    before = verify_stimulus.trial(storage, point("DFFHQNx1", "D", "setup_rising", "fall", 320, 160), "CLK", 10.0,
                                   {}, 0.7)
    after = verify_stimulus.trial(storage, point("DFFHQNx1", "D", "hold_rising", "fall", 320, 160), "CLK", 10.0,
                                  {}, 0.7)
    assert centres(before, "CLK")[-1] - centres(before, "D")[-1] == pytest.approx(10 * PS)
    assert centres(after, "D")[-1] - centres(after, "CLK")[-1] == pytest.approx(10 * PS)
    assert [slew for _, slew in before.edges["CLK"]] == [160 * PS] * 3
    assert [slew for _, slew in before.edges["D"]] == [320 * PS]


def test_state_is_clocked_in_before_the_measured_edges():
    _, _, storage = flop()
    # setup, D falling: D stays high through the clock-in cycle and QN = !D starts low
    setup = verify_stimulus.trial(storage, point("DFFHQNx1", "D", "setup_rising", "fall", 20, 20), "CLK", 0.0, {}, 0.7)
    assert setup.starts == {"CLK": 0, "D": 1}
    assert len(setup.edges["D"]) == 1
    assert (setup.start_level, setup.final_level) == (0, 1)
    assert setup.delay_from == ("CLK", "rise")

    # hold, D falling: a low D is clocked in, then D rises before the measured edge
    hold = verify_stimulus.trial(storage, point("DFFHQNx1", "D", "hold_rising", "fall", 20, 20), "CLK", 0.0, {}, 0.7)
    assert hold.starts == {"CLK": 0, "D": 0}
    first, second, measured = centres(hold, "CLK")
    move, _ = centres(hold, "D")
    assert first < second < move < measured
    assert (hold.start_level, hold.final_level) == (1, 0)
    assert hold.check < min(measured, centres(hold, "D")[-1]) - 10 * PS


def test_latch_setup_opens_and_measures_from_data():
    cell = netlist.read_cell("DHLx1")
    group = libfile.read_cells(BEFORE, [cell.name])[cell.name]
    storage = verify_points.storage_of(group)
    trial = verify_stimulus.trial(storage, point("DHLx1", "D", "setup_falling", "rise", 20, 20), "CLK", 5.0, {}, 0.7)
    assert trial.starts == {"CLK": 1, "D": 0}
    assert trial.delay_from == ("D", "rise")
    assert (trial.start_level, trial.final_level) == (0, 1)
    hold = verify_stimulus.trial(storage, point("DHLx1", "D", "hold_falling", "rise", 20, 20), "CLK", 5.0, {}, 0.7)
    assert hold.delay_from == () and (hold.start_level, hold.final_level) == (0, 0)


def test_wrong_clock_edge_is_refused():
    _, _, storage = flop()
    with pytest.raises(VerifyError, match="clocked on rise edges"):
        verify_stimulus.trial(storage, point("DFFHQNx1", "D", "setup_falling", "rise", 20, 20), "CLK", 0.0, {}, 0.7)


def test_deck_carries_the_load_and_the_ramps():
    cell, _, storage = flop()
    trial = verify_stimulus.trial(storage, point("DFFHQNx1", "D", "setup_rising", "rise", 20, 40), "CLK", 3.0, {}, 0.7)
    from olarcfinder.discover import kit
    text = verify_stimulus.deck_text(trial, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
    assert "cload QN 0 1.440000e-15" in text
    clock = re.search(r"vclk CLK 0 pwl\((.*)\)", text).group(1).split()
    times = [float(t) for t in clock[0::2]]
    # each ramp lasts slew / 0.8
    assert times[2] - times[1] == pytest.approx(40 * PS / 0.8)
    assert "@" not in text


def pwl_points(text):
    words = re.search(r"pwl\((.*)\)", text).group(1).split()
    return [(float(t), float(v)) for t, v in zip(words[0::2], words[1::2])]


def test_runt_pulse_is_a_triangle_peaking_where_the_ramps_cross():
    # 40 ps slew is a 50 ps ramp; a 20 ps pulse peaks at (20 + 50) / 100 of the swing, 10 ps after its first centre
    shape = pwl_points(verify_stimulus.pwl("CLK", 0, [(500 * PS, 40 * PS), (520 * PS, 40 * PS)], 0.7))
    assert shape[1:] == [pytest.approx((475 * PS, 0.0)), pytest.approx((510 * PS, 0.7 * 0.7)),
                         pytest.approx((545 * PS, 0.0))]

    # a full pulse keeps both ramps, and a low pulse mirrors the high one
    full = pwl_points(verify_stimulus.pwl("CLK", 1, [(500 * PS, 40 * PS), (600 * PS, 40 * PS)], 0.7))
    assert [v for _, v in full] == [0.7, 0.7, 0.0, 0.0, 0.7]
    low = pwl_points(verify_stimulus.pwl("CLK", 1, [(500 * PS, 40 * PS), (520 * PS, 40 * PS)], 0.7))
    assert low[2] == pytest.approx((510 * PS, 0.7 * 0.3))

    # a pulse a whole ramp narrower than zero never leaves the rail, and is left out
    flat = pwl_points(verify_stimulus.pwl("CLK", 0, [(500 * PS, 40 * PS), (449 * PS, 40 * PS)], 0.7))
    assert {v for _, v in flat} == {0.0}
    just = pwl_points(verify_stimulus.pwl("CLK", 0, [(500 * PS, 40 * PS), (451 * PS, 40 * PS)], 0.7))
    assert max(v for _, v in just) == pytest.approx(0.7 * 0.01)


def test_flop_pulse_stores_the_other_value_first():
    _, _, storage = flop()
    # a low pulse of CLK with D high: QN = !D, so the pulse leaves QN low and the cycle must store QN high
    pulse = verify_stimulus.trial(storage, point("DFFHQNx1", "CLK", "min_pulse_width", "fall", 30, None), "CLK", 40.0,
                                  {"D": 1}, 0.7)
    assert pulse.starts == {"CLK": 0, "D": 0}
    assert (pulse.start_level, pulse.final_level) == (1, 0)
    assert pulse.delay_from == ("CLK", "rise")
    *_, opening, closing = centres(pulse, "CLK")
    assert closing - opening == pytest.approx(40 * PS)
    # the clock rises to its start level before D moves to the pulse's level
    assert centres(pulse, "CLK")[2] < centres(pulse, "D")[0] < opening


def kit_flop_with_set_and_reset():
    from olarcfinder.discover import kit
    name = "DFFASRHQNx1_ASAP7_75t_R"
    return libfile.read_cells(kit.corner("tt").kit_lib, [name])[name]


def kit_clock_gate():
    from olarcfinder.discover import kit
    name = "ICGx1_ASAP7_75t_R"
    return libfile.read_cells(kit.corner("tt").kit_lib, [name])[name]


def test_recovery_starts_forced_and_removal_must_not_move():
    storage = verify_points.storage_of(kit_flop_with_set_and_reset())
    assert storage.forcing == {"SETN": (0, 0), "RESETN": (0, 1)}
    sides = {"RESETN": 1, "D": 0}
    recovery = verify_stimulus.trial(storage, point("DFFASRHQNx1", "SETN", "recovery_rising", "rise", 30, 70),
                                     "CLK", 5.0, sides, 0.7)
    # SETN low forces QN low from power-up, and the capture of D = 0 then lifts QN
    assert recovery.starts == {"SETN": 0, "RESETN": 1, "D": 0, "CLK": 0}
    assert (recovery.start_level, recovery.final_level) == (0, 1)
    assert recovery.delay_from == ("CLK", "rise")
    assert centres(recovery, "CLK")[-1] - centres(recovery, "SETN")[-1] == pytest.approx(5 * PS)

    removal = verify_stimulus.trial(storage, point("DFFASRHQNx1", "SETN", "removal_rising", "rise", 30, 70),
                                    "CLK", 5.0, sides, 0.7)
    assert removal.delay_from == () and (removal.start_level, removal.final_level) == (0, 0)
    assert centres(removal, "SETN")[-1] - centres(removal, "CLK")[-1] == pytest.approx(5 * PS)

    with pytest.raises(VerifyError, match="not released by a fall edge"):
        verify_stimulus.trial(storage, point("DFFASRHQNx1", "SETN", "recovery_rising", "fall", 30, 70), "CLK", 5.0,
                              sides, 0.7)
    with pytest.raises(VerifyError, match="end alike in either order"):
        verify_stimulus.trial(storage, point("DFFASRHQNx1", "SETN", "recovery_rising", "rise", 30, 70), "CLK", 5.0,
                              {"RESETN": 1, "D": 1}, 0.7)


def test_asynchronous_pulse_asserts_its_pin():
    storage = verify_points.storage_of(kit_flop_with_set_and_reset())
    pulse = verify_stimulus.trial(storage, point("DFFASRHQNx1", "RESETN", "min_pulse_width", "fall", 30, None),
                                  "CLK", 25.0, {"SETN": 1, "D": 0, "CLK": 0}, 0.7)
    # RESETN low presets IQN, so QN must start low and end high, following the falling edge
    assert (pulse.start_level, pulse.final_level) == (0, 1)
    assert pulse.delay_from == ("RESETN", "fall")
    with pytest.raises(VerifyError, match="does not assert it"):
        verify_stimulus.trial(storage, point("DFFASRHQNx1", "RESETN", "min_pulse_width", "rise", 30, None), "CLK", 25.0,
                              {"SETN": 1, "D": 0, "CLK": 0}, 0.7)


def test_clock_gate_is_read_from_its_statetable():
    storage = verify_points.storage_of(kit_clock_gate())
    assert (storage.kind, storage.clock, storage.active, storage.output) == ("gate", "CLK", 0, "GCLK")
    enable = verify_stimulus.trial(storage, point("ICGx1", "ENA", "setup_rising", "rise", 30, 70), "CLK", 5.0,
                                   {"SE": 0}, 0.7)
    assert (enable.start_level, enable.final_level, enable.delay_from) == (0, 1, ("CLK", "rise"))
    disable = verify_stimulus.trial(storage, point("ICGx1", "ENA", "setup_rising", "fall", 30, 70), "CLK", 5.0,
                                    {"SE": 0}, 0.7)
    assert (disable.start_level, disable.final_level, disable.delay_from) == (0, 0, ())
    # with SE high the gate passes the clock whatever ENA does
    with pytest.raises(VerifyError, match="end alike in either order"):
        verify_stimulus.trial(storage, point("ICGx1", "ENA", "setup_rising", "rise", 30, 70), "CLK", 5.0,
                              {"SE": 1}, 0.7)
    pulse = verify_stimulus.trial(storage, point("ICGx1", "CLK", "min_pulse_width", "fall", 30, None), "CLK", 40.0,
                                  {"ENA": 1, "SE": 0}, 0.7)
    assert (pulse.start_level, pulse.final_level, pulse.delay_from) == (0, 1, ("CLK", "rise"))


def test_garbled_statetable_fails(tmp_path):
    from olarcfinder.discover import kit
    text = kit.corner("tt").kit_lib.read_text()
    start = text.index("  cell (ICGx1_ASAP7_75t_R)")
    end = text.index("\n  cell (", start + 10)
    cell = text[start:end].replace("H - - : - : N", "H - - : - : Q", 1)
    header = text[:text.index("  cell (")]
    path = tmp_path / "gate.lib"
    path.write_text(header + cell + "\n}\n")
    group = libfile.read_cells(path, ["ICGx1_ASAP7_75t_R"])["ICGx1_ASAP7_75t_R"]
    with pytest.raises(VerifyError, match="statetable row 5"):
        verify_points.storage_of(group)


def test_side_pins_are_held_off_by_their_own_expressions():
    # RESETN's name holds SETN, which must not take SETN for a pin of the clear expression
    storage = verify_points.storage_of(kit_flop_with_set_and_reset())
    assert storage.off_levels == {"SETN": 1, "RESETN": 1}


def test_when_is_matched_as_a_function():
    group = kit_flop_with_set_and_reset()
    here = point("DFFASRHQNx1", "D", "setup_rising", "rise", 5, 5, "SETN * RESETN")
    table = next(timing for pin in group.children("pin") if pin.arguments == ["D"]
                 for timing in pin.children("timing")
                 if timing.attribute("timing_type") == "setup_rising" and timing.has("when"))
    first = table.children("rise_constraint")[0].numbers("values")[0]
    assert verify_points.constraint_value(group, here) == (pytest.approx(first), "CLK")
    with pytest.raises(VerifyError, match="found 0"):
        verify_points.constraint_value(group, point("DFFASRHQNx1", "D", "setup_rising", "rise", 5, 5, "!SETN"))


def test_latch_hold_deck_measures_no_delay():
    from olarcfinder.discover import kit
    cell = netlist.read_cell("DHLx1")
    storage = verify_points.storage_of(libfile.read_cells(BEFORE, [cell.name])[cell.name])
    for table in ("rise", "fall"):
        trial = verify_stimulus.trial(storage, point("DHLx1", "D", "hold_falling", table, 40, 40), "CLK", 5.0, {}, 0.7)
        text = verify_stimulus.deck_text(trial, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
        assert "meas tran dly" not in text and "vhigh max" in text


def test_free_side_pin_takes_both_levels():
    storage = verify_points.storage_of(kit_flop_with_set_and_reset())
    cell = netlist.read_cell("DFFASRHQNx1")
    choices = verify.side_levels(storage, cell, point("DFFASRHQNx1", "CLK", "min_pulse_width", "rise", 20, None))
    assert choices == [{"SETN": 1, "RESETN": 1, "D": 0}, {"SETN": 1, "RESETN": 1, "D": 1}]
    with pytest.raises(VerifyError, match="E is not an input"):
        verify.side_levels(storage, cell, point("DFFASRHQNx1", "CLK", "min_pulse_width", "rise", 20, None,
                                                levels={"D": 1, "E": 0}))
    levels = verify.side_levels(storage, cell, point("DFFASRHQNx1", "SETN", "min_pulse_width", "fall", 20, None,
                                                     "!CLK * D"))
    assert levels == [{"RESETN": 1, "CLK": 0, "D": 1}]


# ---------------------------------------------------------------------------
# judgement
# ---------------------------------------------------------------------------
def delay_trial(start=0, final=1):
    return verify_stimulus.Trial("t", {}, {}, "QN", start, final, 0.0, 1.0, delay_from=("CLK", "rise"))


def test_pushout_limit_is_inclusive_and_just_past_it_fails():
    trial = delay_trial()
    passed = {"start": 0.0, "end": 0.7, "high": 0.7, "low": 0.0, "delay": 110e-12}
    assert verify.outcome(passed, trial, 100e-12, 0.7, 0.10)
    assert not verify.outcome({**passed, "delay": 110.01e-12}, trial, 100e-12, 0.7, 0.10)
    assert not verify.outcome({**passed, "end": 0.62}, trial, 100e-12, 0.7, 0.10)


def test_excursion_limit_in_both_senses():
    rising_start = verify_stimulus.Trial("t", {}, {}, "Q", 0, 0, 0.0, 1.0)
    falling_start = verify_stimulus.Trial("t", {}, {}, "Q", 1, 1, 0.0, 1.0)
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
    points = verify_points.read_points(CASES / "review_points.txt")
    results = verify.direct_runs(BEFORE, points, root=tmp_path, loads=[0.72, 1.44], workers=8)
    text, misses = verify.report(results)
    assert [result.verdict for result in results] == ["miss: fails inside"] * 6, text
    assert len(misses) == 6


@pytest.mark.parametrize("runs, setting, verdict", [
    ({(0.72, "D=0"): (None, True, False), (1.44, "D=0"): (None, True, True)}, [(0.72, "D=0")], "holds"),
    ({(0.72, "D=0"): (None, True, True), (1.44, "D=0"): (None, True, False)}, [(1.44, "D=0")], "holds"),
    ({(1.44, "D=0"): (None, True, True), (1.44, "D=1"): (None, True, False)}, [(1.44, "D=1")], "holds"),
    ({(0.72, "D=0"): (None, True, True), (1.44, "D=0"): (None, True, False)}, [(0.72, "D=0")],
     "miss: passes outside"),
    ({(0.72, "D=0"): (None, True, True), (1.44, "D=0"): (None, True, True)}, [(0.72, "D=0")], "miss: passes outside"),
    ({(0.72, "D=0"): (None, False, False), (1.44, "D=0"): (None, True, False)}, [(1.44, "D=0")],
     "miss: fails inside"),
    ({(0.72, "D=0"): (None, True, False), (0.72, "D=1"): (None, False, False)}, [(0.72, "D=0")],
     "miss: fails inside"),
    ({(0.72, "D=0"): (None, True, False)}, None, "miss: no report names the load and side state that set the value"),
    ({(0.72, "D=0"): (None, False, True)}, None, "miss: fails inside"),
])
def test_written_worst_passes_inside_everywhere_and_fails_outside_where_it_was_set(runs, setting, verdict):
    result = verify.Result(point("DFFHQNx1", "D", "setup_rising", "rise", 20, 20), 3.0, runs, setting)
    assert result.verdict == verdict


LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def runs_for(bounds, written, margin=2.0):
    """Runs at each load of a bench whose bound there is bounds[load]; a run passes at or above it."""
    return {(load, "no side pins"): (None, written + margin >= bound, written - margin >= bound)
            for load, bound in bounds.items()}


@pytest.mark.parametrize("order", [LOADS, list(reversed(LOADS))])
def test_bound_that_falls_with_load_is_set_and_judged_at_the_lightest(order):
    # hold of DFFHQNx1 with D falling at 320 and 160 ps: 25.5 ps at 0.72 fF, 22.2 ps at 5.76 fF
    falling = dict(zip(LOADS, [25.5, 24.8, 23.6, 22.2, 21.0, 20.1, 19.5]))
    bounds = {load: falling[load] for load in order}
    written = max(bounds.values())
    set_at = [(0.72, "no side pins")]
    assert verify.Result(None, written, runs_for(bounds, written), set_at).verdict == "holds"

    # 2 ps outside the written value still passes at the heavier loads, where the bound is lower
    assert [key for key, run in runs_for(bounds, written).items() if run[2]] != []

    # named at the wrong load, the outside run passes there
    wrong = [(46.08, "no side pins")]
    assert verify.Result(None, written, runs_for(bounds, written), wrong).verdict == "miss: passes outside"


@pytest.mark.parametrize("order", [LOADS, list(reversed(LOADS))])
def test_bound_that_peaks_between_loads_is_judged_where_it_peaks(order):
    # high clock pulse of DFFHQNx1 when D at 30 ps peaks at 11.52 fF (load study)
    peaking = dict(zip(LOADS, [39.1, 40.0, 44.6, 49.9, 50.9, 45.4, 38.5]))
    bounds = {load: peaking[load] for load in order}
    assert verify.Result(None, 50.9, runs_for(bounds, 50.9), [(11.52, "no side pins")]).verdict == "holds"

    # a value written from the lightest and heaviest loads alone fails inside at the peak
    light_and_heavy = max(bounds[0.72], bounds[46.08])
    result = verify.Result(None, light_and_heavy, runs_for(bounds, light_and_heavy), [(46.08, "no side pins")])
    assert result.verdict == "miss: fails inside"


@pytest.mark.parametrize("text", ["0.72,x", "0,1.44", "-1"])
def test_garbled_loads_fail(text):
    with pytest.raises(VerifyError, match="--load"):
        verify._loads(text)


# ---------------------------------------------------------------------------
# a time step that collapses at the stop time
# ---------------------------------------------------------------------------
DECK_LINE = "tran 0.1p 2719p 0 1.000000e-12 uic\n"


def collapsing(stops, message_time=None):
    def run(deck, folder, files=None, cache_dir=None, osdi=None):
        stop = re.search(r"^tran \S+ (\S+)p ", deck, re.M).group(1)
        stops.append(stop)
        if len(stops) <= 2:
            at = message_time or float(stop) * 1e-12
            raise verify.runner.RunError(f"ngspice error at x: doAnalyses: TRAN:  Timestep too small; "
                                         f"time = {at:.4g}, timestep = 1.25e-24")
        return "ran"
    return run


def test_collapse_at_the_stop_time_runs_again_later(monkeypatch):
    stops = []
    monkeypatch.setattr(verify.runner, "run", collapsing(stops))
    assert verify._run(DECK_LINE, "folder", "", "cache", "osdi") == "ran"
    assert stops == ["2719", "2719.5", "2720"]


@pytest.mark.parametrize("at", [2.5e-9, 2719e-12 * 0.9988])
def test_collapse_before_the_stop_time_fails(monkeypatch, at):
    stops = []
    monkeypatch.setattr(verify.runner, "run", collapsing(stops, message_time=at))
    with pytest.raises(verify.runner.RunError, match="Timestep too small"):
        verify._run(DECK_LINE, "folder", "", "cache", "osdi")
    assert stops == ["2719"]


def test_collapse_past_the_retries_fails(monkeypatch):
    stops = []

    def always(deck, folder, files=None, cache_dir=None, osdi=None):
        stop = re.search(r"^tran \S+ (\S+)p ", deck, re.M).group(1)
        stops.append(stop)
        raise verify.runner.RunError(f"Timestep too small; time = {float(stop) * 1e-12:.4g}")
    monkeypatch.setattr(verify.runner, "run", always)
    with pytest.raises(verify.runner.RunError):
        verify._run(DECK_LINE, "folder", "", "cache", "osdi")
    assert len(stops) == verify.RETRIES + 1


def test_held_removal_starts_at_the_operating_point_with_no_cycle():
    from olarcfinder.discover import kit
    storage = verify_points.storage_of(kit_flop_with_set_and_reset())
    cell = netlist.read_cell("DFFASRHQNx1")
    removal = point("DFFASRHQNx1", "RESETN", "removal_rising", "rise", 20, 40)
    held = verify_stimulus.trial(storage, removal, "CLK", 30.0, {"SETN": 1, "D": 1}, 0.7, held=True)
    assert held.starts == {"SETN": 1, "D": 1, "RESETN": 0, "CLK": 0}
    assert len(held.edges["CLK"]) == 1 and len(held.edges["RESETN"]) == 1
    assert (held.start_level, held.final_level, held.delay_from) == (1, 1, ())
    text = verify_stimulus.deck_text(held, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
    assert re.search(r"^tran 0.1p \S+ 0 \S+ *$", text, re.M)
    clocked = verify_stimulus.trial(storage, removal, "CLK", 30.0, {"SETN": 1, "D": 1}, 0.7)
    assert " uic" in verify_stimulus.deck_text(clocked, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
    with pytest.raises(VerifyError, match="only recovery and removal"):
        verify_stimulus.trial(storage, point("DFFASRHQNx1", "D", "setup_rising", "rise", 20, 40), "CLK", 30.0,
                              {"SETN": 1, "RESETN": 1}, 0.7, held=True)


# ---------------------------------------------------------------------------
# loads
# ---------------------------------------------------------------------------
def test_window_grows_with_the_load():
    from olarcfinder.discover import kit
    library = kit.corner("tt").kit_lib
    light, heavy = verify.benches_for(library, point("DFFHQNx1", "D", "setup_rising", "rise", 30, 70), "tt",
                                      "build", [0.72, 46.08])
    light_trial, heavy_trial = (bench.deck(5.0)[0] for bench in (light, heavy))

    # 150 ps before the measured edges up to 10 fF, then 15 ps a fF; the window 15 ps a fF throughout
    wait = 46.08 * verify.SETTLE_PER_FF - verify_stimulus.HOLD_OPEN
    assert heavy_trial.check - light_trial.check == pytest.approx(wait)
    assert heavy_trial.end - light_trial.end == pytest.approx(wait + (46.08 - 0.72) * verify.SETTLE_PER_FF)
    assert light.deck(5.0)[0].check == verify_stimulus.trial(light.storage, light.point, light.clock, 5.0, light.sides,
                                                             light.vdd).check
    assert light.choice == "at 0.72 fF with no side pins" and heavy.choice == "at 46.08 fF with no side pins"


# ---------------------------------------------------------------------------
# the load and side state that set a value, from the characterisation report
# ---------------------------------------------------------------------------
AXES = ([5.0, 10.0, 20.0], [5.0, 10.0, 40.0])


def setter_entry(load, start="clocked", when=""):
    return {"load": load, "start": start, "when": when}


def report_with(set_by, by_load, when="", timing_type="setup_rising"):
    setters = []
    for row in set_by:
        for entry in row:
            if entry not in setters:
                setters.append(entry)
    indices = [[setters.index(entry) for entry in row] for row in set_by]
    table = {"pushout": [[0.0] * 3] * 3, "set_by": indices, "setters": setters, "by_load": by_load}
    return {"cell": "DFFHQNx1_ASAP7_75t_R", "arcs": [
        {"arc": "CLK->D x", "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "when": when,
         "tables": {"rise": table}},
        {"arc": "CLK->D internal", "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "when": when,
         "internal": True, "tables": {}}]}


def grid_of(rows):
    return [[setter_entry(load) for load in row] for row in rows]


def test_setters_are_those_of_the_grid_points_around_the_point():
    set_by = grid_of([[0.72, 1.44, 2.88], [5.76, 11.52, 23.04], [46.08, 0.72, 1.44]])
    table = report_with(set_by, {})["arcs"][0]["tables"]["rise"]
    on_grid = point("DFFHQNx1", "D", "setup_rising", "rise", 10, 10)
    assert [s.load for s in verify_setters.setters(table, "t", verify_points.grid_points(AXES, on_grid))] == [11.52]
    off_both = point("DFFHQNx1", "D", "setup_rising", "rise", 7, 7)
    assert [s.load for s in verify_setters.setters(table, "t", verify_points.grid_points(AXES, off_both))] == \
        [0.72, 1.44, 5.76, 11.52]
    last = point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)
    assert [s.load for s in verify_setters.setters(table, "t", verify_points.grid_points(AXES, last))] == \
        [11.52, 23.04, 0.72, 1.44]


def every_load(grids, default=None, size=3):
    """A by_load table keyed as the report writes it, with `default` at every load not given."""
    blank = [[default] * size] * size
    return {f"{load:g}": grids.get(load, blank) for load in LOADS}


def grids_of(by_load, here=None):
    table = report_with(grid_of([[0.72] * 3] * 3), by_load)["arcs"][0]["tables"]["rise"]
    here = here or point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)
    return verify_setters.load_grids(table, "t", here, AXES, LOADS)


def test_searched_bound_at_each_load_is_interpolated_as_the_written_value():
    # corners all differ; 15 ps lies halfway into the last interval of index_1, 30 ps two thirds of index_2's
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 20.0]]
    here = point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)
    grids = grids_of(every_load({0.72: values, 46.08: [[v + 1 for v in row] for row in values]}), here)
    bounds = verify_setters.searched_bounds(grids, here, AXES)
    by_hand = 0.5 * (5.0 + (9.0 - 5.0) * 2 / 3) + 0.5 * (10.0 + (20.0 - 10.0) * 2 / 3)
    assert bounds[0.72] == pytest.approx(by_hand)
    assert bounds[46.08] == pytest.approx(by_hand + 1)
    assert [bounds[load] for load in LOADS[1:-1]] == [None] * 5


def test_one_checked_corner_leaves_the_load_without_a_bound_and_one_outside_the_interpolation_does_not():
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 20.0]]
    checked_corner = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, None]]
    checked_elsewhere = [[None, None, None], [None, 5.0, 9.0], [None, 10.0, 20.0]]
    here = point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)
    grids = grids_of(every_load({0.72: values, 1.44: checked_corner, 2.88: checked_elsewhere}), here)
    bounds = verify_setters.searched_bounds(grids, here, AXES)
    assert bounds[1.44] is None
    assert bounds[2.88] == pytest.approx(bounds[0.72])

    # on the grid in index_1 the row at 20 ps is not used, so its checked value does not count
    on_row = point("DFFHQNx1", "D", "setup_rising", "rise", 10, 30)
    bounds = verify_setters.searched_bounds(grids, on_row, AXES)
    assert bounds[1.44] == pytest.approx(5.0 + 4.0 * 2 / 3)


def test_margins_print_checked_where_a_load_was_only_checked():
    here = point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)
    runs = {(load, "no side pins"): (None, True, load != 0.72) for load in (0.72, 1.44)}
    result = verify.Result(here, 12.0, runs, [(0.72, "no side pins")], {0.72: 11.25, 1.44: None}, 12.0)
    assert result.margins == {0.72: pytest.approx(0.75), 1.44: None}
    text, misses = verify.report([result])
    assert "written less search bound: 0.72 fF +0.75, 1.44 fF checked" in text
    assert misses == []


@pytest.mark.parametrize("change, message", [
    (lambda grids: grids.pop("5.76"), "rise table has no grid at 5.76 fF"),
    (lambda grids: grids.update({"5.76": [[1.0] * 3] * 2}), "rise table at 5.76 fF: not a 3 by 3 grid"),
    (lambda grids: grids.update({"5.76": [[1.0] * 3, [1.0] * 3, [1.0] * 4]}), "at 5.76 fF: not a 3 by 3 grid"),
    (lambda grids: grids.update({"5.76": [1.0] * 3}), "at 5.76 fF: not a 3 by 3 grid"),
    (lambda grids: grids.update({"5.76": [[1.0] * 3, [1.0, "2", 3.0], [1.0] * 3]}),
     "at 5.76 fF: '2' is neither a bound in ps nor null"),
    (lambda grids: grids.update({"5.76": [[1.0] * 3, [1.0, True, 3.0], [1.0] * 3]}),
     "at 5.76 fF: True is neither a bound in ps nor null"),
    (lambda grids: grids.update({"5.76": [[1.0] * 3, [1.0, float("nan"), 3.0], [1.0] * 3]}),
     "at 5.76 fF: nan is neither a bound in ps nor null"),
    (lambda grids: grids.update({"3": [[1.0] * 3] * 3}), "has 3 fF, not one of the index loads"),
    (lambda grids: grids.update({"heavy": [[1.0] * 3] * 3}), "has the key 'heavy', not a load in fF"),
    (lambda grids: grids.update({"5.760": [[1.0] * 3] * 3}), "has 5.760 fF twice"),
])
def test_garbled_by_load_fails_with_the_table_name(change, message):
    by_load = every_load({}, 1.0)
    change(by_load)
    with pytest.raises(VerifyError, match=re.escape(message)) as caught:
        grids_of(by_load)
    assert str(caught.value).startswith("t: by_load of the setup_rising rise table")


def test_pulse_by_load_is_one_row_as_its_table():
    here = point("DFFHQNx1", "CLK", "min_pulse_width", "rise", 15, None)
    axes = ([5.0, 10.0, 20.0],)
    table = {"by_load": {f"{load:g}": [1.0, None, 3.0] for load in LOADS}}
    grids = verify_setters.load_grids(table, "t", here, axes, LOADS)
    assert verify_setters.searched_bounds(grids, here, axes)[0.72] is None
    table["by_load"]["0.72"] = [[1.0, 2.0, 3.0]] * 3
    with pytest.raises(VerifyError, match="min_pulse_width rise table at 0.72 fF: not a row of 3 as"):
        verify_setters.load_grids(table, "t", here, axes, LOADS)


def test_setter_matches_the_bench_of_its_load_start_and_condition():
    bench = SimpleNamespace(load=5.76, held=False, sides={"D": 1, "SETN": 1})
    assert verify_setters.Setter(5.76, False, "D * SETN").matches(bench)
    assert verify_setters.Setter(5.76, False, "").matches(bench)
    assert not verify_setters.Setter(5.76, False, "!D * SETN").matches(bench)
    assert not verify_setters.Setter(5.76, True, "D * SETN").matches(bench)
    assert not verify_setters.Setter(1.44, False, "D * SETN").matches(bench)


def test_report_table_is_matched_by_function_and_skips_internal_entries():
    report = report_with(grid_of([[0.72] * 3] * 3), {}, when="!SE * ENA")
    here = point("DFFHQNx1", "D", "setup_rising", "rise", 10, 10, "ENA * !SE")
    assert verify_setters.report_table(report, "r.json", here, "CLK") is report["arcs"][0]["tables"]["rise"]
    with pytest.raises(VerifyError, match="expected one such arc in the report, found 0"):
        verify_setters.report_table(report, "r.json", here, "SE")


def test_report_without_setters_fails():
    report = report_with(grid_of([[0.72] * 3] * 3), {})
    del report["arcs"][0]["tables"]["rise"]["set_by"]
    with pytest.raises(VerifyError, match="names no load and side state"):
        verify_setters.report_table(report, "r.json", point("DFFHQNx1", "D", "setup_rising", "rise", 10, 10), "CLK")


@pytest.mark.parametrize("setter", [{"load": 0.72}, {"load": "x", "start": "clocked", "when": ""},
                                    {"load": 0.72, "start": "late", "when": ""}])
def test_garbled_setter_fails(setter):
    table = report_with([[setter]], {})["arcs"][0]["tables"]["rise"]
    with pytest.raises(VerifyError, match="garbled set_by entry"):
        verify_setters.setters(table, "t", [(0, 0)])
    table["set_by"] = [[3]]
    with pytest.raises(VerifyError, match="garbled set_by entry"):
        verify_setters.setters(table, "t", [(0, 0)])


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the report"),
    ("{ not json", "not a JSON report"),
    ('{"arcs": []}', "names its cell"),
])
def test_missing_or_garbled_reports_fail(tmp_path, text, message):
    path = tmp_path / "cell.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(VerifyError, match=message):
        verify_setters.read_reports([path])


def test_two_reports_of_one_cell_fail(tmp_path):
    first, second = tmp_path / "a.json", tmp_path / "b.json"
    for path in (first, second):
        path.write_text('{"cell": "DFFHQNx1_ASAP7_75t_R", "arcs": []}')
    with pytest.raises(VerifyError, match="a second report"):
        verify_setters.read_reports([first, second])


# ---------------------------------------------------------------------------
# a point whose surrounding grid values were set at different loads
# ---------------------------------------------------------------------------
# Between 10 and 20 ps of index_1 and 10 and 40 ps of index_2 at 15/30 ps the corner weights are
# 1/6 at (1, 1) and (2, 1) and 1/3 at (1, 2) and (2, 2). The written corners are 40 and 50 ps, set at
# 0.72 fF where 40 and at 11.52 fF where 50, so the written value at the point is 45 ps.
WRITTEN = [[0.0, 0.0, 0.0], [0.0, 40.0, 50.0], [0.0, 50.0, 40.0]]
SET_BY = [[0.72, 0.72, 0.72], [0.72, 0.72, 11.52], [0.72, 11.52, 0.72]]
BETWEEN = point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)


def upper(light, heavy):
    """Upper bounds at the setter loads of WRITTEN from the grids of 0.72 and 11.52 fF."""
    grids = grids_of(every_load({0.72: light, 11.52: heavy}), BETWEEN)
    table = report_with(grid_of(SET_BY), every_load({}))["arcs"][0]["tables"]["rise"]
    setting = verify_setters.setters(table, "t", verify_points.grid_points(AXES, BETWEEN))
    assert sorted({setter.load for setter in setting}) == [0.72, 11.52]
    return verify_setters.upper_bounds(grids, WRITTEN, BETWEEN, AXES, [0.72, 11.52], "t")


@pytest.mark.parametrize("light, heavy, target, load", [
    # 40/6 + 44/6 + 44/3 + 40/3 = 42 at 0.72 fF; 36/6 + 50/6 + 50/3 + 34/3 = 42.33 at 11.52 fF
    ([[0.0] * 3, [0.0, 40.0, 44.0], [0.0, 44.0, 40.0]], [[0.0] * 3, [0.0, 36.0, 50.0], [0.0, 50.0, 34.0]],
     42.0 + 1 / 3, 11.52),
    # 40/6 + 46/6 + 46/3 + 40/3 = 43 at 0.72 fF against the same 42.33 at 11.52 fF
    ([[0.0] * 3, [0.0, 40.0, 46.0], [0.0, 46.0, 40.0]], [[0.0] * 3, [0.0, 36.0, 50.0], [0.0, 50.0, 34.0]],
     43.0, 0.72),
])
def test_outside_goes_below_the_largest_upper_bound_of_the_setter_loads(light, heavy, target, load):
    bounds = upper(light, heavy)
    assert verify.outside_target(45.0, bounds) == (pytest.approx(target), load)
    assert verify.outside_target(45.0, dict(reversed(list(bounds.items())))) == (pytest.approx(target), load)


def test_checked_values_raise_the_upper_bound_by_the_check_step_and_it_is_capped_at_the_written_value():
    # 0.72 fF only checked where 11.52 fF set the value: 40/6 + 50.1/6 + 50.1/3 + 40/3 = 45.05
    light = [[None] * 3, [None, 40.0, None], [None, None, 40.0]]
    heavy = [[None] * 3, [None, 36.0, 50.0], [None, 50.0, 34.0]]
    bounds = upper(light, heavy)
    assert bounds[0.72] == pytest.approx(45.05)
    assert verify.outside_target(45.0, bounds) == (45.0, None)

    # checked at one corner only: 40/6 + 50.1/6 + 44/3 + 40/3 = 43.02, still below the written value
    light = [[None] * 3, [None, 40.0, 44.0], [None, None, 40.0]]
    bounds = upper(light, heavy)
    assert bounds[0.72] == pytest.approx(43.0 + 0.1 / 6)
    assert verify.outside_target(45.0, bounds) == (pytest.approx(43.0 + 0.1 / 6), 0.72)


def test_setter_at_a_load_that_is_not_an_index_load_fails():
    grids = grids_of(every_load({}, 1.0), BETWEEN)
    with pytest.raises(VerifyError, match="t: a setter at 3 fF, which is not an index load"):
        verify_setters.upper_bounds(grids, WRITTEN, BETWEEN, AXES, [0.72, 3.0], "t")


def test_outside_stays_at_the_written_value_within_the_slack_and_moves_just_past_it():
    assert verify.outside_target(48.0, {0.72: 47.96, 5.76: 44.0}) == (48.0, None)
    assert verify.outside_target(48.0, {0.72: 47.94, 5.76: 44.0}) == (47.94, 0.72)
    assert verify.outside_target(48.0, {5.76: 44.0, 0.72: 47.94}) == (47.94, 0.72)
    assert verify.outside_target(48.0, {0.72: 48.3}) == (48.0, None)
    assert verify.outside_target(48.0, {}) == (48.0, None)


def test_search_bound_above_the_written_value_fails_past_the_slack():
    assert verify_setters.disagreement(48.0, {0.72: 48.04, 1.44: None}, "t") is None
    with pytest.raises(VerifyError, match="lies below the search bound 48.06 ps at 1.44 fF"):
        verify_setters.disagreement(48.0, {0.72: 47.0, 1.44: 48.06}, "t")


def test_moved_outside_run_still_holds_where_its_load_fails():
    # each load's own bound at the point is 45 ps, below the 48 ps written; the move puts the outside run at 43
    target, load = verify.outside_target(48.0, {0.72: 45.0, 11.52: 45.0})
    assert (target, load) == (45.0, 0.72)
    bounds = {0.72: 45.0, 11.52: 45.0}
    runs = {(at, "no side pins"): (None, 48.0 + 2 >= bound, target - 2 >= bound) for at, bound in bounds.items()}
    result = verify.Result(None, 48.0, runs, [(0.72, "no side pins")], bounds, target)
    assert result.verdict == "holds"


def test_setting_reads_the_written_table_and_the_report_together():
    cell, group, _ = flop()
    here = point("DFFHQNx1", "D", "setup_rising", "rise", 30, 70)
    axes, written, _ = verify_points.written_values(group, here)
    value, _ = verify_points.constraint_value(group, here)
    lower = [[number - 1.5 for number in row] for row in written]
    by_load = every_load({0.72: written, 2.88: lower}, size=7)
    content = report_with([[setter_entry(0.72)] * 7] * 7, by_load)
    places = [SimpleNamespace(clock="CLK", written=value)]
    grid = verify_points.header_axes(libfile.read_header(BEFORE), here)
    setting, searched, upper = verify._setting(("r.json", content), here, group, places, LOADS, grid)
    assert [setter.load for setter in setting] == [0.72]
    assert searched[0.72] == pytest.approx(value) and searched[2.88] == pytest.approx(value - 1.5)
    assert [searched[load] for load in LOADS if load not in (0.72, 2.88)] == [None] * 5
    assert upper == {0.72: pytest.approx(value)}
    assert verify.outside_target(value, upper) == (value, None)

    del by_load["46.08"]
    with pytest.raises(VerifyError, match="r.json: .* by_load of the setup_rising rise table has no grid at 46.08 fF"):
        verify._setting(("r.json", content), here, group, places, LOADS, grid)


def test_runs_that_set_a_moved_outside_value_are_those_at_its_load():
    setting = [verify_setters.Setter(0.72, False, "D"), verify_setters.Setter(11.52, False, "!D")]
    light_d = SimpleNamespace(load=0.72, held=False, sides={"D": 1})
    light_nd = SimpleNamespace(load=0.72, held=False, sides={"D": 0})
    heavy_nd = SimpleNamespace(load=11.52, held=False, sides={"D": 0})
    middle = SimpleNamespace(load=5.76, held=False, sides={"D": 0})
    assert [verify.sets(place, setting) for place in (light_d, light_nd, heavy_nd, middle)] == \
        [True, False, True, False]
    assert [verify.sets(place, setting, 0.72) for place in (light_d, light_nd, heavy_nd, middle)] == \
        [True, False, False, False]
    # a load that no setter names takes every run there
    assert [verify.sets(place, setting, 5.76) for place in (light_d, heavy_nd, middle)] == [False, False, True]


# ---------------------------------------------------------------------------
# tables whose own index gained values off the kit's grid
# ---------------------------------------------------------------------------
# The setup table gained 226.27 ps on index_1 (8 by 7), the hold table 28.28 ps on index_2 (7 by 8)
# and the pulse width table 226.27 ps (8 slews). Their kit-named templates keep the 7 point grid.
HAND      = CASES / "index_points.lib"
HAND_CELL = "DFFHQNx1_ASAP7_75t_R"
KIT_GRID  = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
ADDED_1   = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 226.27, 320.0]
ADDED_2   = [5.0, 10.0, 20.0, 28.28, 40.0, 80.0, 160.0, 320.0]


def hand_flop():
    return libfile.read_cells(HAND, [HAND_CELL])[HAND_CELL]


def hand_setup(constrained, related):
    return point("DFFHQNx1", "D", "setup_rising", "rise", constrained, related)


def hand_pulse(slew):
    return point("DFFHQNx1", "CLK", "min_pulse_width", "rise", slew, None, "D")


def test_hand_tables_differ_from_their_templates_in_values_and_size():
    group, header = hand_flop(), libfile.read_header(HAND)
    assert verify_points.header_axes(header, hand_setup(250, 200)) == (KIT_GRID, KIT_GRID)
    assert verify_points.table_axes(group, hand_setup(250, 200)) == (ADDED_1, KIT_GRID)
    assert verify_points.table_axes(group, point("DFFHQNx1", "D", "hold_rising", "rise", 30, 35)) == \
        (KIT_GRID, ADDED_2)
    assert verify_points.table_axes(group, hand_pulse(250)) == (ADDED_1,)


def test_written_value_in_the_last_interval_of_an_index_that_gained_a_value():
    # 250 ps lies 23.73 ps into the last interval of index_1, 226.27 to 320 ps, and 200 ps a
    # quarter into 160 to 320 ps of index_2; the corners are 13.6 and 5.8 at 226.27 ps, 18.3
    # and 9.7 at 320 ps, so the value is 11.65 + 4.5 u = 12.7893 ps
    u = 23.73 / 93.73
    hand = (1 - u) * (0.75 * 13.6 + 0.25 * 5.8) + u * (0.75 * 18.3 + 0.25 * 9.7)
    assert hand == pytest.approx(12.7893, abs=1e-4)
    assert verify_points.constraint_value(hand_flop(), hand_setup(250, 200)) == (pytest.approx(hand), "CLK")


def test_written_value_in_the_interval_that_an_added_value_opened():
    # 200 ps lies 40 ps into 160 to 226.27 ps of index_1, and 250 ps is 90/160 into 160 to 320 ps
    # of index_2; corners 9.7 and 2.1 at 160 ps, 13.6 and 5.8 at 226.27 ps give 7.7111 ps
    u, v = 40 / 66.27, 90 / 160
    low = 9.7 + v * (2.1 - 9.7)
    high = 13.6 + v * (5.8 - 13.6)
    hand = low + u * (high - low)
    assert hand == pytest.approx(7.7111, abs=1e-4)
    assert verify_points.constraint_value(hand_flop(), hand_setup(200, 250)) == (pytest.approx(hand), "CLK")


def test_written_value_beside_a_value_added_on_index_2():
    # 30 ps is halfway from 20 to 40 ps of index_1, 35 ps is 6.72/11.72 into 28.28 to 40 ps of
    # index_2; corners 0.6 and 2.4 at 20 ps, -0.9 and 0.9 at 40 ps give -0.15 + 1.8 v = 0.8821 ps
    v = 6.72 / 11.72
    hand = 0.5 * (0.6 + v * (2.4 - 0.6)) + 0.5 * (-0.9 + v * (0.9 + 0.9))
    assert hand == pytest.approx(0.8821, abs=1e-4)
    here = point("DFFHQNx1", "D", "hold_rising", "rise", 30, 35)
    assert verify_points.constraint_value(hand_flop(), here) == (pytest.approx(hand), "CLK")


def test_pulse_width_in_the_last_interval_of_an_index_that_gained_a_value():
    # 53.9 ps at 226.27 ps and 62.4 ps at 320 ps, 23.73/93.73 of the way: 56.0520 ps
    hand = 53.9 + (62.4 - 53.9) * 23.73 / 93.73
    assert hand == pytest.approx(56.0520, abs=1e-4)
    assert verify_points.constraint_value(hand_flop(), hand_pulse(250)) == (pytest.approx(hand), "CLK")


class Reached(Exception):
    pass


def stopped_at_the_runs(monkeypatch):
    """Direct runs that stop with Reached where their jobs would start, with the jobs kept."""
    reached = []

    def pool(jobs, workers=None):
        reached.append(list(jobs))
        raise Reached
    monkeypatch.setattr(verify.runner, "run_pool", pool)
    return reached


@pytest.mark.parametrize("here, name, value, table", [
    (hand_setup(226.27, 200), "constrained", "226.27", "rise_constraint (constraint_template_8x7)"),
    (hand_setup(226.27 + 0.9e-6, 200), "constrained", "226.27", "rise_constraint (constraint_template_8x7)"),
    (hand_setup(250, 160), "related", "160", "rise_constraint (constraint_template_8x7)"),
    (point("DFFHQNx1", "D", "hold_rising", "rise", 30, 28.28), "related", "28.28",
     "rise_constraint (constraint_template_7x8)"),
    (hand_pulse(226.27), "pulse", "226.27", "rise_constraint (mpw_constraint_template_8x8)"),
])
def test_point_on_a_value_of_its_table_index_fails_the_run(here, name, value, table, tmp_path, monkeypatch):
    reached = stopped_at_the_runs(monkeypatch)
    with pytest.raises(VerifyError) as caught:
        verify.direct_runs(HAND, [hand_setup(250, 200), here], root=tmp_path, loads=[0.72], workers=1,
                          off_grid=True)
    text = str(caught.value)
    assert text.startswith(f"test: {here.label}: the {name} slew ")
    assert f"lies on the value {value} ps of index_" in text and f"of {table} at {HAND}:" in text
    assert reached == []


@pytest.mark.parametrize("here", [
    hand_setup(226.28, 200), hand_setup(226.26, 200), hand_setup(226.27 + 1.1e-6, 200), hand_setup(250, 160.01),
    point("DFFHQNx1", "D", "hold_rising", "rise", 30, 28.29), point("DFFHQNx1", "D", "hold_rising", "rise", 30, 28.27),
    hand_pulse(226.28), hand_pulse(226.26),
])
def test_point_just_off_a_value_of_its_table_index_reaches_the_runs(here, tmp_path, monkeypatch):
    reached = stopped_at_the_runs(monkeypatch)
    with pytest.raises(Reached):
        verify.direct_runs(HAND, [here], root=tmp_path, loads=[0.72], workers=1, off_grid=True)

    # far-pass reference, inside and outside at the one load and side choice
    assert [len(jobs) for jobs in reached] == [3]
    assert reached[0][0][0].startswith(f"{here.label} at 0.72 fF")


def test_point_on_an_added_value_fails_the_command(tmp_path, capsys):
    points = write(tmp_path, "DFFHQNx1 D setup_rising rise - 226.27 200\n")
    report = tmp_path / "DFFHQNx1.setters.json"
    report.write_text('{"cell": "DFFHQNx1_ASAP7_75t_R", "arcs": []}')
    assert verify.main([str(HAND), "--points", str(points), "--root", str(tmp_path), "--load", "0.72",
                        "--workers", "1", "--reports", str(report), "--off-grid"]) == 2
    error = capsys.readouterr().err
    assert "the constrained slew 226.27 ps lies on the value 226.27 ps of index_1 of rise_constraint " \
           "(constraint_template_8x7)" in error
    assert not (tmp_path / "verify").exists() and not (tmp_path / "cache").exists()


def test_fine_search_takes_a_point_on_the_index(tmp_path):
    # the second simulation of a searched and a checked load bisects a grid point
    here = hand_setup(226.27, 200)
    benches = verify.benches_for(HAND, here, "tt", tmp_path, [0.72])
    assert len(benches) == 1 and benches[0].written == pytest.approx(13.6 + 0.25 * (5.8 - 13.6))


def hand_report(index, set_by=None, grids=None):
    """A report of the hand setup table: set at 0.72 fF where the written values are its search
    bounds, searched 1.5 ps lower at 2.88 fF and only checked at the other loads."""
    written = verify_points.written_values(hand_flop(), hand_setup(250, 200))[1]
    grids = grids or {0.72: written, 2.88: [[value - 1.5 for value in row] for row in written]}
    table = {"set_by": set_by or [[0] * 7 for _ in range(8)], "setters": [setter_entry(0.72)],
             "by_load": {f"{load:g}": grids.get(load, [[None] * 7 for _ in range(8)]) for load in LOADS}}
    if index is not None:
        table["index"] = index
    return {"cell": HAND_CELL, "arcs": [{"arc": "CLK->D setup_rising", "pin": "D", "related_pin": "CLK",
                                         "timing_type": "setup_rising", "when": "", "tables": {"rise": table}}]}


def hand_setting(content, here=None):
    here = here or hand_setup(250, 200)
    group = hand_flop()
    value, _ = verify_points.constraint_value(group, here)
    places = [SimpleNamespace(clock="CLK", written=value)]
    grid = verify_points.header_axes(libfile.read_header(HAND), here)
    return value, verify._setting(("r.json", content), here, group, places, LOADS, grid)


def test_report_grids_are_read_on_the_index_that_the_report_and_the_table_share():
    value, (setting, searched, upper) = hand_setting(hand_report([ADDED_1, KIT_GRID]))
    assert value == pytest.approx(11.65 + 4.5 * 23.73 / 93.73)
    assert [setter.load for setter in setting] == [0.72]
    assert searched[0.72] == pytest.approx(value) and searched[2.88] == pytest.approx(value - 1.5)
    assert [searched[load] for load in LOADS if load not in (0.72, 2.88)] == [None] * 5
    assert upper == {0.72: pytest.approx(value)}


def test_report_bound_with_four_different_corners_in_the_last_interval():
    # at 2.88 fF only the four corners around 250/200 ps were searched: 12.0 and 5.0 at
    # 226.27 ps, 17.0 and 8.0 at 320 ps; the bound is (1 - u) 10.25 + u 14.75 with u = 23.73/93.73
    grid = [[None] * 7 for _ in range(8)]
    grid[6][5], grid[6][6], grid[7][5], grid[7][6] = 12.0, 5.0, 17.0, 8.0
    written = verify_points.written_values(hand_flop(), hand_setup(250, 200))[1]
    _, (_, searched, _) = hand_setting(hand_report([ADDED_1, KIT_GRID], grids={0.72: written, 2.88: grid}))
    u = 23.73 / 93.73
    assert searched[2.88] == pytest.approx((1 - u) * (0.75 * 12.0 + 0.25 * 5.0) + u * (0.75 * 17.0 + 0.25 * 8.0))
    assert searched[2.88] == pytest.approx(11.3893, abs=1e-4)


@pytest.mark.parametrize("index, set_by, message", [
    (None, None, "has no index in the report, so its grids lie on the header's grid (5, 10, 20, 40, 80, 160, 320) "
                 "by (5, 10, 20, 40, 80, 160, 320), and the written table's own index is "
                 "(5, 10, 20, 40, 80, 160, 226.27, 320) by"),
    ([KIT_GRID, KIT_GRID], None, "the report's index (5, 10, 20, 40, 80, 160, 320) by (5, 10, 20, 40, 80, 160, 320) "
                                 "differs from the written table's own (5, 10, 20, 40, 80, 160, 226.27, 320) by"),
    ([ADDED_1[:6] + [226.27 + 2e-6, 320.0], KIT_GRID], None, "differs from the written table's own"),
    ([ADDED_1], None, "is not 2 lists of slews in ps"),
    ([ADDED_1, "5, 10"], None, "is not 2 lists of slews in ps"),
    ([ADDED_1, []], None, "is not 2 lists of slews in ps"),
    ([ADDED_1, KIT_GRID[:6] + [None]], None, "is not 2 lists of slews in ps"),
    ([ADDED_1, KIT_GRID], [[0] * 7 for _ in range(7)], "set_by is not a 8 by 7 grid as the written table is"),
    ([ADDED_1, KIT_GRID], [[0] * 8 for _ in range(8)], "set_by is not a 8 by 7 grid as the written table is"),
])
def test_report_that_does_not_follow_the_table_index_fails(index, set_by, message):
    with pytest.raises(VerifyError, match=re.escape(message)) as caught:
        hand_setting(hand_report(index, set_by))
    assert str(caught.value).startswith(f"r.json: {hand_setup(250, 200).label}: the setup_rising rise table")


def test_report_index_within_a_millionth_of_a_ps_is_the_same():
    index = [ADDED_1[:6] + [226.27 + 0.5e-6, 320.0], KIT_GRID]
    value, (_, searched, _) = hand_setting(hand_report(index))
    assert searched[0.72] == pytest.approx(value)


def test_report_grid_on_the_header_grid_fails_against_a_table_that_gained_a_value():
    grids = {0.72: [[1.0] * 7 for _ in range(7)]}
    with pytest.raises(VerifyError, match=re.escape("at 0.72 fF: not a 8 by 7 grid as the written table is")):
        hand_setting(hand_report([ADDED_1, KIT_GRID], grids=grids))


# ---------------------------------------------------------------------------
# fine bounds of an earlier run read against another library
# ---------------------------------------------------------------------------
def earlier(tmp_path, entries):
    path = tmp_path / "fine.json"
    path.write_text(json.dumps({"library": "earlier.lib", "corner": "tt", "run": "hand-made", "points": entries}))
    return path


def earlier_entry(constrained, related, bounds):
    return {"cell": HAND_CELL, "pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "table": "rise",
            "when": "", "levels": {}, "constrained_slew_ps": constrained, "related_slew_ps": related,
            "written_ps": 0.0, "bound_ps": max(bounds.values(), default=0.0), "bounds_ps": bounds}


@pytest.mark.parametrize("order", [1, -1])
def test_earlier_bounds_take_the_written_value_of_this_library(tmp_path, order):
    # the written value at 250/200 ps is 12.7893 ps by hand (the last-interval case above)
    bounds = dict(list({"at 0.72 fF with no side pins": 13.1, "at 1.44 fF with no side pins": 12.4}.items())[::order])
    found = verify.earlier_bounds(HAND, [hand_setup(250, 200)], earlier(tmp_path, [earlier_entry(250, 200, bounds)]))
    (written, taken, related), = found
    assert written == pytest.approx(12.7893, abs=1e-4) and related == "CLK"
    line = verify.fine_report([hand_setup(250, 200)], found, 0.10).splitlines()[1]
    assert re.search(r"  12\.79 +13\.10 +-0\.31  0\.72 fF with no side pins$", line), line


@pytest.mark.parametrize("entry, message", [
    (earlier_entry(250, 160, {"at 0.72 fF with no side pins": 13.1}), "point 1 is"),
    (earlier_entry(250, 200, {"at 0.72 fF with no side pins": "13.1"}), "bound '13.1' at 0.72 fF"),
    (earlier_entry(250, 200, {"at 0.72 fF with no side pins": float("nan")}), "bound nan at 0.72 fF"),
    (earlier_entry(250, 200, {}), "no bound"),
])
def test_earlier_bounds_of_other_points_or_garbled_fail(tmp_path, entry, message):
    with pytest.raises(VerifyError, match=re.escape(message)):
        verify.earlier_bounds(HAND, [hand_setup(250, 200)], earlier(tmp_path, [entry]))


def test_earlier_bounds_missing_or_short_fail(tmp_path):
    with pytest.raises(VerifyError, match="no fine bounds to read"):
        verify.earlier_bounds(HAND, [hand_setup(250, 200)], tmp_path / "none.json")
    with pytest.raises(VerifyError, match="holds 0 points where the list gives 1"):
        verify.earlier_bounds(HAND, [hand_setup(250, 200)], earlier(tmp_path, []))
