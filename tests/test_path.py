"""Timed path check"""

import re
import shutil
from pathlib import Path

import numpy
import pytest

from obol_noise import flows, kit, path, runner
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"
ONES = {"rise": 1.0, "fall": 1.0}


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


def test_stage_sum_just_past_bound_fails():
    print("comparing lone stage sums 3.01% long and 3.01% short against the 3% stage bound")
    assert path.STAGE_BOUND == 0.03
    assert not path.compare({"rise": 1.0301, "fall": 1.0}, ONES, path.STAGE_BOUND).passed
    assert not path.compare({"rise": 1.0, "fall": 0.9699}, ONES, path.STAGE_BOUND).passed


def test_stage_sum_just_inside_bound_passes():
    print("comparing lone stage sums 2.99% long and 2.99% short against the 3% stage bound")
    assert path.compare({"rise": 1.0299, "fall": 0.9701}, ONES, path.STAGE_BOUND).passed
    assert path.compare({"rise": 0.9701, "fall": 1.0299}, ONES, path.STAGE_BOUND).passed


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


# SDF arrivals

TOLERANCE_NS = 1e-4
ARRIVALS = {"rise": 0.226297, "fall": 0.406680}


def test_sdf_tolerance_is_a_tenth_of_a_picosecond():
    print("checking that the SDF tolerance is 1e-4 ns")
    assert path.SDF_TOLERANCE == TOLERANCE_NS


@pytest.mark.parametrize("edge", path.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, agrees", [(0.99, True), (1.01, False)])
def test_sdf_arrival_at_the_tolerance(edge, sign, share, agrees):
    print(f"annotating the {edge} arrival {'above' if sign > 0 else 'below'} by {share} of the tolerance")
    annotated = dict(ARRIVALS)
    annotated[edge] += sign * share * TOLERANCE_NS
    assert path.sdf_agrees(ARRIVALS, annotated) is agrees


def test_sdf_missing_or_bad_arrival_fails():
    print("comparing SDF arrivals with an edge missing on either side and a nan")
    with pytest.raises(ObolError, match="no fall arrival"):
        path.sdf_agrees(ARRIVALS, {"rise": ARRIVALS["rise"]})
    with pytest.raises(ObolError, match="no rise arrival"):
        path.sdf_agrees({"fall": ARRIVALS["fall"]}, ARRIVALS)
    with pytest.raises(ObolError, match="must be numbers"):
        path.sdf_agrees(ARRIVALS, {"rise": ARRIVALS["rise"], "fall": float("nan")})


def test_path_result_fails_on_sdf_past_tolerance(tmp_path):
    print("judging a path result whose SDF fall arrival is 1.01 of the tolerance late")
    chain = {"rise": 0.23, "fall": 0.41}
    stages = (0.046, 0.046, 0.046, 0.046, 0.046)
    sta = path.compare(ARRIVALS, chain, path.BOUND)
    lone = path.compare({"rise": 0.23, "fall": 0.23}, {"rise": 0.23, "fall": 0.23}, path.STAGE_BOUND)
    late = {"rise": ARRIVALS["rise"], "fall": ARRIVALS["fall"] + 1.01 * TOLERANCE_NS}
    close = {"rise": ARRIVALS["rise"], "fall": ARRIVALS["fall"] + 0.99 * TOLERANCE_NS}
    figures = {"rise": stages, "fall": stages}
    result = path.PathResult(tmp_path / "a.lib", tmp_path, sta, lone, late, figures, figures, (), {})
    assert not result.sdf_passed and not result.passed
    result = path.PathResult(tmp_path / "a.lib", tmp_path, sta, lone, close, figures, figures, (), {})
    assert result.sdf_passed and result.passed


# ngspice jobs

def test_spice_value_needs_one_positive_number():
    print("reading runner values that are missing, doubled, zero and nan")
    values = {"delay_rise": [1.8e-10], "delay_fall": [], "stage1_rise": [1e-11, 2e-11],
              "stage2_rise": [0.0], "stage3_rise": [float("nan")]}
    assert path.spice_value(values, "delay_rise", "job chain") == 1.8e-10
    assert path.spice_value(values, "DELAY_RISE", "job chain") == 1.8e-10
    with pytest.raises(ObolError, match="printed 0 values of delay_fall, not one, in job chain"):
        path.spice_value(values, "delay_fall", "job chain")
    with pytest.raises(ObolError, match="printed 0 values of stage5_fall"):
        path.spice_value(values, "stage5_fall", "job chain")
    with pytest.raises(ObolError, match="printed 2 values of stage1_rise"):
        path.spice_value(values, "stage1_rise", "job chain")
    with pytest.raises(ObolError, match="not a positive number"):
        path.spice_value(values, "stage2_rise", "job chain")
    with pytest.raises(ObolError, match="not a positive number"):
        path.spice_value(values, "stage3_rise", "job chain")


def chain_job() -> runner.Job:
    corner = kit.corner("tt_025C_1v80")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    return path.deck_job("path chain", path.chain_deck(corner, path.Thresholds(0.5, 0.2, 0.8), ports))


def printed_log(job: runner.Job, done: float | None = path.STOP) -> str:
    """A log that prints 10 ps for every measure of the job's deck and `done` as its last time point."""
    lines = [f"{name} = 1.000000000000e-11" for name in re.findall(r"^meas tran (\w+) ", job.deck, re.MULTILINE)]
    if done is not None:
        lines.append(f"{path.DONE} = {done:.12e}")
    return "\n".join(lines) + "\n"


def test_chain_job_prints_values_and_done_line():
    print("writing the chain job and checking its prints, done line and files")
    job = chain_job()
    assert job.checks == {"done_tran": 4e-09}
    assert job.files == (kit.model_library().resolve(), kit.cell_netlist().resolve())
    assert f'.lib "{kit.model_library().resolve()}" tt\n' in job.deck
    assert f'.include "{kit.cell_netlist().resolve()}"\n' in job.deck
    assert "\nlet done_tran = time[length(time) - 1]\nprint done_tran\n" in job.deck

    # each measure prints its value right after it
    measures = re.findall(r"^meas tran (\w+) .*\nprint (\w+)$", job.deck, re.MULTILINE)
    assert len(measures) == 12 and all(name == printed for name, printed in measures)


def test_stages_job_checks_done_line():
    print("writing the lone stage job and checking its done line")
    corner = kit.corner("tt_025C_1v80")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    job = path.deck_job("path lone stages", path.stages_deck(corner, path.Thresholds(0.5, 0.2, 0.8), ports,
                                                             made_up_waves()))
    assert job.checks == {"done_tran": 4e-09}
    assert "\nprint done_tran\n" in job.deck and "\nprint lone5_fall\n" in job.deck


def test_runner_accepts_full_chain_log():
    print("judging a made-up chain log that prints every value and the stop time")
    job = chain_job()
    values = runner.check_log(job, printed_log(job), 0)
    assert path.spice_value(values, "stage5_fall", job.name) == 1e-11


@pytest.mark.parametrize("done, message", [
    (path.STOP * 0.5, "ended at 2e-09"),
    (path.STOP * (1 - 1e-6), "ended at"),
    (None, "analysis end done_tran is missing"),
])
def test_runner_rejects_short_or_unfinished_chain(done, message):
    print(f"judging a made-up chain log that should fail with: {message}")
    job = chain_job()
    with pytest.raises(ObolError, match=message):
        runner.check_log(job, printed_log(job, done), 0)


def test_runner_rejects_failed_measure():
    print("judging a made-up chain log with a failed measure")
    job = chain_job()
    failed = (" meas tran stage3_fall trig v(n2) val=0.9 fall=1 targ v(n3) val=0.9 rise=1 failed!\n"
              "Warning from checkvalid: vector stage3_fall is not available or has zero length.\n")
    log = printed_log(job).replace("stage3_fall = 1.000000000000e-11\n", failed)
    with pytest.raises(ObolError, match="error line in log: meas tran stage3_fall .* failed!"):
        runner.check_log(job, log, 0)


def fake_sta(liberty, netlist, folder, log, sdf_out=None, sdf_in=None):
    """OpenSTA's arrivals without running it, writing an empty SDF when asked."""
    if sdf_out is not None:
        sdf_out.write_text("")
    return dict(ARRIVALS), []


def test_check_fails_on_value_the_runner_did_not_return(tmp_path, monkeypatch):
    print("running the path check with a chain job that returned no stage3_fall")
    monkeypatch.setattr(path, "run_sta", fake_sta)

    def chain_without_value(job, build):
        values = runner.check_log(job, printed_log(job), 0)
        del values["stage3_fall"]
        return values, tmp_path / "run"

    monkeypatch.setattr(path, "run_job", chain_without_value)
    with pytest.raises(ObolError, match="printed 0 values of stage3_fall, not one, in job path chain"):
        path.check(corner_liberty(tmp_path), tmp_path / "build")


def test_check_fails_without_chain_waveforms(tmp_path, monkeypatch):
    print("running the path check with a chain job folder that holds no waves.txt")
    monkeypatch.setattr(path, "run_sta", fake_sta)
    (tmp_path / "run").mkdir()
    monkeypatch.setattr(path, "run_job", lambda job, build: (runner.check_log(job, printed_log(job), 0),
                                                             tmp_path / "run"))
    with pytest.raises(ObolError, match="job path chain in .* left no waves.txt"):
        path.check(corner_liberty(tmp_path), tmp_path / "build")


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
    assert "meas tran stage2_rise TRIG v(n1) VAL=0.9 FALL=1 TARG v(n2) VAL=0.9 RISE=1" in deck

    # the inputs of the five stages are written after the transient
    assert "\ntran 1e-12 4e-09\n\n* record the stage inputs\nset wr_singlescale\nset wr_vecnames\n" in deck
    assert "\nwrdata waves.txt v(in) v(n1) v(n2) v(n3) v(n4)\n" in deck


def made_up_waves() -> dict[str, path.Waveform]:
    """One edge each way on every chain net, opposite to the net before and 10 ps after it."""
    waves = {}
    for index in range(len(path.CHAIN)):
        shift = 10e-12 * index
        rest, swing = (1.8, 0.0) if index % 2 else (0.0, 1.8)
        times = (0.0, 2e-10 + shift, 2.5e-10 + shift, 2.2e-9 + shift, 2.25e-9 + shift, 4e-9)
        waves[path.net(index)] = path.Waveform(times, (rest, rest, swing, swing, rest, rest))
    return waves


def test_stage_deck_replays_chain_waveforms():
    print("writing the lone stage deck from made-up chain waveforms")
    corner = kit.corner("tt_025C_1v80")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    deck = path.stages_deck(corner, path.Thresholds(0.5, 0.2, 0.8), ports, made_up_waves())

    # stage 2 replays the chain's n1, which falls first
    assert ("vs2 s2_0 0 pwl(\n"
            "+ 0.000000000e+00 1.800000 2.100000000e-10 1.800000 2.600000000e-10 0.000000 2.210000000e-09 0.000000\n"
            "+ 2.260000000e-09 1.800000 4.000000000e-09 1.800000)\n") in deck
    assert "meas tran lone2_rise TRIG v(s2_0) VAL=0.9 FALL=1 TARG v(s2_1) VAL=0.9 RISE=1" in deck

    # each stage drives the next cell, loaded by the one after it, and the end carries the load
    assert "xs1_2 s1_1 vpwr vpwr vpwr 0 0 vpwr vpwr s1_2 sky130_fd_sc_hd__nand4_1" in deck
    assert "xs1_3 s1_2 0 0 0 0 vpwr vpwr s1_3 sky130_fd_sc_hd__nor3_2" in deck
    assert not re.search(r"^xs1_4 ", deck, re.MULTILINE) and not re.search(r"^cs[12] ", deck, re.MULTILINE)
    assert "cs3 s3_3 0 5e-15" in deck and "cs4 s4_2 0 5e-15" in deck and "cs5 s5_1 0 5e-15" in deck

    # the lone deck records nothing
    assert "wrdata" not in deck


def test_stage_deck_without_waveform_fails():
    print("writing the lone stage deck with no waveform at n2")
    corner = kit.corner("tt_025C_1v80")
    ports = path.subcircuit_ports({stage.cell for stage in path.CHAIN})
    waves = made_up_waves()
    del waves["n2"]
    with pytest.raises(ObolError, match="no chain waveform at n2 to drive stage 3"):
        path.stages_deck(corner, path.Thresholds(0.5, 0.2, 0.8), ports, waves)


# chain waveforms

NETS = ["in", "n1"]
WAVES = (" time                v(in)               v(n1)              \n"
         " 0.000000000000e+00  0.000000000000e+00  1.799999991987e+00 \n"
         " 2.000000000000e-10  0.000000000000e+00  1.799999991987e+00 \n"
         " 2.500000000000e-10  1.800000000000e+00  1.200000000000e+00 \n"
         " 4.000000000000e-09  1.800000000000e+00  7.428166085436e-08 \n")


def test_waves_parse(tmp_path):
    print("reading a wrdata file of two nets")
    file = tmp_path / "waves.txt"
    file.write_text(WAVES)
    waves = path.read_waves(file, NETS)
    assert list(waves) == NETS
    assert waves["in"].times == (0.0, 2e-10, 2.5e-10, 4e-9)
    assert waves["n1"].volts == (1.799999991987, 1.799999991987, 1.2, 7.428166085436e-08)


@pytest.mark.parametrize("text, message", [
    (WAVES.replace("v(n1)", "v(n2)"), "no header of time and v\\(in\\) v\\(n1\\)"),
    ("", "no header"),
    (WAVES.replace("1.200000000000e+00", "1.2000O0000000e+00"), "garbled line 4"),
    (WAVES.replace("  1.200000000000e+00", ""), "garbled line 4"),
    (WAVES.replace("1.200000000000e+00", "nan"), "garbled line 4"),
    (WAVES.replace("2.500000000000e-10", "2.000000000000e-10"), "time does not advance at line 4"),
    (WAVES.replace("4.000000000000e-09", "3.000000000000e-09"), "not from 0 to 4e-09 s"),
    (WAVES.replace(" 0.000000000000e+00  0.0", " 1.000000000000e-12  0.0"), "not from 0 to 4e-09 s"),
    (WAVES.splitlines(keepends=True)[0], "holds 0 time points"),
])
def test_garbled_or_short_waves_fail(tmp_path, text, message):
    print(f"reading a wrdata file that should fail with: {message}")
    file = tmp_path / "waves.txt"
    file.write_text(text)
    with pytest.raises(ObolError, match=message):
        path.read_waves(file, NETS)


def test_missing_waves_fail(tmp_path):
    print("reading a wrdata file that ngspice never wrote")
    with pytest.raises(ObolError, match="missing chain waveforms"):
        path.read_waves(tmp_path / "waves.txt", NETS)


# thinning

def test_thin_drops_flat_points_and_keeps_corners():
    print("thinning a ramp recorded at 1 ps steps")
    times = tuple(index * 1e-12 for index in range(4001))
    volts = tuple(min(max((time - 1e-9) / 50e-12, 0.0), 1.0) * 1.8 for time in times)
    thinned = path.thin(path.Waveform(times, volts))
    assert thinned.times[0] == 0.0 and thinned.times[-1] == times[-1]
    assert 1e-9 in thinned.times and times[1050] in thinned.times

    # flat stretches are cut every THIN_SPAN points at the most
    assert len(thinned.times) == 10
    assert max(numpy.diff(thinned.times)) <= path.THIN_SPAN * 1e-12 * (1 + 1e-9)


def test_thin_stays_within_tolerance():
    print("thinning a curved edge and comparing it with every recorded point")
    times = numpy.linspace(0.0, 4e-9, 4001)
    volts = 0.9 * (1 + numpy.tanh((times - 1e-9) / 20e-12))
    thinned = path.thin(path.Waveform(tuple(times), tuple(volts)))
    replayed = numpy.interp(times, thinned.times, thinned.volts)
    assert numpy.max(numpy.abs(replayed - volts)) <= path.THIN_TOLERANCE
    assert 20 < len(thinned.times) < 400

    # a tolerance ten times looser keeps fewer points
    assert len(path.thin(path.Waveform(tuple(times), tuple(volts)), 10 * path.THIN_TOLERANCE).times) < len(thinned.times)


def test_thin_needs_two_points():
    print("thinning a one-point waveform and one with a voltage short")
    with pytest.raises(ObolError, match="two or more points"):
        path.thin(path.Waveform((0.0,), (1.8,)))
    with pytest.raises(ObolError, match="3 times and 2 voltages"):
        path.thin(path.Waveform((0.0, 1e-12, 2e-12), (1.8, 1.8)))


def test_wave_source_lines():
    print("writing a PWL source of six points")
    wave = path.Waveform((0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12), (0.0, 0.1, 0.2, 0.3, 0.4, -0.05))
    lines = path.wave_source("vs1", "s1_0", wave)
    assert lines == ["vs1 s1_0 0 pwl(",
                     "+ 0.000000000e+00 0.000000 1.000000000e-12 0.100000 2.000000000e-12 0.200000 "
                     "3.000000000e-12 0.300000",
                     "+ 4.000000000e-12 0.400000 5.000000000e-12 -0.050000)"]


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
def measured(tmp_path_factory, project_liberty):
    liberty = project_liberty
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


def test_sdf_reads_clean(measured):
    print("reading the chain's SDF and its netlist in OpenSTA")
    sdf = measured.folder / f"{measured.liberty.stem}.sdf"
    assert sdf.with_suffix(".v").is_file()
    result = flows.check_sta_reads(measured.liberty, [sdf])
    assert result.passed, "\n".join(result.problems)
