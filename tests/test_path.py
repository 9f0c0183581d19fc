"""Timed path check"""

import re
import shutil
from pathlib import Path

import numpy
import pytest

from obol_noise import kit, runner
from obol_noise.timing import flows, path_decks, path_report, path_sta
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"
ONES = {"rise": 1.0, "fall": 1.0}
LEVELS = path_decks.Thresholds(0.5, 0.2, 0.8)


def plan(chain: path_decks.Chain) -> tuple[dict[str, list[str]], dict[str, tuple[str, ...]]]:
    """Port order of each cell of the chain and the edge on each net for both input edges."""
    cells = path_decks.read_cells(chain)
    return {name: list(cell.ports) for name, cell in cells.items()}, path_decks.chain_edges(chain, cells)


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
    assert not path_report.compare({"rise": 1.1001, "fall": 1.0}, ONES, 0.10).passed
    assert not path_report.compare({"rise": 1.0, "fall": 0.8999}, ONES, 0.10).passed


def test_error_just_inside_bound_passes():
    print("comparing 9.99% and -9.99% against a 10% bound")
    assert path_report.compare({"rise": 1.0999, "fall": 0.9001}, ONES, 0.10).passed


def test_stage_sum_just_past_bound_fails():
    print("comparing lone stage sums 3.01% long and 3.01% short against the 3% stage bound")
    assert path_report.STAGE_BOUND == 0.03
    assert not path_report.compare({"rise": 1.0301, "fall": 1.0}, ONES, path_report.STAGE_BOUND).passed
    assert not path_report.compare({"rise": 1.0, "fall": 0.9699}, ONES, path_report.STAGE_BOUND).passed


def test_stage_sum_just_inside_bound_passes():
    print("comparing lone stage sums 2.99% long and 2.99% short against the 3% stage bound")
    assert path_report.compare({"rise": 1.0299, "fall": 0.9701}, ONES, path_report.STAGE_BOUND).passed
    assert path_report.compare({"rise": 0.9701, "fall": 1.0299}, ONES, path_report.STAGE_BOUND).passed


def test_worst_edge_in_both_orders():
    print("picking the worst of two unequal edge errors")
    assert path_report.compare({"rise": 1.05, "fall": 1.08}, ONES, 0.10).worst.edge == "fall"
    assert path_report.compare({"rise": 1.08, "fall": 1.05}, ONES, 0.10).worst.edge == "rise"
    assert path_report.compare({"rise": 0.93, "fall": 1.05}, ONES, 0.10).worst.edge == "rise"
    assert path_report.compare({"rise": 1.05, "fall": 0.93}, ONES, 0.10).worst.edge == "fall"


def test_worst_edge_decides_pass():
    print("failing on one edge past the bound while the other passes")
    comparison = path_report.compare({"rise": 1.02, "fall": 1.12}, ONES, 0.10)
    assert comparison.worst.edge == "fall" and not comparison.passed
    comparison = path_report.compare({"rise": 1.12, "fall": 1.02}, ONES, 0.10)
    assert comparison.worst.edge == "rise" and not comparison.passed


def test_missing_or_bad_delay_fails():
    print("comparing a missing edge and a zero delay")
    with pytest.raises(ObolError, match="no fall delay"):
        path_report.compare({"rise": 1.0}, ONES, 0.10)
    with pytest.raises(ObolError, match="positive"):
        path_report.compare({"rise": 1.0, "fall": 0.0}, ONES, 0.10)


# OpenSTA output

GOOD = "Startpoint: in\nobol arrival rise 0.226297\nobol arrival fall 0.406680\nobol done\n"


def test_arrivals_parse():
    print("parsing both arrivals")
    assert path_sta.parse_arrivals(GOOD, "log") == {"rise": 0.226297, "fall": 0.406680}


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
        path_sta.parse_arrivals(text, "log")


# SDF arrivals

TOLERANCE_NS = 1e-4
ARRIVALS = {"rise": 0.226297, "fall": 0.406680}


def test_sdf_tolerance_is_a_tenth_of_a_picosecond():
    print("checking that the SDF tolerance is 1e-4 ns")
    assert path_sta.SDF_TOLERANCE == TOLERANCE_NS


@pytest.mark.parametrize("edge", path_decks.EDGES)
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, agrees", [(0.99, True), (1.01, False)])
def test_sdf_arrival_at_the_tolerance(edge, sign, share, agrees):
    print(f"annotating the {edge} arrival {'above' if sign > 0 else 'below'} by {share} of the tolerance")
    annotated = dict(ARRIVALS)
    annotated[edge] += sign * share * TOLERANCE_NS
    assert path_sta.sdf_agrees(ARRIVALS, annotated) is agrees


def test_sdf_missing_or_bad_arrival_fails():
    print("comparing SDF arrivals with an edge missing on either side and a nan")
    with pytest.raises(ObolError, match="no fall arrival"):
        path_sta.sdf_agrees(ARRIVALS, {"rise": ARRIVALS["rise"]})
    with pytest.raises(ObolError, match="no rise arrival"):
        path_sta.sdf_agrees({"fall": ARRIVALS["fall"]}, ARRIVALS)
    with pytest.raises(ObolError, match="must be numbers"):
        path_sta.sdf_agrees(ARRIVALS, {"rise": ARRIVALS["rise"], "fall": float("nan")})


def made_up_result(folder: Path, sdf: dict[str, float], arcs: tuple[path_sta.StageArc, ...] | None = None,
                   chain: path_decks.Chain = path_decks.FIRST, figures: dict[str, tuple[float, ...]] | None = None
                   ) -> path_report.PathResult:
    """A path result whose OpenSTA arrivals are ARRIVALS and whose stages take their tied groups.

    Its five stages take 0.046 ns each on a rising input and 0.082 ns on a falling one,
    alone and in the chain, unless `figures` gives the lone stages.
    """
    spice = {"rise": 0.23, "fall": 0.41}
    stages = (0.046, 0.046, 0.046, 0.046, 0.046)
    sta = path_report.compare(ARRIVALS, spice, path_report.BOUND)
    figures = figures or {"rise": stages, "fall": (0.082, 0.082, 0.082, 0.082, 0.082)}
    lone = path_report.compare({edge: sum(figures[edge]) for edge in path_decks.EDGES}, spice, path_report.STAGE_BOUND)
    if arcs is None:
        group = path_sta.ArcGroup((), "negative_unate", 0.046, 0.046)
        arcs = tuple(path_sta.StageArc(index, stage, edge, "rise", 0.046, group, group)
                     for index, stage in enumerate(chain.stages, start=1) for edge in path_decks.EDGES)
    return path_report.PathResult(folder / "a.lib", folder, chain, sta, lone, sdf, figures, figures,
                           path_report.compare_stages(figures, figures), arcs, ())


# lone stage sums that would miss a swap or a doubled stage

@pytest.mark.parametrize("fall, caught", [(1.0301, True), (1.0299, False)])
def test_swapped_chain_edges_just_past_the_stage_bound(fall, caught):
    print(f"swapping chain delays of 1 and {fall} ns under lone stage sums equal to them")
    lone = {"rise": (0.5, 0.5), "fall": (0.5, fall - 0.5)}
    spots = path_report.blind_spots(lone, {"rise": 1.0, "fall": fall})
    assert ("the chain's rise and fall delays swapped" not in spots) is caught


@pytest.mark.parametrize("edge", path_decks.EDGES)
@pytest.mark.parametrize("share, caught", [(0.0301, True), (0.0299, False)])
def test_doubled_stage_just_past_the_stage_bound(edge, share, caught):
    chain = {"rise": 1.0, "fall": 2.0}
    print(f"doubling a lone stage of {share} of the {chain[edge]} ns chain on a {edge} input")
    lone = {"rise": (0.5, 0.5), "fall": (1.0, 1.0)}
    lone[edge] = (share * chain[edge], (1 - share) * chain[edge])
    spots = path_report.blind_spots(lone, chain)
    assert spots == ([] if caught else [f"stage 1 doubled on a {edge} input"])


def test_path_result_fails_on_a_blind_spot(tmp_path):
    print("judging a path result whose first lone stage takes 0.005 ns of 0.23 ns on a rising input")
    stages = {"rise": (0.005, 0.0565, 0.0565, 0.0565, 0.0555), "fall": (0.082, 0.082, 0.082, 0.082, 0.082)}
    result = made_up_result(tmp_path, dict(ARRIVALS), figures=stages)
    assert result.stages.passed and result.blind_spots == ["stage 1 doubled on a rise input"]
    assert not result.passed
    assert "FAIL the stage bound passes stage 1 doubled on a rise input" in path_report.report(result)


def test_path_result_fails_on_sdf_past_tolerance(tmp_path):
    print("judging a path result whose SDF fall arrival is 1.01 of the tolerance late")
    late = {"rise": ARRIVALS["rise"], "fall": ARRIVALS["fall"] + 1.01 * TOLERANCE_NS}
    close = {"rise": ARRIVALS["rise"], "fall": ARRIVALS["fall"] + 0.99 * TOLERANCE_NS}
    result = made_up_result(tmp_path, late)
    assert not result.sdf_passed and not result.passed
    result = made_up_result(tmp_path, close)
    assert result.sdf_passed and result.passed


# ngspice jobs

def test_spice_value_needs_one_positive_number():
    print("reading runner values that are missing, doubled, zero and nan")
    values = {"delay_rise": [1.8e-10], "delay_fall": [], "stage1_rise": [1e-11, 2e-11],
              "stage2_rise": [0.0], "stage3_rise": [float("nan")]}
    assert path_decks.spice_value(values, "delay_rise", "job chain") == 1.8e-10
    assert path_decks.spice_value(values, "DELAY_RISE", "job chain") == 1.8e-10
    with pytest.raises(ObolError, match="printed 0 values of delay_fall, not one, in job chain"):
        path_decks.spice_value(values, "delay_fall", "job chain")
    with pytest.raises(ObolError, match="printed 0 values of stage5_fall"):
        path_decks.spice_value(values, "stage5_fall", "job chain")
    with pytest.raises(ObolError, match="printed 2 values of stage1_rise"):
        path_decks.spice_value(values, "stage1_rise", "job chain")
    with pytest.raises(ObolError, match="not a positive number"):
        path_decks.spice_value(values, "stage2_rise", "job chain")
    with pytest.raises(ObolError, match="not a positive number"):
        path_decks.spice_value(values, "stage3_rise", "job chain")


def chain_job(chain: path_decks.Chain = path_decks.FIRST) -> runner.Job:
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(chain)
    return path_decks.deck_job("path chain", path_decks.chain_deck(corner, LEVELS, chain, ports, edges))


def printed_log(job: runner.Job, done: float | None = path_decks.STOP) -> str:
    """A log that prints 10 ps for every measure of the job's deck and `done` as its last time point."""
    lines = [f"{name} = 1.000000000000e-11" for name in re.findall(r"^meas tran (\w+) ", job.deck, re.MULTILINE)]
    if done is not None:
        lines.append(f"{path_decks.DONE} = {done:.12e}")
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
    ports, edges = plan(path_decks.FIRST)
    job = path_decks.deck_job("path lone stages", path_decks.stages_deck(corner, LEVELS, path_decks.FIRST, ports, edges,
                                                             made_up_waves()))
    assert job.checks == {"done_tran": 4e-09}
    assert "\nprint done_tran\n" in job.deck and "\nprint lone5_fall\n" in job.deck


def test_runner_accepts_full_chain_log():
    print("judging a made-up chain log that prints every value and the stop time")
    job = chain_job()
    values = runner.check_log(job, printed_log(job), 0)
    assert path_decks.spice_value(values, "stage5_fall", job.name) == 1e-11


@pytest.mark.parametrize("done, message", [
    (path_decks.STOP * 0.5, "ended at 2e-09"),
    (path_decks.STOP * (1 - 1e-6), "ended at"),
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


def made_up_sta_run(chain: path_decks.Chain, arrivals: dict[str, float] = ARRIVALS) -> path_sta.StaRun:
    """An OpenSTA run whose stages share each arrival evenly and whose one group per stage is the tied one."""
    count = len(chain.stages)
    points = {edge: {} for edge in path_decks.EDGES}
    groups = {}
    for index, stage in enumerate(chain.stages, start=1):
        share = {edge: arrivals[edge] / count for edge in path_decks.EDGES}
        for edge in path_decks.EDGES:
            points[edge][path_decks.pin_name(index, stage.pin)] = share[edge] * (index - 1)
            points[edge][path_decks.pin_name(index, stage.output)] = share[edge] * index
        groups[(path_decks.pin_name(index, stage.pin), path_decks.pin_name(index, stage.output))] = (
            path_sta.ArcGroup(stage.side, "negative_unate", share["fall"], share["rise"]),)
    return path_sta.StaRun(dict(arrivals), points, groups, [])


def fake_sta(liberty, netlist, folder, log, chain, edges, sdf_out=None, sdf_in=None):
    """OpenSTA's arrivals without running it, writing an empty SDF when asked."""
    if sdf_out is not None:
        sdf_out.write_text("")
    return made_up_sta_run(chain)


def test_check_fails_on_value_the_runner_did_not_return(tmp_path, monkeypatch):
    print("running the path check with a chain job that returned no stage3_fall")
    monkeypatch.setattr(path_sta, "run_sta", fake_sta)

    def chain_without_value(job, build, log=print):
        values = runner.check_log(job, printed_log(job), 0)
        del values["stage3_fall"]
        return values, tmp_path / "run"

    monkeypatch.setattr(path_decks, "run_job", chain_without_value)
    with pytest.raises(ObolError, match="printed 0 values of stage3_fall, not one, in job path chain"):
        path_report.check(corner_liberty(tmp_path), tmp_path / "build", path_decks.FIRST)


def test_check_fails_without_chain_waveforms(tmp_path, monkeypatch):
    print("running the path check with a chain job folder that holds no waves.txt")
    monkeypatch.setattr(path_sta, "run_sta", fake_sta)
    (tmp_path / "run").mkdir()
    monkeypatch.setattr(path_decks, "run_job", lambda job, build, log=print: (runner.check_log(job, printed_log(job), 0),
                                                                        tmp_path / "run"))
    with pytest.raises(ObolError, match="job path chain in .* left no waves.txt"):
        path_report.check(corner_liberty(tmp_path), tmp_path / "build", path_decks.FIRST)


# Liberty header

def test_missing_liberty_fails(tmp_path):
    print("running the path check on a missing Liberty file")
    with pytest.raises(ObolError, match="missing Liberty file"):
        path_report.check(tmp_path / "absent.lib", tmp_path, path_decks.FIRST)


def test_header_thresholds(tmp_path):
    print("reading the corner and thresholds of a Liberty header")
    corner, levels = path_decks.read_header(corner_liberty(tmp_path))
    assert corner.name == "tt_025C_1v80"
    assert (levels.delay, levels.lower, levels.upper) == (0.5, 0.2, 0.8)


def test_header_without_corner_fails():
    print("reading a library name that names no corner")
    with pytest.raises(ObolError, match="names no corner"):
        path_decks.read_header(CASES / "mappable.lib")


def test_header_unknown_corner_fails(tmp_path):
    print("reading the made-up corner nokit")
    liberty = tmp_path / "case__nokit.lib"
    liberty.write_text(corner_liberty(tmp_path).read_text().replace("case__tt_025C_1v80", "case__nokit"))
    with pytest.raises(ObolError, match="unknown corner nokit"):
        path_decks.read_header(liberty)


def test_header_unequal_thresholds_fail(tmp_path):
    print("reading a header with a 70% upper slew threshold on falling edges")
    liberty = corner_liberty(tmp_path, lambda text: text.replace(
        "slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 70"))
    with pytest.raises(ObolError, match="unequal upper thresholds"):
        path_decks.read_header(liberty)


def test_header_other_units_fail(tmp_path):
    print("reading a header in picoseconds")
    liberty = corner_liberty(tmp_path, lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    with pytest.raises(ObolError, match="time_unit"):
        path_decks.read_header(liberty)


def test_missing_tool_fails(tmp_path, monkeypatch):
    print("running the path check with an empty PATH")
    liberty = corner_liberty(tmp_path)
    kit.pdk_root()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ObolError, match="sta is not on PATH"):
        path_report.check(liberty, tmp_path / "build", path_decks.FIRST)


# decks and netlist

def test_chain_deck_ramp_and_ports():
    print("writing the chain deck")
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(path_decks.FIRST)
    deck = path_decks.chain_deck(corner, LEVELS, path_decks.FIRST, ports, edges)

    # the full ramp of a 0.05 ns transition by 20/80 lasts 0.05/0.6 ns
    full = path_decks.FIRST_EDGE + 0.05e-9 / 0.6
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


def made_up_waves(chain: path_decks.Chain = path_decks.FIRST) -> dict[str, path_decks.Waveform]:
    """One edge each way on every chain net, opposite to the net before and 10 ps after it."""
    waves = {}
    for index in range(len(chain.stages)):
        shift = 10e-12 * index
        rest, swing = (1.8, 0.0) if index % 2 else (0.0, 1.8)
        times = (0.0, 2e-10 + shift, 2.5e-10 + shift, 2.2e-9 + shift, 2.25e-9 + shift, 4e-9)
        waves[chain.net(index)] = path_decks.Waveform(times, (rest, rest, swing, swing, rest, rest))
    return waves


def test_stage_deck_replays_chain_waveforms():
    print("writing the lone stage deck from made-up chain waveforms")
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(path_decks.FIRST)
    deck = path_decks.stages_deck(corner, LEVELS, path_decks.FIRST, ports, edges, made_up_waves())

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
    ports, edges = plan(path_decks.FIRST)
    waves = made_up_waves()
    del waves["n2"]
    with pytest.raises(ObolError, match="no chain waveform at n2 to drive stage 3"):
        path_decks.stages_deck(corner, LEVELS, path_decks.FIRST, ports, edges, waves)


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
    waves = path_decks.read_waves(file, NETS)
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
        path_decks.read_waves(file, NETS)


def test_missing_waves_fail(tmp_path):
    print("reading a wrdata file that ngspice never wrote")
    with pytest.raises(ObolError, match="missing chain waveforms"):
        path_decks.read_waves(tmp_path / "waves.txt", NETS)


# thinning

def test_thin_drops_flat_points_and_keeps_corners():
    print("thinning a ramp recorded at 1 ps steps")
    times = tuple(index * 1e-12 for index in range(4001))
    volts = tuple(min(max((time - 1e-9) / 50e-12, 0.0), 1.0) * 1.8 for time in times)
    thinned = path_decks.thin(path_decks.Waveform(times, volts))
    assert thinned.times[0] == 0.0 and thinned.times[-1] == times[-1]
    assert 1e-9 in thinned.times and times[1050] in thinned.times

    # flat stretches are cut every THIN_SPAN points at the most
    assert len(thinned.times) == 10
    assert max(numpy.diff(thinned.times)) <= path_decks.THIN_SPAN * 1e-12 * (1 + 1e-9)


def test_thin_stays_within_tolerance():
    print("thinning a curved edge and comparing it with every recorded point")
    times = numpy.linspace(0.0, 4e-9, 4001)
    volts = 0.9 * (1 + numpy.tanh((times - 1e-9) / 20e-12))
    thinned = path_decks.thin(path_decks.Waveform(tuple(times), tuple(volts)))
    replayed = numpy.interp(times, thinned.times, thinned.volts)
    assert numpy.max(numpy.abs(replayed - volts)) <= path_decks.THIN_TOLERANCE
    assert 20 < len(thinned.times) < 400

    # a tolerance ten times looser keeps fewer points
    assert len(path_decks.thin(path_decks.Waveform(tuple(times), tuple(volts)), 10 * path_decks.THIN_TOLERANCE).times) < len(thinned.times)


def test_thin_needs_two_points():
    print("thinning a one-point waveform and one with a voltage short")
    with pytest.raises(ObolError, match="two or more points"):
        path_decks.thin(path_decks.Waveform((0.0,), (1.8,)))
    with pytest.raises(ObolError, match="3 times and 2 voltages"):
        path_decks.thin(path_decks.Waveform((0.0, 1e-12, 2e-12), (1.8, 1.8)))


def test_wave_source_lines():
    print("writing a PWL source of six points")
    wave = path_decks.Waveform((0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12), (0.0, 0.1, 0.2, 0.3, 0.4, -0.05))
    lines = path_decks.wave_source("vs1", "s1_0", wave)
    assert lines == ["vs1 s1_0 0 pwl(",
                     "+ 0.000000000e+00 0.000000 1.000000000e-12 0.100000 2.000000000e-12 0.200000 "
                     "3.000000000e-12 0.300000",
                     "+ 4.000000000e-12 0.400000 5.000000000e-12 -0.050000)"]


def test_netlist_ties_side_inputs(tmp_path):
    print("writing the chain netlist")
    ports, _ = plan(path_decks.FIRST)
    netlist = tmp_path / "chain.v"
    path_sta.write_netlist(netlist, path_decks.FIRST, ports)
    text = netlist.read_text()
    assert "sky130_fd_sc_hd__nand4_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .D(1'b1), .Y(n2));" in text
    assert "sky130_fd_sc_hd__nor3_2 u3 (.A(n2), .B(1'b0), .C(1'b0), .Y(n3));" in text


# edges along the chain

@pytest.mark.parametrize("senses, rising, falling", [
    (["positive_unate", "negative_unate"], ("rise", "rise", "fall"), ("fall", "fall", "rise")),
    (["negative_unate", "positive_unate"], ("rise", "fall", "fall"), ("fall", "rise", "rise")),
    (["negative_unate", "negative_unate"], ("rise", "fall", "rise"), ("fall", "rise", "fall")),
    (["positive_unate", "positive_unate"], ("rise", "rise", "rise"), ("fall", "fall", "fall")),
])
def test_edges_follow_each_stage_sense(senses, rising, falling):
    print(f"propagating both input edges through {' then '.join(senses)}")
    assert path_decks.propagate("rise", senses) == rising
    assert path_decks.propagate("fall", senses) == falling


def test_edges_through_non_unate_or_unknown_fail():
    print("propagating through a non_unate stage and with a made-up edge")
    with pytest.raises(ObolError, match="stage 2 is non_unate, so no single edge passes it"):
        path_decks.propagate("rise", ["negative_unate", "non_unate"])
    with pytest.raises(ObolError, match="unknown edge high"):
        path_decks.propagate("high", ["negative_unate"])


@pytest.mark.parametrize("stage, when, sense", [
    (path_decks.Stage("xor2_1", "A", (("B", 1),), "X"), "B", "negative_unate"),
    (path_decks.Stage("xor2_1", "A", (("B", 0),), "X"), "!B", "positive_unate"),
    (path_decks.Stage("mux2i_1", "S", (("A0", 1), ("A1", 0))), "A0&!A1", "positive_unate"),
    (path_decks.Stage("mux2i_1", "S", (("A1", 1), ("A0", 0))), "!A0&A1", "negative_unate"),
    (path_decks.Stage("inv_1", "A"), "", "negative_unate"),
])
def test_tied_state_gives_group_and_sense(stage, when, sense):
    print(f"finding the group of {stage.label} when {when or '-'}")
    group = path_decks.tied_group(stage, path_decks.read_cells(path_decks.Chain("case", (stage,)))[stage.cell])
    assert (group.when, group.sense) == (when, sense)


@pytest.mark.parametrize("stage, message", [
    (path_decks.Stage("mux2i_1", "S", (("A0", 1), ("A1", 1))), "S does not move Y when A0&A1"),
    (path_decks.Stage("mux2i_1", "S", (("A0", 1),)), "S needs A0 A1 tied, the chain ties A0"),
    (path_decks.Stage("mux2i_1", "S", (("A0", 1), ("A1", 0), ("A0", 0))), "S needs A0 A1 tied"),
    (path_decks.Stage("mux2i_1", "S", (("A0", 1), ("A1", 2))), "tied to 0 or 1"),
    (path_decks.Stage("mux2i_1", "B", (("A0", 1), ("A1", 0))), "has no input B"),
    (path_decks.Stage("xor2_1", "A", (("B", 1),)), "has no output Y"),
])
def test_untimed_tied_state_fails(stage, message):
    print(f"finding the group of {stage.label} tied to {stage.side}, which should fail with: {message}")
    cell = path_decks.read_cells(path_decks.Chain("case", (stage,)))[stage.cell]
    with pytest.raises(ObolError, match=message):
        path_decks.tied_group(stage, cell)


def test_second_path_edges():
    print("propagating both input edges along the second path")
    _, edges = plan(path_decks.SECOND)
    assert edges == {"rise": ("rise", "fall", "fall", "rise", "fall", "rise"),
                     "fall": ("fall", "rise", "rise", "fall", "rise", "fall")}


# stage delays against ngspice

def test_stage_figures_and_worst_in_both_orders():
    print("comparing three stages for both edges and picking the worst stage")
    reference = {"rise": (0.1, 0.2, 0.3), "fall": (0.1, 0.2, 0.3)}
    figures = path_report.compare_stages({"rise": (0.11, 0.2, 0.3), "fall": (0.1, 0.17, 0.3)}, reference)
    assert [(figure.index, figure.edge) for figure in figures] == [(1, "rise"), (2, "rise"), (3, "rise"),
                                                                   (1, "fall"), (2, "fall"), (3, "fall")]
    worst = path_report.worst_stage(figures)
    assert (worst.index, worst.edge) == (2, "fall") and worst.error == pytest.approx(-0.15)
    figures = path_report.compare_stages({"rise": (0.1, 0.2, 0.3), "fall": (0.12, 0.19, 0.3)}, reference)
    worst = path_report.worst_stage(figures)
    assert (worst.index, worst.edge) == (1, "fall") and worst.error == pytest.approx(0.2)


@pytest.mark.parametrize("measured, message", [
    ({"rise": (0.1, 0.2)}, "no fall stage delays"),
    ({"rise": (0.1, 0.2), "fall": (0.1,)}, "1 fall stage delays against 2"),
    ({"rise": (0.1, 0.0), "fall": (0.1, 0.2)}, "stage 2 rise delays must be positive numbers"),
    ({"rise": (0.1, 0.2), "fall": (float("nan"), 0.2)}, "stage 1 fall delays must be positive numbers"),
])
def test_missing_or_bad_stage_delay_fails(measured, message):
    print(f"comparing stage delays that should fail with: {message}")
    with pytest.raises(ObolError, match=message):
        path_report.compare_stages(measured, {"rise": (0.1, 0.2), "fall": (0.1, 0.2)})


def test_worst_of_no_stage_fails():
    print("picking the worst of no stage")
    with pytest.raises(ObolError, match="no stage delays"):
        path_report.worst_stage(())


POINTS = ("obol point rise in 0.000000\nobol point rise u1/A 0.000000\nobol point rise u1/X 0.031000\n"
          "obol point rise u2/S 0.031000\nobol point rise u2/Y 0.075000\nobol point rise out 0.075000\n"
          "obol point fall in 0.000000\nobol point fall u1/A 0.000000\nobol point fall u1/X 0.040000\n"
          "obol point fall u2/S 0.040000\nobol point fall u2/Y 0.090000\nobol point fall out 0.090000\n")
TWO = path_decks.Chain("two", (path_decks.Stage("xor2_1", "A", (("B", 1),), "X"), path_decks.Stage("mux2i_1", "S", (("A0", 1), ("A1", 0)))))


def test_stage_delays_from_points():
    print("reading the points of both paths and taking each stage's delay")
    delays = path_sta.stage_delays(TWO, path_sta.parse_points(POINTS, "log"), "log")
    assert delays["rise"] == pytest.approx((0.031, 0.044))
    assert delays["fall"] == pytest.approx((0.040, 0.050))


@pytest.mark.parametrize("text, message", [
    (POINTS.replace("u2/Y 0.090000", "u2/Y 0.09.0"), "garbled OpenSTA line"),
    (POINTS.replace("u2/Y 0.090000", "u2/Y"), "garbled OpenSTA line"),
    (POINTS.replace("u2/Y 0.090000", "u2/Y -0.090000"), "garbled OpenSTA line"),
    (POINTS.replace("point fall u1/X", "point high u1/X"), "garbled OpenSTA line"),
    (POINTS.replace("u2/S 0.040000", "u1/X 0.040000"), "printed u1/X twice on the fall path"),
    ("".join(line + "\n" for line in POINTS.splitlines() if " fall " not in line), "no pins of the path of a fall"),
])
def test_garbled_or_missing_points_fail(text, message):
    print(f"reading path points that should fail with: {message}")
    with pytest.raises(ObolError, match=message):
        path_sta.parse_points(text, "log")


def test_stage_off_the_path_fails():
    print("taking stage delays from a path that skips u2/S")
    points = path_sta.parse_points(POINTS.replace("fall u2/S", "fall u3/S"), "log")
    with pytest.raises(ObolError, match="path of a fall input edge does not pass u2/S in log"):
        path_sta.stage_delays(TWO, points, "log")


# timing groups taken by OpenSTA

GROUPS = ("obol group u1/A u1/X positive_unate 0.040000 0.045000 u1/A -> u1/X combinational !B\n"
          "obol group u1/A u1/X negative_unate 0.030000 0.031000 u1/A -> u1/X combinational B\n"
          "obol group u2/S u2/Y negative_unate 0.060000 0.070000 u2/S -> u2/Y combinational !A0*A1\n"
          "obol group u2/S u2/Y positive_unate 0.050000 0.044000 u2/S -> u2/Y combinational (A0*!A1)\n")


def test_groups_parse():
    print("reading the timing groups of two stages")
    groups = path_sta.parse_groups(GROUPS + "obol group u3/A u3/Y negative_unate 0.1 0.2 u3/A -> u3/Y combinational\n",
                               "log")
    assert [group.when for group in groups[("u1/A", "u1/X")]] == ["!B", "B"]
    assert groups[("u2/S", "u2/Y")][1] == path_sta.ArcGroup((("A0", 1), ("A1", 0)), "positive_unate", 0.05, 0.044)
    assert groups[("u3/A", "u3/Y")][0].state == ()


@pytest.mark.parametrize("text, message", [
    ("(A1*!A2)*!C1", (("A1", 1), ("A2", 0), ("C1", 0))),
    ("B&C", (("B", 1), ("C", 1))),
    ("!B", (("B", 0),)),
    ("", ()),
])
def test_condition_parse(text, message):
    print(f"reading the condition {text or '(none)'}")
    assert path_sta.parse_condition(text, "log") == message


@pytest.mark.parametrize("text", ["A|B", "!(A*B)", "A*!A", "A**B", "A+B"])
def test_condition_not_a_product_fails(text):
    print(f"reading the condition {text}, which is no product of distinct pins")
    with pytest.raises(ObolError, match=f"condition {re.escape(text)} in log"):
        path_sta.parse_condition(text, "log")


@pytest.mark.parametrize("line", [
    "obol group u1/A u1/X positive_unate 0.04 u1/A -> u1/X combinational !B",
    "obol group u1/A u1/X positive_unate 0.04 0.0x5 u1/A -> u1/X combinational !B",
    "obol group u1/A u1/X positive_unate 0.04 0.045 u1/A -> u2/X combinational !B",
    "obol group u1/A u1/X positive_unate 0.04 0.045 u1/A -> u1/X combinational !B extra",
    "obol group u1/A u1/X non_unate 0.04 0.045 u1/A -> u1/X combinational !B",
    "obol group u1/A u1/X positive_unate 0.04 nan u1/A -> u1/X combinational !B",
    "obol group u1/A u1/X positive_unate 0.04 0.0 u1/A -> u1/X combinational !B",
])
def test_garbled_group_fails(line):
    print(f"reading the garbled group line: {line}")
    with pytest.raises(ObolError, match="garbled OpenSTA line in log"):
        path_sta.parse_groups(line + "\n", "log")


def two_stage_arcs(first: float, second: float) -> tuple[path_sta.StageArc, ...]:
    """Arcs of TWO whose stages take `first` and `second` ns on both input edges."""
    _, edges = plan(TWO)
    delays = {"rise": (first, second), "fall": (first, second)}
    return path_sta.stage_arcs(TWO, edges, delays, path_sta.parse_groups(GROUPS, "log"), "log")


def test_stages_take_tied_groups():
    print("matching each stage's delay with the group of its tied state")
    arcs = two_stage_arcs(0.031, 0.044)
    rise = [arc for arc in arcs if arc.edge == "rise"]
    assert [(arc.output_edge, arc.tied.when, arc.worst.when) for arc in rise] == [("fall", "B", "!B"),
                                                                                  ("fall", "A0&!A1", "!A0&A1")]
    assert [arc.takes_tied for arc in rise] == [True, True]
    fall = [arc for arc in arcs if arc.edge == "fall"]
    assert [arc.output_edge for arc in fall] == ["rise", "rise"]
    assert [arc.takes_tied for arc in fall] == [False, False]


def test_stage_taking_worst_group_fails(tmp_path):
    print("judging a path whose mux2i_1 S stage took the worst group, not the tied one")
    arcs = [arc for arc in two_stage_arcs(0.031, 0.070) if arc.edge == "rise"]
    assert [arc.takes_tied for arc in arcs] == [True, False]
    assert arcs[1].delay == arcs[1].worst.delay("fall")
    result = made_up_result(tmp_path, dict(ARRIVALS), tuple(arcs), TWO)
    assert not result.arcs_passed and not result.passed
    assert any(line.endswith("NOT the tied group") for line in path_report.report(result))


@pytest.mark.parametrize("share, taken", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_tied_group_at_the_tolerance(share, taken, sign):
    print(f"matching a stage delay {share} of the tolerance {'above' if sign > 0 else 'below'} its group")
    arc = two_stage_arcs(0.031 + sign * share * path_sta.ARC_TOLERANCE, 0.044)[0]
    assert arc.takes_tied is taken


def test_worst_group_in_both_orders():
    print("picking the worst group with the longer group listed first and last")
    _, edges = plan(TWO)
    delays = {"rise": (0.031, 0.044), "fall": (0.031, 0.044)}
    groups = path_sta.parse_groups(GROUPS, "log")
    for order in (1, -1):
        turned = {key: value[::order] for key, value in groups.items()}
        arcs = path_sta.stage_arcs(TWO, edges, delays, turned, "log")
        assert [arc.worst.when for arc in arcs if arc.edge == "rise"] == ["!B", "!A0&A1"]


def test_no_tied_group_fails():
    print("matching stages whose tied group OpenSTA did not print, or printed twice")
    _, edges = plan(TWO)
    delays = {"rise": (0.031, 0.044), "fall": (0.031, 0.044)}
    without = path_sta.parse_groups(GROUPS.replace("combinational (A0*!A1)", "combinational (!A0*!A1)"), "log")
    with pytest.raises(ObolError, match="printed 0 timing groups from u2/S to u2/Y when A0&!A1, not one"):
        path_sta.stage_arcs(TWO, edges, delays, without, "log")
    doubled = path_sta.parse_groups(GROUPS.replace("combinational !B", "combinational B"), "log")
    with pytest.raises(ObolError, match="printed 2 timing groups from u1/A to u1/X when B, not one"):
        path_sta.stage_arcs(TWO, edges, delays, doubled, "log")
    missing = path_sta.parse_groups("".join(line + "\n" for line in GROUPS.splitlines() if "u2/S" not in line), "log")
    with pytest.raises(ObolError, match="no timing group from u2/S to u2/Y"):
        path_sta.stage_arcs(TWO, edges, delays, missing, "log")


def test_tied_group_of_other_sense_fails():
    print("matching a mux2i_1 S stage whose tied group OpenSTA calls negative_unate")
    _, edges = plan(TWO)
    delays = {"rise": (0.031, 0.044), "fall": (0.031, 0.044)}
    turned = path_sta.parse_groups(GROUPS.replace("positive_unate 0.050000", "negative_unate 0.050000"), "log")
    with pytest.raises(ObolError, match="when A0&!A1 is negative_unate, the chain takes it as positive_unate"):
        path_sta.stage_arcs(TWO, edges, delays, turned, "log")


def test_no_arcs_fails(tmp_path):
    print("judging a path result that holds no stage arcs")
    result = made_up_result(tmp_path, dict(ARRIVALS), ())
    assert not result.arcs_passed and not result.passed


# OpenSTA on the case library of two xor2_1 groups a pin, tables 0.1/0.12 ns (!B) and 0.3/0.33 ns (B)
WHEN_CASE = CASES / "path_when_groups.lib"
WHEN_CHAIN = path_decks.Chain("when", (path_decks.Stage("xor2_1", "A", (("B", 0),), "X"),
                                 path_decks.Stage("xor2_1", "A", (("B", 0),), "X")))


def test_opensta_takes_tied_group(tmp_path):
    print("timing two xor2_1 stages with B tied low in OpenSTA")
    ports, edges = plan(WHEN_CHAIN)
    netlist = tmp_path / "tied.v"
    path_sta.write_netlist(netlist, WHEN_CHAIN, ports)
    run = path_sta.run_sta(WHEN_CASE, netlist, tmp_path, "tied.log", WHEN_CHAIN, edges)
    assert not run.problems
    assert run.arrivals == pytest.approx({"rise": 0.2, "fall": 0.24}, abs=1e-6)
    arcs = path_sta.stage_arcs(WHEN_CHAIN, edges, path_sta.stage_delays(WHEN_CHAIN, run.points, "tied"), run.groups, "tied")
    assert [(arc.tied.when, arc.worst.when, arc.takes_tied) for arc in arcs] == [("!B", "B", True)] * 4


def test_opensta_takes_worst_group_with_free_side(tmp_path):
    print("timing the same stages with B left free in OpenSTA")
    _, edges = plan(WHEN_CHAIN)
    run = path_sta.run_sta(WHEN_CASE, CASES / "path_when_free.v", tmp_path, "free.log", WHEN_CHAIN, edges)
    assert not run.problems
    assert run.arrivals == pytest.approx({"rise": 0.63, "fall": 0.63}, abs=1e-6)
    arcs = path_sta.stage_arcs(WHEN_CHAIN, edges, path_sta.stage_delays(WHEN_CHAIN, run.points, "free"), run.groups, "free")
    assert not any(arc.takes_tied for arc in arcs)


def test_cell_missing_from_liberty_names_it(tmp_path):
    print("timing the second path on the case library, which holds xor2_1 alone")
    ports, edges = plan(path_decks.SECOND)
    netlist = tmp_path / "chain.v"
    path_sta.write_netlist(netlist, path_decks.SECOND, ports)
    with pytest.raises(ObolError, match="(?s)no path for a rise input edge.*module sky130_fd_sc_hd__mux2i_1 not found"):
        path_sta.run_sta(WHEN_CASE, netlist, tmp_path, "missing.log", path_decks.SECOND, edges)


# second path decks and netlist

def test_second_chain_deck_follows_senses():
    print("writing the second path's chain deck")
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(path_decks.SECOND)
    deck = path_decks.chain_deck(corner, LEVELS, path_decks.SECOND, ports, edges)
    assert "x1 in vpwr 0 0 vpwr vpwr n1 sky130_fd_sc_hd__xor2_1" in deck
    assert "x2 vpwr 0 n1 0 0 vpwr vpwr n2 sky130_fd_sc_hd__mux2i_1" in deck
    assert "x3 vpwr 0 n2 0 0 0 0 vpwr vpwr n3 sky130_fd_sc_hd__a2111oi_1" in deck
    assert "x4 vpwr 0 n3 0 0 vpwr vpwr n4 sky130_fd_sc_hd__o21ai_4" in deck

    # xor2_1 inverts, mux2i_1 S follows, the rest invert, so a rising input gives a rising end
    assert "meas tran delay_rise TRIG v(in) VAL=0.9 RISE=1 TARG v(out) VAL=0.9 RISE=1" in deck
    assert "meas tran stage1_rise TRIG v(in) VAL=0.9 RISE=1 TARG v(n1) VAL=0.9 FALL=1" in deck
    assert "meas tran stage2_rise TRIG v(n1) VAL=0.9 FALL=1 TARG v(n2) VAL=0.9 FALL=1" in deck
    assert "meas tran stage3_fall TRIG v(n2) VAL=0.9 RISE=1 TARG v(n3) VAL=0.9 FALL=1" in deck
    assert "meas tran delay_fall TRIG v(in) VAL=0.9 FALL=1 TARG v(out) VAL=0.9 FALL=1" in deck


def test_second_stage_deck_follows_senses():
    print("writing the second path's lone stage deck")
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(path_decks.SECOND)
    deck = path_decks.stages_deck(corner, LEVELS, path_decks.SECOND, ports, edges, made_up_waves(path_decks.SECOND))
    assert "meas tran lone2_rise TRIG v(s2_0) VAL=0.9 FALL=1 TARG v(s2_1) VAL=0.9 FALL=1" in deck
    assert "meas tran lone2_fall TRIG v(s2_0) VAL=0.9 RISE=1 TARG v(s2_1) VAL=0.9 RISE=1" in deck
    assert "xs2_3 s2_1 vpwr 0 0 0 0 0 vpwr vpwr s2_2 sky130_fd_sc_hd__a2111oi_1" not in deck
    assert "xs2_3 vpwr 0 s2_1 0 0 0 0 vpwr vpwr s2_2 sky130_fd_sc_hd__a2111oi_1" in deck


def test_decks_need_an_edge_on_each_net():
    print("writing a chain deck with one edge short")
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(path_decks.SECOND)
    edges["fall"] = edges["fall"][:-1]
    with pytest.raises(ObolError, match="needs an edge on each of its 6 nets for a fall input"):
        path_decks.chain_deck(corner, LEVELS, path_decks.SECOND, ports, edges)


def test_second_netlist_ties_side_inputs(tmp_path):
    print("writing the second path's netlist")
    ports, _ = plan(path_decks.SECOND)
    netlist = tmp_path / "chain.v"
    path_sta.write_netlist(netlist, path_decks.SECOND, ports)
    text = netlist.read_text()
    assert "sky130_fd_sc_hd__xor2_1 u1 (.A(in), .B(1'b1), .X(n1));" in text
    assert "sky130_fd_sc_hd__mux2i_1 u2 (.A0(1'b1), .A1(1'b0), .S(n1), .Y(n2));" in text
    assert ("sky130_fd_sc_hd__a2111oi_1 u3 (.A1(1'b1), .A2(1'b0), .B1(n2), .C1(1'b0), .D1(1'b0), .Y(n3));"
            in text)
    assert "sky130_fd_sc_hd__o21ai_4 u4 (.A1(1'b1), .A2(1'b0), .B1(n3), .Y(n4));" in text


# the fanout path

def test_fanout_netlist_drives_the_other_receivers(tmp_path):
    print("writing the fanout path's netlist")
    ports, _ = plan(path_decks.FANOUT)
    netlist = tmp_path / "chain.v"
    path_sta.write_netlist(netlist, path_decks.FANOUT, ports)
    text = netlist.read_text()
    assert "module chain (in, out, fo1, fo2, fo3);" in text and "  output out, fo1, fo2, fo3;" in text
    assert "wire" not in text
    assert ("sky130_fd_sc_hd__a2111oi_1 u1 (.A1(in), .A2(1'b1), .B1(1'b0), .C1(1'b0), .D1(1'b0), .Y(out));"
            in text)
    assert "sky130_fd_sc_hd__o21ai_4 f1 (.A1(1'b1), .A2(1'b1), .B1(out), .Y(fo1));" in text
    assert "sky130_fd_sc_hd__o21ai_4 f2 (.A1(1'b0), .A2(1'b1), .B1(out), .Y(fo2));" in text
    assert "sky130_fd_sc_hd__o21ai_4 f3 (.A1(1'b1), .A2(1'b0), .B1(out), .Y(fo3));" in text


def fanout_lines(deck: str) -> list[str]:
    return [line for line in deck.splitlines() if "sky130_fd_sc_hd__o21ai_4" in line or line.startswith("c")]


def test_fanout_decks_load_the_end_with_the_other_receivers():
    print("writing the fanout path's chain and lone stage decks")
    corner = kit.corner("tt_025C_1v80")
    ports, edges = plan(path_decks.FANOUT)
    chain = fanout_lines(path_decks.chain_deck(corner, LEVELS, path_decks.FANOUT, ports, edges))
    assert chain == ["cload out 0 5e-15",
                     "xfo1 vpwr vpwr out 0 0 vpwr vpwr fo1 sky130_fd_sc_hd__o21ai_4", "cfo1 fo1 0 2e-15",
                     "xfo2 0 vpwr out 0 0 vpwr vpwr fo2 sky130_fd_sc_hd__o21ai_4", "cfo2 fo2 0 2e-15",
                     "xfo3 vpwr 0 out 0 0 vpwr vpwr fo3 sky130_fd_sc_hd__o21ai_4", "cfo3 fo3 0 2e-15"]
    lone = fanout_lines(path_decks.stages_deck(corner, LEVELS, path_decks.FANOUT, ports, edges,
                                               made_up_waves(path_decks.FANOUT)))
    assert lone == [line.replace("out", "s1_1").replace("fo", "s1_fo").replace("cload", "cs1")
                    for line in chain]


def test_fanout_receiver_that_cannot_move_fails():
    print("planning a fanout path whose o21ai_4 has A1 and A2 low, where B1 does not move Y")
    chain = path_decks.Chain("bad", path_decks.FANOUT.stages, (path_decks.Stage("o21ai_4", "B1", (("A1", 0), ("A2", 0))),))
    with pytest.raises(ObolError, match="does not move Y"):
        plan(chain)


# report and command

def test_report_shows_each_stage_beside_path(tmp_path):
    print("reporting a made-up result of the first path")
    lines = path_report.report(made_up_result(tmp_path, dict(ARRIVALS)))
    text = "\n".join(lines)
    print(text)
    stage_rows = [line for line in lines
                  if re.match(r"^[1-5]\s+\S+ \S+.*\s+0\.0460\s+0\.0460\s+\+0\.00\s+0\.0820\s+0\.0820\s+\+0\.00$", line)]
    assert len(stage_rows) == 5
    assert re.search(r"^path\s+0\.2263\s+0\.2300\s+-1\.61\s+0\.4067\s+0\.4100\s+-0\.81$", text, re.MULTILINE)
    assert "worst stage, OpenSTA against the ngspice chain: stage 1 inv_1 A, rise input, +0.00%" in text
    assert "OpenSTA takes the delay of the group of the tied state at every stage, within 1e-05 ns: PASS" in text
    assert "lone stage sums fail with the chain's edges swapped and with each stage doubled: PASS" in text
    assert lines[-1] == "first path: PASS"


def fake_check(outcomes: dict[str, object]):
    """A path check that returns a made-up result, failing or stopping by path name."""
    def check(liberty, build, chain):
        outcome = outcomes[chain.name]
        if isinstance(outcome, ObolError):
            raise outcome
        sdf = dict(ARRIVALS) if outcome == "PASS" else {"rise": 0.0, "fall": 0.0}
        return made_up_result(Path(build), sdf, chain=chain)
    return check


@pytest.mark.parametrize("outcomes, code", [
    ({"first": "PASS", "second": "PASS", "fanout": "PASS"}, 0),
    ({"first": "PASS", "second": "FAIL", "fanout": "PASS"}, 1),
    ({"first": "FAIL", "second": "PASS", "fanout": "PASS"}, 1),
    ({"first": "PASS", "second": "PASS", "fanout": "FAIL"}, 1),
    ({"first": ObolError("made up"), "second": "PASS", "fanout": "PASS"}, 2),
    ({"first": "PASS", "second": ObolError("made up"), "fanout": "PASS"}, 2),
])
def test_command_passes_only_when_every_path_passes(tmp_path, monkeypatch, capsys, outcomes, code):
    print(f"running the command on made-up paths {outcomes}")
    monkeypatch.setattr(path_report, "check", fake_check(outcomes))
    assert path_report.main_path(["--liberty", "a.lib", "--build", str(tmp_path)]) == code
    output = capsys.readouterr().out
    for name, outcome in outcomes.items():
        assert f"timed path {name}: {'ERROR' if isinstance(outcome, ObolError) else outcome}" in output


def test_command_runs_one_path_by_name(tmp_path, monkeypatch, capsys):
    print("running the command on the second path only")
    monkeypatch.setattr(path_report, "check", fake_check({"first": ObolError("not run"), "second": "PASS",
                                                          "fanout": ObolError("not run")}))
    assert path_report.main_path(["--liberty", "a.lib", "--build", str(tmp_path), "--path", "second"]) == 0
    assert "timed path first" not in capsys.readouterr().out


# every path on the project's Liberty in OpenSTA
# The ngspice side of each path, OpenSTA against the chain and the lone stages against it, runs in
# CI's `obol-noise path` step, which fails unless every check of path_report.PathResult.passed holds.

@pytest.fixture(scope="module")
def timed(tmp_path_factory, project_liberty):
    """Each path timed in OpenSTA on the project's Liberty, run on first use; a path that stops stops each of its tests."""
    done = {}

    def result(name: str) -> tuple[path_decks.Chain, path_sta.StaTiming]:
        chain = next(chain for chain in path_decks.CHAINS if chain.name == name)
        if name not in done:
            print(f"timing the {name} path in OpenSTA on {project_liberty}")
            try:
                done[name] = path_sta.time_in_sta(project_liberty, tmp_path_factory.mktemp("path") / name, chain)
            except ObolError as error:
                done[name] = error
        if isinstance(done[name], ObolError):
            raise done[name]
        return chain, done[name]
    return result


@pytest.fixture(params=[chain.name for chain in path_decks.CHAINS])
def measured(request, timed):
    return timed(request.param)


def test_sdf_reads_back(measured):
    chain, sta = measured
    print(f"checking the SDF arrivals and the OpenSTA logs of the {chain.name} path: "
          f"{sta.written.arrivals} computed, {sta.annotated.arrivals} read back")
    assert path_sta.sdf_agrees(sta.written.arrivals, sta.annotated.arrivals)
    assert not sta.written.problems and not sta.annotated.problems


def test_opensta_takes_tied_groups(measured):
    chain, sta = measured
    print(f"checking the timing group OpenSTA took at each stage of the {chain.name} path")
    for arc in sta.arcs:
        print(f"stage {arc.index} {arc.stage.label} {arc.edge} in: {arc.delay:.6f} ns on the path, "
              f"{arc.tied.delay(arc.output_edge):.6f} ns when {arc.tied.when}, "
              f"worst {arc.worst.delay(arc.output_edge):.6f} ns when {arc.worst.when}")
    assert len(sta.arcs) == 2 * len(chain.stages)
    assert all(arc.takes_tied for arc in sta.arcs)


def tamper(text: str, index: int, stage: path_decks.Stage, state: tuple[tuple[str, int], ...]) -> tuple[str, dict[str, float]]:
    """SDF text with one group's delays doubled on stage `index`, and that group's max delays by output edge.

    OpenSTA writes each delay as min::max, which differ where the min and max
    slews at the stage's input differ.
    """
    start = text.index(f"(INSTANCE u{index})")
    condition = " && ".join(f"{pin} == 1'b{value}" for pin, value in state)
    pattern = (re.escape(f"(COND {condition}") + r"\s+" if state else "")
    pattern += rf"\(IOPATH {stage.pin} {stage.output} \(([\d.]+)::([\d.]+)\) \(([\d.]+)::([\d.]+)\)\)"
    match = re.compile(pattern).search(text, start)
    assert match and text.find("(INSTANCE", start + 1, match.start()) == -1, f"no IOPATH of u{index} when {condition}"
    values = [float(match.group(number)) for number in range(1, 5)]
    doubled = re.sub(r"\(([\d.]+)::([\d.]+)\) \(([\d.]+)::([\d.]+)\)\)$",
                     "({:.6f}::{:.6f}) ({:.6f}::{:.6f}))".format(*(2 * value for value in values)), match.group(0))
    return text[:match.start()] + doubled + text[match.end():], {"rise": values[1], "fall": values[3]}


def read_tampered(liberty: Path, chain: path_decks.Chain, sta: path_sta.StaTiming, tmp_path: Path, text: str) -> path_sta.StaRun:
    tampered = tmp_path / "tampered.sdf"
    tampered.write_text(text)
    shutil.copyfile(sta.netlist, tmp_path / "chain.v")
    _, edges = plan(chain)
    return path_sta.run_sta(liberty, tmp_path / "chain.v", tmp_path, "tampered.log", chain, edges, sdf_in=tampered)


def test_tampered_sdf_moves_arrival(measured, project_liberty, tmp_path):
    chain, sta = measured
    index = min(2, len(chain.stages))
    stage = chain.stages[index - 1]
    print(f"doubling the {stage.label} delays of the tied group in the SDF and reading it back")
    tampered, delays = tamper(sta.sdf.read_text(), index, stage, stage.side)
    run = read_tampered(project_liberty, chain, sta, tmp_path, tampered)
    _, edges = plan(chain)
    assert not run.problems
    for edge in path_decks.EDGES:
        assert abs(run.arrivals[edge] - sta.written.arrivals[edge] - delays[edges[edge][index]]) < 5e-6


def test_tampered_untied_groups_leave_arrival(timed, project_liberty, tmp_path):
    chain, sta = timed("second")
    print("doubling the delays of every other group of each second path stage in the SDF and reading it back")
    tampered = sta.sdf.read_text()
    count = 0
    groups = path_sta.parse_groups((sta.netlist.parent / "sta_write.log").read_text(), "log")
    for index, stage in enumerate(chain.stages, start=1):
        arcs = [arc for arc in sta.arcs if arc.index == index]
        for group in groups[(path_decks.pin_name(index, stage.pin), path_decks.pin_name(index, stage.output))]:
            if group != arcs[0].tied:
                tampered, _ = tamper(tampered, index, stage, group.state)
                count += 1
    print(f"doubled {count} groups")
    assert count >= 4
    run = read_tampered(project_liberty, chain, sta, tmp_path, tampered)
    assert not run.problems
    for edge in path_decks.EDGES:
        assert abs(run.arrivals[edge] - sta.written.arrivals[edge]) < 5e-6


def test_free_side_inputs_lengthen_second_path(timed, project_liberty, tmp_path):
    chain, sta = timed("second")
    print("timing the second path in OpenSTA with every side input left free")
    text = sta.netlist.read_text()
    sides = []

    # turn each tied side input into an input port
    def free(match: re.Match) -> str:
        sides.append(f"side{len(sides) + 1}")
        return sides[-1]

    text = re.sub(r"1'b[01]", free, text)
    text = text.replace("module chain (in, out);", f"module chain (in, out, {', '.join(sides)});")
    text = text.replace("  input in;", f"  input in, {', '.join(sides)};")
    netlist = tmp_path / "free.v"
    netlist.write_text(text)
    _, edges = plan(chain)
    run = path_sta.run_sta(project_liberty, netlist, tmp_path, "free.log", chain, edges)
    print(f"tied {sta.written.arrivals}, free {run.arrivals}, ns")
    assert len(sides) == 9 and not run.problems
    for edge in path_decks.EDGES:
        assert run.arrivals[edge] > sta.written.arrivals[edge] + path_sta.SDF_TOLERANCE


def test_sdf_reads_clean(measured, project_liberty):
    chain, sta = measured
    print(f"reading the {chain.name} chain's SDF and its netlist in OpenSTA")
    assert sta.sdf.with_suffix(".v").is_file()
    assert sta.sdf.parent.name == chain.name
    result = flows.check_sta_reads(project_liberty, [sta.sdf])
    assert result.passed, "\n".join(result.problems)
