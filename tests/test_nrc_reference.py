"""Noise rejection curves in ngspice"""

import math
from pathlib import Path

import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.noise import bisection, nrc, nrc_reference, reference, windows
from obol_noise.errors import ObolError
from obol_noise.noise.pulse import EDGE, START, window_end

CASES = Path(__file__).parent / "cases"
TT_27 = kit.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
VDD = TT_27.vdd
LOAD = 2e-15

# a made-up delay of 40 ps, whose window is 3 x 40 + 50 = 170 ps by hand
DELAY = 40e-12
SETTLE = 170e-12

INV_1 = netlist.read_cell("inv_1")
INV_1_A = sensitize.timing_groups(INV_1)[0]
NAND2_1 = netlist.read_cell("nand2_1")


def inv_1_job(**options) -> runner.Job:
    return nrc_reference.reference_job(INV_1, INV_1_A, TT_27, LOAD, "rise", **options)


# deck

def test_deck_fills_every_field_and_declares_its_end():
    print("render inv_1 A rise")
    job = inv_1_job()
    deck = job.deck
    assert "{{" not in deck and "}}" not in deck
    assert deck.startswith("* Noise rejection curve inv_1 A to Y when always rise\n")
    assert f'\n.lib "{kit.model_library().resolve()}" tt\n.include "{kit.cell_netlist().resolve()}"\n.temp 27\n' in deck
    assert "\ncompose fixed_durations values 2e-09 1e-09 3e-10 1e-10 1e-11 0\n" in deck
    assert "\ncompose shape values 0 0 2e-11 1e-11 1e-11 0 1\n" in deck
    assert "\n    let peak = height\n" in deck and "\n    alter @vin_a[pulse] = pulse_values\n" in deck
    assert "\nlet height_low = 0.18\n" in deck and "\n    let high = 1.8\n" in deck
    assert "\n    let stop = ceil((2e-11 + 1e-11 + duration + arc_settle) / 1e-12 - 1e-6) * 1e-12\n" in deck
    assert "\n    let fixed = ceiling - (number - 5 + 1) * spacing\n" in deck
    assert "\n    let spacing = (ceiling - bottom) / 13\n" in deck and "\n  if number ge 17\n" in deck
    assert "shell cp" not in deck
    assert job.checks == {"done_curve": 1.0} and job.stop_step == 1e-12
    assert job.files == (kit.model_library().resolve(), kit.cell_netlist().resolve())

    print("the deck measures its delay with the bisection deck's lines before the curve")
    assert "\nlet arc_rest = 0\nlet arc_other = 1.8\n" + reference.delay_lines(INV_1, INV_1_A, VDD) in deck
    assert deck.index("let arc_settle") < deck.index("while going") and "curve_settle" not in deck

    print("the falling pulse starts from VDD and the clocked deck keeps its CPU counters after the delay")
    falling = nrc_reference.reference_job(INV_1, INV_1_A, TT_27, LOAD, "fall", clock=True).deck
    assert "\ncompose shape values 1.8 0 2e-11 1e-11 1e-11 0 1\n" in falling
    assert "\n    let peak = 1.8 - height\n" in falling and "\nlet arc_rest = 1.8\nlet arc_other = 0\n" in falling
    assert falling.index("let arc_settle") < falling.index("clock_start.txt") < falling.index("while going")
    assert falling.index("while going") < falling.index("clock_end.txt")


@pytest.mark.parametrize("change, message", [
    ({"polarity": "up"}, "polarity must be rise or fall"),
    ({"load": math.nan}, "load must be above 0 F"),
    ({"header": CASES / "nrc_header.spice"}, "header and netlist go together"),
])
def test_reference_job_rejects_garbled_requests(change, message):
    print(f"request that should fail with: {message}")
    request = dict(cell=INV_1, group=INV_1_A, corner=TT_27, load=LOAD, polarity="rise") | change
    with pytest.raises(ObolError, match=message):
        nrc_reference.reference_job(**request)


# sign-off header and netlist

def subcircuit(name: str) -> str:
    """One cell's subcircuit block as the kit's netlist holds it."""
    lines = kit.cell_netlist().read_text().splitlines()
    first = lines.index(next(line for line in lines if line.startswith(f".subckt {kit.full_name(name)} ")))
    last = next(index for index in range(first, len(lines)) if lines[index].startswith(".ends"))
    return "\n".join(lines[first:last + 1]) + "\n"


def signoff_files(folder: Path, header_change=lambda text: text, cells=("nand2_1", "inv_1")) -> tuple[Path, Path]:
    """A header with the kit's root filled in and a netlist of the cells' kit subcircuits."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    text = (CASES / "nrc_header.spice").read_text().replace("<PDK_ROOT>", str(kit.pdk_root()))
    header.write_text(header_change(text))
    cell_netlist = folder / "netlist.spice"
    cell_netlist.write_text("".join(subcircuit(name) for name in cells))
    return header, cell_netlist


def test_deck_pastes_the_header_and_netlist(tmp_path):
    print("render inv_1 A rise with a sign-off header and netlist")
    header, cell_netlist = signoff_files(tmp_path / "first")
    job = inv_1_job(header=header, netlist=cell_netlist)
    assert header.read_text().rstrip("\n") + "\n" + cell_netlist.read_text().rstrip("\n") + "\n" in job.deck
    assert ".lib " not in job.deck and str(tmp_path) not in job.deck and "\n.temp 27\n" in job.deck
    included = sorted({Path(line.split()[1]).resolve() for line in header.read_text().splitlines()
                       if line.startswith(".include")})
    assert len(included) == 13 and sorted(job.files) == included

    print("the same files in another folder give the same deck and run key")
    moved_header, moved_netlist = signoff_files(tmp_path / "second")
    moved = inv_1_job(header=moved_header, netlist=moved_netlist)
    version = runner.ngspice_version()
    assert moved.deck == job.deck and runner.job_key(moved, version) == runner.job_key(job, version)
    assert runner.job_key(job, version) != runner.job_key(inv_1_job(), version)


@pytest.mark.parametrize("header_change, cells, message", [
    (lambda text: text.replace(".temp 27", ".temp 125"), ("inv_1",),
     r"sets .temp 125, but corner tt_027C_1v80 is at 27 C"),
    (lambda text: text.replace(".temp 27", ".temp 27.01"), ("inv_1",), "sets .temp 27.01"),
    (lambda text: text.replace(".temp 27\n", ""), ("inv_1",), r"sets .temp 0 times"),
    (lambda text: text.replace(".temp 27", ".temp hot"), ("inv_1",), "'hot' is not a number"),
    (lambda text: text.replace(".param vdd=1.8", ".param vdd=1.6"), ("inv_1",), "sets vdd=1.6"),
    (lambda text: text, ("nand2_1",), "no subcircuit of that name"),
    (lambda text: text.replace(str(kit.pdk_root()) + "/", "", 1), ("inv_1",), "is not absolute"),
    (lambda text: text.replace("models_bjt.spice", "models_none.spice"), ("inv_1",), "which does not exist"),
    (lambda text: text + ".end\n", ("inv_1",), "would end the deck"),
])
def test_signoff_files_that_do_not_fit_fail(tmp_path, header_change, cells, message):
    print(f"header and netlist that should fail with: {message}")
    header, cell_netlist = signoff_files(tmp_path, header_change, cells)
    with pytest.raises(ObolError, match=message):
        inv_1_job(header=header, netlist=cell_netlist)


def test_netlist_with_other_ports_fails(tmp_path):
    print("a netlist whose inv_1 names its ports in another order")
    header, cell_netlist = signoff_files(tmp_path)
    cell_netlist.write_text(cell_netlist.read_text().replace("inv_1 A VGND VNB VPB VPWR Y", "inv_1 A VNB VGND VPB VPWR Y"))
    with pytest.raises(ObolError, match="has ports A VNB VGND VPB VPWR Y, expected A VGND VNB VPB VPWR Y"):
        inv_1_job(header=header, netlist=cell_netlist)


# reader on made-up prints

def critical(duration: float) -> float:
    """Critical height of a made-up cell, falling towards long pulses."""
    return 0.76 + 0.9 * (10e-12 / duration) ** 0.7


def recorder(fails, settle: float = SETTLE) -> tuple[dict[str, list[float]], object]:
    """Run lists as the deck prints them, and a pulse test of a made-up cell that fills them,
    failing 30 ps after the pulse's start, with every stop at the end of `settle`."""
    values = {f"run_{name}": [] for name in nrc_reference.CURVE_RUN_VALUES}

    def run(kind: int, height: float, duration: float) -> bool:
        failed = fails(height, duration)
        stop = bisection.round_value(window_end(START + EDGE + duration, settle))
        crossing = START + 30e-12 if failed else 0.0
        for name, value in (("kind", kind), ("height", height), ("duration", duration), ("stop", stop),
                            ("end", crossing + 0.4e-12 if failed else stop), ("failed", float(failed)),
                            ("fired", float(failed)), ("crossing", crossing)):
            values[f"run_{name}"].append(float(value))
        return failed

    return values, run


def delay_prints(delay: float = DELAY, settle: float = SETTLE) -> dict[str, list[float]]:
    """What the delay lines print for a made-up arc: the input at half VDD at 25 ps, the output a delay later,
    and the run's stop 0.4 ps after that."""
    output = START + EDGE / 2 + delay
    return {"arc_crossed": [1.0], "arc_input": [START + EDGE / 2], "arc_output": [output], "arc_end": [output + 0.4e-12],
            "arc_delay": [delay], "arc_settle": [settle]}


def add_ends(values: dict[str, list[float]], ends, steady: float = VDD, settle: float = SETTLE) -> dict[str, list[float]]:
    """Each bisection's end and the curve's own values, as the deck prints them."""
    for number, (kind, fixed, result) in enumerate(ends):
        for name, value in (("kind", kind), ("fixed", fixed), ("low", result.low), ("high", result.high),
                            ("steps", result.steps), ("outcome", result.outcome)):
            values[f"{name}_{number}"] = [float(value)]
    return values | delay_prints(settle=settle) | {"curve_steady": [steady],
                                                   "curve_level": [1.35 if steady > VDD / 2 else 0.45],
                                                   "done_curve": [1.0]}


def printed(fails=lambda height, duration: height >= critical(duration), steady=VDD,
            settle=SETTLE) -> dict[str, list[float]]:
    """What the deck prints for a made-up cell's whole curve, stopping every run at the end of `settle`."""
    values, run = recorder(fails, settle)
    curve = nrc.find_curve("rise", VDD, lambda duration, height: (height, run(0, height, duration)),
                           lambda height, duration: (duration, run(1, height, duration)))
    ends = ([(0, duration, result) for duration, result in curve.heights.items()]
            + [(1, height, result) for height, result in curve.durations])
    return add_ends(values, ends, steady, settle)


def read(values, settle=None) -> nrc.Curve:
    return nrc_reference.read_reference(values, INV_1, "rise", VDD, "made up", settle)[1]


def test_read_reference_replays_the_curve():
    values = printed()
    window, curve = nrc_reference.read_reference(values, INV_1, "rise", VDD, "made up")
    print(f"window {window.settle * 1e12:g} ps from a delay of {window.delay * 1e12:g} ps")
    assert window.delay == DELAY and window.settle == pytest.approx(SETTLE, rel=1e-12)
    print(f"made-up curve: {curve.runs} runs, psi {curve.psi:.4f} V ns")
    assert curve.fails and list(curve.heights) == list(nrc.HEIGHT_DURATIONS) and len(curve.durations) == 12
    assert curve.runs == len(values["run_kind"])
    for duration in nrc.HEIGHT_DURATIONS:
        assert curve.heights[duration].low < critical(duration) <= curve.height_at(duration)
    for height, result in curve.durations:
        assert critical(result.low) > height >= critical(result.high)
    assert [height for height, _ in curve.durations] == nrc.duration_heights(curve.height_at(2e-9),
                                                                             curve.height_at(10e-12))


def test_read_reference_stops_where_nothing_fails_at_the_longest_pulse():
    print("a made-up cell that never fails runs five height bisections and no duration")
    values = printed(lambda height, duration: False)
    curve = read(values)
    assert not curve.fails and curve.durations == [] and len(values["run_kind"]) == 10
    assert all(result.outcome == bisection.HIGH_PASSES for result in curve.heights.values())
    assert all(curve.height_at(duration) == VDD for duration in nrc.HEIGHT_DURATIONS)

    print("a duration bisection after it is one too many")
    values["kind_5"], values["fixed_5"] = [1.0], [1.7]
    with pytest.raises(ObolError, match="kind_5 is printed but the curve runs 5 bisections"):
        read(values)


def test_read_reference_fails_on_a_floor_that_already_fails():
    print("a made-up cell that fails at every height: the first bisection gives no height")
    values, run = recorder(lambda height, duration: True)
    first = bisection.bisect(0.18, 1.8, bisection.HEIGHT_RESOLUTION, lambda height: (height, run(0, height, 2e-9)))
    assert first.outcome == bisection.LOW_FAILS and len(values["run_kind"]) == 1
    with pytest.raises(ObolError, match=r"^made up \(inv_1 rise curve\): rise curve at 2000 ps: the bisection on "
                                        r"height found fails at 180 mV"):
        read(add_ends(values, [(0, 2e-9, first)]))


def garbled(change, values=None) -> dict[str, list[float]]:
    values = printed() if values is None else values
    change(values)
    return values


def extra_run(values):
    for name in nrc_reference.CURVE_RUN_VALUES:
        values[f"run_{name}"].append(values[f"run_{name}"][-1])


def moved_run(values):
    values["run_height"][3] = 1.2
    values["run_duration"][3] = 1.3e-9
    values["run_stop"][3] = bisection.round_value(window_end(START + EDGE + 1.3e-9, SETTLE))


@pytest.mark.parametrize("change, message", [
    (lambda values: values["run_end"].pop(), "every run prints each once"),
    (lambda values: values.pop("run_kind"), "0 run_kind"),
    (lambda values: values.pop("outcome_7"), "printed 0 values of outcome_7"),
    (lambda values: values.pop("arc_delay"), "printed 1 arc_crossed, 1 arc_input, 1 arc_output, 1 arc_end, 0 arc_delay"),
    (lambda values: values["arc_delay"].__setitem__(0, math.inf), "not a finite number"),
    (lambda values: values["arc_delay"].__setitem__(0, 0.0), "arc delay 0 s is not above 0 s"),
    (lambda values: values["arc_delay"].__setitem__(0, 4e-10), "printed a delay of 400 ps, but its crossings lie 40 ps"),
    (lambda values: values["arc_crossed"].__setitem__(0, 0.5), "arc_crossed = 0.5, not 0 or 1"),
    (lambda values: values["arc_crossed"].__setitem__(0, 0.0), "the output never passed half VDD"),
    (lambda values: values["arc_end"].__setitem__(0, values["arc_output"][0] - 1e-13), "not within one 1 ps step"),
    (lambda values: values["run_failed"].__setitem__(4, 0.5), "failed = 0.5 and fired = "),
    (lambda values: values["run_fired"].__setitem__(4, 2.0), "not 0 or 1"),
    (lambda values: values["run_kind"].__setitem__(4, 2.0), "kind = 2, not 0"),
    (lambda values: values["run_kind"].__setitem__(4, 1.0), "run 4 is a duration run"),
    (lambda values: values["run_height"].__setitem__(4, 1.2), "but the curve asks for a height run of"),
    (moved_run, "run 3 is a height run of 1.2 V, 1300 ps, but the curve asks for a height run of"),
    (lambda values: values["run_height"].__setitem__(100, values["run_height"][100] * 1.01),
     "but the curve asks for a duration run of"),
    (lambda values: values["run_height"].__setitem__(3, 2.0), "outside heights of 0 to 1.8 V"),
    (lambda values: values["run_stop"].__setitem__(3, 5e-10), "not at the pulse's end plus the window"),
    (lambda values: values["run_fired"].__setitem__(0, 1.0), "never reached the failure level"),
    (lambda values: values["run_crossing"].__setitem__(1, 1e-11), "lies outside its run"),
    (lambda values: values["run_crossing"].__setitem__(0, 3e-11), "passed but printed a failure time"),
    (extra_run, "1 runs are left after the last bisection"),
    (lambda values: [values[f"run_{name}"].pop() for name in nrc_reference.CURVE_RUN_VALUES],
     "after the last recorded run"),
    (lambda values: values["high_2"].__setitem__(0, values["high_2"][0] + 1e-4), "ended at high = "),
    (lambda values: values["low_9"].__setitem__(0, values["low_9"][0] * 1.001), "ended at low = "),
    (lambda values: values["steps_12"].__setitem__(0, 3.0), "printed steps = 3, but its runs give"),
    (lambda values: values["outcome_0"].__setitem__(0, 2.0), "printed outcome = 2, but its runs give 0"),
    (lambda values: values["kind_16"].__setitem__(0, 0.0), "printed kind = 0, but its runs give 1"),
    (lambda values: values["fixed_6"].__setitem__(0, 1.5), "printed fixed = 1.5, but the curve asks for"),
    (lambda values: values.__setitem__("steps_17", [1.0]), "steps_17 is printed but the curve runs 17 bisections"),
    (lambda values: values["curve_level"].__setitem__(0, 0.45), "failure level 0.45 V differs from 1.35 V"),
    (lambda values: values["arc_settle"].__setitem__(0, 0.0), "settling window is 0 ps, but its delay of 40 ps"),
    (lambda values: values.pop("done_curve"), "printed 0 values of done_curve"),
    (lambda values: values["done_curve"].__setitem__(0, 0.0), "done_curve = 0, but the deck ends its curve with 1"),
])
def test_read_reference_rejects_garbled_prints(change, message):
    print(f"print that should fail with: {message}")
    with pytest.raises(ObolError, match=message) as failure:
        read(garbled(change))
    assert str(failure.value).startswith("made up (inv_1 rise curve)")


def test_read_reference_recomputes_the_window_from_the_delay():
    print("a deck that printed a 90 ps window and stopped by it, where its 40 ps delay gives 170 ps")
    short = printed(settle=90e-12)
    with pytest.raises(ObolError, match=r"settling window is 90 ps, but its delay of 40 ps gives 170 ps"):
        read(short)

    print("the same stops with the window printed right: the first stop is 90 ps past the pulse")
    with pytest.raises(ObolError, match=r"run 0 .*: the deck stops at 2.12e-09 s, not at .* 2.2e-09 s"):
        read(short | delay_prints())

    print("a delay whose window is 90 ps stands, with its own stops")
    window, curve = nrc_reference.read_reference(printed(settle=90e-12) | delay_prints(40e-12 / 3, 90e-12), INV_1,
                                                 "rise", VDD, "made up")
    assert window.settle == pytest.approx(90e-12, rel=1e-12) and curve.fails

    print("a window that the caller takes must be the deck's own, just past it in both directions")
    assert read(printed(), SETTLE).fails
    for given in (SETTLE * (1 + 1e-8), SETTLE * (1 - 1e-8), 90e-12):
        with pytest.raises(ObolError, match="measured a settling window of 170 ps, but this run takes"):
            read(printed(), given)


def test_read_reference_takes_the_level_of_either_rail():
    print("a made-up cell resting low takes its level at 0.45 V, and 1.35 V fails")
    read(printed(steady=0.0))
    with pytest.raises(ObolError, match="failure level 1.35 V differs from 0.45 V"):
        read(garbled(lambda values: values["curve_level"].__setitem__(0, 1.35), printed(steady=0.0)))


def test_runner_accepts_the_printed_runs():
    print("the made-up prints through the runner's own check")
    text = "".join(f"{name} = {value!r}\n" for name, numbers in printed().items() for value in numbers)
    values = runner.check_log(inv_1_job(), text, 0)
    assert read(values).runs == len(printed()["run_kind"])
    with pytest.raises(runner.LogFailure, match="analysis end done_curve is missing"):
        runner.check_log(inv_1_job(), text.replace("done_curve = 1.0\n", ""), 0)


# ngspice

def test_inv_1_curve_in_ngspice(tmp_path):
    # Run the sign-off form, because ngspice takes about 8 s of CPU to read the kit's model library through a
    # .lib line, and well under a second to read the section's own files and one subcircuit.
    print("run the rising curve of inv_1 A at 2 fF and 27 C in ngspice, with the kit's tt models and inv_1 pasted")
    header, cell_netlist = signoff_files(tmp_path / "signoff")
    job = inv_1_job(header=header, netlist=cell_netlist)
    delays = windows.delay_job(INV_1, TT_27, (LOAD, 5e-15))
    (values, usage), (delay_values, delay_usage) = runner.run_with_usage([job, delays.job], tmp_path / "build",
                                                                         workers=1)
    window, curve = nrc_reference.read_reference(values, INV_1, "rise", VDD, job.name)
    print(f"{curve.runs} runs, {usage.cpu:.1f} s of ngspice CPU, psi {curve.psi:.4f} V ns; delay "
          f"{window.delay * 1e12:.4f} ps, window {window.settle * 1e12:.3f} ps")
    print(f"the delay deck of inv_1 at 2 and 5 fF took {delay_usage.cpu:.2f} s of ngspice CPU")

    # expect the delay deck to measure the curve deck's own delay
    measured = delays.read(delay_values)
    assert [(arc.polarity, arc.load) for arc in measured] == [("rise", LOAD), ("rise", 5e-15), ("fall", LOAD),
                                                              ("fall", 5e-15)]
    assert windows.find(measured, INV_1_A, "rise", LOAD, 27.0) == window
    assert 5e-12 < window.delay < measured[1].delay < 100e-12
    for duration in nrc.HEIGHT_DURATIONS:
        print(f"  {duration * 1e12:g} ps: {curve.heights[duration].describe(1e-3, 'mV')}")
    for height, result in curve.durations:
        print(f"  {height:g} V: {result.describe()}")
    assert curve.fails and len(curve.durations) == 12
    assert all(result.converged for _, result in curve.durations)
    assert usage.transients == curve.runs + 1

    # expect higher critical heights for shorter pulses
    heights = [curve.height_at(duration) for duration in nrc.HEIGHT_DURATIONS]
    assert heights == sorted(heights)
    assert 0.0 < curve.psi < VDD * 2.0


def test_read_reference_names_nand2_1_in_its_errors():
    print("the reader names the cell it was given")
    with pytest.raises(ObolError, match=r"^other \(nand2_1 fall curve\)"):
        nrc_reference.read_reference({}, NAND2_1, "fall", VDD, "other")
