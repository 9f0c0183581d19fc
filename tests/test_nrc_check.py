"""NRC check tests"""

import csv
import re
from types import SimpleNamespace

import pytest

from obol_noise import netlist
from obol_noise.noise import nrc, nrc_check
from obol_noise.noise.bisection import (CONVERGED, DURATION_RESOLUTION, HEIGHT_RESOLUTION, HIGH_PASSES, LONGEST,
                                  LOW_FAILS, SHORTEST, STEP_LIMIT_REACHED, Bisection)
from obol_noise.errors import ObolError
from obol_noise.model import TimingGroup
from obol_noise.noise.nrc import HEIGHT_DURATIONS
from obol_noise.noise.nrc_check import Benchmark, Case, CurveFigure, DurationPoint
from obol_noise.noise.solver_check import Side

VDD = 1.8

# heights between the tables' gate lines (0.05 V apart) and on one
BETWEEN = 1.08
ALSO_BETWEEN = 1.18
ON_LINE = 1.0

# heights of the hand-made curve at 2 ns, 1 ns, 300 ps and 100 ps, passing at 10 ps
# Trapezoids between VDD 1.8 V and the curve, in V ns:
#   10 ps to 100 ps  (0.0 + 0.3) / 2 x 0.09 = 0.0135
#   100 ps to 300 ps (0.3 + 0.6) / 2 x 0.2  = 0.09
#   300 ps to 1 ns   (0.6 + 0.9) / 2 x 0.7  = 0.525
#   1 ns to 2 ns     (0.9 + 1.0) / 2 x 1.0  = 0.95
# psi is 1.5785. A duration point of 500 ps at 1.0 V splits the 300 ps to 1 ns trapezoid into
# (0.6 + 0.8) / 2 x 0.2 = 0.14 and (0.8 + 0.9) / 2 x 0.5 = 0.425, so psi is 1.6185.
HEIGHTS = (0.8, 0.9, 1.2, 1.5, None)
PSI = 1.5785
WITH_POINT = ((1.0, 500e-12),)
PSI_WITH_POINT = 1.6185

# timing groups as sensitize gives them for nand4_1 D and o21ai_4 B1
NAND4_D = TimingGroup("nand4_1", "D", "Y", "negative_unate", (("A", 1), ("B", 1), ("C", 1)), ("rise", "fall"))
O21AI_B1 = {
    "!A1&A2": TimingGroup("o21ai_4", "B1", "Y", "negative_unate", (("A1", 0), ("A2", 1))),
    "A1&!A2": TimingGroup("o21ai_4", "B1", "Y", "negative_unate", (("A1", 1), ("A2", 0))),
    "A1&A2": TimingGroup("o21ai_4", "B1", "Y", "negative_unate", (("A1", 1), ("A2", 1)), ("rise", "fall")),
}

RISE = Case("nand4_1", NAND4_D, "rise", nrc_check.LOADS[0])
FALL = Case("nand4_1", NAND4_D, "fall", nrc_check.LOADS[0])

# signoff's settings of a valid bench corner, with the files filled in by the fixture
SETTINGS = {
    "SIGNOFF_CORNER": "tt_027C_1v80",
    "SIGNOFF_PROCESS": "tt",
    "SIGNOFF_VDD": "1.8",
    "SIGNOFF_TEMP": "27",
}
SETTINGS_NAMES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                  "SIGNOFF_NETLIST", "SIGNOFF_DIR")
FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*\S+", re.MULTILINE)


def duration(critical: float) -> Bisection:
    """A converged bisection on duration."""
    return Bisection(CONVERGED, critical - DURATION_RESOLUTION, critical, 13)


def stopped(outcome: int) -> Bisection:
    """A bisection on duration that stopped at an end of the 10 ps to 2 ns window."""
    return Bisection(outcome, SHORTEST, LONGEST, 0)


def point(solver: Bisection, ngspice: Bisection, height: float = BETWEEN, label: str = "case") -> DurationPoint:
    return DurationPoint(label, height, VDD, solver, ngspice)


def hand_curve(heights=HEIGHTS, durations=()) -> nrc.Curve:
    """A curve from its critical heights at the fixed durations, longest first, None passing up to VDD."""
    curve = nrc.Curve("rise", VDD)
    for fixed, height in zip(HEIGHT_DURATIONS, heights):
        curve.heights[fixed] = (Bisection(HIGH_PASSES, 0.18, VDD, 0) if height is None
                                else Bisection(CONVERGED, height - HEIGHT_RESOLUTION, height, 13))
    curve.durations = [(height, duration(critical)) for height, critical in durations]
    return curve


def scaled(share: float) -> nrc.Curve:
    """The hand-made curve with its psi moved by a share, through its height at 2 ns.

    The 1 ns to 2 ns trapezoid is 1 ns wide, so lowering the 2 ns height by 2 x share x psi V
    adds share x psi V ns.
    """
    return hand_curve((HEIGHTS[0] - 2.0 * share * PSI,) + HEIGHTS[1:])


class Threshold:
    """A made-up cell that fails from one height at every duration, so its curve is flat."""

    def __init__(self, level: float):
        self.level = level

    def fails_height(self, fixed: float, height: float) -> tuple[float, bool]:
        return height, height >= self.level

    def fails_duration(self, height: float, critical: float) -> tuple[float, bool]:
        return critical, height >= self.level

    def curve(self) -> nrc.Curve:
        return nrc.find_curve("rise", VDD, self.fails_height, self.fails_duration)


# duration points

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("ngspice, error, bound, share", [
    # ngspice 100 ps: 5% is 5 ps, so 4.9 ps is 0.98 of the bound and 5.1 ps is 1.02
    (100e-12, 4.9e-12, 5e-12, 0.98),
    (100e-12, 5.1e-12, 5e-12, 1.02),
    # ngspice 20 ps: 5% is 1 ps and the 2 ps floor holds, so 1.9 ps is 0.95 and 2.1 ps is 1.05
    (20e-12, 1.9e-12, 2e-12, 0.95),
    (20e-12, 2.1e-12, 2e-12, 1.05),
])
def test_duration_bound_is_5_percent_or_2_ps(sign, ngspice, error, bound, share):
    found = point(duration(ngspice + sign * error), duration(ngspice))
    print(f"solver {found.solver.describe()} against ngspice {found.ngspice.describe()}: error "
          f"{found.error * 1e12:+.3f} ps, bound {found.bound * 1e12:g} ps, share {found.share:.4f}")
    assert found.error == pytest.approx(sign * error, rel=1e-9, abs=0.0)
    assert found.bound == pytest.approx(bound, rel=1e-12, abs=0.0)
    assert found.share == pytest.approx(share, rel=1e-9, abs=0.0)
    assert (found.share <= 1.0) == (share < 1.0)


@pytest.mark.parametrize("solver, ngspice, error, share", [
    # no failure by 2 ns against 300 ps: at least 2000 - 300 = 1700 ps, bound 5% of 300 = 15 ps
    (stopped(HIGH_PASSES), duration(300e-12), 1700e-12, 1700 / 15),
    # 300 ps against no failure by 2 ns: at least -1700 ps, bound 5% of 2000 = 100 ps
    (duration(300e-12), stopped(HIGH_PASSES), -1700e-12, 17.0),
    # no failure by 2 ns against 1950 ps: at least 50 ps, bound 97.5 ps, so the least error passes
    (stopped(HIGH_PASSES), duration(1950e-12), 50e-12, 50 / 97.5),
    # failing at 10 ps against 50 ps: 10 - 50 = -40 ps, bound 5% of 50 = 2.5 ps above the floor
    (stopped(LOW_FAILS), duration(50e-12), -40e-12, 40 / 2.5),
    # 13 ps against failing at 10 ps: at least 3 ps, bound the 2 ps floor
    (duration(13e-12), stopped(LOW_FAILS), 3e-12, 1.5),
    # failing at 10 ps against no failure by 2 ns: the two ends apart
    (stopped(LOW_FAILS), stopped(HIGH_PASSES), -1990e-12, 19.9),
])
def test_duration_point_with_one_side_at_a_range_end_takes_the_least_error(solver, ngspice, error, share):
    found = point(solver, ngspice)
    print(f"solver {solver.describe()} against ngspice {ngspice.describe()}: error {found.error * 1e12:+.3f} ps, "
          f"share {found.share:.4f}")
    assert found.error == pytest.approx(error, rel=1e-9, abs=1e-18)
    assert found.share == pytest.approx(share, rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("outcome, text", [(HIGH_PASSES, "none by 2000 ps"), (LOW_FAILS, "fails at 10 ps")])
def test_duration_point_with_both_sides_at_one_range_end_stops(outcome, text):
    print(f"solver and ngspice both {text}")
    with pytest.raises(ObolError, match=re.escape(f"o21ai_4 B1 at 1.08 V: the solver and ngspice both end at a "
                                                  f"range end ({text} against {text})")):
        point(stopped(outcome), stopped(outcome), label="o21ai_4 B1")


@pytest.mark.parametrize("side", ["solver", "ngspice"])
def test_duration_point_of_a_step_limit_raises(side):
    limited = Bisection(STEP_LIMIT_REACHED, 100e-12, 101e-12, 40)
    found = point(limited, duration(100e-12)) if side == "solver" else point(duration(100e-12), limited)
    print(f"{side} stopped at the step limit")
    with pytest.raises(ObolError, match="no convergence within 40 steps"):
        print(f"share {found.share}")


def test_worst_point_takes_the_largest_share_in_both_orders():
    # 2 ps and 3 ps off 100 ps, against a 5 ps bound
    small = point(duration(102e-12), duration(100e-12))
    large = point(duration(97e-12), duration(100e-12), ALSO_BETWEEN)
    print(f"shares {small.share:.3f} and {large.share:.3f}")
    assert small.share == pytest.approx(0.4) and large.share == pytest.approx(0.6)
    assert nrc_check.worst_point([small, large]) is large
    assert nrc_check.worst_point([large, small]) is large


def test_worst_point_passes_over_a_gate_line():
    small = point(duration(102e-12), duration(100e-12))
    on_line = point(duration(150e-12), duration(100e-12), ON_LINE)
    print(f"{small.share:.3f} between the lines, {on_line.share:.3f} on the {ON_LINE} V line")
    assert small.unseen and not on_line.unseen and on_line.share == pytest.approx(10.0)
    assert nrc_check.worst_point([small, on_line]) is small
    assert nrc_check.worst_point([on_line, small]) is small


@pytest.mark.parametrize("count", [0, 1])
def test_worst_point_needs_a_point_between_the_gate_lines(count):
    points = [point(duration(150e-12), duration(100e-12), ON_LINE)] * count
    print(f"{count} points, all on a gate line")
    with pytest.raises(ObolError, match="no duration point lies between the tables' gate lines"):
        nrc_check.worst_point(points)


# psi

def test_psi_error_of_hand_made_curves():
    with_point, without = hand_curve(durations=WITH_POINT), hand_curve()
    print(f"psi {with_point.psi:.6f} with the 500 ps point, {without.psi:.6f} without")
    assert with_point.psi == pytest.approx(PSI_WITH_POINT, rel=1e-9)
    assert without.psi == pytest.approx(PSI, rel=1e-9)

    # take each as ngspice's
    # (1.5785 - 1.6185) / 1.6185 = -0.024714, (1.6185 - 1.5785) / 1.5785 = +0.025341
    low = CurveFigure(RISE, without, with_point).psi_error
    high = CurveFigure(RISE, with_point, without).psi_error
    print(f"psi errors {low:+.6f} and {high:+.6f}")
    assert low == pytest.approx(-0.04 / 1.6185, rel=1e-9)
    assert high == pytest.approx(0.04 / 1.5785, rel=1e-9)


@pytest.mark.parametrize("smaller, larger", [(0.03, -0.04), (-0.03, 0.04), (0.03, 0.04), (-0.03, -0.04)])
def test_worst_psi_takes_the_larger_magnitude_in_both_orders(smaller, larger):
    small = CurveFigure(RISE, scaled(smaller), hand_curve())
    large = CurveFigure(FALL, scaled(larger), hand_curve())
    print(f"psi errors {small.psi_error:+.4%} and {large.psi_error:+.4%}")
    assert small.psi_error == pytest.approx(smaller, rel=1e-9)
    assert large.psi_error == pytest.approx(larger, rel=1e-9)
    assert nrc_check.worst_psi([small, large]) is large
    assert nrc_check.worst_psi([large, small]) is large


def test_worst_psi_needs_a_curve():
    print("no curves")
    with pytest.raises(ObolError, match="no curves"):
        nrc_check.worst_psi([])


def test_curves_that_fail_nowhere_in_both_tools_stop():
    flat = hand_curve((None,) * len(HEIGHT_DURATIONS))
    print(f"flat curves: psi {flat.psi}, fails {flat.fails}")
    assert flat.psi == 0.0 and not flat.fails
    with pytest.raises(ObolError, match=re.escape(f"{RISE.label}: neither the solver nor ngspice fails by 2 ns")):
        CurveFigure(RISE, flat, hand_curve((None,) * len(HEIGHT_DURATIONS)))


def test_a_curve_that_fails_nowhere_in_one_tool_is_scored_or_stops():
    flat = hand_curve((None,) * len(HEIGHT_DURATIONS))

    # fail in ngspice only: psi is 100% short
    figure = CurveFigure(RISE, flat, hand_curve())
    print(f"flat solver curve against ngspice psi {hand_curve().psi:.4f}: psi error {figure.psi_error:+.2%}")
    assert figure.psi_error == -1.0 and not figure.passed()

    # fail in the solver only: no share of a psi of 0
    print(f"solver psi {hand_curve().psi:.4f} against a flat ngspice curve")
    with pytest.raises(ObolError, match=re.escape(f"{RISE.label}: ngspice's psi is 0 V ns, with no failure below VDD "
                                                  f"by 2 ns, but the solver's psi is 1.579 V ns")):
        print(CurveFigure(RISE, hand_curve(), flat).psi_error)


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False), (-0.049, True), (-0.051, False)])
def test_curve_passes_within_5_percent_of_psi(share, passed):
    figure = CurveFigure(RISE, scaled(share), hand_curve())
    print(f"psi error {figure.psi_error:+.4%}")
    assert figure.passed() == passed


def test_curve_passes_only_with_every_unseen_point_within_its_bound():
    inside = point(duration(104.9e-12), duration(100e-12))
    past = point(duration(105.1e-12), duration(100e-12))
    on_line = point(duration(150e-12), duration(100e-12), ON_LINE)
    for points, passed in (([inside], True), ([inside, past], False), ([inside, on_line], True)):
        figure = CurveFigure(RISE, hand_curve(), hand_curve(), points)
        print(f"shares {[round(found.share, 3) for found in points]}, unseen {[found.unseen for found in points]}")
        assert figure.passed() == passed


# heights at the fixed durations

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_worst_height_takes_the_larger_error_in_both_orders_and_keeps_its_sign(sign):
    # move the solver's 1 ns height by 20 mV on one curve and its 300 ps height by 10 mV on the other
    large = CurveFigure(RISE, hand_curve((0.8, 0.9 + sign * 0.02, 1.2, 1.5, None)), hand_curve())
    small = CurveFigure(FALL, hand_curve((0.8, 0.9, 1.2 - sign * 0.01, 1.5, None)), hand_curve())
    for figures in ([small, large], [large, small]):
        figure, fixed, own, theirs = nrc_check.worst_height(figures)
        print(f"worst height {figure.case.label} at {fixed * 1e12:g} ps: {own:.4f} against {theirs:.4f} V")
        assert figure is large and fixed == 1e-9
        assert own == pytest.approx(0.9 + sign * 0.02) and theirs == 0.9
        assert (own - theirs) * sign > 0.0


def test_height_at_10_ps_passing_at_vdd_in_both_tools_agrees():
    figure = CurveFigure(RISE, hand_curve(), hand_curve((0.8, 0.9, 1.2, 1.49, None)))
    errors = figure.height_errors()
    print(f"heights at 10 ps: {errors[-1]}")
    assert errors[-1] == (SHORTEST, VDD, VDD)
    # 10 mV lower at 100 ps adds (0.09 + 0.2) / 2 x 0.01 = 0.00145 V ns to ngspice's psi
    assert figure.psi_error == pytest.approx(-0.00145 / (PSI + 0.00145), rel=1e-9)
    assert nrc_check.worst_height([figure])[1:] == (100e-12, 1.5, pytest.approx(1.49))

    # pass at VDD in one tool only, which the height error gives by value
    found = CurveFigure(RISE, hand_curve(), hand_curve((0.8, 0.9, 1.2, 1.5, 1.7))).height_errors()[-1]
    print(f"heights at 10 ps, one tool at VDD: {found}")
    assert found == (SHORTEST, VDD, pytest.approx(1.7))


def test_worst_height_needs_a_curve():
    print("no curves")
    with pytest.raises(ObolError, match="no curves"):
        nrc_check.worst_height([])


# groups of the bench

def test_rule_group_takes_the_stack_rule_state_of_the_leading_edge():
    cell = netlist.read_cell("mux2i_1")
    for polarity, when in (("rise", "!A1&!S"), ("fall", "A1&!S")):
        group = nrc_check.rule_group(cell, "A0", polarity)
        print(f"mux2i_1 A0 {polarity}: {group.when}, rule {group.rule}")
        assert group.when == when and polarity in group.rule

    # mark two states of one pin
    cell = netlist.read_cell("xor2_1")
    print("xor2_1 A rise")
    with pytest.raises(ObolError, match="xor2_1 pin A: the stack rule marks 2 states for a rise pulse"):
        nrc_check.rule_group(cell, "A", "rise")


def test_bench_cases_take_the_named_states():
    names = sorted({entry[0] for entry in nrc_check.WHOLE + nrc_check.SINGLE})
    print(f"read {names}")
    cells = {name: netlist.read_cell(name) for name in names}
    whole, single = nrc_check.bench_cases(cells)
    for case in whole + single:
        print(case.label)
    assert [(case.cell, case.group.pin, case.group.when, case.polarity) for case in whole] == [
        ("nand4_1", "D", "A&B&C", "rise"),
        ("nand4_1", "D", "A&B&C", "fall"),
        ("xor2_1", "A", "B", "rise"),
        ("xor2_1", "A", "B", "fall"),
    ]
    assert [(case.cell, case.group.pin, case.group.when, case.polarity) for case in single] == [
        ("o21ai_4", "B1", "A1&!A2", "fall"),
        ("mux2i_1", "A0", "!A1&!S", "rise"),
        ("nor3_2", "A", "!B&!C", "fall"),
        ("a2111oi_1", "D1", "!A1&!A2&!B1&!C1", "rise"),
    ]
    assert all(case.load == nrc_check.LOADS[0] for case in whole + single)


# bench environment

@pytest.fixture
def environment(monkeypatch, tmp_path):
    """A valid bench corner whose header and netlist files are missing."""
    settings = dict(SETTINGS, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                    SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path / "out"))
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    return settings


def test_bench_environment_of_a_valid_corner(environment):
    print(f"corner {environment['SIGNOFF_CORNER']}")
    assert nrc_check.bench_environment() == environment


@pytest.mark.parametrize("name", SETTINGS_NAMES)
@pytest.mark.parametrize("empty", [False, True])
def test_bench_environment_refuses_a_missing_setting(environment, monkeypatch, name, empty):
    if empty:
        monkeypatch.setenv(name, "")
    else:
        monkeypatch.delenv(name)
    print(f"{name} {'empty' if empty else 'unset'}")
    with pytest.raises(ObolError, match=f"the bench runs under signoff, which sets {name}$"):
        nrc_check.bench_environment()


@pytest.mark.parametrize("name, value, text", [
    ("SIGNOFF_PROCESS", "ff", "the device tables are of process tt, but the corner's is ff"),
    ("SIGNOFF_VDD", "1.6", "the device tables' current floor covers the settling windows at 1.8 V, but the corner's "
                           "VDD is 1.6 V"),
    ("SIGNOFF_VDD", "1.8V", "1.8V"),
    ("SIGNOFF_VDD", "nan", "nan"),
])
def test_bench_environment_refuses_another_or_garbled_corner(environment, monkeypatch, name, value, text):
    monkeypatch.setenv(name, value)
    print(f"{name} = {value}")
    with pytest.raises(ObolError, match=re.escape(text)):
        nrc_check.bench_environment()


def test_bench_main_without_signoff_fails_with_no_figures(monkeypatch, capsys):
    for name in SETTINGS_NAMES:
        monkeypatch.delenv(name, raising=False)
    print("run the bench with no SIGNOFF_ settings")
    capsys.readouterr()
    status = nrc_check.bench_main([])
    out, err = capsys.readouterr()
    print(f"status {status}, stderr {err.strip()}")
    assert status == 1
    assert err.startswith("obol-noise nrc-bench: error: the bench runs under signoff, which sets SIGNOFF_CORNER")
    assert FIGURE_LINE.search(out) is None


@pytest.mark.parametrize("name, value, text", [
    ("SIGNOFF_TEMP", "27", "cells.spice is missing"),
    ("SIGNOFF_TEMP", "hot", "hot"),
])
def test_bench_main_with_a_missing_or_garbled_input_fails_with_no_figures(environment, monkeypatch, capsys,
                                                                         tmp_path, name, value, text):
    monkeypatch.setenv(name, value)
    print(f"run the bench with {name} = {value} and no netlist file")
    capsys.readouterr()
    status = nrc_check.bench_main(["--build", str(tmp_path / "build")])
    out, err = capsys.readouterr()
    print(f"status {status}, stderr {err.strip()}")
    assert status == 1
    assert err.startswith("obol-noise nrc-bench: error: ") and text in err
    assert FIGURE_LINE.search(out) is None


# files and the report

def test_write_points_rows(tmp_path):
    inside = point(duration(104e-12), duration(100e-12), BETWEEN, RISE.label)
    on_line = point(duration(150e-12), duration(100e-12), ON_LINE, RISE.label)
    single = point(stopped(HIGH_PASSES), duration(300e-12), ALSO_BETWEEN, "single")
    figure = CurveFigure(RISE, hand_curve((0.81,) + HEIGHTS[1:]), hand_curve(), [inside, on_line])
    path = tmp_path / "nrc" / "points.csv"
    print(f"write {path}")
    nrc_check.write_points(path, [figure], [single])
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    for row in rows:
        print(row)
    assert rows == [
        ["case", "kind", "duration_ps", "height_v", "solver", "ngspice", "share", "unseen"],
        [RISE.label, "height", "2000", "", "0.81", "0.8", "", ""],
        [RISE.label, "height", "1000", "", "0.9", "0.9", "", ""],
        [RISE.label, "height", "300", "", "1.2", "1.2", "", ""],
        [RISE.label, "height", "100", "", "1.5", "1.5", "", ""],
        [RISE.label, "height", "10", "", "1.8", "1.8", "", ""],
        [RISE.label, "duration", "", "1.08", "104", "100", "0.8", "1"],
        [RISE.label, "duration", "", "1", "150", "100", "10", "0"],
        ["single", "duration", "", "1.18", "2000", "300", "113.333", "1"],
    ]


def test_write_results_leaves_a_missed_group_out_at_every_load(tmp_path):
    # the rising curve misses psi by 10% at 2 fF; the falling one passes
    missed = CurveFigure(RISE, scaled(0.1), hand_curve(), [point(duration(102e-12), duration(100e-12), BETWEEN,
                                                                 RISE.label)])
    passing = CurveFigure(FALL, hand_curve(), hand_curve(), [point(duration(101e-12), duration(100e-12), BETWEEN,
                                                                   FALL.label)])
    curves = {Case("nand4_1", NAND4_D, polarity, load): hand_curve() for polarity in ("rise", "fall")
              for load in nrc_check.LOADS}
    print(f"psi errors {missed.psi_error:+.2%} and {passing.psi_error:+.2%}, {len(curves)} curves")
    assert not missed.passed() and passing.passed()
    for figures in ([missed, passing], [passing, missed]):
        curves_path, compared_path = nrc_check.write_results(tmp_path / "nrc", 27.0, curves, figures)
        print(f"wrote {curves_path} and {compared_path}")
        assert (curves_path.name, compared_path.name) == ("curves_tt_27C.csv", "compared_tt_27C.csv")
        with open(curves_path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        assert {(row["polarity"], row["load_ff"]) for row in rows} == {("fall", "2"), ("fall", "5"), ("fall", "12")}
        with open(compared_path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        assert rows and {row["case"] for row in rows} == {FALL.label}


def test_write_curves_rows(tmp_path):
    path = tmp_path / "nrc" / "curves.csv"
    print(f"write {path}")
    nrc_check.write_curves(path, {RISE: hand_curve(durations=WITH_POINT)})
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    for row in rows:
        print(row)
    assert rows[0] == ["cell", "pin", "when", "polarity", "load_ff", "duration_ps", "height_v", "psi_vns"]
    assert rows[1:] == [["nand4_1", "D", "A&B&C", "rise", "2", duration_ps, height, "1.6185"]
                        for duration_ps, height in (("10", "1.8"), ("100", "1.5"), ("300", "1.2"), ("500", "1"),
                                                    ("1000", "0.9"), ("2000", "0.8"))]


@pytest.mark.parametrize("largest", ["A1&!A2", "A1&A2"])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_immune_state_takes_the_largest_psi(largest, reverse):
    shares = {"!A1&A2": 0.0, "A1&!A2": 0.1, "A1&A2": 0.2}
    if largest == "A1&!A2":
        shares["A1&!A2"], shares["A1&A2"] = shares["A1&A2"], shares["A1&!A2"]
    whens = list(O21AI_B1)[::-1] if reverse else list(O21AI_B1)
    curves = {Case("o21ai_4", O21AI_B1[when], "rise", nrc_check.LOADS[0]): scaled(shares[when]) for when in whens}
    print(f"psi {', '.join(f'{case.group.when} {curve.psi:.4f}' for case, curve in curves.items())}")
    states = nrc_check.least_immune_states(curves)
    assert len(states) == 1
    entry = states[0]
    print(f"least immune {entry.least_immune}, rule {entry.rule}")
    assert (entry.cell, entry.pin, entry.polarity, entry.load) == ("o21ai_4", "B1", "rise", nrc_check.LOADS[0])
    assert entry.least_immune == largest and entry.rule == ["A1&A2"]
    assert entry.psis == {when: pytest.approx(PSI * (1.0 + shares[when]), rel=1e-9) for when in whens}


def hand_report(figures, curves) -> str:
    bench = Benchmark(RISE, Side(0.02, 150, 6000, 40, 7000), Side(3.0, 140, 52000, 300, 150000), 0.4)
    return nrc_check.report(27.0, curves, figures, bench, "obol-noise nrc --temp 27", "abc1234", "ngspice-45")


def test_report_of_a_small_set():
    # 4 ps off 100 ps is 0.8 of the 5 ps bound, 2 ps is 0.4, and the gate-line point 10
    points = [point(duration(102e-12), duration(100e-12), ALSO_BETWEEN, RISE.label),
              point(duration(104e-12), duration(100e-12), BETWEEN, RISE.label),
              point(duration(150e-12), duration(100e-12), ON_LINE, RISE.label)]
    figure = CurveFigure(RISE, hand_curve(durations=WITH_POINT), hand_curve(), points)
    flat = hand_curve((None,) * len(HEIGHT_DURATIONS))
    print("report of one figure and a flat curve")
    text = hand_report([figure], {RISE: figure.solver, FALL: flat})
    print(text)

    # find every section
    for heading in ("Results", "psi", "Rule state and least immune state", "Solver against ngspice", "Speed"):
        assert f"\n## {heading}\n" in text

    # read the rows
    assert (f"| worst critical duration at a point no table saw | 0.800 of the bound ({RISE.label} at 1.08 V: "
            f"104.00 ps against 100.00 ps, 0.800 of the bound) | 1 (5% or 2 ps) |") in text
    assert (f"| {RISE.label} | 1.6185 | 1.5785 | +2.53% | +0.0, +0.0, +0.0, +0.0, +0.0 | 1.0800: 104.00, 100.00 "
            f"| 0.800 |") in text
    assert "| curves on which nothing fails by 2 ns | 1 of 2 | |" in text
    assert f"Curves on which nothing fails by D_max (psi 0): {FALL.label}." in text
    assert "| groups that miss a bound at 2 fF | 0 of 1 | |" in text
    assert "| whole-curve speed ratio, ngspice CPU over solver CPU | 150.0 | floor 100, target 1000 |" in text
    assert "| nand4_1 | D | fall | A&B&C | A&B&C | yes |" in text

    # read the speed table and what each clock holds
    assert "| solver | 20.0 ms | 150 | 6000 | 40 | 7000 |" in text
    assert "| ngspice | 3000.0 ms | 140 | 52000 | 300 | 150000 |" in text
    assert "ngspice's clock runs from the operating point of its rest state to the curve's last pulse" in text
    assert "ngspice spent another 0.40 s of CPU outside its clock: starting, reading the deck" in text


def test_report_names_a_missed_curve_with_no_duration_points():
    # fail from one height at every duration, so the curve has no span for duration points
    # psi is about (1.8 - 1.2) x 1.99 = 1.194 V ns in ngspice and (1.8 - 1.26) x 1.99 = 1.075 in the
    # solver, 10% less.
    ngspice = Threshold(1.2).curve()
    solver = Threshold(1.26).curve()
    missed = CurveFigure(FALL, solver, ngspice)
    print(f"ngspice psi {ngspice.psi:.3g}, solver psi {solver.psi:.3g}, {len(ngspice.durations)} duration points, "
          f"psi error {missed.psi_error:+.2%}")
    assert ngspice.fails and ngspice.durations == [] and missed.psi_error == pytest.approx(-0.1, abs=1e-3)
    assert not missed.passed()

    # report it beside a passing figure
    passing = CurveFigure(RISE, hand_curve(), hand_curve(), [point(duration(102e-12), duration(100e-12))])
    text = hand_report([passing, missed], {RISE: passing.solver, FALL: solver})
    print(text)
    assert "| groups that miss a bound at 2 fF | 1 of 2 | |" in text
    assert f"Groups that miss, left out of the psi table below: {FALL.label} (" in text
    assert "| nand4_1 | D | A&B&C | rise fall | fall | left out | left out | left out |" in text

    # keep the failure at 2 ns out of the row of a curve without duration points
    row = next(line for line in text.splitlines() if line.startswith(f"| {FALL.label} |"))
    print(row)
    assert "no failure by 2 ns" not in row


# commands stop where both tools end at one range end

def test_bench_main_stops_on_a_single_point_that_both_tools_pass(environment, monkeypatch, capsys):
    case = Case("o21ai_4", O21AI_B1["A1&!A2"], "fall", nrc_check.LOADS[0])
    monkeypatch.setattr(nrc, "solver_durations",
                        lambda circuit, polarity, settle, heights: [(heights[0], stopped(HIGH_PASSES))])

    def run_bench(settings, build, workers, log):
        point = nrc_check.compare_single(case, SimpleNamespace(vdd=VDD), 1e-10, stopped(HIGH_PASSES), BETWEEN)
        return [], [point]

    monkeypatch.setattr(nrc_check, "run_bench", run_bench)
    print(f"{case.label}: no failure by 2 ns at {BETWEEN} V in both tools")
    capsys.readouterr()
    status = nrc_check.bench_main([])
    out, err = capsys.readouterr()
    print(f"status {status}, stderr {err.strip()}")
    assert status == 1
    assert err.startswith(f"obol-noise nrc-bench: error: {case.label} at 1.08 V: the solver and ngspice both end at "
                          f"a range end (none by 2000 ps against none by 2000 ps)")
    assert FIGURE_LINE.search(out) is None


def test_full_run_stops_on_a_compared_curve_that_fails_nowhere_in_both_tools(monkeypatch, capsys, tmp_path):
    flat = hand_curve((None,) * len(HEIGHT_DURATIONS))
    monkeypatch.setattr(nrc, "solver_curve", lambda circuit, polarity, settle: flat)
    monkeypatch.setattr(nrc, "solver_durations", lambda circuit, polarity, settle, heights: [])

    def full_run(temp, build, workers, log):
        nrc_check.compare_curve(RISE, SimpleNamespace(vdd=VDD), 1e-10, hand_curve((None,) * len(HEIGHT_DURATIONS)))
        raise AssertionError("the flat curves were compared")

    monkeypatch.setattr(nrc_check, "full_run", full_run)
    print(f"{RISE.label}: no failure by 2 ns in both tools")
    capsys.readouterr()
    status = nrc_check.main(["--build", str(tmp_path / "build")])
    out, err = capsys.readouterr()
    print(f"status {status}, stderr {err.strip()}")
    assert status == 1
    assert err.startswith(f"obol-noise nrc: error: {RISE.label}: neither the solver nor ngspice fails by 2 ns")
    assert not (tmp_path / "build").exists()
