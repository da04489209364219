# ---------------------------------------------------------------------------
# test_libfile.py : Liberty reader against the kit and hand cases
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from olarcfinder.discover import kit
from olarcfinder.liberty import libfile

CASES = Path(__file__).parent / "cases"
SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

EXTRA_DELAY_TEMPLATE = """  lu_table_template (other_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
"""


def kit_lib():
    return kit.corner("tt").kit_lib


def header_case(tmp_path, old="", new=""):
    text = (CASES / "liberty_header.lib").read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new, 1))
    return path


# ---------------------------------------------------------------------------
# Syntax
# ---------------------------------------------------------------------------
def test_parse_tree():
    library = libfile.parse((CASES / "liberty_syntax.lib").read_text(), "syntax.lib")
    assert (library.name, library.arguments, library.line) == ("library", ["syntax"], 3)
    assert library.attribute("time_unit") == "1ps"
    assert library.complex_values("capacitive_load_unit") == ["1", "ff"]
    assert library.number("area") == 0.5

    cell = library.child("cell", "ONE")
    assert (cell.line, cell.end_line) == (7, 17)
    assert cell.child("pin", "A").attribute("direction") == "input"
    assert cell.numbers("values") == [1, 2, 3, 4]
    assert cell.attribute("table").split() == "L H : - : N , H L : - : N".split()


@pytest.mark.parametrize("name, line, message", [
    ("liberty_garbled.lib",          4, "found '0.6'"),
    ("liberty_unclosed_comment.lib", 3, "comment is never closed"),
    ("liberty_unclosed_group.lib",   5, "opened at line 1"),
])
def test_garbled_text_names_file_and_line(name, line, message):
    path = CASES / name
    with pytest.raises(libfile.LibertyError, match=message) as caught:
        libfile.parse(path.read_text(), str(path))
    assert str(caught.value).startswith(f"{path}:{line}:")


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------
def test_kit_header():
    header = libfile.read_header(kit_lib())
    assert header.library == "asap7sc7p5t_SEQ_RVT_TT_nldm_220123"
    assert (header.time_unit, header.capacitance_unit) == ("1ps", (1.0, "ff"))
    assert (header.voltage_unit, header.current_unit) == ("1V", "1mA")
    assert (header.leakage_power_unit, header.pulling_resistance_unit) == ("1pW", "1kohm")
    assert (header.voltage, header.temperature, header.process) == (0.7, 25, 1)
    assert header.operating_conditions == "PVT_0P7V_25C"
    assert [header.input_threshold_rise, header.input_threshold_fall,
            header.output_threshold_rise, header.output_threshold_fall] == [50] * 4
    assert [header.slew_lower_rise, header.slew_lower_fall] == [10, 10]
    assert [header.slew_upper_rise, header.slew_upper_fall] == [90, 90]
    assert (header.slew_derate, header.max_transition) == (1, 320)
    assert (header.delay_slews, header.delay_loads) == (SLEWS, LOADS)
    assert header.constraint_constrained_slews == SLEWS
    assert header.constraint_related_slews == SLEWS
    assert header.mpw_slews == SLEWS
    assert (header.time_scale, header.capacitance_scale) == (1e-12, 1e-15)


def test_templates_found_by_variables():
    header = libfile.read_header(CASES / "liberty_header.lib")
    assert (header.time_unit, header.capacitance_unit) == ("1ns", (1.0, "pf"))
    assert (header.delay_slews, header.delay_loads) == ([0.01, 0.1, 0.4], [0.001, 0.01])
    assert header.constraint_constrained_slews == [0.02, 0.2]
    assert header.constraint_related_slews == [0.03, 0.3]
    assert header.mpw_slews == [0.05, 0.5]
    assert (header.input_threshold_rise, header.input_threshold_fall) == (40, 60)


@pytest.mark.parametrize("anchor", ["slope_by_load", "data_by_clock"])
def test_kit_template_name_wins(tmp_path, anchor):
    # the extra template lands before, then after, the kit-named one
    line = f"  lu_table_template ({anchor})"
    path = header_case(tmp_path, line, EXTRA_DELAY_TEMPLATE + line)
    path.write_text(path.read_text().replace("slope_by_load", "delay_template_7x7"))
    assert libfile.read_header(path).delay_slews == [0.01, 0.1, 0.4]


def test_index_less_templates_leave_the_kit_grids():
    # constraint_template_8x7, constraint_template_7x8 and mpw_constraint_template_8x8 carry no index
    header = libfile.read_header(CASES / "index_points.lib")
    assert header.constraint_constrained_slews == SLEWS and header.constraint_related_slews == SLEWS
    assert header.mpw_slews == SLEWS


def test_index_less_template_alone_fails(tmp_path):
    text = (CASES / "index_points.lib").read_text()
    named = text.index("  lu_table_template (mpw_constraint_template_7x7)")
    path = tmp_path / "index_points.lib"
    path.write_text(text[:named] + text[text.index("  lu_table_template (constraint_template_7x8)"):])
    with pytest.raises(libfile.LibertyError, match=r"mpw_constraint_template_8x8\) has no attribute 'index_1'"):
        libfile.read_header(path)


def test_two_unnamed_templates_fail(tmp_path):
    anchor = "  lu_table_template (slope_by_load) {\n"
    path = header_case(tmp_path, anchor, EXTRA_DELAY_TEMPLATE + anchor)
    with pytest.raises(libfile.LibertyError, match="other_delay, slope_by_load"):
        libfile.read_header(path)


def test_missing_template_names_file_and_line():
    path = CASES / "liberty_no_mpw_template.lib"
    with pytest.raises(libfile.LibertyError, match="constrained_pin_transition") as caught:
        libfile.read_header(path)
    assert str(caught.value).startswith(f"{path}:1:")


@pytest.mark.parametrize("line, attribute", [
    ('  time_unit : "1ns";\n',                           "time_unit"),
    ("  nom_voltage : 0.8;\n",                           "nom_voltage"),
    ("  default_max_transition : 0.4;\n",                "default_max_transition"),
    ("  default_operating_conditions : typical;\n",      "default_operating_conditions"),
    ('    index_2 ("0.001, 0.01");\n',                   "index_2"),
    ("    variable_2 : total_output_net_capacitance;\n", "total_output_net_capacitance"),
])
def test_missing_attribute_fails(tmp_path, line, attribute):
    path = header_case(tmp_path, line)
    with pytest.raises(libfile.LibertyError, match=attribute) as caught:
        libfile.read_header(path)
    assert str(caught.value).startswith(f"{path}:")


def test_conditions_disagree_with_nominal(tmp_path):
    path = header_case(tmp_path, "    voltage : 0.8;", "    voltage : 0.9;")
    with pytest.raises(libfile.LibertyError, match="nom_voltage"):
        libfile.read_header(path)


def test_falling_grid_fails(tmp_path):
    path = header_case(tmp_path, '("0.02, 0.2")', '("0.2, 0.02")')
    with pytest.raises(libfile.LibertyError, match="index_1 is not a rising list"):
        libfile.read_header(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nokit.lib"):
        libfile.read_header(tmp_path / "nokit.lib")


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
def test_kit_cells():
    names = ["DHLx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"]
    cells = libfile.read_cells(kit_lib(), names)
    assert list(cells) == names

    flop = cells["DFFHQNx1_ASAP7_75t_R"]
    assert [pin.arguments[0] for pin in flop.children("pin")] == ["QN", "CLK", "D"]
    ff = flop.children("ff")[0]
    assert ff.arguments == ["IQN", "IQNN"]
    assert (ff.attribute("clocked_on"), ff.attribute("next_state")) == ("CLK", "!D")
    assert cells["DHLx1_ASAP7_75t_R"].children("latch")[0].attribute("enable") == "CLK"


def test_missing_cell_fails():
    with pytest.raises(libfile.LibertyError, match="has no cell DFFHQNx9_ASAP7_75t_R"):
        libfile.read_cells(kit_lib(), ["DFFHQNx1_ASAP7_75t_R", "DFFHQNx9_ASAP7_75t_R"])


def test_header_reader_stops_before_cells():
    path = CASES / "liberty_header.lib"
    assert libfile.read_header(path).library == "renamed"
    with pytest.raises(libfile.LibertyError) as caught:
        libfile.read_cells(path, ["ONE"])
    assert str(caught.value).startswith(f"{path}:47:")
