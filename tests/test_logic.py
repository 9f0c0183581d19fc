"""Switch-level logic tests"""

from pathlib import Path

import pytest

from obol_noise import kit, logic, netlist
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"

# functions of the plan, written with the netlist's pin names
FUNCTIONS = {
    "a2111oi_1": ("Y", "!((A1&A2)|B1|C1|D1)"),
    "mux2i_1": ("Y", "!((!S&A0)|(S&A1))"),
    "nor3_2": ("Y", "!(A|B|C)"),
    "o21ai_4": ("Y", "!((A1|A2)&B1)"),
    "xor2_1": ("X", "A^B"),
    "nand4_1": ("Y", "!(A&B&C&D)"),
    "inv_1": ("Y", "!A"),
    "nand2_1": ("Y", "!(A&B)"),
}

UNATENESS = {
    "a2111oi_1": {"A1": "negative_unate", "A2": "negative_unate", "B1": "negative_unate",
                  "C1": "negative_unate", "D1": "negative_unate"},
    "mux2i_1": {"A0": "negative_unate", "A1": "negative_unate", "S": "non_unate"},
    "nor3_2": {"A": "negative_unate", "B": "negative_unate", "C": "negative_unate"},
    "o21ai_4": {"A1": "negative_unate", "A2": "negative_unate", "B1": "negative_unate"},
    "xor2_1": {"A": "non_unate", "B": "non_unate"},
    "nand4_1": {"A": "negative_unate", "B": "negative_unate", "C": "negative_unate", "D": "negative_unate"},
    "inv_1": {"A": "negative_unate"},
    "nand2_1": {"A": "negative_unate", "B": "negative_unate"},
}


def _error(call, *words):
    with pytest.raises(ObolError) as caught:
        call()
    message = str(caught.value)
    print("  raised:", message)
    for word in words:
        assert word in message


def test_functions_of_kit_cells():
    for name in kit.ALL_CELLS:
        cell = netlist.read_cell(name)
        output, plan = FUNCTIONS[name]
        derived = logic.function(cell)
        print(name, derived)
        assert list(derived) == [output]
        expected = logic.table_of(plan, cell.inputs)
        assert logic.truth_table(cell, output) == expected
        assert logic.table_of(derived[output], cell.inputs) == expected


def test_function_texts_are_readable():
    print("checking the written forms")
    texts = {name: logic.function(netlist.read_cell(name)) for name in ("nand4_1", "nor3_2", "a2111oi_1", "xor2_1", "inv_1")}
    assert texts["nand4_1"] == {"Y": "!(A&B&C&D)"}
    assert texts["nor3_2"] == {"Y": "!(A | B | C)"}
    assert texts["a2111oi_1"] == {"Y": "!((A1&A2) | B1 | C1 | D1)"}
    assert texts["xor2_1"] == {"X": "(A&!B) | (!A&B)"}
    assert texts["inv_1"] == {"Y": "!A"}


def test_expression_picks_the_shorter_form_both_ways():
    inputs = ("A", "B", "C")
    print("an AND of three: the direct form is shorter")
    direct = logic.expression(inputs, logic.table_of("A&B&C", inputs))
    assert direct == "A&B&C"
    print("a NAND of three: the inverse form is shorter")
    inverse = logic.expression(inputs, logic.table_of("!(A&B&C)", inputs))
    assert inverse == "!(A&B&C)"
    print("constants")
    assert logic.expression(inputs, (1,) * 8) == "1"
    assert logic.expression(inputs, (0,) * 8) == "0"


def test_expression_of_every_three_input_function():
    inputs = ("A", "B", "C")
    print("writing all 256 functions of three inputs")
    for number in range(256):
        table = tuple((number >> index) & 1 for index in range(8))
        assert logic.table_of(logic.expression(inputs, table), inputs) == table


def test_expression_rejects_a_table_of_wrong_size():
    print("a table of 7 entries for 3 inputs")
    _error(lambda: logic.expression(("A", "B", "C"), (0,) * 7), "7 entries")


def test_garbled_expressions():
    for text, word in (("A&", "ends too early"), ("(A|B", "missing )"), ("A&Q", "'Q' is no input"), ("A B", "unexpected")):
        print("parsing", repr(text))
        _error(lambda: logic.table_of(text, ("A", "B")), word)


def test_evaluate_gives_every_stage_output():
    cell = netlist.read_cell("xor2_1")
    for a in (0, 1):
        for b in (0, 1):
            values = logic.evaluate(cell, {"A": a, "B": b})
            print("xor2_1", a, b, values)
            assert values == {"a_35_297#": int(not (a or b)), "X": a ^ b}


def test_evaluate_mux_select_inverter():
    cell = netlist.read_cell("mux2i_1")
    print("mux2i_1 with S high and low")
    assert logic.evaluate(cell, {"A0": 1, "A1": 0, "S": 1}) == {"a_283_205#": 0, "Y": 1}
    assert logic.evaluate(cell, {"A0": 1, "A1": 0, "S": 0}) == {"a_283_205#": 1, "Y": 0}


def test_evaluate_rejects_bad_vectors():
    cell = netlist.read_cell("nand2_1")
    print("missing, extra and non-binary inputs")
    _error(lambda: logic.evaluate(cell, {"A": 1}), "sky130_fd_sc_hd__nand2_1", "'B'")
    _error(lambda: logic.evaluate(cell, {"A": 1, "B": 1, "C": 0}), "sky130_fd_sc_hd__nand2_1", "'C'")
    _error(lambda: logic.evaluate(cell, {"A": 1, "B": 2}), "sky130_fd_sc_hd__nand2_1", "B has value 2")


def test_evaluate_rejects_contention_and_floating_output():
    cell = netlist.read_cell("case_contention", CASES / "contention.spice")
    print("both networks on")
    _error(lambda: logic.evaluate(cell, {"A": 1, "B": 0}), "sky130_fd_sc_hd__case_contention", "both networks conduct")
    print("neither network on")
    _error(lambda: logic.evaluate(cell, {"A": 0, "B": 1}), "sky130_fd_sc_hd__case_contention", "neither network conducts")


def test_two_stage_buffer_in_any_netlist_order():
    cell = netlist.read_cell("case_buffer", CASES / "buffer.spice")
    print("buffer function", logic.function(cell))
    assert logic.function(cell) == {"X": "A"}
    assert logic.evaluate(cell, {"A": 1}) == {"mid": 0, "X": 1}
    assert logic.unateness(cell, "A", "X") == "positive_unate"


def test_unateness_of_kit_cells():
    for name in kit.ALL_CELLS:
        cell = netlist.read_cell(name)
        senses = {pin: logic.unateness(cell, pin, cell.outputs[0]) for pin in cell.inputs}
        print(name, senses)
        assert senses == UNATENESS[name]


def test_unateness_of_unknown_pin():
    cell = netlist.read_cell("inv_1")
    print("asking for a pin that is not an input")
    _error(lambda: logic.unateness(cell, "Q", "Y"), "sky130_fd_sc_hd__inv_1", "Q is not an input")
