# ---------------------------------------------------------------------------
# characterize.py : confirm, measure and write one corner of some cells
# ---------------------------------------------------------------------------
import json
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import arcs, bounds, classify, confirm, kit, liberty, libfile, measure, netlist, runner
from .model import Arc, CellModel, Pin, Table


class CharacterisationError(Exception):
    pass


@dataclass
class JobResult:
    cached: bool
    payload: object
    memory_mb: float | None = None


def _delay_job(setup, candidate, case):
    delay, transition, result = measure.measure_delay(setup, candidate, case)
    return JobResult(result.cached, (delay, transition), result.memory_mb)


def _search_job(setup, candidate, case, seeded):
    tables, result = measure.measure_search(setup, candidate, case, seeded)
    return JobResult(result.cached, tables, result.memory_mb)


def _capacitance_job(setup):
    return JobResult(False, measure.measure_capacitance(setup))


def _confirm_job(setup, candidate):
    return JobResult(False, confirm.confirm(setup, candidate))


def prepare(name, corner_name, root, pushout=0.10, flavour="R", path=None):
    cell = netlist.read_cell(name, path=path, flavour=flavour)
    discovery = classify.discover(cell)
    if discovery.kind not in (classify.FLIP_FLOP, classify.LATCH):
        raise CharacterisationError(f"{cell.name}: classed {discovery.kind}; "
                                    f"{'; '.join(discovery.notes) or 'no sequential arcs to measure'}")
    corner = kit.corner(corner_name, kit.flavour_of(cell.name, flavour))
    header = libfile.read_header(corner.kit_lib)
    root = Path(root)
    return measure.Setup(discovery, corner, header, root, root / "cache", pushout)


def characterize(names, corner_name="tt", root="build", workers=None, pushout=0.10, seeded=True, out=None,
                 path=None):
    started = time.monotonic()
    setups = [prepare(name, corner_name, root, pushout, path=path) for name in names]

    # confirmation
    jobs = []
    for setup in setups:
        for candidate in arcs.candidates(setup.discovery):
            jobs.append((f"{short(setup)} confirm {candidate.name}", _confirm_job, (setup, candidate)))
    verdicts = runner.run_pool(jobs, workers)
    confirmed = {id(setup): [] for setup in setups}
    rejected = {id(setup): [] for setup in setups}
    failures = []
    for (label, _, (setup, candidate)), verdict in zip(jobs, verdicts):
        reason = verdict.payload
        if reason:
            print(f"{short(setup)}: rejected {candidate.name}: {reason}", file=sys.stderr)
            rejected[id(setup)].append({"arc": candidate.name, "reason": reason})
            if candidate.required:
                failures.append(f"{setup.cell.name}: required arc {candidate.name} not confirmed ({reason})")
        else:
            print(f"{short(setup)}: confirmed {candidate.name}", file=sys.stderr)
            confirmed[id(setup)].append(candidate)
    if failures:
        raise CharacterisationError("\n".join(failures))

    # measurement
    jobs = []
    for setup in setups:
        jobs.append((f"{short(setup)} pin capacitance", _capacitance_job, (setup,)))
        for candidate in confirmed[id(setup)]:
            for case in candidate.cases:
                label = f"{short(setup)} {candidate.name} {case.table}"
                if candidate.kind == "delay":
                    jobs.append((label, _delay_job, (setup, candidate, case)))
                else:
                    jobs.append((label, _search_job, (setup, candidate, case, seeded)))
    results = runner.run_pool(jobs, workers)

    written = []
    for setup in setups:
        mine = [(job, result) for job, result in zip(jobs, results) if job[2][0] is setup]
        model, report = assemble(setup, confirmed[id(setup)], mine)
        report["rejected"] = rejected[id(setup)]
        report["wall_seconds"] = round(time.monotonic() - started, 1)
        report["peak_session_mb"] = max((result.memory_mb for _, result in mine
                                         if result.memory_mb is not None), default=None)
        folder = Path(out or Path(root) / "lib" / setup.corner.name / "cells")
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / f"{short(setup)}.lib"
        text = liberty.library_text(f"olarcfinder_{short(setup)}_{setup.corner.name}", setup.header,
                                    [liberty.cell_text(model, setup.header)],
                                    [f"{model.name} at {setup.corner.name}, written by olarcfinder characterize"])
        path.write_text(text)
        (folder / f"{short(setup)}.json").write_text(json.dumps(report, indent=1) + "\n")
        written.append(path)
        print(f"{short(setup)}: wrote {path}", file=sys.stderr)
    return written


def short(setup):
    return kit.short_cell_name(setup.cell.name)


def assemble(setup, candidates, job_results):
    discovery, header = setup.discovery, setup.header
    cell = setup.cell
    capacitance, ranges = next(result.payload for (label, function, _), result in job_results
                               if function is _capacitance_job)
    tables = {}
    for (label, function, args), result in job_results:
        if function is _capacitance_job:
            continue
        candidate, case = args[1], args[2]
        tables[(id(candidate), case.table)] = result.payload

    pins = []
    for name in cell.inputs:
        rise, fall = capacitance[(name, "rise")], capacitance[(name, "fall")]
        pins.append(Pin(name, "input", max(rise, fall), rise, fall, clock=name == discovery.clock))
    for name in cell.outputs:
        pins.append(Pin(name, "output", function=discovery.functions[name]))

    model_arcs, report = [], {"cell": cell.name, "corner": setup.corner.name, "pushout": setup.pushout,
                              "class": discovery.kind, "clock": discovery.clock, "sense": discovery.sense,
                              "capacitance": {f"{p}/{e}": v for (p, e), v in capacitance.items()},
                              "capacitance_range": {f"{p}/{e}": v for (p, e), v in ranges.items()},
                              "arcs": []}
    for candidate in candidates:
        arc = Arc(candidate.pin, candidate.related_pin, candidate.timing_type, candidate.timing_sense,
                  candidate.when)
        entry = {"arc": candidate.name, "tables": {}}
        for case in candidate.cases:
            payload = tables[(id(candidate), case.table)]
            if candidate.kind == "delay":
                delay, transition = payload
                arc.tables[f"cell_{case.table}"] = Table(header.delay_slews, header.delay_loads, delay)
                arc.tables[f"{case.table}_transition"] = Table(header.delay_slews, header.delay_loads, transition)
                entry["tables"][case.table] = {"delay": delay, "transition": transition}
            elif candidate.kind == "mpw":
                arc.tables[f"{case.table}_constraint"] = Table(header.mpw_slews, [], payload["pushout"])
                entry["tables"][case.table] = _search_report(payload)
            else:
                arc.tables[f"{case.table}_constraint"] = Table(header.constraint_constrained_slews,
                                                               header.constraint_related_slews,
                                                               payload["pushout"])
                entry["tables"][case.table] = _search_report(payload)
        model_arcs.append(arc)
        report["arcs"].append(entry)

    area = kit.cell_area(cell.name, kit.flavour_of(cell.name))
    return CellModel(cell.name, area, pins, model_arcs, discovery.group), report


def _search_report(payload):
    trials = list(payload["trials"].values())
    return {"pushout": payload["pushout"], "passfail": payload["passfail"],
            "reference": payload["reference"], "points": len(trials),
            "trials_mean": sum(trials) / len(trials), "trials_worst": max(trials)}
