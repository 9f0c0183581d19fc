"""Liberty header and writer tests"""

from pathlib import Path

import pytest

from obol_noise.timing import liberty
from obol_noise.errors import ObolError
from obol_noise.model import Cell, TimingGroup

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"


def test_header_values_from_kit():
    header = liberty.read_header(CORNER)
    print("header from", header.source)
    assert header.number("slew_lower_threshold_pct_rise") == 20
    assert header.number("slew_upper_threshold_pct_fall") == 80
    assert header.number("input_threshold_pct_rise") == 50
    assert header.number("default_max_transition") == 1.5
    assert header.number("nom_voltage") == 1.8
    assert ("VPWR", "1.8000000000") in header.voltage_maps
    assert "driver_waveform_name" in header.driver_waveform


def test_header_missing_attribute_fails():
    with pytest.raises(ObolError, match="slew_derate_from_library"):
        liberty.read_header(CORNER, CASES / "header_no_derate.lib")


def test_header_garbled_number_fails():
    with pytest.raises(ObolError, match="input_threshold_pct_fall"):
        liberty.read_header(CORNER, CASES / "header_garbled_threshold.lib")


def test_header_missing_file_fails(tmp_path):
    with pytest.raises(ObolError, match="missing"):
        liberty.read_header(CORNER, tmp_path / "nokit.lib")


def test_header_wrong_corner_fails():
    with pytest.raises(ObolError, match="default_operating_conditions"):
        liberty.read_header("ss_n40C_1v60", liberty.read_header(CORNER).source)


def test_area_by_hand():
    # nand4_1 is 2.30 by 2.72 um in the kit's LEF
    assert liberty.lef_area("nand4_1") == pytest.approx(2.30 * 2.72)
    with pytest.raises(ObolError, match="nokit_cell"):
        liberty.lef_area("nokit_cell")


SOURCE = "revision 0123abc with ngspice-45"


def _tables(slews=None, delays=None):
    slew = slews or [[0.01, 0.02], [0.03, 0.05]]
    delay = delays or [[0.012, 0.021], [0.034, 0.056]]
    return liberty.Tables([0.01, 0.04], [0.0005, 0.002], delay, slew, delay, slew)


def _view(tables, capacitance=(0.0023, 0.0022)):
    cell = Cell("sky130_fd_sc_hd__inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), ())
    group = TimingGroup("inv_1", "A", "Y", "negative_unate", ())
    return liberty.CellView(cell, {"Y": "!A"}, 3.7536, {"A": capacitance}, {"Y": 0.07}, [(group, tables)])


def _write(views, command="test", source=SOURCE):
    return liberty.write(CORNER, liberty.read_header(CORNER), views, command, source)


def test_writer_holds_tables_and_names_its_command():
    text = _write([_view(_tables())], "obol-noise liberty")
    assert "written by: obol-noise liberty" in text
    assert f" * Source: {SOURCE}\n" in text
    assert "library (obol_sc_hd__tt_025C_1v80)" in text
    assert 'related_pin : "A";' in text and "timing_sense : negative_unate;" in text
    assert "max_capacitance : 0.07;" in text
    assert "rise_capacitance : 0.0023;" in text and "fall_capacitance : 0.0022;" in text


@pytest.mark.parametrize("capacitance, greater", [((0.0023, 0.0022), 0.0023), ((0.0021, 0.0024), 0.0024)])
def test_capacitance_is_the_greater_of_rise_and_fall(capacitance, greater):
    print(f"rise and fall capacitance {capacitance[0]} and {capacitance[1]} pF")
    text = _write([_view(_tables(), capacitance)])
    assert f"      capacitance : {greater:g};" in text


def test_writer_needs_a_source_revision():
    print("writing a library with no source revision")
    with pytest.raises(ObolError, match="no source revision"):
        _write([_view(_tables())], source=" ")


@pytest.mark.parametrize("slews", [
    [[0.01, 0.02]],                    # one row short
    [[0.01, 0.02], [0.03, -0.05]],     # a negative slew
    [[0.01, 0.02], [0.03, 0.0]],       # a zero slew
])
def test_writer_refuses_bad_slews(slews):
    print(f"writing slews {slews} beside valid delays")
    with pytest.raises(ObolError):
        _write([_view(_tables(slews))])


def test_writer_refuses_a_short_delay_table():
    print("writing a delay table one row short")
    with pytest.raises(ObolError, match="cell_rise is not 2 by 2"):
        _write([_view(_tables(delays=[[0.01, 0.02]]))])


def test_writer_takes_a_negative_delay_but_no_nan():
    print("a delay of -5 ps at a slow input into a small load")
    text = _write([_view(_tables(delays=[[0.01, 0.02], [-0.005, 0.05]]))])
    assert "-0.005" in text
    with pytest.raises(ObolError, match="not a number"):
        _write([_view(_tables(delays=[[0.01, 0.02], [float("nan"), 0.05]]))])


def test_writer_writes_when_and_sdf_cond():
    view = _view(_tables())
    cell = Cell("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), ())
    group = TimingGroup("nand2_1", "A", "Y", "negative_unate", (("B", 1),))
    view = liberty.CellView(cell, {"Y": "!(A&B)"}, 3.75, {"A": (0.002, 0.002), "B": (0.002, 0.002)}, {"Y": 0.07},
                            [(group, _tables())])
    text = _write([view])
    assert 'when : "B";' in text and "sdf_cond : \"B == 1'b1\";" in text


# template names and the grid reader

def _nand2_view(loads=(0.0005, 0.002)):
    cell = Cell("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), ())
    tables = liberty.Tables([0.01, 0.04, 0.15], list(loads), [[0.01, 0.02], [0.03, 0.04], [0.05, 0.07]],
                            [[0.011, 0.021], [0.031, 0.041], [0.051, 0.071]],
                            [[0.012, 0.022], [0.032, 0.042], [0.052, 0.072]],
                            [[0.013, 0.023], [0.033, 0.043], [0.053, 0.073]])
    groups = [(TimingGroup("nand2_1", "A", "Y", "negative_unate", (("B", 1),)), tables),
              (TimingGroup("nand2_1", "B", "Y", "negative_unate", (("A", 1),)), _tables())]
    return liberty.CellView(cell, {"Y": "!(A&B)"}, 3.75, {"A": (0.002, 0.002), "B": (0.002, 0.002)}, {"Y": 0.07},
                            groups)


def test_template_names_follow_the_grid_alone():
    print("naming the templates of two grids, and of the same grid twice")
    first = liberty.template_name([0.01, 0.04], [0.0005, 0.002])
    assert first == liberty.template_name([0.01, 0.04], [0.0005, 0.002])
    assert first != liberty.template_name([0.01, 0.04], [0.0005, 0.003])
    assert first != liberty.template_name([0.01, 0.05], [0.0005, 0.002])


def test_a_cell_reads_the_same_in_a_library_of_fewer_cells(tmp_path):
    print("writing inv_1 and nand2_1 together and nand2_1 alone")
    both, alone = tmp_path / "both.lib", tmp_path / "alone.lib"
    both.write_text(_write([_view(_tables()), _nand2_view()]))
    alone.write_text(_write([_nand2_view()]))
    name = "sky130_fd_sc_hd__nand2_1"
    assert list(liberty.cell_texts(both)) == ["sky130_fd_sc_hd__inv_1", name]
    assert liberty.cell_texts(alone)[name] == liberty.cell_texts(both)[name]


def test_grids_read_back_from_a_written_library(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(_write([_view(_tables()), _nand2_view()]))
    print("reading the grids of three timing groups")
    grids = liberty.read_grids(path)
    assert grids == {
        ("inv_1", "A", "Y", ""): ([0.01, 0.04], [0.0005, 0.002]),
        ("nand2_1", "A", "Y", "B"): ([0.01, 0.04, 0.15], [0.0005, 0.002]),
        ("nand2_1", "B", "Y", "A"): ([0.01, 0.04], [0.0005, 0.002]),
    }


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('index_2("0.0005, 0.002");', 'index_2("0.0005, 0.003");', 1), "indexes differ"),
    (lambda text: text.replace('index_1("0.01, 0.04");', 'index_1("0.01, x");'), "not a number"),
    (lambda text: text.replace('related_pin : "A";', "", 1), "0 related pins"),
    (lambda text: text.replace('when : "A";', 'when : "A";\n        when : "A";'), "2 when states"),
    (lambda text: text[:text.rindex("  }\n}\n")], "unbalanced braces"),
    (lambda text: text.split("  cell (")[0] + "}\n", "holds no cell"),
])
def test_garbled_library_grids_fail(tmp_path, change, message):
    path = tmp_path / "case.lib"
    path.write_text(change(_write([_view(_tables()), _nand2_view()])))
    print(f"reading a garbled library, expecting {message!r}")
    with pytest.raises(ObolError, match=message):
        liberty.read_grids(path)


def test_delays_read_back_from_a_written_library(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(_write([_view(_tables()), _nand2_view()]))
    print("reading the delay tables of three timing groups")
    delays = liberty.read_delays(path)
    assert delays[("inv_1", "A", "Y", "")]["cell_rise"] == ([0.01, 0.04], [0.0005, 0.002],
                                                            [[0.012, 0.021], [0.034, 0.056]])
    assert delays[("nand2_1", "A", "Y", "B")]["cell_fall"] == ([0.01, 0.04, 0.15], [0.0005, 0.002],
                                                               [[0.012, 0.022], [0.032, 0.042], [0.052, 0.072]])


def second_table(text: str, table: str) -> str:
    """Library text with a garbled copy of the first `table` table placed right after it."""
    start = text.index(f"        {table} (")
    end = text.index("\n        }\n", start) + len("\n        }\n")
    copy = text[start:end].replace("0.0", "0.9")
    return text[:end] + copy + text[end:]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall"])
def test_second_delay_table_of_one_kind_fails(tmp_path, table):
    path = tmp_path / "case.lib"
    path.write_text(second_table(_write([_view(_tables()), _nand2_view()]), table))
    print(f"reading a timing group that holds a garbled second {table} table")
    with pytest.raises(ObolError, match=f"inv_1 pin Y, related pin A: a second {table} table"):
        liberty.read_delays(path)


def test_pin_capacitances_read_back_from_a_written_library(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(_write([_view(_tables()), _nand2_view()]))
    print("reading the input capacitances of inv_1 and nand2_1")
    assert liberty.read_pin_capacitances(path) == {("inv_1", "A"): {"rise": 0.0023, "fall": 0.0022},
                                                   ("nand2_1", "A"): {"rise": 0.002, "fall": 0.002},
                                                   ("nand2_1", "B"): {"rise": 0.002, "fall": 0.002}}


@pytest.mark.parametrize("reader, pin, change, message", [
    (liberty.read_pin_capacitances, "A",
     lambda text: text.replace("      rise_capacitance : 0.0023;\n", "", 1), "0 rise_capacitance values"),
    (liberty.read_pin_capacitances, "A",
     lambda text: text.replace("fall_capacitance : 0.0022;", "fall_capacitance : x;", 1), "'x' is not a positive"),
    (liberty.read_pin_capacitances, "A",
     lambda text: text.replace("fall_capacitance : 0.0022;", "fall_capacitance : nan;", 1), "'nan' is not a positive"),
    (liberty.read_pin_capacitances, "A",
     lambda text: text.replace("rise_capacitance : 0.0023;", "rise_capacitance : 0;", 1), "'0' is not a positive"),
    (liberty.read_max_capacitances, "Y",
     lambda text: text.replace("      max_capacitance : 0.07;\n", "", 1), "0 max_capacitance values"),
    (liberty.read_max_capacitances, "Y",
     lambda text: text.replace("max_capacitance : 0.07;", "max_capacitance : 0.07;\n      max_capacitance : 0.08;", 1),
     "2 max_capacitance values"),
    (liberty.read_max_capacitances, "Y",
     lambda text: text.replace("max_capacitance : 0.07;", "max_capacitance : x;", 1), "'x' is not a positive"),
    (liberty.read_max_capacitances, "Y",
     lambda text: text.replace("max_capacitance : 0.07;", "max_capacitance : -0.07;", 1), "'-0.07' is not a positive"),
])
def test_garbled_capacitances_fail(tmp_path, reader, pin, change, message):
    path = tmp_path / "case.lib"
    path.write_text(change(_write([_view(_tables())])))
    print(f"reading a garbled pin {pin} with {reader.__name__}, expecting {message!r}")
    with pytest.raises(ObolError, match=f"inv_1 pin {pin}: .*{message}"):
        reader(path)


def test_max_capacitances_read_back_from_a_written_library(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(_write([_view(_tables()), _nand2_view()]))
    print("reading the output limits of inv_1 and nand2_1")
    found = liberty.read_max_capacitances(path)
    print(found)
    assert set(found) == {("inv_1", "Y"), ("nand2_1", "Y")} and found[("inv_1", "Y")] == 0.07


def test_missing_library_grids_fail(tmp_path):
    print("reading the grids of a library that is not there")
    with pytest.raises(ObolError, match="no Liberty file"):
        liberty.read_grids(tmp_path / "absent.lib")


def test_committed_sample_cells_equal_the_full_library():
    full = Path(__file__).parents[1] / "liberty" / "obol_sc_hd__tt_025C_1v80.lib"
    sample = full.with_name("obol_sc_hd__tt_025C_1v80_sample.lib")
    print(f"comparing the cells of {sample.name} with {full.name}")
    from obol_noise import kit

    cells = liberty.cell_texts(sample)
    assert sorted(cells) == sorted(kit.full_name(name) for name in kit.SAMPLE)
    whole = liberty.cell_texts(full)
    for name, text in cells.items():
        assert text == whole[name], f"{name} differs between the sample and the full library"
