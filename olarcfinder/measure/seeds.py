# ---------------------------------------------------------------------------
# seeds.py : what a column job starts from, read from raw trial lines
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

from . import bounds

# limits of a fitted tau and the least step of the law's value that it is fitted on, for a
# delay in seconds and an excursion in volts
LIMITS = {"delay": (0.1e-12, 100e-12, 0.01e-12), "excursion": (0.1e-3, 1.0, 0.1e-3)}

# the guided deck's phase that searches the push-out bound
PUSHOUT_PHASE = 1.0


class SeedError(Exception):
    pass


@dataclass
class Seed:
    """A finished point as its neighbour sees it, in seconds (slope in s/s, 0 when not known)."""
    bound: float
    gap: float
    slope: float
    tau: float


def _number(record, key, where):
    value = record.get(key)
    if not isinstance(value, float) or not math.isfinite(value):
        raise SeedError(f"{where}: trial line without a number for '{key}': {record}")
    return value


def point_seed(trials, tau_before, where, criterion="delay"):
    """Seed from one point's trial lines: its last verified push-out pass and fail, its
    pass-fail fail, and tau fitted through them, or `tau_before` where no fit is possible.
    The law's value is the delay or the excursion that the criterion judges, read as its
    excess over the criterion's limit, which the session prints to more digits.

    Only trials of the push-out phases set the push-out bracket, so neither the far-pass
    reference nor a pass-fail trial does.
    """
    searched, captured, missed = [], [], []
    for record in trials:
        offset = _number(record, "offset", where)
        passed = _number(record, "class", where)
        if passed not in (0.0, 1.0):
            raise SeedError(f"{where}: class {passed} is neither pass nor fail")
        if passed:
            captured.append(offset)
        else:
            missed.append(offset)
        if record.get("phase") == PUSHOUT_PHASE:
            pushed = _number(record, "push", where)
            value = _number(record, "excess", where)
            searched.append((offset, pushed, value))
    passes = [(offset, delay) for offset, pushed, delay in searched if pushed == 1.0]
    fails = [(offset, delay) for offset, pushed, delay in searched if pushed != 1.0]
    if not passes or not fails:
        raise SeedError(f"{where}: no {'push-out pass' if not passes else 'push-out fail'} to seed from")
    high, high_delay = min(passes)
    low, low_delay = max(fails)
    if not captured:
        raise SeedError(f"{where}: no captured trial to seed from")

    least, most, span = LIMITS[criterion]
    gap = high - min(captured)
    slope, tau = 0.0, tau_before
    if low_delay > high_delay + span:
        slope = (low_delay - high_delay) / (high - low)
        floor = max(missed) if missed else None
        if floor is not None and low > floor:
            fitted = (low_delay - high_delay) / math.log((high - floor) / (low - floor))
            if least < fitted < most:
                tau = fitted
    return Seed(high, gap, slope, tau)


def job_seeds(records, order, where, criterion="delay"):
    """Seed of every point of one job, tau carried along `order` as the deck carries it."""
    try:
        trials, _, _ = bounds.point_lines(records, where)
    except bounds.BoundError as error:
        raise SeedError(str(error)) from None
    seeds, tau = {}, 0.0
    for index in order:
        if index not in trials:
            raise SeedError(f"{where}: point {index} has no trial lines")
        seed = point_seed(trials[index], tau, f"{where} point {index}", criterion)
        seeds[index], tau = seed, seed.tau
    return seeds
