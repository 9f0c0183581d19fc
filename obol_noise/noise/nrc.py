"""Noise rejection curves and psi"""

import math
from dataclasses import dataclass, field

from ..errors import ObolError
from . import bisection, solver, tables
from .bisection import (DURATION_RESOLUTION, HEIGHT_RESOLUTION, HIGH_PASSES, LONGEST, SHORTEST, Bisection, bisect,
                        round_value)
from .pulse import Pulse

# durations of the height points, longest first, as the curve bisects them
HEIGHT_DURATIONS = (LONGEST, 1e-9, 300e-12, 100e-12, SHORTEST)

# heights of the duration points, inside the span from the height at D_max to the top
HEIGHT_COUNT = 12

# loads of the curves; the bench and the reference runs of the report take the first
LOADS = (2e-15, 5e-15, 12e-15)

# low end of the first height bracket, as a share of VDD
# Every cell's input must pass a pulse of this height at D_max; a curve that fails there stops
# with an error rather than a made-up height.
FLOOR_SHARE = 0.1

HEIGHT, DURATION = "height", "duration"


@dataclass
class Curve:
    """One NRC: critical heights at the fixed durations and critical durations at its heights."""
    polarity: str
    vdd: float
    heights: dict[float, Bisection] = field(default_factory=dict)         # duration -> bisection on height
    durations: list[tuple[float, Bisection]] = field(default_factory=list)  # height -> bisection on duration

    def height_at(self, duration: float) -> float:
        """Critical height at a fixed duration: VDD where no height up to VDD fails."""
        return critical_height(self.heights[duration], self.vdd, f"{self.polarity} curve at {duration * 1e12:g} ps")

    @property
    def fails(self) -> bool:
        """Whether any pulse up to D_max fails."""
        return self.heights[LONGEST].converged

    def points(self) -> list[tuple[float, float]]:
        """Every point of the curve as (duration, height), sorted by duration."""
        found = [(duration, self.height_at(duration)) for duration in HEIGHT_DURATIONS]
        found += [(result.critical, height) for height, result in self.durations if result.converged]
        return sorted(found)

    @property
    def psi(self) -> float:
        return psi(self.points(), self.vdd)

    @property
    def runs(self) -> int:
        return (sum(len(result.tried) for result in self.heights.values())
                + sum(len(result.tried) for _, result in self.durations))


def critical_height(result: Bisection, vdd: float, where: str) -> float:
    if result.converged:
        return result.high
    if result.outcome == HIGH_PASSES:
        return vdd
    raise ObolError(f"{where}: the bisection on height found {result.describe(1e-3, 'mV')}")


def duration_heights(bottom: float, top: float) -> list[float]:
    """The twelve heights of the duration points, from the top down, evenly inside the span."""
    if not bottom < top:
        raise ObolError(f"the heights of the duration points need a span, got {bottom:g} to {top:g} V")
    step = (top - bottom) / (HEIGHT_COUNT + 1)
    return [round_value(top - index * step) for index in range(1, HEIGHT_COUNT + 1)]


def psi(points: list[tuple[float, float]], vdd: float) -> float:
    """Area between VDD and the curve from D_min to D_max in V ns, by the trapezoidal rule."""
    if len(points) < 2:
        raise ObolError(f"psi needs at least two points, got {len(points)}")
    if not all(math.isfinite(duration) for duration, _ in points):
        raise ObolError(f"psi needs finite durations, got {[duration for duration, _ in points]}")
    ordered = sorted(points)
    durations = [duration for duration, _ in ordered]
    if durations[0] != SHORTEST or durations[-1] != LONGEST:
        raise ObolError(f"psi runs from {SHORTEST * 1e12:g} ps to {LONGEST * 1e12:g} ps, but the points span "
                        f"{durations[0] * 1e12:g} to {durations[-1] * 1e12:g} ps")
    for duration, height in ordered:
        if not (math.isfinite(height) and 0.0 < height <= vdd):
            raise ObolError(f"critical height {height:g} V at {duration * 1e12:g} ps lies outside 0 to {vdd:g} V")
    area = 0.0
    for (first, first_height), (second, second_height) in zip(ordered, ordered[1:]):
        area += 0.5 * ((vdd - first_height) + (vdd - second_height)) * (second - first)
    return area * 1e9


def find_curve(polarity: str, vdd: float, fails_height, fails_duration) -> Curve:
    """The NRC that two pulse tests give, in the order that the reference deck runs it.

    `fails_height(duration, height)` and `fails_duration(height, duration)` each run one pulse and
    give the value it simulated and whether it failed.
    """
    curve = Curve(polarity, vdd)
    where = f"{polarity} curve"
    top = round_value(vdd)

    # bisect heights from D_max down, each from the last passing height
    low = round_value(FLOOR_SHARE * vdd)
    for duration in HEIGHT_DURATIONS:
        result = bisect(low, top, HEIGHT_RESOLUTION, lambda height: fails_height(duration, height))
        critical_height(result, vdd, f"{where} at {duration * 1e12:g} ps")
        if result.converged:
            low = result.low
        curve.heights[duration] = result
    if not curve.fails:
        return curve

    # bisect durations from the top height down, each from the last passing duration
    # A curve whose height at D_max lies within a resolution of its top has no span for them.
    bottom = curve.height_at(LONGEST)
    top = min(vdd, curve.height_at(SHORTEST))
    if not bisection.within(top - bottom, HEIGHT_RESOLUTION):
        curve.durations = durations_at(duration_heights(bottom, top), fails_duration, where)
    return curve


def durations_at(heights: list[float], fails_duration, where: str,
                 strict: bool = True) -> list[tuple[float, Bisection]]:
    """Critical durations at falling heights, each bracket starting at the last passing duration.

    Strict, a bracket whose ends give one outcome stops with an error. Otherwise it is kept, for
    heights that another curve chose.
    """
    found = []
    low = SHORTEST
    for height in heights:
        result = bisect(low, LONGEST, DURATION_RESOLUTION, lambda duration: fails_duration(height, duration))
        if result.outcome == bisection.STEP_LIMIT_REACHED or (strict and not result.converged):
            raise ObolError(f"{where} at {height:g} V: {result.describe()}")
        if result.converged:
            low = result.low
        found.append((height, result))
    return found


def unseen(height: float, vdd: float) -> bool:
    """Whether a height and the input level it gives both lie between the tables' gate lines.

    Within a height resolution of a line the bisection cannot tell the point from the line.
    """
    for level in (height, vdd - height):
        offset = abs(level / tables.FINE_STEP - round(level / tables.FINE_STEP)) * tables.FINE_STEP
        if offset <= HEIGHT_RESOLUTION:
            return False
    return True


class FlatTop:
    """Saved states along the flat top of one height, shared by every duration at that height."""

    def __init__(self, circuit, polarity: str, height: float, settle: float, count=None):
        self.circuit, self.polarity, self.height, self.settle, self.count = circuit, polarity, height, settle, count
        self.states: list = []               # paused states, by time
        self.failed_at: float | None = None  # failure time on the top, where one was seen

    def fails(self, duration: float) -> bool:
        pulse = Pulse(self.polarity, self.height, duration)
        top_end = pulse.corners()[2]
        if self.failed_at is not None and self.failed_at <= top_end:
            return True

        # run the top from the latest state before its end
        start = None
        for state in self.states:
            if state.time <= top_end:
                start = state
        if start is None or start.time < top_end:
            paused = solver.simulate(self.circuit, pulse, self.settle, stop_on_failure=True, start=start,
                                     until=top_end)
            self._count(paused)
            if paused.failed:
                self.failed_at = paused.failure_time
                return True
            start = paused.state
            self.states.append(start)
            self.states.sort(key=lambda state: state.time)

        # run the falling edge and the window
        outcome = solver.simulate(self.circuit, pulse, self.settle, stop_on_failure=True, start=start)
        self._count(outcome)
        return outcome.failed

    def _count(self, outcome) -> None:
        if self.count is not None:
            self.count(outcome)


def solver_curve(circuit, polarity: str, settle: float, count=None) -> Curve:
    """The NRC as the solver finds it, with the flat top shared by the durations of each height."""
    tops: dict[float, FlatTop] = {}

    def fails_height(duration: float, height: float) -> tuple[float, bool]:
        outcome = solver.simulate(circuit, Pulse(polarity, height, duration), settle, stop_on_failure=True)
        if count is not None:
            count(outcome)
        return height, outcome.failed

    def fails_duration(height: float, duration: float) -> tuple[float, bool]:
        top = tops.setdefault(height, FlatTop(circuit, polarity, height, settle, count))
        return duration, top.fails(duration)

    return find_curve(polarity, circuit.vdd, fails_height, fails_duration)


def solver_durations(circuit, polarity: str, settle: float, heights: list[float],
                     count=None) -> list[tuple[float, Bisection]]:
    """The solver's critical durations at given heights, bracketed as the curve brackets them."""
    def fails_duration(height: float, duration: float) -> tuple[float, bool]:
        top = tops.setdefault(height, FlatTop(circuit, polarity, height, settle, count))
        return duration, top.fails(duration)

    tops: dict[float, FlatTop] = {}
    return durations_at(heights, fails_duration, f"{polarity} durations", strict=False)
