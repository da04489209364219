# ---------------------------------------------------------------------------
# test_guided.py : next offset of the model-guided search, in ngspice
# ---------------------------------------------------------------------------
import math
import re
import subprocess
from types import SimpleNamespace

import pytest

from olarcfinder.measure import measure, seeds

PS = 1e-12
TAU = 5 * PS

# the law through (2 ps, 60 ps) and (3 ps, 55 ps) with tau 5 ps, worked by hand with offsets
# in ps: ratio e, x0 = (2e - 3) / (e - 1) = 1.41802 ps, a = 60 + 5 ln(0.58198) = 57.2937 ps
X0 = 1.41802 * PS
A = 57.2937 * PS


def law_delay(offset):
    return A - TAU * math.log((offset - X0) / PS)


def state(**given):
    """A push-out search with a verified fail at 2 ps (60 ps) and pass at 3 ps (55 ps)."""
    values = {"phase": 1, "polo": 2 * PS, "dpolo": 60 * PS, "pohi": 3 * PS, "dpohi": 55 * PS,
              "pohi2": 1, "dpohi2": 0, "pflo": -1, "pfhi": 2 * PS, "dpfhi": 60 * PS, "pfhi2": 3 * PS,
              "dpfhi2": 55 * PS, "sawpass": 1, "sawfail": 1, "ceiling": 200 * PS, "farpass": 200 * PS,
              "farfail": -200 * PS, "target": 57 * PS, "ntau": TAU, "ngap": 1 * PS, "nslope": 0,
              "nbn": 2, "nb1": 5 * PS, "nb1s": 20 * PS, "nb2": 7 * PS, "nb2s": 10 * PS, "chain": 40 * PS,
              "reach": measure.REACH, "widened": 0, "tries": 2, "width1": 0, "width2": 0, "closes": 0, "streak": 0,
              "nudge": measure.RESOLUTION, "stepup": 0, "pfcheck": 1}
    values.update(given)
    return values


def steps(tmp_path, *states, changes=()):
    """Offset, kind, reach and nudge of each call of the step, the state carried between calls
    with the bracket changes given for each later call."""
    header = SimpleNamespace(delay_loads=[0.72, 1.44], capacitance_scale=1e-15)
    arc = SimpleNamespace(kind="constraint", timing_type="setup_rising", name="CLK->D setup_rising")
    carry = measure.carry(SimpleNamespace(header=header), arc, SimpleNamespace(criterion="delay"),
                          measure.Part("column1", [], 1, 5 * PS), seeds.Seed(0, 0, 0, 0))
    lines = ["* guided step test", "v1 a 0 1", "r1 a 0 1", ".control", carry,
             f"let resolution = {measure.RESOLUTION:g}"]
    lines += [f"let {key} = {value:.10g}" for key, value in states[0].items()]
    step = (measure.DECKS / "guided_step.sp").read_text()
    for number in range(len(states)):
        if number:
            lines += [f"let {key} = {value:.10g}" for key, value in changes[number - 1].items()]
        lines += [step, 'echo "OLF offset=$&offset kind=$&kind reach=$&reach nudge=$&nudge halve=$&halve"']
    lines += [".endc", ".end"]
    deck = tmp_path / "step.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = [dict((key, float(value)) for key, value in re.findall(r"(\w+)=(\S+)", line))
             for line in run.stdout.splitlines() if line.startswith("OLF")]
    # batch mode ends a deck without an analysis on "incomplete or empty netlist", which is harmless here
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if ("rror" in line or "no such vector" in line) and "incomplete or empty netlist" not in line]
    if len(found) != len(states) or errors:
        raise AssertionError(f"step deck printed {len(found)} lines:\n{run.stdout}\n{run.stderr}")
    return found


# ---------------------------------------------------------------------------
# the law
# ---------------------------------------------------------------------------
def test_law_offset_from_two_trials_against_hand_value(tmp_path):
    # solve 57 ps = a - tau ln(x - x0): x = x0 + exp((a - 57 ps) / tau) = 2.4785 ps
    assert law_delay(2 * PS) == pytest.approx(60 * PS, abs=0.001 * PS)
    assert law_delay(3 * PS) == pytest.approx(55 * PS, abs=0.001 * PS)
    step = steps(tmp_path, state())[0]
    assert step["kind"] == 2
    assert step["offset"] / PS == pytest.approx(2.4785, abs=0.01)


def test_law_from_one_trial_and_the_gap(tmp_path):
    # x = x1 - gap (exp((target - d1) / tau) - 1) with no fail yet: at 53 ps the estimate lies
    # above the pass (3.33 ps) and the reach step is taken, at 57 ps it lies 0.49 ps below
    step = steps(tmp_path, state(sawfail=0, polo=-1, dpolo=0, target=53 * PS))[0]
    assert step["kind"] == 5
    assert step["offset"] / PS == pytest.approx(3 - 4, abs=0.01)
    step = steps(tmp_path, state(sawfail=0, polo=-1, dpolo=0, target=57 * PS))[0]
    assert step["kind"] == 2
    assert step["offset"] / PS == pytest.approx(3 - 1 * (math.exp(2 / 5) - 1), abs=0.01)


def test_pass_fail_estimate_is_the_law_base(tmp_path):
    step = steps(tmp_path, state(phase=2, tries=1, pflo=-1 * PS))[0]
    assert step["kind"] == 2
    assert step["offset"] / PS == pytest.approx(1.41802, abs=0.01)


def test_pass_fail_first_trial_takes_the_neighbour_gap_scaled_by_the_slope(tmp_path):
    # gap 3 ps at a neighbour slope of 2.5, here (60 - 55) / (3 - 2) = 5: 3 - 3 * 2.5 / 5 = 1.5 ps
    step = steps(tmp_path, state(phase=2, tries=0, pflo=-1 * PS, ngap=3 * PS, nslope=2.5))[0]
    assert step["kind"] == 2
    assert step["offset"] / PS == pytest.approx(1.5, abs=0.01)
    step = steps(tmp_path, state(phase=2, tries=0, pflo=-1 * PS, ngap=3 * PS, nslope=0))[0]
    assert step["offset"] / PS == pytest.approx(0.0, abs=0.01)


# ---------------------------------------------------------------------------
# closing rule and bracket
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("distance, closed", [(0.07, True), (0.09, False)])
def test_estimate_near_the_verified_pass(tmp_path, distance, closed):
    estimate = 3 * PS - distance * PS
    step = steps(tmp_path, state(target=law_delay(estimate)))[0]
    if closed:
        assert (step["kind"], round(step["offset"] / PS, 4)) == (3, 2.9)
    else:
        assert step["kind"] == 2
        assert step["offset"] / PS == pytest.approx(3 - distance, abs=0.002)


@pytest.mark.parametrize("distance, closed", [(0.07, True), (0.09, False)])
def test_estimate_near_the_verified_fail(tmp_path, distance, closed):
    estimate = 2 * PS + distance * PS
    step = steps(tmp_path, state(target=law_delay(estimate)))[0]
    if closed:
        assert (step["kind"], round(step["offset"] / PS, 4)) == (3, 2.1)
    else:
        assert step["kind"] == 2
        assert step["offset"] / PS == pytest.approx(2 + distance, abs=0.002)


@pytest.mark.parametrize("estimate", [3.01, 1.99])
def test_estimate_just_outside_the_bracket_bisects(tmp_path, estimate):
    step = steps(tmp_path, state(target=law_delay(estimate * PS)))[0]
    assert (step["kind"], round(step["offset"] / PS, 4)) == (4, 2.5)


def test_two_trials_that_do_not_halve_the_bracket_bisect(tmp_path):
    # widths 1.0, 0.8 and 0.55 ps: the third call finds 0.55 > 1.0 / 2 and bisects
    target = law_delay(2.3 * PS)
    calls = steps(tmp_path, state(target=target), state(), state(),
                  changes=[{"polo": 2.2 * PS, "dpolo": law_delay(2.2 * PS)},
                           {"polo": 2.45 * PS, "dpolo": law_delay(2.45 * PS), "target": law_delay(2.6 * PS)}])
    assert [call["kind"] for call in calls[:2]] == [2, 2]
    assert calls[2]["kind"] == 4
    assert calls[2]["offset"] / PS == pytest.approx((2.45 + 3) / 2, abs=0.001)


def test_halved_bracket_keeps_the_law(tmp_path):
    # widths 1.0, 0.8 and 0.45 ps: 0.45 is under half of 1.0, so the law goes on
    target = law_delay(2.3 * PS)
    calls = steps(tmp_path, state(target=target), state(), state(),
                  changes=[{"polo": 2.2 * PS, "dpolo": law_delay(2.2 * PS)},
                           {"polo": 2.55 * PS, "dpolo": law_delay(2.55 * PS), "target": law_delay(2.7 * PS)}])
    assert calls[2]["kind"] == 2


# ---------------------------------------------------------------------------
# reach while one side is unverified
# ---------------------------------------------------------------------------
def test_reach_is_4_ps_and_doubles(tmp_path):
    start = state(sawfail=0, polo=-1, dpolo=0, ntau=0)
    calls = steps(tmp_path, start, start, start, changes=[{"pohi": -1 * PS}, {"pohi": -9 * PS}])
    assert [round(call["offset"] / PS, 4) for call in calls] == [-1.0, -9.0, -25.0]
    assert [round(call["reach"] / PS, 4) for call in calls] == [8.0, 16.0, 32.0]
    assert {call["kind"] for call in calls} == {5}


@pytest.mark.parametrize("below, kind", [(3.9, 2), (4.1, 5)])
def test_estimate_just_inside_and_past_the_reach(tmp_path, below, kind):
    # one captured pass at 3 ps and no fail: the one-trial law places the estimate `below` under it
    offset = 3 - below
    target = 55 * PS + TAU * math.log(below * PS / (1 * PS) + 1)
    step = steps(tmp_path, state(sawfail=0, polo=-1, dpolo=0, target=target))[0]
    assert step["kind"] == kind
    assert step["offset"] / PS == pytest.approx(offset if kind == 2 else 3 - 4, abs=0.01)


def test_least_step_doubles_from_the_second_trial_with_one_side_unverified(tmp_path):
    # the law keeps placing the estimate 0.01 ps under the last pass: steps of 0.1, 0.1, 0.2 ps
    near = state(sawfail=0, polo=-1, dpolo=0, target=55.05 * PS)
    calls = steps(tmp_path, near, near, near, changes=[{"pohi": 2.9 * PS, "dpohi": 55 * PS},
                                                       {"pohi": 2.8 * PS, "dpohi": 55 * PS}])
    assert [(call["kind"], round(call["offset"] / PS, 4)) for call in calls] == [(3, 2.9), (3, 2.8), (3, 2.6)]


def test_law_estimates_that_keep_missing_cannot_creep(tmp_path):
    # each estimate lies 0.15 ps under the last pass, past the closing distance: the least step
    # grows 0.1, 0.1, 0.2, 0.4 ps, so the fourth trial moves 0.4 ps and not 0.15
    target = 55 * PS + TAU * math.log(0.15 + 1)
    start = state(sawfail=0, polo=-1, dpolo=0, target=target)
    calls = steps(tmp_path, start, start, start, start,
                  changes=[{"pohi": 2.85 * PS}, {"pohi": 2.7 * PS}, {"pohi": 2.5 * PS}])
    assert [(call["kind"], round(call["offset"] / PS, 4)) for call in calls] == [
        (2, 2.85), (2, 2.7), (3, 2.5), (3, 2.1)]


def test_one_capture_law_needs_the_value_rising(tmp_path):
    # the last pass shows less delay than the one above it: the reach step is taken instead
    falling = state(sawfail=0, polo=-1, dpolo=0, target=57 * PS, pohi2=3.2 * PS, dpohi2=55.5 * PS)
    step = steps(tmp_path, falling)[0]
    assert (step["kind"], round(step["offset"] / PS, 4)) == (5, -1.0)
    rising = state(sawfail=0, polo=-1, dpolo=0, target=57 * PS, pohi2=3.2 * PS, dpohi2=54.5 * PS)
    assert steps(tmp_path, rising)[0]["kind"] == 2


def test_first_trial_extrapolates_along_the_chain(tmp_path):
    # 7 ps at 10 ps and 5 ps at 20 ps of slew give 1 ps at 40 ps
    step = steps(tmp_path, state(sawpass=0, sawfail=0, pohi=1, polo=-1, dpohi=0, dpolo=0))[0]
    assert (step["kind"], round(step["offset"] / PS, 4)) == (1, 1.0)
    step = steps(tmp_path, state(sawpass=0, sawfail=0, pohi=1, polo=-1, dpohi=0, dpolo=0, nbn=1))[0]
    assert (step["kind"], round(step["offset"] / PS, 4)) == (1, 5.0)


def test_unseeded_point_checks_the_far_fail_then_bisects(tmp_path):
    start = state(sawpass=0, sawfail=0, pohi=1, polo=-1, dpohi=0, dpolo=0, nbn=0, ntau=0)
    calls = steps(tmp_path, start, start, changes=[{"sawfail": 1, "polo": -200 * PS}])
    assert [(call["kind"], round(call["offset"] / PS, 4)) for call in calls] == [(6, -200.0), (4, 0.0)]


def test_upward_reach_stops_at_the_far_pass_end(tmp_path):
    start = state(sawpass=0, pohi=1, dpohi=0, ntau=0, polo=198 * PS, dpolo=0)
    step = steps(tmp_path, start)[0]
    assert (step["kind"], round(step["offset"] / PS, 4)) == (4, 200.0)


# ---------------------------------------------------------------------------
# references
# ---------------------------------------------------------------------------
class FixedWindow:
    def window(self, slews, load):
        return 300 * PS


@pytest.mark.parametrize("cell, timing_type", [("DFFHQNx1", "setup_rising"), ("DHLx1", "setup_falling")])
def test_every_point_runs_at_every_load_with_its_own_windows(tmp_path, cell, timing_type):
    from olarcfinder.discover import arcs
    from olarcfinder.measure import characterize
    setup = characterize.prepare(cell, "tt", tmp_path)
    candidate = next(c for c in arcs.candidates(setup.discovery) if c.timing_type == timing_type
                     and not c.worst_of and c.cases[0].criterion == "delay")
    case = next(c for c in candidate.cases if c.criterion == "delay")
    row, column = measure.parts_of(setup, candidate)[0], measure.parts_of(setup, candidate)[3]
    deck = measure.search_deck(setup, candidate, case, column.points, settled=FixedWindow(), part=column,
                               seed=seeds.Seed(5 * PS, 1 * PS, 3.0, 6 * PS, 4 * PS, 3))
    assert deck.count("compose windows values " + " ".join(["3e-10"] * 7)) == len(column.points)
    assert "let nb1 = 5e-12" in deck and "let ntau = 6e-12" in deck and "let nb1s = 5e-12" in deck
    assert "let nbload = 3" in deck and "let nloads = 7" in deck
    assert "compose loads values 7.2e-16 1.44e-15 2.88e-15 5.76e-15 1.152e-14 2.304e-14 4.608e-14" in deck
    deck = measure.search_deck(setup, candidate, case, row.points, settled=FixedWindow(), part=row)
    assert f"let nbload = {measure.FIRST_LOAD['setup']}" in deck and "haveref" not in deck


def test_checked_points_take_their_candidates_from_the_searched_side_state(tmp_path):
    from olarcfinder.discover import arcs
    from olarcfinder.measure import characterize
    setup = characterize.prepare("DFFHQNx1", "tt", tmp_path)
    candidate = next(c for c in arcs.candidates(setup.discovery) if c.timing_type == "setup_rising")
    column = measure.parts_of(setup, candidate)[3]
    checks = {index: seeds.Seed((index + 5) * PS, 1 * PS, 3.0, 6 * PS, (index + 4) * PS, 2)
              for index, _ in column.points}
    deck = measure.search_deck(setup, candidate, candidate.cases[0], column.points, settled=FixedWindow(),
                               part=column, checks=checks)
    assert deck.count("let checkonly = 1") == len(column.points)
    for index, _ in column.points:
        assert f"let cpo = {(index + 5) * PS:.6g}\nlet cpf = {(index + 4) * PS:.6g}" in deck


def test_single_closing_trial_is_exempt_from_halving(tmp_path):
    # widths 1.0, 0.8 (a law trial) and 0.7 (one closing trial): the law goes on; after a
    # second closing trial in a row the bracket is bisected
    calls = steps(tmp_path, state(target=law_delay(2.3 * PS)), state(), state(), state(),
                  changes=[{"polo": 2.2 * PS, "dpolo": law_delay(2.2 * PS), "target": law_delay(2.95 * PS)},
                           {"pohi": 2.9 * PS, "dpohi": law_delay(2.9 * PS), "target": law_delay(2.85 * PS)},
                           {"pohi": 2.8 * PS, "dpohi": law_delay(2.8 * PS), "target": law_delay(2.5 * PS)}])
    assert [call["kind"] for call in calls] == [2, 3, 3, 4]
    assert calls[3]["offset"] / PS == pytest.approx((2.2 + 2.8) / 2, abs=0.001)


def test_pass_fail_search_at_a_checked_load_steps_up_from_the_failed_check(tmp_path):
    # failed check at 2 ps, capture at 5 ps: 2.1, 2.2 and 2.4 after misses, the step doubling
    # from the third trial as any one-sided step does, then the bracket of the capture at 2.4
    # is closed as any other
    checked = state(phase=2, stepup=1, pflo=2 * PS, pfhi=5 * PS, pfcheck=5 * PS, tries=0, ngap=0)
    calls = steps(tmp_path, checked, checked, checked, checked,
                  changes=[{"pflo": 2.1 * PS}, {"pflo": 2.2 * PS}, {"pfhi": 2.4 * PS, "dpfhi": 60 * PS}])
    assert [call["kind"] for call in calls[:3]] == [9, 9, 9]
    assert [round(call["offset"] / PS, 3) for call in calls[:3]] == [2.1, 2.2, 2.4]
    assert calls[3]["kind"] != 9 and 2.2 * PS < calls[3]["offset"] < 2.4 * PS


@pytest.mark.parametrize("below, kind", [(0.06, 9), (0.04, 4)])
def test_step_up_stops_where_it_would_reach_the_capture(tmp_path, below, kind):
    # a step is taken only while it stays more than half the resolution below the capture
    checked = state(phase=2, stepup=1, pflo=2 * PS, pfhi=(2.1 + below) * PS, pfcheck=(2.1 + below) * PS, tries=0,
                    ngap=0)
    assert steps(tmp_path, checked)[0]["kind"] == kind
