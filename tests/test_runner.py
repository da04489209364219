# ---------------------------------------------------------------------------
# test_runner.py : ngspice runner, log checks and cache
# ---------------------------------------------------------------------------
import re

import pytest

from olarcfinder.measure import runner
from olarcfinder.measure.runner import RunError

STAGE = """\
.subckt stage in out
R1 in out {value}
C1 out 0 1p
.ends
"""

TWO_TRIALS = """\
* two trials
.include "stage.sp"
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
X1 in out stage
.control
tran 1p 4n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "OLF trial=1 delay=$&delay state=pass"
echo "OLF trial=2 delay=$&delay state=pass"
echo "OLF end"
.endc
.end
"""

NO_CROSSING = """\
* output never reaches 2 V
V1 in 0 PULSE(0 1 1n 10p 10p 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
tran 1p 4n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
echo "OLF trial=1 delay=$&delay"
echo "OLF end"
.endc
.end
"""

CARD_WARNINGS = """\
Circuit: * inverter

Warning: Model issue on line 99 :
  .model nmos_rvt bsimcmg_va type=1 version=107 bulkmod=1 igcmod=1 igbmod= ...
unrecognized parameter (version) - ignored
unrecognized parameter (nseg) - ignored

OLF trial=1 delay=8.6E-12
OLF end
"""


def control(*lines):
    body = "\n".join(lines)
    return f"* rc\nV1 in 0 1\nR1 in out 1k\nC1 out 0 1p\n.control\nop\n{body}\n.endc\n.end\n"


def cache_files(cache_dir):
    return sorted(cache_dir.rglob("*.json")) if cache_dir.exists() else []


# ---------------------------------------------------------------------------
# Records and cache
# ---------------------------------------------------------------------------

def test_two_records(tmp_path):
    result = runner.run(TWO_TRIALS, tmp_path / "run", {"stage.sp": STAGE.format(value="1k")},
                        cache_dir=tmp_path / "cache")
    assert [record["trial"] for record in result.records] == [1.0, 2.0]
    assert result.records[0]["delay"] == pytest.approx(0.69e-9, rel=0.02)
    assert result.records[0]["state"] == "pass"
    assert not result.cached and result.log.is_file()


def test_cache_hit_and_misses(tmp_path):
    cache = tmp_path / "cache"
    folder = tmp_path / "run"
    first = runner.run(TWO_TRIALS, folder, {"stage.sp": STAGE.format(value="1k")}, cache_dir=cache)
    again = runner.run(TWO_TRIALS, folder, {"stage.sp": STAGE.format(value="1k")}, cache_dir=cache)
    wider = runner.run(TWO_TRIALS, folder, {"stage.sp": STAGE.format(value="2k")}, cache_dir=cache)
    assert again.cached and again.records == first.records
    assert not wider.cached and wider.key != first.key
    assert wider.records[0]["delay"] > first.records[0]["delay"]

    osdi = tmp_path / "model.osdi"
    osdi.write_text("")
    plain = runner.cache_key(TWO_TRIALS, folder, runner.spiceinit_text())
    assert plain == wider.key
    assert runner.cache_key(TWO_TRIALS, folder, runner.spiceinit_text(osdi)) != plain

    # text moved from the deck into the .spiceinit
    assert runner.cache_key("* a\n", folder, "b\n") != runner.cache_key("* a\nb\n", folder, "")


def test_expand(tmp_path):
    (tmp_path / "cards").mkdir()
    (tmp_path / "cards" / "inner.sp").write_text("R2 a b 5\n")
    (tmp_path / "outer.sp").write_text(".inc cards/inner.sp\nR1 a b 1\n")
    absolute = tmp_path / "cards" / "inner.sp"
    deck = f"* top\n.INCLUDE 'outer.sp'\n.include {absolute}\n"
    assert runner.expand(deck, tmp_path) == "* top\nR2 a b 5\nR1 a b 1\nR2 a b 5\n"

    with pytest.raises(RunError, match=r"deck.sp:2: \.include missing.sp"):
        runner.expand("* top\n.include missing.sp\n", tmp_path)


def test_spiceinit(tmp_path):
    assert runner.spiceinit_text() == "set num_threads=1\n"
    with pytest.raises(RunError, match="missing.osdi"):
        runner.spiceinit_text(tmp_path / "missing.osdi")


# ---------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------

def test_measure_without_crossing(tmp_path):
    with pytest.raises(RunError, match=re.escape(str(tmp_path / "run" / "deck.sp"))):
        runner.run(NO_CROSSING, tmp_path / "run", cache_dir=tmp_path / "cache")
    assert cache_files(tmp_path / "cache") == []


@pytest.mark.parametrize("deck, message", [
    (control('echo "OLF trial=1 delay=2"'), "stopped early"),
    (control('echo "OLF trial=1 delay"', 'echo "OLF end"'), "not key=value"),
    (control('echo "OLF end"', 'echo "OLF trial=1"'), "after 'OLF end'"),
    (control('echo "OLF end"').replace("C1 out 0 1p", "C1 out 0"), "not a valid capacitor"),
    (control('echo "OLF end"').replace("C1 out 0 1p", "X1 out 0 nosuch"), "unknown subckt"),
], ids=["no end", "garbled", "after end", "bad instance", "bad subckt"])
def test_failed_run(tmp_path, deck, message):
    with pytest.raises(RunError, match=message):
        runner.run(deck, tmp_path / "run", cache_dir=tmp_path / "cache")
    assert cache_files(tmp_path / "cache") == []


def test_corrupt_cache(tmp_path):
    cache = tmp_path / "cache"
    deck = control('echo "OLF end"')
    assert runner.run(deck, tmp_path / "run", cache_dir=cache).records == []
    [stored] = cache_files(cache)
    stored.write_text('{"key": "')
    with pytest.raises(RunError, match=re.escape(f"corrupt cache file {stored}")):
        runner.run(deck, tmp_path / "run", cache_dir=cache)


def test_card_warnings_pass():
    runner.check_log(CARD_WARNINGS, "deck.sp")
    failed = CARD_WARNINGS + "Error: measure  delay  trig(TARG) : out of interval\n"
    with pytest.raises(RunError, match="deck.sp: ngspice error at ngspice.log:10: Error: measure"):
        runner.check_log(failed, "deck.sp")


def test_folder_rewritten_during_the_run_is_not_cached(tmp_path):
    cache = tmp_path / "cache"
    deck = control('shell echo "* another job" > deck.sp', 'echo "OLF trial=1"', 'echo "OLF end"')
    with pytest.raises(RunError, match="changed by another run"):
        runner.run(deck, tmp_path / "run", cache_dir=cache)
    assert not cache_files(cache)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    runner.ngspice_version.cache_clear()
    try:
        with pytest.raises(RunError, match="ngspice not found"):
            runner.ngspice_version()
    finally:
        runner.ngspice_version.cache_clear()


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------

def test_run_pool(tmp_path, capsys):
    cache = tmp_path / "cache"
    good = control('echo "OLF trial=1"', 'echo "OLF end"')
    jobs = [("good", runner.run, (good, tmp_path / "good", None, cache)),
            ("bad", runner.run, (NO_CROSSING, tmp_path / "bad", None, cache))]
    with pytest.raises(RunError, match="bad"):
        runner.run_pool(jobs, workers=2)
    errors = capsys.readouterr().err
    assert "good: " in errors and ", run" in errors
    assert "1 of 2 jobs failed: bad" in errors
    assert len(cache_files(cache)) == 1


def test_session_memory_is_the_largest_figure_and_none_without_one():
    from olarcfinder.measure.runner import session_memory
    log = ("Maximum ngspice program size =   20.797 MB.\nCurrent ngspice program size = 14.7 MB.\n"
           "Maximum ngspice program size =   21.5 MB.\n")
    assert session_memory(log) == 21.5
    assert session_memory("\n".join(reversed(log.splitlines()))) == 21.5
    assert session_memory("no figure here") is None
