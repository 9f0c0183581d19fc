"""Device table interpolation"""

import hashlib
import os
import tempfile
from collections.abc import Mapping
from pathlib import Path

import numpy as np
from numba import config, njit, uint64

from ..errors import ObolError
from .tables import (BULK_CURRENT, DRAIN_CURRENT, DRAIN_JUNCTION, QUANTITIES, SOURCE_JUNCTION, DeviceTable)

# keep compiled kernels apart by the sources they are built from
# Numba keys a cached kernel on its own file only, so the solver's kernel would keep running
# an old interpolation or quantity order after an edit of this file or tables.py.
KERNEL_SOURCES = ("interpolation.py", "solver.py", "tables.py")
KERNEL_DIGEST = hashlib.sha256(b"".join((Path(__file__).parent / name).read_bytes()
                                        for name in KERNEL_SOURCES)).hexdigest()[:16]


def kernel_cache(environment: Mapping[str, str] = os.environ) -> Path:
    """Folder of the compiled kernels: in NUMBA_CACHE_DIR when it is set, else in the user's cache folder."""
    if environment.get("NUMBA_CACHE_DIR"):
        base = Path(environment["NUMBA_CACHE_DIR"]).absolute()
    elif Path(environment.get("XDG_CACHE_HOME", "")).is_absolute():
        base = Path(environment["XDG_CACHE_HOME"]) / "obol-noise"
    elif Path(environment.get("HOME", "")).is_absolute():
        base = Path(environment["HOME"]) / ".cache" / "obol-noise"
    else:
        raise ObolError("no folder for Numba's cache: set NUMBA_CACHE_DIR, or XDG_CACHE_HOME or HOME to an absolute path")
    return base / f"kernels-{KERNEL_DIGEST}"


def writable(folder: Path) -> Path:
    """The folder, made when missing, once a file can be written in it."""
    try:
        folder.mkdir(parents=True, exist_ok=True)
        tempfile.TemporaryFile(dir=folder).close()
    except OSError as error:
        raise ObolError(f"Numba's cache folder {folder} is not writable ({error}); "
                        f"set NUMBA_CACHE_DIR to a folder that is") from None
    return folder


# point Numba's cache at a writable folder
# Numba falls back to the package's own __pycache__ when it can't write to its folder, and that
# one is keyed by each kernel's file alone, so an unwritable folder stops the import instead.
KERNEL_CACHE = writable(kernel_cache())
config.CACHE_DIR = str(KERNEL_CACHE)

# lookup status: inside, or the axis that was left
INSIDE, GATE_LEFT, DRAIN_LEFT, BULK_LEFT = range(4)

AXES = ("gate", "drain", "bulk")
AXIS_TEXT = ("gate-source", "drain-source", "bulk-source")

# columns of a packed axis node: its voltage, the inverse of the next step, then the
# coefficients of t^0 to t^3 in the weights of four nodes over the next interval
VOLTAGE, INVERSE_STEP, COEFFICIENTS = 0, 1, 2
NODE_COLUMNS = COEFFICIENTS + 16

# quantities of a point, and the lanes of a contraction: four bulk nodes by every quantity
QUANTITY_COUNT = len(QUANTITIES)
LANES = 4 * QUANTITY_COUNT

# rows of the contraction scratch: a value and a gate slope for each of four drain nodes, then
# each drain node's quantities, gate slopes and bulk slopes side by side
NODE_VALUES, NODE_GATE_SLOPES, NODE_BULK_SLOPES = 8, 9, 10
SUMS_ROWS = 11

# Currents are interpolated as asinh of the current over a reference current. Near and below
# threshold a current grows e-fold every 20 to 37 mV of gate or bulk voltage, and a cubic in the
# current itself misses by up to 29% between 0.05 V lines at -40 C.
# The channel current (the drain terminal's current less its junction's) and the rest of the bulk
# current (impact ionisation and GIDL) are zero at zero drain-source voltage, so they take asinh
# along the gate and bulk axes only, and are cubic in the current along the drain axis. The two
# junction currents take asinh along all three: a forward-biased bulk-drain junction falls e-fold
# every 20 to 30 mV of drain-source voltage.
CHANNEL_FIRST, CHANNEL_END = DRAIN_CURRENT, BULK_CURRENT + 1
JUNCTION_FIRST, JUNCTION_END = DRAIN_JUNCTION, SOURCE_JUNCTION + 1
assert (CHANNEL_FIRST, CHANNEL_END, JUNCTION_FIRST, JUNCTION_END) == (0, 2, 6, 8)

# reference currents of the asinh: the transform is linear within about its reference and
# logarithmic far above it
# A junction current changes sign at zero bias and is a few pA in reverse bias, so its reference
# sits there and the sign change falls in the linear part. The channel currents keep one sign.
CHANNEL_REFERENCE = 1e-15
JUNCTION_REFERENCE = 1e-12

# layout row of one table in the packed arrays
GATE_START, GATE_COUNT, DRAIN_START, DRAIN_COUNT, BULK_START, BULK_COUNT, VALUE_START = range(7)

# Hermite basis in powers of t: end values, then end slopes times the step
HERMITE = np.array([[1.0, 0.0, -3.0, 2.0],
                    [0.0, 0.0, 3.0, -2.0],
                    [0.0, 1.0, -2.0, 1.0],
                    [0.0, 0.0, -1.0, 1.0]])


def slope_weights(axis: np.ndarray) -> np.ndarray:
    """Three-point slope weights of every node, one-sided at the ends, shape (n, 3).

    Row k weighs nodes k-1, k, k+1; the first row weighs nodes 0, 1, 2 and the last row n-3, n-2, n-1.
    """
    count = len(axis)
    weights = np.zeros((count, 3))
    for node in range(count):
        first = min(max(node - 1, 0), count - 3)
        h0 = axis[first + 1] - axis[first]
        h1 = axis[first + 2] - axis[first + 1]
        if node == 0:
            weights[node] = (-(2.0 * h0 + h1) / (h0 * (h0 + h1)), (h0 + h1) / (h0 * h1), -h0 / (h1 * (h0 + h1)))
        elif node == count - 1:
            weights[node] = (h1 / (h0 * (h0 + h1)), -(h0 + h1) / (h0 * h1), (h0 + 2.0 * h1) / (h1 * (h0 + h1)))
        else:
            weights[node] = (-h1 / (h0 * (h0 + h1)), (h1 - h0) / (h0 * h1), h0 / (h1 * (h0 + h1)))
    return weights


def interval_weights(axis: np.ndarray) -> np.ndarray:
    """Cubic weights of the four nodes around each interval, shape (n-1, power, node).

    The four nodes start at the interval's first node less one, kept inside the axis; the
    value at t in an interval is the sum over nodes of sum_k weights[k, node] t^k times the node's value.
    """
    count = len(axis)
    slopes = slope_weights(axis)
    weights = np.zeros((count - 1, 4, 4))
    for low in range(count - 1):
        base = min(max(low - 1, 0), count - 4)
        step = axis[low + 1] - axis[low]
        weights[low, :, low - base] += HERMITE[0]
        weights[low, :, low + 1 - base] += HERMITE[1]
        for node, basis in ((low, HERMITE[2]), (low + 1, HERMITE[3])):
            first = min(max(node - 1, 0), count - 3)
            for k in range(3):
                weights[low, :, first - base + k] += step * slopes[node, k] * basis
    return weights


def packed_values(table: DeviceTable) -> np.ndarray:
    """The values as the kernel reads them: channel and junction currents as asinh of the current over its
    reference, charges as they are, with the quantity last."""
    values = np.array(table.values, dtype=np.float64)
    drain, bulk = values[DRAIN_CURRENT].copy(), values[BULK_CURRENT].copy()
    drain_junction, source_junction = values[DRAIN_JUNCTION].copy(), values[SOURCE_JUNCTION].copy()

    # split the junctions from the terminal currents
    values[DRAIN_CURRENT] = np.arcsinh((drain + drain_junction) / CHANNEL_REFERENCE)
    values[BULK_CURRENT] = np.arcsinh((bulk - drain_junction - source_junction) / CHANNEL_REFERENCE)
    values[DRAIN_JUNCTION] = np.arcsinh(drain_junction / JUNCTION_REFERENCE)
    values[SOURCE_JUNCTION] = np.arcsinh(source_junction / JUNCTION_REFERENCE)
    return np.ascontiguousarray(np.moveaxis(values, 0, -1))


def pack(tables: list[DeviceTable]) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Axis nodes, one layout row per table and flat values, for the compiled lookup.

    Values are stored with the quantity fastest, so the quantities of a point share cache lines.
    """
    nodes: list[np.ndarray] = []
    values: list[np.ndarray] = []
    layout = np.zeros((len(tables), 7), dtype=np.int64)
    node_start = value_start = 0
    for row, table in enumerate(tables):
        table.check()
        for column, axis in enumerate((table.gate, table.drain, table.bulk)):
            axis = np.asarray(axis, dtype=np.float64)
            block = np.zeros((len(axis), NODE_COLUMNS))
            block[:, VOLTAGE] = axis
            block[:-1, INVERSE_STEP] = 1.0 / np.diff(axis)
            block[:-1, COEFFICIENTS:] = interval_weights(axis).reshape(len(axis) - 1, 16)
            layout[row, 2 * column] = node_start
            layout[row, 2 * column + 1] = len(axis)
            nodes.append(block)
            node_start += len(axis)
        layout[row, VALUE_START] = value_start
        values.append(packed_values(table).ravel())
        value_start += table.values.size
    return np.concatenate(nodes), layout, np.concatenate(values)


def scratch(rows: int = 1) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """Weights, intervals of `rows` devices, contraction sums and results for the kernels."""
    return (np.zeros((3, 2, 4)), np.zeros((rows, 3), dtype=np.int64), np.zeros((SUMS_ROWS, LANES)),
            np.zeros((QUANTITY_COUNT, 4)))


def interpolate(table: DeviceTable, x: float, y: float, z: float) -> tuple[np.ndarray, np.ndarray]:
    """Every quantity at one point and its partial derivatives in x, y and z, shape (quantities, 3).

    The drain and bulk current rows are the terminals' currents, junctions included.
    """
    nodes, layout, values = pack([table])
    weights, intervals, sums, _ = scratch()
    result = np.zeros((QUANTITY_COUNT, 4))
    status = lookup(nodes, layout, values, 0, float(x), float(y), float(z), weights, intervals, sums, result)
    if status != INSIDE:
        raise ObolError(f"{table.model} table (w={table.w:g} l={table.l:g}): {outside(table, status, (x, y, z))}")
    return result[:, 0].copy(), result[:, 1:].copy()


def outside(table: DeviceTable, status: int, point: tuple[float, float, float]) -> str:
    """Which axis a point left, its value and the axis range."""
    axis = (table.gate, table.drain, table.bulk)[status - 1]
    return (f"{AXIS_TEXT[status - 1]} voltage {point[status - 1]:.4f} V is outside the {AXES[status - 1]} axis "
            f"{axis[0]:.4f} to {axis[-1]:.4f} V")


# The kernels below return once, at their end, and the contractions take no branch: across an
# early return or a branch Numba updates the reference counts of a kernel's arrays on every call,
# which costs more than the lookup itself.

@njit(cache=True)
def _search(nodes, start, count, value):
    """The interval of a value on an axis, by bisection."""
    low = 0
    high = count - 1
    while high - low > 1:
        middle = (low + high) // 2
        if nodes[start + middle, VOLTAGE] <= value:
            low = middle
        else:
            high = middle
    return low


@njit(cache=True, inline="always")
def _axis_weights(nodes, start, count, value, weights, row, guess):
    """Fill value and slope weights of four nodes; return the interval, or -1 off the axis."""
    low = -1
    if value >= nodes[start, VOLTAGE] and value <= nodes[start + count - 1, VOLTAGE]:
        # find the interval, first in the guess
        if 0 <= guess < count - 1 and nodes[start + guess, VOLTAGE] <= value <= nodes[start + guess + 1, VOLTAGE]:
            low = guess
        else:
            low = _search(nodes, start, count, value)

        # evaluate the cubic weights and their slopes
        at = start + low
        inverse = nodes[at, INVERSE_STEP]
        t = (value - nodes[at, VOLTAGE]) * inverse
        for k in range(4):
            c0 = nodes[at, COEFFICIENTS + k]
            c1 = nodes[at, COEFFICIENTS + 4 + k]
            c2 = nodes[at, COEFFICIENTS + 8 + k]
            c3 = nodes[at, COEFFICIENTS + 12 + k]
            weights[row, 0, k] = ((c3 * t + c2) * t + c1) * t + c0
            weights[row, 1, k] = ((3.0 * c3 * t + 2.0 * c2) * t + c1) * inverse
    return low


@njit(cache=True, inline="always")
def locate(nodes, layout, table, x, y, z, weights, intervals, row):
    """Weights of a point on the three axes of a table, and the intervals in a row of `intervals`;
    returns INSIDE or the axis that the point left.

    The row holds a guess on entry, such as the last point's, and the intervals found on return.
    A point off an axis is never clamped or extrapolated.
    """
    gate = _axis_weights(nodes, layout[table, GATE_START], layout[table, GATE_COUNT], x, weights, 0,
                         intervals[row, 0])
    drain = _axis_weights(nodes, layout[table, DRAIN_START], layout[table, DRAIN_COUNT], y, weights, 1,
                          intervals[row, 1])
    bulk = _axis_weights(nodes, layout[table, BULK_START], layout[table, BULK_COUNT], z, weights, 2,
                         intervals[row, 2])
    status = INSIDE
    if gate < 0:
        status = GATE_LEFT
    elif drain < 0:
        status = DRAIN_LEFT
    elif bulk < 0:
        status = BULK_LEFT
    else:
        intervals[row, 0] = gate
        intervals[row, 1] = drain
        intervals[row, 2] = bulk
    return status


@njit(cache=True)
def _corner(layout, table, intervals, row):
    """Index of the first value of a located point's stencil, and the steps between its gate and drain lines."""
    line_step = layout[table, BULK_COUNT] * QUANTITY_COUNT
    plane_step = layout[table, DRAIN_COUNT] * line_step
    gate_base = min(max(intervals[row, 0] - 1, 0), layout[table, GATE_COUNT] - 4)
    drain_base = min(max(intervals[row, 1] - 1, 0), layout[table, DRAIN_COUNT] - 4)
    bulk_base = min(max(intervals[row, 2] - 1, 0), layout[table, BULK_COUNT] - 4)
    corner = (layout[table, VALUE_START] + gate_base * plane_step + drain_base * line_step
              + bulk_base * QUANTITY_COUNT)
    return corner, plane_step, line_step


@njit(cache=True, inline="always")
def _to_current(array, row, at, reference):
    """An asinh-coded value of a scratch or result array back to amperes; returns reference x cosh, its slope
    factor."""
    grown = np.exp(array[row, at])
    shrunk = 1.0 / grown
    array[row, at] = 0.5 * reference * (grown - shrunk)
    return 0.5 * reference * (grown + shrunk)


@njit(cache=True)
def contract(layout, table, values, weights, intervals, row, sums, result):
    """Every quantity at a located point: result[q] holds the value of quantity q and its slopes
    in x, y and z. `sums` is scratch of shape (SUMS_ROWS, LANES).

    Gate and bulk are contracted first at each of the four drain nodes, the channel currents are
    turned back into amperes there, and the drain axis comes last. The junction currents are
    contracted as asinh on all three axes and turned back at the end. The drain and bulk rows
    then take the junction currents back in, so they hold the terminals' currents.
    """
    corner, plane_step, line_step = _corner(layout, table, intervals, row)

    # Contract gate at each drain node over the lanes of four bulk nodes by every quantity, which
    # lie side by side in memory so that the loop runs on vector registers. Values are read with
    # unsigned indices: with a signed one Numba tests every load for a negative index.
    g0, g1, g2, g3 = weights[0, 0, 0], weights[0, 0, 1], weights[0, 0, 2], weights[0, 0, 3]
    s0, s1, s2, s3 = weights[0, 1, 0], weights[0, 1, 1], weights[0, 1, 2], weights[0, 1, 3]
    for node in range(4):
        first = uint64(corner + node * line_step)
        second = first + uint64(plane_step)
        third = second + uint64(plane_step)
        fourth = third + uint64(plane_step)
        for lane in range(LANES):
            f0 = values[first + uint64(lane)]
            f1 = values[second + uint64(lane)]
            f2 = values[third + uint64(lane)]
            f3 = values[fourth + uint64(lane)]
            sums[2 * node, lane] = g0 * f0 + g1 * f1 + g2 * f2 + g3 * f3
            sums[2 * node + 1, lane] = s0 * f0 + s1 * f1 + s2 * f2 + s3 * f3

    # contract bulk at each drain node, the quantities side by side
    for node in range(4):
        for quantity in range(QUANTITY_COUNT):
            at = node * QUANTITY_COUNT + quantity
            sums[NODE_VALUES, at] = 0.0
            sums[NODE_GATE_SLOPES, at] = 0.0
            sums[NODE_BULK_SLOPES, at] = 0.0
        for c in range(4):
            bulk = weights[2, 0, c]
            bulk_slope = weights[2, 1, c]
            for quantity in range(QUANTITY_COUNT):
                at = node * QUANTITY_COUNT + quantity
                lane = c * QUANTITY_COUNT + quantity
                sums[NODE_VALUES, at] += bulk * sums[2 * node, lane]
                sums[NODE_GATE_SLOPES, at] += bulk * sums[2 * node + 1, lane]
                sums[NODE_BULK_SLOPES, at] += bulk_slope * sums[2 * node, lane]

    # turn the channel currents back into amperes at each drain node
    for node in range(4):
        for quantity in range(CHANNEL_FIRST, CHANNEL_END):
            at = node * QUANTITY_COUNT + quantity
            factor = _to_current(sums, NODE_VALUES, at, CHANNEL_REFERENCE)
            sums[NODE_GATE_SLOPES, at] *= factor
            sums[NODE_BULK_SLOPES, at] *= factor

    # contract drain
    for quantity in range(QUANTITY_COUNT):
        value = 0.0
        along_gate = 0.0
        along_drain = 0.0
        along_bulk = 0.0
        for node in range(4):
            at = node * QUANTITY_COUNT + quantity
            value += weights[1, 0, node] * sums[NODE_VALUES, at]
            along_drain += weights[1, 1, node] * sums[NODE_VALUES, at]
            along_gate += weights[1, 0, node] * sums[NODE_GATE_SLOPES, at]
            along_bulk += weights[1, 0, node] * sums[NODE_BULK_SLOPES, at]
        result[quantity, 0] = value
        result[quantity, 1] = along_gate
        result[quantity, 2] = along_drain
        result[quantity, 3] = along_bulk

    # turn the junction currents back into amperes
    for quantity in range(JUNCTION_FIRST, JUNCTION_END):
        factor = _to_current(result, quantity, 0, JUNCTION_REFERENCE)
        result[quantity, 1] *= factor
        result[quantity, 2] *= factor
        result[quantity, 3] *= factor

    # give the terminals their junction currents
    for k in range(4):
        result[DRAIN_CURRENT, k] -= result[DRAIN_JUNCTION, k]
        result[BULK_CURRENT, k] += result[DRAIN_JUNCTION, k] + result[SOURCE_JUNCTION, k]


@njit(cache=True)
def contract_values(layout, table, values, weights, intervals, row, sums, result):
    """Every value alone at a located point, in result[:, 0], as `contract` finds it."""
    corner, plane_step, line_step = _corner(layout, table, intervals, row)

    # contract gate at each drain node
    g0, g1, g2, g3 = weights[0, 0, 0], weights[0, 0, 1], weights[0, 0, 2], weights[0, 0, 3]
    for node in range(4):
        first = uint64(corner + node * line_step)
        second = first + uint64(plane_step)
        third = second + uint64(plane_step)
        fourth = third + uint64(plane_step)
        for lane in range(LANES):
            sums[2 * node, lane] = (g0 * values[first + uint64(lane)] + g1 * values[second + uint64(lane)]
                                    + g2 * values[third + uint64(lane)] + g3 * values[fourth + uint64(lane)])

    # contract bulk at each drain node, the quantities side by side
    for node in range(4):
        for quantity in range(QUANTITY_COUNT):
            sums[NODE_VALUES, node * QUANTITY_COUNT + quantity] = 0.0
        for c in range(4):
            bulk = weights[2, 0, c]
            for quantity in range(QUANTITY_COUNT):
                sums[NODE_VALUES, node * QUANTITY_COUNT + quantity] += bulk * sums[2 * node, c * QUANTITY_COUNT + quantity]

    # turn the channel currents back into amperes at each drain node
    for node in range(4):
        for quantity in range(CHANNEL_FIRST, CHANNEL_END):
            _to_current(sums, NODE_VALUES, node * QUANTITY_COUNT + quantity, CHANNEL_REFERENCE)

    # contract drain
    for quantity in range(QUANTITY_COUNT):
        value = 0.0
        for node in range(4):
            value += weights[1, 0, node] * sums[NODE_VALUES, node * QUANTITY_COUNT + quantity]
        result[quantity, 0] = value

    # turn the junction currents back and give them to the terminals
    for quantity in range(JUNCTION_FIRST, JUNCTION_END):
        _to_current(result, quantity, 0, JUNCTION_REFERENCE)
    result[DRAIN_CURRENT, 0] -= result[DRAIN_JUNCTION, 0]
    result[BULK_CURRENT, 0] += result[DRAIN_JUNCTION, 0] + result[SOURCE_JUNCTION, 0]


@njit(cache=True)
def lookup(nodes, layout, values, table, x, y, z, weights, intervals, sums, result):
    """Every quantity of a table at (x, y, z): result[q] holds the value and its slopes in x, y and z.

    Returns INSIDE, or the axis that the point left; intervals[0] holds the guess and the intervals found.
    """
    status = locate(nodes, layout, table, x, y, z, weights, intervals, 0)
    if status != INSIDE:
        return status
    contract(layout, table, values, weights, intervals, 0, sums, result)
    return INSIDE
