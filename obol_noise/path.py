"""Timed path: OpenSTA against ngspice"""

import argparse
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import flows, kit, netlist, runner
from .errors import ObolError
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


# every stage inverts, and its side inputs are tied to the state of the arc's `when`
CHAIN = (
    Stage("inv_1", "A"),
    Stage("nand4_1", "A", (("B", 1), ("C", 1), ("D", 1))),
    Stage("nor3_2", "A", (("B", 0), ("C", 0))),
    Stage("nand2_1", "A", (("B", 1),)),
    Stage("inv_1", "A"),
)
TOP = "chain"
EDGES = ("rise", "fall")
TRANSITION = 0.05       # ns at the chain's input, by the library's slew thresholds
LOAD = 0.005            # pF on the chain's end
BOUND = 0.10            # OpenSTA against the ngspice chain
STAGE_BOUND = 0.03      # lone stages summed against the ngspice chain
SDF_TOLERANCE = 1e-4    # ns between the SDF-annotated and the computed arrival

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
class PathResult:
    liberty: Path
    folder: Path                             # netlist, SDF and OpenSTA logs
    sta: Comparison                          # OpenSTA against the ngspice chain
    stages: Comparison                       # lone stages summed against the ngspice chain
    sdf: dict[str, float]                    # OpenSTA arrivals with the written SDF read back
    chain_stages: dict[str, tuple[float, ...]]
    lone_stages: dict[str, tuple[float, ...]]
    problems: tuple[str, ...]                # warning and error lines of the OpenSTA runs
    seconds: dict[str, float]

    @property
    def sdf_passed(self) -> bool:
        return sdf_agrees({figure.edge: figure.measured for figure in self.sta.figures}, self.sdf)

    @property
    def passed(self) -> bool:
        return self.sta.passed and self.stages.passed and self.sdf_passed and not self.problems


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


def net_edge(edge: str, index: int) -> str:
    """Edge on the net after `index` inverting stages when the chain's input has `edge`."""
    return edge if index % 2 == 0 else flip(edge)


def net(index: int) -> str:
    """Chain net after `index` stages."""
    if index == 0:
        return "in"
    return "out" if index == len(CHAIN) else f"n{index}"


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


def subcircuit_ports(cells: set[str]) -> dict[str, list[str]]:
    """Port order of each named cell, as the netlist reader gives it."""
    return {cell: list(netlist.read_cell(cell).ports) for cell in sorted(cells)}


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


def chain_deck(corner: kit.Corner, levels: Thresholds, ports: dict[str, list[str]]) -> str:
    """The whole chain driven by the input ramp, with each stage's delay and the waveform at each stage's input."""
    vdd = corner.vdd
    full = TRANSITION * 1e-9 / (levels.upper - levels.lower)
    circuit = ["* drive the input with a rising and a falling ramp",
               ramp("vin", net(0), full, vdd), "", "* chain the kit cells"]
    circuit += [instance(f"x{index}", stage, net(index - 1), net(index), ports[stage.cell])
                for index, stage in enumerate(CHAIN, start=1)]
    circuit += ["", "* load the end", f"cload {net(len(CHAIN))} 0 {LOAD * 1e-12:g}"]

    measures = []
    for edge in EDGES:
        measures += delay_measure(f"delay_{edge}", net(0), edge, net(len(CHAIN)),
                                  net_edge(edge, len(CHAIN)), levels.delay * vdd)
        for index in range(1, len(CHAIN) + 1):
            measures += delay_measure(f"stage{index}_{edge}", net(index - 1), net_edge(edge, index - 1),
                                      net(index), net_edge(edge, index), levels.delay * vdd)

    # record each stage's input at every time point
    record = ["* record the stage inputs", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {WAVES} " + " ".join(f"v({net(index)})" for index in range(len(CHAIN)))]
    return fill_deck(corner, circuit, measures, record)


def stages_deck(corner: kit.Corner, levels: Thresholds, ports: dict[str, list[str]],
                waves: dict[str, Waveform]) -> str:
    """Each stage alone, driven by the waveform its input has in the chain.

    A stage drives a copy of the next cell, which drives a copy of the one after
    it as in the chain, so that the next cell's input sees the same Miller swing.
    The last copy's output is open unless it is the chain's end, which carries
    the chain's load. `waves` holds the waveform of each chain net by name.
    """
    vdd = corner.vdd
    circuit = []
    for index in range(1, len(CHAIN) + 1):
        if net(index - 1) not in waves:
            raise ObolError(f"no chain waveform at {net(index - 1)} to drive stage {index}")
        last = min(index + FOLLOWING, len(CHAIN))
        circuit += [f"* run stage {index} alone", *wave_source(f"vs{index}", lone_net(index, 0), waves[net(index - 1)])]
        circuit += [instance(f"xs{index}_{position}", CHAIN[position - 1], lone_net(index, position - index),
                             lone_net(index, position - index + 1), ports[CHAIN[position - 1].cell])
                    for position in range(index, last + 1)]
        if last == len(CHAIN):
            circuit.append(f"cs{index} {lone_net(index, last - index + 1)} 0 {LOAD * 1e-12:g}")
        circuit.append("")

    measures = []
    for edge in EDGES:
        for index in range(1, len(CHAIN) + 1):
            measures += delay_measure(f"lone{index}_{edge}", lone_net(index, 0), net_edge(edge, index - 1),
                                      lone_net(index, 1), net_edge(edge, index), levels.delay * vdd)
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


def run_job(job: Job, build: Path) -> tuple[dict[str, list[float]], Path]:
    """Values of one job run by the runner, and its run folder."""
    values = runner.run([job], build, workers=1, log=lambda line: print(f"path: {line}", flush=True))[0]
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


def write_netlist(path: Path, ports: dict[str, list[str]]) -> None:
    """Structural Verilog of the chain, with the side inputs tied to constants."""
    wires = [net(index) for index in range(1, len(CHAIN))]
    lines = ["// Timed path chain", f"module {TOP} ({net(0)}, {net(len(CHAIN))});",
             f"  input {net(0)};", f"  output {net(len(CHAIN))};", f"  wire {', '.join(wires)};", ""]
    for index, stage in enumerate(CHAIN, start=1):
        connections = {stage.pin: net(index - 1), stage.output: net(index)}
        connections.update({pin: f"1'b{value}" for pin, value in stage.side})
        for pin in connections:
            if pin not in ports[stage.cell]:
                raise ObolError(f"{kit.full_name(stage.cell)} has no port {pin}")
        pins = ", ".join(f".{pin}({connections[pin]})" for pin in ports[stage.cell] if pin in connections)
        lines.append(f"  {kit.full_name(stage.cell)} u{index} ({pins});")
    lines += ["", "endmodule", ""]
    path.write_text("\n".join(lines))


def run_sta(liberty: Path, netlist: Path, folder: Path, log: str, sdf_out: Path | None = None,
            sdf_in: Path | None = None) -> tuple[dict[str, float], list[str]]:
    """Chain arrivals for both input edges, and the warning and error lines of the run."""
    sta = flows.tool("sta")
    flows.existing(STA_SCRIPT, "OpenSTA script")
    pairs = " ".join(f"{edge} {net_edge(edge, len(CHAIN))}" for edge in EDGES)
    env = {"OBOL_LIBERTY": str(Path(liberty).resolve()), "OBOL_NETLIST": str(netlist.resolve()),
           "OBOL_TOP": TOP, "OBOL_INPUT": net(0), "OBOL_OUTPUT": net(len(CHAIN)),
           "OBOL_TRANSITION": f"{TRANSITION:g}", "OBOL_LOAD": f"{LOAD:g}", "OBOL_EDGES": pairs}
    if sdf_out is not None:
        env["OBOL_SDF_OUT"] = str(sdf_out.resolve())
    if sdf_in is not None:
        env["OBOL_SDF_IN"] = str(flows.existing(sdf_in, "SDF file").resolve())
    code, text = flows.run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder, env, folder / log)
    problems = [f"{folder / log}: {line}" for line in flows.flagged(text)]
    if code != 0:
        raise ObolError(f"OpenSTA stopped with status {code}; see {folder / log}\n" + "\n".join(problems))
    return parse_arrivals(text, str(folder / log)), problems


def check(liberty: Path, build: Path) -> PathResult:
    """Compare OpenSTA's chain delay with ngspice's, and ngspice's chain with its lone stages."""
    liberty, build = Path(liberty), Path(build)
    corner, levels = read_header(liberty)
    ports = subcircuit_ports({stage.cell for stage in CHAIN})
    folder = build / "path"
    folder.mkdir(parents=True, exist_ok=True)
    seconds = {}

    # time the chain in OpenSTA and write its SDF
    start = time.perf_counter()
    netlist = folder / f"{liberty.stem}.v"
    sdf = folder / f"{liberty.stem}.sdf"
    sdf.unlink(missing_ok=True)
    write_netlist(netlist, ports)
    print(f"path: OpenSTA on {liberty}", flush=True)
    computed, problems = run_sta(liberty, netlist, folder, "sta_write.log", sdf_out=sdf)
    flows.existing(sdf, "SDF written by OpenSTA")
    seconds["OpenSTA, write SDF"] = time.perf_counter() - start

    # read the SDF back
    start = time.perf_counter()
    annotated, more = run_sta(liberty, netlist, folder, "sta_read.log", sdf_in=sdf)
    problems += more
    seconds["OpenSTA, read SDF"] = time.perf_counter() - start

    # simulate the chain
    # The lone stages replay the chain's waveforms, so the two jobs run one after the other.
    start = time.perf_counter()
    print("path: ngspice on the chain", flush=True)
    job = deck_job("path chain", chain_deck(corner, levels, ports))
    values, run_folder = run_job(job, build)
    where = f"job {job.name} in {run_folder}"
    chain = {edge: spice_value(values, f"delay_{edge}", where) * 1e9 for edge in EDGES}
    chain_stages = {edge: tuple(spice_value(values, f"stage{index}_{edge}", where) * 1e9
                                for index in range(1, len(CHAIN) + 1)) for edge in EDGES}
    if not (run_folder / WAVES).is_file():
        raise ObolError(f"{where} left no {WAVES}; remove that folder to run the chain again")
    recorded = read_waves(run_folder / WAVES, [net(index) for index in range(len(CHAIN))])
    seconds["ngspice, chain"] = time.perf_counter() - start

    # simulate each stage alone
    start = time.perf_counter()
    waves = {name: thin(wave) for name, wave in recorded.items()}
    kept = ", ".join(str(len(wave.times)) for wave in waves.values())
    print(f"path: ngspice on the lone stages, driven by {kept} of {len(recorded[net(0)].times)} chain points",
          flush=True)
    job = deck_job("path lone stages", stages_deck(corner, levels, ports, waves))
    values, run_folder = run_job(job, build)
    where = f"job {job.name} in {run_folder}"
    lone = {edge: tuple(spice_value(values, f"lone{index}_{edge}", where) * 1e9
                        for index in range(1, len(CHAIN) + 1)) for edge in EDGES}
    seconds["ngspice, lone stages"] = time.perf_counter() - start

    return PathResult(liberty, folder, compare(computed, chain, BOUND),
                      compare({edge: sum(lone[edge]) for edge in EDGES}, chain, STAGE_BOUND),
                      annotated, chain_stages, lone, tuple(problems), seconds)


def report(result: PathResult) -> list[str]:
    names = " > ".join(f"{stage.cell} {stage.pin}" for stage in CHAIN)
    lines = [f"timed path {names}, {TRANSITION:g} ns in, {LOAD * 1000:g} fF out, {result.liberty}", "",
             f"{'edge':6s}{'OpenSTA ns':>12s}{'ngspice ns':>12s}{'error %':>10s}{'SDF ns':>10s}"]
    for figure in result.sta.figures:
        lines.append(f"{figure.edge:6s}{figure.measured:12.4f}{figure.reference:12.4f}"
                     f"{100 * figure.error:+10.2f}{result.sdf[figure.edge]:10.4f}")
    lines += ["", f"{'edge':6s}{'stages ns':>12s}{'chain ns':>12s}{'error %':>10s}   stages alone / in the chain, ns"]
    for figure in result.stages.figures:
        alone = " ".join(f"{value:.4f}" for value in result.lone_stages[figure.edge])
        chained = " ".join(f"{value:.4f}" for value in result.chain_stages[figure.edge])
        lines.append(f"{figure.edge:6s}{figure.measured:12.4f}{figure.reference:12.4f}"
                     f"{100 * figure.error:+10.2f}   {alone} / {chained}")
    lines.append("")
    lines.append(f"OpenSTA against ngspice, worst {result.sta.worst.edge} {100 * result.sta.worst.error:+.2f}% "
                 f"(bound {100 * BOUND:g}%): " + ("PASS" if result.sta.passed else "FAIL"))
    lines.append(f"lone stages against the chain, worst {result.stages.worst.edge} "
                 f"{100 * result.stages.worst.error:+.2f}% (bound {100 * STAGE_BOUND:g}%): "
                 + ("PASS" if result.stages.passed else "FAIL"))
    lines.append(f"SDF read back within {SDF_TOLERANCE:g} ns: " + ("PASS" if result.sdf_passed else "FAIL"))
    lines += [f"FAIL {problem}" for problem in result.problems]
    lines += [f"{step}: {value:.1f} s" for step, value in result.seconds.items()]
    return lines


def main_path(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise path", description="Compare a timed path in OpenSTA and ngspice.")
    parser.add_argument("--liberty", type=Path, default=flows.DEFAULT_LIBERTY)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        result = check(args.liberty, args.build)
    except ObolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(result)))
    return 0 if result.passed else 1
