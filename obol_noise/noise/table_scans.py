"""Device table currents against ngspice scans"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import ObolError
from ..runner import Job
from ..spice import render, spice_number
from . import interpolation, tables, windows
from .bisection import LONGEST
from .pulse import EDGE, START

AXES = ("gate", "drain", "bulk")
SYMBOLS = ("Vgs", "Vds", "Vbs")
TERMINALS = ("g", "d", "b")

# quantities that the scans hold, and where their rows sit in a table
QUANTITIES = {"drain": tables.DRAIN_CURRENT, "bulk": tables.BULK_CURRENT}

# share of ngspice's current that a table may miss by, above the floor
BOUND = 0.02

# node move that an error current below the floor can't cause in the longest window
MOVE = 1e-3

# the committed 25 C library, whose delays the report sets beside the measured ones
LIBERTY_NAME = "liberty/obol_sc_hd__tt_025C_1v80.lib"
LIBERTY = Path(__file__).resolve().parents[2] / LIBERTY_NAME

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
        lines += [f"alter v{terminal} dc = {spice_number(polarity * value)}"
                  for terminal, value in zip(TERMINALS, scan.held) if value is not None]
        lines += [f"save {' '.join(VECTORS)}",
                  f"dc v{swept} {spice_number(polarity * scan.start)} {spice_number(polarity * scan.stop)} "
                  f"{spice_number(polarity * scan.step)}",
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
    checks = {f"done_{scan.name}": polarity * float(spice_number(scan.stop)) for scan in SCANS}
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


def check_window(floor: Floor, settle: float, where: str) -> None:
    """Refuse a settling window longer than the one that the floor covers at its temperature."""
    if settle > floor.settling:
        raise ObolError(f"{where}: settling window {settle * 1e12:.6g} ps is longer than the "
                        f"{floor.settling * 1e12:.6g} ps that the tables' current floor covers at "
                        f"{floor.temperature:g} C ({floor.longest.describe()})")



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
