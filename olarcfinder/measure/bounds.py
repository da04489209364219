# ---------------------------------------------------------------------------
# bounds.py : constraint bounds picked from the trial lines of a search
# ---------------------------------------------------------------------------
from dataclasses import dataclass

RESOLUTION = 0.1e-12
CRITERIA = {"pushout": "push", "passfail": "class"}

# phases of the guided deck
REFERENCE, PUSHOUT, PASSFAIL, PUSHOUT_CHECK, PASSFAIL_CHECK = 0.0, 1.0, 2.0, 3.0, 4.0


class BoundError(Exception):
    pass


def boundary(trials, key, where):
    """Least passing offset above the greatest failing one, in seconds."""
    passing = [t["offset"] for t in trials if t[key] == 1]
    failing = [t["offset"] for t in trials if t[key] == 0]
    if not passing or not failing:
        raise BoundError(f"{where}: the search saw no {'pass' if not passing else 'fail'} for {key}")
    worst_fail = max(failing)
    above = [offset for offset in passing if offset > worst_fail]
    if not above:
        raise BoundError(f"{where}: no passing trial above the failing offset {worst_fail:.4g} s")
    bound = min(above)
    if bound - worst_fail > RESOLUTION * 1.01:
        raise BoundError(f"{where}: bracket {worst_fail:.4g} to {bound:.4g} s is wider than the resolution")
    return bound


# words of each kind of line a search session prints
TRIAL_WORDS   = frozenset(("point", "phase", "offset", "class", "push", "level", "high", "low", "delay"))
GUIDED_WORDS  = TRIAL_WORDS | {"value", "excess", "ref", "step", "load"}
LINE_WORDS    = {"wait": [frozenset(("point", "phase", "offset", "start", "lead"))],
                 "badstate": [frozenset(("point", "phase", "offset", "class", "start", "level"))],
                 "trial": [GUIDED_WORDS],
                 "done": [frozenset(("point", "phase", "trials", "bound", "passfail", "setter", "gap", "slope",
                                     "tau"))],
                 "stopped": [frozenset(("point", "phase", "trials", "widened", "load"))]}


def point_lines(records, where):
    """Trial lines, waits and closing line of every point, each line checked for its words and
    every point's count of transients held to the one its closing line gives."""
    trials, ends, waits = {}, {}, {}
    for record in records:
        point = record.get("point")
        if isinstance(point, bool) or not isinstance(point, (int, float)) or "phase" not in record:
            raise BoundError(f"{where}: line without a point and phase: {record}")
        index, phase = int(record["point"]), record["phase"]
        kind = phase if phase in ("wait", "done", "stopped") else \
            "badstate" if record.get("class") == "badstate" else "trial"
        if frozenset(record) not in LINE_WORDS[kind]:
            raise BoundError(f"{where}: point {index}: {kind} line with the words {sorted(record)}")
        if kind in ("done", "stopped"):
            if index in ends:
                raise BoundError(f"{where}: point {index} closed twice")
            ends[index] = record
        elif kind == "wait":
            waits[index] = waits.get(index, 0) + 1
        else:
            trials.setdefault(index, []).append(record)
    for index, end in ends.items():
        counted = len(trials.get(index, [])) + waits.get(index, 0)
        if counted != end["trials"]:
            raise BoundError(f"{where}: point {index} printed {counted} trial lines where its closing line "
                             f"counts {end['trials']:g} transients")
    return trials, ends, waits


@dataclass
class Load:
    """The trial lines of one point at one load, and what the deck did there: the point's
    search, or a check whose failing criteria started a search."""
    index: int
    trials: list
    checked: bool
    pushout_failed: bool
    passfail_failed: bool

    @property
    def pushout_searched(self):
        return not self.checked or self.pushout_failed

    @property
    def passfail_searched(self):
        return not self.checked or self.passfail_failed


def point_loads(trials, where):
    """One point's trial lines split by load in the order the deck ran them.

    A load with a push-out check trial was checked, and its push-out check failed when that
    trial was pushed out. Its pass-fail check failed when the push-out check did not capture,
    or when a pass-fail check trial did not capture.
    """
    found = {}
    for record in trials:
        if "load" not in record:
            raise BoundError(f"{where}: trial line without its load: {record}")
        load = record["load"]
        if isinstance(load, bool) or not isinstance(load, float) or load != int(load) or load < 0:
            raise BoundError(f"{where}: load index {load!r} is not a whole number")
        found.setdefault(int(load), []).append(record)
    loads = []
    for index, lines in found.items():
        checks = [line for line in lines if line["phase"] == PUSHOUT_CHECK]
        second = [line for line in lines if line["phase"] == PASSFAIL_CHECK]
        if len(checks) > 1 or len(second) > 1 or (second and not checks):
            raise BoundError(f"{where}: load {index} has {len(checks)} push-out and {len(second)} pass-fail "
                             f"check trials")
        checked = bool(checks)
        pushout_failed = checked and checks[0]["push"] != 1
        passfail_failed = checked and (checks[0]["class"] != 1 or (bool(second) and second[0]["class"] != 1))
        if checked and not pushout_failed and not passfail_failed and \
                any(line["phase"] in (PUSHOUT, PASSFAIL) for line in lines):
            raise BoundError(f"{where}: load {index} searched after both its checks passed")
        loads.append(Load(index, lines, checked, pushout_failed, passfail_failed))
    if loads and loads[0].checked and any(not load.checked for load in loads):
        raise BoundError(f"{where}: the searched load does not come first")
    if sum(not load.checked for load in loads) > 1:
        raise BoundError(f"{where}: more than one load searched without a check")
    return loads


@dataclass
class Picked:
    """Both criteria of one point, in seconds, with the load index that set the push-out value
    and the push-out bound at each load (None where the load was only checked). A point of a
    side state that is only checked has None for a criterion that no failed check searched,
    because its bound then lies at most 0.1 ps above the searched side state's."""
    pushout: float
    passfail: float
    setter: int
    by_load: dict
    reference: dict
    trials: int
    failed_checks: int


def pick_points(records, indices, timing_type, where, load_count):
    """Both criteria of every point from the trial records of one search job, each point run at
    every one of `load_count` index loads.

    Each point's value of a criterion is the largest bound over the loads where that criterion
    was searched. A load whose check passed gives no bound, only that its bound lies at most
    0.1 ps above the candidate that was checked.
    """
    where = f"{where} {timing_type}"
    trials, ends, waits = point_lines(records, where)
    for index, point in trials.items():
        for record in point:
            if record.get("class") == "badstate":
                raise BoundError(f"{where}: point {index} started in the wrong state "
                                 f"(output {record.get('start')} V)")

    picked = {}
    for index in indices:
        point = trials.get(index, [])
        named = f"{where} point {index}"

        # every far-pass reference must settle, and its bracket is never widened
        unsettled = [t for t in point if t["phase"] == REFERENCE and t.get("class") != 1]
        if unsettled:
            raise BoundError(f"{named}: window too short, the far-pass reference at load "
                             f"{unsettled[0].get('load')} ended at {unsettled[0].get('level')} V, more than "
                             f"10 % from the rail it must reach")
        end = ends.get(index)
        if end is None:
            raise BoundError(f"{named} has no closing line")
        if end["phase"] != "done":
            raise BoundError(f"{named} stopped at load {end.get('load')} after {int(end['trials'])} trials "
                             f"and {int(end.get('widened', 0))} widenings without a bracket")
        loads = point_loads(point, named)
        if sorted(load.index for load in loads) != list(range(load_count)):
            raise BoundError(f"{named} ran at load indices {sorted(load.index for load in loads)}, expected "
                             f"each of the {load_count} index loads once")
        pushout, passfail, by_load = None, None, {}
        setter = None
        for load in loads:
            where_load = f"{named} at load {load.index}"
            by_load[load.index] = None
            if load.pushout_searched:
                bound = boundary(load.trials, CRITERIA["pushout"], where_load)
                by_load[load.index] = bound
                if pushout is None or bound > pushout:
                    pushout, setter = bound, load.index
            if load.passfail_searched:
                bound = boundary(load.trials, CRITERIA["passfail"], where_load)
                passfail = bound if passfail is None else max(passfail, bound)
        if not loads[0].checked and (pushout is None or passfail is None):
            raise BoundError(f"{named}: no load searched {'push-out' if pushout is None else 'pass-fail'}")
        picked[index] = Picked(pushout, passfail, setter, by_load,
                               {load.index: [t["ref"] for t in load.trials][0] for load in loads},
                               len(point) + waits.get(index, 0),
                               sum(load.pushout_failed or load.passfail_failed for load in loads))
    return picked
