# ---------------------------------------------------------------------------
# test_asynchronous_second.py : SETN clear under RESETN, simulated apart
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from olarcfinder.discover import kit, netlist
from olarcfinder.liberty import libfile

ROOT    = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "olarcfinder_tt.lib"
CELL    = "DFFASRHQNx1_ASAP7_75t_R"
WHEN    = "!CLK * !D * !RESETN"
PS      = 1e-12
VDD     = 0.7

# At 1.44 fF the preset rise sits only 3 ps above the clear fall, too close to
# tell a swapped table, so the point is taken at 5.76 fF.
SLEW_PS, LOAD_FF = 20.0, 5.76
EDGE_PS = 100.0

# SETN falls while CLK, D and RESETN stay low. RESETN holds QN high up to the
# edge, and QN then falls because clear_preset_var1 is L: with both pins low the
# clear wins. No uic: RESETN low forces both latches, so the operating point
# converges on the start state by itself.
DECK = """* DFFASRHQNx1 SETN falling with RESETN low
.include "{card}"
.include "cell.sp"
.temp 25
.option klu
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 0
vd D 0 0
vresetn RESETN 0 0
vsetn SETN 0 pwl(0 {vdd} {start}p {vdd} {end}p {final})
xcell VSS VDD CLK D RESETN SETN QN {cell}
cload QN 0 {load}f
.control
tran 0.1p 300p 0 0.5p
meas tran before find v(QN) at={before}p
meas tran delay trig v(SETN) val={half} fall=1 targ v(QN) val={half} fall=last
meas tran after find v(QN) at=300p
echo "RESULT before=$&before delay=$&delay after=$&after"
.endc
.end
"""


# ---------------------------------------------------------------------------
# library side
# ---------------------------------------------------------------------------
def setn_timing(pin, timing_type):
    found = [timing for timing in pin.children("timing")
             if timing.attribute("related_pin") == "SETN"
             and timing.attribute("timing_type") == timing_type
             and timing.has("when") and timing.attribute("when") == WHEN]
    assert len(found) == 1, f"{len(found)} SETN {timing_type} groups with when {WHEN}"
    return found[0]


def grid_value(timing, table):
    groups = timing.children(table)
    assert len(groups) == 1, f"{len(groups)} {table} tables"
    slews, loads = groups[0].numbers("index_1"), groups[0].numbers("index_2")
    values = groups[0].numbers("values")
    assert len(values) == len(slews) * len(loads)
    return values[slews.index(SLEW_PS) * len(loads) + loads.index(LOAD_FF)]


def library_figures():
    cell = libfile.read_cells(LIBRARY, [CELL])[CELL]
    storage = cell.children("ff")[0]
    assert (storage.attribute("clear"), storage.attribute("preset")) == ("!SETN", "!RESETN")
    assert storage.attribute("clear_preset_var1") == "L"

    qn = cell.child("pin", "QN")
    assert qn.attribute("function") == "IQN"
    clear, preset = setn_timing(qn, "clear"), setn_timing(qn, "preset")
    assert clear.attribute("timing_sense") == "positive_unate" and not clear.children("cell_rise")
    return grid_value(clear, "cell_fall"), grid_value(preset, "cell_rise")


# ---------------------------------------------------------------------------
# second simulation
# ---------------------------------------------------------------------------
def simulate(folder, setn_final):
    folder.mkdir()
    (folder / "cell.sp").write_text(netlist.read_cell("DFFASRHQNx1").spice())
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi_path()}\nset num_threads=1\n")
    (folder / "deck.sp").write_text(DECK.format(
        card=kit.corner("tt").model_card, vdd=VDD, cell=CELL, load=LOAD_FF, half=VDD / 2,
        start=EDGE_PS, end=EDGE_PS + SLEW_PS / 0.8, final=setn_final, before=EDGE_PS - 5))
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True).stdout
    found = re.search(r"^RESULT (.*)$", output, re.MULTILINE)
    assert found, f"ngspice printed no RESULT line in {folder}"

    # a failed measure echoes an empty value
    figures = {}
    for key, value in re.findall(r"(\w+)=(\S*)", found.group(1)):
        try:
            figures[key] = float(value)
        except ValueError:
            figures[key] = None
    return figures


def judged_delay(figures, table, other):
    assert figures.get("before") is not None and figures["before"] > 0.9 * VDD, \
        f"QN not high under RESETN before the SETN edge: {figures}"
    assert figures.get("delay") is not None, f"no QN fall measured after the SETN fall: {figures}"
    assert figures.get("after") is not None and figures["after"] < 0.1 * VDD, \
        f"QN not low at the window end: {figures}"

    delay = figures["delay"] / PS
    tolerance = max(0.05 * table, 2.0)
    assert abs(delay - table) <= tolerance, \
        f"simulated {delay:.3f} ps, clear cell_fall {table} ps, tolerance {tolerance:.2f} ps"
    assert abs(delay - other) > tolerance, \
        f"simulated {delay:.3f} ps cannot be told from preset cell_rise {other} ps"
    return delay


# ---------------------------------------------------------------------------
# tests
# ---------------------------------------------------------------------------
def test_setn_clear_with_resetn_low_against_second_run(tmp_path):
    table, other = library_figures()
    figures = simulate(tmp_path / "clear", setn_final=0)
    delay = judged_delay(figures, table, other)
    print(f"SETN clear at {SLEW_PS} ps, {LOAD_FF} fF: simulated {delay:.3f} ps, "
          f"cell_fall {table} ps, preset cell_rise {other} ps")


def test_missing_crossing_fails(tmp_path):
    table, other = library_figures()
    figures = simulate(tmp_path / "held", setn_final=VDD)
    assert figures["delay"] is None
    with pytest.raises(AssertionError, match="no QN fall measured"):
        judged_delay(figures, table, other)
