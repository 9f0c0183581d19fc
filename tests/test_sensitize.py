"""Sensitising state tests"""

from pathlib import Path

from obol_noise import kit, netlist, sensitize
from obol_noise.stages import find_stages, leaves

CASES = Path(__file__).parent / "cases"

NEGATIVE = "negative_unate"
POSITIVE = "positive_unate"
BOTH = ("rise", "fall")

# every timing group of the plan: pin, output, sense, when, rule edges
GROUPS = {
    "a2111oi_1": [
        ("A1", "Y", NEGATIVE, "A2&!B1&!C1&!D1", BOTH),
        ("A2", "Y", NEGATIVE, "A1&!B1&!C1&!D1", BOTH),
        ("B1", "Y", NEGATIVE, "!A1&!A2&!C1&!D1", BOTH),
        ("B1", "Y", NEGATIVE, "!A1&A2&!C1&!D1", ()),
        ("B1", "Y", NEGATIVE, "A1&!A2&!C1&!D1", ()),
        ("C1", "Y", NEGATIVE, "!A1&!A2&!B1&!D1", BOTH),
        ("C1", "Y", NEGATIVE, "!A1&A2&!B1&!D1", ()),
        ("C1", "Y", NEGATIVE, "A1&!A2&!B1&!D1", ()),
        ("D1", "Y", NEGATIVE, "!A1&!A2&!B1&!C1", BOTH),
        ("D1", "Y", NEGATIVE, "!A1&A2&!B1&!C1", ()),
        ("D1", "Y", NEGATIVE, "A1&!A2&!B1&!C1", ()),
    ],
    "mux2i_1": [
        ("A0", "Y", NEGATIVE, "!A1&!S", ("rise",)),
        ("A0", "Y", NEGATIVE, "A1&!S", ("fall",)),
        ("A1", "Y", NEGATIVE, "!A0&S", ("rise",)),
        ("A1", "Y", NEGATIVE, "A0&S", ("fall",)),
        ("S", "Y", NEGATIVE, "!A0&A1", BOTH),
        ("S", "Y", POSITIVE, "A0&!A1", BOTH),
    ],
    "nor3_2": [
        ("A", "Y", NEGATIVE, "!B&!C", BOTH),
        ("B", "Y", NEGATIVE, "!A&!C", BOTH),
        ("C", "Y", NEGATIVE, "!A&!B", BOTH),
    ],
    "o21ai_4": [
        ("A1", "Y", NEGATIVE, "!A2&B1", BOTH),
        ("A2", "Y", NEGATIVE, "!A1&B1", BOTH),
        ("B1", "Y", NEGATIVE, "!A1&A2", ()),
        ("B1", "Y", NEGATIVE, "A1&!A2", ()),
        ("B1", "Y", NEGATIVE, "A1&A2", BOTH),
    ],
    "xor2_1": [
        ("A", "X", POSITIVE, "!B", BOTH),
        ("A", "X", NEGATIVE, "B", BOTH),
        ("B", "X", POSITIVE, "!A", BOTH),
        ("B", "X", NEGATIVE, "A", BOTH),
    ],
    "nand4_1": [
        ("A", "Y", NEGATIVE, "B&C&D", BOTH),
        ("B", "Y", NEGATIVE, "A&C&D", BOTH),
        ("C", "Y", NEGATIVE, "A&B&D", BOTH),
        ("D", "Y", NEGATIVE, "A&B&C", BOTH),
    ],
    "inv_1": [
        ("A", "Y", NEGATIVE, "", BOTH),
    ],
    "nand2_1": [
        ("A", "Y", NEGATIVE, "B", BOTH),
        ("B", "Y", NEGATIVE, "A", BOTH),
    ],
}


def _rows(name):
    groups = sensitize.timing_groups(netlist.read_cell(name))
    return [(group.pin, group.output, group.sense, group.when, group.rule) for group in groups]


def test_timing_groups_of_kit_cells():
    for name in kit.ALL_CELLS:
        rows = _rows(name)
        print(name, len(rows), "groups")
        for row in rows:
            print("  ", row)
        assert rows == GROUPS[name]


def test_rule_groups_count_of_the_plan():
    counts = {name: len(sensitize.rule_groups(netlist.read_cell(name))) for name in kit.ALL_CELLS}
    print("groups with rule edges", counts)
    six = ("a2111oi_1", "mux2i_1", "nor3_2", "o21ai_4", "xor2_1", "nand4_1")
    assert sum(counts[name] for name in six) == 25


def test_side_lists_every_other_input_in_port_order():
    cell = netlist.read_cell("mux2i_1")
    print("sides of mux2i_1")
    for group in sensitize.timing_groups(cell):
        assert [pin for pin, _ in group.side] == [pin for pin in cell.inputs if pin != group.pin]
        assert group.cell == "mux2i_1"


def test_no_group_holds_a_series_side_input_controlling():
    # The series-input fault itself is caught by tests/test_rule_states.py.
    print("nand4_1 pin A with D low: no group, since A cannot move Y")
    groups = sensitize.timing_groups(netlist.read_cell("nand4_1"))
    assert all(group.side_dict()["D"] == 1 for group in groups if group.pin == "A")


def test_xor_pin_reaches_output_through_both_stages():
    print("xor2_1 pin A: with B high only the second stage moves, with B low the NOR moves first")
    cell = netlist.read_cell("xor2_1")
    low = sensitize._values(cell, (("B", 1),), "A", 0)
    high = sensitize._values(cell, (("B", 1),), "A", 1)
    assert low["a_35_297#"] == high["a_35_297#"] == 0
    low = sensitize._values(cell, (("B", 0),), "A", 0)
    high = sensitize._values(cell, (("B", 0),), "A", 1)
    assert (low["a_35_297#"], high["a_35_297#"]) == (1, 0)
    rows = _rows("xor2_1")
    assert rows[0][4] == BOTH and rows[1][4] == BOTH


def test_buffer_is_positive_through_two_stages():
    cell = netlist.read_cell("case_buffer", CASES / "buffer.spice")
    groups = sensitize.timing_groups(cell)
    print("buffer groups", groups)
    assert [(group.pin, group.sense, group.when, group.rule) for group in groups] == [("A", POSITIVE, "", BOTH)]


def test_arcs_table_text():
    text = sensitize.arcs_table(netlist.read_cell("mux2i_1"))
    print(text)
    lines = text.splitlines()
    assert lines[0] == "sky130_fd_sc_hd__mux2i_1"
    assert lines[1] == "function Y = !((A0&!S) | (A1&S))"
    assert lines[3].split() == ["pin", "output", "sense", "when", "rule"]
    assert lines[4].split() == ["A0", "Y", NEGATIVE, "!A1&!S", "rise"]
    assert lines[9].split() == ["S", "Y", POSITIVE, "A0&!A1", "rise", "fall"]
    assert len(lines) == 10


def test_arcs_table_marks_groups_without_rule_edges():
    text = sensitize.arcs_table(netlist.read_cell("o21ai_4"))
    print(text)
    rows = [line.split() for line in text.splitlines()[4:]]
    assert rows[2] == ["B1", "Y", NEGATIVE, "!A1&A2", "-"]
    assert rows[4] == ["B1", "Y", NEGATIVE, "A1&A2", "rise", "fall"]
    inverter = sensitize.arcs_table(netlist.read_cell("inv_1")).splitlines()
    assert inverter[4].split() == ["A", "Y", NEGATIVE, "-", "rise", "fall"]


def test_stack_rule_one_side_device_each_way():
    (stage,) = find_stages(netlist.read_cell("nand4_1"))
    leaf_a = leaves(stage.pulldown)[0]
    held = {"A": 0, "B": 1, "C": 1, "D": 1}
    print("nand4_1 pull-down, A moving, series devices on")
    assert sensitize._leaf_holds(stage.pulldown, leaf_a, {"A"}, held)
    print("the same with D off, one series device off")
    assert not sensitize._leaf_holds(stage.pulldown, leaf_a, {"A"}, dict(held, D=0))

    (stage,) = find_stages(netlist.read_cell("nor3_2"))
    leaf_a = next(leaf for leaf in leaves(stage.pulldown) if leaf.gate == "A")
    held = {"A": 0, "B": 0, "C": 0}
    print("nor3_2 pull-down, A moving, parallel devices off")
    assert sensitize._leaf_holds(stage.pulldown, leaf_a, {"A"}, held)
    print("the same with B on, one parallel device on")
    assert not sensitize._leaf_holds(stage.pulldown, leaf_a, {"A"}, dict(held, B=1))
    print("B moving is left unconstrained")
    assert sensitize._leaf_holds(stage.pulldown, leaf_a, {"A", "B"}, dict(held, B=1))
