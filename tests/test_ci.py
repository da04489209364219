# ---------------------------------------------------------------------------
# test_ci.py : the CI script refuses a Makefile it cannot read
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("makefile, message", [
    ("CHECK = test\nfoo bar baz\n", "the Makefile cannot be read"),
    ("CHECK =\nall:\n", "the Makefile lists no target in CHECK"),
    ("all:\n", "the Makefile lists no target in CHECK"),
])
def test_unreadable_or_empty_check_list_fails(tmp_path, makefile, message):
    (tmp_path / ".ci").mkdir()
    shutil.copy(ROOT / ".ci" / "run", tmp_path / ".ci" / "run")
    (tmp_path / "Makefile").write_text(makefile)
    environment = dict(os.environ, HOME=str(tmp_path), PDK_ROOT="/nowhere", FLOW_HOME="/nowhere")
    result = subprocess.run(["bash", str(tmp_path / ".ci" / "run")], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and message in result.stderr
