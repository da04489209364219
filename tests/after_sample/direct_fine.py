# ---------------------------------------------------------------------------
# direct_fine.py : the sample's setup table and one point bisected
# ---------------------------------------------------------------------------
import json
import subprocess
import sys
from pathlib import Path

from olarcfinder.liberty import libfile

ROOT = Path(__file__).resolve().parents[2]
CELL = "DFFHQNx1_ASAP7_75t_R"


def setup_table(path):
    """Indices and values of DFFHQNx1's D setup_rising rise_constraint without when."""
    group = libfile.read_cells(path, [CELL])[CELL]
    found = [timing.children("rise_constraint")[0] for pin in group.children("pin") if pin.arguments == ["D"]
             for timing in pin.children("timing")
             if timing.attribute("timing_type") == "setup_rising" and not timing.has("when")]
    assert len(found) == 1, f"{path}: expected one D setup_rising rise_constraint without when, found {len(found)}"
    return found[0].numbers("index_1"), found[0].numbers("index_2"), found[0].numbers("values")


def bisected(library, line, loads, folder):
    """The fine entry of one listed point, bisected at `loads` (fF) in runs under `folder`."""
    points = folder / "points.txt"
    points.write_text(line + "\n")
    out = folder / "fine.json"
    run = subprocess.run([sys.executable, "-m", "olarcfinder.check.verify", str(library), "--points", str(points),
                          "--corner", "tt", "--root", str(folder / "build"), "--workers", "2", "--fine",
                          "--load", ",".join(f"{load:g}" for load in loads), "--json", str(out)],
                         cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert run.returncode == 0, f"{line}: the fine direct runs failed\n{run.stderr[-3000:]}"
    entry, = json.loads(out.read_text())["points"]
    return entry
