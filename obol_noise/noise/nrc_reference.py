"""Noise rejection curves in ngspice"""

import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import ObolError
from ..model import Cell, TimingGroup
from ..runner import Job
from ..spice import compose_vector, render, spice_number
from . import bisection, nrc
from .pulse import POLARITIES, SHORTEST_TOP, failure_level
from .reference import (LEVEL_TOLERANCE, RUN_VALUES, STEP, Window, _check_circuit, _number, check_run, expect_window,
                        read_windows, stopping_fields)

DECK = "nrc.sp"

# run kinds as the deck prints them
HEIGHT_KIND, DURATION_KIND = 0, 1
KINDS = {HEIGHT_KIND: nrc.HEIGHT, DURATION_KIND: nrc.DURATION}

# values that each run and each bisection print, and the curve's own
CURVE_RUN_VALUES = ("kind", "height") + RUN_VALUES
BISECTION_VALUES = ("kind", "fixed", "low", "high", "steps", "outcome")
CURVE_VALUES = ("curve_steady", "curve_level")
DONE = "done_curve"

BISECTION_VALUE = re.compile(r"^(" + "|".join(BISECTION_VALUES) + r")_(\d+)$")

# bisections of a curve that fails at the longest duration
BISECTION_COUNT = len(nrc.HEIGHT_DURATIONS) + nrc.HEIGHT_COUNT


@dataclass(frozen=True)
class Run:
    """One pulse of the curve as the deck printed it."""
    kind: int
    height: float
    duration: float
    failed: bool
    fired: bool
    crossing: float | None
    end: float


def reference_job(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, polarity: str,
                  header: Path | None = None, netlist: Path | None = None, name: str | None = None,
                  clock: bool = False) -> Job:
    """One deck that measures the arc's delay and finds a group's whole NRC of one polarity in ngspice's
    control language.

    The settling window is the one that the deck's own delay gives. The deck bisects heights at the
    curve's fixed durations, then durations at twelve heights that it spaces from its own heights, in
    the order of `nrc.find_curve`. With `header` and `netlist` (sign-off's files), the deck pastes
    their text in place of the kit's models, temperature and cells. With `clock`, it keeps ngspice's
    CPU counters around the curve, after the delay.
    """
    _check_circuit(cell, group, load)
    if polarity not in POLARITIES:
        raise ObolError(f"pulse polarity must be rise or fall, got {polarity!r}")
    vdd = corner.vdd

    # take the models, cells, delay and window
    fields, files = stopping_fields(cell, group, corner, load, polarity,
                                    f"{cell.short} {group.pin} to {group.output} when {group.when or 'always'} "
                                    f"{polarity}", header, netlist, clock)

    rest = 0.0 if polarity == "rise" else vdd
    deck = render(
        DECK,
        **fields,
        durations=compose_vector("fixed_durations", nrc.HEIGHT_DURATIONS),
        rest=spice_number(rest),
        peak="height" if polarity == "rise" else f"{spice_number(vdd)} - height",
        shortest_top=spice_number(SHORTEST_TOP),
        height_floor=spice_number(bisection.round_value(nrc.FLOOR_SHARE * vdd)),
        height_top=spice_number(bisection.round_value(vdd)),
        height_resolution=spice_number(bisection.HEIGHT_RESOLUTION),
        shortest=spice_number(bisection.SHORTEST),
        longest=spice_number(bisection.LONGEST),
        duration_resolution=spice_number(bisection.DURATION_RESOLUTION),
        height_count=len(nrc.HEIGHT_DURATIONS),
        parts=nrc.HEIGHT_COUNT + 1,
        bisection_count=BISECTION_COUNT,
    )
    if name is None:
        name = f"{cell.short} {group.pin} {group.when or '-'} {polarity} curve at {load * 1e15:g} fF"
    return Job(name, deck, files, {DONE: 1.0}, stop_step=STEP)


def _runs(values: dict[str, list[float]], vdd: float, settle: float, job_name: str) -> list[Run]:
    """Every run as the deck printed it, each checked on its own."""
    lists = {name: values.get(f"run_{name}", []) for name in CURVE_RUN_VALUES}
    count = len(lists["kind"])
    if count == 0 or any(len(numbers) != count for numbers in lists.values()):
        raise ObolError(f"{job_name}: ngspice printed "
                        f"{', '.join(f'{len(numbers)} run_{name}' for name, numbers in lists.items())}; "
                        f"every run prints each once")
    runs = []
    for index in range(count):
        kind, height, duration, stop, end, failed, fired, crossing = (lists[name][index] for name in CURVE_RUN_VALUES)
        where = f"{job_name}, run {index} ({height:.6g} V, {duration * 1e12:.6g} ps)"
        if kind not in KINDS:
            raise ObolError(f"{where}: kind = {kind:g}, not {HEIGHT_KIND} (height) or {DURATION_KIND} (duration)")
        if not (0.0 < height <= vdd * (1.0 + 1e-9) and bisection.SHORTEST <= duration <= bisection.LONGEST):
            raise ObolError(f"{where}: the pulse lies outside heights of 0 to {vdd:g} V and durations of "
                            f"{bisection.SHORTEST * 1e12:g} to {bisection.LONGEST * 1e12:g} ps")
        check_run(where, duration, settle, stop, end, failed, fired, crossing)
        runs.append(Run(int(kind), height, duration, bool(failed), bool(fired), crossing if failed else None, end))
    return runs


def read_reference(values: dict[str, list[float]], cell: Cell, polarity: str, vdd: float, job_name: str,
                   settle: float | None = None) -> tuple[Window, nrc.Curve]:
    """The deck's delay and window, and the curve that it found, replayed run by run through
    `nrc.find_curve` and checked against every bisection end that it printed.

    Every run's stop must be the one that the deck's own delay gives, and with `settle` that window
    must be the one given.
    """
    if polarity not in POLARITIES:
        raise ObolError(f"{job_name}: pulse polarity must be rise or fall, got {polarity!r}")

    # recompute the window from the delay, then check the level
    where = f"{job_name} ({cell.short} {polarity} curve)"
    window, = read_windows(values, 1, where)
    expect_window(window, settle, where)
    steady, level = (_number(values, name, where) for name in CURVE_VALUES)
    if abs(level - failure_level(steady, vdd)) > LEVEL_TOLERANCE * vdd:
        raise ObolError(f"{where}: failure level {level:.6g} V differs from {failure_level(steady, vdd):.6g} V "
                        f"for a resting output of {steady:.6g} V")
    if _number(values, DONE, where) != 1.0:
        raise ObolError(f"{where}: {DONE} = {values[DONE][0]:g}, but the deck ends its curve with 1")
    runs = _runs(values, vdd, window.settle, where)

    # replay the curve from the runs
    position = 0

    def recorded(kind: int, height: float, duration: float) -> tuple[float, bool]:
        nonlocal position
        asked = f"a {KINDS[kind]} run of {height:.9g} V, {duration * 1e12:.9g} ps"
        if position >= len(runs):
            raise ObolError(f"the curve asks for {asked} after the last recorded run")
        run = runs[position]
        if not (run.kind == kind and bisection.same_digits(run.height, height)
                and bisection.same_digits(run.duration, duration)):
            raise ObolError(f"run {position} is a {KINDS[run.kind]} run of {run.height:.9g} V, "
                            f"{run.duration * 1e12:.9g} ps, but the curve asks for {asked}")
        position += 1
        return (run.height if kind == HEIGHT_KIND else run.duration), run.failed

    try:
        curve = nrc.find_curve(polarity, vdd, lambda duration, height: recorded(HEIGHT_KIND, height, duration),
                               lambda height, duration: recorded(DURATION_KIND, height, duration))
    except ObolError as error:
        raise ObolError(f"{where}: {error}") from None

    # check each printed bisection against the replay
    expected = ([(HEIGHT_KIND, duration, result) for duration, result in curve.heights.items()]
                + [(DURATION_KIND, height, result) for height, result in curve.durations])
    for number, (kind, fixed, result) in enumerate(expected):
        place = f"{where}, bisection {number} ({KINDS[kind]} at {fixed:.6g})"
        printed = dict(zip(BISECTION_VALUES, (_number(values, f"{name}_{number}", place) for name in BISECTION_VALUES)))
        replayed = {"kind": kind, "fixed": fixed, "low": result.low, "high": result.high, "steps": result.steps,
                    "outcome": result.outcome}
        for name in ("kind", "steps", "outcome"):
            if printed[name] != replayed[name]:
                raise ObolError(f"{place}: the deck printed {name} = {printed[name]:g}, but its runs give "
                                f"{replayed[name]:g}")
        if not bisection.same_digits(printed["fixed"], fixed):
            raise ObolError(f"{place}: the deck printed fixed = {printed['fixed']:.9g}, but the curve asks for "
                            f"{fixed:.9g}")
        for name in ("low", "high"):
            if abs(printed[name] - replayed[name]) > 1e-9 * abs(replayed[name]):
                raise ObolError(f"{place}: the deck ended at {name} = {printed[name]:.9g}, but its runs give "
                                f"{replayed[name]:.9g}")

    # reject runs and bisections past the replay
    if position != len(runs):
        raise ObolError(f"{where}: {len(runs) - position} runs are left after the last bisection")
    for name in values:
        match = BISECTION_VALUE.match(name)
        if match and int(match.group(2)) >= len(expected):
            raise ObolError(f"{where}: {name} is printed but the curve runs {len(expected)} bisections")
    return window, curve
