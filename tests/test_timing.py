"""Timing characterisation"""

import math
from pathlib import Path

import pytest

from obol_noise import kit, runner
from obol_noise.timing import characterise
from obol_noise.errors import ObolError
from obol_noise.model import Cell, TimingGroup
from obol_noise.runner import Job
from obol_noise.timing.characterise import MidpointError, Search, Thresholds

CASES = Path(__file__).parent / "cases"
TT = kit.CORNERS["tt_025C_1v80"]
THRESHOLDS = Thresholds(input_level=0.5, output_level=0.5, slew_lower=0.2, slew_upper=0.8,
                        slew_derate=1.0, max_transition=1.5)

# port lists of the kit's subcircuit lines
INV_1 = Cell("sky130_fd_sc_hd__inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), ())
INV_1_A = TimingGroup("inv_1", "A", "Y", "negative_unate", ())
NAND2_1 = Cell("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), ())
NOR3_2 = Cell("sky130_fd_sc_hd__nor3_2", ("A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B", "C"), ("Y",), ())
NAND2_1_A = TimingGroup("nand2_1", "A", "Y", "negative_unate", (("B", 1),))
NAND2_1_B = TimingGroup("nand2_1", "B", "Y", "negative_unate", (("A", 1),))

# a table whose corners all differ
X_AXIS = [1.0, 2.0, 4.0]
Y_AXIS = [10.0, 20.0, 50.0]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 7.0, 8.0],
         [5.0, 6.0, 13.0]]


def test_bilinear_off_the_grid():
    print("bilinear inside the first cell, in the last interval and on the far edges")
    cases = [
        ((1.5, 15.0), 3.25),    # rows 1.5 and 5.0, halfway
        ((1.25, 12.0), 1.85),   # rows 1.2 and 3.8, a quarter of the way
        ((3.0, 35.0), 8.5),     # last interval of both axes, rows 7.5 and 9.5
        ((2.5, 50.0), 9.25),    # last load, a quarter into the last transition interval
        ((4.0, 50.0), 13.0),
        ((1.0, 10.0), 1.0),
    ]
    for (x, y), expected in cases:
        value = characterise.bilinear(X_AXIS, Y_AXIS, TABLE, x, y)
        print(f"  ({x}, {y}) -> {value}")
        assert value == pytest.approx(expected, rel=1e-12)


def test_bilinear_rejects_points_outside_and_garbled_axes():
    for x, y in [(0.99, 15.0), (4.01, 15.0), (1.5, 9.9), (1.5, 50.1)]:
        print(f"point outside: ({x}, {y})")
        with pytest.raises(ObolError, match="outside the table"):
            characterise.bilinear(X_AXIS, Y_AXIS, TABLE, x, y)
    for axis in ([1.0, 1.0, 4.0], [1.0, 4.0, 2.0]):
        print(f"garbled axis {axis}")
        with pytest.raises(ObolError, match="not strictly increasing"):
            characterise.bilinear(axis, Y_AXIS, TABLE, 1.5, 15.0)
    print("axis of one point")
    with pytest.raises(ObolError, match="needs two"):
        characterise.bilinear([1.0], Y_AXIS, [TABLE[0]], 1.0, 15.0)
    for table in (TABLE[:2], [TABLE[0], TABLE[1][:2], TABLE[2]]):
        print(f"table of shape {[len(row) for row in table]}")
        with pytest.raises(ObolError, match="does not match axes"):
            characterise.bilinear(X_AXIS, Y_AXIS, table, 1.5, 15.0)


# refinement on a made-up grid of two points an axis
TRANSITIONS = [0.01, 0.04]
LOADS = [0.001, 0.004]


def flat_values(level: float, changes: dict | None = None) -> dict:
    """Every grid point and midpoint at one level, except the changed midpoints."""
    points = characterise.grid_points(TRANSITIONS, LOADS) + [point[1:] for point in characterise.midpoints(TRANSITIONS, LOADS)]
    values = {point: {name: level for name in characterise.TABLES} for point in points}
    for point, value in (changes or {}).items():
        values[point] = dict(values[point], cell_fall=value)
    return values


def shifted(level: float, share: float) -> float:
    """A value that misses the level by the given share of itself."""
    return level / (1 - share)


def test_refinement_relative_bound():
    transition_midpoint = (0.025, 0.001)
    for share, misses in ((0.0251, True), (0.0249, False)):
        print(f"transition midpoint off by {share:.2%} of itself")
        assessment = characterise.assess(TRANSITIONS, LOADS, flat_values(0.2, {transition_midpoint: shifted(0.2, share)}))
        print(f"  worst {assessment.worst.describe()}")
        assert assessment.worst.ratio == pytest.approx(share / characterise.BOUND_FRACTION, rel=1e-9)
        assert assessment.worst.table == "cell_fall"
        assert bool(assessment.misses) == misses
        assert assessment.add_transitions == ((0.025,) if misses else ())
        assert assessment.add_loads == ()


def test_refinement_floor():
    load_midpoint = (0.01, characterise.load_midpoint(0.001, 0.004))
    assert load_midpoint[1] == 0.0025
    for error, misses in ((0.00101, True), (0.00099, False)):
        for sign in (1, -1):
            print(f"load midpoint of a 10 ps value off by {sign * error * 1000:.2f} ps")
            assessment = characterise.assess(TRANSITIONS, LOADS, flat_values(0.01, {load_midpoint: 0.01 + sign * error}))
            assert assessment.worst.bound == characterise.BOUND_FLOOR
            assert bool(assessment.misses) == misses
            assert assessment.add_loads == ((0.0025,) if misses else ())
            assert assessment.add_transitions == ()


def test_refinement_centre_adds_both_axes():
    print("centre midpoint off by 3%")
    centre = (0.025, 0.0025)
    assessment = characterise.assess(TRANSITIONS, LOADS, flat_values(0.2, {centre: shifted(0.2, 0.03)}))
    assert assessment.worst.kind == "centre"
    assert assessment.add_transitions == (0.025,)
    assert assessment.add_loads == (0.0025,)


def test_refinement_takes_the_worst_when_the_axis_is_nearly_full():
    transitions = [0.01 * (index + 1) for index in range(characterise.AXIS_LIMIT - 1)]
    loads = [0.001, 0.004]
    last = characterise.transition_midpoint(transitions[-2], transitions[-1])
    points = characterise.grid_points(transitions, loads) + [point[1:] for point in characterise.midpoints(transitions, loads)]
    for first, second in ((0.04, 0.03), (0.03, 0.04)):
        print(f"two transition misses of {first:.0%} and {second:.0%} with room for one point")
        values = {point: {name: 0.2 for name in characterise.TABLES} for point in points}
        values[(0.015, 0.001)] = dict(values[(0.015, 0.001)], cell_rise=shifted(0.2, first))
        values[(last, 0.001)] = dict(values[(last, 0.001)], cell_rise=shifted(0.2, second))
        assessment = characterise.assess(transitions, loads, values)
        expected = 0.015 if first > second else last
        assert assessment.add_transitions == (expected,)
        assert assessment.worst.transition == expected
        assert len(assessment.misses) == 2


def test_refinement_adds_nothing_to_a_full_axis():
    print("miss along a full transition axis of 17 points")
    assert characterise.AXIS_LIMIT == 17
    transitions = [0.01 * (index + 1) for index in range(characterise.AXIS_LIMIT)]
    loads = [0.001, 0.004]
    points = characterise.grid_points(transitions, loads) + [point[1:] for point in characterise.midpoints(transitions, loads)]
    values = {point: {name: 0.2 for name in characterise.TABLES} for point in points}
    values[(0.015, 0.001)] = dict(values[(0.015, 0.001)], cell_rise=0.3)
    assessment = characterise.assess(transitions, loads, values)
    assert assessment.misses and assessment.add_transitions == ()


def grid_values(transitions, loads, changes: dict | None = None) -> dict:
    points = characterise.grid_points(transitions, loads) + [point[1:] for point in characterise.midpoints(transitions, loads)]
    values = {point: {name: 0.2 for name in characterise.TABLES} for point in points}
    for point, value in (changes or {}).items():
        values[point] = dict(values[point], cell_fall=value)
    return values


def test_refinement_stops_at_a_pass_or_when_no_axis_has_room():
    full = [0.01 * (index + 1) for index in range(characterise.AXIS_LIMIT)]
    short = full[:-1]
    centre = (0.015, 0.015)
    along_transitions = (0.015, 0.01)
    cases = [
        ("passing grid", short, short, {}, True),
        ("centre miss, room on both axes", short, short, {centre: 0.3}, False),
        ("centre miss, transitions full", full, short, {centre: 0.3}, False),
        ("centre miss, loads full", short, full, {centre: 0.3}, False),
        ("centre miss, both axes full", full, full, {centre: 0.3}, True),
        ("transition miss, transitions full", full, short, {along_transitions: 0.3}, True),
        ("transition miss, loads full", short, full, {along_transitions: 0.3}, False),
    ]
    for text, transitions, loads, changes, finished in cases:
        print(text)
        assessment = characterise.assess(transitions, loads, grid_values(transitions, loads, changes))
        assert characterise.refinement_finished(transitions, loads, assessment) == finished


def test_refinement_needs_every_point():
    values = flat_values(0.2)
    del values[(0.025, 0.0025)]
    print("midpoint without a simulated value")
    with pytest.raises(ObolError, match="no simulated value at 0.025 ns, 0.0025 pF"):
        characterise.assess(TRANSITIONS, LOADS, values)


def test_midpoints_plain_on_both_axes():
    points = characterise.midpoints([0.01, 0.04], [0.0005, 0.002])
    print(points)
    assert ("transition", 0.025, 0.0005) in points
    assert ("load", 0.01, 0.00125) in points
    assert ("centre", 0.025, 0.00125) in points
    assert len(points) == 2 + 2 + 1


def test_first_loads():
    loads = characterise.first_loads(0.1245)
    print(loads)
    assert loads[0] == characterise.SMALLEST_LOAD and loads[-1] == 0.1245 and len(loads) == 5
    ratios = [later / earlier for earlier, later in zip(loads, loads[1:])]
    assert max(ratios) == pytest.approx(min(ratios), rel=1e-5)
    print("maximum load next to the smallest load")
    with pytest.raises(ObolError, match="too close to the smallest load"):
        characterise.first_loads(0.0006)


def test_least_capacitance_over_groups_and_edges():
    def search(pin, edge, transition, load):
        return Search(pin, "Y", transition, edge, load, 1.5, 4)

    searches = [search("A", "rise", 0.01, 0.20), search("A", "fall", 1.5, 0.11),
                search("B", "rise", 0.01, 0.15), search("B", "fall", 1.5, 0.12)]
    for order in (searches, searches[::-1]):
        print(f"searches in order {[s.pin + ' ' + s.input_edge for s in order]}")
        least = characterise.least_capacitance(order)
        assert least["Y"].load == 0.11 and least["Y"].pin == "A" and least["Y"].input_edge == "fall"

    print("least moved to the other group and edge")
    swapped = [search("A", "rise", 0.01, 0.20), search("A", "fall", 1.5, 0.12),
               search("B", "rise", 0.01, 0.11), search("B", "fall", 1.5, 0.15)]
    for order in (swapped, swapped[::-1]):
        least = characterise.least_capacitance(order)
        assert least["Y"].load == 0.11 and least["Y"].pin == "B" and least["Y"].input_edge == "rise"


def test_thresholds_reject_garbled_values():
    garbled = [dict(slew_lower=0.8, slew_upper=0.2), dict(input_level=1.5), dict(output_level=0.0),
               dict(slew_derate=0.0), dict(max_transition=-1.5)]
    for change in garbled:
        print(f"thresholds with {change}")
        fields = dict(input_level=0.5, output_level=0.5, slew_lower=0.2, slew_upper=0.8,
                      slew_derate=1.0, max_transition=1.5) | change
        with pytest.raises(ObolError):
            Thresholds(**fields)


def test_cell_and_groups_are_checked():
    cases = [
        ([NAND2_1_A], "input B has no timing group"),
        ([NAND2_1_A, TimingGroup("nand2_1", "B", "Y", "negative_unate", (("C", 1),))], "side state names"),
        ([NAND2_1_A, TimingGroup("nand2_1", "B", "Y", "non_unate", (("A", 1),))], "sense non_unate"),
        ([NAND2_1_A, TimingGroup("nand2_1", "B", "Y", "negative_unate", (("A", 2),))], "not 0 or 1"),
        ([NAND2_1_A, TimingGroup("nokit", "B", "Y", "negative_unate", (("A", 1),))], "belongs to cell nokit"),
        ([NAND2_1_A, TimingGroup("nand2_1", "B", "Z", "negative_unate", (("A", 1),))], "Z is not an output"),
        ([], "no timing groups"),
    ]
    for groups, message in cases:
        print(f"expect: {message}")
        with pytest.raises(ObolError, match=message):
            characterise.characterise_cell(NAND2_1, groups, TT, THRESHOLDS, Path("/nonexistent"), 1, print)
    print("cell with a port that is neither supply nor signal")
    odd = Cell("sky130_fd_sc_hd__inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "KAPWR", "Y"), ("A",), ("Y",), ())
    with pytest.raises(ObolError, match="port KAPWR"):
        characterise.characterise_cell(odd, [INV_1_A], TT, THRESHOLDS, Path("/nonexistent"), 1, print)


def test_settling_bound():
    limit = characterise.SETTLE_FRACTION * 1.8
    print(f"output {limit * 0.99 * 1e3:.3f} mV and {limit * 1.01 * 1e3:.3f} mV from the rail")
    characterise.check_settled(1.8 - limit * 0.99, 1.8, 1.8, "inside")
    characterise.check_settled(limit * 0.99, 0.0, 1.8, "inside")
    with pytest.raises(ObolError, match="window is too short"):
        characterise.check_settled(1.8 - limit * 1.01, 1.8, 1.8, "outside")
    with pytest.raises(ObolError, match="window is too short"):
        characterise.check_settled(limit * 1.01, 0.0, 1.8, "outside")


def point_values(count: int, **changes) -> dict[str, list[float]]:
    values = {"delay_in_rise": [10e-12] * count, "slew_in_rise": [20e-12] * count,
              "delay_in_fall": [30e-12] * count, "slew_in_fall": [40e-12] * count,
              "settle_first": [1.8] * count, "settle_rise_end": [0.0] * count,
              "settle_second": [0.0] * count, "settle_end": [1.8] * count}
    return values | changes


def test_read_points_maps_input_edges_by_sense():
    points = [(0.01, 0.0005)]
    print("negative unate: a rising input gives cell_fall")
    found = characterise.read_points(NAND2_1_A, points, point_values(1), TT, THRESHOLDS, "made up")[points[0]]
    assert found == pytest.approx({"cell_fall": 0.010, "fall_transition": 0.020, "cell_rise": 0.030, "rise_transition": 0.040})

    print("positive unate: a rising input gives cell_rise")
    positive = TimingGroup("nand2_1", "A", "Y", "positive_unate", (("B", 1),))
    values = point_values(1, settle_first=[0.0], settle_rise_end=[1.8], settle_second=[1.8], settle_end=[0.0])
    found = characterise.read_points(positive, points, values, TT, THRESHOLDS, "made up")[points[0]]
    assert found == pytest.approx({"cell_rise": 0.010, "rise_transition": 0.020, "cell_fall": 0.030, "fall_transition": 0.040})

    print("slew derate of 0.5")
    derated = Thresholds(0.5, 0.5, 0.2, 0.8, 0.5, 1.5)
    found = characterise.read_points(NAND2_1_A, points, point_values(1), TT, derated, "made up")[points[0]]
    assert found["fall_transition"] == pytest.approx(0.010)


def test_read_points_rejects_missing_and_unsettled_values():
    points = [(0.01, 0.0005), (0.04, 0.0005)]
    print("one value short")
    with pytest.raises(ObolError, match="expected 2 values of slew_in_fall, found 1"):
        characterise.read_points(NAND2_1_A, points, point_values(2, slew_in_fall=[1e-11]), TT, THRESHOLDS, "made up")
    print("output not at its rail before the falling input")
    with pytest.raises(ObolError, match="before the falling input"):
        characterise.read_points(NAND2_1_A, points, point_values(2, settle_second=[0.0, 0.01]), TT, THRESHOLDS, "made up")
    print("output not settled after the rising input")
    with pytest.raises(ObolError, match="after the rising input"):
        characterise.read_points(NAND2_1_A, points, point_values(2, settle_rise_end=[0.01, 0.0]), TT, THRESHOLDS, "made up")
    print("negative transition")
    with pytest.raises(ObolError, match="is not positive"):
        characterise.read_points(NAND2_1_A, points, point_values(2, slew_in_rise=[1e-11, -1e-11]), TT, THRESHOLDS, "made up")


def test_read_searches_rejects_unfinished_search():
    plan = [(0.01, "rise")]
    good = {"found_0": [1.0], "iterations_0": [3.0], "done_search_0": [2e-8] * 3, "load_0": [1e-13], "slew_0": [1.5e-9]}
    found = characterise.read_searches(INV_1_A, plan, good, THRESHOLDS, "made up")
    assert found[0].load == pytest.approx(0.1) and found[0].reached == pytest.approx(1.5)
    for change, message in (({"found_0": [0.0]}, "no load gives"), ({"done_search_0": [2e-8] * 2}, "3 steps but 2"),
                            ({"load_0": [-1e-13]}, "search ended at a load"), ({"slew_0": []}, "expected one value")):
        print(f"search with {change}")
        with pytest.raises(ObolError, match=message):
            characterise.read_searches(INV_1_A, plan, good | change, THRESHOLDS, "made up")


def pin_values(**changes) -> dict[str, list[float]]:
    """Pin deck values of inv_1 A: 1.62 fC over the first half of either edge, the output at its rails."""
    values = {"charge_rise_a": [-1.62e-15], "charge_fall_a": [1.62e-15],
              "settle_rise_start_y": [1.8], "settle_rise_end_y": [0.0],
              "settle_fall_start_y": [0.0], "settle_fall_end_y": [1.8]}
    return values | changes


def test_read_pins_converts_the_first_half_charge():
    print("1.62 fC rising and 1.8 fC falling over the first 0.9 V of each edge")
    assert characterise.PIN_WINDOW == 0.5
    rise, fall = characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(charge_fall_a=[1.8e-15]), 1.8, "made up")
    assert rise["A"] == pytest.approx(0.0018) and fall["A"] == pytest.approx(0.002)


def test_read_pins_rejects_wrong_sign():
    print("falling edge that gives charge back")
    with pytest.raises(ObolError, match="falling edge drew a charge giving -0.002 pF"):
        characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(charge_fall_a=[-1.8e-15]), 1.8, "made up")
    print("rising edge that gives charge back")
    with pytest.raises(ObolError, match="rising edge drew a charge giving -0.0018 pF"):
        characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(charge_rise_a=[1.62e-15]), 1.8, "made up")


def test_read_pins_rejects_missing_and_garbled_values():
    for name in ("charge_rise_a", "charge_fall_a", "settle_fall_start_y", "settle_rise_end_y"):
        print(f"no {name}")
        values = pin_values()
        del values[name]
        with pytest.raises(ObolError, match=f"expected 1 values of {name}"):
            characterise.read_pins(INV_1, {"A": INV_1_A}, values, 1.8, "made up")
    print("two values of one charge")
    with pytest.raises(ObolError, match="expected 1 values of charge_rise_a, found 2"):
        characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(charge_rise_a=[-1.62e-15] * 2), 1.8, "made up")
    for garbled in (math.nan, math.inf):
        print(f"a charge of {garbled}")
        with pytest.raises(ObolError, match="not a positive capacitance"):
            characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(charge_fall_a=[garbled]), 1.8, "made up")


def test_read_pins_checks_each_edge_from_its_own_start():
    # 3.6 mV is the settling limit at 1.8 V.
    print("output 3.5 mV from its rail before the falling edge")
    characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(settle_fall_start_y=[0.0035]), 1.8, "made up")
    for name, level, message in (("settle_fall_start_y", 0.0037, "before the falling edge"),
                                 ("settle_rise_start_y", 1.7963, "before the rising edge"),
                                 ("settle_rise_end_y", 0.0037, "after the rising edge"),
                                 ("settle_fall_end_y", 1.7963, "after the falling edge")):
        print(f"{name} at {level} V")
        with pytest.raises(ObolError, match=message):
            characterise.read_pins(INV_1, {"A": INV_1_A}, pin_values(**{name: [level]}), 1.8, "made up")


def test_pin_deck_runs_each_edge_from_dc():
    job, first = characterise.pin_job(NAND2_1, [NAND2_1_A, NAND2_1_B], TT)
    print(f"checks {sorted(job.checks)}")
    stop = job.checks["done_rise_0"]
    assert job.checks == {f"done_{edge}_{index}": stop for edge in ("rise", "fall") for index in range(2)}
    assert sum(line.startswith("  tran ") for line in job.deck.splitlines()) == 2 and first == {"A": NAND2_1_A, "B": NAND2_1_B}

    # integrate from the ramp's start to its 50% crossing
    ramp = characterise.PIN_TRANSITION * 1e-9 / characterise.RAMP_SHARE
    window = f"from={characterise.START:.6g} to={characterise.START + ramp / 2:.6g}"
    for edge in ("rise", "fall"):
        assert f"meas tran charge_{edge}_a integ i(vin_a) {window}" in job.deck
    assert "alter @vin_a[pulse] = [ $&low_a $&high_a" in job.deck
    assert "alter @vin_a[pulse] = [ $&high_a $&low_a" in job.deck


# ngspice runs of the kit's inv_1

def hand_job(name: str, transition: float, load: float, step: float, stop: float, case: str = "inv_1_edges.sp") -> Job:
    """The plain inv_1 deck: one cell for each input edge, each from its operating point."""
    start = 20e-12
    fields = {"models": kit.model_library(), "cells": kit.cell_netlist(), "start": f"{start:.6g}",
              "middle": f"{start + transition * 1e-9 / 1.2:.6g}", "end": f"{start + transition * 1e-9 / 0.6:.6g}",
              "load": f"{load * 1e-12:.6g}",
              "step": f"{step:.6g}", "stop": f"{stop:.6g}"}
    deck = (CASES / case).read_text()
    for field, value in fields.items():
        deck = deck.replace("{{" + field + "}}", str(value))
    return Job(name, deck, (kit.model_library(), kit.cell_netlist()), {"done_0": float(fields["stop"])})


def test_max_capacitance_against_a_second_simulation(tmp_path):
    print("search inv_1's maximum load")
    searches = characterise.search_loads(INV_1, [INV_1_A], TT, THRESHOLDS, tmp_path, 2)
    least = characterise.least_capacitance(searches)["Y"]
    print(f"least {least}")
    assert least.load == min(search.load for search in searches)

    print("run the plain deck at that load")
    job = hand_job("inv_1 at max load", least.transition, least.load, 2e-12, 20e-9)
    values = runner.run([job], tmp_path, 1)[0]
    output = "rise" if least.input_edge == "fall" else "fall"
    slew = values[f"{output}_slew"][0] * 1e9
    print(f"output {output} transition {slew:.4f} ns at {least.load:.6g} pF")
    assert slew == pytest.approx(THRESHOLDS.max_transition, rel=0.02)


def test_inv_1_group_against_the_plain_deck(tmp_path):
    points = [(0.01, 0.0005), (1.5, 0.06)]
    max_capacitance = 0.14
    jobs = [
        characterise.arc_job(INV_1, INV_1_A, TT, THRESHOLDS, points, max_capacitance),
        characterise.pin_job(INV_1, [INV_1_A], TT)[0],
        hand_job("inv_1 plain fast", 0.01, 0.0005, 0.05e-12, 0.6e-9),
        hand_job("inv_1 plain slow", 1.5, 0.06, 1e-12, 8e-9),
        hand_job("inv_1 plain pin", characterise.PIN_TRANSITION, characterise.PIN_LOAD, 1e-12, 4e-9),
    ]
    print("run the group's deck, the pin deck and three plain decks")
    arc, pins, *plain = runner.run(jobs, tmp_path, 2)
    found = characterise.read_points(INV_1_A, points, arc, TT, THRESHOLDS, jobs[0].name)

    # compare each table with the plain deck's own edge
    for point, values in zip(points, plain[:2]):
        expected = {"cell_fall": values["fall_delay"][0], "fall_transition": values["fall_slew"][0],
                    "cell_rise": values["rise_delay"][0], "rise_transition": values["rise_slew"][0]}
        for name, seconds in expected.items():
            print(f"  {point} {name}: {found[point][name] * 1e3:.4f} ps, plain {seconds * 1e12:.4f} ps")
            assert found[point][name] == pytest.approx(seconds * 1e9, rel=0.01)

        # keep rise and fall apart by more than the bound, so a swap fails
        assert abs(found[point]["cell_rise"] / found[point]["cell_fall"] - 1) > 0.05

    # integrate the plain deck's current over the first half of each ramp, 0.9 V
    print("pin capacitance against the plain deck's charge")
    rise, fall = characterise.read_pins(INV_1, {"A": INV_1_A}, pins, TT.vdd, jobs[1].name)
    plain_rise = -plain[2]["rise_half_charge"][0] / 0.9 * 1e12
    plain_fall = plain[2]["fall_half_charge"][0] / 0.9 * 1e12
    print(f"  rise {rise['A']:.6f} pF, plain {plain_rise:.6f} pF; fall {fall['A']:.6f} pF, plain {plain_fall:.6f} pF")
    assert rise["A"] == pytest.approx(plain_rise, rel=0.01)
    assert fall["A"] == pytest.approx(plain_fall, rel=0.01)

    # keep rise and fall apart by more than the tolerance, so a swapped edge fails
    assert abs(rise["A"] / fall["A"] - 1) > 0.05


def test_stacked_edge_starts_from_its_operating_point(tmp_path):
    # Each edge must start from rest, as a plain deck with one cell for each edge does,
    # because the PMOS stack's inner nodes of nor3_2 keep a recent edge's level.
    group = TimingGroup("nor3_2", "A", "Y", "negative_unate", (("B", 0), ("C", 0)), ("rise", "fall"))
    point = (0.1225, 0.001673)
    jobs = [characterise.arc_job(NOR3_2, group, TT, THRESHOLDS, [point], 0.09),
            hand_job("nor3_2 plain", point[0], point[1], 0.2e-12, 1.5e-9, "nor3_2_a_edges.sp")]
    print("run nor3_2 A at one point and the plain deck with one cell for each edge")
    arc, plain = runner.run(jobs, tmp_path, 2)
    found = characterise.read_points(group, [point], arc, TT, THRESHOLDS, jobs[0].name)[point]
    print(f"cell_rise {found['cell_rise'] * 1e3:.2f} ps against {plain['rise_delay'][0] * 1e12:.2f} ps")
    assert found["cell_rise"] == pytest.approx(plain["rise_delay"][0] * 1e9, rel=0.01)
    assert found["cell_fall"] == pytest.approx(plain["fall_delay"][0] * 1e9, rel=0.01)


def test_every_side_state_of_o21ai_4_b1_is_timed(tmp_path):
    # Second review, case 1: the stack rule keeps only A1&A2 for B1, where Y falls
    # through two A devices in parallel; in A1&!A2 it falls through one and is slower.
    from obol_noise import netlist, sensitize

    cell = netlist.read_cell("o21ai_4")
    groups = {group.when: group for group in sensitize.timing_groups(cell) if group.pin == "B1"}
    assert set(groups) == {"!A1&A2", "A1&!A2", "A1&A2"}
    point = (0.04, 0.01)
    jobs = [characterise.arc_job(cell, groups[when], TT, THRESHOLDS, [point], 0.2) for when in ("A1&A2", "A1&!A2")]
    print("run o21ai_4 B1 in the rule's state A1&A2 and in A1&!A2")
    results = runner.run(jobs, tmp_path, 2)
    rule, single = (characterise.read_points(groups[when], [point], values, TT, THRESHOLDS, job.name)[point]["cell_fall"]
                    for when, job, values in zip(("A1&A2", "A1&!A2"), jobs, results))
    print(f"cell_fall {rule * 1e3:.1f} ps in A1&A2, {single * 1e3:.1f} ps in A1&!A2")
    assert single > 1.2 * rule


# longer windows for unsettled points

def test_window_extension_lengthens_only_the_settling():
    base = characterise.point_window(0.04, 0.001, 0.1, THRESHOLDS)
    longer = characterise.point_window(0.04, 0.001, 0.1, THRESHOLDS, 4)
    print(f"stop {base.stop:.4g} s, four times the settling {longer.stop:.4g} s")
    settle = base.stop - characterise.START - base.ramp
    assert longer.stop == pytest.approx(characterise.START + base.ramp + 4 * settle, rel=1e-5)
    assert (longer.ramp, longer.step) == (base.ramp, base.step)
    with pytest.raises(ObolError, match="less than 1"):
        characterise.point_window(0.04, 0.001, 0.1, THRESHOLDS, 0)


def test_read_points_collects_unsettled_points():
    points = [(0.01, 0.0005), (0.04, 0.0005)]
    unsettled = []
    print("second point 13 mV short of the rail after the falling input")
    found = characterise.read_points(NAND2_1_A, points, point_values(2, settle_end=[1.8, 1.787]), TT, THRESHOLDS,
                               "made up", unsettled)
    assert list(found) == [points[0]]
    assert [point for point, _ in unsettled] == [points[1]] and "after the falling input" in unsettled[0][1]


def _grid(group=NAND2_1_A):
    return characterise._Grid(NAND2_1, group, 0.1, [0.01, 0.04], [0.0005, 0.002], fixed=True)


def _fake_runs(monkeypatch, short_rounds: int):
    """Each run's last point stays 13 mV short of its rail for the first `short_rounds` runs."""
    calls = []

    def run_with_usage(jobs, build, workers, log):
        results = []
        for job in jobs:
            count = int(job.name.split(" points")[0].split()[-1])
            short = len(calls) < short_rounds
            settle = [1.8] * (count - 1) + [1.787 if short else 1.8]
            results.append((point_values(count, settle_end=settle), runner.Usage(2 * count, 0.5, False)))
        calls.append([job.name for job in jobs])
        return results

    monkeypatch.setattr(characterise, "run_with_usage", run_with_usage)
    return calls


@pytest.mark.parametrize("short_rounds", [1, 2])
def test_unsettled_points_run_again_with_longer_windows(monkeypatch, short_rounds):
    calls = _fake_runs(monkeypatch, short_rounds)
    grid = _grid()
    points = [(0.01, 0.0005), (0.04, 0.002)]
    print(f"last point unsettled in the first {short_rounds} runs")
    characterise._run_points([(grid, points)], TT, THRESHOLDS, "round 1", Path("unused"), 1, print)
    assert len(calls) == short_rounds + 1
    assert f"window x{characterise.SETTLE_EXTENSION ** short_rounds}" in calls[-1][0]
    assert set(grid.values) == set(points)
    assert grid.transients == 4 + 2 * short_rounds and grid.cpu == pytest.approx(0.5 * (short_rounds + 1))


def test_point_unsettled_after_every_retry_fails(monkeypatch):
    calls = _fake_runs(monkeypatch, characterise.SETTLE_RETRIES + 1)
    print(f"last point unsettled in all {characterise.SETTLE_RETRIES + 1} runs")
    with pytest.raises(ObolError, match=f"after {characterise.SETTLE_RETRIES} longer windows"):
        characterise._run_points([(_grid(), [(0.01, 0.0005), (0.04, 0.002)])], TT, THRESHOLDS, "round 1",
                           Path("unused"), 1, print)
    assert len(calls) == characterise.SETTLE_RETRIES + 1


def test_given_grids_must_cover_every_group():
    grids = {characterise.group_key(NAND2_1_A): ([0.01, 0.04], [0.0005, 0.002])}
    print("characterising nand2_1 with a grid for pin A only")
    with pytest.raises(ObolError, match="no given grid for nand2_1 B"):
        characterise.characterise_cells([(NAND2_1, [NAND2_1_A, NAND2_1_B])], TT, THRESHOLDS, Path("unused"), 1, print,
                                  grids=grids)


def _deck_numbers(deck: str, name: str) -> list[float]:
    line = next(line for line in deck.splitlines() if line.startswith(f"compose {name} values"))
    return [float(value) for value in line.split()[3:-1]]


def _fake_cell_runs(monkeypatch):
    """Search, pin and grid jobs of nand2_1, with a delay that bends so that midpoints miss."""
    calls = []

    def run_with_usage(jobs, build, workers, log):
        results = []
        for job in jobs:
            if "max load" in job.name:
                values = {}
                for index in range(4):
                    values |= {f"found_{index}": [1.0], f"iterations_{index}": [1.0],
                               f"done_search_{index}": [job.checks[f"done_search_{index}"]],
                               f"load_{index}": [0.1e-12], f"slew_{index}": [1.5e-9]}
            elif "pin capacitance" in job.name:
                values = {f"charge_{edge}_{pin}": [sign * 1.8e-15] * 2 for edge, sign in (("rise", -1), ("fall", 1))
                          for pin in ("a", "b")}
                values |= {f"settle_{when}_y": [level] * 2 for when, level in
                           (("rise_start", 1.8), ("rise_end", 0.0), ("fall_start", 0.0), ("fall_end", 1.8))}
            else:
                transitions = [ramp * 0.6e9 for ramp in _deck_numbers(job.deck, "ramps")]
                loads = [load * 1e12 for load in _deck_numbers(job.deck, "loads")]
                values = point_values(len(loads))
                values["delay_in_rise"] = [(0.01 + transition ** 2 + 3 * load) * 1e-9
                                           for transition, load in zip(transitions, loads)]
                values |= {name: [job.checks[name]] for name in job.checks}
            results.append((values, runner.Usage(1, 0.25, False)))
        calls.append(len(jobs))
        return results

    monkeypatch.setattr(characterise, "run_with_usage", run_with_usage)
    return calls


def test_given_grid_runs_one_round_and_keeps_its_misses(monkeypatch):
    calls = _fake_cell_runs(monkeypatch)
    grids = {characterise.group_key(group): ([0.01, 0.5, 1.5], [0.0005, 0.01, 0.1]) for group in (NAND2_1_A, NAND2_1_B)}
    print("characterising nand2_1 on a given 3 by 3 grid whose delay bends")
    result = characterise.characterise_cells([(NAND2_1, [NAND2_1_A, NAND2_1_B])], TT, THRESHOLDS, Path("unused"), 1,
                                       print, grids=grids)[0]
    assert len(calls) == 2
    for group_timing in result.groups:
        assert (group_timing.transitions, group_timing.loads) == grids[characterise.group_key(group_timing.group)]
        assert group_timing.misses and group_timing.misses[0].table == "cell_fall"
        assert group_timing.transients == 2 and group_timing.cpu == pytest.approx(0.5)
        assert (group_timing.jobs, group_timing.cached) == (2, 0)
    assert (result.pin_transients, result.pin_cpu) == (1, 0.25)

    print("the same cell refined from the first grid adds points")
    calls.clear()
    refined = characterise.characterise_cells([(NAND2_1, [NAND2_1_A, NAND2_1_B])], TT, THRESHOLDS, Path("unused"), 1,
                                        print)[0]
    assert len(calls) > 2 and len(refined.groups[0].transitions) > len(characterise.FIRST_TRANSITIONS)
