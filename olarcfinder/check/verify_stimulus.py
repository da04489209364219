# ---------------------------------------------------------------------------
# verify_stimulus.py : direct-run stimulus, expected output and decks
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from .verify_points import PS, VerifyError

DECK      = Path(__file__).parent / "decks" / "direct.sp"
MAX_STEP  = 1e-12
POWER_UP  = 50e-12
HOLD_OPEN = 150e-12
SETTLE    = 300e-12


# ---------------------------------------------------------------------------
# stimulus
# ---------------------------------------------------------------------------
@dataclass
class Trial:
    """One transient: the edges of every input and what a pass must show."""
    title: str
    edges: dict
    starts: dict
    output: str
    start_level: int
    final_level: int
    check: float
    end: float
    delay_from: tuple = ()
    held: bool = False


def _ramp(level, centre, slew, vdd):
    half = slew / 1.6
    return [(centre - half, level * vdd), (centre + half, (1 - level) * vdd)]


def pwl(pin, start, edges, vdd):
    """Straight ramps, each 10-90 % in its slew, centred on its 50 % time.

    Two ramps that overlap make a triangle that turns where they cross, which is a
    pulse narrower than its own ramps (a runt). A pulse that would not rise above
    the rail is left out.
    """
    points = [(0.0, start * vdd)]
    level = start
    for centre, slew in edges:
        (t0, v0), (t1, v1) = _ramp(level, centre, slew, vdd)
        if t0 <= points[-1][0]:
            if len(points) < 3:
                raise VerifyError(f"{pin}: edge at {centre / PS:.2f} ps overlaps the start")
            (s0, w0), (s1, w1) = points[-2], points[-1]

            # crossing of the two ramps' lines
            first, second = (w1 - w0) / (s1 - s0), (v1 - v0) / (t1 - t0)
            cross = (v0 - w0 + first * s0 - second * t0) / (first - second)
            peak = w0 + first * (cross - s0)
            if (peak - w0) * (w1 - w0) <= 0:
                points.pop()
                level = 1 - level
                continue
            points[-1] = (cross, peak)
            points.append((t1, v1))
        else:
            points += [(t0, v0), (t1, v1)]
        level = 1 - level
    return f"v{pin.lower()} {pin} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def _edge_name(level):
    return "rise" if level else "fall"


def _loading(storage, point, pin, clock, pre):
    """Levels that the clock-in cycle runs with."""
    family = point.family
    if family in ("recovery", "removal") or (storage.kind == "ff" and family == "setup") \
            or storage.kind != "ff" and family in ("setup", "hold"):
        return dict(pre)
    if family == "hold":
        return {**pre, pin: 1 - pre[pin]}

    # a pulse must store the value other than the one it leaves
    target = storage.stored_from(pre) if pin == clock else storage.forcing[pin][1]
    data = [p for p in storage.inputs if p != clock and p not in storage.forcing]
    ordered = sorted(product((0, 1), repeat=len(data)),
                     key=lambda vector: sum(v != pre[p] for p, v in zip(data, vector)))
    for vector in ordered:
        loaded = {**pre, **dict(zip(data, vector))}
        if storage.stored_from(loaded) != target:
            return loaded
    raise VerifyError(f"{point.label}: no data level stores the value that the pulse does not")


def trial(storage, point, clock, offset, sides, vdd, held=False, settle=SETTLE, quiet=HOLD_OPEN):
    """Stimulus of one direct run at `offset` ps, positive on the passing side.

    The state is clocked in from power-up by one cycle of the clock out of its resting
    level and back, with the data at the loading levels. The clock then takes its level
    before the measured edges, the other pins follow, and the measured edges come last.
    A held run of recovery or removal has no cycle: every input sits at its level before
    the measured edges from the operating point on, the asserted pin forcing the state.
    What a pass shows comes from stepping the Liberty's own state through the same edges.
    """
    pin, family = point.pin, point.family
    rslew = (point.constrained if point.pulse else point.related) * PS
    cslew = point.constrained * PS
    rising = point.table == "rise"

    # levels before the measured edges
    pre = dict(sides)
    if point.pulse:
        pre[pin] = 0 if rising else 1
        if pin in storage.forcing and storage.forcing[pin][0] != 1 - pre[pin]:
            raise VerifyError(f"{point.label}: the {point.table} table of {pin} does not assert it")
        if pin == clock and storage.kind != "ff" and pre[pin] == storage.active:
            raise VerifyError(f"{point.label}: the pulse of a {storage.kind} must open it")
    else:
        edge_level = int(point.timing_type.endswith("rising"))
        capturing = storage.active if storage.kind == "ff" else 1 - storage.active
        if edge_level != capturing:
            raise VerifyError(f"{point.label}: a {storage.kind} clocked on "
                              f"{_edge_name(capturing)} edges of {clock} has no {point.timing_type} arc")
        pre[clock] = 1 - edge_level
        pre[pin] = 0 if rising else 1
        if family in ("recovery", "removal"):
            if pin not in storage.forcing or storage.forcing[pin][0] != pre[pin]:
                raise VerifyError(f"{point.label}: {pin} is not released by a {point.table} edge")
    loading = _loading(storage, point, pin, clock, pre)
    if held and family not in ("recovery", "removal"):
        raise VerifyError(f"{point.label}: only recovery and removal start held")

    # clock-in cycle and the moves to the levels before the measured edges
    starts = dict(pre) if held else {**loading, clock: storage.rest}
    edges = {p: [] for p in starts}
    ready = POWER_UP
    if not held:
        first = POWER_UP + rslew / 1.6
        second = first + rslew / 0.8 + HOLD_OPEN
        edges[clock] += [(first, rslew), (second, rslew)]
        ready = second + rslew / 1.6 + HOLD_OPEN / 3
        if pre[clock] != storage.rest:
            edges[clock].append((ready + rslew / 1.6, rslew))
            ready += rslew / 0.8 + HOLD_OPEN / 3
        moved = [p for p in pre if p != clock and pre[p] != loading[p]]
        for p in moved:
            edges[p].append((ready + cslew / 1.6, cslew))
        if moved:
            ready += cslew / 0.8
    ready += quiet

    # measured edges, offset between 50 % points
    if point.pulse:
        ramp = rslew / 0.8
        opening = ready + ramp / 2 + 1 * PS
        measured = [(opening, pin, rslew), (opening + offset * PS, pin, rslew)]
    else:
        ramps = rslew / 1.6 + cslew / 1.6
        sign = -1 if family in ("setup", "recovery") else +1
        clock_time = ready + ramps + max(0.0, -sign * offset * PS) + 1 * PS
        measured = [(clock_time, clock, rslew), (clock_time + sign * offset * PS, pin, cslew)]
    for centre, p, slew in measured:
        edges[p].append((centre, slew))
    check = min(centre - slew / 1.6 for centre, _, slew in measured) - 2 * PS
    last = max(centre + slew / 1.6 for centre, _, slew in measured)

    start_level, final_level, delay_from = expected(storage, point, clock, starts, edges, measured)
    return Trial(f"{point.label}{' held' if held else ''} offset {offset:+.3f} ps",
                 {p: e for p, e in edges.items() if e}, starts, storage.output, start_level, final_level,
                 check, last + settle, delay_from, held)


# ---------------------------------------------------------------------------
# expected output
# ---------------------------------------------------------------------------
def expected(storage, point, clock, starts, edges, measured):
    """Output before the measured edges, after them, and the edge whose move it must follow.

    The Liberty state is stepped through the edges with the measured ones in their
    passing order. A trial whose output must not move is judged on its excursion.
    The failing order must end otherwise, or the point would test nothing.
    """
    events = sorted((centre, p) for p, times in edges.items() for centre, _ in times)
    first_measured = min(centre for centre, _, _ in measured)
    levels, state = dict(starts), storage.advance(None, starts, starts) if storage.forcing else None
    for centre, p in events:
        if centre >= first_measured:
            break
        before = dict(levels)
        levels[p] = 1 - levels[p]
        state = storage.advance(state, before, levels)
    if state is None:
        raise VerifyError(f"{point.label}: the clock-in cycle stores nothing")

    def run(order):
        now, current, moves = dict(levels), state, []
        output = storage.output_level(current, now)
        for p in order:
            before = dict(now)
            now[p] = 1 - now[p]
            current = storage.advance(current, before, now)
            level = storage.output_level(current, now)
            if level != output:
                moves.append((p, _edge_name(now[p])))
            output = level
        return output, moves

    # a pulse fails by not being there at all
    if point.pulse:
        passing, failing = [point.pin, point.pin], []
    else:
        passing = [point.pin, clock] if point.family in ("setup", "recovery") else [clock, point.pin]
        failing = list(reversed(passing))
    start_level = storage.output_level(state, levels)
    final_level, moves = run(passing)
    failed_level, failed_moves = run(failing)
    if (final_level, bool(moves)) == (failed_level, bool(failed_moves)):
        raise VerifyError(f"{point.label}: the measured edges end alike in either order with "
                          f"{', '.join(f'{p}={v}' for p, v in sorted(levels.items()))}")
    return start_level, final_level, moves[-1] if moves else ()


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def deck_text(trial_, cell, corner, vdd, temperature, load):
    sources = []
    for pin in cell.inputs:
        edges = trial_.edges.get(pin, [])
        sources.append(pwl(pin, trial_.starts[pin], edges, vdd) if edges else
                       f"v{pin.lower()} {pin} 0 {trial_.starts[pin] * vdd:g}")
    delay = ""
    if trial_.delay_from:
        origin, edge = trial_.delay_from
        delay = (f"if abs(vend - {trial_.final_level * vdd:g}) < {0.1 * vdd:g}\n"
                 f"  meas tran dly trig v({origin}) val={vdd / 2:g} {edge}=last "
                 f"targ v({trial_.output}) val={vdd / 2:g} {'rise' if trial_.final_level else 'fall'}=last\n"
                 f"  echo \"OLF delay=$&dly\"\nend")
    values = {
        "TITLE": trial_.title, "MODEL_CARD": str(corner.model_card), "TEMP": f"{temperature:g}", "VDD": f"{vdd:g}",
        "SOURCES": "\n".join(sources), "PORTS": " ".join(cell.ports), "CELL": cell.name,
        "OUTPUT": trial_.output, "LOAD": f"{load:.6e}", "SAVE": " ".join(f"v({p})" for p in cell.inputs + cell.outputs),
        "STOP": f"{math.ceil((trial_.end + 5 * PS) / PS)}p", "MAX_STEP": f"{MAX_STEP:.6e}", "CHECK": f"{trial_.check:.6e}",
        "END": f"{trial_.end:.6e}", "DELAY": delay, "UIC": "" if trial_.held else "uic",
    }
    text = DECK.read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    return text

