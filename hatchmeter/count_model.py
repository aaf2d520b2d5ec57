"""Odometer count model"""

from __future__ import annotations

import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

from . import kit

MAX_COUNT = 15

# The count rows run at 3.0 V, and the design must also hold at 3.3 V and 3.6 V.
COUNT_VDDS = (3.0, 3.3, 3.6)
REQUIRED = tuple((corner, vdd) for corner in kit.CORNERS for vdd in COUNT_VDDS)

FIGURES = {
    "s_ps_per_mv": "S",
    "sigma_ps": "sigma",
    "t_thr_ps": "t_thr",
    "t_first_ps": "t_first",
    "t_ro_ps": "T_RO",
    "systematic_ps": "systematic difference",
}
MARGINS = ("fresh", "aged", "systematic")
COUNTS = ("count_40", "count_80")

FRESH_SIGMAS = Decimal(3)
AGED_SIGMAS = Decimal("1.645")
SYSTEMATIC_SHARE = Decimal("0.2")
DETECT_MV = 40
STRETCH_MV = 80
DETECT_COUNT = 1


class CountModelError(ValueError):
    """Input the count model cannot use, with the corner and the figure"""


class CountMarginError(ValueError):
    """A count design with a margin below zero, or a 40 mV count below 1, at some corner"""


@dataclass(frozen=True)
class CornerMargins:
    corner: str
    fresh_ps: float
    aged_ps: float
    systematic_ps: float
    count_40: int
    count_80: int

    def margin(self, name: str) -> float:
        return getattr(self, f"{name}_ps")


@dataclass(frozen=True)
class Worst:
    corner: str
    value: float


@dataclass(frozen=True)
class Margins:
    corners: dict
    worst: dict
    edges: int


def number(value, what: str) -> Decimal:
    """value as an exact decimal, from a number or a bench's string"""
    if isinstance(value, bool) or value is None:
        raise CountModelError(f"{what} is not a number: {value!r}")

    # Take floats at their shortest decimal form, so that 2.35 stays 2.35 and
    # a boundary written in decimal is met exactly rather than 1e-16 off.
    try:
        if isinstance(value, str):
            parsed = Decimal(value.strip())
        elif isinstance(value, Decimal):
            parsed = value
        elif isinstance(value, numbers.Integral):
            parsed = Decimal(int(value))
        elif isinstance(value, numbers.Real):
            parsed = Decimal(repr(float(value)))
        else:
            raise CountModelError(f"{what} is not a number: {value!r}")
    except (InvalidOperation, ValueError, TypeError):
        raise CountModelError(f"{what} is not a number: {value!r}") from None

    if not parsed.is_finite():
        raise CountModelError(f"{what} must be finite, got {value!r}")
    return parsed


def positive(value, what: str) -> Decimal:
    parsed = number(value, what)
    if parsed <= 0:
        raise CountModelError(f"{what} must be above zero, got {value!r}")
    return parsed


def not_negative(value, what: str) -> Decimal:
    parsed = number(value, what)
    if parsed < 0:
        raise CountModelError(f"{what} must not be below zero, got {value!r}")
    return parsed


def edge_count(edges) -> int:
    if isinstance(edges, bool) or edges not in (1, 2):
        raise CountModelError(f"edges must be 1 (rising edges) or 2 (both edges), got {edges!r}")
    return int(edges)


def counted(pulse: Decimal, t_thr: Decimal, t_first: Decimal, t_ro: Decimal, edges: int) -> int:
    """Count for a checked pulse, in any one time unit"""
    shrunk = pulse - t_thr
    if shrunk <= 0 or shrunk < t_first:
        return 0
    periods = (shrunk - t_first) / (t_ro / edges)
    return min(MAX_COUNT, 1 + math.floor(periods))


def count(t_stressed_ns, t_reference_ns, t_thr_ns, t_first_ns, t_ro_ns, edges=1) -> int:
    """Count the chip reads for two chain arrivals.

    The pulse is the difference of the two arrivals in either order, since the
    XOR is symmetric, and arrivals together give none. The shrinker takes t_thr off the pulse, and a
    pulse of t_thr or less never enables the ring. The ring's edges come at
    t_first, t_first + T_RO / edges, t_first + 2 T_RO / edges and so on after
    enable, and every edge up to the end of the shrunk pulse is counted,
    including one that falls exactly at the end. A shrunk pulse of exactly
    t_first therefore reads 1, and one a hair shorter reads 0. The counter
    saturates at 15.

    Times are in ns. Each may be a number or a string of one.
    """
    stressed = number(t_stressed_ns, "t_stressed")
    reference = number(t_reference_ns, "t_reference")
    t_thr = positive(t_thr_ns, "t_thr")
    t_first = not_negative(t_first_ns, "t_first")
    t_ro = positive(t_ro_ns, "T_RO")
    return counted(abs(stressed - reference), t_thr, t_first, t_ro, edge_count(edges))


def corner_key(key):
    """A corner name, or a (name, VDD) pair with VDD as a float"""
    if isinstance(key, str) and key.strip():
        return key
    if isinstance(key, tuple) and len(key) == 2 and isinstance(key[0], str) and key[0].strip():
        return key[0], float(positive(key[1], f"VDD of corner {key[0]}"))
    raise CountModelError(f"corner {key!r} must be a name or a (name, VDD) pair")


def label(key) -> str:
    if isinstance(key, tuple):
        return f"{key[0]} at {key[1]:.1f} V"
    return key


def read_figures(name: str, figures) -> dict[str, Decimal]:
    """The six figures of one corner, checked"""
    if not isinstance(figures, Mapping):
        raise CountModelError(f"corner {name}: figures must be a mapping of {', '.join(FIGURES)}, got {figures!r}")
    unknown = sorted(str(key) for key in figures if key not in FIGURES)
    if unknown:
        raise CountModelError(f"corner {name}: unknown figure {', '.join(unknown)}; allowed: {', '.join(FIGURES)}")
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise CountModelError(f"corner {name}: missing figure {', '.join(missing)}")

    def what(key):
        return f"corner {name}: {key} ({FIGURES[key]})"

    return {
        "s_ps_per_mv": positive(figures["s_ps_per_mv"], what("s_ps_per_mv")),
        "sigma_ps": positive(figures["sigma_ps"], what("sigma_ps")),
        "t_thr_ps": positive(figures["t_thr_ps"], what("t_thr_ps")),
        "t_first_ps": not_negative(figures["t_first_ps"], what("t_first_ps")),
        "t_ro_ps": positive(figures["t_ro_ps"], what("t_ro_ps")),
        "systematic_ps": number(figures["systematic_ps"], what("systematic_ps")),
    }


def corner_margins(name: str, figures: dict[str, Decimal], edges: int) -> CornerMargins:
    s, sigma = figures["s_ps_per_mv"], figures["sigma_ps"]
    t_thr, t_first, t_ro = figures["t_thr_ps"], figures["t_first_ps"], figures["t_ro_ps"]

    fresh = t_thr - FRESH_SIGMAS * sigma
    aged = DETECT_MV * s - AGED_SIGMAS * sigma - (t_thr + t_first)
    systematic = SYSTEMATIC_SHARE * t_thr - abs(figures["systematic_ps"])
    count_40 = counted(DETECT_MV * s - AGED_SIGMAS * sigma, t_thr, t_first, t_ro, edges)
    count_80 = counted(STRETCH_MV * s, t_thr, t_first, t_ro, edges)
    return CornerMargins(name, float(fresh), float(aged), float(systematic), count_40, count_80)


def margins(corners, required=REQUIRED, edges=1) -> Margins:
    """Margins of the count design at every corner, and the worst corner of each.

    corners maps a corner name, or a (name, VDD) pair, to its figures in ps:
    s_ps_per_mv, sigma_ps, t_thr_ps, t_first_ps, t_ro_ps and systematic_ps.
    Every corner of required must be present. The worst of each margin and
    of each count is the least, and a tie goes to the corner that comes first.
    """
    edges = edge_count(edges)
    if not isinstance(corners, Mapping) or not corners:
        raise CountModelError(f"corners must be a non-empty mapping of corner to figures, got {corners!r}")

    # normalise and check the corners
    figures = {}
    for key, given in corners.items():
        normal = corner_key(key)
        if normal in figures:
            raise CountModelError(f"corner {label(normal)} is given twice")
        figures[normal] = given
    missing = [label(key) for key in map(corner_key, required) if key not in figures]
    if missing:
        raise CountModelError(f"missing corner {', '.join(missing)}")

    # work out every corner
    results = {}
    for key, given in figures.items():
        name = label(key)
        results[key] = corner_margins(name, read_figures(name, given), edges)

    # pick the least of each
    worst = {}
    for margin in MARGINS:
        least = min(results.values(), key=lambda result: result.margin(margin))
        worst[margin] = Worst(least.corner, least.margin(margin))
    for name in COUNTS:
        least = min(results.values(), key=lambda result: getattr(result, name))
        worst[name] = Worst(least.corner, getattr(least, name))
    return Margins(results, worst, edges)


RULES = {
    "fresh": "t_thr must be at least 3 sigma",
    "aged": "40 S - 1.645 sigma must be at least t_thr + t_first",
    "systematic": "the systematic difference must stay within 0.2 t_thr",
}


def check(result: Margins) -> None:
    """Refuse a count design with any margin below zero or a 40 mV count below 1, naming every corner and figure"""
    failures = []
    for corner in result.corners.values():
        failures += [f"{margin} margin {corner.margin(margin):g} ps at {corner.corner} ({RULES[margin]})"
                     for margin in MARGINS if corner.margin(margin) < 0]
        if corner.count_40 < DETECT_COUNT:
            failures.append(f"count_40 {corner.count_40} at {corner.corner} "
                            f"(a pulse of 40 S - 1.645 sigma must read at least {DETECT_COUNT})")
    if failures:
        raise CountMarginError("count design refused: " + "; ".join(failures))
