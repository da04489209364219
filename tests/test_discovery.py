# ---------------------------------------------------------------------------
# test_discovery.py : switch levels, storage loops and cell classes
# ---------------------------------------------------------------------------
from functools import lru_cache
from pathlib import Path

import pytest

from olarcfinder.discover import classify, logic, netlist, switch
from olarcfinder import cli
from olarcfinder.discover.netlist import Transistor
from olarcfinder.discover.switch import FLOAT, HIGH, LOW, UNKNOWN
from olarcfinder.discover.topology import Component

CASES = Path(__file__).parent / "cases"
RAILS = {"VDD": HIGH, "VSS": LOW}


@lru_cache(maxsize=None)
def found(name):
    return classify.discover(netlist.read_cell(name))


def device(name, kind, drain, gate, source):
    body = "VDD" if kind == "p" else "VSS"
    return Transistor(name, kind, drain, gate, source, body, f"{kind}mos_rvt", 8.1e-8, 2e-8, 3)


# ---------------------------------------------------------------------------
# Switch level
# ---------------------------------------------------------------------------
def test_inverter_levels():
    part = Component(frozenset({"Y"}), [device("MN", "n", "Y", "A", "VSS"), device("MP", "p", "Y", "A", "VDD")],
                     ["A"], ["Y"])
    assert switch.evaluate(part, {**RAILS, "A": LOW})["Y"] == HIGH
    assert switch.evaluate(part, {**RAILS, "A": HIGH})["Y"] == LOW


def test_transmission_gate_off_floats():
    part = Component(frozenset({"Y"}), [device("MN", "n", "Y", "G", "D"), device("MP", "p", "Y", "GN", "D")],
                     ["G", "GN"], ["Y"])
    assert switch.evaluate(part, {**RAILS, "D": HIGH, "G": LOW, "GN": HIGH})["Y"] == FLOAT


def test_contention_unknown():
    part = Component(frozenset({"Y"}), [device("MN", "n", "Y", "B", "VSS"), device("MP", "p", "Y", "A", "VDD")],
                     ["A", "B"], ["Y"])
    assert switch.evaluate(part, {**RAILS, "A": LOW, "B": HIGH})["Y"] == UNKNOWN


# ---------------------------------------------------------------------------
# Storage loops
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, closed_low, closed_high", [
    ("DFFHQNx1",    1, 1),
    ("DFFLQNx2",    1, 1),
    ("DHLx1",       1, 0),
    ("DLLx2",       0, 1),
    ("ICGx1",       0, 1),
    ("DFFASRHQNx1", 1, 1),
])
def test_loops_per_clock_level(name, closed_low, closed_high):
    levels = found(name).loops_by_level["CLK"]
    assert (len(levels[LOW]), len(levels[HIGH])) == (closed_low, closed_high)


# ---------------------------------------------------------------------------
# Classes
# ---------------------------------------------------------------------------
def test_rising_flop():
    result = found("DFFHQNx1")
    assert (result.kind, result.clock, result.sense) == (classify.FLIP_FLOP, "CLK", "rising")
    assert result.group.kind == "ff"
    assert logic.equivalent(result.group.attributes["clocked_on"], "CLK")
    assert logic.equivalent(result.group.attributes["next_state"], "!D")
    assert result.functions == {"QN": "IQN"}


def test_falling_flop():
    result = found("DFFLQNx2")
    assert (result.kind, result.sense) == (classify.FLIP_FLOP, "falling")
    assert logic.equivalent(result.group.attributes["clocked_on"], "!CLK")


def test_high_latch():
    result = found("DHLx1")
    assert (result.kind, result.clock, result.sense) == (classify.LATCH, "CLK", "high")
    assert logic.equivalent(result.group.attributes["enable"], "CLK")
    assert logic.equivalent(result.group.attributes["data_in"], "D")


def test_low_latch():
    result = found("DLLx2")
    assert (result.kind, result.sense) == (classify.LATCH, "low")
    assert logic.equivalent(result.group.attributes["enable"], "!CLK")


@pytest.mark.parametrize("name, function", [
    ("INVx1",   "!A"),
    ("BUFx2",   "A"),
    ("XOR2xp5", "A^B"),
])
def test_combinational(name, function):
    result = found(name)
    assert result.kind == classify.COMBINATIONAL
    assert logic.equivalent(result.functions["Y"], function)


def test_unclocked_loop():
    path = CASES / "loop_unclocked.sp"
    result = classify.discover(netlist.read_cell("TLOOPx1", path=path))
    assert result.kind in (classify.UNCLOCKED, classify.COMBINATIONAL)
    assert result.notes
    assert logic.equivalent(result.functions["Y"], "!A")
    assert "class" in cli.discover_text("TLOOPx1", path=path)


# ---------------------------------------------------------------------------
# Clock gate and asynchronous pins
# ---------------------------------------------------------------------------
def test_clock_gate():
    result = found("ICGx1")
    assert (result.kind, result.clock, result.sense) == (classify.CLOCK_GATE, "CLK", "rising")
    assert result.cell_attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert result.group.kind == "statetable"
    assert result.group.variables == (("CLK", "ENA", "SE"), ("IQ",))
    rows = [" ".join(row.split()) for row in result.group.attributes["table"].split(",")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    assert logic.equivalent(result.pin_attributes["GCLK"]["state_function"], "CLK & IQ")
    assert result.pin_attributes["SE"] == {"clock_gate_test_pin": "true"}
    assert result.pin_attributes["ENA"] == {"clock_gate_enable_pin": "true"}


def test_asynchronous_flop():
    result = found("DFFASRHQNx1")
    assert (result.kind, result.clock, result.sense) == (classify.FLIP_FLOP, "CLK", "rising")
    assert result.async_pins == {"SETN": LOW, "RESETN": LOW}
    assert result.data_inputs == ["D"]
    attributes = result.group.attributes
    assert logic.equivalent(attributes["next_state"], "!D")
    assert logic.equivalent(attributes["clear"], "!SETN")
    assert logic.equivalent(attributes["preset"], "!RESETN")
    assert (attributes["clear_preset_var1"], attributes["clear_preset_var2"]) == ("L", "L")


def test_flops_and_latches_have_no_asynchronous_pin():
    for name in ("DFFHQNx1", "DFFLQNx2", "DHLx1", "DLLx2", "ICGx1"):
        assert found(name).async_pins == {}, name


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_clock_is_the_input_moving_most_loops(order):
    one, two, three = frozenset({"m1", "m2"}), frozenset({"s1", "s2"}), frozenset({"t1", "t2"})
    levels = {"A": {LOW: [one], HIGH: [two]}, "B": {LOW: [three], HIGH: [three]}}
    assert classify.pick_clock({pin: levels[pin] for pin in order}) == "A"
    levels["B"] = {LOW: [], HIGH: [three]}
    assert classify.pick_clock({pin: levels[pin] for pin in order}) == "A"
    assert classify.pick_clock({pin: levels[pin] for pin in order}, excluded=("A",)) == "B"
    assert classify.pick_clock({"A": {LOW: [one], HIGH: [one]}}) == ""


HAND = CASES / "hand_cells.sp"


def hand(name):
    return classify.discover(netlist.read_cell(name, path=HAND))


def test_negative_edge_gate_stores_the_enable():
    result = hand("ICGNx1")
    assert (result.kind, result.sense) == (classify.CLOCK_GATE, "falling")
    assert result.cell_attributes == {"clock_gating_integrated_cell": "latch_negedge"}
    rows = [" ".join(row.split()) for row in result.group.attributes["table"].split(",")]
    assert rows == ["H L : - : L", "H H : - : H", "L - : - : N"]
    assert logic.equivalent(result.pin_attributes["GCLK"]["state_function"], "CLK + !IQ")


def test_gate_without_test_pin():
    result = hand("ICGPx1")
    assert result.cell_attributes == {"clock_gating_integrated_cell": "latch_posedge"}
    assert "clock_gate_test_pin" not in str(result.pin_attributes)


def test_latch_with_reset():
    result = hand("DHLRx1")
    assert (result.kind, result.async_pins, result.data_inputs) == (classify.LATCH, {"RN": LOW}, ["D"])
    assert logic.equivalent(result.group.attributes["data_in"], "!D")
    assert logic.equivalent(result.group.attributes["clear"], "!RN")


def test_active_high_reset_of_a_flop():
    result = hand("DFFRHQNx1")
    assert result.async_pins == {"R": HIGH}
    assert logic.equivalent(result.group.attributes["preset"], "R")


def test_gate_reads_its_edge_from_the_recorded_sense(monkeypatch):
    from olarcfinder.discover import arcs

    real = classify.clock_sense
    monkeypatch.setattr(classify, "clock_sense",
                        lambda kind, level: real(kind, HIGH if level == LOW else LOW))
    result = classify.discover(netlist.read_cell("ICGx1"))
    assert result.cell_attributes["clock_gating_integrated_cell"] == "latch_negedge_precontrol"

    # the latch is closed at the level the wrong sense calls open, so nothing is loaded there
    assert any("stored level is undetermined" in note for note in result.notes)
    with pytest.raises(arcs.ArcError, match="stored level is undetermined for 4 of 4 levels of ENA, SE"):
        arcs.candidates(result)
