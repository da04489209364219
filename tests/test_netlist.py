# ---------------------------------------------------------------------------
# test_netlist.py : kit netlist reader and kit lookups
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from olarcfinder.discover import kit, netlist
from olarcfinder.discover.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
HAND_CELL = "TINVx1_ASAP7_75t_R"


# ---------------------------------------------------------------------------
# Kit cell
# ---------------------------------------------------------------------------
def test_flop_ports_and_devices():
    cell = netlist.read_cell("DFFHQNx1")
    assert len(cell.transistors) == 24
    assert cell.ports == ["VSS", "VDD", "CLK", "D", "QN"]
    assert cell.inputs == ["CLK", "D"]
    assert cell.outputs == ["QN"]
    for transistor in cell.transistors:
        assert transistor.body == {"p": "VDD", "n": "VSS"}[transistor.kind], transistor.name


def test_short_and_full_name_agree():
    short = netlist.read_cell("DFFHQNx1")
    full = netlist.read_cell("DFFHQNx1_ASAP7_75t_R")
    assert (short.name, short.ports, short.nets) == (full.name, full.ports, full.nets)
    assert short.transistors == full.transistors


def test_spice_text():
    text = netlist.read_cell("DFFHQNx1").spice()
    devices = [line for line in text.splitlines() if "mos_rvt" in line]
    assert len(devices) == 24
    assert all(line.startswith("N") for line in devices)
    assert "w=" not in text.lower()
    assert text.splitlines()[1].split() == [".subckt", "DFFHQNx1_ASAP7_75t_R", "VSS", "VDD", "CLK", "D", "QN"]


def test_hand_inverter():
    cell = netlist.read_cell(HAND_CELL, path=CASES / "netlist_inverter.sp")
    assert (len(cell.transistors), cell.inputs, cell.outputs) == (2, ["A"], ["Y"])


# ---------------------------------------------------------------------------
# Faults
# ---------------------------------------------------------------------------
def test_missing_cell():
    path = CASES / "netlist_inverter.sp"
    with pytest.raises(NetlistError) as error:
        netlist.read_cell("NOCELLx1", path=path)
    assert "NOCELLx1_ASAP7_75t_R" in str(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("case, line", [
    ("netlist_unknown_model.sp",       6),
    ("netlist_garbled_parameter.sp",   6),
    ("netlist_orphan_continuation.sp", 4),
    ("netlist_outside_subckt.sp",      4),
    ("netlist_pmos_body.sp",           6),
    ("netlist_dead_port.sp",           4),
    ("netlist_unknown_instance.sp",    7),
])
def test_faulty_netlist(case, line):
    path = CASES / case
    with pytest.raises(NetlistError) as error:
        netlist.read_cell(HAND_CELL, path=path)
    message = str(error.value)
    assert HAND_CELL in message
    assert f"{path}:{line}" in message


# ---------------------------------------------------------------------------
# Kit lookups
# ---------------------------------------------------------------------------
def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.netlist_path(kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.corner("tt", kit="nokit")


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="xx"):
        kit.corner("xx")


def test_cli_unknown_kit():
    run = subprocess.run([sys.executable, "-m", "olarcfinder", "discover", "DFFHQNx1", "--kit", "nokit"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "nokit" in run.stderr
