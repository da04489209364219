# ---------------------------------------------------------------------------
# pulses.py : pulse width runts against the kit's widths
# ---------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ..discover import kit, logic
from ..liberty import libfile
from ..liberty.libfile import LibertyError
from ..measure.runts import PULSES, Peak, PulseError, peak, thresholds
from . import roots

PULSE_TABLES    = {"rise_constraint": "rise", "fall_constraint": "fall"}
SAME_SLEW       = 1e-9
OPERATING_POINT = ("voltage", "temperature", "process", "time_unit", "voltage_unit")
HEADER_FIELDS   = ("voltage", "time_unit", "voltage_unit", "slew_lower_rise", "slew_upper_rise",
                   "slew_lower_fall", "slew_upper_fall")


# ---------------------------------------------------------------------------
# Pulse width tables of a Liberty
# ---------------------------------------------------------------------------
@dataclass
class PulseTable:
    cell: str
    pin: str
    related_pin: str
    when: str
    table: str
    slews: list
    widths: list
    origin: str

    def text(self):
        when = f'when "{self.when}"' if self.when else "without when"
        return f"{self.cell} pin {self.pin} {self.table}_constraint {when}"


def cell_tables(cell):
    name = cell.arguments[0] if len(cell.arguments) == 1 else cell.label
    found = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            if not timing.has("timing_type") or timing.attribute("timing_type") != "min_pulse_width":
                continue
            related = timing.attribute("related_pin")
            when = " ".join(timing.attribute("when").split()) if timing.has("when") else ""
            for group in timing.groups:
                if group.name not in PULSE_TABLES:
                    continue
                where = f"{group.origin}:{group.line}"
                slews, widths = group.numbers("index_1"), group.numbers("values")
                if len(slews) != len(widths):
                    raise PulseError(f"{where}: cell {name} {group.name} has {len(slews)} slews "
                                     f"and {len(widths)} widths")
                for pin_name in pin.arguments:
                    found.append(PulseTable(name, pin_name, related, when, PULSE_TABLES[group.name],
                                            slews, widths, where))
    return found


def _same_when(first, second, where):
    try:
        return logic.same_when(first, second)
    except logic.ExpressionError as error:
        raise PulseError(f"{where}: when '{first}' against '{second}' cannot be compared: {error}") from None


def kit_match(ours, theirs):
    """The kit's table for the same pin, related pin, edge and when, or None."""
    same = [table for table in theirs
            if (table.pin, table.related_pin, table.table) == (ours.pin, ours.related_pin, ours.table)
            and _same_when(ours.when, table.when, ours.origin)]
    if len(same) > 1:
        raise PulseError(f"{ours.text()}: the kit has {len(same)} such tables, at "
                         f"{', '.join(table.origin for table in same)}")
    return same[0] if same else None


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def _parse(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PulseError(f"{path}: {what} cannot be read ({error.strerror or error})") from None
    return libfile.parse(text, str(path))


def read_written(paths):
    """Header and pulse width tables of our Liberty files, which must share one header."""
    header, first, tables, seen = None, None, [], {}
    for path in paths:
        library = _parse(path, "the Liberty")
        this_header = libfile.header_of(library)
        if header is None:
            header, first = this_header, path
        else:
            differing = [name for name in HEADER_FIELDS if getattr(header, name) != getattr(this_header, name)]
            if differing:
                raise PulseError(f"{first} and {path} differ in {', '.join(differing)}; "
                                 f"give them in separate runs")

        found = []
        for cell in library.children("cell"):
            name = cell.arguments[0] if len(cell.arguments) == 1 else cell.label
            if name in seen:
                raise PulseError(f"cell {name} is in both {seen[name]} and {path}")
            seen[name] = path
            found += cell_tables(cell)
        if not found:
            raise PulseError(f"{path}: {library.label} has no min_pulse_width table")
        tables += found
    return header, tables


def read_kit(tables, header, corner, kit_path=None):
    """The kit's pulse width tables of every cell, keyed by our cell name, and the kit files read."""
    files = {}
    for table in tables:
        name = kit.full_cell_name(table.cell)
        path = Path(kit_path) if kit_path else kit.corner(corner, kit.flavour_of(name)).kit_lib
        files.setdefault(path, {})[table.cell] = name

    found = {}
    for path, names in files.items():
        library = _parse(path, "the kit Liberty")
        theirs = libfile.header_of(library)
        differing = [name for name in OPERATING_POINT if getattr(header, name) != getattr(theirs, name)]
        if differing:
            raise PulseError(f"{path}: the kit differs from the written Liberty in {', '.join(differing)}; "
                             f"check --corner")
        cells = {cell.arguments[0]: cell for cell in library.children("cell") if len(cell.arguments) == 1}
        for ours, name in names.items():
            if name not in cells:
                raise PulseError(f"{ours}: the kit Liberty {path} has no cell {name}")
            found[ours] = cell_tables(cells[name])
    return found, sorted(str(path) for path in files)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
@dataclass
class Row:
    cell: str
    pin: str
    table: str
    when: str
    slew: float
    width: float
    kit: str
    peak: Peak


def _kit_width(match, slew):
    if match is None:
        return "no table"
    for value, width in zip(match.slews, match.widths):
        if abs(value - slew) <= SAME_SLEW * max(1.0, abs(slew)):
            return f"{width:g}"
    return "off index"


def _absent(ours, theirs):
    others = sorted({f'when "{table.when}"' if table.when else "no when" for table in theirs
                     if (table.pin, table.related_pin, table.table) == (ours.pin, ours.related_pin, ours.table)})
    when = f'when "{ours.when}"' if ours.when else "without when"
    found = f"Its {ours.table}_constraint tables of that pin carry {' and '.join(others)}." if others else \
            f"It has no {ours.table}_constraint table of that pin at all."
    return (f"The kit has no {ours.table}_constraint table for {kit.short_cell_name(ours.cell)} "
            f"pin {ours.pin} {when}. {found}")


def rows(header, tables, theirs):
    found, notes = [], []
    for ours in tables:
        match = kit_match(ours, theirs[ours.cell])
        if match is None:
            notes.append(_absent(ours, theirs[ours.cell]))
        lower, upper = thresholds(header, ours.table)
        for slew, width in zip(ours.slews, ours.widths):
            try:
                point = peak(ours.table, slew, width, header.voltage, lower, upper)
            except PulseError as error:
                raise PulseError(f"{ours.origin}: {ours.text()} at slew {slew:g}: {error}") from None
            found.append(Row(kit.short_cell_name(ours.cell), ours.pin, f"{ours.table}_constraint",
                             ours.when or "unconditional", slew, width, _kit_width(match, slew), point))
    return found, notes


def _unit(text):
    return text[1:] if text.startswith("1") else text


def _markdown(heads, lines, right):
    widths = [max(len(head), *(len(line[number]) for line in lines)) for number, head in enumerate(heads)]

    def joined(cells):
        padded = [cell.rjust(width) if number in right else cell.ljust(width)
                  for number, (cell, width) in enumerate(zip(cells, widths))]
        return "| " + " | ".join(padded) + " |"

    rule = ["-" * (width - 1) + ":" if number in right else "-" * width for number, width in enumerate(widths)]
    return [joined(heads), joined(rule)] + [joined(line) for line in lines]


def _pct(value):
    return f"{value:g} %"


def _definitions(header, tables, volts):
    lines = ["Each width is the time between the two 50 % crossings of a pulse whose two edges are straight "
             "ramps with the slew of the index. A ramp crosses the whole swing in ramp = slew / r, where r is "
             "the share of the swing between the library's slew thresholds. A pulse narrower than one ramp "
             "becomes a triangle that never reaches the far rail, and it travels the share "
             "min(1, (width + ramp) / (2 × ramp)) of the swing. A high pulse (rise_constraint) peaks at that "
             f"share of the {volts} supply, and a low pulse (fall_constraint) bottoms out at the supply less "
             "that share of it. The peak columns give the share travelled and that level."]
    for table in sorted({table.table for table in tables}, reverse=True):
        lower, upper = thresholds(header, table)
        share = (upper - lower) / 100
        if table == "rise":
            far, edge, goal = upper / 100, "rising", f"peak stays below {_pct(upper)} of the swing"
        else:
            far, edge, goal = 1 - lower / 100, "falling", f"lowest level stays above {_pct(lower)} of the supply"
        factor = (2 * far - 1) / share
        lines.append(f"For a {PULSES[table]} pulse the {edge} slew thresholds of {_pct(lower)} and {_pct(upper)} "
                     f"give r = {share:g}. Such a point is a runt when its {goal}, which happens exactly "
                     f"when the width is below {factor:.4g} × slew.")
    lines.append("The written width is the measured boundary even at a runt point. A width raised to a floor "
                 "could never fail just outside it in a direct run.")
    return lines


def report(paths, run, corner="tt", kit_path=None, command=""):
    if not run.strip():
        raise PulseError("--run must name the run that wrote the Liberty")
    header, tables = read_written(paths)
    theirs, kit_files = read_kit(tables, header, corner, kit_path)
    found, notes = rows(header, tables, theirs)

    time_unit, volt_unit = _unit(header.time_unit), _unit(header.voltage_unit)
    volts = f"{header.voltage:g} {volt_unit}"
    heads = ["cell", "pin", "table", "when", f"slew {time_unit}", f"width {time_unit}", f"kit {time_unit}",
             "runt", "peak share", f"peak {volt_unit}"]
    lines = [[row.cell, row.pin, row.table, row.when, f"{row.slew:g}", f"{row.width:g}", row.kit,
              "yes" if row.peak.runt else "no", f"{row.peak.share:.3f}", f"{row.peak.volts:.3f}"]
             for row in found]
    marked = sum(row.peak.runt for row in found)

    written = ", ".join(f"`{roots.rooted(path)}`" for path in paths)
    read = ", ".join(f"`{roots.rooted(path)}`" for path in kit_files)
    text = [f"# Minimum pulse width at {corner.upper()}", "",
            f"The written widths come from {written}, made by the run \"{run.strip()}\", "
            f"and the kit's widths from {read}.", ""]
    if command:
        text += [f"It was made with `{command}`.", ""]
    text += [paragraph + "\n" for paragraph in _definitions(header, tables, volts)]
    text += ["The kit's width is compared only at the slews that both tables hold, and neither table is "
             "interpolated. A slew of the written table's own index that the kit's table lacks, such as a value "
             "added between the kit's grid points, reads off index in the kit column.\n"]
    text += [f"The table below gives every min_pulse_width table at each slew of its index, "
             f"and {marked} of its {len(found)} points are runts.", ""]
    text += _markdown(heads, lines, right={4, 5, 6, 8, 9})
    for note in notes:
        text += ["", note]
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.pulses",
                                     description="min_pulse_width tables of written Liberty against the kit, "
                                                 "with their runt points")
    parser.add_argument("libraries", nargs="+", metavar="LIB", help="Liberty written by olarcfinder")
    parser.add_argument("--run", required=True, help='the run that wrote LIB, e.g. "make lib on commit abc1234"')
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kit-lib", help="kit Liberty to read instead of the corner's")
    parser.add_argument("--out", help="markdown file to write (default standard output)")
    options = parser.parse_args(argv)

    command = roots.rooted_command(["python3", "-m", "olarcfinder.check.pulses"] + argv)
    try:
        text = report(options.libraries, options.run, options.corner, options.kit_lib, command)
        if options.out:
            Path(options.out).parent.mkdir(parents=True, exist_ok=True)
            Path(options.out).write_text(text)
        else:
            sys.stdout.write(text)
    except (PulseError, LibertyError, kit.KitError, OSError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
