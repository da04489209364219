# ---------------------------------------------------------------------------
# histograms.py : model error histograms for each arc class
# ---------------------------------------------------------------------------
import argparse
import csv
import hashlib
import io
import json
import math
import re
import shlex
import statistics
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..liberty import libfile
from ..discover import logic
from ..liberty.libfile import LibertyError

FIGURE_KINDS       = ("delay", "slew")
OUTPUT_TABLES      = {("delay", "rise"): "cell_rise",       ("delay", "fall"): "cell_fall",
                      ("slew", "rise"):  "rise_transition", ("slew", "fall"):  "fall_transition"}
KIT_TABLES         = {"cell_rise": "delay", "cell_fall": "delay",
                      "rise_transition": "slew", "fall_transition": "slew"}
CONSTRAINT_TABLES  = ("rise_constraint", "fall_constraint")
REFERENCE_COLUMNS  = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
DIRECT_TEXT        = ("cell", "pin", "related_pin", "timing_type", "table", "when")
DIRECT_NUMBERS     = ("constrained_slew_ps", "related_slew_ps", "written_ps", "bound_ps")
CONSTRAINT_CLASSES = ("setup", "hold", "recovery", "removal", "min_pulse_width")
EDGE_SUFFIXES      = ("_rising", "_falling")
SUFFIX             = re.compile(r"(between(/bend\d+)?|bend\d+)?")
BAR_LIMIT          = 50


class HistogramError(Exception):
    pass


# ---------------------------------------------------------------------------
# Bins
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Bins:
    width: float
    low: float
    high: float
    unit: str


# Widths are powers of two, so every edge is exact in binary and a value on
# an edge cannot slip into the bin below it.
PERCENT = Bins(1.0, -20.0, 20.0, "%")
PICO    = Bins(0.5, -10.0, 10.0, "ps")


def bin_of(value, bins):
    """Lower edge of the bin holding value, or -inf and +inf for the open rows at either end."""
    if value < bins.low:
        return -math.inf
    if value >= bins.high:
        return math.inf
    return math.floor(value / bins.width) * bins.width


def rows(values, bins):
    """(lower edge, upper edge, count) from the lowest to the highest bin that holds a value."""
    counts = Counter(bin_of(value, bins) for value in values)
    inside = [edge for edge in counts if math.isfinite(edge)]
    found = []
    if counts[-math.inf]:
        found.append((-math.inf, bins.low, counts[-math.inf]))
    if inside:
        first = round(min(inside) / bins.width)
        last = round(max(inside) / bins.width)
        for step in range(first, last + 1):
            edge = step * bins.width
            found.append((edge, edge + bins.width, counts[edge]))
    if counts[math.inf]:
        found.append((bins.high, math.inf, counts[math.inf]))
    return found


# ---------------------------------------------------------------------------
# Figures and their statistics
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Figure:
    group: str
    name: str
    error: float


@dataclass(frozen=True)
class Summary:
    count: int
    median: float
    mean: float
    worst: Figure
    optimistic: Figure | None


def summary(figures):
    if not figures:
        raise HistogramError("a class has no figures")
    errors = [figure.error for figure in figures]

    # ties keep the first figure read
    worst = figures[0]
    optimistic = None
    for figure in figures:
        if abs(figure.error) > abs(worst.error):
            worst = figure
        if figure.error < 0 and (optimistic is None or figure.error < optimistic.error):
            optimistic = figure
    return Summary(len(figures), statistics.median(errors), statistics.fmean(errors), worst, optimistic)


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------
def _text(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HistogramError(f"{path}: {what} cannot be read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise HistogramError(f"{path}: {what} is not text") from None
    if not text.strip():
        raise HistogramError(f"{path}: {what} is empty")
    return text


def _json(path, what):
    text = _text(path, what)
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise HistogramError(f"{path}:{error.lineno}: {what} is not JSON ({error.msg})") from None


def _walk(data, keys, path):
    for depth, key in enumerate(keys):
        if not isinstance(data, dict) or key not in data:
            raise HistogramError(f"{path}: key {'.'.join(keys[:depth + 1])} is missing")
        data = data[key]
    return data


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HistogramError(f"{where} {value!r} is not a finite number")
    return float(value)


def _positive(value, where):
    value = _number(value, where)
    if value <= 0:
        raise HistogramError(f"{where} {value:g} is not above zero, so no percent error can be taken")
    return value


def _percent(model, reference):
    return (model - reference) / reference * 100


# ---------------------------------------------------------------------------
# Delays and slews against ngspice
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class SignoffFigure:
    name: str
    cell: str
    corner: str
    kind: str
    related: str
    pin: str
    when: str
    sense: str
    edge: str
    table_ps: float
    ngspice_ps: tuple

    @property
    def table(self):
        return OUTPUT_TABLES[(self.kind, self.edge)]

    @property
    def error(self):
        return _percent(self.table_ps, max(self.ngspice_ps))


def _arc_name(name, parts, where):
    if len(parts) < 5 or parts[4] not in ("rise", "fall") or not SUFFIX.fullmatch("/".join(parts[5:])):
        raise HistogramError(f"{where}: name {name} is not CELL/CORNER/KIND/RELATED-PIN/EDGE "
                             f"with an optional /between or /bendN")
    arc, _, sense = parts[3].partition("~")
    arc, _, when = arc.partition("@")
    pins = arc.split("-")
    if len(pins) != 2 or not all(pins):
        raise HistogramError(f"{where}: arc {parts[3]} of {name} is not RELATED-PIN")
    return pins[0], pins[1], when, sense


def read_signoff(path):
    """Delay and slew figures of the arcs check, and the count of other items left out by kind."""
    report = _json(path, "the sign-off report")
    items = _walk(report, ["checks", "arcs", "items"], path)
    if not isinstance(items, list):
        raise HistogramError(f"{path}: key checks.arcs.items is not a list")

    figures, others = [], Counter()
    for number, item in enumerate(items):
        where = f"{path}: checks.arcs.items[{number}]"
        if not isinstance(item, dict) or not isinstance(item.get("name"), str):
            raise HistogramError(f"{where} has no name")
        name = item["name"]
        where = f"{where} ({name})"
        parts = name.split("/")
        if len(parts) < 3 or not all(parts[:3]):
            raise HistogramError(f"{where}: the name is not CELL/CORNER/KIND/...")

        kind = parts[2]
        keys = [key for key in ("table_ps", "ngspice_ps") if key in item]
        if kind not in FIGURE_KINDS:
            if keys:
                raise HistogramError(f"{where}: kind {kind} carries {' and '.join(keys)}, "
                                     f"which only delay and slew items should")
            others[kind] += 1
            continue
        missing = [key for key in ("table_ps", "ngspice_ps") if key not in item]
        if missing:
            raise HistogramError(f"{where}: a {kind} item without {' and '.join(missing)}")

        table_ps = _number(item["table_ps"], f"{where}: table_ps")
        ngspice = item["ngspice_ps"]
        if not isinstance(ngspice, list) or not ngspice:
            raise HistogramError(f"{where}: ngspice_ps {ngspice!r} is not a list of values")
        ngspice = tuple(_positive(value, f"{where}: ngspice_ps value") for value in ngspice)
        related, pin, when, sense = _arc_name(name, parts, where)
        figures.append(SignoffFigure(name, parts[0], parts[1], kind, related, pin, when, sense,
                                     parts[4], table_ps, ngspice))

    if not figures:
        raise HistogramError(f"{path}: checks.arcs.items holds no delay or slew figure")
    corners = sorted({figure.corner for figure in figures})
    if len(corners) > 1:
        raise HistogramError(f"{path}: figures of corners {', '.join(corners)}; "
                             f"give one corner at a time with its Liberty")
    return figures, others, report.get("inputs")


def read_liberty(path):
    library = libfile.parse(_text(path, "the Liberty"), str(path))
    cells = {}
    for cell in library.children("cell"):
        if len(cell.arguments) != 1:
            libfile.fail(cell.origin, cell.line, f"expected cell (NAME), found {cell.label}")
        cells[cell.arguments[0]] = cell
    return cells


def _when(timing):
    return " ".join(timing.attribute("when").split()) if timing.has("when") else ""


def timing_type(cells, figure, lib_path):
    """Timing type of the one Liberty arc that holds the figure's table."""
    if figure.cell not in cells:
        raise HistogramError(f"{figure.name}: cell {figure.cell} is not in {lib_path}")

    found = []
    for pin in cells[figure.cell].children("pin"):
        if figure.pin not in pin.arguments:
            continue
        for timing in pin.children("timing"):
            if figure.related not in timing.attribute("related_pin").split():
                continue
            if not timing.children(figure.table):
                continue
            try:
                if not logic.same_when(figure.when, _when(timing)):
                    continue
            except logic.ExpressionError as error:
                raise HistogramError(f"{timing.origin}:{timing.line}: when of {figure.name} "
                                     f"cannot be compared ({error})") from None
            sense = timing.attribute("timing_sense") if timing.has("timing_sense") else ""
            if figure.sense and not sense.startswith(figure.sense):
                continue
            found.append(timing)

    when = f" when {figure.when}" if figure.when else " without when"
    arc = f"{figure.cell} {figure.related}-{figure.pin} {figure.table}{when}"
    if not found:
        raise HistogramError(f"{figure.name}: {lib_path} has no arc {arc}")
    if len(found) > 1:
        lines = ", ".join(str(timing.line) for timing in found)
        raise HistogramError(f"{figure.name}: {lib_path} has {len(found)} arcs {arc}, at lines {lines}")

    # Liberty takes an arc without timing_type to be combinational
    timing = found[0]
    return timing.attribute("timing_type") if timing.has("timing_type") else "combinational"


def signoff_figures(figures, cells, lib_path):
    return [Figure(f"{timing_type(cells, figure, lib_path)} {figure.kind}", figure.name, figure.error)
            for figure in figures]


def _liberty_note(inputs, lib_path):
    digest = hashlib.sha256(Path(lib_path).read_bytes()).hexdigest()
    listed = {}
    if isinstance(inputs, dict):
        listed = {Path(key).resolve(): value for key, value in inputs.items()}
    theirs = listed.get(Path(lib_path).resolve())
    if theirs is None:
        return f"The sign-off report does not list `{lib_path}` among its inputs."
    if theirs == digest:
        return f"`{lib_path}` is the file that the sign-off run read (SHA-256 {digest[:12]})."
    return (f"`{lib_path}` has changed since the sign-off run read it (SHA-256 {digest[:12]} "
            f"against {str(theirs)[:12]}), so its timing types may not be those of the run.")


# ---------------------------------------------------------------------------
# Delays and slews against the kit
# ---------------------------------------------------------------------------
def read_reference(path):
    """Delay and slew figures against the kit's tables, and the constraint rows as (own, kit) pairs."""
    reader = csv.reader(io.StringIO(_text(path, "the kit comparison")))
    head = next(reader)
    if head != REFERENCE_COLUMNS:
        raise HistogramError(f"{path}:1: columns are {','.join(head)}, expected {','.join(REFERENCE_COLUMNS)}")

    figures, constraints = [], []
    for row in reader:
        where = f"{path}:{reader.line_num}"
        if len(row) != len(REFERENCE_COLUMNS):
            raise HistogramError(f"{where}: {len(row)} fields, expected {len(REFERENCE_COLUMNS)}")
        cell, arc, kind, table, index, own, kit_value = row
        if table in CONSTRAINT_TABLES:
            constraints.append((_float(own, where, "own_ps"), _float(kit_value, where, "kit_ps")))
            continue
        if table not in KIT_TABLES:
            raise HistogramError(f"{where}: table '{table}' is neither a delay, a slew nor a constraint table")
        if not (cell and arc and kind and index):
            raise HistogramError(f"{where}: cell, arc, timing_type and index must all be given")
        own = _number(_float(own, where, "own_ps"), f"{where}: own_ps")
        kit_value = _positive(_float(kit_value, where, "kit_ps"), f"{where}: kit_ps")
        figures.append(Figure(f"{kind} {KIT_TABLES[table]}", f"{cell} {arc} {table} [{index}]",
                              _percent(own, kit_value)))

    if not figures:
        raise HistogramError(f"{path}: no delay or slew row")
    return figures, constraints


def kit_medians(figures, constraints):
    """Median absolute error against the kit, in percent, for each kind of table.

    Delays and slews together give the figure that signoff's reference check judges.
    A constraint whose kit value is zero has no percent error and is left out.
    """
    kinds = {"delay": [], "slew": []}
    for figure in figures:
        kinds[figure.group.rsplit(" ", 1)[1]].append(abs(figure.error))
    medians = {kind: statistics.median(errors) for kind, errors in kinds.items() if errors}
    medians["delay and slew"] = statistics.median(kinds["delay"] + kinds["slew"])
    ratios = [abs(own - kit_value) / abs(kit_value) * 100 for own, kit_value in constraints if kit_value]
    if ratios:
        medians["constraint"] = statistics.median(ratios)
    return medians, len(ratios)


def _float(text, where, column):
    try:
        return float(text)
    except ValueError:
        raise HistogramError(f"{where}: {column} '{text}' is not a number") from None


# ---------------------------------------------------------------------------
# Constraints against direct runs
# ---------------------------------------------------------------------------
def constraint_class(timing, where):
    if timing == "min_pulse_width":
        return timing
    for suffix in EDGE_SUFFIXES:
        if timing.endswith(suffix) and timing.removesuffix(suffix) in CONSTRAINT_CLASSES[:4]:
            return timing.removesuffix(suffix)
    raise HistogramError(f"{where}: timing_type '{timing}' is not a setup, hold, recovery, removal "
                         f"or min_pulse_width type")


def read_direct(path):
    """Written constraint against its direct-run bound, in ps, and the run named in the file."""
    data = _json(path, "the direct runs")
    for key in ("library", "corner", "run"):
        if not isinstance(_walk(data, [key], path), str):
            raise HistogramError(f"{path}: key {key} is not text")
    points = _walk(data, ["points"], path)
    if not isinstance(points, list) or not points:
        raise HistogramError(f"{path}: key points is not a list of points")

    figures = []
    for number, point in enumerate(points):
        where = f"{path}: points[{number}]"
        if not isinstance(point, dict):
            raise HistogramError(f"{where} is not an object")
        for key in DIRECT_TEXT + DIRECT_NUMBERS:
            if key not in point:
                raise HistogramError(f"{where}: key {key} is missing")
        for key in DIRECT_TEXT:
            if not isinstance(point[key], str):
                raise HistogramError(f"{where}: {key} {point[key]!r} is not text")
        if point["table"] not in ("rise", "fall"):
            raise HistogramError(f"{where}: table '{point['table']}' is neither rise nor fall")

        group = constraint_class(point["timing_type"], where)
        constrained = _number(point["constrained_slew_ps"], f"{where}: constrained_slew_ps")
        written = _number(point["written_ps"], f"{where}: written_ps")
        slews = f"{constrained:g}"

        # a pulse width table has one index, so its related slew may be null
        if point["related_slew_ps"] is not None or group != "min_pulse_width":
            slews += f"/{_number(point['related_slew_ps'], f'{where}: related_slew_ps'):g}"

        when = f" when {point['when']}" if point["when"] else ""
        name = (f"{point['cell']} {point['related_pin']}-{point['pin']} {point['timing_type']} "
                f"{point['table']}_constraint{when} at {slews} ps")
        if point["bound_ps"] is None:
            raise HistogramError(f"{where} ({name}): bound_ps is null, so the direct runs found no bound")
        bound = _number(point["bound_ps"], f"{where} ({name}): bound_ps")
        figures.append(Figure(group, name, written - bound))
    return figures, data["run"], data["library"], data["corner"]


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def _edge(value):
    if value == -math.inf:
        return "-inf"
    if value == math.inf:
        return "+inf"
    return f"{value:.1f}"


def histogram(figures, bins, optimistic=False):
    """The bin rows and statistics of one class, as lines of a text block, with the most
    negative error of the class when `optimistic` is set."""
    found = rows([figure.error for figure in figures], bins)
    largest = max(count for _, _, count in found)
    scale = max(1, math.ceil(largest / BAR_LIMIT))

    # bin edges
    lows = [_edge(low) for low, _, _ in found]
    highs = [_edge(high) for _, high, _ in found]
    low_width, high_width = max(map(len, lows)), max(map(len, highs))
    labels = [f"[{low:>{low_width}}, {high:>{high_width}})" for low, high in zip(lows, highs)]
    head = f"bin ({bins.unit})"
    label_width = max(len(head), len(labels[0]))
    count_width = max(len("count"), len(str(largest)))

    each = "figure" if scale == 1 else f"{scale} figures, rounded up"
    lines = [f"{head:<{label_width}}  {'count':>{count_width}}  bar (one # per {each})"]
    for label, (_, _, count) in zip(labels, found):
        bar = "#" * math.ceil(count / scale)
        lines.append(f"{label:<{label_width}}  {count:>{count_width}}  {bar}".rstrip())

    result = summary(figures)
    lines += ["",
              f"count   {result.count}",
              f"median  {_signed(result.median)} {bins.unit}",
              f"mean    {_signed(result.mean)} {bins.unit}",
              f"worst   {_signed(result.worst.error)} {bins.unit}  {result.worst.name}"]
    if optimistic:
        found = result.optimistic
        # the sign is printed as it is, so an error just below zero still reads as optimistic
        lines.append("worst optimistic  none" if found is None else
                     f"worst optimistic  {found.error:+.2f} {bins.unit}  {found.name}")
    return lines


def _signed(value):
    # adding zero turns a rounded -0.0 into +0.0
    return f"{round(value, 2) + 0.0:+.2f}"


def _bins_sentence(bins):
    return (f"Bins are {bins.width:g} {bins.unit} wide from {bins.low:g} to {bins.high:g} {bins.unit}. "
            f"Each bin holds its lower edge and not its upper one, and an error outside that span "
            f"is counted in an open row at the end it falls off.")


def _classes(figures, order=None):
    groups = {}
    for figure in figures:
        groups.setdefault(figure.group, []).append(figure)
    if order is None:
        return sorted(groups.items())
    return [(group, groups[group]) for group in order if group in groups]


def _section(number, title, paragraphs, figures, bins, order=None, optimistic=False):
    text = [f"## {number}. {title}", ""]
    for paragraph in paragraphs + [_bins_sentence(bins)]:
        text += [paragraph, ""]
    for part, (group, members) in enumerate(_classes(figures, order), 1):
        text += [f"### {number}.{part} {group} ({bins.width:g} {bins.unit} bins)", "", "```text"]
        text += histogram(members, bins, optimistic)
        text += ["```", ""]
    return text


def _left_out(counts):
    return ", ".join(f"{kind} {count}" for kind, count in sorted(counts.items()))


def report(run, signoff=None, reference=None, direct=None, lib=None, command=""):
    if not run.strip():
        raise HistogramError("--run must name the run that made the inputs")
    if not (signoff or reference or direct):
        raise HistogramError("give at least one of --signoff, --reference and --direct")
    if signoff and not lib:
        raise HistogramError("--signoff needs --lib, which gives the timing type of each arc")

    # read every input before writing anything
    sections = []
    if signoff:
        found, others, inputs = read_signoff(signoff)
        figures = signoff_figures(found, read_liberty(lib), lib)
        spread = [figure for figure in found if len(set(figure.ngspice_ps)) > 1]
        paragraphs = [
            f"The figures are the delay and slew items of the arcs check in `{signoff}` at corner "
            f"{found[0].corner}. The error is (table - ngspice) / ngspice × 100 %, so a positive error "
            f"is a table slower than ngspice. Each class is the timing type of the arc in `{lib}` "
            f"with the kind of table. {_liberty_note(inputs, lib)}",
            "Each item gives the smallest and the largest value of its ngspice runs, which cover the "
            "side states that the arc's when allows. The largest is taken, because the table must hold "
            f"the slowest side state. The two values differ in {len(spread)} of the {len(found)} figures"
            + (f", by at most {max(max(f.ngspice_ps) - min(f.ngspice_ps) for f in spread):.3g} ps."
               if spread else "."),
        ]
        if others:
            paragraphs.append(f"Items of other kinds carry no figure and are left out ({_left_out(others)}).")
        sections.append(("Delay and slew against ngspice", paragraphs, figures, PERCENT, None, False))

    if reference:
        figures, constraints = read_reference(reference)
        paragraphs = [f"The figures are the delay and slew rows of `{reference}`, one for each table entry. "
                      f"The error is (own - kit) / kit × 100 %, so a positive error is a table slower "
                      f"than the kit's."]
        medians, counted = kit_medians(figures, constraints)
        if constraints:
            paragraphs.append(f"The file's {len(constraints)} constraint rows are left out of the histograms, "
                              f"because a percent error is meaningless for constraints that lie near zero.")
        parts = [f"{medians[kind]:.2f} % for {kind}s" for kind in ("delay", "slew") if kind in medians]
        line = (f"The median of the absolute error is {' and '.join(parts)}, and "
                f"{medians['delay and slew']:.2f} % for both together, the figure that signoff's reference "
                f"check judges.")
        if "constraint" in medians:
            line += (f" Over the {counted} constraint rows whose kit value is not zero it is "
                     f"{medians['constraint']:.2f} %. Each row is an entry of the written table's own index, "
                     f"at which signoff's reference check interpolates the kit's table, so a row at an index "
                     f"value that the kit's grid lacks holds a written value against an interpolated kit value.")
        paragraphs.append(line)
        sections.append(("Delay and slew against the kit", paragraphs, figures, PERCENT, None, False))

    if direct:
        figures, direct_run, library, corner = read_direct(direct)
        paragraphs = [f"The figures are the points of `{direct}`, made by the run \"{direct_run}\" on "
                      f"`{library}` at corner {corner}. The error is the written value less the bound "
                      f"found by the direct runs, so a positive error is pessimistic (the safe side) "
                      f"for every timing type, min_pulse_width included.",
                      "Under each class, worst optimistic names the most negative error and its point, or none "
                      "when no error of the class is below zero."]
        sections.append(("Constraints against direct runs", paragraphs, figures, PICO, CONSTRAINT_CLASSES, True))

    text = [f"# Model error by arc class for run \"{run.strip()}\"", ""]
    if command:
        text += [f"This report was made with `{command}`.", ""]
    for number, (title, paragraphs, figures, bins, order, optimistic) in enumerate(sections, 1):
        text += _section(number, title, paragraphs, figures, bins, order, optimistic)
    return "\n".join(text).rstrip("\n") + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.histograms",
                                     description="text histograms of model error for each arc class")
    parser.add_argument("--signoff", metavar="FILE", help="report.json of a signoff run")
    parser.add_argument("--reference", metavar="FILE", help="models/reference.CORNER.csv of a signoff run")
    parser.add_argument("--direct", metavar="FILE", help="JSON of python3 -m olarcfinder.check.verify --fine --json")
    parser.add_argument("--lib", metavar="FILE", help="the Liberty that the signoff run judged")
    parser.add_argument("--run", required=True, help='the run that made the inputs, e.g. "make check on abc1234"')
    parser.add_argument("--out", metavar="FILE", help="markdown file to write as well")
    options = parser.parse_args(argv)

    command = " ".join(shlex.quote(word) for word in ["python3", "-m", "olarcfinder.check.histograms"] + argv)
    try:
        text = report(options.run, options.signoff, options.reference, options.direct, options.lib, command)
        if options.out:
            Path(options.out).parent.mkdir(parents=True, exist_ok=True)
            Path(options.out).write_text(text)
    except (HistogramError, LibertyError, OSError) as error:
        print(f"histograms: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
