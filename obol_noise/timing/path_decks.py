"""Timed paths: the chains and their ngspice decks"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import kit, netlist, runner, sensitize
from ..errors import ObolError
from ..model import Cell, TimingGroup, when_string
from ..runner import Job
from ..spice import render
from . import flows

DECK = "path.sp"        # template in obol_noise/decks


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    side: tuple[tuple[str, int], ...] = ()
    output: str = "Y"

    @property
    def label(self) -> str:
        return f"{self.cell} {self.pin}"


@dataclass(frozen=True)
class Chain:
    name: str
    stages: tuple[Stage, ...]
    fanout: tuple[Stage, ...] = ()     # other receivers on the end net, each driving FANOUT_LOAD

    def net(self, index: int) -> str:
        """Chain net after `index` stages."""
        if index == 0:
            return "in"
        return "out" if index == len(self.stages) else f"n{index}"

    def fanout_net(self, index: int) -> str:
        """Output net of the end net's other receiver `index`, from 1."""
        return f"fo{index}"

    @property
    def cells(self) -> set[str]:
        return {stage.cell for stage in (*self.stages, *self.fanout)}

    @property
    def label(self) -> str:
        return " > ".join(stage.label for stage in self.stages)

# Each stage's side inputs are tied to the state of one of its arc's `when`
# groups, so that OpenSTA must take that group's delay.
FIRST = Chain("first", (
    Stage("inv_1", "A"),
    Stage("nand4_1", "A", (("B", 1), ("C", 1), ("D", 1))),
    Stage("nor3_2", "A", (("B", 0), ("C", 0))),
    Stage("nand2_1", "A", (("B", 1),)),
    Stage("inv_1", "A"),
))

# xor2_1 A inverts with B high, and mux2i_1 S follows its input with A0 high and A1 low
SECOND = Chain("second", (
    Stage("xor2_1", "A", (("B", 1),), "X"),
    Stage("mux2i_1", "S", (("A0", 1), ("A1", 0))),
    Stage("a2111oi_1", "B1", (("A1", 1), ("A2", 0), ("C1", 0), ("D1", 0))),
    Stage("o21ai_4", "B1", (("A1", 1), ("A2", 0))),
    Stage("inv_1", "A"),
))

# a2111oi_1 A1 rises slowly into three o21ai_4 B1 pins, one at each state that lets B1 move Y
FANOUT = Chain("fanout", (
    Stage("a2111oi_1", "A1", (("A2", 1), ("B1", 0), ("C1", 0), ("D1", 0))),
), (
    Stage("o21ai_4", "B1", (("A1", 1), ("A2", 1))),
    Stage("o21ai_4", "B1", (("A1", 0), ("A2", 1))),
    Stage("o21ai_4", "B1", (("A1", 1), ("A2", 0))),
))

CHAINS = (FIRST, SECOND, FANOUT)

EDGES = ("rise", "fall")

SENSES = {"positive_unate": False, "negative_unate": True}    # whether a stage of that sense inverts

TRANSITION = 0.05       # ns at the chain's input, by the library's slew thresholds

LOAD = 0.005            # pF on the chain's end

FANOUT_LOAD = 0.002     # pF on the output of each other receiver of the end net

# Each lone stage is driven by the waveform recorded at its input in the chain,
# because a ramp with the same transition time has a different shape and so gives
# a different delay. It drives copies of the next cells so that its load matches the chain's.
WAVES = "waves.txt"     # stage inputs written by the chain deck

THIN_TOLERANCE = 1e-4   # V a kept segment may stray from the recorded points it skips

THIN_SPAN = 500         # recorded points at most between two kept ones

PAIRS_PER_LINE = 4

FOLLOWING = 2           # cells copied after each lone stage

# transient in seconds, one input edge at each of two times
FIRST_EDGE = 0.2e-9

SECOND_EDGE = 2.2e-9

STOP = 4.0e-9

STEP = 1e-12

DONE = "done_tran"      # last time point of the transient, which the runner checks against STOP


@dataclass(frozen=True)
class Thresholds:
    delay: float        # fraction of VDD for delays
    lower: float        # fractions of VDD for transitions
    upper: float


@dataclass(frozen=True)
class Waveform:
    times: tuple[float, ...]    # s
    volts: tuple[float, ...]


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def propagate(edge: str, senses: list[str]) -> tuple[str, ...]:
    """Edge on each net of a chain whose stages have `senses`, from its input to its end."""
    if edge not in EDGES:
        raise ObolError(f"unknown edge {edge}, expected rise or fall")
    edges = [edge]
    for index, sense in enumerate(senses, start=1):
        if sense not in SENSES:
            raise ObolError(f"stage {index} is {sense}, so no single edge passes it")
        edges.append(flip(edges[-1]) if SENSES[sense] else edges[-1])
    return tuple(edges)


def tied_group(stage: Stage, cell: Cell) -> TimingGroup:
    """The timing group whose `when` is the stage's tied state."""
    tied = dict(stage.side)
    if stage.pin not in cell.inputs:
        raise ObolError(f"{cell.name} has no input {stage.pin}")
    if stage.output not in cell.outputs:
        raise ObolError(f"{cell.name} has no output {stage.output}")
    others = [pin for pin in cell.inputs if pin != stage.pin]
    if len(tied) != len(stage.side) or sorted(tied) != sorted(others):
        raise ObolError(f"{cell.name} {stage.pin} needs {' '.join(others) or 'no side input'} tied, "
                        f"the chain ties {' '.join(pin for pin, _ in stage.side) or 'none'}")
    if any(value not in (0, 1) for value in tied.values()):
        raise ObolError(f"{cell.name} side inputs must be tied to 0 or 1, got {when_string(stage.side)}")
    for group in sensitize.timing_groups(cell):
        if group.pin == stage.pin and group.output == stage.output and group.side_dict() == tied:
            return group
    raise ObolError(f"{cell.name} {stage.pin} does not move {stage.output} when {when_string(stage.side)}")


def read_cells(chain: Chain) -> dict[str, Cell]:
    return {name: netlist.read_cell(name) for name in sorted(chain.cells)}


def chain_edges(chain: Chain, cells: dict[str, Cell]) -> dict[str, tuple[str, ...]]:
    """Edge on each chain net for each input edge, by the sense of each stage's tied group.

    Each other receiver of the end net must also be at a state in which its pin moves its output.
    """
    for receiver in chain.fanout:
        tied_group(receiver, cells[receiver.cell])
    senses = [tied_group(stage, cells[stage.cell]).sense for stage in chain.stages]
    return {edge: propagate(edge, senses) for edge in EDGES}


def pin_name(index: int, pin: str) -> str:
    """Verilog name of a pin of stage `index`."""
    return f"u{index}/{pin}"


def lone_net(stage: int, index: int) -> str:
    """Net after `index` cells of the circuit that runs stage `stage` alone."""
    return f"s{stage}_{index}"


def header_attributes(liberty: Path) -> tuple[str, dict[str, str]]:
    """Library name and the simple attributes ahead of the first cell."""
    text = flows.existing(Path(liberty), "Liberty file").read_text()
    name = re.search(r'^\s*library\s*\(\s*"?([^"\s)]+)"?\s*\)', text, re.MULTILINE)
    if name is None:
        raise ObolError(f"{liberty} has no library group")
    first_cell = flows.CELL.search(text)
    head = text[:first_cell.start()] if first_cell else text
    attributes = dict(re.findall(r'^\s*(\w+)\s*:\s*"?([^";]*?)"?\s*;', head, re.MULTILINE))
    load = re.search(r'capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*"?(\w+)"?\s*\)', head)
    if load:
        attributes["capacitive_load_unit"] = f"{float(load.group(1)):g}{load.group(2).lower()}"
    return name.group(1), attributes


def header_number(attributes: dict[str, str], key: str, liberty: Path) -> float:
    if key not in attributes:
        raise ObolError(f"{liberty} has no {key}")
    try:
        return float(attributes[key])
    except ValueError:
        raise ObolError(f"{liberty} has a garbled {key}: {attributes[key]}") from None


def read_header(liberty: Path) -> tuple[kit.Corner, Thresholds]:
    """The corner named by the library and its thresholds, which the chain's decks measure by."""
    name, attributes = header_attributes(liberty)
    if "__" not in name:
        raise ObolError(f"library name {name} in {liberty} names no corner")
    corner = kit.corner(name.split("__", 1)[1])

    # check the units the decks assume
    for key, value in (("time_unit", "1ns"), ("voltage_unit", "1V"), ("capacitive_load_unit", "1pf")):
        if attributes.get(key) != value:
            raise ObolError(f"{liberty} has {key} {attributes.get(key)}, the path check needs {value}")
    if header_number(attributes, "slew_derate_from_library", liberty) != 1.0:
        raise ObolError(f"{liberty} has a slew derate other than 1.0")
    for key, value in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if abs(header_number(attributes, key, liberty) - value) > 1e-9:
            raise ObolError(f"{liberty} has {key} {attributes[key]}, corner {corner.name} has {value}")

    # read each threshold for both edges
    levels = {}
    for group, keys in (("delay", ("input_threshold_pct", "output_threshold_pct")),
                        ("lower", ("slew_lower_threshold_pct",)), ("upper", ("slew_upper_threshold_pct",))):
        values = {header_number(attributes, f"{key}_{edge}", liberty) for key in keys for edge in EDGES}
        if len(values) != 1:
            raise ObolError(f"{liberty} has unequal {group} thresholds {sorted(values)}")
        levels[group] = values.pop() / 100
    return corner, Thresholds(**levels)


def instance(name: str, stage: Stage, input_net: str, output_net: str, ports: list[str]) -> str:
    side = dict(stage.side)
    for pin in [stage.pin, stage.output, *side]:
        if pin not in ports:
            raise ObolError(f"{kit.full_name(stage.cell)} has no port {pin}")
    nets = []
    for port in ports:
        if port == stage.pin:
            nets.append(input_net)
        elif port == stage.output:
            nets.append(output_net)
        elif port in side:
            nets.append("vpwr" if side[port] else "0")
        elif port in ("VGND", "VNB"):
            nets.append("0")
        elif port in ("VPWR", "VPB"):
            nets.append("vpwr")
        else:
            raise ObolError(f"{kit.full_name(stage.cell)} port {port} is not tied in the chain")
    return f"{name} {' '.join(nets)} {kit.full_name(stage.cell)}"


def ramp(name: str, node: str, full: float, vdd: float) -> str:
    """PWL source rising at the first edge time and falling at the second; `full` is the whole swing in seconds."""
    points = [(0.0, 0.0), (FIRST_EDGE, 0.0), (FIRST_EDGE + full, vdd), (SECOND_EDGE, vdd), (SECOND_EDGE + full, 0.0)]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def read_waves(path: Path, nets: list[str]) -> dict[str, Waveform]:
    """Waveforms of the named nets from an ngspice `wrdata` file with one time column and a header."""
    lines = flows.existing(path, "chain waveforms").read_text().splitlines()
    names = [f"v({name})" for name in nets]
    if not lines or lines[0].split() != ["time", *names]:
        raise ObolError(f"{path} has no header of time and {' '.join(names)}")

    # read the columns
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(names) + 1 or not all(math.isfinite(value) for value in row):
            raise ObolError(f"garbled line {number} of {path}: {line.strip()}")
        rows.append(row)

    # check the time axis
    times = [row[0] for row in rows]
    if len(times) < 2:
        raise ObolError(f"{path} holds {len(times)} time points")
    if times[0] != 0.0 or times[-1] < STOP * (1 - 1e-6):
        raise ObolError(f"{path} runs from {times[0]} to {times[-1]} s, not from 0 to {STOP} s")
    for number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if after <= before:
            raise ObolError(f"time does not advance at line {number} of {path}")
    return {name: Waveform(tuple(times), tuple(row[column] for row in rows))
            for column, name in enumerate(nets, start=1)}


def thin(wave: Waveform, tolerance: float = THIN_TOLERANCE, span: int = THIN_SPAN) -> Waveform:
    """The recorded points a straight segment can't skip within `tolerance` volts."""
    if len(wave.times) != len(wave.volts) or len(wave.times) < 2:
        raise ObolError(f"a waveform needs two or more points with a voltage each, "
                        f"got {len(wave.times)} times and {len(wave.volts)} voltages")
    times, volts = numpy.array(wave.times), numpy.array(wave.volts)

    # extend each segment until it misses a skipped point
    def fits(first: int, last: int) -> bool:
        inner = slice(first + 1, last)
        slope = (volts[last] - volts[first]) / (times[last] - times[first])
        line = volts[first] + slope * (times[inner] - times[first])
        return bool(numpy.all(numpy.abs(volts[inner] - line) <= tolerance))

    kept = [0]
    end = len(times) - 1
    while kept[-1] < end:
        anchor = kept[-1]
        last = anchor + 1
        while last < end and last - anchor < span and fits(anchor, last + 1):
            last += 1
        kept.append(last)
    return Waveform(tuple(wave.times[index] for index in kept), tuple(wave.volts[index] for index in kept))


def wave_source(name: str, node: str, wave: Waveform) -> list[str]:
    """PWL source replaying a waveform, a few points to a continuation line."""
    pairs = [f"{time:.9e} {volt:.6f}" for time, volt in zip(wave.times, wave.volts)]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + PAIRS_PER_LINE]) for start in range(0, len(pairs), PAIRS_PER_LINE)]
    lines[-1] += ")"
    return lines


def delay_measure(name: str, source: str, source_edge: str, target: str, target_edge: str, level: float) -> list[str]:
    return [f"meas tran {name} TRIG v({source}) VAL={level:g} {source_edge.upper()}=1 "
            f"TARG v({target}) VAL={level:g} {target_edge.upper()}=1",
            f"print {name}"]


def fill_deck(corner: kit.Corner, circuit: list[str], measures: list[str], record: list[str]) -> str:
    return render(DECK, models=kit.model_library().resolve(), process=corner.process,
                  cells=kit.cell_netlist().resolve(), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
                  circuit="\n".join(circuit), step=f"{STEP:g}", stop=f"{STOP:g}", measures="\n".join(measures),
                  record="".join(f"\n{line}" for line in record) + ("\n" if record else ""), done=DONE)


def deck_job(name: str, deck: str) -> Job:
    """A runner job of a path deck, whose transient must reach STOP."""
    return Job(name, deck, (kit.model_library().resolve(), kit.cell_netlist().resolve()), {DONE: STOP})


def check_edges(chain: Chain, edges: dict[str, tuple[str, ...]]) -> None:
    for edge in EDGES:
        if len(edges.get(edge, ())) != len(chain.stages) + 1:
            raise ObolError(f"the {chain.name} path needs an edge on each of its {len(chain.stages) + 1} nets "
                            f"for a {edge} input")


def fanout_lines(chain: Chain, net: str, prefix: str, ports: dict[str, list[str]]) -> list[str]:
    """The end net's other receivers, each with its output load; `prefix` keeps the names of a copy apart."""
    lines = []
    for index, receiver in enumerate(chain.fanout, start=1):
        output = f"{prefix}{chain.fanout_net(index)}"
        lines += [instance(f"x{prefix}fo{index}", receiver, net, output, ports[receiver.cell]),
                  f"c{prefix}fo{index} {output} 0 {FANOUT_LOAD * 1e-12:g}"]
    return lines


def chain_deck(corner: kit.Corner, levels: Thresholds, chain: Chain, ports: dict[str, list[str]],
               edges: dict[str, tuple[str, ...]]) -> str:
    """The whole chain driven by the input ramp, with each stage's delay and the waveform at each stage's input."""
    check_edges(chain, edges)
    vdd = corner.vdd
    count = len(chain.stages)
    full = TRANSITION * 1e-9 / (levels.upper - levels.lower)
    circuit = ["* drive the input with a rising and a falling ramp",
               ramp("vin", chain.net(0), full, vdd), "", "* chain the kit cells"]
    circuit += [instance(f"x{index}", stage, chain.net(index - 1), chain.net(index), ports[stage.cell])
                for index, stage in enumerate(chain.stages, start=1)]
    circuit += ["", "* load the end", f"cload {chain.net(count)} 0 {LOAD * 1e-12:g}"]
    circuit += fanout_lines(chain, chain.net(count), "", ports)

    measures = []
    for edge in EDGES:
        along = edges[edge]
        measures += delay_measure(f"delay_{edge}", chain.net(0), edge, chain.net(count), along[count],
                                  levels.delay * vdd)
        for index in range(1, count + 1):
            measures += delay_measure(f"stage{index}_{edge}", chain.net(index - 1), along[index - 1],
                                      chain.net(index), along[index], levels.delay * vdd)

    # record each stage's input at every time point
    record = ["* record the stage inputs", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVES} " + " ".join(f"v({chain.net(index)})" for index in range(count))]
    return fill_deck(corner, circuit, measures, record)


def stages_deck(corner: kit.Corner, levels: Thresholds, chain: Chain, ports: dict[str, list[str]],
                edges: dict[str, tuple[str, ...]], waves: dict[str, Waveform]) -> str:
    """Each stage alone, driven by the waveform its input has in the chain.

    A stage drives a copy of the next cell, which drives a copy of the one after
    it as in the chain, so that the next cell's input sees the same Miller swing.
    The last copy's output is open unless it is the chain's end, which carries
    the chain's load. `waves` holds the waveform of each chain net by name.
    """
    check_edges(chain, edges)
    vdd = corner.vdd
    stages = chain.stages
    circuit = []
    for index in range(1, len(stages) + 1):
        if chain.net(index - 1) not in waves:
            raise ObolError(f"no chain waveform at {chain.net(index - 1)} to drive stage {index}")
        last = min(index + FOLLOWING, len(stages))
        circuit += [f"* run stage {index} alone",
                    *wave_source(f"vs{index}", lone_net(index, 0), waves[chain.net(index - 1)])]
        circuit += [instance(f"xs{index}_{position}", stages[position - 1], lone_net(index, position - index),
                             lone_net(index, position - index + 1), ports[stages[position - 1].cell])
                    for position in range(index, last + 1)]
        if last == len(stages):
            end = lone_net(index, last - index + 1)
            circuit.append(f"cs{index} {end} 0 {LOAD * 1e-12:g}")
            circuit += fanout_lines(chain, end, f"s{index}_", ports)
        circuit.append("")

    measures = []
    for edge in EDGES:
        along = edges[edge]
        for index in range(1, len(stages) + 1):
            measures += delay_measure(f"lone{index}_{edge}", lone_net(index, 0), along[index - 1],
                                      lone_net(index, 1), along[index], levels.delay * vdd)
    return fill_deck(corner, circuit, measures, [])


def spice_value(values: dict[str, list[float]], name: str, where: str) -> float:
    """The one positive value in seconds that a job printed under `name`."""
    found = values.get(name.lower(), [])
    if len(found) != 1:
        raise ObolError(f"ngspice printed {len(found)} values of {name}, not one, in {where}")
    value = found[0]
    if not math.isfinite(value) or value <= 0:
        raise ObolError(f"ngspice printed {name} = {value}, not a positive number, in {where}")
    return value


def run_job(job: Job, build: Path, log=print) -> tuple[dict[str, list[float]], Path]:
    """Values of one job run by the runner, and its run folder."""
    values = runner.run([job], build, workers=1, log=log)[0]
    return values, runner.job_folder(job, build)
