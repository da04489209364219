# ---------------------------------------------------------------------------
# indexpoints.py : where a constraint table gains index values (architecture 6.6)
# ---------------------------------------------------------------------------
"""The geometry of a table's added index values, kept apart from the searches that fill them.

Every value here is in library units (ps) and every grid is read from the seed function's
raw push-out bounds, never from the bound picker. characterize runs the probes and the
searches of added points; this module says where they go and what they measured.
"""
import math
from dataclasses import dataclass, field

# a cell of a table whose estimated midpoint error exceeds this gains a value (ps)
THRESHOLD = 0.5
# a probe trial sits this far outside the value interpolated at the midpoint (ps)
PROBE_STEP = 0.5
# values an axis of one table may gain
MOST_ADDED = 3
# an added index value is rounded to this many decimals of a ps
DIGITS = 2


class IndexPointError(Exception):
    pass


def midpoint(low, high):
    """The middle of an interval on the kit's slew axis, which doubles at every step: the
    geometric mean, rounded to 0.01 ps.

    For an interval whose ends differ by a factor of two this lies at 41 % of its width, where
    linear interpolation errs by 0.97 times its error at the arithmetic middle, and it keeps
    every added value off the arithmetic middles (30, 60, 120 and 240 ps) and off the
    direct-run slews of 30, 70, 200 and 250 ps.
    """
    if not 0 < low < high:
        raise IndexPointError(f"no midpoint of the interval {low:g} to {high:g} ps")
    return round(math.sqrt(low * high), DIGITS)


def second_difference(xs, ys):
    """Second divided difference of three points: half the second derivative of a parabola."""
    (x0, x1, x2), (y0, y1, y2) = xs, ys
    return ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)


def interval_errors(xs, ys):
    """Estimated error of linear interpolation at the middle of each interval of one row or
    column: h**2 / 8 times the second derivative, the derivative from the larger of the two
    second divided differences that span the interval (the right one for the first interval,
    the left one for the last). A line of two points has no estimate, 0."""
    count = len(xs)
    if count < 3:
        return [0.0] * (count - 1)
    errors = []
    for k in range(count - 1):
        spans = []
        if k >= 1 and k < count - 2:
            spans = [(k - 1, k, k + 1), (k, k + 1, k + 2)]
        elif k == 0:
            spans = [(0, 1, 2)]
        else:
            spans = [(k - 1, k, k + 1)]
        curvature = max(abs(second_difference([xs[a] for a in span], [ys[a] for a in span])) for span in spans)
        width = xs[k + 1] - xs[k]
        errors.append(width * width / 8 * 2 * curvature)
    return errors


@dataclass
class Cell:
    """The estimate of one cell of a table: its position (the low index on each axis), the
    share of each axis and their sum."""
    position: tuple
    shares: tuple

    @property
    def total(self):
        return sum(self.shares)

    @property
    def axis(self):
        """The axis with the larger share, the first on a tie."""
        return max(range(len(self.shares)), key=lambda a: (self.shares[a], -a))


def checked_values(axes, values, where):
    """The grid as a list of rows of numbers, refused with the table's name where a raw bound is
    missing or not a number."""
    rows = [values] if len(axes) == 1 else values
    shape = [len(axis) for axis in axes]
    if len(rows) != (1 if len(axes) == 1 else shape[0]):
        raise IndexPointError(f"{where}: {len(rows)} rows of raw bounds for an index of {shape}")
    for number, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != shape[-1]:
            raise IndexPointError(f"{where}: row {number} of the raw bounds does not fit the index {shape}")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise IndexPointError(f"{where}: raw bound {value!r} in row {number} is missing or not a number")
    return rows


def estimate(axes, values, where):
    """Every cell's estimate: the error of each axis, the larger over the cell's two edges on
    that axis, summed over both axes because bilinear interpolation keeps the cross term."""
    rows = checked_values(axes, values, where)
    if len(axes) == 1:
        return [Cell((k,), (error,)) for k, error in enumerate(interval_errors(axes[0], rows[0]))]
    first, second = axes
    down = [interval_errors(first, [row[j] for row in rows]) for j in range(len(second))]
    across = [interval_errors(second, row) for row in rows]
    cells = []
    for i in range(len(first) - 1):
        for j in range(len(second) - 1):
            cells.append(Cell((i, j), (max(down[j][i], down[j + 1][i]), max(across[i][j], across[i + 1][j]))))
    return cells


def largest(cells):
    return max((cell.total for cell in cells), default=0.0)


def wanted(cells, threshold=THRESHOLD):
    """Intervals that the estimate asks for, per axis, the largest estimate first: each cell
    over the threshold names the interval of its axis with the larger share."""
    ranked = sorted((cell for cell in cells if cell.total > threshold),
                    key=lambda cell: (-cell.total, cell.position))
    found = {}
    for cell in ranked:
        axis = cell.axis
        interval = cell.position[axis]
        if interval not in found.setdefault(axis, []):
            found[axis].append(interval)
    return found


def interpolate(axes, values, position):
    """Linear or bilinear value of a grid at a position inside it."""
    rows = [values] if len(axes) == 1 else values
    spots = []
    for axis, value in zip(axes, position):
        if not axis[0] <= value <= axis[-1]:
            raise IndexPointError(f"{value:g} ps lies outside the index {axis}")
        k = max(0, min(len(axis) - 2, next(n for n in range(len(axis) - 1) if value <= axis[n + 1])))
        spots.append((k, (value - axis[k]) / (axis[k + 1] - axis[k])))
    if len(axes) == 1:
        (k, t), = spots
        return (1 - t) * rows[0][k] + t * rows[0][k + 1]
    (i, s), (j, t) = spots
    return ((1 - s) * ((1 - t) * rows[i][j] + t * rows[i][j + 1])
            + s * ((1 - t) * rows[i + 1][j] + t * rows[i + 1][j + 1]))


@dataclass
class Probe:
    """One probe of a last interval: the point at its midpoint, the two neighbours it lies
    between (positions on the grid) and the axis it refines."""
    axis: int
    position: tuple
    neighbours: tuple


def probes(axes, axis):
    """Probes of the last interval of `axis` on every row or column of the other axis."""
    last = axes[axis]
    middle = midpoint(last[-2], last[-1])
    if len(axes) == 1:
        return [Probe(0, (middle,), ((last[-2],), (last[-1],)))]
    other = axes[1 - axis]
    found = []
    for value in other:
        def at(slew, value=value):
            return (slew, value) if axis == 0 else (value, slew)
        found.append(Probe(axis, at(middle), (at(last[-2]), at(last[-1]))))
    return found


def between(low_position, high_position, position, low_value, high_value):
    """Value at `position` linear between two neighbours that differ on one axis."""
    axis = next(a for a in range(len(position)) if low_position[a] != high_position[a])
    share = (position[axis] - low_position[axis]) / (high_position[axis] - low_position[axis])
    return (1 - share) * low_value + share * high_value


@dataclass
class Refinement:
    """What one table gained: its index, the values each axis gained in the order they were
    added, the largest estimate before and after, the measured error of each added point, the
    probes run and failed, the transients they and the added points took, and the cells still
    over the threshold after three values an axis."""
    name: str
    axes: list
    added: list = field(default_factory=list)
    before: float = 0.0
    after: float = 0.0
    measured: list = field(default_factory=list)
    probed: set = field(default_factory=set)
    probes_run: int = 0
    probes_failed: list = field(default_factory=list)
    probe_transients: int = 0
    point_transients: int = 0
    over: list = field(default_factory=list)

    def __post_init__(self):
        if not self.added:
            self.added = [[] for _ in self.axes]

    def room(self, axis):
        return MOST_ADDED - len(self.added[axis])

    def add(self, axis, interval):
        """Add the midpoint of one interval of an axis; the new value."""
        values = self.axes[axis]
        if not 0 <= interval < len(values) - 1:
            raise IndexPointError(f"{self.name}: axis {axis + 1} has no interval {interval}")
        if self.room(axis) <= 0:
            raise IndexPointError(f"{self.name}: axis {axis + 1} has gained {MOST_ADDED} values already")
        value = midpoint(values[interval], values[interval + 1])
        if value in values:
            raise IndexPointError(f"{self.name}: {value:g} ps is on axis {axis + 1} already")
        values.insert(interval + 1, value)
        self.added[axis].append(value)
        return value

    def report(self):
        return {"table": self.name, "index": [list(axis) for axis in self.axes],
                "added": [list(values) for values in self.added],
                "estimate_before_ps": round(self.before, 3), "estimate_after_ps": round(self.after, 3),
                "measured": [{"at": list(position), "error_ps": round(error, 3)} for position, error in self.measured],
                "probes": self.probes_run, "probes_failed": [list(position) for position in self.probes_failed],
                "probe_transients": self.probe_transients, "point_transients": self.point_transients,
                "over_after": [{"cell": list(position), "estimate_ps": round(total, 3)}
                               for position, total in self.over]}


def choose(refinement, wanted_now, failed_axes):
    """The intervals one table adds this round, each axis within its room: the last interval of
    every axis whose probe failed first, because a probe runs only where there is room, then the
    estimate's, the largest first."""
    chosen = {}
    for axis in range(len(refinement.axes)):
        intervals = list(wanted_now.get(axis, []))
        if axis in failed_axes:
            last = len(refinement.axes[axis]) - 2
            intervals = [last] + [interval for interval in intervals if interval != last]
        chosen[axis] = intervals[:max(0, refinement.room(axis))]
    return chosen
