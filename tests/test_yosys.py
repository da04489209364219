# ---------------------------------------------------------------------------
# test_yosys.py : counter flops mapped onto every merged library
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from olarcfinder.check import mapping
from olarcfinder.check.mapping import Mapping, MappingError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

LIBRARIES = ("lib/olarcfinder_tt.lib",)

# as picked by dfflibmap of Yosys 0.69 from the six cells of release 0.2
EXPECTED = {
    "counter_reset": {"DFFASRHQNx1_ASAP7_75t_R": 4},
    "counter_plain": {"DFFHQNx1_ASAP7_75t_R":    4},
}


# ---------------------------------------------------------------------------
# Merged libraries
# ---------------------------------------------------------------------------
# A listed library that is missing fails here with "no such Liberty file", never skips.
@pytest.mark.parametrize("top", sorted(EXPECTED))
@pytest.mark.parametrize("library", LIBRARIES)
def test_counter_flops_mapped(library, top):
    result = mapping.map_counter(ROOT / library, top)
    print(f"{library} {top}: " + ", ".join(f"{count} {name}" for name, count in sorted(result.cells.items())))
    assert result.cells == EXPECTED[top]
    assert result.unmapped == {}
    assert result.warnings == []


# ---------------------------------------------------------------------------
# Faulty libraries
# ---------------------------------------------------------------------------
def test_missing_library(tmp_path):
    with pytest.raises(MappingError, match="absent.lib: no such Liberty file"):
        mapping.map_counter(tmp_path / "absent.lib", "counter_plain")


def test_garbled_library():
    with pytest.raises(MappingError, match="exit code 1 .* Syntax error in liberty file"):
        mapping.map_counter(CASES / "yosys_garbled.lib", "counter_plain")


# Yosys 0.69 stops in dfflegalize when no flop fits, before any stat is written.
@pytest.mark.parametrize("top", sorted(EXPECTED))
def test_library_without_flop(top):
    with pytest.raises(MappingError, match="cannot be legalized"):
        mapping.map_counter(CASES / "yosys_no_flop.lib", top)


def test_unmapped_flops_reported():
    left = Mapping(CASES / "yosys_no_flop.lib", "counter_plain",
                   {"$_DFF_P_": 2, "$_DFFE_PP_": 2, "$_XOR_": 2}, [], 0, "")
    with pytest.raises(MappingError, match=r"flops left unmapped: 2 \$_DFFE_PP_, 2 \$_DFF_P_; no library cell"):
        mapping.check(left)


# ---------------------------------------------------------------------------
# Warnings
# ---------------------------------------------------------------------------
def test_library_warning_fails():
    with pytest.raises(MappingError, match="Yosys counted 1 distinct warnings, of which 0 were printed"):
        mapping.map_counter(CASES / "yosys_warning.lib", "counter_plain")


def test_warning_line_fails():
    log = ("Warning: Wire counter_plain.\\count [0] is used but has no driver.\n"
           "  mapped 4 $_DFF_P_ cells to \\FLOP cells.\n"
           "Warnings: 1 unique messages, 1 total\n")
    lines, counted = mapping.read_warnings(log)
    assert (lines, counted) == (["Warning: Wire counter_plain.\\count [0] is used but has no driver."], 1)

    result = Mapping(CASES / "yosys_warning.lib", "counter_plain", {"FLOP": 4}, lines, counted, "")
    with pytest.raises(MappingError, match="is used but has no driver"):
        mapping.check(result)
