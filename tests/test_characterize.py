# ---------------------------------------------------------------------------
# test_characterize.py : report entries that assemble writes
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from olarcfinder.discover import arcs
from olarcfinder.check import bench
from olarcfinder.measure import characterize
from olarcfinder.liberty import libfile
from olarcfinder.measure.characterize import CharacterisationError, JobResult

CASES  = Path(__file__).parent / "cases"
# the header of a small case, with the seven index loads of the kit's grid
HEADER = dataclasses.replace(libfile.read_header(CASES / "pulses_ours.lib"),
                             delay_loads=[0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08])
FLOP   = "DFFHQNx1_ASAP7_75t_R"

WIDTHS = {
    ("D",  "rise"): [30, 9.9, 20.1, 35.2],
    ("D",  "fall"): [30, 9.9, 20.1, 35.2],
    ("!D", "rise"): [31, 9.0, 20.0, 41],
    ("!D", "fall"): [26, 27, 28, 41],
}


def setup():
    discovery = SimpleNamespace(clock="CLK", kind="flip-flop", sense="rising", functions={"QN": "IQN"}, group=None,
                                pin_attributes={"CLK": {"clock": "true"}}, cell_attributes={})
    cell = SimpleNamespace(name=FLOP, inputs=["CLK", "D"], outputs=["QN"])
    return SimpleNamespace(discovery=discovery, header=HEADER, cell=cell, corner=SimpleNamespace(name="tt"),
                           pushout=0.10, vdd=HEADER.voltage)


def pulse_arc(when):
    cases = [arcs.Case(table, {"CLK": int(table == "fall"), "D": int(when == "D")}, 0, 1, table)
             for table in ("rise", "fall")]
    return arcs.Candidate("CLK", "CLK", "min_pulse_width", when=when, kind="mpw", required=False, cases=cases)


def payload(widths, setter=0, lighter=None):
    """One start's search table: searched at `setter`, the load below it searched too when
    `lighter` gives its widths, every other load only checked."""
    by_load = {index: [None] * len(widths) for index in range(len(HEADER.delay_loads))}
    by_load[setter] = list(widths)
    if lighter is not None:
        by_load[setter - 1] = list(lighter)
    return {"pushout": widths, "passfail": [width - 0.1 for width in widths], "setter": [setter] * len(widths),
            "by_load": by_load, "reference": {index: {setter: 50.0} for index in range(len(widths))},
            "trials": {index: 10 + index for index in range(len(widths))},
            "failed_checks": {index: int(lighter is not None) for index in range(len(widths))}, "max_step": 2e-12,
            "index": [list(HEADER.mpw_slews)]}


def assembled(widths=WIDTHS):
    made = setup()
    members = [pulse_arc("D"), pulse_arc("!D")]
    worst = arcs.Candidate("CLK", "CLK", "min_pulse_width", kind="mpw", required=False, worst_of=members)
    capacitance = {(pin, edge): 0.5 for pin in ("CLK", "D") for edge in ("rise", "fall")}
    ranges = {key: [0.4, 0.5] for key in capacitance}
    jobs = [(("capacitance", characterize._capacitance_job, (made,)), JobResult(False, (capacitance, ranges)))]
    for member in members:
        for case in member.cases:
            # searched at 0.72 fF, then a failed check searched 1.44 fF, whose wider widths are written
            widths_here = widths[(member.when, case.table)]
            lighter = [width - 0.5 if isinstance(width, (int, float)) else width for width in widths_here]
            jobs.append((("search", characterize._search_job, (made, characterize.Search(member, case, "clocked"))),
                         JobResult(False, payload(widths_here, 1, lighter))))
    model, report = characterize.assemble(made, members + [worst], jobs)
    return model, {entry["arc"]: entry["tables"] for entry in report["arcs"]}, report


def test_measured_tables_carry_runt_points():
    _, tables, _ = assembled()
    when_d = tables["CLK->CLK min_pulse_width when D"]

    # ramp 40 / 0.8 = 50 ps: share (35.2 + 50) / 100 = 0.852, 0.5964 V high, 0.1036 V low
    assert when_d["rise"]["runt"] == [
        {"slew": 10.0, "width": 9.9, "share": 0.896, "volts": 0.6272},
        {"slew": 40.0, "width": 35.2, "share": 0.852, "volts": 0.5964},
    ]
    assert when_d["fall"]["runt"] == [
        {"slew": 10.0, "width": 9.9, "share": 0.896, "volts": 0.0728},
        {"slew": 40.0, "width": 35.2, "share": 0.852, "volts": 0.1036},
    ]
    assert tables["CLK->CLK min_pulse_width when !D"]["fall"]["runt"] == []


def test_worst_of_marks_the_written_widths():
    # at 40 ps the worst is 41 ps from !D, no runt; at 10 ps it is 9.9 ps from D
    _, tables, _ = assembled()
    worst = tables["CLK->CLK min_pulse_width"]
    assert worst["rise"]["pushout"] == [31, 9.9, 20.1, 41]
    assert worst["rise"]["runt"] == [{"slew": 10.0, "width": 9.9, "share": 0.896, "volts": 0.6272}]

    swapped = {("D", table) if when == "!D" else ("!D", table): widths for (when, table), widths in WIDTHS.items()}
    _, tables, _ = assembled(swapped)
    assert tables["CLK->CLK min_pulse_width"]["rise"]["runt"] == worst["rise"]["runt"]


def test_bench_still_reads_the_report(tmp_path):
    _, tables, report = assembled()
    for key in ("trials_mean", "points", "pushout", "passfail", "trials_worst"):
        assert key in tables["CLK->CLK min_pulse_width when D"]["rise"]
    # characterize adds one entry a table family, here the pulse width without when
    root = next(entry for entry in report["arcs"] if entry["arc"] == "CLK->CLK min_pulse_width")
    index_points = [{"table": f"{FLOP} {root['arc']} {name}", "index": table["index"], "added": [[]],
                     "estimate_before_ps": 0.1, "estimate_after_ps": 0.1, "measured": [], "probes": 1,
                     "probes_failed": [], "probe_transients": 3, "point_transients": 0, "over_after": []}
                    for name, table in root["tables"].items()]
    report.update(wall_seconds=1.0, peak_session_mb=20.0, index_points=index_points)
    path = tmp_path / "DFFHQNx1.json"
    path.write_text(json.dumps(report))
    assert "CLK->CLK min_pulse_width when D" in bench.bench([path])


def test_clock_gate_attributes_reach_the_model():
    made = setup()
    made.cell = SimpleNamespace(name="ICGx1_ASAP7_75t_R", inputs=["CLK", "ENA", "SE"], outputs=["GCLK"])
    made.discovery = SimpleNamespace(
        clock="CLK", kind="clock gate", sense="rising", functions={"GCLK": "CLK * IQ"}, group=None,
        cell_attributes={"clock_gating_integrated_cell": "latch_posedge_precontrol"},
        pin_attributes={"CLK":  {"clock": "true", "clock_gate_clock_pin": "true"},
                        "GCLK": {"clock_gate_out_pin": "true", "state_function": "CLK * IQ"},
                        "IQ":   {"direction": "internal", "internal_node": "IQ"},
                        "ENA":  {"clock_gate_enable_pin": "true"},
                        "SE":   {"clock_gate_test_pin": "true"}})
    capacitance = {(pin, edge): 0.5 for pin in made.cell.inputs for edge in ("rise", "fall")}
    jobs = [(("capacitance", characterize._capacitance_job, (made,)), JobResult(False, (capacitance, {})))]
    model, _ = characterize.assemble(made, [], jobs)

    pins = {pin.name: pin for pin in model.pins}
    assert model.attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert list(pins) == ["CLK", "ENA", "SE", "GCLK", "IQ"]
    assert pins["CLK"].clock and pins["CLK"].attributes == {"clock_gate_clock_pin": "true"}
    assert pins["GCLK"].function == "" and pins["GCLK"].attributes["state_function"] == "CLK * IQ"
    assert (pins["IQ"].direction, pins["IQ"].attributes) == ("internal", {"internal_node": "IQ"})
    assert made.discovery.pin_attributes["IQ"]["direction"] == "internal"


@pytest.mark.parametrize("widths, message", [
    ([30, math.nan, 20.1, 35.2], "width nan is not a finite number"),
    ([30, 9.9, 20.1], "4 slews and 3 widths"),
    ([30, 0, 20.1, 35.2], "width 0 is not above zero"),
])
def test_garbled_width_fails_with_the_arc(widths, message):
    with pytest.raises(CharacterisationError, match=f"{FLOP} CLK->CLK min_pulse_width when D rise: {message}"):
        assembled({**WIDTHS, ("D", "rise"): widths})


def test_worse_start_is_kept_point_by_point_in_either_order():
    clocked, held = payload([10.0, 20.0]), payload([12.0, 18.0], setter=3)
    for first, second in ((clocked, held), (held, clocked)):
        combined = characterize.over_starts({"clocked": first, "held": second}, HEADER.delay_loads)
        assert combined["pushout"] == [12.0, 20.0]
        assert sorted(combined["starts"]) == ["clocked", "held"]


def test_a_missing_clocked_start_or_load_fails():
    with pytest.raises(CharacterisationError, match="expected clocked"):
        characterize.over_starts({"held": payload([10.0])}, HEADER.delay_loads)
    short = payload([10.0])
    del short["by_load"][6]
    with pytest.raises(CharacterisationError, match="every one of the 7 index loads"):
        characterize.over_starts({"clocked": short}, HEADER.delay_loads)


def test_report_keeps_the_cost_of_each_written_point():
    _, tables, _ = assembled()
    table = tables["CLK->CLK min_pulse_width when D"]["rise"]
    # 10 + index transients a point, one failed check each
    assert (table["points"], table["trials_mean"], table["trials_worst"], table["failed_checks"]) == (4, 11.5, 13, 4)
    assert table["starts"]["clocked"]["max_step_ps"] == 2.0
    assert table["by_load"]["0.72"] == [29.5, 9.4, 19.6, 34.7]
    assert table["by_load"]["1.44"] == [30, 9.9, 20.1, 35.2]
    assert table["by_load"]["2.88"] == [None] * 4


def setter(index, start="clocked", when="D"):
    return {"load": HEADER.delay_loads[index], "start": start, "when": when}


def test_setter_is_the_load_and_start_of_the_worst_point_in_either_order():
    clocked, held = payload([10.0, 20.0], setter=1), payload([12.0, 18.0], setter=4)
    combined = characterize.over_starts({"clocked": clocked, "held": held}, HEADER.delay_loads, "D")
    assert combined["set_by"] == [setter(4, "held"), setter(1)]
    combined = characterize.over_starts({"clocked": held, "held": clocked}, HEADER.delay_loads, "D")
    assert combined["set_by"] == [setter(4), setter(1, "held")]


@pytest.mark.parametrize("order", [1, -1])
def test_a_load_only_checked_by_one_start_has_no_bound(order):
    # both starts searched 0.72 fF; only the clocked one searched 1.44 fF
    clocked, held = payload([10.0, 20.0], setter=1, lighter=[9.0, 19.0]), payload([12.0, 18.0], setter=0)
    starts = dict([("clocked", clocked), ("held", held)][::order])
    combined = characterize.over_starts(starts, HEADER.delay_loads)
    assert combined["by_load"]["0.72"] == [12.0, 19.0]
    # the held start checked 1.44 fF against at most its own 12 and 18 ps: 10 ps says nothing
    # there, while 20 ps lies more than 0.1 ps above 18.1 ps and stands
    assert combined["by_load"]["1.44"] == [None, 20.0]


def test_worst_condition_brings_its_own_setter_in_either_order():
    first = characterize.over_starts({"clocked": payload([10.0, 30.0], setter=2)}, HEADER.delay_loads, "D")
    second = characterize.over_starts({"clocked": payload([13.0, 5.0], setter=5)}, HEADER.delay_loads, "!D")
    for members in ((first, second), (second, first)):
        combined = characterize.worst(list(members), "constraint")
        assert combined["pushout"] == [13.0, 30.0]
        assert combined["set_by"] == [setter(5, when="!D"), setter(2, when="D")]
        # !D only checked 2.88 fF, against at most 13 and 5 ps: 10 ps says nothing there, and 30 ps stands
        assert combined["by_load"][f"{HEADER.delay_loads[2]:g}"] == [None, 30.0]


def test_report_names_what_set_each_written_width():
    _, tables, report = assembled()
    table = tables["CLK->CLK min_pulse_width"]["rise"]
    # the widths at 1.44 fF are the written ones, and D and !D each set some points
    setters = [table["setters"][index] for index in table["set_by"]]
    assert [s["load"] for s in setters] == [1.44] * 4
    assert [s["when"] for s in setters] == ["!D", "D", "D", "!D"]
    summary = characterize.setting_summary(report, "test")
    kept = {entry["arc"]: entry for entry in summary["arcs"]}
    assert set(kept["CLK->CLK min_pulse_width"]["tables"]["rise"]) == {"index", "by_load", "set_by", "setters"}
    assert all(not entry.get("internal") for entry in summary["arcs"])


# ---------------------------------------------------------------------------
# rows, then columns
# ---------------------------------------------------------------------------
def test_each_column_takes_the_seed_of_its_own_first_row_point(monkeypatch):
    from olarcfinder.measure import runner
    from olarcfinder.measure.characterize import JobResult, Search, columns_after_rows
    from olarcfinder.measure.measure import Part

    pooled = []

    def pool(jobs, workers=None):
        # results come back in job order, whatever order the workers finish in
        pooled.append([args[1] for _, _, args in jobs])
        return [JobResult(False, {"points": {}, "seeds": {}, "max_step": 2e-12, "seed": args[1].seed})
                for _, _, args in reversed(jobs)][::-1]

    monkeypatch.setattr(runner, "run_pool", pool)
    whole = Search("arc", "case", "clocked")
    parts = [Part("row", [(0, ()), (1, ())]), Part("column0", [(2, ())], 0), Part("column1", [(3, ())], 1)]
    rows = [JobResult(True, {"seeds": {0: "seed of 0", 1: "seed of 1"}}),
            JobResult(True, {"seeds": {1: "other 1", 0: "other 0"}})]
    found = columns_after_rows([("setup", "first", whole, parts), ("setup", "second", whole, parts)], rows, 2)
    assert len(pooled) == 1
    assert [[result.payload.get("seed") for result in parts_found[1:]] for parts_found in found] == [
        ["seed of 0", "seed of 1"], ["other 0", "other 1"]]


def test_a_column_without_a_seed_fails():
    from olarcfinder.measure.characterize import JobResult, Search, columns_after_rows
    from olarcfinder.measure.measure import Part
    parts = [Part("row", []), Part("column2", [], 2)]
    with pytest.raises(CharacterisationError, match="no seed for column2"):
        columns_after_rows([("setup", "first", Search("arc", "case", "clocked"), parts)],
                           [JobResult(True, {"seeds": {0: "seed"}})])


def test_undetermined_combinational_cell_is_refused(monkeypatch, tmp_path):
    from olarcfinder.discover import classify
    discover = classify.discover

    def undetermined(cell):
        found = discover(cell)
        found.notes.append("Y undetermined for some input levels")
        return found

    monkeypatch.setattr(classify, "discover", undetermined)
    with pytest.raises(CharacterisationError, match="BUFx2_ASAP7_75t_R: classed combinational; Y undetermined"):
        characterize.prepare("BUFx2", "tt", tmp_path)


def test_combinational_cell_is_prepared(tmp_path):
    setup = characterize.prepare("XOR2xp5", "tt", tmp_path)
    assert setup.discovery.kind == "combinational" and setup.discovery.functions == {"Y": "(!A * B) + (A * !B)"}


def test_output_read_back_inside_the_cell_is_refused(tmp_path):
    with pytest.raises(CharacterisationError, match="HAxp5_ASAP7_75t_R: port CON is driven by the cell and also"):
        characterize.prepare("HAxp5", "tt", tmp_path)



# ---------------------------------------------------------------------------
# side states of a free pin
# ---------------------------------------------------------------------------
def free_pin_arcs():
    members = [pulse_arc("D"), pulse_arc("!D")]
    for member in members:
        member.internal = True
    parent = arcs.Candidate("CLK", "CLK", "min_pulse_width", kind="mpw", required=False, worst_of=members)
    return members, parent


def test_free_pin_is_searched_at_its_first_level_and_checked_at_the_others():
    made = setup()
    made.discovery.inactive = {}
    members, parent = free_pin_arcs()
    # the checked member listed first still comes after the one it is checked against
    plan = characterize.search_plan(made, [members[1], members[0], parent], settled="windows")
    searched = [search for _, _, search, _ in plan if search.searched_as is None]
    checked = [search for _, _, search, _ in plan if search.searched_as is not None]
    assert [(search.candidate.when, search.case.table) for search in searched] == [("D", "rise"), ("D", "fall")]
    assert [(search.candidate.when, search.searched_as.candidate.when, search.searched_as.case.table)
            for search in checked] == [("!D", "D", "rise"), ("!D", "D", "fall")]
    assert all(label.endswith("checked") for _, label, search, _ in plan if search.searched_as is not None)


def test_checked_parts_take_each_point_from_the_searched_side_state(monkeypatch):
    from olarcfinder.measure import runner
    made = setup()
    made.discovery.inactive = {}
    members, parent = free_pin_arcs()
    plan = characterize.search_plan(made, [members[0], members[1], parent], settled="windows")
    found = {id(search): [JobResult(True, {"seeds": {index: f"{search.case.table} seed {index}"
                                                     for index in range(len(HEADER.mpw_slews))}})]
             for _, _, search, _ in plan if search.searched_as is None}
    pooled = []

    def pool(jobs, workers=None):
        pooled.extend(args[1] for _, _, args in jobs)
        return [JobResult(False, {"points": {}}) for _ in jobs]

    monkeypatch.setattr(runner, "run_pool", pool)
    results = characterize.checked_parts(plan, found)
    assert len(results) == 2 and len(pooled) == 2
    for search in pooled:
        assert search.checks == {index: f"{search.case.table} seed {index}" for index in range(len(HEADER.mpw_slews))}

    # a point the searched side state gave no seed for stops the cell
    for results_found in found.values():
        del results_found[0].payload["seeds"][1]
    with pytest.raises(CharacterisationError, match=r"no seed for points \[1\]"):
        characterize.checked_parts(plan, found)


def checked_only(values, searched_at=None):
    """A side state that was only checked: None where every check passed, and a value where a
    failed push-out check searched `searched_at`."""
    found = payload([1.0] * len(values))
    found["pushout"] = list(values)
    found["passfail"] = [None] * len(values)
    found["setter"] = [None if value is None else searched_at for value in values]
    found["by_load"] = {index: [value if index == searched_at else None for value in values]
                        for index in range(len(HEADER.delay_loads))}
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_a_checked_side_state_adds_only_what_its_failed_checks_found(order):
    searched = characterize.over_starts({"clocked": payload([10.0, 20.0], setter=0)}, HEADER.delay_loads, "D")
    checked = characterize.over_starts({"clocked": checked_only([None, 21.0], searched_at=3)}, HEADER.delay_loads,
                                       "!D")
    combined = characterize.worst([searched, checked][::order], "constraint")
    assert combined["pushout"] == [10.0, 21.0]
    assert combined["set_by"] == [setter(0), setter(3, when="!D")]
    # the checked side state bounds 0.72 fF by 10.1 ps at the first point, so 10 ps is no bound there
    assert combined["by_load"]["0.72"] == [None, None]
    assert combined["by_load"]["5.76"] == [None, 21.0]


def test_a_written_point_with_no_value_under_any_side_state_fails():
    made = setup()
    members = [pulse_arc("D"), pulse_arc("!D")]
    for member in members:
        member.internal = True
    worst_arc = arcs.Candidate("CLK", "CLK", "min_pulse_width", kind="mpw", required=False, worst_of=members)
    capacitance = {(pin, edge): 0.5 for pin in ("CLK", "D") for edge in ("rise", "fall")}
    jobs = [(("capacitance", characterize._capacitance_job, (made,)), JobResult(False, (capacitance, {})))]
    for member in members:
        for case in member.cases:
            jobs.append((("search", characterize._search_job, (made, characterize.Search(member, case, "clocked"))),
                         JobResult(False, checked_only([None, 30.0, 31.0, 32.0], searched_at=1))))
    with pytest.raises(CharacterisationError, match="a written point has no searched value"):
        characterize.assemble(made, members + [worst_arc], jobs)
