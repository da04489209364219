# ---------------------------------------------------------------------------
# test_kept.py : the kept cells must match the measuring sources
# ---------------------------------------------------------------------------
import hashlib
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def kept(digest):
    return subprocess.run(["make", "-s", "kept", f"DIGEST={digest}"], cwd=ROOT, capture_output=True, text=True)


def measuring():
    shown = subprocess.run(["make", "-s", "--eval", "show: ; @echo $(MEASURING)", "show"], cwd=ROOT,
                           capture_output=True, text=True)
    return shown.stdout.split()


def test_digest_of_the_sources_passes_and_any_other_fails(tmp_path):
    files = measuring()
    assert "olarcfinder/measure.py" in files and "olarcfinder/decks/search_point.sp" in files
    assert "olarcfinder/seeds.py" in files and "olarcfinder/decks/guided_step.sp" in files
    assert "olarcfinder/verify.py" not in files
    digest = hashlib.sha256(b"".join((ROOT / name).read_bytes() for name in files)).hexdigest()

    good = tmp_path / "good.sha256"
    good.write_text(digest + "\n")
    assert kept(good).returncode == 0

    # one character off, an empty file and a missing file all fail
    bad = tmp_path / "bad.sha256"
    bad.write_text(digest[:-1] + ("0" if digest[-1] != "0" else "1") + "\n")
    empty = tmp_path / "empty.sha256"
    empty.write_text("")
    for path, words in ((bad, "made from other sources"), (empty, "made from other sources"),
                        (tmp_path / "absent.sha256", "is missing")):
        result = kept(path)
        assert result.returncode != 0 and words in result.stderr
