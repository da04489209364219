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


def line(offset_ps, passed, pushed=None, phase=1.0, load=0, delay=50.0, reference=50.0, point=0):
    """One guided trial line at one load."""
    pushed = passed if pushed is None else pushed
    return {"point": point, "phase": phase, "offset": offset_ps * PS, "class": passed, "push": pushed,
            "delay": delay * PS if passed else 0.0, "level": 0.0 if passed else 0.7, "high": 0.7, "low": 0.0,
            "value": delay * PS if passed else 0.0, "excess": (delay - 55) * PS if passed else -55 * PS,
            "ref": reference * PS, "step": 2.0, "load": float(load)}


def closed(lines, point=0, phase="done"):
    count = sum(1 for item in lines if item["point"] == point)
    if phase == "stopped":
        return {"point": point, "phase": phase, "trials": count, "widened": 0, "load": 0.0}
    return {"point": point, "phase": phase, "trials": count, "bound": 0.0, "passfail": 0.0, "setter": 0.0,
            "gap": 0.0, "slope": 0.0, "tau": 0.0}


def searched(load, pushout, passfail, reference=50.0):
    """Reference, a push-out bracket at `pushout` and a pass-fail bracket at `passfail`, all at one load."""
    return [line(100, 1, 1, phase=0.0, load=load, reference=reference),
            line(pushout - 0.05, 1, 0, load=load, reference=reference), line(pushout, 1, 1, load=load, reference=reference),
            line(passfail - 0.1, 0, 0, phase=2.0, load=load, reference=reference),
            line(passfail, 1, 0, phase=2.0, load=load, reference=reference)]


def checked(load, pushout, passfail, pushout_passes=True, passfail_passes=True):
    """Reference and one check trial per criterion 0.1 ps outside the candidates."""
    lines = [line(100, 1, 1, phase=0.0, load=load), line(pushout + 0.1, 1, int(pushout_passes), phase=3.0, load=load)]
    if passfail < pushout:
        lines.append(line(passfail + 0.1, int(passfail_passes), 0, phase=4.0, load=load))
    return lines


def pick(lines, point=0, load_count=None):
    load_count = load_count or len({item["load"] for item in lines})
    return bounds.pick_points(lines + [closed(lines, point)], [point], "setup_rising", "t", load_count)[point]


def test_criteria_are_kept_apart():
    lines = searched(0, 8.05, 6.1) + [line(6.1, 1, 0, phase=2.0)]
    picked = pick(lines)
    assert picked.pushout == pytest.approx(8.05 * PS)
    assert picked.passfail == pytest.approx(6.1 * PS)
    assert picked.reference == {0: pytest.approx(50 * PS)}
    assert picked.trials == 6


def test_checks_that_pass_give_no_bound_at_their_load():
    lines = searched(0, 8.05, 6.1)
    for load in range(1, 7):
        lines += checked(load, 8.05, 6.1)
    picked = pick(lines)
    assert (picked.pushout, picked.passfail, picked.setter) == (pytest.approx(8.05 * PS), pytest.approx(6.1 * PS), 0)
    assert picked.by_load == {0: pytest.approx(8.05 * PS), **{load: None for load in range(1, 7)}}
    assert picked.failed_checks == 0 and picked.trials == len(lines)


@pytest.mark.parametrize("first, second", [(9.0, 10.0), (10.0, 9.0)])
def test_a_failed_check_searches_its_load_and_the_largest_bound_sets_the_value(first, second):
    # checks fail at loads 2 and 5; the value is the larger of their bounds in either order
    lines = searched(0, 8.05, 6.1)
    lines += checked(1, 8.05, 6.1)
    lines += checked(2, 8.05, 6.1, pushout_passes=False)[:2] + searched(2, first, 6.1)[1:3]
    candidate = max(8.05, first)
    lines += checked(3, candidate, 6.1) + checked(4, candidate, 6.1)
    lines += checked(5, candidate, 6.1, pushout_passes=second <= candidate + 0.1)[:2]
    if second > candidate + 0.1:
        lines += searched(5, second, 6.1)[1:3]
    lines += checked(6, max(candidate, second), 6.1)
    picked = pick(lines)
    assert picked.pushout == pytest.approx(max(first, second) * PS)
    assert picked.setter == (2 if first > second else 5)
    assert picked.by_load[1] is None
    assert picked.by_load[2] == pytest.approx(first * PS)
    assert picked.passfail == pytest.approx(6.1 * PS)


def test_a_failed_pass_fail_check_raises_only_the_pass_fail_value():
    lines = searched(0, 8.05, 6.1) + checked(1, 8.05, 6.1) + checked(2, 8.05, 6.1) + \
        checked(3, 8.05, 6.1, passfail_passes=False) + \
        [line(7.0, 0, 0, phase=2.0, load=3), line(7.1, 1, 0, phase=2.0, load=3)] + \
        checked(4, 8.05, 7.1) + checked(5, 8.05, 7.1) + checked(6, 8.05, 7.1)
    picked = pick(lines)
    assert (picked.pushout, picked.setter) == (pytest.approx(8.05 * PS), 0)
    assert picked.passfail == pytest.approx(7.1 * PS)
    assert picked.by_load[3] is None and picked.failed_checks == 1


@pytest.mark.parametrize("lines, message", [
    (searched(0, 8.05, 6.1) + checked(1, 8.05, 6.1) + [line(7.0, 1, 1, load=1)], "searched after both its checks"),
    (checked(1, 8.05, 6.1) + searched(0, 8.05, 6.1), "searched load does not come first"),
    (searched(0, 8.05, 6.1) + searched(1, 8.05, 6.1), "more than one load searched"),
    ([dict(item, load=0.5) for item in searched(0, 8.05, 6.1)], "not a whole number"),
])
def test_garbled_load_structure_fails(lines, message):
    with pytest.raises(BoundError, match=message):
        pick(lines)


def test_trial_line_without_its_load_fails():
    lines = [{key: value for key, value in item.items() if key != "load"} for item in searched(0, 8.05, 6.1)]
    with pytest.raises(BoundError, match="trial line with the words"):
        pick(lines, load_count=1)


def test_wait_for_the_start_state_counts_as_a_transient_only():
    wait = {"point": 0, "phase": "wait", "offset": 100 * PS, "start": 0.3, "lead": 3e-10}
    lines = searched(0, 8.05, 6.1, reference=60.0)
    closing = closed(lines)
    closing["trials"] += 1
    picked = bounds.pick_points([wait] + lines + [closing], [0], "setup_rising", "t", 1)[0]
    assert picked.pushout == pytest.approx(8.05 * PS)
    assert picked.reference == {0: pytest.approx(60 * PS)}
    assert picked.trials == 6


def test_stopped_search_fails_the_point():
    lines = [line(100, 1, phase=0.0), line(-100, 1, phase=2.0)]
    with pytest.raises(BoundError, match="point 0 stopped at load 0"):
        bounds.pick_points(lines + [closed(lines, phase="stopped")], [0], "hold_rising", "t", 1)


def test_missing_closing_line_fails():
    with pytest.raises(BoundError, match="no closing line"):
        bounds.pick_points(searched(0, 8.05, 6.1), [0], "hold_rising", "t", 1)


def test_wrong_initial_state_is_named():
    bad = {"point": 3, "phase": 0, "offset": 1e-10, "class": "badstate", "start": 0.05, "level": 0.05}
    with pytest.raises(BoundError, match="point 3 started in the wrong state"):
        bounds.pick_points([bad, {"point": 3, "phase": "stopped", "trials": 1, "widened": 0, "load": 0}], [3],
                           "setup_rising", "t", 1)


def test_garbled_record_fails():
    with pytest.raises((BoundError, KeyError, ValueError)):
        bounds.pick_points([{"point": 0, "offset": 1e-12}], [0], "setup_rising", "t", 1)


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
    lines = [line(100, 0, 0, phase=0.0, load=4)]
    with pytest.raises(BoundError, match="point 0: window too short, the far-pass reference at load 4"):
        bounds.pick_points(lines + [closed(lines, phase="stopped")], [0], "setup_rising", "t", 1)


# ---------------------------------------------------------------------------
# every line checked
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("count", [4, 6])
def test_a_missing_or_extra_trial_line_fails(count):
    lines = searched(0, 8.05, 6.1)
    closing = dict(closed(lines), trials=count)
    with pytest.raises(BoundError, match=f"printed 5 trial lines where its closing line counts {count}"):
        bounds.pick_points(lines + [closing], [0], "setup_rising", "t", 1)


def test_a_line_with_a_garbled_word_fails():
    lines = searched(0, 8.05, 6.1)
    garbled = dict(lines[2])
    garbled["stpe"] = garbled.pop("step")
    with pytest.raises(BoundError, match="trial line with the words"):
        pick(lines[:2] + [garbled] + lines[3:])
    with pytest.raises(BoundError, match="closed twice"):
        bounds.pick_points(lines + [closed(lines), closed(lines)], [0], "setup_rising", "t", 1)


def test_a_load_missing_from_a_point_fails():
    # searched at load 0 and checked at 1 to 5: load 6 never ran
    lines = searched(0, 8.05, 6.1)
    for load in range(1, 6):
        lines += checked(load, 8.05, 6.1)
    with pytest.raises(BoundError, match=r"ran at load indices \[0, 1, 2, 3, 4, 5\], expected each of the 7"):
        pick(lines, load_count=7)


def test_a_checked_side_state_whose_checks_all_pass_has_no_value_of_its_own():
    lines = []
    for load in range(7):
        lines += checked(load, 8.05, 6.1)
    picked = pick(lines)
    assert (picked.pushout, picked.passfail, picked.setter) == (None, None, None)
    assert picked.by_load == {load: None for load in range(7)} and picked.failed_checks == 0


def test_a_checked_side_state_keeps_what_its_failed_checks_searched():
    lines = checked(0, 8.05, 6.1, pushout_passes=False)[:2] + searched(0, 9.0, 6.1)[1:3]
    for load in range(1, 7):
        lines += checked(load, 9.0, 6.1)
    picked = pick(lines)
    assert (picked.pushout, picked.passfail, picked.setter) == (pytest.approx(9.0 * PS), None, 0)


def test_a_searched_point_without_a_bound_fails():
    # a search whose pass-fail trials never closed would leave no pass-fail value
    lines = [line(100, 1, 1, phase=0.0), line(7.95, 1, 0), line(8.0, 1, 1)]
    with pytest.raises(BoundError):
        pick(lines)
