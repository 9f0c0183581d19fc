"""Noise pulses in ngspice"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .errors import ObolError
from .model import Cell, TimingGroup
from .pulse import EDGE, ETA, POLARITIES, START, Pulse, failure_level
from .runner import Job, run
from .timing import (_check_group, _check_ports, _compose, _header, _held_levels, _job_files, _node, _round, _sources,
                     _spice, render)

DECK = "pulse.sp"

# largest transient step in seconds
STEP = 1e-12

# values that each pulse prints
VALUES = ("steady", "level", "deviation", "failed", "failure_time", "done")

# waveform file of a recorded pulse, in the job's folder
WAVES = "waves_{}.txt"

# ngspice's CPU time line around the pulses
CLOCK_COMMAND = "rusage totalcputime"
CLOCK_LINE = re.compile(r"^Total elapsed time \(seconds\) = (\S+)", re.MULTILINE)

# Let the deck's level differ from Python's by the rounding of a 12-digit print.
LEVEL_TOLERANCE = 1e-9

PULSE_VALUE = re.compile(r"^(" + "|".join(VALUES) + r")_(\d+)$")


@dataclass(frozen=True)
class PulseRun:
    """The deck's own failure test of one pulse."""
    pulse: Pulse
    steady: float                 # V, output at time 0
    level: float                  # V, failure level
    deviation: float              # V, largest distance of the output from steady
    failed: bool
    failure_time: float | None    # s, first crossing of the level; None when it passed

    @property
    def margin(self) -> float:
        return abs(self.level - self.steady)


def stop_time(pulse: Pulse, settle: float) -> float:
    """End of a pulse's transient, as the deck's vector holds it."""
    return _round(pulse.end() + settle)


def describe(pulse: Pulse) -> str:
    return f"{pulse.polarity} pulse of {pulse.height:g} V, {pulse.duration * 1e12:g} ps"


def rest_names(cell: Cell) -> dict[str, str]:
    """Each net of the cell that is neither a supply nor an input, and the name its rest value prints under."""
    held = set(cell.ports) - set(cell.outputs)
    nets = list(cell.outputs)
    for device in cell.devices:
        for net in (device.drain, device.gate, device.source, device.bulk):
            if net not in held and net not in nets:
                nets.append(net)

    # give each net a plain vector name
    # ngspice takes v(x1.a_277_47#) in an expression, but a printed name must be a plain word.
    names: dict[str, str] = {}
    for net in nets:
        name = re.sub(r"[^a-z0-9]+", "_", net.lower()).strip("_")
        if not name or name in names.values():
            raise ObolError(f"{cell.name}: net {net} has no vector name of its own (got {name!r})")
        names[net] = name
    return names


def _rest_lines(cell: Cell, polarity: str) -> str:
    """Let and print lines of every net's rest value and the operating point's end."""
    lets, names = [], []
    for net, name in rest_names(cell).items():
        node = _node(cell, net) if net in cell.outputs else f"x1.{net}"
        names.append(f"rest_{polarity}_{name}")
        lets.append(f"let {names[-1]} = v({node})")
    names.append(f"done_rest_{polarity}")
    lets.append(f"let {names[-1]} = length(v({_node(cell, cell.outputs[0])}))")
    return "\n".join(lets + [f"print {name}" for name in names])


def _deck(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, pulses: list[Pulse],
          stops: list[float], record: bool, clock: bool = False) -> str:
    _check_ports(cell)
    _check_group(cell, group)
    if not (math.isfinite(load) and load > 0.0):
        raise ObolError(f"load must be above 0 F, got {load}")
    vdd = corner.vdd
    output = _node(cell, group.output)
    pin = _node(cell, group.pin)
    vectors = [
        _compose("rests", [pulse.rest(vdd) for pulse in pulses]),
        _compose("peaks", [pulse.peak(vdd) for pulse in pulses]),
        _compose("widths", [pulse.duration - EDGE for pulse in pulses]),
        _compose("stops", stops),
    ]
    record_lines = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES.format('{$index}')} v({pin}) v({output})"]
    return render(
        DECK,
        **_header(cell, corner, f"{cell.short} {group.pin} to {group.output} when {group.when or 'always'}"),
        sources=_sources(cell, _held_levels(group, vdd)),
        output=output,
        input=pin,
        source=f"vin_{group.pin.lower()}",
        load=_spice(load),
        vectors="\n".join(vectors),
        rise_rest=_rest_lines(cell, "rise"),
        fall_rest=_rest_lines(cell, "fall"),
        count=len(pulses),
        start=_spice(START),
        edge=_spice(EDGE),
        step=_spice(STEP),
        eta=_spice(ETA),
        record="".join(f"\n  {line}" for line in record_lines) if record else "",
        clock=f"{CLOCK_COMMAND}\n" if clock else "",
    )


def _rest_checks() -> dict[str, float]:
    return {f"done_rest_{polarity}": 1.0 for polarity in POLARITIES}


def pulse_job(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, pulses: list[Pulse], settle: float,
              name: str | None = None, record: bool = False, clock: bool = False) -> Job:
    """One deck that runs every pulse on the group's pin from rest, each in a transient of its own.

    `load` is in farads and `settle` is the window in seconds after each pulse's end.
    With `record`, each pulse writes the pin and the output to WAVES in the job's folder.
    With `clock`, ngspice prints its CPU time before and after the pulses (read_clock).
    """
    if not pulses:
        raise ObolError(f"{cell.short} {group.pin}: no pulses to run")
    for pulse in pulses:
        if not isinstance(pulse, Pulse):
            raise ObolError(f"{cell.short} {group.pin}: {pulse!r} is not a Pulse")
    if not (math.isfinite(settle) and settle > 0.0):
        raise ObolError(f"settling window must be above 0 s, got {settle}")
    stops = [stop_time(pulse, settle) for pulse in pulses]
    deck = _deck(cell, group, corner, load, pulses, stops, record, clock)
    checks = _rest_checks() | {f"done_{index}": stop for index, stop in enumerate(stops)}
    if name is None:
        name = f"{cell.short} {group.pin} {group.when or '-'} {len(pulses)} pulses at {load * 1e15:g} fF"
    return Job(name, deck, _job_files(), checks)


def load_job(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float) -> Job:
    """The pulse deck with no pulses: the model load and the rest states alone."""
    deck = _deck(cell, group, corner, load, [], [], False)
    name = f"{cell.short} {group.pin} {group.when or '-'} rest at {load * 1e15:g} fF"
    return Job(name, deck, _job_files(), _rest_checks())


def _number(values: dict[str, list[float]], name: str, where: str) -> float:
    found = values.get(name, [])
    if len(found) != 1:
        raise ObolError(f"{where}: ngspice printed {len(found)} values of {name}, expected one")
    if not math.isfinite(found[0]):
        raise ObolError(f"{where}: {name} = {found[0]} is not a finite number")
    return found[0]


def read_pulses(values: dict[str, list[float]], pulses: list[Pulse], corner: kit.Corner,
                job_name: str) -> list[PulseRun]:
    """Each pulse's failure test as the deck printed it, checked for consistency."""
    vdd = corner.vdd

    # reject values of pulses the job does not run
    for name in values:
        match = PULSE_VALUE.match(name)
        if match and int(match.group(2)) >= len(pulses):
            raise ObolError(f"{job_name}: {name} is printed but the job runs {len(pulses)} pulses")

    found = []
    for index, pulse in enumerate(pulses):
        where = f"{job_name}, pulse {index} ({describe(pulse)})"
        steady, level, deviation, failed, failure_time, done = (
            _number(values, f"{name}_{index}", where) for name in VALUES)

        # check the deck's level and flag
        if abs(level - failure_level(steady, vdd)) > LEVEL_TOLERANCE * vdd:
            raise ObolError(f"{where}: failure level {level:.6g} V differs from {failure_level(steady, vdd):.6g} V "
                            f"for a steady output of {steady:.6g} V")
        if failed not in (0.0, 1.0):
            raise ObolError(f"{where}: failed = {failed:g}, not 0 or 1")
        if deviation < 0.0:
            raise ObolError(f"{where}: deviation {deviation:.6g} V is negative")
        margin = abs(level - steady)

        # check the failure time against the run
        if failed:
            if not START <= failure_time <= done:
                raise ObolError(f"{where}: failure time {failure_time:.6g} s lies outside its run from the pulse "
                                f"start at {START:.6g} s to the stop at {done:.6g} s")
            if deviation < margin:
                raise ObolError(f"{where}: failed with a deviation of {deviation:.6g} V, below the margin "
                                f"of {margin:.6g} V")
            found.append(PulseRun(pulse, steady, level, deviation, True, failure_time))
        else:
            # A passing output may still swing past its own rail by more than the margin.
            if failure_time != 0.0:
                raise ObolError(f"{where}: passed but printed a failure time of {failure_time:.6g} s")
            found.append(PulseRun(pulse, steady, level, deviation, False, None))
    return found


def read_rest(values: dict[str, list[float]], cell: Cell, job_name: str) -> dict[str, dict[str, float]]:
    """DC voltage of every net at rest before a pulse of each polarity, by polarity and net."""
    found = {}
    for polarity in POLARITIES:
        where = f"{job_name}, rest before a {polarity} pulse"
        found[polarity] = {net: _number(values, f"rest_{polarity}_{name}", where)
                           for net, name in rest_names(cell).items()}
    return found


def run_pulses(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, pulses: list[Pulse], settle: float,
               build: Path, workers: int | None, log=print) -> list[PulseRun]:
    job = pulse_job(cell, group, corner, load, pulses, settle)
    values = run([job], build, workers, log)[0]
    return read_pulses(values, pulses, corner, job.name)


def run_rest(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, build: Path, workers: int | None,
             log=print) -> dict[str, dict[str, float]]:
    job = load_job(cell, group, corner, load)
    values = run([job], build, workers, log)[0]
    return read_rest(values, cell, job.name)


def read_clock(log: Path) -> float:
    """CPU seconds that ngspice spent between the two clock lines of a clocked pulse job."""
    if not log.is_file():
        raise ObolError(f"no ngspice log at {log}")
    found = CLOCK_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 2:
        raise ObolError(f"{log}: {len(found)} CPU time lines, expected 2 around the pulses")
    try:
        first, second = (float(value) for value in found)
    except ValueError:
        raise ObolError(f"{log}: a CPU time line holds no number") from None
    if not 0.0 <= first <= second:
        raise ObolError(f"{log}: CPU times {first} and {second} do not rise")
    return second - first
