"""Noise solver against ngspice"""

import os
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, netlist, sensitize
from ..errors import ObolError
from ..model import Cell, TimingGroup
from . import bisection, reference, solver, table_checks, table_scans, tables
from .bisection import Bisection, LONGEST, SHORTEST, reach
from .pulse import START, Pulse

# condition of the check
CONDITION = kit.Corner("tt_027C_1v80", "tt", 1.80, 27.0)

# cases: cell, pin and side state (None takes the pin's one group)
CASES = (("nand4_1", "A", None), ("nand4_1", "D", None), ("xor2_1", "A", (("B", 1),)))
LOADS = (2e-15, 12e-15)
POLARITIES = ("rise", "fall")

# the cases that CI runs and gates
CI_CASES = (("nand4_1", "D", None, 2e-15),)

# heights of the critical-duration comparison, as shares of VDD
# 0.6 VDD is 1.08 V, between the tables' 0.05 V gate lines.
HEIGHT_SHARES = (1.0, 0.6)

# bounds: deviation as a share of VDD; failure time and critical duration as a share or a floor
DEVIATION_BOUND = 0.02
TIME_BOUND = 0.05
TIME_FLOOR = 2e-12

# pulses placed from ngspice's critical durations
# A pulse on the boundary itself splits by a fraction of a millivolt, so the boundary pulses
# stand 3% either side of it.
EARLY_SHARE = 3.0
BOUNDARY_SHARES = (0.97, 1.03)


@dataclass(frozen=True)
class Case:
    cell: str
    group: TimingGroup
    polarity: str
    load: float

    @property
    def label(self) -> str:
        return f"{self.cell} {self.group.pin} when {self.group.when} {self.polarity} {self.load * 1e15:g} fF"


@dataclass
class PulseFigure:
    case: Case
    kind: str
    pulse: Pulse
    vdd: float
    solver: object           # solver.Outcome
    ngspice: object          # reference.PulseRun

    @property
    def deviation_error(self) -> float:
        """Difference of the largest deviations, as a share of VDD."""
        return (self.solver.deviation - self.ngspice.deviation) / self.vdd

    @property
    def time_error(self) -> float | None:
        """Difference of the failure times, in seconds, when both fail."""
        if self.solver.failed and self.ngspice.failed:
            return self.solver.failure_time - self.ngspice.failure_time
        return None

    @property
    def time_bound(self) -> float:
        if not self.ngspice.failed:
            return TIME_FLOOR
        return max(TIME_BOUND * (self.ngspice.failure_time - START), TIME_FLOOR)

    def problems(self) -> list[str]:
        found = []
        if abs(self.deviation_error) > DEVIATION_BOUND:
            found.append(f"deviation differs by {self.deviation_error:+.2%} of VDD")
        if self.solver.failed != self.ngspice.failed:
            found.append(f"the solver {'fails' if self.solver.failed else 'passes'} where ngspice "
                         f"{'fails' if self.ngspice.failed else 'passes'}")
        elif self.time_error is not None and abs(self.time_error) > self.time_bound:
            found.append(f"failure time differs by {self.time_error * 1e12:+.2f} ps, "
                         f"more than {self.time_bound * 1e12:.2f} ps")
        return found

    @property
    def passed(self) -> bool:
        return not self.problems()


def check_range_ends(solver_end: Bisection, ngspice_end: Bisection, where: str) -> None:
    """Stop where the solver and ngspice end a duration bisection at the same end of its range.

    A fault that both decks share, such as a side input that blocks the pin, gives exactly this,
    so it is never scored as agreement.
    """
    if solver_end.outcome == ngspice_end.outcome and solver_end.outcome in (bisection.LOW_FAILS,
                                                                            bisection.HIGH_PASSES):
        raise ObolError(f"{where}: the solver and ngspice both end at a range end ({solver_end.describe()} against "
                        f"{ngspice_end.describe()}), which a fault that both decks share, such as a side input "
                        f"that blocks the pin, also gives")


@dataclass
class DurationFigure:
    """The critical duration at one height, bisected in the solver and in ngspice.

    Where one tool stops at an end of the range, its duration is that end, so the error is the
    least that the runs show. Both tools at the same end stop the check.
    """
    case: Case
    height: float
    solver: Bisection
    ngspice: Bisection

    def __post_init__(self) -> None:
        check_range_ends(self.solver, self.ngspice, f"{self.case.label} at {self.height:g} V")

    @property
    def limited(self) -> bool:
        """Whether either bisection stopped at its step limit."""
        return bisection.STEP_LIMIT_REACHED in (self.solver.outcome, self.ngspice.outcome)

    @property
    def bound(self) -> float:
        if self.ngspice.outcome == bisection.STEP_LIMIT_REACHED:
            return TIME_FLOOR
        return max(TIME_BOUND * reach(self.ngspice), TIME_FLOOR)

    @property
    def error(self) -> float | None:
        """Difference of the critical durations in seconds, None where a bisection stopped at its step limit."""
        if self.limited:
            return None
        return reach(self.solver) - reach(self.ngspice)

    @property
    def share(self) -> float | None:
        """The error as a share of its bound."""
        return None if self.error is None else abs(self.error) / self.bound

    def problems(self) -> list[str]:
        for name, found in (("solver", self.solver), ("ngspice", self.ngspice)):
            if found.outcome == bisection.STEP_LIMIT_REACHED:
                return [f"the {name}'s bisection found {found.describe()}"]
        if abs(self.error) <= self.bound:
            return []
        if self.solver.converged and self.ngspice.converged:
            return [f"critical duration differs by {self.error * 1e12:+.2f} ps, more than {self.bound * 1e12:.2f} ps"]
        return [f"the solver's critical duration is {self.solver.describe()} where ngspice's is "
                f"{self.ngspice.describe()}, at least {abs(self.error) * 1e12:.2f} ps apart, more than "
                f"{self.bound * 1e12:.2f} ps"]

    @property
    def passed(self) -> bool:
        return not self.problems()


@dataclass
class CaseResult:
    case: Case
    settle: float
    durations: list[DurationFigure] = field(default_factory=list)
    figures: list[PulseFigure] = field(default_factory=list)
    rest_solver: dict[str, float] = field(default_factory=dict)
    rest_ngspice: dict[str, float] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return all(figure.passed for figure in self.durations + self.figures)


# worst figures, each from unrounded values

def worst_deviation(figures: list[PulseFigure]) -> PulseFigure:
    """The pulse whose largest deviation differs most from ngspice's."""
    if not figures:
        raise ObolError("no pulses to pick a worst deviation from")
    return max(figures, key=lambda figure: abs(figure.deviation_error))


def worst_time(figures: list[PulseFigure]) -> PulseFigure | None:
    """The pulse whose failure time lies furthest from ngspice's as a share of its bound."""
    timed = [figure for figure in figures if figure.time_error is not None]
    return max(timed, key=lambda figure: abs(figure.time_error) / figure.time_bound) if timed else None


def worst_duration(figures: list[DurationFigure]) -> DurationFigure | None:
    """The critical duration furthest from ngspice's as a share of its bound."""
    compared = [figure for figure in figures if figure.share is not None]
    return max(compared, key=lambda figure: figure.share) if compared else None


def group_of(cell: Cell, pin: str, side) -> TimingGroup:
    """The timing group of a pin, picked by its side state where the pin has several."""
    groups = [group for group in sensitize.timing_groups(cell) if group.pin == pin]
    if side is not None:
        groups = [group for group in groups if group.side == tuple(side)]
    if len(groups) != 1:
        raise ObolError(f"{cell.short} pin {pin}: {len(groups)} timing groups match, expected one")
    return groups[0]


def fails(circuit, pulse: Pulse, settle: float) -> bool:
    return solver.simulate(circuit, pulse, settle, stop_on_failure=True).failed


def requests_of(case: Case, vdd: float) -> list[reference.Request]:
    """The bisections of a case: its polarity at each height of the comparison."""
    return [reference.Request(case.polarity, bisection.round_value(share * vdd)) for share in HEIGHT_SHARES]


def solver_bisection(circuit, request: reference.Request, settle: float, count=None,
                     resolution: float = bisection.DURATION_RESOLUTION) -> Bisection:
    """The critical duration at one height as the solver bisects it, stopping each pulse at its failure.

    `count(outcome)` is called with each pulse's outcome.
    """
    def failing(duration: float) -> tuple[float, bool]:
        outcome = solver.simulate(circuit, request.pulse(duration), settle, stop_on_failure=True)
        if count is not None:
            count(outcome)
        return duration, outcome.failed

    return bisection.bisect(request.low, request.high, resolution, failing)


def choose_pulses(vdd: float, runs: list[reference.BisectionRun]) -> list[tuple[str, Pulse]]:
    """Pulses placed from ngspice's critical durations: one that fails early at full height, and one 3%
    either side of each critical duration, or the longest pulse where nothing fails by it."""
    pulses = []
    full = runs[0]
    if full.request.height != bisection.round_value(vdd):
        raise ObolError(f"the first bisection is at {full.request.height:g} V, not at VDD")
    polarity = full.request.polarity
    if full.result.converged:
        pulses.append(("early", Pulse(polarity, vdd, min(bisection.round_value(EARLY_SHARE * full.result.critical),
                                                         LONGEST))))
    elif full.result.outcome == bisection.LOW_FAILS:
        pulses.append(("early", Pulse(polarity, vdd, SHORTEST)))
    for run in runs:
        height = run.request.height
        if run.result.converged:
            for share in BOUNDARY_SHARES:
                duration = min(max(bisection.round_value(share * run.result.critical), SHORTEST), LONGEST)
                pulses.append((f"{share:g} D", Pulse(polarity, height, duration)))
        elif run.result.outcome == bisection.HIGH_PASSES:
            pulses.append(("longest", Pulse(polarity, height, LONGEST)))
    return pulses


def cases(selection=None) -> list[Case]:
    """Every case of the check, or those of (cell, pin, side, load) entries."""
    found = []
    entries = selection if selection is not None else [(cell, pin, side, load) for cell, pin, side in CASES
                                                       for load in LOADS]
    cells: dict[str, Cell] = {}
    for cell_name, pin, side, load in entries:
        cell = cells.setdefault(cell_name, netlist.read_cell(cell_name))
        group = group_of(cell, pin, side)
        for polarity in POLARITIES:
            found.append(Case(cell_name, group, polarity, load))
    return found


def run_cases(selected: list[Case], device_tables: dict, floor, build: Path, workers: int | None,
              log=print) -> list[CaseResult]:
    """Bisect each case's critical durations in ngspice and in the solver, then run pulses placed
    from ngspice's durations in both.

    Each case takes the settling window that its bisection deck's own delay gives, and `floor`
    (table_scans.Floor) must cover it.
    """
    from ..runner import run

    vdd = CONDITION.vdd
    cells = {case.cell: netlist.read_cell(case.cell) for case in selected}

    # bisect in ngspice, each deck with its own window
    jobs = [reference.bisection_job(cells[case.cell], case.group, CONDITION, case.load, requests_of(case, vdd),
                                    name=f"{case.label} bisections")
            for case in selected]
    found = run(jobs, build, workers, log)
    settles, bisections = [], []
    for case, job, values in zip(selected, jobs, found):
        window, runs = reference.read_bisections(values, requests_of(case, vdd), CONDITION, job.name)
        log(f"{case.label}: delay {window.delay * 1e12:.3f} ps in ngspice, settling window {window.settle * 1e12:.2f} ps")
        table_scans.check_window(floor, window.settle, case.label)
        settles.append(window.settle)
        bisections.append(runs)

    # bisect in the solver, then run the chosen pulses
    results, jobs = [], []
    for number, (case, settle, runs) in enumerate(zip(selected, settles, bisections), 1):
        circuit = solver.build_circuit(cells[case.cell], case.group, device_tables, vdd, case.load)
        result = CaseResult(case, settle)
        for run_of in runs:
            own = solver_bisection(circuit, run_of.request, settle)
            result.durations.append(DurationFigure(case, run_of.request.height, own, run_of.result))
        log(f"[{number}/{len(selected)}] {case.label}: critical durations "
            + ", ".join(f"{figure.height:g} V {figure.solver.describe()} against {figure.ngspice.describe()}"
                        for figure in result.durations))
        for kind, pulse in choose_pulses(vdd, runs):
            outcome = solver.simulate(circuit, pulse, settle, stop_on_failure=False)
            result.figures.append(PulseFigure(case, kind, pulse, vdd, outcome, None))
        results.append(result)
        jobs.append(reference.pulse_job(cells[case.cell], case.group, CONDITION, case.load,
                                        [figure.pulse for figure in result.figures], settle,
                                        name=f"{case.label} pulses"))

    # run the same pulses in ngspice
    values = run(jobs, build, workers, log)
    for result, job, found in zip(results, jobs, values):
        runs = reference.read_pulses(found, [figure.pulse for figure in result.figures], CONDITION, job.name)
        for figure, pulse_run in zip(result.figures, runs):
            figure.ngspice = pulse_run
        result.rest_solver = result.figures[0].solver.dc
        result.rest_ngspice = reference.read_rest(found, cells[result.case.cell], job.name)[result.case.polarity]
    return results


def revision() -> str:
    from ..runner import revision as source_revision

    return source_revision()


# benchmark

@dataclass(frozen=True)
class Side:
    """What one tool spent on a list of pulses."""
    cpu: float           # s of user and system time
    pulses: int
    accepted: int        # time points
    rejected: int
    iterations: int      # Newton iterations

    def describe(self) -> str:
        return (f"{self.cpu * 1e3:.1f} ms CPU, {self.pulses} pulses, {self.accepted} accepted and {self.rejected} "
                f"rejected steps, {self.iterations} Newton iterations")


@dataclass
class Benchmark:
    case: Case
    heights: list[float]
    production_solver: Side
    production_ngspice: Side
    kernel_solver: Side
    kernel_ngspice: Side
    compile_call: float        # s, a fresh process up to its first pulse, compiling the kernels
    cached_call: float         # s, the same with Numba's cache
    circuit_build: float       # s
    table_load: float          # s, reading or sweeping the tables
    table_sweep_cpu: float     # s of ngspice CPU that swept the tables
    ngspice_setup: float       # s of ngspice CPU outside the clocked bisections: start, deck and model loading, delay run

    @property
    def production_ratio(self) -> float:
        return self.production_ngspice.cpu / self.production_solver.cpu

    @property
    def kernel_ratio(self) -> float:
        return self.kernel_ngspice.cpu / self.kernel_solver.cpu


class Counter:
    """Steps and Newton iterations of the solver's pulses."""

    def __init__(self):
        self.pulses = self.accepted = self.rejected = self.iterations = 0

    def __call__(self, outcome) -> None:
        self.pulses += 1
        self.accepted += outcome.steps
        self.rejected += outcome.rejected
        self.iterations += outcome.newton

    def side(self, cpu: float) -> Side:
        return Side(cpu, self.pulses, self.accepted, self.rejected, self.iterations)


def production_run(cell: Cell, case: Case, device_tables: dict, requests: list[reference.Request],
                   settle: float) -> tuple[Side, list[Bisection]]:
    """The solver's bisections as the NRC runs them: each pulse stops at its failure or once settled,
    and every pulse starts from the circuit's one rest state. The circuit is built anew, so its
    rest state is solved inside the clock."""
    circuit = solver.build_circuit(cell, case.group, device_tables, CONDITION.vdd, case.load)
    counter = Counter()
    started = time.process_time()
    found = [solver_bisection(circuit, request, settle, counter) for request in requests]
    return counter.side(time.process_time() - started), found


def kernel_run(cell: Cell, case: Case, device_tables: dict, pulses: list[Pulse], settle: float) -> Side:
    """The solver on a fixed list of pulses, each run to the end of its window from a rest state
    solved again, as ngspice's pulse deck runs them."""
    circuit = solver.build_circuit(cell, case.group, device_tables, CONDITION.vdd, case.load)
    counter = Counter()
    started = time.process_time()
    for pulse in pulses:
        circuit.rest_states.clear()
        counter(solver.simulate(circuit, pulse, settle, stop_on_failure=False, stop_when_settled=False))
    return counter.side(time.process_time() - started)


FIRST_CALL = """
import sys, time
from pathlib import Path
sys.path.insert(0, {package!r})
started = time.perf_counter()
from obol_noise import netlist
from obol_noise.noise import pulse, solver, solver_check, table_checks
device_tables, floor = table_checks.load_tables({temp!r}, Path({build!r}), workers=1, log=lambda text: None)
cell = netlist.read_cell({cell!r})
circuit = solver.build_circuit(cell, solver_check.group_of(cell, {pin!r}, {side!r}), device_tables, {vdd!r}, {load!r})
solver.simulate(circuit, pulse.Pulse({polarity!r}, {vdd!r}, 3 * pulse.EDGE), {settle!r})
print("first_call", time.perf_counter() - started)
"""


def first_calls(case: Case, settle: float, build: Path) -> tuple[float, float]:
    """A fresh process from import to its first pulse: with Numba compiling into an empty cache, then
    with that cache."""
    import sys
    import tempfile

    with tempfile.TemporaryDirectory(prefix="obol-kernels-") as folder:
        script = FIRST_CALL.format(package=str(Path(__file__).resolve().parents[2]), temp=CONDITION.temp,
                                   build=str(Path(build).resolve()), cell=case.cell, pin=case.group.pin,
                                   side=case.group.side, vdd=CONDITION.vdd, load=case.load, polarity=case.polarity,
                                   settle=settle)
        environment = dict(os.environ, NUMBA_CACHE_DIR=folder)
        found = []
        for _ in range(2):
            done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=folder,
                                  env=environment)
            lines = [line.split() for line in done.stdout.splitlines() if line.startswith("first_call ")]
            if done.returncode != 0 or len(lines) != 1:
                raise ObolError(f"first-call measurement failed:\n{done.stderr[-2000:]}")
            found.append(float(lines[0][1]))
    return found[0], found[1]


def run_benchmark(case: Case, settle: float, device_tables: dict, table_load: float, table_sweep_cpu: float,
                  build: Path, workers: int | None, log=print) -> Benchmark:
    """The production figure and the kernel figure of one case, both tools by CPU, ngspice run anew.

    `settle` is the case's window from its bisection deck, which the clocked deck must measure again.
    """
    from ..runner import job_folder, run_with_usage

    vdd = CONDITION.vdd
    cell = netlist.read_cell(case.cell)
    requests = requests_of(case, vdd)

    # time the circuit build and a fresh process's first pulse
    started = time.perf_counter()
    solver.build_circuit(cell, case.group, device_tables, vdd, case.load)
    circuit_build = time.perf_counter() - started
    compile_call, cached_call = first_calls(case, settle, build)
    log(f"first pulse of a fresh process: {compile_call:.2f} s compiling, {cached_call:.3f} s from Numba's cache")

    # run ngspice's bisections with the stop, outside the cache
    job = reference.bisection_job(cell, case.group, CONDITION, case.load, requests,
                                  name=f"{case.label} benchmark bisections", clock=True)
    values, usage = run_with_usage([job], build, workers, log, refresh=True)[0]
    clock = reference.read_clock(job_folder(job, build))
    _, runs = reference.read_bisections(values, requests, CONDITION, job.name, settle)
    production_ngspice = Side(clock.cpu, sum(len(found.runs) for found in runs), clock.accepted, clock.rejected,
                              clock.iterations)
    ngspice_setup = usage.cpu - clock.cpu

    # run the solver's bisections as the NRC runs them
    solver.simulate(solver.build_circuit(cell, case.group, device_tables, vdd, case.load), requests[0].pulse(SHORTEST),
                    settle)
    production_solver, own = production_run(cell, case, device_tables, requests, settle)
    for request, mine, theirs in zip(requests, own, runs):
        log(f"production: {request.height:g} V {mine.describe()} in {len(mine.tried)} pulses, ngspice "
            f"{theirs.result.describe()} in {len(theirs.runs)}")
    log(f"production: solver {production_solver.describe()}; ngspice {production_ngspice.describe()}")

    # run ngspice's pulses again, each to the end of its window
    pulses = [found.request.pulse(pulse_run.duration) for found in runs for pulse_run in found.runs]
    job = reference.pulse_job(cell, case.group, CONDITION, case.load, pulses, settle,
                              name=f"{case.label} benchmark {len(pulses)} pulses", clock=True)
    run_with_usage([job], build, workers, log, refresh=True)
    clock = reference.read_clock(job_folder(job, build))
    kernel_ngspice = Side(clock.cpu, len(pulses), clock.accepted, clock.rejected, clock.iterations)
    kernel_solver = kernel_run(cell, case, device_tables, pulses, settle)
    log(f"kernel: solver {kernel_solver.describe()}; ngspice {kernel_ngspice.describe()}")

    return Benchmark(case, [request.height for request in requests], production_solver, production_ngspice,
                     kernel_solver, kernel_ngspice, compile_call, cached_call, circuit_build, table_load,
                     table_sweep_cpu, ngspice_setup)


# added charge at an output

def added_capacitance(cell: Cell, device_tables: dict, net: str, levels: dict[str, float], vdd: float) -> float:
    """Overlap and junction charge that the tables add on a net over a full swing, divided by VDD."""
    def charge(voltage: float) -> float:
        total = 0.0
        for device in cell.devices:
            table = device_tables[device.model]
            sign = table.polarity
            for terminal, node in (("drain", device.drain), ("source", device.source)):
                if node != net:
                    continue
                gate = levels[device.gate] if device.gate != net else voltage
                bulk = levels[device.bulk]
                scaled = tables.added_charge(table, terminal, sign * (gate - voltage), sign * (bulk - voltage))
                total += sign * scaled
        return total
    return (charge(vdd) - charge(0.0)) / vdd


def rest_levels(cell: Cell, group: TimingGroup, polarity: str, rest: dict[str, float], vdd: float) -> dict[str, float]:
    """Every net's voltage at rest before a pulse: supplies, held inputs, the pin and the solved nets."""
    levels = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    levels.update({pin: vdd * value for pin, value in group.side})
    levels[group.pin] = 0.0 if polarity == "rise" else vdd
    levels.update(rest)
    return levels


# report

def _ps(value: float | None) -> str:
    return "-" if value is None else f"{(value - START) * 1e12:.2f}"


def _duration_row(figure: DurationFigure) -> str:
    error = "-" if figure.error is None else f"{figure.error * 1e12:+.2f}"
    share = "-" if figure.share is None else f"{figure.share:.3f}"
    verdict = "pass" if figure.passed else "MISS: " + "; ".join(figure.problems())
    return (f"| {figure.case.label} | {figure.height:g} | {figure.ngspice.describe()} | {figure.solver.describe()} | "
            f"{error} | {figure.bound * 1e12:.2f} | {share} | {verdict} |")


def report(results: list[CaseResult], built: list, bench: Benchmark | None, added: dict[str, float],
           rests: list[tuple[str, dict[str, float], dict[str, float]]], command: str, version: str) -> str:
    lines = [
        "# Noise solver against ngspice, tt at 27 C",
        "",
        f"Generated by `{command}` at revision {revision()} with {version}. The solver integrates every net of the",
        "cell that is not a supply or an input from the device tables below. ngspice runs the kit's netlist in",
        "`obol_noise/decks/bisect.sp`, which bisects the critical durations in its control language, and in",
        "`obol_noise/decks/pulse.sp`, which runs single pulses. Both decks hold their own failure test. Failure",
        f"times count from the pulse's start at {START * 1e12:g} ps. The settling window is three times the arc's",
        "delay plus 50 ps, where the bisection deck measures the delay at the case's load and 27 C with a",
        "full-swing input edge, from the input's 50% to the output's. The solver and the pulse deck take that window.",
        "",
        "## Device tables",
        "",
        "The gate and bulk rows of each table's capacitances are held within 2% of ngspice's AC analysis at the",
        "check bias, and each terminal's intrinsic charge within 2% of the charge that one grid step moves, at the",
        "check bias and between grid lines. The drain and source capacitances enter the solver only through its",
        "Newton matrix, which also carries a step's last update of at most 1e-3 VDD into its charges, and through",
        "the pseudo time steps of its rest state, so they are reported. The currents are held on the scans between",
        "grid lines of `obol-noise tables` (`reports/tables_tt.md`), which this command runs at 27 C too. A miss",
        "fails the command.",
        "",
        "| Device | Temperature (C) | Points | Worst gate or bulk row by AC | Worst charge between grid lines | "
        "Worst reported drain or source row by AC |",
        "|---|---|---|---|---|---|",
    ]
    for result in built:
        table = result.table
        points = f"{len(table.gate)} x {len(table.drain)} x {len(table.bulk)}"
        lines.append(f"| {table.model} | {table.temp:g} | {points} | {result.worst_ac.describe()} | "
                     f"{result.worst_charge('between').describe()} | {result.worst_partition.describe()} |")

    lines += ["", "## Added overlap and junction charge", "",
              "Charge that the tables add to the intrinsic charge at the output as it swings from 0 V to VDD,",
              "divided by VDD, with the other nets at rest. The gate levels move only the overlap charge's",
              "offset, so the figure holds for either level of D.", "",
              "| Cell | Net | Gates | Added capacitance (fF) | Load (fF) |", "|---|---|---|---|---|"]
    for label, value in added.items():
        lines.append(f"| {label} | {value * 1e15:.3f} | 2 |")

    lines += ["", "## Rest state", "", "DC voltages before each pulse, solver against ngspice's operating point.",
              "", "| Case | Net | Solver (V) | ngspice (V) | Difference (mV) |", "|---|---|---|---|---|"]
    for label, own, theirs in rests:
        for net in theirs:
            lines.append(f"| {label} | {net} | {own[net]:.4f} | {theirs[net]:.4f} | "
                         f"{(own[net] - theirs[net]) * 1e3:+.2f} |")

    lines += ["", "## Critical durations", "",
              f"Each is bisected on duration from {SHORTEST * 1e12:g} ps to {LONGEST * 1e9:g} ns to "
              f"{bisection.DURATION_RESOLUTION * 1e12:g} ps, in the solver and in ngspice, at full height and at "
              f"{HEIGHT_SHARES[1]:g} VDD. Bound: {TIME_BOUND:.0%} of ngspice's duration or {TIME_FLOOR * 1e12:g} ps, "
              "whichever is larger. A bisection that ends at an end of the range counts as that end, so its error "
              "is the least that the runs show, and both tools at the same end stop the command.", "",
              "| Case | Height (V) | ngspice (ps) | Solver (ps) | Error (ps) | Bound (ps) | Share of the bound | Result |",
              "|---|---|---|---|---|---|---|---|"]
    for result in results:
        lines += [_duration_row(figure) for figure in result.durations]

    lines += ["", "## Pulses", "",
              f"An early pulse at full height and {EARLY_SHARE:g} times ngspice's critical duration, and pulses at "
              f"{BOUNDARY_SHARES[0]:g} and {BOUNDARY_SHARES[1]:g} times each critical duration (D). Bounds: largest "
              f"deviation within {DEVIATION_BOUND:.0%} of VDD, failure time within {TIME_BOUND:.0%} of ngspice's or "
              f"{TIME_FLOOR * 1e12:g} ps, whichever is larger, and the same outcome in both.", "",
              "| Case | Pulse | Height (V) | Duration (ps) | ngspice deviation (V) | Solver deviation (V) | "
              "Deviation error (% VDD) | ngspice failure (ps) | Solver failure (ps) | Failure error (ps) | Result |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        for figure in result.figures:
            error = figure.time_error
            verdict = "pass" if figure.passed else "MISS: " + "; ".join(figure.problems())
            lines.append(
                f"| {result.case.label} | {figure.kind} | {figure.pulse.height:.4f} | {figure.pulse.duration * 1e12:.2f} | "
                f"{figure.ngspice.deviation:.4f} | {figure.solver.deviation:.4f} | {figure.deviation_error:+.2%} | "
                f"{_ps(figure.ngspice.failure_time)} | {_ps(figure.solver.failure_time)} | "
                f"{'-' if error is None else f'{error * 1e12:+.2f}'} | {verdict} |")

    lines += ["", "## Worst errors by cell and pin", "",
              "Each worst is the largest absolute error: the deviation in percent of VDD, the failure time and the",
              "critical duration as a share of their own bounds.", "",
              "| Cell | Pin | Worst deviation error (% VDD) | Worst failure-time error (share of its bound) | "
              "Worst critical-duration error (share of its bound) | Cases | Misses |",
              "|---|---|---|---|---|---|---|"]
    pins: dict[tuple[str, str], list[CaseResult]] = {}
    for result in results:
        pins.setdefault((result.case.cell, result.case.group.pin), []).append(result)
    for (cell, pin), found in pins.items():
        figures = [figure for result in found for figure in result.figures]
        durations = [figure for result in found for figure in result.durations]
        deviation = worst_deviation(figures)
        timed = worst_time(figures)
        time_text = "-" if timed is None else (
            f"{abs(timed.time_error) / timed.time_bound:.3f} ({timed.time_error * 1e12:+.2f} ps against "
            f"{timed.time_bound * 1e12:.2f} ps, {timed.case.polarity} {timed.case.load * 1e15:g} fF {timed.kind})")
        longest = worst_duration(durations)
        duration_text = "-" if longest is None else (
            f"{longest.share:.3f} ({longest.error * 1e12:+.2f} ps against {longest.bound * 1e12:.2f} ps, "
            f"{longest.case.polarity} {longest.case.load * 1e15:g} fF at {longest.height:g} V)")
        misses = sum(1 for figure in figures + durations if not figure.passed)
        lines.append(f"| {cell} | {pin} | {deviation.deviation_error:+.2%} ({deviation.case.polarity} "
                     f"{deviation.case.load * 1e15:g} fF {deviation.kind}) | {time_text} | {duration_text} | "
                     f"{len(found)} | {misses} |")

    if bench is not None:
        lines += _speed(bench)
    return "\n".join(lines) + "\n"


def _speed(bench: Benchmark) -> list[str]:
    heights = " and ".join(f"{height:g} V" for height in bench.heights)
    production, kernel = (bench.production_solver, bench.production_ngspice), (bench.kernel_solver, bench.kernel_ngspice)

    def row(name: str, sides: tuple[Side, Side], ratio: float) -> str:
        own, theirs = sides
        return (f"| {name} | {own.pulses} / {theirs.pulses} | {own.cpu * 1e3:.1f} | {theirs.cpu * 1e3:.1f} | {ratio:.1f} | "
                f"{own.accepted}, {own.rejected}, {own.iterations} | {theirs.accepted}, {theirs.rejected}, "
                f"{theirs.iterations} |")

    return [
        "", "## Speed", "",
        f"Both figures run {bench.case.label} at {heights}, and both tools are timed by their own CPU time: the solver "
        "by the process's CPU clock, ngspice by the user and system time of its /proc stat file, copied by the deck "
        "before and after the pulses. Each ngspice job runs anew, outside the cache. Both tools solve the rest states "
        "that their pulses start from inside the clock. ngspice's start, model loading and delay run, and the solver's "
        "compilation are apart, below.",
        "",
        "The production figure, which the plan's floor of 100 judges, runs the bisections as the NRC runs them. "
        "ngspice's deck stops each pulse once its output reaches the failure level (`stop when`). The solver stops "
        "each pulse at its failure or once its stage outputs have settled, and starts every pulse from one rest "
        "state. The kernel figure runs the pulses of ngspice's bisections as one fixed list, each to the end of its "
        "window from a rest state solved anew, in both tools. It is reported only.",
        "",
        "| Figure | Pulses (solver / ngspice) | Solver CPU (ms) | ngspice CPU (ms) | Ratio | "
        "Solver steps (accepted, rejected, Newton iterations) | ngspice steps (accepted, rejected, iterations) |",
        "|---|---|---|---|---|---|---|",
        row("Production: bisections with the stop", production, bench.production_ratio),
        row("Kernel: fixed pulses to the window's end", kernel, bench.kernel_ratio),
        "",
        "Costs kept apart from both figures:",
        "",
        "| Item | Time |",
        "|---|---|",
        f"| A fresh process up to its first pulse, compiling the kernels | {bench.compile_call:.2f} s |",
        f"| A fresh process up to its first pulse, kernels from Numba's cache | {bench.cached_call:.3f} s |",
        f"| Circuit build from the tables | {bench.circuit_build * 1e3:.2f} ms |",
        f"| Reading or sweeping the tables in this run | {bench.table_load:.3f} s |",
        f"| ngspice sweep of the tables (CPU, both devices) | {bench.table_sweep_cpu:.1f} s |",
        f"| ngspice outside the clock in the production job: start, deck and model loading, and the delay run (CPU) | "
        f"{bench.ngspice_setup:.2f} s |",
    ]


# command

def main(argv: list[str]) -> int:
    import argparse
    import sys

    from ..runner import ngspice_release

    parser = argparse.ArgumentParser(prog="obol-noise solver-check",
                                     description="compare the noise solver with ngspice on critical durations and "
                                                 "noise pulses")
    parser.add_argument("--ci", action="store_true", help="run only CI's cases")
    parser.add_argument("--report", help="write the Markdown report here, with the benchmark")
    parser.add_argument("--build", default="build", help="build folder for runs and tables")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    args = parser.parse_args(argv)
    if args.ci and args.report:
        print("obol-noise solver-check: error: --ci runs a subset and writes no report", file=sys.stderr)
        return 2
    build = Path(args.build)
    try:
        # build or read the tables
        started = time.perf_counter()
        built = table_checks.build_tables((CONDITION.temp,), build, args.workers)
        table_time = time.perf_counter() - started
        device_tables = {result.table.model: result.table for result in built}

        # run the cases
        selected = cases(CI_CASES if args.ci else None)
        results = run_cases(selected, device_tables, built[0].floor, build, args.workers)
        for result in results:
            for duration in result.durations:
                state = "pass" if duration.passed else "MISS " + "; ".join(duration.problems())
                print(f"{result.case.label} critical duration at {duration.height:g} V: solver "
                      f"{duration.solver.describe()}, ngspice {duration.ngspice.describe()}: {state}")
            for figure in result.figures:
                state = "pass" if figure.passed else "MISS " + "; ".join(figure.problems())
                time_text = "-" if figure.time_error is None else f"{figure.time_error * 1e12:+.2f} ps"
                print(f"{result.case.label} {figure.kind} {figure.pulse.height:g} V "
                      f"{figure.pulse.duration * 1e12:.2f} ps: deviation {figure.solver.deviation:.4f} V against "
                      f"{figure.ngspice.deviation:.4f} V ({figure.deviation_error:+.2%} of VDD), failure time "
                      f"{time_text}: {state}")
        misses = [result for result in results if not result.passed]

        if args.report:
            # measure the added charge and the rest states
            added, rests = {}, []
            cell = netlist.read_cell("nand4_1")
            for result in results:
                case = result.case
                rests.append((case.label, result.rest_solver, result.rest_ngspice))
                if (case.cell, case.group.pin, case.polarity, case.load) == ("nand4_1", "D", "rise", LOADS[0]):
                    levels = rest_levels(cell, case.group, case.polarity, result.rest_solver, CONDITION.vdd)
                    added["nand4_1 | Y | A, B and C high, D low"] = added_capacitance(
                        cell, device_tables, "Y", levels, CONDITION.vdd)

            # run the benchmark and write
            sweep_cpu = sum(result.cpu for result in built)
            bench_result = next(result for result in results
                                if (result.case.cell, result.case.group.pin, result.case.polarity,
                                    result.case.load) == ("nand4_1", "D", "rise", LOADS[0]))
            bench = run_benchmark(bench_result.case, bench_result.settle, device_tables, table_time, sweep_cpu, build,
                                  args.workers)
            command = "obol-noise solver-check " + " ".join(argv)
            text = report(results, built, bench, added, rests, command.strip(), ngspice_release())
            Path(args.report).parent.mkdir(parents=True, exist_ok=True)
            Path(args.report).write_text(text)
            print(f"wrote {args.report}")

        if misses:
            print(f"FAIL {len(misses)} of {len(results)} cases miss: "
                  f"{', '.join(result.case.label for result in misses)}")
            return 1
        print(f"PASS all {len(results)} cases")
        return 0
    except ObolError as error:
        print(f"obol-noise solver-check: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("obol-noise solver-check: interrupted; finished ngspice runs and tables are kept in the cache",
              file=sys.stderr)
        return 130
