# ---------------------------------------------------------------------------
# test_liberty.py : Liberty writer, merge and tool read-back
# ---------------------------------------------------------------------------
import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest

from olarcfinder.discover import kit, model
from olarcfinder.liberty import libfile, liberty

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NAME  = "olarcfinder_test"
GATE_TABLE = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"


@pytest.fixture(scope="module")
def header():
    return libfile.read_header(kit.corner("tt").kit_lib)


def grid_table(index_1, index_2, offset):
    values = [[offset + 0.25 * row + 3.0 * column for column in index_2] for row in index_1]
    return model.Table(list(index_1), list(index_2), values)


def delay_tables(header):
    slews, loads = header.delay_slews, header.delay_loads
    return {"cell_rise":       grid_table(slews, loads, 20),
            "rise_transition": grid_table(slews, loads, 8),
            "cell_fall":       grid_table(slews, loads, 18),
            "fall_transition": grid_table(slews, loads, 7)}


def flop(header, name="TESTDFF"):
    constrained, related = header.constraint_constrained_slews, header.constraint_related_slews
    pulse = [20 + 0.5 * slew for slew in header.mpw_slews]
    hold = model.Table([5, 40, 320], [5, 320], [[1.234567, -2.5], [3.0, -4.0], [5.0, -6.0]])
    pins = [
        model.Pin("QN", "output", function="IQN"),
        model.Pin("CLK", "input", 0.5, 0.52, 0.48, clock=True),
        model.Pin("D", "input", 0.6, 0.61, 0.59),
    ]
    arcs = [
        model.Arc("QN", "CLK", "rising_edge", "non_unate", tables=delay_tables(header)),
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


def clock_gate(header, name="TESTICG"):
    constrained, related = header.constraint_constrained_slews, header.constraint_related_slews
    pins = [
        model.Pin("CLK", "input", 0.5, 0.52, 0.48, clock=True, attributes={"clock_gate_clock_pin": "true"}),
        model.Pin("ENA", "input", 0.4, 0.41, 0.39, attributes={"clock_gate_enable_pin": "true"}),
        model.Pin("SE", "input", 0.3, 0.31, 0.29, attributes={"clock_gate_test_pin": "true"}),
        model.Pin("GCLK", "output", attributes={"clock_gate_out_pin": "true", "state_function": "CLK * IQ"}),
        model.Pin("IQ", "internal", attributes={"internal_node": "IQ"}),
    ]
    arcs = [
        model.Arc("GCLK", "CLK", "combinational", "positive_unate", tables=delay_tables(header)),
        model.Arc("ENA", "CLK", "setup_rising", when="!SE", tables={
            "rise_constraint": grid_table(constrained, related, 12),
            "fall_constraint": grid_table(constrained, related, 14),
        }),
        model.Arc("CLK", "CLK", "min_pulse_width", when="!ENA * !SE", tables={
            "fall_constraint": model.Table(header.mpw_slews, [], [25.0] * len(header.mpw_slews)),
        }),
    ]
    group = model.Group("statetable", (("CLK", "ENA", "SE"), ("IQ",)), {"table": GATE_TABLE})
    return model.CellModel(name, 0.26, pins, arcs, group, {"clock_gating_integrated_cell": "latch_posedge_precontrol"})


def exclusive_or(header, name="TESTXOR"):
    pins = [model.Pin("A", "input", 0.5, 0.52, 0.48), model.Pin("B", "input", 0.6, 0.61, 0.59),
            model.Pin("Y", "output", function="(!A * B) + (A * !B)")]
    arcs = [model.Arc("Y", "A", "combinational", "positive_unate", "!B", tables=delay_tables(header)),
            model.Arc("Y", "A", "combinational", "negative_unate", "B", tables=delay_tables(header)),
            model.Arc("Y", "B", "combinational", "positive_unate", "!A", tables=delay_tables(header)),
            model.Arc("Y", "B", "combinational", "negative_unate", "A", tables=delay_tables(header))]
    return model.CellModel(name, 0.087, pins, arcs, None)


def write_cell_library(path, header, *names, build=flop):
    texts = [liberty.cell_text(build(header, name), header) for name in names]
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


def read_with_opensta(tmp_path, header, cell, build):
    path = write_cell_library(tmp_path / "one.lib", header, cell, build=build)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell {NAME}/{cell}\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def test_opensta_reads_without_warning(tmp_path, header):
    output = read_with_opensta(tmp_path, header, "TESTDFF", flop)
    assert "Reg Clk to Q" in output and "setup" in output and "width" in output, output


def test_opensta_reads_clock_gate(tmp_path, header):
    output = read_with_opensta(tmp_path, header, "TESTICG", clock_gate)
    assert "IQ internal" in output and "combinational" in output and "setup" in output, output


def test_opensta_reads_combinational_cell(tmp_path, header):
    output = read_with_opensta(tmp_path, header, "TESTXOR", exclusive_or)
    assert "combinational" in output, output


@pytest.mark.parametrize("cell, build", [("TESTDFF", flop), ("TESTICG", clock_gate), ("TESTXOR", exclusive_or)])
def test_yosys_reads_without_warning(tmp_path, header, cell, build):
    path = write_cell_library(tmp_path / "one.lib", header, cell, build=build)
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
    (lambda cell: setattr(cell.group, "kind", "memory"), "must be ff, latch or statetable, not memory"),
    (lambda cell: setattr(cell.group, "kind", "statetable"), "statetable has no attribute clocked_on"),
])
def test_bad_cell_fails(header, change, message):
    cell = flop(header)
    change(cell)
    with pytest.raises(libfile.LibertyError, match=message):
        liberty.cell_text(cell, header)


def test_combinational_cell_has_no_storage_group(header):
    text = liberty.cell_text(exclusive_or(header), header)
    assert 'function : "(!A * B) + (A * !B)";' in text
    assert text.count('when : "') == 4
    assert "ff (" not in text and "latch (" not in text and "statetable" not in text


def clocked_arc(cell, header):
    cell.arcs.append(model.Arc("Y", "A", "rising_edge", "non_unate", tables=delay_tables(header)))


def no_function(cell, header):
    cell.pins[2].function = ""


@pytest.mark.parametrize("change", [clocked_arc, no_function])
def test_cell_without_group_needs_a_function_and_combinational_arcs(header, change):
    cell = exclusive_or(header)
    change(cell, header)
    with pytest.raises(libfile.LibertyError, match="storage group must be ff, latch or statetable, not None"):
        liberty.cell_text(cell, header)


# ---------------------------------------------------------------------------
# Clock gate
# ---------------------------------------------------------------------------
def test_clock_gate_statetable_and_attributes(header):
    text = liberty.cell_text(clock_gate(header), header)
    assert ('    statetable ("CLK ENA SE", "IQ") {\n'
            '      table : "L L L : - : L, \\\n'
            '               L L H : - : H, \\\n'
            '               L H L : - : H, \\\n'
            '               L H H : - : H, \\\n'
            '               H - - : - : N";\n'
            '    }\n'
            '    pin (IQ) {\n'
            '      direction : internal;\n'
            '      internal_node : "IQ";\n'
            '    }\n  }\n') in text

    cell = libfile.parse(f"library (x) {{\n{text}}}\n", "clock gate").child("cell", "TESTICG")
    assert cell.attribute("clock_gating_integrated_cell") == "latch_posedge_precontrol"
    (table,) = cell.children("statetable")
    assert table.arguments == ["CLK ENA SE", "IQ"]
    assert " ".join(table.attribute("table").split()) == GATE_TABLE

    pins = {pin.arguments[0]: pin for pin in cell.children("pin")}
    expected = {
        "CLK":  ("input", "clock_gate_clock_pin", "true"),
        "ENA":  ("input", "clock_gate_enable_pin", "true"),
        "SE":   ("input", "clock_gate_test_pin", "true"),
        "GCLK": ("output", "clock_gate_out_pin", "true"),
        "IQ":   ("internal", "internal_node", "IQ"),
    }
    for name, (direction, key, value) in expected.items():
        assert pins[name].attribute("direction") == direction
        assert pins[name].attribute(key) == value
    assert pins["GCLK"].attribute("state_function") == "CLK * IQ"
    assert not pins["GCLK"].has("function")
    assert pins["CLK"].attribute("clock") == "true"
    assert not pins["IQ"].has("related_power_pin") and not pins["IQ"].children("timing")


def set_pin_attribute(name, key, value):
    def change(cell):
        next(pin for pin in cell.pins if pin.name == name).attributes[key] = value
    return change


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.attributes.update(clock_gating_cell="latch_posedge"), "unknown cell attribute clock_gating_cell"),
    (lambda cell: cell.attributes.update(clock_gating_integrated_cell="latch posedge"), "is not a word value"),
    (set_pin_attribute("GCLK", "clock_gate_obs_pin", "true"), "pin GCLK: unknown pin attribute clock_gate_obs_pin"),
    (set_pin_attribute("ENA", "clock_gate_enable_pin", "yes"), "clock_gate_enable_pin 'yes' is not a boolean"),
    (set_pin_attribute("ENA", "clock_gate_out_pin", "true"), "clock_gate_out_pin belongs on an output pin"),
    (set_pin_attribute("GCLK", "state_function", 'CLK * "IQ"'), "is not a string value"),
    (lambda cell: setattr(cell.pins[3], "function", "CLK"), "function or state_function, not both"),
    (lambda cell: cell.pins.append(model.Pin("IQN", "internal")), "pin IQN: an internal pin needs internal_node"),
    (set_pin_attribute("IQ", "internal_node", "IQN"), "statetable state IQ has no internal pin"),
    (lambda cell: cell.group.attributes.update(tables=GATE_TABLE), "statetable has no attribute tables"),
    (lambda cell: cell.group.attributes.clear(), "statetable has no table"),
    (lambda cell: setattr(cell.group, "variables", (("CLK", "EN", "SE"), ("IQ",))),
     "statetable input EN is not a pin"),
    (lambda cell: setattr(cell.arcs[0], "pin", "IQ"), "names a pin the cell lacks"),
])
def test_bad_clock_gate_fails(header, change, message):
    cell = clock_gate(header)
    change(cell)
    with pytest.raises(libfile.LibertyError, match=f"TESTICG.*{message}"):
        liberty.cell_text(cell, header)


def garbled_tables():
    rows = []
    for line in (CASES / "statetable_garbled.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            message, table = (part.strip() for part in line.split("|"))
            rows.append(pytest.param(table, message, id=message))
    return rows


@pytest.mark.parametrize("table, message", garbled_tables())
def test_garbled_statetable_fails(header, table, message):
    cell = clock_gate(header)
    cell.group.attributes["table"] = table
    with pytest.raises(libfile.LibertyError, match=f"TESTICG: statetable.*{message}"):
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
