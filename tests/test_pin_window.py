"""Pin capacitance window against a driver's delay"""

import math
from dataclasses import replace
from pathlib import Path

import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.timing import characterise, path_decks, pin_window
from obol_noise.errors import ObolError

TT = kit.CORNERS["tt_025C_1v80"]
LEVELS = path_decks.Thresholds(0.5, 0.2, 0.8)
LIBRARY = Path(__file__).parents[1] / "liberty" / "obol_sc_hd__tt_025C_1v80.lib"
INV_1_A = path_decks.Stage("inv_1", "A")
NOR3_2_B = path_decks.Stage("nor3_2", "B", (("A", 0), ("C", 0)))
CASE = pin_window.Case(NOR3_2_B, INV_1_A, 0.002)


def figure(delay_errors: dict[str, float], transition_errors: dict[str, float] | None = None, slope: float = 0.0,
           edge: str = "rise") -> pin_window.Figure:
    """A made-up figure whose plain capacitor for each window gives the delay and transition errors asked for.

    The driver's delay into the pin is 10 ps, its transition 20 ps and the receiver's delay 30 ps.
    The capacitances grow with the delay error, so the delays grow with the capacitance.
    """
    transition_errors = transition_errors or {name: 0.0 for name in delay_errors}
    order = sorted(delay_errors, key=lambda name: delay_errors[name])
    windows = {name: 0.001 * (order.index(name) + 1) for name in delay_errors}
    delays = {windows[name]: 1e-11 * (1 + error) for name, error in delay_errors.items()}
    transitions = {windows[name]: 2e-11 * (1 + transition_errors[name]) for name in delay_errors}
    return pin_window.Figure(CASE, edge, 1e-11, 2e-11, windows, delays, transitions, pin_window.Receiver(3e-11, slope))


def errors(**changes) -> dict[str, float]:
    """Delay errors of every window at 5%, with the changes given by window position (w0 to w3)."""
    names = list(pin_window.WINDOWS)
    found = {name: 0.05 for name in names}
    for position, value in changes.items():
        found[names[int(position[1:])]] = value
    return found


# pairs

def test_pairs_leave_out_the_timed_paths_and_receive_at_every_cell():
    on_paths = {(driver.cell, driven.cell) for chain in path_decks.CHAINS
                for driver, driven in zip(chain.stages, chain.stages[1:])}
    pairs = {(pair.driver.cell, pair.receiver.cell) for pair in pin_window.PAIRS}
    print(f"{len(pairs)} pairs, none of {sorted(on_paths)}")
    assert not pairs & on_paths
    assert {pair.receiver.cell for pair in pin_window.PAIRS} == set(kit.CELLS)
    assert {pair.driver.cell for pair in pin_window.PAIRS} == set(kit.CELLS)

    # each receiver sits at its pin's first timing group, as the pin capacitance deck does
    for pair in pin_window.PAIRS:
        cell = netlist.read_cell(pair.receiver.cell)
        first = next(group for group in sensitize.timing_groups(cell) if group.pin == pair.receiver.pin)
        assert path_decks.tied_group(pair.receiver, cell) == first

    # three loads for each pair, both edges each
    found = pin_window.cases()
    assert len(found) == 3 * len(pin_window.PAIRS)
    assert [case.load for case in found[:3]] == [None, 0.002, 0.02] and found[0].following == (pin_window.FOLLOWING,)


def test_a_timed_path_pair_fails():
    pair = pin_window.Pair(path_decks.Stage("nand2_1", "A", (("B", 1),)), INV_1_A)
    print("nand2_1 into inv_1, the first path's last two stages")
    with pytest.raises(ObolError, match="pair of the first timed path"):
        pin_window.cases(pin_window.PAIRS + (pair,))


def test_a_pair_of_a_timed_path_end_and_its_other_receiver_fails(monkeypatch):
    driver = path_decks.Stage("nor3_2", "B", (("A", 0), ("C", 0)))
    chain = path_decks.Chain("made-up", (driver,), (INV_1_A,))
    print("nor3_2 into inv_1 as the end and other receiver of a made-up timed path")
    monkeypatch.setattr(path_decks, "CHAINS", (chain,))
    with pytest.raises(ObolError, match="pair of the made-up timed path"):
        pin_window.cases()


# score and choice

def test_score_at_one_point_by_hand():
    # 10 ps into the pin and 10.4 ps into the capacitor; 20 ps and 18.5 ps of transition;
    # a receiver slope of 0.4 and a receiver delay of 30 ps:
    # (0.4 + 1.5 x 0.4) ps over 40 ps is 2.5%.
    names = list(pin_window.WINDOWS)
    found = figure(errors(w0=0.04), {name: -0.075 if name == names[0] else 0.0 for name in names}, slope=0.4)
    print(f"{found.seconds(names[0]) * 1e12:.4f} ps, {100 * found.score(names[0]):.4f}%")
    assert found.seconds(names[0]) == pytest.approx(1.0e-12)
    assert found.score(names[0]) == pytest.approx(0.025)

    # a falling slope counts unsigned, as does a capacitor that gives a longer transition
    found = figure(errors(w0=0.04), {name: 0.075 if name == names[0] else 0.0 for name in names}, slope=-0.4)
    assert found.score(names[0]) == pytest.approx(0.025)

    # a receiver's library delay that cancels the driver's leaves no share
    with pytest.raises(ObolError, match="the pair's delay 0 s is not positive"):
        replace(found, receiver=pin_window.Receiver(-1e-11, 0.4)).score(names[0])

    # the mean and worst of two figures
    found = pin_window.scores([figure(errors(w0=0.02)), figure(errors(w0=-0.06))])
    print(found[0])
    assert found[0].mean == pytest.approx(0.01) and found[0].worst == pytest.approx(0.015)
    assert found[0].mean_seconds == pytest.approx(0.4e-12) and found[0].mean_delay == pytest.approx(0.04)
    with pytest.raises(ObolError, match="no figures"):
        pin_window.scores([])


def test_best_window_in_both_orders():
    names = list(pin_window.WINDOWS)
    for first, second in (("w0", "w1"), ("w1", "w0")):
        print(f"{names[int(first[1:])]} at 1.0% and {names[int(second[1:])]} at 1.1%")
        found = pin_window.scores([figure(errors(**{first: 0.01, second: -0.011}))])
        assert pin_window.best(found).window == names[int(first[1:])]
    print("no windows")
    with pytest.raises(ObolError, match="no windows"):
        pin_window.best([])


def test_a_score_just_past_a_tie():
    names = list(pin_window.WINDOWS)
    found = [pin_window.Score(name, mean, 0.06, 1e-12, 0.01, 0.02)
             for name, mean in zip(names, (0.03, 0.01, 0.01, 0.05))]
    print(f"{names[1]} and {names[2]} tie at 1%")
    with pytest.raises(ObolError, match=f"the {names[1]} and {names[2]} windows tie"):
        pin_window.best(found)
    for low, high in ((1, 2), (2, 1)):
        print(f"{names[low]} just below {names[high]}")
        scores = [found[0], replace(found[low], mean=0.01 * (1 - 1e-9)), found[high], found[3]]
        assert pin_window.best(scores).window == names[low]
        assert pin_window.best(scores[::-1]).window == names[low]


def test_report_fails_when_another_window_is_best():
    library, old = "first half of 0.5 ns", "ramp of 0.04 ns"
    assert pin_window.library_window() == library
    names = list(pin_window.WINDOWS)
    base = {name: 0.04 + 0.001 * index for index, name in enumerate(names)} | {"settled of 0.04 ns": -0.03}
    print("the library's window best")
    lines = pin_window.report([figure(base | {library: 0.001})])
    assert lines[-1] == f"window of the pin capacitance deck: {library}: PASS"
    print("the whole 0.04 ns ramp best")
    lines = pin_window.report([figure(base | {library: 0.02, old: 0.001})])
    assert lines[-1] == f"window of the pin capacitance deck: {library}: FAIL"
    print("the library's window best by delay, the whole 0.04 ns ramp by transition")
    lines = pin_window.report([figure(base | {library: 0.001, old: 0.002},
                                      {name: 0.0 if name == old else 0.05 for name in names}, slope=0.4)])
    assert lines[-1] == f"window of the pin capacitance deck: {library}: FAIL"


def test_report_scores_one_pin_and_copies_apart():
    names = list(pin_window.WINDOWS)
    base = {name: 0.04 + 0.001 * index for index, name in enumerate(names)} | {names[-1]: -0.03}
    one = figure(base | {names[0]: 0.01})
    copies = replace(figure(base | {names[0]: 0.03}), case=replace(CASE, copies=5))
    found = pin_window.scores([one, copies])[0]
    print(found)

    # 0.1 and 0.3 ps of error over 40 ps of pair delay
    assert found.fast == pytest.approx(0.0025) and found.slow == pytest.approx(0.0075) and found.mean == pytest.approx(0.005)
    assert "over 2 pin edges, 1 of one driven pin and 1 of copies" in pin_window.report([one, copies])[-2]


def test_library_window_must_be_listed(monkeypatch):
    monkeypatch.setattr(characterise, "PIN_WINDOW", 0.4)
    with pytest.raises(ObolError, match="no window runs"):
        pin_window.library_window()
    monkeypatch.setattr(characterise, "PIN_WINDOW", 0.5)
    monkeypatch.setattr(characterise, "PIN_TRANSITION", 0.2)
    with pytest.raises(ObolError, match="of a 0.2 ns ramp"):
        pin_window.library_window()


# slow edges

def test_copies_fill_half_the_driver_max_capacitance():
    # nor3_2 drives inv_1 A, whose pin draws 2 fF rising and 2.1 fF falling over the slow ramp:
    # half of 42.1 fF is 10.02 pins of 2.1 fF, and half of 41.9 fF is 9.98
    windows = {INV_1_A: {"rise": {pin_window.SLOW_WINDOW: 0.002}, "fall": {pin_window.SLOW_WINDOW: 0.0021}}}
    for limit, copies in ((0.0421, 10), (0.0419, 9), (0.001, 2)):
        library = pin_window.Library(Path("made up"), {}, {}, {("nor3_2", "Y"): limit})
        found = pin_window.slow_cases([CASE, replace(CASE, load=0.02)], windows, library)
        print(f"max_capacitance {limit * 1000:g} fF: {[case.label for case in found]}")
        assert found == [pin_window.Case(NOR3_2_B, INV_1_A, pin_window.SLOW_LOAD, copies)]

    # the larger edge counts, in either order
    swapped = {INV_1_A: {"rise": {pin_window.SLOW_WINDOW: 0.0021}, "fall": {pin_window.SLOW_WINDOW: 0.002}}}
    library = pin_window.Library(Path("made up"), {}, {}, {("nor3_2", "Y"): 0.0419})
    assert pin_window.slow_cases([CASE], swapped, library)[0].copies == 9
    print("no max_capacitance of the driver")
    with pytest.raises(ObolError, match="holds no max_capacitance of nor3_2 Y"):
        pin_window.slow_cases([CASE], windows, pin_window.Library(Path("made up"), {}, {}, {}))


def test_driver_deck_places_the_copies_and_their_capacitor():
    cells = {name: netlist.read_cell(name) for name in ("inv_1", "nor3_2")}
    windows = {edge: {name: 0.001 * (index + 1) for index, name in enumerate(pin_window.WINDOWS)}
               for edge in path_decks.EDGES}
    deck = pin_window.driver_job(replace(CASE, copies=3), cells, TT, LEVELS, windows).deck
    lines = deck.splitlines()
    print("three copies of inv_1 A on nor3_2 B")
    for edge in path_decks.EDGES:
        driven = [line for line in lines if line.startswith(f"xdriven_{edge}")]
        assert len(driven) == 3 and all(f" pin_{edge} " in line for line in driven)
        loads = [line for line in lines if line.startswith(f"cload_{edge}")]
        assert len(loads) == 3 and all(line.endswith(" 0 2e-15") for line in loads)
        assert f"cplain_{edge}_1 plain_{edge}_1 0 3e-15" in lines


# receiver's library delay

# transitions 0.01, 0.05 and 0.25 ns by loads 1 and 5 fF, in ns
TABLE = ([0.01, 0.05, 0.25], [0.001, 0.005], [[0.02, 0.04], [0.03, 0.06], [0.07, 0.12]])


def test_receiver_point_by_hand():
    # at 2 fF, a quarter of the way from 1 to 5 fF: 0.025 ns at 0.01 ns and 0.0375 ns at 0.05 ns
    found = pin_window.receiver_point(TABLE, 30e-12, 0.002, "made up")
    print(found)
    assert found.delay == pytest.approx(0.03125e-9)
    assert found.slope == pytest.approx((0.0375 - 0.025) / 0.04)

    # a grid line takes the interval below, as bilinear interpolation does
    assert pin_window.receiver_point(TABLE, 50e-12, 0.001, "made up").slope == pytest.approx(0.25)
    assert pin_window.receiver_point(TABLE, 50.001e-12, 0.001, "made up").slope == pytest.approx(0.2)
    for transition, load, message in ((9.99e-12, 0.002, "input transition 0.00999 ns lies outside"),
                                      (30e-12, 0.00099, "load 0.99 fF lies outside"),
                                      (30e-12, 0.00501, "load 5.01 fF lies outside")):
        print(message)
        with pytest.raises(ObolError, match=message):
            pin_window.receiver_point(TABLE, transition, load, "made up")


def test_receiver_takes_the_group_edge_and_load():
    cells = {name: netlist.read_cell(name) for name in ("inv_1", "nor3_2")}
    slow = ([0.01, 0.05, 0.25], [0.001, 0.005], [[0.2, 0.4], [0.3, 0.6], [0.7, 1.2]])
    library = pin_window.Library(Path("made up"), {("inv_1", "A", "Y", ""): {"cell_rise": TABLE, "cell_fall": slow}},
                                 {("inv_1", "A"): {"rise": 0.003, "fall": 0.004}})

    # a rising pin of inv_1 drives its output down: cell_fall
    print("rising pin at 2 fF")
    assert pin_window.receiver_at(CASE, cells, "rise", 30e-12, library, "made up").delay == pytest.approx(0.3125e-9)
    assert pin_window.receiver_at(CASE, cells, "fall", 30e-12, library, "made up").delay == pytest.approx(0.03125e-9)

    # the following inv_1 loads a falling output by its fall capacitance
    following = pin_window.Case(NOR3_2_B, INV_1_A, None)
    point = pin_window.receiver_at(following, cells, "rise", 50e-12, library, "made up")
    assert point.delay == pytest.approx((0.3 + 0.75 * 0.3) * 1e-9)
    print("no group or no capacitance in the library")
    with pytest.raises(ObolError, match="no capacitance of inv_1 A"):
        pin_window.receiver_at(following, cells, "rise", 50e-12, pin_window.Library(Path("x"), library.delays, {}), "x")
    with pytest.raises(ObolError, match="holds no inv_1 A group when -"):
        pin_window.receiver_at(CASE, cells, "rise", 50e-12, pin_window.Library(Path("x"), {}, library.capacitances), "x")


def test_receivers_in_the_committed_library():
    library = pin_window.read_library(LIBRARY)
    found = pin_window.cases()
    cells = {name: netlist.read_cell(name) for name in kit.CELLS}
    for case in found:
        for edge in path_decks.EDGES:
            point = pin_window.receiver_at(case, cells, edge, 50e-12, library, str(LIBRARY))
            assert point.delay > 0.0 and math.isfinite(point.slope)


# reading the decks

def window_values(**changes) -> dict[str, list[float]]:
    """inv_1 A at 0.9 fC a window, its output at the rails under each ramp."""
    values = {f"charge_{edge}_{index}": [sign * 0.9e-15]
              for edge, sign in (("rise", -1), ("fall", 1)) for index in range(len(pin_window.WINDOWS))}
    for position in range(len(pin_window.RAMPS)):
        values |= {f"settle_rise{position}_start": [1.8], f"settle_rise{position}_end": [0.0],
                   f"settle_fall{position}_start": [0.0], f"settle_fall{position}_end": [1.8]}
    return values | changes


def test_read_windows_divides_by_each_swing():
    cells = {"inv_1": netlist.read_cell("inv_1")}
    found = pin_window.read_windows(INV_1_A, cells, window_values(), 1.8, "made up")
    print(found)
    assert found["rise"]["first half of 0.04 ns"] == pytest.approx(0.001)
    assert found["fall"]["20 to 80% of 0.5 ns"] == pytest.approx(0.9 / 1.08 * 1e-3)
    assert found["fall"]["ramp of 1.5 ns"] == pytest.approx(0.0005)
    assert found["rise"]["first half of 0.01 ns"] == pytest.approx(0.001)
    assert found["rise"]["settled of 0.04 ns"] == pytest.approx(0.0005)


def test_read_windows_rejects_missing_garbled_and_unsettled_values():
    cells = {"inv_1": netlist.read_cell("inv_1")}
    values = window_values()
    del values["charge_fall_2"]
    for name, changed, message in (
            ("a missing charge", values, "expected one number for charge_fall_2"),
            ("a garbled charge", window_values(charge_rise_0=[math.nan]), "expected one number for charge_rise_0"),
            ("a charge given back", window_values(charge_rise_1=[0.9e-15]), "not a positive capacitance"),
            ("an output off its rail", window_values(settle_fall4_start=[0.0037]), "1.5 ns, before the falling input")):
        print(name)
        with pytest.raises(ObolError, match=message):
            pin_window.read_windows(INV_1_A, cells, changed, 1.8, "made up")


def test_read_driver_rejects_missing_and_garbled_measurements():
    cells = {name: netlist.read_cell(name) for name in ("inv_1", "nor3_2")}
    library = pin_window.read_library(LIBRARY)
    windows = {edge: {name: 0.001 * (index + 1) for index, name in enumerate(pin_window.WINDOWS)}
               for edge in path_decks.EDGES}
    count = len(pin_window.plain_capacitors(windows["rise"]))
    values = {f"{kind}_{edge}_{name}": [2e-11] for kind in ("delay", "slew") for edge in path_decks.EDGES
              for name in ["real", *map(str, range(count))]}
    assert len(pin_window.read_driver(CASE, cells, values, windows, library, "made up")) == 2
    missing = dict(values)
    del missing[f"slew_fall_{count - 1}"]
    for name, changed, message in (
            ("a missing plain capacitor", missing, f"expected one number for slew_fall_{count - 1}"),
            ("a garbled delay", values | {"delay_rise_real": [math.nan]}, "expected one number for delay_rise_real"),
            ("two delays", values | {"delay_fall_0": [2e-11, 3e-11]}, "expected one number for delay_fall_0"),
            ("a transition of zero", values | {"slew_rise_real": [0.0]}, "driver transition 0 s"),
            ("a transition below the library's table", values | {"slew_rise_real": [5e-12]},
             "input transition 0.005 ns lies outside")):
        print(name)
        with pytest.raises(ObolError, match=message):
            pin_window.read_driver(CASE, cells, changed, windows, library, "made up")


# ngspice runs of the kit's cells

def test_library_window_equals_the_pin_deck(tmp_path):
    cells = {"inv_1": netlist.read_cell("inv_1")}
    groups = sensitize.timing_groups(cells["inv_1"])
    jobs = [pin_window.window_job(INV_1_A, cells, TT), characterise.pin_job(cells["inv_1"], groups, TT)[0]]
    print("run the window deck and the pin capacitance deck of inv_1")
    windows, pins = runner.run(jobs, tmp_path, 2)
    found = pin_window.read_windows(INV_1_A, cells, windows, TT.vdd, jobs[0].name)
    rise, fall = characterise.read_pins(cells["inv_1"], {"A": groups[0]}, pins, TT.vdd, jobs[1].name)
    print(f"rise {found['rise']} against {rise['A']:.6g} pF; fall {found['fall']} against {fall['A']:.6g} pF")
    window = pin_window.library_window()
    assert found["rise"][window] == pytest.approx(rise["A"], rel=0.002)
    assert found["fall"][window] == pytest.approx(fall["A"], rel=0.002)

    # keep the windows apart by more than the tolerance, so a wrong span or ramp fails
    assert abs(found["fall"]["ramp of 1.5 ns"] / found["fall"][window] - 1) > 0.05
    assert abs(found["rise"]["first half of 0.04 ns"] / found["rise"][window] - 1) > 0.05


def test_inverting_driver_into_inv_1(tmp_path):
    print("nor3_2 B into inv_1 A at 2 fF and into plain capacitors")
    figures = pin_window.measure(TT, LEVELS, tmp_path, 2, pin_window.read_library(LIBRARY), [CASE], slow=False)
    print("\n".join(pin_window.report(figures)))

    # a rising driver input drives a falling pin, and inv_1's delay grows with its input transition
    assert [figure.edge for figure in figures] == ["fall", "rise"]
    for found in figures:
        plain = sorted(found.delays)
        assert plain[0] < found.equivalent < plain[-1]
        assert found.windows["first half of 0.04 ns"] < found.windows["settled of 0.04 ns"]
        assert found.receiver.slope > 0.0
