# ---------------------------------------------------------------------------
# test_kept.py : the kept cells must match the measuring sources
# ---------------------------------------------------------------------------
import hashlib
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def kept(*digests):
    return subprocess.run(["make", "-s", "kept", f"DIGESTS={' '.join(map(str, digests))}"], cwd=ROOT,
                          capture_output=True, text=True)


def measuring():
    shown = subprocess.run(["make", "-s", "--eval", "show: ; @echo $(MEASURING)", "show"], cwd=ROOT,
                           capture_output=True, text=True)
    return shown.stdout.split()


def test_digest_of_the_sources_passes_and_any_other_fails(tmp_path):
    files = measuring()
    assert "olarcfinder/measure/measure.py" in files and "olarcfinder/measure/decks/guided_point.sp" in files
    assert "olarcfinder/measure/seeds.py" in files and "olarcfinder/discover/classify.py" in files
    assert "olarcfinder/liberty/liberty.py" in files and "olarcfinder/measure/runts.py" in files
    assert not [name for name in files if name.startswith("olarcfinder/check/")]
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


def test_every_corner_must_match(tmp_path):
    files = measuring()
    digest = hashlib.sha256(b"".join((ROOT / name).read_bytes() for name in files)).hexdigest()
    good = tmp_path / "good.sha256"
    good.write_text(digest + "\n")
    bad = tmp_path / "bad.sha256"
    bad.write_text("0" * 64 + "\n")
    assert kept(good, good).returncode == 0
    for order in ((good, bad), (bad, good)):
        result = kept(*order)
        assert result.returncode != 0 and f"{tmp_path} was made from other sources" in result.stderr


def test_default_digests_name_every_released_corner():
    shown = subprocess.run(["make", "-s", "--eval", "show: ; @echo $(DIGESTS)", "show"], cwd=ROOT,
                           capture_output=True, text=True)
    assert shown.stdout.split() == [f"lib/{corner}/cells/sources.sha256" for corner in ("tt",)]



def test_release_refuses_a_source_changed_while_it_ran(tmp_path):
    source = tmp_path / "source.py"
    source.write_text("first\n")
    fake = tmp_path / "python"
    fake.write_text(f"#!/bin/sh\necho second >> {source}\n")
    fake.chmod(0o755)
    digest = tmp_path / "sources.sha256"
    result = subprocess.run(["make", "-s", "release", f"MEASURING={source}", f"PYTHON={fake}",
                             f"BUILD={tmp_path / 'build'}", f"DIGEST={digest}"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "changed while the cells were measured" in result.stderr
    assert not digest.exists()
