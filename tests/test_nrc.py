"""Noise rejection curve tests"""

import math

import pytest

from obol_noise.noise import bisection, nrc, solver, tables
from obol_noise.noise.bisection import (DURATION_RESOLUTION, HEIGHT_RESOLUTION, HIGH_PASSES, LONGEST, SHORTEST,
                                  STEP_LIMIT, round_value)
from obol_noise.errors import ObolError
from obol_noise.noise.nrc import DURATION, HEIGHT, HEIGHT_DURATIONS
from obol_noise.noise.pulse import Pulse
from tests.test_solver import SETTLE, VDD, kit_circuit, kit_tables  # noqa: F401 (kit_tables is a fixture)

# supplies on and off the tables' gate grid
SUPPLIES = [VDD, 1.62]

# hyperbola spreads in V s and the usual critical height at 2 ns
SPREAD = 60e-12
SPREAD_BELOW_VDD = 6e-12
AT_LONGEST = 0.63

# heights of the direct-run comparisons, as solver-check bisects them
SOLVER_HEIGHTS = [VDD, 1.08]


class Hyperbola:
    """A made-up cell that fails when a pulse reaches H(D) = a + b / D, recording each pulse."""

    def __init__(self, at_longest: float, spread: float = SPREAD):
        self.at_longest, self.spread = at_longest, spread
        self.offset = at_longest - spread / LONGEST
        self.calls = []

    def height(self, duration: float) -> float:
        # give the height at 2 ns exactly, so a curve can sit on a bracket end
        return self.at_longest + self.spread * (1.0 / duration - 1.0 / LONGEST)

    def duration(self, height: float) -> float:
        return self.spread / (height - self.offset)

    def fails_height(self, duration: float, height: float) -> tuple[float, bool]:
        self.calls.append((HEIGHT, duration, height))
        return height, height >= self.height(duration)

    def fails_duration(self, height: float, duration: float) -> tuple[float, bool]:
        self.calls.append((DURATION, height, duration))
        return duration, height >= self.height(duration)

    def curve(self, vdd: float) -> nrc.Curve:
        return nrc.find_curve("rise", vdd, self.fails_height, self.fails_duration)


# psi

def test_psi_of_a_small_curve_by_hand():
    # Trapezoids between VDD 1.8 V and the curve, in V ns:
    #   10 ps to 100 ps  (0.0 + 0.6) / 2 x 0.09 = 0.027
    #   100 ps to 1 ns   (0.6 + 0.9) / 2 x 0.9  = 0.675
    #   1 ns to 2 ns     (0.9 + 1.0) / 2 x 1.0  = 0.95
    # psi is 1.652. Half or twice that, the area under the curve (1.93) and the curve without
    # its 100 ps point (1.3955) all lie far outside the tolerance.
    points = [(1e-9, 0.9), (10e-12, 1.8), (2e-9, 0.8), (100e-12, 1.2)]
    print(f"psi of {points} at {VDD} V")
    found = nrc.psi(points, VDD)
    print(f"psi {found:.6f} V ns against 1.652 by hand")
    assert found == pytest.approx(1.652, rel=1e-9, abs=0.0)


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_psi_of_a_hyperbolic_curve_against_its_closed_form(vdd):
    cell = Hyperbola(AT_LONGEST)
    print(f"find the NRC of H(D) = {cell.offset:g} V + {SPREAD:g} V s / D at VDD {vdd} V")
    curve = cell.curve(vdd)
    assert curve.fails and cell.height(SHORTEST) > vdd and len(curve.durations) == 12

    # integrate the hyperbola from the duration at which it crosses VDD
    crossing = SPREAD / (vdd - cell.offset)
    assert SHORTEST < crossing < HEIGHT_DURATIONS[-2]
    closed = ((vdd - cell.offset) * (LONGEST - crossing) - SPREAD * math.log(LONGEST / crossing)) * 1e9

    # bound the trapezoidal rule on the curve's own points
    # On each interval the exact curve is monotone, so the exact area and the trapezoid both lie
    # between the rectangles under its two ends and differ by at most half their difference, and
    # the bisections move each point by at most one resolution in height or in duration.
    exact = sorted([(duration, min(vdd, cell.height(duration))) for duration in HEIGHT_DURATIONS]
                   + [(cell.duration(height), height) for height, _ in curve.durations])
    trapezoid = 0.5 * sum((second - first) * abs(first_height - second_height)
                          for (first, first_height), (second, second_height) in zip(exact, exact[1:]))
    resolutions = HEIGHT_RESOLUTION * (LONGEST - SHORTEST) + DURATION_RESOLUTION * (vdd - AT_LONGEST)
    bound = (trapezoid + resolutions) * 1e9
    found = curve.psi
    print(f"psi {found:.6f} V ns from {len(curve.points())} points, closed form {closed:.6f} V ns, "
          f"difference {found - closed:+.6f}, bound {bound:.6f} ({bound / closed:.2%} of psi)")
    assert bound < 0.03 * closed
    assert abs(found - closed) <= bound


# curve finding

@pytest.mark.parametrize("vdd", SUPPLIES)
def test_brackets_start_from_the_floor_and_then_from_the_last_passing_value(vdd):
    cell = Hyperbola(AT_LONGEST)
    print(f"hyperbolic NRC at VDD {vdd} V")
    curve = cell.curve(vdd)
    top = round_value(vdd)

    # start the first height bracket at the floor
    first = curve.heights[LONGEST]
    floor = round_value(nrc.FLOOR_SHARE * vdd)
    print(f"first height bracket {first.tried[0][0]:g} to {first.tried[1][0]:g} V, floor {floor:g} V")
    assert first.tried[:2] == [(floor, False), (top, True)]

    # start each later height bracket at the last passing height
    low = floor
    for duration in HEIGHT_DURATIONS:
        result = curve.heights[duration]
        print(f"{duration * 1e12:g} ps: bracket from {result.tried[0][0]:g} V, {result.describe(1e-3, 'mV')}")
        assert result.tried[0] == (low, False) and result.tried[1][0] == top
        if result.converged:
            assert result.low < cell.height(duration) <= result.high
            low = result.low
    assert curve.heights[HEIGHT_DURATIONS[1]].tried[0][0] > floor

    # start each duration bracket at the last passing duration
    low = SHORTEST
    for height, result in curve.durations:
        print(f"{height:g} V: bracket from {result.tried[0][0] * 1e12:g} ps, {result.describe()}")
        assert result.tried[:2] == [(low, False), (LONGEST, True)]
        assert result.converged and result.low < cell.duration(height) <= result.high
        low = result.low
    assert curve.durations[1][1].tried[0][0] > SHORTEST

    # run the pulses in that order and no others
    expected = [(HEIGHT, duration, value) for duration in HEIGHT_DURATIONS for value, _ in curve.heights[duration].tried]
    expected += [(DURATION, height, value) for height, result in curve.durations for value, _ in result.tried]
    print(f"{len(cell.calls)} pulses, {curve.runs} counted by the curve")
    assert cell.calls == expected and curve.runs == len(expected)


@pytest.mark.parametrize("vdd", SUPPLIES)
@pytest.mark.parametrize("spread, above", [(SPREAD, True), (SPREAD_BELOW_VDD, False)])
def test_duration_points_reach_up_to_vdd_or_the_shortest_height(vdd, spread, above):
    cell = Hyperbola(AT_LONGEST, spread)
    print(f"H(10 ps) = {cell.height(SHORTEST):g} V at VDD {vdd} V")
    assert (cell.height(SHORTEST) > vdd) == above
    curve = cell.curve(vdd)
    shortest = curve.heights[SHORTEST]

    # take VDD as the top where no height at 10 ps fails
    if above:
        assert shortest.outcome == HIGH_PASSES and curve.height_at(SHORTEST) == vdd
        top = vdd
    else:
        assert shortest.converged and curve.height_at(SHORTEST) == shortest.high < vdd
        top = shortest.high
    heights = [height for height, _ in curve.durations]
    print(f"duration points from {heights[0]:g} to {heights[-1]:g} V, span top {top:g} V")
    assert heights == nrc.duration_heights(curve.height_at(LONGEST), top)
    assert heights[0] == round_value(top - (top - curve.height_at(LONGEST)) / 13)


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_a_curve_that_passes_at_2_ns_has_no_duration_points(vdd):
    # fail nowhere up to VDD
    cell = Hyperbola(vdd + 0.01)
    print(f"no failure up to {vdd} V at 2 ns")
    curve = cell.curve(vdd)
    print(f"psi {curve.psi}, {len(curve.durations)} duration points, {curve.runs} pulses")
    assert not curve.fails and curve.durations == [] and curve.psi == 0.0
    assert curve.points() == [(duration, vdd) for duration in sorted(HEIGHT_DURATIONS)]
    assert all(kind == HEIGHT for kind, _, _ in cell.calls) and len(cell.calls) == 2 * len(HEIGHT_DURATIONS)

    # fail just below VDD at 2 ns
    cell = Hyperbola(vdd - 0.01)
    print(f"failure from {vdd - 0.01:g} V at 2 ns")
    curve = cell.curve(vdd)
    print(f"psi {curve.psi:.6f}, {len(curve.durations)} duration points")
    assert curve.fails and len(curve.durations) == 12 and curve.psi > 0.0


@pytest.mark.parametrize("vdd", SUPPLIES)
def test_a_failing_floor_stops_the_curve(vdd):
    floor = round_value(nrc.FLOOR_SHARE * vdd)
    print(f"failure from the floor {floor:g} V at 2 ns")
    with pytest.raises(ObolError, match=rf"rise curve at 2000 ps: .* fails at {floor * 1e3:g} mV"):
        Hyperbola(floor).curve(vdd)

    # pass the floor by one resolution
    print(f"failure from {floor + HEIGHT_RESOLUTION:g} V at 2 ns")
    curve = Hyperbola(floor + HEIGHT_RESOLUTION).curve(vdd)
    assert curve.heights[LONGEST].tried[0] == (floor, False) and curve.heights[LONGEST].converged


@pytest.mark.parametrize("kind", [HEIGHT, DURATION])
@pytest.mark.parametrize("share, converges", [(1.1, True), (0.9, False)])
def test_a_bisection_past_the_step_limit_stops_the_curve(monkeypatch, kind, share, converges):
    # Drop the six-digit rounding of the midpoints, whose bracket stops halving after about
    # 20 steps, and set the resolution so that the first bracket needs 40 or 41 halvings.
    monkeypatch.setattr(bisection, "round_value", lambda value: value)
    if kind == HEIGHT:
        width = round_value(VDD) - round_value(nrc.FLOOR_SHARE * VDD)
        monkeypatch.setattr(nrc, "HEIGHT_RESOLUTION", share * width / 2 ** STEP_LIMIT)
        text = rf"rise curve at 2000 ps: the bisection on height found no convergence within {STEP_LIMIT} steps"
    else:
        width = LONGEST - SHORTEST
        monkeypatch.setattr(nrc, "DURATION_RESOLUTION", share * width / 2 ** STEP_LIMIT)
        text = rf"rise curve at [0-9.]+ V: no convergence within {STEP_LIMIT} steps"
    cell = Hyperbola(AT_LONGEST)
    print(f"{kind} resolution {share} x the bracket / 2^{STEP_LIMIT}")
    if not converges:
        with pytest.raises(ObolError, match=text):
            cell.curve(VDD)
        return
    curve = cell.curve(VDD)
    first = curve.heights[LONGEST] if kind == HEIGHT else curve.durations[0][1]
    print(f"first {kind} bisection: {first.steps} steps")
    assert first.converged and first.steps == STEP_LIMIT


@pytest.mark.parametrize("outcome", ["low fails", "high passes"])
def test_a_duration_bracket_of_one_outcome_stops_the_curve(outcome):
    # A duration bracket whose two ends agree must stop the curve, as a height bracket whose low
    # end fails does. The made-up cell turns non-monotone at the third duration point only.
    cell = Hyperbola(AT_LONGEST)
    seen = []

    def fails_duration(height, duration):
        if height not in seen:
            seen.append(height)
        if len(seen) == 3:
            return duration, outcome == "low fails"
        return cell.fails_duration(height, duration)

    print(f"third duration point: the {outcome}")
    with pytest.raises(ObolError, match=r"rise curve at [0-9.]+ V: "):
        nrc.find_curve("rise", VDD, cell.fails_height, fails_duration)


# duration heights

def test_duration_heights_lie_inside_the_span_from_the_top_down():
    print("heights between 0.5 and 1.8 V")
    assert nrc.duration_heights(0.5, 1.8) == [1.7, 1.6, 1.5, 1.4, 1.3, 1.2, 1.1, 1.0, 0.9, 0.8, 0.7, 0.6]

    # round an uneven step to six digits
    bottom, top = 0.630088, 1.62
    heights = nrc.duration_heights(bottom, top)
    step = (top - bottom) / 13
    print(f"heights between {bottom} and {top} V: {heights}")
    assert len(heights) == 12
    assert all(bottom < height < top for height in heights)
    assert all(first > second for first, second in zip(heights, heights[1:]))
    assert all(height == float(f"{height:.6g}") for height in heights)
    assert all(height == pytest.approx(top - index * step, rel=5e-6, abs=0.0)
               for index, height in enumerate(heights, 1))
    assert any(height != top - index * step for index, height in enumerate(heights, 1))


@pytest.mark.parametrize("bottom, top", [(1.0, 1.0), (1.2, 1.0)])
def test_duration_heights_need_a_span(bottom, top):
    print(f"heights between {bottom} and {top} V")
    with pytest.raises(ObolError, match="need a span"):
        nrc.duration_heights(bottom, top)


# psi inputs

def test_psi_takes_two_points_at_both_ends_up_to_vdd():
    print("two points from 10 ps at VDD to 2 ns")
    assert nrc.psi([(SHORTEST, VDD), (LONGEST, 0.6)], VDD) == pytest.approx(0.5 * 1.2 * 1.99, rel=1e-12)


@pytest.mark.parametrize("points, text", [
    ([(20e-12, 1.8), (2e-9, 0.6)], "psi runs from 10 ps to 2000 ps, but the points span 20 to 2000 ps"),
    ([(10e-12, 1.8), (1.9e-9, 0.6)], "psi runs from 10 ps to 2000 ps, but the points span 10 to 1900 ps"),
    ([(10e-12, 1.8001), (2e-9, 0.6)], "critical height 1.8001 V at 10 ps lies outside 0 to 1.8 V"),
    ([(10e-12, 1.8), (2e-9, 0.0)], "critical height 0 V at 2000 ps lies outside"),
    ([(10e-12, 1.8), (2e-9, math.nan)], "critical height nan V at 2000 ps lies outside"),
    ([(10e-12, 1.8)], "psi needs at least two points, got 1"),
    ([], "psi needs at least two points, got 0"),
])
def test_psi_refuses_garbled_points(points, text):
    print(f"psi of {points}")
    with pytest.raises(ObolError, match=text):
        nrc.psi(points, VDD)


def test_psi_refuses_a_duration_that_is_not_a_number():
    points = [(SHORTEST, VDD), (math.nan, 1.0), (LONGEST, 0.6)]
    print(f"psi of {points}")
    with pytest.raises(ObolError):
        print(f"psi {nrc.psi(points, VDD)}")


# heights between grid lines

@pytest.mark.parametrize("vdd, rising_line, falling_line", [(VDD, 0.6, 0.8), (1.62, 0.6, 0.62)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_unseen_heights_keep_a_resolution_from_every_gate_line(vdd, rising_line, falling_line, sign):
    for line, polarity in ((rising_line, "rise"), (falling_line, "fall")):
        level = line if polarity == "rise" else vdd - line
        print(f"VDD {vdd} V, {polarity} level {level:g} V on a gate line")
        assert abs(level / tables.FINE_STEP - round(level / tables.FINE_STEP)) < 1e-9
        assert not nrc.unseen(line, vdd)

        # move the height by just less and just more than a resolution
        inside = line + sign * 0.9 * HEIGHT_RESOLUTION
        outside = line + sign * 1.1 * HEIGHT_RESOLUTION
        print(f"heights {inside:.6f} and {outside:.6f} V")
        assert not nrc.unseen(inside, vdd)
        assert nrc.unseen(outside, vdd)


# shared flat tops

@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_flat_top_gives_the_outcomes_of_direct_runs(kit_tables, monkeypatch, polarity):
    circuit = kit_circuit("nand4_1", kit_tables, pin="D")
    simulate = solver.simulate

    def direct(height, duration):
        return duration, simulate(circuit, Pulse(polarity, height, duration), SETTLE, stop_on_failure=True).failed

    runs = []

    def counted(*arguments, **options):
        runs.append(arguments[1])
        return simulate(*arguments, **options)

    for height in SOLVER_HEIGHTS:
        # take the durations of a bisection of direct runs, in its order
        print(f"nand4_1 D {polarity} at {height:g} V: bisect with direct runs")
        result = bisection.bisect(SHORTEST, LONGEST, DURATION_RESOLUTION, lambda duration: direct(height, duration))
        print(f"{result.describe()} in {len(result.tried)} pulses")

        # run the same durations on one flat top
        monkeypatch.setattr(solver, "simulate", counted)
        top = nrc.FlatTop(circuit, polarity, height, SETTLE)
        skipped = 0
        for duration, failed in result.tried:
            before = len(runs)
            known = top.failed_at is not None and top.failed_at <= Pulse(polarity, height, duration).corners()[2]
            found = top.fails(duration)
            print(f"{duration * 1e12:g} ps: direct {'fails' if failed else 'passes'}, flat top "
                  f"{'fails' if found else 'passes'} after {len(runs) - before} runs")
            assert found == failed
            if known:
                assert found and len(runs) == before
                skipped += 1
            else:
                assert len(runs) > before
        monkeypatch.setattr(solver, "simulate", simulate)

        # fail the 2 ns pulse on its top, so the next duration needs no run
        assert result.tried[1] == (LONGEST, True) and skipped >= 1
        print(f"{skipped} durations failed on the top without a run")


@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_solver_durations_equal_direct_bisections(kit_tables, polarity):
    circuit = kit_circuit("nand4_1", kit_tables, pin="D")
    print(f"nand4_1 D {polarity}: durations at {SOLVER_HEIGHTS} V on shared flat tops")
    found = nrc.solver_durations(circuit, polarity, SETTLE, SOLVER_HEIGHTS)

    # bisect each height with runs from rest, from the last passing duration
    direct = []
    low = SHORTEST
    for height in SOLVER_HEIGHTS:
        def failing(duration):
            return duration, solver.simulate(circuit, Pulse(polarity, height, duration), SETTLE).failed
        result = bisection.bisect(low, LONGEST, DURATION_RESOLUTION, failing)
        if result.converged:
            low = result.low
        direct.append((height, result))
    for (height, shared), (_, own) in zip(found, direct):
        print(f"{height:g} V: flat tops {shared.describe()} in {len(shared.tried)} pulses, direct {own.describe()}")
    assert found == direct
    assert all(result.converged for _, result in found)


def test_flat_top_runs_count_each_step_once(kit_tables, monkeypatch):
    circuit = kit_circuit("nand4_1", kit_tables, pin="D")
    simulate = solver.simulate
    recorded, restarts = [], []

    def counted(*arguments, start=None, **options):
        # count the points that the kernel records after the run's start
        outcome = simulate(*arguments, start=start, **options)
        recorded.append(len(outcome.times) - (1 if start is None else int(start.counts[solver.RECORDED])))
        restarts.append(start is not None)
        return outcome

    monkeypatch.setattr(solver, "simulate", counted)
    outcomes = []
    print("nand4_1 D rise at 1.08 V: durations on one flat top")
    (_, found), = nrc.solver_durations(circuit, "rise", SETTLE, [1.08], outcomes.append)
    print(f"{found.describe()} in {len(outcomes)} runs, {sum(restarts)} from a saved state: "
          f"{sum(outcome.steps for outcome in outcomes)} steps counted, {sum(recorded)} points recorded")
    assert found.converged and len(recorded) == len(outcomes) and sum(restarts) > 0
    assert [outcome.steps for outcome in outcomes] == recorded
