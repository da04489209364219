# ---------------------------------------------------------------------------
# test_compare.py : kit arcs and groups held against olarcfinder's
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from olarcfinder.check import compare
from olarcfinder.discover import kit
from olarcfinder.liberty import libfile
from olarcfinder.check.compare import ArcKey, CompareError

CASES = Path(__file__).parent / "cases"
FLOP = "DFFHQNx1_ASAP7_75t_R"
GATE = "ICGx1_ASAP7_75t_R"
SIX = [kit.full_cell_name(name) for name in
       ("DFFHQNx1", "DFFLQNx2", "DHLx1", "DLLx2", "ICGx1", "DFFASRHQNx1")]
KIT_TABLE = "L L L : - : L , L L H : - : H , L H L : - : H , L H H : - : H , H - - : - : N"


def case(tmp_path, name, old="", new=""):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def compared(tmp_path, cell, old="", new=""):
    ours = compare.read_kit(case(tmp_path, "compare_ours.lib", old, new), [cell])[cell]
    theirs = compare.read_kit(CASES / "compare_kit.lib", [cell])[cell]
    return compare.differences(ours, theirs)


# ---------------------------------------------------------------------------
# Kit side
# ---------------------------------------------------------------------------
def test_kit_cells_read():
    cells = compare.read_kit(kit.corner("tt").kit_lib, SIX)
    assert sorted(cells) == sorted(SIX)

    # counted by hand in the kit file
    assert sorted(cells[FLOP].arcs, key=ArcKey.text) == sorted([
        ArcKey("QN",  "CLK", "rising_edge",     "non_unate", ""),
        ArcKey("CLK", "CLK", "min_pulse_width", "",          "D"),
        ArcKey("CLK", "CLK", "min_pulse_width", "",          "!D"),
        ArcKey("D",   "CLK", "hold_rising",     "",          ""),
        ArcKey("D",   "CLK", "setup_rising",    "",          ""),
    ], key=ArcKey.text)
    assert cells[FLOP].groups["ff"]["next_state"] == "!D"
    assert cells[FLOP].variables["ff"] == ("IQN", "IQNN")

    gate = cells[GATE]
    assert len(gate.arcs) == 13
    assert ArcKey("GCLK", "CLK", "combinational", "positive_unate", "") in gate.arcs
    assert gate.variables["statetable"] == (("CLK", "ENA", "SE"), ("IQ",))
    assert gate.pin_attributes["IQ"] == {"direction": "internal", "internal_node": "IQ"}
    assert gate.cell_attributes == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert cells["DFFASRHQNx1_ASAP7_75t_R"].groups["ff"]["clear_preset_var1"] == "L"
    for name in SIX:
        assert compare.differences(cells[name], cells[name]) == []


def test_arc_text():
    arc = ArcKey("QN", "RESETN", "preset", "negative_unate", "(CLK * SETN)")
    assert arc.text() == 'pin QN related_pin RESETN preset negative_unate when "(CLK * SETN)"'
    assert ArcKey("D", "CLK", "setup_rising", "", "").text() == "pin D related_pin CLK setup_rising"


# ---------------------------------------------------------------------------
# Arcs
# ---------------------------------------------------------------------------
def test_equal_cases_agree(tmp_path):
    # when, state_function and next_state are written differently, the table in another row order
    assert compared(tmp_path, FLOP) == []
    assert compared(tmp_path, GATE) == []


def test_unequal_when_differs(tmp_path):
    assert compared(tmp_path, FLOP, 'when : "D";', 'when : "!D";') == [
        'arc only in olarcfinder: pin CLK related_pin CLK min_pulse_width when "!D"',
        'arc only in the kit: pin CLK related_pin CLK min_pulse_width when "(D * SETN) + (D * !SETN)"',
    ]


def test_duplicate_arcs_matched_one_to_one(tmp_path):
    single = """      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
"""
    assert compared(tmp_path, FLOP, single) == [
        "arc only in the kit: pin CLK related_pin CLK min_pulse_width"]


# ---------------------------------------------------------------------------
# Groups and attributes
# ---------------------------------------------------------------------------
def test_group_only_on_one_side(tmp_path):
    found = compared(tmp_path, FLOP, "ff (IQN,IQNN)", "latch (IQN,IQNN)")
    assert found == ["group ff only in the kit", "group latch only in olarcfinder"]


def test_group_attribute_differs(tmp_path):
    assert compared(tmp_path, FLOP, """next_state : "D'";""", 'next_state : "D";') == [
        'group ff attribute next_state: "D" in olarcfinder, "!D" in the kit']


def test_statetable_changed_entry_differs(tmp_path):
    found = compared(tmp_path, GATE, "L L L : - : L", "L L L : - : H")
    assert found == [
        'group statetable attribute table: "H - - : - : N , L H H : - : H , L H L : - : H , '
        'L L H : - : H , L L L : - : H" in olarcfinder, "' + KIT_TABLE + '" in the kit']


def test_statetable_unreadable_fails(tmp_path):
    with pytest.raises(CompareError, match=f"{GATE}.*holds Q among its next states"):
        compared(tmp_path, GATE, "H - - : - : N", "H - - : - : Q")


def test_pin_and_cell_attributes(tmp_path):
    path = case(tmp_path, "compare_ours.lib", "    clock_gating_integrated_cell : latch_posedge_precontrol;\n",
                "    clock_gating_integrated_cell : latch_posedge;\n")
    path.write_text(path.read_text().replace("      clock_gate_out_pin : true;\n", ""))
    ours = compare.read_kit(path, [GATE])[GATE]
    theirs = compare.read_kit(CASES / "compare_kit.lib", [GATE])[GATE]
    assert compare.differences(ours, theirs) == [
        'cell attribute clock_gating_integrated_cell: "latch_posedge" in olarcfinder, '
        '"latch_posedge_precontrol" in the kit',
        "pin GCLK attribute clock_gate_out_pin: only in the kit"]


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------
def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(CompareError, match=FLOP):
        compare.read_kit(tmp_path / "nokit.lib", [FLOP])


def test_cell_missing_from_kit_fails():
    with pytest.raises(CompareError, match="DHLx1_ASAP7_75t_R"):
        compare.read_kit(CASES / "compare_kit.lib", ["DHLx1_ASAP7_75t_R"])


def test_garbled_liberty_fails(tmp_path):
    path = case(tmp_path, "compare_kit.lib", "direction : output;", "direction : output output;")
    with pytest.raises(CompareError, match=f"{FLOP}.*{path}"):
        compare.read_kit(path, [FLOP])


def test_unreadable_when_fails(tmp_path):
    path = case(tmp_path, "compare_kit.lib", 'when : "!SE";', 'when : "!SE *";')
    with pytest.raises(CompareError, match=f"cell {GATE}: when"):
        compare.read_kit(path, [GATE])

    theirs = compare.read_kit(CASES / "compare_kit.lib", [GATE])[GATE]
    ours = compare.Description(GATE, [ArcKey("ENA", "CLK", "hold_rising", "", "!SE *")])
    with pytest.raises(CompareError, match=f"{GATE}: .* in olarcfinder cannot be read"):
        compare.differences(ours, theirs)


# ---------------------------------------------------------------------------
# Expected differences
# ---------------------------------------------------------------------------
def test_judge(tmp_path):
    expected = compare.read_expected(CASES / "compare_expected.txt")
    assert len(expected) == 3
    found = {FLOP: ["arc only in the kit: pin CLK related_pin CLK min_pulse_width",
                    "group ff only in olarcfinder"]}
    unexplained, stale = compare.judge(found, expected, [FLOP, GATE])
    assert unexplained == [(FLOP, "group ff only in olarcfinder")]
    assert stale == [(FLOP, "group ff attribute clear: only in the kit")]


@pytest.mark.parametrize("name, line, message", [
    ("compare_expected_no_reason.txt",   4, "has no reason"),
    ("compare_expected_four_fields.txt", 4, "found 4 fields"),
    ("compare_expected_twice.txt",       6, "already listed at line 4"),
])
def test_bad_expected_rows_fail(name, line, message):
    path = CASES / name
    with pytest.raises(CompareError, match=message) as caught:
        compare.read_expected(path)
    assert str(caught.value).startswith(f"{path}:{line}:")


def test_missing_expected_file_fails(tmp_path):
    with pytest.raises(CompareError, match="nokit_differences.txt"):
        compare.read_expected(tmp_path / "nokit_differences.txt")


# ---------------------------------------------------------------------------
# Discovered cells against the kit
# ---------------------------------------------------------------------------
LATCH = "DHLx1_ASAP7_75t_R"


def latch_rows(tmp_path, drop="", extra=""):
    rows = [line for line in compare.EXPECTED.read_text().splitlines()
            if line.startswith(LATCH) and (not drop or drop not in line)]
    path = tmp_path / "expected.txt"
    path.write_text("\n".join(rows + ([extra] if extra else [])) + "\n")
    return path


def test_latch_differences_all_explained(tmp_path):
    lines, status = compare.run(["DHLx1"], latch_rows(tmp_path), root=tmp_path, workers=2)
    assert status == 0, "\n".join(lines)
    assert lines[0].startswith(f"{LATCH}: latch, 7 candidate arcs, 7 confirmed, 0 rejected")


def test_unexplained_difference_fails(tmp_path):
    lines, status = compare.run(["DHLx1"], latch_rows(tmp_path, drop="min_pulse_width"), root=tmp_path,
                                workers=2)
    assert status == 1
    assert "  UNEXPLAINED: arc only in olarcfinder: pin CLK related_pin CLK min_pulse_width" in lines


def test_explained_difference_that_no_longer_occurs_fails(tmp_path):
    extra = f"{LATCH} | arc only in the kit: pin D related_pin CLK setup_falling | a row for this test"
    lines, status = compare.run(["DHLx1"], latch_rows(tmp_path, extra=extra), root=tmp_path, workers=2)
    assert status == 1
    assert any("no longer occurs: arc only in the kit: pin D related_pin CLK setup_falling" in line
               for line in lines)


def test_latch_without_loops_names_the_missing_group(monkeypatch):
    from olarcfinder.discover import classify, netlist, topology

    monkeypatch.setattr(topology, "loops", lambda parts, known: [])
    found = classify.discover(netlist.read_cell("DHLx1"))
    assert found.kind == classify.COMBINATIONAL
    texts = compare.differences(compare.describe(found, []),
                                compare.read_kit(kit.corner("tt").kit_lib, [LATCH])[LATCH])
    assert "group latch only in the kit" in texts
    assert "arc only in the kit: pin D related_pin CLK setup_falling" in texts
    assert "pin Q attribute function: only in the kit" in texts


def test_cell_the_kit_lacks_fails(capsys):
    from olarcfinder import cli

    assert cli.main(["compare", "INVx1", "--root", "/nonexistent/olarcfinder"]) == 1
    assert "INVx1_ASAP7_75t_R" in capsys.readouterr().err


def test_matched_arc_with_a_table_missing_is_named():
    from olarcfinder.discover import arcs, classify, netlist

    found = classify.discover(netlist.read_cell("DHLx1"))
    confirmed = arcs.candidates(found)
    hold = next(c for c in confirmed if c.timing_type == "hold_falling")
    hold.cases = [case for case in hold.cases if case.table == "rise"]
    texts = compare.differences(compare.describe(found, confirmed),
                                compare.read_kit(kit.corner("tt").kit_lib, [LATCH])[LATCH])
    assert ('arc tables: pin D related_pin CLK hold_falling: "rise_constraint" in olarcfinder, '
            '"fall_constraint, rise_constraint" in the kit') in texts
