"""Pin capacitance window against a driver's delay"""

import math

import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.timing import characterise, path_decks, pin_window
from obol_noise.errors import ObolError

TT = kit.CORNERS["tt_025C_1v80"]
LEVELS = path_decks.Thresholds(0.5, 0.2, 0.8)
INV_1_A = path_decks.Stage("inv_1", "A")
NAND2_1_A = path_decks.Stage("nand2_1", "A", (("B", 1),))
CASE = pin_window.Case("first", NAND2_1_A, INV_1_A, (), 0.002)


def figure(delay_errors: dict[str, float], edge: str = "rise") -> pin_window.Figure:
    """A made-up figure whose plain capacitor for each window gives the delay error asked for.

    The capacitances grow with the error, so the delays grow with the capacitance.
    """
    order = sorted(delay_errors, key=lambda name: delay_errors[name])
    windows = {name: 0.001 * (order.index(name) + 1) for name in delay_errors}
    delays = {windows[name]: 1e-11 * (1 + error) for name, error in delay_errors.items()}
    transitions = {windows[name]: 2e-11 * (1 - error) for name, error in delay_errors.items()}
    return pin_window.Figure(CASE, edge, 1e-11, 2e-11, windows, delays, transitions)


# interpolation and choice

def test_equivalent_capacitance_inside_the_plain_capacitors():
    delays = {0.001: 10e-12, 0.002: 20e-12, 0.004: 30e-12}
    print("25 ps between 20 ps at 2 fF and 30 ps at 4 fF")
    assert pin_window.equivalent_capacitance(delays, 25e-12) == pytest.approx(0.003)
    assert pin_window.equivalent_capacitance(delays, 10e-12) == pytest.approx(0.001)
    for outside in (9.99e-12, 30.01e-12):
        print(f"{outside * 1e12:g} ps outside the plain capacitors")
        with pytest.raises(ObolError, match="lies outside"):
            pin_window.equivalent_capacitance(delays, outside)


def test_equivalent_capacitance_rejects_a_delay_that_does_not_grow():
    print("equal delays at 1 and 2 fF")
    with pytest.raises(ObolError, match="does not grow from 1 to 2 fF"):
        pin_window.equivalent_capacitance({0.001: 10e-12, 0.002: 10e-12, 0.004: 30e-12}, 20e-12)
    print("one plain capacitor")
    with pytest.raises(ObolError, match="needs two"):
        pin_window.equivalent_capacitance({0.001: 10e-12}, 10e-12)


def test_best_window_in_both_orders():
    names = list(pin_window.WINDOWS)
    errors = {name: 0.05 for name in names}
    for first, second in ((names[0], names[1]), (names[1], names[0])):
        print(f"{first} at 1.0% and {second} at 1.1%")
        found = pin_window.scores([figure(errors | {first: 0.01, second: -0.011})])
        assert pin_window.best(found).window == first
    print("no windows")
    with pytest.raises(ObolError, match="no windows"):
        pin_window.best([])


def test_scores_take_unsigned_means_and_worst():
    names = list(pin_window.WINDOWS)
    errors = {name: 0.0 for name in names}
    found = pin_window.scores([figure(errors | {names[0]: 0.02}), figure(errors | {names[0]: -0.04})])
    print(found[0])
    assert found[0].mean_delay == pytest.approx(0.03) and found[0].worst_delay == pytest.approx(0.04)
    assert found[0].mean_transition == pytest.approx(0.03) and found[1].worst_delay == pytest.approx(0.0)
    with pytest.raises(ObolError, match="no figures"):
        pin_window.scores([])


def test_report_fails_when_another_window_is_best():
    assert pin_window.library_window() == "first half"
    names = list(pin_window.WINDOWS)
    errors = {"first half": 0.04, "20 to 80%": 0.05, "ramp": 0.06, "settled": -0.03}
    assert set(errors) == set(names)
    print("the library's window best")
    lines = pin_window.report([figure(errors | {"first half": 0.001})])
    assert lines[-1] == "window of the pin capacitance deck: first half: PASS"
    print("the ramp best")
    lines = pin_window.report([figure(errors | {"first half": 0.02, "ramp": 0.001})])
    assert lines[-1] == "window of the pin capacitance deck: first half: FAIL"


def test_library_window_must_be_listed(monkeypatch):
    monkeypatch.setattr(characterise, "PIN_WINDOW", 0.4)
    with pytest.raises(ObolError, match="no window runs"):
        pin_window.library_window()


# reading the decks

def window_values(**changes) -> dict[str, list[float]]:
    """inv_1 A at 0.9 fC a window, its output at the rails."""
    values = {f"charge_{edge}_{index}": [sign * 0.9e-15]
              for edge, sign in (("rise", -1), ("fall", 1)) for index in range(len(pin_window.WINDOWS))}
    values |= {"settle_rise_start": [1.8], "settle_rise_end": [0.0], "settle_fall_start": [0.0],
               "settle_fall_end": [1.8]}
    return values | changes


def test_read_windows_divides_by_each_swing():
    cells = {"inv_1": netlist.read_cell("inv_1")}
    found = pin_window.read_windows(INV_1_A, cells, window_values(), 1.8, "made up")
    print(found)
    assert found["rise"]["first half"] == pytest.approx(0.001)
    assert found["fall"]["20 to 80%"] == pytest.approx(0.9 / 1.08 * 1e-3)
    assert found["fall"]["ramp"] == pytest.approx(0.0005) and found["rise"]["settled"] == pytest.approx(0.0005)


def test_read_windows_rejects_missing_garbled_and_unsettled_values():
    cells = {"inv_1": netlist.read_cell("inv_1")}
    values = window_values()
    del values["charge_fall_2"]
    for name, changed, message in (
            ("a missing charge", values, "expected one number for charge_fall_2"),
            ("a garbled charge", window_values(charge_rise_0=[math.nan]), "expected one number for charge_rise_0"),
            ("a charge given back", window_values(charge_rise_1=[0.9e-15]), "not a positive capacitance"),
            ("an output off its rail", window_values(settle_fall_start=[0.0037]), "before the falling input")):
        print(name)
        with pytest.raises(ObolError, match=message):
            pin_window.read_windows(INV_1_A, cells, changed, 1.8, "made up")


def test_read_driver_rejects_a_missing_plain_capacitor():
    cells = {name: netlist.read_cell(name) for name in ("inv_1", "nand2_1")}
    windows = {edge: {name: 0.001 * (index + 1) for index, name in enumerate(pin_window.WINDOWS)}
               for edge in path_decks.EDGES}
    count = len(pin_window.plain_capacitors(windows["rise"]))
    values = {f"{kind}_{edge}_{name}": [1e-11] for kind in ("delay", "slew") for edge in path_decks.EDGES
              for name in ["real", *map(str, range(count))]}
    assert len(pin_window.read_driver(CASE, cells, values, windows, "made up")) == 2
    del values[f"slew_fall_{count - 1}"]
    with pytest.raises(ObolError, match=f"expected one number for slew_fall_{count - 1}"):
        pin_window.read_driver(CASE, cells, values, windows, "made up")


# ngspice runs of the kit's cells

def test_first_half_window_equals_the_pin_deck(tmp_path):
    cells = {"inv_1": netlist.read_cell("inv_1")}
    groups = sensitize.timing_groups(cells["inv_1"])
    jobs = [pin_window.window_job(INV_1_A, cells, TT), characterise.pin_job(cells["inv_1"], groups, TT)[0]]
    print("run the window deck and the pin capacitance deck of inv_1")
    windows, pins = runner.run(jobs, tmp_path, 2)
    found = pin_window.read_windows(INV_1_A, cells, windows, TT.vdd, jobs[0].name)
    rise, fall = characterise.read_pins(cells["inv_1"], {"A": groups[0]}, pins, TT.vdd, jobs[1].name)
    print(f"rise {found['rise']} against {rise['A']:.6g} pF; fall {found['fall']} against {fall['A']:.6g} pF")
    assert found["rise"]["first half"] == pytest.approx(rise["A"], rel=0.002)
    assert found["fall"]["first half"] == pytest.approx(fall["A"], rel=0.002)

    # keep the windows apart by more than the tolerance, so a wrong window fails
    assert abs(found["fall"]["ramp"] / found["fall"]["first half"] - 1) > 0.05


def test_inverting_driver_into_inv_1(tmp_path):
    print("nand2_1 A into inv_1 A at 2 fF and into plain capacitors")
    figures = pin_window.measure(TT, LEVELS, tmp_path, 2, [CASE])
    print("\n".join(pin_window.report(figures)))

    # a rising driver input drives a falling pin
    assert [figure.edge for figure in figures] == ["fall", "rise"]
    for found in figures:
        plain = sorted(found.delays)
        assert plain[0] < found.equivalent < plain[-1]
        assert found.windows["first half"] < found.windows["settled"]
