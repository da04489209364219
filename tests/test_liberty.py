# ---------------------------------------------------------------------------
# test_liberty.py : Liberty writer, merge and tool read-back
# ---------------------------------------------------------------------------
import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from olarcfinder import kit, libfile, liberty, model

ROOT = Path(__file__).parent.parent
NAME = "olarcfinder_test"


@pytest.fixture(scope="module")
def header():
    return libfile.read_header(kit.corner("tt").kit_lib)


def grid_table(index_1, index_2, offset):
    values = [[offset + 0.25 * row + 3.0 * column for column in index_2] for row in index_1]
    return model.Table(list(index_1), list(index_2), values)


def flop(header, name="TESTDFF"):
    slews, loads = header.delay_slews, header.delay_loads
    constrained, related = header.constraint_constrained_slews, header.constraint_related_slews
    pulse = [20 + 0.5 * slew for slew in header.mpw_slews]
    hold = model.Table([5, 40, 320], [5, 320], [[1.234567, -2.5], [3.0, -4.0], [5.0, -6.0]])
    pins = [
        model.Pin("QN", "output", function="IQN"),
        model.Pin("CLK", "input", 0.5, 0.52, 0.48, clock=True),
        model.Pin("D", "input", 0.6, 0.61, 0.59),
    ]
    arcs = [
        model.Arc("QN", "CLK", "rising_edge", "non_unate", tables={
            "cell_rise":       grid_table(slews, loads, 20),
            "rise_transition": grid_table(slews, loads, 8),
            "cell_fall":       grid_table(slews, loads, 18),
            "fall_transition": grid_table(slews, loads, 7),
        }),
        model.Arc("D", "CLK", "setup_rising", tables={
            "rise_constraint": grid_table(constrained, related, 12),
            "fall_constraint": grid_table(constrained, related, 14),
        }),
        model.Arc("D", "CLK", "hold_rising", tables={"rise_constraint": hold, "fall_constraint": hold}),
        model.Arc("CLK", "CLK", "min_pulse_width", when="!D", tables={
            "rise_constraint": model.Table(header.mpw_slews, [], pulse),
            "fall_constraint": model.Table(header.mpw_slews, [], [pulse]),
        }),
    ]
    group = model.Group("ff", ("IQN", "IQNN"), {"clocked_on": "CLK", "next_state": "!D"})
    return model.CellModel(name, 0.3, pins, arcs, group)


def write_cell_library(path, header, *names):
    texts = [liberty.cell_text(flop(header, name), header) for name in names]
    path.write_text(liberty.library_text(NAME, header, texts, ["Written by the olarcfinder tests"]))
    return path


def cell_names(path):
    library = libfile.parse(path.read_text(), str(path))
    return [cell.arguments[0] for cell in library.children("cell")]


# ---------------------------------------------------------------------------
# Writer
# ---------------------------------------------------------------------------
def test_round_trip(tmp_path, header):
    path = write_cell_library(tmp_path / "one.lib", header, "TESTDFF")
    library = libfile.parse(path.read_text(), str(path))
    assert liberty.header_differences(header, libfile.read_header(path)) == []
    templates = [template.arguments[0] for template in library.children("lu_table_template")]
    assert templates == ["delay_template_7x7", "constraint_template_7x7",
                         "mpw_constraint_template_7x7", "constraint_template_3x2"]

    written = library.child("cell", "TESTDFF")
    assert written.number("area") == 0.3
    output = written.child("pin", "QN")
    assert output.number("max_capacitance") == max(header.delay_loads)
    assert written.child("pin", "CLK").attribute("clock") == "true"
    assert written.child("pin", "D").number("max_transition") == header.max_transition
    assert written.children("ff")[0].attribute("next_state") == "!D"

    original = flop(header)
    timings = [(pin.arguments[0], timing) for pin in written.children("pin")
               for timing in pin.children("timing")]
    assert len(timings) == len(original.arcs)
    for arc in original.arcs:
        timing = next(timing for pin, timing in timings
                      if pin == arc.pin and timing.attribute("timing_type") == arc.timing_type)
        for key, table in arc.tables.items():
            group = timing.children(key)[0]
            assert group.numbers("index_1") == pytest.approx(table.index_1, rel=1e-4)
            flat = [value for row in table.values for value in (row if isinstance(row, list) else [row])]
            assert group.numbers("values") == pytest.approx(flat, rel=1e-4)

    pulse = next(timing for pin, timing in timings if timing.attribute("timing_type") == "min_pulse_width")
    assert (pulse.attribute("when"), pulse.attribute("sdf_cond")) == ("!D", "~D")
    assert not next(timing for pin, timing in timings if pin == "QN").has("sdf_cond")


def test_opensta_reads_without_warning(tmp_path, header):
    path = write_cell_library(tmp_path / "one.lib", header, "TESTDFF")
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {NAME}/TESTDFF\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    assert "Reg Clk to Q" in output and "setup" in output and "width" in output, output


def test_yosys_reads_without_warning(tmp_path, header):
    path = write_cell_library(tmp_path / "one.lib", header, "TESTDFF")
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output, output


def test_five_significant_digits(header):
    text = liberty.cell_text(flop(header), header)
    assert '"1.2346, -2.5", \\' in text
    assert '"5, -6" \\' in text


@pytest.mark.parametrize("loads", [[3.0, 1.0, 2.0], [1.0, 3.0, 2.0]])
def test_max_capacitance_is_largest_load(header, loads):
    text = liberty.cell_text(flop(header), dataclasses.replace(header, delay_loads=loads))
    assert "max_capacitance : 3;" in text


def test_sdf_condition():
    assert liberty.sdf_condition("(!CLK * D) + (SE)") == "(~CLK & D) | (SE)"


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.arcs[0].tables["cell_rise"].values.pop(), r"values are \(6, 7\)"),
    (lambda cell: cell.arcs[2].tables["rise_constraint"].values[0].__setitem__(0, float("nan")), "nan"),
    (lambda cell: cell.arcs[0].tables.update(rise_constraint=cell.arcs[1].tables["rise_constraint"]),
     "rise_constraint does not belong to timing_type rising_edge"),
    (lambda cell: setattr(cell.pins[2], "capacitance", 0.0), "capacitance is 0.0"),
    (lambda cell: setattr(cell.arcs[1], "related_pin", "CK"), "names a pin the cell lacks"),
    (lambda cell: setattr(cell.group, "kind", "statetable"), "must be ff or latch"),
])
def test_bad_cell_fails(header, change, message):
    cell = flop(header)
    change(cell)
    with pytest.raises(libfile.LibertyError, match=message):
        liberty.cell_text(cell, header)


# ---------------------------------------------------------------------------
# Merge
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("B", "A"), ("A", "B")])
def test_merge_sorts_cells(tmp_path, header, order):
    files = {name: write_cell_library(tmp_path / f"{name}.lib", header, f"TESTDFF{name}")
             for name in order}
    merged = tmp_path / "merged.lib"
    liberty.merge([files[name] for name in order], merged, "olarcfinder_tt", ["merged"])

    text = merged.read_text()
    assert cell_names(merged) == ["TESTDFFA", "TESTDFFB"]
    assert liberty.cell_text(flop(header, "TESTDFFA"), header) in text
    assert libfile.read_header(merged).library == "olarcfinder_tt"


def test_merge_different_headers_fails(tmp_path, header):
    first = write_cell_library(tmp_path / "first.lib", header, "TESTDFFA")
    hotter = dataclasses.replace(header, temperature=header.temperature + 1)
    second = write_cell_library(tmp_path / "second.lib", hotter, "TESTDFFB")
    with pytest.raises(libfile.LibertyError, match="temperature") as caught:
        liberty.merge([first, second], tmp_path / "merged.lib", NAME, [])
    assert str(first) in str(caught.value) and str(second) in str(caught.value)


def test_merge_duplicate_cell_fails(tmp_path, header):
    first = write_cell_library(tmp_path / "first.lib", header, "TESTDFFA")
    second = write_cell_library(tmp_path / "second.lib", header, "TESTDFFB", "TESTDFFA")
    with pytest.raises(libfile.LibertyError, match="cell TESTDFFA is in both") as caught:
        liberty.merge([first, second], tmp_path / "merged.lib", NAME, [])
    assert str(second) in str(caught.value)


def test_merge_without_files_fails(tmp_path):
    with pytest.raises(libfile.LibertyError, match="no per-cell Liberty files"):
        liberty.merge([], tmp_path / "merged.lib", NAME, [])


def test_merge_command(tmp_path, header):
    first = write_cell_library(tmp_path / "first.lib", header, "TESTDFFB")
    second = write_cell_library(tmp_path / "second.lib", header, "TESTDFFA")
    merged = tmp_path / "merged.lib"
    command = [sys.executable, "-m", "olarcfinder.liberty", "merge", "--name", "olarcfinder_tt",
               "-o", str(merged), str(first), str(second)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert cell_names(merged) == ["TESTDFFA", "TESTDFFB"]
    assert merged.read_text().startswith("/* Written by olarcfinder */\n/* Command: python3 -m")

    missing = subprocess.run(command[:-1] + [str(tmp_path / "nokit.lib")], cwd=ROOT,
                             capture_output=True, text=True, timeout=120)
    assert missing.returncode == 1 and "nokit.lib" in missing.stderr
