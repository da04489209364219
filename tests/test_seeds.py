# ---------------------------------------------------------------------------
# test_seeds.py : column seeds from raw trial lines
# ---------------------------------------------------------------------------
import math

import pytest

from olarcfinder.measure import measure, seeds
from olarcfinder.measure.seeds import SeedError

PS = 1e-12


def trial(offset, passed, pushed, delay=0.0, phase=1.0, point=0.0, load=0):
    return {"point": point, "phase": phase, "offset": offset * PS, "class": float(passed), "push": float(pushed),
            "level": 0.0, "high": 0.7, "low": 0.0, "delay": delay * PS, "value": delay * PS,
            "excess": (delay - 55) * PS if passed else -55 * PS, "ref": 50 * PS, "step": 2.0, "load": float(load)}


# a push-out pass at 3 ps (55 ps), a captured push-out fail at 2.9 ps (56 ps), a pass-fail
# capture at 2 ps and a miss at 1.9 ps: tau = (56 - 55) / ln((3 - 1.9) / (2.9 - 1.9)) = 10.492 ps
POINT = [trial(100, 1, 1, 50, phase=0.0), trial(3.5, 1, 1, 54), trial(3.0, 1, 1, 55), trial(2.9, 1, 0, 56),
         trial(2.0, 1, 0, 70, phase=2.0), trial(1.9, 0, 0, phase=2.0)]


def test_seed_against_hand_values():
    seed = seeds.point_seed(POINT, 0.0, "t")
    assert seed.bound / PS == pytest.approx(3.0)
    assert seed.gap / PS == pytest.approx(1.0)
    assert seed.slope == pytest.approx(10.0)
    assert seed.tau / PS == pytest.approx(1 / math.log(1.1), abs=0.001)
    assert seed.tau / PS == pytest.approx(10.492, abs=0.001)
    assert (seed.passfail / PS, seed.load) == (pytest.approx(2.0), 0)


def checks(load, pushout, passfail, pushout_passes=True, passfail_passes=True):
    lines = [trial(100, 1, 1, 50, phase=0.0, load=load), trial(pushout + 0.1, 1, int(pushout_passes), 56, phase=3.0,
                                                               load=load)]
    return lines + [trial(passfail + 0.1, int(passfail_passes), 0, 70, phase=4.0, load=load)]


def test_checks_that_pass_leave_the_searched_load_as_setter():
    lines = POINT + checks(1, 3.0, 2.0) + checks(2, 3.0, 2.0)
    seed = seeds.point_seed(lines, 0.0, "t")
    assert (seed.bound / PS, seed.passfail / PS, seed.load) == (pytest.approx(3.0), pytest.approx(2.0), 0)
    assert seed.tau == seeds.point_seed(POINT, 0.0, "t").tau


def test_a_failed_check_hands_its_load_and_fit_to_the_neighbour():
    # the push-out check fails at load 4; its search closes between 5.0 (fail, 58 ps) and 5.1 ps
    # (pass, 54 ps) with a miss at 4.1 ps: tau = 4 / ln(1.0 / 0.9) = 37.96 ps
    raised = checks(4, 3.0, 2.0, pushout_passes=False)[:2] + [trial(5.1, 1, 1, 54, load=4), trial(5.0, 1, 0, 58, load=4),
                                                             trial(4.1, 0, 0, phase=2.0, load=4)]
    seed = seeds.point_seed(POINT + checks(1, 3.0, 2.0) + raised, 0.0, "t")
    assert (seed.bound / PS, seed.load) == (pytest.approx(5.1), 4)
    assert seed.passfail / PS == pytest.approx(2.0)
    assert seed.gap / PS == pytest.approx(3.1)
    assert seed.slope == pytest.approx(4 / 0.1)
    assert seed.tau / PS == pytest.approx(4 / math.log(1.0 / 0.9), abs=0.01)


def test_a_failed_pass_fail_check_raises_only_the_pass_fail_candidate():
    raised = checks(2, 3.0, 2.0, passfail_passes=False) + [trial(2.5, 0, 0, phase=2.0, load=2),
                                                           trial(2.6, 1, 0, 60, phase=2.0, load=2)]
    seed = seeds.point_seed(POINT + raised, 0.0, "t")
    assert (seed.bound / PS, seed.load, seed.passfail / PS) == (pytest.approx(3.0), 0, pytest.approx(2.6))


def test_checked_point_with_no_search_seeds_from_its_checks_only():
    # every load checked and passing: nothing searched, which a seed cannot stand on
    with pytest.raises(SeedError, match="no load searched"):
        seeds.point_seed(checks(0, 3.0, 2.0) + checks(1, 3.0, 2.0), 0.0, "t")


def test_seed_does_not_depend_on_line_order():
    assert seeds.point_seed(list(reversed(POINT)), 0.0, "t") == seeds.point_seed(POINT, 0.0, "t")


def test_least_pass_and_greatest_fail_in_both_orders():
    lines = [trial(2.0, 1, 0, 58, phase=2.0), trial(1.0, 0, 0, phase=2.0), trial(3.2, 1, 1, 54),
             trial(3.0, 1, 1, 55), trial(2.8, 1, 0, 56), trial(2.9, 1, 0, 55.5)]
    for order in (lines, list(reversed(lines))):
        seed = seeds.point_seed(order, 0.0, "t")
        assert seed.bound / PS == pytest.approx(3.0)
        assert seed.slope == pytest.approx(0.5 / 0.1)


def test_reference_and_pass_fail_trials_never_set_the_push_out_bound():
    lines = POINT + [trial(2.5, 1, 1, 54, phase=2.0)]
    assert seeds.point_seed(lines, 0.0, "t").bound / PS == pytest.approx(3.0)


def test_tau_is_carried_where_no_fit_is_possible():
    uncaptured = [trial(3.0, 1, 1, 55), trial(2.9, 0, 0)]
    seed = seeds.point_seed(uncaptured, 7 * PS, "t")
    assert (seed.tau, seed.slope) == (7 * PS, 0.0)
    assert seed.gap == pytest.approx(0.0)


@pytest.mark.parametrize("delay, fitted", [(55.0 + 0.0096, False), (55.0 + 0.0105, True)])
def test_tau_limits(delay, fitted):
    # a step of 0.01 ps in delay is the least the law is fitted on
    lines = [trial(3.0, 1, 1, 55), trial(2.9, 1, 0, delay), trial(1.9, 0, 0, phase=2.0)]
    seed = seeds.point_seed(lines, 7 * PS, "t")
    assert (seed.tau != 7 * PS) == fitted


def test_tau_outside_its_limits_is_not_taken():
    # a delay step of 20 ps over ln(1.1) gives 210 ps, above the 100 ps limit
    lines = [trial(3.0, 1, 1, 55), trial(2.9, 1, 0, 55 + 20), trial(1.9, 0, 0, phase=2.0)]
    assert seeds.point_seed(lines, 7 * PS, "t").tau == 7 * PS


def test_job_seeds_carry_tau_along_the_order():
    first = [dict(line, point=0.0) for line in POINT]
    second = [trial(4.0, 1, 1, 55, point=1.0), trial(3.9, 0, 0, point=1.0)]
    closing = [done_line(index, count) for index, count in ((0, 6), (1, 2))]
    found = seeds.job_seeds(first + second + closing, [0, 1], "t")
    assert found[1].tau == found[0].tau
    assert found[1].bound / PS == pytest.approx(4.0)


def test_only_the_pushout_phase_sets_the_bracket():
    # a pass-fail trial (phase 2) flagged as a push-out pass below the bracket is not read as one
    lines = POINT + [trial(0.5, 0, 1, 55, phase=2.0)]
    assert seeds.point_seed(lines, 0.0, "t") == seeds.point_seed(POINT, 0.0, "t")


@pytest.mark.parametrize("broken, message", [
    ({"offset": "x"}, "without a number for 'offset'"),
    ({"excess": float("nan")}, "without a number for 'excess'"),
    ({"class": 0.5}, "neither pass nor fail"),
])
def test_garbled_trial_line_fails(broken, message):
    lines = [dict(POINT[2], **broken)] + POINT[3:]
    with pytest.raises(SeedError, match=message):
        seeds.point_seed(lines, 0.0, "t")


def done_line(index, count):
    return {"point": float(index), "phase": "done", "trials": float(count), "bound": 0.0, "passfail": 0.0,
            "setter": 0.0, "gap": 0.0, "slope": 0.0, "tau": 0.0}


def test_missing_point_or_bracket_fails():
    closing = done_line(0, 6)
    with pytest.raises(SeedError, match="point 1 has no trial lines"):
        seeds.job_seeds(POINT + [closing], [0, 1], "t")
    with pytest.raises(SeedError, match="no push-out fail"):
        seeds.point_seed([trial(3.0, 1, 1, 55)], 0.0, "t")
    with pytest.raises(SeedError, match="without a point"):
        seeds.job_seeds([{"phase": 1.0, "offset": 0.0}], [0], "t")
    with pytest.raises(SeedError, match="printed 5 trial lines where its closing line counts 6"):
        seeds.job_seeds(POINT[:3] + POINT[4:] + [closing], [0], "t")


# ---------------------------------------------------------------------------
# second calculation: the deck's own carry against the seed read from its lines
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell, name, table, points", [
    ("DFFHQNx1", "CLK->D setup_rising", "rise", (2, 3)),
    # checks fail at heavier loads here, so the second point is searched at another load
    ("DHLx1", "CLK->D setup_falling", "fall", (40, 41)),
])
def test_seed_matches_the_deck_carry(tmp_path, cell, name, table, points):
    from olarcfinder.discover import arcs
    from olarcfinder.measure import characterize
    setup = characterize.prepare(cell, "tt", tmp_path)
    candidates = arcs.candidates(setup.discovery)
    candidate = next(c for c in candidates if c.name == name)
    case = next(c for c in candidate.cases if c.table == table)
    every, _ = measure.table_points(setup, candidate)
    row = measure.Part("row", [every[index] for index in points])
    slews = sorted({slew / setup.header.time_scale for _, pair in row.points for slew in pair})
    settled = measure.settling_at(setup, [c for c in candidates if c.kind == "delay"], slews,
                                  list(setup.header.delay_loads))
    found, result = measure.measure_search(setup, candidate, case, settled, part=row)
    done = {int(record["point"]): record for record in result.records if record["phase"] == "done"}
    assert sorted(done) == list(points)
    for index, seed in found["seeds"].items():
        assert seed.bound == pytest.approx(done[index]["bound"], rel=1e-5)
        assert seed.gap == pytest.approx(done[index]["gap"], rel=1e-4)
        assert seed.slope == pytest.approx(done[index]["slope"], rel=1e-3)
        assert seed.tau == pytest.approx(done[index]["tau"], rel=1e-4)
        assert seed.passfail == pytest.approx(done[index]["passfail"], rel=1e-5)
        assert seed.load == done[index]["setter"]
        assert found["points"][index]["setter"] == seed.load
    if cell == "DHLx1":
        assert any(seed.load != measure.FIRST_LOAD["setup"] for seed in found["seeds"].values())

    # each point searches at its neighbour's setter load, then checks the others in index order
    searched_at = measure.FIRST_LOAD["setup"]
    for index in points:
        order = list(dict.fromkeys(int(record["load"]) for record in result.records
                                   if record["point"] == index and "load" in record and record["phase"] != "stopped"))
        assert order == [searched_at] + [load for load in range(7) if load != searched_at]
        searched_at = found["seeds"][index].load


def test_excursion_tau_is_fitted_in_volts():
    # excursions of 70 and 80 mV at 3 and 2.9 ps, a miss at 1.9 ps: tau = 10 mV / ln(1.1) = 0.1049 V
    lines = [{**trial(3.0, 1, 1), "excess": -0.030}, {**trial(2.9, 1, 0), "excess": -0.020}, trial(1.9, 0, 0, phase=2.0)]
    assert seeds.point_seed(lines, 0.0, "t", criterion="excursion").tau == pytest.approx(0.01 / math.log(1.1))
    assert seeds.point_seed(lines, 0.0, "t", criterion="delay").tau == 0.0


def test_a_column_carries_the_tau_of_its_first_row_seed_where_no_fit_is_possible():
    # push-out pass and fail 0.005 ps apart in value: no fit, so tau stays the one the column started from
    lines = [trial(3.0, 1, 1, 55), trial(2.9, 1, 0, 55.005), trial(1.9, 0, 0, phase=2.0)]
    closing = [done_line(0, 3)]
    assert seeds.job_seeds(lines + closing, [0], "t", tau=6 * PS)[0].tau == 6 * PS
    assert seeds.job_seeds(lines + closing, [0], "t")[0].tau == 0.0
