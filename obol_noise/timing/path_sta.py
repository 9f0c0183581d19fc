"""Timed paths in OpenSTA"""

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path


from .. import kit
from ..errors import ObolError
from ..model import when_string
from . import flows
from .path_decks import Chain, EDGES, FANOUT_LOAD, LOAD, SENSES, Stage, TRANSITION, chain_edges, check_edges, pin_name, read_cells

STA_SCRIPT = flows.STA / "path.tcl"

TOP = "chain"

SDF_TOLERANCE = 1e-4    # ns between the SDF-annotated and the computed arrival

ARC_TOLERANCE = 1e-5    # ns between a stage's delay on the path and its group's delay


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


def sdf_agrees(computed: dict[str, float], annotated: dict[str, float], tolerance: float = SDF_TOLERANCE) -> bool:
    """Whether each edge's SDF-annotated arrival is within `tolerance` ns of the computed one."""
    for edge in EDGES:
        if edge not in computed or edge not in annotated:
            raise ObolError(f"no {edge} arrival to compare with the SDF read back")
        if not (math.isfinite(computed[edge]) and math.isfinite(annotated[edge])):
            raise ObolError(f"{edge} arrivals must be numbers, got {annotated[edge]} against {computed[edge]}")
    return all(abs(annotated[edge] - computed[edge]) <= tolerance for edge in EDGES)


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
    outputs = [chain.net(count)] + [chain.fanout_net(index) for index in range(1, len(chain.fanout) + 1)]
    lines = [f"// Timed path, {chain.name}", f"module {TOP} ({chain.net(0)}, {', '.join(outputs)});",
             f"  input {chain.net(0)};", f"  output {', '.join(outputs)};"]
    lines += [f"  wire {', '.join(wires)};", ""] if wires else [""]

    # place the stages, then the end net's other receivers, each driving an output port
    placed = [(f"u{index}", stage, chain.net(index - 1), chain.net(index))
              for index, stage in enumerate(chain.stages, start=1)]
    placed += [(f"f{index}", receiver, chain.net(count), chain.fanout_net(index))
               for index, receiver in enumerate(chain.fanout, start=1)]
    for name, stage, input_net, output_net in placed:
        connections = {stage.pin: input_net, stage.output: output_net}
        connections.update({pin: f"1'b{value}" for pin, value in stage.side})
        for pin in connections:
            if pin not in ports[stage.cell]:
                raise ObolError(f"{kit.full_name(stage.cell)} has no port {pin}")
        pins = ", ".join(f".{pin}({connections[pin]})" for pin in ports[stage.cell] if pin in connections)
        lines.append(f"  {kit.full_name(stage.cell)} {name} ({pins});")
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
           "OBOL_STAGES": stages,
           "OBOL_FANOUT_LOADS": " ".join(f"{chain.fanout_net(index)} {FANOUT_LOAD:g}"
                                         for index in range(1, len(chain.fanout) + 1))}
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
