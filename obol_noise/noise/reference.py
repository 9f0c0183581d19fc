"""Noise pulses in ngspice"""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit, netlist as netlists, runner
from ..errors import ObolError
from ..model import Cell, TimingGroup
from ..runner import Job
from ..spice import (check_group, check_ports, compose_vector, deck_header, held_levels, held_sources, model_files,
                     render, rounded, spice_node, spice_number)
from . import bisection
from .pulse import (EDGE, ETA, POLARITIES, SETTLE_DELAYS, SETTLE_FLOOR, SHORTEST_TOP, START, WINDOW_GRID, Pulse,
                    failure_level, settling_time, window_end)

DECK = "pulse.sp"
BISECTION_DECK = "bisect.sp"
DELAY_LINES = "delay.sp"

# largest transient step in seconds
STEP = 1e-12

# values that each pulse prints
VALUES = ("steady", "level", "deviation", "failed", "failure_time", "done")

# waveform file of a recorded pulse, in the job's folder
WAVES = "waves_{}.txt"

# ngspice's own CPU time and step counts around the pulses
# ngspice's rusage gives wall-clock times only (its totalcputime and trantime grow while the
# process waits for a core), so the deck copies its own /proc stat file, whose utime and stime
# count CPU alone. ngspice replaces $$ by its own process number.
CLOCK_FILES = ("clock_start.txt", "clock_end.txt")
CLOCK_COUNTS = "rusage accept rejected traniter"
COUNT_LINES = {"accepted": re.compile(r"^Accepted timepoints = (\d+)\s*$", re.MULTILINE),
               "rejected": re.compile(r"^Rejected timepoints = (\d+)\s*$", re.MULTILINE),
               "iterations": re.compile(r"^Transient iterations = (\d+)\s*$", re.MULTILINE)}

# Let the deck's level differ from Python's by the rounding of a 12-digit print.
LEVEL_TOLERANCE = 1e-9

# longest run of a delay measurement
# An output that has not passed half VDD by then fails the reader.
DELAY_STOP = 10e-9

# values that each delay measurement prints
DELAY_VALUES = ("arc_crossed", "arc_input", "arc_output", "arc_end", "arc_delay", "arc_settle")

# Let the printed delay differ from its two crossings by its own six digits and the crossings' seven.
DELAY_TOLERANCE = 1e-5

PULSE_VALUE = re.compile(r"^(" + "|".join(VALUES) + r")_(\d+)$")
BISECTION_VALUE = re.compile(r"^(steady|level|low|high|steps|outcome)_(\d+)$")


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
    return rounded(window_end(pulse.end(), settle))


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
        node = spice_node(cell, net) if net in cell.outputs else f"x1.{net}"
        names.append(f"rest_{polarity}_{name}")
        lets.append(f"let {names[-1]} = v({node})")
    names.append(f"done_rest_{polarity}")
    lets.append(f"let {names[-1]} = length(v({spice_node(cell, cell.outputs[0])}))")
    return "\n".join(lets + [f"print {name}" for name in names])


def _check_circuit(cell: Cell, group: TimingGroup, load: float) -> None:
    """Fail on a group of another cell or a load that is not above 0."""
    check_ports(cell)
    check_group(cell, group)
    if not (math.isfinite(load) and load > 0.0):
        raise ObolError(f"load must be above 0 F, got {load}")


def _deck(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, pulses: list[Pulse],
          stops: list[float], record: bool, clock: bool = False) -> str:
    vdd = corner.vdd
    output = spice_node(cell, group.output)
    pin = spice_node(cell, group.pin)
    vectors = [
        compose_vector("rests", [pulse.rest(vdd) for pulse in pulses]),
        compose_vector("peaks", [pulse.peak(vdd) for pulse in pulses]),
        compose_vector("widths", [max(pulse.duration - EDGE, SHORTEST_TOP) for pulse in pulses]),
        compose_vector("stops", stops),
    ]
    record_lines = ["set wr_singlescale", "set wr_vecnames", f"wrdata {WAVES.format('{$index}')} v({pin}) v({output})"]
    return render(
        DECK,
        **deck_header(cell, corner, f"{cell.short} {group.pin} to {group.output} when {group.when or 'always'}"),
        sources=held_sources(cell, held_levels(group, vdd)),
        output=output,
        input=pin,
        source=f"vin_{group.pin.lower()}",
        load=spice_number(load),
        vectors="\n".join(vectors),
        rise_rest=_rest_lines(cell, "rise"),
        fall_rest=_rest_lines(cell, "fall"),
        count=len(pulses),
        start=spice_number(START),
        edge=spice_number(EDGE),
        step=spice_number(STEP),
        eta=spice_number(ETA),
        record="".join(f"\n  {line}" for line in record_lines) if record else "",
        clock_start=clock_lines(0) if clock else "",
        clock_end=clock_lines(1) if clock else "",
    )


def _rest_checks() -> dict[str, float]:
    return {f"done_rest_{polarity}": 1.0 for polarity in POLARITIES}


def pulse_job(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, pulses: list[Pulse], settle: float,
              name: str | None = None, record: bool = False, clock: bool = False) -> Job:
    """One deck that runs every pulse on the group's pin from rest, each in a transient of its own.

    `load` is in farads and `settle` is the window in seconds after each pulse's end.
    With `record`, each pulse writes the pin and the output to WAVES in the job's folder.
    With `clock`, the deck keeps ngspice's CPU counters and step counts before and after the pulses (read_clock).
    """
    if not pulses:
        raise ObolError(f"{cell.short} {group.pin}: no pulses to run")
    for pulse in pulses:
        if not isinstance(pulse, Pulse):
            raise ObolError(f"{cell.short} {group.pin}: {pulse!r} is not a Pulse")
    _check_circuit(cell, group, load)
    if not (math.isfinite(settle) and settle > 0.0):
        raise ObolError(f"settling window must be above 0 s, got {settle}")
    stops = [stop_time(pulse, settle) for pulse in pulses]
    deck = _deck(cell, group, corner, load, pulses, stops, record, clock)
    checks = _rest_checks() | {f"done_{index}": stop for index, stop in enumerate(stops)}
    if name is None:
        name = f"{cell.short} {group.pin} {group.when or '-'} {len(pulses)} pulses at {load * 1e15:g} fF"
    return Job(name, deck, model_files(), checks)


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


def clock_lines(which: int) -> str:
    """Deck lines that keep ngspice's CPU counters and print its step counts, at the start (0) or end (1)."""
    return f"shell cp /proc/$$/stat {CLOCK_FILES[which]}\n{CLOCK_COUNTS}\n"


@dataclass(frozen=True)
class Clock:
    """ngspice's own cost between the two clock points of a job."""
    cpu: float          # s of user and system time
    accepted: int       # transient time points
    rejected: int
    iterations: int     # Newton iterations of the transients


def _cpu_seconds(path: Path) -> float:
    """User and system time that a copied /proc stat file gives."""
    if not path.is_file():
        raise ObolError(f"no clock file {path}; the job ran without its clock lines")
    text = path.read_text()

    # skip the command name, which may hold spaces
    fields = text[text.rfind(")") + 1:].split()
    if ")" not in text or len(fields) < 13:
        raise ObolError(f"{path} is no /proc stat line: {text[:80]!r}")
    try:
        user, system = int(fields[11]), int(fields[12])
    except ValueError:
        raise ObolError(f"{path}: utime and stime are not counts") from None
    return (user + system) / os.sysconf("SC_CLK_TCK")


def read_clock(folder: Path) -> Clock:
    """CPU time and step counts that a clocked job spent between its two clock points."""
    log = Path(folder) / "deck.log"
    if not log.is_file():
        raise ObolError(f"no ngspice log at {log}")
    text = log.read_text(errors="replace")
    first, second = (_cpu_seconds(Path(folder) / name) for name in CLOCK_FILES)
    if not 0.0 <= first <= second:
        raise ObolError(f"{folder}: CPU times {first} and {second} do not rise")
    counts = {}
    for name, pattern in COUNT_LINES.items():
        found = [int(value) for value in pattern.findall(text)]
        if len(found) != 2:
            raise ObolError(f"{log}: {len(found)} lines of {name} time points, expected 2 around the pulses")
        if found[1] < found[0]:
            raise ObolError(f"{log}: {name} counts {found[0]} and {found[1]} do not rise")
        counts[name] = found[1] - found[0]
    return Clock(second - first, counts["accepted"], counts["rejected"], counts["iterations"])


# sign-off header and netlist

# header lines that set the corner
TEMP_LINE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE)
VDD_LINE = re.compile(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE)

# lines that would end the deck or open a second control block
CLOSING_LINE = re.compile(r"^\s*\.(end|control|endc)\s*$", re.IGNORECASE)


def corner_setting(lines: list[str], pattern: re.Pattern, what: str, where: str) -> float:
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise ObolError(f"{where} sets {what} {len(found)} times, expected once")
    try:
        value = float(found[0].strip("{}'\""))
    except ValueError:
        raise ObolError(f"{where}: {what} {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ObolError(f"{where}: {what} {found[0]!r} is not a finite number")
    return value


def pasted_text(path: Path, what: str) -> tuple[str, list[Path]]:
    """A file's text for the deck, and the files that its include lines name."""
    path = Path(path)
    if not path.is_file():
        raise ObolError(f"{what} {path} does not exist")
    text = path.read_text(errors="replace")
    lines = text.splitlines()
    for line in lines:
        if CLOSING_LINE.match(line):
            raise ObolError(f"{what} {path} holds a {line.strip()} line, which would end the deck's netlist")

    # name every included file
    # The text is pasted, so a relative path would point into the run's folder.
    files = []
    for reference, _ in runner._references(lines, None, f"{what} {path}"):
        if not reference.is_file():
            raise ObolError(f"{what} {path} includes {reference}, which does not exist")
        files.append(reference.resolve())
    return text.rstrip("\n"), files


def signoff_setup(cell: Cell, corner: kit.Corner, header: Path, netlist: Path) -> tuple[str, tuple[Path, ...]]:
    """The deck's models, temperature and cells from a sign-off header and netlist."""
    header_text, header_files = pasted_text(header, "header")
    netlist_text, netlist_files = pasted_text(netlist, "netlist")

    # check the corner
    lines = header_text.splitlines()
    temp = corner_setting(lines, TEMP_LINE, ".temp", f"header {header}")
    if abs(temp - corner.temp) > 1e-9:
        raise ObolError(f"header {header} sets .temp {temp:g}, but corner {corner.name} is at {corner.temp:g} C")
    vdd = corner_setting(lines, VDD_LINE, "vdd", f"header {header}")
    if abs(vdd - corner.vdd) > 1e-9:
        raise ObolError(f"header {header} sets vdd={vdd:g}, but corner {corner.name} is at {corner.vdd:g} V")

    # check the cell's subcircuit and its port order
    try:
        found = netlists.read_cell(cell.name, Path(netlist))
    except ObolError as error:
        raise ObolError(f"netlist {netlist}: {error}") from None
    if found.ports != cell.ports:
        raise ObolError(f"netlist {netlist}: {cell.name} has ports {' '.join(found.ports)}, "
                        f"expected {' '.join(cell.ports)}")
    files = dict.fromkeys(header_files + netlist_files)
    return f"{header_text}\n{netlist_text}", tuple(files)


def deck_models(cell: Cell, corner: kit.Corner, header: Path | None, netlist: Path | None,
                fields: dict[str, str]) -> tuple[str, tuple[Path, ...]]:
    """A deck's model, cell and temperature lines, from the kit or from a sign-off header and netlist."""
    if (header is None) != (netlist is None):
        raise ObolError(f"{cell.short}: a sign-off header and netlist go together")
    if header is None:
        return (f'.lib "{fields["models"]}" {fields["process"]}\n.include "{fields["cells"]}"\n.temp {fields["temp"]}',
                model_files())
    return signoff_setup(cell, corner, Path(header), Path(netlist))


# arc delays and settling windows

@dataclass(frozen=True)
class Window:
    """An arc's delay as a deck measured it, and the settling window that it gives."""
    delay: float        # s

    @property
    def settle(self) -> float:
        return settling_time(self.delay)


def delay_lines(cell: Cell, group: TimingGroup, vdd: float) -> str:
    """Control lines that measure the group's delay at the deck's load, from the vectors arc_rest and arc_other,
    and leave the window in arc_settle."""
    return render(
        DELAY_LINES,
        source=f"vin_{group.pin.lower()}",
        input=spice_node(cell, group.pin),
        output=spice_node(cell, group.output),
        half=spice_number(0.5 * vdd),
        start=spice_number(START),
        edge=spice_number(EDGE),
        step=spice_number(STEP),
        stop=spice_number(DELAY_STOP),
        delays=f"{SETTLE_DELAYS:g}",
        floor=spice_number(SETTLE_FLOOR),
    )


def read_windows(values: dict[str, list[float]], count: int, where: str) -> list[Window]:
    """The delay and window of each of a deck's delay measurements, the window recomputed from the printed delay."""
    lists = {name: values.get(name, []) for name in DELAY_VALUES}
    if any(len(numbers) != count for numbers in lists.values()):
        raise ObolError(f"{where}: ngspice printed {', '.join(f'{len(numbers)} {name}' for name, numbers in lists.items())}; "
                        f"each of its {count} delay runs prints each once")
    found = []
    for index in range(count):
        crossed, rising, passing, end, delay, settle = (lists[name][index] for name in DELAY_VALUES)
        place = where if count == 1 else f"{where}, delay run {index}"
        if not all(math.isfinite(value) for value in (crossed, rising, passing, end, delay, settle)):
            raise ObolError(f"{place}: the delay run printed a value that is not a finite number")
        if crossed not in (0.0, 1.0):
            raise ObolError(f"{place}: arc_crossed = {crossed:g}, not 0 or 1")
        if not crossed:
            raise ObolError(f"{place}: the output never passed half VDD within {DELAY_STOP * 1e9:g} ns of a "
                            f"full-swing input edge")

        # check the crossings and the stop
        if not START <= rising <= START + EDGE:
            raise ObolError(f"{place}: the input passes half VDD at {rising * 1e12:.6g} ps, outside its edge from "
                            f"{START * 1e12:g} to {(START + EDGE) * 1e12:g} ps")
        if not passing <= end <= passing + STEP * (1.0 + DELAY_TOLERANCE):
            raise ObolError(f"{place}: the delay run ended at {end * 1e12:.6g} ps, not within one {STEP * 1e12:g} ps "
                            f"step after the output passed half VDD at {passing * 1e12:.6g} ps")

        # recompute the window from the delay
        if not delay > 0.0:
            raise ObolError(f"{place}: arc delay {delay:g} s is not above 0 s")
        if abs(delay - (passing - rising)) > DELAY_TOLERANCE * delay:
            raise ObolError(f"{place}: the deck printed a delay of {delay * 1e12:.6g} ps, but its crossings lie "
                            f"{(passing - rising) * 1e12:.6g} ps apart")
        window = Window(delay)
        if abs(settle - window.settle) > LEVEL_TOLERANCE * window.settle:
            raise ObolError(f"{place}: the deck's settling window is {settle * 1e12:.6g} ps, but its delay of "
                            f"{delay * 1e12:.6g} ps gives {window.settle * 1e12:.6g} ps ({SETTLE_DELAYS:g} delays "
                            f"plus {SETTLE_FLOOR * 1e12:g} ps)")
        found.append(window)
    return found


def expect_window(window: Window, settle: float | None, where: str) -> None:
    """Refuse a deck whose window differs from the one that the caller's run was given."""
    if settle is not None and abs(window.settle - settle) > LEVEL_TOLERANCE * settle:
        raise ObolError(f"{where}: the deck measured a settling window of {window.settle * 1e12:.6g} ps, but this "
                        f"run takes {settle * 1e12:.6g} ps")


# bisections in ngspice

# values that each run and each bisection print
RUN_VALUES = ("duration", "stop", "end", "failed", "fired", "crossing")
BISECTION_VALUES = ("steady", "level", "low", "high", "steps", "outcome")


@dataclass(frozen=True)
class Request:
    """A bisection on duration at one height and polarity, between two durations."""
    polarity: str
    height: float       # V
    low: float = bisection.SHORTEST
    high: float = bisection.LONGEST

    def pulse(self, duration: float) -> Pulse:
        return Pulse(self.polarity, self.height, duration)


@dataclass(frozen=True)
class Run:
    """One pulse of a bisection as the deck printed it."""
    duration: float
    failed: bool
    fired: bool
    crossing: float | None
    end: float


@dataclass
class BisectionRun:
    """A bisection's end in ngspice, with its runs."""
    request: Request
    steady: float
    level: float
    result: bisection.Bisection
    runs: list[Run]


def bisection_job(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, requests: list[Request],
                  name: str | None = None, clock: bool = False, header: Path | None = None,
                  netlist: Path | None = None) -> Job:
    """One deck that measures the arc's delay and bisects the critical duration of each request in ngspice's
    control language.

    The settling window is the one that the deck's own delay gives. Each run stops once the output
    reaches the failure level, and prints whether that stop fired. With `header` and `netlist`
    (sign-off's files), the deck pastes their text in place of the kit's models, temperature and cells.
    """
    _check_circuit(cell, group, load)
    if not requests:
        raise ObolError(f"{cell.short} {group.pin}: no bisections to run")
    vdd = corner.vdd
    for request in requests:
        request.pulse(request.high)
        if not (request.height <= vdd and bisection.SHORTEST <= request.low < request.high):
            raise ObolError(f"{cell.short} {group.pin}: a bisection of {request.height:g} V from "
                            f"{request.low * 1e12:g} to {request.high * 1e12:g} ps does not fit a {vdd:g} V cell")

    # measure one arc, so one polarity
    polarities = sorted({request.polarity for request in requests})
    if len(polarities) != 1:
        raise ObolError(f"{cell.short} {group.pin}: the deck measures one arc's delay, but its bisections are of "
                        f"{' and '.join(polarities)} pulses")
    vectors = [
        compose_vector("rests", [request.pulse(request.low).rest(vdd) for request in requests]),
        compose_vector("peaks", [request.pulse(request.low).peak(vdd) for request in requests]),
        compose_vector("lows", [request.low for request in requests]),
        compose_vector("highs", [request.high for request in requests]),
    ]
    fields, files = stopping_fields(cell, group, corner, load, polarities[0],
                                    f"{cell.short} {group.pin} to {group.output} when {group.when or 'always'}",
                                    header, netlist, clock)
    deck = render(
        BISECTION_DECK,
        **fields,
        vectors="\n".join(vectors),
        count=len(requests),
        top=spice_number(SHORTEST_TOP),
        resolution=spice_number(bisection.DURATION_RESOLUTION),
    )
    if name is None:
        name = f"{cell.short} {group.pin} {group.when or '-'} {len(requests)} bisections at {load * 1e15:g} fF"
    return Job(name, deck, files, {"done_bisections": float(len(requests))}, stop_step=STEP)


def check_run(where: str, duration: float, settle: float, stop: float, end: float, failed: float, fired: float,
              crossing: float) -> None:
    """A stopping run's printed window, flags and failure time, as the deck printed them."""
    if failed not in (0.0, 1.0) or fired not in (0.0, 1.0):
        raise ObolError(f"{where}: failed = {failed:g} and fired = {fired:g}, not 0 or 1")
    expected = window_end(START + EDGE + duration, settle)
    if not bisection.same_digits(stop, expected):
        raise ObolError(f"{where}: the deck stops at {stop:.9g} s, not at the pulse's end plus the window, "
                        f"{expected:.9g} s")
    if fired and not failed:
        raise ObolError(f"{where}: its stop fired but the output never reached the failure level")
    if failed and not START <= crossing <= end:
        raise ObolError(f"{where}: failure time {crossing:.6g} s lies outside its run from {START:.6g} to {end:.6g} s")
    if not failed and crossing != 0.0:
        raise ObolError(f"{where}: passed but printed a failure time of {crossing:.6g} s")


def stopping_fields(cell: Cell, group: TimingGroup, corner: kit.Corner, load: float, polarity: str, title: str,
                    header: Path | None, netlist: Path | None, clock: bool) -> tuple[dict[str, str], tuple[Path, ...]]:
    """Circuit, delay, window and stop fields that the bisection and curve decks share, and the job's files."""
    fields = deck_header(cell, corner, title)
    models, files = deck_models(cell, corner, header, netlist, fields)
    rest = 0.0 if polarity == "rise" else corner.vdd
    delay = (f"let arc_rest = {spice_number(rest)}\nlet arc_other = {spice_number(corner.vdd - rest)}\n"
             + delay_lines(cell, group, corner.vdd))
    return {
        "title": fields["title"],
        "models": models,
        "vdd": fields["vdd"],
        "instance": fields["instance"],
        "sources": held_sources(cell, held_levels(group, corner.vdd)),
        "output": spice_node(cell, group.output),
        "source": f"vin_{group.pin.lower()}",
        "load": spice_number(load),
        "start": spice_number(START),
        "edge": spice_number(EDGE),
        "delay": delay,
        "grid": spice_number(WINDOW_GRID),
        "step": spice_number(STEP),
        "eta": spice_number(ETA),
        "margin": spice_number(bisection.RESOLUTION_MARGIN),
        "limit": bisection.STEP_LIMIT,
        "clock_start": clock_lines(0) if clock else "",
        "clock_end": clock_lines(1) if clock else "",
    }, files


def read_bisections(values: dict[str, list[float]], requests: list[Request], corner: kit.Corner, job_name: str,
                    settle: float | None = None) -> tuple[Window, list[BisectionRun]]:
    """The deck's delay and window, and each bisection as the deck ran it, replayed run by run and checked
    against its printed end.

    Every run's stop must be the one that the deck's own delay gives, and with `settle` that window
    must be the one given.
    """
    vdd = corner.vdd
    window, = read_windows(values, 1, job_name)
    expect_window(window, settle, job_name)
    lists = {name: values.get(f"run_{name}", []) for name in RUN_VALUES}
    count = len(lists["duration"])
    if count == 0 or any(len(numbers) != count for numbers in lists.values()):
        raise ObolError(f"{job_name}: ngspice printed {', '.join(f'{len(numbers)} run_{name}' for name, numbers in lists.items())}; "
                        f"every run prints each once")

    # read every run
    runs = []
    for index in range(count):
        duration, stop, end, failed, fired, crossing = (lists[name][index] for name in RUN_VALUES)
        check_run(f"{job_name}, run {index} ({duration * 1e12:.4g} ps)", duration, window.settle, stop, end, failed,
                  fired, crossing)
        runs.append(Run(duration, bool(failed), bool(fired), crossing if failed else None, end))

    # replay each bisection from its runs
    found, used = [], 0
    for number, request in enumerate(requests):
        where = f"{job_name}, bisection {number} ({request.polarity} {request.height:g} V)"
        steady, level, low, high, steps, outcome = (_number(values, f"{name}_{number}", where)
                                                    for name in BISECTION_VALUES)
        if abs(level - failure_level(steady, vdd)) > LEVEL_TOLERANCE * vdd:
            raise ObolError(f"{where}: failure level {level:.6g} V differs from {failure_level(steady, vdd):.6g} V "
                            f"for a resting output of {steady:.6g} V")
        result, taken = bisection.replay(request.low, request.high, bisection.DURATION_RESOLUTION,
                                         [(run.duration, run.failed) for run in runs[used:]], where)
        printed = (low, high, steps, outcome)
        if (abs(result.low - low) > 1e-9 * result.low or abs(result.high - high) > 1e-9 * result.high
                or result.steps != steps or result.outcome != outcome):
            raise ObolError(f"{where}: the deck ended at {printed}, but its runs give "
                            f"{(result.low, result.high, result.steps, result.outcome)}")
        found.append(BisectionRun(request, steady, level, result, runs[used:used + taken]))
        used += taken
    if used != count:
        raise ObolError(f"{job_name}: {count - used} runs are left after the last bisection")
    for name in values:
        match = BISECTION_VALUE.match(name)
        if match and int(match.group(2)) >= len(requests):
            raise ObolError(f"{job_name}: {name} is printed but the job runs {len(requests)} bisections")
    return window, found
