# ---------------------------------------------------------------------------
# conftest.py : known misses come from signoff/pending
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def _misses():
    # rows keyed by a test id ("tests/test_x.py::name") are failing cases kept as listed misses
    misses = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("tests/"):
            misses[words[0]] = words[1] if len(words) > 1 else ""
    return misses


def pytest_collection_modifyitems(config, items):
    misses = _misses()
    seen = set()
    for item in items:
        if item.nodeid in misses:
            seen.add(item.nodeid)
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))
    unknown = sorted(set(misses) - seen - {i for i in misses if "::" not in i})
    collected = {item.nodeid.split("::")[0] for item in items}
    stale = [m for m in unknown if m.split("::")[0] in collected]
    if stale:
        raise pytest.UsageError(f"signoff/pending names tests that do not exist: {', '.join(stale)}")
