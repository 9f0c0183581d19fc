"""Device current and charge tables"""

import json
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..errors import ObolError
from ..runner import Job
from ..spice import compose_vector, one_value, render, spice_number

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

# AC check: bias of every table and frequency
CHECK_BIAS = (1.0, 0.5, -0.3)
CHECK_FREQUENCY = 1e8

TERMINALS = ("g", "d", "s", "b")
AC_ROWS = ("g", "b")
CHARGE_ROWS = ("d", "s")

# charge check: a grid node and a bias between grid lines on every axis
CHARGE_BIASES = {"grid": CHECK_BIAS, "between": (1.025, 0.525, -0.25)}

# voltage step of ngspice's charge differences
CHARGE_STEP = 1e-3
SCALED_COLUMNS = 12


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
        lines += [f"alter v{terminal} dc = {spice_number(polarity * value)}" for terminal, value in zip("gdb", bias)]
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
        bulks=compose_vector("bulks", [polarity * value for value in bulk]),
        bulk_count=len(bulk),
        drain_start=spice_number(polarity * drain_fine[0]),
        drain_stop=spice_number(polarity * drain_fine[-1]),
        drain_step=spice_number(polarity * FINE_STEP),
        low_drain_stop=spice_number(polarity * LOW_DRAIN_SPAN),
        low_drain_step=spice_number(polarity * LOW_DRAIN_STEP),
        gate_start=spice_number(polarity * gate_fine[0]),
        gate_stop=spice_number(polarity * gate_fine[-1]),
        gate_step=spice_number(polarity * FINE_STEP),
        source_start=spice_number(-polarity * source_low),
        source_stop=spice_number(-polarity * source_high),
        drain_junction_start=spice_number(-polarity * drain_low),
        drain_junction_stop=spice_number(-polarity * drain_high),
        junction_step=spice_number(-polarity * JUNCTION_STEP),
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
               temp: float) -> DeviceTable:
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
    cgso = one_value(values, "cgso", job.name)
    cgdo = one_value(values, "cgdo", job.name)
    cgbo = one_value(values, "cgbo", job.name)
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
    return table


def _charge_runs(polarity: float) -> str:
    """Operating points at each charge bias and a step either side of it on each terminal."""
    lines = []
    for label, (x, y, z) in CHARGE_BIASES.items():
        bias = {"g": x, "d": y, "b": z}
        for driven in ("g", "d", "b"):
            for side, sign in (("up", 1.0), ("down", -1.0)):
                moved = dict(bias)
                moved[driven] += sign * CHARGE_STEP
                lines += [f"alter v{terminal} dc = {spice_number(polarity * moved[terminal])}"
                          for terminal in ("g", "d", "b")]
                lines.append("op")
                for charge in TERMINALS:
                    value = f"q{charge}_{label}_{driven}_{side}"
                    lines += [f"let {value} = {{device}}[q{charge}]", f"print {value}"]
                lines.append("destroy all")
        lines += [f"alter v{terminal} dc = {spice_number(polarity * bias[terminal])}" for terminal in ("g", "d", "b")]
        lines.append("op")
        for charge in TERMINALS:
            lines += [f"let q{charge}_{label} = {{device}}[q{charge}]", f"print q{charge}_{label}"]
        lines += [f"let capbd_{label} = {{device}}[capbd]", f"let capbs_{label} = {{device}}[capbs]",
                  f"print capbd_{label}", f"print capbs_{label}", "destroy all"]
    lines[-1:] = ["let done_charges = 1", "print done_charges", "destroy all"]
    return "\n".join(lines)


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


def stored_table(path: Path) -> DeviceTable | None:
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


def store_table(table: DeviceTable, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    header = json.dumps({"model": table.model, "kind": table.kind, "w": table.w, "l": table.l, "temp": table.temp,
                         "overlap": list(table.overlap)})
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, header=np.array(header), gate=table.gate, drain=table.drain, bulk=table.bulk,
             values=table.values, junction=table.junction)
    os.replace(partial, path)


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
