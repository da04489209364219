# ---------------------------------------------------------------------------
# cli.py : olarcfinder commands
# ---------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from .check.bench import BenchError
from .check.compare import CompareError
from .discover import arcs, classify, kit, netlist
from .discover.arcs import ArcError
from .discover.netlist import NetlistError
from .liberty.libfile import LibertyError
from .measure.bounds import BoundError
from .measure.measure import MeasureError
from .measure.runner import RunError


def discover_text(name, flavour="R", path=None):
    cell = netlist.read_cell(name, path=path, flavour=flavour)
    found = classify.discover(cell)
    lines = [f"cell        {cell.name}",
             f"ports       {' '.join(cell.ports)}",
             f"inputs      {' '.join(cell.inputs)}",
             f"outputs     {' '.join(cell.outputs)}",
             f"transistors {len(cell.transistors)} on {len(cell.nets)} nets",
             "",
             "channel-connected components"]
    for part in found.parts:
        lines.append(f"  {part.label}  inputs {' '.join(part.inputs)}  outputs {' '.join(part.outputs)}")
    lines += ["", "storage loops per level"]
    for pin, levels in found.loops_by_level.items():
        for level, loops in levels.items():
            text = ", ".join("{" + ", ".join(sorted(loop)) + "}" for loop in loops) or "none"
            lines.append(f"  {pin}={level}: {text}")
    lines += ["", f"class       {found.kind}"]
    if found.clock:
        lines.append(f"clock       {found.clock} ({found.sense})")
    for pin, level in found.async_pins.items():
        state = "low" if level == "0" else "high"
        lines.append(f"async       {pin} (active {state}, {found.async_actions.get(pin, 'unknown')})")
    for output, function in found.functions.items():
        lines.append(f"function    {output} = {function}")
    if found.group:
        attributes = "; ".join(f'{k} : "{v}"' for k, v in found.group.attributes.items())
        variables = ", ".join(" ".join(v) if isinstance(v, tuple) else v for v in found.group.variables)
        lines.append(f"group       {found.group.kind} ({variables}) {{ {attributes} }}")
    for key, value in found.cell_attributes.items():
        lines.append(f"attribute   {key} : {value}")
    for pin, attributes in found.pin_attributes.items():
        text = "; ".join(f"{k} : {v}" for k, v in attributes.items())
        lines.append(f"pin         {pin} {{ {text} }}")
    for note in found.notes:
        lines.append(f"note        {note}")
    lines += ["", "candidate arcs"]
    for candidate in arcs.candidates(found):
        sense = f" {candidate.timing_sense}" if candidate.timing_sense else ""
        when = f' when "{candidate.when}"' if candidate.when else ""
        need = "required" if candidate.required else "optional"
        worst = f"; worst of {len(candidate.worst_of)} conditions" if candidate.worst_of else ""
        worst += "; one level of a condition's free pins" if candidate.internal else ""
        lines.append(f"  pin {candidate.pin:6} related_pin {candidate.related_pin:6} "
                     f"{candidate.timing_type}{sense}{when} ({', '.join(candidate.tables)}; {need}{worst})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="olarcfinder", description="ASAP7 sequential cell timing arcs")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("discover", help="class, loops and candidate arcs of a cell")
    command.add_argument("cell")
    command.add_argument("--flavour", default="R", choices=kit.FLAVOURS)
    command.add_argument("--kit", default="asap7")
    command.add_argument("--netlist", help="read this .sp file instead of the kit's")

    command = commands.add_parser("characterize", help="confirm, measure and write Liberty")
    command.add_argument("cells", nargs="+")
    command.add_argument("--corner", default="tt")
    command.add_argument("--kit", default="asap7")
    command.add_argument("--root", default="build")
    command.add_argument("--out", help="folder for the cell files (default ROOT/lib/CORNER/cells)")
    command.add_argument("--workers", type=int)
    command.add_argument("--pushout", type=float, default=0.10,
                         help="push-out criterion f, as a share of the reference (default 0.10)")
    command.add_argument("--netlist", help="read the cells from this .sp file instead of the kit's")

    command = commands.add_parser("compare", help="confirmed arcs and groups against the kit's Liberty",
                                  description="Discover and confirm each cell, then hold its arcs and groups "
                                              "against the kit's Liberty. Every difference must be listed "
                                              "with its reason in the expected file. Example: "
                                              "python3 -m olarcfinder compare DHLx1")
    command.add_argument("cells", nargs="*", help="cells by full or short name")
    command.add_argument("--all", action="store_true", help="the six cells of release 0.1")
    command.add_argument("--corner", default="tt")
    command.add_argument("--kit", default="asap7")
    command.add_argument("--root", default="build")
    command.add_argument("--workers", type=int)
    command.add_argument("--expected", help="expected differences (default tests/cases/kit_arc_differences.txt)")

    command = commands.add_parser("bench", help="transients per written point from characterisation reports")
    command.add_argument("reports", nargs="+")
    command.add_argument("--criteria", metavar="FILE",
                         help="also write both criteria per arc class to this Markdown file")
    command.add_argument("--run", help="the run that made the reports, named in the criteria or --out file")
    command.add_argument("--against", nargs="+", metavar="REPORT",
                         help="five-load reports of the same cells: print the transients per written point of "
                              "both methods, table by table, and every written bound that moved over 0.2 ps")
    command.add_argument("--out", metavar="FILE",
                         help="with --against, also write the comparison to this Markdown file")

    options = parser.parse_args(argv)
    try:
        kit.check_kit(options.kit) if hasattr(options, "kit") else None
        if options.command == "discover":
            print(discover_text(options.cell, options.flavour, options.netlist))
        elif options.command == "characterize":
            from .measure.characterize import characterize
            if not 0 < options.pushout < 1:
                parser.error("--pushout must lie between 0 and 1")
            characterize(options.cells, options.corner, options.root, options.workers,
                         options.pushout, options.out, options.netlist)
        elif options.command == "compare":
            from .check import compare
            names = list(options.cells) + (list(compare.RELEASE_CELLS) if options.all else [])
            if not names:
                parser.error("compare needs cells or --all")
            lines, status = compare.run(names, options.expected or compare.EXPECTED, options.corner,
                                        options.root, options.workers)
            print("\n".join(lines))
            return status
        elif options.command == "bench":
            from .check.bench import against, bench, criteria, markdown
            if (options.criteria or options.out) and not options.run:
                parser.error("--criteria and --out need --run")
            if options.out and not options.against:
                parser.error("--out needs --against")
            if options.criteria and options.against:
                parser.error("--criteria goes without --against")
            if options.against:
                text = against(options.reports, options.against)
                print(text)
                if options.out:
                    words = sys.argv[1:] if argv is None else list(argv)
                    Path(options.out).write_text(markdown(text, words, options.run))
                return 0
            print(bench(options.reports))
            if options.criteria:
                Path(options.criteria).write_text(criteria(options.reports, options.run))
    except (NetlistError, kit.KitError, LibertyError, MeasureError, RunError, BoundError, ArcError, BenchError,
            CompareError) as error:
        print(f"olarcfinder: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        if type(error).__name__ == "CharacterisationError":
            print(f"olarcfinder: {error}", file=sys.stderr)
            return 1
        raise
    return 0
