# ---------------------------------------------------------------------------
# test_arcs.py : candidate arcs of kit flops and latches
# ---------------------------------------------------------------------------
from functools import lru_cache
from pathlib import Path

from olarcfinder.discover import arcs, classify, kit, logic, netlist
from olarcfinder import cli
from olarcfinder.liberty import libfile

HAND = Path(__file__).parent / "cases" / "hand_cells.sp"


@lru_cache(maxsize=None)
def candidates(name):
    return arcs.candidates(classify.discover(netlist.read_cell(name)))


def arc(name, pin, related_pin, timing_type):
    (found,) = [c for c in candidates(name)
                if (c.pin, c.related_pin, c.timing_type, c.when) == (pin, related_pin, timing_type, "")]
    return found


def tables(candidate):
    return sorted(candidate.tables)


def case(candidate, table):
    (found,) = [c for c in candidate.cases if c.table == table]
    return found


# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------
def test_flop_arc_set():
    names = sorted((c.pin, c.related_pin, c.timing_type, c.when, c.required) for c in candidates("DFFHQNx1"))
    assert names == [("CLK", "CLK", "min_pulse_width", "",   False),
                     ("CLK", "CLK", "min_pulse_width", "!D", False),
                     ("CLK", "CLK", "min_pulse_width", "D",  False),
                     ("D",   "CLK", "hold_rising",     "",   True),
                     ("D",   "CLK", "setup_rising",    "",   True),
                     ("QN",  "CLK", "rising_edge",     "",   True)]
    for candidate in candidates("DFFHQNx1"):
        if candidate.required:
            assert sorted(candidate.tables) == ["fall", "rise"], candidate.name


def test_pulse_width_is_the_worst_of_both_data_levels():
    (unconditional,) = [c for c in candidates("DFFHQNx1") if c.timing_type == "min_pulse_width" and not c.when]
    assert not unconditional.cases
    assert sorted(member.when for member in unconditional.worst_of) == ["!D", "D"]
    for member in unconditional.worst_of:
        level = 0 if member.when == "!D" else 1
        assert all(case.inputs["D"] == level for case in member.cases)


def test_flop_setup_captures_new_data():
    rise = case(arc("DFFHQNx1", "D", "CLK", "setup_rising"), "rise")
    assert (rise.inputs["D"], rise.output_start, rise.output_final) == (0, 1, 0)


def test_flop_hold_starts_at_other_rail():
    for table in ("rise", "fall"):
        hold = case(arc("DFFHQNx1", "D", "CLK", "hold_rising"), table)
        assert hold.output_start == 1 - hold.output_final
    rise = case(arc("DFFHQNx1", "D", "CLK", "hold_rising"), "rise")
    assert (rise.inputs["D"], rise.output_final) == (0, 1)


def test_async_flop_required_arcs_have_cases():
    for candidate in candidates("DFFASRHQNx1"):
        if candidate.required:
            assert candidate.cases or candidate.worst_of, candidate.name


def kit_types(name, related_pin):
    cell = libfile.read_cells(kit.corner("tt").kit_lib, [kit.full_cell_name(name)])[kit.full_cell_name(name)]
    found = set()
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            if timing.attribute("related_pin").strip('"') == related_pin and pin.arguments[0] == "QN":
                found.add((timing.attribute("timing_type"), timing.attribute("timing_sense")))
    return found


def test_reset_and_set_arc_types_against_the_kit():
    ours = {pin: {(c.timing_type, c.timing_sense) for c in candidates("DFFASRHQNx1")
                  if c.related_pin == pin and c.pin == "QN"} for pin in ("RESETN", "SETN")}
    assert ours["RESETN"] == {("preset", "negative_unate")} == kit_types("DFFASRHQNx1", "RESETN")
    assert ours["SETN"] == {("clear", "positive_unate"), ("preset", "positive_unate")} \
        == kit_types("DFFASRHQNx1", "SETN")


def test_reset_conditions_split_on_data_only_while_the_master_is_open():
    found = [c.when for c in candidates("DFFASRHQNx1")
             if (c.related_pin, c.timing_type) == ("RESETN", "preset") and c.when and not c.internal]
    wanted = ["CLK * SETN", "!CLK * D * SETN", "!CLK * !D * SETN"]
    assert len(found) == len(wanted)
    for when in wanted:
        assert sum(logic.equivalent(when, other) for other in found) == 1, when


def test_recovery_captures_and_removal_holds():
    recovery = arc("DFFASRHQNx1", "RESETN", "CLK", "recovery_rising")
    removal = arc("DFFASRHQNx1", "RESETN", "CLK", "removal_rising")
    (recovery_case,) = recovery.worst_of[0].cases
    (removal_case,) = removal.worst_of[0].cases
    assert logic.equivalent(recovery.worst_of[0].when, "D * SETN")
    assert (recovery_case.inputs["RESETN"], recovery_case.output_start, recovery_case.output_final) == (0, 1, 0)
    assert (removal_case.output_start, removal_case.output_final, removal_case.criterion) == (1, 1, "excursion")


# ---------------------------------------------------------------------------
# Latch
# ---------------------------------------------------------------------------
def test_latch_arcs():
    through = arc("DHLx1", "Q", "D", "combinational")
    assert through.timing_sense == "positive_unate"
    assert tables(through) == ["fall", "rise"]
    assert tables(arc("DHLx1", "Q", "CLK", "rising_edge")) == ["fall", "rise"]
    assert tables(arc("DHLx1", "D", "CLK", "setup_falling")) == ["fall", "rise"]
    hold = arc("DHLx1", "D", "CLK", "hold_falling")
    assert tables(hold) == ["fall", "rise"]
    assert all(c.criterion == "excursion" for c in hold.cases)


# ---------------------------------------------------------------------------
# Clock gate
# ---------------------------------------------------------------------------
def test_clock_gate_discover_runs(capsys):
    assert cli.main(["discover", "ICGx1"]) == 0
    assert "class       clock gate" in capsys.readouterr().out


def test_gated_clock_needs_the_gate_open():
    gated = [c for c in candidates("ICGx1") if c.pin == "GCLK"]
    conditional = [c.when for c in gated if c.when and not c.internal]
    assert logic.equivalent(" + ".join(f"({w})" for w in conditional), "ENA + SE")
    assert len(conditional) == 2


def test_gate_turning_off_is_judged_on_the_idle_level():
    setup = arc("ICGx1", "ENA", "CLK", "setup_rising").worst_of[0]
    hold = arc("ICGx1", "ENA", "CLK", "hold_rising").worst_of[0]
    assert logic.equivalent(setup.when, "!SE")
    assert case(setup, "fall").criterion == "excursion"
    assert (case(setup, "rise").criterion, case(setup, "rise").output_final) == ("delay", 1)
    assert case(hold, "rise").criterion == "excursion"
    assert (case(hold, "fall").criterion, case(hold, "fall").output_final) == ("delay", 1)


def test_clock_gate_pulse_width_is_the_open_phase():
    pulse = [c for c in candidates("ICGx1") if c.timing_type == "min_pulse_width"]
    assert all(c.tables == ["fall"] for c in pulse)


def test_each_condition_runs_in_its_own_folder():
    from olarcfinder.measure import measure

    names = [measure._job_name(c) for c in candidates("DFFASRHQNx1")]
    assert len(names) == len(set(names))


def test_condition_is_the_worst_over_the_pins_it_leaves_free():
    (condition,) = [c for c in candidates("DFFASRHQNx1")
                    if (c.related_pin, c.timing_type, c.when) == ("RESETN", "preset", "CLK * SETN")]
    runs = condition.worst_of
    assert sorted(run.when for run in runs) == ["CLK * !D * SETN", "CLK * D * SETN"]
    assert all(run.internal and len(run.cases) == 1 for run in runs)
    assert sorted(run.cases[0].inputs["D"] for run in runs) == [0, 1]
    assert condition.tables == ["rise"]


def test_a_failed_run_rejects_its_condition_and_the_worst(monkeypatch, tmp_path):
    from olarcfinder.measure import characterize, confirm

    def verdict(setup, candidate):
        return "planted failure" if candidate.when == "ENA * SE" and candidate.pin == "GCLK" else ""

    monkeypatch.setattr(confirm, "confirm", verdict)
    setup = characterize.prepare("ICGx1", "tt", tmp_path, kinds=(classify.CLOCK_GATE,))
    (found,) = characterize.confirm_cells([setup], workers=1)
    rejected = {entry["arc"] for entry in found.rejected}
    assert rejected == {"CLK->GCLK combinational when ENA * SE", "CLK->GCLK combinational when ENA",
                        "CLK->GCLK combinational"}


def test_latch_reset_is_held_off_and_its_recovery_is_not_built():
    found = classify.discover(netlist.read_cell("DHLRx1", path=HAND))
    listed = arcs.candidates(found)
    for candidate in listed:
        for member in candidate.measured():
            for case in member.cases:
                assert "RN" in case.inputs, member.name
    recovery = next(c for c in listed if c.timing_type.startswith("recovery"))
    assert recovery.timing_type == "recovery_falling"
    assert "not built" in recovery.unsupported


def test_negative_edge_gate_arcs_confirm(tmp_path):
    from olarcfinder.measure import characterize

    setup = characterize.prepare("ICGNx1", "tt", tmp_path, path=HAND, kinds=(classify.CLOCK_GATE,))
    (found,) = characterize.confirm_cells([setup], workers=4)
    assert found.rejected == []
    assert {c.timing_type for c in found.confirmed} == {"combinational", "setup_falling", "hold_falling",
                                                        "min_pulse_width"}


# ---------------------------------------------------------------------------
# Combinational cells
# ---------------------------------------------------------------------------
def arc_set(name):
    return sorted((c.pin, c.related_pin, c.timing_type, c.timing_sense, c.when, c.internal)
                  for c in candidates(name))


def test_buffer_and_inverter_arcs():
    assert arc_set("BUFx2") == [("Y", "A", "combinational", "positive_unate", "", False)]
    assert arc_set("INVx1") == [("Y", "A", "combinational", "negative_unate", "", False)]


def test_inverter_cases_move_the_input_against_the_output():
    (inverter,) = candidates("INVx1")
    rise, fall = case(inverter, "rise"), case(inverter, "fall")
    assert (rise.inputs, rise.related_edge, rise.output_start, rise.output_final) == ({"A": 1}, "fall", 0, 1)
    assert (fall.inputs, fall.related_edge, fall.output_start, fall.output_final) == ({"A": 0}, "rise", 1, 0)
    assert rise.delay_from == ("A", "fall")


def test_exclusive_or_is_split_by_side_state():
    assert arc_set("XOR2xp5") == [("Y", "A", "combinational", "negative_unate", "B",  False),
                                  ("Y", "A", "combinational", "positive_unate", "!B", False),
                                  ("Y", "B", "combinational", "negative_unate", "A",  False),
                                  ("Y", "B", "combinational", "positive_unate", "!A", False)]
    (falling,) = [c for c in candidates("XOR2xp5") if c.related_pin == "A" and c.when == "B"]
    rise = case(falling, "rise")
    assert rise.inputs == {"A": 1, "B": 1} and rise.related_edge == "fall"


def test_one_sense_over_side_states_is_the_worst_of_them():
    found = [c for c in candidates("AO22x1") if c.related_pin == "A1"]
    (worst,) = [c for c in found if not c.internal]
    assert (worst.when, worst.timing_sense) == ("", "positive_unate")
    assert sorted(member.when for member in worst.worst_of) == ["A2 * !B2 * !B1", "A2 * !B2 * B1", "A2 * B2 * !B1"]
    assert all(member.internal and member.cases for member in worst.worst_of)


def test_undetermined_combinational_cell_has_no_arcs():
    found = classify.discover(netlist.read_cell("BUFx2"))
    found.notes.append("Y undetermined for some input levels")
    assert arcs.candidates(found) == []
