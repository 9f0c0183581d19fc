"""Sensitising states of each arc"""

from itertools import product

from .logic import CONSTANTS, evaluate, function
from .model import Cell, TimingGroup
from .stages import Leaf, Series, Stage, conducts, find_stages, leaves

EDGES = ("rise", "fall")


def timing_groups(cell: Cell) -> list[TimingGroup]:
    """One group for every pin, output and side state in which the pin moves the output.

    Pins come in port order and states in binary order, the first side input
    as the top bit. `rule` lists the input edges for which the series and
    parallel stack rule gives the state; a group with no rule edge is a state
    of the Boolean difference only.
    """
    stages = find_stages(cell)
    groups: list[TimingGroup] = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for output in cell.outputs:
            for bits in product((0, 1), repeat=len(others)):
                side = tuple(zip(others, bits))

                # keep Boolean-difference states
                low = _values(cell, side, pin, 0)
                high = _values(cell, side, pin, 1)
                if low[output] == high[output]:
                    continue
                sense = "positive_unate" if high[output] == 1 else "negative_unate"

                rule = tuple(edge for edge in EDGES if _rule_holds(stages, pin, output, edge, low, high))
                groups.append(TimingGroup(cell=cell.short, pin=pin, output=output, sense=sense, side=side, rule=rule))
    return groups


def rule_groups(cell: Cell) -> list[TimingGroup]:
    """The timing groups that the stack rule gives for at least one edge."""
    return [group for group in timing_groups(cell) if group.rule]


def arcs_table(cell: Cell) -> str:
    """Plain text table of the timing groups under the cell name and function."""
    lines = [cell.name]
    for output, text in function(cell).items():
        lines.append(f"function {output} = {text}")
    lines.append("")

    # align the columns
    header = ("pin", "output", "sense", "when", "rule")
    rows = [header]
    for group in timing_groups(cell):
        rows.append((group.pin, group.output, group.sense, group.when or "-", " ".join(group.rule) or "-"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    for row in rows:
        lines.append("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return "\n".join(lines) + "\n"


def _values(cell: Cell, side: tuple[tuple[str, int], ...], pin: str, value: int) -> dict[str, int]:
    vector = dict(side)
    vector[pin] = value
    values = dict(CONSTANTS)
    values.update(vector)
    values.update(evaluate(cell, {name: vector[name] for name in cell.inputs}))
    return values


def _rule_holds(stages: list[Stage], pin: str, output: str, edge: str,
                low: dict[str, int], high: dict[str, int]) -> bool:
    """True when the stack rule holds on at least one path from the pin to the output."""
    after = high if edge == "rise" else low
    moving = {net for net in low if low[net] != high[net]}

    # follow moving nets stage by stage
    def reaches(net: str, seen: frozenset) -> bool:
        for stage in stages:
            if stage.output in seen:
                continue

            # The network is chosen by the moving net's own edge, so a stage
            # behind an inverting stage uses the other network than the pin.
            network = stage.pulldown if after[net] == 1 else stage.pullup
            for leaf in leaves(network):
                if leaf.gate != net or not _leaf_holds(network, leaf, moving, low):
                    continue
                if stage.output == output:
                    return True
                if stage.output in moving and reaches(stage.output, seen | {stage.output}):
                    return True
        return False

    return reaches(pin, frozenset())


def _leaf_holds(tree, target: Leaf, moving: set[str], values: dict[str, int]) -> bool:
    """Series side devices conduct and parallel side devices are off."""
    node = tree
    while not isinstance(node, Leaf):
        branch = next(child for child in node.children if _contains(child, target))
        want_on = isinstance(node, Series)
        for child in node.children:
            if child is branch:
                continue
            for leaf in leaves(child):
                if leaf.gate in moving:
                    continue
                if conducts(leaf, values) != want_on:
                    return False
        node = branch
    return node is target


def _contains(tree, target: Leaf) -> bool:
    return any(leaf is target for leaf in leaves(tree))

