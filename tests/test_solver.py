"""Noise solver tests"""

import math
import time

import numpy as np
import pytest

from obol_noise import netlist, sensitize
from obol_noise.noise import solver
from obol_noise.errors import ObolError
from obol_noise.noise.interpolation import LANES, QUANTITY_COUNT, SUMS_ROWS
from obol_noise.model import Cell, Device, TimingGroup
from obol_noise.noise.pulse import EDGE, START, Pulse, failure_level
from obol_noise.stages import find_stages
from obol_noise.noise.tables import QUANTITIES, DeviceTable

VDD = 1.8

# linear RC driver: channel conductance, gate capacitance on each channel end, load
CONDUCTANCE = 1e-4
CHANNEL_CAPACITANCE = 0.5e-15
RC_LOAD = 2e-15
TAU = (RC_LOAD + CHANNEL_CAPACITANCE) / CONDUCTANCE

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"
KIT_LOAD = 2e-15
SETTLE = 100e-12


def axis(low, high, inner_low, inner_high, fine, coarse):
    """Fine steps in the middle and coarse ones at the ends, like the kit tables."""
    points = np.concatenate([np.arange(low, inner_low, coarse), np.arange(inner_low, inner_high, fine),
                             np.arange(inner_high, high + 1e-9, coarse)])
    return np.unique(np.round(points, 9))


def resistor_table(drain_end=2.4) -> DeviceTable:
    """A linear resistor G*y with a constant capacitance from each channel end to the gate."""
    gate = np.linspace(-0.4, 2.4, 15)
    drain = np.linspace(0.0, drain_end, 13)
    bulk = np.linspace(-2.4, 0.4, 15)
    x, y, _ = np.meshgrid(gate, drain, bulk, indexing="ij")
    values = np.zeros((len(QUANTITIES),) + x.shape)
    values[0] = CONDUCTANCE * y
    values[2] = CHANNEL_CAPACITANCE * (2.0 * x - y)
    values[3] = CHANNEL_CAPACITANCE * (y - x)
    values[4] = -CHANNEL_CAPACITANCE * x
    return DeviceTable("resistor", "nfet", 1.0, 1.0, 25.0, gate, drain, bulk, values)


def rc_circuit(swapped=False, table=None):
    """One device whose channel joins the input A to the output Y, its gate on VPWR."""
    drain, source = ("Y", "A") if swapped else ("A", "Y")
    device = Device("R1", "nfet", "resistor", drain, "VPWR", source, "VNB", 1.0, 1.0)
    cell = Cell("rc", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), (device,))
    group = TimingGroup("rc", "A", "Y", "positive_unate", ())
    return solver.build_circuit(cell, group, {"resistor": table or resistor_table()}, VDD, RC_LOAD)


def rc_exact(pulse: Pulse, time: float) -> float:
    """Output of the RC driven by the trapezoid, piece by piece.

    Where the input is u = a + s (t - t0) from v0 at t0, tau v' = u - v gives
    v = a + s (t - t0) - s tau + (v0 - a + s tau) exp(-(t - t0) / tau).
    """
    first, second, third, fourth = pulse.corners()
    rest, peak = pulse.rest(VDD), pulse.peak(VDD)
    pieces = ((0.0, first, rest, 0.0), (first, second, rest, (peak - rest) / EDGE), (second, third, peak, 0.0),
              (third, fourth, peak, (rest - peak) / EDGE), (fourth, math.inf, rest, 0.0))
    value = rest
    for start, end, level, slope in pieces:
        span = min(time, end) - start
        value = level + slope * span - slope * TAU + (value - level + slope * TAU) * math.exp(-span / TAU)
        if time <= end:
            break
    return value


def rc_crossing(pulse: Pulse, level: float, high: bool) -> float:
    """First time the closed form reaches the level, by a scan and bisection."""
    def past(time):
        return rc_exact(pulse, time) <= level if high else rc_exact(pulse, time) >= level
    times = np.linspace(START, pulse.end() + SETTLE, 4001)
    later = next(time for time in times if past(time))
    earlier = later - (times[1] - times[0])
    for _ in range(80):
        middle = 0.5 * (earlier + later)
        if past(middle):
            later = middle
        else:
            earlier = middle
    return later


def square_law(model, kind, w, l, gain, threshold, overlap, junction) -> DeviceTable:
    """A smooth square-law device with constant overlap and junction capacitances, on kit-like axes."""
    gate = axis(-2.6, 2.6, -1.0, 2.0, 0.05, 0.2)
    drain = axis(0.0, 2.6, 0.0, 1.9, 0.05, 0.2)
    bulk = axis(-2.6, 0.6, -1.2, 0.4, 0.1, 0.2)
    x, y, z = np.meshgrid(gate, drain, bulk, indexing="ij")
    threshold = threshold - 0.1 * z
    overdrive = 0.05 * np.logaddexp(0.0, (x - threshold) / 0.05)
    current = np.where(y < overdrive, gain * (overdrive * y - 0.5 * y * y), 0.5 * gain * overdrive ** 2)
    values = np.zeros((len(QUANTITIES),) + x.shape)
    values[0] = current * (1.0 + 0.1 * y)
    values[2] = overlap * x + overlap * (x - y)
    values[3] = overlap * (y - x) + junction * (y - z)
    values[4] = -overlap * x - junction * z
    values[5] = -(values[2] + values[3] + values[4])
    return DeviceTable(model, kind, w, l, 25.0, gate, drain, bulk, values)


@pytest.fixture(scope="module")
def kit_tables():
    return {NFET: square_law(NFET, "nfet", 0.65, 0.15, 4.4e-4, 0.45, 0.4e-15, 0.5e-15),
            PFET: square_law(PFET, "pfet", 1.0, 0.15, 3.5e-4, 0.6, 0.6e-15, 0.7e-15)}


def kit_circuit(name, tables, pin="A"):
    cell = netlist.read_cell(name)
    group = next(group for group in sensitize.timing_groups(cell) if group.pin == pin)
    return solver.build_circuit(cell, group, tables, VDD, KIT_LOAD)


def rc_level(polarity: str) -> float:
    """Failure level of the RC output, eta x VDD from the rail it rests at: high before a falling pulse."""
    return 0.75 * VDD if polarity == "fall" else 0.25 * VDD


def crossing_agrees(outcome, pulse: Pulse) -> bool:
    """Whether a run failed within 0.1% of the time at which the closed form crosses the level that eta sets."""
    crossing = rc_crossing(pulse, rc_level(pulse.polarity), pulse.polarity == "fall")
    print(f"failure at {outcome.failure_time} s, closed form crossing at {crossing:.6e} s")
    return outcome.failed and outcome.failure_time == pytest.approx(crossing, rel=1e-3)


@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_rc_follows_closed_form(polarity):
    circuit = rc_circuit()
    pulse = Pulse(polarity, VDD, 30e-12)
    outcome = solver.simulate(circuit, pulse, SETTLE, stop_on_failure=False)
    exact = np.array([rc_exact(pulse, time) for time in outcome.times])
    assert np.max(np.abs(outcome.output - exact)) <= 1e-3 * VDD
    assert outcome.ended in ("settled", "window")
    print(f"\nRC {polarity}: {outcome.steps} steps, {outcome.rejected} rejected, {outcome.newton} Newton iterations, "
          f"largest error {np.max(np.abs(outcome.output - exact)) * 1e3:.3f} mV")

    # fail at the crossing of the closed form
    assert outcome.level == pytest.approx(rc_level(polarity))
    assert crossing_agrees(outcome, pulse)
    stopped = solver.simulate(circuit, pulse, SETTLE)
    assert stopped.ended == "failed"
    assert crossing_agrees(stopped, pulse)
    assert stopped.times[-1] < outcome.times[-1]


@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_rc_crossing_catches_a_level_from_the_other_rail(monkeypatch, polarity):
    # Take each level from the rail the output does not rest at, as tests/faults/eta_wrong_rail.patch does.
    print(f"RC {polarity} pulse with the failure level of the other rail")
    monkeypatch.setattr(solver, "failure_level", lambda steady, vdd: failure_level(vdd - steady, vdd))
    pulse = Pulse(polarity, VDD, 30e-12)
    outcome = solver.simulate(rc_circuit(), pulse, SETTLE, stop_on_failure=False)
    assert outcome.level == pytest.approx(rc_level("rise" if polarity == "fall" else "fall"))
    assert not crossing_agrees(outcome, pulse)


def test_rc_small_pulse_passes():
    circuit = rc_circuit()
    pulse = Pulse("rise", 0.6, 20e-12)
    outcome = solver.simulate(circuit, pulse, SETTLE)
    peak = max(rc_exact(pulse, time) for time in np.linspace(0.0, pulse.end() + SETTLE, 4001))
    assert peak < outcome.level
    assert not outcome.failed and outcome.failure_time is None
    assert outcome.deviation == pytest.approx(peak, abs=1e-3 * VDD)
    exact = np.array([rc_exact(pulse, time) for time in outcome.times])
    assert np.max(np.abs(outcome.output - exact)) <= 1e-3 * VDD


def test_steps_land_on_corners_and_stay_short_on_edges():
    pulse = Pulse("rise", VDD, 30e-12)
    outcome = solver.simulate(rc_circuit(), pulse, SETTLE, stop_on_failure=False)
    first, second, third, fourth = pulse.corners()
    for corner in (first, second, third, fourth):
        assert corner in outcome.times
    steps = np.diff(outcome.times)
    ends = outcome.times[1:]
    on_edge = ((ends > first) & (ends <= second)) | ((ends > third) & (ends <= fourth))
    assert np.all(steps[on_edge] <= solver.EDGE_STEP * (1 + 1e-6))
    near = np.abs(outcome.output[1:] - outcome.level) <= 0.05 * VDD
    before = ends <= outcome.failure_time + solver.EDGE_STEP
    assert np.all(steps[near & before] <= solver.EDGE_STEP * (1 + 1e-6))


@pytest.mark.parametrize("steady, high", [(VDD, True), (0.0, False)])
def test_failure_test_measures_from_the_resting_rail(steady, high):
    level = 0.75 * VDD if high else 0.25 * VDD
    times = np.array([0.0, 1e-12, 2e-12, 3e-12, 4e-12])
    for share, fails in ((0.99, high), (1.01, not high)):
        extreme = share * level
        output = np.array([steady, steady, extreme, extreme, steady])
        found, failed, when = solver.failure_test(times, output, steady, VDD)
        assert found == pytest.approx(level)
        assert failed == fails
        if fails:
            assert when == pytest.approx(1e-12 + 1e-12 * (level - steady) / (extreme - steady))
        else:
            assert when is None


def test_failure_test_refuses_garbled_waveforms():
    with pytest.raises(ObolError, match="one length"):
        solver.failure_test(np.zeros(3), np.zeros(4), 0.0, VDD)


def test_missing_model_or_size_stops_with_the_device():
    table = resistor_table()
    device = Device("R7", "nfet", "resistor", "A", "VPWR", "Y", "VNB", 2.0, 1.0)
    cell = Cell("rc", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), (device,))
    group = TimingGroup("rc", "A", "Y", "positive_unate", ())
    with pytest.raises(ObolError, match=r"device R7 \(resistor w=2 l=1\) has no table of its size"):
        solver.build_circuit(cell, group, {"resistor": table}, VDD, RC_LOAD)
    with pytest.raises(ObolError, match=r"device R7 \(resistor w=2 l=1\) has no table: no table of model resistor"):
        solver.build_circuit(cell, group, {"other": table}, VDD, RC_LOAD)


def test_state_leaving_a_table_stops_with_device_nodes_and_voltages():
    circuit = rc_circuit(table=resistor_table(drain_end=1.0))
    with pytest.raises(ObolError) as stop:
        solver.simulate(circuit, Pulse("rise", 1.5, 50e-12), SETTLE)
    text = str(stop.value)
    for part in ("device R1", "drain A = ", "gate VPWR = 1.8000 V", "source Y = ", "bulk VNB = 0.0000 V",
                 "outside the drain axis 0.0000 to 1.0000 V"):
        assert part in text


@pytest.mark.parametrize("load", [0.0, -1e-15, math.nan, math.inf])
def test_garbled_load_stops(load):
    circuit = rc_circuit()
    with pytest.raises(ObolError, match="load capacitance must be above 0 F"):
        solver.build_circuit(circuit.cell, circuit.group, {"resistor": resistor_table()}, VDD, load)


@pytest.mark.parametrize("settle", [0.0, -1e-12, math.nan, math.inf])
def test_garbled_settling_window_stops(settle):
    with pytest.raises(ObolError, match="settling window must be above 0 s"):
        solver.simulate(rc_circuit(), Pulse("rise", VDD, 30e-12), settle)


def test_side_input_without_a_value_stops(kit_tables):
    cell = netlist.read_cell("nand4_1")
    group = TimingGroup("nand4_1", "A", "Y", "negative_unate", (("B", 1), ("C", 1)))
    with pytest.raises(ObolError, match="no side value of input D"):
        solver.build_circuit(cell, group, kit_tables, VDD, KIT_LOAD)


def test_swapped_drain_and_source_give_the_same_waveform(kit_tables):
    pulse = Pulse("rise", VDD, 30e-12)
    written = solver.simulate(rc_circuit(), pulse, SETTLE, stop_on_failure=False)
    swapped = solver.simulate(rc_circuit(swapped=True), pulse, SETTLE, stop_on_failure=False)
    assert np.array_equal(written.times, swapped.times)
    assert np.allclose(written.output, swapped.output, rtol=0.0, atol=1e-9)

    # swap every device of a stack
    cell = netlist.read_cell("nand4_1")
    turned = Cell(cell.name, cell.ports, cell.inputs, cell.outputs,
                  tuple(Device(device.name, device.kind, device.model, device.source, device.gate, device.drain,
                               device.bulk, device.w, device.l) for device in cell.devices))
    group = sensitize.timing_groups(cell)[0]
    pulse = Pulse("fall", VDD, 60e-12)
    first = solver.simulate(solver.build_circuit(cell, group, kit_tables, VDD, KIT_LOAD), pulse, SETTLE)
    second = solver.simulate(solver.build_circuit(turned, group, kit_tables, VDD, KIT_LOAD), pulse, SETTLE)
    assert first.failed and second.failed
    assert first.failure_time == pytest.approx(second.failure_time, rel=1e-6)
    assert first.dc == pytest.approx(second.dc, abs=1e-9)


def node_sums(circuit, voltages):
    """Node currents and charges with their Jacobians at a full voltage vector."""
    size = len(circuit.nodes)
    currents, charges = np.zeros(size), np.zeros(size)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    counts = np.zeros(solver.COUNTS_SIZE, dtype=np.int64)
    assert solver._evaluate(circuit.axis_nodes, circuit.layout, circuit.values, circuit.device_table,
                            circuit.polarity, circuit.terminals, voltages, size, circuit.load, circuit.output, True,
                            currents, conductance, charges, capacitance, np.zeros((3, 2, 4)),
                            np.zeros((len(circuit.devices), 3), dtype=np.int64), np.zeros((SUMS_ROWS, LANES)),
                            np.zeros((QUANTITY_COUNT, 4)), np.zeros((2, 4, 4)), counts)
    return currents, conductance, charges, capacitance


def test_jacobian_matches_finite_differences(kit_tables):
    circuit = kit_circuit("nand4_1", kit_tables)
    size = len(circuit.nodes)
    generator = np.random.default_rng(3)
    step = 1e-6
    for _ in range(5):
        voltages = circuit.levels.copy()
        voltages[circuit.pin] = generator.uniform(0.0, VDD)
        voltages[:size] = generator.uniform(0.0, VDD, size)
        _, conductance, _, capacitance = node_sums(circuit, voltages)
        for node in range(size):
            high, low = voltages.copy(), voltages.copy()
            high[node] += step
            low[node] -= step
            upper, lower = node_sums(circuit, high), node_sums(circuit, low)
            assert np.allclose(conductance[:, node], (upper[0] - lower[0]) / (2 * step), rtol=1e-5, atol=1e-9)
            assert np.allclose(capacitance[:, node], (upper[2] - lower[2]) / (2 * step), rtol=1e-5, atol=1e-20)


@pytest.mark.parametrize("name", ["inv_1", "nand4_1"])
@pytest.mark.parametrize("polarity", ["rise", "fall"])
def test_kit_cell_fails_for_a_long_full_pulse_and_passes_a_small_one(kit_tables, name, polarity):
    circuit = kit_circuit(name, kit_tables)
    long_pulse = solver.simulate(circuit, Pulse(polarity, VDD, 200e-12), SETTLE)
    assert long_pulse.failed and long_pulse.ended == "failed"
    assert START < long_pulse.failure_time < Pulse(polarity, VDD, 200e-12).end() + SETTLE
    small = solver.simulate(circuit, Pulse(polarity, 0.3, 50e-12), SETTLE)
    assert not small.failed and small.ended in ("settled", "window")
    assert 0.0 < small.deviation < 0.1 * VDD
    print(f"\n{name} {polarity}: long pulse failed at {long_pulse.failure_time * 1e12:.2f} ps after "
          f"{long_pulse.steps} steps; small pulse {small.ended} after {small.steps} steps, "
          f"deviation {small.deviation * 1e3:.1f} mV")


def test_nand4_rest_state_sits_at_the_rails(kit_tables):
    circuit = kit_circuit("nand4_1", kit_tables)
    low = solver.operating_point(circuit, 0.0)
    assert low["Y"] == pytest.approx(VDD, abs=1e-6)
    high = solver.operating_point(circuit, VDD)
    assert high["Y"] == pytest.approx(0.0, abs=1e-6)
    for net in ("a_277_47#", "a_193_47#", "a_109_47#"):
        assert low[net] == pytest.approx(0.0, abs=1e-6)
        assert high[net] == pytest.approx(0.0, abs=1e-6)
    outcome = solver.simulate(circuit, Pulse("rise", 0.3, 50e-12), SETTLE)
    assert outcome.dc == low and outcome.steady == low["Y"]


def test_two_stage_cell_solves_its_inner_net(kit_tables):
    cell = netlist.read_cell("xor2_1")
    group = next(group for group in sensitize.timing_groups(cell) if group.pin == "A" and group.when == "!B")
    circuit = solver.build_circuit(cell, group, kit_tables, VDD, KIT_LOAD)
    assert {circuit.nodes[index] for index in circuit.watched} == {stage.output for stage in find_stages(cell)}
    assert "a_35_297#" in circuit.nodes
    outcome = solver.simulate(circuit, Pulse("rise", VDD, 200e-12), SETTLE)
    assert outcome.failed
    assert outcome.dc["a_35_297#"] == pytest.approx(VDD, abs=1e-6)


def test_restart_from_a_saved_state_repeats_the_run(kit_tables):
    circuit = kit_circuit("nand4_1", kit_tables)
    short = Pulse("rise", VDD, 60e-12)
    direct = solver.simulate(circuit, short, SETTLE, stop_on_failure=False)
    paused = solver.simulate(circuit, Pulse("rise", VDD, 200e-12), SETTLE, stop_on_failure=False,
                             until=short.corners()[2])
    assert paused.ended == "paused" and paused.state.time == short.corners()[2]
    resumed = solver.simulate(circuit, short, SETTLE, stop_on_failure=False, start=paused.state)
    assert np.array_equal(direct.times, resumed.times)
    assert np.array_equal(direct.output, resumed.output)
    assert direct.failed and direct.failure_time == resumed.failure_time

    # a saved state that has failed ends a run that stops on failure at once
    again = solver.simulate(circuit, short, SETTLE, start=paused.state)
    assert again.ended == "failed" and again.times[-1] == short.corners()[2]
    with pytest.raises(ObolError, match="does not fit"):
        solver.simulate(circuit, Pulse("rise", 1.2, 60e-12), SETTLE, start=paused.state)


def test_a_restarted_run_counts_only_its_own_steps(kit_tables):
    circuit = kit_circuit("nand4_1", kit_tables)
    short, long = Pulse("rise", VDD, 60e-12), Pulse("rise", VDD, 200e-12)
    direct = solver.simulate(circuit, short, SETTLE, stop_on_failure=False)
    paused = solver.simulate(circuit, long, SETTLE, stop_on_failure=False, until=short.corners()[2])
    resumed = solver.simulate(circuit, short, SETTLE, stop_on_failure=False, start=paused.state)
    longer = solver.simulate(circuit, long, SETTLE, stop_on_failure=False, start=paused.state)
    for name, outcome in (("direct", direct), ("paused", paused), ("resumed", resumed), ("longer", longer)):
        print(f"{name}: {outcome.steps} steps, {outcome.rejected} rejected, {outcome.newton} Newton iterations, "
              f"{len(outcome.times)} points recorded")

    # split the direct run's counts at the saved state
    assert paused.steps > 0 and resumed.steps > 0
    assert (paused.steps + resumed.steps, paused.rejected + resumed.rejected, paused.newton + resumed.newton) == (
        direct.steps, direct.rejected, direct.newton)

    # count each run's own points after the saved state, twice from the same state
    assert paused.steps == len(paused.times) - 1
    assert resumed.steps == len(resumed.times) - len(paused.times)
    assert longer.steps == len(longer.times) - len(paused.times)


def test_settling_ends_early_and_the_window_bounds_the_run(kit_tables):
    circuit = kit_circuit("inv_1", kit_tables)
    pulse = Pulse("rise", 0.3, 50e-12)
    settled = solver.simulate(circuit, pulse, 2e-9)
    assert settled.ended == "settled" and settled.times[-1] < pulse.end() + 2e-9
    bounded = solver.simulate(circuit, pulse, 5e-12)
    assert bounded.ended == "window" and bounded.times[-1] == pulse.end() + 5e-12


# steps and Newton iterations that nand4_1 A takes for each pulse, and their limit
# The kernel took 56, 64 and 38 steps and 61, 66 and 41 Newton iterations at d55dab9. A quarter
# more leaves room for a small change of the step control, while a doubled count fails.
PULSE_COUNTS = [(Pulse("rise", VDD, 100e-12), 56, 61), (Pulse("rise", 0.4, 50e-12), 64, 66),
                (Pulse("fall", VDD, 100e-12), 38, 41)]
COUNT_MARGIN = 1.25


def test_nand4_pulse_counts(kit_tables):
    circuit = kit_circuit("nand4_1", kit_tables)
    for pulse, steps, newton in PULSE_COUNTS:
        outcome = solver.simulate(circuit, pulse, SETTLE)

        # time the pulse for the log only
        runs = 20
        begin = time.perf_counter()
        for _ in range(runs):
            solver.simulate(circuit, pulse, SETTLE)
        each = (time.perf_counter() - begin) / runs
        print(f"\nnand4_1 {pulse.polarity} {pulse.height:g} V {pulse.duration * 1e12:g} ps: {outcome.ended} at "
              f"{outcome.times[-1] * 1e12:.1f} ps, {outcome.steps} steps (limit {math.floor(COUNT_MARGIN * steps)}), "
              f"{outcome.rejected} rejected, {outcome.newton} Newton iterations "
              f"(limit {math.floor(COUNT_MARGIN * newton)}), {each * 1e3:.3f} ms")
        assert outcome.steps <= COUNT_MARGIN * steps
        assert outcome.newton <= COUNT_MARGIN * newton


# pulses on the 27 C tables that once stopped the solver
# At 24e1f74 a step stretched onto the pulse's corner near the failure level was retaken, stretched
# again and never accepted (nand4_1 B, 500 rejected steps at 319 ps), and a first Newton update
# across the drain-source swap of xor2_1's pfet on a_285_297# was accepted 0.38 mV off, so the
# steps shrank toward zero (20000 steps at 71 ps).
SWEPT_CASES = (
    ("nand4_1", "B", (("A", 1), ("C", 1), ("D", 1)), 5e-15, Pulse("fall", 1.0642, 300e-12), 327.7e-12),
    ("xor2_1", "A", (("B", 0),), 2e-15, Pulse("rise", 0.793828, 100e-12), 212.0e-12),
)


@pytest.fixture(scope="module")
def swept_tables():
    from pathlib import Path

    from obol_noise.noise import table_checks

    print("reading the 27 C device tables under build/, sweeping them where missing")
    device_tables, _ = table_checks.load_tables(27.0, Path("build"), workers=2, log=lambda text: None)
    return device_tables


@pytest.mark.parametrize("cell_name, pin, side, load, pulse, settle", SWEPT_CASES)
def test_pulses_near_a_corner_or_a_swap_end(swept_tables, cell_name, pin, side, load, pulse, settle):
    from obol_noise.noise import solver_check

    cell = netlist.read_cell(cell_name)
    circuit = solver.build_circuit(cell, solver_check.group_of(cell, pin, side), swept_tables, VDD, load)
    print(f"{cell_name} {pin} {pulse}")
    outcome = solver.simulate(circuit, pulse, settle)
    print(f"  ended {outcome.ended} after {outcome.steps} steps and {outcome.rejected} rejected")
    assert outcome.ended in ("settled", "window", "failed")
    assert outcome.rejected < 100 and outcome.steps < 1000
