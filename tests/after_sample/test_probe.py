# ---------------------------------------------------------------------------
# test_probe.py : a probe fails below a bound and passes above it
# ---------------------------------------------------------------------------
import json
from pathlib import Path

from olarcfinder.discover import arcs
from olarcfinder.measure import characterize, measure, seeds

ROOT   = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "lib" / "tt" / "cells" / "DFFHQNx1.json"

# a grid point of the kit in the middle of the setup table
CONSTRAINED, RELATED = 40.0, 80.0


def test_probe_outcome_follows_the_searched_bound_at_its_load():
    # runs after make sample, from its delay tables and bounds; a missing report is a failure
    assert REPORT.is_file(), f"{REPORT} is missing: run make sample first"
    report = json.loads(REPORT.read_text())
    setup = characterize.prepare("DFFHQNx1", "tt", ROOT / "build")
    settled = measure.settling(setup, [(table["delay"], table["transition"]) for entry in report["arcs"]
                                       for table in entry["tables"].values() if "delay" in table])
    entry = next(entry for entry in report["arcs"] if entry["arc"] == "CLK->D setup_rising")
    table = entry["tables"]["rise"]
    first, second = table["index"]
    assert CONSTRAINED in first and RELATED in second, f"{REPORT}: the setup table has no point at 40/80 ps"
    row, column = first.index(CONSTRAINED), second.index(RELATED)
    pushout, passfail = table["pushout"][row][column], table["passfail"][row][column]
    setter = table["setters"][table["set_by"][row][column]]["load"]
    load = setup.header.delay_loads.index(setter)

    candidate = next(c for c in arcs.candidates(setup.discovery)
                     if c.name == "CLK->D setup_rising" and not c.worst_of)
    case = next(case for case in candidate.cases if case.table == "rise")
    slews = (40e-12, 80e-12)

    # the deck checks 0.1 ps outside the candidate: 0.5 ps inside the bound fails, 0.5 ps outside passes
    outcomes = {}
    for number, shift in ((1000, -0.6), (1001, 0.4)):
        seed = seeds.Seed((pushout + shift) * 1e-12, (pushout - passfail) * 1e-12, 0.0, 1e-12,
                          (passfail + shift) * 1e-12, load)
        found, _ = measure.measure_probe(setup, candidate, case, settled, measure.CLOCKED, number, slews, seed,
                                         [load])
        outcomes[shift] = found["failed"]
    assert outcomes == {-0.6: [load], 0.4: []}
