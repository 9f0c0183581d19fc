"""Device current and charge tables"""

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit
from .errors import ObolError
from .runner import Job, job_folder, run_with_usage
from .timing import _compose, _single, _spice, render

# quantities of a table, in order
# The drain and bulk currents are the terminals' currents. The junction currents are parts of
# them, kept apart so that the interpolation can take each part on its own scale.
(DRAIN_CURRENT, BULK_CURRENT, GATE_CHARGE, DRAIN_CHARGE, SOURCE_CHARGE, BULK_CHARGE,
 DRAIN_JUNCTION, SOURCE_JUNCTION) = range(8)
QUANTITIES = ("drain_current", "bulk_current", "gate_charge", "drain_charge", "source_charge", "bulk_charge",
              "drain_junction_current", "source_junction_current")

POLARITY = {"nfet": 1.0, "pfet": -1.0}


@dataclass
class DeviceTable:
    """One device type and size at one condition.

    Voltages and values are scaled by the polarity (1 for nfet, -1 for pfet), so a pfet's
    table reads like an nfet's. The drain-source axis starts at 0 V; the solver swaps drain
    and source where the scaled drain-source voltage is negative. Currents flow into the
    terminal and charges sit on it; a junction current flows from the bulk into the junction's
    drain or source.
    """
    model: str
    kind: str
    w: float                 # um
    l: float                 # um
    temp: float              # C
    gate: np.ndarray         # gate-source axis, V
    drain: np.ndarray        # drain-source axis, V
    bulk: np.ndarray         # bulk-source axis, V
    values: np.ndarray       # (quantity, gate, drain, bulk): A and C
    overlap: tuple[float, float, float] = (0.0, 0.0, 0.0)   # cgso, cgdo, cgbo in F
    junction: np.ndarray | None = None   # rows of scaled voltage, source and drain junction capacitance

    @property
    def polarity(self) -> float:
        return POLARITY[self.kind]

    def check(self) -> None:
        """Fail on axes that are not strictly rising or values that do not fit them."""
        for name, axis in (("gate", self.gate), ("drain", self.drain), ("bulk", self.bulk)):
            if axis.ndim != 1 or len(axis) < 4 or not np.all(np.diff(axis) > 0.0):
                raise ObolError(f"{self.model} table: the {name} axis needs four or more rising values")
        shape = (len(QUANTITIES), len(self.gate), len(self.drain), len(self.bulk))
        if self.values.shape != shape:
            raise ObolError(f"{self.model} table: values have shape {self.values.shape}, expected {shape}")
        if not np.all(np.isfinite(self.values)):
            raise ObolError(f"{self.model} table holds a value that is not finite")


# devices of the eight cells: kit model, kind, W and L in um
DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("nfet", 0.65, 0.15),
    "sky130_fd_pr__pfet_01v8_hvt": ("pfet", 1.0, 0.15),
}

# conditions of the noise study: tt models at three temperatures
PROCESS = "tt"
TEMPERATURES = (-40.0, 27.0, 125.0)

# voltage span past each rail at the highest VDD of the study
# A net between two off devices in series is thrown past the rail by its neighbours' gate
# coupling: xor2_1's first-stage PMOS net reaches 0.64 V above a 1.8 V VDD under a full
# pulse on A in ngspice, about 0.72 V at 2.016 V, so 0.6 V is not enough.
VDD_MAX = 1.12 * 1.80
MARGIN = 1.0

# steps inside the rails and beyond
FINE_STEP = 0.05
BULK_STEP = 0.1
COARSE_STEP = 0.2
JUNCTION_STEP = 0.01

# drain step below LOW_DRAIN_SPAN
# Below threshold the drain current saturates as 1 - exp(-Vds / Vt), with Vt 20 mV at -40 C, and
# a cubic over 0.05 V steps misses it by about 20% at 25 mV. The inner nodes of a stack rest there.
LOW_DRAIN_STEP = 0.0125
LOW_DRAIN_SPAN = 0.1

# bulk step where the junctions are forward biased
# The diode current grows about 300 times every 0.2 V there, and a cubic over 0.2 V steps
# turns its sign between grid points.
FORWARD_STEP = 0.05

# AC check: bias of every table, frequency and bound
CHECK_BIAS = (1.0, 0.5, -0.3)
CHECK_FREQUENCY = 1e8
CHECK_BOUND = 0.02

TERMINALS = ("g", "d", "s", "b")
AC_ROWS = ("g", "b")
CHARGE_ROWS = ("d", "s")

# charge check: a grid node and a bias between grid lines on every axis, and the axis step that moves each terminal
CHARGE_BIASES = {"grid": CHECK_BIAS, "between": (1.025, 0.525, -0.25)}
BIAS_TEXT = {"grid": "at the check bias", "between": "between grid lines"}
TERMINAL_STEPS = {"g": FINE_STEP, "d": FINE_STEP, "s": FINE_STEP, "b": BULK_STEP}

# voltage step of ngspice's charge differences
CHARGE_STEP = 1e-3
SCALED_COLUMNS = 12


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
    floor: object = None     # table_scans.Floor of the current checks

    @staticmethod
    def share(check) -> float:
        """A check's error as a share of its bound."""
        from .table_scans import CurrentCheck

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


def axis(low: float, high: float, inner_low: float, inner_high: float, fine: float, coarse: float,
         upper: float | None = None) -> np.ndarray:
    """Fine steps over the inner span, then coarse steps out to the ends; `upper` is the step above it."""
    first = math.floor(inner_low / fine + 1e-9)
    last = math.ceil(inner_high / fine - 1e-9)
    points = [index * fine for index in range(first, last + 1)]
    while points[0] > low + 1e-9:
        points.insert(0, points[0] - coarse)
    while points[-1] < high - 1e-9:
        points.append(points[-1] + (coarse if upper is None else upper))
    return np.round(np.array(points), 9)


def axes() -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Gate-source, drain-source and bulk-source axes, each covering every node pair."""
    span = VDD_MAX + 2 * MARGIN
    gate = axis(-span, span, -VDD_MAX, VDD_MAX, FINE_STEP, COARSE_STEP)
    drain = np.union1d(axis(0.0, span, 0.0, VDD_MAX, FINE_STEP, COARSE_STEP), _low_drain())
    bulk = axis(-(VDD_MAX + MARGIN), MARGIN, -VDD_MAX, 0.0, BULK_STEP, COARSE_STEP, FORWARD_STEP)
    return gate, drain, bulk


def _low_drain() -> np.ndarray:
    """Drain-source voltages of the low sweep, 0 V to LOW_DRAIN_SPAN."""
    count = round(LOW_DRAIN_SPAN / LOW_DRAIN_STEP)
    return np.round(LOW_DRAIN_STEP * np.arange(count + 1), 9)


def _fine(axis_values: np.ndarray) -> np.ndarray:
    count = round((axis_values[-1] - axis_values[0]) / FINE_STEP)
    return np.round(axis_values[0] + FINE_STEP * np.arange(count + 1), 9)


def _junction_span(gate, drain, bulk) -> tuple[tuple[float, float], tuple[float, float]]:
    """Scaled bulk-source and bulk-drain spans that the table can ask for."""
    return (bulk[0], bulk[-1]), (bulk[0] - drain[-1], bulk[-1])


def device_of(model: str) -> tuple[str, float, float]:
    if model not in DEVICES:
        raise ObolError(f"no device table is defined for {model}; known: {', '.join(DEVICES)}")
    return DEVICES[model]


def _ac_runs(polarity: float) -> str:
    """Each terminal driven in turn by AC at each check bias, every terminal's current printed as a capacitance."""
    lines = []
    for label, bias in CHARGE_BIASES.items():
        lines += [f"alter v{terminal} dc = {_spice(polarity * value)}" for terminal, value in zip("gdb", bias)]
        for driven in TERMINALS:
            lines += [f"alter v{driven} acmag = 1",
                      f"ac lin 1 {CHECK_FREQUENCY:.6g} {CHECK_FREQUENCY:.6g}"]
            for charge in TERMINALS:
                name = f"cap_{charge}_{driven}_{label}"
                lines.append(f"let {name} = -imag(i(v{charge})) / (2 * pi * {CHECK_FREQUENCY:.6g})")
                lines.append(f"print {name}")
            lines += [f"let done_ac_{driven}_{label} = real(frequency)",
                      f"print done_ac_{driven}_{label}", "destroy all", f"alter v{driven} acmag = 0", ""]
    return "\n".join(lines)


def table_job(model: str, temp: float) -> Job:
    """One deck that sweeps a device's currents, charges and junctions and checks each charge bias by AC."""
    kind, w, l = device_of(model)
    polarity = POLARITY[kind]
    gate, drain, bulk = axes()
    gate_fine, drain_fine = _fine(gate), _fine(drain)
    (source_low, source_high), (drain_low, drain_high) = _junction_span(gate, drain, bulk)

    # sweep the scaled voltages upward, whatever the polarity
    # The source sits at ground, so a junction's scaled voltage w is -polarity x the swept node.
    deck = render(
        "device.sp",
        title=f"{model} W={w:g} L={l:g} {PROCESS} {temp:g} C",
        models=str(kit.model_library().resolve()),
        process=PROCESS,
        temp=f"{temp:g}",
        model=model,
        w=f"{w:g}",
        l=f"{l:g}",
        device=f"@m.x1.m{model}",
        bulks=_compose("bulks", [polarity * value for value in bulk]),
        bulk_count=len(bulk),
        drain_start=_spice(polarity * drain_fine[0]),
        drain_stop=_spice(polarity * drain_fine[-1]),
        drain_step=_spice(polarity * FINE_STEP),
        low_drain_stop=_spice(polarity * LOW_DRAIN_SPAN),
        low_drain_step=_spice(polarity * LOW_DRAIN_STEP),
        gate_start=_spice(polarity * gate_fine[0]),
        gate_stop=_spice(polarity * gate_fine[-1]),
        gate_step=_spice(polarity * FINE_STEP),
        source_start=_spice(-polarity * source_low),
        source_stop=_spice(-polarity * source_high),
        drain_junction_start=_spice(-polarity * drain_low),
        drain_junction_stop=_spice(-polarity * drain_high),
        junction_step=_spice(-polarity * JUNCTION_STEP),
        ac_runs=_ac_runs(polarity),
        charge_runs=_charge_runs(polarity).replace("{device}", f"@m.x1.m{model}"),
    )
    checks = {"done_op": 1.0}
    checks.update({f"done_sweep_{index}": polarity * gate_fine[-1] for index in range(len(bulk))})
    checks.update({f"done_low_{index}": polarity * gate_fine[-1] for index in range(len(bulk))})
    checks["done_source_junction"] = -polarity * source_high
    checks["done_drain_junction"] = -polarity * drain_high
    checks.update({f"done_ac_{driven}_{label}": CHECK_FREQUENCY for label in CHARGE_BIASES for driven in TERMINALS})
    checks["done_charges"] = 1.0
    return Job(f"{model} table {temp:g} C", deck, (kit.model_library().resolve(),), checks)


def _read_columns(path: Path, columns: int, rows: int) -> np.ndarray:
    if not path.is_file():
        raise ObolError(f"{path} is missing; remove its run folder {path.parent} to sweep again")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ObolError(f"{path} is garbled: {error}") from None
    if data.shape != (rows, columns):
        raise ObolError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                        f"expected {rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise ObolError(f"{path} holds a value that is not finite")
    return data


def _junction_charge(path: Path, low: float, high: float, polarity: float) -> tuple[np.ndarray, np.ndarray]:
    """Scaled junction voltage and the charge integrated from 0 V along it."""
    count = round((high - low) / JUNCTION_STEP) + 1
    data = _read_columns(path, 2, count)
    swept, capacitance = data[:, 0], data[:, 1]
    voltage = -polarity * swept
    expected = low + JUNCTION_STEP * np.arange(count)
    if np.max(np.abs(voltage - expected)) > 1e-6:
        raise ObolError(f"{path}: the swept voltages are not the expected ones")

    return voltage, _integrate(voltage, capacitance, str(path))


def _integrate(voltage: np.ndarray, capacitance: np.ndarray, source: str) -> np.ndarray:
    """Junction charge by trapezoids, zero at the point at 0 V."""
    steps = np.diff(voltage) * 0.5 * (capacitance[1:] + capacitance[:-1])
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    zero = int(np.argmin(np.abs(voltage)))
    if abs(voltage[zero]) > 1e-6:
        raise ObolError(f"{source}: the junction sweep misses 0 V")
    return charge - charge[zero]


def _junction_capacitances(folder: Path, source_voltage: np.ndarray, drain_voltage: np.ndarray) -> np.ndarray:
    """Both junctions' capacitance over the source junction's span."""
    source = np.loadtxt(folder / "source_junction.txt", ndmin=2)[:, 1]
    drain = np.loadtxt(folder / "drain_junction.txt", ndmin=2)[:, 1]
    return np.vstack((source_voltage, source, np.interp(source_voltage, drain_voltage, drain)))


def overlap_charges(overlap: tuple[float, float, float], x, y, z) -> tuple:
    """Overlap charge on the gate, drain, source and bulk at scaled gate-source, drain-source and bulk-source voltages."""
    cgso, cgdo, cgbo = overlap
    source, drain, bulk = cgso * x, cgdo * (x - y), cgbo * (x - z)
    return source + drain + bulk, -drain, -source, -bulk


def read_table(job: Job, values: dict[str, list[float]], folder: Path,
               temp: float) -> tuple[DeviceTable, list[CapacitanceCheck | ChargeCheck]]:
    """Assemble a table from a finished job: intrinsic, overlap and junction charge, then check it."""
    model = job.name.split()[0]
    kind, w, l = device_of(model)
    polarity = POLARITY[kind]
    gate, drain, bulk = axes()
    gate_fine, drain_fine = _fine(gate), _fine(drain)

    # read both sweeps and check their grids
    low_drain = _low_drain()
    sweeps = []
    for name, drains in (("sweep.txt", drain_fine), ("sweep_low.txt", low_drain)):
        rows = len(bulk) * len(gate_fine) * len(drains)
        data = _read_columns(folder / name, SCALED_COLUMNS, rows)
        data = data.reshape(len(bulk), len(gate_fine), len(drains), SCALED_COLUMNS)
        grids = np.meshgrid(bulk, gate_fine, drains, indexing="ij")
        for column, grid, axis_name in ((1, grids[1], "gate"), (2, grids[2], "drain"), (3, grids[0], "bulk")):
            if np.max(np.abs(polarity * data[..., column] - grid)) > 1e-6:
                raise ObolError(f"{folder / name}: the {axis_name} voltages are not the expected grid")
        sweeps.append(data)

    # keep the table's points, the low drain voltages from the low sweep
    gate_index = np.searchsorted(gate_fine, gate - 1e-9)
    low = drain <= LOW_DRAIN_SPAN + 1e-9
    main = sweeps[0][:, gate_index][:, :, np.searchsorted(drain_fine, drain[~low] - 1e-9)]
    finer = sweeps[1][:, gate_index][:, :, np.searchsorted(low_drain, drain[low] - 1e-9)]
    data = np.transpose(np.concatenate((finer, main), axis=2), (3, 1, 2, 0))
    x, y, z = np.meshgrid(gate, drain, bulk, indexing="ij")

    # scale the currents; keep the intrinsic charges and junction currents as printed
    # BSIM4 in ngspice prints a pfet's qg, qd, qs and qb already multiplied by -1
    # (measured: qg of 1.058 fC at Vgs -1 V, rising as the gate falls), so they are scaled.
    # It prints ibd and ibs scaled too, from the bulk into the junction for either type (measured at
    # 27 C: pfet ibd 4.8 nA at a scaled bulk-drain bias of 0.425 V, equal to the scaled drain current
    # less the printed id). The terminal currents hold them whatever their sign.
    values_out = np.empty((len(QUANTITIES), len(gate), len(drain), len(bulk)))
    values_out[DRAIN_CURRENT] = -polarity * data[4]
    values_out[BULK_CURRENT] = -polarity * data[5]
    values_out[GATE_CHARGE] = data[6]
    values_out[DRAIN_CHARGE] = data[7]
    values_out[SOURCE_CHARGE] = data[8]
    values_out[BULK_CHARGE] = data[9]
    values_out[DRAIN_JUNCTION] = data[10]
    values_out[SOURCE_JUNCTION] = data[11]

    # add the overlap charges
    cgso = _single(values, "cgso", job.name)
    cgdo = _single(values, "cgdo", job.name)
    cgbo = _single(values, "cgbo", job.name)
    gate_overlap, drain_overlap, source_overlap, bulk_overlap = overlap_charges((cgso, cgdo, cgbo), x, y, z)
    values_out[GATE_CHARGE] += gate_overlap
    values_out[SOURCE_CHARGE] += source_overlap
    values_out[DRAIN_CHARGE] += drain_overlap
    values_out[BULK_CHARGE] += bulk_overlap

    # add the junction charges
    (source_low, source_high), (drain_low, drain_high) = _junction_span(gate, drain, bulk)
    source_voltage, source_charge = _junction_charge(folder / "source_junction.txt", source_low, source_high, polarity)
    drain_voltage, drain_charge = _junction_charge(folder / "drain_junction.txt", drain_low, drain_high, polarity)
    junction = _junction_capacitances(folder, source_voltage, drain_voltage)
    bulk_source = np.interp(z, source_voltage, source_charge)
    bulk_drain = np.interp(z - y, drain_voltage, drain_charge)
    values_out[BULK_CHARGE] += bulk_source + bulk_drain
    values_out[SOURCE_CHARGE] -= bulk_source
    values_out[DRAIN_CHARGE] -= bulk_drain

    table = DeviceTable(model, kind, w, l, temp, gate, drain, bulk, values_out, (cgso, cgdo, cgbo), junction)
    table.check()
    return table, table_checks(table, values, job.name)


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


def _charge_runs(polarity: float) -> str:
    """Operating points at each charge bias and a step either side of it on each terminal."""
    lines = []
    for label, (x, y, z) in CHARGE_BIASES.items():
        bias = {"g": x, "d": y, "b": z}
        for driven in ("g", "d", "b"):
            for side, sign in (("up", 1.0), ("down", -1.0)):
                moved = dict(bias)
                moved[driven] += sign * CHARGE_STEP
                lines += [f"alter v{terminal} dc = {_spice(polarity * moved[terminal])}"
                          for terminal in ("g", "d", "b")]
                lines.append("op")
                for charge in TERMINALS:
                    value = f"q{charge}_{label}_{driven}_{side}"
                    lines += [f"let {value} = {{device}}[q{charge}]", f"print {value}"]
                lines.append("destroy all")
        lines += [f"alter v{terminal} dc = {_spice(polarity * bias[terminal])}" for terminal in ("g", "d", "b")]
        lines.append("op")
        for charge in TERMINALS:
            lines += [f"let q{charge}_{label} = {{device}}[q{charge}]", f"print q{charge}_{label}"]
        lines += [f"let capbd_{label} = {{device}}[capbd]", f"let capbs_{label} = {{device}}[capbs]",
                  f"print capbd_{label}", f"print capbs_{label}", "destroy all"]
    lines[-1:] = ["let done_charges = 1", "print done_charges", "destroy all"]
    return "\n".join(lines)


def charge_capacitances(values: dict[str, list[float]], overlap: tuple[float, float, float], job: str,
                        bias: str = "grid") -> dict[tuple[str, str], float]:
    """Every capacitance from ngspice's intrinsic charges a step either side of a charge bias, with the
    overlap and the junction capacitance that ngspice gives at the bias."""
    cgso, cgdo, cgbo = overlap
    found = {}
    for charge in TERMINALS:
        for driven in ("g", "d", "b"):
            up = _single(values, f"q{charge}_{bias}_{driven}_up", job)
            down = _single(values, f"q{charge}_{bias}_{driven}_down", job)
            found[(charge, driven)] = (up - down) / (2 * CHARGE_STEP)
    junction_d = _single(values, f"capbd_{bias}", job)
    junction_s = _single(values, f"capbs_{bias}", job)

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


def added_charges(table: DeviceTable, x: float, y: float, z: float) -> np.ndarray:
    """Overlap and junction charge that the table adds to the gate, drain, source and bulk at a scaled bias."""
    if table.junction is None:
        raise ObolError(f"{table.model} table holds no junction sweep")
    voltage = table.junction[0]
    for value, name in ((z, "bulk-source"), (z - y, "bulk-drain")):
        if not voltage[0] <= value <= voltage[-1]:
            raise ObolError(f"{table.model}: {name} voltage {value:g} V is outside its junction sweep")

    # integrate both junctions as the table did
    source_charge = _integrate(voltage, table.junction[1], f"{table.model} table")
    drain_charge = _integrate(voltage, table.junction[2], f"{table.model} table")
    bulk_source = float(np.interp(z, voltage, source_charge))
    bulk_drain = float(np.interp(z - y, voltage, drain_charge))
    gate_overlap, drain_overlap, source_overlap, bulk_overlap = overlap_charges(table.overlap, x, y, z)
    return np.array([gate_overlap, drain_overlap - bulk_drain, source_overlap - bulk_source,
                     bulk_overlap + bulk_source + bulk_drain])


def charge_checks(table: DeviceTable, values: dict[str, list[float]], job: str) -> list[ChargeCheck]:
    """Each terminal's intrinsic charge, read through the solver's interpolation, against ngspice's at every
    charge bias."""
    from .interpolation import interpolate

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
            reference = _single(values, f"q{terminal}_{bias}", job)
            checks.append(ChargeCheck(terminal, bias, float(found[quantity]) - float(extra), reference, step_charge))
    return checks


def interpolated_capacitances(table: DeviceTable, bias: tuple[float, float, float]) -> dict[tuple[str, str], float]:
    """dQ/dV of every terminal pair at any bias, from the slopes of the solver's interpolation."""
    from .interpolation import interpolate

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
                ac = _single(values, name, job)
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


def _stored(path: Path) -> DeviceTable | None:
    if not path.is_file():
        return None
    try:
        with np.load(path, allow_pickle=False) as data:
            header = json.loads(str(data["header"]))
            table = DeviceTable(header["model"], header["kind"], header["w"], header["l"], header["temp"],
                                data["gate"], data["drain"], data["bulk"], data["values"],
                                tuple(header["overlap"]), data["junction"])
    except (OSError, ValueError, KeyError) as error:
        raise ObolError(f"stored table {path} is garbled ({error}); remove it to assemble it again") from None
    table.check()
    return table


def _store(table: DeviceTable, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    header = json.dumps({"model": table.model, "kind": table.kind, "w": table.w, "l": table.l, "temp": table.temp,
                         "overlap": list(table.overlap)})
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, header=np.array(header), gate=table.gate, drain=table.drain, bulk=table.bulk,
             values=table.values, junction=table.junction)
    os.replace(partial, path)


def build_tables(temps=TEMPERATURES, build: Path = Path("build"), workers: int | None = None,
                 log=print) -> list[BuiltTable]:
    """Sweep, assemble and check the table of every device at every temperature, scan its currents, and
    measure the settling windows that its current floor covers."""
    from . import table_scans

    for temp in temps:
        if not -55.0 <= temp <= 150.0:
            raise ObolError(f"temperature {temp:g} C is outside -55 to 150 C")
    plans = [(model, float(temp)) for temp in temps for model in DEVICES]
    jobs = [table_job(model, temp) for model, temp in plans]
    scans = [table_scans.scan_job(model, temp) for model, temp in plans]
    delays = table_scans.delay_jobs(temps)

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
        table = _stored(path)
        if table is None:
            table, checks = read_table(job, values, folder, temp)
            _store(table, path)
        else:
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
                log=print) -> dict[str, DeviceTable]:
    """Tables of every device at one temperature, keyed by kit model, built where missing."""
    return {result.table.model: result.table for result in build_tables((temp,), build, workers, log)}


def added_charge(table: DeviceTable, terminal: str, gate_to_terminal: float, bulk_to_terminal: float) -> float:
    """Overlap and junction charge on a drain or source terminal, scaled, at scaled gate and bulk voltages
    measured from that terminal."""
    if table.junction is None:
        raise ObolError(f"{table.model} table holds no junction sweep")
    cgso, cgdo, _ = table.overlap
    overlap = cgso if terminal == "source" else cgdo
    row = 1 if terminal == "source" else 2
    voltage, capacitance = table.junction[0], table.junction[row]
    if not voltage[0] <= bulk_to_terminal <= voltage[-1]:
        raise ObolError(f"{table.model}: bulk at {bulk_to_terminal:g} V from the {terminal} is outside its junction sweep")

    # integrate the junction from 0 V
    points = np.linspace(0.0, bulk_to_terminal, 201)
    values = np.interp(points, voltage, capacitance)
    junction = float(np.sum(np.diff(points) * 0.5 * (values[1:] + values[:-1])))
    return -overlap * gate_to_terminal - junction
