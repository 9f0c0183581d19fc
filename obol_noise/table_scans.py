"""Device table currents against ngspice scans"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import interpolation, kit, liberty, netlist, tables, windows
from .bisection import LONGEST
from .errors import ObolError
from .pulse import EDGE, SETTLE_DELAYS, SETTLE_FLOOR, START, settling_time
from .runner import Job
from .timing import _spice, render

AXES = ("gate", "drain", "bulk")
SYMBOLS = ("Vgs", "Vds", "Vbs")
TERMINALS = ("g", "d", "b")

# quantities that the scans hold, and where their rows sit in a table
QUANTITIES = {"drain": tables.DRAIN_CURRENT, "bulk": tables.BULK_CURRENT}

# share of ngspice's current that a table may miss by, above the floor
BOUND = 0.02

# node move that an error current below the floor can't cause in the longest window
MOVE = 1e-3

# condition of the settling windows that the floor covers: the curves' supply, every cell that the
# tables serve, and the loads of the curves (nrc_check.LOADS)
WINDOW_VDD = 1.80
WINDOW_CELLS = tuple(kit.ALL_CELLS)

# the committed 25 C library, whose delays the report sets beside the measured ones
LIBERTY_NAME = "liberty/obol_sc_hd__tt_025C_1v80.lib"
LIBERTY = Path(__file__).resolve().parents[1] / LIBERTY_NAME

# closest that a held voltage may come to a grid line, and the read-back tolerance of a swept one
ON_LINE = 1e-6
READ_BACK = 1e-6

# columns of a scan file: the sweep scale, then the saved vectors
VECTORS = ("v(g)", "v(d)", "v(b)", "i(vd)", "i(vb)")
COLUMNS = 1 + len(VECTORS)


@dataclass(frozen=True)
class Scan:
    """One scaled voltage swept between the table's grid lines, the other two held off them."""
    name: str
    region: str
    swept: str                                   # "gate", "drain" or "bulk"
    start: float                                 # V, scaled
    stop: float
    step: float
    held: tuple[float | None, float | None, float | None]   # gate, drain, bulk in V; None where swept

    def __post_init__(self):
        if self.swept not in AXES:
            raise ObolError(f"scan {self.name}: swept axis {self.swept!r} is not one of {', '.join(AXES)}")
        if [value is None for value in self.held] != [axis == self.swept for axis in AXES]:
            raise ObolError(f"scan {self.name}: exactly the swept {self.swept} voltage must be left open")
        if not (self.step > 0.0 and self.stop > self.start):
            raise ObolError(f"scan {self.name}: needs a positive step from {self.start:g} up to {self.stop:g} V")

    @property
    def axis(self) -> int:
        return AXES.index(self.swept)

    @property
    def count(self) -> int:
        return round((self.stop - self.start) / self.step) + 1

    def voltages(self) -> np.ndarray:
        return self.start + self.step * np.arange(self.count)

    def points(self) -> np.ndarray:
        """Scaled gate, drain and bulk voltages of every point, shape (count, 3)."""
        found = np.empty((self.count, 3))
        for axis, value in enumerate(self.held):
            found[:, axis] = self.voltages() if value is None else value
        return found


# scans in scaled volts, the same for both devices
SCANS = (
    Scan("threshold_saturated", "gate from subthreshold to strong inversion, saturated", "gate",
         -0.2975, 1.2975, 0.005, (None, 0.525, -0.25)),
    Scan("threshold_low_drain", "gate from subthreshold to strong inversion at the low drain-source voltage of "
         "a stack's inner device", "gate", -0.2975, 1.2975, 0.005, (None, 0.03125, -1.35)),
    Scan("drain_below_threshold", "drain in subthreshold", "drain", 0.00125, 0.59875, 0.0025, (0.325, None, -0.25)),
    Scan("drain_near_threshold", "drain in moderate inversion", "drain", 0.00125, 0.59875, 0.0025,
         (0.525, None, -0.25)),
    Scan("source_junction_forward", "bulk through a forward-biased source junction", "bulk", -0.4975, 0.9975, 0.005,
         (0.025, 0.275, None)),
    Scan("both_junctions_forward", "bulk through forward-biased source and drain junctions", "bulk",
         -0.4975, 0.9975, 0.005, (0.025, 0.03125, None)),
)


def point_text(point) -> str:
    return ", ".join(f"{symbol} {value:g}" for symbol, value in zip(SYMBOLS, point)) + " V"


@dataclass(frozen=True)
class CurrentCheck:
    """A scan's worst point of one current, the table's value through the solver's interpolation against
    ngspice's."""
    device: str
    temperature: float       # C
    scan: str
    quantity: str            # "drain" or "bulk"
    point: tuple[float, float, float]   # scaled gate, drain and bulk voltage, V
    swept: str
    table: float             # A, scaled, into the terminal
    ngspice: float           # A, scaled, into the terminal
    floor: float             # A

    key = "noise:current"
    gated = True

    @property
    def voltage(self) -> float:
        """The swept voltage of the point."""
        return self.point[AXES.index(self.swept)]

    @property
    def error(self) -> float:
        return abs(self.table - self.ngspice)

    @property
    def allowed(self) -> float:
        return max(BOUND * abs(self.ngspice), self.floor)

    @property
    def share(self) -> float:
        return self.error / self.allowed

    @property
    def passed(self) -> bool:
        return self.share <= 1.0

    def describe(self) -> str:
        return (f"scan {self.scan}, {self.quantity} current at {point_text(self.point)} (scaled): "
                f"{self.table:.5g} A from the table against {self.ngspice:.5g} A from ngspice, off by "
                f"{self.error:.3g} A, {self.share:.3f} of the bound ({BOUND:.0%} or the floor {self.floor:.3g} A)")


def worst_current(checks: list[CurrentCheck]) -> CurrentCheck:
    """The check of the largest share of its bound."""
    if not checks:
        raise ObolError("no current checks to pick a worst from")
    return max(checks, key=lambda check: check.share)


def check_off_grid(scans, axes) -> None:
    """Refuse a scan whose held voltage lies on a grid line of its axis."""
    for scan in scans:
        for name, value, axis in zip(AXES, scan.held, axes):
            if value is None:
                continue
            if np.min(np.abs(np.asarray(axis) - value)) < ON_LINE:
                raise ObolError(f"scan {scan.name}: its held {name} voltage {value:g} V lies on a grid line of the "
                                f"table's {name} axis")


def _scan_runs(polarity: float) -> str:
    lines = []
    for scan in SCANS:
        swept = TERMINALS[scan.axis]
        lines.append(f"* {scan.name}: {scan.region}")
        lines += [f"alter v{terminal} dc = {_spice(polarity * value)}"
                  for terminal, value in zip(TERMINALS, scan.held) if value is not None]
        lines += [f"save {' '.join(VECTORS)}",
                  f"dc v{swept} {_spice(polarity * scan.start)} {_spice(polarity * scan.stop)} "
                  f"{_spice(polarity * scan.step)}",
                  f"wrdata {scan.name}.txt {' '.join(VECTORS)}",
                  f"let done_{scan.name} = v({swept})[length(v({swept})) - 1]",
                  f"print done_{scan.name}",
                  "destroy all", ""]
    return "\n".join(lines)


def scan_job(model: str, temp: float) -> Job:
    """One deck that runs every scan of a device at a temperature."""
    kind, w, l = tables.device_of(model)
    polarity = tables.POLARITY[kind]
    check_off_grid(SCANS, tables.axes())
    deck = render(
        "scan.sp",
        title=f"{model} W={w:g} L={l:g} {tables.PROCESS} {temp:g} C",
        models=str(kit.model_library().resolve()),
        process=tables.PROCESS,
        temp=f"{temp:g}",
        model=model,
        w=f"{w:g}",
        l=f"{l:g}",
        scan_runs=_scan_runs(polarity),
    )
    checks = {f"done_{scan.name}": polarity * float(_spice(scan.stop)) for scan in SCANS}
    return Job(f"{model} scans {temp:g} C", deck, (kit.model_library().resolve(),), checks)


def read_scan(folder: Path, scan: Scan, polarity: float) -> tuple[np.ndarray, np.ndarray]:
    """Scaled points and the scaled drain and bulk currents of a scan, shape (count, 3) and (2, count)."""
    path = Path(folder) / f"{scan.name}.txt"
    data = tables._read_columns(path, COLUMNS, scan.count)

    # check the swept and held voltages
    points = scan.points()
    scale = polarity * data[:, 0]
    if np.max(np.abs(scale - points[:, scan.axis])) > READ_BACK:
        raise ObolError(f"{path}: the sweep scale is not the expected {scan.swept} voltages")
    for axis, name in enumerate(AXES):
        if np.max(np.abs(polarity * data[:, 1 + axis] - points[:, axis])) > READ_BACK:
            raise ObolError(f"{path}: the {name} voltages are not the expected ones")

    # scale the currents into each terminal
    return points, np.vstack((-polarity * data[:, 4], -polarity * data[:, 5]))


def table_values(table: tables.DeviceTable, points: np.ndarray) -> np.ndarray:
    """Every quantity through the solver's interpolation at each point, shape (count, quantities).

    The table is packed once, because `interpolation.interpolate` packs it on every call.
    """
    nodes, layout, values = interpolation.pack([table])
    weights, intervals, sums, result = interpolation.scratch()
    found = np.empty((len(points), len(tables.QUANTITIES)))
    for row, (x, y, z) in enumerate(points):
        status = interpolation.lookup(nodes, layout, values, 0, float(x), float(y), float(z), weights, intervals,
                                      sums, result)
        if status != interpolation.INSIDE:
            raise ObolError(f"{table.model} table: {interpolation.outside(table, status, (x, y, z))}")
        found[row] = result[:, 0]
    return found


def current_checks(table: tables.DeviceTable, scan: Scan, points: np.ndarray, currents: np.ndarray,
                   found: np.ndarray, floor: float) -> list[CurrentCheck]:
    """The worst point of each current along a scan, from the table's values at its points."""
    checks = []
    for row, (quantity, index) in enumerate(QUANTITIES.items()):
        candidates = [CurrentCheck(table.model, table.temp, scan.name, quantity, tuple(float(value) for value in point),
                                   scan.swept, float(found[number, index]), float(currents[row, number]), floor)
                      for number, point in enumerate(points)]
        checks.append(worst_current(candidates))
    return checks


# floor current

@dataclass(frozen=True)
class OwnCapacitance:
    """The own capacitance of a drain or source terminal at one table node."""
    value: float             # F
    device: str
    terminal: str            # "drain" or "source"
    point: tuple[float, float, float]   # scaled gate, drain and bulk voltage, V

    def describe(self) -> str:
        return f"{self.device} {self.terminal} at {point_text(self.point)} (scaled)"


@dataclass(frozen=True)
class Floor:
    """The current below which no node that the solver integrates moves by MOVE in its longest window.

    `longest` is the longest settling window that any curve uses at the temperature, and `measured`
    every window that the delay decks measured there.
    """
    temperature: float
    capacitance: OwnCapacitance
    longest: windows.ArcWindow
    measured: tuple[windows.ArcWindow, ...] = ()

    @property
    def pulse_end(self) -> float:
        """End of the longest pulse."""
        return START + EDGE + LONGEST

    @property
    def settling(self) -> float:
        return self.longest.settle

    @property
    def window(self) -> float:
        return self.pulse_end + self.settling

    @property
    def current(self) -> float:
        return self.capacitance.value * MOVE / self.window

    def describe(self) -> str:
        return (f"floor {self.current:.4g} A: {self.capacitance.value * 1e15:.4g} fF ({self.capacitance.describe()}) "
                f"x {MOVE * 1e3:g} mV / {self.window * 1e12:.1f} ps (pulse end {self.pulse_end * 1e12:g} ps, "
                f"settling {self.settling * 1e12:.1f} ps after {self.longest.describe()}, "
                f"{self.longest.delay * 1e12:.1f} ps in ngspice at {self.temperature:g} C)")


def _central(values: np.ndarray, axes_values, dimension: int) -> np.ndarray:
    """Central difference along one axis at every inner node."""
    upper, lower = [slice(1, -1)] * 3, [slice(1, -1)] * 3
    upper[dimension], lower[dimension] = slice(2, None), slice(None, -2)
    span = axes_values[dimension][2:] - axes_values[dimension][:-2]
    shape = [1, 1, 1]
    shape[dimension] = len(span)
    return (values[tuple(upper)] - values[tuple(lower)]) / span.reshape(shape)


def smallest_own_capacitance(table: tables.DeviceTable) -> OwnCapacitance:
    """The least own capacitance of the drain or source over the inner nodes within the rails."""
    axes_values = (np.asarray(table.gate), np.asarray(table.drain), np.asarray(table.bulk))
    spans = ((-tables.VDD_MAX, tables.VDD_MAX), (0.0, tables.VDD_MAX), (-tables.VDD_MAX, 0.0))
    inner = [values[1:-1] for values in axes_values]
    masks = [(values >= low - 1e-9) & (values <= high + 1e-9) for values, (low, high) in zip(inner, spans)]
    if not all(mask.any() for mask in masks):
        raise ObolError(f"{table.model} table: no inner node lies within the rails")

    # take the drain's own capacitance and the source's, which moves every scaled voltage
    drain = table.values[tables.DRAIN_CHARGE]
    source = table.values[tables.SOURCE_CHARGE]
    own = {"drain": _central(drain, axes_values, 1),
           "source": -sum(_central(source, axes_values, dimension) for dimension in range(3))}

    # find the least in the box
    found = []
    for terminal, values in own.items():
        box = values[np.ix_(*masks)]
        index = np.unravel_index(int(np.argmin(box)), box.shape)
        point = tuple(float(axis[mask][position]) for axis, mask, position in zip(inner, masks, index))
        found.append(OwnCapacitance(float(box[index]), table.model, terminal, point))
    return min(found, key=lambda capacitance: capacitance.value)


def smallest_capacitance(device_tables: list[tables.DeviceTable]) -> OwnCapacitance:
    """C_min over every device of one temperature; fails unless it is positive."""
    if not device_tables:
        raise ObolError("no table to take the smallest capacitance from")
    least = min((smallest_own_capacitance(table) for table in device_tables), key=lambda found: found.value)
    if not least.value > 0.0:
        raise ObolError(f"the smallest own capacitance is {least.value:.4g} F, not positive, at {least.describe()}")
    return least


def longest_window(found: list[windows.ArcWindow]) -> windows.ArcWindow:
    """The measured window of the largest settling time."""
    if not found:
        raise ObolError("no measured settling window to take the longest from")
    return max(found, key=lambda arc: arc.settle)


def floors(device_tables: list[tables.DeviceTable], measured: list[windows.ArcWindow]) -> dict[float, Floor]:
    """The floor of each temperature, from its tables' least capacitance and its longest measured window."""
    temperatures = sorted({table.temp for table in device_tables})
    found = {}
    for temp in temperatures:
        own = [arc for arc in measured if arc.temperature == temp]
        if not own:
            raise ObolError(f"no measured settling window at {temp:g} C to take the floor's longest from")
        found[temp] = Floor(temp, smallest_capacitance([table for table in device_tables if table.temp == temp]),
                            longest_window(own), tuple(own))
    return found


def delay_jobs(temps) -> list[windows.DelayJob]:
    """The delay decks of every cell that the tables serve, at each temperature and the curves' loads."""
    # Import the loads here, because nrc_check imports this module.
    from .nrc_check import LOADS

    cells = [netlist.read_cell(name) for name in WINDOW_CELLS]
    corners = [kit.Corner(f"tt_{temp:03.0f}C_1v80".replace("-", "n"), tables.PROCESS, WINDOW_VDD, float(temp))
               for temp in temps]
    return [windows.delay_job(cell, corner, LOADS) for corner in corners for cell in cells]


def check_window(floor: Floor, settle: float, where: str) -> None:
    """Refuse a settling window longer than the one that the floor covers at its temperature."""
    if settle > floor.settling:
        raise ObolError(f"{where}: settling window {settle * 1e12:.6g} ps is longer than the "
                        f"{floor.settling * 1e12:.6g} ps that the tables' current floor covers at "
                        f"{floor.temperature:g} C ({floor.longest.describe()})")


def load_tables(temp: float, build: Path = Path("build"), workers: int | None = None,
                log=print) -> tuple[dict[str, tables.DeviceTable], Floor]:
    """Tables of every device at one temperature, keyed by kit model, and their current floor."""
    built = tables.build_tables((temp,), build, workers, log)
    return {result.table.model: result.table for result in built}, built[0].floor


# checks of a build

def scan_checks(table: tables.DeviceTable, folder: Path, floor: Floor) -> list[CurrentCheck]:
    """Both currents of every scan of a table, each at its worst point."""
    scans = [(scan, *read_scan(folder, scan, table.polarity)) for scan in SCANS]

    # read the table at every point at once, because packing it takes longer than the lookups
    found = table_values(table, np.vstack([points for _, points, _ in scans]))
    checks, start = [], 0
    for scan, points, currents in scans:
        checks += current_checks(table, scan, points, currents, found[start:start + len(points)], floor.current)
        start += len(points)
    return checks


def add_current_checks(built: list, folders: list[Path], measured: list[windows.ArcWindow], log=print) -> None:
    """Hold every built table's currents to its scans, with the floor of its temperature."""
    found = floors([result.table for result in built], measured)
    for temp, floor in found.items():
        log(f"current floor at {temp:g} C: {floor.describe()}")
    for result, folder in zip(built, folders, strict=True):
        table = result.table
        result.floor = found[table.temp]
        checks = scan_checks(table, folder, result.floor)
        result.checks += checks
        for scan in SCANS:
            drain, bulk = (result.current_check(scan.name, quantity) for quantity in QUANTITIES)
            symbol = SYMBOLS[scan.axis]
            log(f"{table.model} {table.temp:g} C scan {scan.name}: worst drain current at {symbol} {drain.voltage:g} V, "
                f"{drain.share:.3f} of the bound ({drain.table:.4g} A from the table against {drain.ngspice:.4g} A); "
                f"worst bulk current at {symbol} {bulk.voltage:g} V, {bulk.share:.3f} of the bound "
                f"({bulk.table:.4g} against {bulk.ngspice:.4g} A)")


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
        raise ObolError(f"{LIBERTY_NAME} holds no timing group {group.cell} {group.pin} when {group.when}")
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
        f"A table's current must agree with ngspice's within {BOUND:.0%} or within the floor current, whichever is "
        f"larger. Below the floor no node of any of the eight cells moves by {MOVE * 1e3:g} mV in the longest "
        "window that the solver integrates:",
        "",
        "```",
        f"floor = C_min x {MOVE * 1e3:g} mV / T_max",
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
        f"{LONGEST * 1e9:g} ns duration) plus the longest settling window that any curve uses at the temperature, "
        f"{SETTLE_DELAYS:g} times the arc's delay d_max plus {SETTLE_FLOOR * 1e12:g} ps. The delays are measured in "
        f"ngspice at the temperature and {WINDOW_VDD:g} V, by the same lines that every noise reference deck runs "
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
              f"and the window that it gives. The last two columns give, for comparison, the delay of `{LIBERTY_NAME}` "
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
    for scan in SCANS:
        held = ", ".join(f"{symbol} {value:g}" for symbol, value in zip(SYMBOLS, scan.held) if value is not None)
        lines.append(f"| {scan.name} | {scan.region} | {SYMBOLS[scan.axis]} | {scan.start:g} | {scan.stop:g} | "
                     f"{scan.step * 1e3:g} | {held} |")
    for result in built:
        table = result.table
        lines += ["", f"### {table.model} at {table.temp:g} C", "",
                  "| Scan | Current | Worst point (V) | Table (A) | ngspice (A) | Error | Share of the bound | Result |",
                  "|---|---|---|---|---|---|---|---|"]
        for scan in SCANS:
            for quantity in QUANTITIES:
                check = result.current_check(scan.name, quantity)
                lines.append(f"| {scan.name} | {quantity} | {SYMBOLS[scan.axis]} {check.voltage:g} | "
                             f"{check.table:.4e} | {check.ngspice:.4e} | {_relative(check)} | {check.share:.3f} | "
                             f"{_result(check.passed)} |")

    # capacitances and charges
    lines += ["", "## Capacitances and charges", "",
              f"The gate and bulk rows of each table's capacitances, which carry the added overlap and junction "
              f"terms, are held within {tables.CHECK_BOUND:.0%} of ngspice's AC analysis at two biases: the check "
              f"bias, a grid node at {_bias_text('grid')}, and a bias between grid lines on every axis, "
              f"{_bias_text('between')}. There the capacitances are the slopes of the solver's interpolation. Each "
              f"terminal's intrinsic charge is held within {tables.CHECK_BOUND:.0%} of the charge that one grid step "
              "moves on it, at both biases.", "",
              "| Device | Temperature (C) | Worst gate or bulk row by AC | Result | Worst charge at the check bias | "
              "Result | Worst charge between grid lines | Result |",
              "|---|---|---|---|---|---|---|---|"]
    for result in built:
        table = result.table
        cells = []
        for check in (result.worst_ac, result.worst_charge("grid"), result.worst_charge("between")):
            cells += [check.describe(), _result(check.error <= tables.CHECK_BOUND)]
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
        rows: dict[tuple[str, str, str], dict[str, tables.CapacitanceCheck]] = {}
        for check in result.reported:
            rows.setdefault((check.bias, check.charge, check.voltage), {})[check.method] = check
        for (bias, charge, voltage), methods in rows.items():
            if set(methods) != {"AC", "charges"}:
                raise ObolError(f"{table.model} table at {table.temp:g} C: dQ{charge}/dV{voltage} "
                                f"{tables.BIAS_TEXT[bias]} lacks a reported figure")
            ac, charges = methods["AC"], methods["charges"]
            lines.append(f"| {_bias_text(bias)} | dQ{charge}/dV{voltage} | {ac.table * 1e15:.5g} | "
                         f"{ac.reference * 1e15:.5g} | {ac.error:.2%} | {charges.reference * 1e15:.5g} | "
                         f"{charges.error:.2%} |")
    return "\n".join(lines) + "\n"
