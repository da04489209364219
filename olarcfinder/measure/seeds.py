# ---------------------------------------------------------------------------
# seeds.py : what a column job starts from, read from raw trial lines
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from . import bounds

# limits of a fitted tau and the least step of the law's value that it is fitted on, for a
# delay in seconds and an excursion in volts
LIMITS = {"delay": (0.1e-12, 100e-12, 0.01e-12), "excursion": (0.1e-3, 1.0, 0.1e-3)}


class SeedError(Exception):
    pass


@dataclass
class Seed:
    """A finished point as its neighbour sees it: both candidates and the gap between them in
    seconds, slope in s/s (0 when not known), tau, and the load index that set the push-out
    candidate."""
    bound: float
    gap: float
    slope: float
    tau: float
    passfail: float = 0.0
    load: int = 0


def _number(record, key, where):
    value = record.get(key)
    if not isinstance(value, float) or not math.isfinite(value):
        raise SeedError(f"{where}: trial line without a number for '{key}': {record}")
    return value


def _outcome(record, key, where):
    value = _number(record, key, where)
    if value not in (0.0, 1.0):
        raise SeedError(f"{where}: {key} {value} is neither pass nor fail")
    return value == 1.0


@dataclass
class Raw:
    """One point's raw candidates in seconds as the deck carries them: the push-out candidate,
    the load index that set it and the figures its law is fitted on, and the pass-fail
    candidate. A criterion that no load searched (a point only checked, whose checks passed)
    is None."""
    pushout: float | None
    passfail: float | None
    setter: int | None = None
    fit: tuple | None = None


def raw_bounds(trials, where):
    """Raw candidates of one point from its trial lines.

    The push-out candidate is the least verified push-out pass at the searched load, raised
    at each load whose push-out check failed to the least pass found there, and the load that
    raised it last is the setter. The pass-fail candidate follows the same rule over every
    trial's capture.
    """
    try:
        loads = bounds.point_loads(trials, where)
    except bounds.BoundError as error:
        raise SeedError(str(error)) from None
    if not loads:
        raise SeedError(f"{where}: no trial lines to seed from")

    raw = Raw(None, None)
    for load in loads:
        named = f"{where} load {load.index}"
        searched, captured, missed = [], [], []
        for record in load.trials:
            offset = _number(record, "offset", named)
            (captured if _outcome(record, "class", named) else missed).append(offset)
            if record.get("phase") in (bounds.PUSHOUT, bounds.PUSHOUT_CHECK):
                searched.append((offset, _outcome(record, "push", named), _number(record, "excess", named)))
        if load.pushout_searched:
            passes = [(offset, value) for offset, pushed, value in searched if pushed]
            if not passes:
                raise SeedError(f"{named}: no push-out pass to seed from")
            high, high_value = min(passes)
            fails = [(offset, value) for offset, pushed, value in searched if not pushed]
            low, low_value = max(fails) if fails else (None, None)
            raw.pushout, raw.setter = high, load.index
            raw.fit = (high, high_value, low, low_value, max(missed) if missed else None)
        if load.passfail_searched:
            if not captured:
                raise SeedError(f"{named}: no captured trial to seed from")
            raw.passfail = min(captured)
    return raw


def point_seed(trials, tau_before, where, criterion="delay"):
    """Seed from one point's trial lines, as the deck carries it to the next point.

    Both candidates and the setter are the raw ones of `raw_bounds`. Slope and tau come from
    the setter load's push-out pass and fail, with x0 at the greatest miss there, and tau is
    carried from `tau_before` where no fit is possible. The law's value is read as its excess
    over the criterion's limit, which the session prints to more digits.
    """
    raw = raw_bounds(trials, where)
    if raw.pushout is None or raw.passfail is None:
        raise SeedError(f"{where}: no load searched {'push-out' if raw.pushout is None else 'pass-fail'}")

    high, high_value, low, low_value, floor = raw.fit
    if low is None:
        raise SeedError(f"{where}: no push-out fail at load {raw.setter} to seed from")
    least, most, span = LIMITS[criterion]
    slope, tau = 0.0, tau_before
    if low_value > high_value + span:
        slope = (low_value - high_value) / (high - low)
        if floor is not None and low > floor:
            fitted = (low_value - high_value) / math.log((high - floor) / (low - floor))
            if least < fitted < most:
                tau = fitted
    return Seed(raw.pushout, raw.pushout - raw.passfail, slope, tau, raw.passfail, raw.setter)


def job_seeds(records, order, where, criterion="delay", tau=0.0):
    """Seed of every point of one job, tau carried along `order` from the job's own start, as
    the deck carries it."""
    try:
        trials, _, _ = bounds.point_lines(records, where)
    except bounds.BoundError as error:
        raise SeedError(str(error)) from None
    seeds = {}
    for index in order:
        if index not in trials:
            raise SeedError(f"{where}: point {index} has no trial lines")
        seed = point_seed(trials[index], tau, f"{where} point {index}", criterion)
        seeds[index], tau = seed, seed.tau
    return seeds


def job_raw(records, order, where):
    """Raw candidates of every point of one job, a side state only checked included."""
    try:
        trials, _, _ = bounds.point_lines(records, where)
    except bounds.BoundError as error:
        raise SeedError(str(error)) from None
    missing = [index for index in order if index not in trials]
    if missing:
        raise SeedError(f"{where}: points {missing} have no trial lines")
    return {index: raw_bounds(trials[index], f"{where} point {index}") for index in order}
