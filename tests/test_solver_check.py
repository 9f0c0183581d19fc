"""Solver check tests"""

import re
from types import SimpleNamespace

import pytest

from obol_noise import netlist
from obol_noise.noise import bisection, reference, solver_check, tables
from obol_noise.timing import liberty
from obol_noise.errors import ObolError
from obol_noise.noise.pulse import START, Pulse

VDD = 1.8


def figure(solver_deviation, ngspice_deviation, solver_time=None, ngspice_time=None):
    case = SimpleNamespace(label="case", polarity="rise", load=2e-15)
    return solver_check.PulseFigure(
        case, "1.03 D", Pulse("rise", 1.0, 50e-12), VDD,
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


def test_group_of_needs_exactly_one_group():
    cell = netlist.read_cell("xor2_1")
    with pytest.raises(ObolError, match="2 timing groups"):
        solver_check.group_of(cell, "A", None)
    with pytest.raises(ObolError, match="0 timing groups"):
        solver_check.group_of(cell, "A", (("B", 2),))


def test_read_delays_fails_on_a_missing_table(tmp_path, project_liberty):
    text = project_liberty.read_text().replace("cell_fall (", "cell_full (", 1)
    path = tmp_path / "broken.lib"
    path.write_text(text)
    with pytest.raises(ObolError, match="cell_rise or cell_fall is missing"):
        liberty.read_delays(path)


def test_added_capacitance_of_an_inverter_output_by_hand():
    # hand value: overlap 0.1 + 0.2 fF and junctions 0.3 + 0.4 fF, all constant: 1.0 fF
    import numpy as np
    from obol_noise.noise import tables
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




# critical durations

def found(critical=None, outcome=bisection.CONVERGED):
    """A bisection's end at a critical duration, or of another outcome."""
    if critical is None:
        return bisection.Bisection(outcome, 10e-12, 2e-9, 0)
    return bisection.Bisection(outcome, critical - 0.2e-12, critical, 13)


def duration(solver_critical, ngspice_critical, solver_outcome=bisection.CONVERGED,
             ngspice_outcome=bisection.CONVERGED):
    case = SimpleNamespace(label="case", polarity="rise", load=2e-15)
    return solver_check.DurationFigure(case, VDD, found(solver_critical, solver_outcome),
                                       found(ngspice_critical, ngspice_outcome))


def test_critical_duration_share_and_floor():
    # 100 ps: 5 ps is the bound; 30 ps: the 2 ps floor holds
    for solver_critical, ngspice_critical, passes in ((104.9e-12, 100e-12, True), (105.1e-12, 100e-12, False),
                                                      (94.9e-12, 100e-12, False), (31.9e-12, 30e-12, True),
                                                      (32.1e-12, 30e-12, False), (27.9e-12, 30e-12, False)):
        print(f"solver {solver_critical * 1e12:g} ps against ngspice {ngspice_critical * 1e12:g} ps")
        figure_of = duration(solver_critical, ngspice_critical)
        assert figure_of.passed == passes
        assert figure_of.share == pytest.approx(abs(solver_critical - ngspice_critical) /
                                                max(0.05 * ngspice_critical, 2e-12))


@pytest.mark.parametrize("solver_critical, ngspice_critical, solver_outcome, ngspice_outcome, error, bound", [
    # failing at 10 ps against 11 ps: at least -1 ps against the 2 ps floor, which passes
    (None, 11e-12, bisection.LOW_FAILS, bisection.CONVERGED, -1e-12, 2e-12),
    # 13 ps against failing at 10 ps: at least 3 ps, past the floor
    (13e-12, None, bisection.CONVERGED, bisection.LOW_FAILS, 3e-12, 2e-12),
    # no failure by 2 ns against 1950 ps: at least 50 ps against 97.5 ps, which passes
    (None, 1950e-12, bisection.HIGH_PASSES, bisection.CONVERGED, 50e-12, 97.5e-12),
    # 1800 ps against no failure by 2 ns: at least -200 ps against 100 ps
    (1800e-12, None, bisection.CONVERGED, bisection.HIGH_PASSES, -200e-12, 100e-12),
    # failing at 10 ps against no failure by 2 ns
    (None, None, bisection.LOW_FAILS, bisection.HIGH_PASSES, -1990e-12, 100e-12),
])
def test_critical_duration_at_a_range_end_in_one_tool_takes_the_least_error(solver_critical, ngspice_critical,
                                                                            solver_outcome, ngspice_outcome, error,
                                                                            bound):
    figure_of = duration(solver_critical, ngspice_critical, solver_outcome, ngspice_outcome)
    print(f"solver {figure_of.solver.describe()} against ngspice {figure_of.ngspice.describe()}: error "
          f"{figure_of.error * 1e12:+.2f} ps, bound {figure_of.bound * 1e12:.2f} ps, {figure_of.problems()}")
    assert figure_of.error == pytest.approx(error, rel=1e-9)
    assert figure_of.bound == pytest.approx(bound, rel=1e-9)
    assert figure_of.share == pytest.approx(abs(error) / bound, rel=1e-9)
    assert figure_of.passed == (abs(error) <= bound)
    if not figure_of.passed:
        assert figure_of.problems() == [
            f"the solver's critical duration is {figure_of.solver.describe()} where ngspice's is "
            f"{figure_of.ngspice.describe()}, at least {abs(error) * 1e12:.2f} ps apart, more than "
            f"{bound * 1e12:.2f} ps"]


@pytest.mark.parametrize("outcome, text", [(bisection.HIGH_PASSES, "none by 2000 ps"),
                                           (bisection.LOW_FAILS, "fails at 10 ps")])
def test_critical_duration_at_one_range_end_in_both_tools_stops(outcome, text):
    print(f"solver and ngspice both {text}")
    with pytest.raises(ObolError, match=re.escape(f"case at 1.8 V: the solver and ngspice both end at a range end "
                                                  f"({text} against {text})")):
        duration(None, None, outcome, outcome)


def test_critical_duration_at_the_step_limit_is_a_miss():
    limit = duration(None, None, bisection.STEP_LIMIT_REACHED, bisection.STEP_LIMIT_REACHED)
    print(limit.problems())
    assert limit.problems() == ["the solver's bisection found no convergence within 40 steps"]
    assert limit.error is None and limit.share is None


def test_solver_check_stops_on_a_height_that_both_tools_pass(monkeypatch, capsys, tmp_path):
    def run_cases(selected, device_tables, floor, build, workers):
        return [solver_check.CaseResult(selected[0], 1e-10, [solver_check.DurationFigure(
            selected[0], 1.08, found(None, bisection.HIGH_PASSES), found(None, bisection.HIGH_PASSES))])]

    # one made-up table whose floor the mocked cases never read
    built = [SimpleNamespace(table=SimpleNamespace(model="nokit_device"), floor=None)]
    monkeypatch.setattr(solver_check.table_checks, "build_tables", lambda temps, build, workers: built)
    monkeypatch.setattr(solver_check, "run_cases", run_cases)
    print("solver-check --ci with both tools passing at 1.08 V")
    capsys.readouterr()
    status = solver_check.main(["--ci", "--build", str(tmp_path / "build")])
    out, err = capsys.readouterr()
    print(f"status {status}, stderr {err.strip()}")
    assert status == 1 and "PASS" not in out
    assert err.startswith("obol-noise solver-check: error: nand4_1 D when A&B&C rise 2 fF at 1.08 V: the solver and "
                          "ngspice both end at a range end (none by 2000 ps against none by 2000 ps)")


def test_worst_picks_take_the_largest_error_in_either_order():
    small, large = figure(1.0, 1.0 + 0.004 * VDD), figure(1.0, 1.0 - 0.011 * VDD)
    for order in ([small, large], [large, small]):
        assert solver_check.worst_deviation(order) is large

    # failure times by their share of the bound: 1 ps of 2 ps beats 3 ps of 10 ps
    late, early = START + 200e-12, START + 20e-12
    share_large, share_small = figure(1.0, 1.0, early + 1e-12, early), figure(1.0, 1.0, late - 3e-12, late)
    for order in ([share_small, share_large], [share_large, share_small], [figure(1.0, 1.0)] + [share_small, share_large]):
        assert solver_check.worst_time(order) is share_large
    assert solver_check.worst_time([figure(1.0, 1.0)]) is None

    # critical durations by their share, and a bisection at its step limit takes no part
    near, far = duration(101e-12, 100e-12), duration(31.5e-12, 30e-12)
    limit = duration(None, None, bisection.STEP_LIMIT_REACHED, bisection.STEP_LIMIT_REACHED)
    for order in ([near, far], [far, near], [limit, near, far]):
        assert solver_check.worst_duration(order) is far
    with pytest.raises(ObolError, match="no pulses"):
        solver_check.worst_deviation([])


def bisection_run(height, critical, outcome=bisection.CONVERGED):
    return reference.BisectionRun(reference.Request("fall", height), VDD, 0.45, found(critical, outcome), [])


def test_pulses_stand_either_side_of_ngspice_s_critical_durations():
    pulses = solver_check.choose_pulses(VDD, [bisection_run(1.8, 30.89e-12), bisection_run(1.08, 237.86e-12)])
    print(pulses)
    kinds = [(kind, pulse.height, pulse.duration) for kind, pulse in pulses]
    assert kinds == [("early", 1.8, pytest.approx(92.67e-12)),
                     ("0.97 D", 1.8, pytest.approx(29.9633e-12)), ("1.03 D", 1.8, pytest.approx(31.8167e-12)),
                     ("0.97 D", 1.08, pytest.approx(230.724e-12)), ("1.03 D", 1.08, pytest.approx(244.996e-12))]
    assert all(pulse.polarity == "fall" for _, pulse in pulses)

    print("a full height that fails at 10 ps and a height that fails nowhere")
    pulses = solver_check.choose_pulses(VDD, [bisection_run(1.8, None, bisection.LOW_FAILS),
                                              bisection_run(1.08, None, bisection.HIGH_PASSES)])
    assert [(kind, pulse.height, pulse.duration) for kind, pulse in pulses] == [("early", 1.8, 10e-12),
                                                                               ("longest", 1.08, 2e-9)]
    with pytest.raises(ObolError, match="not at VDD"):
        solver_check.choose_pulses(VDD, [bisection_run(1.08, 100e-12)])


def test_ci_case_has_a_height_between_table_grid_lines():
    gate = tables.axes()[0]
    heights = [request.height for request in solver_check.requests_of(
        SimpleNamespace(polarity="rise"), solver_check.CONDITION.vdd)]
    print(f"heights {heights}")
    assert heights == [1.8, 1.08]
    assert min(abs(gate - 1.08)) > 0.02 and min(abs(gate - 1.8)) < 1e-9


def test_solver_bisection_stops_each_pulse_at_its_failure(monkeypatch):
    calls = []

    def simulate(circuit, pulse, settle, stop_on_failure=True, **options):
        calls.append((pulse, stop_on_failure, options))
        return SimpleNamespace(failed=pulse.duration >= 37e-12, steps=10, rejected=1, newton=12)

    monkeypatch.setattr(solver_check.solver, "simulate", simulate)
    counter = solver_check.Counter()
    result = solver_check.solver_bisection(None, reference.Request("rise", 1.08), 50e-12, counter)
    assert result.converged and result.low < 37e-12 <= result.high
    assert all(stop and options == {} for _, stop, options in calls)
    assert calls[0][0] == Pulse("rise", 1.08, 10e-12) and calls[1][0] == Pulse("rise", 1.08, 2e-9)
    assert counter.side(0.5) == solver_check.Side(0.5, len(calls), 10 * len(calls), len(calls), 12 * len(calls))


def test_kernel_run_solves_each_rest_anew_and_runs_to_the_window(monkeypatch):
    circuit = SimpleNamespace(rest_states={0.0: "kept"})
    seen = []

    def simulate(circuit, pulse, settle, stop_on_failure=True, stop_when_settled=True):
        seen.append((dict(circuit.rest_states), stop_on_failure, stop_when_settled))
        circuit.rest_states[0.0] = "solved"
        return SimpleNamespace(failed=False, steps=5, rejected=0, newton=6)

    monkeypatch.setattr(solver_check.solver, "build_circuit", lambda *arguments: circuit)
    monkeypatch.setattr(solver_check.solver, "simulate", simulate)
    case = SimpleNamespace(group=None, load=2e-15)
    side = solver_check.kernel_run(None, case, {}, [Pulse("rise", 1.8, 30e-12)] * 3, 50e-12)
    assert seen == [({}, False, False)] * 3
    assert (side.pulses, side.accepted, side.iterations) == (3, 15, 18)


def test_benchmark_ratios_by_hand():
    # hand values: 1.05 s of ngspice against 7 ms is 150; 4.2 s against 60 ms is 70
    case = SimpleNamespace(label="case")
    bench = solver_check.Benchmark(case, [1.8], solver_check.Side(7e-3, 30, 1, 0, 1), solver_check.Side(1.05, 30, 1, 0, 1),
                                   solver_check.Side(60e-3, 30, 1, 0, 1), solver_check.Side(4.2, 30, 1, 0, 1),
                                   20.0, 0.3, 0.01, 0.5, 60.0, 5.5)
    assert bench.production_ratio == pytest.approx(150.0)
    assert bench.kernel_ratio == pytest.approx(70.0)
