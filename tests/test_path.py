"""Timed path check"""

import os
import re
import shutil
from pathlib import Path

import pytest

from obol_noise import flows, kit, path
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"
ONES = {"rise": 1.0, "fall": 1.0}


def project_liberty() -> Path:
    liberty = Path(os.environ.get("OBOL_LIBERTY", "liberty/obol_sc_hd__tt_025C_1v80.lib"))
    if not liberty.is_absolute():
        liberty = flows.REPOSITORY / liberty
    if not liberty.is_file():
        pytest.fail(f"no Liberty file at {liberty}; build it or set OBOL_LIBERTY to one")
    return liberty


def corner_liberty(folder: Path, text_change=None) -> Path:
    """The mappable case renamed to the tt_025C_1v80 corner, which the header check accepts."""
    text = (CASES / "mappable.lib").read_text().replace("library (case_mappable)", "library (case__tt_025C_1v80)")
    if text_change:
        text = text_change(text)
    liberty = folder / "case__tt_025C_1v80.lib"
    liberty.write_text(text)
    return liberty


# comparison at the bound

def test_error_just_past_bound_fails():
    print("comparing 10.01% and -10.01% against a 10% bound")
    assert not path.compare({"rise": 1.1001, "fall": 1.0}, ONES, 0.10).passed
    assert not path.compare({"rise": 1.0, "fall": 0.8999}, ONES, 0.10).passed


def test_error_just_inside_bound_passes():
    print("comparing 9.99% and -9.99% against a 10% bound")
    assert path.compare({"rise": 1.0999, "fall": 0.9001}, ONES, 0.10).passed


def test_worst_edge_in_both_orders():
    print("picking the worst of two unequal edge errors")
    assert path.compare({"rise": 1.05, "fall": 1.08}, ONES, 0.10).worst.edge == "fall"
    assert path.compare({"rise": 1.08, "fall": 1.05}, ONES, 0.10).worst.edge == "rise"
    assert path.compare({"rise": 0.93, "fall": 1.05}, ONES, 0.10).worst.edge == "rise"
    assert path.compare({"rise": 1.05, "fall": 0.93}, ONES, 0.10).worst.edge == "fall"


def test_worst_edge_decides_pass():
    print("failing on one edge past the bound while the other passes")
    comparison = path.compare({"rise": 1.02, "fall": 1.12}, ONES, 0.10)
    assert comparison.worst.edge == "fall" and not comparison.passed
    comparison = path.compare({"rise": 1.12, "fall": 1.02}, ONES, 0.10)
    assert comparison.worst.edge == "rise" and not comparison.passed


def test_missing_or_bad_delay_fails():
    print("comparing a missing edge and a zero delay")
    with pytest.raises(ObolError, match="no fall delay"):
        path.compare({"rise": 1.0}, ONES, 0.10)
    with pytest.raises(ObolError, match="positive"):
        path.compare({"rise": 1.0, "fall": 0.0}, ONES, 0.10)


# OpenSTA output

GOOD = "Startpoint: in\nobol arrival rise 0.226297\nobol arrival fall 0.406680\nobol done\n"


def test_arrivals_parse():
    print("parsing both arrivals")
    assert path.parse_arrivals(GOOD, "log") == {"rise": 0.226297, "fall": 0.406680}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("obol done\n", ""), "stopped before the end"),
    (GOOD.replace("obol arrival fall 0.406680\n", ""), "no arrival for a fall"),
    (GOOD.replace("0.406680", "0.40.6"), "garbled"),
    (GOOD.replace("0.406680", ""), "garbled"),
    (GOOD.replace("0.406680", "nan"), "garbled"),
    (GOOD.replace("obol arrival fall 0.406680", "obol nopath fall"), "no path for a fall"),
    ("", "stopped before the end"),
])
def test_garbled_or_missing_arrival_fails(text, message):
    print(f"parsing OpenSTA output that should fail with: {message}")
    with pytest.raises(ObolError, match=message):
        path.parse_arrivals(text, "log")


# ngspice output

def test_spice_output_needs_last_point_and_values():
    print("parsing ngspice output without its last time point and without a value")
    with pytest.raises(ObolError, match="stopped at"):
        path.parse_spice("obol delay_rise 1.8e-10\n", Path("deck.sp"))
    with pytest.raises(ObolError, match="stopped at"):
        path.parse_spice("obol delay_rise 1.8e-10\nobol last 2e-09\n", Path("deck.sp"))
    values = path.parse_spice("obol delay_rise 1.8e-10\nobol delay_fall\nobol last 4e-09\n", Path("deck.sp"))
    assert path.spice_value(values, "delay_rise", Path("deck.sp")) == 1.8e-10
    with pytest.raises(ObolError, match="no delay_fall"):
        path.spice_value(values, "delay_fall", Path("deck.sp"))
    with pytest.raises(ObolError, match="garbled"):
        path.parse_spice("obol delay_rise 1.8e-1O\nobol last 4e-09\n", Path("deck.sp"))


# Liberty header

def test_missing_liberty_fails(tmp_path):
    print("running the path check on a missing Liberty file")
    with pytest.raises(ObolError, match="missing Liberty file"):
        path.check(tmp_path / "absent.lib", tmp_path)


def test_header_thresholds(tmp_path):
    print("reading the corner and thresholds of a Liberty header")
    corner, levels = path.read_header(corner_liberty(tmp_path))
    assert corner.name == "tt_025C_1v80"
    assert (levels.delay, levels.lower, levels.upper) == (0.5, 0.2, 0.8)


def test_header_without_corner_fails():
    print("reading a library name that names no corner")
    with pytest.raises(ObolError, match="names no corner"):
        path.read_header(CASES / "mappable.lib")


def test_header_unknown_corner_fails(tmp_path):
    print("reading the made-up corner nokit")
    liberty = tmp_path / "case__nokit.lib"
    liberty.write_text(corner_liberty(tmp_path).read_text().replace("case__tt_025C_1v80", "case__nokit"))
    with pytest.raises(ObolError, match="unknown corner nokit"):
        path.read_header(liberty)


def test_header_unequal_thresholds_fail(tmp_path):
    print("reading a header with a 70% upper slew threshold on falling edges")
    liberty = corner_liberty(tmp_path, lambda text: text.replace(
        "slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 70"))
    with pytest.raises(ObolError, match="unequal upper thresholds"):
        path.read_header(liberty)


def test_header_other_units_fail(tmp_path):
    print("reading a header in picoseconds")
    liberty = corner_liberty(tmp_path, lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(ObolError, match="time_unit"):
        path.read_header(liberty)


def test_missing_tool_fails(tmp_path, monkeypatch):
    print("running the path check with an empty PATH")
    liberty = corner_liberty(tmp_path)
    kit.pdk_root()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ObolError, match="sta is not on PATH"):
        path.check(liberty, tmp_path / "build")


# decks and netlist

def test_chain_deck_ramp_and_ports():
    print("writing the chain deck")
    corner = kit.corner("tt_025C_1v80")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    deck = path.chain_deck(corner, path.Thresholds(0.5, 0.2, 0.8), ports)

    # the full ramp of a 0.05 ns transition by 20/80 lasts 0.05/0.6 ns
    full = path.FIRST_EDGE + 0.05e-9 / 0.6
    assert f"vin in 0 pwl(0.000000e+00 0 2.000000e-10 0 {full:.6e} 1.8 " in deck
    assert "x2 n1 vpwr vpwr vpwr 0 0 vpwr vpwr n2 sky130_fd_sc_hd__nand4_1" in deck
    assert "x3 n2 0 0 0 0 vpwr vpwr n3 sky130_fd_sc_hd__nor3_2" in deck
    assert "cload out 0 5e-15" in deck

    # a rising input gives a falling end after five inverting stages
    assert "meas tran delay_rise TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 FALL=1" in deck
    assert "meas tran slew2_rise TRIG v(n2) VAL=0.36 RISE=1 TARG v(n2) VAL=1.44 RISE=1" in deck
    assert "meas tran slew3_rise TRIG v(n3) VAL=1.44 FALL=1 TARG v(n3) VAL=0.36 FALL=1" in deck


def test_stage_deck_ramps_follow_chain_slews():
    print("writing the lone stage deck from made-up chain slews")
    corner = kit.corner("tt_025C_1v80")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    slews = {"rise": (50e-12, 12e-12, 24e-12, 36e-12, 48e-12), "fall": (50e-12, 18e-12, 30e-12, 42e-12, 54e-12)}
    deck = path.stages_deck(corner, path.Thresholds(0.5, 0.2, 0.8), ports, slews)

    # stage 2 sees a falling edge first, with the chain's 12 ps by 20/80
    first = path.FIRST_EDGE + 12e-12 / 0.6
    second = path.SECOND_EDGE + 18e-12 / 0.6
    assert f"vs2 s2_0 0 pwl(0.000000e+00 1.8 2.000000e-10 1.8 {first:.6e} 0 2.200000e-09 0 {second:.6e} 1.8)" in deck
    assert "meas tran lone2_rise TRIG v(s2_0) VAL=0.9 FALL=1 TARG v(s2_1) VAL=0.9 RISE=1" in deck

    # each stage drives the next two, and the end carries the load
    assert re.search(r"^xs1_3 ", deck, re.MULTILINE) and not re.search(r"^xs1_4 ", deck, re.MULTILINE)
    assert "cs4 s4_2 0 5e-15" in deck and "cs5 s5_1 0 5e-15" in deck


def test_netlist_ties_side_inputs(tmp_path):
    print("writing the chain netlist")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    netlist = tmp_path / "chain.v"
    path.write_netlist(netlist, ports)
    text = netlist.read_text()
    assert "sky130_fd_sc_hd__nand4_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .D(1'b1), .Y(n2));" in text
    assert "sky130_fd_sc_hd__nor3_2 u3 (.A(n2), .B(1'b0), .C(1'b0), .Y(n3));" in text


# whole path on the project's Liberty

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    liberty = project_liberty()
    print(f"running the timed path on {liberty}")
    result = path.check(liberty, tmp_path_factory.mktemp("build"))
    print("\n".join(path.report(result)))
    return result


def test_opensta_matches_ngspice(measured):
    print("checking OpenSTA against ngspice")
    assert measured.sta.passed, "\n".join(path.report(measured))


def test_sdf_reads_back(measured):
    print("checking the SDF arrivals and the OpenSTA logs")
    assert measured.sdf_passed and not measured.problems, "\n".join(path.report(measured))


def test_lone_stages_sum_to_chain(measured):
    print("checking the lone stages against the chain")
    assert measured.stages.passed, "\n".join(path.report(measured))


def test_lone_stages_catch_swapped_edge(measured):
    print("swapping the chain's edges under the lone stage sums")
    sums = {figure.edge: figure.measured for figure in measured.stages.figures}
    chain = {figure.edge: figure.reference for figure in measured.stages.figures}
    swapped = {"rise": chain["fall"], "fall": chain["rise"]}
    assert not path.compare(sums, swapped, path.STAGE_BOUND).passed


def test_lone_stages_catch_doubled_stage(measured):
    print("doubling each lone stage in turn")
    chain = {figure.edge: figure.reference for figure in measured.stages.figures}
    for edge in path.EDGES:
        for index, value in enumerate(measured.lone_stages[edge]):
            sums = {other: sum(measured.lone_stages[other]) for other in path.EDGES}
            sums[edge] += value
            comparison = path.compare(sums, chain, path.STAGE_BOUND)
            assert not comparison.passed, f"stage {index + 1} {edge} doubled gives {comparison.worst.error:+.3f}"


def test_tampered_sdf_moves_arrival(measured, tmp_path):
    print("doubling the nand4_1 delays in the SDF and reading it back")
    liberty = measured.liberty
    folder = measured.folder
    sdf = folder / f"{liberty.stem}.sdf"
    netlist = folder / f"{liberty.stem}.v"
    text = sdf.read_text()
    start = text.index('(CELLTYPE "sky130_fd_sc_hd__nand4_1")')
    head, tail = text[:start], text[start:]
    match = re.search(r"\(IOPATH A Y \(([\d.]+)::([\d.]+)\) \(([\d.]+)::([\d.]+)\)\)", tail)
    rise, fall = float(match.group(1)), float(match.group(3))
    tail = tail.replace(match.group(0), f"(IOPATH A Y ({2 * rise:.6f}::{2 * rise:.6f}) ({2 * fall:.6f}::{2 * fall:.6f}))", 1)
    tampered = tmp_path / "tampered.sdf"
    tampered.write_text(head + tail)
    shutil.copyfile(netlist, tmp_path / "chain.v")
    arrivals, problems = path.run_sta(liberty, tmp_path / "chain.v", tmp_path, "tampered.log", sdf_in=tampered)
    computed = {figure.edge: figure.measured for figure in measured.sta.figures}
    assert not problems
    assert abs(arrivals["rise"] - computed["rise"] - rise) < 5e-6
    assert abs(arrivals["fall"] - computed["fall"] - fall) < 5e-6


def test_sdf_and_liberty_read_clean(measured):
    print("reading the Liberty and the chain's SDF in OpenSTA")
    folder = measured.folder
    result = flows.check_sta_reads([measured.liberty, folder / f"{measured.liberty.stem}.sdf"])
    assert result.passed, "\n".join(result.problems)
