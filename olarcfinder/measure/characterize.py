# ---------------------------------------------------------------------------
# characterize.py : confirm, measure and write one corner of some cells
# ---------------------------------------------------------------------------
import json
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from ..discover import arcs, classify, kit, netlist
from . import confirm, measure, refine, runner, runts
from .jobs import JobResult, Search, search_job as _search_job
from ..liberty import liberty, libfile
from ..discover.model import Arc, CellModel, Pin, Table


MEASURED_KINDS = (classify.FLIP_FLOP, classify.LATCH, classify.CLOCK_GATE, classify.COMBINATIONAL)


class CharacterisationError(Exception):
    pass


def _delay_job(setup, candidate, case):
    delay, transition, result = measure.measure_delay(setup, candidate, case)
    return JobResult(result.cached, (delay, transition), result.memory_mb)


def _capacitance_job(setup):
    return JobResult(False, measure.measure_capacitance(setup))


def _confirm_job(setup, candidate):
    return JobResult(False, confirm.confirm(setup, candidate))


@dataclass
class Confirmation:
    setup: object
    candidates: list
    confirmed: list
    rejected: list


def prepare(name, corner_name, root, pushout=0.10, flavour="R", path=None, kinds=MEASURED_KINDS):
    cell = netlist.read_cell(name, path=path, flavour=flavour)

    # A port that the cell drives and also reads back (CON of HAxp5) would be taken for an
    # input, and its source would fight the cell's own driver.
    driven = {t.drain for t in cell.transistors} | {t.source for t in cell.transistors}
    both = [port for port in cell.inputs if port in driven]
    if both:
        raise CharacterisationError(f"{cell.name}: port {', '.join(both)} is driven by the cell and also drives "
                                    f"a gate inside it; an output read back inside the cell is not characterised")
    discovery = classify.discover(cell)
    if discovery.kind not in kinds or (discovery.kind == classify.COMBINATIONAL and discovery.notes):
        known = "; ".join(discovery.notes) or f"the {discovery.kind} class is not characterised yet"
        raise CharacterisationError(f"{cell.name}: classed {discovery.kind}; {known}")
    corner = kit.corner(corner_name, kit.flavour_of(cell.name, flavour))
    header = libfile.read_header(corner.kit_lib)
    root = Path(root)
    return measure.Setup(discovery, corner, header, root, root / "cache", pushout)


def confirm_cells(setups, workers=None):
    """One transient check per candidate; an arc that is the worst of its conditions follows them."""
    listed = [(setup, arcs.candidates(setup.discovery)) for setup in setups]
    jobs = [(f"{short(setup)} confirm {candidate.name}", _confirm_job, (setup, candidate))
            for setup, candidates in listed for candidate in candidates if not candidate.worst_of]
    verdicts = runner.run_pool(jobs, workers)
    reasons = {(id(args[0]), args[1].name): verdict.payload for (_, _, args), verdict in zip(jobs, verdicts)}

    found = []
    for setup, candidates in listed:
        mine = {name: reason for (owner, name), reason in reasons.items() if owner == id(setup)}
        confirmed, rejected = [], []

        # members come before the arcs made from them, so a worst-of verdict reads theirs
        for candidate in candidates:
            if candidate.worst_of:
                mine[candidate.name] = confirm.worst_reason(candidate, mine)
            reason = mine[candidate.name]
            if reason:
                print(f"{short(setup)}: rejected {candidate.name}: {reason}", file=sys.stderr)
                rejected.append({"arc": candidate.name, "reason": reason, "required": candidate.required})
            else:
                print(f"{short(setup)}: confirmed {candidate.name}", file=sys.stderr)
                confirmed.append(candidate)
        found.append(Confirmation(setup, candidates, confirmed, rejected))
    return found


def characterize(names, corner_name="tt", root="build", workers=None, pushout=0.10, out=None, path=None):
    started = time.monotonic()
    setups = [prepare(name, corner_name, root, pushout, path=path) for name in names]

    # confirmation
    checked = confirm_cells(setups, workers)
    confirmed = {id(found.setup): found.confirmed for found in checked}
    rejected = {id(found.setup): found.rejected for found in checked}
    failures = [f"{found.setup.cell.name}: required arc {entry['arc']} not confirmed ({entry['reason']})"
                for found in checked for entry in found.rejected if entry["required"]]
    if failures:
        raise CharacterisationError("\n".join(failures))

    # delay tables first, because they size the windows of every search
    delay_jobs = [(f"{short(setup)} {candidate.name} {case.table}", _delay_job, (setup, candidate, case))
                  for setup in setups for candidate in confirmed[id(setup)] if candidate.kind == "delay"
                  for case in candidate.cases]
    delay_results = runner.run_pool(delay_jobs, workers)
    settled = {id(setup): measure.settling(setup, [result.payload for job, result in zip(delay_jobs, delay_results)
                                                   if job[2][0] is setup])
               for setup in setups}

    # pin capacitance and the first row of every searched table, then its columns, then every
    # part of the side states that are only checked
    first, searches = [], []
    for setup in setups:
        first.append((f"{short(setup)} pin capacitance", _capacitance_job, (setup,)))
        searches += search_plan(setup, confirmed[id(setup)], settled[id(setup)])
    rows = [(setup, label, search, parts) for setup, label, search, parts in searches if search.searched_as is None]
    for setup, label, whole, parts in rows:
        first.append((f"{label} {parts[0].name}", _search_job, (setup, replace(whole, part=parts[0]))))
    first_results = runner.run_pool(first, workers)
    by_row = iter(result for (_, function, _), result in zip(first, first_results) if function is _search_job)
    found = dict(zip((id(whole) for _, _, whole, _ in rows),
                     columns_after_rows(rows, [next(by_row) for _ in rows], workers)))
    found.update(checked_parts(searches, found, workers))
    grids, refinements = refine.refine(searches, found, confirmed, workers)

    # every search's parts as one result
    jobs, results = list(delay_jobs), list(delay_results)
    for job, result in zip(first, first_results):
        if job[1] is _capacitance_job:
            jobs.append(job)
            results.append(result)
    for setup, label, whole, _ in searches:
        parts_found = found[id(whole)]
        tables = measure.search_table(setup, whole.candidate, [result.payload for result in parts_found],
                                      grids[id(whole)])
        memory = max((result.memory_mb for result in parts_found if result.memory_mb is not None), default=None)
        jobs.append((label, _search_job, (setup, whole)))
        results.append(JobResult(all(result.cached for result in parts_found), tables, memory))

    written = []
    for setup in setups:
        mine = [(job, result) for job, result in zip(jobs, results) if job[2][0] is setup]
        model, report = assemble(setup, confirmed[id(setup)], mine)
        report["rejected"] = rejected[id(setup)]
        report["index_points"] = refinements.get(id(setup), [])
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
        summary = setting_summary(report, f"Made by olarcfinder characterize from the report {short(setup)}.json: "
                                          f"the load and side state that set each written constraint value")
        (folder / f"{short(setup)}.setters.json").write_text(json.dumps(summary, separators=(",", ":")) + "\n")
        written.append(path)
        print(f"{short(setup)}: wrote {path}", file=sys.stderr)
    return written


def search_plan(setup, candidates, settled):
    """Every search of a cell as (setup, label, search, parts). A free pin's side states are
    searched at their first level only, and each other level is checked against it."""
    searched_as = {}
    for candidate in candidates:
        members = candidate.worst_of
        if members and all(member.internal for member in members):
            for member in members[1:]:
                searched_as[id(member)] = members[0]
    plan, by_case = [], {}
    for candidate in sorted((c for c in candidates if c.kind != "delay"), key=lambda c: id(c) in searched_as):
        for case in candidate.cases:
            for start_kind in measure.starts_of(setup.discovery, case):
                label = f"{short(setup)} {candidate.name} {case.table} {start_kind}"
                search = Search(candidate, case, start_kind, settled)
                if id(candidate) in searched_as:
                    key = (id(searched_as[id(candidate)]), case.table, start_kind)
                    if key not in by_case:
                        raise CharacterisationError(f"{label}: the side state it is checked against has no "
                                                    f"{case.table} table from the {start_kind} start")
                    search.searched_as = by_case[key]
                    label += " checked"
                by_case[(id(candidate), case.table, start_kind)] = search
                plan.append((setup, label, search, measure.parts_of(setup, candidate)))
    return plan


def columns_after_rows(searches, rows, workers=None):
    """Every part's result of each search: its first part's result from `rows`, then its
    columns, each seeded from its own first-row point and run in one pool."""
    found = [[row] for row in rows]
    later, owners = [], []
    for number, (setup, label, whole, parts) in enumerate(searches):
        seeds = rows[number].payload["seeds"]
        for part in parts[1:]:
            if part.column not in seeds:
                raise CharacterisationError(f"{label}: the first row gave no seed for {part.name}")
            later.append((f"{label} {part.name}", _search_job,
                          (setup, replace(whole, part=part, seed=seeds[part.column]))))
            owners.append(number)
    for number, result in zip(owners, runner.run_pool(later, workers) if later else []):
        found[number].append(result)
    return found


def checked_parts(searches, found, workers=None):
    """Every part of each side state that is only checked, each point from the seed of the
    same point under the searched side state, all in one pool."""
    jobs, owners = [], []
    for setup, label, whole, parts in searches:
        if whole.searched_as is None:
            continue
        seeds = {}
        for result in found[id(whole.searched_as)]:
            seeds.update(result.payload["seeds"])
        for part in parts:
            missing = [index for index, _ in part.points if index not in seeds]
            if missing:
                raise CharacterisationError(f"{label}: the searched side state gave no seed for points {missing}")
            jobs.append((f"{label} {part.name}", _search_job,
                         (setup, replace(whole, part=part, checks={index: seeds[index] for index, _ in part.points}))))
            owners.append(id(whole))
    results = {}
    for owner, result in zip(owners, runner.run_pool(jobs, workers) if jobs else []):
        results.setdefault(owner, []).append(result)
    return results


def short(setup):
    return kit.short_cell_name(setup.cell.name)


def assemble(setup, candidates, job_results):
    discovery, header = setup.discovery, setup.header
    cell = setup.cell
    capacitance, ranges = next(result.payload for (label, function, _), result in job_results
                               if function is _capacitance_job)
    tables, searches, sides = {}, {}, {}
    for (label, function, args), result in job_results:
        if function is _capacitance_job:
            continue
        if function is _search_job:
            search = args[1]
            key = (id(search.candidate), search.case.table)
            searches.setdefault(key, {})[search.start_kind] = result.payload
            sides[key] = search.candidate.when
        else:
            candidate, case = args[1], args[2]
            tables[(id(candidate), case.table)] = result.payload
    for key, payloads in searches.items():
        tables[key] = over_starts(payloads, header.delay_loads, sides[key])

    # Pin.clock already carries the clock attribute
    extra = {name: {key: value for key, value in attributes.items() if key != "clock"}
             for name, attributes in discovery.pin_attributes.items()}
    pins = []
    for name in cell.inputs:
        rise, fall = capacitance[(name, "rise")], capacitance[(name, "fall")]
        pins.append(Pin(name, "input", max(rise, fall), rise, fall, clock=name == discovery.clock,
                        attributes=extra.pop(name, {})))
    for name in cell.outputs:
        attributes = extra.pop(name, {})
        function = "" if "state_function" in attributes else discovery.functions[name]
        pins.append(Pin(name, "output", function=function, attributes=attributes))
    for name, attributes in extra.items():
        pins.append(Pin(name, attributes.pop("direction", ""), attributes=attributes))

    model_arcs, report = [], {"cell": cell.name, "corner": setup.corner.name, "pushout": setup.pushout,
                              "class": discovery.kind, "clock": discovery.clock, "sense": discovery.sense,
                              "capacitance": {f"{p}/{e}": v for (p, e), v in capacitance.items()},
                              "capacitance_range": {f"{p}/{e}": v for (p, e), v in ranges.items()},
                              "arcs": []}
    for candidate in candidates:
        arc = Arc(candidate.pin, candidate.related_pin, candidate.timing_type, candidate.timing_sense,
                  candidate.when)
        entry = {"arc": candidate.name, "pin": candidate.pin, "related_pin": candidate.related_pin,
                 "timing_type": candidate.timing_type, "when": candidate.when, "tables": {}}
        if candidate.worst_of:
            entry["worst_of"] = [member.when for member in candidate.worst_of]
        if candidate.internal:
            entry["internal"] = True
        for case in _cases_of(candidate):
            if candidate.worst_of:
                payload = worst([tables[(id(member), case.table)] for member in candidate.worst_of],
                                candidate.kind)
                tables[(id(candidate), case.table)] = payload
            else:
                payload = tables[(id(candidate), case.table)]
            if candidate.kind == "delay":
                delay, transition = payload
                arc.tables[f"cell_{case.table}"] = Table(header.delay_slews, header.delay_loads, delay)
                arc.tables[f"{case.table}_transition"] = Table(header.delay_slews, header.delay_loads, transition)
                entry["tables"][case.table] = {"delay": delay, "transition": transition}
            else:
                if not candidate.internal and _has_none(payload["pushout"]):
                    raise CharacterisationError(f"{cell.name} {candidate.name} {case.table}: a written point has "
                                                f"no searched value under any side state")
                index = payload["index"]
                table = Table(index[0], index[1] if len(index) == 2 else [], payload["pushout"])
                arc.tables[f"{case.table}_constraint"] = table
                entry["tables"][case.table] = {**(_search_report(payload) if not candidate.worst_of else
                                                  {key: payload[key] for key in WORST_KEYS}),
                                               "index": payload["index"],
                                               **setting_fields(payload)}
                if candidate.kind == "mpw":
                    entry["tables"][case.table]["runt"] = _runt_marks(setup, candidate, case.table,
                                                                      payload["pushout"], payload["index"][0])
        if not candidate.internal:
            model_arcs.append(arc)
        report["arcs"].append(entry)

    area = kit.cell_area(cell.name, kit.flavour_of(cell.name))
    return CellModel(cell.name, area, pins, model_arcs, discovery.group, dict(discovery.cell_attributes)), report


def _runt_marks(setup, candidate, table, widths, slews):
    # a point of a side state that was only checked has no width of its own
    slews = list(slews)
    if isinstance(widths, list) and len(widths) == len(slews) and None in widths:
        slews, widths = [s for s, w in zip(slews, widths) if w is not None], [w for w in widths if w is not None]
        if not widths:
            return []
    try:
        return runts.runts(table, slews, widths, setup.vdd, setup.header)
    except runts.PulseError as error:
        raise CharacterisationError(f"{setup.cell.name} {candidate.name} {table}: {error}") from None


def _cases_of(candidate):
    return candidate.measured()[0].cases


# how far outside its candidate a check trial is placed, in library time units (ps)
CHECK_STEP = 0.1

# what a worst-of constraint table carries into the report
WORST_KEYS = ("pushout", "passfail")


def worst(payloads, kind):
    """Point by point worst over the conditions of one table: the largest delay, constraint or width.

    A delay point keeps the transition of the condition whose delay it took, and a
    constraint point the load, start and condition that set its push-out value.
    """
    if not payloads:
        raise CharacterisationError("a worst-of table has no measured condition")
    if kind == "delay":
        delays = numpy.array([payload[0] for payload in payloads], dtype=float)
        transitions = numpy.array([payload[1] for payload in payloads], dtype=float)
        pick = numpy.argmax(delays, axis=0)
        delay = numpy.take_along_axis(delays, pick[None], axis=0)[0]
        transition = numpy.take_along_axis(transitions, pick[None], axis=0)[0]
        return delay.tolist(), transition.tolist()
    # a side state that was only checked has no value (None) where its checks passed
    combined = {criterion: _largest([payload[criterion] for payload in payloads])
                for criterion in ("pushout", "passfail")}
    indices = [payload["index"] for payload in payloads if "index" in payload]
    if indices:
        if len(indices) != len(payloads) or any(index != indices[0] for index in indices):
            raise CharacterisationError(f"the tables of a worst-of arc have different indices: {indices}")
        combined["index"] = indices[0]
    if all("set_by" in payload for payload in payloads):
        pick = _largest_at([payload["pushout"] for payload in payloads])
        combined["set_by"] = _pick(pick, [payload["set_by"] for payload in payloads])
        loads = sorted({load for payload in payloads for load in payload["by_load"]}, key=float)
        combined["by_load"] = {load: searched_worst([payload["by_load"][load] for payload in payloads],
                                                    [payload["pushout"] for payload in payloads], combined["pushout"])
                               for load in loads}
    return combined


def _has_none(grid):
    return any(_has_none(item) for item in grid) if isinstance(grid, list) else grid is None


def _largest(grids):
    """Point by point largest of several grids, leaving out None; None where all are None."""
    if isinstance(grids[0], list):
        return [_largest([grid[i] for grid in grids]) for i in range(len(grids[0]))]
    found = [value for value in grids if value is not None]
    return max(found) if found else None


def _largest_at(grids):
    """Point by point index of the grid that holds the largest value, the first on a tie."""
    if isinstance(grids[0], list):
        return [_largest_at([grid[i] for grid in grids]) for i in range(len(grids[0]))]
    found = [(value, -number) for number, value in enumerate(grids) if value is not None]
    return -max(found)[1] if found else 0


def searched_worst(grids, values, written):
    """Point by point largest search bound at one load over several searches.

    A search that only checked this load bounds it at most 0.1 ps above the candidate it was
    checked against, which is at most its own value, or the written value where it has none.
    The largest search bound stands where it lies at least that far above every such one, and
    the point is None (checked) elsewhere.
    """
    if isinstance(grids[0], list):
        return [searched_worst([grid[i] for grid in grids], [value[i] for value in values], written[i])
                for i in range(len(grids[0]))]
    searched = [bound for bound in grids if bound is not None]
    if not searched:
        return None
    largest = max(searched)
    for bound, value in zip(grids, values):
        if bound is None and largest < (written if value is None else value) + CHECK_STEP - 1e-9:
            return None
    return largest


def _pick(choice, tables):
    """The entry of tables[choice] at every point of a nested list."""
    if numpy.ndim(choice) == 0:
        return tables[int(choice)]
    return [_pick(choice[i], [table[i] for table in tables]) for i in range(len(choice))]


def over_starts(payloads, loads, side=""):
    """Point by point worst of one table's searches from each start, each one's figures kept beside it.

    `payloads` is keyed by start kind and must hold the clocked start. Each point records the
    load, start and side condition that set its push-out value, and the search bound at every
    index load, None where that load was only checked.
    """
    if measure.CLOCKED not in payloads or set(payloads) - {measure.CLOCKED, measure.HELD}:
        raise CharacterisationError(f"searches from the starts {sorted(payloads)}, expected clocked "
                                    f"and at most held")
    kinds = [kind for kind in (measure.CLOCKED, measure.HELD) if kind in payloads]
    singles = []
    for kind in kinds:
        payload = payloads[kind]
        if sorted(payload["by_load"]) != list(range(len(loads))):
            raise CharacterisationError(f"{kind} search has bounds at load indices {sorted(payload['by_load'])}, "
                                        f"expected every one of the {len(loads)} index loads")
        singles.append({"pushout": payload["pushout"], "passfail": payload["passfail"], "index": payload["index"],
                        "set_by": _mapped(payload["setter"], lambda index, kind=kind: None if index is None else
                                          {"load": loads[int(index)], "start": kind, "when": side}),
                        "by_load": {f"{loads[index]:g}": payload["by_load"][index] for index in range(len(loads))}})
    combined = worst(singles, "constraint")
    combined["starts"] = {kind: payloads[kind] for kind in kinds}
    return combined


def _mapped(grid, function):
    """A nested list shaped as `grid` with `function` applied to every entry."""
    if isinstance(grid, list):
        return [_mapped(item, function) for item in grid]
    return function(grid)


def setting_fields(payload):
    """The search bound at each load, and what set each written point as an index into `setters`."""
    setters = []

    def index(grid):
        if isinstance(grid, list):
            return [index(item) for item in grid]
        if grid not in setters:
            setters.append(grid)
        return setters.index(grid)

    return {"by_load": {load: _rounded(values) for load, values in payload["by_load"].items()},
            "set_by": index(payload["set_by"]), "setters": setters}


def _rounded(values):
    if isinstance(values, list):
        return [_rounded(value) for value in values]
    return None if values is None else round(values, 3)


def setting_summary(report, note):
    """What the direct runs read from a report: every written constraint table's setters and
    the search bound at each load."""
    arcs_kept = []
    for entry in report["arcs"]:
        tables = {name: {key: table[key] for key in ("index", "by_load", "set_by", "setters")}
                  for name, table in entry["tables"].items() if "set_by" in table}
        if tables and not entry.get("internal"):
            arcs_kept.append({key: entry[key] for key in ("arc", "pin", "related_pin", "timing_type", "when")}
                             | {"tables": tables})
    return {"note": note, "cell": report["cell"], "corner": report["corner"], "arcs": arcs_kept}


def _search_report(payload):
    """Both criteria of a table with the cost of each written point, summed over its starts and
    loads, and the checks that failed and started a search."""
    per_point, failed, starts = {}, 0, {}
    for kind, one in payload["starts"].items():
        for index, trials in one["trials"].items():
            per_point[index] = per_point.get(index, 0) + trials
        failed += sum(one["failed_checks"].values())
        starts[kind] = {"trials": one["trials"], "failed_checks": one["failed_checks"],
                        "max_step_ps": round(one["max_step"] / 1e-12, 3)}
    trials = list(per_point.values())
    return {"pushout": payload["pushout"], "passfail": payload["passfail"], "starts": starts,
            "points": len(trials), "trials_mean": sum(trials) / len(trials), "trials_worst": max(trials),
            "failed_checks": failed}
