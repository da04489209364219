# ---------------------------------------------------------------------------
# loadstudy.py : search loads chosen from bounds at every index load
# ---------------------------------------------------------------------------
import argparse
import json
import re
import sys
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

LIMIT = 0.5
CHOICE = re.compile(r"^at ([0-9.]+) fF\b")


class StudyError(Exception):
    pass


@dataclass
class Row:
    """One studied point: the largest bound over side states at each load, in ps."""
    label: str
    written: float
    bounds: dict
    family: str = ""

    @property
    def largest(self):
        return max(self.bounds.values())

    def gap(self, loads):
        """How far the largest bound over `loads` falls short of the largest over every load."""
        return self.largest - max(self.bounds[load] for load in loads)


def read_study(path):
    """Rows of a `verify --fine --json` file whose points ran at several loads."""
    try:
        study = json.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: cannot read the study ({error.strerror})") from None
    except ValueError as error:
        raise StudyError(f"{path}: not a JSON study ({error})") from None
    points = study.get("points") if isinstance(study, dict) else None
    if not points:
        raise StudyError(f"{path}: no points")
    rows = []
    for number, point in enumerate(points):
        where = f"{path}: points[{number}]"
        try:
            label = (f"{point['cell'].split('_')[0]} {point['pin']} {point['timing_type']} {point['table']}"
                     + (f" when {point['when']}" if point["when"] else "")
                     + "".join(f" {pin}={level}" for pin, level in sorted(point.get("levels", {}).items()))
                     + (f" at {point['constrained_slew_ps']:g}" if point["related_slew_ps"] is None else
                        f" at {point['constrained_slew_ps']:g}/{point['related_slew_ps']:g}"))
            written = float(point["written_ps"])
            choices = point["bounds_ps"].items()
        except (KeyError, TypeError, AttributeError, ValueError):
            raise StudyError(f"{where}: needs cell, pin, timing type, table, when, slews, written_ps and "
                             f"bounds_ps") from None
        bounds = {}
        for choice, bound in choices:
            match = CHOICE.match(choice)
            if not match or not isinstance(bound, (int, float)):
                raise StudyError(f"{where}: cannot read the bound '{choice}': {bound}")
            load = float(match.group(1))
            bounds[load] = max(bounds.get(load, bound), bound)
        timing_type = point["timing_type"]
        family = timing_type if timing_type == "min_pulse_width" else timing_type.rsplit("_", 1)[0]
        rows.append(Row(label, written, bounds, family))
    loads = sorted(rows[0].bounds)
    uneven = [row.label for row in rows if sorted(row.bounds) != loads]
    if len(loads) < 2 or uneven:
        raise StudyError(f"{path}: every point must run at the same two loads or more; "
                         f"{', '.join(uneven) or 'only one load'}")
    return rows


def least_set(rows, limit=LIMIT):
    """The fewest loads whose largest bound is within `limit` ps of the largest at every row.

    Of sets that are equally small, the one with the smallest worst gap is taken, then the
    lighter loads.
    """
    loads = sorted(rows[0].bounds)
    for size in range(1, len(loads) + 1):
        fitting = [chosen for chosen in combinations(loads, size)
                   if all(row.gap(chosen) <= limit + 1e-9 for row in rows)]
        if fitting:
            return min(fitting, key=lambda chosen: (max(row.gap(chosen) for row in rows), chosen))
    raise StudyError("no set of loads fits, which cannot happen with every load in it")


def first_loads(rows):
    """The load of each arc class at which a row's largest bound lies most often, a row's own
    tie going to its lightest load and a tie between loads to the lighter one."""
    counts = {}
    for row in rows:
        at = min(load for load, bound in row.bounds.items() if bound == row.largest)
        family = counts.setdefault(row.family, {})
        family[at] = family.get(at, 0) + 1
    return {family: min(found, key=lambda load: (-found[load], load)) for family, found in sorted(counts.items())}


def table_text(rows, chosen, run, limit=LIMIT):
    loads = sorted(rows[0].bounds)
    head = " | ".join(f"{load:g} fF" for load in loads)
    lines = [f"Bounds in ps, the largest over side states at each load; the largest of a row is in bold. "
             f"Run: `{run}`.", "",
             f"| Point | {head} | Largest | Searched loads give | Short by |",
             "|---|" + "---|" * len(loads) + "---|---|---|"]
    for row in rows:
        cells = [f"**{row.bounds[load]:.1f}**" if row.bounds[load] == row.largest else f"{row.bounds[load]:.1f}"
                 for load in loads]
        lines.append(f"| {row.label} | {' | '.join(cells)} | {row.largest:.1f} | "
                     f"{row.largest - row.gap(chosen):.1f} | {row.gap(chosen):.2f} |")
    worst = max(rows, key=lambda row: row.gap(chosen))
    lines += ["", f"Searched loads {', '.join(f'{load:g}' for load in chosen)} fF: the worst shortfall is "
                  f"{worst.gap(chosen):.2f} ps ({worst.label}), against a limit of {limit:g} ps."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m olarcfinder.check.loadstudy",
                                     description="search loads chosen from bounds at every index load")
    parser.add_argument("study", help="JSON of python3 -m olarcfinder.check.verify --fine --json at every index load")
    parser.add_argument("--loads", help="loads in fF joined by commas to judge, instead of choosing the least set")
    parser.add_argument("--run", default="", help="the command that made the study, for the table's note")
    parser.add_argument("--out", help="write the table to this file as well")
    args = parser.parse_args(argv)
    try:
        rows = read_study(args.study)
        if args.loads:
            try:
                chosen = tuple(float(word) for word in args.loads.split(","))
            except ValueError:
                raise StudyError(f"--loads takes loads in fF joined by commas, found '{args.loads}'") from None
            missing = [load for load in chosen if load not in rows[0].bounds]
            if missing:
                raise StudyError(f"--loads names {missing}, which the study did not run")
        else:
            chosen = least_set(rows)
    except StudyError as error:
        print(f"loadstudy: {error}", file=sys.stderr)
        return 2
    text = table_text(rows, chosen, args.run or f"python3 -m olarcfinder.check.loadstudy {args.study}")
    print(text)
    if args.out:
        Path(args.out).write_text(text + "\n")
    short = [row for row in rows if row.gap(chosen) > LIMIT + 1e-9]
    return 1 if short else 0


if __name__ == "__main__":
    sys.exit(main())
