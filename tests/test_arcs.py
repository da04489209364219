# ---------------------------------------------------------------------------
# test_arcs.py : candidate arcs of kit flops and latches
# ---------------------------------------------------------------------------
from functools import lru_cache

from olarcfinder import arcs, classify, cli, netlist


@lru_cache(maxsize=None)
def candidates(name):
    return arcs.candidates(classify.discover(netlist.read_cell(name)))


def arc(name, pin, related_pin, timing_type):
    (found,) = [c for c in candidates(name)
                if (c.pin, c.related_pin, c.timing_type) == (pin, related_pin, timing_type)]
    return found


def tables(candidate):
    return sorted(case.table for case in candidate.cases)


def case(candidate, table):
    (found,) = [c for c in candidate.cases if c.table == table]
    return found


# ---------------------------------------------------------------------------
# Flip-flop
# ---------------------------------------------------------------------------
def test_flop_arc_set():
    names = sorted((c.pin, c.related_pin, c.timing_type, c.required) for c in candidates("DFFHQNx1"))
    assert names == [("CLK", "CLK", "min_pulse_width", False),
                     ("D",   "CLK", "hold_rising",     True),
                     ("D",   "CLK", "setup_rising",    True),
                     ("QN",  "CLK", "rising_edge",     True)]
    for candidate in candidates("DFFHQNx1"):
        if candidate.required:
            assert tables(candidate) == ["fall", "rise"], candidate.name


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
            assert candidate.cases, candidate.name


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


def test_clock_gate_discover_runs():
    assert cli.main(["discover", "ICGx1"]) in (0, 1)
