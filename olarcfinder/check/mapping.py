# ---------------------------------------------------------------------------
# mapping.py : counter flops mapped by Yosys dfflibmap
# ---------------------------------------------------------------------------
import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[2]
SCRIPT    = ROOT / "yosys" / "map.tcl"
LIBRARIES = tuple(ROOT / "lib" / f"olarcfinder_{corner}.lib" for corner in ("tt",))
COUNTERS  = ("counter_reset", "counter_plain")
TIMEOUT   = 120

# any $ cell outside these fine-grained gates is taken as an unmapped flop or latch
GATES = frozenset(f"$_{name}_" for name in
                  ("BUF", "NOT", "AND", "NAND", "OR", "NOR", "XOR", "XNOR", "ANDNOT", "ORNOT",
                   "MUX", "NMUX", "AOI3", "OAI3", "AOI4", "OAI4"))

SUMMARY = re.compile(r"^Warnings: (\d+) unique messages?, (\d+) total")


class MappingError(Exception):
    pass


@dataclass
class Mapping:
    liberty: Path
    top: str
    counts: dict
    warnings: list
    counted: int
    command: str

    @property
    def cells(self):
        return {name: count for name, count in self.counts.items() if not name.startswith("$")}

    @property
    def unmapped(self):
        return {name: count for name, count in self.counts.items()
                if name.startswith("$") and name not in GATES}


# ---------------------------------------------------------------------------
# Yosys run
# ---------------------------------------------------------------------------
def read_warnings(output):
    lines = [line for line in output.splitlines() if line.startswith("Warning:")]
    counted = 0
    for line in output.splitlines():
        match = SUMMARY.match(line)
        if match:
            counted = int(match.group(1))
    return lines, counted


def read_stat(report, top):
    try:
        stat = json.loads(Path(report).read_text())
        return dict(stat["modules"]["\\" + top]["num_cells_by_type"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MappingError(f"the stat report of {top} has no cell counts ({type(error).__name__}: {error})") from None


def run(liberty, top):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"{liberty}: no such Liberty file")
    if top not in COUNTERS:
        raise MappingError(f"unknown counter '{top}': yosys/counter.v has {', '.join(COUNTERS)}")
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")

    with tempfile.TemporaryDirectory(prefix="olarcfinder_mapping_") as folder:
        report = Path(folder) / "stat.json"

        # Yosys splits its command line at white space and hands quotes on to Tcl, so such paths are refused
        for path in (SCRIPT, liberty, report):
            if re.search(r"""[\s"'{}]""", str(path)):
                raise MappingError(f"{path}: a path holding white space, quotes or braces cannot reach yosys")
        command = ["yosys", "-p", f"tcl {SCRIPT} {liberty} {top} {report}"]

        # the report goes away with the folder, so the command shown for a rerun leaves it out
        text = f"yosys -p 'tcl {SCRIPT} {liberty} {top}'"

        try:
            done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                  timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise MappingError(f"yosys took over {TIMEOUT} s on {top} with {liberty}: {text}") from None
        if done.returncode != 0:
            errors = [line for line in done.stdout.splitlines() if line.startswith("ERROR:")]
            raise MappingError(f"yosys stopped with exit code {done.returncode} on {top} with {liberty}: "
                               f"{' '.join(errors) or 'no ERROR line in its log'} (run {text})")

        counts = read_stat(report, top)

    warnings, counted = read_warnings(done.stdout)
    return Mapping(liberty, top, counts, warnings, counted, text)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def check(mapping):
    problems = []
    if mapping.unmapped:
        problems.append("flops left unmapped: " +
                        ", ".join(f"{count} {name}" for name, count in sorted(mapping.unmapped.items())))
    if not mapping.cells:
        problems.append("no library cell was used")
    problems += mapping.warnings

    # Yosys 0.69 prints some Liberty warnings without the prefix (and none under -q), so the count
    # in its closing summary is checked as well
    printed = len(set(mapping.warnings))
    if mapping.counted > printed:
        problems.append(f"Yosys counted {mapping.counted} distinct warnings, of which {printed} were printed "
                        f"with 'Warning:'; the rest are in its log (run {mapping.command})")

    if problems:
        raise MappingError(f"{mapping.top} with {mapping.liberty}: " + "; ".join(problems))
    return mapping


def map_counter(liberty, top):
    return check(run(liberty, top))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.mapping",
                                     description="flops of the Yosys counters mapped onto merged Liberty files")
    parser.add_argument("libraries", nargs="*", type=Path, default=list(LIBRARIES),
                        help="Liberty files (the committed merged libraries unless given)")
    args = parser.parse_args(argv)

    failed = 0
    for liberty in args.libraries:
        print(liberty)
        for top in COUNTERS:
            try:
                mapping = map_counter(liberty, top)
            except MappingError as error:
                print(f"  {top:<14}  FAIL  {error}")
                failed += 1
                continue
            cells = ", ".join(f"{count} {name}" for name, count in sorted(mapping.cells.items()))
            print(f"  {top:<14}  {cells}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
