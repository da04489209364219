# ---------------------------------------------------------------------------
# runts.py : pulse widths whose pulse stays short of a slew threshold
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass

PULSES = {"rise": "high", "fall": "low"}
DIGITS = 4


class PulseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Peak of one pulse
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Peak:
    share: float
    volts: float
    runt: bool


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PulseError(f"{what} {value!r} is not a finite number")
    return float(value)


def _positive(value, what):
    value = _number(value, what)
    if not value > 0:
        raise PulseError(f"{what} {value:g} is not above zero")
    return value


def _pulse_of(table):
    if table not in PULSES:
        raise PulseError(f"table '{table}' is neither rise (high pulse) nor fall (low pulse)")
    return PULSES[table]


def peak(table, slew, width, vdd, lower, upper):
    """How far a pulse of `width` between its 50 % crossings travels, both edges straight ramps of `slew`.

    `lower` and `upper` are the slew thresholds of the pulse's first edge, in percent.
    """
    high = _pulse_of(table) == "high"
    slew, width, vdd = _positive(slew, "slew"), _positive(width, "width"), _positive(vdd, "supply")
    lower, upper = _number(lower, "lower slew threshold"), _number(upper, "upper slew threshold")
    if not 0 < lower < upper < 100:
        raise PulseError(f"slew thresholds {lower:g} and {upper:g} % are not rising inside 0 to 100 %")

    ramp = slew / ((upper - lower) / 100)
    share = min(1.0, (width + ramp) / (2 * ramp))

    # A low pulse must get below the lower threshold, which differs from the
    # upper one's mirror when the two thresholds do not add up to 100 %.
    far = upper / 100 if high else 1 - lower / 100
    volts = vdd * share if high else vdd - vdd * share
    return Peak(share, volts, share < far)


def thresholds(header, table):
    if _pulse_of(table) == "high":
        return header.slew_lower_rise, header.slew_upper_rise
    return header.slew_lower_fall, header.slew_upper_fall


def runts(table, slews, widths, vdd, header):
    """The points of one pulse width table whose pulse stays short of the far slew threshold."""
    if not isinstance(slews, (list, tuple)) or not isinstance(widths, (list, tuple)):
        raise PulseError(f"slews {slews!r} and widths {widths!r} must both be lists")
    if len(slews) != len(widths) or not slews:
        raise PulseError(f"{len(slews)} slews and {len(widths)} widths do not pair up")
    lower, upper = thresholds(header, table)
    marks = []
    for slew, width in zip(slews, widths):
        found = peak(table, slew, width, vdd, lower, upper)
        if found.runt:
            marks.append({"slew": slew, "width": width,
                          "share": round(found.share, DIGITS), "volts": round(found.volts, DIGITS)})
    return marks
