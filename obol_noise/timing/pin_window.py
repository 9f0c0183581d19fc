"""Pin capacitance window against a driver's delay"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit, netlist, runner
from ..errors import ObolError
from ..model import Cell
from ..runner import Job
from ..spice import render
from . import build, characterise, liberty, path_decks

DECK = "pinwindow.sp"      # template in obol_noise/decks
DONE = "done_tran"

# windows of the input swing, as shares from the ramp's start; None runs to the end of the transient
WINDOWS = {
    "first half": (0.0, 0.5),
    "20 to 80%": (0.2, 0.8),
    "ramp": (0.0, 1.0),
    "settled": (0.0, None),
}

# loads on the driven cell in pF; None drives the rest of the path as in the chain
LOADS = (None, 0.002, 0.02)

# driver transient in seconds
DRIVER_START = 0.1e-9
DRIVER_STOP = 2.5e-9
DRIVER_STEP = 0.5e-12

# plain capacitors below the least and above the greatest window capacitance
BRACKET = (0.6, 1.4)


@dataclass(frozen=True)
class Case:
    chain: str
    driver: path_decks.Stage
    driven: path_decks.Stage
    following: tuple[path_decks.Stage, ...]   # the chain's stages after the driven one
    load: float | None                  # pF on the driven cell's output; None for the rest of the path

    @property
    def label(self) -> str:
        load = "path load" if self.load is None else f"{self.load * 1000:g} fF"
        return f"{self.driver.label} > {self.driven.label}, {load}"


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

    @property
    def equivalent(self) -> float:
        """pF of the plain capacitor that gives the driver's delay into the real pin."""
        return equivalent_capacitance(self.delays, self.delay)

    def delay_error(self, window: str) -> float:
        return self.delays[self.windows[window]] / self.delay - 1

    def transition_error(self, window: str) -> float:
        return self.transitions[self.windows[window]] / self.transition - 1


@dataclass(frozen=True)
class Score:
    window: str
    mean_delay: float           # mean of the driver delay's relative error, unsigned
    worst_delay: float
    mean_transition: float
    worst_transition: float


def library_window() -> str:
    """Name of the window that characterise.pin_job integrates over."""
    for name, window in WINDOWS.items():
        if window == (0.0, characterise.PIN_WINDOW):
            return name
    raise ObolError(f"no window runs from the ramp's start to {characterise.PIN_WINDOW} of the swing")


def cases() -> list[Case]:
    """Every stage of both timed paths after the first, driven by the stage before it."""
    found = []
    for chain in path_decks.CHAINS:
        stages = chain.stages
        for index in range(1, len(stages)):
            for load in LOADS:
                following = stages[index + 1:] if load is None else ()
                found.append(Case(chain.name, stages[index - 1], stages[index], following, load))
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
    found = []
    for window in WINDOWS:
        delays = [abs(figure.delay_error(window)) for figure in figures]
        transitions = [abs(figure.transition_error(window)) for figure in figures]
        found.append(Score(window, sum(delays) / len(delays), max(delays),
                           sum(transitions) / len(transitions), max(transitions)))
    return found


def best(found: list[Score]) -> Score:
    """The window whose capacitance gives the driver's delay best on average."""
    if not found:
        raise ObolError("no windows to choose from")
    return min(found, key=lambda score: score.mean_delay)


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
    """The driven cell alone at the pin capacitance point, its input current integrated over every window."""
    ramp = characterise.PIN_TRANSITION * 1e-9 / characterise.RAMP_SHARE
    stop = characterise.START + ramp + characterise.PIN_SETTLE
    circuit = ["* drive a rising and a falling input"] + _ramps("in", characterise.START, ramp, corner.vdd)
    measures = []
    for edge in path_decks.EDGES:
        circuit += [path_decks.instance(f"x{edge}", stage, f"in_{edge}", f"out_{edge}", list(cells[stage.cell].ports)),
                    f"cload_{edge} out_{edge} 0 {characterise.PIN_LOAD * 1e-12:.6g}"]
        for index, (first, last) in enumerate(WINDOWS.values()):
            end = stop if last is None else characterise.START + last * ramp
            measures += [f"meas tran charge_{edge}_{index} integ i(vin_{edge}) "
                         f"from={characterise.START + first * ramp:.6g} to={end:.6g}",
                         f"print charge_{edge}_{index}"]
        measures += [f"let settle_{edge}_start = v(out_{edge})[0]", f"print settle_{edge}_start",
                     f"let settle_{edge}_end = v(out_{edge})[length(time) - 1]", f"print settle_{edge}_end"]
    deck = _fill(corner, f"{stage.label} windows", circuit, measures, ramp / characterise.STEP_DIVISOR, stop)
    return _job(f"{stage.label} pin windows", deck, stop)


def read_windows(stage: path_decks.Stage, cells: dict[str, Cell], values, vdd: float, job: str) -> dict[str, dict[str, float]]:
    """pF of each window for a rising and a falling input; an output that has not settled fails."""
    found = {}
    for edge in path_decks.EDGES:
        after = vdd if _output_edge(stage, cells, edge) == "rise" else 0.0
        text = "rising" if edge == "rise" else "falling"
        characterise.check_settled(_value(values, f"settle_{edge}_start", job), vdd - after, vdd, f"{job}, before the {text} input")
        characterise.check_settled(_value(values, f"settle_{edge}_end", job), after, vdd, f"{job}, after the {text} input")
        found[edge] = {}
        sign = -1.0 if edge == "rise" else 1.0
        for index, (name, (first, last)) in enumerate(WINDOWS.items()):
            swing = ((1.0 if last is None else last) - first) * vdd
            value = sign * _value(values, f"charge_{edge}_{index}", job) / swing * 1e12
            if not value > 0.0:
                raise ObolError(f"{job}: the {text} input over the {name} window gives {value:.6g} pF, "
                                "not a positive capacitance")
            found[edge][name] = value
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

        # drive the real pin
        circuit += [f"* {edge} input into the real pin",
                    path_decks.instance(f"xdriver_{edge}", case.driver, f"drive_{edge}", f"pin_{edge}", ports[case.driver.cell]),
                    path_decks.instance(f"xdriven_{edge}", case.driven, f"pin_{edge}", f"net_{edge}_1", ports[case.driven.cell])]
        for position, stage in enumerate(case.following, start=1):
            circuit.append(path_decks.instance(f"xnext_{edge}_{position}", stage, f"net_{edge}_{position}",
                                         f"net_{edge}_{position + 1}", ports[stage.cell]))
        load = path_decks.LOAD if case.load is None else case.load
        circuit.append(f"cload_{edge} net_{edge}_{len(case.following) + 1} 0 {load * 1e-12:.6g}")

        # drive each plain capacitor
        circuit.append(f"* {edge} input into plain capacitors")
        for index, capacitance in enumerate(plain_capacitors(windows[pin_edge])):
            circuit += [path_decks.instance(f"xplain_{edge}_{index}", case.driver, f"drive_{edge}", f"plain_{edge}_{index}",
                                      ports[case.driver.cell]),
                        f"cplain_{edge}_{index} plain_{edge}_{index} 0 {capacitance * 1e-12:.6g}"]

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


def read_driver(case: Case, cells: dict[str, Cell], values, windows: dict[str, dict[str, float]], job: str) -> list[Figure]:
    figures = []
    for edge in path_decks.EDGES:
        pin_edge = _output_edge(case.driver, cells, edge)
        capacitors = plain_capacitors(windows[pin_edge])
        delays, transitions = {}, {}
        for index, capacitance in enumerate(capacitors):
            delays[capacitance] = _value(values, f"delay_{edge}_{index}", job)
            transitions[capacitance] = _value(values, f"slew_{edge}_{index}", job)
        figure = Figure(case, pin_edge, _value(values, f"delay_{edge}_real", job), _value(values, f"slew_{edge}_real", job),
                        dict(windows[pin_edge]), delays, transitions)
        for what, value in (("delay", figure.delay), ("transition", figure.transition)):
            if not value > 0.0:
                raise ObolError(f"{job}: driver {what} {value:.6g} s into the {pin_edge} pin is not positive")
        figures.append(figure)
    return figures


# run and report

def measure(corner: kit.Corner, levels: path_decks.Thresholds, build_folder: Path, workers: int | None,
            chosen: list[Case] | None = None, log=print) -> list[Figure]:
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

    # drive each pin and its plain capacitors
    jobs = [driver_job(case, cells, corner, levels, windows[case.driven]) for case in chosen]
    log(f"drivers into {len(chosen)} pins and loads")
    results = runner.run(jobs, build_folder, workers, log)
    figures = []
    for case, job, values in zip(chosen, jobs, results):
        figures += read_driver(case, cells, values, windows[case.driven], job.name)
    return figures


def report(figures: list[Figure]) -> list[str]:
    width = max(len(figure.case.label) for figure in figures) + 2
    head = "".join(f"{name + ' fF':>14s}{'delay %':>9s}{'slew %':>8s}" for name in WINDOWS)
    lines = [f"{'driver > driven pin, load':{width}s}{'pin':5s}{'delay ps':>9s}{'slew ps':>9s}{'equal fF':>9s}{head}"]
    for figure in figures:
        row = (f"{figure.case.label:{width}s}{figure.edge:5s}{figure.delay * 1e12:9.2f}{figure.transition * 1e12:9.2f}"
               f"{figure.equivalent * 1000:9.4f}")
        for name in WINDOWS:
            row += (f"{figure.windows[name] * 1000:14.4f}{100 * figure.delay_error(name):+9.2f}"
                    f"{100 * figure.transition_error(name):+8.2f}")
        lines.append(row)

    # sum up each window
    found = scores(figures)
    lines += ["", f"{'window':12s}{'mean delay %':>14s}{'worst delay %':>15s}{'mean slew %':>13s}{'worst slew %':>14s}"]
    for score in found:
        lines.append(f"{score.window:12s}{100 * score.mean_delay:14.2f}{100 * score.worst_delay:15.2f}"
                     f"{100 * score.mean_transition:13.2f}{100 * score.worst_transition:14.2f}")
    chosen = best(found)
    library = library_window()
    lines += ["", f"best window by the driver's delay: {chosen.window}, {100 * chosen.mean_delay:.2f}% on average "
                  f"over {len(figures)} pin edges",
              f"window of the pin capacitance deck: {library}: {'PASS' if chosen.window == library else 'FAIL'}"]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise pin-window",
                                     description="Hold the pin capacitance window to a driver's delay in ngspice.")
    parser.add_argument("--corner", default=next(iter(kit.CORNERS)))
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    args = parser.parse_args(argv)
    try:
        corner = kit.corner(args.corner)
        header = build.thresholds(liberty.read_header(args.corner))
        levels = path_decks.Thresholds(header.input_level, header.slew_lower, header.slew_upper)
        if header.output_level != header.input_level:
            raise ObolError(f"input and output delay levels differ: {header.input_level} and {header.output_level}")
        lines = report(measure(corner, levels, args.build, args.workers))
    except ObolError as error:
        print(f"error: pin-window: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0 if lines[-1].endswith("PASS") else 1
