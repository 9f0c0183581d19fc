"""Timed paths: OpenSTA against ngspice"""

import argparse
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path


from ..errors import ObolError
from ..model import when_string
from . import flows, path_decks, path_sta


BOUND = 0.10            # OpenSTA against the ngspice chain
STAGE_BOUND = 0.03      # lone stages summed against the ngspice chain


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
class PathResult:
    liberty: Path
    folder: Path                             # netlist, SDF and OpenSTA logs
    chain: path_decks.Chain
    sta: Comparison                          # OpenSTA against the ngspice chain
    stages: Comparison                       # lone stages summed against the ngspice chain
    sdf: dict[str, float]                    # OpenSTA arrivals with the written SDF read back
    chain_stages: dict[str, tuple[float, ...]]
    lone_stages: dict[str, tuple[float, ...]]
    sta_stages: tuple[StageFigure, ...]      # OpenSTA's stage delays against the ngspice chain's
    arcs: tuple[path_sta.StageArc, ...]
    problems: tuple[str, ...]                # warning and error lines of the OpenSTA runs
    seconds: dict[str, float] = field(default_factory=dict)

    @property
    def sdf_passed(self) -> bool:
        return path_sta.sdf_agrees({figure.edge: figure.measured for figure in self.sta.figures}, self.sdf)

    @property
    def arcs_passed(self) -> bool:
        """Whether OpenSTA took the tied group's delay at every stage; no stage at all fails."""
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
    for edge in path_decks.EDGES:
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
    for edge in path_decks.EDGES:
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
    sums = {edge: sum(lone[edge]) for edge in path_decks.EDGES}
    found = []
    if compare(sums, {"rise": chain["fall"], "fall": chain["rise"]}, STAGE_BOUND).passed:
        found.append("the chain's rise and fall delays swapped")
    for edge in path_decks.EDGES:
        for index, value in enumerate(lone[edge], start=1):
            doubled = dict(sums)
            doubled[edge] += value
            if compare(doubled, chain, STAGE_BOUND).passed:
                found.append(f"stage {index} doubled on a {edge} input")
    return found


def check(liberty: Path, build: Path, chain: path_decks.Chain) -> PathResult:
    """Compare OpenSTA's chain delay with ngspice's, and ngspice's chain with its lone stages."""
    liberty, build = Path(liberty), Path(build)
    corner, levels = path_decks.read_header(liberty)
    cells = path_decks.read_cells(chain)
    ports = {name: list(cell.ports) for name, cell in cells.items()}
    edges = path_decks.chain_edges(chain, cells)
    folder = build / "path" / chain.name
    count = len(chain.stages)

    def log(line: str) -> None:
        print(f"path {chain.name}: {line}", flush=True)

    # time the chain in OpenSTA
    sta = path_sta.time_in_sta(liberty, folder, chain, log)
    written, annotated, sta_stages, arcs = sta.written, sta.annotated, sta.stage_delays, sta.arcs
    problems = written.problems + annotated.problems
    seconds = dict(sta.seconds)

    # simulate the chain
    # The lone stages replay the chain's waveforms, so the two jobs run one after the other.
    start = time.perf_counter()
    log("ngspice on the chain")
    job = path_decks.deck_job("path chain", path_decks.chain_deck(corner, levels, chain, ports, edges))
    values, run_folder = path_decks.run_job(job, build, log)
    where = f"job {job.name} in {run_folder}"
    spice = {edge: path_decks.spice_value(values, f"delay_{edge}", where) * 1e9 for edge in path_decks.EDGES}
    chain_stages = {edge: tuple(path_decks.spice_value(values, f"stage{index}_{edge}", where) * 1e9
                                for index in range(1, count + 1)) for edge in path_decks.EDGES}
    if not (run_folder / path_decks.WAVES).is_file():
        raise ObolError(f"{where} left no {path_decks.WAVES}; remove that folder to run the chain again")
    recorded = path_decks.read_waves(run_folder / path_decks.WAVES, [chain.net(index) for index in range(count)])
    seconds["ngspice, chain"] = time.perf_counter() - start

    # simulate each stage alone
    start = time.perf_counter()
    waves = {name: path_decks.thin(wave) for name, wave in recorded.items()}
    kept = ", ".join(str(len(wave.times)) for wave in waves.values())
    log(f"ngspice on the lone stages, driven by {kept} of {len(recorded[chain.net(0)].times)} chain points")
    job = path_decks.deck_job("path lone stages", path_decks.stages_deck(corner, levels, chain, ports, edges, waves))
    values, run_folder = path_decks.run_job(job, build, log)
    where = f"job {job.name} in {run_folder}"
    lone = {edge: tuple(path_decks.spice_value(values, f"lone{index}_{edge}", where) * 1e9
                        for index in range(1, count + 1)) for edge in path_decks.EDGES}
    seconds["ngspice, lone stages"] = time.perf_counter() - start

    return PathResult(liberty, folder, chain, compare(written.arrivals, spice, BOUND),
                      compare({edge: sum(lone[edge]) for edge in path_decks.EDGES}, spice, STAGE_BOUND),
                      annotated.arrivals, chain_stages, lone, compare_stages(sta_stages, chain_stages),
                      arcs, tuple(problems), seconds)


def verdict(passed: bool) -> str:
    return "PASS" if passed else "FAIL"


def stage_label(stage: path_decks.Stage) -> str:
    return f"{stage.label} when {when_string(stage.side)}" if stage.side else stage.label


def report(result: PathResult) -> list[str]:
    chain = result.chain
    lines = [f"{chain.name} path {chain.label}, {path_decks.TRANSITION:g} ns in, {path_decks.LOAD * 1000:g} fF out, {result.liberty}", ""]

    # print the whole path for each input edge
    lines.append(f"{'edge':6s}{'OpenSTA ns':>12s}{'ngspice ns':>12s}{'error %':>10s}{'SDF ns':>10s}")
    for figure in result.sta.figures:
        lines.append(f"{figure.edge:6s}{figure.measured:12.4f}{figure.reference:12.4f}"
                     f"{100 * figure.error:+10.2f}{result.sdf[figure.edge]:10.4f}")

    # print each stage beside the whole path
    width = max(len(stage_label(stage)) for stage in chain.stages) + 6
    head = "".join(f"{edge + ' in: OpenSTA':>18s}{'ngspice':>9s}{'error %':>9s}" for edge in path_decks.EDGES)
    lines += ["", f"{'stage':{width}s}{head}"]
    for index, stage in enumerate(chain.stages, start=1):
        row = f"{index:<3d} {stage_label(stage):{width - 4}s}"
        for edge in path_decks.EDGES:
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
    lines.append(f"OpenSTA takes the delay of the group of the tied state at every stage, within {path_sta.ARC_TOLERANCE:g} ns: "
                 f"{verdict(result.arcs_passed)}")
    lines.append(f"SDF read back within {path_sta.SDF_TOLERANCE:g} ns: {verdict(result.sdf_passed)}")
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
    parser.add_argument("--path", dest="paths", choices=[chain.name for chain in path_decks.CHAINS], action="append",
                        help="run only this path; give it again for more (default: every path)")
    args = parser.parse_args(argv)
    names = args.paths or [chain.name for chain in path_decks.CHAINS]

    # run every path, even after one stops
    verdicts = {}
    for chain in path_decks.CHAINS:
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
