"""ngspice bisection deck and its reader"""

import math

import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.noise import bisection, reference
from obol_noise.errors import ObolError
from obol_noise.noise.pulse import EDGE, START, window_end

TT_27 = kit.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
VDD = TT_27.vdd
LOAD = 2e-15
NAND4_1 = netlist.read_cell("nand4_1")
NAND4_1_D = next(group for group in sensitize.timing_groups(NAND4_1) if group.pin == "D")
REQUESTS = [reference.Request("rise", 1.8), reference.Request("rise", 1.08)]

# made-up critical durations of the two requests
EDGES = (36e-12, 81.4e-12)

# a made-up delay of 40 ps, whose window is 3 x 40 + 50 = 170 ps by hand
DELAY = 40e-12
SETTLE = 170e-12


def test_deck_fills_every_field_and_declares_its_stops():
    print("render nand4_1 D with two bisections")
    job = reference.bisection_job(NAND4_1, NAND4_1_D, TT_27, LOAD, REQUESTS)
    deck = job.deck
    assert "{{" not in deck and "}}" not in deck
    assert deck.startswith("* Noise bisections nand4_1 D to Y when A&B&C\n")
    assert "\ncompose peaks values 1.8 1.08 0\n" in deck and "\ncompose lows values 1e-11 1e-11 0\n" in deck
    assert "\ncompose highs values 2e-09 2e-09 0\n" in deck
    assert "\n      stop when v(out_y) lt $&level\n" in deck and "\n    delete all\n" in deck
    assert "\n    let stop = ceil((2e-11 + 1e-11 + duration + arc_settle) / 1e-12 - 1e-6) * 1e-12\n" in deck

    print("the deck measures its delay from the low rail before the bisections, with the curve deck's lines")
    assert "\nlet arc_rest = 0\nlet arc_other = 1.8\n" + reference.delay_lines(NAND4_1, NAND4_1_D, VDD) in deck
    assert "\nalter @vin_d[pulse] = [ $&arc_rest $&arc_other 2e-11 1e-11 1e-11 1 2 ]\n" in deck
    assert "\n  stop when v(out_y) gt 0.9\n" in deck and "\nlet arc_settle = 3 * arc_delay + 5e-11\n" in deck
    assert deck.index("let arc_settle") < deck.index("while job")
    assert "\n      if bracket le 2.5e-13 * (1 + 1e-06)\n" in deck and "\n        if steps ge 40\n" in deck
    assert "\n    if width lt 1e-16\n" in deck
    assert "shell cp" not in deck
    assert job.checks == {"done_bisections": 2.0} and job.stop_step == 1e-12

    print("the clocked deck copies its CPU counters around the bisections")
    clocked = reference.bisection_job(NAND4_1, NAND4_1_D, TT_27, LOAD, REQUESTS, clock=True).deck
    assert "\nshell cp /proc/$$/stat clock_start.txt\nrusage accept rejected traniter\n" in clocked
    assert "\nshell cp /proc/$$/stat clock_end.txt\nrusage accept rejected traniter\n" in clocked
    assert clocked.index("let arc_settle") < clocked.index("clock_start.txt") < clocked.index("while job")
    assert clocked.index("while job") < clocked.index("clock_end.txt")

    print("a falling pulse measures from the high rail")
    falling = reference.bisection_job(NAND4_1, NAND4_1_D, TT_27, LOAD, [reference.Request("fall", 1.8)]).deck
    assert "\nlet arc_rest = 1.8\nlet arc_other = 0\n" in falling


@pytest.mark.parametrize("change, message", [
    ({"requests": []}, "no bisections"),
    ({"requests": [reference.Request("rise", 1.9)]}, "does not fit a 1.8 V cell"),
    ({"requests": [reference.Request("rise", 1.8, 5e-12)]}, "does not fit"),
    ({"requests": [reference.Request("up", 1.8)]}, "polarity must be rise or fall"),
    ({"requests": [reference.Request("rise", 1.8), reference.Request("fall", 1.8)]},
     "measures one arc's delay, but its bisections are of fall and rise pulses"),
    ({"load": math.nan}, "load must be above 0 F"),
])
def test_bisection_job_rejects_garbled_requests(change, message):
    print(f"request that should fail with: {message}")
    request = dict(cell=NAND4_1, group=NAND4_1_D, corner=TT_27, load=LOAD, requests=REQUESTS) | change
    with pytest.raises(ObolError, match=message):
        reference.bisection_job(**request)


def delay_prints(delay: float = DELAY, settle: float = SETTLE) -> dict[str, list[float]]:
    """What the delay lines print for a made-up arc: the input at half VDD at 25 ps, the output a delay later,
    and the run's stop 0.4 ps after that."""
    output = START + EDGE / 2 + delay
    return {"arc_crossed": [1.0], "arc_input": [START + EDGE / 2], "arc_output": [output], "arc_end": [output + 0.4e-12],
            "arc_delay": [delay], "arc_settle": [settle]}


def printed(edges=EDGES, settle=SETTLE) -> dict[str, list[float]]:
    """What the deck prints for made-up cells that fail from each edge on, rising to a failure 30 ps after
    the pulse's start, with every stop at the end of `settle`."""
    values = delay_prints()
    values |= {f"run_{name}": [] for name in reference.RUN_VALUES}
    for number, (request, edge) in enumerate(zip(REQUESTS, edges)):
        def failing(duration):
            failed = duration >= edge
            stop = bisection.round_value(window_end(START + EDGE + duration, settle))
            crossing = START + 30e-12 if failed else 0.0
            for name, value in (("duration", duration), ("stop", stop), ("end", crossing + 0.4e-12 if failed else stop),
                                ("failed", float(failed)), ("fired", float(failed)), ("crossing", crossing)):
                values[f"run_{name}"].append(value)
            return duration, failed
        found = bisection.bisect(request.low, request.high, bisection.DURATION_RESOLUTION, failing)
        for name, value in (("steady", VDD), ("level", 1.35), ("low", found.low), ("high", found.high),
                            ("steps", found.steps), ("outcome", found.outcome)):
            values[f"{name}_{number}"] = [float(value)]
    values["done_bisections"] = [2.0]
    return values


def read(values, settle=None):
    return reference.read_bisections(values, REQUESTS, TT_27, "made up", settle)[1]


def test_read_bisections_replays_each_bisection():
    window, found = reference.read_bisections(printed(), REQUESTS, TT_27, "made up")
    print(f"window {window.settle * 1e12:g} ps from a delay of {window.delay * 1e12:g} ps")
    assert window.delay == DELAY and window.settle == pytest.approx(SETTLE, rel=1e-12)
    for run, edge in zip(found, EDGES):
        print(f"{run.request}: {run.result.describe()} in {len(run.runs)} runs")
        assert run.result.converged and run.result.low < edge <= run.result.high
        assert run.runs[0].duration == 10e-12 and run.runs[1].duration == 2e-9
        assert run.steady == VDD and run.level == 1.35
    assert sum(len(run.runs) for run in found) == len(printed()["run_duration"])


def test_read_bisections_names_a_bracket_of_one_outcome():
    found = read(printed((5e-12, 3e-9)))
    assert found[0].result.outcome == bisection.LOW_FAILS and len(found[0].runs) == 1
    assert found[1].result.outcome == bisection.HIGH_PASSES and len(found[1].runs) == 2


def garbled(change, values=None) -> dict[str, list[float]]:
    values = printed() if values is None else values
    change(values)
    return values


@pytest.mark.parametrize("change, message", [
    (lambda values: values["run_end"].pop(), "every run prints each once"),
    (lambda values: values["run_stop"].__setitem__(3, 5e-10), "not at the pulse's end plus the window"),
    (lambda values: values["run_fired"].__setitem__(0, 1.0), "never reached the failure level"),
    (lambda values: values["run_failed"].__setitem__(1, 0.5), "not 0 or 1"),
    (lambda values: values["run_crossing"].__setitem__(1, 1e-11), "lies outside its run"),
    (lambda values: values["run_crossing"].__setitem__(0, 3e-11), "passed but printed a failure time"),
    (lambda values: values["high_0"].__setitem__(0, 36.5e-12), "but its runs give"),
    (lambda values: [values["run_duration"].__setitem__(2, 1.2e-9), values["run_stop"].__setitem__(2, 1.4e-9)],
     "but the bisection asks for"),
    (lambda values: values["steps_1"].__setitem__(0, 12.0), "but its runs give"),
    (lambda values: values["level_0"].__setitem__(0, 0.45), "failure level 0.45 V differs"),
    (lambda values: values.pop("outcome_1"), "printed 0 values of outcome_1"),
    (lambda values: values.__setitem__("steps_2", [1.0]), "steps_2 is printed but the job runs 2 bisections"),
    (lambda values: [values[f"run_{name}"].append(values[f"run_{name}"][-1]) for name in reference.RUN_VALUES],
     "runs are left after the last bisection"),
    (lambda values: values.pop("arc_delay"), "printed 1 arc_crossed, 1 arc_input, 1 arc_output, 1 arc_end, 0 arc_delay"),
    (lambda values: values["arc_delay"].__setitem__(0, math.nan), "not a finite number"),
    (lambda values: values["arc_delay"].__setitem__(0, -40e-12), "arc delay -4e-11 s is not above 0 s"),
    (lambda values: values["arc_delay"].__setitem__(0, 30e-12), "printed a delay of 30 ps, but its crossings lie 40 ps"),
    (lambda values: values["arc_crossed"].__setitem__(0, 0.0), "the output never passed half VDD within 10 ns"),
    (lambda values: values["arc_end"].__setitem__(0, values["arc_output"][0] + 1.1e-12), "not within one 1 ps step"),
    (lambda values: values["arc_input"].__setitem__(0, 31e-12), "outside its edge from 20 to 30 ps"),
])
def test_read_bisections_rejects_garbled_prints(change, message):
    print(f"print that should fail with: {message}")
    with pytest.raises(ObolError, match=message):
        read(garbled(change))


def test_read_bisections_recomputes_the_window_from_the_delay():
    print("a deck that printed a 90 ps window and stopped by it, where its 40 ps delay gives 170 ps")
    short = garbled(lambda values: values["arc_settle"].__setitem__(0, 90e-12), printed(settle=90e-12))
    with pytest.raises(ObolError, match=r"settling window is 90 ps, but its delay of 40 ps gives 170 ps"):
        read(short)

    print("the same stops with the window printed right: the first stop is 90 ps past the pulse")
    with pytest.raises(ObolError, match=r"run 0 \(10 ps\): the deck stops at 1.3e-10 s, not at .* 2.1e-10 s"):
        read(garbled(lambda values: None, printed(settle=90e-12) | delay_prints()))

    print("a window that the caller takes must be the deck's own, just past it in both directions")
    assert len(read(printed(), SETTLE)) == 2
    for given in (SETTLE * (1 + 1e-8), SETTLE * (1 - 1e-8), 90e-12):
        with pytest.raises(ObolError, match="measured a settling window of 170 ps, but this run takes"):
            read(printed(), given)


# clock

def stat_line(user: int, system: int) -> str:
    """A /proc stat line whose command name holds a space and a parenthesis."""
    fields = ["S", "1", "2", "3", "0", "-1", "4194304", "81", "0", "0", "0", str(user), str(system)] + ["0"] * 30
    return "12100 (ngspice (b)) " + " ".join(fields) + "\n"


def clocked_folder(tmp_path, start=(100, 20), end=(180, 25), counts=((151, 3, 385), (12392, 89, 35323))):
    (tmp_path / "clock_start.txt").write_text(stat_line(*start))
    (tmp_path / "clock_end.txt").write_text(stat_line(*end))
    lines = []
    for accepted, rejected, iterations in counts:
        lines += [f"Accepted timepoints = {accepted}", "", f"Rejected timepoints = {rejected}", "",
                  f"Transient iterations = {iterations}"]
    (tmp_path / "deck.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_read_clock_takes_cpu_and_steps_between_its_two_points(tmp_path):
    # hand value: 85 ticks at 100 a second
    clock = reference.read_clock(clocked_folder(tmp_path))
    assert clock.cpu == pytest.approx(85 / __import__("os").sysconf("SC_CLK_TCK"))
    assert (clock.accepted, clock.rejected, clock.iterations) == (12241, 86, 34938)


@pytest.mark.parametrize("options, message", [
    ({"end": (90, 20)}, "do not rise"),
    ({"counts": ((151, 3, 385),)}, "1 lines of accepted time points"),
    ({"counts": ((151, 3, 385), (150, 89, 35323))}, "accepted counts 151 and 150 do not rise"),
])
def test_read_clock_rejects_garbled_clocks(tmp_path, options, message):
    with pytest.raises(ObolError, match=message):
        reference.read_clock(clocked_folder(tmp_path, **options))


def test_read_clock_needs_its_files(tmp_path):
    folder = clocked_folder(tmp_path)
    (folder / "clock_end.txt").write_text("12100 (ngspice) S 1\n")
    with pytest.raises(ObolError, match="is no /proc stat line"):
        reference.read_clock(folder)
    (folder / "clock_end.txt").unlink()
    with pytest.raises(ObolError, match="no clock file"):
        reference.read_clock(folder)
    with pytest.raises(ObolError, match="no ngspice log"):
        reference.read_clock(tmp_path / "missing")


def test_runner_accepts_the_printed_runs():
    print("the made-up prints through the runner's own check")
    text = "".join(f"{name} = {value!r}\n" for name, numbers in printed().items() for value in numbers)
    job = reference.bisection_job(NAND4_1, NAND4_1_D, TT_27, LOAD, REQUESTS)
    values = runner.check_log(job, text, 0)
    assert len(read(values)) == 2


def test_window_ends_on_the_next_whole_picosecond():
    from obol_noise.noise.pulse import window_end

    # a2111oi_1 C1 falling at 2 fF: 2030 ps of pulse and 473.495 ps of window, which ngspice's
    # six digits made a stop of 2503.5 ps
    print("window ends")
    assert window_end(2030e-12, 473.495e-12) == pytest.approx(2504e-12, abs=1e-21)
    assert window_end(2030e-12, 240e-12) == pytest.approx(2270e-12, abs=1e-21)
    assert window_end(2030e-12, 240.01e-12) == pytest.approx(2271e-12, abs=1e-21)
    assert window_end(30e-12, 49.99e-12) == pytest.approx(80e-12, abs=1e-21)
