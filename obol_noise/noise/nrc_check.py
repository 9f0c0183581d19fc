"""NRCs and psi against ngspice"""

import argparse
import csv
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, netlist, runner, sensitize
from ..errors import ObolError
from ..model import Cell, TimingGroup
from . import bisection, nrc, nrc_reference, reference, solver, table_checks, table_scans, windows
from .bisection import LONGEST, Bisection, reach
from .nrc import LOADS
from .pulse import POLARITIES
from .solver_check import Case, Counter, Side, check_range_ends, group_of

# whole curves of the bench, both polarities: cell, pin and side state
WHOLE = (("nand4_1", "D", None), ("xor2_1", "A", (("B", 1),)))

# one height of four more groups: cell, pin, side state and polarity
# A side state of None takes the stack rule's state for that polarity.
SINGLE = (
    ("o21ai_4", "B1", (("A1", 1), ("A2", 0)), "fall"),
    ("mux2i_1", "A0", None, "rise"),
    ("nor3_2", "A", None, "fall"),
    ("a2111oi_1", "D1", None, "rise"),
)

# height of the single points as a share of VDD
# 0.6 VDD is 1.08 V, between the tables' gate lines, and every SINGLE group fails there by D_max.
SINGLE_SHARE = 0.6

# bounds: critical duration as a share or a floor, psi as a share
DURATION_SHARE = 0.05
DURATION_FLOOR = 2e-12
PSI_BOUND = 0.05

# conditions of the curves
PROCESS = "tt"
VDD = 1.80


@dataclass
class DurationPoint:
    """A critical duration at one height, in the solver and in ngspice.

    Where one side stops at an end of its bracket, its duration is that end, so the error is the
    least that the runs show. Both sides at the same end stop the check.
    """
    label: str
    height: float
    vdd: float
    solver: Bisection
    ngspice: Bisection

    def __post_init__(self) -> None:
        check_range_ends(self.solver, self.ngspice, f"{self.label} at {self.height:g} V")

    @property
    def error(self) -> float:
        return reach(self.solver) - reach(self.ngspice)

    @property
    def bound(self) -> float:
        return max(DURATION_SHARE * reach(self.ngspice), DURATION_FLOOR)

    @property
    def share(self) -> float:
        return abs(self.error) / self.bound

    @property
    def unseen(self) -> bool:
        return nrc.unseen(self.height, self.vdd)

    def describe(self) -> str:
        return (f"{self.label} at {self.height:g} V: {self.solver.describe()} against {self.ngspice.describe()}, "
                f"{self.share:.3f} of the bound")


@dataclass
class CurveFigure:
    """A whole curve in the solver and in ngspice, with the solver's durations at ngspice's heights."""
    case: Case
    solver: nrc.Curve
    ngspice: nrc.Curve
    points: list[DurationPoint] = field(default_factory=list)

    def __post_init__(self) -> None:
        if not (self.solver.fails or self.ngspice.fails):
            raise ObolError(f"{self.case.label}: neither the solver nor ngspice fails by {LONGEST * 1e9:g} ns, which "
                            f"a fault that both decks share, such as a side input that blocks the pin, also gives")

    @property
    def psi_error(self) -> float:
        """The solver's psi less ngspice's, as a share of ngspice's."""
        own, theirs = self.solver.psi, self.ngspice.psi
        if theirs == 0.0:
            raise ObolError(f"{self.case.label}: ngspice's psi is 0 V ns, with no failure below VDD by "
                            f"{LONGEST * 1e9:g} ns, but the solver's psi is {own:.4g} V ns")
        return (own - theirs) / theirs

    def height_errors(self) -> list[tuple[float, float, float]]:
        """(duration, solver's height, ngspice's height) at each fixed duration."""
        return [(duration, self.solver.height_at(duration), self.ngspice.height_at(duration))
                for duration in nrc.HEIGHT_DURATIONS]

    def passed(self) -> bool:
        return (abs(self.psi_error) <= PSI_BOUND
                and all(point.share <= 1.0 for point in self.points if point.unseen))


def worst_point(points: list[DurationPoint]) -> DurationPoint:
    """The point no table saw whose duration lies furthest from ngspice's, as a share of its bound."""
    compared = [point for point in points if point.unseen]
    if not compared:
        raise ObolError("no duration point lies between the tables' gate lines")
    return max(compared, key=lambda point: point.share)


def worst_psi(figures: list[CurveFigure]) -> CurveFigure:
    """The curve whose psi lies furthest from ngspice's."""
    if not figures:
        raise ObolError("no curves to pick a worst psi from")
    return max(figures, key=lambda figure: abs(figure.psi_error))


def worst_height(figures: list[CurveFigure]) -> tuple[CurveFigure, float, float, float]:
    """The fixed-duration height furthest from ngspice's: curve, duration and both heights."""
    found = [(figure, *errors) for figure in figures for errors in figure.height_errors()]
    if not found:
        raise ObolError("no curves to pick a worst height from")
    return max(found, key=lambda item: abs(item[2] - item[3]))


# groups and windows

def rule_group(cell: Cell, pin: str, polarity: str) -> TimingGroup:
    """The pin's group whose side state the stack rule gives for the pulse's leading edge."""
    groups = [group for group in sensitize.timing_groups(cell) if group.pin == pin and polarity in group.rule]
    if len(groups) != 1:
        raise ObolError(f"{cell.short} pin {pin}: the stack rule marks {len(groups)} states for a {polarity} "
                        f"pulse, expected one")
    return groups[0]


def bench_cases(cells: dict[str, Cell]) -> tuple[list[Case], list[Case]]:
    """Whole-curve cases and single-height cases of the bench, at the first load."""
    whole = []
    for cell_name, pin, side in WHOLE:
        for polarity in POLARITIES:
            group = (group_of(cells[cell_name], pin, side) if side is not None
                     else rule_group(cells[cell_name], pin, polarity))
            whole.append(Case(cell_name, group, polarity, LOADS[0]))
    single = []
    for cell_name, pin, side, polarity in SINGLE:
        group = (group_of(cells[cell_name], pin, side) if side is not None
                 else rule_group(cells[cell_name], pin, polarity))
        single.append(Case(cell_name, group, polarity, LOADS[0]))
    return whole, single


# comparisons

def compare_curve(case: Case, circuit, settle: float, ngspice: nrc.Curve) -> CurveFigure:
    """The solver's own curve, and its durations at ngspice's heights."""
    own = nrc.solver_curve(circuit, case.polarity, settle)
    heights = [height for height, _ in ngspice.durations]
    found = nrc.solver_durations(circuit, case.polarity, settle, heights)
    points = [DurationPoint(case.label, height, circuit.vdd, result, theirs)
              for (height, result), (_, theirs) in zip(found, ngspice.durations)]
    return CurveFigure(case, own, ngspice, points)


def compare_single(case: Case, circuit, settle: float, ngspice: Bisection, height: float) -> DurationPoint:
    (_, result), = nrc.solver_durations(circuit, case.polarity, settle, [height])
    return DurationPoint(case.label, height, circuit.vdd, result, ngspice)


def _print_point(point: DurationPoint, log) -> None:
    seen = "" if point.unseen else ", on a gate line"
    log(f"  {point.height:.5f} V: solver {point.solver.describe()}, ngspice {point.ngspice.describe()}, "
        f"{point.share:.3f} of the bound{seen}")


# bench

def bench_environment() -> dict[str, str]:
    """signoff's settings of the bench's corner."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ObolError(f"the bench runs under signoff, which sets {', '.join(missing)}")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            value = float(found[name])
        except ValueError:
            raise ObolError(f"{name} is {found[name]!r}, which is no number") from None
        if not math.isfinite(value):
            raise ObolError(f"{name} is {found[name]!r}, which is no finite number")
    if found["SIGNOFF_PROCESS"] != PROCESS:
        raise ObolError(f"the device tables are of process {PROCESS}, but the corner's is {found['SIGNOFF_PROCESS']}")
    if not abs(float(found["SIGNOFF_VDD"]) - windows.WINDOW_VDD) <= 1e-9:
        raise ObolError(f"the device tables' current floor covers the settling windows at {windows.WINDOW_VDD:g} V, "
                        f"but the corner's VDD is {found['SIGNOFF_VDD']} V")
    return found


def run_bench(settings: dict[str, str], build: Path, workers: int | None, log) -> tuple[list[CurveFigure],
                                                                                      list[DurationPoint]]:
    """Whole curves and single heights of the bench's sample at one corner, in ngspice and the solver."""
    temp = float(settings["SIGNOFF_TEMP"])
    corner = kit.Corner(settings["SIGNOFF_CORNER"], PROCESS, VDD, temp)
    header, cells_path = Path(settings["SIGNOFF_HEADER"]), Path(settings["SIGNOFF_NETLIST"])
    names = sorted({entry[0] for entry in WHOLE + SINGLE})
    cells = {name: netlist.read_cell(name, cells_path) for name in names}
    whole, single = bench_cases(cells)
    height = bisection.round_value(SINGLE_SHARE * VDD)

    # find ngspice's curves and single durations, each deck with its own window
    jobs = [nrc_reference.reference_job(cells[case.cell], case.group, corner, case.load, case.polarity,
                                        header=header, netlist=cells_path, name=f"{case.label} curve")
            for case in whole]
    jobs += [reference.bisection_job(cells[case.cell], case.group, corner, case.load,
                                     [reference.Request(case.polarity, height)], name=f"{case.label} at {height:g} V",
                                     header=header, netlist=cells_path)
             for case in single]
    values = runner.run(jobs, build, workers, log)
    curves = [nrc_reference.read_reference(found, cells[case.cell], case.polarity, VDD, job.name)
              for case, job, found in zip(whole, jobs, values)]
    singles = [reference.read_bisections(found, [reference.Request(case.polarity, height)], corner, job.name)
               for case, job, found in zip(single, jobs[len(whole):], values[len(whole):])]

    # run the solver on the same cases with the decks' windows
    device_tables, floor = table_checks.load_tables(temp, build, workers, log)
    figures = []
    for case, (window, curve) in zip(whole, curves):
        log(f"{case.label}: delay {window.delay * 1e12:.3f} ps in ngspice, settling window {window.settle * 1e12:.2f} ps")
        table_scans.check_window(floor, window.settle, case.label)
        circuit = solver.build_circuit(cells[case.cell], case.group, device_tables, VDD, case.load)
        figure = compare_curve(case, circuit, window.settle, curve)
        log(f"{case.label}: psi {figure.solver.psi:.4f} against {figure.ngspice.psi:.4f} V ns "
            f"({figure.psi_error:+.2%})")
        for point in figure.points:
            _print_point(point, log)
        figures.append(figure)
    points = []
    for case, (window, runs) in zip(single, singles):
        log(f"{case.label}: delay {window.delay * 1e12:.3f} ps in ngspice, settling window {window.settle * 1e12:.2f} ps")
        table_scans.check_window(floor, window.settle, case.label)
        circuit = solver.build_circuit(cells[case.cell], case.group, device_tables, VDD, case.load)
        point = compare_single(case, circuit, window.settle, runs[0].result, height)
        log(f"{case.label}:")
        _print_point(point, log)
        points.append(point)
    return figures, points


def write_points(path: Path, figures: list[CurveFigure], singles: list[DurationPoint]) -> None:
    """Every compared point as CSV."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "kind", "duration_ps", "height_v", "solver", "ngspice", "share", "unseen"])
        for figure in figures:
            for duration, own, theirs in figure.height_errors():
                writer.writerow([figure.case.label, "height", f"{duration * 1e12:.6g}", "", f"{own:.6g}",
                                 f"{theirs:.6g}", "", ""])
        for point in [point for figure in figures for point in figure.points] + singles:
            writer.writerow([point.label, "duration", "", f"{point.height:.6g}", f"{reach(point.solver) * 1e12:.6g}",
                             f"{reach(point.ngspice) * 1e12:.6g}", f"{point.share:.6g}", int(point.unseen)])


def bench_main(argv: list[str]) -> int:
    """signoff's NRC bench: print the worst duration share, psi error and height error at its corner."""
    parser = argparse.ArgumentParser(prog="obol-noise nrc-bench", description=bench_main.__doc__)
    parser.add_argument("--build", default="build", help="build folder for runs and tables (default: build)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    args = parser.parse_args(argv)

    def log(text: str) -> None:
        print(text, file=sys.stderr, flush=True)

    try:
        settings = bench_environment()
        figures, singles = run_bench(settings, Path(args.build), args.workers, log)
        points = [point for figure in figures for point in figure.points] + singles
        worst = worst_point(points)
        psi_worst = worst_psi(figures)
        height_figure, duration, own, theirs = worst_height(figures)
        write_points(Path(settings["SIGNOFF_DIR"]) / "nrc_points.csv", figures, singles)
    except ObolError as error:
        print(f"obol-noise nrc-bench: error: {error}", file=sys.stderr)
        return 1

    # print the figures
    log(f"worst duration: {worst.describe()}")
    log(f"worst psi: {psi_worst.case.label}, {psi_worst.solver.psi:.4f} against {psi_worst.ngspice.psi:.4f} V ns")
    log(f"worst height: {height_figure.case.label} at {duration * 1e12:g} ps, {own:.5f} against {theirs:.5f} V")
    print(f"duration_share = {worst.share:.6g}")
    print(f"psi_error_pct = {100.0 * abs(psi_worst.psi_error):.6g}")
    print(f"height_error_mv = {1e3 * abs(own - theirs):.6g}")
    return 0


# full run at one temperature

# the six cells of the specification
CELLS = ("nand4_1", "nor3_2", "a2111oi_1", "mux2i_1", "o21ai_4", "xor2_1")

# case of the speed benchmark
BENCHMARK = ("nand4_1", "D", None, "rise")


@dataclass
class PinState:
    """The psi of every side state of one pin and polarity at one load, and the rule's state."""
    cell: str
    pin: str
    polarity: str
    load: float
    psis: dict[str, float]           # when -> psi
    rule: list[str]                  # whens that the stack rule gives for this polarity

    @property
    def least_immune(self) -> str:
        """The state of the largest psi."""
        return max(self.psis, key=lambda when: self.psis[when])


def least_immune_states(curves: dict[Case, nrc.Curve]) -> list[PinState]:
    """For each pin, polarity and load, the psi of each side state and the state of the largest."""
    found: dict[tuple, PinState] = {}
    for case, curve in curves.items():
        key = (case.cell, case.group.pin, case.polarity, case.load)
        entry = found.setdefault(key, PinState(*key, {}, []))
        entry.psis[case.group.when] = curve.psi
        if case.polarity in case.group.rule:
            entry.rule.append(case.group.when)
    return list(found.values())


@dataclass
class Benchmark:
    """The solver's whole curve against the reference deck's, both by CPU."""
    case: Case
    solver: Side
    ngspice: Side
    ngspice_setup: float     # s of ngspice CPU outside its clock

    @property
    def ratio(self) -> float:
        return self.ngspice.cpu / self.solver.cpu


def run_benchmark(case: Case, cell: Cell, device_tables: dict, settle: float, corner: kit.Corner, build: Path,
                  workers: int | None, log) -> Benchmark:
    """One whole curve in the solver from a fresh circuit and in the reference deck run anew, whose window
    must be `settle`."""
    job = nrc_reference.reference_job(cell, case.group, corner, case.load, case.polarity,
                                      name=f"{case.label} benchmark curve", clock=True)
    values, usage = runner.run_with_usage([job], build, workers, log, refresh=True)[0]
    clock = reference.read_clock(runner.job_folder(job, build))
    _, theirs = nrc_reference.read_reference(values, cell, case.polarity, corner.vdd, job.name, settle)

    # warm the kernels, then time a fresh circuit's curve
    warm = solver.build_circuit(cell, case.group, device_tables, corner.vdd, case.load)
    nrc.solver_curve(warm, case.polarity, settle)
    counter = Counter()
    started = time.process_time()
    circuit = solver.build_circuit(cell, case.group, device_tables, corner.vdd, case.load)
    nrc.solver_curve(circuit, case.polarity, settle, counter)
    own = counter.side(time.process_time() - started)
    ngspice = Side(clock.cpu, theirs.runs, clock.accepted, clock.rejected, clock.iterations)
    log(f"benchmark {case.label}: solver {own.describe()}; ngspice {ngspice.describe()}")
    return Benchmark(case, own, ngspice, usage.cpu - clock.cpu)


def group_key(case: Case) -> tuple[str, str, str, str]:
    """Cell, pin, side state and polarity of a case, the same at every load."""
    return case.cell, case.group.pin, case.group.when, case.polarity


def missed_groups(figures: list[CurveFigure]) -> set[tuple[str, str, str, str]]:
    """The groups and polarities whose compared curve misses a bound."""
    return {group_key(figure.case) for figure in figures if not figure.passed()}


def _worst_share(figure: CurveFigure) -> str:
    shares = [point.share for point in figure.points if point.unseen]
    return f"{max(shares):.3f} of the bound" if shares else "no point between the gate lines"


def _ps(value: float) -> str:
    return f"{value * 1e12:.2f}"


def report(temp: float, curves: dict[Case, nrc.Curve], figures: list[CurveFigure], bench: Benchmark,
           line: str, revision: str, release: str) -> str:
    """The Markdown report of a full run at one temperature."""
    missed = [figure for figure in figures if not figure.passed()]
    left_out = missed_groups(figures)
    points = [point for figure in figures for point in figure.points]
    worst = worst_point(points)
    psi_worst = worst_psi(figures)
    height_figure, height_duration, own_height, their_height = worst_height(figures)
    flat = [case for case, curve in curves.items() if not curve.fails]
    lines = [
        f"# Noise rejection curves at tt, {temp:g} C, 1.80 V",
        "",
        f"Generated by `{line}` at revision {revision} with {release}. Do not edit by hand.",
        "",
        f"The solver found {len(curves)} curves: every timing group of the six cells, both pulse polarities and the "
        f"loads {', '.join(f'{load * 1e15:g}' for load in LOADS)} fF. ngspice's reference deck found every group's "
        f"curve at {LOADS[0] * 1e15:g} fF ({len(figures)} curves), and the solver bisected the critical durations "
        f"again at ngspice's heights. Each curve's settling window comes from the arc's delay that ngspice measures at "
        f"{temp:g} C and the curve's load, in the reference deck at {LOADS[0] * 1e15:g} fF and in the device tables' "
        f"delay decks at the other loads.",
        "",
        "## Results",
        "",
        "| Figure | Value | Bound |",
        "|---|---|---|",
        f"| worst critical duration at a point no table saw | {worst.share:.3f} of the bound ({worst.describe()}) "
        f"| 1 (5% or 2 ps) |",
        f"| worst psi error | {psi_worst.psi_error:+.2%} ({psi_worst.case.label}, {psi_worst.solver.psi:.4f} against "
        f"{psi_worst.ngspice.psi:.4f} V ns) | 5% |",
        f"| worst critical height at a fixed duration | {1e3 * (own_height - their_height):+.2f} mV "
        f"({height_figure.case.label} at {height_duration * 1e12:g} ps) | held by psi |",
        f"| curves on which nothing fails by {LONGEST * 1e9:g} ns | {len(flat)} of {len(curves)} | |",
        f"| groups that miss a bound at {LOADS[0] * 1e15:g} fF | {len(missed)} of {len(figures)} | |",
        f"| whole-curve speed ratio, ngspice CPU over solver CPU | {bench.ratio:.1f} | floor 100, target 1000 |",
        "",
    ]
    if flat:
        lines += ["Curves on which nothing fails by D_max (psi 0): "
                  + ", ".join(case.label for case in flat) + ".", ""]
    if missed:
        lines += ["Groups that miss, left out of the psi table below: "
                  + "; ".join(f"{figure.case.label} (worst duration {_worst_share(figure)}, "
                              f"psi {figure.psi_error:+.2%})" for figure in missed) + ".", ""]

    # psi of every group
    lines += ["## psi", "", "psi in V ns from 10 ps to 2 ns. The rule column gives the pulse polarities whose leading "
              "edge the stack rule gives this side state for.", "",
              "| Cell | Pin | When | Rule | Polarity | " + " | ".join(f"{load * 1e15:g} fF" for load in LOADS) + " |",
              "|---|---|---|---|---|" + "---|" * len(LOADS)]
    keys = sorted({(case.cell, case.group.pin, case.group.when, " ".join(case.group.rule) or "-", case.polarity)
                   for case in curves}, key=lambda key: (CELLS.index(key[0]), key[1], key[2], key[4]))
    for cell, pin, when, rule, polarity in keys:
        if (cell, pin, when, polarity) in left_out:
            values = ["left out"] * len(LOADS)
        else:
            values = [f"{curve.psi:.4f}" for case, curve in curves.items()
                      if (case.cell, case.group.pin, case.group.when, case.polarity) == (cell, pin, when, polarity)]
        lines.append(f"| {cell} | {pin} | {when} | {rule} | {polarity} | " + " | ".join(values) + " |")
    lines.append("")

    # rule state against the least immune state
    states = least_immune_states(curves)
    lines += ["## Rule state and least immune state", "",
              "For each pin and polarity, the side state that the stack rule gives and the state of the largest psi "
              f"at {LOADS[0] * 1e15:g} fF.", "",
              "| Cell | Pin | Polarity | Rule state | Least immune state | Rule state is least immune |",
              "|---|---|---|---|---|---|"]
    for entry in states:
        if entry.load != LOADS[0]:
            continue
        rule = ", ".join(entry.rule) or "-"
        lines.append(f"| {entry.cell} | {entry.pin} | {entry.polarity} | {rule} | {entry.least_immune} | "
                     f"{'yes' if entry.least_immune in entry.rule else 'no'} |")
    lines.append("")

    # solver against ngspice
    lines += ["## Solver against ngspice", "",
              f"Each group at {LOADS[0] * 1e15:g} fF. Height errors are the solver's critical height less ngspice's "
              f"at {', '.join(f'{duration * 1e12:g}' for duration in nrc.HEIGHT_DURATIONS)} ps. The worst duration "
              "is over the twelve heights that lie between the tables' gate lines.", "",
              "| Case | psi solver | psi ngspice | psi error | Height errors (mV) | Worst duration (V: solver, ngspice ps) "
              "| Share of bound |",
              "|---|---|---|---|---|---|---|"]
    for figure in figures:
        errors = ", ".join(f"{1e3 * (own - theirs):+.1f}" for _, own, theirs in figure.height_errors())
        compared = [point for point in figure.points if point.unseen]
        if compared:
            point = max(compared, key=lambda item: item.share)
            duration = f"{point.height:.4f}: {_ps(reach(point.solver))}, {_ps(reach(point.ngspice))}"
            share = f"{point.share:.3f}"
        else:
            duration, share = "no point between the gate lines", "-"
        lines.append(f"| {figure.case.label} | {figure.solver.psi:.4f} | {figure.ngspice.psi:.4f} | "
                     f"{figure.psi_error:+.2%} | {errors} | {duration} | {share} |")
    lines.append("")

    # benchmark
    lines += ["## Speed", "",
              f"One whole curve, {bench.case.label}, in the solver from a fresh circuit and in the reference deck run "
              f"anew outside the cache, both by CPU time. Both stop each pulse at its failure. The solver's clock runs "
              f"from building the circuit through its rest state to the curve's last pulse, with the device tables "
              f"read and the kernels compiled before it starts. ngspice's clock runs from the operating point of its "
              f"rest state to the curve's last pulse.", "",
              "| Side | CPU | Pulses | Accepted steps | Rejected steps | Newton iterations |",
              "|---|---|---|---|---|---|"]
    for name, side in (("solver", bench.solver), ("ngspice", bench.ngspice)):
        lines.append(f"| {name} | {side.cpu * 1e3:.1f} ms | {side.pulses} | {side.accepted} | {side.rejected} | "
                     f"{side.iterations} |")
    lines += ["",
              f"The ratio is {bench.ratio:.1f}. ngspice spent another {bench.ngspice_setup:.2f} s of CPU outside its "
              f"clock: starting, reading the deck with the kit's models, setting up the circuit and the curve's "
              f"vectors, the run that measures the arc's delay for the settling window, the two shell commands that "
              f"copy its clock, and exiting. The solver counts a paused flat "
              f"top and its restart as two runs, and each step in the run that integrated it. Both tools count the "
              f"steps of their transients alone, without the iterations of the rest state.", ""]
    return "\n".join(lines)


def full_run(temp: float, build: Path, workers: int | None, log) -> tuple[dict, list[CurveFigure], Benchmark]:
    """Every group's curves in the solver and, at the first load, in ngspice."""
    corner = kit.Corner(f"tt_{temp:03.0f}C_1v80".replace("-", "n"), PROCESS, VDD, temp)
    cells = {name: netlist.read_cell(name) for name in CELLS}
    cases = [Case(name, group, polarity, load) for name in CELLS for group in sensitize.timing_groups(cells[name])
             for polarity in POLARITIES for load in LOADS]
    compared = [case for case in cases if case.load == LOADS[0]]

    # find ngspice's curves, each deck with its own window
    jobs = [nrc_reference.reference_job(cells[case.cell], case.group, corner, case.load, case.polarity,
                                        name=f"{case.label} curve") for case in compared]
    values = runner.run(jobs, build, workers, log)
    found = {case: nrc_reference.read_reference(printed, cells[case.cell], case.polarity, VDD, job.name)
             for case, job, printed in zip(compared, jobs, values)}
    theirs = {case: curve for case, (_, curve) in found.items()}

    # take the other loads' windows from the tables' delay decks
    device_tables, floor = table_checks.load_tables(temp, build, workers, log)
    settles = {case: (found[case][0] if case in found
                      else windows.find(list(floor.measured), case.group, case.polarity, case.load, temp)).settle
               for case in cases}
    for case, settle in settles.items():
        table_scans.check_window(floor, settle, case.label)

    # find the solver's curves
    curves, figures = {}, []
    for number, case in enumerate(cases, 1):
        circuit = solver.build_circuit(cells[case.cell], case.group, device_tables, VDD, case.load)
        settle = settles[case]
        if case in theirs:
            figure = compare_curve(case, circuit, settle, theirs[case])
            curves[case] = figure.solver
            figures.append(figure)
            log(f"[{number}/{len(cases)}] {case.label}: psi {figure.solver.psi:.4f} against "
                f"{figure.ngspice.psi:.4f} V ns")
        else:
            curves[case] = nrc.solver_curve(circuit, case.polarity, settle)
            log(f"[{number}/{len(cases)}] {case.label}: psi {curves[case].psi:.4f} V ns")

    # time one curve on both sides
    cell_name, pin, side, polarity = BENCHMARK
    group = group_of(cells[cell_name], pin, side)
    case = Case(cell_name, group, polarity, LOADS[0])
    bench = run_benchmark(case, cells[cell_name], device_tables, settles[case], corner, build, workers, log)
    return curves, figures, bench


def write_curves(path: Path, curves: dict[Case, nrc.Curve]) -> None:
    """Every curve's points as CSV."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "pin", "when", "polarity", "load_ff", "duration_ps", "height_v", "psi_vns"])
        for case, curve in curves.items():
            for duration, height in curve.points():
                writer.writerow([case.cell, case.group.pin, case.group.when, case.polarity, f"{case.load * 1e15:g}",
                                 f"{duration * 1e12:.6g}", f"{height:.6g}", f"{curve.psi:.6g}"])


def write_results(folder: Path, temp: float, curves: dict[Case, nrc.Curve],
                  figures: list[CurveFigure]) -> tuple[Path, Path]:
    """The curves and the compared points as CSV, without the groups that miss a bound.

    A missed group is left out at every load of its polarity, as the report's psi table leaves it out.
    """
    left_out = missed_groups(figures)
    curves_path = folder / f"curves_tt_{temp:g}C.csv"
    compared_path = folder / f"compared_tt_{temp:g}C.csv"
    write_curves(curves_path, {case: curve for case, curve in curves.items() if group_key(case) not in left_out})
    write_points(compared_path, [figure for figure in figures if group_key(figure.case) not in left_out], [])
    return curves_path, compared_path


def main(argv: list[str]) -> int:
    """Every group's NRC and psi at one temperature, against ngspice at the first load, with the report."""
    from ..runner import revision

    parser = argparse.ArgumentParser(prog="obol-noise nrc", description=main.__doc__)
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C (default: 27)")
    parser.add_argument("--report", help="write the Markdown report here")
    parser.add_argument("--build", default="build", help="build folder for runs, tables and curves (default: build)")
    parser.add_argument("--workers", type=int, help="parallel ngspice runs (default: one a usable core)")
    args = parser.parse_args(argv)
    build = Path(args.build)
    try:
        curves, figures, bench = full_run(args.temp, build, args.workers, print)
        for path in write_results(build / "nrc", args.temp, curves, figures):
            print(f"wrote {path}")
        if args.report:
            text = report(args.temp, curves, figures, bench, " ".join(["obol-noise nrc", *argv]), revision(),
                          runner.ngspice_release())
            Path(args.report).parent.mkdir(parents=True, exist_ok=True)
            Path(args.report).write_text(text)
            print(f"wrote {args.report}")
    except ObolError as error:
        print(f"obol-noise nrc: error: {error}", file=sys.stderr)
        return 1
    missed = [figure for figure in figures if not figure.passed()]
    for figure in missed:
        print(f"MISS {figure.case.label}: psi {figure.psi_error:+.2%}, worst duration {_worst_share(figure)}")
    print(f"{len(figures) - len(missed)} of {len(figures)} groups within the bounds at {LOADS[0] * 1e15:g} fF")
    return 1 if missed else 0
