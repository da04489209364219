# ---------------------------------------------------------------------------
# path.py : flop to flop path, OpenSTA against ngspice
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..discover import kit, netlist
from ..liberty import libfile
from ..measure import runner
from ..liberty.libfile import LibertyError
from ..discover.netlist import NetlistError
from ..measure.runner import RunError
from . import roots

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tcl" / "path.tcl"
DECK   = Path(__file__).parent / "decks" / "path.sp"

FLOP   = "DFFHQNx1_ASAP7_75t_R"
BUFFER = "BUFx2_ASAP7_75t_R"
EDGES  = ("rise", "fall")
PS, FF = 1e-12, 1e-15

# path and clock
STAGES     = 4
PERIOD     = 250e-12
CLOCK_SLEW = 20e-12
DATA_SLEW  = 20e-12
LOAD       = 1.44e-15
PUSHOUT    = 0.10

# Agreement with ngspice. The slack keeps the path's 10 %. The arrival is held to the 5 % that
# signoff holds each arc of the path to, because a BUFx2 with its rise and fall tables swapped
# moves it by 6.9 %. The setup of the capture D is held to the 2 ps of the direct runs, because
# a doubled or zeroed setup moves a 127 ps slack by less than 10 %.
LIMIT         = 0.10
ARRIVAL_LIMIT = 0.05
SETUP_LIMIT   = 2e-12

# ngspice stimulus: two edges clock the start state in, the third launches, the fourth captures
FIRST_EDGE = 100e-12
CYCLE      = 200e-12
LAUNCH     = FIRST_EDGE + 2 * CYCLE
DATA_MOVE  = LAUNCH - CYCLE / 2 + 20e-12
WINDOW     = 200e-12
MAX_STEP   = 1e-12
NEAR       = 0.1

# The launch flop needs a high phase of about 50 ps with D high (its own min_pulse_width),
# so the phase after the launch edge never drops below HIGH_MIN. The falling edge sets
# no STA figure, and at the 250 ps period the clock is the 50 % clock that OpenSTA times.
HIGH_MIN = 60e-12
LOW_MIN  = 40e-12

# bisection of the launch-to-capture spacing, 51.2 ps wide, so nine trials reach 0.1 ps
REFERENCE_OFFSET = 300e-12
BELOW            = 12.8e-12
ABOVE            = 38.4e-12
RESOLUTION       = 0.1e-12
TRIALS           = math.ceil(math.log2((BELOW + ABOVE) / RESOLUTION) - 1e-9)

# OpenSTA report
STA_MARK    = "OLF-STA"
STA_TIMEOUT = 300


class PathError(Exception):
    pass


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------
@dataclass
class Figure:
    """One figure from both tools, held to a share of the ngspice value or, with no share, to `absolute`."""
    name: str
    sta: float
    ngspice: float
    share: float = LIMIT
    absolute: float = 0.0

    @property
    def difference(self):
        return self.sta - self.ngspice

    def limit(self):
        return self.share * abs(self.ngspice) if self.share else self.absolute

    @property
    def rule(self):
        return f"{self.share * 100:g} %" if self.share else f"{self.absolute / PS:g} ps"


def agrees(figure):
    return abs(figure.difference) <= figure.limit()


def table(figures):
    rows = [("figure", "STA ps", "ngspice ps", "diff ps", "limit ps", "verdict")]
    for figure in figures:
        rows.append((figure.name, f"{figure.sta / PS:.2f}", f"{figure.ngspice / PS:.2f}",
                     f"{figure.difference / PS:+.2f}", f"{figure.limit() / PS:.2f} ({figure.rule})",
                     "pass" if agrees(figure) else "MISS"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:-1], widths[1:-1])]
        lines.append("  ".join(cells + [row[-1]]))
    return lines


# ---------------------------------------------------------------------------
# Structural netlist
# ---------------------------------------------------------------------------
def stage_nets(stages):
    """Net at the launch QN, after each buffer, and so at the capture D."""
    return [f"n{index}" for index in range(stages + 1)]


def verilog(stages):
    nets = stage_nets(stages)
    lines = ["module timed_path (clk, d, q);",
             "  input clk;",
             "  input d;",
             "  output q;",
             f"  wire {', '.join(nets)};",
             f"  {FLOP} launch (.CLK(clk), .D(d), .QN({nets[0]}));"]
    for index in range(1, stages + 1):
        lines.append(f"  {BUFFER} stage{index} (.A({nets[index - 1]}), .Y({nets[index]}));")
    lines += [f"  {FLOP} capture (.CLK(clk), .D({nets[-1]}), .QN(q));",
              "endmodule"]
    return "\n".join(lines) + "\n"


def path_pins(stages):
    pins = ["launch/QN"]
    for index in range(1, stages + 1):
        pins += [f"stage{index}/A", f"stage{index}/Y"]
    return pins + ["capture/D"]


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------
def check_library(path, stages):
    """Header of the library, after making sure it holds every cell of the path."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"library {path} not found")
    names = [FLOP] + ([BUFFER] if stages else [])
    library = libfile.parse(path.read_text(), str(path))
    cells = {group.arguments[0] for group in library.children("cell") if group.arguments}
    missing = [name for name in names if name not in cells]
    if missing:
        raise PathError(f"library {path} has no cell {', '.join(missing)}")

    # OpenSTA would add wire capacitance from a default wire load
    for name in ("default_wire_load", "default_wire_load_selection"):
        if library.has(name):
            raise PathError(f"library {path} sets {name}; the path is timed without wire load")

    # tcl/path.tcl is handed ps and fF, which OpenSTA reads in the library's units
    header = libfile.header_of(library)
    load_scale, load_unit = header.capacitance_unit
    if header.time_unit != "1ps" or (load_scale, load_unit.lower()) != (1.0, "ff"):
        raise PathError(f"library {path} counts time in {header.time_unit} and load in {load_scale:g} {load_unit}, "
                        f"not in 1ps and 1 fF")
    return header


# ---------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------
@dataclass
class Timing:
    """One edge at the capture D as OpenSTA reports it, in seconds and farads."""
    edge: str
    arrival: float
    setup: float
    required: float
    slack: float
    pins: list


def run_sta(library, stages, period, folder):
    """Text that tcl/path.tcl prints for the path."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist_path = folder / "path.v"
    netlist_path.write_text(verilog(stages))
    environment = dict(os.environ,
                       OLF_LIBRARY=str(Path(library).resolve()), OLF_NETLIST=str(netlist_path.resolve()),
                       OLF_PERIOD=f"{period / PS:g}", OLF_CLOCK_SLEW=f"{CLOCK_SLEW / PS:g}",
                       OLF_LOAD=f"{LOAD / FF:g}")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=STA_TIMEOUT)
    except FileNotFoundError:
        raise PathError("sta not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"sta ran over {STA_TIMEOUT} s on {SCRIPT}") from None
    output = done.stdout + done.stderr
    (folder / "sta.log").write_text(output)
    if done.returncode != 0:
        lines = [line for line in output.splitlines() if line.strip()]
        raise PathError(f"sta exited with status {done.returncode} on {SCRIPT}: "
                        f"{lines[-1] if lines else '(no output)'}; log {folder / 'sta.log'}")
    return output


def parse_report(text, stages, period):
    """Both edges at the capture D from the report of tcl/path.tcl.

    Every line must belong to a marked section and every section must hold one check of the
    expected path, so a warning, a lost section or a path through other pins fails.
    """
    sections, current, ended = {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == [STA_MARK]:
            if ended:
                raise PathError(f"OpenSTA report line {number}: '{line.strip()}' after the end mark")
            if words[1:] == ["end"]:
                ended = True
                current = None
            elif len(words) == 2 and words[1] in EDGES and words[1] not in sections:
                current = words[1]
                sections[current] = []
            else:
                raise PathError(f"OpenSTA report line {number}: cannot read mark '{line.strip()}'")
        elif current is not None:
            sections[current].append(line)
        elif line.strip():
            raise PathError(f"OpenSTA report line {number}: unexpected line '{line.strip()}'")
    if not ended:
        raise PathError(f"OpenSTA report has no '{STA_MARK} end' line, so the script stopped early")
    missing = [edge for edge in EDGES if edge not in sections]
    if missing:
        raise PathError(f"OpenSTA report has no {' or '.join(missing)} section")
    return {edge: _timing(edge, "\n".join(sections[edge]), stages, period) for edge in EDGES}


def _timing(edge, text, stages, period):
    where = f"OpenSTA report, D {edge} section"
    try:
        report = json.loads(text)
        checks = report["checks"]
        if len(checks) != 1:
            raise PathError(f"{where}: {len(checks)} checks, expected one")
        check = checks[0]
        fields = {key: float(check[key]) for key in ("data_arrival_time", "margin", "required_time", "slack")}
        kind, endpoint = check["path_type"], check["endpoint"]
        source = [(step["pin"], float(step["arrival"]), float(step["slew"]), float(step.get("capacitance", 0.0)))
                  for step in check["source_path"]]
        launch_clock = check["source_clock_path"][-1]["pin"]
        capture_clock = check["target_clock_path"][-1]["pin"]
        edges = (check["source_clock_edge"], check["target_clock_edge"])
    except PathError:
        raise
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise PathError(f"{where}: cannot read the check ({type(error).__name__}: {error})") from None

    if kind != "max" or endpoint != "capture/D" or edges != ("rise", "rise"):
        raise PathError(f"{where}: a {kind} check to {endpoint} on {edges[0]} and {edges[1]} clock edges, "
                        f"expected a max check to capture/D between rising edges")
    if (launch_clock, capture_clock) != ("launch/CLK", "capture/CLK"):
        raise PathError(f"{where}: clocked from {launch_clock} to {capture_clock}")
    pins = [pin for pin, *_ in source]
    if pins != path_pins(stages):
        raise PathError(f"{where}: path through {' '.join(pins)}, expected {' '.join(path_pins(stages))}")

    # the report's own sums, to a rounding of its four digits
    arrival, setup = fields["data_arrival_time"], fields["margin"]
    required, slack = fields["required_time"], fields["slack"]
    for name, value, expected in (("required time", required, period - setup),
                                  ("slack", slack, required - arrival)):
        if abs(value - expected) > 0.02 * PS + 1e-3 * abs(expected):
            raise PathError(f"{where}: {name} {value / PS:.3f} ps is not {expected / PS:.3f} ps")
    if abs(source[-1][1] - arrival) > 0.02 * PS:
        raise PathError(f"{where}: arrival at capture/D {source[-1][1] / PS:.3f} ps is not the "
                        f"data arrival time {arrival / PS:.3f} ps")
    return Timing(edge, arrival, setup, required, slack, source)


# ---------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------
@dataclass
class Bench:
    """What every path run of one corner shares."""
    stages: int
    corner: object
    vdd: float
    temperature: float
    root: Path
    cache: Path

    def folder(self, job):
        return self.root / "runs" / "path" / self.corner.name / job


def cells_text():
    return netlist.read_cell(FLOP).spice() + netlist.read_cell(BUFFER).spice()


def ps(value):
    return f"{value / PS:.4f}p"


def _ramp(points, centre, slew, level):
    points += [(centre - slew / 1.6, 1 - level), (centre + slew / 1.6, level)]


def _pwl(points, vdd):
    return " ".join(f"{ps(moment)} {level * vdd:g}" for moment, level in points)


def clock_edges(period):
    """Centres of the clock edges as (time, level after), with the launch edge third."""
    high = max(period / 2, HIGH_MIN)
    if period - high < LOW_MIN:
        raise PathError(f"a {period / PS:.1f} ps spacing leaves under {LOW_MIN / PS:g} ps of low clock "
                        f"after a {high / PS:g} ps high phase")
    edges = []
    for cycle in range(2):
        start = FIRST_EDGE + cycle * CYCLE
        edges += [(start, 1), (start + CYCLE / 2, 0)]
    return edges + [(LAUNCH, 1), (LAUNCH + high, 0), (LAUNCH + period, 1)]


def deck(bench, edge, period, title):
    """Deck of one spacing of the launch and capture edges for D `edge` at the capture flop.

    The launch D starts at the level that makes the capture D move the wanted way, so the
    clock-in edges leave the capture flop holding the old value and it toggles at the
    capture edge.
    """
    rising = edge == "rise"
    start = 1 if rising else 0
    clock = [(0.0, 0)]
    for centre, level in clock_edges(period):
        _ramp(clock, centre, CLOCK_SLEW, level)
    data = [(0.0, start)]
    _ramp(data, DATA_MOVE, DATA_SLEW, 1 - start)

    nets = stage_nets(bench.stages)
    chain = [f"xstage{index} VSS VDD {nets[index - 1]} {nets[index]} {BUFFER}"
             for index in range(1, bench.stages + 1)]
    capture = LAUNCH + period
    stop = capture + WINDOW
    values = {
        "TITLE": title, "MODEL_CARD": bench.corner.model_card, "TEMP": f"{bench.temperature:g}",
        "VDD": f"{bench.vdd:g}", "CLOCK": _pwl(clock, bench.vdd), "DATA": _pwl(data, bench.vdd),
        "FLOP": FLOP, "CHAIN": "\n".join(chain) or "* no buffers", "CAPTURE_D": nets[-1],
        "LOAD": f"{LOAD / FF:g}f", "STOP": ps(stop), "MAX_STEP": ps(MAX_STEP), "HALF": f"{bench.vdd / 2:g}",
        "LAUNCH_COUNT": 3, "CAPTURE_COUNT": 4,
        "BEFORE_LAUNCH": ps(LAUNCH - CLOCK_SLEW / 1.6 - 2 * PS),
        "BEFORE_CAPTURE": ps(capture - CLOCK_SLEW / 1.6 - 2 * PS), "STOP_CHECK": ps(stop - 1 * PS),
        "D_FINAL": f"{bench.vdd if rising else 0:g}", "D_EDGE": edge, "NEAR": f"{NEAR * bench.vdd:g}",
        "Q_FINAL": f"{0 if rising else bench.vdd:g}", "Q_EDGE": "fall" if rising else "rise",
    }
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    return text


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
@dataclass
class Run:
    """Times of one run in seconds; `delay` is None where the capture flop kept its old value."""
    period: float
    arrival: float
    delay: float | None
    cached: bool


def simulate(bench, edge, period, job):
    title = (f"{FLOP} to {FLOP} through {bench.stages} x {BUFFER}, D {edge}, "
             f"{period / PS:.1f} ps at {bench.corner.name}")
    folder = bench.folder(job)
    result = runner.run(deck(bench, edge, period, title), folder, files={"cells.sp": cells_text()},
                        cache_dir=str(bench.cache), osdi=str(kit.osdi_path()))
    where = f"{title} (deck {folder}/deck.sp)"
    record = {}
    for line in result.records:
        record.update(line)
    for key in ("launch", "capture", "dstart", "qstart"):
        if key not in record:
            raise PathError(f"{where}: no '{key}' figure in the run's lines")

    # the start state must be the clocked-in one, else the run measures nothing
    rising = edge == "rise"
    vdd = bench.vdd
    if abs(record["dstart"] - (0 if rising else vdd)) > NEAR * vdd:
        raise PathError(f"{where}: capture D at {record['dstart']:.3f} V before the launch edge")
    if abs(record["qstart"] - (vdd if rising else 0)) > NEAR * vdd:
        raise PathError(f"{where}: capture QN at {record['qstart']:.3f} V before the capture edge")
    if "data" not in record:
        raise PathError(f"{where}: the launch edge never reached the capture D")
    delay = record["output"] - record["capture"] if "output" in record else None
    return Run(period, record["data"] - record["launch"], delay, result.cached)


def on_grid(spacing):
    # spacings sit on the 0.1 ps grid, so every halving of the 51.2 ps range lands on it too
    return round(spacing / RESOLUTION) * RESOLUTION


@dataclass
class Search:
    edge: str
    arrival: float
    reference: float
    passing: float
    failing: float
    runs: int
    cached: int


def search(bench, edge, period):
    """Arrival at the capture D and the least passing spacing of launch and capture edges."""
    runs = []

    def trial(spacing, job):
        run = simulate(bench, edge, spacing, f"{edge}_{job}")
        runs.append(run)
        return run

    arrival = trial(period, "period").arrival
    reference = trial(on_grid(arrival + REFERENCE_OFFSET), "reference").delay
    if reference is None:
        raise PathError(f"D {edge}: the capture flop kept its old value with D settled "
                        f"{REFERENCE_OFFSET / PS:g} ps before the capture edge")

    def passes(run):
        return run.delay is not None and run.delay <= (1 + PUSHOUT) * reference

    failing, passing = on_grid(arrival - BELOW), on_grid(arrival + ABOVE)
    if passes(trial(failing, "low")):
        raise PathError(f"D {edge}: a spacing of {failing / PS:.2f} ps already passes; "
                        f"the bound lies below the search range")
    if not passes(trial(passing, "high")):
        raise PathError(f"D {edge}: a spacing of {passing / PS:.2f} ps still fails; "
                        f"the bound lies above the search range")
    for index in range(TRIALS):
        middle = on_grid((failing + passing) / 2)
        if passes(trial(middle, f"trial{index + 1}")):
            passing = middle
        else:
            failing = middle
    return Search(edge, arrival, reference, passing, failing, len(runs), sum(run.cached for run in runs))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def figures(timings, searches, period):
    found = []
    for edge in EDGES:
        found.append(Figure(f"arrival D {edge}", timings[edge].arrival, searches[edge].arrival, ARRIVAL_LIMIT))
    for edge in EDGES:
        found.append(Figure(f"setup slack D {edge}", timings[edge].slack, period - searches[edge].passing))
    for edge in EDGES:
        found.append(Figure(f"setup D {edge}", timings[edge].setup,
                            searches[edge].passing - searches[edge].arrival, 0.0, SETUP_LIMIT))
    return found


def markdown(library, bench, period, timings, searches, found, command, seconds, runs, cached):
    header = f"# Timed path at {bench.corner.name.upper()}: OpenSTA against ngspice"
    chain = f"{bench.stages} {BUFFER}" if bench.stages else "no buffer"
    lines = [header, "",
             f"A {FLOP} (launch) drives {chain} into the D of a second {FLOP} (capture), both flops on one "
             f"ideal clock with no skew. OpenSTA times the path from `{roots.rooted(library)}` with "
             f"`tcl/path.tcl` and a structural netlist written by `olarcfinder.check.path`, and ngspice runs the "
             f"kit's netlists of the same cells (`{roots.rooted(kit.netlist_path())}`), flattened by "
             f"`olarcfinder.discover.netlist`.", "",
             "## 1. Conditions", "",
             "The path is timed and simulated under the conditions below.", "",
             "| Quantity | Value |", "|---|---|",
             f"| Supply, temperature | {bench.vdd:g} V, {bench.temperature:g} C |",
             f"| Model card | `{roots.rooted(bench.corner.model_card)}` |",
             f"| Clock period P (launch to capture edge) | {period / PS:g} ps |",
             f"| Clock slew (10 to 90 %) | {CLOCK_SLEW / PS:g} ps, `set_clock_transition` in OpenSTA |",
             f"| Launch D slew (ngspice) | {DATA_SLEW / PS:g} ps |",
             f"| Load on the capture QN | {LOAD / FF:g} fF |",
             "| Wire load | None (no wire load in the library, zero wire capacitance on every net) |",
             f"| Push-out criterion f | {PUSHOUT:g} |",
             f"| Agreement limit, setup slack | {LIMIT * 100:g} % of the ngspice figure |",
             f"| Agreement limit, arrival | {ARRIVAL_LIMIT * 100:g} % of the ngspice figure, the bound of "
             f"signoff on each arc of the path |",
             f"| Agreement limit, setup of the capture D | {SETUP_LIMIT / PS:g} ps, the bound of the direct "
             f"runs |", "",
             "## 2. Definitions", "",
             "Arrival is the time from the 50 % crossing of the launching clock edge to the 50 % crossing "
             "of the capture D, for D rising and D falling. In OpenSTA it is the data arrival time at "
             "`capture/D`. OpenSTA's JSON report carries four significant digits, so its figures are "
             "rounded to 0.1 ps.", "",
             "The STA setup slack is P less the arrival less the library's setup time of the capture D, "
             "as OpenSTA reports it. The library writes setup as the data-to-clock offset at which the "
             f"clock-to-QN delay of the flop pushes out by {PUSHOUT * 100:g} % over its value with D settled "
             "long before, measured from 50 % to 50 %. The ngspice slack applies the same rule to the whole "
             "path. P_min is the least launch-to-capture spacing at which the clock-to-QN delay of the "
             f"capture flop stays within {1 + PUSHOUT:g} times its reference, and the slack is P less P_min. "
             f"The reference is the same capture edge with the spacing {REFERENCE_OFFSET / PS:g} ps over the "
             f"arrival. P_min is found by bisection between the arrival less {BELOW / PS:g} ps (which must "
             f"fail) and the arrival plus {ABOVE / PS:g} ps (which must pass) in {TRIALS} trials, to "
             f"{RESOLUTION / PS:g} ps, and the passing end is taken. The setup of the capture D is the "
             "library's value at the path's slews as OpenSTA reads it, against P_min less the ngspice "
             "arrival.", "",
             "## 3. Stimulus and start state", "",
             "The flops' DC operating point does not converge, so every run starts from power-up with `uic` "
             "and no `.ic`. Two clock cycles of "
             f"{CYCLE / PS:g} ps, the first rising edge at {FIRST_EDGE / PS:g} ps, clock the start state into "
             "both flops with the launch D at its starting level. The launch D then moves "
             f"{(LAUNCH - DATA_MOVE) / PS:g} ps before the launch edge at {LAUNCH / PS:g} ps, so the launch "
             "QN toggles on that edge and the capture flop toggles on the next. The clock stays high "
             f"after the launch edge for half the spacing, or for {HIGH_MIN / PS:g} ps on the shortest "
             "trials, because the launch flop needs about 50 ps of high clock. Each run ends "
             f"{WINDOW / PS:g} ps after the capture edge, with a time step of at most {MAX_STEP / PS:g} ps. "
             "Each run checks the levels below and fails when they are not met.", "",
             "| Edge of the capture D | Launch D | Capture D before the launch edge | "
             "Capture QN before the capture edge |", "|---|---|---|---|",
             f"| rise | high, low from {DATA_MOVE / PS:g} ps | low | high |",
             f"| fall | low, high from {DATA_MOVE / PS:g} ps | high | low |", "",
             "## 4. Results", "",
             "The table below gives each figure from both tools, in ps.", "",
             "| Figure | STA | ngspice | Difference | Limit | Verdict |", "|---|---:|---:|---:|---:|---|"]
    for figure in found:
        lines.append(f"| {figure.name} | {figure.sta / PS:.2f} | {figure.ngspice / PS:.2f} | "
                     f"{figure.difference / PS:+.2f} | {figure.limit() / PS:.2f} ({figure.rule}) | "
                     f"{'pass' if agrees(figure) else 'MISS'} |")
    lines += ["", "The parts of those figures are listed below, in ps.", "",
              "| Edge of D | STA setup | ngspice P_min | ngspice setup (P_min less arrival) | "
              "reference clock-to-QN |", "|---|---:|---:|---:|---:|"]
    for edge in EDGES:
        found_search = searches[edge]
        lines.append(f"| {edge} | {timings[edge].setup / PS:.2f} | {found_search.passing / PS:.2f} | "
                     f"{(found_search.passing - found_search.arrival) / PS:.2f} | "
                     f"{found_search.reference / PS:.2f} |")
    lines += ["", "## 5. Run", "",
              "The report was written by", "", "```", command, "```", "",
              f"which made {runs} ngspice runs ({cached} of them from the cache) on one worker and took "
              f"{seconds:.0f} s.", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def check_tools():
    missing = [tool for tool in ("sta", "ngspice") if shutil.which(tool) is None]
    if missing:
        raise PathError(f"{' and '.join(missing)} not found on PATH")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.path",
                                     description="a flop to flop path timed in OpenSTA and in ngspice")
    parser.add_argument("library", help="merged Liberty holding the flop and the buffer")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--root", default="build", help="folder of the cache and of the path runs")
    parser.add_argument("--stages", type=int, default=STAGES, help=f"buffers in the chain (default {STAGES})")
    parser.add_argument("--period", type=float, default=PERIOD / PS, help=f"clock period in ps "
                        f"(default {PERIOD / PS:g})")
    parser.add_argument("--report", help="Markdown report to write")
    options = parser.parse_args(argv)
    if options.stages < 0:
        parser.error("--stages must be 0 or more")
    if not options.period > 0:
        parser.error("--period must be above 0")

    started = time.monotonic()
    period = options.period * PS
    root = Path(options.root)
    try:
        check_tools()
        header = check_library(options.library, options.stages)
        corner = kit.corner(options.corner)
        report = run_sta(options.library, options.stages, period, root / "runs" / "path" / corner.name / "sta")
        timings = parse_report(report, options.stages, period)
        bench = Bench(options.stages, corner, header.voltage, header.temperature, root, root / "cache")
        searches = {edge: search(bench, edge, period) for edge in EDGES}
    except (PathError, LibertyError, NetlistError, RunError, kit.KitError, OSError) as error:
        print(f"path: {error}", file=sys.stderr)
        return 1

    found = figures(timings, searches, period)
    for line in table(found):
        print(line)
    seconds = time.monotonic() - started
    runs = sum(found_search.runs for found_search in searches.values())
    cached = sum(found_search.cached for found_search in searches.values())
    if options.report:
        command = roots.rooted_command(["python3", "-m", "olarcfinder.check.path",
                                        *(argv if argv is not None else sys.argv[1:])])
        Path(options.report).write_text(markdown(options.library, bench, period, timings, searches, found,
                                                 command, seconds, runs, cached))

    missed = [figure for figure in found if not agrees(figure)]
    print(f"path: {len(found) - len(missed)} of {len(found)} figures within their limits of ngspice, "
          f"{runs} ngspice runs ({cached} cached), {seconds:.0f} s")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
