"""Noise solver against ngspice"""

import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, liberty, netlist, reference, sensitize, solver, tables
from .errors import ObolError
from .model import Cell, TimingGroup
from .pulse import EDGE, START, Pulse, settling_time
from .timing import bilinear

# condition of the check
CONDITION = kit.Corner("tt_027C_1v80", "tt", 1.80, 27.0)
LIBERTY = Path("liberty/obol_sc_hd__tt_025C_1v80.lib")

# cases: cell, pin and side state (None takes the pin's one group)
CASES = (("nand4_1", "A", None), ("nand4_1", "D", None), ("xor2_1", "A", (("B", 1),)))
LOADS = (2e-15, 12e-15)
POLARITIES = ("rise", "fall")

# the cases that CI runs and gates
CI_CASES = (("nand4_1", "D", None, 2e-15),)

# bounds: deviation as a share of VDD, failure time as a share or a floor
DEVIATION_BOUND = 0.02
TIME_BOUND = 0.05
TIME_FLOOR = 2e-12

# pulse choice: bisection counts and the shares of the critical values
BISECTION_STEPS = 40
DURATION_RESOLUTION = 0.25e-12
HEIGHT_RESOLUTION = 0.25e-3
LONGEST = 2e-9
LOWEST_HEIGHT = 0.02
EARLY_DURATION_SHARE = 3.0
BOUNDARY_DURATION_SHARE = 2.0
BOUNDARY_HEIGHT_SHARE = 1.03
PASS_HEIGHT_SHARE = 0.8
KINDS = ("early", "boundary", "pass")

# the benchmark's one-pulse time is the median of repeats
ONE_PULSE_REPEATS = 5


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


@dataclass
class CaseResult:
    case: Case
    settle: float
    full_duration: float
    critical_height: float
    figures: list[PulseFigure] = field(default_factory=list)
    rest_solver: dict[str, float] = field(default_factory=dict)
    rest_ngspice: dict[str, float] = field(default_factory=dict)

    @property
    def passed(self) -> bool:
        return all(figure.passed for figure in self.figures)


def group_of(cell: Cell, pin: str, side) -> TimingGroup:
    """The timing group of a pin, picked by its side state where the pin has several."""
    groups = [group for group in sensitize.timing_groups(cell) if group.pin == pin]
    if side is not None:
        groups = [group for group in groups if group.side == tuple(side)]
    if len(groups) != 1:
        raise ObolError(f"{cell.short} pin {pin}: {len(groups)} timing groups match, expected one")
    return groups[0]


def output_edge(group: TimingGroup, polarity: str) -> str:
    """Output edge that a pulse's leading edge drives."""
    if group.sense == "positive_unate":
        return polarity
    return "fall" if polarity == "rise" else "rise"


def arc_delay(delays, group: TimingGroup, polarity: str, load: float) -> float:
    """The arc's delay in seconds at the load and the table's smallest transition."""
    key = (group.cell, group.pin, group.output, group.when)
    if key not in delays:
        raise ObolError(f"{LIBERTY} holds no timing group {group.cell} {group.pin} when {group.when}")
    transitions, loads, values = delays[key]["cell_" + output_edge(group, polarity)]
    picofarads = load * 1e12
    if not loads[0] <= picofarads <= loads[-1]:
        raise ObolError(f"load {load * 1e15:g} fF is outside the {group.cell} {group.pin} table")
    return bilinear(transitions, loads, values, transitions[0], picofarads) * 1e-9


def fails(circuit, pulse: Pulse, settle: float) -> bool:
    return solver.simulate(circuit, pulse, settle, stop_on_failure=True).failed


def bisect(low: float, high: float, resolution: float, failing) -> float:
    """Smallest failing value between a passing low and a failing high, both simulated."""
    if failing(low):
        raise ObolError(f"bracket end {low:g} already fails")
    if not failing(high):
        raise ObolError(f"bracket end {high:g} does not fail")
    for _ in range(BISECTION_STEPS):
        if high - low <= resolution:
            return high
        middle = 0.5 * (low + high)
        if failing(middle):
            high = middle
        else:
            low = middle
    raise ObolError(f"bisection did not reach {resolution:g} within {BISECTION_STEPS} steps")


def choose_pulses(circuit, polarity: str, vdd: float, settle: float) -> tuple[float, float, list[tuple[str, Pulse]]]:
    """Three pulses from the solver's own curve: one that fails early, one at the boundary, one that passes."""
    def at_duration(duration):
        return fails(circuit, Pulse(polarity, vdd, duration), settle)

    # find the full-height critical duration
    if at_duration(EDGE):
        full = EDGE
    else:
        full = bisect(EDGE, LONGEST, DURATION_RESOLUTION, at_duration)

    # find the critical height at a longer duration
    duration = min(BOUNDARY_DURATION_SHARE * full, LONGEST)

    def at_height(height):
        return fails(circuit, Pulse(polarity, height, duration), settle)
    critical = bisect(LOWEST_HEIGHT * vdd, vdd, HEIGHT_RESOLUTION, at_height)

    pulses = [
        ("early", Pulse(polarity, vdd, min(EARLY_DURATION_SHARE * full, LONGEST))),
        ("boundary", Pulse(polarity, min(BOUNDARY_HEIGHT_SHARE * critical, vdd), duration)),
        ("pass", Pulse(polarity, PASS_HEIGHT_SHARE * critical, duration)),
    ]
    return full, critical, pulses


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


def run_cases(selected: list[Case], device_tables: dict, build: Path, workers: int | None,
              liberty_path: Path = LIBERTY, log=print) -> list[CaseResult]:
    """Choose each case's pulses with the solver, then run them in both."""
    vdd = CONDITION.vdd
    delays = liberty.read_delays(liberty_path)
    cells = {case.cell: netlist.read_cell(case.cell) for case in selected}
    results, jobs = [], []

    # choose the pulses and simulate them in the solver
    for number, case in enumerate(selected, 1):
        cell = cells[case.cell]
        settle = settling_time(arc_delay(delays, case.group, case.polarity, case.load))
        circuit = solver.build_circuit(cell, case.group, device_tables, vdd, case.load)
        full, critical, pulses = choose_pulses(circuit, case.polarity, vdd, settle)
        log(f"[{number}/{len(selected)}] {case.label}: full-height duration {full * 1e12:.2f} ps, "
            f"critical height {critical:.4f} V at {min(BOUNDARY_DURATION_SHARE * full, LONGEST) * 1e12:.2f} ps")
        result = CaseResult(case, settle, full, critical)
        for kind, pulse in pulses:
            outcome = solver.simulate(circuit, pulse, settle, stop_on_failure=False)
            result.figures.append(PulseFigure(case, kind, pulse, vdd, outcome, None))
        results.append(result)
        jobs.append(reference.pulse_job(cell, case.group, CONDITION, case.load, [pulse for _, pulse in pulses],
                                        settle, name=f"{case.label} pulses"))

    # run the same pulses in ngspice
    from .runner import run
    values = run(jobs, build, workers, log)
    for result, job, found in zip(results, jobs, values):
        runs = reference.read_pulses(found, [figure.pulse for figure in result.figures], CONDITION, job.name)
        for figure, pulse_run in zip(result.figures, runs):
            figure.ngspice = pulse_run
        result.rest_solver = result.figures[0].solver.dc
        result.rest_ngspice = reference.read_rest(found, cells[result.case.cell], job.name)[result.case.polarity]
    return results


def revision() -> str:
    from .build import revision as source_revision

    return source_revision()


# benchmark

@dataclass
class Benchmark:
    case: Case
    pulses: list[Pulse]
    compile_call: float        # s, the first pulse of a fresh process that compiles the kernels
    cached_call: float         # s, the same with Numba's cache
    one_pulse: float           # s, the solver's time for one pulse
    all_pulses: float          # s, for every pulse of the bisection
    steps: int
    newton: int
    circuit_build: float       # s
    table_load: float          # s, reading the stored tables
    table_sweep_cpu: float     # s of ngspice CPU that swept the tables
    ngspice_one: float         # s of ngspice CPU for the first pulse, after the model load
    ngspice_all: float         # s of ngspice CPU for every pulse, after the model load
    ngspice_job: float         # s of ngspice CPU for the whole job of every pulse
    cached: bool               # ngspice's times come from an earlier run's logs

    @property
    def ratio_one(self) -> float:
        return self.ngspice_one / self.one_pulse

    @property
    def ratio_all(self) -> float:
        return self.ngspice_all / self.all_pulses


def bisection_pulses(circuit, polarity: str, vdd: float, settle: float, steps: int) -> list[Pulse]:
    """The pulses that a bisection on duration at full height runs, both bracket ends first."""
    low, high = EDGE, LONGEST
    pulses = [Pulse(polarity, vdd, low), Pulse(polarity, vdd, high)]
    while len(pulses) < steps:
        middle = 0.5 * (low + high)
        pulse = Pulse(polarity, vdd, middle)
        pulses.append(pulse)
        if fails(circuit, pulse, settle):
            high = middle
        else:
            low = middle
    return pulses


FIRST_CALL = """
import sys, time
from pathlib import Path
sys.path.insert(0, {package!r})
started = time.perf_counter()
from obol_noise import netlist, pulse, solver, solver_check, tables
imported = time.perf_counter() - started
device_tables = tables.load_tables({temp!r}, Path({build!r}), workers=1, log=lambda text: None)
cell = netlist.read_cell({cell!r})
circuit = solver.build_circuit(cell, solver_check.group_of(cell, {pin!r}, {side!r}), device_tables, {vdd!r}, {load!r})
started = time.perf_counter()
solver.simulate(circuit, pulse.Pulse({polarity!r}, {vdd!r}, 3 * pulse.EDGE), {settle!r})
print("first_call", imported, time.perf_counter() - started)
"""


def first_calls(case: Case, settle: float, build: Path, pending_list: Path) -> tuple[float, float]:
    """The first pulse of a fresh process: with Numba compiling, then with its cache, in a copy of the package."""
    import shutil
    import sys
    import tempfile

    with tempfile.TemporaryDirectory(prefix="obol-kernels-") as folder:
        shutil.copytree(Path(__file__).parent, Path(folder) / "obol_noise",
                        ignore=shutil.ignore_patterns("__pycache__"))
        script = FIRST_CALL.format(package=folder, temp=CONDITION.temp, build=str(Path(build).resolve()),
                                   pending=str(Path(pending_list).resolve()),
                                   cell=case.cell, pin=case.group.pin, side=case.group.side, vdd=CONDITION.vdd,
                                   load=case.load, polarity=case.polarity, settle=settle)
        found = []
        for _ in range(2):
            done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=folder)
            lines = [line.split() for line in done.stdout.splitlines() if line.startswith("first_call ")]
            if done.returncode != 0 or len(lines) != 1:
                raise ObolError(f"first-call measurement failed:\n{done.stderr[-2000:]}")
            found.append(float(lines[0][2]))
    return found[0], found[1]


def run_benchmark(case: Case, device_tables: dict, table_load: float, table_sweep_cpu: float, build: Path,
                  workers: int | None, pending_list: Path, liberty_path: Path = LIBERTY,
                  steps: int = BISECTION_STEPS, log=print) -> Benchmark:
    """The solver and ngspice on the same pulses of one bisection, side by side."""
    from .runner import job_folder, run

    vdd = CONDITION.vdd
    cell = netlist.read_cell(case.cell)
    settle = settling_time(arc_delay(liberty.read_delays(liberty_path), case.group, case.polarity, case.load))

    # time the circuit and the first call
    started = time.perf_counter()
    circuit = solver.build_circuit(cell, case.group, device_tables, vdd, case.load)
    circuit_build = time.perf_counter() - started
    compile_call, cached_call = first_calls(case, settle, build, pending_list)
    log(f"first pulse of a fresh process: {compile_call:.2f} s compiling, {cached_call:.3f} s from Numba's cache")

    # time the solver on the bisection's pulses
    pulses = bisection_pulses(circuit, case.polarity, vdd, settle, steps)
    repeats = []
    for _ in range(ONE_PULSE_REPEATS):
        started = time.perf_counter()
        solver.simulate(circuit, pulses[0], settle)
        repeats.append(time.perf_counter() - started)
    one_pulse = sorted(repeats)[len(repeats) // 2]
    total_steps = total_newton = 0
    started = time.perf_counter()
    for pulse in pulses:
        outcome = solver.simulate(circuit, pulse, settle)
        total_steps += outcome.steps
        total_newton += outcome.newton
    all_pulses = time.perf_counter() - started
    log(f"solver: {one_pulse * 1e3:.3f} ms for one pulse, {all_pulses * 1e3:.2f} ms for {len(pulses)}, "
        f"{total_steps} steps, {total_newton} Newton iterations")

    # run the same pulses in ngspice with its own CPU clock
    jobs = [reference.pulse_job(cell, case.group, CONDITION, case.load, pulses[:1], settle,
                                name=f"{case.label} benchmark 1 pulse", clock=True),
            reference.pulse_job(cell, case.group, CONDITION, case.load, pulses, settle,
                                name=f"{case.label} benchmark {len(pulses)} pulses", clock=True)]
    from .runner import run_with_usage
    results = run_with_usage(jobs, build, workers, log)
    ngspice_one = reference.read_clock(job_folder(jobs[0], build) / "deck.log")
    ngspice_all = reference.read_clock(job_folder(jobs[1], build) / "deck.log")
    log(f"ngspice: {ngspice_one * 1e3:.1f} ms for one pulse, {ngspice_all * 1e3:.0f} ms for {len(pulses)}")
    return Benchmark(case, pulses, compile_call, cached_call, one_pulse, all_pulses, total_steps, total_newton, circuit_build,
                     table_load, table_sweep_cpu, ngspice_one, ngspice_all, results[1][1].cpu, results[0][1].cached or results[1][1].cached)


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


# misses and the open-items list

def pending_key(case: Case) -> str:
    return f"noise:solver:{case.cell}.{case.group.pin}"


def check_pending(results: list[CaseResult], keys: set[str]) -> list[str]:
    """Problems with the list: a miss without its row, or a row of a pin whose cases all pass."""
    problems = []
    missed = {pending_key(result.case) for result in results if not result.passed}
    ran = {pending_key(result.case) for result in results}
    for key in sorted(missed - keys):
        problems.append(f"{key} misses but stands on no row of the open-items list")
    for key in sorted((keys & ran) - missed):
        problems.append(f"{key} stands on the open-items list but every case of it passes; remove the row")
    return problems


# report

def _ps(value: float | None) -> str:
    return "-" if value is None else f"{(value - START) * 1e12:.2f}"


def report(results: list[CaseResult], built: list, bench: Benchmark | None, added: dict[str, float],
           rests: list[tuple[str, str, dict[str, float], dict[str, float]]], command: str, version: str) -> str:
    vdd = CONDITION.vdd
    lines = [
        "# Noise solver against ngspice, tt at 27 C",
        "",
        f"Generated by `{command}` at revision {revision()} with {version}. The solver integrates every net of the",
        "cell that is not a supply or an input from the device tables below; ngspice runs the kit's netlist with the",
        "same pulses in `obol_noise/decks/pulse.sp`, whose failure test is its own. Failure times count from the",
        f"pulse's start at {START * 1e12:g} ps. The settling window is three times the arc's delay at the load and the",
        f"smallest transition of `{LIBERTY}` (25 C) plus 50 ps.",
        "",
        "## Device tables",
        "",
        "Each table's capacitances at one bias are held within 2% of a second ngspice measurement of the same",
        "device: the gate and bulk rows of an AC analysis, the drain and source rows of ngspice's own charges 1 mV",
        "either side with the overlap and junction capacitance that ngspice gives there. The drain and source rows",
        "by AC are listed only, because BSIM4's AC capacitances split the channel charge between drain and source",
        "differently from the charges that its transient integrates (see `doc/design_review.rst`, N2). A miss",
        "stands on `signoff/pending`.",
        "",
        "| Device | Temperature (C) | Points | Worst held capacitance that passes | Misses | Worst drain or source row by AC |",
        "|---|---|---|---|---|---|",
    ]
    for result in built:
        table = result.table
        points = f"{len(table.gate)} x {len(table.drain)} x {len(table.bulk)}"
        held = [check for check in result.checks if check.gated]
        passing = [check for check in held if check.error <= tables.CHECK_BOUND]
        misses = [check.describe() for check in held if check.error > tables.CHECK_BOUND]
        lines.append(f"| {table.model} | {table.temp:g} | {points} | {tables.worst_check(passing).describe()} | "
                     f"{'; '.join(misses) or 'none'} | {result.worst_partition.describe()} |")

    lines += ["", "## Added overlap and junction charge", "",
              "Charge that the tables add to the intrinsic charge at the output as it swings from 0 V to VDD,",
              "divided by VDD, with the other nets at rest. The gate levels move only the overlap charge's",
              "offset, so the figure holds for either level of D.", "",
              "| Cell | Net | Gates | Added capacitance (fF) | Load (fF) |", "|---|---|---|---|---|"]
    for label, value in added.items():
        lines.append(f"{label} | {value * 1e15:.3f} | 2 |")

    lines += ["", "## Rest state", "", "DC voltages before each pulse polarity, solver against ngspice's operating point.",
              "", "| Case | Net | Solver (V) | ngspice (V) | Difference (mV) |", "|---|---|---|---|---|"]
    for label, polarity, own, theirs in rests:
        for net in theirs:
            lines.append(f"| {label} {polarity} | {net} | {own[net]:.4f} | {theirs[net]:.4f} | "
                         f"{(own[net] - theirs[net]) * 1e3:+.2f} |")

    lines += ["", "## Pulses", "",
              f"Bounds: largest deviation within {DEVIATION_BOUND:.0%} of VDD, failure time within {TIME_BOUND:.0%} or "
              f"{TIME_FLOOR * 1e12:g} ps, whichever is larger.", "",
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
              "| Cell | Pin | Worst deviation error (% VDD) | Worst failure-time error | Cases | Misses |",
              "|---|---|---|---|---|---|"]
    pins: dict[tuple[str, str], list[PulseFigure]] = {}
    for result in results:
        pins.setdefault((result.case.cell, result.case.group.pin), []).extend(result.figures)
    for (cell, pin), figures in pins.items():
        deviation = max(figures, key=lambda figure: abs(figure.deviation_error))
        timed = [figure for figure in figures if figure.time_error is not None]
        if timed:
            worst = max(timed, key=lambda figure: abs(figure.time_error) / figure.time_bound)
            time_text = (f"{worst.time_error * 1e12:+.2f} ps against {worst.time_bound * 1e12:.2f} ps "
                         f"({worst.case.polarity} {worst.case.load * 1e15:g} fF {worst.kind})")
        else:
            time_text = "-"
        misses = sum(1 for figure in figures if not figure.passed)
        lines.append(f"| {cell} | {pin} | {deviation.deviation_error:+.2%} ({deviation.case.polarity} "
                     f"{deviation.case.load * 1e15:g} fF {deviation.kind}) | {time_text} | {len(figures)} | {misses} |")

    if bench is not None:
        lines += ["", "## Speed", "",
                  f"The benchmark runs the {len(bench.pulses)} pulses of one bisection on duration at full height "
                  f"({bench.case.label}) in the solver and in ngspice, one after the other in one run. ngspice's time is "
                  "its own CPU time between the model load and the end of the last pulse (`rusage totalcputime`)."
                  + (" ngspice's times come from cached logs of an earlier run of the same decks." if bench.cached else ""),
                  "", "| Figure | Solver | ngspice | Ratio |", "|---|---|---|---|",
                  f"| One pulse | {bench.one_pulse * 1e3:.3f} ms | {bench.ngspice_one * 1e3:.1f} ms | {bench.ratio_one:.0f} |",
                  f"| {len(bench.pulses)} pulses | {bench.all_pulses * 1e3:.2f} ms | {bench.ngspice_all * 1e3:.0f} ms | "
                  f"{bench.ratio_all:.0f} |",
                  "", "Where the solver's time goes:", "",
                  "| Item | Time |", "|---|---|",
                  f"| First pulse of a fresh process, compiling the kernels | {bench.compile_call:.2f} s |",
                  f"| First pulse of a fresh process, kernels from Numba's cache | {bench.cached_call:.3f} s |",
                  f"| Circuit build from the tables | {bench.circuit_build * 1e3:.2f} ms |",
                  f"| Reading the stored tables | {bench.table_load:.3f} s |",
                  f"| ngspice sweep of the tables (CPU, both devices) | {bench.table_sweep_cpu:.1f} s |",
                  f"| Steps and Newton iterations of the {len(bench.pulses)} pulses | {bench.steps} steps, "
                  f"{bench.newton} iterations, {bench.all_pulses / max(bench.newton, 1) * 1e6:.2f} us an iteration |",
                  f"| ngspice job of the {len(bench.pulses)} pulses, model load included (CPU) | {bench.ngspice_job:.2f} s |",
                  "",
                  f"The plan's floor is 100 times faster than ngspice and its target 1,000 times."]
    return "\n".join(lines) + "\n"


# command

def main(argv: list[str]) -> int:
    import argparse
    import sys

    from .runner import ngspice_release

    parser = argparse.ArgumentParser(prog="obol-noise solver-check",
                                     description="compare the noise solver with ngspice on noise pulses")
    parser.add_argument("--ci", action="store_true", help="run only CI's cases and fail on any miss")
    parser.add_argument("--report", help="write the Markdown report here, with the benchmark")
    parser.add_argument("--build", default="build", help="build folder for runs and tables")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    parser.add_argument("--liberty", default=str(LIBERTY), help="library whose delays set the settling windows")
    parser.add_argument("--pending", default="signoff/pending", help="open-items list that names every miss")
    args = parser.parse_args(argv)
    if args.ci and args.report:
        print("obol-noise solver-check: error: --ci runs a subset and writes no report", file=sys.stderr)
        return 2
    build, liberty_path = Path(args.build), Path(args.liberty)
    try:
        # build or read the tables
        started = time.perf_counter()
        built = tables.build_tables((CONDITION.temp,), build, args.workers)
        table_time = time.perf_counter() - started
        device_tables = {result.table.model: result.table for result in built}

        # run the cases
        selected = cases(CI_CASES if args.ci else None)
        results = run_cases(selected, device_tables, build, args.workers, liberty_path)
        for result in results:
            for figure in result.figures:
                state = "pass" if figure.passed else "MISS " + "; ".join(figure.problems())
                time_text = "-" if figure.time_error is None else f"{figure.time_error * 1e12:+.2f} ps"
                print(f"{result.case.label} {figure.kind}: deviation {figure.solver.deviation:.4f} V against "
                      f"{figure.ngspice.deviation:.4f} V ({figure.deviation_error:+.2%} of VDD), failure time "
                      f"{time_text}: {state}")
        misses = [result for result in results if not result.passed]

        if args.ci:
            if misses:
                print(f"FAIL {len(misses)} of {len(results)} cases miss")
                return 1
            print(f"PASS all {len(results)} cases")
            return 0

        # hold the misses to the open-items list
        keys = tables.listed_keys(Path(args.pending))
        problems = check_pending(results, keys)
        for problem in problems:
            print(f"FAIL {problem}")
        print(f"{len(results) - len(misses)} of {len(results)} cases pass; misses: "
              f"{', '.join(sorted({pending_key(result.case) for result in misses})) or 'none'}")

        if args.report:
            # measure the added charge and the rest states
            added, rests = {}, []
            cell = netlist.read_cell("nand4_1")
            for result in results:
                case = result.case
                rests.append((case.label, "rest", result.rest_solver, result.rest_ngspice))
                if (case.cell, case.group.pin, case.polarity, case.load) == ("nand4_1", "D", "rise", LOADS[0]):
                    levels = rest_levels(cell, case.group, case.polarity, result.rest_solver, CONDITION.vdd)
                    added["| nand4_1 | Y | A, B and C high, D low"] = added_capacitance(
                        cell, device_tables, "Y", levels, CONDITION.vdd)

            # run the benchmark and write
            sweep_cpu = sum(result.cpu for result in built)
            bench_case = next(case for case in selected
                              if (case.cell, case.group.pin, case.load) == ("nand4_1", "D", LOADS[0]))
            bench = run_benchmark(bench_case, device_tables, table_time, sweep_cpu, build, args.workers,
                                  Path(args.pending), liberty_path)
            command = "obol-noise solver-check " + " ".join(argv)
            text = report(results, built, bench, added, rests, command.strip(), ngspice_release())
            Path(args.report).parent.mkdir(parents=True, exist_ok=True)
            Path(args.report).write_text(text)
            print(f"wrote {args.report}")
        return 1 if problems else 0
    except ObolError as error:
        print(f"obol-noise solver-check: error: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print("obol-noise solver-check: interrupted; finished ngspice runs and tables are kept in the cache",
              file=sys.stderr)
        return 130
