"""Bisection of a noise pulse's critical value"""

import math
from dataclasses import dataclass, field

from ..errors import ObolError
from .pulse import EDGE

# shortest and longest noise pulse, s
SHORTEST = EDGE
LONGEST = 2e-9

# ends of a bisection: bracket width and step count
DURATION_RESOLUTION = 0.25e-12
HEIGHT_RESOLUTION = 0.25e-3
STEP_LIMIT = 40

# relative margin on the resolution
# Midpoints carry six digits, so a bracket often comes out at the resolution itself, and Python
# and ngspice then round its width to either side of it. Both end at the resolution times
# 1 + RESOLUTION_MARGIN.
RESOLUTION_MARGIN = 1e-6

# outcomes
CONVERGED, LOW_FAILS, HIGH_PASSES, STEP_LIMIT_REACHED = range(4)
OUTCOMES = {
    CONVERGED: "converged",
    LOW_FAILS: "the low end already fails",
    HIGH_PASSES: "the high end does not fail",
    STEP_LIMIT_REACHED: f"no convergence within {STEP_LIMIT} steps",
}


def round_value(value: float) -> float:
    """Six significant digits, the precision with which ngspice's control language passes a value."""
    return float(f"{value:.6g}")


@dataclass
class Bisection:
    """A bisection's end: the smallest failing and the largest passing value simulated."""
    outcome: int
    low: float                 # largest passing value
    high: float                # smallest failing value
    steps: int                 # halvings after both ends
    tried: list[tuple[float, bool]] = field(default_factory=list)   # value and whether it failed, in order

    @property
    def converged(self) -> bool:
        return self.outcome == CONVERGED

    @property
    def critical(self) -> float | None:
        return self.high if self.converged else None

    def describe(self, unit: float = 1e-12, name: str = "ps") -> str:
        if self.converged:
            return f"{self.high / unit:.2f} {name}"
        if self.outcome == LOW_FAILS:
            return f"fails at {self.low / unit:g} {name}"
        if self.outcome == HIGH_PASSES:
            return f"none by {self.high / unit:g} {name}"
        return OUTCOMES[self.outcome]


def reach(result: Bisection) -> float:
    """The duration that a bisection's end gives: its critical duration, or the bracket end it stopped at.

    A bisection whose low end already fails has its critical duration at or below that end, and one
    whose high end passes at or above it, so an error taken from this value is the least that the
    runs show.
    """
    if result.converged:
        return result.critical
    if result.outcome == HIGH_PASSES:
        return result.high
    if result.outcome == LOW_FAILS:
        return result.low
    raise ObolError(f"a bisection on duration found {result.describe()}")


def bisect(low: float, high: float, resolution: float, failing, limit: int = STEP_LIMIT) -> Bisection:
    """Simulate both ends, then halve until the bracket is within the resolution.

    `failing(value)` runs one pulse and gives the value it simulated and whether it failed.
    Midpoints are rounded to the six digits with which ngspice's control language passes them.
    """
    if not (low < high and resolution > 0.0 and limit >= 1):
        raise ObolError(f"bisection needs low < high, a resolution above 0 and a step limit, got "
                        f"{low:g}, {high:g}, {resolution:g}, {limit}")
    tried = []

    def run(value: float) -> tuple[float, bool]:
        simulated, failed = failing(value)
        tried.append((simulated, bool(failed)))
        return simulated, bool(failed)

    # simulate both ends
    low, failed = run(low)
    if failed:
        return Bisection(LOW_FAILS, low, high, 0, tried)
    high, failed = run(high)
    if not failed:
        return Bisection(HIGH_PASSES, low, high, 0, tried)

    # halve the bracket
    steps = 0
    while not within(high - low, resolution):
        if steps >= limit:
            return Bisection(STEP_LIMIT_REACHED, low, high, steps, tried)
        middle, failed = run(round_value(0.5 * (low + high)))
        if not low < middle < high:
            raise ObolError(f"bisection between {low:.9g} and {high:.9g} ran {middle:.9g}, outside its bracket")
        if failed:
            high = middle
        else:
            low = middle
        steps += 1
    return Bisection(CONVERGED, low, high, steps, tried)


def within(width: float, resolution: float) -> bool:
    """Whether a bracket or span is narrow enough to end at the resolution."""
    return width <= resolution * (1.0 + RESOLUTION_MARGIN)


def same_digits(printed: float, value: float) -> bool:
    """Whether a value that ngspice passed on lies within one unit of our sixth digit.

    ngspice reads numbers with a parser of its own, so a midpoint whose seventh digit is a 5
    may round either way.
    """
    if value == 0.0:
        return printed == 0.0
    unit = 10.0 ** (math.floor(math.log10(abs(value))) - 5)
    return abs(printed - value) <= unit * (1.0 + 1e-6)


def replay(low: float, high: float, resolution: float, runs: list[tuple[float, bool]], where: str,
           limit: int = STEP_LIMIT) -> tuple[Bisection, int]:
    """The bisection that a list of recorded runs gives, and how many runs it took.

    Each run must be the value that the bisection asks for next, to the sixth digit, so a deck
    whose control flow differs from `bisect` fails here. The bisection goes on from the value
    that the run printed.
    """
    position = 0

    def recorded(value: float) -> tuple[float, bool]:
        nonlocal position
        if position >= len(runs):
            raise ObolError(f"{where}: the bisection asks for {value:.9g} after the last recorded run")
        printed, failed = runs[position]
        if not same_digits(printed, value):
            raise ObolError(f"{where}: run {position} simulated {printed:.9g}, but the bisection asks for {value:.9g}")
        position += 1
        return printed, failed

    return bisect(low, high, resolution, recorded, limit), position
