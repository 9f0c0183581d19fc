"""Timed paths: OpenSTA against ngspice"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import flows, kit, netlist, runner, sensitize
from .errors import ObolError
from .model import Cell, TimingGroup, when_string
from .runner import Job
from .timing import render

DECK = "path.sp"        # template in obol_noise/decks
STA_SCRIPT = flows.STA / "path.tcl"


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

    def net(self, index: int) -> str:
        """Chain net after `index` stages."""
        if index == 0:
            return "in"
        return "out" if index == len(self.stages) else f"n{index}"

    @property
    def cells(self) -> set[str]:
        return {stage.cell for stage in self.stages}

    @property
    def label(self) -> str:
        return " > ".join(stage.label for stage in self.stages)


# Each stage's side inputs are tied to the state of one of its arc's `when`
# groups, so that OpenSTA must take that group.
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
CHAINS = (FIRST, SECOND)

TOP = "chain"
EDGES = ("rise", "fall")
SENSES = {"positive_unate": False, "negative_unate": True}    # whether a stage of that sense inverts
TRANSITION = 0.05       # ns at the chain's input, by the library's slew thresholds
LOAD = 0.005            # pF on the chain's end
BOUND = 0.10            # OpenSTA against the ngspice chain
STAGE_BOUND = 0.03      # lone stages summed against the ngspice chain
SDF_TOLERANCE = 1e-4    # ns between the SDF-annotated and the computed arrival
ARC_TOLERANCE = 1e-5    # ns between a stage's delay on the path and its group's delay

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


@dataclass(frozen=True)
class EdgeFigure:
    edge: str
    measured: float     # ns
    reference: float    # ns

    @property
    def error(self) -> float:
        return (self.measured - self.reference) / self.reference


@dataclass(frozen=True)
class Comparison:
    figures: tuple[EdgeFigure, ...]
    bound: float

    @property
    def worst(self) -> EdgeFigure:
        return max(self.figures, key=lambda figure: abs(figure.error))

    @property
    def passed(self) -> bool:
        return abs(self.worst.error) <= self.bound


@dataclass(frozen=True)
class StageFigure:
    index: int          # stage, from 1
    edge: str           # the chain's input edge
    measured: float     # ns, OpenSTA
    reference: float    # ns, the ngspice chain

    @property
    def error(self) -> float:
        return (self.measured - self.reference) / self.reference


@dataclass(frozen=True)
class ArcGroup:
    """One timing group of a stage's arc, with the delays OpenSTA computed for it in the chain."""
    state: tuple[tuple[str, int], ...]      # the group's `when`, empty for a cell of one input
    sense: str
    rise: float         # ns to a rising output
    fall: float         # ns to a falling output

    @property
    def when(self) -> str:
        return when_string(self.state) or "-"

    def delay(self, edge: str) -> float:
        return self.rise if edge == "rise" else self.fall


@dataclass(frozen=True)
class StageArc:
    """A stage's delay on OpenSTA's path for one input edge, beside the group of its tied state."""
    index: int          # stage, from 1
    stage: Stage
    edge: str           # the chain's input edge
    output_edge: str    # the stage output's edge
    delay: float        # ns on the path
    tied: ArcGroup      # the group whose `when` is the tied state
    worst: ArcGroup     # the group with the longest delay to the same output edge

    @property
    def takes_tied(self) -> bool:
        return abs(self.delay - self.tied.delay(self.output_edge)) <= ARC_TOLERANCE


@dataclass(frozen=True)
class StaRun:
    arrivals: dict[str, float]                  # ns at the chain's end for each input edge
    points: dict[str, dict[str, float]]         # ns at each pin of the path for each input edge
    groups: dict[tuple[str, str], tuple[ArcGroup, ...]]     # by the stage's input and output pin
    problems: list[str]                         # warning and error lines of the run


@dataclass(frozen=True)
class StaTiming:
    """The chain timed in OpenSTA with its SDF written, and again with that SDF read back."""
    netlist: Path
    sdf: Path
    written: StaRun
    annotated: StaRun
    stage_delays: dict[str, tuple[float, ...]]  # ns of each stage on OpenSTA's path
    arcs: tuple[StageArc, ...]
    seconds: dict[str, float]


@dataclass(frozen=True)
class PathResult:
    liberty: Path
    folder: Path                             # netlist, SDF and OpenSTA logs
    chain: Chain
    sta: Comparison                          # OpenSTA against the ngspice chain
    stages: Comparison                       # lone stages summed against the ngspice chain
    sdf: dict[str, float]                    # OpenSTA arrivals with the written SDF read back
    chain_stages: dict[str, tuple[float, ...]]
    lone_stages: dict[str, tuple[float, ...]]
    sta_stages: tuple[StageFigure, ...]      # OpenSTA's stage delays against the ngspice chain's
    arcs: tuple[StageArc, ...]
    problems: tuple[str, ...]                # warning and error lines of the OpenSTA runs
    seconds: dict[str, float] = field(default_factory=dict)

    @property
    def sdf_passed(self) -> bool:
        return sdf_agrees({figure.edge: figure.measured for figure in self.sta.figures}, self.sdf)

    @property
    def arcs_passed(self) -> bool:
        """Whether OpenSTA took the tied group at every stage; no stage at all fails."""
        return bool(self.arcs) and all(arc.takes_tied for arc in self.arcs)

    @property
    def blind_spots(self) -> list[str]:
        """Changes of the lone stages that the stage bound would let pass."""
        return blind_spots(self.lone_stages, {figure.edge: figure.reference for figure in self.stages.figures})

    @property
    def passed(self) -> bool:
        return (self.sta.passed and self.stages.passed and self.sdf_passed and self.arcs_passed
                and not self.blind_spots and not self.problems)


def compare(measured: dict[str, float], reference: dict[str, float], bound: float) -> Comparison:
    """Relative error of each edge's delay against its reference."""
    figures = []
    for edge in EDGES:
        if edge not in measured or edge not in reference:
            raise ObolError(f"no {edge} delay to compare")
        value, base = measured[edge], reference[edge]
        if not (math.isfinite(value) and math.isfinite(base)) or value <= 0 or base <= 0:
            raise ObolError(f"{edge} delays must be positive numbers, got {value} against {base}")
        figures.append(EdgeFigure(edge, value, base))
    return Comparison(tuple(figures), bound)


def compare_stages(measured: dict[str, tuple[float, ...]],
                   reference: dict[str, tuple[float, ...]]) -> tuple[StageFigure, ...]:
    """Each stage's delay against its reference, for both input edges."""
    figures = []
    for edge in EDGES:
        if edge not in measured or edge not in reference:
            raise ObolError(f"no {edge} stage delays to compare")
        if len(measured[edge]) != len(reference[edge]) or not measured[edge]:
            raise ObolError(f"{len(measured[edge])} {edge} stage delays against {len(reference[edge])}")
        for index, (value, base) in enumerate(zip(measured[edge], reference[edge]), start=1):
            if not (math.isfinite(value) and math.isfinite(base)) or value <= 0 or base <= 0:
                raise ObolError(f"stage {index} {edge} delays must be positive numbers, got {value} against {base}")
            figures.append(StageFigure(index, edge, value, base))
    return tuple(figures)


def worst_stage(figures: tuple[StageFigure, ...]) -> StageFigure:
    if not figures:
        raise ObolError("no stage delays to pick the worst of")
    return max(figures, key=lambda figure: abs(figure.error))


def blind_spots(lone: dict[str, tuple[float, ...]], chain: dict[str, float]) -> list[str]:
    """The chain's edges swapped, or one lone stage doubled, where the stage bound would still pass the sums."""
    sums = {edge: sum(lone[edge]) for edge in EDGES}
    found = []
    if compare(sums, {"rise": chain["fall"], "fall": chain["rise"]}, STAGE_BOUND).passed:
        found.append("the chain's rise and fall delays swapped")
    for edge in EDGES:
        for index, value in enumerate(lone[edge], start=1):
            doubled = dict(sums)
            doubled[edge] += value
            if compare(doubled, chain, STAGE_BOUND).passed:
                found.append(f"stage {index} doubled on a {edge} input")
    return found


def sdf_agrees(computed: dict[str, float], annotated: dict[str, float], tolerance: float = SDF_TOLERANCE) -> bool:
    """Whether each edge's SDF-annotated arrival is within `tolerance` ns of the computed one."""
    for edge in EDGES:
        if edge not in computed or edge not in annotated:
            raise ObolError(f"no {edge} arrival to compare with the SDF read back")
        if not (math.isfinite(computed[edge]) and math.isfinite(annotated[edge])):
            raise ObolError(f"{edge} arrivals must be numbers, got {annotated[edge]} against {computed[edge]}")
    return all(abs(annotated[edge] - computed[edge]) <= tolerance for edge in EDGES)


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
    """Edge on each chain net for each input edge, by the sense of each stage's tied group."""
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
            circuit.append(f"cs{index} {lone_net(index, last - index + 1)} 0 {LOAD * 1e-12:g}")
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


def parse_arrivals(text: str, source: str) -> dict[str, float]:
    """Arrival of each input edge from the `obol` lines of sta/path.tcl."""
    lines = [line.split() for line in text.splitlines() if line.startswith("obol ")]
    if ["obol", "done"] not in lines:
        raise ObolError(f"OpenSTA stopped before the end of {source}")
    arrivals = {}
    for fields in lines:
        if fields[1:2] == ["nopath"]:
            edge = fields[2] if len(fields) > 2 else "?"
            raise ObolError(f"OpenSTA found no path for a {edge} input edge in {source}; "
                            "the tied side inputs may contradict a `when`")
        if fields[1:2] == ["arrival"]:
            try:
                edge, value = fields[2], float(fields[3])
            except (IndexError, ValueError):
                raise ObolError(f"garbled OpenSTA line in {source}: {' '.join(fields)}") from None
            if len(fields) != 4 or edge not in EDGES or not math.isfinite(value) or value <= 0:
                raise ObolError(f"garbled OpenSTA line in {source}: {' '.join(fields)}")
            arrivals[edge] = value
    for edge in EDGES:
        if edge not in arrivals:
            raise ObolError(f"OpenSTA printed no arrival for a {edge} input edge in {source}")
    return arrivals


def parse_points(text: str, source: str) -> dict[str, dict[str, float]]:
    """Arrival at each pin of the path of each input edge, from the `obol point` lines."""
    points: dict[str, dict[str, float]] = {edge: {} for edge in EDGES}
    for fields in (line.split() for line in text.splitlines() if line.startswith("obol point")):
        try:
            edge, pin, value = fields[2], fields[3], float(fields[4])
        except (IndexError, ValueError):
            raise ObolError(f"garbled OpenSTA line in {source}: {' '.join(fields)}") from None
        if len(fields) != 5 or edge not in EDGES or not math.isfinite(value) or value < 0:
            raise ObolError(f"garbled OpenSTA line in {source}: {' '.join(fields)}")
        if pin in points[edge]:
            raise ObolError(f"OpenSTA printed {pin} twice on the {edge} path in {source}")
        points[edge][pin] = value
    for edge in EDGES:
        if not points[edge]:
            raise ObolError(f"OpenSTA printed no pins of the path of a {edge} input edge in {source}")
    return points


def parse_condition(text: str, source: str) -> tuple[tuple[str, int], ...]:
    """Pins and values of a product of pins as OpenSTA prints a `when`, such as (A1*!A2)*!C1."""
    if not text:
        return ()

    # refuse a negated bracket and drop the rest, which never change a product
    if "!(" in text:
        raise ObolError(f"condition {text} in {source} is not a product of pins")
    state = []
    for literal in re.split(r"[*&]", text.replace("(", "").replace(")", "")):
        match = re.fullmatch(r"(!?)([A-Za-z_]\w*)", literal)
        if match is None:
            raise ObolError(f"condition {text} in {source} is not a product of pins")
        state.append((match.group(2), 0 if match.group(1) else 1))
    if len({pin for pin, _ in state}) != len(state):
        raise ObolError(f"condition {text} in {source} names a pin twice")
    return tuple(state)


def parse_groups(text: str, source: str) -> dict[tuple[str, str], tuple[ArcGroup, ...]]:
    """Timing groups of each stage's arc, from the `obol group` lines."""
    groups: dict[tuple[str, str], list[ArcGroup]] = {}
    for fields in (line.split() for line in text.splitlines() if line.startswith("obol group")):
        garbled = ObolError(f"garbled OpenSTA line in {source}: {' '.join(fields)}")
        try:
            start, end, sense, rise, fall = fields[2], fields[3], fields[4], float(fields[5]), float(fields[6])
        except (IndexError, ValueError):
            raise garbled from None

        # check the group's full name, which ends in its condition
        name = fields[7:]
        if name[:4] != [start, "->", end, "combinational"] or len(name) > 5:
            raise garbled
        if sense not in SENSES or not (math.isfinite(rise) and math.isfinite(fall)) or rise <= 0 or fall <= 0:
            raise garbled
        state = parse_condition(name[4] if len(name) == 5 else "", source)
        groups.setdefault((start, end), []).append(ArcGroup(state, sense, rise, fall))
    return {key: tuple(found) for key, found in groups.items()}


def stage_delays(chain: Chain, points: dict[str, dict[str, float]], source: str) -> dict[str, tuple[float, ...]]:
    """Each stage's delay on OpenSTA's path, from the arrivals at its input and output pins."""
    delays = {}
    for edge in EDGES:
        found = points.get(edge, {})
        values = []
        for index, stage in enumerate(chain.stages, start=1):
            start, end = pin_name(index, stage.pin), pin_name(index, stage.output)
            for pin in (start, end):
                if pin not in found:
                    raise ObolError(f"OpenSTA's path of a {edge} input edge does not pass {pin} in {source}")
            values.append(found[end] - found[start])
        delays[edge] = tuple(values)
    return delays


def stage_arcs(chain: Chain, edges: dict[str, tuple[str, ...]], delays: dict[str, tuple[float, ...]],
               groups: dict[tuple[str, str], tuple[ArcGroup, ...]], source: str) -> tuple[StageArc, ...]:
    """Each stage's delay on the path beside the group of its tied state and the worst group."""
    check_edges(chain, edges)
    arcs = []
    for index, stage in enumerate(chain.stages, start=1):
        start, end = pin_name(index, stage.pin), pin_name(index, stage.output)
        found = groups.get((start, end), ())
        if not found:
            raise ObolError(f"OpenSTA printed no timing group from {start} to {end} in {source}")

        # find the group of the tied state
        tied = [group for group in found if dict(group.state) == dict(stage.side)]
        if len(tied) != 1:
            raise ObolError(f"OpenSTA printed {len(tied)} timing groups from {start} to {end} when "
                            f"{when_string(stage.side) or '-'}, not one, in {source}")

        # pick the worst group for each output edge
        for edge in EDGES:
            if len(delays.get(edge, ())) != len(chain.stages):
                raise ObolError(f"no OpenSTA delay of stage {index} for a {edge} input edge")
            output_edge = edges[edge][index]
            sense = "positive_unate" if output_edge == edges[edge][index - 1] else "negative_unate"
            if tied[0].sense != sense:
                raise ObolError(f"OpenSTA's group from {start} to {end} when {tied[0].when} is {tied[0].sense}, "
                                f"the chain takes it as {sense}, in {source}")
            worst = max(found, key=lambda group: group.delay(output_edge))
            arcs.append(StageArc(index, stage, edge, output_edge, delays[edge][index - 1], tied[0], worst))
    return tuple(arcs)


def write_netlist(path: Path, chain: Chain, ports: dict[str, list[str]]) -> None:
    """Structural Verilog of the chain, with the side inputs tied to constants."""
    count = len(chain.stages)
    wires = [chain.net(index) for index in range(1, count)]
    lines = [f"// Timed path, {chain.name}", f"module {TOP} ({chain.net(0)}, {chain.net(count)});",
             f"  input {chain.net(0)};", f"  output {chain.net(count)};", f"  wire {', '.join(wires)};", ""]
    for index, stage in enumerate(chain.stages, start=1):
        connections = {stage.pin: chain.net(index - 1), stage.output: chain.net(index)}
        connections.update({pin: f"1'b{value}" for pin, value in stage.side})
        for pin in connections:
            if pin not in ports[stage.cell]:
                raise ObolError(f"{kit.full_name(stage.cell)} has no port {pin}")
        pins = ", ".join(f".{pin}({connections[pin]})" for pin in ports[stage.cell] if pin in connections)
        lines.append(f"  {kit.full_name(stage.cell)} u{index} ({pins});")
    lines += ["", "endmodule", ""]
    path.write_text("\n".join(lines))


def run_sta(liberty: Path, netlist: Path, folder: Path, log: str, chain: Chain, edges: dict[str, tuple[str, ...]],
            sdf_out: Path | None = None, sdf_in: Path | None = None) -> StaRun:
    """Chain arrivals and the timing groups of each stage for both input edges."""
    check_edges(chain, edges)
    sta = flows.tool("sta")
    flows.existing(STA_SCRIPT, "OpenSTA script")
    count = len(chain.stages)
    pairs = " ".join(f"{edge} {edges[edge][count]}" for edge in EDGES)
    stages = " ".join(f"{pin_name(index, stage.pin)} {pin_name(index, stage.output)}"
                      for index, stage in enumerate(chain.stages, start=1))
    env = {"OBOL_LIBERTY": str(Path(liberty).resolve()), "OBOL_NETLIST": str(netlist.resolve()),
           "OBOL_TOP": TOP, "OBOL_INPUT": chain.net(0), "OBOL_OUTPUT": chain.net(count),
           "OBOL_TRANSITION": f"{TRANSITION:g}", "OBOL_LOAD": f"{LOAD:g}", "OBOL_EDGES": pairs,
           "OBOL_STAGES": stages}
    if sdf_out is not None:
        env["OBOL_SDF_OUT"] = str(sdf_out.resolve())
    if sdf_in is not None:
        env["OBOL_SDF_IN"] = str(flows.existing(sdf_in, "SDF file").resolve())
    code, text = flows.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder, env, folder / log)
    problems = [f"{folder / log}: {line}" for line in flows.flagged(text)]
    if code != 0:
        raise ObolError(f"OpenSTA stopped with status {code}; see {folder / log}\n" + "\n".join(problems))
    source = str(folder / log)

    # name the run's warnings beside a failed read, because a cell missing from the Liberty shows only there
    try:
        return StaRun(parse_arrivals(text, source), parse_points(text, source), parse_groups(text, source), problems)
    except ObolError as error:
        raise ObolError("\n".join([str(error), *problems])) from None


def time_in_sta(liberty: Path, folder: Path, chain: Chain, log=print) -> StaTiming:
    """Time the chain in OpenSTA on the Liberty file, write its netlist and SDF into the folder, and read the SDF back."""
    liberty = Path(liberty)
    cells = read_cells(chain)
    ports = {name: list(cell.ports) for name, cell in cells.items()}
    edges = chain_edges(chain, cells)
    folder.mkdir(parents=True, exist_ok=True)
    seconds = {}

    # time the chain in OpenSTA and write its SDF
    start = time.perf_counter()
    netlist = folder / f"{liberty.stem}.v"
    sdf = folder / f"{liberty.stem}.sdf"
    sdf.unlink(missing_ok=True)
    write_netlist(netlist, chain, ports)
    log(f"OpenSTA on {liberty}")
    written = run_sta(liberty, netlist, folder, "sta_write.log", chain, edges, sdf_out=sdf)
    flows.existing(sdf, "SDF written by OpenSTA")
    source = str(folder / "sta_write.log")
    delays = stage_delays(chain, written.points, source)
    arcs = stage_arcs(chain, edges, delays, written.groups, source)
    seconds["OpenSTA, write SDF"] = time.perf_counter() - start

    # read the SDF back
    start = time.perf_counter()
    annotated = run_sta(liberty, netlist, folder, "sta_read.log", chain, edges, sdf_in=sdf)
    seconds["OpenSTA, read SDF"] = time.perf_counter() - start
    return StaTiming(netlist, sdf, written, annotated, delays, arcs, seconds)


def check(liberty: Path, build: Path, chain: Chain) -> PathResult:
    """Compare OpenSTA's chain delay with ngspice's, and ngspice's chain with its lone stages."""
    liberty, build = Path(liberty), Path(build)
    corner, levels = read_header(liberty)
    cells = read_cells(chain)
    ports = {name: list(cell.ports) for name, cell in cells.items()}
    edges = chain_edges(chain, cells)
    folder = build / "path" / chain.name
    count = len(chain.stages)

    def log(line: str) -> None:
        print(f"path {chain.name}: {line}", flush=True)

    # time the chain in OpenSTA
    sta = time_in_sta(liberty, folder, chain, log)
    written, annotated, sta_stages, arcs = sta.written, sta.annotated, sta.stage_delays, sta.arcs
    problems = written.problems + annotated.problems
    seconds = dict(sta.seconds)

    # simulate the chain
    # The lone stages replay the chain's waveforms, so the two jobs run one after the other.
    start = time.perf_counter()
    log("ngspice on the chain")
    job = deck_job("path chain", chain_deck(corner, levels, chain, ports, edges))
    values, run_folder = run_job(job, build, log)
    where = f"job {job.name} in {run_folder}"
    spice = {edge: spice_value(values, f"delay_{edge}", where) * 1e9 for edge in EDGES}
    chain_stages = {edge: tuple(spice_value(values, f"stage{index}_{edge}", where) * 1e9
                                for index in range(1, count + 1)) for edge in EDGES}
    if not (run_folder / WAVES).is_file():
        raise ObolError(f"{where} left no {WAVES}; remove that folder to run the chain again")
    recorded = read_waves(run_folder / WAVES, [chain.net(index) for index in range(count)])
    seconds["ngspice, chain"] = time.perf_counter() - start

    # simulate each stage alone
    start = time.perf_counter()
    waves = {name: thin(wave) for name, wave in recorded.items()}
    kept = ", ".join(str(len(wave.times)) for wave in waves.values())
    log(f"ngspice on the lone stages, driven by {kept} of {len(recorded[chain.net(0)].times)} chain points")
    job = deck_job("path lone stages", stages_deck(corner, levels, chain, ports, edges, waves))
    values, run_folder = run_job(job, build, log)
    where = f"job {job.name} in {run_folder}"
    lone = {edge: tuple(spice_value(values, f"lone{index}_{edge}", where) * 1e9
                        for index in range(1, count + 1)) for edge in EDGES}
    seconds["ngspice, lone stages"] = time.perf_counter() - start

    return PathResult(liberty, folder, chain, compare(written.arrivals, spice, BOUND),
                      compare({edge: sum(lone[edge]) for edge in EDGES}, spice, STAGE_BOUND),
                      annotated.arrivals, chain_stages, lone, compare_stages(sta_stages, chain_stages),
                      arcs, tuple(problems), seconds)


def verdict(passed: bool) -> str:
    return "PASS" if passed else "FAIL"


def stage_label(stage: Stage) -> str:
    return f"{stage.label} when {when_string(stage.side)}" if stage.side else stage.label


def report(result: PathResult) -> list[str]:
    chain = result.chain
    lines = [f"{chain.name} path {chain.label}, {TRANSITION:g} ns in, {LOAD * 1000:g} fF out, {result.liberty}", ""]

    # print the whole path for each input edge
    lines.append(f"{'edge':6s}{'OpenSTA ns':>12s}{'ngspice ns':>12s}{'error %':>10s}{'SDF ns':>10s}")
    for figure in result.sta.figures:
        lines.append(f"{figure.edge:6s}{figure.measured:12.4f}{figure.reference:12.4f}"
                     f"{100 * figure.error:+10.2f}{result.sdf[figure.edge]:10.4f}")

    # print each stage beside the whole path
    width = max(len(stage_label(stage)) for stage in chain.stages) + 6
    head = "".join(f"{edge + ' in: OpenSTA':>18s}{'ngspice':>9s}{'error %':>9s}" for edge in EDGES)
    lines += ["", f"{'stage':{width}s}{head}"]
    for index, stage in enumerate(chain.stages, start=1):
        row = f"{index:<3d} {stage_label(stage):{width - 4}s}"
        for edge in EDGES:
            figure = next(figure for figure in result.sta_stages if figure.index == index and figure.edge == edge)
            row += f"{figure.measured:18.4f}{figure.reference:9.4f}{100 * figure.error:+9.2f}"
        lines.append(row)
    row = f"{'path':{width}s}"
    for figure in result.sta.figures:
        row += f"{figure.measured:18.4f}{figure.reference:9.4f}{100 * figure.error:+9.2f}"
    lines.append(row)

    # print the group OpenSTA took at each stage
    lines += ["", f"{'stage':{width}s}{'in':6s}{'out':6s}{'path ns':>10s}{'tied ns':>10s}"
                  f"{'worst ns':>10s}  {'worst when':16s}taken"]
    for arc in result.arcs:
        taken = "tied group" if arc.takes_tied else "NOT the tied group"
        lines.append(f"{arc.index:<3d} {stage_label(arc.stage):{width - 4}s}{arc.edge:6s}{arc.output_edge:6s}"
                     f"{arc.delay:10.6f}{arc.tied.delay(arc.output_edge):10.6f}"
                     f"{arc.worst.delay(arc.output_edge):10.6f}  {arc.worst.when:16s}{taken}")

    # compare the lone stages with the chain
    lines += ["", f"{'edge':6s}{'stages ns':>12s}{'chain ns':>12s}{'error %':>10s}   stages alone / in the chain, ns"]
    for figure in result.stages.figures:
        alone = " ".join(f"{value:.4f}" for value in result.lone_stages[figure.edge])
        chained = " ".join(f"{value:.4f}" for value in result.chain_stages[figure.edge])
        lines.append(f"{figure.edge:6s}{figure.measured:12.4f}{figure.reference:12.4f}"
                     f"{100 * figure.error:+10.2f}   {alone} / {chained}")

    # give the verdicts
    worst = worst_stage(result.sta_stages)
    lines.append("")
    lines.append(f"OpenSTA against ngspice, worst {result.sta.worst.edge} {100 * result.sta.worst.error:+.2f}% "
                 f"(bound {100 * BOUND:g}%): {verdict(result.sta.passed)}")
    lines.append(f"worst stage, OpenSTA against the ngspice chain: stage {worst.index} "
                 f"{chain.stages[worst.index - 1].label}, {worst.edge} input, {100 * worst.error:+.2f}%")
    lines.append(f"lone stages against the chain, worst {result.stages.worst.edge} "
                 f"{100 * result.stages.worst.error:+.2f}% (bound {100 * STAGE_BOUND:g}%): "
                 f"{verdict(result.stages.passed)}")
    lines.append(f"OpenSTA takes the group of the tied state at every stage, within {ARC_TOLERANCE:g} ns: "
                 f"{verdict(result.arcs_passed)}")
    lines.append(f"SDF read back within {SDF_TOLERANCE:g} ns: {verdict(result.sdf_passed)}")
    lines.append(f"lone stage sums fail with the chain's edges swapped and with each stage doubled: "
                 f"{verdict(not result.blind_spots)}")
    lines += [f"FAIL the stage bound passes {spot}" for spot in result.blind_spots]
    lines += [f"FAIL {problem}" for problem in result.problems]
    lines += [f"{step}: {value:.1f} s" for step, value in result.seconds.items()]
    lines.append(f"{chain.name} path: {verdict(result.passed)}")
    return lines


def main_path(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise path", description="Compare timed paths in OpenSTA and ngspice.")
    parser.add_argument("--liberty", type=Path, default=flows.DEFAULT_LIBERTY)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--path", dest="paths", choices=[chain.name for chain in CHAINS], action="append",
                        help="run only this path; give it again for more (default: every path)")
    args = parser.parse_args(argv)
    names = args.paths or [chain.name for chain in CHAINS]

    # run every path, even after one stops
    verdicts = {}
    for chain in CHAINS:
        if chain.name not in names:
            continue
        try:
            result = check(args.liberty, args.build, chain)
        except ObolError as error:
            print(f"error: {chain.name} path: {error}", file=sys.stderr)
            verdicts[chain.name] = "ERROR"
            continue
        print("\n".join(report(result)), flush=True)
        print(flush=True)
        verdicts[chain.name] = verdict(result.passed)

    # sum up
    for name, outcome in verdicts.items():
        print(f"timed path {name}: {outcome}")
    if "ERROR" in verdicts.values():
        return 2
    return 0 if all(outcome == "PASS" for outcome in verdicts.values()) else 1
