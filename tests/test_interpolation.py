"""Table interpolation tests"""

import hashlib
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obol_noise.noise import interpolation
from obol_noise.errors import ObolError
from obol_noise.noise.interpolation import BULK_LEFT, DRAIN_LEFT, GATE_LEFT, INSIDE, interpolate, lookup, pack
from obol_noise.noise.tables import (BULK_CURRENT, DRAIN_CURRENT, DRAIN_JUNCTION, QUANTITIES, SOURCE_JUNCTION,
                               DeviceTable)

# reference currents of the asinh, written out here rather than imported
CHANNEL_REFERENCE = 1e-15
JUNCTION_REFERENCE = 1e-12
CURRENTS = (DRAIN_CURRENT, BULK_CURRENT, DRAIN_JUNCTION, SOURCE_JUNCTION)
CHARGES = tuple(q for q in range(len(QUANTITIES)) if q not in CURRENTS)

# nonuniform axes like the kit tables: coarse steps at the ends, fine in the middle
GATE = np.round(np.concatenate([np.arange(-0.6, -0.2, 0.2), np.arange(-0.2, 1.0, 0.05), np.arange(1.0, 1.81, 0.2)]), 9)
DRAIN = np.round(np.concatenate([np.arange(0.0, 0.6, 0.05), np.arange(0.6, 1.41, 0.2)]), 9)
BULK = np.round(np.concatenate([np.arange(-1.2, -0.4, 0.2), np.arange(-0.4, 0.21, 0.1)]), 9)

# where the steps change size
GATE_STEP_CHANGE = -0.2
DRAIN_STEP_CHANGE = 0.6
BULK_STEP_CHANGE = -0.4

AXES = {"gate": GATE, "drain": DRAIN, "bulk": BULK}


def terminal_currents(values, channel, rest, drain_junction, source_junction):
    """Fill the current rows from their parts: the drain terminal less its junction, the bulk less both."""
    values[DRAIN_JUNCTION] = drain_junction
    values[SOURCE_JUNCTION] = source_junction
    values[DRAIN_CURRENT] = channel - drain_junction
    values[BULK_CURRENT] = rest + drain_junction + source_junction
    return values


def smooth(x, y, z):
    """Smooth functions that are not polynomials: charges of either sign, currents shaped like a device's."""
    base = np.sin(1.3 * x + 0.4) * np.exp(0.7 * y) * (1.0 + 0.3 * np.cos(2.0 * z))
    values = np.stack([(q + 1.0) * base + 0.1 * q * x * y - 0.05 * q * z for q in range(len(QUANTITIES))])

    # a channel current e-fold every 0.1 V of gate, saturating along the drain, and diode junctions
    channel = 1e-9 * np.exp(x / 0.1 + 0.3 * z) * (1.0 - np.exp(-y / 0.3))
    rest = -1e-12 * np.exp(0.5 * x - z) * y
    drain_junction = 1e-13 * (np.exp((z - y) / 0.08) - 1.0)
    source_junction = 2e-13 * (np.exp(z / 0.08) - 1.0)
    return terminal_currents(values, channel, rest, drain_junction, source_junction)


def quadratic(x, y, z):
    """Charges quadratic in each voltage, and currents whose interpolated forms are quadratic: the channel
    parts as asinh along gate and bulk, with no drain dependence, and the junctions as asinh along all three.
    The three-point slopes reproduce them exactly."""
    base = (1.0 + x - 2.0 * y + 0.5 * z + x * x - y * y + 0.3 * z * z + x * y - x * z + 0.2 * y * z
            + x * x * y * y * z * z)
    values = np.stack([base * (q + 1.0) + q for q in range(len(QUANTITIES))])
    channel = CHANNEL_REFERENCE * np.sinh(18.0 + 3.0 * x + 0.5 * z + x * x - 0.4 * z * z + 0.7 * x * z)
    rest = -CHANNEL_REFERENCE * np.sinh(2.0 - x + z * z)
    drain_junction = JUNCTION_REFERENCE * np.sinh(1.0 + 4.0 * (z - y) + (z - y) ** 2 + 0.3 * x * y)
    source_junction = JUNCTION_REFERENCE * np.sinh(0.5 + 5.0 * z + 0.5 * z * z - 0.2 * x * z)
    return terminal_currents(values, channel, rest, drain_junction, source_junction)


def make_table(function, gate=GATE, drain=DRAIN, bulk=BULK) -> DeviceTable:
    x, y, z = np.meshgrid(gate, drain, bulk, indexing="ij")
    return DeviceTable("test_model", "nfet", 1.0, 0.15, 25.0, gate, drain, bulk, function(x, y, z))


@pytest.fixture(scope="module")
def table():
    return make_table(smooth)


def node_slope(axis, data, node):
    """Slope at a node of the parabola through it and two neighbours, from Lagrange's basis."""
    first = min(max(node - 1, 0), len(axis) - 3)
    a, b, c = axis[first:first + 3]
    x = axis[node]
    return (data[first] * ((x - b) + (x - c)) / ((a - b) * (a - c))
            + data[first + 1] * ((x - a) + (x - c)) / ((b - a) * (b - c))
            + data[first + 2] * ((x - a) + (x - b)) / ((c - a) * (c - b)))


def hermite(axis, data, x):
    """Plain cubic Hermite interpolation of one axis."""
    k = max(i for i in range(len(axis) - 1) if axis[i] <= x)
    step = axis[k + 1] - axis[k]
    t = (x - axis[k]) / step
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * data[k] + (t ** 3 - 2 * t ** 2 + t) * step * node_slope(axis, data, k)
            + (3 * t ** 2 - 2 * t ** 3) * data[k + 1] + (t ** 3 - t ** 2) * step * node_slope(axis, data, k + 1))


def tensor(table, cube, x, z, y):
    """Bulk, then gate at every drain node, then drain."""
    return hermite(table.drain, gate_bulk(table, cube, x, z), y)


def gate_bulk(table, cube, x, z):
    """Bulk, then gate, at every drain node."""
    plane = [[hermite(table.bulk, cube[i, j], z) for i in range(len(table.gate))] for j in range(len(table.drain))]
    return np.array([hermite(table.gate, column, x) for column in plane])


def reference(table, x, y, z):
    """The interpolation written as one-axis interpolations in turn: charges as they are, the channel
    parts as asinh along gate and bulk and in amperes along drain, the junctions as asinh along all three."""
    values = table.values
    found = np.zeros(len(QUANTITIES))
    for quantity in CHARGES:
        found[quantity] = tensor(table, values[quantity], x, z, y)

    # split the terminal currents into their parts
    drain_junction, source_junction = values[DRAIN_JUNCTION], values[SOURCE_JUNCTION]
    channel = values[DRAIN_CURRENT] + drain_junction
    rest = values[BULK_CURRENT] - drain_junction - source_junction

    # interpolate each part on its own scale
    parts = []
    for part in (channel, rest):
        nodes = CHANNEL_REFERENCE * np.sinh(gate_bulk(table, np.arcsinh(part / CHANNEL_REFERENCE), x, z))
        parts.append(hermite(table.drain, nodes, y))
    for part in (drain_junction, source_junction):
        parts.append(JUNCTION_REFERENCE * np.sinh(tensor(table, np.arcsinh(part / JUNCTION_REFERENCE), x, z, y)))
    channel, rest, drain_junction, source_junction = parts
    found[DRAIN_JUNCTION], found[SOURCE_JUNCTION] = drain_junction, source_junction
    found[DRAIN_CURRENT] = channel - drain_junction
    found[BULK_CURRENT] = rest + drain_junction + source_junction
    return found


def scales(table):
    """The largest magnitude of each quantity in a table, as a column."""
    return np.max(np.abs(table.values.reshape(len(QUANTITIES), -1)), axis=1)


def inside(axis, interval, share=0.37):
    return axis[interval] + share * (axis[interval + 1] - axis[interval])


def test_exact_at_grid_points(table):
    for i in (0, 3, len(GATE) // 2, len(GATE) - 1):
        for j in (0, 5, len(DRAIN) - 1):
            for k in (0, 4, len(BULK) - 1):
                values, _ = interpolate(table, GATE[i], DRAIN[j], BULK[k])
                assert np.allclose(values, table.values[:, i, j, k], rtol=1e-12, atol=1e-13 * scales(table))


@pytest.mark.parametrize("axis", ["gate", "drain", "bulk"])
@pytest.mark.parametrize("interval", ["first", "middle", "last"])
def test_off_grid_matches_function_and_reference(table, axis, interval):
    point = {"gate": inside(GATE, 9), "drain": inside(DRAIN, 6), "bulk": inside(BULK, 5)}
    values_axis = AXES[axis]
    chosen = {"first": 0, "middle": len(values_axis) // 2, "last": len(values_axis) - 2}[interval]
    point[axis] = inside(values_axis, chosen)
    x, y, z = point["gate"], point["drain"], point["bulk"]

    values, _ = interpolate(table, x, y, z)
    assert np.allclose(values, reference(table, x, y, z), rtol=1e-10, atol=1e-12 * scales(table))

    # The coarse end intervals of 0.2 V, with one-sided slopes, hold the charges' largest error. The
    # junctions' is in the last bulk interval, 2.4%, where the current passes its reference's scale.
    exact = smooth(x, y, z)
    for quantity in CHARGES:
        assert abs(values[quantity] - exact[quantity]) <= 1e-3 * scales(table)[quantity]
    for quantity in CURRENTS:
        assert abs(values[quantity] - exact[quantity]) <= 3e-2 * abs(exact[quantity]) + 1e-6 * scales(table)[quantity]


def test_quadratic_is_reproduced():
    table = make_table(quadratic)
    generator = np.random.default_rng(7)
    for _ in range(20):
        x = generator.uniform(GATE[0], GATE[-1])
        y = generator.uniform(DRAIN[0], DRAIN[-1])
        z = generator.uniform(BULK[0], BULK[-1])
        values, slopes = interpolate(table, x, y, z)
        assert np.allclose(values, quadratic(x, y, z), rtol=1e-10, atol=1e-12 * scales(table))
        step = 1e-6
        for column, shift in enumerate(np.eye(3) * step):
            difference = (quadratic(x + shift[0], y + shift[1], z + shift[2])
                          - quadratic(x - shift[0], y - shift[1], z - shift[2])) / (2 * step)
            assert np.allclose(slopes[:, column], difference, rtol=1e-6, atol=1e-7 * scales(table))


@pytest.mark.parametrize("axis, line", [("gate", 0.4), ("gate", GATE_STEP_CHANGE), ("drain", 0.3),
                                        ("drain", DRAIN_STEP_CHANGE), ("bulk", -0.1), ("bulk", BULK_STEP_CHANGE)])
def test_value_and_slope_are_continuous(table, axis, line):
    column = ("gate", "drain", "bulk").index(axis)
    point = [inside(GATE, 9), inside(DRAIN, 6), inside(BULK, 5)]
    epsilon = 1e-9
    point[column] = line - epsilon
    below, below_slopes = interpolate(table, *point)
    point[column] = line + epsilon
    above, above_slopes = interpolate(table, *point)
    assert np.all(np.abs(above - below) <= 1e-7 * scales(table))
    assert np.all(np.abs(above_slopes - below_slopes) <= 1e-6 * scales(table)[:, None] / 0.05)


def test_slopes_match_finite_differences(table):
    step = 1e-6
    for x, y, z in ((inside(GATE, 0), inside(DRAIN, 2), inside(BULK, 1)),
                    (inside(GATE, 12, 0.8), inside(DRAIN, 11), inside(BULK, 6, 0.1)),
                    (inside(GATE, len(GATE) - 2), inside(DRAIN, len(DRAIN) - 2), inside(BULK, len(BULK) - 2))):
        _, slopes = interpolate(table, x, y, z)
        for column, shift in enumerate(np.eye(3) * step):
            high, _ = interpolate(table, x + shift[0], y + shift[1], z + shift[2])
            low, _ = interpolate(table, x - shift[0], y - shift[1], z - shift[2])
            assert np.allclose(slopes[:, column], (high - low) / (2 * step), rtol=1e-6, atol=1e-6 * scales(table))


@pytest.mark.parametrize("axis", ["gate", "drain", "bulk"])
def test_points_past_an_end_fail_and_inside_pass(table, axis):
    column = ("gate", "drain", "bulk").index(axis)
    values_axis = AXES[axis]
    point = [inside(GATE, 9), inside(DRAIN, 6), inside(BULK, 5)]
    for end, outward in ((values_axis[0], -1.0), (values_axis[-1], 1.0)):
        for offset in (0.0, -1e-9):
            point[column] = end + outward * offset
            values, _ = interpolate(table, *point)
            assert np.all(np.isfinite(values))
        point[column] = end + outward * 1e-9
        with pytest.raises(ObolError, match=f"outside the {axis} axis"):
            interpolate(table, *point)


def scratch():
    """Weights, intervals, sums and result of one lookup."""
    return (np.zeros((3, 2, 4)), np.zeros((1, 3), dtype=np.int64), np.zeros((interpolation.SUMS_ROWS, interpolation.LANES)),
            np.zeros((len(QUANTITIES), 4)))


def test_kernel_status_names_the_axis(table):
    nodes, layout, values = pack([table])
    weights, intervals, sums, result = scratch()
    middle = (inside(GATE, 9), inside(DRAIN, 6), inside(BULK, 5))
    assert lookup(nodes, layout, values, 0, *middle, weights, intervals, sums, result) == INSIDE
    for column, status in enumerate((GATE_LEFT, DRAIN_LEFT, BULK_LEFT)):
        for wrong in (math.nan, -5.0, 5.0):
            point = list(middle)
            point[column] = wrong
            assert lookup(nodes, layout, values, 0, *point, weights, intervals, sums, result) == status


def test_interval_guess_does_not_change_the_result(table):
    nodes, layout, values = pack([table])
    point = (inside(GATE, 20), inside(DRAIN, 3), inside(BULK, 2))
    found = []
    for guess in ((0, 0, 0), (20, 3, 2), (len(GATE) - 2, len(DRAIN) - 2, len(BULK) - 2), (-4, 99, 7)):
        weights, intervals, sums, result = scratch()
        intervals[0] = guess
        assert lookup(nodes, layout, values, 0, *point, weights, intervals, sums, result) == INSIDE
        assert tuple(intervals[0]) == (20, 3, 2)
        found.append(result)
    for result in found[1:]:
        assert np.array_equal(result, found[0])


def test_values_alone_match_the_full_contraction(table):
    nodes, layout, values = pack([table])
    weights, intervals, sums, result = scratch()
    alone = np.zeros_like(result)
    generator = np.random.default_rng(11)
    for _ in range(10):
        point = (generator.uniform(GATE[0], GATE[-1]), generator.uniform(DRAIN[0], DRAIN[-1]),
                 generator.uniform(BULK[0], BULK[-1]))
        assert lookup(nodes, layout, values, 0, *point, weights, intervals, sums, result) == INSIDE
        interpolation.contract_values(layout, 0, values, weights, intervals, 0, sums, alone)
        assert np.allclose(alone[:, 0], result[:, 0], rtol=1e-13, atol=1e-13 * scales(table))


def test_exponential_current_between_gate_lines():
    # A channel current e-fold every 30 mV, as at -40 C below threshold: the asinh takes it
    # between 0.05 V gate lines, where a cubic in the current misses by tens of percent.
    def exponential(x, y, z):
        values = np.ones((len(QUANTITIES),) + np.shape(x))
        zero = np.zeros(np.shape(x))
        return terminal_currents(values, 1e-12 * np.exp(x / 0.03 + z / 0.2) * np.minimum(y, 0.05) / 0.05,
                                 zero, zero, zero)

    table = make_table(exponential)
    for share in (0.25, 0.5, 0.75):
        x, y, z = inside(GATE, 12, share), 0.3, inside(BULK, 6, share)
        print(f"gate {x:.4f} V, bulk {z:.4f} V")
        values, _ = interpolate(table, x, y, z)
        exact = exponential(x, y, z)[DRAIN_CURRENT]
        assert values[DRAIN_CURRENT] == pytest.approx(exact, rel=1e-6)

        # the same table in the current itself, as before
        cubic = tensor(table, table.values[DRAIN_CURRENT], x, z, y)
        assert abs(cubic / exact - 1.0) > 0.01


def test_packed_values_split_the_junctions_from_the_terminals(table):
    packed = interpolation.packed_values(table)
    point = (5, 3, 2)
    drain, bulk = table.values[DRAIN_CURRENT][point], table.values[BULK_CURRENT][point]
    drain_junction, source_junction = table.values[DRAIN_JUNCTION][point], table.values[SOURCE_JUNCTION][point]
    assert packed[point][DRAIN_CURRENT] == pytest.approx(np.arcsinh((drain + drain_junction) / CHANNEL_REFERENCE))
    assert packed[point][BULK_CURRENT] == pytest.approx(
        np.arcsinh((bulk - drain_junction - source_junction) / CHANNEL_REFERENCE))
    assert packed[point][DRAIN_JUNCTION] == pytest.approx(np.arcsinh(drain_junction / JUNCTION_REFERENCE))
    assert packed[point][SOURCE_JUNCTION] == pytest.approx(np.arcsinh(source_junction / JUNCTION_REFERENCE))
    for quantity in CHARGES:
        assert packed[point][quantity] == table.values[quantity][point]


def test_slope_weights_are_three_point_formulas():
    axis = np.array([0.0, 0.2, 0.25, 0.3, 0.5])
    weights = interpolation.slope_weights(axis)
    square = axis ** 2
    for node in range(len(axis)):
        first = min(max(node - 1, 0), len(axis) - 3)
        assert weights[node] @ square[first:first + 3] == pytest.approx(2 * axis[node], abs=1e-12)
        assert weights[node] @ np.ones(3) == pytest.approx(0.0, abs=1e-12)


# Numba's cache folder

REPOSITORY = Path(__file__).resolve().parents[1]
CACHE_VARIABLES = ("NUMBA_CACHE_DIR", "XDG_CACHE_HOME", "HOME")


def sources_digest() -> str:
    package = REPOSITORY / "obol_noise" / "noise"
    return hashlib.sha256(b"".join((package / name).read_bytes()
                                   for name in ("interpolation.py", "solver.py", "tables.py"))).hexdigest()[:16]


def import_in(environment: dict[str, str]) -> subprocess.CompletedProcess:
    """Import the solver in a fresh process with only the given cache variables set, and print Numba's cache folder."""
    clean = {name: value for name, value in os.environ.items() if name not in CACHE_VARIABLES}
    script = "import numba\nfrom obol_noise.noise import solver\nprint('cache', numba.config.CACHE_DIR)"
    return subprocess.run([sys.executable, "-c", script], cwd=REPOSITORY, env=clean | environment,
                          capture_output=True, text=True)


# A relative XDG_CACHE_HOME is ignored, as the XDG base directory specification asks.
@pytest.mark.parametrize("environment, base", [
    ({"NUMBA_CACHE_DIR": "/numba", "XDG_CACHE_HOME": "/xdg", "HOME": "/home"}, "/numba"),
    ({"XDG_CACHE_HOME": "/xdg", "HOME": "/home"}, "/xdg/obol-noise"),
    ({"NUMBA_CACHE_DIR": "", "XDG_CACHE_HOME": "", "HOME": "/home"}, "/home/.cache/obol-noise"),
    ({"XDG_CACHE_HOME": "xdg", "HOME": "/home"}, "/home/.cache/obol-noise"),
])
def test_kernel_cache_folder_follows_the_environment(environment, base):
    print(f"kernel cache folder with {environment}")
    assert interpolation.kernel_cache(environment) == Path(base) / f"kernels-{sources_digest()}"


@pytest.mark.parametrize("environment", [{"HOME": ""}, {"HOME": "home"}, {}])
def test_kernel_cache_needs_an_absolute_folder(environment):
    print(f"kernel cache folder with {environment}")
    with pytest.raises(ObolError, match="no folder for Numba's cache"):
        interpolation.kernel_cache(environment)


def test_kernel_cache_must_be_writable(tmp_path):
    print("kernel cache folders that are missing, and one that is a file")
    assert interpolation.writable(tmp_path / "a" / "b") == tmp_path / "a" / "b"
    assert (tmp_path / "a" / "b").is_dir()
    (tmp_path / "file").write_text("")
    with pytest.raises(ObolError, match="is not writable"):
        interpolation.writable(tmp_path / "file")


@pytest.mark.parametrize("variables, base", [
    ({"NUMBA_CACHE_DIR": "numba", "HOME": "home"}, "numba"),
    ({"HOME": "home"}, "home/.cache/obol-noise"),
])
def test_numba_takes_the_kernel_cache_at_import(tmp_path, variables, base):
    environment = {name: str(tmp_path / value) for name, value in variables.items()}
    print(f"importing the solver with {environment}")
    done = import_in(environment)
    assert done.returncode == 0, done.stderr
    expected = tmp_path / base / f"kernels-{sources_digest()}"
    assert done.stdout.splitlines() == [f"cache {expected}"]
    assert expected.is_dir()


def test_unwritable_kernel_cache_stops_the_import(tmp_path):
    (tmp_path / "file").write_text("")
    print("importing the solver with NUMBA_CACHE_DIR at a file")
    done = import_in({"NUMBA_CACHE_DIR": str(tmp_path / "file"), "HOME": str(tmp_path)})
    assert done.returncode != 0 and "is not writable" in done.stderr
