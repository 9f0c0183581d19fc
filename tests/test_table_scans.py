"""Device current scan tests"""

import numpy as np
import pytest

from obol_noise import cli, netlist, runner, sensitize
from obol_noise.noise import interpolation, table_checks, table_scans, tables
from obol_noise.timing import liberty
from obol_noise.errors import ObolError
from obol_noise.noise.reference import Window
from obol_noise.noise.table_scans import CurrentCheck, Floor, OwnCapacitance, Scan
from obol_noise.noise.windows import ArcWindow

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# made-up own capacitances: the drain's is A + B x + E z, the source's P + S x + T y + U z, in F
DRAIN_OWN = (1e-16, 1e-17, 1e-17)
SOURCE_OWN = (2e-16, 3e-17, 2e-17, 1e-17)


def made_up(model: str = NFET, temp: float = 27.0, drain_scale: float = 1.0, scale: float = 1.0) -> tables.DeviceTable:
    """A table whose own drain and source capacitances differ at every corner, and smooth currents."""
    kind = tables.DEVICES[model][0]
    gate, drain, bulk = tables.axes()
    x, y, z = np.meshgrid(gate, drain, bulk, indexing="ij")
    a, b, e = (value * drain_scale * scale for value in DRAIN_OWN)
    p, s, t, u = (value * scale for value in SOURCE_OWN)
    values = np.zeros((len(tables.QUANTITIES), len(gate), len(drain), len(bulk)))
    values[tables.DRAIN_CURRENT] = 1e-6 * (2.0 + np.tanh(x) + 0.3 * y + 0.1 * z)
    values[tables.BULK_CURRENT] = 1e-9 * (1.5 + np.tanh(z) + 0.1 * y)

    # set charges whose central differences are exact on any grid
    # Every term is linear in each voltage. The source charge -(P x + beta x y + gamma x z + kappa y z)
    # gives the own capacitance P + (beta + gamma) x + (beta + kappa) y + (gamma + kappa) z.
    beta, gamma, kappa = (s + t - u) / 2, (s - t + u) / 2, (t + u - s) / 2
    values[tables.DRAIN_CHARGE] = y * (a + b * x + e * z)
    values[tables.SOURCE_CHARGE] = -(p * x + beta * x * y + gamma * x * z + kappa * y * z)
    return tables.DeviceTable(model, kind, *tables.DEVICES[model][1:], temp, gate, drain, bulk, values)


def box_corner() -> tuple[float, float, float]:
    """The lowest gate, drain and bulk nodes of the box within the rails that C_min looks at."""
    gate, drain, bulk = (axis[1:-1] for axis in tables.axes())
    return (float(gate[gate >= -tables.VDD_MAX - 1e-9][0]), float(drain[drain >= -1e-9][0]),
            float(bulk[bulk >= -tables.VDD_MAX - 1e-9][0]))


def scan_values(table: tables.DeviceTable) -> dict[str, np.ndarray]:
    """The table's values at the points of each scan."""
    points = [scan.points() for scan in table_scans.SCANS]
    found = np.split(table_scans.table_values(table, np.vstack(points)), np.cumsum([len(part) for part in points])[:-1])
    return {scan.name: values for scan, values in zip(table_scans.SCANS, found)}


def write_scans(folder, table: tables.DeviceTable, planted: dict | None = None, values: dict | None = None,
                only: str | None = None) -> None:
    """Scan files as ngspice writes them, with the table's own currents, moved where `planted` says:
    (scan, quantity, index) to a reference current. `only` writes one scan."""
    planted = planted or {}
    values = values or scan_values(table)
    polarity = table.polarity
    for scan in table_scans.SCANS:
        if only is not None and scan.name != only:
            continue
        points = scan.points()
        found = values[scan.name]
        currents = {quantity: found[:, index].copy() for quantity, index in table_scans.QUANTITIES.items()}
        for (name, quantity, index), value in planted.items():
            if name == scan.name:
                currents[quantity][index] = value
        columns = [polarity * points[:, scan.axis], *(polarity * points[:, axis] for axis in range(3)),
                   -polarity * currents["drain"], -polarity * currents["bulk"]]
        rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
        (folder / f"{scan.name}.txt").write_text("\n".join(rows) + "\n")


INV_1_A, = sensitize.timing_groups(netlist.read_cell("inv_1"))
NAND2_1_B = [group for group in sensitize.timing_groups(netlist.read_cell("nand2_1")) if group.pin == "B"][0]


def arc(delay: float, temp: float = 27.0, group=INV_1_A, polarity: str = "rise", load: float = 12e-15) -> ArcWindow:
    """A made-up measured window."""
    return ArcWindow(group, polarity, load, temp, Window(delay))


def floor_of(current: float, temp: float = 27.0) -> Floor:
    """A floor of a given current, from a made-up capacitance and delay."""
    longest = arc(100e-12, temp)
    window = Floor(temp, OwnCapacitance(1.0, NFET, "drain", (0.0, 0.0, 0.0)), longest).window
    return Floor(temp, OwnCapacitance(current * window / table_scans.MOVE, NFET, "drain", (0.0, 0.0, 0.0)), longest,
                 (arc(40e-12, temp, load=2e-15), longest))


def check(table: float, ngspice: float, floor: float = 1e-12, scan: str = "threshold_saturated") -> CurrentCheck:
    return CurrentCheck(NFET, -40.0, scan, "drain", (0.4275, 0.525, -0.25), "gate", table, ngspice, floor)


# scans and the deck

def test_every_scan_holds_its_voltages_off_the_grid_lines():
    table_scans.check_off_grid(table_scans.SCANS, tables.axes())
    for scan in table_scans.SCANS:
        axis = tables.axes()[scan.axis]
        print(f"{scan.name}: {scan.count} points of {scan.swept} from {scan.start:g} to {scan.stop:g} V")
        assert axis[0] < scan.start and scan.stop < axis[-1]
        assert scan.voltages()[-1] == pytest.approx(scan.stop)
    assert [scan.count for scan in table_scans.SCANS] == [320, 320, 240, 240, 300, 300]


@pytest.mark.parametrize("swept, held, axis, value", [
    ("gate", (None, 0.5, -0.25), "drain", "0.5"),
    ("drain", (0.3, None, -0.25), "gate", "0.3"),
    ("bulk", (0.025, 0.275, None), None, None),
    ("gate", (None, 0.525, -0.2), "bulk", "-0.2"),
])
def test_a_held_voltage_on_a_grid_line_is_refused(monkeypatch, swept, held, axis, value):
    scan = Scan("nokit_scan", "a made-up scan", swept, 0.0025, 0.0975, 0.005, held)
    if axis is None:
        print(f"holding {held} off the grid")
        table_scans.check_off_grid([scan], tables.axes())
        return
    print(f"holding the {axis} at {value} V, on a grid line")
    with pytest.raises(ObolError, match=rf"scan nokit_scan: its held {axis} voltage {value} V lies on a grid line"):
        table_scans.check_off_grid([scan], tables.axes())
    monkeypatch.setattr(table_scans, "SCANS", table_scans.SCANS + (scan,))
    with pytest.raises(ObolError, match="nokit_scan"):
        table_scans.scan_job(NFET, 27.0)


def test_scan_needs_one_open_voltage_and_a_rising_span():
    with pytest.raises(ObolError, match="left open"):
        Scan("nokit_scan", "", "gate", 0.0, 1.0, 0.1, (0.2, 0.5, -0.25))
    with pytest.raises(ObolError, match="left open"):
        Scan("nokit_scan", "", "drain", 0.0, 1.0, 0.1, (None, 0.5, -0.25))
    with pytest.raises(ObolError, match="positive step"):
        Scan("nokit_scan", "", "gate", 1.0, 0.0, 0.1, (None, 0.5, -0.25))


@pytest.mark.parametrize("model", [NFET, PFET])
def test_deck_sweeps_every_scan_and_checks_its_end(model):
    print(f"rendering the scans of {model}")
    job = table_scans.scan_job(model, -40.0)
    polarity = tables.POLARITY[tables.DEVICES[model][0]]
    assert ".temp -40" in job.deck
    assert job.checks == {f"done_{scan.name}": pytest.approx(polarity * scan.stop) for scan in table_scans.SCANS}
    for scan in table_scans.SCANS:
        assert f"wrdata {scan.name}.txt v(g) v(d) v(b) i(vd) i(vb)" in job.deck
    swept = "0.2975 -1.2975 -0.005" if polarity < 0 else "-0.2975 1.2975 0.005"
    assert f"dc vg {swept}" in job.deck
    assert "alter vb dc = 1.35" in job.deck if polarity < 0 else "alter vb dc = -1.35" in job.deck

    # a log that lacks one scan's end fails
    log = "\n".join(f"{name} = {stop!r}" for name, stop in job.checks.items())
    runner.check_log(job, log, 0)
    short = "\n".join(line for line in log.splitlines() if not line.startswith("done_both"))
    with pytest.raises(runner.LogFailure, match="done_both_junctions_forward is missing"):
        runner.check_log(job, short, 0)


# reading a scan

@pytest.mark.parametrize("model", [NFET, PFET])
def test_scan_reads_back_scaled_points_and_currents(tmp_path, model):
    table = made_up(model)
    write_scans(tmp_path, table)
    for scan in table_scans.SCANS:
        print(f"reading {scan.name} of {model}")
        points, currents = table_scans.read_scan(tmp_path, scan, table.polarity)
        expected = table_scans.table_values(table, scan.points())
        assert np.allclose(points, scan.points())
        assert np.allclose(currents[0], expected[:, tables.DRAIN_CURRENT], rtol=1e-10)
        assert np.allclose(currents[1], expected[:, tables.BULK_CURRENT], rtol=1e-10)


def test_missing_short_garbled_or_wrong_scan_fails(tmp_path):
    table = made_up()
    scan = table_scans.SCANS[2]
    path = tmp_path / f"{scan.name}.txt"
    with pytest.raises(ObolError, match="missing"):
        table_scans.read_scan(tmp_path, scan, 1.0)
    write_scans(tmp_path, table)
    good = path.read_text().splitlines()

    # each fault of the file
    faults = {
        "garbled": good[:5] + [good[5].replace("e-01", "x-01", 1)] + good[6:],
        "13 numbers": good[:7] + [good[7] + " 1.0"] + good[8:],
        "a short line": good[:8] + [" ".join(good[8].split()[:4])] + good[9:],
        "239 rows": good[:-1],
        "241 rows": good + [good[-1]],
        "sweep scale": good[:3] + [good[3].replace(good[3].split()[0], "1.0e-02", 1)] + good[4:],
        "not finite": good[:4] + [good[4].rsplit(" ", 1)[0] + " nan"] + good[5:],
    }
    for text, lines in faults.items():
        print(f"reading a scan file that is {text}")
        path.write_text("\n".join(lines) + "\n")
        pattern = "garbled" if "numbers" in text or "short" in text else text
        with pytest.raises(ObolError, match=pattern):
            table_scans.read_scan(tmp_path, scan, 1.0)

    # a held voltage off its place
    fields = good[10].split()
    fields[3] = "-3.0e-01"
    path.write_text("\n".join(good[:10] + [" ".join(fields)] + good[11:]) + "\n")
    with pytest.raises(ObolError, match="bulk voltages are not the expected"):
        table_scans.read_scan(tmp_path, scan, 1.0)

    # the other polarity's file
    path.write_text("\n".join(good) + "\n")
    with pytest.raises(ObolError, match="not the expected"):
        table_scans.read_scan(tmp_path, scan, -1.0)


def test_packed_lookup_agrees_with_interpolate():
    table = made_up()
    points = np.array([[0.4275, 0.525, -0.25], [-0.2975, 0.03125, -1.35], [0.025, 0.275, 0.9975]])
    found = table_scans.table_values(table, points)
    for point, row in zip(points, found):
        print(f"interpolating the table at {table_scans.point_text(point)}")
        values, _ = interpolation.interpolate(table, *point)
        assert np.allclose(row, values, rtol=1e-12, atol=0.0)
    with pytest.raises(ObolError, match="bulk-source voltage 9.0000 V is outside"):
        table_scans.table_values(table, np.array([[0.0, 0.5, 9.0]]))


# the bound

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("reference", [1e-6, -1e-6])
def test_current_passes_at_0_99_of_two_percent_and_fails_at_1_01(sign, reference):
    for share, passed in ((0.99, True), (1.01, False)):
        table = reference + sign * share * 0.02 * abs(reference)
        found = check(table, reference)
        print(f"table {table:.6e} A against {reference:.1e} A: {found.share:.4f} of the bound")
        assert found.share == pytest.approx(share, rel=1e-9)
        assert found.allowed == pytest.approx(0.02 * abs(reference))
        assert found.passed is passed


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_current_passes_just_below_the_floor_and_fails_just_above(sign):
    floor = 1e-11
    reference = 2e-13
    for share, passed in ((0.99, True), (1.01, False)):
        found = check(reference + sign * share * floor, reference, floor)
        print(f"an error of {found.error:.3e} A against the floor {floor:g} A")
        assert found.allowed == floor
        assert found.share == pytest.approx(share, rel=1e-9)
        assert found.passed is passed


def test_worst_current_picks_the_largest_share_in_either_order():
    # the larger error in amperes is the smaller share, because its reference is larger
    small = check(1.015e-6, 1e-6)
    large = check(1.1e-12 + 0.9e-12, 1.1e-12, floor=1e-12, scan="drain_below_threshold")
    assert small.error > large.error and large.share > small.share
    for order in ((small, large), (large, small)):
        print(f"picking the worst of shares {order[0].share:.3f} and {order[1].share:.3f}")
        assert table_scans.worst_current(list(order)) is large
    with pytest.raises(ObolError):
        table_scans.worst_current([])


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_scan_keeps_its_worst_point_in_either_order(first, second):
    table = made_up()
    scan = table_scans.SCANS[0]
    points = scan.points()
    found = table_scans.table_values(table, points)
    currents = np.vstack((found[:, tables.DRAIN_CURRENT], found[:, tables.BULK_CURRENT]))
    for index, share in ((40, first), (200, second)):
        currents[0, index] = found[index, tables.DRAIN_CURRENT] / (1.0 + share * 0.02)
    print(f"planting shares {first} at point 40 and {second} at point 200")
    drain, bulk = table_scans.current_checks(table, scan, points, currents, found, 1e-15)
    worst = 40 if first > second else 200
    assert drain.quantity == "drain" and drain.voltage == pytest.approx(points[worst, 0])
    assert drain.share == pytest.approx(max(first, second), rel=1e-9)
    assert bulk.quantity == "bulk" and bulk.share == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("part", ["share", "floor"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_every_scan_and_current_is_held_on_both_sides_of_its_bound(tmp_path, part, sign):
    table = made_up()
    values = scan_values(table)
    write_scans(tmp_path, table, values=values)
    for scan in table_scans.SCANS:
        # plant the drain current a third of the way along and the bulk current half way
        points = {"drain": scan.count // 3, "bulk": scan.count // 2}
        found = {quantity: values[scan.name][point, table_scans.QUANTITIES[quantity]]
                 for quantity, point in points.items()}
        floor = 1e-15 if part == "share" else 100.0 * max(abs(value) for value in found.values())
        for share, passed in ((0.99, True), (1.01, False)):
            # the table above (sign 1) or below the reference by the share of its bound
            if part == "share":
                references = {quantity: value / (1.0 + sign * share * 0.02) for quantity, value in found.items()}
            else:
                references = {quantity: value - sign * share * floor for quantity, value in found.items()}
            planted = {(scan.name, quantity, points[quantity]): reference for quantity, reference in references.items()}
            write_scans(tmp_path, table, planted, values, scan.name)
            checks = table_scans.scan_checks(table, tmp_path, floor_of(floor))
            held = [item for item in checks if item.scan == scan.name]
            for item in held:
                print(f"{scan.name} {item.quantity}: {item.describe()}")
                assert item.share == pytest.approx(share, rel=1e-6)
                assert item.voltage == pytest.approx(scan.voltages()[points[item.quantity]])
                reference = references[item.quantity]
                assert item.allowed == pytest.approx(0.02 * abs(reference) if part == "share" else floor)
            result = table_checks.BuiltTable(table, checks, "key", False, 0.0)
            if passed:
                table_checks.judge(result, lambda text: None)
                continue
            printed = []
            with pytest.raises(ObolError, match="misses 2 held check"):
                table_checks.judge(result, printed.append)
            assert printed == [f"MISS noise:current {NFET} table at 27 C: {item.describe()}" for item in held]
            for item, line in zip(held, printed):
                assert f"scan {scan.name}, {item.quantity} current at " in line
                assert f"{item.table:.5g} A from the table against {item.ngspice:.5g} A from ngspice" in line
        write_scans(tmp_path, table, values=values, only=scan.name)


def test_worst_of_a_table_weighs_each_check_by_its_own_bound():
    table = made_up()
    charge = table_checks.ChargeCheck("g", "grid", 1e-16 + 0.018 * 1e-17, 1e-16, 1e-17)   # 0.9 of its bound
    current = check(1.019e-6, 1e-6)                                                  # 0.95 of its bound
    for order in ((charge, current), (current, charge)):
        result = table_checks.BuiltTable(table, list(order), "key", False, 0.0)
        assert result.worst is current and result.worst_current is current


# the floor

def test_floor_by_hand():
    # hand values: window 20 + 10 + 2000 ps of pulse and 3 x 100 + 50 ps of settling = 2380 ps;
    # floor 0.1 fF x 1 mV / 2380 ps = 4.2017e-11 A
    floor = Floor(27.0, OwnCapacitance(0.1e-15, NFET, "drain", (0.0, 0.05, 0.0)), arc(100e-12))
    print(floor.describe())
    assert floor.pulse_end == pytest.approx(2030e-12)
    assert floor.settling == pytest.approx(350e-12)
    assert floor.window == pytest.approx(2380e-12)
    assert floor.current == pytest.approx(4.2017e-11, rel=1e-4)
    assert "after inv_1 A to Y rise at 12 fF, 100.0 ps in ngspice at 27 C" in floor.describe()


def test_longest_window_in_either_order():
    # hand values: windows 3 x 410 + 50 = 1280 ps and 3 x 310 + 50 = 980 ps
    first, second = arc(410e-12, group=NAND2_1_B, polarity="fall"), arc(310e-12, load=5e-15)
    for order in ((first, second), (second, first)):
        found = table_scans.longest_window(list(order))
        print(f"longest window {found.settle * 1e12:.1f} ps of {found.describe()}")
        assert found is first and found.settle == pytest.approx(1280e-12)
        assert found.describe() == "nand2_1 B to Y when A fall at 12 fF"
    with pytest.raises(ObolError, match="no measured settling window"):
        table_scans.longest_window([])


def test_window_just_past_the_floor_stops():
    floor = Floor(27.0, OwnCapacitance(0.1e-15, NFET, "drain", (0.0, 0.05, 0.0)), arc(100e-12))
    print(f"the floor covers {floor.settling * 1e12:g} ps")
    table_scans.check_window(floor, floor.settling, "at the floor's window")
    table_scans.check_window(floor, 349e-12, "below it")
    with pytest.raises(ObolError, match=r"^just past: settling window 350.001 ps is longer than the 350 ps that the "
                                        r"tables' current floor covers at 27 C \(inv_1 A to Y rise at 12 fF\)"):
        table_scans.check_window(floor, 350.001e-12, "just past")


def test_smallest_capacitance_sits_at_the_drain_corner():
    # hand value: A + B x + E z at the box's lowest gate and bulk nodes, below every source value
    gate, _, bulk = box_corner()
    a, b, e = DRAIN_OWN
    found = table_scans.smallest_own_capacitance(made_up())
    print(f"C_min {found.value * 1e15:.4f} fF, {found.describe()}")
    assert found.value == pytest.approx(a + b * gate + e * bulk, rel=1e-9)
    assert found.terminal == "drain" and found.device == NFET
    assert found.point[0] == gate and found.point[2] == bulk and 0.0 < found.point[1] <= tables.VDD_MAX


def test_smallest_capacitance_sits_at_the_source_corner():
    # hand value: P + S x + T y + U z at the box's lowest nodes, once the drain's is three times larger
    gate, drain, bulk = box_corner()
    p, s, t, u = SOURCE_OWN
    found = table_scans.smallest_own_capacitance(made_up(drain_scale=3.0))
    print(f"C_min {found.value * 1e15:.4f} fF, {found.describe()}")
    assert found.value == pytest.approx(p + s * gate + t * drain + u * bulk, rel=1e-9)
    assert found.terminal == "source" and found.point == (gate, drain, bulk)


def test_smallest_capacitance_of_both_devices_in_either_order():
    nfet, pfet = made_up(NFET), made_up(PFET, scale=0.5)
    for order in ((nfet, pfet), (pfet, nfet)):
        found = table_scans.smallest_capacitance(list(order))
        print(f"C_min of {[table.model for table in order]}: {found.describe()}")
        assert found.device == PFET
    negative = made_up(scale=-1.0)
    with pytest.raises(ObolError, match="not positive"):
        table_scans.smallest_capacitance([nfet, negative])


def test_floors_take_each_temperature_apart():
    measured = [arc(300e-12, 125.0), arc(100e-12, -40.0), arc(200e-12, -40.0, load=5e-15), arc(90e-12, 27.0)]
    device_tables = [made_up(temp=125.0, scale=2.0), made_up(temp=-40.0), made_up(PFET, temp=-40.0, scale=3.0)]
    found = table_scans.floors(device_tables, measured)
    assert list(found) == [-40.0, 125.0]
    assert found[125.0].capacitance.value == pytest.approx(2 * found[-40.0].capacitance.value)
    assert found[-40.0].capacitance.device == NFET

    print("each temperature takes its own longest window and keeps its own measured ones")
    assert found[-40.0].longest is measured[2] and found[125.0].longest is measured[0]
    assert found[-40.0].measured == (measured[1], measured[2]) and found[125.0].measured == (measured[0],)
    with pytest.raises(ObolError, match="no measured settling window at 125 C"):
        table_scans.floors(device_tables, measured[1:])


# the build and the report

def built_with_checks(table: tables.DeviceTable, current_share: float) -> table_checks.BuiltTable:
    """A built table with passing capacitance and charge checks and current checks of one share."""
    checks = [table_checks.CapacitanceCheck(charge, voltage, 1.001e-16, 1e-16, "AC")
              for charge in ("g", "b", "d", "s") for voltage in tables.TERMINALS]
    checks += [table_checks.CapacitanceCheck(charge, voltage, 1.05e-16, 1e-16, "charges")
               for charge in ("d", "s") for voltage in tables.TERMINALS]
    checks += [table_checks.ChargeCheck(terminal, bias, 1e-16, 1.0001e-16, 1e-17)
               for bias in tables.CHARGE_BIASES for terminal in tables.TERMINALS]
    floor = floor_of(1e-12, table.temp)
    for scan in table_scans.SCANS:
        for quantity in table_scans.QUANTITIES:
            checks.append(CurrentCheck(table.model, table.temp, scan.name, quantity, tuple(scan.points()[7]),
                                       scan.swept, 1e-6 * (1.0 + current_share * 0.02), 1e-6, floor.current))
    return table_checks.BuiltTable(table, checks, "key", False, 0.0, floor)


# a made-up library: loads in pF, transitions and delays in ns; 12 fF lies a fifth of the way from 0.01 to 0.02 pF
GRID = ([0.01, 0.1], [0.002, 0.01, 0.02])
LIBRARY = {("inv_1", "A", "Y", ""): {"cell_rise": (*GRID, [[0.1, 0.2, 0.3], [0.5, 0.6, 0.7]]),
                                     "cell_fall": (*GRID, [[0.03, 0.035, 0.045], [0.9, 0.9, 0.9]])}}


def test_report_marks_a_miss_and_gives_every_section():
    built = [built_with_checks(made_up(), 0.5), built_with_checks(made_up(PFET), 1.2)]
    text = table_checks.report(built, "obol-noise tables --report nokit.md", "abc1234", "ngspice-45", LIBRARY)
    print(text[:600])
    assert text.startswith("# Device tables at tt\n\nGenerated by `obol-noise tables --report nokit.md` at revision "
                           "abc1234, with ngspice-45.")
    assert "holds the tables at 27 C to further ngspice runs" in text
    for heading in ("## Rebuild", "## Current floor", "## Currents between grid lines", "## Capacitances and charges",
                    "## Drain and source capacitances"):
        assert f"\n{heading}\n" in text
    rows = [line for line in text.splitlines() if line.startswith("| threshold_saturated | drain |")]
    assert len(rows) == 2 and rows[0].endswith("| 0.500 | pass |") and rows[1].endswith("| 1.200 | MISS |")
    assert "| 27 | " in text and "| 100.0 | inv_1 A to Y rise at 12 fF |" in text and "| 2380.0 | 1.00 |" in text
    assert "| dQd/dVg | 0.1001 | 0.1 | 0.10% | 0.1 | 5.00% |" in text

    # hand values: a rising input drives inv_1's falling output, whose library delay at 2 fF is 0.03 ns, window
    # 3 x 30 + 50 = 140 ps, and at 12 fF 0.035 + 0.2 x 0.01 = 0.037 ns, window 161 ps; the measured windows are
    # 3 x 40 + 50 and 3 x 100 + 50 ps
    print("the settling windows beside the library's")
    assert "\n## Settling windows\n" in text
    assert "| Arc | Load (fF) | Polarity | Delay at 27 C (ps) | Window at 27 C (ps) | Library delay at 25 C (ps) |" in text
    assert "\n| inv_1 A | 2 | rise | 40.00 | 170.00 | 30.00 | 140.00 |\n" in text
    assert "\n| inv_1 A | 12 | rise | 100.00 | 350.00 | 37.00 | 161.00 |\n" in text
    with pytest.raises(ObolError, match="holds no timing group inv_1 A when"):
        table_checks.report(built, "obol-noise tables", "abc1234", "ngspice-45", {})
    built[0].floor = None
    with pytest.raises(ObolError, match="no current floor"):
        table_checks.report(built, "obol-noise tables", "abc1234", "ngspice-45", LIBRARY)


def test_library_window_is_the_first_transition_at_the_load(project_liberty):
    # hand value: bilinear over the two loads that bracket 2 fF at the first transition
    library = liberty.read_delays(project_liberty)
    group, = (group for group in sensitize.timing_groups(netlist.read_cell("nand4_1")) if group.pin == "D")
    transitions, loads, values = library[("nand4_1", "D", "Y", "A&B&C")]["cell_fall"]
    upper = next(index for index, load in enumerate(loads) if load >= 0.002)
    share = (0.002 - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    expected = values[0][upper - 1] + share * (values[0][upper] - values[0][upper - 1])
    delay, settle = table_checks.library_window(library, arc(1e-12, group=group, load=2e-15))
    print(f"nand4_1 D rising at 2 fF: {delay * 1e12:.3f} ps, window {settle * 1e12:.2f} ps")
    assert delay == pytest.approx(expected * 1e-9) and settle == pytest.approx(3 * delay + 50e-12)
    rising = library[("nand4_1", "D", "Y", "A&B&C")]["cell_rise"]
    found, _ = table_checks.library_window(library, arc(1e-12, group=group, polarity="fall", load=loads[0] * 1e-12))
    assert found == pytest.approx(rising[2][0][0] * 1e-9)
    with pytest.raises(ObolError, match="outside"):
        table_checks.library_window(library, arc(1e-12, group=group, load=1e-9))


def test_report_takes_every_temperature_of_each_window():
    built = [built_with_checks(made_up(temp=temp), 0.5) for temp in (-40.0, 125.0)]
    text = table_checks.report(built, "obol-noise tables", "abc1234", "ngspice-45", LIBRARY)
    row = "\n| inv_1 A | 12 | rise | 100.00 | 350.00 | 100.00 | 350.00 | 37.00 | 161.00 |\n"
    print(row.strip())
    assert row in text
    print("a window measured at one temperature only")
    built[1].floor = Floor(125.0, built[1].floor.capacitance, arc(100e-12, 125.0), (arc(100e-12, 125.0),))
    with pytest.raises(ObolError, match="inv_1 A to Y rise at 2 fF has no measured window at 125 C"):
        table_checks.report(built, "obol-noise tables", "abc1234", "ngspice-45", LIBRARY)


def test_current_checks_join_every_built_table(tmp_path):
    built, folders = [], []
    for model in (NFET, PFET):
        table = made_up(model)
        folder = tmp_path / model
        folder.mkdir()
        write_scans(folder, table)
        folders.append(folder)
        built.append(table_checks.BuiltTable(table, [], "key", False, 0.0))
    printed = []
    measured = [arc(100e-12), arc(120e-12, polarity="fall")]
    table_scans.add_current_checks(built, folders, measured, printed.append)
    for line in printed:
        print(line)
    assert printed[0].startswith("current floor at 27 C: floor ")
    assert built[0].floor.longest is measured[1] and built[0].floor.measured == tuple(measured)
    assert len(printed) == 1 + 2 * len(table_scans.SCANS)
    for result in built:
        assert result.floor is built[0].floor
        assert len(result.checks) == 2 * len(table_scans.SCANS)
        assert result.worst_current.share < 1e-6
        table_checks.judge(result, print)
    again = [table_checks.BuiltTable(result.table, [], "key", False, 0.0) for result in built]
    with pytest.raises(ObolError, match="missing"):
        table_scans.add_current_checks(again, [folders[0], tmp_path / "nokit"], measured, printed.append)


def test_tables_report_takes_every_temperature(tmp_path, capsys):
    print("obol-noise tables --temp 27 --report")
    assert cli.main(["tables", "--temp", "27", "--report", str(tmp_path / "report.md")]) == 1
    assert "takes no --temp" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_tables_report_is_written_when_a_check_misses(tmp_path, monkeypatch, capsys):
    built = [built_with_checks(made_up(), 0.5), built_with_checks(made_up(PFET), 1.2)]

    def missing(temps, build, workers):
        raise table_checks.MissedChecks("1 of 2 tables miss", built)

    monkeypatch.setattr(table_checks, "build_tables", missing)
    path = tmp_path / "report.md"
    print("obol-noise tables --report with a missed current")
    assert cli.main(["tables", "--report", str(path)]) == 1
    captured = capsys.readouterr()
    assert "1 of 2 tables miss" in captured.err and f"wrote {path}" in captured.out
    assert "| 1.200 | MISS |" in path.read_text()


def test_tables_report_is_written_when_every_check_passes(tmp_path, monkeypatch, capsys):
    built = [built_with_checks(made_up(), 0.5), built_with_checks(made_up(PFET), 0.9)]
    monkeypatch.setattr(table_checks, "build_tables", lambda temps, build, workers: built)
    path = tmp_path / "report.md"
    print("obol-noise tables --report with every check passing")
    assert cli.main(["tables", "--report", str(path)]) == 0
    out = capsys.readouterr().out
    assert f"wrote {path}" in out and "worst current scan threshold_saturated, drain current at Vgs" in out
    assert "MISS" not in path.read_text()
