# ---------------------------------------------------------------------------
# confirm.py : one short transient per candidate arc
# ---------------------------------------------------------------------------
from . import measure


def confirm(setup, candidate):
    """An empty string when every case of the arc behaves as its type says, else the reason."""
    header = setup.header
    scale = header.time_scale
    if candidate.worst_of:
        raise ValueError(f"{candidate.name} is the worst of its conditions and has no transient of its own")
    if candidate.unsupported:
        return candidate.unsupported
    if not candidate.cases:
        return "no stimulus moves the output through this arc"
    for case in candidate.cases:
        job = f"confirm_{measure._job_name(candidate)}_{case.table}"
        try:
            if candidate.kind == "delay":
                middle = (header.delay_slews[len(header.delay_slews) // 2] * scale,
                          header.delay_loads[len(header.delay_loads) // 2] * header.capacitance_scale)
                deck = measure.delay_deck(setup, candidate, case, [(0, middle)])
                (record,) = setup.run(job, deck).records
                if record.get("class") != "pass":
                    return (f"{case.table}: output went from {record.get('start')} V to {record.get('level')} V, "
                            f"not from its start rail to within 10 % of the other")
            else:
                if candidate.kind == "mpw":
                    slew = header.mpw_slews[len(header.mpw_slews) // 2] * scale
                    middle = (slew, slew)
                else:
                    middle = (header.constraint_constrained_slews[len(header.constraint_constrained_slews) // 2] * scale,
                              header.constraint_related_slews[len(header.constraint_related_slews) // 2] * scale)
                deck = measure.search_deck(setup, candidate, case, [(0, middle)], confirm=True)
                records = setup.run(job, deck).records
                reason = _bracket_reason(records)
                if reason:
                    return f"{case.table}: {reason}"
        except measure.MeasureError as error:
            return f"{case.table}: {error}"
    return ""


def worst_reason(candidate, reasons):
    """A worst-of arc stands only when every one of its conditions was confirmed."""
    failed = [member.when for member in candidate.worst_of if reasons.get(member.name)]
    if failed:
        return f"condition {', '.join(failed)} not confirmed, so the worst over every condition is unknown"
    return ""


def _bracket_reason(records):
    # the reference trial is the far-pass end; the excursion criterion has none and checks it in phase 1
    far_pass = [r for r in records if r.get("phase") in (0, 1)]
    far_fail = [r for r in records if r.get("phase") == 2]
    bad = [r for r in records if r.get("class") == "badstate"]
    if bad:
        return f"wrong state before the edges (output {bad[0].get('start')} V)"
    if not far_pass or far_pass[0].get("class") != 1:
        return "far-pass end did not give the expected outcome"
    if not far_fail or far_fail[0].get("class") != 0:
        return "far-fail end did not give the expected failure"
    return ""
