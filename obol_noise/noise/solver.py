"""Device-level noise solver"""

import math
from dataclasses import dataclass, field

import numpy as np
from numba import njit

from ..errors import ObolError
# Import interpolation first: it points Numba's cache at a folder of this source's digest.
from .interpolation import INSIDE, LANES, QUANTITY_COUNT, SUMS_ROWS, contract, contract_values, locate, outside, pack
from ..model import Cell, Device, TimingGroup
from .pulse import Pulse, failure_level, window_end
from .tables import (BULK_CHARGE, BULK_CURRENT, DRAIN_CHARGE, DRAIN_CURRENT, GATE_CHARGE, POLARITY,
                     SOURCE_CHARGE, DeviceTable)

GROUND_NETS = ("VGND", "VNB")
POWER_NETS = ("VPWR", "VPB")

# size match of a device and its table, um
SIZE_TOLERANCE = 1e-6

# size of a device in messages
SIZE_TEXT = "w={w:g} l={l:g}"

# step sizes in seconds
EDGE_STEP = 1e-12
CORNER_STEP = 0.25e-12

# share of a step by which it may stretch to land on a break
SLIVER = 1e-3

# shares of VDD: band around the failure level, truncation error of a step, Newton update that
# ends the iteration, the same for a step's first update, largest Newton update
# A first update is taken with the Jacobian of the predicted point, so it leaves an error of about
# its square times the curvature of the device curves, which stays below 5 per volt: under 2e-5 V
# for a first update of 1e-3 VDD. That holds only where no device's drain and source swap between
# the two points, because the charge partition makes the node capacitance jump there (from 2.4 to
# 1.4 fF at an inner node of xor2_1 held at VDD), so a first update across a swap is iterated on.
BAND = 0.05
TRUNCATION = 1e-4
NEWTON_TOLERANCE = 1e-4
FIRST_TOLERANCE = 1e-3
NEWTON_LIMIT = 0.2

# largest ratio of a chord Newton update to the one before that keeps the Jacobian
CHORD_RATE = 0.25

# DC convergence, V, and the first and last pseudo time steps, s
DC_TOLERANCE = 1e-9
DC_FIRST_STEP = 1e-13
DC_LAST_STEP = 1e3

# counted limits
DC_ITERATIONS = 1000
STEP_ITERATIONS = 20
REJECTED_LIMIT = 500
STEP_LIMIT = 20000
LEFT_LIMIT = 8
SETTLED_STEPS = 20

# first length of the waveform record, doubled when full
RECORD_START = 512

# kernel status
(RUNNING, PAUSED, WINDOW, SETTLED, FAILED, RECORD_FULL, LEFT_TABLE, TOO_MANY_STEPS, TOO_MANY_REJECTED,
 NO_CONVERGENCE, SINGULAR) = range(11)
ENDINGS = {PAUSED: "paused", WINDOW: "window", SETTLED: "settled", FAILED: "failed"}

# control entries
(VDD, LEVEL, HIGH, WINDOW_END, UNTIL, STOP, FIRST_CORNER, SECOND_CORNER, THIRD_CORNER, FOURTH_CORNER,
 REST, PEAK, STEADY, EARLY) = range(14)
CONTROL_SIZE = 14

# counters of a state; PIECE counts the accepted points since the last corner, up to three
STEPS, REJECTED, NEWTON, PIECE, TOWARD, FAILED_FLAG, RECORDED, LEFT, DEVICE, AXIS = range(10)
COUNTS_SIZE = 10

# measures of a state
NEXT_STEP, FAILURE_TIME, DEVIATION = range(3)
MEASURES_SIZE = 3

# device terminals and the table quantity of the charge on each
DRAIN, GATE, SOURCE, BULK = range(4)
CHARGES = (DRAIN_CHARGE, GATE_CHARGE, SOURCE_CHARGE, BULK_CHARGE)


@dataclass
class Circuit:
    """One timing group of a cell as flat arrays for the kernel.

    The voltage vector holds the unknown nodes first, then the fixed nets.
    """
    cell: Cell
    group: TimingGroup
    vdd: float
    load: float
    nodes: tuple[str, ...]
    fixed: tuple[str, ...]
    devices: tuple[Device, ...]
    tables: tuple[DeviceTable, ...]
    axis_nodes: np.ndarray
    layout: np.ndarray
    values: np.ndarray
    device_table: np.ndarray
    polarity: np.ndarray
    terminals: np.ndarray
    levels: np.ndarray
    pin: int
    output: int
    watched: np.ndarray
    rest_states: dict = field(default_factory=dict, repr=False)


@dataclass
class State:
    """Where a run stands: three accepted points, two node charge vectors, counters and the waveform so far."""
    polarity: str
    height: float
    steady: float
    level: float
    rest: np.ndarray
    times: np.ndarray
    voltages: np.ndarray
    charges: np.ndarray
    counts: np.ndarray
    measures: np.ndarray
    record_times: np.ndarray
    record_output: np.ndarray

    @property
    def time(self) -> float:
        return float(self.times[0])

    def copy(self) -> "State":
        return State(self.polarity, self.height, self.steady, self.level, self.rest.copy(), self.times.copy(),
                     self.voltages.copy(), self.charges.copy(), self.counts.copy(), self.measures.copy(),
                     self.record_times.copy(), self.record_output.copy())


@dataclass
class Outcome:
    """One pulse's run."""
    times: np.ndarray          # s, accepted steps
    output: np.ndarray         # V
    steady: float              # V, DC output
    level: float               # V, failure level
    deviation: float           # V, largest distance from steady
    failed: bool
    failure_time: float | None # s from t=0
    ended: str                 # failed, window, settled or paused
    steps: int
    rejected: int
    newton: int
    dc: dict[str, float]       # rest state, net -> V
    state: State = field(repr=False)


def build_circuit(cell: Cell, group: TimingGroup, tables: dict, vdd: float, load: float) -> Circuit:
    """The circuit of one timing group: the pin carries the pulse, side inputs sit at their rails.

    `tables` maps a kit model name to one DeviceTable or a sequence of them, one for each size.
    """
    if not (math.isfinite(vdd) and vdd > 0.0):
        raise ObolError(f"VDD must be above 0 V, got {vdd}")
    if not (math.isfinite(load) and load > 0.0):
        raise ObolError(f"load capacitance must be above 0 F, got {load}")
    if group.pin not in cell.inputs:
        raise ObolError(f"cell {cell.name}: pin {group.pin} of the timing group is not an input")
    if group.output not in cell.outputs:
        raise ObolError(f"cell {cell.name}: {group.output} of the timing group is not an output")

    # fix rails and inputs
    side = group.side_dict()
    fixed_levels: dict[str, float] = {net: 0.0 for net in GROUND_NETS}
    fixed_levels.update({net: vdd for net in POWER_NETS})
    fixed_levels[group.pin] = 0.0
    for net in cell.inputs:
        if net == group.pin:
            continue
        if side.get(net) not in (0, 1):
            raise ObolError(f"cell {cell.name}: the timing group of pin {group.pin} gives no side value of input {net}")
        fixed_levels[net] = vdd * side[net]

    # order the unknown nodes, output first
    nodes = [group.output]
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net not in fixed_levels and net not in nodes:
                nodes.append(net)
    fixed = tuple(fixed_levels)
    index = {net: position for position, net in enumerate(nodes + list(fixed))}

    # find a table for each device
    chosen: list[DeviceTable] = []
    device_table = np.zeros(len(cell.devices), dtype=np.int64)
    for position, device in enumerate(cell.devices):
        table = _table_of(device, tables)
        for slot, known in enumerate(chosen):
            if known is table:
                break
        else:
            slot = len(chosen)
            chosen.append(table)
        device_table[position] = slot
    axis_nodes, layout, values = pack(chosen)

    # watch the stage outputs
    gates = {device.gate for device in cell.devices}
    watched = [position for position, net in enumerate(nodes) if net in cell.outputs or net in gates]

    terminals = np.array([[index[device.drain], index[device.gate], index[device.source], index[device.bulk]]
                          for device in cell.devices], dtype=np.int64).reshape(len(cell.devices), 4)
    levels = np.zeros(len(index))
    for net, level in fixed_levels.items():
        levels[index[net]] = level
    return Circuit(cell=cell, group=group, vdd=float(vdd), load=float(load), nodes=tuple(nodes), fixed=fixed,
                   devices=tuple(cell.devices), tables=tuple(chosen), axis_nodes=axis_nodes, layout=layout,
                   values=values, device_table=device_table,
                   polarity=np.array([POLARITY[device.kind] for device in cell.devices]),
                   terminals=terminals, levels=levels, pin=index[group.pin], output=0,
                   watched=np.array(watched, dtype=np.int64))


def _table_of(device: Device, tables: dict) -> DeviceTable:
    size = SIZE_TEXT.format(w=device.w, l=device.l)
    found = tables.get(device.model)
    if found is None:
        raise ObolError(f"device {device.name} ({device.model} {size}) has no table: no table of model {device.model}")
    candidates = [found] if isinstance(found, DeviceTable) else list(found)
    for table in candidates:
        if abs(table.w - device.w) <= SIZE_TOLERANCE and abs(table.l - device.l) <= SIZE_TOLERANCE:
            if table.model != device.model or table.kind != device.kind:
                raise ObolError(f"device {device.name} ({device.kind} {device.model} {size}) was given a table of "
                                f"{table.kind} {table.model}")
            return table
    sizes = ", ".join(SIZE_TEXT.format(w=table.w, l=table.l) for table in candidates)
    raise ObolError(f"device {device.name} ({device.model} {size}) has no table of its size; "
                    f"{device.model} has {sizes}")


def operating_point(circuit: Circuit, input_level: float) -> dict[str, float]:
    """DC node voltages with the pin at a level, net -> V."""
    return dict(zip(circuit.nodes, _rest(circuit, input_level)[0].tolist()))


def _rest(circuit: Circuit, input_level: float) -> tuple[np.ndarray, np.ndarray]:
    """DC node voltages and node charges with the pin at a level, kept for later pulses."""
    if input_level in circuit.rest_states:
        return circuit.rest_states[input_level]
    voltages = circuit.levels.copy()
    voltages[circuit.pin] = input_level
    voltages[:len(circuit.nodes)] = 0.5 * circuit.vdd
    counts = np.zeros(COUNTS_SIZE, dtype=np.int64)
    status = _operating_point(circuit.axis_nodes, circuit.layout, circuit.values, circuit.device_table,
                              circuit.polarity, circuit.terminals, voltages, len(circuit.nodes), circuit.load,
                              circuit.output, circuit.vdd, counts)
    if status == RUNNING:
        charges = _node_charges(circuit.axis_nodes, circuit.layout, circuit.values, circuit.device_table,
                                circuit.polarity, circuit.terminals, voltages, len(circuit.nodes), circuit.load,
                                circuit.output, counts)
        status = LEFT_TABLE if counts[DEVICE] >= 0 else RUNNING
    if status == LEFT_TABLE:
        raise ObolError(f"cell {circuit.cell.name} DC state: {_left_text(circuit, counts, voltages)}")
    if status != RUNNING:
        cause = ("a singular Jacobian" if status == SINGULAR
                 else f"no convergence within {DC_ITERATIONS} Newton iterations")
        raise ObolError(f"cell {circuit.cell.name} DC state with {circuit.group.pin} at {input_level:g} V: {cause}")
    circuit.rest_states[input_level] = (voltages[:len(circuit.nodes)].copy(), charges)
    return circuit.rest_states[input_level]


def _left_text(circuit: Circuit, counts: np.ndarray, voltages: np.ndarray) -> str:
    device = circuit.devices[counts[DEVICE]]
    table = circuit.tables[circuit.device_table[counts[DEVICE]]]
    drain, gate, source, bulk = (voltages[index] for index in circuit.terminals[counts[DEVICE]])
    sign = POLARITY[device.kind]
    if sign * (drain - source) < 0.0:
        point = (sign * (gate - drain), sign * (source - drain), sign * (bulk - drain))
    else:
        point = (sign * (gate - source), sign * (drain - source), sign * (bulk - source))
    return (f"device {device.name} ({device.model} {SIZE_TEXT.format(w=device.w, l=device.l)}) left its table with "
            f"drain {device.drain} = {drain:.4f} V, gate {device.gate} = {gate:.4f} V, "
            f"source {device.source} = {source:.4f} V, bulk {device.bulk} = {bulk:.4f} V: "
            f"{outside(table, int(counts[AXIS]), point)}")


def start_state(circuit: Circuit, pulse: Pulse) -> State:
    """The rest state at t=0, its history flat, so the first step can be second order."""
    vdd = circuit.vdd
    rest, charges = _rest(circuit, pulse.rest(vdd))
    steady = float(rest[circuit.output])
    level = failure_level(steady, vdd)
    if _fails(steady, level, steady > 0.5 * vdd):
        raise ObolError(f"cell {circuit.cell.name}: DC output {circuit.group.output} at {steady:.4f} V is already "
                        f"past the failure level {level:.4f} V")

    first_step = pulse.corners()[0]
    counts = np.zeros(COUNTS_SIZE, dtype=np.int64)
    counts[PIECE] = 3
    counts[RECORDED] = 1
    measures = np.zeros(MEASURES_SIZE)
    measures[NEXT_STEP] = first_step
    record_times = np.zeros(RECORD_START)
    record_output = np.zeros(RECORD_START)
    record_output[0] = steady
    voltages = np.empty((3, len(rest)))
    voltages[:] = rest
    history = np.empty((2, len(rest)))
    history[:] = charges
    return State(polarity=pulse.polarity, height=pulse.height, steady=steady, level=level, rest=rest,
                 times=np.array([0.0, -first_step, -2.0 * first_step]), voltages=voltages, charges=history,
                 counts=counts, measures=measures, record_times=record_times, record_output=record_output)


def simulate(circuit: Circuit, pulse: Pulse, settle: float, stop_on_failure: bool = True,
             start: State | None = None, until: float | None = None, stop_when_settled: bool = True) -> Outcome:
    """One pulse on the pin from the rest state, or from a saved state of a pulse that matches it so far.

    The run ends at a failure (with stop_on_failure), once the stage outputs settle after the
    pulse (with stop_when_settled), at pulse.end() + settle on the next whole picosecond, or at `until`, where its state can
    be saved for a restart.
    """
    if not (math.isfinite(settle) and settle > 0.0):
        raise ObolError(f"settling window must be above 0 s, got {settle}")
    window = window_end(pulse.end(), settle)
    if until is not None and not (math.isfinite(until) and 0.0 < until <= window):
        raise ObolError(f"pause time must lie in the run, 0 to {window * 1e12:g} ps, got {until}")
    vdd = circuit.vdd
    corners = pulse.corners()

    # take the state to start from
    if start is None:
        state = start_state(circuit, pulse)
    else:
        if (start.polarity, start.height) != (pulse.polarity, pulse.height) or start.time > corners[2]:
            raise ObolError(f"a state at {start.time * 1e12:g} ps of a {start.polarity} pulse of {start.height:g} V "
                            f"does not fit a {pulse.polarity} pulse of {pulse.height:g} V whose top ends at "
                            f"{corners[2] * 1e12:g} ps")
        if not np.array_equal(start.rest, _rest(circuit, pulse.rest(vdd))[0]):
            raise ObolError(f"cell {circuit.cell.name} pin {circuit.group.pin}: the saved state is of another circuit")
        state = start.copy()
        if state.time in corners:
            state.counts[PIECE] = 1

    # count this call's steps alone
    # A saved state carries the counts of the runs before it, which the kernel's limits go on using.
    counted = (STEPS, REJECTED, NEWTON)
    before = [int(state.counts[index]) for index in counted]

    control = np.empty(CONTROL_SIZE)
    control[VDD] = vdd
    control[LEVEL] = state.level
    control[HIGH] = 1.0 if state.steady > 0.5 * vdd else 0.0
    control[WINDOW_END] = window
    control[UNTIL] = window if until is None else until
    control[STOP] = 1.0 if stop_on_failure else 0.0
    control[EARLY] = 1.0 if stop_when_settled else 0.0
    control[FIRST_CORNER:FOURTH_CORNER + 1] = corners
    control[REST] = pulse.rest(vdd)
    control[PEAK] = pulse.peak(vdd)
    control[STEADY] = state.steady

    # run, widening the waveform record when it fills
    voltages = circuit.levels.copy()
    while True:
        status = _advance(circuit.axis_nodes, circuit.layout, circuit.values, circuit.device_table,
                          circuit.polarity, circuit.terminals, voltages, len(circuit.nodes), circuit.pin,
                          circuit.output, circuit.watched, state.rest, circuit.load, control, state.times,
                          state.voltages, state.charges, state.counts, state.measures, state.record_times,
                          state.record_output)
        if status != RECORD_FULL:
            break
        state.record_times = np.concatenate((state.record_times, np.zeros(len(state.record_times))))
        state.record_output = np.concatenate((state.record_output, np.zeros(len(state.record_output))))

    if status not in ENDINGS:
        raise ObolError(_stop_text(circuit, pulse, state, status, voltages))
    counts = state.counts
    recorded = counts[RECORDED]
    failed = bool(counts[FAILED_FLAG])
    steps, rejected, newton = (int(counts[index]) - first for index, first in zip(counted, before))
    return Outcome(times=state.record_times[:recorded].copy(), output=state.record_output[:recorded].copy(),
                   steady=state.steady, level=state.level, deviation=float(state.measures[DEVIATION]),
                   failed=failed, failure_time=float(state.measures[FAILURE_TIME]) if failed else None,
                   ended=ENDINGS[status], steps=steps, rejected=rejected, newton=newton,
                   dc=dict(zip(circuit.nodes, state.rest.tolist())), state=state)


def _stop_text(circuit: Circuit, pulse: Pulse, state: State, status: int, voltages: np.ndarray) -> str:
    name = (f"cell {circuit.cell.name} pin {circuit.group.pin} {pulse.polarity} pulse of {pulse.height:g} V "
            f"at {state.time * 1e12:.4g} ps")
    if status == LEFT_TABLE:
        return f"{name}: {_left_text(circuit, state.counts, voltages)}"
    if status == TOO_MANY_STEPS:
        return f"{name}: more than {STEP_LIMIT} steps"
    if status == TOO_MANY_REJECTED:
        return f"{name}: more than {REJECTED_LIMIT} rejected steps"
    return f"{name}: the solver stopped with status {status}"


def failure_test(times: np.ndarray, output: np.ndarray, steady: float, vdd: float) -> tuple[float, bool, float | None]:
    """Failure level, whether a waveform reaches it, and when, by linear interpolation between points."""
    times = np.asarray(times, dtype=np.float64)
    output = np.asarray(output, dtype=np.float64)
    if times.shape != output.shape or times.ndim != 1 or len(times) < 1:
        raise ObolError(f"failure test needs times and values of one length, got {times.shape} and {output.shape}")
    level = failure_level(steady, vdd)
    time = _first_failure(times, output, level, steady > 0.5 * vdd)
    return level, not math.isnan(time), None if math.isnan(time) else time


@njit(cache=True)
def _fails(value, level, high):
    if high:
        return value <= level
    return value >= level


@njit(cache=True)
def _crossing(first_time, first_value, second_time, second_value, level):
    if second_value == first_value:
        return second_time
    return first_time + (level - first_value) * (second_time - first_time) / (second_value - first_value)


@njit(cache=True)
def _first_failure(times, output, level, high):
    if _fails(output[0], level, high):
        return times[0]
    for k in range(1, len(times)):
        if _fails(output[k], level, high):
            return _crossing(times[k - 1], output[k - 1], times[k], output[k], level)
    return np.nan


@njit(cache=True)
def _input_level(time, control):
    rest = control[REST]
    peak = control[PEAK]
    if time <= control[FIRST_CORNER] or time >= control[FOURTH_CORNER]:
        return rest
    if time < control[SECOND_CORNER]:
        return rest + (peak - rest) * (time - control[FIRST_CORNER]) / (control[SECOND_CORNER] - control[FIRST_CORNER])
    if time <= control[THIRD_CORNER]:
        return peak
    return peak + (rest - peak) * (time - control[THIRD_CORNER]) / (control[FOURTH_CORNER] - control[THIRD_CORNER])


@njit(cache=True)
def _evaluate(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, load, output, slopes,
              currents, conductance, charges, capacitance, weights, intervals, sums, result, stamp, counts):
    """Node currents and charges, and with slopes their Jacobians, which are otherwise left as they are;
    returns False when a device leaves its table."""
    for i in range(n):
        currents[i] = 0.0
        charges[i] = 0.0
    charges[output] = load * voltages[output]
    if slopes:
        for i in range(n):
            for j in range(n):
                conductance[i, j] = 0.0
                capacitance[i, j] = 0.0
        capacitance[output, output] = load

    for device in range(terminals.shape[0]):
        sign = polarity[device]
        drain = terminals[device, DRAIN]
        gate = terminals[device, GATE]
        source = terminals[device, SOURCE]
        bulk = terminals[device, BULK]

        # swap drain and source
        if sign * (voltages[drain] - voltages[source]) < 0.0:
            drain, source = source, drain
        x = sign * (voltages[gate] - voltages[source])
        y = sign * (voltages[drain] - voltages[source])
        z = sign * (voltages[bulk] - voltages[source])
        nets = (drain, gate, source, bulk)
        if drain >= n and gate >= n and source >= n and bulk >= n:
            continue
        table = device_table[device]
        status = locate(axis_nodes, layout, table, x, y, z, weights, intervals, device)
        if status != INSIDE:
            counts[DEVICE] = device
            counts[AXIS] = status
            return False
        if slopes:
            contract(layout, table, values, weights, intervals, device, sums, result)
        else:
            contract_values(layout, table, values, weights, intervals, device, sums, result)

        # map values to terminals: drain, gate, source, bulk
        drain_current = sign * result[DRAIN_CURRENT, 0]
        bulk_current = sign * result[BULK_CURRENT, 0]
        for row in range(4):
            node = nets[row]
            if node >= n:
                continue
            if row == DRAIN:
                currents[node] += drain_current
            elif row == SOURCE:
                currents[node] -= drain_current + bulk_current
            elif row == BULK:
                currents[node] += bulk_current
            charges[node] += sign * result[CHARGES[row], 0]
        if not slopes:
            continue

        # map slopes to terminals
        _terminal_row(stamp, 0, DRAIN, result, DRAIN_CURRENT)
        _terminal_row(stamp, 0, BULK, result, BULK_CURRENT)
        for column in range(4):
            stamp[0, GATE, column] = 0.0
            stamp[0, SOURCE, column] = -stamp[0, DRAIN, column] - stamp[0, BULK, column]
        for terminal in range(4):
            _terminal_row(stamp, 1, terminal, result, CHARGES[terminal])
        for row in range(4):
            node = nets[row]
            if node >= n:
                continue
            for column in range(4):
                other = nets[column]
                if other < n:
                    conductance[node, other] += stamp[0, row, column]
                    capacitance[node, other] += stamp[1, row, column]
    return True


@njit(cache=True)
def _terminal_row(stamp, kind, terminal, result, quantity):
    # Table slopes are taken in p times the voltages and the values are p times the actual ones,
    # so the slopes in actual voltages need no sign.
    along_gate = result[quantity, 1]
    along_drain = result[quantity, 2]
    along_bulk = result[quantity, 3]
    stamp[kind, terminal, DRAIN] = along_drain
    stamp[kind, terminal, GATE] = along_gate
    stamp[kind, terminal, SOURCE] = -(along_gate + along_drain + along_bulk)
    stamp[kind, terminal, BULK] = along_bulk


@njit(cache=True)
def _factor(matrix, pivots, n):
    """LU factors in place by Gaussian elimination with partial pivoting; False on a singular matrix."""
    for k in range(n):
        pivot = k
        for i in range(k + 1, n):
            if abs(matrix[i, k]) > abs(matrix[pivot, k]):
                pivot = i
        if not (abs(matrix[pivot, k]) > 0.0) or not np.isfinite(matrix[pivot, k]):
            return False
        pivots[k] = pivot
        if pivot != k:
            for j in range(n):
                matrix[k, j], matrix[pivot, j] = matrix[pivot, j], matrix[k, j]
        for i in range(k + 1, n):
            factor = matrix[i, k] / matrix[k, k]
            matrix[i, k] = factor
            if factor != 0.0:
                for j in range(k + 1, n):
                    matrix[i, j] -= factor * matrix[k, j]
    return True


@njit(cache=True)
def _substitute(matrix, pivots, vector, n):
    """Solve in place with the factors of _factor."""
    for k in range(n):
        pivot = pivots[k]
        if pivot != k:
            vector[k], vector[pivot] = vector[pivot], vector[k]
        for i in range(k + 1, n):
            vector[i] -= matrix[i, k] * vector[k]
    for k in range(n - 1, -1, -1):
        total = vector[k]
        for j in range(k + 1, n):
            total -= matrix[k, j] * vector[j]
        vector[k] = total / matrix[k, k]


@njit(cache=True)
def _node_charges(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, load, output, counts):
    currents = np.zeros(n)
    conductance = np.zeros((n, n))
    charges = np.zeros(n)
    capacitance = np.zeros((n, n))
    counts[DEVICE] = -1
    _evaluate(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, load, output, False,
              currents, conductance, charges, capacitance, np.zeros((3, 2, 4)),
              np.zeros((terminals.shape[0], 3), dtype=np.int64), np.zeros((SUMS_ROWS, LANES)),
              np.zeros((QUANTITY_COUNT, 4)), np.zeros((2, 4, 4)), counts)
    return charges


@njit(cache=True)
def _operating_point(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, load, output, vdd,
                     counts):
    """DC state from the guess in voltages by limited Newton steps on the node currents, kept within the rails.

    A node held only by leakage can see a current that is flat or even turns back in the table, where
    plain Newton stalls or swings. Each step therefore also carries the node charges over a pseudo time
    step, a backward Euler step of the real circuit, so short steps follow the circuit toward its rest
    state. The pseudo step grows fourfold after a step that no limit cut, up to where it no longer
    matters, and shrinks fourfold after a cut step or where plain Newton stops converging.
    """
    currents = np.zeros(n)
    conductance = np.zeros((n, n))
    charges = np.zeros(n)
    capacitance = np.zeros((n, n))
    pivots = np.zeros(n, dtype=np.int64)
    weights = np.zeros((3, 2, 4))
    intervals = np.zeros((terminals.shape[0], 3), dtype=np.int64)
    sums = np.zeros((SUMS_ROWS, LANES))
    result = np.zeros((QUANTITY_COUNT, 4))
    stamp = np.zeros((2, 4, 4))
    limit = NEWTON_LIMIT * vdd
    pseudo = DC_FIRST_STEP
    last = limit
    for iteration in range(DC_ITERATIONS):
        if not _evaluate(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, load, output,
                         True, currents, conductance, charges, capacitance, weights, intervals, sums, result, stamp,
                         counts):
            return LEFT_TABLE
        counts[NEWTON] += 1
        for i in range(n):
            currents[i] = -currents[i]
            for j in range(n):
                conductance[i, j] += capacitance[i, j] / pseudo
        if not _factor(conductance, pivots, n):
            return SINGULAR
        _substitute(conductance, pivots, currents, n)

        # limit the step and keep the rails
        largest = 0.0
        for i in range(n):
            largest = max(largest, abs(currents[i]))
            change = min(max(currents[i], -limit), limit)
            voltages[i] = min(max(voltages[i] + change, 0.0), vdd)
        if largest <= DC_TOLERANCE and pseudo >= DC_LAST_STEP:
            return RUNNING
        if largest > limit or (pseudo >= DC_LAST_STEP and largest > max(0.5 * last, DC_TOLERANCE)):
            pseudo = max(0.25 * pseudo, DC_FIRST_STEP)
        else:
            pseudo = min(4.0 * pseudo, DC_LAST_STEP)
        last = largest
    return NO_CONVERGENCE


@njit(cache=True)
def _advance(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, pin, output, watched,
             rest, load, control, times, history, charges, counts, measures, record_times, record_output):
    """Integrate from the state to a stop; voltages holds the fixed nets and returns the last evaluated point."""
    currents = np.zeros(n)
    conductance = np.zeros((n, n))
    node_charges = np.zeros(n)
    capacitance = np.zeros((n, n))
    matrix = np.zeros((n, n))
    change = np.zeros(n)
    guess = np.zeros(n)
    pivots = np.zeros(n, dtype=np.int64)
    weights = np.zeros((3, 2, 4))
    intervals = np.zeros((terminals.shape[0], 3), dtype=np.int64)
    sums = np.zeros((SUMS_ROWS, LANES))
    result = np.zeros((QUANTITY_COUNT, 4))
    stamp = np.zeros((2, 4, 4))

    vdd = control[VDD]
    level = control[LEVEL]
    high = control[HIGH] > 0.5
    band = BAND * vdd
    tolerance = TRUNCATION * vdd
    newton_tolerance = NEWTON_TOLERANCE * vdd
    first_tolerance = FIRST_TOLERANCE * vdd
    limit = NEWTON_LIMIT * vdd
    breaks = np.array([control[FIRST_CORNER], control[SECOND_CORNER], control[THIRD_CORNER],
                       control[FOURTH_CORNER], control[UNTIL], control[WINDOW_END]])

    while True:
        now = times[0]
        if counts[FAILED_FLAG] == 1 and control[STOP] > 0.5:
            return FAILED
        if now >= control[UNTIL] and control[UNTIL] < control[WINDOW_END]:
            return PAUSED
        if now >= control[WINDOW_END]:
            return WINDOW
        if counts[STEPS] >= STEP_LIMIT:
            return TOO_MANY_STEPS
        if counts[REJECTED] > REJECTED_LIMIT:
            return TOO_MANY_REJECTED
        if counts[RECORDED] >= record_times.shape[0]:
            return RECORD_FULL

        # limit the step, also where the output is predicted to reach the band
        step = measures[NEXT_STEP]
        piece = counts[PIECE]
        if piece == 1:
            step = min(step, CORNER_STEP)
        short = (control[FIRST_CORNER] <= now < control[SECOND_CORNER]) or \
                (control[THIRD_CORNER] <= now < control[FOURTH_CORNER])
        if counts[FAILED_FLAG] == 0:
            present = history[0, output] - level
            predicted = _predict(times, history, piece, output, now + step) - level
            if abs(present) <= band or abs(predicted) <= band or present * predicted <= 0.0:
                short = True
        if short:
            step = min(step, EDGE_STEP)

        # land on the next break, never leaving a sliver
        following = control[WINDOW_END]
        for point in breaks:
            if now < point < following:
                following = point
        new_time = now + step
        if new_time >= following - SLIVER * step:
            step = following - now
            new_time = following
        elif now + 2.0 * step > following:
            step = 0.5 * (following - now)
            new_time = now + step

        # weigh the accepted charges
        if piece == 1:
            first = 1.0 / step
            second = -1.0 / step
            third = 0.0
        else:
            ratio = step / (now - times[1])
            first = (1.0 + 2.0 * ratio) / ((1.0 + ratio) * step)
            second = -(1.0 + ratio) / step
            third = ratio * ratio / ((1.0 + ratio) * step)

        # predict from the accepted points
        for i in range(n):
            guess[i] = _predict(times, history, piece, i, new_time)

        # correct by chord Newton
        # The Jacobian of the first iteration serves the later ones, which then evaluate values
        # alone; it is evaluated again where an update shrinks too slowly.
        voltages[pin] = _input_level(new_time, control)
        converged = False
        left = False
        refresh = True
        last = 0.0
        for iteration in range(STEP_ITERATIONS):
            for i in range(n):
                voltages[i] = guess[i]
            counts[NEWTON] += 1
            if not _evaluate(axis_nodes, layout, values, device_table, polarity, terminals, voltages, n, load,
                             output, refresh, currents, conductance, node_charges, capacitance, weights, intervals,
                             sums, result, stamp, counts):
                left = True
                break
            for i in range(n):
                change[i] = -(first * node_charges[i] + second * charges[0, i] + third * charges[1, i] + currents[i])
            if refresh:
                for i in range(n):
                    for j in range(n):
                        matrix[i, j] = first * capacitance[i, j] + conductance[i, j]
                if not _factor(matrix, pivots, n):
                    break
            _substitute(matrix, pivots, change, n)
            largest = 0.0
            for i in range(n):
                largest = max(largest, abs(change[i]))
                change[i] = min(max(change[i], -limit), limit)
                guess[i] += change[i]
            if largest <= newton_tolerance or (iteration == 0 and largest <= first_tolerance
                                               and not _swaps(terminals, voltages, guess, n)):
                converged = True
                break
            refresh = iteration > 0 and largest > CHORD_RATE * last
            last = largest
        if not converged:
            counts[REJECTED] += 1
            if left:
                counts[LEFT] += 1
                if counts[LEFT] > LEFT_LIMIT:
                    return LEFT_TABLE
            measures[NEXT_STEP] = 0.25 * step
            continue

        # The last Newton step is not evaluated again: its charges follow from the charge Jacobian.
        for i in range(n):
            for j in range(n):
                node_charges[i] += capacitance[i, j] * change[j]

        # judge the truncation error
        # The first steps after a corner have no error estimate yet, so they keep their length.
        grow = 1.0
        if piece >= 3:
            worst = 0.0
            previous = now - times[1]
            scale = step * step * (step + previous) * (step + previous) / (2.0 * step + previous)
            for i in range(n):
                worst = max(worst, abs(_third_difference(times, history, i, new_time, guess[i])) * scale / tolerance)
            if worst > 1.0:
                counts[REJECTED] += 1
                measures[NEXT_STEP] = step * max(0.25, 0.9 * worst ** (-1.0 / 3.0))
                continue
            grow = min(2.0, 0.9 * worst ** (-1.0 / 3.0)) if worst > 0.0 else 2.0

        # retake a long step that ends near the failure level
        old_output = history[0, output]
        new_output = guess[output]
        # A step stretched onto a break counts as short, or the retake would shorten it, stretch it
        # again and never end.
        if counts[FAILED_FLAG] == 0 and step > EDGE_STEP * (1.0 + SLIVER) * (1.0 + 1e-9) and (
                abs(new_output - level) <= band or (new_output - level) * (old_output - level) <= 0.0):
            counts[REJECTED] += 1
            measures[NEXT_STEP] = EDGE_STEP
            continue

        # accept the step
        times[2] = times[1]
        times[1] = now
        times[0] = new_time
        for i in range(n):
            history[2, i] = history[1, i]
            history[1, i] = history[0, i]
            history[0, i] = guess[i]
            charges[1, i] = charges[0, i]
            charges[0, i] = node_charges[i]
        counts[STEPS] += 1
        counts[PIECE] = min(piece + 1, 3)
        for k in range(4):
            if new_time == breaks[k]:
                counts[PIECE] = 1
        measures[NEXT_STEP] = step * grow
        record_times[counts[RECORDED]] = new_time
        record_output[counts[RECORDED]] = new_output
        counts[RECORDED] += 1

        # test for failure
        measures[DEVIATION] = max(measures[DEVIATION], abs(new_output - control[STEADY]))
        if counts[FAILED_FLAG] == 0 and _fails(new_output, level, high):
            counts[FAILED_FLAG] = 1
            measures[FAILURE_TIME] = _crossing(now, old_output, new_time, new_output, level)
            if control[STOP] > 0.5:
                return FAILED

        # Count steps back toward rest. A node within the Newton tolerance of rest counts as back,
        # since its last swings there are noise.
        if now >= control[FOURTH_CORNER]:
            toward = True
            for node in watched:
                distance = abs(history[0, node] - rest[node])
                if distance > abs(history[1, node] - rest[node]) and distance > newton_tolerance:
                    toward = False
            counts[TOWARD] = counts[TOWARD] + 1 if toward else 0
            if counts[TOWARD] >= SETTLED_STEPS and control[EARLY] > 0.5:
                return SETTLED


@njit(cache=True)
def _swaps(terminals, voltages, guess, n):
    """Whether a device's drain-source voltage changes sign from the evaluated point to the updated one."""
    for device in range(terminals.shape[0]):
        drain = terminals[device, DRAIN]
        source = terminals[device, SOURCE]
        before = voltages[drain] - voltages[source]
        after = (guess[drain] if drain < n else voltages[drain]) - (guess[source] if source < n else voltages[source])
        if before * after < 0.0:
            return True
    return False


@njit(cache=True)
def _predict(times, history, piece, node, time):
    """A node voltage at a later time from the accepted points of the present piece."""
    if piece == 1:
        return history[0, node]
    t0, t1, t2 = times[0], times[1], times[2]
    v0, v1, v2 = history[0, node], history[1, node], history[2, node]
    if piece == 2:
        return v0 + (v0 - v1) * (time - t0) / (t0 - t1)
    return (v0 * (time - t1) * (time - t2) / ((t0 - t1) * (t0 - t2))
            + v1 * (time - t0) * (time - t2) / ((t1 - t0) * (t1 - t2))
            + v2 * (time - t0) * (time - t1) / ((t2 - t0) * (t2 - t1)))


@njit(cache=True)
def _third_difference(times, history, node, time, value):
    """Third divided difference of the new point and the three accepted ones, a sixth of the third derivative."""
    first_a = (value - history[0, node]) / (time - times[0])
    first_b = (history[0, node] - history[1, node]) / (times[0] - times[1])
    first_c = (history[1, node] - history[2, node]) / (times[1] - times[2])
    second_a = (first_a - first_b) / (time - times[1])
    second_b = (first_b - first_c) / (times[0] - times[2])
    return (second_a - second_b) / (time - times[2])
