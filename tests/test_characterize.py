# ---------------------------------------------------------------------------
# test_characterize.py : report entries that assemble writes
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from olarcfinder.discover import arcs
from olarcfinder.check import bench
from olarcfinder.measure import characterize, measure
from olarcfinder.liberty import libfile
from olarcfinder.measure.characterize import CharacterisationError, JobResult

CASES  = Path(__file__).parent / "cases"
HEADER = libfile.read_header(CASES / "pulses_ours.lib")
FLOP   = "DFFHQNx1_ASAP7_75t_R"

WIDTHS = {
    ("D",  "rise"): [30, 9.9, 20.1, 35.2],
    ("D",  "fall"): [30, 9.9, 20.1, 35.2],
    ("!D", "rise"): [31, 9.0, 20.0, 41],
    ("!D", "fall"): [26, 27, 28, 41],
}


# two search loads keep the cases small; the set itself is tested once below
@pytest.fixture(autouse=True)
def two_loads(monkeypatch):
    monkeypatch.setattr(measure, "CONSTRAINT_LOAD_INDICES", (0, 1))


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


def payload(widths):
    return {"pushout": widths, "passfail": [width - 0.1 for width in widths],
            "reference": {str(index): 50.0 for index in range(len(widths))},
            "trials": {index: 10 + index for index in range(len(widths))}}


def assembled(widths=WIDTHS):
    made = setup()
    members = [pulse_arc("D"), pulse_arc("!D")]
    worst = arcs.Candidate("CLK", "CLK", "min_pulse_width", kind="mpw", required=False, worst_of=members)
    capacitance = {(pin, edge): 0.5 for pin in ("CLK", "D") for edge in ("rise", "fall")}
    ranges = {key: [0.4, 0.5] for key in capacitance}
    jobs = [(("capacitance", characterize._capacitance_job, (made,)), JobResult(False, (capacitance, ranges)))]
    for member in members:
        for case in member.cases:
            # the lighter load gives narrower widths here, so the written ones are those at 1.44 fF
            for load_index, less in ((0, 0.5), (1, 0.0)):
                widths_here = [width - less for width in widths[(member.when, case.table)]]
                jobs.append((("search", characterize._search_job,
                              (made, characterize.Search(member, case, load_index, "clocked"))),
                             JobResult(False, payload(widths_here))))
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
    report.update(wall_seconds=1.0, peak_session_mb=20.0)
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


def test_worse_load_is_kept_point_by_point_in_either_order():
    lighter, heavier = payload([10.0, 20.0]), payload([12.0, 18.0])
    for first, second in ((lighter, heavier), (heavier, lighter)):
        combined = characterize.over_loads({(0, "clocked"): first, (1, "clocked"): second}, HEADER.delay_loads)
        assert combined["pushout"] == [max(first["pushout"][0], second["pushout"][0]),
                                       max(first["pushout"][1], second["pushout"][1])]
        assert sorted(combined["loads"]) == sorted(f"{HEADER.delay_loads[i]:g}" for i in (0, 1))
    assert characterize.over_loads({(0, "clocked"): lighter, (1, "clocked"): heavier},
                                   HEADER.delay_loads)["pushout"] == [12.0, 20.0]


def test_held_start_counts_beside_the_clocked_one():
    clocked, held = payload([10.0, 20.0]), payload([14.0, 18.0])
    combined = characterize.over_loads({(0, "clocked"): clocked, (1, "clocked"): clocked, (1, "held"): held},
                                       HEADER.delay_loads)
    assert combined["pushout"] == [14.0, 20.0]
    assert f"{HEADER.delay_loads[1]:g} held" in combined["loads"]
    with pytest.raises(CharacterisationError, match="clocked"):
        characterize.over_loads({(0, "clocked"): clocked, (1, "held"): held}, HEADER.delay_loads)


def test_a_missing_load_fails():
    with pytest.raises(CharacterisationError, match="load indices"):
        characterize.over_loads({(1, "clocked"): payload([10.0])}, HEADER.delay_loads)


def test_report_keeps_both_loads():
    _, tables, _ = assembled()
    loads = tables["CLK->CLK min_pulse_width when D"]["rise"]["loads"]
    assert [loads[key]["pushout"] for key in sorted(loads, key=float)] == [[29.5, 9.4, 19.6, 34.7],
                                                                          [30, 9.9, 20.1, 35.2]]
    # the cost of a written point is the sum of its searches: 10 + index at each of the two loads
    table = tables["CLK->CLK min_pulse_width when D"]["rise"]
    assert (table["points"], table["searches"], table["trials_mean"], table["trials_worst"]) == (4, 2, 23.0, 26)


def setter(index, start="clocked", when="D"):
    return {"load": HEADER.delay_loads[index], "start": start, "when": when}


def test_setter_is_the_load_and_start_of_the_worst_point_in_either_order():
    lighter, heavier = payload([10.0, 20.0]), payload([12.0, 18.0])
    combined = characterize.over_loads({(0, "clocked"): lighter, (1, "clocked"): heavier}, HEADER.delay_loads, "D")
    assert combined["set_by"] == [setter(1), setter(0)]
    combined = characterize.over_loads({(0, "clocked"): heavier, (1, "clocked"): lighter}, HEADER.delay_loads, "D")
    assert combined["set_by"] == [setter(0), setter(1)]
    held = characterize.over_loads({(0, "clocked"): lighter, (1, "clocked"): lighter, (1, "held"): heavier},
                                   HEADER.delay_loads, "D")
    assert held["set_by"] == [setter(1, "held"), setter(0)]
    assert held["by_load"] == {f"{HEADER.delay_loads[0]:g}": [10.0, 20.0], f"{HEADER.delay_loads[1]:g}": [12.0, 20.0]}


def test_worst_condition_brings_its_own_setter_in_either_order():
    first = characterize.over_loads({(0, "clocked"): payload([10.0, 30.0]), (1, "clocked"): payload([11.0, 20.0])},
                                    HEADER.delay_loads, "D")
    second = characterize.over_loads({(0, "clocked"): payload([13.0, 5.0]), (1, "clocked"): payload([9.0, 6.0])},
                                     HEADER.delay_loads, "!D")
    for members in ((first, second), (second, first)):
        combined = characterize.worst(list(members), "constraint")
        assert combined["pushout"] == [13.0, 30.0]
        assert combined["set_by"] == [setter(0, when="!D"), setter(0, when="D")]
        assert combined["by_load"][f"{HEADER.delay_loads[1]:g}"] == [11.0, 20.0]


def test_report_names_what_set_each_written_width():
    _, tables, report = assembled()
    table = tables["CLK->CLK min_pulse_width"]["rise"]
    # the widths at 1.44 fF are the larger ones, and D and !D each set some points
    setters = [table["setters"][index] for index in table["set_by"]]
    assert [s["load"] for s in setters] == [1.44] * 4
    assert [s["when"] for s in setters] == ["!D", "D", "D", "!D"]
    summary = characterize.setting_summary(report, "test")
    kept = {entry["arc"]: entry for entry in summary["arcs"]}
    assert set(kept["CLK->CLK min_pulse_width"]["tables"]["rise"]) == {"by_load", "set_by", "setters"}
    assert all(not entry.get("internal") for entry in summary["arcs"])


def test_searches_at_exactly_the_chosen_loads_are_combined(monkeypatch):
    monkeypatch.setattr(measure, "CONSTRAINT_LOAD_INDICES", (0, 2, 3, 4, 5))
    loads = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
    payloads = {(index, "clocked"): payload([10.0 + index, 20.0 - index]) for index in (0, 2, 3, 4, 5)}
    combined = characterize.over_loads(payloads, loads, "")
    assert combined["pushout"] == [15.0, 20.0]
    assert [s["load"] for s in combined["set_by"]] == [23.04, 0.72]
    del payloads[(3, "clocked")]
    with pytest.raises(CharacterisationError, match="load indices"):
        characterize.over_loads(payloads, loads, "")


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
    whole = Search("arc", "case", 0, "clocked")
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
        columns_after_rows([("setup", "first", Search("arc", "case", 0, "clocked"), parts)],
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

