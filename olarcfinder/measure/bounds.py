# ---------------------------------------------------------------------------
# bounds.py : constraint bounds picked from the trial lines of a search
# ---------------------------------------------------------------------------
RESOLUTION = 0.1e-12
CRITERIA = {"pushout": "push", "passfail": "class"}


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
GUIDED_WORDS  = TRIAL_WORDS | {"value", "excess", "ref", "step"}
LINE_WORDS    = {"wait": [frozenset(("point", "phase", "offset", "start", "lead"))],
                 "badstate": [frozenset(("point", "phase", "offset", "class", "start", "level"))],
                 "trial": [TRIAL_WORDS, GUIDED_WORDS],
                 "done": [frozenset(("point", "phase", "trials")),
                          frozenset(("point", "phase", "trials", "bound", "gap", "slope", "tau"))],
                 "stopped": [frozenset(("point", "phase", "trials", "widened"))]}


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


def pick_points(records, indices, timing_type, where):
    """Both criteria of every point from the trial records of one search job."""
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

        # the far-pass reference must settle, and its bracket is never widened
        unsettled = [t for t in point if t["phase"] == 0 and t.get("class") != 1]
        if unsettled:
            raise BoundError(f"{where}: point {index}: window too short, the far-pass reference ended at "
                             f"{unsettled[0].get('level')} V, more than 10 % from the rail it must reach")
        end = ends.get(index)
        if end is None:
            raise BoundError(f"{where}: point {index} has no closing line")
        if end["phase"] != "done":
            raise BoundError(f"{where}: point {index} stopped after {int(end['trials'])} trials "
                             f"and {int(end.get('widened', 0))} widenings without a bracket")
        # a guided trial line names the reference it was judged against
        reference = [t["ref"] for t in point if "ref" in t] or [t["delay"] for t in point if t["phase"] == 0]
        picked[index] = {
            "pushout": boundary(point, CRITERIA["pushout"], f"{where} point {index}"),
            "passfail": boundary(point, CRITERIA["passfail"], f"{where} point {index}"),
            "reference": reference[0] if reference else 0.0,
            "trials": len(point) + waits.get(index, 0),
        }
    return picked
