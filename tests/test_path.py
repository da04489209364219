# ---------------------------------------------------------------------------
# test_path.py : timed path, OpenSTA against ngspice
# ---------------------------------------------------------------------------
import subprocess
from bisect import bisect_right
from dataclasses import replace
from pathlib import Path

import pytest

from olarcfinder.discover import kit
from olarcfinder.liberty import libfile
from olarcfinder.check import path, roots
from olarcfinder.check.path import PS, FF, PathError, Figure

ROOT    = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "olarcfinder_tt.lib"
PERIOD  = 250e-12


def lookup(index_1, index_2, values, first, second):
    """Bilinear value of a table, straight on beyond the grid from its outer interval, as OpenSTA does."""
    def interval(axis, value):
        return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)

    i, j = interval(index_1, first), interval(index_2, second)
    across = (first - index_1[i]) / (index_1[i + 1] - index_1[i])
    down = (second - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - across) * (1 - down) * values[i][j] + across * (1 - down) * values[i + 1][j]
            + (1 - across) * down * values[i][j + 1] + across * down * values[i + 1][j + 1])


def table_of(cell, pin, related, name):
    timing = next(timing for timing in cell.child("pin", pin).children("timing")
                  if timing.attribute("related_pin") == related)
    group = timing.children(name)[0]
    first, second = group.numbers("index_1"), group.numbers("index_2")
    flat = group.numbers("values")
    return first, second, [flat[row * len(second):(row + 1) * len(second)] for row in range(len(first))]


@pytest.fixture(scope="module")
def library():
    return libfile.parse(LIBRARY.read_text(), str(LIBRARY))


def report(tmp_path, stages):
    return path.run_sta(LIBRARY, stages, PERIOD, tmp_path / "sta")


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("sta, ngspice, passes", [
    (109.99, 100.0, True), (110.01, 100.0, False),
    (90.01, 100.0, True), (89.99, 100.0, False),
    (-109.99, -100.0, True), (-110.01, -100.0, False),
])
def test_ten_percent_limit(sta, ngspice, passes):
    figure = Figure("setup slack D rise", sta * PS, ngspice * PS)
    assert path.agrees(figure) is passes
    assert path.table([figure])[1].endswith("pass" if passes else "MISS")


@pytest.mark.parametrize("sta, ngspice, passes", [
    (104.99, 100.0, True), (105.01, 100.0, False), (95.01, 100.0, True), (94.99, 100.0, False),
])
def test_five_percent_limit_of_the_arrival(sta, ngspice, passes):
    assert path.agrees(Figure("arrival D rise", sta * PS, ngspice * PS, path.ARRIVAL_LIMIT)) is passes


@pytest.mark.parametrize("sta, ngspice, passes", [
    (8.99, 7.0, True), (9.01, 7.0, False), (5.01, 7.0, True), (4.99, 7.0, False), (-1.0, 0.99, True),
])
def test_two_picosecond_limit_of_the_setup(sta, ngspice, passes):
    figure = Figure("setup D rise", sta * PS, ngspice * PS, 0.0, path.SETUP_LIMIT)
    assert path.agrees(figure) is passes
    assert "(2 ps)" in path.table([figure])[1]


# ngspice figures of reports/path_tt.md at P = 250 ps, in ps: arrival, P_min
NGSPICE = {"rise": (115.87, 122.6), "fall": (120.12, 118.1)}


def searched():
    return {edge: path.Search(edge, arrival * PS, 58.2 * PS, minimum * PS, (minimum - 0.1) * PS, 13, 0)
            for edge, (arrival, minimum) in NGSPICE.items()}


def misses(timings):
    return [figure.name for figure in path.figures(timings, searched(), PERIOD) if not path.agrees(figure)]


def test_doubled_setup_is_a_miss(tmp_path):
    timings = path.parse_report(report(tmp_path, path.STAGES), path.STAGES, PERIOD)
    assert misses(timings) == []
    doubled = {edge: replace(timing, setup=2 * timing.setup, slack=timing.slack - timing.setup)
               for edge, timing in timings.items()}
    assert "setup D rise" in misses(doubled)


def test_swapped_buffer_edges_are_a_miss(tmp_path):
    text = LIBRARY.read_text()
    start = text.index("cell (BUFx2_ASAP7_75t_R)")
    end = text.index("  cell (", start + 1) if "  cell (" in text[start + 1:] else len(text)
    body = text[start:end]
    for first, second in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        body = body.replace(first, "@").replace(second, first).replace("@", second)
    swapped = tmp_path / "swapped.lib"
    swapped.write_text(text[:start] + body + text[end:])
    timings = path.parse_report(path.run_sta(swapped, path.STAGES, PERIOD, tmp_path / "sta"), path.STAGES, PERIOD)
    assert {"arrival D rise", "arrival D fall"} & set(misses(timings))


# ---------------------------------------------------------------------------
# interpolation of the hand calculation
# ---------------------------------------------------------------------------
def test_lookup_off_the_grid_and_in_the_last_interval():
    first, second = [1.0, 2.0, 4.0], [10.0, 20.0, 40.0]
    values = [[1.0, 2.0, 4.0], [3.0, 7.0, 8.0], [5.0, 9.0, 17.0]]
    assert lookup(first, second, values, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 7) / 4)
    assert lookup(first, second, values, 3.0, 30.0) == pytest.approx((7 + 8 + 9 + 17) / 4)
    assert lookup(first, second, values, 3.0, 15.0) == pytest.approx((3 + 7 + 5 + 9) / 4)
    assert lookup(first, second, values, 1.0, 40.0) == 4.0

    # beyond the grid, as at the 0.54 fF D pin below the first load of 0.72 fF
    assert lookup(first, second, values, 0.5, 10.0) == pytest.approx(0.0)
    assert lookup(first, second, values, 1.0, 5.0) == pytest.approx(0.5)


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------
def test_missing_library_fails(tmp_path, capsys):
    assert path.main([str(tmp_path / "absent.lib"), "--root", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "absent.lib not found" in error and "Traceback" not in error
    assert not (tmp_path / "runs").exists()


def test_missing_tool_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert path.main([str(LIBRARY), "--root", str(tmp_path)]) == 1
    assert "not found on PATH" in capsys.readouterr().err


def test_library_without_buffer_fails(tmp_path):
    renamed = tmp_path / "renamed.lib"
    renamed.write_text(LIBRARY.read_text().replace("cell (BUFx2_ASAP7_75t_R)", "cell (BUFx2_ASAP7_75t_X)"))
    with pytest.raises(PathError, match="no cell BUFx2_ASAP7_75t_R"):
        path.check_library(renamed, 4)


@pytest.mark.parametrize("garble", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("OLF-STA fall\n", ""),
    lambda text: text.replace('"endpoint": "capture/D"', '"endpoint": "capture/CLK"', 1),
    lambda text: text.replace('"slack": ', '"slack": 9', 1),
    lambda text: text.replace('"margin"', '"margins"', 1),
    lambda text: "Warning: a line the script does not print\n" + text,
    lambda text: text.replace("OLF-STA end", "OLF-STA done"),
])
def test_garbled_report_fails(tmp_path, garble):
    text = report(tmp_path, 0)
    assert set(path.parse_report(text, 0, PERIOD)) == {"rise", "fall"}
    with pytest.raises(PathError):
        path.parse_report(garble(text), 0, PERIOD)


@pytest.mark.parametrize("stages", [0, path.STAGES])
def test_arrival_by_hand(tmp_path, library, stages):
    """Arrival and setup at the capture D from the library's own tables at OpenSTA's slews and loads."""
    timings = path.parse_report(report(tmp_path, stages), stages, PERIOD)
    flop = library.child("cell", path.FLOP)
    buffer = library.child("cell", path.BUFFER) if stages else None
    clock_slew = path.CLOCK_SLEW / PS
    for edge in ("rise", "fall"):
        timing = timings[edge]
        pins = {pin: (slew / PS, load / FF) for pin, _, slew, load in timing.pins}

        # every net carries its pin load only
        for index in range(stages + 1):
            driver = "launch/QN" if index == 0 else f"stage{index}/Y"
            cell, pin = (buffer, "A") if index < stages else (flop, "D")
            expected = cell.child("pin", pin).number(f"{edge}_capacitance")
            assert pins[driver][1] == pytest.approx(expected, abs=1e-3)

        total = lookup(*table_of(flop, "QN", "CLK", f"cell_{edge}"), clock_slew, pins["launch/QN"][1])
        for index in range(1, stages + 1):
            slew, _ = pins[f"stage{index}/A"]
            _, load = pins[f"stage{index}/Y"]
            total += lookup(*table_of(buffer, "Y", "A", f"cell_{edge}"), slew, load)
        assert timing.arrival / PS == pytest.approx(total, abs=0.5)

        slew, _ = pins["capture/D"]
        setup = lookup(*table_of(flop, "D", "CLK", f"{edge}_constraint"), slew, clock_slew)
        assert timing.setup / PS == pytest.approx(setup, abs=0.5)


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def test_clock_keeps_the_launch_pulse():
    edges = path.clock_edges(PERIOD)
    assert edges[-3:] == [(path.LAUNCH, 1), (path.LAUNCH + PERIOD / 2, 0), (path.LAUNCH + PERIOD, 1)]
    assert path.clock_edges(110e-12)[-2][0] == pytest.approx(path.LAUNCH + path.HIGH_MIN)
    with pytest.raises(PathError, match="low clock"):
        path.clock_edges(90e-12)


def test_flop_to_flop_run(tmp_path):
    bench = path.Bench(0, kit.corner("tt"), 0.7, 25.0, tmp_path, tmp_path / "cache")
    deck = path.deck(bench, "fall", PERIOD, "test")
    assert deck.startswith("* olarcfinder path run: test\n")
    run = path.simulate(bench, "fall", PERIOD, "fall_period")
    sta = path.parse_report(report(tmp_path, 0), 0, PERIOD)["fall"]
    assert path.agrees(Figure("arrival D fall", sta.arrival, run.arrival))
    assert 40 * PS < run.delay < 80 * PS


# ---------------------------------------------------------------------------
# kit paths in the report
# ---------------------------------------------------------------------------
@pytest.fixture
def kit_roots(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("FLOW_HOME", "/opt/orfs/flow")
    return monkeypatch


def test_paths_under_each_root(kit_roots):
    assert roots.rooted("/opt/pdk/asap7/models/ngspice/7nm_TT.pm") == "$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm"
    assert roots.rooted(Path("/opt/orfs/flow/platforms/asap7/lef/x.lef")) == "$FLOW_HOME/platforms/asap7/lef/x.lef"
    assert roots.rooted("/opt/pdk") == "$PDK_ROOT"
    assert roots.rooted("/opt/orfs/flow/") == "$FLOW_HOME"


def test_paths_under_neither_root_stay(kit_roots):
    for text in ("/opt/pdkx/asap7/x.sp", "/opt/orfs/flowx/x.lib", "/opt/orfs/README.md", "/opt",
                 "lib/olarcfinder_tt.lib", "opt/pdk/asap7/x.sp"):
        assert roots.rooted(text) == text


def test_unset_or_empty_root_leaves_its_paths(kit_roots):
    kit_roots.delenv("FLOW_HOME")
    assert roots.rooted("/opt/orfs/flow/platforms/x.lib") == "/opt/orfs/flow/platforms/x.lib"
    assert roots.rooted("/opt/pdk/asap7/x.sp") == "$PDK_ROOT/asap7/x.sp"
    kit_roots.setenv("PDK_ROOT", "")
    assert roots.rooted("/opt/pdk/asap7/x.sp") == "/opt/pdk/asap7/x.sp"


def test_root_with_trailing_slash(kit_roots):
    kit_roots.setenv("PDK_ROOT", "/opt/pdk/")
    assert roots.rooted("/opt/pdk/asap7/x.sp") == "$PDK_ROOT/asap7/x.sp"
    assert roots.rooted("/opt/pdkx/asap7/x.sp") == "/opt/pdkx/asap7/x.sp"


@pytest.mark.parametrize("outer, inner", [("PDK_ROOT", "FLOW_HOME"), ("FLOW_HOME", "PDK_ROOT")])
def test_deeper_root_names_the_path(kit_roots, outer, inner):
    kit_roots.setenv(outer, "/opt/kit")
    kit_roots.setenv(inner, "/opt/kit/inner")
    assert roots.rooted("/opt/kit/inner/x.lib") == f"${inner}/x.lib"
    assert roots.rooted("/opt/kit/other/x.lib") == f"${outer}/other/x.lib"


def test_garbled_path_fails(kit_roots):
    with pytest.raises(TypeError):
        roots.rooted(None)


def test_command_expands_back_in_the_shell(kit_roots):
    words = ["python3", "-m", "olarcfinder.check.pulses", "/opt/pdk/asap7/a b.lib",
             "--kit-lib=/opt/orfs/flow/x.lib", "--kit-lib", "/opt/orfs/flow", "--run", "make lib", "/tmp/x.lib"]
    command = roots.rooted_command(words)
    assert command == ("python3 -m olarcfinder.check.pulses $PDK_ROOT/'asap7/a b.lib' --kit-lib=$FLOW_HOME/x.lib "
                       "--kit-lib $FLOW_HOME --run 'make lib' /tmp/x.lib")
    done = subprocess.run(["sh", "-c", "printf '%s\\n' " + command.split(" ", 3)[3]],
                          capture_output=True, text=True, check=True)
    assert done.stdout.splitlines() == words[3:]


def test_report_names_the_kit_under_its_roots(kit_roots, tmp_path):
    timings = {edge: path.Timing(edge, arrival * PS, setup * PS, (PERIOD / PS - setup) * PS,
                                 (PERIOD / PS - setup - arrival) * PS, [])
               for edge, arrival, setup in (("rise", 118.4, 6.86), ("fall", 123.5, -1.17))}
    bench = path.Bench(path.STAGES, kit.corner("tt"), 0.7, 25.0, tmp_path, tmp_path / "cache")
    found = path.figures(timings, searched(), PERIOD)

    def written(library):
        return path.markdown(library, bench, PERIOD, timings, searched(), found, "python3 -m x", 1.0, 26, 26)

    text = written("lib/olarcfinder_tt.lib")
    committed = (ROOT / "reports" / "path_tt.md").read_text().splitlines()
    assert text.splitlines()[2] == committed[2]
    assert "| Model card | `$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` |" in text.splitlines()
    assert "| Model card | `$PDK_ROOT/asap7/models/ngspice/7nm_TT.pm` |" in committed
    assert "/opt/" not in text

    assert "from `$FLOW_HOME/lib/x.lib` with" in written("/opt/orfs/flow/lib/x.lib")
    kit_roots.delenv("FLOW_HOME")
    assert "from `/opt/orfs/flow/lib/x.lib` with" in written("/opt/orfs/flow/lib/x.lib")
