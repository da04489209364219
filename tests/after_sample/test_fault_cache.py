# ---------------------------------------------------------------------------
# test_fault_cache.py : planted Python faults rebuild from the cache
# ---------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SAMPLE = ("DFFHQNx1", "DHLx1")

# the hold-bound fault of signoff, and a picker that takes the failing side of each bracket
PATCHES = [ROOT / "tests" / "faults" / "hold_bound.patch", ROOT / "tests" / "cases" / "picker_fail_side.patch"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_planted_fault_rebuilds_the_sample_without_a_cache_miss(tmp_path, patch):
    # runs after make sample, on its cache; a missing cache is a failure, not a skip
    cache = ROOT / "build" / "cache"
    built = [ROOT / "build" / "lib" / "tt" / "cells" / f"{cell}.lib" for cell in SAMPLE]
    assert cache.is_dir() and any(cache.iterdir()), f"{cache} is empty: run make sample first"
    assert all(path.is_file() for path in built), "the sample cells are not built: run make sample first"

    # the fault must meet a hold table that gained index values, so that the grid is shown not to move
    report = json.loads(built[0].with_suffix(".json").read_text())
    gained = [entry["table"] for entry in report["index_points"]
              if "hold_" in entry["table"] and any(entry["added"])]
    assert gained, "no hold table of DFFHQNx1 gained an index value, so the patch meets no added point"

    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=copy, check=True)
    (copy / "build").mkdir()
    (copy / "build" / "cache").symlink_to(cache)

    # ngspice answers -v for the cache key as it is; any run it is asked for is a cache miss
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    misses = tmp_path / "misses"
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f'#!/bin/sh\nif [ "$1" = "-v" ]; then exec "{real}" "$@"; fi\n'
                        f'echo "$PWD" >> "{misses}"\nexit 3\n')
    stand_in.chmod(0o755)
    environment = dict(os.environ, PATH=f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")

    run = subprocess.run([sys.executable, "-m", "olarcfinder", "characterize", *SAMPLE, "--corner", "tt",
                          "--root", "build", "--workers", str(os.cpu_count())],
                         cwd=copy, env=environment, capture_output=True, text=True, timeout=1800)
    missed = misses.read_text().split() if misses.exists() else []
    assert not missed, f"{len(missed)} cache misses, the first in {missed[0]}"
    assert run.returncode == 0, run.stderr[-3000:]

    # the fault took effect: the rebuilt flop differs from the first build's
    rebuilt = (copy / "build" / "lib" / "tt" / "cells" / "DFFHQNx1.lib").read_text()
    assert rebuilt != built[0].read_text()
