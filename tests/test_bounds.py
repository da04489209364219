# ---------------------------------------------------------------------------
# test_bounds.py : bound picking from search trial lines
# ---------------------------------------------------------------------------
import pytest

from olarcfinder.measure import bounds, characterize
from olarcfinder.measure.bounds import BoundError

PS = 1e-12


def trial(offset_ps, passed, pushed=None, phase=3, delay=50.0):
    pushed = passed if pushed is None else pushed
    return {"point": 0, "phase": phase, "offset": offset_ps * PS, "class": passed, "push": pushed,
            "delay": delay * PS if passed else 0.0, "level": 0.0 if passed else 0.7, "high": 0.7, "low": 0.0}


def done(trials, phase="done"):
    line = {"point": 0, "phase": phase, "trials": trials}
    return {**line, "widened": 0} if phase == "stopped" else line


def test_least_pass_above_greatest_fail():
    trials = [trial(100, 1, phase=0), trial(-100, 0, phase=2), trial(10.05, 1), trial(10.0, 0)]
    assert bounds.boundary(trials, "class", "t") == pytest.approx(10.05 * PS)


def test_order_of_lines_does_not_matter():
    trials = [trial(10.0, 0), trial(10.05, 1), trial(-100, 0), trial(100, 1)]
    assert bounds.boundary(trials, "class", "t") == pytest.approx(10.05 * PS)
    assert bounds.boundary(list(reversed(trials)), "class", "t") == pytest.approx(10.05 * PS)


def test_pass_below_a_fail_is_not_the_bound():
    # a stray pass under the greatest fail must not pull the bound down
    trials = [trial(5.0, 1), trial(10.0, 0), trial(10.08, 1), trial(30, 1)]
    assert bounds.boundary(trials, "class", "t") == pytest.approx(10.08 * PS)


def test_gap_at_the_resolution_passes_and_just_past_it_fails():
    at_limit = [trial(10.0, 0), trial(10.1, 1)]
    assert bounds.boundary(at_limit, "class", "t") == pytest.approx(10.1 * PS)
    past = [trial(10.0, 0), trial(10.102, 1)]
    with pytest.raises(BoundError, match="wider than the resolution"):
        bounds.boundary(past, "class", "t")


def test_no_fail_or_no_pass_fails():
    with pytest.raises(BoundError, match="no fail"):
        bounds.boundary([trial(1, 1), trial(2, 1)], "class", "t")
    with pytest.raises(BoundError, match="no pass"):
        bounds.boundary([trial(1, 0), trial(2, 0)], "class", "t")


def test_criteria_are_kept_apart():
    trials = [trial(100, 1, 1, phase=0), trial(-100, 0, phase=2), trial(8.0, 1, 0), trial(8.05, 1, 1),
              trial(6.0, 0), trial(6.1, 1, 0)]
    picked = bounds.pick_points(trials + [done(6)], [0], "setup_rising", "t")[0]
    assert picked["pushout"] == pytest.approx(8.05 * PS)
    assert picked["passfail"] == pytest.approx(6.1 * PS)
    assert picked["reference"] == pytest.approx(50 * PS)
    assert picked["trials"] == 6


def test_wait_for_the_start_state_counts_as_a_transient_only():
    wait = {"point": 0, "phase": "wait", "offset": 100 * PS, "start": 0.3, "lead": 3e-10}
    trials = [wait, trial(100, 1, 1, phase=0, delay=60.0), trial(-100, 0, phase=2), trial(8.0, 1, 0),
              trial(8.05, 1, 1), trial(6.0, 0), trial(6.1, 1, 0)]
    picked = bounds.pick_points(trials + [done(7)], [0], "setup_rising", "t")[0]
    assert picked["pushout"] == pytest.approx(8.05 * PS)
    assert picked["reference"] == pytest.approx(60 * PS)
    assert picked["trials"] == 7


def test_stopped_search_fails_the_point():
    trials = [trial(100, 1, phase=0), trial(-100, 1, phase=2)]
    with pytest.raises(BoundError, match="point 0 stopped"):
        bounds.pick_points(trials + [done(2, phase="stopped")], [0], "hold_rising", "t")


def test_missing_closing_line_fails():
    with pytest.raises(BoundError, match="no closing line"):
        bounds.pick_points([trial(1, 0), trial(1.05, 1)], [0], "hold_rising", "t")


def test_wrong_initial_state_is_named():
    bad = {"point": 3, "phase": 0, "offset": 1e-10, "class": "badstate", "start": 0.05, "level": 0.05}
    with pytest.raises(BoundError, match="point 3 started in the wrong state"):
        bounds.pick_points([bad, {"point": 3, "phase": "stopped", "trials": 1, "widened": 0}], [3], "setup_rising",
                           "t")


def test_garbled_record_fails():
    with pytest.raises((BoundError, KeyError, ValueError)):
        bounds.pick_points([{"point": 0, "offset": 1e-12}], [0], "setup_rising", "t")


# ---------------------------------------------------------------------------
# worst over the conditions of one arc
# ---------------------------------------------------------------------------
FIRST = ([[10.0, 30.0]], [[1.0, 3.0]])
SECOND = ([[20.0, 25.0]], [[2.0, 9.0]])


@pytest.mark.parametrize("payloads", [[FIRST, SECOND], [SECOND, FIRST]])
def test_worst_delay_keeps_the_transition_of_its_condition(payloads):
    delay, transition = characterize.worst(payloads, "delay")
    assert delay == [[20.0, 30.0]]
    assert transition == [[2.0, 3.0]]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_constraint_is_the_largest_at_each_point(order):
    early = {"pushout": [[-3.0, 5.0]], "passfail": [[-4.0, 4.5]]}
    late = {"pushout": [[2.0, 1.0]], "passfail": [[1.5, 0.5]]}
    combined = characterize.worst([early, late][::order], "constraint")
    assert combined == {"pushout": [[2.0, 5.0]], "passfail": [[1.5, 4.5]]}


def test_worst_of_nothing_fails():
    with pytest.raises(characterize.CharacterisationError, match="no measured condition"):
        characterize.worst([], "mpw")


def test_unsettled_reference_is_a_window_too_short():
    # the deck stops after a failing reference; the bracket is never widened
    trials = [trial(100, 0, 0, phase=0), done(1, phase="stopped")]
    with pytest.raises(BoundError, match="point 0: window too short"):
        bounds.pick_points(trials, [0], "setup_rising", "t")


# ---------------------------------------------------------------------------
# every line checked
# ---------------------------------------------------------------------------
def guided(offset_ps, passed, pushed, phase=1.0, reference=50.0):
    line = trial(offset_ps, passed, pushed, phase=phase)
    return {**line, "value": line["delay"], "excess": line["delay"] - 55 * PS, "ref": reference * PS, "step": 2.0}


GUIDED = [guided(100, 1, 1, phase=0.0), guided(8.0, 1, 0), guided(8.05, 1, 1), guided(6.0, 0, 0, phase=2.0),
          guided(6.1, 1, 0, phase=2.0)]


def test_guided_lines_give_both_bounds_and_their_reference():
    closing = {"point": 0, "phase": "done", "trials": 5, "bound": 8.05 * PS, "gap": 1.95 * PS, "slope": 0,
               "tau": 0}
    picked = bounds.pick_points(GUIDED + [closing], [0], "setup_rising", "t")[0]
    assert (picked["pushout"], picked["passfail"]) == (pytest.approx(8.05 * PS), pytest.approx(6.1 * PS))
    assert picked["reference"] == pytest.approx(50 * PS)


@pytest.mark.parametrize("count", [4, 6])
def test_a_missing_or_extra_trial_line_fails(count):
    with pytest.raises(BoundError, match=f"printed 5 trial lines where its closing line counts {count}"):
        bounds.pick_points(GUIDED + [done(count)], [0], "setup_rising", "t")


def test_a_line_with_a_garbled_word_fails():
    garbled = dict(GUIDED[2])
    garbled["stpe"] = garbled.pop("step")
    with pytest.raises(BoundError, match="trial line with the words"):
        bounds.pick_points(GUIDED[:2] + [garbled] + GUIDED[3:] + [done(5)], [0], "setup_rising", "t")
    with pytest.raises(BoundError, match="closed twice"):
        bounds.pick_points(GUIDED + [done(5), done(5)], [0], "setup_rising", "t")
