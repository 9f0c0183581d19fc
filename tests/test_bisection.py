"""Bisection tests"""

import pytest

from obol_noise.noise import bisection
from obol_noise.errors import ObolError


def edge_at(edge: float, seen: list | None = None):
    """A made-up pulse that fails from `edge` on."""
    def failing(value):
        if seen is not None:
            seen.append(value)
        return value, value >= edge
    return failing


def test_finds_the_edge_and_simulates_both_ends_first():
    print("edge at 37 ps between 10 ps and 2 ns")
    seen = []
    found = bisection.bisect(10e-12, 2e-9, bisection.DURATION_RESOLUTION, edge_at(37e-12, seen))
    assert found.converged and found.outcome == bisection.CONVERGED
    assert seen[:2] == [10e-12, 2e-9]
    assert found.low < 37e-12 <= found.high == found.critical
    assert found.high - found.low <= bisection.DURATION_RESOLUTION
    assert found.steps == len(seen) - 2 and found.tried == [(value, value >= 37e-12) for value in seen]


def test_midpoints_carry_six_digits():
    seen = []
    bisection.bisect(10e-12, 2e-9, bisection.DURATION_RESOLUTION, edge_at(37e-12, seen))
    assert all(value == float(f"{value:.6g}") for value in seen)
    assert seen[2] == 1.005e-9


@pytest.mark.parametrize("edge, outcome, text", [
    (5e-12, bisection.LOW_FAILS, "fails at 10 ps"),
    (3e-9, bisection.HIGH_PASSES, "none by 2000 ps"),
])
def test_a_bracket_of_one_outcome_is_named(edge, outcome, text):
    print(f"edge at {edge * 1e12:g} ps: {text}")
    found = bisection.bisect(10e-12, 2e-9, bisection.DURATION_RESOLUTION, edge_at(edge))
    assert found.outcome == outcome and not found.converged and found.critical is None
    assert found.describe() == text
    assert len(found.tried) == (1 if outcome == bisection.LOW_FAILS else 2)


def test_step_limit_just_reached_and_just_past():
    # 1990 ps halved 13 times is 0.243 ps, below the resolution, and 12 times 0.486 ps
    print("13 halvings needed")
    assert bisection.bisect(10e-12, 2e-9, bisection.DURATION_RESOLUTION, edge_at(37e-12), limit=13).converged
    found = bisection.bisect(10e-12, 2e-9, bisection.DURATION_RESOLUTION, edge_at(37e-12), limit=12)
    assert found.outcome == bisection.STEP_LIMIT_REACHED and found.steps == 12
    assert found.describe() == "no convergence within 40 steps"


def test_bad_brackets_and_runs_fail():
    with pytest.raises(ObolError, match="low < high"):
        bisection.bisect(2e-9, 10e-12, 1e-12, edge_at(37e-12))
    with pytest.raises(ObolError, match="outside its bracket"):
        bisection.bisect(10e-12, 2e-9, 1e-12, lambda value: (value if value in (10e-12, 2e-9) else 3e-9, value >= 2e-9))


@pytest.mark.parametrize("printed, value, agrees", [
    (4.10937e-11, 4.10938e-11, True),          # a seventh-digit tie rounded the other way
    (4.10936e-11, 4.10938e-11, False),         # two units off
    (1.00001e-9, 1.0e-9, True),
    (1.000021e-9, 1.0e-9, False),
    (0.0, 0.0, True),
])
def test_same_digits_allows_one_unit_of_the_sixth_digit(printed, value, agrees):
    assert bisection.same_digits(printed, value) == agrees
    assert bisection.same_digits(value, printed) == agrees


def test_replay_follows_the_recorded_runs():
    print("record a bisection, then replay it")
    found = bisection.bisect(10e-12, 2e-9, bisection.DURATION_RESOLUTION, edge_at(81.4e-12))
    runs = list(found.tried)
    again, used = bisection.replay(10e-12, 2e-9, bisection.DURATION_RESOLUTION, runs + [(1e-9, True)], "case")
    assert used == len(runs)
    assert (again.outcome, again.low, again.high, again.steps) == (found.outcome, found.low, found.high, found.steps)


def test_replay_goes_on_from_the_printed_value():
    # ngspice rounded the third run's seventh-digit tie down
    runs = [(10e-12, False), (2e-9, True), (1.00499e-9, True)]
    again, used = bisection.replay(10e-12, 2e-9, 1.2e-9, runs, "case")
    assert used == 3 and again.high == 1.00499e-9


def test_replay_fails_on_another_control_flow():
    print("a deck that halves the wrong way")
    runs = [(10e-12, False), (2e-9, True), (1.005e-9, False), (1.5025e-9, True), (1.8e-9, True)]
    with pytest.raises(ObolError, match="run 4 simulated 1.8e-09, but the bisection asks for 1.25"):
        bisection.replay(10e-12, 2e-9, 1e-12, runs, "case")
    with pytest.raises(ObolError, match="after the last recorded run"):
        bisection.replay(10e-12, 2e-9, 1e-12, runs[:3], "case")


def test_a_bracket_at_the_resolution_ends_in_both_roundings():
    # a2111oi_1 D1 rising at 100 ps: heights of six digits 0.25 mV apart, whose difference lies
    # a rounding either side of the resolution
    print("bracket widths at the resolution")
    width = 0.869398 - 0.869148
    assert bisection.within(width, bisection.HEIGHT_RESOLUTION)
    assert bisection.within(bisection.HEIGHT_RESOLUTION * (1 + 0.5e-6), bisection.HEIGHT_RESOLUTION)
    assert not bisection.within(bisection.HEIGHT_RESOLUTION * (1 + 2e-6), bisection.HEIGHT_RESOLUTION)
    assert not bisection.within(0.869399 - 0.869148, bisection.HEIGHT_RESOLUTION)
