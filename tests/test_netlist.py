"""Netlist reader and stage tests"""

from pathlib import Path

import pytest

from obol_noise import kit, netlist, stages
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"

# stage outputs with their pull-down and pull-up trees, output side first
STAGES = {
    "a2111oi_1": [("Y", "(C1 | B1 | (A1 - A2) | D1)", "(D1 - C1 - B1 - (A1 | A2))")],
    "mux2i_1": [("a_283_205#", "S", "S"),
                ("Y", "((A1 - S) | (A0 - a_283_205#))", "((A0 - S) | (A1 - a_283_205#))")],
    "nor3_2": [("Y", "(Bx2 | Ax2 | Cx2)", "(Cx2 - Bx2 - Ax2)")],
    "o21ai_4": [("Y", "(B1x4 - (A1x4 | A2x4))", "((A2x4 - A1x4) | B1x4)")],
    "xor2_1": [("a_35_297#", "(A | B)", "(B - A)"),
               ("X", "(a_35_297# | (B - A))", "(a_35_297# - (B | A))")],
    "nand4_1": [("Y", "(A - B - C - D)", "(B | A | D | C)")],
    "inv_1": [("Y", "A", "A")],
    "nand2_1": [("Y", "(A - B)", "(A | B)")],
}

PINS = {
    "a2111oi_1": (("A1", "A2", "B1", "C1", "D1"), ("Y",)),
    "mux2i_1": (("A0", "A1", "S"), ("Y",)),
    "nor3_2": (("A", "B", "C"), ("Y",)),
    "o21ai_4": (("A1", "A2", "B1"), ("Y",)),
    "xor2_1": (("A", "B"), ("X",)),
    "nand4_1": (("A", "B", "C", "D"), ("Y",)),
    "inv_1": (("A",), ("Y",)),
    "nand2_1": (("A", "B"), ("Y",)),
}


def _error(call, *words):
    with pytest.raises(ObolError) as caught:
        call()
    message = str(caught.value)
    print("  raised:", message)
    for word in words:
        assert word in message
    return message


def test_kit_cells_pins_and_sizes():
    for name in kit.ALL_CELLS:
        print("reading", name)
        cell = netlist.read_cell(name)
        inputs, outputs = PINS[name]
        assert cell.name == kit.PREFIX + name
        assert cell.inputs == inputs
        assert cell.outputs == outputs
        assert cell.ports[:len(inputs)] == inputs
        for device in cell.devices:
            expected = (0.65, 0.15) if device.kind == "nfet" else (1.0, 0.15)
            assert (device.w, device.l) == pytest.approx(expected)
            assert device.model == ("sky130_fd_pr__nfet_01v8" if device.kind == "nfet" else "sky130_fd_pr__pfet_01v8_hvt")


def test_full_and_short_names_read_the_same_cell():
    print("reading nand4_1 by both names")
    assert netlist.read_cell("nand4_1") == netlist.read_cell("sky130_fd_sc_hd__nand4_1")


def test_nand4_device_terminals_keep_netlist_order():
    print("checking nand4_1 X0 and X4")
    cell = netlist.read_cell("nand4_1")
    first = cell.devices[0]
    assert (first.name, first.drain, first.gate, first.source, first.bulk) == ("X0", "a_277_47#", "A", "Y", "VNB")
    fifth = cell.devices[4]
    assert (fifth.name, fifth.drain, fifth.gate, fifth.source) == ("X4", "VGND", "D", "a_109_47#")
    assert cell.ports == ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_spice_numbers():
    print("reading SPICE numbers")
    assert netlist.spice_number("650000u") == pytest.approx(0.65)
    assert netlist.spice_number("1e+06u") == pytest.approx(1.0)
    assert netlist.spice_number("0.15") == pytest.approx(0.15)
    assert netlist.spice_number("2meg") == pytest.approx(2e6)
    assert netlist.spice_number("3m") == pytest.approx(3e-3)
    for text in ("65o000u", "1x", "", "u"):
        with pytest.raises(ValueError):
            netlist.spice_number(text)


def test_continuation_lines_and_plain_sizes():
    print("reading the case with continuation lines")
    cell = netlist.read_cell("case_continued", CASES / "continuation.spice")
    assert cell.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.inputs == ("A", "B")
    sizes = {device.name: (device.w, device.l) for device in cell.devices}
    assert sizes["X1"] == pytest.approx((1.0, 0.15))
    assert sizes["X3"] == pytest.approx((0.65, 0.15))
    assert len(cell.devices) == 4
    (stage,) = stages.find_stages(cell)
    assert stages.show(stage.pulldown) == "(A - B)"


def test_unknown_cell():
    print("asking for a cell the kit does not hold")
    _error(lambda: netlist.read_cell("nokit_cell"), "sky130_fd_sc_hd__nokit_cell", "no subcircuit")


def test_missing_netlist_file():
    print("reading from a file that does not exist")
    _error(lambda: netlist.read_cell("inv_1", CASES / "nokit_missing.spice"), "sky130_fd_sc_hd__inv_1", "missing")


def test_unknown_device_model():
    print("reading a device of another model")
    _error(lambda: netlist.read_cell("case_model", CASES / "unknown_model.spice"),
           "sky130_fd_sc_hd__case_model", "X0", "sky130_fd_pr__special_nfet_01v8")


def test_unknown_element():
    print("reading a resistor element")
    _error(lambda: netlist.read_cell("case_element", CASES / "unknown_element.spice"),
           "sky130_fd_sc_hd__case_element", "R2", "unknown type")


def test_garbled_device_line():
    print("reading a device line without its bulk")
    _error(lambda: netlist.read_cell("case_garbled", CASES / "garbled_line.spice"),
           "sky130_fd_sc_hd__case_garbled", "X0", "garbled")


def test_garbled_size():
    print("reading a width that is not a number")
    _error(lambda: netlist.read_cell("case_size", CASES / "garbled_size.spice"),
           "sky130_fd_sc_hd__case_size", "X0", "w=65o000u")


def test_subcircuit_without_ends():
    print("reading a subcircuit cut off before .ends")
    _error(lambda: netlist.read_cell("case_cut", CASES / "no_ends.spice"), "sky130_fd_sc_hd__case_cut", ".ends")


def test_stage_trees_of_kit_cells():
    for name in kit.ALL_CELLS:
        found = stages.find_stages(netlist.read_cell(name))
        shown = [(stage.output, stages.show(stage.pulldown), stages.show(stage.pullup)) for stage in found]
        print(name, shown)
        assert shown == STAGES[name]


def test_parallel_devices_with_one_gate_merge():
    print("checking the merged leaves of o21ai_4")
    (stage,) = stages.find_stages(netlist.read_cell("o21ai_4"))
    down = stages.leaves(stage.pulldown)
    assert [leaf.gate for leaf in down] == ["B1", "A1", "A2"]
    assert [leaf.count for leaf in down] == [4, 4, 4]
    assert [device.name for device in down[0].devices] == ["X2", "X3", "X5", "X23"]
    assert down[0].w == pytest.approx(2.6)
    up = stages.leaves(stage.pullup)
    assert up[2].w == pytest.approx(4.0)


def test_stage_inner_nodes():
    print("checking the inner nodes of nand4_1")
    (stage,) = stages.find_stages(netlist.read_cell("nand4_1"))
    assert stage.output == "Y"
    assert set(stage.inner) == {"a_277_47#", "a_193_47#", "a_109_47#"}
    assert len(stage.devices) == 8


def test_bridge_does_not_reduce():
    print("reducing a bridge network")
    cell = netlist.read_cell("case_bridge", CASES / "bridge.spice")
    _error(lambda: stages.find_stages(cell), "sky130_fd_sc_hd__case_bridge", "does not reduce", "X2", "pull-down")


def test_floating_gate():
    print("finding a gate that nothing drives")
    cell = netlist.read_cell("case_floating", CASES / "floating_gate.spice")
    _error(lambda: stages.find_stages(cell), "sky130_fd_sc_hd__case_floating", "X1", "nc", "floating")


def test_unused_pin():
    print("finding a pin that no device uses")
    cell = netlist.read_cell("case_unused", CASES / "unused_pin.spice")
    assert cell.inputs == ("A",)
    _error(lambda: stages.find_stages(cell), "sky130_fd_sc_hd__case_unused", "pin B", "not used")


def test_stage_with_two_outputs():
    print("finding a stage whose inner node gates another stage")
    cell = netlist.read_cell("case_outputs", CASES / "two_outputs.spice")
    _error(lambda: stages.find_stages(cell), "sky130_fd_sc_hd__case_outputs", "more than one output", "n1", "Y")


def test_subcircuit_text_keeps_the_lines_as_written():
    print("the raw subcircuit with its continuation lines and comment")
    text = netlist.subcircuit_text("case_continued", CASES / "continuation.spice")
    assert text.startswith(".subckt sky130_fd_sc_hd__case_continued A B VGND VNB\n+ VPB VPWR Y\n")
    assert text.endswith("X3 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n") and "* the NMOS stack" in text
    assert netlist.subcircuit_text("inv_1").splitlines()[0] == ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y"

    print("a missing cell, a missing file and a cut subcircuit")
    _error(lambda: netlist.subcircuit_text("nokit_cell"), "sky130_fd_sc_hd__nokit_cell", "0 subcircuits")
    _error(lambda: netlist.subcircuit_text("inv_1", CASES / "nokit_missing.spice"), "sky130_fd_sc_hd__inv_1", "missing")
    _error(lambda: netlist.subcircuit_text("case_cut", CASES / "no_ends.spice"), "sky130_fd_sc_hd__case_cut", ".ends")
