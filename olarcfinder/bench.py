# ---------------------------------------------------------------------------
# bench.py : search cost and session memory from written reports
# ---------------------------------------------------------------------------
import json
import statistics
from pathlib import Path


class BenchError(Exception):
    pass


def _flat(table):
    return [v for row in table for v in row] if table and isinstance(table[0], list) else list(table)


def bench(paths):
    lines = [f"{'cell':10} {'arc':34} {'table':5} {'points':>6} {'mean':>6} {'worst':>6} {'push-pf ps':>10}"]
    totals, points_all, worst_all, cells = 0.0, 0, 0, []
    for path in paths:
        try:
            report = json.loads(Path(path).read_text())
            name = report["cell"].split("_ASAP7")[0]
            cells.append((name, report["corner"], report["wall_seconds"], report["peak_session_mb"]))
            if report["peak_session_mb"] is None:
                raise KeyError("peak_session_mb is empty: no deck printed its rusage figure")
            arcs = report["arcs"]
        except (OSError, ValueError, KeyError) as error:
            raise BenchError(f"{path}: not a characterisation report ({error})") from None
        counted = 0
        for arc in arcs:
            for table_name, table in arc["tables"].items():
                if "trials_mean" not in table:
                    continue
                gap = statistics.median(p - f for p, f in zip(_flat(table["pushout"]), _flat(table["passfail"])))
                lines.append(f"{name:10} {arc['arc']:34} {table_name:5} {table['points']:6d} "
                             f"{table['trials_mean']:6.1f} {table['trials_worst']:6d} {gap:10.2f}")
                totals += table["trials_mean"] * table["points"]
                points_all += table["points"]
                worst_all = max(worst_all, table["trials_worst"])
                counted += 1
        if not counted:
            raise BenchError(f"{path}: no constraint tables to count")
    lines += ["", f"{'cell':10} {'corner':6} {'wall s':>8} {'peak session MB':>16}"]
    for name, corner, wall, peak in cells:
        lines.append(f"{name:10} {corner:6} {wall:8.1f} {peak:16.1f}")
    lines += ["", f"transients per constraint point: mean {totals / points_all:.1f}, worst {worst_all}, "
                  f"over {points_all} points"]
    return "\n".join(lines)
