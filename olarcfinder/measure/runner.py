# ---------------------------------------------------------------------------
# runner.py : ngspice batch runs and result cache
# ---------------------------------------------------------------------------
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from functools import cache
from pathlib import Path

DECK       = "deck.sp"
SPICEINIT  = ".spiceinit"
LOG        = "ngspice.log"
TAG        = "OLF"
END        = "end"
ENCODING   = "utf-8"
ESCAPES    = "surrogateescape"

INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]*)"|'([^']*)'|(\S+))""", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\s+\S+\s+\S+", re.IGNORECASE)

# The ASAP7 cards print "unrecognized parameter (...) - ignored" and
# "Warning: Model issue on line ..." on every run, so each form below is kept
# narrow enough to let those through.
ERROR_FORMS = [re.compile(form) for form in (
    r"(?:^|\s)(?:Error\b|(?i:error):)",
    r"(?i)timestep too small",
    r"(?i)simulation interrupted",
    r"doAnalyses",
    r"(?i)singular matrix",
    r"(?i)^\s*meas(?:ure)?\s.*\bfailed\b",
    r"(?i)simulation\(s\) aborted",
    r"(?i)no such command available",
    r"(?i)not available or has zero length",
    r"(?i)not a valid \S+ instance line",
)]


class RunError(Exception):
    pass


# A cache hit runs nothing, so its log is None.
@dataclass(frozen=True)
class Result:
    records: list
    log: Path | None
    cached: bool
    key: str
    memory_mb: float | None = None


# ---------------------------------------------------------------------------
# Deck text and cache key
# ---------------------------------------------------------------------------

def spiceinit_text(osdi_path=None):
    lines = ["set num_threads=1"]
    if osdi_path is not None:
        osdi = Path(osdi_path).resolve()
        if not osdi.is_file():
            raise RunError(f"OSDI model file not found: {osdi}")
        lines.append(f"osdi {osdi}")
    return "\n".join(lines) + "\n"


def expand(deck_text, folder):
    folder = Path(folder).resolve()
    return _expand(deck_text, folder / DECK, folder, ())


def _expand(text, origin, directory, stack):
    pieces = []
    for number, line in enumerate(text.splitlines(keepends=True), 1):
        where = f"{origin}:{number}: {line.strip()}"

        # .lib sections are not followed, so the key would miss a card change
        if LIBRARY.match(line):
            raise RunError(f"{where}: .lib is not supported, use .include")

        match = INCLUDE.match(line)
        if not match:
            pieces.append(line)
            continue

        name = next(group for group in match.groups() if group is not None)
        path = (directory / name).resolve()
        if not path.is_file():
            raise RunError(f"{where}: include file not found: {path}")
        if path in stack:
            raise RunError(f"{where}: include loop through {path}")

        body = path.read_text(encoding=ENCODING, errors=ESCAPES)
        body = _expand(body, path, path.parent, stack + (path,))
        if body and not body.endswith("\n"):
            body += "\n"
        pieces.append(body)
    return "".join(pieces)


@cache
def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("ngspice not found on PATH") from None
    if done.returncode != 0:
        raise RunError(f"'ngspice -v' exited with status {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def cache_key(deck_text, folder, spiceinit):
    digest = hashlib.sha256()
    parts = (("deck", expand(deck_text, folder)),
             ("spiceinit", spiceinit),
             ("ngspice", ngspice_version()))
    for name, text in parts:
        data = text.encode(ENCODING, ESCAPES)
        digest.update(f"{name} {len(data)}\n".encode())
        digest.update(data)
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Log checks and records
# ---------------------------------------------------------------------------

def check_log(log_text, deck_path, log_path=LOG):
    for number, line in enumerate(log_text.splitlines(), 1):
        if line.startswith(TAG):
            continue
        if any(form.search(line) for form in ERROR_FORMS):
            raise RunError(f"{deck_path}: ngspice error at {log_path}:{number}: {line.strip()}")


def parse_records(log_text, deck_path, log_path=LOG):
    records = []
    ended = False
    for number, line in enumerate(log_text.splitlines(), 1):
        if not line.startswith(TAG):
            continue
        where = f"{deck_path}: record at {log_path}:{number}: {line.strip()}"
        if ended:
            raise RunError(f"{where}: record after '{TAG} {END}'")

        words = line.split()
        if words[0] != TAG or len(words) < 2:
            raise RunError(f"{where}: not a record")
        if words[1:] == [END]:
            ended = True
            continue

        record = {}
        for word in words[1:]:
            key, equals, value = word.partition("=")
            if not equals or not key or not value:
                raise RunError(f"{where}: word '{word}' is not key=value")
            if key in record:
                raise RunError(f"{where}: key '{key}' given twice")
            record[key] = _value(value)
        records.append(record)

    if not ended:
        raise RunError(f"{deck_path}: no '{TAG} {END}' in {log_path}, the session stopped early")
    return records


def _value(text):
    try:
        return float(text)
    except ValueError:
        return text


# ---------------------------------------------------------------------------
# Cache files
# ---------------------------------------------------------------------------

def _cache_path(cache_dir, key):
    return Path(cache_dir) / key[:2] / f"{key}.json"


def _load(path, key):
    try:
        stored = json.loads(path.read_text(encoding=ENCODING))
        records = stored["records"]
        memory = stored.get("memory_mb")
        valid = stored["key"] == key and isinstance(records, list) \
            and all(isinstance(record, dict) for record in records)
    except (ValueError, KeyError, TypeError, AttributeError):
        valid = False
    if not valid:
        raise RunError(f"corrupt cache file {path}: delete it and run again")
    return records, memory


def session_memory(log_text):
    """ngspice's own 'Maximum ngspice program size' in MB, where the deck ran rusage."""
    sizes = [float(m) for m in re.findall(r"Maximum ngspice program size =\s*([\d.]+) MB", log_text)]
    return max(sizes) if sizes else None


def _store(path, key, records, memory=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{key[:8]}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding=ENCODING) as stream:
            json.dump({"key": key, "records": records, "memory_mb": memory}, stream)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# ---------------------------------------------------------------------------
# One ngspice session
# ---------------------------------------------------------------------------

def run(deck_text, folder, files=None, cache_dir="build/cache", osdi=None):
    folder = Path(folder).resolve()

    # Refuse a folder that holds the working directory, because it is wiped.
    if Path.cwd().resolve().is_relative_to(folder):
        raise RunError(f"run folder {folder} contains the working directory")

    # Fresh run folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text in (files or {}).items():
        path = (folder / name).resolve()
        if not path.is_relative_to(folder):
            raise RunError(f"file name '{name}' leaves the run folder {folder}")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text, encoding=ENCODING)
    deck_path = folder / DECK
    deck_path.write_text(deck_text, encoding=ENCODING)
    spiceinit = spiceinit_text(osdi)
    (folder / SPICEINIT).write_text(spiceinit, encoding=ENCODING)

    # Cache lookup
    key = cache_key(deck_text, folder, spiceinit)
    stored = _cache_path(cache_dir, key)
    if stored.exists():
        records, memory = _load(stored, key)
        return Result(records, None, True, key, memory)

    # Batch run
    log_path = folder / LOG
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w", encoding=ENCODING) as log:
            done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise RunError(f"{deck_path}: ngspice not found on PATH") from None

    # Two runs sharing a folder would store one deck's lines under the other's key
    try:
        unchanged = deck_path.read_text(encoding=ENCODING) == deck_text
    except OSError:
        unchanged = False
    if not unchanged:
        raise RunError(f"{deck_path}: the run folder was changed by another run while ngspice ran; "
                       f"every job needs a folder of its own")

    # Checks and records
    log_text = log_path.read_text(encoding=ENCODING, errors="replace")
    check_log(log_text, deck_path, log_path)
    if done.returncode != 0:
        lines = [line.strip() for line in log_text.splitlines() if line.strip()]
        last = lines[-1] if lines else "(empty log)"
        raise RunError(f"{deck_path}: ngspice exited with status {done.returncode}, "
                       f"last line of {log_path}: {last}")
    records = parse_records(log_text, deck_path, log_path)
    memory = session_memory(log_text)

    _store(stored, key, records, memory)
    return Result(records, log_path, False, key, memory)


# ---------------------------------------------------------------------------
# Worker pool
# ---------------------------------------------------------------------------

def _timed(function, args):
    start = time.monotonic()
    result = function(*args)
    return time.monotonic() - start, result


def run_pool(jobs, workers=None):
    """Run (label, function, args) jobs, each returning a Result, and return their results in order."""
    jobs = list(jobs)
    if workers is None:
        workers = os.cpu_count()
    results = [None] * len(jobs)
    failures = []

    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_timed, function, tuple(args)): index
                   for index, (label, function, args) in enumerate(jobs)}
        for count, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            label = jobs[index][0]
            try:
                seconds, result = future.result()
            except Exception as error:
                failures.append((index, label, error))
                print(f"[{count}/{len(jobs)}] {label}: failed, {error}", file=sys.stderr)
                continue
            results[index] = result
            state = "cached" if result.cached else "run"
            print(f"[{count}/{len(jobs)}] {label}: {seconds:.2f} s, {state}", file=sys.stderr)

    if failures:
        failures.sort(key=lambda failure: failure[0])
        labels = ", ".join(label for _, label, _ in failures)
        print(f"{len(failures)} of {len(jobs)} jobs failed: {labels}", file=sys.stderr)
        raise failures[0][2]
    return results
