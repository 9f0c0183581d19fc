"""Device table checks against ngspice"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import ObolError
from ..runner import job_folder, run_with_usage
from ..spice import one_value
from ..timing import liberty
from . import table_scans, tables, windows
from .interpolation import interpolate
from .pulse import EDGE, SETTLE_DELAYS, SETTLE_FLOOR, START, settling_time
from .table_scans import CurrentCheck
from .tables import (BULK_CHARGE, BULK_STEP, CHARGE_BIASES, CHARGE_ROWS, CHARGE_STEP, DEVICES, DRAIN_CHARGE, FINE_STEP,
                     GATE_CHARGE, SOURCE_CHARGE, TEMPERATURES, TERMINALS, AC_ROWS, DeviceTable, added_charges, axes,
                     read_table, store_table, stored_table, table_job)

# bound of the held capacitances and charges
CHECK_BOUND = 0.02

# bias labels and the axis step that moves each terminal
BIAS_TEXT = {"grid": "at the check bias", "between": "between grid lines"}
TERMINAL_STEPS = {"g": FINE_STEP, "d": FINE_STEP, "s": FINE_STEP, "b": BULK_STEP}


@dataclass(frozen=True)
class CapacitanceCheck:
    """One capacitance of a table against a second ngspice measurement of the same device."""
    charge: str          # terminal whose charge moves
    voltage: str         # terminal that is driven
    table: float         # F, from the table's charges
    reference: float     # F, from the second measurement
    method: str          # "AC" or "charges"
    bias: str = "grid"   # a key of CHARGE_BIASES

    key = "noise:capacitance"

    @property
    def error(self) -> float:
        return abs(self.table - self.reference) / abs(self.reference)

    @property
    def gated(self) -> bool:
        # Capacitances enter the solver through its Newton matrix, which also carries a step's last
        # update (at most 1e-3 VDD) into its charges, and through the rest state's pseudo time steps,
        # so a table is held on its charges.
        # The gate and bulk rows carry the added overlap and junction terms, which ngspice prints
        # no charge for, so they are held by AC too. The drain and source rows are reported.
        return self.method == "AC" and self.charge in AC_ROWS

    def describe(self) -> str:
        where = "by AC" if self.method == "AC" else "from ngspice's charges"
        return (f"dQ{self.charge}/dV{self.voltage} {BIAS_TEXT[self.bias]} {self.table * 1e15:.4g} fF from the table "
                f"against {self.reference * 1e15:.4g} fF {where}, {self.error:.2%}")


@dataclass(frozen=True)
class ChargeCheck:
    """One terminal's intrinsic charge from the table against ngspice's at one bias, judged on the
    charge that one grid step moves on that terminal."""
    terminal: str
    bias: str            # a key of CHARGE_BIASES
    table: float         # C, the table's charge less its overlap and junction terms
    reference: float     # C, ngspice's own charge of the terminal
    step_charge: float   # C, the terminal's own capacitance from ngspice times its axis step

    key = "noise:charge"
    gated = True

    @property
    def error(self) -> float:
        """The difference as a share of the step's charge."""
        return abs(self.table - self.reference) / abs(self.step_charge)

    def describe(self) -> str:
        return (f"q{self.terminal} {BIAS_TEXT[self.bias]} {self.table * 1e15:.6g} fC from the table against "
                f"{self.reference * 1e15:.6g} fC from ngspice, {self.error:.3%} of the "
                f"{self.step_charge * 1e15:.4g} fC that one step moves ({self.error / CHECK_BOUND:.3f} of the bound)")


@dataclass
class BuiltTable:
    table: DeviceTable
    checks: list
    key: str
    cached: bool
    cpu: float               # s of ngspice CPU that swept it, in this run or the cached one
    floor: table_scans.Floor | None = None     # floor of the current checks

    @staticmethod
    def share(check) -> float:
        """A check's error as a share of its bound."""
        return check.share if isinstance(check, CurrentCheck) else check.error / CHECK_BOUND

    @property
    def worst(self):
        """The held figure furthest from its bound."""
        held = [check for check in self.checks if check.gated]
        if not held:
            raise ObolError("no table checks to judge")
        return max(held, key=self.share)

    def current_check(self, scan: str, quantity: str):
        """The worst point of one current along one scan."""
        found = [check for check in self.checks if check.key == "noise:current"
                 and check.scan == scan and check.quantity == quantity]
        if len(found) != 1:
            raise ObolError(f"{self.table.model} table at {self.table.temp:g} C holds {len(found)} {quantity} "
                            f"current checks of scan {scan}, expected one")
        return found[0]

    @property
    def worst_current(self):
        """The current furthest from ngspice's as a share of its bound."""
        found = [check for check in self.checks if check.key == "noise:current"]
        if not found:
            raise ObolError(f"{self.table.model} table at {self.table.temp:g} C holds no current check")
        return max(found, key=self.share)

    @property
    def worst_ac(self) -> CapacitanceCheck:
        """The held capacitance furthest from its AC one."""
        return worst_check([check for check in self.checks if isinstance(check, CapacitanceCheck) and check.gated])

    def worst_charge(self, bias: str) -> ChargeCheck:
        """The charge furthest from ngspice's at one bias of CHARGE_BIASES."""
        return worst_check([check for check in self.checks if isinstance(check, ChargeCheck) and check.bias == bias])

    @property
    def reported(self) -> list[CapacitanceCheck]:
        """The drain and source capacitances, by AC and from ngspice's charges, which gate nothing."""
        return [check for check in self.checks if not check.gated]

    @property
    def worst_partition(self) -> CapacitanceCheck:
        """The drain or source capacitance furthest from the AC one, which is reported only."""
        return worst_check([check for check in self.reported if check.method == "AC"])


def worst_check(checks: list) -> CapacitanceCheck | ChargeCheck:
    """The check of the largest error."""
    if not checks:
        raise ObolError("no table checks to judge")
    return max(checks, key=lambda check: check.error)


def table_capacitances(table: DeviceTable, bias: tuple[float, float, float]) -> dict[tuple[str, str], float]:
    """dQ/dV of every terminal pair at a grid point, by central differences on the table."""
    indices = []
    for axis_values, value, name in ((table.gate, bias[0], "gate"), (table.drain, bias[1], "drain"),
                                     (table.bulk, bias[2], "bulk")):
        index = int(np.argmin(np.abs(axis_values - value)))
        if abs(axis_values[index] - value) > 1e-9 or index == 0 or index == len(axis_values) - 1:
            raise ObolError(f"{table.model} table: check bias {value:g} V is no inner point of the {name} axis")
        indices.append(index)
    charges = {"g": GATE_CHARGE, "d": DRAIN_CHARGE, "s": SOURCE_CHARGE, "b": BULK_CHARGE}
    axes_values = (table.gate, table.drain, table.bulk)
    found = {}
    for terminal, quantity in charges.items():
        slopes = []
        for dimension in range(3):
            lower, upper = list(indices), list(indices)
            lower[dimension] -= 1
            upper[dimension] += 1
            span = axes_values[dimension][upper[dimension]] - axes_values[dimension][lower[dimension]]
            slopes.append((table.values[(quantity, *upper)] - table.values[(quantity, *lower)]) / span)
        found[(terminal, "g")], found[(terminal, "d")], found[(terminal, "b")] = slopes

        # the source moves every scaled voltage the other way
        found[(terminal, "s")] = -sum(slopes)
    return found


def charge_capacitances(values: dict[str, list[float]], overlap: tuple[float, float, float], job: str,
                        bias: str = "grid") -> dict[tuple[str, str], float]:
    """Every capacitance from ngspice's intrinsic charges a step either side of a charge bias, with the
    overlap and the junction capacitance that ngspice gives at the bias."""
    cgso, cgdo, cgbo = overlap
    found = {}
    for charge in TERMINALS:
        for driven in ("g", "d", "b"):
            up = one_value(values, f"q{charge}_{bias}_{driven}_up", job)
            down = one_value(values, f"q{charge}_{bias}_{driven}_down", job)
            found[(charge, driven)] = (up - down) / (2 * CHARGE_STEP)
    junction_d = one_value(values, f"capbd_{bias}", job)
    junction_s = one_value(values, f"capbs_{bias}", job)

    # add the overlap and junction terms as the table adds them
    found[("g", "g")] += cgso + cgdo + cgbo
    found[("g", "d")] -= cgdo
    found[("g", "b")] -= cgbo
    found[("d", "g")] -= cgdo
    found[("d", "d")] += cgdo + junction_d
    found[("d", "b")] -= junction_d
    found[("s", "g")] -= cgso
    found[("s", "b")] -= junction_s
    found[("b", "g")] -= cgbo
    found[("b", "d")] -= junction_d
    found[("b", "b")] += cgbo + junction_d + junction_s
    for charge in TERMINALS:
        found[(charge, "s")] = -(found[(charge, "g")] + found[(charge, "d")] + found[(charge, "b")])
    return found


def charge_checks(table: DeviceTable, values: dict[str, list[float]], job: str) -> list[ChargeCheck]:
    """Each terminal's intrinsic charge, read through the solver's interpolation, against ngspice's at every
    charge bias."""
    checks = []
    for bias, (x, y, z) in CHARGE_BIASES.items():
        found, _ = interpolate(table, x, y, z)
        added = added_charges(table, x, y, z)
        own = charge_capacitances(values, table.overlap, job, bias)
        for terminal, quantity, extra in zip(TERMINALS, (GATE_CHARGE, DRAIN_CHARGE, SOURCE_CHARGE, BULK_CHARGE), added):
            step_charge = own[(terminal, terminal)] * TERMINAL_STEPS[terminal]
            if not step_charge > 0.0:
                raise ObolError(f"{job}: the own capacitance of terminal {terminal} {BIAS_TEXT[bias]} is "
                                f"{own[(terminal, terminal)]:.4g} F, not positive")
            reference = one_value(values, f"q{terminal}_{bias}", job)
            checks.append(ChargeCheck(terminal, bias, float(found[quantity]) - float(extra), reference, step_charge))
    return checks


def interpolated_capacitances(table: DeviceTable, bias: tuple[float, float, float]) -> dict[tuple[str, str], float]:
    """dQ/dV of every terminal pair at any bias, from the slopes of the solver's interpolation."""
    _, slopes = interpolate(table, *bias)
    found = {}
    for terminal, quantity in zip(TERMINALS, (GATE_CHARGE, DRAIN_CHARGE, SOURCE_CHARGE, BULK_CHARGE)):
        along_gate, along_drain, along_bulk = (float(value) for value in slopes[quantity])
        found[(terminal, "g")], found[(terminal, "d")], found[(terminal, "b")] = along_gate, along_drain, along_bulk

        # the source moves every scaled voltage the other way
        found[(terminal, "s")] = -(along_gate + along_drain + along_bulk)
    return found


def table_checks(table: DeviceTable, values: dict[str, list[float]], job: str) -> list[CapacitanceCheck | ChargeCheck]:
    """Gate and bulk rows against AC at each charge bias, and every terminal's charge against ngspice's, which
    are held; the drain and source rows against AC and against ngspice's charges, which are reported."""
    checks = []
    for label, bias in CHARGE_BIASES.items():
        # the grid bias by central differences on the nodes, the other through the interpolation
        found = table_capacitances(table, bias) if label == "grid" else interpolated_capacitances(table, bias)
        charges = charge_capacitances(values, table.overlap, job, label)
        for charge in TERMINALS:
            for driven in TERMINALS:
                name = f"cap_{charge}_{driven}_{label}"
                ac = one_value(values, name, job)
                if ac == 0.0:
                    raise ObolError(f"{job}: the AC capacitance {name} is zero")
                checks.append(CapacitanceCheck(charge, driven, found[(charge, driven)], ac, "AC", label))
                if charge in CHARGE_ROWS:
                    if charges[(charge, driven)] == 0.0:
                        raise ObolError(f"{job}: the capacitance {charge}/{driven} {BIAS_TEXT[label]} from "
                                        f"ngspice's charges is zero")
                    checks.append(CapacitanceCheck(charge, driven, found[(charge, driven)], charges[(charge, driven)],
                                                   "charges", label))
    return checks + charge_checks(table, values, job)


class MissedChecks(ObolError):
    """Tables that miss a held check, with every built table, so that a report can still be written."""

    def __init__(self, text: str, built: list[BuiltTable]):
        super().__init__(text)
        self.built = built


def judge(result: BuiltTable, log=print) -> None:
    """Hold a table's gate and bulk capacitances, its charges and its currents to ngspice; any miss fails,
    because these are accuracy checks, which never stand on the open-items list."""
    misses = [check for check in result.checks if check.gated and BuiltTable.share(check) > 1.0]
    where = f"{result.table.model} table at {result.table.temp:g} C"

    # the current checks name their own bound
    def text(check) -> str:
        return check.describe() if check.key == "noise:current" else f"{check.describe()}, bound {CHECK_BOUND:.0%}"

    for check in misses:
        log(f"MISS {check.key} {where}: {text(check)}")
    if misses:
        raise ObolError(f"{where} misses {len(misses)} held check(s), first {misses[0].key}: {text(misses[0])}")


def build_tables(temps=TEMPERATURES, build: Path = Path("build"), workers: int | None = None,
                 log=print) -> list[BuiltTable]:
    """Sweep, assemble and check the table of every device at every temperature, scan its currents, and
    measure the settling windows that its current floor covers."""
    for temp in temps:
        if not -55.0 <= temp <= 150.0:
            raise ObolError(f"temperature {temp:g} C is outside -55 to 150 C")
    plans = [(model, float(temp)) for temp in temps for model in DEVICES]
    jobs = [table_job(model, temp) for model, temp in plans]
    scans = [table_scans.scan_job(model, temp) for model, temp in plans]
    delays = windows.floor_jobs(temps, tables.PROCESS)

    # run the sweeps, the scans and the delay decks, each job one table, its scans or one cell's delays
    log(f"device tables: {len(jobs)} sweeps of {len(axes()[0])} x {len(axes()[1])} x {len(axes()[2])} points, "
        f"{len(scans)} current scans and {len(delays)} delay decks")
    results = run_with_usage(jobs + scans + [plan.job for plan in delays], build, workers, log)
    delay_results = results[len(jobs) + len(scans):]
    measured = [arc for plan, (values, _) in zip(delays, delay_results) for arc in plan.read(values)]
    ran = [usage for _, usage in delay_results if not usage.cached]
    log(f"delay decks: {len(measured)} windows; {len(ran)} decks run now in {sum(usage.cpu for usage in ran):.1f} s "
        f"of ngspice CPU, {len(delay_results) - len(ran)} from the cache")

    built = []
    for (model, temp), job, (values, usage) in zip(plans, jobs, results[:len(jobs)]):
        folder = job_folder(job, build)
        key = folder.name
        path = Path(build) / "tables" / f"{model}_{temp:g}C_{key}.npz"

        # assemble once, then serve the stored table
        table = stored_table(path)
        if table is None:
            table = read_table(job, values, folder, temp)
            store_table(table, path)
        checks = table_checks(table, values, job.name)
        result = BuiltTable(table, checks, key, usage.cached, usage.cpu)

        # print the held figures, then the reported ones
        log(f"{model} {temp:g} C: worst held capacitance {result.worst_ac.describe()}")
        for bias, (x, y, z) in CHARGE_BIASES.items():
            log(f"{model} {temp:g} C: worst charge at Vgs {x:g}, Vds {y:g}, Vbs {z:g} V (scaled): "
                f"{result.worst_charge(bias).describe()}")
        for check in result.reported:
            log(f"{model} {temp:g} C: reported {check.describe()}")
        built.append(result)

    # hold the currents to the scans, then judge every table
    table_scans.add_current_checks(built, [job_folder(job, build) for job in scans], measured, log)
    failures = []
    for result in built:
        try:
            judge(result, log)
        except ObolError as error:
            failures.append(str(error))
    if failures:
        raise MissedChecks(f"{len(failures)} of {len(built)} tables miss: " + "; ".join(failures), built)
    return built


def load_tables(temp: float, build: Path = Path("build"), workers: int | None = None,
                log=print) -> tuple[dict[str, DeviceTable], table_scans.Floor]:
    """Tables of every device at one temperature, keyed by kit model, and their current floor."""
    built = build_tables((temp,), build, workers, log)
    return {result.table.model: result.table for result in built}, built[0].floor


# report

def _result(passed: bool) -> str:
    return "pass" if passed else "MISS"


def _relative(check: CurrentCheck) -> str:
    if check.ngspice == 0.0:
        return "-"
    relative = (check.table - check.ngspice) / abs(check.ngspice)
    return "0.00%" if abs(relative) < 5e-5 else f"{relative:+.2%}"


def _bias_text(bias: str) -> str:
    """A charge bias's scaled voltages."""
    gate, drain, bulk = tables.CHARGE_BIASES[bias]
    return f"Vgs {gate:g}, Vds {drain:g}, Vbs {bulk:g} V"


def library_window(library: dict, arc: windows.ArcWindow) -> tuple[float, float]:
    """The arc's delay in a library at its smallest transition and the arc's load, and the window it gives."""
    group = arc.group
    key = (group.cell, group.pin, group.output, group.when)
    if key not in library:
        raise ObolError(f"{table_scans.LIBERTY_NAME} holds no timing group {group.cell} {group.pin} when {group.when}")
    delay = liberty.delay_at(library[key]["cell_" + arc.edge], arc.load, f"{group.cell} {group.pin}")
    return delay, settling_time(delay)


def report(built: list, command: str, revision: str, version: str, library: dict) -> str:
    """The tables report: the floor's derivation, the measured settling windows beside the library's, each scan's
    worst points, the held capacitances and charges, and the reported drain and source capacitances.

    `library` holds the committed library's delays, as `liberty.read_delays` gives them.
    """
    texts = [f"{temp:g}" for temp in sorted({result.table.temp for result in built})]
    temperatures = texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + " and " + texts[-1]
    lines = [
        f"# Device tables at {tables.PROCESS}",
        "",
        f"Generated by `{command}` at revision {revision}, with {version}.",
        "",
        "The noise solver reads each device's drain and bulk currents and its four terminal charges from a table "
        "that ngspice sweeps on a grid of gate-source, drain-source and bulk-source voltages, and interpolates "
        f"between the grid lines. This report holds the tables at {temperatures} C to further ngspice runs of the "
        "same devices. Voltages and currents are scaled by the device's polarity, so a pfet reads like an nfet, "
        "and a current flows into its terminal.",
        "",
        "## Rebuild",
        "",
        "You rebuild this report from a git checkout with:",
        "",
        "```",
        "obol-noise tables --report reports/tables_tt.md",
        "```",
        "",
        "The command sweeps the tables and the current scans in ngspice, or takes them from `build/runs/`, and "
        "prints each check as it goes. It writes the report even when a held check misses, with the miss marked, "
        "and then exits with 1.",
        "",
        "## Current floor",
        "",
        f"A table's current must agree with ngspice's within {table_scans.BOUND:.0%} or within the floor current, whichever is "
        f"larger. Below the floor no node of any of the eight cells moves by {table_scans.MOVE * 1e3:g} mV in the longest "
        "window that the solver integrates:",
        "",
        "```",
        f"floor = C_min x {table_scans.MOVE * 1e3:g} mV / T_max",
        "```",
        "",
        "C_min is the smallest own capacitance of a drain or source terminal of either device at the temperature, "
        "over the table's inner grid nodes with the gate between -VDD_MAX and VDD_MAX, the drain between 0 and "
        f"VDD_MAX and the bulk between -VDD_MAX and 0 (VDD_MAX is {tables.VDD_MAX:g} V). The drain's own "
        "capacitance is dQd/dVds, and the source's is -(dQs/dVgs + dQs/dVds + dQs/dVbs), both by central "
        "differences of the table's charges, which hold the overlap and junction terms. Every node that the solver "
        "integrates joins at least one drain or source terminal, so C_min bounds each node's capacitance from "
        "below.",
        "",
        f"T_max is the end of the longest pulse ({START * 1e12:g} ps start, {EDGE * 1e12:g} ps edge and a "
        f"{table_scans.LONGEST * 1e9:g} ns duration) plus the longest settling window that any curve uses at the temperature, "
        f"{SETTLE_DELAYS:g} times the arc's delay d_max plus {SETTLE_FLOOR * 1e12:g} ps. The delays are measured in "
        f"ngspice at the temperature and {windows.WINDOW_VDD:g} V, by the same lines that every noise reference deck runs "
        "(`obol_noise/decks/delay.sp`), for every timing group of the eight cells, both pulse polarities and the "
        "curves' loads. A curve whose window is longer than the floor's at its temperature stops with an error.",
        "",
        "| Temperature (C) | C_min (fF) | Where | d_max (ps) | Arc | Pulse end (ps) | Settling (ps) | "
        "T_max (ps) | Floor (pA) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    seen = {}
    for result in built:
        if result.floor is None:
            raise ObolError(f"{result.table.model} table at {result.table.temp:g} C holds no current floor")
        seen[result.table.temp] = result.floor
    for temp, floor in sorted(seen.items()):
        capacitance = floor.capacitance
        lines.append(f"| {temp:g} | {capacitance.value * 1e15:.4f} | {capacitance.describe()} | "
                     f"{floor.longest.delay * 1e12:.1f} | {floor.longest.describe()} | "
                     f"{floor.pulse_end * 1e12:g} | {floor.settling * 1e12:.1f} | {floor.window * 1e12:.1f} | "
                     f"{floor.current * 1e12:.2f} |")

    # measured windows beside the library's
    temperatures_seen = sorted(seen)
    lines += ["", "## Settling windows", "",
              "Each arc's delay from the input's 50% to the output's, with a full-swing 10 ps input edge from the "
              "pulse polarity's rest rail and the side inputs at the group's state, measured at each temperature, "
              f"and the window that it gives. The last two columns give, for comparison, the delay of `{table_scans.LIBERTY_NAME}` "
              "at its smallest transition and the arc's load, and the window that it gives.", "",
              "| Arc | Load (fF) | Polarity | "
              + " | ".join(f"Delay at {temp:g} C (ps) | Window at {temp:g} C (ps)" for temp in temperatures_seen)
              + " | Library delay at 25 C (ps) | Library window (ps) |",
              "|---|---|---|" + "---|---|" * len(temperatures_seen) + "---|---|"]
    rows: dict[tuple, dict[float, windows.ArcWindow]] = {}
    for temp in temperatures_seen:
        for arc in seen[temp].measured:
            rows.setdefault((arc.group, arc.polarity, arc.load), {})[temp] = arc
    for (group, polarity, load), found in rows.items():
        missing = [f"{temp:g}" for temp in temperatures_seen if temp not in found]
        if missing:
            raise ObolError(f"{next(iter(found.values())).describe()} has no measured window at "
                            f"{', '.join(missing)} C")
        arc = next(iter(found.values()))
        label = f"{group.cell} {group.pin} when {group.when}" if group.when else f"{group.cell} {group.pin}"
        delay, settle = library_window(library, arc)
        lines.append(f"| {label} | {load * 1e15:g} | {polarity} | "
                     + " | ".join(f"{found[temp].delay * 1e12:.2f} | {found[temp].settle * 1e12:.2f}"
                                  for temp in temperatures_seen)
                     + f" | {delay * 1e12:.2f} | {settle * 1e12:.2f} |")

    # scans and their worst points
    lines += ["", "## Currents between grid lines", "",
              "Each scan sweeps one voltage in ngspice's `dc` with the other two held off the table's grid lines "
              "(`obol_noise/decks/scan.sp`), and the table is read at every point through the solver's "
              "interpolation. The worst point of each current is the one of the largest share of its bound.", "",
              "| Scan | Region | Swept | From (V) | To (V) | Step (mV) | Held (V) |", "|---|---|---|---|---|---|---|"]
    for scan in table_scans.SCANS:
        held = ", ".join(f"{symbol} {value:g}" for symbol, value in zip(table_scans.SYMBOLS, scan.held) if value is not None)
        lines.append(f"| {scan.name} | {scan.region} | {table_scans.SYMBOLS[scan.axis]} | {scan.start:g} | {scan.stop:g} | "
                     f"{scan.step * 1e3:g} | {held} |")
    for result in built:
        table = result.table
        lines += ["", f"### {table.model} at {table.temp:g} C", "",
                  "| Scan | Current | Worst point (V) | Table (A) | ngspice (A) | Error | Share of the bound | Result |",
                  "|---|---|---|---|---|---|---|---|"]
        for scan in table_scans.SCANS:
            for quantity in table_scans.QUANTITIES:
                check = result.current_check(scan.name, quantity)
                lines.append(f"| {scan.name} | {quantity} | {table_scans.SYMBOLS[scan.axis]} {check.voltage:g} | "
                             f"{check.table:.4e} | {check.ngspice:.4e} | {_relative(check)} | {check.share:.3f} | "
                             f"{_result(check.passed)} |")

    # capacitances and charges
    lines += ["", "## Capacitances and charges", "",
              f"The gate and bulk rows of each table's capacitances, which carry the added overlap and junction "
              f"terms, are held within {CHECK_BOUND:.0%} of ngspice's AC analysis at two biases: the check "
              f"bias, a grid node at {_bias_text('grid')}, and a bias between grid lines on every axis, "
              f"{_bias_text('between')}. There the capacitances are the slopes of the solver's interpolation. Each "
              f"terminal's intrinsic charge is held within {CHECK_BOUND:.0%} of the charge that one grid step "
              "moves on it, at both biases.", "",
              "| Device | Temperature (C) | Worst gate or bulk row by AC | Result | Worst charge at the check bias | "
              "Result | Worst charge between grid lines | Result |",
              "|---|---|---|---|---|---|---|---|"]
    for result in built:
        table = result.table
        cells = []
        for check in (result.worst_ac, result.worst_charge("grid"), result.worst_charge("between")):
            cells += [check.describe(), _result(check.error <= CHECK_BOUND)]
        lines.append(f"| {table.model} | {table.temp:g} | " + " | ".join(cells) + " |")

    lines += ["", "## Drain and source capacitances", "",
              "The drain and source rows enter the solver through its Newton matrix, which also carries a step's last "
              "update of at most 1e-3 VDD into its charges, and through the pseudo time steps of its rest state, so "
              "they are reported and not held. "
              "Each is the table's capacitance at a charge bias, a central difference at the grid node and the "
              "interpolation's slope between grid lines, against ngspice's AC analysis and against ngspice's own "
              "charges a 1 mV step either side."]
    for result in built:
        table = result.table
        lines += ["", f"### {table.model} at {table.temp:g} C", "",
                  "| Bias | Capacitance | Table (fF) | AC (fF) | Difference | From ngspice's charges (fF) | "
                  "Difference |",
                  "|---|---|---|---|---|---|---|"]
        rows: dict[tuple[str, str, str], dict[str, CapacitanceCheck]] = {}
        for check in result.reported:
            rows.setdefault((check.bias, check.charge, check.voltage), {})[check.method] = check
        for (bias, charge, voltage), methods in rows.items():
            if set(methods) != {"AC", "charges"}:
                raise ObolError(f"{table.model} table at {table.temp:g} C: dQ{charge}/dV{voltage} "
                                f"{BIAS_TEXT[bias]} lacks a reported figure")
            ac, charges = methods["AC"], methods["charges"]
            lines.append(f"| {_bias_text(bias)} | dQ{charge}/dV{voltage} | {ac.table * 1e15:.5g} | "
                         f"{ac.reference * 1e15:.5g} | {ac.error:.2%} | {charges.reference * 1e15:.5g} | "
                         f"{charges.error:.2%} |")
    return "\n".join(lines) + "\n"
