# ---------------------------------------------------------------------------
# test_layout.py : imports run down the stages of the package
# ---------------------------------------------------------------------------
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "olarcfinder"
STAGES  = ("discover", "liberty", "measure", "check")


def imported_stages(path, stage):
    """Stages that one module imports, from its relative and absolute import lines."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level == 1:
                found.add(stage)
            elif node.level == 2:
                found.add((node.module or "").split(".")[0])
            elif node.level == 0 and (node.module or "").startswith("olarcfinder."):
                found.add(node.module.split(".")[1])
            elif node.level > 2 or (node.level == 0 and node.module == "olarcfinder"):
                found.add("?")
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("olarcfinder."))
    return found


def breaches(package):
    found = []
    for rank, stage in enumerate(STAGES):
        for path in sorted((package / stage).glob("*.py")):
            for other in imported_stages(path, stage):
                if other not in STAGES[:rank + 1]:
                    found.append(f"{path.relative_to(package)} imports {other}")
    return found


def test_every_stage_imports_only_itself_and_the_stages_below():
    assert not breaches(PACKAGE)


def test_every_module_sits_in_a_stage():
    loose = sorted(path.name for path in PACKAGE.glob("*.py"))
    assert loose == ["__init__.py", "__main__.py", "cli.py"]


@pytest.mark.parametrize("stage, line, wrong", [
    ("discover", "from ..measure import runner\n", True),
    ("measure", "from ..check import verify\n", True),
    ("liberty", "from olarcfinder.measure import seeds\n", True),
    ("measure", "from ..liberty import libfile\n", False),
    ("check", "from ..discover import kit\n", False),
])
def test_an_import_up_the_stages_is_found(tmp_path, stage, line, wrong):
    for name in STAGES:
        (tmp_path / name).mkdir()
    (tmp_path / stage / "module.py").write_text(line)
    assert bool(breaches(tmp_path)) == wrong
