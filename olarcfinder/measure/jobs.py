# ---------------------------------------------------------------------------
# jobs.py : the search jobs that characterize and refine hand to the runner's pool
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from . import measure


@dataclass
class JobResult:
    cached: bool
    payload: object
    memory_mb: float | None = None


@dataclass
class Search:
    """One search job: a case of a constraint or pulse-width arc from one start, one part of
    its table. A part of a side state that is only checked carries the searched side
    state's seed of each of its points in `checks`."""
    candidate: object
    case: object
    start_kind: str
    settled: object = None
    part: object = None
    seed: object = None
    checks: dict | None = None
    searched_as: object = None


def search_job(setup, search):
    found, result = measure.measure_search(setup, search.candidate, search.case, search.settled,
                                           search.start_kind, search.part, search.seed, search.checks)
    return JobResult(result.cached, found, result.memory_mb)


def probe_job(setup, search, number, slews, seed, load_indices):
    found, result = measure.measure_probe(setup, search.candidate, search.case, search.settled, search.start_kind,
                                          number, slews, seed, load_indices)
    return JobResult(result.cached, found, result.memory_mb)
