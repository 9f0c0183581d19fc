"""Solver check tests"""

from types import SimpleNamespace

import pytest

from obol_noise import liberty, netlist, solver_check
from obol_noise.errors import ObolError
from obol_noise.pulse import START, Pulse

VDD = 1.8


def figure(solver_deviation, ngspice_deviation, solver_time=None, ngspice_time=None):
    case = SimpleNamespace(label="case")
    return solver_check.PulseFigure(
        case, "boundary", Pulse("rise", 1.0, 50e-12), VDD,
        SimpleNamespace(deviation=solver_deviation, failed=solver_time is not None, failure_time=solver_time),
        SimpleNamespace(deviation=ngspice_deviation, failed=ngspice_time is not None, failure_time=ngspice_time))


def test_deviation_just_inside_and_just_past_the_bound():
    assert figure(0.500 + 0.0199 * VDD, 0.500).passed
    assert not figure(0.500 + 0.0201 * VDD, 0.500).passed
    assert not figure(0.500 - 0.0201 * VDD, 0.500).passed


def test_failure_time_share_and_floor():
    # 100 ps after the pulse start: 5 ps is the bound
    late = START + 100e-12
    assert figure(1.0, 1.0, late + 4.9e-12, late).passed
    assert not figure(1.0, 1.0, late + 5.1e-12, late).passed
    assert not figure(1.0, 1.0, late - 5.1e-12, late).passed

    # 20 ps after the start: the 2 ps floor holds
    early = START + 20e-12
    assert figure(1.0, 1.0, early + 1.9e-12, early).passed
    assert not figure(1.0, 1.0, early + 2.1e-12, early).passed


def test_one_failing_and_one_passing_is_a_miss_in_both_orders():
    assert "the solver fails where ngspice passes" in figure(1.0, 1.0, START + 50e-12, None).problems()
    assert "the solver passes where ngspice fails" in figure(1.0, 1.0, None, START + 50e-12).problems()


def test_bisection_finds_the_edge_and_simulates_both_ends():
    seen = []

    def failing(value):
        seen.append(value)
        return value >= 0.37

    assert solver_check.bisect(0.0, 1.0, 1e-3, failing) == pytest.approx(0.37, abs=1e-3)
    assert seen[:2] == [0.0, 1.0]


def test_bisection_fails_on_a_bracket_of_one_outcome():
    with pytest.raises(ObolError, match="already fails"):
        solver_check.bisect(0.0, 1.0, 1e-3, lambda value: True)
    with pytest.raises(ObolError, match="does not fail"):
        solver_check.bisect(0.0, 1.0, 1e-3, lambda value: False)


def test_bisection_stops_at_its_step_count():
    with pytest.raises(ObolError, match="steps"):
        solver_check.bisect(0.0, 1.0, 1e-30, lambda value: value > 0.5)


def test_output_edge_follows_the_sense():
    cell = netlist.read_cell("xor2_1")
    positive = solver_check.group_of(cell, "A", (("B", 0),))
    negative = solver_check.group_of(cell, "A", (("B", 1),))
    assert solver_check.output_edge(positive, "rise") == "rise"
    assert solver_check.output_edge(negative, "rise") == "fall"
    assert solver_check.output_edge(negative, "fall") == "rise"


def test_group_of_needs_exactly_one_group():
    cell = netlist.read_cell("xor2_1")
    with pytest.raises(ObolError, match="2 timing groups"):
        solver_check.group_of(cell, "A", None)
    with pytest.raises(ObolError, match="0 timing groups"):
        solver_check.group_of(cell, "A", (("B", 2),))


def test_arc_delay_is_the_first_transition_at_the_load(project_liberty):
    # hand value: bilinear over the two loads that bracket 2 fF at the first transition
    delays = liberty.read_delays(project_liberty)
    group = solver_check.group_of(netlist.read_cell("nand4_1"), "D", None)
    transitions, loads, values = delays[("nand4_1", "D", "Y", "A&B&C")]["cell_fall"]
    upper = next(index for index, load in enumerate(loads) if load >= 0.002)
    share = (0.002 - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    expected = values[0][upper - 1] + share * (values[0][upper] - values[0][upper - 1])
    assert solver_check.arc_delay(delays, group, "rise", 2e-15) == pytest.approx(expected * 1e-9)
    rising = delays[("nand4_1", "D", "Y", "A&B&C")]["cell_rise"]
    assert solver_check.arc_delay(delays, group, "fall", loads[0] * 1e-12) == pytest.approx(rising[2][0][0] * 1e-9)
    with pytest.raises(ObolError, match="outside"):
        solver_check.arc_delay(delays, group, "rise", 1e-9)


def test_read_delays_fails_on_a_missing_table(tmp_path, project_liberty):
    text = project_liberty.read_text().replace("cell_fall (", "cell_full (", 1)
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(ObolError, match="cell_rise or cell_fall is missing"):
        liberty.read_delays(path)


def result_of(cell, pin, passed):
    case = SimpleNamespace(cell=cell, group=SimpleNamespace(pin=pin))
    return SimpleNamespace(case=case, passed=passed)


def test_every_miss_needs_its_row_and_a_passing_pin_none():
    results = [result_of("nand4_1", "A", True), result_of("nand4_1", "D", False), result_of("xor2_1", "A", True)]
    assert solver_check.check_pending(results, {"noise:solver:nand4_1.D"}) == []
    problems = solver_check.check_pending(results, set())
    assert problems == ["noise:solver:nand4_1.D misses but stands on no row of the open-items list"]
    problems = solver_check.check_pending(results, {"noise:solver:nand4_1.D", "noise:solver:xor2_1.A"})
    assert problems == ["noise:solver:xor2_1.A stands on the open-items list but every case of it passes; remove the row"]


def test_one_miss_among_a_pins_cases_keeps_its_row():
    results = [result_of("nand4_1", "D", True), result_of("nand4_1", "D", False)]
    assert solver_check.check_pending(results, {"noise:solver:nand4_1.D"}) == []
    assert solver_check.check_pending(list(reversed(results)), {"noise:solver:nand4_1.D"}) == []


def test_added_capacitance_of_an_inverter_output_by_hand():
    # hand value: overlap 0.1 + 0.2 fF and junctions 0.3 + 0.4 fF, all constant: 1.0 fF
    import numpy as np
    from obol_noise import tables
    cell = netlist.read_cell("inv_1")
    voltage = np.linspace(-6.0, 0.6, 661)
    found = {}
    for model, (kind, _, _) in tables.DEVICES.items():
        table = SimpleNamespace(polarity=tables.POLARITY[kind], model=model)
        table.overlap = (0.1e-15, 0.1e-15, 0.0) if kind == "nfet" else (0.2e-15, 0.2e-15, 0.0)
        junction = 0.3e-15 if kind == "nfet" else 0.4e-15
        table.junction = np.vstack((voltage, np.full_like(voltage, junction), np.full_like(voltage, junction)))
        found[model] = table
    levels = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0, "A": 0.0}
    assert solver_check.added_capacitance(cell, found, "Y", levels, VDD) == pytest.approx(1.0e-15, rel=1e-6)


def test_read_clock_takes_the_cpu_between_its_two_lines(tmp_path):
    from obol_noise import reference
    log = tmp_path / "deck.log"
    log.write_text("Total elapsed time (seconds) = 7.512 \nnoise\nTotal elapsed time (seconds) = 8.912 \n")
    assert reference.read_clock(log) == pytest.approx(1.4)
    log.write_text("Total elapsed time (seconds) = 7.512 \n")
    with pytest.raises(ObolError, match="1 CPU time lines"):
        reference.read_clock(log)
    log.write_text("Total elapsed time (seconds) = 8.9 \nTotal elapsed time (seconds) = 7.5 \n")
    with pytest.raises(ObolError, match="do not rise"):
        reference.read_clock(log)
    log.write_text("Total elapsed time (seconds) = 7.5x \nTotal elapsed time (seconds) = 8.5 \n")
    with pytest.raises(ObolError, match="no number"):
        reference.read_clock(log)
    with pytest.raises(ObolError, match="no ngspice log"):
        reference.read_clock(tmp_path / "missing.log")


def test_bisection_pulses_start_with_both_ends_and_halve_the_bracket(monkeypatch):
    # a made-up cell that fails from 37 ps on
    monkeypatch.setattr(solver_check, "fails", lambda circuit, pulse, settle: pulse.duration >= 37e-12)
    pulses = solver_check.bisection_pulses(None, "rise", VDD, 50e-12, 12)
    assert len(pulses) == 12
    assert [pulse.duration for pulse in pulses[:2]] == [solver_check.EDGE, solver_check.LONGEST]
    assert pulses[2].duration == pytest.approx(0.5 * (solver_check.EDGE + solver_check.LONGEST))
    assert abs(pulses[-1].duration - 37e-12) < 2 * (solver_check.LONGEST - solver_check.EDGE) / 2 ** 10
    assert all(pulse.height == VDD and pulse.polarity == "rise" for pulse in pulses)


def test_three_pulses_from_the_solvers_own_curve(monkeypatch):
    # a made-up cell: fails when height x (duration - 5 ps) exceeds 1.8 V x 25 ps
    def fails(circuit, pulse, settle):
        return pulse.height * (pulse.duration - 5e-12) >= VDD * 25e-12
    monkeypatch.setattr(solver_check, "fails", fails)
    full, critical, pulses = solver_check.choose_pulses(None, "fall", VDD, 50e-12)
    assert full == pytest.approx(30e-12, abs=0.3e-12)
    assert critical == pytest.approx(VDD * 25e-12 / (2 * full - 5e-12), abs=1e-3)
    kinds = dict(pulses)
    assert kinds["early"].height == VDD and kinds["early"].duration == pytest.approx(3 * full)
    assert kinds["boundary"].height == pytest.approx(1.03 * critical) and fails(None, kinds["boundary"], 0)
    assert kinds["pass"].height == pytest.approx(0.8 * critical) and not fails(None, kinds["pass"], 0)
    assert kinds["boundary"].duration == kinds["pass"].duration == pytest.approx(2 * full)
