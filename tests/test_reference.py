"""Noise pulses in ngspice"""

import hashlib
import math
import time
from pathlib import Path

import numpy
import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.noise import reference
from obol_noise.errors import ObolError
from obol_noise.noise.pulse import EDGE, START, Pulse, failure_level, settling_time
from tests.cases import make_pulse_log

CASES = Path(__file__).parent / "cases"
TT_27 = kit.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
VDD = TT_27.vdd
LOAD = 2e-15
SETTLE = settling_time(40e-12)

INV_1 = netlist.read_cell("inv_1")
INV_1_A = sensitize.timing_groups(INV_1)[0]
NAND4_1 = netlist.read_cell("nand4_1")
NAND4_1_D = next(group for group in sensitize.timing_groups(NAND4_1) if group.pin == "D")
STACK = ("a_277_47#", "a_193_47#", "a_109_47#")

# try full-height, small and long pulses
FULL = [Pulse("rise", VDD, 200e-12), Pulse("fall", VDD, 200e-12)]
SMALL = [Pulse("rise", 0.3, 200e-12), Pulse("fall", 0.3, 200e-12)]
LONG = [Pulse("rise", VDD, 2e-9), Pulse("fall", VDD, 2e-9)]
INV_1_PULSES = FULL + SMALL + LONG
NAND4_1_PULSES = FULL + SMALL

# expect the values of tests/cases/pulse_inv_1.txt, which python3 -m tests.cases.make_pulse_log writes
LOGGED = {
    "steady": [1.799999996445, 4.672139569431e-09] * 3,
    "deviation": [2.05860735261, 2.070310848903, 0.06315624166422, 0.02501179049021, 2.058607483696, 2.0703159208],
    "failure_time": [3.513584e-11, 4.356684e-11, 0.0, 0.0, 3.513584e-11, 4.356684e-11],
}


def inv_1_job(**options) -> runner.Job:
    return reference.pulse_job(INV_1, INV_1_A, TT_27, LOAD, INV_1_PULSES, SETTLE, **options)


# deck

def test_deck_fills_every_field_and_declares_every_end():
    print("render nand4_1 D with four pulses")
    job = reference.pulse_job(NAND4_1, NAND4_1_D, TT_27, LOAD, NAND4_1_PULSES, SETTLE)
    deck = job.deck
    assert "{{" not in deck and "}}" not in deck
    assert deck.startswith("* Noise pulses nand4_1 D to Y when A&B&C\n")
    assert "\n.temp 27\n" in deck and "\ncload out_y 0 2e-15\n" in deck
    assert "\nvin_a in_a 0 pulse(1.8 1.8 0 1e-12 1e-12 1 2)\n" in deck
    assert "\ncompose rests values 0 1.8 0 1.8 0\n" in deck
    assert "\ncompose peaks values 1.8 0 0.3 1.5 0\n" in deck
    assert "\ncompose widths values 1.9e-10 1.9e-10 1.9e-10 1.9e-10 0\n" in deck
    assert "\n  alter @vin_d[pulse] = [ $&rest $&peak 2e-11 1e-11 1e-11 $&width 1 ]\n" in deck
    assert "\n  tran 1e-12 $&stop 0 1e-12\n" in deck
    assert "\nlet rest_rise_a_277_47 = v(x1.a_277_47#)\n" in deck
    assert "wrdata" not in deck

    # end each run after its settling window
    stop = START + 2 * EDGE + 190e-12 + SETTLE
    assert job.checks == {"done_rest_rise": 1.0, "done_rest_fall": 1.0,
                          **{f"done_{index}": pytest.approx(stop, rel=1e-6) for index in range(4)}}
    assert f"\ncompose stops values {' '.join([f'{stop:.6g}'] * 4)} 0\n" in deck

    print("render the recorded deck")
    recorded = reference.pulse_job(NAND4_1, NAND4_1_D, TT_27, LOAD, NAND4_1_PULSES, SETTLE, record=True)
    assert "\n  wrdata waves_{$index}.txt v(in_d) v(out_y)\n" in recorded.deck


def test_rest_names_of_the_stack():
    assert reference.rest_names(NAND4_1) == {"Y": "y", "a_277_47#": "a_277_47", "a_193_47#": "a_193_47",
                                             "a_109_47#": "a_109_47"}
    assert reference.rest_names(INV_1) == {"Y": "y"}


@pytest.mark.parametrize("change, message", [
    ({"pulses": []}, "no pulses"),
    ({"pulses": [("rise", 1.8, 2e-10)]}, "is not a Pulse"),
    ({"settle": 0.0}, "settling window must be above 0 s"),
    ({"settle": math.inf}, "settling window must be above 0 s"),
    ({"load": 0.0}, "load must be above 0 F"),
    ({"group": NAND4_1_D}, "belongs to cell nand4_1"),
])
def test_pulse_job_rejects_garbled_requests(change, message):
    print(f"request that should fail with: {message}")
    request = dict(cell=INV_1, group=INV_1_A, corner=TT_27, load=LOAD, pulses=INV_1_PULSES, settle=SETTLE) | change
    with pytest.raises(ObolError, match=message):
        reference.pulse_job(**request)


# reading the log

def read_log(text: str) -> list[reference.PulseRun]:
    """The pulses of an ngspice log of the inv_1 job, read as a run would read them."""
    job = inv_1_job()
    values = runner.check_log(job, text, 0)
    return reference.read_pulses(values, INV_1_PULSES, TT_27, job.name)


def logged() -> str:
    return (CASES / "pulse_inv_1.txt").read_text()


def test_log_header_gives_the_deck_that_renders_now():
    print("compare the deck digest of the inv_1 log with the deck that reference renders now")
    text = logged()
    assert text.startswith("* Generated file: ")
    assert f"* Written by {make_pulse_log.COMMAND} " in text
    digest = make_pulse_log.deck_digest(inv_1_job().deck)
    print(f"  logged {make_pulse_log.logged_digest(text)}, rendered {digest}")
    assert make_pulse_log.logged_digest(text) == digest, f"rewrite the log with {make_pulse_log.COMMAND}"


def test_deck_digest_follows_the_deck_but_not_the_kit_folder():
    deck = inv_1_job().deck
    print("digest of the inv_1 deck, of a deck one degree warmer, and of one naming the kit by $PDK_ROOT")
    assert make_pulse_log.deck_digest(deck.replace("\n.temp 27\n", "\n.temp 28\n")) != make_pulse_log.deck_digest(deck)
    named = deck.replace(str(kit.pdk_root().resolve()), "$PDK_ROOT")
    assert "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" in named
    assert make_pulse_log.deck_digest(deck) == hashlib.sha256(named.encode()).hexdigest()


@pytest.mark.parametrize("text, count", [("* no digest\n", 0), (2 * make_pulse_log.header("* deck\n"), 2)])
def test_log_header_needs_one_deck_digest(text, count):
    print(f"a header with {count} deck digests")
    with pytest.raises(ObolError, match=f"gives {count} deck digests"):
        make_pulse_log.logged_digest(text)


def test_read_pulses_reads_every_pulse():
    print("read the inv_1 log")
    runs = read_log(logged())
    assert [run.pulse for run in runs] == INV_1_PULSES
    assert [run.failed for run in runs] == [True, True, False, False, True, True]
    for index, run in enumerate(runs):
        print(f"  {reference.describe(run.pulse)}: {run}")
        assert run.steady == LOGGED["steady"][index]
        assert run.deviation == LOGGED["deviation"][index]
        assert run.level == failure_level(run.steady, VDD)
        assert run.failure_time == (LOGGED["failure_time"][index] if run.failed else None)


def replace_line(text: str, start: str, new: str) -> str:
    """The log with the one line that begins with `start` replaced, or with `new` added when `start` is empty."""
    if not start:
        return text + new
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.startswith(start)]
    assert len(found) == 1, f"{start!r} begins {len(found)} lines of the case log"
    lines[found[0]] = new
    return "".join(lines)


@pytest.mark.parametrize("start, new, message", [
    ("deviation_2 =", "", "printed 0 values of deviation_2"),
    ("steady_5 =", "steady_5 = 1.6e-10\nsteady_5 = 1.6e-10\n", "printed 2 values of steady_5"),
    ("", "failed_6 = 0\n", "failed_6 is printed but the job runs 6 pulses"),
    ("failed_0 =", "failed_0 = 5.000000000000e-01\n", "failed = 0.5, not 0 or 1"),
    ("failed_2 =", "failed_2 = 2.000000000000e+00\n", "failed = 2, not 0 or 1"),
    ("failure_time_1 =", "failure_time_1 = 9.000000000000e-10\n", "failure time 9e-10 s lies outside its run"),
    ("failure_time_1 =", "failure_time_1 = 1.000000000000e-11\n", "failure time 1e-11 s lies outside its run"),
    ("failure_time_3 =", "failure_time_3 = 5.000000000000e-11\n", "passed but printed a failure time"),
    ("deviation_0 =", "deviation_0 = 4.000000000000e-01\n", "failed with a deviation of 0.4 V, below the margin"),
    ("level_1 =", "level_1 = 1.350000000000e+00\n", "failure level 1.35 V differs"),
    ("steady_4 =", "steady_4 = 1.79999999983.3\n", "value line holds no number"),
    ("deviation_4 =", "deviation_4 = nan\n", "deviation_4 is not a finite number"),
    ("done_5 =", "", "analysis end done_5 is missing"),
])
def test_read_pulses_rejects_garbled_logs(start, new, message):
    print(f"log that should fail with: {message}")
    with pytest.raises(ObolError, match=message):
        read_log(replace_line(logged(), start, new))


def test_passing_pulse_may_swing_past_its_own_rail_by_more_than_the_margin():
    print("a passing pulse whose overshoot exceeds the margin")
    runs = read_log(replace_line(logged(), "deviation_3 =", "deviation_3 = 4.600000000000e-01\n"))
    assert not runs[3].failed and runs[3].deviation == 0.46


def test_read_pulses_rejects_values_that_are_not_finite():
    print("values handed over without the runner's check")
    job = inv_1_job()
    values = runner.check_log(job, logged(), 0)
    values["failure_time_0"] = [math.inf]
    with pytest.raises(ObolError, match="failure_time_0 = inf is not a finite number"):
        reference.read_pulses(values, INV_1_PULSES, TT_27, job.name)


def test_read_rest_needs_every_net():
    print("rest values of nand4_1 without one stack node")
    text = "".join(f"rest_{polarity}_{name} = 0.5\n" for polarity in ("rise", "fall")
                   for name in ("y", "a_277_47", "a_193_47", "a_109_47"))
    rest = reference.read_rest(runner.parse_values(text), NAND4_1, "rest")
    assert rest["fall"]["a_193_47#"] == 0.5
    with pytest.raises(ObolError, match="printed 0 values of rest_fall_a_109_47"):
        reference.read_rest(runner.parse_values(text.replace("rest_fall_a_109_47 = 0.5\n", "")), NAND4_1, "rest")


# ngspice runs

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """inv_1 recorded in a folder of its own, and nand4_1 D with the rest state its deck prints, on two workers."""
    build = tmp_path_factory.mktemp("reference")
    jobs = [inv_1_job(record=True),
            reference.pulse_job(NAND4_1, NAND4_1_D, TT_27, LOAD, NAND4_1_PULSES, SETTLE)]
    print("run inv_1, and nand4_1 D with its rest state")
    started = time.monotonic()
    inv_1, nand4_1 = runner.run(jobs, build, 2)
    print(f"ran in {time.monotonic() - started:.1f} s")
    return {
        "inv_1": reference.read_pulses(inv_1, INV_1_PULSES, TT_27, jobs[0].name),
        "nand4_1": reference.read_pulses(nand4_1, NAND4_1_PULSES, TT_27, jobs[1].name),
        "rest": reference.read_rest(nand4_1, NAND4_1, jobs[1].name),
        "waves": runner.job_folder(jobs[0], build),
    }


def read_waves(path: Path, pin: str) -> tuple[numpy.ndarray, numpy.ndarray, numpy.ndarray]:
    """Time, pin and output of a recorded pulse."""
    lines = path.read_text().splitlines()
    assert lines[0].split() == ["time", f"v({pin})", "v(out_y)"], f"header of {path}: {lines[0]}"
    rows = numpy.array([[float(field) for field in line.split()] for line in lines[1:]])
    assert rows.shape[1] == 3 and numpy.all(numpy.diff(rows[:, 0]) > 0.0)
    return rows[:, 0], rows[:, 1], rows[:, 2]


@pytest.mark.parametrize("cell", ["inv_1", "nand4_1"])
def test_full_height_pulse_fails_within_the_pulse(simulated, cell):
    for run in simulated[cell][:2]:
        print(f"{cell} {reference.describe(run.pulse)}: failed {run.failed} at {run.failure_time}")
        assert run.failed
        assert START < run.failure_time < run.pulse.end()
        assert run.deviation >= run.margin


@pytest.mark.parametrize("cell", ["inv_1", "nand4_1"])
def test_small_pulse_passes(simulated, cell):
    for run in simulated[cell][2:4]:
        print(f"{cell} {reference.describe(run.pulse)}: deviation {run.deviation * 1e3:.2f} mV")
        assert not run.failed and run.failure_time is None
        assert run.deviation < run.margin


@pytest.mark.parametrize("cell", ["inv_1", "nand4_1"])
def test_failing_rail_follows_the_polarity(simulated, cell):
    # A rising pulse comes from an input held low, under which both cells drive Y high.
    for run in simulated[cell]:
        print(f"{cell} {reference.describe(run.pulse)}: steady {run.steady:.6f} V, level {run.level:.4f} V")
        if run.pulse.polarity == "rise":
            assert run.steady == pytest.approx(VDD, abs=1e-3) and run.level == pytest.approx(0.75 * VDD)
        else:
            assert run.steady == pytest.approx(0.0, abs=1e-3) and run.level == pytest.approx(0.25 * VDD)


def test_long_pulse_brings_inv_1_to_the_other_rail(simulated):
    for index, run in enumerate(simulated["inv_1"][4:], start=4):
        time_axis, _, output = read_waves(simulated["waves"] / reference.WAVES.format(index), "in_a")
        _, _, top_end, pulse_end = run.pulse.corners()
        other = VDD - run.steady
        held = numpy.interp(top_end, time_axis, output)
        extreme = time_axis[numpy.argmax(numpy.abs(output - run.steady))]
        print(f"{reference.describe(run.pulse)}: output {held:.6f} V at the end of the top, deviation "
              f"{run.deviation:.4f} V at {extreme * 1e12:.1f} ps")
        assert held == pytest.approx(other, abs=1e-3)

        # The 10 ps return edge couples through both gates and throws Y past the far
        # rail, so the deviation is VDD and that kick, found during the return.
        assert VDD < run.deviation < 1.2 * VDD
        assert top_end < extreme < pulse_end + 20e-12


def test_deck_test_agrees_with_its_waveforms(simulated):
    for index, run in enumerate(simulated["inv_1"]):
        pulse = run.pulse
        time_axis, pin, output = read_waves(simulated["waves"] / reference.WAVES.format(index), "in_a")
        print(f"{reference.describe(pulse)}: {len(time_axis)} points to {time_axis[-1] * 1e12:.1f} ps")

        # check the pulse's shape and the step
        expected = numpy.array([pulse.level(moment, VDD) for moment in time_axis])
        assert numpy.max(numpy.abs(pin - expected)) < 1e-6
        assert numpy.max(numpy.diff(time_axis)) <= 1e-12 * (1 + 1e-9)

        # recompute the failure test
        assert run.steady == output[0]
        assert run.deviation == pytest.approx(numpy.max(numpy.abs(output - output[0])), abs=1e-9)
        reached = output <= run.level if run.steady > VDD / 2 else output >= run.level
        assert run.failed == bool(reached.any())
        if not run.failed:
            continue

        # bracket the failure time by samples
        # The deck prints a meas result to 7 digits, so the bounds allow its rounding.
        after = int(numpy.argmax(reached))
        before = after - 1
        print(f"  failure at {run.failure_time * 1e12:.4f} ps, between samples at "
              f"{time_axis[before] * 1e12:.4f} and {time_axis[after] * 1e12:.4f} ps")
        assert time_axis[before] * (1 - 1e-6) <= run.failure_time <= time_axis[after] * (1 + 1e-6)


def test_rest_state_of_nand4_1(simulated):
    rest = simulated["rest"]
    print(f"rest before a rising pulse: {rest['rise']}")
    print(f"rest before a falling pulse: {rest['fall']}")

    # find Y and the stack at ground with every input high
    assert all(abs(rest["fall"][net]) < 1e-3 for net in ("Y",) + STACK)

    # find the stack a threshold below Y with D low
    assert rest["rise"]["Y"] == pytest.approx(VDD, abs=1e-3)
    assert all(0.5 < rest["rise"][net] < VDD - 0.2 for net in STACK)

    # start each pulse from the rest state
    for run in simulated["nand4_1"]:
        assert run.steady == pytest.approx(rest[run.pulse.polarity]["Y"], abs=1e-9)
