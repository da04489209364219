# ---------------------------------------------------------------------------
# test_characterize.py : report entries that assemble writes
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from olarcfinder import arcs, bench, characterize, libfile
from olarcfinder.characterize import CharacterisationError, JobResult

CASES  = Path(__file__).parent / "cases"
HEADER = libfile.read_header(CASES / "pulses_ours.lib")
FLOP   = "DFFHQNx1_ASAP7_75t_R"

WIDTHS = {
    ("D",  "rise"): [30, 9.9, 20.1, 35.2],
    ("D",  "fall"): [30, 9.9, 20.1, 35.2],
    ("!D", "rise"): [31, 9.0, 20.0, 41],
    ("!D", "fall"): [26, 27, 28, 41],
}


def setup():
    discovery = SimpleNamespace(clock="CLK", kind="flip-flop", sense="rising", functions={"QN": "IQN"}, group=None)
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
            jobs.append((("search", characterize._search_job, (made, member, case, True)),
                         JobResult(False, payload(widths[(member.when, case.table)]))))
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


@pytest.mark.parametrize("widths, message", [
    ([30, math.nan, 20.1, 35.2], "width nan is not a finite number"),
    ([30, 9.9, 20.1], "4 slews and 3 widths"),
    ([30, 0, 20.1, 35.2], "width 0 is not above zero"),
])
def test_garbled_width_fails_with_the_arc(widths, message):
    with pytest.raises(CharacterisationError, match=f"{FLOP} CLK->CLK min_pulse_width when D rise: {message}"):
        assembled({**WIDTHS, ("D", "rise"): widths})
