"""Pin capacitance window against a driver's delay and a receiver's"""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, netlist, runner
from ..errors import ObolError
from ..model import Cell
from ..runner import Job
from ..spice import render
from . import build, characterise, liberty, path_decks

DECK = "pinwindow.sp"      # template in obol_noise/decks
DONE = "done_tran"

# spans of the input swing, as shares from the ramp's start; None runs to the end of the transient
SPANS = {
    "first half": (0.0, 0.5),
    "20 to 80%": (0.2, 0.8),
    "ramp": (0.0, 1.0),
    "settled": (0.0, None),
}

# ramps of the driven pin in ns, 20% to 80%: the first grid's transitions
RAMPS = (0.01, 0.04, 0.15, 0.5, 1.5)


@dataclass(frozen=True)
class Window:
    """A span of the driven pin's swing under a ramp of one transition."""
    span: str
    ramp: float         # ns, 20% to 80%

    @property
    def name(self) -> str:
        return f"{self.span} of {self.ramp:g} ns"

    @property
    def shares(self) -> tuple[float, float | None]:
        return SPANS[self.span]


WINDOWS = {window.name: window for window in (Window(span, ramp) for ramp in RAMPS for span in SPANS)}


@dataclass(frozen=True)
class Pair:
    driver: path_decks.Stage
    receiver: path_decks.Stage


# Each cell drives once and receives once, each receiver at its pin's first timing group as
# the pin capacitance deck holds it. No pair is a timed path's driver and driven cell,
# so the windows are not scored on the paths that judge the library.
PAIRS = (
    Pair(path_decks.Stage("nor3_2", "B", (("A", 0), ("C", 0))), path_decks.Stage("inv_1", "A")),
    Pair(path_decks.Stage("nand2_1", "B", (("A", 1),)), path_decks.Stage("nand4_1", "C", (("A", 1), ("B", 1), ("D", 1)))),
    Pair(path_decks.Stage("xor2_1", "B", (("A", 1),), "X"), path_decks.Stage("nor3_2", "C", (("A", 0), ("B", 0)))),
    Pair(path_decks.Stage("o21ai_4", "A1", (("A2", 0), ("B1", 1))), path_decks.Stage("nand2_1", "B", (("A", 1),))),
    Pair(path_decks.Stage("a2111oi_1", "D1", (("A1", 0), ("A2", 0), ("B1", 0), ("C1", 0))),
         path_decks.Stage("xor2_1", "B", (("A", 0),), "X")),
    Pair(path_decks.Stage("inv_1", "A"), path_decks.Stage("mux2i_1", "A0", (("A1", 0), ("S", 0)))),
    Pair(path_decks.Stage("nand4_1", "D", (("A", 1), ("B", 1), ("C", 1))),
         path_decks.Stage("a2111oi_1", "C1", (("A1", 0), ("A2", 0), ("B1", 0), ("D1", 0)))),
    Pair(path_decks.Stage("mux2i_1", "A1", (("A0", 0), ("S", 1))), path_decks.Stage("o21ai_4", "A2", (("A1", 0), ("B1", 1)))),
)

# loads on the receiver in pF; None drives FOLLOWING, loaded as a timed path's end
LOADS = (None, 0.002, 0.02)
FOLLOWING = path_decks.Stage("inv_1", "A")

# slow edges: the driver drives as many copies of the receiver, each with SLOW_LOAD on its output,
# as half its max_capacitance holds, by the charge that each copy's pin draws over a whole 1.5 ns ramp
SLOW_SHARE = 0.5
SLOW_LOAD = 0.002
SLOW_WINDOW = "ramp of 1.5 ns"

# driver transient in seconds
DRIVER_START = 0.1e-9
DRIVER_STOP = 2.5e-9
DRIVER_STEP = 0.5e-12

# plain capacitors below the least and above the greatest window capacitance
BRACKET = (0.6, 1.4)


@dataclass(frozen=True)
class Case:
    driver: path_decks.Stage
    driven: path_decks.Stage
    load: float | None                  # pF on the driven cell's output; None for FOLLOWING at path_decks.LOAD
    copies: int = 1                     # driven cells on the driver's output, each with the load

    @property
    def following(self) -> tuple[path_decks.Stage, ...]:
        return (FOLLOWING,) if self.load is None else ()

    @property
    def label(self) -> str:
        load = f"{FOLLOWING.label} at {path_decks.LOAD * 1000:g} fF" if self.load is None else f"{self.load * 1000:g} fF"
        driven = self.driven.label if self.copies == 1 else f"{self.copies} x {self.driven.label}"
        return f"{self.driver.label} > {driven}, {load}"


@dataclass(frozen=True)
class Library:
    """Delay tables, input capacitances and output limits of a written library, keyed as liberty reads them."""
    source: Path
    delays: dict
    capacitances: dict
    max_capacitances: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Receiver:
    """The driven cell's library delay at its operating point, and that delay's slope against its input transition."""
    delay: float                        # s
    slope: float                        # s of delay per s of input transition


@dataclass(frozen=True)
class Figure:
    """The driver's delay and transition into one driven pin edge, against plain capacitors."""
    case: Case
    edge: str                           # the driven pin's edge
    delay: float                        # s, into the real pin
    transition: float                   # s
    windows: dict[str, float]           # pF of each window
    delays: dict[float, float]          # s into each plain capacitor, by its pF
    transitions: dict[float, float]
    receiver: Receiver

    @property
    def equivalent(self) -> float:
        """pF of the plain capacitor that gives the driver's delay into the real pin."""
        return equivalent_capacitance(self.delays, self.delay)

    def delay_error(self, window: str) -> float:
        return self.delays[self.windows[window]] / self.delay - 1

    def transition_error(self, window: str) -> float:
        return self.transitions[self.windows[window]] / self.transition - 1

    def seconds(self, window: str) -> float:
        """Receiver-side delay error of a capacitor of the window's value in place of the pin, in seconds.

        The driver's delay error adds to the path directly, and its transition error moves
        the receiver's delay by the receiver's slope. Both count unsigned, so neither hides the other.
        """
        capacitance = self.windows[window]
        return (abs(self.delays[capacitance] - self.delay)
                + abs((self.transitions[capacitance] - self.transition) * self.receiver.slope))

    def score(self, window: str) -> float:
        """seconds() as a share of the pair's delay: the driver's into the pin and the receiver's from the library."""
        pair = self.delay + self.receiver.delay
        if not pair > 0.0:
            raise ObolError(f"{self.case.label}, {self.edge} pin: the pair's delay {pair:.6g} s is not positive")
        return self.seconds(window) / pair


@dataclass(frozen=True)
class Score:
    window: str
    mean: float                 # mean of Figure.score
    worst: float
    mean_seconds: float         # mean of Figure.seconds
    mean_delay: float           # mean of the driver delay's relative error, unsigned
    mean_transition: float
    fast: float = math.nan      # mean score of the cases of one driven pin
    slow: float = math.nan      # mean score of the cases of many copies


def library_window() -> str:
    """Name of the window that characterise.pin_job integrates over."""
    for name, window in WINDOWS.items():
        if window.shares == (0.0, characterise.PIN_WINDOW) and window.ramp == characterise.PIN_TRANSITION:
            return name
    raise ObolError(f"no window runs from the ramp's start to {characterise.PIN_WINDOW} of the swing "
                    f"of a {characterise.PIN_TRANSITION:g} ns ramp")


def cases(pairs: tuple[Pair, ...] = PAIRS) -> list[Case]:
    """Every pair at every load; a pair of a timed path's stages fails."""
    for pair in pairs:
        for chain in path_decks.CHAINS:
            ends = [(chain.stages[-1], receiver) for receiver in chain.fanout]
            for driver, driven in [*zip(chain.stages, chain.stages[1:]), *ends]:
                if (pair.driver.cell, pair.receiver.cell) == (driver.cell, driven.cell):
                    raise ObolError(f"{pair.driver.label} > {pair.receiver.label} is a pair of the {chain.name} "
                                    f"timed path, which judges the library")
    return [Case(pair.driver, pair.receiver, load) for pair in pairs for load in LOADS]


def slow_cases(fast: list[Case], windows: dict[path_decks.Stage, dict[str, dict[str, float]]],
               library: Library) -> list[Case]:
    """Each pair of the fast cases with its driver slowed by copies of the receiver.

    `windows` holds each driven pin's window capacitances in pF by edge. The count of copies is
    SLOW_SHARE of the driver's max_capacitance over the larger of the pin's two SLOW_WINDOW
    capacitances, rounded down, and two at least.
    """
    found = []
    for driver, driven in dict.fromkeys((case.driver, case.driven) for case in fast):
        key = (driver.cell, driver.output)
        if key not in library.max_capacitances:
            raise ObolError(f"{library.source} holds no max_capacitance of {driver.cell} {driver.output}")
        pin = max(windows[driven][edge][SLOW_WINDOW] for edge in path_decks.EDGES)
        copies = max(2, math.floor(SLOW_SHARE * library.max_capacitances[key] / pin))
        found.append(Case(driver, driven, SLOW_LOAD, copies))
    return found


def equivalent_capacitance(delays: dict[float, float], delay: float) -> float:
    """Interpolate the capacitance that gives `delay`, from delays that grow with capacitance."""
    points = sorted(delays.items())
    if len(points) < 2:
        raise ObolError(f"{len(points)} plain capacitors; interpolation needs two")
    for (low, early), (high, late) in zip(points, points[1:]):
        if not late > early:
            raise ObolError(f"driver delay does not grow from {low * 1000:g} to {high * 1000:g} fF")
    if not points[0][1] <= delay <= points[-1][1]:
        raise ObolError(f"driver delay {delay * 1e12:.4g} ps lies outside {points[0][1] * 1e12:.4g} to "
                        f"{points[-1][1] * 1e12:.4g} ps of the plain capacitors")
    for (low, early), (high, late) in zip(points, points[1:]):
        if delay <= late:
            break
    return low + (high - low) * (delay - early) / (late - early)


def scores(figures: list[Figure]) -> list[Score]:
    if not figures:
        raise ObolError("no figures to score the windows by")
    def mean(values: list[float]) -> float:
        return sum(values) / len(values) if values else math.nan

    found = []
    for window in WINDOWS:
        shares = [figure.score(window) for figure in figures]
        seconds = [figure.seconds(window) for figure in figures]
        delays = [abs(figure.delay_error(window)) for figure in figures]
        transitions = [abs(figure.transition_error(window)) for figure in figures]
        for value in shares + seconds:
            if not math.isfinite(value):
                raise ObolError(f"the {window} window scores {value}")
        fast = [share for share, figure in zip(shares, figures) if figure.case.copies == 1]
        slow = [share for share, figure in zip(shares, figures) if figure.case.copies > 1]
        found.append(Score(window, mean(shares), max(shares), mean(seconds), mean(delays), mean(transitions),
                           mean(fast), mean(slow)))
    return found


def best(found: list[Score]) -> Score:
    """The window of the least mean score; two windows that tie for it leave no choice and fail."""
    if not found:
        raise ObolError("no windows to choose from")
    ranked = sorted(found, key=lambda score: score.mean)
    if len(ranked) > 1 and ranked[1].mean == ranked[0].mean:
        raise ObolError(f"the {ranked[0].window} and {ranked[1].window} windows tie at a mean score of "
                        f"{100 * ranked[0].mean:.6g}%")
    return ranked[0]


# receiver's library delay

def receiver_point(table: tuple[list[float], list[float], list[list[float]]], transition: float, load: float,
                   where: str) -> Receiver:
    """Delay and its slope against transition, as bilinear interpolation of a library table gives them.

    `transition` is in seconds and `load` in pF; the table is in ns and pF. The slope is the
    one of the transition interval that bilinear interpolation takes at this point.
    """
    transitions, loads, values = table
    nanoseconds = transition * 1e9
    if not transitions[0] <= nanoseconds <= transitions[-1]:
        raise ObolError(f"{where}: input transition {nanoseconds:.6g} ns lies outside the table's "
                        f"{transitions[0]:g} to {transitions[-1]:g} ns")
    if not loads[0] <= load <= loads[-1]:
        raise ObolError(f"{where}: load {load * 1000:.6g} fF lies outside the table's "
                        f"{loads[0] * 1000:g} to {loads[-1] * 1000:g} fF")
    index = 0
    while index < len(transitions) - 2 and nanoseconds > transitions[index + 1]:
        index += 1
    low, high = transitions[index], transitions[index + 1]
    rise = (characterise.bilinear(transitions, loads, values, high, load)
            - characterise.bilinear(transitions, loads, values, low, load))
    return Receiver(characterise.bilinear(transitions, loads, values, nanoseconds, load) * 1e-9, rise / (high - low))


def read_library(source: Path) -> Library:
    return Library(source, liberty.read_delays(source), liberty.read_pin_capacitances(source),
                   liberty.read_max_capacitances(source))


def receiver_at(case: Case, cells: dict[str, Cell], edge: str, transition: float, library: Library,
                where: str) -> Receiver:
    """The driven cell's library delay and slope for a `edge` pin edge of `transition` seconds."""
    group = path_decks.tied_group(case.driven, cells[case.driven.cell])
    key = (case.driven.cell, case.driven.pin, case.driven.output, group.when)
    if key not in library.delays:
        raise ObolError(f"{where}: the library holds no {case.driven.label} group when {group.when or '-'}")
    output_edge = _output_edge(case.driven, cells, edge)
    if case.load is None:
        following = (FOLLOWING.cell, FOLLOWING.pin)
        if following not in library.capacitances:
            raise ObolError(f"{where}: the library holds no capacitance of {FOLLOWING.label}")
        load = library.capacitances[following][output_edge]
    else:
        load = case.load
    return receiver_point(library.delays[key][f"cell_{output_edge}"], transition, load, where)


def _value(values: dict[str, list[float]], name: str, job: str) -> float:
    found = values.get(name.lower(), [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise ObolError(f"{job}: expected one number for {name}, found {found}")
    return found[0]


def _fill(corner: kit.Corner, title: str, circuit: list[str], measures: list[str], step: float, stop: float) -> str:
    return render(DECK, title=title, models=kit.model_library().resolve(), process=corner.process,
                         cells=kit.cell_netlist().resolve(), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                         circuit="\n".join(circuit), measures="\n".join(measures), step=f"{step:.6g}",
                         stop=f"{stop:.6g}")


def _job(name: str, deck: str, stop: float) -> Job:
    return Job(name, deck, (kit.model_library().resolve(), kit.cell_netlist().resolve()), {DONE: float(f"{stop:.6g}")})


def _ramps(node: str, start: float, full: float, vdd: float) -> list[str]:
    """A rising and a falling straight ramp, on nodes NODE_rise and NODE_fall."""
    return [f"v{node}_rise {node}_rise 0 pwl(0 0 {start:.6g} 0 {start + full:.6g} {vdd:g})",
            f"v{node}_fall {node}_fall 0 pwl(0 {vdd:g} {start:.6g} {vdd:g} {start + full:.6g} 0)"]


def _output_edge(stage: path_decks.Stage, cells: dict[str, Cell], edge: str) -> str:
    sense = path_decks.tied_group(stage, cells[stage.cell]).sense
    return path_decks.flip(edge) if path_decks.SENSES[sense] else edge


# window capacitances

def window_job(stage: path_decks.Stage, cells: dict[str, Cell], corner: kit.Corner) -> Job:
    """The driven cell alone at the pin capacitance point under each ramp, its input current integrated over every window."""
    ramps = {ramp: ramp * 1e-9 / characterise.RAMP_SHARE for ramp in RAMPS}
    stop = characterise.START + max(ramps.values()) + characterise.PIN_SETTLE
    circuit, measures = [], []
    for position, (ramp, full) in enumerate(ramps.items()):
        circuit += [f"* drive a rising and a falling input of {ramp:g} ns"] + _ramps(f"in{position}", characterise.START,
                                                                                   full, corner.vdd)
        for edge in path_decks.EDGES:
            name = f"{edge}{position}"
            circuit += [path_decks.instance(f"x{name}", stage, f"in{position}_{edge}", f"out_{name}",
                                            list(cells[stage.cell].ports)),
                        f"cload_{name} out_{name} 0 {characterise.PIN_LOAD * 1e-12:.6g}"]
            measures += [f"let settle_{name}_start = v(out_{name})[0]", f"print settle_{name}_start",
                         f"let settle_{name}_end = v(out_{name})[length(time) - 1]", f"print settle_{name}_end"]

    # integrate each window under its own ramp
    for edge in path_decks.EDGES:
        for index, window in enumerate(WINDOWS.values()):
            position = RAMPS.index(window.ramp)
            first, last = window.shares
            full = ramps[window.ramp]
            end = stop if last is None else characterise.START + last * full
            measures += [f"meas tran charge_{edge}_{index} integ i(vin{position}_{edge}) "
                         f"from={characterise.START + first * full:.6g} to={end:.6g}",
                         f"print charge_{edge}_{index}"]
    deck = _fill(corner, f"{stage.label} windows", circuit, measures,
                 min(ramps.values()) / characterise.STEP_DIVISOR, stop)
    return _job(f"{stage.label} pin windows", deck, stop)


def read_windows(stage: path_decks.Stage, cells: dict[str, Cell], values, vdd: float, job: str) -> dict[str, dict[str, float]]:
    """pF of each window for a rising and a falling input; an output that has not settled fails."""
    found = {}
    for edge in path_decks.EDGES:
        after = vdd if _output_edge(stage, cells, edge) == "rise" else 0.0
        text = "rising" if edge == "rise" else "falling"
        for position, ramp in enumerate(RAMPS):
            where = f"{job}, {ramp:g} ns"
            characterise.check_settled(_value(values, f"settle_{edge}{position}_start", job), vdd - after, vdd,
                                       f"{where}, before the {text} input")
            characterise.check_settled(_value(values, f"settle_{edge}{position}_end", job), after, vdd,
                                       f"{where}, after the {text} input")
        found[edge] = {}
        sign = -1.0 if edge == "rise" else 1.0
        for index, (name, window) in enumerate(WINDOWS.items()):
            first, last = window.shares
            swing = ((1.0 if last is None else last) - first) * vdd
            value = sign * _value(values, f"charge_{edge}_{index}", job) / swing * 1e12
            if not value > 0.0:
                raise ObolError(f"{job}: the {text} input over the {name} window gives {value:.6g} pF, "
                                "not a positive capacitance")
            found[edge][name] = float(f"{value:.6g}")     # windows that agree to six digits share a capacitor
    return found


# driver against plain capacitors

def plain_capacitors(windows: dict[str, float]) -> list[float]:
    """Each window's capacitance and one either side, in pF."""
    values = sorted(set(windows.values()))
    return [values[0] * BRACKET[0], *values, values[-1] * BRACKET[1]]


def driver_job(case: Case, cells: dict[str, Cell], corner: kit.Corner, levels: path_decks.Thresholds,
               windows: dict[str, dict[str, float]]) -> Job:
    """The driver into the real pin and into plain capacitors, for a rising and a falling driver input.

    `windows` holds the driven pin's window capacitances by the pin's edge.
    """
    vdd = corner.vdd
    full = path_decks.TRANSITION * 1e-9 / (levels.upper - levels.lower)
    ports = {name: list(cell.ports) for name, cell in cells.items()}
    circuit = ["* drive the driver's input"] + _ramps("drive", DRIVER_START, full, vdd)
    measures = []
    for edge in path_decks.EDGES:
        pin_edge = _output_edge(case.driver, cells, edge)

        # drive the real pins, each copy with its own load
        circuit += [f"* {edge} input into the real pin",
                    path_decks.instance(f"xdriver_{edge}", case.driver, f"drive_{edge}", f"pin_{edge}", ports[case.driver.cell])]
        load = path_decks.LOAD if case.load is None else case.load
        for copy in range(case.copies):
            net = f"net_{edge}" if copy == 0 else f"net_{edge}_c{copy}"
            circuit.append(path_decks.instance(f"xdriven_{edge}" + (f"_c{copy}" if copy else ""), case.driven,
                                               f"pin_{edge}", f"{net}_1", ports[case.driven.cell]))
            for position, stage in enumerate(case.following, start=1):
                circuit.append(path_decks.instance(f"xnext_{edge}_{position}" + (f"_c{copy}" if copy else ""), stage,
                                                   f"{net}_{position}", f"{net}_{position + 1}", ports[stage.cell]))
            circuit.append(f"cload_{edge}" + (f"_c{copy}" if copy else "")
                           + f" {net}_{len(case.following) + 1} 0 {load * 1e-12:.6g}")

        # drive each plain capacitor, the copies' pins in one
        circuit.append(f"* {edge} input into plain capacitors")
        for index, capacitance in enumerate(plain_capacitors(windows[pin_edge])):
            circuit += [path_decks.instance(f"xplain_{edge}_{index}", case.driver, f"drive_{edge}", f"plain_{edge}_{index}",
                                      ports[case.driver.cell]),
                        f"cplain_{edge}_{index} plain_{edge}_{index} 0 {case.copies * capacitance * 1e-12:.9g}"]

        # measure the driver into each
        low, high = (levels.lower * vdd, levels.upper * vdd) if pin_edge == "rise" else (levels.upper * vdd, levels.lower * vdd)
        nodes = [("real", f"pin_{edge}")] + [(str(index), f"plain_{edge}_{index}")
                                             for index in range(len(plain_capacitors(windows[pin_edge])))]
        for name, node in nodes:
            measures += [f"meas tran delay_{edge}_{name} trig v(drive_{edge}) val={levels.delay * vdd:.6g} {edge}=1 "
                         f"targ v({node}) val={levels.delay * vdd:.6g} {pin_edge}=1",
                         f"meas tran slew_{edge}_{name} trig v({node}) val={low:.6g} {pin_edge}=1 "
                         f"targ v({node}) val={high:.6g} {pin_edge}=1",
                         f"print delay_{edge}_{name}", f"print slew_{edge}_{name}"]
    deck = _fill(corner, case.label, circuit, measures, DRIVER_STEP, DRIVER_STOP)
    return _job(f"{case.driver.label} into {case.label}", deck, DRIVER_STOP)


def read_driver(case: Case, cells: dict[str, Cell], values, windows: dict[str, dict[str, float]], library: Library,
                job: str) -> list[Figure]:
    figures = []
    for edge in path_decks.EDGES:
        pin_edge = _output_edge(case.driver, cells, edge)
        capacitors = plain_capacitors(windows[pin_edge])
        delays, transitions = {}, {}
        for index, capacitance in enumerate(capacitors):
            delays[capacitance] = _value(values, f"delay_{edge}_{index}", job)
            transitions[capacitance] = _value(values, f"slew_{edge}_{index}", job)
        delay, transition = _value(values, f"delay_{edge}_real", job), _value(values, f"slew_{edge}_real", job)
        for what, value in (("delay", delay), ("transition", transition)):
            if not value > 0.0:
                raise ObolError(f"{job}: driver {what} {value:.6g} s into the {pin_edge} pin is not positive")
        point = receiver_at(case, cells, pin_edge, transition, library, f"{job}, {library.source}")
        figures.append(Figure(case, pin_edge, delay, transition, dict(windows[pin_edge]), delays, transitions, point))
    return figures


# run and report

def measure(corner: kit.Corner, levels: path_decks.Thresholds, build_folder: Path, workers: int | None, library: Library,
            chosen: list[Case] | None = None, slow: bool = True, log=print) -> list[Figure]:
    """Figures of the chosen cases, or of every pair's cases, and with `slow` of each pair's copies too."""
    chosen = cases() if chosen is None else chosen
    names = {stage.cell for case in chosen for stage in (case.driver, case.driven, *case.following)}
    cells = {name: netlist.read_cell(name) for name in sorted(names)}

    # integrate each driven pin's input current
    driven = list(dict.fromkeys(case.driven for case in chosen))
    jobs = [window_job(stage, cells, corner) for stage in driven]
    log(f"pin windows of {len(driven)} driven pins")
    results = runner.run(jobs, build_folder, workers, log)
    windows = {stage: read_windows(stage, cells, values, corner.vdd, job.name)
               for stage, job, values in zip(driven, jobs, results)}
    if slow:
        chosen = chosen + slow_cases(chosen, windows, library)

    # drive each pin and its plain capacitors
    jobs = [driver_job(case, cells, corner, levels, windows[case.driven]) for case in chosen]
    log(f"drivers into {len(chosen)} pins and loads")
    results = runner.run(jobs, build_folder, workers, log)
    figures = []
    for case, job, values in zip(chosen, jobs, results):
        figures += read_driver(case, cells, values, windows[case.driven], library, job.name)
    return figures


def report(figures: list[Figure]) -> list[str]:
    """Each pin edge at the library's window and at the best other one, then every window's scores."""
    found = scores(figures)
    chosen = best(found)
    library = library_window()
    other = min((score for score in found if score.window != library), key=lambda score: score.mean).window
    width = max(len(figure.case.label) for figure in figures) + 2
    head = "".join(f"{name + ' fF':>26s}{'delay %':>9s}{'slew %':>8s}{'score %':>9s}" for name in (library, other))
    lines = [f"{'driver > driven pin, load':{width}s}{'pin':5s}{'delay ps':>9s}{'slew ps':>9s}{'equal fF':>9s}"
             f"{'next ps':>9s}{'slope':>8s}{head}"]
    for figure in figures:
        row = (f"{figure.case.label:{width}s}{figure.edge:5s}{figure.delay * 1e12:9.2f}{figure.transition * 1e12:9.2f}"
               f"{figure.equivalent * 1000:9.4f}{figure.receiver.delay * 1e12:9.2f}{figure.receiver.slope:8.4f}")
        for name in (library, other):
            row += (f"{figure.windows[name] * 1000:26.4f}{100 * figure.delay_error(name):+9.2f}"
                    f"{100 * figure.transition_error(name):+8.2f}{100 * figure.score(name):9.3f}")
        lines.append(row)

    # sum up each window
    fast = sum(figure.case.copies == 1 for figure in figures)
    lines += ["", f"{'window':22s}{'mean score %':>14s}{'worst score %':>15s}{'mean ps':>9s}{'mean delay %':>14s}"
                  f"{'mean slew %':>13s}{'one pin %':>11s}{'copies %':>10s}"]
    for score in found:
        lines.append(f"{score.window:22s}{100 * score.mean:14.3f}{100 * score.worst:15.3f}{score.mean_seconds * 1e12:9.3f}"
                     f"{100 * score.mean_delay:14.2f}{100 * score.mean_transition:13.2f}{100 * score.fast:11.3f}"
                     f"{100 * score.slow:10.3f}")
    lines += ["", f"best window by the receiver-side score: {chosen.window}, {100 * chosen.mean:.3f}% on average "
                  f"over {len(figures)} pin edges, {fast} of one driven pin and {len(figures) - fast} of copies",
              f"window of the pin capacitance deck: {library}: {'PASS' if chosen.window == library else 'FAIL'}"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise pin-window",
                                     description="Hold the pin capacitance window to a driver's delay and transition in ngspice.")
    parser.add_argument("--corner", default=next(iter(kit.CORNERS)))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    parser.add_argument("--liberty", type=Path,
                        help="library whose delay slopes weigh the transition error (default: liberty/obol_sc_hd__CORNER.lib)")
    args = parser.parse_args(argv)
    try:
        corner = kit.corner(args.corner)
        header = build.thresholds(liberty.read_header(args.corner))
        levels = path_decks.Thresholds(header.input_level, header.slew_lower, header.slew_upper)
        if header.output_level != header.input_level:
            raise ObolError(f"input and output delay levels differ: {header.input_level} and {header.output_level}")
        library = read_library(args.liberty or Path(f"liberty/obol_sc_hd__{corner.name}.lib"))
        lines = report(measure(corner, levels, args.build, args.workers, library))
    except ObolError as error:
        print(f"error: pin-window: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if lines[-1].endswith("PASS") else 1
