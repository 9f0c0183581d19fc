"""Arc delays and settling windows in ngspice"""

from dataclasses import dataclass
from pathlib import Path

from .. import kit, netlist, runner, sensitize
from ..errors import ObolError
from ..model import Cell, TimingGroup
from ..runner import Job
from ..spice import (check_group, check_ports, compose_vector, deck_header, held_levels, held_sources, render,
                     spice_node, spice_number)
from .nrc import LOADS
from .pulse import POLARITIES
from .reference import Window, delay_lines, read_windows

DECK = "delays.sp"

# condition of the settling windows that the tables' current floor covers: the curves' supply,
# every cell that the tables serve, and the loads of the curves
WINDOW_VDD = 1.80
WINDOW_CELLS = tuple(kit.ALL_CELLS)


@dataclass(frozen=True)
class ArcWindow:
    """One group's delay and window for a pulse polarity at a load and temperature, as a delay deck measured it."""
    group: TimingGroup
    polarity: str
    load: float              # F
    temperature: float       # C
    window: Window

    @property
    def delay(self) -> float:
        return self.window.delay

    @property
    def settle(self) -> float:
        return self.window.settle

    @property
    def edge(self) -> str:
        """The output edge that the input's edge drives."""
        return output_edge(self.group, self.polarity)

    def describe(self) -> str:
        when = f" when {self.group.when}" if self.group.when else ""
        return (f"{self.group.cell} {self.group.pin} to {self.group.output}{when} {self.polarity} at "
                f"{self.load * 1e15:g} fF")


def output_edge(group: TimingGroup, polarity: str) -> str:
    """Output edge that a pulse's leading edge drives."""
    if group.sense == "positive_unate":
        return polarity
    return "fall" if polarity == "rise" else "rise"


def kit_setup(cell: Cell, corner: kit.Corner) -> tuple[str, tuple[Path, ...]]:
    """The kit's models of the corner's process, its temperature and the one cell's subcircuit, as deck lines.

    The model library's section is pasted with its includes made absolute, because ngspice spends
    about 8 s of CPU reading the whole library for a .lib line and a fraction of a second for the
    section's own files.
    """
    library = kit.model_library().resolve()
    lines, files = [], []
    for line in runner._section(library.read_text(errors="replace").splitlines(), corner.process, library):
        found = runner._references([line], library.parent, str(library))
        if not found:
            lines.append(line)
            continue
        (path, section), = found
        if not path.is_file():
            raise ObolError(f"{library} section {corner.process} includes {path}, which does not exist")
        lines.append(f'.include "{path.resolve()}"' if section is None else f'.lib "{path.resolve()}" {section}')
        files.append(path.resolve())
    lines += [f".temp {spice_number(corner.temp)}", netlist.subcircuit_text(cell.name).rstrip("\n")]
    return "\n".join(lines), tuple(dict.fromkeys(files))


def _held_lines(cell: Cell, group: TimingGroup, vdd: float) -> list[str]:
    """Alter lines that set every input to its level in the group, as a netlist's held source sets it."""
    levels = held_levels(group, vdd)
    return [f"alter @vin_{pin.lower()}[pulse] = [ {spice_number(levels[pin])} {spice_number(levels[pin])} 0 1e-12 1e-12 1 2 ]"
            for pin in cell.inputs]


@dataclass(frozen=True)
class DelayJob:
    """One deck that measures every group of a cell, both polarities and every load, at one corner."""
    cell: Cell
    corner: kit.Corner
    loads: tuple[float, ...]
    job: Job

    def points(self) -> list[tuple[TimingGroup, str, float]]:
        """Group, polarity and load of each delay run, in the deck's order."""
        return [(group, polarity, load) for group in sensitize.timing_groups(self.cell) for polarity in POLARITIES
                for load in self.loads]

    def read(self, values: dict[str, list[float]]) -> list[ArcWindow]:
        """Each run's delay and window, in the deck's order."""
        points = self.points()
        found = read_windows(values, len(points), self.job.name)
        return [ArcWindow(group, polarity, load, self.corner.temp, window)
                for (group, polarity, load), window in zip(points, found)]


def delay_job(cell: Cell, corner: kit.Corner, loads) -> DelayJob:
    """The delay deck of every group of a cell, with the measurement lines of the noise decks.

    Each group sets every input to its level, then each point alters the load and runs the
    measurement from the pulse polarity's rest rail.
    """
    check_ports(cell)
    if len(cell.outputs) != 1:
        raise ObolError(f"{cell.name}: a delay deck loads one output, but the cell has {len(cell.outputs)}")
    loads = tuple(float(load) for load in loads)
    if not loads or not all(load > 0.0 for load in loads):
        raise ObolError(f"{cell.short}: delay loads must be above 0 F, got {loads}")
    groups = sensitize.timing_groups(cell)
    vdd = corner.vdd

    # load each point's rails and load
    points = [(polarity, load) for polarity in POLARITIES for load in loads]
    rests = [0.0 if polarity == "rise" else vdd for polarity, _ in points]
    vectors = [compose_vector("rests", rests), compose_vector("others", [vdd - rest for rest in rests]),
               compose_vector("loads", [load for _, load in points])]

    # measure every point of each group
    blocks = []
    for group in groups:
        check_group(cell, group)
        measure = "\n".join(f"  {line}" if line else "" for line in delay_lines(cell, group, vdd).splitlines())
        blocks.append("\n".join([f"* {group.pin} when {group.when or 'always'}", *_held_lines(cell, group, vdd),
                                 "let point = 0", f"while point lt {len(points)}", "  let arc_rest = rests[point]",
                                 "  let arc_other = others[point]", "  let arc_load = loads[point]",
                                 "  alter cload = arc_load", measure, "  let point = point + 1", "end"]))

    header = deck_header(cell, corner, f"{cell.short} at {spice_number(corner.temp)} C")
    models, files = kit_setup(cell, corner)
    count = len(groups) * len(points)
    deck = render(
        DECK,
        title=header["title"],
        models=models,
        vdd=header["vdd"],
        sources=held_sources(cell, held_levels(groups[0], vdd)),
        instance=header["instance"],
        output=spice_node(cell, cell.outputs[0]),
        load=spice_number(loads[0]),
        vectors="\n".join(vectors),
        groups="\n\n".join(blocks),
        count=count,
    )
    job = Job(f"{cell.short} delays at {corner.temp:g} C", deck, files, {"done_delays": float(count)})
    return DelayJob(cell, corner, loads, job)


def find(windows: list[ArcWindow], group: TimingGroup, polarity: str, load: float, temperature: float) -> Window:
    """The window that a delay deck measured for one group, polarity, load and temperature."""
    found = [arc.window for arc in windows if (arc.group, arc.polarity, arc.temperature) == (group, polarity, temperature)
             and abs(arc.load - load) <= 1e-9 * load]
    if len(found) != 1:
        when = f" when {group.when}" if group.when else ""
        raise ObolError(f"{len(found)} delay measurements of {group.cell} {group.pin}{when} {polarity} at "
                        f"{load * 1e15:g} fF and {temperature:g} C, expected one")
    return found[0]


def floor_jobs(temps, process: str) -> list[DelayJob]:
    """The delay decks of every cell that the tables serve, at each temperature and the curves' loads."""
    cells = [netlist.read_cell(name) for name in WINDOW_CELLS]
    corners = [kit.Corner(f"{process}_{temp:03.0f}C_1v80".replace("-", "n"), process, WINDOW_VDD, float(temp))
               for temp in temps]
    return [delay_job(cell, corner, LOADS) for corner in corners for cell in cells]
