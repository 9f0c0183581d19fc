"""Two-stage cells against a plain deck"""

import re
from pathlib import Path

import pytest

from obol_noise import kit, netlist, runner, sensitize
from obol_noise.timing import characterise
from obol_noise.errors import ObolError
from obol_noise.runner import Job
from obol_noise.timing.characterise import Thresholds

CASES = Path(__file__).parent / "cases"
TT = kit.CORNERS["tt_025C_1v80"]
THRESHOLDS = Thresholds(input_level=0.5, output_level=0.5, slew_lower=0.2, slew_upper=0.8,
                        slew_derate=1.0, max_transition=1.5)

# one point off the first grid
POINT = (0.1225, 0.0042)

# Both cells reached a 1.5 ns output transition near 0.069 pF in the load search,
# and max_capacitance only scales the deck's window.
MAX_CAPACITANCE = 0.07

# plain deck step and stop, seconds
# The garbled decks only have to fail, so they take a step ten times longer.
PLAIN_STEP = 0.2e-12
GARBLED_STEP = 2e-12
PLAIN_STOP = 1.5e-9

# pin through the inner net, plain deck, and each state's sense and measurement prefix
TWO_STAGE = {
    "xor2_1": ("A", "xor2_1_a_edges.sp", {"!B": ("positive_unate", "b_low"),
                                          "B": ("negative_unate", "b_high")}),
    "mux2i_1": ("S", "mux2i_1_s_edges.sp", {"!A0&A1": ("negative_unate", "a1_high"),
                                            "A0&!A1": ("positive_unate", "a0_high")}),
}

# plain deck measurement of each table
MEASURES = {"cell_rise": "rise_delay", "rise_transition": "rise_slew",
            "cell_fall": "fall_delay", "fall_transition": "fall_slew"}


def fill(text: str, fields: dict) -> str:
    """A plain deck with its {{name}} fields filled; a field unused or left over fails."""
    for field, value in fields.items():
        if "{{" + field + "}}" not in text:
            raise ObolError(f"plain deck holds no field {field}")
        text = text.replace("{{" + field + "}}", str(value))
    if "{{" in text or "}}" in text:
        left = sorted(set(re.findall(r"\{\{(\w*)\}\}", text)))
        raise ObolError(f"plain deck leaves fields {left} unfilled")
    return text


def plain_job(name: str, case: str, transition: float, load: float, deck: str | None = None,
              step: float = PLAIN_STEP) -> Job:
    """A plain deck: one cell for each state and input edge, each ramp from rest."""
    start = 20e-12
    fields = {"models": kit.model_library(), "cells": kit.cell_netlist(), "start": f"{start:.6g}",
              "end": f"{start + transition * 1e-9 / 0.6:.6g}", "load": f"{load * 1e-12:.6g}",
              "step": f"{step:.6g}", "stop": f"{PLAIN_STOP:.6g}"}
    text = fill((CASES / case).read_text() if deck is None else deck, fields)
    return Job(name, text, (kit.model_library(), kit.cell_netlist()), {"done_0": PLAIN_STOP})


def plain_tables(values: dict[str, list[float]], prefix: str, job: str) -> dict[str, float]:
    """One state's four tables from the plain deck, in ns."""
    found = {}
    for table, measure in MEASURES.items():
        numbers = values.get(f"{prefix}_{measure}")
        if not numbers or len(numbers) != 1:
            raise ObolError(f"{job}: expected one value of {prefix}_{measure}, found {len(numbers or [])}")
        found[table] = numbers[0] * 1e9
    return found


def two_stage_groups(name: str):
    """The cell and its groups of the pin through the inner net, by side state."""
    pin, _, states = TWO_STAGE[name]
    cell = netlist.read_cell(name)
    groups = {group.when: group for group in sensitize.timing_groups(cell) if group.pin == pin}
    assert {when: group.sense for when, group in groups.items()} == {when: sense for when, (sense, _) in states.items()}
    return cell, groups


def without(text: str, start: str) -> str:
    """Deck text without the one line that begins with start."""
    lines = text.splitlines(keepends=True)
    found = [line for line in lines if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines begin with {start}"
    return "".join(line for line in lines if line is not found[0])


def silent_job() -> Job:
    """The xor2_1 A plain deck that measures one slew but does not print it."""
    text = without((CASES / "xor2_1_a_edges.sp").read_text(), "print b_high_rise_slew")
    return plain_job("xor2_1 A no slew print", "xor2_1_a_edges.sp", *POINT, deck=text, step=GARBLED_STEP)


@pytest.fixture(scope="module")
def two_stage_runs(tmp_path_factory):
    """Values of both plain decks, the silent deck and each state's arc deck, run in one pool of two workers."""
    jobs = {}
    for name, (pin, case, _) in TWO_STAGE.items():
        jobs[(name, "plain")] = plain_job(f"{name} {pin} plain", case, *POINT)
    jobs[("xor2_1", "silent")] = silent_job()
    for name, (_, _, states) in TWO_STAGE.items():
        cell, groups = two_stage_groups(name)
        for when in states:
            jobs[(name, when)] = characterise.arc_job(cell, groups[when], TT, THRESHOLDS, [POINT], MAX_CAPACITANCE)

    # start the plain decks first, because they run longest
    print(f"run {', '.join(job.name for job in jobs.values())}")
    values = runner.run(list(jobs.values()), tmp_path_factory.mktemp("two_stage"), 2)
    return {key: (job, found) for (key, job), found in zip(jobs.items(), values)}


@pytest.mark.parametrize("name", list(TWO_STAGE))
def test_two_stage_edges_start_from_their_operating_point(two_stage_runs, name):
    # The inner net between the stages starts from its own DC level for each edge,
    # as it does in the plain deck with one cell for each edge.
    pin, _, states = TWO_STAGE[name]
    _, groups = two_stage_groups(name)
    plain_deck, plain = two_stage_runs[(name, "plain")]
    print(f"compare {name} {pin} in {', '.join(states)} at {POINT[0]} ns, {POINT[1]} pF with the plain deck")

    # compare every table with the plain deck's own cell
    # Print every figure before the first assertion, so a miss shows them all.
    compared, splits = [], []
    for when, (_, prefix) in states.items():
        job, arc = two_stage_runs[(name, when)]
        found = characterise.read_points(groups[when], [POINT], arc, TT, THRESHOLDS, job.name)[POINT]
        expected = plain_tables(plain, prefix, plain_deck.name)
        for table in characterise.TABLES:
            difference = (found[table] / expected[table] - 1) * 100
            print(f"  {name} {pin} when {when} {table}: {found[table] * 1e3:.3f} ps, "
                  f"plain {expected[table] * 1e3:.3f} ps, {difference:+.3f}%")
            compared.append((f"{name} {pin} when {when} {table}", found[table], expected[table]))
        print(f"  {name} {pin} when {when}: cell_rise over cell_fall {found['cell_rise'] / found['cell_fall']:.3f}")
        splits.append((f"{name} {pin} when {when}", found["cell_rise"], found["cell_fall"]))

    for where, value, expected in compared:
        assert value == pytest.approx(expected, rel=0.01), where

    # keep rise and fall apart by more than the bound, so a swap fails
    for where, rise, fall in splits:
        assert abs(rise / fall - 1) > 0.05, where


def test_plain_decks_fill_every_field():
    for name, (pin, case, _) in TWO_STAGE.items():
        print(f"fill the {name} {pin} plain deck")
        job = plain_job(f"{name} {pin} plain", case, *POINT)
        assert "{{" not in job.deck and "}}" not in job.deck

    print("deck with a field that no value fills")
    text = (CASES / "xor2_1_a_edges.sp").read_text().replace("{{load}}", "{{width}}", 1)
    with pytest.raises(ObolError, match=r"fields \['width'\] unfilled"):
        plain_job("xor2_1 A extra field", "xor2_1_a_edges.sp", *POINT, deck=text)

    print("deck with a load written in instead of its field")
    text = (CASES / "xor2_1_a_edges.sp").read_text().replace("{{load}}", "4.2e-15")
    with pytest.raises(ObolError, match="holds no field load"):
        plain_job("xor2_1 A fixed load", "xor2_1_a_edges.sp", *POINT, deck=text)


def test_plain_deck_without_a_measure_fails_in_the_runner(tmp_path):
    # ngspice-45 only warns when it prints a vector that no measure made.
    print("xor2_1 A deck without the measure of one slew")
    text = without((CASES / "xor2_1_a_edges.sp").read_text(), "meas tran b_high_rise_slew ")
    garbled = plain_job("xor2_1 A no slew measure", "xor2_1_a_edges.sp", *POINT, deck=text, step=GARBLED_STEP)
    with pytest.raises(ObolError, match="b_high_rise_slew") as caught:
        runner.run([garbled], tmp_path, 1)
    print(caught.value)


def test_plain_deck_without_a_value_fails_in_the_reader(two_stage_runs):
    print("xor2_1 A deck that measures one slew but does not print it")
    silent, values = two_stage_runs[("xor2_1", "silent")]
    assert "\nmeas tran b_high_rise_slew " in silent.deck and "print b_high_rise_slew" not in silent.deck
    with pytest.raises(ObolError, match="expected one value of b_high_rise_slew, found 0") as caught:
        plain_tables(values, "b_high", silent.name)
    print(caught.value)
