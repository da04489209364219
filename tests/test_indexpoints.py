# ---------------------------------------------------------------------------
# test_indexpoints.py : where constraint tables gain index values
# ---------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from olarcfinder.discover import arcs
from olarcfinder.measure import indexpoints, refine, seeds
from olarcfinder.measure.indexpoints import IndexPointError
from olarcfinder.measure.jobs import JobResult, Search, probe_job, search_job

KIT = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
PS = 1e-12


# ---------------------------------------------------------------------------
# geometry
# ---------------------------------------------------------------------------
def test_midpoint_is_the_geometric_mean_off_every_direct_run_slew():
    assert indexpoints.midpoint(160.0, 320.0) == 226.27
    assert indexpoints.midpoint(20.0, 40.0) == 28.28
    added = {indexpoints.midpoint(low, high) for low, high in zip(KIT, KIT[1:])}
    assert added.isdisjoint({30.0, 70.0, 200.0, 250.0})
    with pytest.raises(IndexPointError):
        indexpoints.midpoint(40.0, 40.0)


def test_error_of_a_parabola_is_a_quarter_of_h_squared():
    # y = x**2 interpolated linearly errs by h**2 / 4 at the middle of every interval
    xs = [0.0, 1.0, 3.0, 4.0]
    errors = indexpoints.interval_errors(xs, [x * x for x in xs])
    assert errors == pytest.approx([0.25, 1.0, 0.25])


def test_error_takes_the_larger_difference_and_the_left_one_last():
    # a kink at x = 2 bends the two middle spans only
    xs = [0.0, 1.0, 2.0, 3.0, 4.0]
    ys = [0.0, 0.0, 0.0, 2.0, 4.0]
    errors = indexpoints.interval_errors(xs, ys)

    # f[1,2,3] = 1 spans intervals 1 and 2, and f[2,3,4] = 0 is the one the last interval takes
    assert errors == pytest.approx([0.0, 0.25, 0.25, 0.0])
    assert indexpoints.interval_errors([0.0, 1.0], [0.0, 5.0]) == [0.0]


def test_cell_shares_and_axis_in_both_orders():
    axes = [[0.0, 1.0, 2.0], [0.0, 1.0, 2.0]]
    bent_down = [[0.0, 0.0, 0.0], [0.0, 0.0, 0.0], [4.0, 4.0, 4.0]]
    bent_across = [[0.0, 0.0, 4.0]] * 3
    for values, axis in ((bent_down, 0), (bent_across, 1)):
        cells = indexpoints.estimate(axes, values, "table")
        assert [cell.axis for cell in cells] == [axis] * 4
        assert max(cell.total for cell in cells) == pytest.approx(0.5)
    assert indexpoints.wanted(indexpoints.estimate(axes, bent_down, "table")) == {}


def test_wanted_ranks_the_larger_estimate_first():
    small, large = 0.6, 0.9
    for first, second in ((small, large), (large, small)):
        cells = [indexpoints.Cell((0, 3), (first, 0.0)), indexpoints.Cell((1, 3), (second, 0.0)),
                 indexpoints.Cell((2, 0), (0.1, 0.7))]
        ranked = [0, 1] if first > second else [1, 0]
        assert indexpoints.wanted(cells) == {0: ranked, 1: [0]}


def test_threshold_is_exclusive():
    axes = [[0.0, 1.0, 2.0]]
    at = indexpoints.estimate(axes, [0.0, 0.0, 4.0], "table")
    assert max(cell.total for cell in at) == pytest.approx(0.5)
    assert indexpoints.wanted(at, 0.5) == {}
    past = indexpoints.estimate(axes, [0.0, 0.0, 4.01], "table")
    assert indexpoints.wanted(past, 0.5) == {0: [0, 1]}


@pytest.mark.parametrize("values, message", [
    ([[1.0, 2.0], [3.0, math.nan]], "raw bound nan in row 1 is missing or not a number"),
    ([[1.0, 2.0], [3.0, None]], "raw bound None in row 1"),
    ([[1.0, 2.0]], "1 rows of raw bounds"),
    ([[1.0, 2.0], [3.0]], "row 1 of the raw bounds does not fit"),
])
def test_garbled_raw_bounds_fail_with_the_table(values, message):
    with pytest.raises(IndexPointError, match=f"DFFHQNx1 setup rise: {message}"):
        indexpoints.estimate([[5.0, 10.0], [5.0, 10.0]], values, "DFFHQNx1 setup rise")


def test_interpolation_off_the_grid_and_in_the_last_interval():
    # every corner differs, and the first axis carries an added value
    axes = [[5.0, 10.0, 226.27, 320.0], [5.0, 20.0, 40.0]]
    values = [[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [10.0, 13.0, 17.0], [20.0, 24.0, 29.0]]
    s = (250.0 - 226.27) / (320.0 - 226.27)
    t = (30.0 - 20.0) / (40.0 - 20.0)
    expected = (1 - s) * ((1 - t) * 13.0 + t * 17.0) + s * ((1 - t) * 24.0 + t * 29.0)
    assert indexpoints.interpolate(axes, values, (250.0, 30.0)) == pytest.approx(expected)
    assert indexpoints.interpolate(axes, values, (7.0, 10.0)) == pytest.approx(
        0.6 * (2 / 3 * 1.0 + 1 / 3 * 2.0) + 0.4 * (2 / 3 * 3.0 + 1 / 3 * 5.0))
    with pytest.raises(IndexPointError):
        indexpoints.interpolate(axes, values, (400.0, 30.0))


def test_room_and_order_of_added_values():
    refinement = indexpoints.Refinement("table", [list(KIT)])
    assert indexpoints.choose(refinement, {0: [5, 2, 3, 1]}, set()) == {0: [5, 2, 3]}
    assert indexpoints.choose(refinement, {}, {0}) == {0: [5]}
    assert indexpoints.choose(refinement, {0: [1, 2, 3]}, {0}) == {0: [5, 1, 2]}
    for interval in (5, 3):
        refinement.add(0, interval)
    refinement.add(0, 0)
    assert refinement.added == [[226.27, 56.57, 7.07]]
    with pytest.raises(IndexPointError, match="gained 3 values"):
        refinement.add(0, 1)


# ---------------------------------------------------------------------------
# refine: the rounds run on a table whose bound is known everywhere
# ---------------------------------------------------------------------------
def _setup():
    header = SimpleNamespace(time_scale=PS, constraint_constrained_slews=list(KIT),
                             constraint_related_slews=list(KIT), mpw_slews=list(KIT), delay_loads=[0.72, 1.44])
    return SimpleNamespace(header=header, cell=SimpleNamespace(name="DFFHQNx1"))


def _truth_pool(truth, log, checked_truth=None):
    """A runner pool that answers every probe and search from `truth(position)` in ps, or from
    `checked_truth` for a side state only checked."""
    def bound_of(search, slews):
        found = checked_truth if checked_truth and search.searched_as is not None else truth
        return found(_position(search, slews))

    def run_pool(jobs, workers=None):
        results = []
        for label, function, args in jobs:
            log.append(label)
            if function is probe_job:
                setup, whole, number, slews, seed, loads = args
                bound = bound_of(whole, slews) * PS
                failed = loads if bound > seed.bound + 0.1 * PS + 1e-18 else []
                results.append(JobResult(False, {"failed": failed, "transients": 3 * len(loads)}))
                continue
            assert function is search_job
            setup, search = args
            (number, slews), = search.part.points
            bound = bound_of(search, slews)
            checked = search.checks is not None and bound <= search.checks[number].bound / PS + 0.1 + 1e-9
            results.append(JobResult(False, _payload({number: bound}, checked=checked)))
        return results
    return run_pool


def _position(search, slews):
    if search.candidate.kind == "mpw":
        return (round(slews[0] / PS, 6),)
    return tuple(round(slew / PS, 6) for slew in slews)


def _payload(bounds, checked=False):
    points = {number: {"trials": 20} for number in bounds}
    raw = {number: seeds.Raw(None if checked else bound * PS, None if checked else (bound - 1) * PS,
                             None if checked else 1) for number, bound in bounds.items()}
    found = {} if checked else {number: seeds.Seed(bound * PS, 1 * PS, 0.0, 1 * PS, (bound - 1) * PS, 1)
                                for number, bound in bounds.items()}
    return {"points": points, "raw": raw, "seeds": found}


def _table(truth, monkeypatch, kind="constraint", checked_side=False, checked_truth=None):
    setup = _setup()
    case = arcs.Case("rise", {}, 0, 1, "rise")
    if kind == "mpw":
        arc = arcs.Candidate("CLK", "CLK", "min_pulse_width", kind="mpw", cases=[case])
        positions = {(slew,): i for i, slew in enumerate(KIT)}
    else:
        arc = arcs.Candidate("D", "CLK", "setup_rising", kind="constraint", cases=[case])
        positions = {(first, second): i * 7 + j for i, first in enumerate(KIT) for j, second in enumerate(KIT)}
    candidates = [arc]
    whole = Search(arc, case, "clocked")
    searches = [(setup, "DFFHQNx1 setup rise clocked", whole, [])]
    found = {id(whole): [JobResult(False, _payload({n: truth(p) for p, n in positions.items()}))]}
    if checked_side:
        other = arcs.Candidate(arc.pin, arc.related_pin, arc.timing_type, when="SE", kind=arc.kind, cases=[case],
                               internal=True)
        first = arcs.Candidate(arc.pin, arc.related_pin, arc.timing_type, when="!SE", kind=arc.kind, cases=[case],
                               internal=True)
        top = arcs.Candidate(arc.pin, arc.related_pin, arc.timing_type, kind=arc.kind, worst_of=[first, other])
        candidates = [first, other, top]
        whole = Search(first, case, "clocked")
        checked = Search(other, case, "clocked", searched_as=whole)
        searches = [(setup, "searched", whole, []), (setup, "checked", checked, [])]
        other_truth = checked_truth or truth
        found = {id(whole): [JobResult(False, _payload({n: truth(p) for p, n in positions.items()}))],
                 id(checked): [JobResult(False, _payload({n: other_truth(p) for p, n in positions.items()},
                                                         True))]}
    log = []
    monkeypatch.setattr(refine.runner, "run_pool", _truth_pool(truth, log, checked_truth))
    grids, reports = refine.refine(searches, found, {id(setup): candidates})
    return grids[id(whole)], reports[id(setup)][0], log, found


def straight(position):
    constrained, related = position
    return 10.0 + 0.05 * constrained - 0.03 * related + 0.0001 * constrained * related


def test_straight_rows_gain_nothing(monkeypatch):
    grid, report, log, _ = _table(straight, monkeypatch)
    assert grid.axes == [KIT, KIT]
    assert report["added"] == [[], []]
    assert report["probes"] == 14 and report["probes_failed"] == []
    assert all("probe" in label for label in log)


def test_a_bend_on_one_row_in_the_last_interval_gains_its_midpoint(monkeypatch):
    # the 5 ps row is straight to 160 ps and bows 2.2 ps at 240 ps, so no second difference sees it
    def bowed(position):
        constrained, related = position
        bump = 2.2 * max(0.0, 1 - abs(related - 240.0) / 80.0) if constrained == 5.0 else 0.0
        return straight(position) + bump

    grid, report, log, _ = _table(bowed, monkeypatch)
    assert report["estimate_before_ps"] < 0.5
    assert report["probes_failed"][0] == [5.0, 226.27]
    assert report["added"][1][0] == 226.27
    assert 226.27 in grid.axes[1]
    assert report["measured"][0]["at"] == [5.0, 226.27]
    assert report["measured"][0]["error_ps"] == pytest.approx(2.2 * (1 - 13.73 / 80), abs=1e-3)
    assert len(report["added"][1]) <= 3 and len(report["added"][0]) <= 3


def test_added_points_reach_the_side_state_only_checked(monkeypatch):
    def bowed(position):
        return 10.0 + (2.0 if position == (226.27,) else 0.0)

    grid, report, log, found = _table(bowed, monkeypatch, kind="mpw", checked_side=True)
    assert 226.27 in grid.axes[0]
    checked = [label for label in log if label.startswith("checked")]
    assert "checked point7 at (226.27,)" in checked


def test_a_table_over_after_three_values_is_named(monkeypatch):
    # a sharp corner keeps the estimate up however often the interval is split
    def corner(position):
        return 10.0 + 40.0 * max(0.0, position[0] - 100.0) ** 0.5

    grid, report, log, _ = _table(corner, monkeypatch, kind="mpw")
    assert len(report["added"][0]) == 3
    assert report["over_after"] and report["estimate_after_ps"] > 0.5


def test_a_missing_raw_bound_fails_with_the_table(monkeypatch):
    def missing(position):
        return math.nan if position == (40.0, 80.0) else straight(position)

    with pytest.raises(IndexPointError, match="DFFHQNx1 CLK->D setup_rising rise: raw bound nan"):
        _table(missing, monkeypatch)


def test_a_bend_on_a_side_state_only_checked_is_probed(monkeypatch):
    # the searched side state is straight; the checked one sits 0.05 ps above it at the grid
    # points and bows 2.36 ps between 160 and 320 ps, so only its own probe sees the bend
    def line(position):
        return 40.0 + 0.3 * position[0]

    def bowed(position):
        slew = position[0]
        bow = 2.36 * math.sin(math.pi * (slew - 160.0) / 160.0) if 160.0 < slew < 320.0 else 0.0
        return line(position) + 0.05 + bow

    grid, report, log, _ = _table(line, monkeypatch, kind="mpw", checked_side=True, checked_truth=bowed)
    assert report["probes_failed"][0] == [226.27]
    assert 226.27 in grid.axes[0]
    assert any(label.startswith("checked probe") for label in log)


def test_a_row_added_by_the_estimate_is_probed_along_the_other_axis(monkeypatch):
    # the square term adds 226.27 ps of constrained slew, and the bump inside the corner cell
    # shows only on that new row, whose last related interval is probed in the next round
    def bumped(position):
        constrained, related = position
        bump = 0.0
        if 160.0 < constrained < 320.0 and 160.0 < related < 320.0:
            bump = 3.5 * math.sin(math.pi * (constrained - 160.0) / 160.0) * \
                math.sin(math.pi * (related - 160.0) / 160.0)
        return 10.0 + 0.05 * constrained - 0.03 * related + 0.0001 * constrained ** 2 + bump

    grid, report, log, _ = _table(bumped, monkeypatch)
    assert report["added"][0][0] == 226.27
    assert [226.27, 226.27] in report["probes_failed"]
    assert 226.27 in grid.axes[1]
