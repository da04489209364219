# ---------------------------------------------------------------------------
# bench.py : search cost and session memory from written reports
# ---------------------------------------------------------------------------
import json
from pathlib import Path


def bench(paths):
    lines = [f"{'cell':10} {'corner':6} {'points':>6} {'mean':>6} {'worst':>6} {'wall s':>8} {'peak MB':>8}"]
    every_mean, every_points, worst = 0.0, 0, 0
    for path in paths:
        report = json.loads(Path(path).read_text())
        points, total, cell_worst = 0, 0.0, 0
        for arc in report["arcs"]:
            for table in arc["tables"].values():
                if "trials_mean" not in table:
                    continue
                count = table["points"]
                points += count
                total += table["trials_mean"] * count
                cell_worst = max(cell_worst, table["trials_worst"])
        if not points:
            raise ValueError(f"{path}: no constraint tables to count")
        lines.append(f"{report['cell'].split('_ASAP7')[0]:10} {report['corner']:6} {points:6d} "
                     f"{total / points:6.1f} {cell_worst:6d} {report['wall_seconds']:8.1f} "
                     f"{report['peak_session_kb'] / 1024:8.1f}")
        every_mean += total
        every_points += points
        worst = max(worst, cell_worst)
    lines.append(f"transients per constraint point: mean {every_mean / every_points:.1f}, worst {worst}")
    return "\n".join(lines)
