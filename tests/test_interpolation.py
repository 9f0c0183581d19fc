"""Table interpolation tests"""

import hashlib
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from obol_noise import interpolation
from obol_noise.errors import ObolError
from obol_noise.interpolation import BULK_LEFT, DRAIN_LEFT, GATE_LEFT, INSIDE, interpolate, lookup, pack
from obol_noise.tables import QUANTITIES, DeviceTable

# nonuniform axes like the kit tables: coarse steps at the ends, fine in the middle
GATE = np.round(np.concatenate([np.arange(-0.6, -0.2, 0.2), np.arange(-0.2, 1.0, 0.05), np.arange(1.0, 1.81, 0.2)]), 9)
DRAIN = np.round(np.concatenate([np.arange(0.0, 0.6, 0.05), np.arange(0.6, 1.41, 0.2)]), 9)
BULK = np.round(np.concatenate([np.arange(-1.2, -0.4, 0.2), np.arange(-0.4, 0.21, 0.1)]), 9)

# where the steps change size
GATE_STEP_CHANGE = -0.2
DRAIN_STEP_CHANGE = 0.6
BULK_STEP_CHANGE = -0.4

AXES = {"gate": GATE, "drain": DRAIN, "bulk": BULK}


def smooth(x, y, z):
    """Six smooth functions that are not polynomials, one for each quantity."""
    base = np.sin(1.3 * x + 0.4) * np.exp(0.7 * y) * (1.0 + 0.3 * np.cos(2.0 * z))
    return np.stack([(q + 1.0) * base + 0.1 * q * x * y - 0.05 * q * z for q in range(len(QUANTITIES))])


def quadratic(x, y, z):
    """Quadratic in each voltage, which the three-point slopes reproduce exactly."""
    base = (1.0 + x - 2.0 * y + 0.5 * z + x * x - y * y + 0.3 * z * z + x * y - x * z + 0.2 * y * z
            + x * x * y * y * z * z)
    return np.stack([base * (q + 1.0) + q for q in range(len(QUANTITIES))])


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


def reference(table, x, y, z):
    """The tensor product as one-axis interpolations in turn: bulk, then drain, then gate."""
    values = []
    for quantity in range(len(QUANTITIES)):
        cube = table.values[quantity]
        plane = [[hermite(table.bulk, cube[i, j], z) for j in range(len(table.drain))] for i in range(len(table.gate))]
        line = [hermite(table.drain, row, y) for row in plane]
        values.append(hermite(table.gate, line, x))
    return np.array(values)


def inside(axis, interval, share=0.37):
    return axis[interval] + share * (axis[interval + 1] - axis[interval])


def test_exact_at_grid_points(table):
    for i in (0, 3, len(GATE) // 2, len(GATE) - 1):
        for j in (0, 5, len(DRAIN) - 1):
            for k in (0, 4, len(BULK) - 1):
                values, _ = interpolate(table, GATE[i], DRAIN[j], BULK[k])
                assert np.allclose(values, table.values[:, i, j, k], rtol=1e-13, atol=1e-13)


@pytest.mark.parametrize("axis", ["gate", "drain", "bulk"])
@pytest.mark.parametrize("interval", ["first", "middle", "last"])
def test_off_grid_matches_function_and_reference(table, axis, interval):
    point = {"gate": inside(GATE, 9), "drain": inside(DRAIN, 6), "bulk": inside(BULK, 5)}
    values_axis = AXES[axis]
    chosen = {"first": 0, "middle": len(values_axis) // 2, "last": len(values_axis) - 2}[interval]
    point[axis] = inside(values_axis, chosen)
    x, y, z = point["gate"], point["drain"], point["bulk"]

    values, _ = interpolate(table, x, y, z)
    assert np.allclose(values, reference(table, x, y, z), rtol=1e-12, atol=1e-12)

    # The coarse end intervals of 0.2 V, with one-sided slopes, hold the largest error.
    assert np.max(np.abs(values - smooth(x, y, z))) <= 1e-3 * np.max(np.abs(table.values))


def test_quadratic_is_reproduced():
    table = make_table(quadratic)
    generator = np.random.default_rng(7)
    for _ in range(20):
        x = generator.uniform(GATE[0], GATE[-1])
        y = generator.uniform(DRAIN[0], DRAIN[-1])
        z = generator.uniform(BULK[0], BULK[-1])
        values, slopes = interpolate(table, x, y, z)
        assert np.allclose(values, quadratic(x, y, z), rtol=1e-12, atol=1e-12)
        step = 1e-6
        for column, shift in enumerate(np.eye(3) * step):
            difference = (quadratic(x + shift[0], y + shift[1], z + shift[2])
                          - quadratic(x - shift[0], y - shift[1], z - shift[2])) / (2 * step)
            assert np.allclose(slopes[:, column], difference, rtol=1e-7, atol=1e-7)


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
    scale = np.max(np.abs(table.values))
    assert np.max(np.abs(above - below)) <= 1e-7 * scale
    assert np.max(np.abs(above_slopes - below_slopes)) <= 1e-6 * scale


def test_slopes_match_finite_differences(table):
    step = 1e-6
    for x, y, z in ((inside(GATE, 0), inside(DRAIN, 2), inside(BULK, 1)),
                    (inside(GATE, 12, 0.8), inside(DRAIN, 11), inside(BULK, 6, 0.1)),
                    (inside(GATE, len(GATE) - 2), inside(DRAIN, len(DRAIN) - 2), inside(BULK, len(BULK) - 2))):
        _, slopes = interpolate(table, x, y, z)
        for column, shift in enumerate(np.eye(3) * step):
            high, _ = interpolate(table, x + shift[0], y + shift[1], z + shift[2])
            low, _ = interpolate(table, x - shift[0], y - shift[1], z - shift[2])
            assert np.allclose(slopes[:, column], (high - low) / (2 * step), rtol=1e-6, atol=1e-6)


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
        assert np.allclose(alone[:, 0], result[:, 0], rtol=1e-13, atol=1e-13 * np.max(np.abs(table.values)))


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
    package = REPOSITORY / "obol_noise"
    return hashlib.sha256(b"".join((package / name).read_bytes()
                                   for name in ("interpolation.py", "solver.py", "tables.py"))).hexdigest()[:16]


def import_in(environment: dict[str, str]) -> subprocess.CompletedProcess:
    """Import the solver in a fresh process with only the given cache variables set, and print Numba's cache folder."""
    clean = {name: value for name, value in os.environ.items() if name not in CACHE_VARIABLES}
    script = "import numba\nfrom obol_noise import solver\nprint('cache', numba.config.CACHE_DIR)"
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
