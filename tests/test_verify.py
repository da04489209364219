# ---------------------------------------------------------------------------
# test_verify.py : direct runs of written constraint values
# ---------------------------------------------------------------------------
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from olarcfinder.liberty import libfile
from olarcfinder.discover import netlist
from olarcfinder.check import verify
from olarcfinder.check.verify import VerifyError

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
    points = verify.read_points(write(tmp_path, "# comment\nDFFHQNx1 D setup_rising rise - 10 20\n"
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


def test_line_interpolation_off_the_grid_and_in_the_last_interval():
    index, values = [5.0, 10.0, 20.0, 40.0], [2.0, 3.0, 7.0, 19.0]
    assert verify.interpolate_line(index, values, 10.0) == 3.0
    assert verify.interpolate_line(index, values, 7.5) == pytest.approx(2.5)
    # last interval: a quarter of the way from 20 to 40
    assert verify.interpolate_line(index, values, 25.0) == pytest.approx(10.0)
    assert verify.interpolate_line(index, values, 40.0) == 19.0
    for outside in (4.9, 40.1):
        with pytest.raises(VerifyError, match="outside index_1"):
            verify.interpolate_line(index, values, outside)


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


def point(cell, pin, timing_type, table, constrained, related, when="", levels=None):
    return verify.Point(cell, pin, timing_type, table, when, constrained, related, "test", levels or {})


def centres(trial, pin):
    return [centre for centre, _ in trial.edges[pin]]


def test_offset_is_between_the_half_swing_points_with_the_data_edge_on_the_right_side():
    _, _, storage = flop()
    before = verify.trial(storage, point("DFFHQNx1", "D", "setup_rising", "fall", 320, 160), "CLK", 10.0, {}, 0.7)
    after = verify.trial(storage, point("DFFHQNx1", "D", "hold_rising", "fall", 320, 160), "CLK", 10.0, {}, 0.7)
    assert centres(before, "CLK")[-1] - centres(before, "D")[-1] == pytest.approx(10 * PS)
    assert centres(after, "D")[-1] - centres(after, "CLK")[-1] == pytest.approx(10 * PS)
    assert [slew for _, slew in before.edges["CLK"]] == [160 * PS] * 3
    assert [slew for _, slew in before.edges["D"]] == [320 * PS]


def test_state_is_clocked_in_before_the_measured_edges():
    _, _, storage = flop()
    # setup, D falling: D stays high through the clock-in cycle and QN = !D starts low
    setup = verify.trial(storage, point("DFFHQNx1", "D", "setup_rising", "fall", 20, 20), "CLK", 0.0, {}, 0.7)
    assert setup.starts == {"CLK": 0, "D": 1}
    assert len(setup.edges["D"]) == 1
    assert (setup.start_level, setup.final_level) == (0, 1)
    assert setup.delay_from == ("CLK", "rise")

    # hold, D falling: a low D is clocked in, then D rises before the measured edge
    hold = verify.trial(storage, point("DFFHQNx1", "D", "hold_rising", "fall", 20, 20), "CLK", 0.0, {}, 0.7)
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
    trial = verify.trial(storage, point("DHLx1", "D", "setup_falling", "rise", 20, 20), "CLK", 5.0, {}, 0.7)
    assert trial.starts == {"CLK": 1, "D": 0}
    assert trial.delay_from == ("D", "rise")
    assert (trial.start_level, trial.final_level) == (0, 1)
    hold = verify.trial(storage, point("DHLx1", "D", "hold_falling", "rise", 20, 20), "CLK", 5.0, {}, 0.7)
    assert hold.delay_from == () and (hold.start_level, hold.final_level) == (0, 0)


def test_wrong_clock_edge_is_refused():
    _, _, storage = flop()
    with pytest.raises(VerifyError, match="clocked on rise edges"):
        verify.trial(storage, point("DFFHQNx1", "D", "setup_falling", "rise", 20, 20), "CLK", 0.0, {}, 0.7)


def test_deck_carries_the_load_and_the_ramps():
    cell, _, storage = flop()
    trial = verify.trial(storage, point("DFFHQNx1", "D", "setup_rising", "rise", 20, 40), "CLK", 3.0, {}, 0.7)
    from olarcfinder.discover import kit
    text = verify.deck_text(trial, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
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
    shape = pwl_points(verify.pwl("CLK", 0, [(500 * PS, 40 * PS), (520 * PS, 40 * PS)], 0.7))
    assert shape[1:] == [pytest.approx((475 * PS, 0.0)), pytest.approx((510 * PS, 0.7 * 0.7)),
                         pytest.approx((545 * PS, 0.0))]

    # a full pulse keeps both ramps, and a low pulse mirrors the high one
    full = pwl_points(verify.pwl("CLK", 1, [(500 * PS, 40 * PS), (600 * PS, 40 * PS)], 0.7))
    assert [v for _, v in full] == [0.7, 0.7, 0.0, 0.0, 0.7]
    low = pwl_points(verify.pwl("CLK", 1, [(500 * PS, 40 * PS), (520 * PS, 40 * PS)], 0.7))
    assert low[2] == pytest.approx((510 * PS, 0.7 * 0.3))

    # a pulse a whole ramp narrower than zero never leaves the rail, and is left out
    assert {v for _, v in pwl_points(verify.pwl("CLK", 0, [(500 * PS, 40 * PS), (449 * PS, 40 * PS)], 0.7))} == {0.0}
    just = pwl_points(verify.pwl("CLK", 0, [(500 * PS, 40 * PS), (451 * PS, 40 * PS)], 0.7))
    assert max(v for _, v in just) == pytest.approx(0.7 * 0.01)


def test_flop_pulse_stores_the_other_value_first():
    _, _, storage = flop()
    # a low pulse of CLK with D high: QN = !D, so the pulse leaves QN low and the cycle must store QN high
    pulse = verify.trial(storage, point("DFFHQNx1", "CLK", "min_pulse_width", "fall", 30, None), "CLK", 40.0,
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
    storage = verify.storage_of(kit_flop_with_set_and_reset())
    assert storage.forcing == {"SETN": (0, 0), "RESETN": (0, 1)}
    sides = {"RESETN": 1, "D": 0}
    recovery = verify.trial(storage, point("DFFASRHQNx1", "SETN", "recovery_rising", "rise", 30, 70),
                            "CLK", 5.0, sides, 0.7)
    # SETN low forces QN low from power-up, and the capture of D = 0 then lifts QN
    assert recovery.starts == {"SETN": 0, "RESETN": 1, "D": 0, "CLK": 0}
    assert (recovery.start_level, recovery.final_level) == (0, 1)
    assert recovery.delay_from == ("CLK", "rise")
    assert centres(recovery, "CLK")[-1] - centres(recovery, "SETN")[-1] == pytest.approx(5 * PS)

    removal = verify.trial(storage, point("DFFASRHQNx1", "SETN", "removal_rising", "rise", 30, 70),
                           "CLK", 5.0, sides, 0.7)
    assert removal.delay_from == () and (removal.start_level, removal.final_level) == (0, 0)
    assert centres(removal, "SETN")[-1] - centres(removal, "CLK")[-1] == pytest.approx(5 * PS)

    with pytest.raises(VerifyError, match="not released by a fall edge"):
        verify.trial(storage, point("DFFASRHQNx1", "SETN", "recovery_rising", "fall", 30, 70), "CLK", 5.0, sides, 0.7)
    with pytest.raises(VerifyError, match="end alike in either order"):
        verify.trial(storage, point("DFFASRHQNx1", "SETN", "recovery_rising", "rise", 30, 70), "CLK", 5.0,
                     {"RESETN": 1, "D": 1}, 0.7)


def test_asynchronous_pulse_asserts_its_pin():
    storage = verify.storage_of(kit_flop_with_set_and_reset())
    pulse = verify.trial(storage, point("DFFASRHQNx1", "RESETN", "min_pulse_width", "fall", 30, None), "CLK", 25.0,
                         {"SETN": 1, "D": 0, "CLK": 0}, 0.7)
    # RESETN low presets IQN, so QN must start low and end high, following the falling edge
    assert (pulse.start_level, pulse.final_level) == (0, 1)
    assert pulse.delay_from == ("RESETN", "fall")
    with pytest.raises(VerifyError, match="does not assert it"):
        verify.trial(storage, point("DFFASRHQNx1", "RESETN", "min_pulse_width", "rise", 30, None), "CLK", 25.0,
                     {"SETN": 1, "D": 0, "CLK": 0}, 0.7)


def test_clock_gate_is_read_from_its_statetable():
    storage = verify.storage_of(kit_clock_gate())
    assert (storage.kind, storage.clock, storage.active, storage.output) == ("gate", "CLK", 0, "GCLK")
    enable = verify.trial(storage, point("ICGx1", "ENA", "setup_rising", "rise", 30, 70), "CLK", 5.0, {"SE": 0}, 0.7)
    assert (enable.start_level, enable.final_level, enable.delay_from) == (0, 1, ("CLK", "rise"))
    disable = verify.trial(storage, point("ICGx1", "ENA", "setup_rising", "fall", 30, 70), "CLK", 5.0, {"SE": 0}, 0.7)
    assert (disable.start_level, disable.final_level, disable.delay_from) == (0, 0, ())
    # with SE high the gate passes the clock whatever ENA does
    with pytest.raises(VerifyError, match="end alike in either order"):
        verify.trial(storage, point("ICGx1", "ENA", "setup_rising", "rise", 30, 70), "CLK", 5.0, {"SE": 1}, 0.7)
    pulse = verify.trial(storage, point("ICGx1", "CLK", "min_pulse_width", "fall", 30, None), "CLK", 40.0,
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
        verify.storage_of(group)


def test_side_pins_are_held_off_by_their_own_expressions():
    # RESETN's name holds SETN, which must not take SETN for a pin of the clear expression
    storage = verify.storage_of(kit_flop_with_set_and_reset())
    assert storage.off_levels == {"SETN": 1, "RESETN": 1}


def test_when_is_matched_as_a_function():
    group = kit_flop_with_set_and_reset()
    here = point("DFFASRHQNx1", "D", "setup_rising", "rise", 5, 5, "SETN * RESETN")
    table = next(timing for pin in group.children("pin") if pin.arguments == ["D"]
                 for timing in pin.children("timing")
                 if timing.attribute("timing_type") == "setup_rising" and timing.has("when"))
    first = table.children("rise_constraint")[0].numbers("values")[0]
    assert verify.constraint_value(group, here) == (pytest.approx(first), "CLK")
    with pytest.raises(VerifyError, match="found 0"):
        verify.constraint_value(group, point("DFFASRHQNx1", "D", "setup_rising", "rise", 5, 5, "!SETN"))


def test_latch_hold_deck_measures_no_delay():
    from olarcfinder.discover import kit
    cell = netlist.read_cell("DHLx1")
    storage = verify.storage_of(libfile.read_cells(BEFORE, [cell.name])[cell.name])
    for table in ("rise", "fall"):
        trial = verify.trial(storage, point("DHLx1", "D", "hold_falling", table, 40, 40), "CLK", 5.0, {}, 0.7)
        text = verify.deck_text(trial, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
        assert "meas tran dly" not in text and "vhigh max" in text


def test_free_side_pin_takes_both_levels():
    storage = verify.storage_of(kit_flop_with_set_and_reset())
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
    points = verify.read_points(CASES / "review_points.txt")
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
    storage = verify.storage_of(kit_flop_with_set_and_reset())
    cell = netlist.read_cell("DFFASRHQNx1")
    removal = point("DFFASRHQNx1", "RESETN", "removal_rising", "rise", 20, 40)
    held = verify.trial(storage, removal, "CLK", 30.0, {"SETN": 1, "D": 1}, 0.7, held=True)
    assert held.starts == {"SETN": 1, "D": 1, "RESETN": 0, "CLK": 0}
    assert len(held.edges["CLK"]) == 1 and len(held.edges["RESETN"]) == 1
    assert (held.start_level, held.final_level, held.delay_from) == (1, 1, ())
    text = verify.deck_text(held, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
    assert re.search(r"^tran 0.1p \S+ 0 \S+ *$", text, re.M)
    clocked = verify.trial(storage, removal, "CLK", 30.0, {"SETN": 1, "D": 1}, 0.7)
    assert " uic" in verify.deck_text(clocked, cell, kit.corner("tt"), 0.7, 25, 1.44e-15)
    with pytest.raises(VerifyError, match="only recovery and removal"):
        verify.trial(storage, point("DFFASRHQNx1", "D", "setup_rising", "rise", 20, 40), "CLK", 30.0,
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
    wait = 46.08 * verify.SETTLE_PER_FF - verify.HOLD_OPEN
    assert heavy_trial.check - light_trial.check == pytest.approx(wait)
    assert heavy_trial.end - light_trial.end == pytest.approx(wait + (46.08 - 0.72) * verify.SETTLE_PER_FF)
    assert light.deck(5.0)[0].check == verify.trial(light.storage, light.point, light.clock, 5.0, light.sides,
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
    assert [s.load for s in verify.setters(table, "t", verify.grid_points(AXES, on_grid))] == [11.52]
    off_both = point("DFFHQNx1", "D", "setup_rising", "rise", 7, 7)
    assert [s.load for s in verify.setters(table, "t", verify.grid_points(AXES, off_both))] == \
        [0.72, 1.44, 5.76, 11.52]
    last = point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30)
    assert [s.load for s in verify.setters(table, "t", verify.grid_points(AXES, last))] == [11.52, 23.04, 0.72, 1.44]


def test_searched_bound_at_each_load_is_interpolated_as_the_written_value():
    # corners all differ; 15 ps lies halfway into the last interval of index_1, 30 ps two thirds of index_2's
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 20.0]]
    table = report_with(grid_of([[0.72] * 3] * 3), {"0.72": values, "46.08": [[v + 1 for v in row] for row in values]})
    bounds = verify.searched_bounds(table["arcs"][0]["tables"]["rise"], "t",
                                    point("DFFHQNx1", "D", "setup_rising", "rise", 15, 30), AXES)
    by_hand = 0.5 * (5.0 + (9.0 - 5.0) * 2 / 3) + 0.5 * (10.0 + (20.0 - 10.0) * 2 / 3)
    assert bounds == {0.72: pytest.approx(by_hand), 46.08: pytest.approx(by_hand + 1)}


def test_setter_matches_the_bench_of_its_load_start_and_condition():
    bench = SimpleNamespace(load=5.76, held=False, sides={"D": 1, "SETN": 1})
    assert verify.Setter(5.76, False, "D * SETN").matches(bench)
    assert verify.Setter(5.76, False, "").matches(bench)
    assert not verify.Setter(5.76, False, "!D * SETN").matches(bench)
    assert not verify.Setter(5.76, True, "D * SETN").matches(bench)
    assert not verify.Setter(1.44, False, "D * SETN").matches(bench)


def test_report_table_is_matched_by_function_and_skips_internal_entries():
    report = report_with(grid_of([[0.72] * 3] * 3), {}, when="!SE * ENA")
    here = point("DFFHQNx1", "D", "setup_rising", "rise", 10, 10, "ENA * !SE")
    assert verify.report_table(report, "r.json", here, "CLK") is report["arcs"][0]["tables"]["rise"]
    with pytest.raises(VerifyError, match="expected one such arc in the report, found 0"):
        verify.report_table(report, "r.json", here, "SE")


def test_report_without_setters_fails():
    report = report_with(grid_of([[0.72] * 3] * 3), {})
    del report["arcs"][0]["tables"]["rise"]["set_by"]
    with pytest.raises(VerifyError, match="names no load and side state"):
        verify.report_table(report, "r.json", point("DFFHQNx1", "D", "setup_rising", "rise", 10, 10), "CLK")


@pytest.mark.parametrize("setter", [{"load": 0.72}, {"load": "x", "start": "clocked", "when": ""},
                                    {"load": 0.72, "start": "late", "when": ""}])
def test_garbled_setter_fails(setter):
    table = report_with([[setter]], {})["arcs"][0]["tables"]["rise"]
    with pytest.raises(VerifyError, match="garbled set_by entry"):
        verify.setters(table, "t", [(0, 0)])
    table["set_by"] = [[3]]
    with pytest.raises(VerifyError, match="garbled set_by entry"):
        verify.setters(table, "t", [(0, 0)])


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
        verify.read_reports([path])


def test_two_reports_of_one_cell_fail(tmp_path):
    first, second = tmp_path / "a.json", tmp_path / "b.json"
    for path in (first, second):
        path.write_text('{"cell": "DFFHQNx1_ASAP7_75t_R", "arcs": []}')
    with pytest.raises(VerifyError, match="a second report"):
        verify.read_reports([first, second])


# ---------------------------------------------------------------------------
# a point whose surrounding grid values were set at different loads
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("searched", [{0.72: 45.0, 11.52: 45.0}, {11.52: 45.0, 0.72: 45.0}])
def test_outside_goes_below_the_largest_search_bound_at_the_point(searched):
    # a pulse at 30 ps between 20 and 40 ps: 38 and 52 ps at 0.72 fF, 44 and 46 ps at 11.52 fF, so the
    # written worst is (44 + 52) / 2 = 48 ps while each load's own bound at the point is 45 ps
    target, load = verify.outside_target(48.0, searched, "t")
    assert (target, load) == (45.0, 0.72)
    bounds = {0.72: 45.0, 11.52: 45.0}
    runs = {(at, "no side pins"): (None, 48.0 + 2 >= bound, target - 2 >= bound) for at, bound in bounds.items()}
    result = verify.Result(None, 48.0, runs, [(0.72, "no side pins")], searched, target)
    assert result.verdict == "holds"


def test_outside_stays_at_the_written_value_within_the_slack_and_moves_just_past_it():
    assert verify.outside_target(48.0, {0.72: 47.96, 5.76: 44.0}, "t") == (48.0, None)
    assert verify.outside_target(48.0, {0.72: 47.94, 5.76: 44.0}, "t") == (47.94, 0.72)
    assert verify.outside_target(48.0, {}, "t") == (48.0, None)
    with pytest.raises(VerifyError, match="lies below the search bound"):
        verify.outside_target(48.0, {0.72: 48.06}, "t")


def test_runs_that_set_a_moved_outside_value_are_those_at_its_load():
    setting = [verify.Setter(0.72, False, "D"), verify.Setter(11.52, False, "!D")]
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
