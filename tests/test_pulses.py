# ---------------------------------------------------------------------------
# test_pulses.py : runt points and the pulse width table
# ---------------------------------------------------------------------------
import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from olarcfinder.check import pulses
from olarcfinder.measure import runts
from olarcfinder.check.pulses import PulseError

CASES = Path(__file__).parent / "cases"
OURS  = CASES / "pulses_ours.lib"
KIT   = CASES / "pulses_kit.lib"
RUN   = "make lib on commit abc1234"


def header(lower_rise=10, upper_rise=90, lower_fall=10, upper_fall=90):
    return SimpleNamespace(slew_lower_rise=lower_rise, slew_upper_rise=upper_rise,
                           slew_lower_fall=lower_fall, slew_upper_fall=upper_fall)


def case(tmp_path, path, old="", new=""):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new, 1))
    return copy


def rows(text, cell="DFFHQNx1"):
    found = {}
    for line in text.splitlines():
        cells = [part.strip() for part in line.strip("|").split("|")]
        if cells[0] == cell:
            found[(cells[2], cells[3], cells[4])] = cells[5:]
    return found


def failure(capsys, argv):
    assert pulses.main(argv) == 1
    return capsys.readouterr().err


# ---------------------------------------------------------------------------
# Peak of one pulse
# ---------------------------------------------------------------------------
def test_hand_point():
    # ramp 40 / 0.8 = 50 ps, share (35.2 + 50) / 100, peak 0.852 * 0.7 V
    high = runts.peak("rise", 40, 35.2, 0.7, 10, 90)
    assert high.share == pytest.approx(0.852, abs=1e-9)
    assert high.volts == pytest.approx(0.5964, abs=1e-9)
    assert high.runt


def test_low_pulse_mirrors_the_volts():
    high = runts.peak("rise", 40, 35.2, 0.7, 10, 90)
    low = runts.peak("fall", 40, 35.2, 0.7, 10, 90)
    assert low.share == pytest.approx(high.share)
    assert low.volts == pytest.approx(0.7 - 0.5964, abs=1e-9)
    assert low.runt


def test_limit_is_the_slew_for_ten_and_ninety():
    # share < 0.9 when width < ramp * (2 * 0.9 - 1) = 50 * 0.8 = 40 ps
    for table in ("rise", "fall"):
        below = runts.peak(table, 40, 39.99, 0.7, 10, 90)
        above = runts.peak(table, 40, 40.01, 0.7, 10, 90)
        assert below.runt and below.share == pytest.approx(0.8999, abs=1e-9)
        assert not above.runt and above.share == pytest.approx(0.9001, abs=1e-9)


def test_full_ramp_reaches_the_rail():
    assert runts.peak("rise", 40, 50, 0.7, 10, 90) == runts.Peak(1.0, 0.7, False)
    assert runts.peak("fall", 40, 80, 0.7, 10, 90) == runts.Peak(1.0, 0.0, False)
    assert runts.peak("rise", 40, 49.9, 0.7, 10, 90).share < 1


def test_thresholds_not_adding_to_a_hundred():
    # 10 and 80 %: ramp 40 / 0.7; a high pulse must pass 80 % (width 34.29 ps),
    # a low pulse must get below 10 % (width 45.71 ps)
    assert runts.peak("rise", 40, 34.2, 0.7, 10, 80).runt
    assert not runts.peak("rise", 40, 34.4, 0.7, 10, 80).runt
    assert runts.peak("fall", 40, 45.6, 0.7, 10, 80).runt
    assert not runts.peak("fall", 40, 45.8, 0.7, 10, 80).runt

    # share (40 + 400/7) / (800/7) = 0.85 leaves the low pulse at 0.105 V, above 0.07 V
    low = runts.peak("fall", 40, 40, 0.7, 10, 80)
    assert low.share == pytest.approx(0.85) and low.volts == pytest.approx(0.105) and low.runt


@pytest.mark.parametrize("arguments, message", [
    (("up", 40, 35.2, 0.7, 10, 90), "neither rise"),
    (("rise", "40", 35.2, 0.7, 10, 90), "slew '40' is not a finite number"),
    (("rise", 40, None, 0.7, 10, 90), "width None is not a finite number"),
    (("rise", 40, math.nan, 0.7, 10, 90), "width nan is not a finite number"),
    (("rise", 40, True, 0.7, 10, 90), "width True is not a finite number"),
    (("rise", 0, 35.2, 0.7, 10, 90), "slew 0 is not above zero"),
    (("rise", 40, 0, 0.7, 10, 90), "width 0 is not above zero"),
    (("rise", 40, -1, 0.7, 10, 90), "width -1 is not above zero"),
    (("rise", 40, 35.2, 0, 10, 90), "supply 0 is not above zero"),
    (("rise", 40, 35.2, 0.7, 90, 10), "not rising"),
    (("rise", 40, 35.2, 0.7, 0, 90), "not rising"),
    (("rise", 40, 35.2, 0.7, 10, 100), "not rising"),
    (("rise", 40, 35.2, 0.7, "10", 90), "lower slew threshold '10'"),
])
def test_garbled_input_fails(arguments, message):
    with pytest.raises(PulseError, match=message):
        runts.peak(*arguments)


def test_smallest_width_passes():
    assert runts.peak("rise", 40, 1e-6, 0.7, 10, 90).share == pytest.approx(0.5)
    assert runts.peak("rise", 40, 35.2, 1e-6, 10, 90).volts == pytest.approx(0.852e-6)


def test_runts_lists_only_runt_points():
    slews, widths = [5, 10, 20, 40], [30, 9.9, 20.1, 35.2]
    assert runts.runts("rise", slews, widths, 0.7, header()) == [
        {"slew": 10, "width": 9.9, "share": 0.896, "volts": 0.6272},
        {"slew": 40, "width": 35.2, "share": 0.852, "volts": 0.5964},
    ]
    assert runts.runts("fall", slews, widths, 0.7, header()) == [
        {"slew": 10, "width": 9.9, "share": 0.896, "volts": 0.0728},
        {"slew": 40, "width": 35.2, "share": 0.852, "volts": 0.1036},
    ]
    assert runts.runts("rise", slews, [30, 11, 21, 41], 0.7, header()) == []


def test_runts_take_the_thresholds_of_their_edge():
    # only the falling thresholds make width 40 at slew 40 a runt
    assert runts.runts("rise", [40], [40], 0.7, header(lower_fall=20, upper_fall=70)) == []
    assert len(runts.runts("fall", [40], [40], 0.7, header(lower_fall=20, upper_fall=70))) == 1


def test_runts_garbled_lists_fail():
    with pytest.raises(PulseError, match="4 slews and 3 widths"):
        runts.runts("rise", [5, 10, 20, 40], [30, 9.9, 20.1], 0.7, header())
    with pytest.raises(PulseError, match="0 slews and 0 widths"):
        runts.runts("rise", [], [], 0.7, header())
    with pytest.raises(PulseError, match="must both be lists"):
        runts.runts("rise", [5], None, 0.7, header())
    with pytest.raises(PulseError, match="width 'x'"):
        runts.runts("rise", [5], ["x"], 0.7, header())


# ---------------------------------------------------------------------------
# Table against the kit
# ---------------------------------------------------------------------------
def test_table_against_kit_case():
    text = pulses.report([OURS], RUN, kit_path=KIT)
    found = rows(text)

    # when "D" meets the kit's "(D * SETN) + (D * !SETN)"
    assert found[("rise_constraint", "D", "40")] == ["35.2", "40.3", "yes", "0.852", "0.596"]
    assert found[("fall_constraint", "D", "40")] == ["35.2", "40.2", "yes", "0.852", "0.104"]
    assert found[("rise_constraint", "D", "5")] == ["30", "35.4", "no", "1.000", "0.700"]
    assert found[("rise_constraint", "D", "10")] == ["9.9", "35.5", "yes", "0.896", "0.627"]
    assert found[("rise_constraint", "D", "20")] == ["20.1", "35.6", "no", "0.902", "0.631"]
    assert found[("fall_constraint", "!D", "40")] == ["41", "no table", "no", "0.910", "0.063"]
    assert found[("rise_constraint", "unconditional", "10")][1] == "no table"
    assert len(found) == 16

    assert f'"{RUN}"' in text
    assert "The kit has no fall_constraint table for DFFHQNx1 pin CLK when \"!D\". Its fall_constraint " \
           "tables of that pin carry when \"(D * SETN) + (D * !SETN)\"." in text
    assert "The kit has no rise_constraint table for DFFHQNx1 pin CLK without when." in text
    assert "6 of its 16 points are runts" in text
    for words in ("between the two 50 % crossings", "straight ramps with the slew of the index",
                  "min(1, (width + ramp) / (2 × ramp))", "rising slew thresholds of 10 % and 90 % give r = 0.8",
                  "peak stays below 90 % of the swing", "below 1 × slew"):
        assert words in text


def test_table_against_real_kit():
    # DFFHQNx1 in asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib, read by hand
    found = rows(pulses.report([OURS], RUN))
    assert found[("rise_constraint", "D", "5")][1] == "35.4004"
    assert found[("fall_constraint", "D", "20")][1] == "25.6348"
    assert found[("fall_constraint", "!D", "5")][1] == "25.9399"


def test_command_writes_the_report(tmp_path, capsys):
    out = tmp_path / "reports" / "min_pulse_width_tt.md"
    assert pulses.main([str(OURS), "--run", RUN, "--kit-lib", str(KIT), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# Minimum pulse width at TT")
    assert "--out" in text and RUN in text


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot be read" in failure(capsys, [str(tmp_path / "none.lib"), "--run", RUN])
    assert "the kit Liberty cannot be read" in failure(
        capsys, [str(OURS), "--run", RUN, "--kit-lib", str(tmp_path / "none.lib")])


def test_no_pulse_width_table_fails(tmp_path, capsys):
    text = OURS.read_text().replace("min_pulse_width", "setup_rising")
    path = tmp_path / "setup_only.lib"
    path.write_text(text)
    assert "has no min_pulse_width table" in failure(capsys, [str(path), "--run", RUN, "--kit-lib", str(KIT)])


def test_kit_cell_not_found_fails(tmp_path, capsys):
    path = case(tmp_path, OURS, "cell (DFFHQNx1_ASAP7_75t_R)", "cell (INVx1_ASAP7_75t_R)")
    error = failure(capsys, [str(path), "--run", RUN])
    assert "INVx1_ASAP7_75t_R: the kit Liberty" in error and "has no cell INVx1_ASAP7_75t_R" in error
    assert "has no cell" in failure(capsys, [str(path), "--run", RUN, "--kit-lib", str(KIT)])


def test_kit_of_another_corner_fails(tmp_path, capsys):
    kit = case(tmp_path, KIT, "nom_voltage : 0.7;", "nom_voltage : 0.63;")
    kit.write_text(kit.read_text().replace("voltage : 0.7;", "voltage : 0.63;"))
    assert "differs from the written Liberty in voltage" in failure(
        capsys, [str(OURS), "--run", RUN, "--kit-lib", str(kit)])


def test_garbled_table_fails(tmp_path, capsys):
    path = case(tmp_path, OURS, '"26, 27, 28, 41"', '"26, 27, 28"')
    assert "has 4 slews and 3 widths" in failure(capsys, [str(path), "--run", RUN, "--kit-lib", str(KIT)])
    path = case(tmp_path, OURS, '"26, 27, 28, 41"', '"26, 27, 28, x"')
    assert "'values' holds 'x'" in failure(capsys, [str(path), "--run", RUN, "--kit-lib", str(KIT)])
    path = case(tmp_path, OURS, '"26, 27, 28, 41"', '"26, 27, 28, -1"')
    assert "width -1 is not above zero" in failure(capsys, [str(path), "--run", RUN, "--kit-lib", str(KIT)])
    path = case(tmp_path, OURS, 'when : "!D";', 'when : "!D +";')
    assert "cannot be compared" in failure(capsys, [str(path), "--run", RUN, "--kit-lib", str(KIT)])


def test_two_kit_tables_for_one_when_fail(tmp_path, capsys):
    kit = case(tmp_path, KIT, 'when : "!D";', 'when : "D";')
    assert "the kit has 2 such tables" in failure(capsys, [str(OURS), "--run", RUN, "--kit-lib", str(kit)])


def test_one_cell_in_two_files_fails(capsys):
    assert "is in both" in failure(capsys, [str(OURS), str(OURS), "--run", RUN, "--kit-lib", str(KIT)])


def test_run_must_be_named(capsys):
    assert "--run must name the run" in failure(capsys, [str(OURS), "--run", " ", "--kit-lib", str(KIT)])
    with pytest.raises(SystemExit):
        pulses.main([str(OURS), "--kit-lib", str(KIT)])


def test_slew_off_the_kit_index_is_said(tmp_path):
    old = 'index_1 ("5, 10, 20, 40, 80");\n          values ( \\\n            "35.4'
    kit = case(tmp_path, KIT, old, old.replace("5, 10, 20, 40, 80", "5, 10, 25, 40, 80"))
    found = rows(pulses.report([OURS], RUN, kit_path=kit))
    assert found[("rise_constraint", "D", "20")][1] == "off index"
    assert found[("rise_constraint", "D", "40")][1] == "40.3"


def test_added_slew_is_not_compared_with_the_kit():
    # index_points.lib gained 226.27 ps between the kit's 160 and 320 ps; the kit's widths at those
    # two are read by hand from asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib
    text = pulses.report([CASES / "index_points.lib"], RUN)
    found = rows(text)
    assert found[("rise_constraint", "D", "160")][:2] == ["47.5", "161.133"]
    assert found[("rise_constraint", "D", "320")][:2] == ["62.4", "321.045"]
    assert found[("fall_constraint", "D", "226.27")][:2] == ["51.2", "off index"]

    # ramp 226.27 / 0.8 = 282.8375 ps, share (53.9 + 282.8375) / 565.675, peak 0.5953 * 0.7 V
    assert found[("rise_constraint", "D", "226.27")] == ["53.9", "off index", "yes", "0.595", "0.417"]
    assert len(found) == 16
    assert ("The kit's width is compared only at the slews that both tables hold, and neither table is "
            "interpolated.") in text


def test_files_with_other_thresholds_fail(tmp_path, capsys):
    other = case(tmp_path, OURS, "cell (DFFHQNx1_ASAP7_75t_R)", "cell (DHLx1_ASAP7_75t_R)")
    other.write_text(other.read_text().replace("slew_upper_threshold_pct_rise : 90;",
                                               "slew_upper_threshold_pct_rise : 80;"))
    assert "differ in slew_upper_rise" in failure(
        capsys, [str(OURS), str(other), "--run", RUN, "--kit-lib", str(KIT)])


def test_unknown_corner_fails(capsys):
    assert "unknown corner 'medium'" in failure(capsys, [str(OURS), "--run", RUN, "--corner", "medium"])


# ---------------------------------------------------------------------------
# Files named under $PDK_ROOT and $FLOW_HOME
# ---------------------------------------------------------------------------
def kit_files(tmp_path, monkeypatch):
    """Both Liberty cases copied below two stand-in roots."""
    pdk, flow = tmp_path / "pdk", tmp_path / "flow"
    ours = pdk / "asap7" / "lib" / OURS.name
    kit_lib = flow / "platforms" / "asap7" / "lib" / KIT.name
    for source, copy in ((OURS, ours), (KIT, kit_lib)):
        copy.parent.mkdir(parents=True)
        shutil.copy(source, copy)
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.setenv("FLOW_HOME", str(flow))
    return ours, kit_lib


def test_report_names_files_under_their_roots(tmp_path, monkeypatch):
    ours, kit_lib = kit_files(tmp_path, monkeypatch)
    out = tmp_path / "reports" / "min_pulse_width_tt.md"
    assert pulses.main([str(ours), "--run", RUN, "--kit-lib", str(kit_lib), "--out", str(out)]) == 0
    text = out.read_text()
    assert "The written widths come from `$PDK_ROOT/asap7/lib/pulses_ours.lib`, made by" in text
    assert "the kit's widths from `$FLOW_HOME/platforms/asap7/lib/pulses_kit.lib`." in text
    assert (f"pulses $PDK_ROOT/asap7/lib/pulses_ours.lib --run '{RUN}' "
            f"--kit-lib $FLOW_HOME/platforms/asap7/lib/pulses_kit.lib --out {out}`") in text
    assert str(tmp_path / "pdk") not in text and str(tmp_path / "flow") not in text


def test_report_keeps_files_under_neither_root(tmp_path, monkeypatch):
    ours, kit_lib = kit_files(tmp_path, monkeypatch)
    elsewhere = tmp_path / "elsewhere" / OURS.name
    elsewhere.parent.mkdir()
    shutil.copy(OURS, elsewhere)
    text = pulses.report([elsewhere], RUN, kit_path=kit_lib)
    assert f"come from `{elsewhere}`, made by" in text
    assert "`$FLOW_HOME/platforms/asap7/lib/pulses_kit.lib`" in text


def test_report_with_unset_root_keeps_its_files(tmp_path, monkeypatch):
    ours, kit_lib = kit_files(tmp_path, monkeypatch)
    monkeypatch.delenv("FLOW_HOME")
    text = pulses.report([ours], RUN, kit_path=kit_lib)
    assert "`$PDK_ROOT/asap7/lib/pulses_ours.lib`" in text
    assert f"the kit's widths from `{kit_lib}`." in text


def test_real_kit_named_under_flow_home():
    text = pulses.report([OURS], RUN)
    assert "the kit's widths from `$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib`." \
        in text
