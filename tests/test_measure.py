# ---------------------------------------------------------------------------
# test_measure.py : decks against ngspice on small cases
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from olarcfinder.discover import arcs, classify, kit, netlist
from olarcfinder.measure import bounds, characterize, measure
from olarcfinder.liberty import libfile
from olarcfinder.measure.characterize import CharacterisationError

CASES = Path(__file__).parent / "cases"
PS, FF = 1e-12, 1e-15


def setup_for(cell, root, pushout=0.10):
    discovery = classify.discover(cell)
    corner = kit.corner("tt")
    header = libfile.read_header(corner.kit_lib)
    return measure.Setup(discovery, corner, header, Path(root), Path(root) / "cache", pushout)


def find(candidates, timing_type, pin=None):
    return next(c for c in candidates if c.timing_type == timing_type and pin in (None, c.pin)
                and c.cases)


# ---------------------------------------------------------------------------
# required arcs
# ---------------------------------------------------------------------------
def test_unconfirmed_setup_fails_the_cell(tmp_path):
    with pytest.raises(CharacterisationError, match="required arc CLK->D setup_rising not confirmed"):
        characterize.characterize(["SLOWDFFx1"], "tt", tmp_path, workers=2,
                                  path=CASES / "slow_flop.sp")
    assert not list(tmp_path.glob("lib/**/*.lib"))


# ---------------------------------------------------------------------------
# cache and initial state
# ---------------------------------------------------------------------------
def latch_delay(root, path):
    cell = netlist.read_cell("TLATx1", path=path)
    setup = setup_for(cell, root)
    arc = find(arcs.candidates(setup.discovery), "combinational")
    delay, _, result = measure.measure_delay(setup, arc, arc.cases[0], slews=[10], loads=[1.44])
    return delay[0][0], result


def test_fin_change_misses_the_cache(tmp_path):
    first, result = latch_delay(tmp_path, CASES / "latch_small.sp")
    assert not result.cached
    again, result = latch_delay(tmp_path, CASES / "latch_small.sp")
    assert result.cached and again == first

    # one more fin on the input stage's pull-up
    text = (CASES / "latch_small.sp").read_text()
    changed = tmp_path / "latch_wider.sp"
    changed.write_text(text.replace("MP3 a D VDD VDD pmos_rvt L=2e-08 nfin=2",
                                    "MP3 a D VDD VDD pmos_rvt L=2e-08 nfin=3"))
    wider, result = latch_delay(tmp_path, changed)
    assert not result.cached
    assert wider != first


def test_wrong_initial_state_is_named(tmp_path, monkeypatch):
    # no clock-in cycle, and .ic from the opposite stored state
    def unclocked(discovery, case):
        levels = measure.initial_levels(discovery, {**case.inputs, "D": 1 - case.inputs["D"]},
                                        1 - case.output_start)
        return measure.Start(levels, case.inputs, {pin: [] for pin in discovery.cell.inputs}, measure.LEAD)

    monkeypatch.setattr(measure, "clock_in", unclocked)
    cell = netlist.read_cell("TLATx1", path=CASES / "latch_small.sp")
    setup = setup_for(cell, tmp_path)
    arc = find(arcs.candidates(setup.discovery), "rising_edge")
    with pytest.raises(measure.MeasureError, match=r"CLK->Q rising_edge rise point 0: output started at"):
        measure.measure_delay(setup, arc, arc.cases[0], slews=[10], loads=[1.44])


def test_start_state_is_clocked_in():
    cell = netlist.read_cell("DFFHQNx1")
    discovery = classify.discover(cell)
    hold = find(arcs.candidates(discovery), "hold_rising")
    fall = next(case for case in hold.cases if case.table == "fall")

    # D falling in hold: a low D is clocked in, so QN starts high, then D rises
    start = measure.clock_in(discovery, fall)
    clock, data = start.edges["CLK"], start.edges["D"]
    assert len(clock) == 2 and len(data) == 1
    assert float(clock[0][0]) < float(clock[1][0]) < float(data[0][0]) < start.begin
    assert start.levels["QN"] == "1"

    # D falling in setup: the old D is the one clocked in and stays
    setup = find(arcs.candidates(discovery), "setup_rising")
    start = measure.clock_in(discovery, next(case for case in setup.cases if case.table == "fall"))
    assert start.edges["D"] == [] and start.levels["QN"] == "0"


def test_latch_start_opens_after_the_cycle():
    cell = netlist.read_cell("DHLx1")
    discovery = classify.discover(cell)
    setup = find(arcs.candidates(discovery), "setup_falling")
    start = measure.clock_in(discovery, setup.cases[0])
    # closed, open, closed, then open for the measured closing edge
    assert len(start.edges["CLK"]) == 3 and start.edges["D"] == []


def test_start_state_no_data_can_store_is_named():
    cell = netlist.read_cell("DFFASRHQNx1")
    discovery = classify.discover(cell)
    # RESETN low forces QN high whatever is clocked in
    forced = {"CLK": 0, "D": 0, "RESETN": 0, "SETN": 1}
    assert measure.clock_in(discovery, arcs.Case("fall", forced, 1, 0, "rise")).levels["QN"] == "1"
    with pytest.raises(measure.MeasureError, match="no data levels clocked in give QN=0"):
        measure.clock_in(discovery, arcs.Case("rise", forced, 0, 1, "rise"))


def test_asserted_pin_stays_asserted_through_the_cycle():
    cell = netlist.read_cell("DFFASRHQNx1")
    discovery = classify.discover(cell)
    recovery = find(arcs.candidates(discovery), "recovery_rising", "RESETN")
    start = measure.clock_in(discovery, recovery.cases[0])
    # RESETN is low from the start, the clock cycles under it, and only the measured release moves it
    assert start.inputs["RESETN"] == 0 and start.edges["RESETN"] == []
    assert len(start.edges["CLK"]) == 2 and start.levels["QN"] == "1"

    # a pulse of RESETN starts with it released, so the cycle runs with it off
    pulse = find(arcs.candidates(discovery), "min_pulse_width", "RESETN")
    start = measure.clock_in(discovery, pulse.cases[0])
    assert start.inputs["RESETN"] == 1


def test_gate_output_settles_before_the_measured_edge(tmp_path):
    # the preamble's last clock edge moves GCLK, which at 23.04 fF needs more than 100 ps
    setup = characterize.prepare("ICGx1", "tt", tmp_path, kinds=(classify.CLOCK_GATE,))
    arc = next(c for c in arcs.candidates(setup.discovery) if c.name == "CLK->GCLK combinational when ENA * !SE")
    rise = next(case for case in arc.cases if case.table == "rise")
    _, _, result = measure.measure_delay(setup, arc, rise, slews=[5], loads=[23.04])
    (record,) = result.records
    assert record["waited"] >= 1
    assert abs(record["start"]) < 0.007


# ---------------------------------------------------------------------------
# second simulations
# ---------------------------------------------------------------------------
HEADER = """* {title}
.include "{card}"
.include "cell.sp"
.temp 25
.option klu
vvdd VDD 0 0.7
vvss VSS 0 0
xcell VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
"""

RC_BODY = """vclk CLK 0 0
vstep S 0 pwl(0 0 20p 0 20.1p 0.7)
rdrive S D {ohms}
{ic}
.control
tran 0.05p 600p 0 0.5p uic
meas tran charge integ i(vstep) from=20p to=600p
meas tran final find v(D) at=600p
echo "RESULT charge=$&charge final=$&final"
.endc
.end
"""


def direct_run(folder, cell, card, title, body):
    """A deck written here, apart from the product's templates; returns its RESULT figures."""
    folder.mkdir()
    (folder / "cell.sp").write_text(cell.spice())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {kit.osdi_path()}\n")
    (folder / "deck.sp").write_text(HEADER.format(title=title, card=card) + body)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = re.search(r"RESULT (.*)", out)
    assert found, f"no RESULT line in {folder}"
    return {key: float(value) for key, value in (word.split("=") for word in found.group(1).split())}


def test_pin_capacitance_against_rc_charging(tmp_path):
    cell = netlist.read_cell("DFFHQNx1")
    setup = setup_for(cell, tmp_path)
    values, ranges = measure.measure_capacitance(setup)
    slew = setup.header.delay_slews[0] * setup.header.time_scale
    product = measure._capacitance_run(setup, "D", "rise", 0, {"CLK": 0}, slew)
    assert ranges[("D", "rise")][0] <= product <= values[("D", "rise")]

    # charge D through a resistor to the rail and count the charge the step delivers
    ohms = 20e3
    levels = measure.initial_levels(setup.discovery, {"CLK": 0, "D": 0}, 1)
    figures = direct_run(tmp_path / "rc", cell, setup.corner.model_card, "D pin charged through a resistor",
                         RC_BODY.format(ohms=ohms, ic=measure.ic_lines(setup.discovery, levels, 0.7)))
    assert figures["final"] > 0.69
    second = abs(figures["charge"]) / 0.7 / FF
    assert 0.4 < product < 0.8
    assert product == pytest.approx(second, rel=0.10)


def test_reference_is_taken_at_the_far_pass_end_at_every_load(tmp_path):
    cell = netlist.read_cell("DFFHQNx1")
    setup = setup_for(cell, tmp_path)
    arc = find(arcs.candidates(setup.discovery), "setup_rising")
    case = arc.cases[0]
    row = measure.Part("row", [(0, (5 * PS, 5 * PS)), (1, (5 * PS, 10 * PS))])
    settled = measure.settling_at(setup, arcs.candidates(setup.discovery), [5, 10], list(setup.header.delay_loads))
    deck = measure.search_deck(setup, arc, case, row.points, settled=settled, part=row)
    records = setup.run("seeded", deck).records
    for index, (constrained, related) in row.points:
        far_pass, _ = measure.bracket(arc, constrained, related)
        reference = [r for r in records if r["point"] == index and r["phase"] == 0]
        assert sorted(int(r["load"]) for r in reference) == list(range(7))
        assert all(r["offset"] == pytest.approx(far_pass, rel=1e-5) for r in reference)
    # the unseeded first point checks the far-fail end first
    first = [r for r in records if r["point"] == 0 and r["phase"] == 1]
    assert first[0]["offset"] == pytest.approx(measure.bracket(arc, 5 * PS, 5 * PS)[1], rel=1e-5)
    # the seeded point starts its search near the first point's bound, not at the far ends
    second = [r for r in records if r["point"] == 1 and r["phase"] == 1]
    assert second[0]["offset"] < 30 * PS

    # the reference at the lightest load agrees with the clock-to-output table of a separate delay deck
    delay_arc = find(arcs.candidates(setup.discovery), "rising_edge")
    fall = next(c for c in delay_arc.cases if c.table == "fall")
    load = setup.header.delay_loads[0]
    delay, _, _ = measure.measure_delay(setup, delay_arc, fall, slews=[5], loads=[load])
    first_reference = [r for r in records if r["point"] == 0 and r["phase"] == 0 and r["load"] == 0][0]["delay"]
    assert first_reference / PS == pytest.approx(delay[0][0], abs=0.5)


PASSFAIL_BODY = """vclk CLK 0 pwl(0 0 196.875p 0 203.125p 0.7)
vd D 0 pwl(0 0 {d0}p 0 {d1}p 0.7)
cload QN 0 0.72f
{ic}
.control
tran 0.1p 500p 0 1p uic
meas tran qend find v(QN) at=490p
echo "RESULT qend=$&qend"
.endc
.end
"""


def test_passfail_bound_holds_in_direct_runs(tmp_path):
    cell = netlist.read_cell("DFFHQNx1")
    setup = setup_for(cell, tmp_path)
    arc = find(arcs.candidates(setup.discovery), "setup_rising")
    case = arc.cases[0]
    settled = measure.settling_at(setup, arcs.candidates(setup.discovery), [5], list(setup.header.delay_loads))
    row = measure.Part("row", [(0, (5 * PS, 5 * PS))])
    deck = measure.search_deck(setup, arc, case, row.points, settled=settled, part=row)
    picked = bounds.pick_points(setup.run("passfail", deck).records, [0], arc.timing_type, "test", 7)[0]
    bound = picked.passfail / PS
    assert picked.pushout / PS > bound

    levels = measure.initial_levels(setup.discovery, case.inputs, case.output_start)
    finals = {}
    for offset in (bound + 0.5, bound - 0.5):
        centre = 200 - offset
        body = PASSFAIL_BODY.format(d0=f"{centre - 3.125:.4f}", d1=f"{centre + 3.125:.4f}",
                                    ic=measure.ic_lines(setup.discovery, levels, 0.7))
        finals[offset] = direct_run(tmp_path / f"direct{offset:+.1f}", cell, setup.corner.model_card,
                                    f"DFFHQNx1 setup, D rising {offset:.2f} ps before CLK", body)["qend"]
    assert finals[bound + 0.5] < 0.07
    assert finals[bound - 0.5] > 0.63


def test_capacitance_keeps_the_largest_side_level(tmp_path, monkeypatch):
    # unequal values in both orders of the side levels
    cell = netlist.read_cell("TLATx1", path=CASES / "latch_small.sp")
    setup = setup_for(cell, tmp_path)
    for low, high in ((0.3, 0.5), (0.5, 0.3)):
        figures = {0: low, 1: high}
        monkeypatch.setattr(measure, "_capacitance_run",
                            lambda setup, pin, edge, start, side, slew: figures[side[next(iter(side))]])
        values, ranges = measure.measure_capacitance(setup)
        assert values[("D", "rise")] == 0.5
        assert ranges[("D", "fall")] == (0.3, 0.5)


def test_slow_corner_output_gets_a_longer_window(tmp_path):
    cell = netlist.read_cell("TLATx1", path=CASES / "latch_small.sp")
    discovery = classify.discover(cell)
    corner = kit.corner("ss")
    header = libfile.read_header(corner.kit_lib)
    setup = measure.Setup(discovery, corner, header, tmp_path, tmp_path / "cache")
    arc = find(arcs.candidates(discovery), "combinational")
    delay, _, result = measure.measure_delay(setup, arc, arc.cases[0], slews=[5], loads=[46.08])
    (record,) = result.records
    assert record["extended"] >= 1
    assert record["class"] == "pass" and delay[0][0] > 0


# ---------------------------------------------------------------------------
# search windows
# ---------------------------------------------------------------------------
def settling_of(delays, transitions, pushout=0.10):
    slews, loads = [10 * PS, 20 * PS, 40 * PS], [0.72, 1.44]
    return measure.Settling(slews, loads, [[[v * PS for v in row] for row in table] for table in delays],
                            [[[v * PS for v in row] for row in table] for table in transitions], pushout)


# corners all differ, so a swapped axis or interval shows
DELAY      = [[50.0, 56.0], [52.0, 60.0], [58.0, 70.0]]
TRANSITION = [[18.0, 26.0], [21.0, 30.0], [27.0, 38.0]]


def test_window_by_hand_on_and_off_the_grid():
    settled = settling_of([DELAY], [TRANSITION])

    # on the grid at 1.44 fF: 1.1 * 60 + 1.25 * 30 + 50 = 153.5, up to a whole ps
    assert settled.window((20 * PS, 20 * PS), 1.44) == pytest.approx(154 * PS)

    # 15 ps, halfway in the first interval at 0.72 fF: 1.1 * 51 + 1.25 * 19.5 + 50 = 130.475
    assert settled.window((15 * PS, 10 * PS), 0.72) == pytest.approx(131 * PS)

    # 35 ps, three quarters into the last interval at 1.44 fF: 1.1 * 67.5 + 1.25 * 36 + 50 = 169.25
    assert settled.window((35 * PS, 10 * PS), 1.44) == pytest.approx(170 * PS)


def test_window_takes_the_worst_table_and_slew_in_either_order():
    later = [[[value + 10 for value in row] for row in DELAY]]
    for delays in ([DELAY] + later, later + [DELAY]):
        settled = settling_of(delays, [TRANSITION, TRANSITION])
        # 1.1 * 70 + 1.25 * 30 + 50 = 164.5 from the later table at 20 ps
        assert settled.window((20 * PS, 10 * PS), 1.44) == pytest.approx(165 * PS)
        assert settled.window((10 * PS, 20 * PS), 1.44) == pytest.approx(165 * PS)


@pytest.mark.parametrize("slews, load, message", [
    ((45 * PS, 10 * PS), 0.72, "outside the delay grid"),
    ((5 * PS, 10 * PS), 0.72, "outside the delay grid"),
    ((10 * PS, 10 * PS), 2.88, "not on the delay grid"),
])
def test_window_refuses_points_off_the_tables(slews, load, message):
    with pytest.raises(measure.MeasureError, match=message):
        settling_of([DELAY], [TRANSITION]).window(slews, load)


def test_window_refuses_a_garbled_table():
    with pytest.raises(measure.MeasureError, match="must be positive"):
        settling_of([[[0.0, 0.0]] * 3], [TRANSITION]).window((10 * PS, 10 * PS), 0.72)
    with pytest.raises(measure.MeasureError, match="no delay table"):
        measure.settling(setup_for(netlist.read_cell("DFFHQNx1"), "build"), [])


class FixedWindow:
    def __init__(self, window):
        self.value = window

    def window(self, slews, load):
        return self.value


def test_window_too_short_fails_the_job(tmp_path):
    # DFFHQNx1 at 46.08 fF: QN is within 10 % of its rail about 410 ps after the clock ramp ends;
    # the window sized for 11.52 fF (301 ps) is too short there, the one sized for 46.08 fF is not
    cell = netlist.read_cell("DFFHQNx1")
    setup = setup_for(cell, tmp_path)
    candidates = arcs.candidates(setup.discovery)
    arc = find(candidates, "setup_rising")
    loads = setup.header.delay_loads
    heavy, lighter = len(loads) - 1, len(loads) - 3
    row = measure.Part("row", [(0, (10 * PS, 10 * PS))])
    sized = measure.settling_at(setup, candidates, [10], list(loads))
    short = sized.window((10 * PS, 10 * PS), loads[lighter])
    assert short < 0.45 * sized.window((10 * PS, 10 * PS), loads[heavy])

    # the short window serves every lighter load, and the check at the heaviest one stops the point
    deck = measure.search_deck(setup, arc, arc.cases[0], row.points, settled=FixedWindow(short), part=row)
    with pytest.raises(bounds.BoundError, match=f"point 0: window too short, the far-pass reference at load {heavy}"):
        bounds.pick_points(setup.run("short", deck).records, [0], arc.timing_type, "short", 7)

    deck = measure.search_deck(setup, arc, arc.cases[0], row.points, settled=sized, part=row)
    picked = bounds.pick_points(setup.run("sized", deck).records, [0], arc.timing_type, "sized", 7)[0]
    assert picked.reference[heavy] > 150 * PS


def test_search_without_windows_is_refused(tmp_path):
    setup = setup_for(netlist.read_cell("DFFHQNx1"), tmp_path)
    arc = find(arcs.candidates(setup.discovery), "setup_rising")
    row = measure.Part("row", [(0, (10 * PS, 10 * PS))])
    with pytest.raises(measure.MeasureError, match="needs the delay tables"):
        measure.search_deck(setup, arc, arc.cases[0], row.points, part=row)
    with pytest.raises(measure.MeasureError, match="either a confirmation or a part"):
        measure.search_deck(setup, arc, arc.cases[0], row.points, settled=FixedWindow(200 * PS))
    with pytest.raises(measure.MeasureError, match="column 2 needs the seed"):
        measure.search_deck(setup, arc, arc.cases[0], row.points, settled=FixedWindow(200 * PS),
                            part=measure.Part("column2", row.points, 2))


# ---------------------------------------------------------------------------
# a collapsed time step
# ---------------------------------------------------------------------------
def search_records(point=0):
    # searched at 0.72 fF, then a reference and one check trial passing at each other load
    trials = [(0, 0, 100.0, 1, 1, 50.0), (0, 1, -100.0, 0, 0, 0.0), (0, 1, 1.0, 1, 1, 50.0), (0, 1, 0.95, 0, 0, 0.0)]
    trials += [item for load in range(1, 7) for item in ((load, 0, 100.0, 1, 1, 50.0), (load, 3, 1.1, 1, 1, 52.0))]
    lines = [{"point": point, "phase": float(phase), "offset": offset * PS, "class": float(passed),
              "push": float(pushed), "delay": delay * PS, "level": 0.7 * passed, "high": 0.7, "low": 0.0,
              "value": delay * PS, "excess": (delay - 55) * PS, "ref": 50 * PS, "step": 2.0, "load": float(load)}
             for load, phase, offset, passed, pushed, delay in trials]
    return lines + [{"point": point, "phase": "done", "trials": len(lines), "bound": 1.0 * PS, "passfail": 1.0 * PS,
                     "setter": 0.0, "gap": 0.0, "slope": 0.0, "tau": 0.0}]


def collapsing_setup(tmp_path, errors):
    setup = setup_for(netlist.read_cell("DFFHQNx1"), tmp_path)
    decks = []

    def run(job, deck):
        decks.append((job, deck))
        if len(decks) <= len(errors):
            raise measure.runner.RunError(errors[len(decks) - 1])
        return measure.runner.Result(search_records(), None, False, "key")
    object.__setattr__(setup, "run", run)
    return setup, decks


def flop_setup_search(setup, monkeypatch):
    monkeypatch.setattr(setup.header, "constraint_constrained_slews", [10.0])
    monkeypatch.setattr(setup.header, "constraint_related_slews", [10.0])
    arc = find(arcs.candidates(setup.discovery), "setup_rising")
    found, result = measure.measure_search(setup, arc, arc.cases[0], FixedWindow(300 * PS),
                                           part=measure.parts_of(setup, arc)[0])
    return measure.search_table(setup, arc, [found]), result


def test_collapsed_step_runs_the_table_again_at_half_the_step(tmp_path, monkeypatch):
    setup, decks = collapsing_setup(tmp_path, ["deck.sp: ngspice error at ngspice.log:1208: doAnalyses: TRAN:  "
                                               "Timestep too small; time = 2.7875e-10"])
    tables, _ = flop_setup_search(setup, monkeypatch)
    assert [job.endswith("_half_step") for job, _ in decks] == [False, True]
    assert " 0 2e-12 uic" in decks[0][1] and " 0 1e-12 uic" in decks[1][1]
    assert tables["max_step"] == pytest.approx(1e-12)
    assert tables["pushout"] == [[pytest.approx(1.0)]]


def test_other_errors_and_a_second_collapse_fail_the_job(tmp_path, monkeypatch):
    setup, decks = collapsing_setup(tmp_path, ["deck.sp: ngspice exited with status 1"])
    with pytest.raises(measure.runner.RunError, match="status 1"):
        flop_setup_search(setup, monkeypatch)
    assert len(decks) == 1
    collapse = "doAnalyses: TRAN:  Timestep too small; time = 2.7875e-10"
    setup, decks = collapsing_setup(tmp_path, [collapse, collapse])
    with pytest.raises(measure.runner.RunError, match="Timestep too small"):
        flop_setup_search(setup, monkeypatch)
    assert len(decks) == 2


# ---------------------------------------------------------------------------
# far-pass reference of a latch's setup
# ---------------------------------------------------------------------------
def test_latch_setup_reference_is_far_at_heavy_load(tmp_path, monkeypatch):
    # DHLx1 setup with D rising at 5 ps of both slews and 23.04 fF: D to Q is about 115 ps, so
    # a far-pass offset of 106.25 ps lets the closing edge reach the latch before Q has crossed
    setup = characterize.prepare("DHLx1", "tt", tmp_path)
    arc = find(arcs.candidates(setup.discovery), "setup_falling")
    case = next(c for c in arc.cases if c.table == "rise")
    row = measure.parts_of(setup, arc)[0]
    row.points = row.points[:1]
    references = []
    for margin in (measure.MARGIN, measure.MARGIN + 100 * PS):
        monkeypatch.setattr(measure, "MARGIN", margin)
        found, _ = measure.measure_search(setup, arc, case, FixedWindow(400 * PS), part=row)
        references.append(found["points"][0]["reference"][5])
    assert references[0] == pytest.approx(references[1], abs=0.05)


# ---------------------------------------------------------------------------
# a side state that is only checked
# ---------------------------------------------------------------------------
def test_side_state_whose_checks_all_pass_leaves_the_searched_value(tmp_path):
    # ICGx1 low clock pulse with ENA high at 5 ps: SE low is searched, SE high only checked
    setup = characterize.prepare("ICGx1", "tt", tmp_path)
    candidates = arcs.candidates(setup.discovery)
    parent = next(c for c in candidates if c.name == "CLK->CLK min_pulse_width when ENA")
    first, second = parent.worst_of
    assert first.internal and second.internal
    case = next(c for c in first.cases if c.table == "fall")
    other = next(c for c in second.cases if c.table == "fall")
    row = measure.Part("row", [(0, (5 * PS, 5 * PS))])
    settled = measure.settling_at(setup, candidates, [5], list(setup.header.delay_loads))

    found, _ = measure.measure_search(setup, first, case, settled, part=row)
    checked, _ = measure.measure_search(setup, second, other, settled, part=row, checks=found["seeds"])
    point = checked["points"][0]
    assert checked["seeds"] == {}
    assert point["failed_checks"] == 0, point
    assert (point["pushout"], point["passfail"], point["setter"]) == (None, None, None)
    assert all(bound is None for bound in point["by_load"].values())

    # the point as a one-point table of each side state, combined as characterize combines them
    loads = setup.header.delay_loads

    def one_point(result):
        values = result["points"][0]
        return {"pushout": [values["pushout"]], "passfail": [values["passfail"]], "setter": [values["setter"]],
                "by_load": {index: [bound] for index, bound in values["by_load"].items()}, "index": [[40.0]]}

    combined = characterize.worst([characterize.over_starts({"clocked": one_point(result)}, loads, member.when)
                                   for member, result in ((first, found), (second, checked))], "constraint")
    assert combined["pushout"][0] == pytest.approx(found["points"][0]["pushout"])
    assert combined["set_by"][0]["when"] == first.when
