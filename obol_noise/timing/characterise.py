"""Delay, transition and capacitance characterisation"""

import math
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..errors import ObolError
from ..model import Cell, TimingGroup
from ..runner import Job, Usage, run, run_with_usage
from ..spice import (check_group, check_ports, compose_vector, deck_header, held_levels, held_sources, model_files,
                     one_value, render, rounded, spice_node, spice_number, value_series)


# first grid (ns, pF)
FIRST_TRANSITIONS = (0.01, 0.04, 0.15, 0.5, 1.5)
SMALLEST_LOAD = 0.0005
FIRST_LOAD_COUNT = 5

# refinement
AXIS_LIMIT = 17
CHUNK_POINTS = 250
BOUND_FRACTION = 0.025
BOUND_FLOOR = 0.001

# slew share of the full ramp
RAMP_SHARE = 0.6

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# deck timing in seconds
START = 10e-12
STEP_DIVISOR = 40
SETTLE_SCALE = 8
SETTLE_FLOOR = 0.3e-9

# Tie the step to a twentieth of the ramp as well, because a slow ramp into a small
# load gives an output edge far shorter than the load alone suggests.
RAMP_STEP_SHARE = 0.05

# settled output, share of VDD
SETTLE_FRACTION = 0.002

# longer windows for points whose output has not settled
# A deep stack's inner nodes add charge that the load alone does not predict:
# a2111oi_1 rising through four PMOS at 0.5 fF is still 13 mV short after 0.5 ns.
SETTLE_RETRIES = 2
SETTLE_EXTENSION = 4

# pin capacitance point
# Under a slow edge the receiver's output moves while its input is still ramping, and the
# gate-drain (Miller) charge that this draws before the input's 50% crossing delays the
# driver as much as any other charge; under a fast edge it comes after the crossing.
# The ramp is one of the first grid's transitions, the one that `obol-noise pin-window` scores best.
PIN_TRANSITION = 0.5
PIN_LOAD = 0.002
PIN_SETTLE = 1e-9

# share of the input swing, from the ramp's start, whose charge gives the pin capacitance
# The charge to the delay threshold is what the driver's delay sees. `obol-noise pin-window`
# holds this window and ramp against the others, over fast and slow driver edges.
PIN_WINDOW = 0.5

# maximum load search
SEARCH_LIMIT = 24
SEARCH_TOLERANCE = 1e-4
SEARCH_FIRST_LOAD = 0.01
SEARCH_WINDOW = 15


@dataclass(frozen=True)
class Thresholds:
    input_level: float      # share of VDD at the input's delay point
    output_level: float     # share of VDD at the output's delay point
    slew_lower: float       # share of VDD
    slew_upper: float       # share of VDD
    slew_derate: float
    max_transition: float   # ns, the header's default_max_transition

    def __post_init__(self):
        for name in ("input_level", "output_level", "slew_lower", "slew_upper"):
            if not 0.0 < getattr(self, name) < 1.0:
                raise ObolError(f"threshold {name}={getattr(self, name)} is not a share of VDD between 0 and 1")
        if self.slew_lower >= self.slew_upper:
            raise ObolError(f"slew thresholds are not increasing: {self.slew_lower} and {self.slew_upper}")
        if self.slew_derate <= 0.0 or self.max_transition <= 0.0:
            raise ObolError(f"slew_derate {self.slew_derate} and max transition {self.max_transition} must be positive")


@dataclass(frozen=True)
class Search:
    pin: str
    output: str
    transition: float    # ns
    input_edge: str      # rise or fall
    load: float          # pF at which the output transition reaches the limit
    reached: float       # ns, the output transition at that load
    iterations: int


@dataclass(frozen=True)
class MidpointError:
    table: str
    kind: str            # transition, load or centre
    transition: float
    load: float
    value: float         # simulated, ns
    interpolated: float  # bilinear from the grid, ns

    @property
    def error(self) -> float:
        return abs(self.value - self.interpolated)

    @property
    def bound(self) -> float:
        return max(BOUND_FRACTION * abs(self.value), BOUND_FLOOR)

    @property
    def ratio(self) -> float:
        return self.error / self.bound

    def describe(self) -> str:
        return (f"{self.table} at {self.transition:g} ns, {self.load:g} pF ({self.kind} midpoint): "
                f"{self.value:.6g} ns against {self.interpolated:.6g} ns interpolated, "
                f"{self.ratio:.2f} of the bound")


@dataclass(frozen=True)
class Assessment:
    errors: tuple[MidpointError, ...]   # worst first
    add_transitions: tuple[float, ...]
    add_loads: tuple[float, ...]

    @property
    def worst(self) -> MidpointError:
        return self.errors[0]

    @property
    def misses(self) -> list[MidpointError]:
        return [error for error in self.errors if error.ratio > 1.0]


@dataclass
class GroupTiming:
    group: TimingGroup
    transitions: list[float]
    loads: list[float]
    cell_rise: list[list[float]]
    rise_transition: list[list[float]]
    cell_fall: list[list[float]]
    fall_transition: list[list[float]]
    worst: MidpointError
    misses: list[MidpointError]
    transients: int = 0     # ngspice analyses of the group's load search and grid
    cpu: float = 0.0        # s of ngspice CPU time for them
    jobs: int = 0           # ngspice jobs behind them
    cached: int = 0         # of those, served from the cache

    @property
    def pending(self) -> bool:
        return bool(self.misses)


@dataclass
class CellTiming:
    cell: str
    max_capacitance: dict[str, float]
    rise_capacitance: dict[str, float]
    fall_capacitance: dict[str, float]
    groups: list[GroupTiming]
    searches: list[Search]
    pin_transients: int = 0     # ngspice analyses of the pin capacitance deck
    pin_cpu: float = 0.0
    pin_cached: bool = False


def bilinear(x_axis, y_axis, table, x: float, y: float) -> float:
    """Interpolate table[i][j] over x_axis[i] and y_axis[j]."""
    x_axis = [float(value) for value in x_axis]
    y_axis = [float(value) for value in y_axis]
    for name, axis in (("x", x_axis), ("y", y_axis)):
        if len(axis) < 2:
            raise ObolError(f"{name} axis holds {len(axis)} points; interpolation needs two")
        if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
            raise ObolError(f"{name} axis is not strictly increasing: {axis}")
    if len(table) != len(x_axis) or any(len(row) != len(y_axis) for row in table):
        raise ObolError(f"table shape {[len(row) for row in table]} does not match axes of "
                        f"{len(x_axis)} by {len(y_axis)} points")

    def interval(axis, value, name):
        if not axis[0] <= value <= axis[-1]:
            raise ObolError(f"{name}={value} lies outside the table's {name} axis {axis[0]} to {axis[-1]}")
        index = 0
        while index < len(axis) - 2 and value > axis[index + 1]:
            index += 1
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, x_share = interval(x_axis, x, "x")
    column, y_share = interval(y_axis, y, "y")
    low = table[row][column] + (table[row][column + 1] - table[row][column]) * y_share
    high = table[row + 1][column] + (table[row + 1][column + 1] - table[row + 1][column]) * y_share
    return low + (high - low) * x_share


def transition_midpoint(low: float, high: float) -> float:
    return rounded((low + high) / 2)


def load_midpoint(low: float, high: float) -> float:
    return rounded((low + high) / 2)


def first_loads(max_capacitance: float) -> list[float]:
    """Loads from the smallest to the maximum, evenly on a log scale."""
    if not max_capacitance > SMALLEST_LOAD * 1.5:
        raise ObolError(f"max_capacitance {max_capacitance} pF is too close to the smallest load "
                        f"{SMALLEST_LOAD} pF for a grid")
    ratio = (max_capacitance / SMALLEST_LOAD) ** (1 / (FIRST_LOAD_COUNT - 1))
    loads = [rounded(SMALLEST_LOAD * ratio ** index) for index in range(FIRST_LOAD_COUNT - 1)]
    return loads + [rounded(max_capacitance)]


def midpoints(transitions, loads) -> list[tuple[str, float, float]]:
    """Each interval's midpoint along transitions, along loads, and at the cell centres."""
    points = []
    for low, high in zip(transitions, transitions[1:]):
        for load in loads:
            points.append(("transition", transition_midpoint(low, high), load))
    for transition in transitions:
        for low, high in zip(loads, loads[1:]):
            points.append(("load", transition, load_midpoint(low, high)))
    for low, high in zip(transitions, transitions[1:]):
        for load_low, load_high in zip(loads, loads[1:]):
            points.append(("centre", transition_midpoint(low, high), load_midpoint(load_low, load_high)))
    return points


def grid_points(transitions, loads) -> list[tuple[float, float]]:
    return [(transition, load) for transition in transitions for load in loads]


def assess(transitions, loads, values: dict[tuple[float, float], dict[str, float]]) -> Assessment:
    """Compare every midpoint with bilinear interpolation of the grid and choose points to add."""
    for point in grid_points(transitions, loads) + [point[1:] for point in midpoints(transitions, loads)]:
        if point not in values:
            raise ObolError(f"no simulated value at {point[0]:g} ns, {point[1]:g} pF")
    tables = {name: [[values[(transition, load)][name] for load in loads] for transition in transitions]
              for name in TABLES}

    # measure every midpoint of every table
    errors = []
    for kind, transition, load in midpoints(transitions, loads):
        for name in TABLES:
            interpolated = bilinear(transitions, loads, tables[name], transition, load)
            errors.append(MidpointError(name, kind, transition, load, values[(transition, load)][name], interpolated))
    errors.sort(key=lambda error: -error.ratio)

    # split missing intervals
    # The worst go first, while their axis has room.
    wanted_transitions: dict[float, None] = {}
    wanted_loads: dict[float, None] = {}
    for error in errors:
        if error.ratio <= 1.0:
            break
        if error.kind in ("transition", "centre") and error.transition not in transitions:
            wanted_transitions.setdefault(error.transition)
        if error.kind in ("load", "centre") and error.load not in loads:
            wanted_loads.setdefault(error.load)
    add_transitions = tuple(sorted(list(wanted_transitions)[:max(0, AXIS_LIMIT - len(transitions))]))
    add_loads = tuple(sorted(list(wanted_loads)[:max(0, AXIS_LIMIT - len(loads))]))
    return Assessment(tuple(errors), add_transitions, add_loads)


def refinement_finished(transitions, loads, assessment: Assessment) -> bool:
    """Every midpoint passes, or no missing interval lies on an axis with room left."""
    return not assessment.misses or not (assessment.add_transitions or assessment.add_loads)


def least_capacitance(searches: list[Search]) -> dict[str, Search]:
    """The search with the least load for each output."""
    least: dict[str, Search] = {}
    for search in searches:
        if search.output not in least or search.load < least[search.output].load:
            least[search.output] = search
    return least


def _check_cell(cell: Cell, groups: list[TimingGroup]):
    """Reject ports, pins and side states that the decks cannot drive."""
    check_ports(cell)
    if not groups:
        raise ObolError(f"{cell.name}: no timing groups to characterise")
    for group in groups:
        check_group(cell, group)
    for pin in cell.inputs:
        if not any(group.pin == pin for group in groups):
            raise ObolError(f"{cell.name}: input {pin} has no timing group")
    for output in cell.outputs:
        if not any(group.output == output for group in groups):
            raise ObolError(f"{cell.name}: output {output} has no timing group")


def _edges(group: TimingGroup) -> tuple[str, str]:
    """Output edges after a rising and after a falling input."""
    return ("fall", "rise") if group.sense == "negative_unate" else ("rise", "fall")


def _slew_levels(edge: str, vdd: float, thresholds: Thresholds) -> tuple[str, str]:
    lower, upper = spice_number(thresholds.slew_lower * vdd), spice_number(thresholds.slew_upper * vdd)
    return (lower, upper) if edge == "rise" else (upper, lower)


def check_settled(value: float, rail: float, vdd: float, what: str):
    """Fail when an output is not at its rail where an edge starts or the window ends."""
    if abs(value - rail) > SETTLE_FRACTION * vdd:
        raise ObolError(f"{what}: output at {value:.6g} V is {abs(value - rail) * 1e3:.3g} mV from the "
                        f"{rail:g} V rail, more than {SETTLE_FRACTION * vdd * 1e3:.3g} mV; the window is too short")


# maximum load

def search_job(cell: Cell, group: TimingGroup, corner: kit.Corner, thresholds: Thresholds) -> tuple[Job, list[tuple[float, str]]]:
    """One deck that searches the load for the smallest and largest transitions and both input edges."""
    vdd = corner.vdd
    searches = [(transition, edge) for transition in (FIRST_TRANSITIONS[0], FIRST_TRANSITIONS[-1])
                for edge in ("rise", "fall")]
    ramps = [rounded(transition * 1e-9 / RAMP_SHARE) for transition, _ in searches]
    target = thresholds.max_transition * 1e-9 / thresholds.slew_derate
    stop = rounded(START + max(ramps) + SEARCH_WINDOW * target)
    step = rounded(target / STEP_DIVISOR)
    after_rise, after_fall = _edges(group)
    rise_from, rise_to = _slew_levels(after_rise, vdd, thresholds)
    fall_from, fall_to = _slew_levels(after_fall, vdd, thresholds)
    source = f"vin_{group.pin.lower()}"
    output = spice_node(cell, group.output)
    vectors = [
        compose_vector("ramps", ramps),
        compose_vector("lows", [0.0 if edge == "rise" else vdd for _, edge in searches]),
        compose_vector("highs", [vdd if edge == "rise" else 0.0 for _, edge in searches]),
    ]
    deck = render(
        "maxcap.sp",
        **deck_header(cell, corner, f"{cell.short} {group.pin} to {group.output} when {group.when or 'always'}"),
        sources=held_sources(cell, held_levels(group, vdd)),
        output=output,
        vectors="\n".join(vectors),
        count=len(searches),
        first_load=spice_number(SEARCH_FIRST_LOAD * 1e-12),
        limit=SEARCH_LIMIT,
        source=source,
        start=spice_number(START),
        saves=f"v({spice_node(cell, group.pin)}) v({output})",
        step=spice_number(step),
        stop=spice_number(stop),
        in_rise_from=rise_from, in_rise_to=rise_to, in_rise_edge=after_rise,
        in_fall_from=fall_from, in_fall_to=fall_to, in_fall_edge=after_fall,
        target=spice_number(target),
        tolerance=spice_number(SEARCH_TOLERANCE * target),
    )
    checks = {f"done_search_{index}": stop for index in range(len(searches))}
    name = f"{cell.short} {group.pin} {group.when or '-'} max load"
    return Job(name, deck, model_files(), checks), searches


def read_searches(group: TimingGroup, searches, values, thresholds: Thresholds, job: str) -> list[Search]:
    found = []
    for index, (transition, edge) in enumerate(searches):
        where = f"{job}, {transition:g} ns input {edge}"
        if one_value(values, f"found_{index}", job) != 1.0:
            raise ObolError(f"{where}: no load gives {thresholds.max_transition:g} ns within {SEARCH_LIMIT} steps")
        iterations = int(one_value(values, f"iterations_{index}", job))
        ends = values.get(f"done_search_{index}", [])
        if len(ends) != iterations:
            raise ObolError(f"{where}: {iterations} steps but {len(ends)} analysis ends")
        load = one_value(values, f"load_{index}", job) * 1e12
        if not load > 0.0:
            raise ObolError(f"{where}: search ended at a load of {load} pF")
        reached = one_value(values, f"slew_{index}", job) * 1e9 * thresholds.slew_derate
        found.append(Search(group.pin, group.output, transition, edge, load, reached, iterations))
    return found


# pin capacitance

def pin_job(cell: Cell, groups: list[TimingGroup], corner: kit.Corner) -> tuple[Job, dict[str, TimingGroup]]:
    """One deck that moves each input in turn with the others at its first group's side state, each edge from DC."""
    vdd = corner.vdd
    first = {pin: next(group for group in groups if group.pin == pin) for pin in cell.inputs}
    ramp = rounded(PIN_TRANSITION * 1e-9 / RAMP_SHARE)
    stop = rounded(START + ramp + PIN_SETTLE)
    step = rounded(ramp / STEP_DIVISOR)
    window_end = rounded(START + PIN_WINDOW * ramp)

    # list each source's levels over the runs
    vectors, levels, alters = [], [], {"rise": [], "fall": []}
    for source_pin in cell.inputs:
        name = source_pin.lower()
        lows = [0.0 if pin == source_pin else held_levels(first[pin], vdd)[source_pin] for pin in cell.inputs]
        highs = [vdd if pin == source_pin else low for pin, low in zip(cell.inputs, lows)]
        vectors += [compose_vector(f"lows_{name}", lows), compose_vector(f"highs_{name}", highs)]
        levels += [f"  let low_{name} = lows_{name}[pin]", f"  let high_{name} = highs_{name}[pin]"]
        for edge, (begin, end) in (("rise", ("low", "high")), ("fall", ("high", "low"))):
            alters[edge].append(f"  alter @vin_{name}[pulse] = [ $&{begin}_{name} $&{end}_{name} {spice_number(START)} "
                                f"{spice_number(ramp)} {spice_number(ramp)} {spice_number(stop)} 1 ]")

    # measure every source and output
    # The reader takes the moving pin's values.
    measures, prints = {"rise": [], "fall": []}, {"rise": [], "fall": []}
    for edge in ("rise", "fall"):
        for pin in cell.inputs:
            name = pin.lower()
            measures[edge].append(f"  meas tran charge_{edge}_{name} integ i(vin_{name}) "
                                  f"from={spice_number(START)} to={spice_number(window_end)}")
            prints[edge].append(f"  print charge_{edge}_{name}")
        for output in cell.outputs:
            node, name = spice_node(cell, output), output.lower()
            measures[edge] += [f"  let settle_{edge}_start_{name} = v({node})[0]",
                               f"  let settle_{edge}_end_{name} = v({node})[length(time) - 1]"]
            prints[edge] += [f"  print settle_{edge}_start_{name}", f"  print settle_{edge}_end_{name}"]
    saves = [f"vin_{pin.lower()}#branch" for pin in cell.inputs] + [f"v({spice_node(cell, output)})" for output in cell.outputs]
    deck = render(
        "pincap.sp",
        **deck_header(cell, corner, f"{cell.short}"),
        sources=held_sources(cell, {pin: 0.0 for pin in cell.inputs}),
        loads="\n".join(f"cload_{output.lower()} {spice_node(cell, output)} 0 {spice_number(PIN_LOAD * 1e-12)}" for output in cell.outputs),
        vectors="\n".join(vectors),
        count=len(cell.inputs),
        levels="\n".join(levels),
        rise_alters="\n".join(alters["rise"]),
        fall_alters="\n".join(alters["fall"]),
        saves=" ".join(saves),
        step=spice_number(step),
        stop=spice_number(stop),
        rise_measures="\n".join(measures["rise"]),
        fall_measures="\n".join(measures["fall"]),
        rise_prints="\n".join(prints["rise"]),
        fall_prints="\n".join(prints["fall"]),
    )
    checks = {f"done_{edge}_{index}": stop for index in range(len(cell.inputs)) for edge in ("rise", "fall")}
    return Job(f"{cell.short} pin capacitance", deck, model_files(), checks), first


def read_pins(cell: Cell, first: dict[str, TimingGroup], values, vdd: float, job: str) -> tuple[dict[str, float], dict[str, float]]:
    """Rise and fall capacitance of each input in pF, from the charge over the first PIN_WINDOW of its swing."""
    count = len(cell.inputs)
    rise, fall = {}, {}
    for index, pin in enumerate(cell.inputs):
        name = pin.lower()
        group = first[pin]
        output = group.output.lower()

        # check the output settled
        # Each edge runs alone, so the output must start and end at a rail in both runs.
        after_rise = vdd if _edges(group)[0] == "rise" else 0.0
        where = f"{job}, pin {pin}"
        for edge, start_rail in (("rise", vdd - after_rise), ("fall", after_rise)):
            text = "rising" if edge == "rise" else "falling"
            check_settled(value_series(values, f"settle_{edge}_start_{output}", count, job)[index], start_rail, vdd,
                          f"{where} before the {text} edge")
            check_settled(value_series(values, f"settle_{edge}_end_{output}", count, job)[index], vdd - start_rail, vdd,
                          f"{where} after the {text} edge")

        # convert charge to pF
        swing = PIN_WINDOW * vdd
        rise[pin] = -value_series(values, f"charge_rise_{name}", count, job)[index] / swing * 1e12
        fall[pin] = value_series(values, f"charge_fall_{name}", count, job)[index] / swing * 1e12
        for edge, value in (("rising", rise[pin]), ("falling", fall[pin])):
            if not (math.isfinite(value) and value > 0.0):
                raise ObolError(f"{where}: {edge} edge drew a charge giving {value:.6g} pF, not a positive capacitance")
    return rise, fall


# grid points

@dataclass(frozen=True)
class PointWindow:
    ramp: float     # s, full swing
    width: float    # s, held after the edge, past the stop
    stop: float     # s, end of each edge's transient
    step: float     # s, maximum step


def point_window(transition: float, load: float, max_capacitance: float, thresholds: Thresholds,
                 extension: int = 1) -> PointWindow:
    """Ramp, window and step of one grid point, scaled by the output transition expected at its load."""
    if extension < 1:
        raise ObolError(f"window extension {extension} is less than 1")
    ramp = rounded(transition * 1e-9 / RAMP_SHARE)
    expected = thresholds.max_transition * 1e-9 * load / max_capacitance
    settle = extension * (SETTLE_SCALE * expected + SETTLE_FLOOR)
    stop = rounded(START + ramp + settle)
    step = rounded(max(RAMP_STEP_SHARE * ramp, expected) / STEP_DIVISOR)
    return PointWindow(ramp, stop, stop, step)


def arc_job(cell: Cell, group: TimingGroup, corner: kit.Corner, thresholds: Thresholds,
            points: list[tuple[float, float]], max_capacitance: float, label: str = "", extension: int = 1) -> Job:
    """One deck that runs every given point of a group, each input edge in a transient of its own."""
    vdd = corner.vdd
    windows = [point_window(transition, load, max_capacitance, thresholds, extension) for transition, load in points]
    after_rise, after_fall = _edges(group)
    first_from, first_to = _slew_levels(after_rise, vdd, thresholds)
    second_from, second_to = _slew_levels(after_fall, vdd, thresholds)
    vectors = [
        compose_vector("ramps", [window.ramp for window in windows]),
        compose_vector("widths", [window.width for window in windows]),
        compose_vector("steps", [window.step for window in windows]),
        compose_vector("stops", [window.stop for window in windows]),
        compose_vector("loads", [rounded(load * 1e-12) for _, load in points]),
    ]
    output = spice_node(cell, group.output)
    deck = render(
        "arc.sp",
        **deck_header(cell, corner, f"{cell.short} {group.pin} to {group.output} when {group.when or 'always'}"),
        sources=held_sources(cell, held_levels(group, vdd)),
        output=output,
        input=spice_node(cell, group.pin),
        vectors="\n".join(vectors),
        count=len(points),
        source=f"vin_{group.pin.lower()}",
        start=spice_number(START),
        saves=f"v({spice_node(cell, group.pin)}) v({output})",
        input_level=spice_number(thresholds.input_level * vdd),
        output_level=spice_number(thresholds.output_level * vdd),
        first_edge=after_rise, first_from=first_from, first_to=first_to,
        second_edge=after_fall, second_from=second_from, second_to=second_to,
    )
    checks = {f"done_{edge}_{index}": window.stop for index, window in enumerate(windows) for edge in ("rise", "fall")}
    name = f"{cell.short} {group.pin} {group.when or '-'} {label}{len(points)} points".replace("  ", " ")
    return Job(name, deck, model_files(), checks)


def read_points(group: TimingGroup, points, values, corner: kit.Corner, thresholds: Thresholds, job: str,
                unsettled: list | None = None) -> dict[tuple[float, float], dict[str, float]]:
    """Liberty tables' values at each point, in ns.

    A point whose output has not settled fails, or, when `unsettled` is a list,
    is left out and added to it with the reason.
    """
    vdd = corner.vdd
    count = len(points)
    after_rise, _ = _edges(group)
    start_rail = vdd if after_rise == "fall" else 0.0
    series = {name: value_series(values, name, count, job) for name in
              ("delay_in_rise", "slew_in_rise", "delay_in_fall", "slew_in_fall", "settle_first", "settle_rise_end",
               "settle_second", "settle_end")}
    found = {}
    for index, (transition, load) in enumerate(points):
        where = f"{job} at {transition:g} ns, {load:g} pF"
        try:
            check_settled(series["settle_first"][index], start_rail, vdd, f"{where} before the rising input")
            check_settled(series["settle_rise_end"][index], vdd - start_rail, vdd, f"{where} after the rising input")
            check_settled(series["settle_second"][index], vdd - start_rail, vdd, f"{where} before the falling input")
            check_settled(series["settle_end"][index], start_rail, vdd, f"{where} after the falling input")
        except ObolError as error:
            if unsettled is None:
                raise
            unsettled.append(((transition, load), str(error)))
            continue

        # map input edges to the output's tables
        rising = (series["delay_in_rise"][index] * 1e9, series["slew_in_rise"][index] * 1e9 * thresholds.slew_derate)
        falling = (series["delay_in_fall"][index] * 1e9, series["slew_in_fall"][index] * 1e9 * thresholds.slew_derate)
        output_fall, output_rise = (rising, falling) if after_rise == "fall" else (falling, rising)
        found[(transition, load)] = {
            "cell_rise": output_rise[0], "rise_transition": output_rise[1],
            "cell_fall": output_fall[0], "fall_transition": output_fall[1],
        }
        for name, value in found[(transition, load)].items():
            if name.endswith("transition") and not value > 0.0:
                raise ObolError(f"{where}: {name} {value:.6g} ns is not positive")
    return found


def simulate_points(cell: Cell, group: TimingGroup, corner: kit.Corner, thresholds: Thresholds,
                    points: list[tuple[float, float]], max_capacitance: float,
                    build: Path, workers: int | None, log=print) -> dict[tuple[float, float], dict[str, float]]:
    check_ports(cell)
    check_group(cell, group)
    job = arc_job(cell, group, corner, thresholds, points, max_capacitance)
    values = run([job], build, workers, log)[0]
    return read_points(group, points, values, corner, thresholds, job.name)


def _search_jobs(cell: Cell, groups: list[TimingGroup], corner: kit.Corner, thresholds: Thresholds):
    jobs, plans = [], []
    for group in groups:
        job, searches = search_job(cell, group, corner, thresholds)
        jobs.append(job)
        plans.append((group, searches))
    return jobs, plans


def _read_search_jobs(jobs, plans, results, thresholds: Thresholds) -> list[Search]:
    found = []
    for job, (group, searches), values in zip(jobs, plans, results):
        found += read_searches(group, searches, values, thresholds, job.name)
    return found


def search_loads(cell: Cell, groups: list[TimingGroup], corner: kit.Corner, thresholds: Thresholds,
                 build: Path, workers: int | None, log=print) -> list[Search]:
    """Every group's load searches, run in parallel."""
    check_ports(cell)
    for group in groups:
        check_group(cell, group)
    jobs, plans = _search_jobs(cell, groups, corner, thresholds)
    return _read_search_jobs(jobs, plans, run(jobs, build, workers, log), thresholds)


# whole cell

def _chunks(points: list) -> list[list]:
    """Points split into nearly equal jobs of at most CHUNK_POINTS."""
    count = max(1, math.ceil(len(points) / CHUNK_POINTS))
    return [points[index::count] for index in range(count)]


class _Grid:
    def __init__(self, cell: Cell, group: TimingGroup, max_capacitance: float, transitions, loads, fixed: bool):
        self.cell = cell
        self.group = group
        self.max_capacitance = max_capacitance
        self.transitions = [rounded(value) for value in transitions]
        self.loads = [rounded(value) for value in loads]
        self.fixed = fixed
        self.values: dict[tuple[float, float], dict[str, float]] = {}
        self.assessment: Assessment | None = None
        self.finished = False
        self.transients = 0
        self.cpu = 0.0
        self.jobs = 0
        self.cached = 0

    def charge(self, usage: Usage):
        self.transients += usage.transients
        self.cpu += usage.cpu
        self.jobs += 1
        self.cached += usage.cached

    def missing(self) -> list[tuple[float, float]]:
        wanted = grid_points(self.transitions, self.loads) + [point[1:] for point in midpoints(self.transitions, self.loads)]
        return [point for point in dict.fromkeys(wanted) if point not in self.values]

    def result(self) -> GroupTiming:
        tables = {name: [[self.values[(transition, load)][name] for load in self.loads] for transition in self.transitions]
                  for name in TABLES}
        return GroupTiming(self.group, list(self.transitions), list(self.loads), worst=self.assessment.worst,
                           misses=self.assessment.misses, transients=self.transients, cpu=self.cpu, jobs=self.jobs,
                           cached=self.cached, **tables)


def _run_points(tasks: list[tuple[_Grid, list[tuple[float, float]]]], corner: kit.Corner, thresholds: Thresholds,
                label: str, build: Path, workers: int | None, log):
    """Simulate each grid's points, and run again with a longer window those whose output has not settled."""
    for attempt in range(SETTLE_RETRIES + 1):
        extension = SETTLE_EXTENSION ** attempt
        jobs, owners = [], []
        for grid, points in tasks:
            for part, chunk in enumerate(_chunks(points)):
                name = f"{label} part {part + 1} " + (f"window x{extension} " if extension > 1 else "")
                jobs.append(arc_job(grid.cell, grid.group, corner, thresholds, chunk, grid.max_capacitance, name,
                                    extension))
                owners.append((grid, chunk))

        # run the largest jobs first
        # Large jobs start first so that no core idles at the end of a round.
        order = sorted(range(len(jobs)), key=lambda index: -len(owners[index][1]))
        results = run_with_usage([jobs[index] for index in order], build, workers, log)
        again: dict[int, tuple[_Grid, list]] = {}
        for index, (values, usage) in zip(order, results):
            grid, chunk = owners[index]
            grid.charge(usage)
            unsettled: list = []
            grid.values.update(read_points(grid.group, chunk, values, corner, thresholds, jobs[index].name, unsettled))
            for point, reason in unsettled:
                if attempt == SETTLE_RETRIES:
                    raise ObolError(f"{reason}, after {SETTLE_RETRIES} longer windows")
                log(f"{grid.cell.short} {grid.group.pin} {grid.group.when or '-'}: not settled, "
                    f"running again with a window x{SETTLE_EXTENSION ** (attempt + 1)}: {reason}")
                again.setdefault(id(grid), (grid, []))[1].append(point)
        if not again:
            return
        tasks = list(again.values())


def characterise_cell(cell: Cell, groups: list[TimingGroup], corner: kit.Corner, thresholds: Thresholds,
                      build: Path = Path("build"), workers: int | None = None, log=print) -> CellTiming:
    """Tables, maximum load and pin capacitance of one cell at one corner."""
    return characterise_cells([(cell, groups)], corner, thresholds, build, workers, log)[0]


def group_key(group: TimingGroup) -> tuple[str, str, str, str]:
    """A timing group's place in a library: cell, pin, output and when."""
    return (group.cell, group.pin, group.output, group.when)


def characterise_cells(cells: list[tuple[Cell, list[TimingGroup]]], corner: kit.Corner, thresholds: Thresholds,
                       build: Path = Path("build"), workers: int | None = None, log=print,
                       grids: dict[tuple[str, str, str, str], tuple[list[float], list[float]]] | None = None
                       ) -> list[CellTiming]:
    """Tables, maximum loads and pin capacitances of several cells, their jobs sharing one pool.

    With `grids`, each group is simulated once on its given transitions and loads
    with their midpoints, and the midpoint test is reported but adds no point.
    """
    for cell, groups in cells:
        _check_cell(cell, groups)
        for group in groups:
            if grids is not None and group_key(group) not in grids:
                raise ObolError(f"no given grid for {cell.short} {group.pin} to {group.output} "
                                f"when {group.when or 'always'}")
    vdd = corner.vdd

    # search loads, measure pins
    log(f"maximum load and pin capacitance of {', '.join(cell.short for cell, _ in cells)}")
    jobs, plans = [], []
    for cell, groups in cells:
        search_jobs, cell_plans = _search_jobs(cell, groups, corner, thresholds)
        pins, first = pin_job(cell, groups, corner)
        jobs += search_jobs + [pins]
        plans.append((search_jobs, cell_plans, pins, first))
    results = iter(run_with_usage(jobs, build, workers, log))
    loads, capacitances, search_usage = [], [], {}
    for (cell, groups), (search_jobs, cell_plans, pins, first) in zip(cells, plans):
        searched = [next(results) for _ in search_jobs]
        for group, (_, usage) in zip(groups, searched):
            search_usage[id(group)] = usage
        searches = _read_search_jobs(search_jobs, cell_plans, [values for values, _ in searched], thresholds)
        pin_values, pin_usage = next(results)
        capacitances.append((*read_pins(cell, first, pin_values, vdd, pins.name), pin_usage))
        least = least_capacitance(searches)
        max_capacitance = {output: rounded(search.load) for output, search in least.items()}
        for output, search in least.items():
            log(f"{cell.short}: max_capacitance {output} {max_capacitance[output]:.6g} pF "
                f"(pin {search.pin}, {search.transition:g} ns input {search.input_edge})")
        loads.append((max_capacitance, searches))

    # start every grid
    all_grids: list[_Grid] = []
    for (cell, groups), (max_capacitance, _) in zip(cells, loads):
        for group in groups:
            limit = max_capacitance[group.output]
            if grids is None:
                grid = _Grid(cell, group, limit, FIRST_TRANSITIONS, first_loads(limit), fixed=False)
            else:
                transitions, given_loads = grids[group_key(group)]
                grid = _Grid(cell, group, limit, transitions, given_loads, fixed=True)
            grid.charge(search_usage[id(group)])
            all_grids.append(grid)

    # refine every grid
    # A grid is done when its midpoints pass or no missing interval can be split.
    rounds = 0
    while not all(grid.finished for grid in all_grids):
        rounds += 1
        active = [grid for grid in all_grids if not grid.finished]
        _run_points([(grid, grid.missing()) for grid in active], corner, thresholds, f"round {rounds}",
                    build, workers, log)
        for grid in active:
            grid.assessment = assess(grid.transitions, grid.loads, grid.values)
            worst = grid.assessment.worst
            log(f"{grid.cell.short} {grid.group.pin} {grid.group.when or '-'}: grid {len(grid.transitions)}x{len(grid.loads)}, "
                f"{len(grid.assessment.misses)} misses, worst {worst.describe()}")
            if grid.fixed or refinement_finished(grid.transitions, grid.loads, grid.assessment):
                grid.finished = True
                continue
            grid.transitions = sorted(grid.transitions + list(grid.assessment.add_transitions))
            grid.loads = sorted(grid.loads + list(grid.assessment.add_loads))

    # gather each cell's results
    found = []
    for (cell, groups), (max_capacitance, searches), (rise, fall, pin_usage) in zip(cells, loads, capacitances):
        cell_grids = [grid for grid in all_grids if grid.cell is cell]
        found.append(CellTiming(kit.short_name(cell.name), max_capacitance, rise, fall,
                                [grid.result() for grid in cell_grids], searches,
                                pin_usage.transients, pin_usage.cpu, pin_usage.cached))
    return found
