"""Arc delays and settling windows in ngspice"""

import math

import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.noise import reference, windows
from obol_noise.errors import ObolError
from obol_noise.noise.pulse import EDGE, START

TT_27 = kit.Corner("tt_027C_1v80", "tt", 1.8, 27.0)
LOADS = (2e-15, 12e-15)

NAND2_1 = netlist.read_cell("nand2_1")
NAND2_1_A, NAND2_1_B = sensitize.timing_groups(NAND2_1)
XOR2_1 = netlist.read_cell("xor2_1")


def test_output_edge_follows_the_sense():
    positive, = (group for group in sensitize.timing_groups(XOR2_1) if group.pin == "A" and group.side == (("B", 0),))
    negative, = (group for group in sensitize.timing_groups(XOR2_1) if group.pin == "A" and group.side == (("B", 1),))
    assert windows.output_edge(positive, "rise") == "rise"
    assert windows.output_edge(negative, "rise") == "fall"
    assert windows.output_edge(negative, "fall") == "rise"


# deck

def test_deck_measures_every_group_polarity_and_load_with_the_noise_decks_lines():
    print("render nand2_1 at 2 and 12 fF")
    plan = windows.delay_job(NAND2_1, TT_27, LOADS)
    deck = plan.job.deck
    assert "{{" not in deck and "}}" not in deck
    assert deck.startswith("* Arc delays nand2_1 at 27 C\n")
    assert plan.job.checks == {"done_delays": 8.0} and plan.job.stop_step is None
    assert "\ncompose rests values 0 0 1.8 1.8 0\n" in deck and "\ncompose others values 1.8 1.8 0 0 0\n" in deck
    assert "\ncompose loads values 2e-15 1.2e-14 2e-15 1.2e-14 0\n" in deck
    assert "\n  alter cload = arc_load\n" in deck and "\ncload out_y 0 2e-15\n" in deck

    print("each group holds its side input as a netlist source would, then measures with the noise decks' lines")
    for group, other in ((NAND2_1_A, "b"), (NAND2_1_B, "a")):
        block = deck[deck.index(f"* {group.pin} when {group.when}\n"):]
        assert block.index(f"alter @vin_{other}[pulse] = [ 1.8 1.8 0 1e-12 1e-12 1 2 ]") < block.index("let point = 0")
        lines = reference.delay_lines(NAND2_1, group, 1.8)
        assert "\n".join(f"  {line}" if line else "" for line in lines.splitlines()) in block
    assert [(group, polarity, load) for group, polarity, load in plan.points()] == [
        (NAND2_1_A, "rise", 2e-15), (NAND2_1_A, "rise", 12e-15), (NAND2_1_A, "fall", 2e-15),
        (NAND2_1_A, "fall", 12e-15), (NAND2_1_B, "rise", 2e-15), (NAND2_1_B, "rise", 12e-15),
        (NAND2_1_B, "fall", 2e-15), (NAND2_1_B, "fall", 12e-15)]

    print("the kit's tt section is pasted with absolute includes, then the temperature and the one subcircuit")
    assert ".lib " not in deck and "\n.temp 27\n" in deck
    assert netlist.subcircuit_text("nand2_1") in deck and "sky130_fd_sc_hd__inv_1" not in deck
    included = [line.split('"')[1] for line in deck.splitlines() if line.startswith(".include")]
    assert len(included) == 13 and all(path.startswith("/") for path in included)
    assert [str(path) for path in plan.job.files] == included
    version = runner.ngspice_version()
    assert runner.job_key(plan.job, version) != runner.job_key(windows.delay_job(NAND2_1, TT_27, LOADS[:1]).job,
                                                               version)


def test_delay_job_refuses_loads_that_are_not_above_0():
    for loads in ((), (2e-15, 0.0), (-1e-15,)):
        print(f"loads {loads}")
        with pytest.raises(ObolError, match="delay loads must be above 0 F"):
            windows.delay_job(NAND2_1, TT_27, loads)


# reader on made-up prints

def delay_prints(delays: list[float]) -> dict[str, list[float]]:
    """What the delay lines print for made-up arcs: the input at half VDD at 25 ps, the output a delay later,
    and each run's stop 0.4 ps after that."""
    outputs = [START + EDGE / 2 + delay for delay in delays]
    return {"arc_crossed": [1.0] * len(delays), "arc_input": [START + EDGE / 2] * len(delays), "arc_output": outputs,
            "arc_end": [output + 0.4e-12 for output in outputs], "arc_delay": list(delays),
            "arc_settle": [3 * delay + 50e-12 for delay in delays], "done_delays": [float(len(delays))]}


DELAYS = [30e-12, 80e-12, 25e-12, 70e-12, 40e-12, 90e-12, 35e-12, 85e-12]


def test_read_gives_each_point_its_window():
    plan = windows.delay_job(NAND2_1, TT_27, LOADS)
    found = plan.read(delay_prints(DELAYS))
    for arc in found:
        print(f"{arc.describe()}: {arc.delay * 1e12:g} ps, window {arc.settle * 1e12:g} ps")
    assert [arc.delay for arc in found] == DELAYS and all(arc.temperature == 27.0 for arc in found)

    # hand value: nand2_1 B falling at 12 fF, 85 ps, so a window of 3 x 85 + 50 = 305 ps
    window = windows.find(found, NAND2_1_B, "fall", 12e-15, 27.0)
    assert window.delay == 85e-12 and window.settle == pytest.approx(305e-12, rel=1e-12)
    assert found[-1].edge == "rise" and found[-1].describe() == "nand2_1 B to Y when A fall at 12 fF"


@pytest.mark.parametrize("change, message", [
    (lambda values: values["arc_delay"].pop(), "printed 8 arc_crossed, 8 arc_input, 8 arc_output, 8 arc_end, "
                                               "7 arc_delay, 8 arc_settle; each of its 8 delay runs prints each once"),
    (lambda values: values.pop("arc_settle"), "0 arc_settle"),
    (lambda values: values["arc_delay"].__setitem__(5, math.nan), "delay run 5: .* not a finite number"),
    (lambda values: values["arc_delay"].__setitem__(5, 9e-11 * 1.0001), "delay run 5: the deck printed a delay of "
                                                                        "90.009 ps, but its crossings lie 90 ps apart"),
    (lambda values: values["arc_settle"].__setitem__(5, 90e-12), "delay run 5: the deck's settling window is 90 ps, "
                                                                 "but its delay of 90 ps gives 320 ps"),
    (lambda values: values["arc_crossed"].__setitem__(2, 0.0), "delay run 2: the output never passed half VDD"),
])
def test_read_refuses_missing_and_garbled_delays(change, message):
    print(f"print that should fail with: {message}")
    values = delay_prints(DELAYS)
    change(values)
    with pytest.raises(ObolError, match=message):
        windows.delay_job(NAND2_1, TT_27, LOADS).read(values)


def test_read_holds_the_delay_and_window_just_inside_and_just_past_their_tolerances():
    plan = windows.delay_job(NAND2_1, TT_27, LOADS)
    for name, share, passes in (("arc_delay", 1 + 0.9e-5, True), ("arc_delay", 1 + 1.1e-5, False),
                                ("arc_delay", 1 - 1.1e-5, False), ("arc_settle", 1 + 0.9e-9, True),
                                ("arc_settle", 1 + 1.1e-9, False), ("arc_settle", 1 - 1.1e-9, False)):
        values = delay_prints(DELAYS)
        values[name][3] *= share
        if name == "arc_delay":
            values["arc_settle"][3] = 3 * values["arc_delay"][3] + 50e-12
        print(f"{name} of run 3 times {share:.9g}: {'accepted' if passes else 'refused'}")
        if passes:
            plan.read(values)
        else:
            with pytest.raises(ObolError, match="delay run 3"):
                plan.read(values)

    print("the run's end just inside and just past one step after the output's crossing")
    for offset, passes in ((0.999e-12, True), (1.001e-12, False), (-0.001e-12, False)):
        values = delay_prints(DELAYS)
        values["arc_end"][3] = values["arc_output"][3] + offset
        if passes:
            plan.read(values)
        else:
            with pytest.raises(ObolError, match="delay run 3: the delay run ended at"):
                plan.read(values)


def test_find_needs_exactly_one_window():
    found = windows.delay_job(NAND2_1, TT_27, LOADS).read(delay_prints(DELAYS))
    for group, load, temperature in ((NAND2_1_A, 5e-15, 27.0), (NAND2_1_A, 2e-15, 125.0)):
        with pytest.raises(ObolError, match="0 delay measurements of nand2_1 A when B rise"):
            windows.find(found, group, "rise", load, temperature)
    with pytest.raises(ObolError, match="2 delay measurements"):
        windows.find(found + found[:1], NAND2_1_A, "rise", 2e-15, 27.0)


# ngspice

def test_nand2_1_delays_in_ngspice(tmp_path):
    print("run the delay deck of nand2_1 at 2 and 12 fF and 27 C")
    plan = windows.delay_job(NAND2_1, TT_27, LOADS)
    (values, usage), = runner.run_with_usage([plan.job], tmp_path, workers=1)
    found = plan.read(values)
    print(f"{usage.cpu:.2f} s of ngspice CPU")
    for arc in found:
        print(f"  {arc.describe()}: {arc.delay * 1e12:.3f} ps, window {arc.settle * 1e12:.2f} ps")

    # expect a slower output at the larger load, each window three delays plus 50 ps
    for small, large in zip(found[::2], found[1::2]):
        assert 5e-12 < small.delay < large.delay < 200e-12
    for arc in found:
        assert arc.settle == pytest.approx(3 * arc.delay + 50e-12, rel=1e-12)


def test_kit_setup_needs_the_process_section():
    print("a process that the model library holds no section of")
    with pytest.raises(ObolError, match="holds no library section nokit"):
        windows.kit_setup(NAND2_1, kit.Corner("nokit_027C_1v80", "nokit", 1.8, 27.0))
