"""Channel-connected stages"""

from dataclasses import dataclass
from functools import lru_cache

from .errors import ObolError
from .model import Cell, Device
from .netlist import SUPPLIES

GROUND = "VGND"
POWER = "VPWR"
RAILS = (GROUND, POWER)


@dataclass(frozen=True)
class Leaf:
    """One device, or several devices in parallel with the same gate.

    `device` is the first of them in netlist order and `merged` holds the
    rest, so `w` (the total width) and `count` describe the whole leaf.
    """
    device: Device
    merged: tuple[Device, ...] = ()

    @property
    def devices(self) -> tuple[Device, ...]:
        return (self.device,) + self.merged

    @property
    def gate(self) -> str:
        return self.device.gate

    @property
    def kind(self) -> str:
        return self.device.kind

    @property
    def count(self) -> int:
        return 1 + len(self.merged)

    @property
    def w(self) -> float:
        return sum(device.w for device in self.devices)


@dataclass(frozen=True)
class Series:
    """Children in series, listed from the output toward the rail."""
    children: tuple


@dataclass(frozen=True)
class Parallel:
    children: tuple


@dataclass(frozen=True)
class Stage:
    output: str
    devices: tuple[Device, ...]       # netlist order
    nets: tuple[str, ...]             # output first, then inner nodes
    gates: tuple[str, ...]            # nets that gate the stage, first use order
    pulldown: object                  # tree of NMOS from the output to VGND
    pullup: object                    # tree of PMOS from the output to VPWR

    @property
    def inner(self) -> tuple[str, ...]:
        return self.nets[1:]


def leaves(tree) -> list[Leaf]:
    """Leaves of a tree in order."""
    if isinstance(tree, Leaf):
        return [tree]
    return [leaf for child in tree.children for leaf in leaves(child)]


def conducts(tree, values: dict[str, int]) -> bool:
    """Switch-level conduction of a tree for the given gate values."""
    if isinstance(tree, Leaf):
        on = values[tree.gate] == 1
        return on if tree.kind == "nfet" else not on
    if isinstance(tree, Series):
        return all(conducts(child, values) for child in tree.children)
    return any(conducts(child, values) for child in tree.children)


def show(tree) -> str:
    """Short text of a tree, e.g. (A1 | A2) - B1."""
    if isinstance(tree, Leaf):
        return tree.gate if tree.count == 1 else f"{tree.gate}x{tree.count}"
    joint = " - " if isinstance(tree, Series) else " | "
    return "(" + joint.join(show(child) for child in tree.children) + ")"


def find_stages(cell: Cell) -> list[Stage]:
    """Stages of a cell in topological order."""
    return list(_find_stages(cell))


@lru_cache(maxsize=64)
def _find_stages(cell: Cell) -> tuple[Stage, ...]:
    _check_pins(cell)
    order = {device.name: index for index, device in enumerate(cell.devices)}

    # reject devices between rails
    for device in cell.devices:
        if device.drain in SUPPLIES and device.source in SUPPLIES:
            raise ObolError(f"cell {cell.name}: device {device.name} connects {device.drain} to {device.source} and belongs to no stage")

    groups = _channel_groups(cell)
    stages = [_stage(cell, group) for group in groups]

    # check gate drivers
    driven = {stage.output for stage in stages}
    for device in cell.devices:
        if device.gate not in cell.inputs and device.gate not in driven and device.gate not in SUPPLIES:
            raise ObolError(f"cell {cell.name}: gate {device.gate} of device {device.name} is floating (no input and no stage output)")

    # check output pins
    for port in cell.outputs:
        if port not in driven:
            raise ObolError(f"cell {cell.name}: output {port} is an inner node of a stage, not its output")

    ordered = _topological(cell, stages, order)
    return tuple(ordered)


def _check_pins(cell: Cell) -> None:
    for port in cell.ports:
        if port in SUPPLIES:
            continue
        if port not in cell.inputs and port not in cell.outputs:
            raise ObolError(f"cell {cell.name}: pin {port} is not used by any device gate, drain or source")
    if not cell.outputs:
        raise ObolError(f"cell {cell.name}: no output pin")


def _channel_groups(cell: Cell) -> list[list[Device]]:
    # join channel-connected devices
    parent = list(range(len(cell.devices)))

    def root(index: int) -> int:
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner: dict[str, int] = {}
    for index, device in enumerate(cell.devices):
        for net in (device.drain, device.source):
            if net in SUPPLIES:
                continue
            if net in owner:
                parent[root(index)] = root(owner[net])
            else:
                owner[net] = index

    groups: dict[int, list[Device]] = {}
    for index, device in enumerate(cell.devices):
        groups.setdefault(root(index), []).append(device)
    return list(groups.values())


def _stage(cell: Cell, devices: list[Device]) -> Stage:
    names = ", ".join(device.name for device in devices)
    nets: list[str] = []
    for device in devices:
        for net in (device.drain, device.source):
            if net not in SUPPLIES and net not in nets:
                nets.append(net)

    # find the stage output
    inside = {device.name for device in devices}
    outside_gates = {device.gate for device in cell.devices if device.name not in inside}
    outputs = [net for net in nets if net in cell.ports or net in outside_gates]
    if not outputs:
        raise ObolError(f"cell {cell.name}: the stage of devices {names} drives no pin and no gate")
    if len(outputs) > 1:
        raise ObolError(f"cell {cell.name}: the stage of devices {names} has more than one output ({', '.join(outputs)})")
    output = outputs[0]

    # reject self-gating stages
    for device in devices:
        if device.gate in nets:
            raise ObolError(f"cell {cell.name}: gate {device.gate} of device {device.name} is a net of its own stage")

    # check rail connections
    for device in devices:
        rail = GROUND if device.kind == "nfet" else POWER
        other = POWER if device.kind == "nfet" else GROUND
        if other in (device.drain, device.source):
            raise ObolError(f"cell {cell.name}: {device.kind} {device.name} connects to {other}; the stage does not reduce to a pull-up and a pull-down")
        if (device.drain in SUPPLIES and device.drain != rail) or (device.source in SUPPLIES and device.source != rail):
            raise ObolError(f"cell {cell.name}: device {device.name} has its channel on a bulk supply")

    pulldown = _reduce(cell, output, GROUND, [device for device in devices if device.kind == "nfet"], "pull-down")
    pullup = _reduce(cell, output, POWER, [device for device in devices if device.kind == "pfet"], "pull-up")

    gates: list[str] = []
    for device in devices:
        if device.gate not in gates:
            gates.append(device.gate)
    nets.remove(output)
    return Stage(output=output, devices=tuple(devices), nets=(output, *nets), gates=tuple(gates),
                 pulldown=pulldown, pullup=pullup)


def _reduce(cell: Cell, output: str, rail: str, devices: list[Device], network: str):
    if not devices:
        raise ObolError(f"cell {cell.name}: stage {output} has no {network} network")
    order = {device.name: index for index, device in enumerate(cell.devices)}
    edges = [(device.drain, device.source, Leaf(device)) for device in devices]
    terminals = {output, rail}

    changed = True
    while changed:
        changed = False

        # merge parallel edges
        buckets: dict[frozenset, list] = {}
        for edge in edges:
            buckets.setdefault(frozenset(edge[:2]), []).append(edge)
        merged = []
        for bucket in buckets.values():
            first, second = bucket[0][0], bucket[0][1]
            if first == second:
                merged.extend(bucket)
                continue
            if len(bucket) > 1:
                children = [tree if start == first else _flip(tree) for start, _, tree in bucket]
                merged.append((first, second, _parallel(children, order)))
                changed = True
            else:
                merged.append(bucket[0])
        edges = merged

        # merge series edges
        for net in {net for edge in edges for net in edge[:2]} - terminals:
            touching = [edge for edge in edges if net in edge[:2] and edge[0] != edge[1]]
            if len(touching) != 2 or len([edge for edge in edges if net in edge[:2]]) != 2:
                continue
            (a1, b1, tree1), (a2, b2, tree2) = touching
            start = a1 if b1 == net else b1
            end = b2 if a2 == net else a2
            if start == end:
                continue
            left = tree1 if b1 == net else _flip(tree1)
            right = tree2 if a2 == net else _flip(tree2)
            edges = [edge for edge in edges if edge not in touching]
            edges.append((start, end, _series([left, right])))
            changed = True
            break

    if len(edges) != 1 or {edges[0][0], edges[0][1]} != terminals:
        remaining = sorted({device.name for edge in edges for leaf in leaves(edge[2]) for device in leaf.devices},
                           key=lambda name: order[name])
        raise ObolError(f"cell {cell.name}: the {network} network of stage {output} does not reduce to series and "
                        f"parallel devices between {output} and {rail} (devices {', '.join(remaining)})")
    start, _, tree = edges[0]
    return tree if start == output else _flip(tree)


def _flip(tree):
    if isinstance(tree, Leaf):
        return tree
    if isinstance(tree, Series):
        return Series(tuple(_flip(child) for child in reversed(tree.children)))
    return Parallel(tuple(_flip(child) for child in tree.children))


def _series(children: list):
    flat = []
    for child in children:
        flat.extend(child.children if isinstance(child, Series) else [child])
    return Series(tuple(flat))


def _parallel(children: list, order: dict[str, int]):
    flat = []
    for child in children:
        flat.extend(child.children if isinstance(child, Parallel) else [child])

    # merge same-gate leaves
    joined: list = []
    for child in flat:
        if isinstance(child, Leaf):
            for index, other in enumerate(joined):
                if isinstance(other, Leaf) and _same(other.device, child.device):
                    devices = sorted(other.devices + child.devices, key=lambda device: order[device.name])
                    joined[index] = Leaf(devices[0], tuple(devices[1:]))
                    break
            else:
                joined.append(child)
        else:
            joined.append(child)
    if len(joined) == 1:
        return joined[0]
    joined.sort(key=lambda child: min(order[leaf.device.name] for leaf in leaves(child)))
    return Parallel(tuple(joined))


def _same(first: Device, second: Device) -> bool:
    return (first.gate, first.kind, first.model, first.l) == (second.gate, second.kind, second.model, second.l)


def _topological(cell: Cell, stages: list[Stage], order: dict[str, int]) -> list[Stage]:
    by_output = {stage.output: stage for stage in stages}
    needs = {stage.output: {gate for gate in stage.gates if gate in by_output} for stage in stages}
    placed: list[Stage] = []
    done: set[str] = set()
    remaining = sorted(stages, key=lambda stage: order[stage.devices[0].name])
    while remaining:
        ready = [stage for stage in remaining if needs[stage.output] <= done]
        if not ready:
            loop = ", ".join(stage.output for stage in remaining)
            raise ObolError(f"cell {cell.name}: stages {loop} form a loop")
        stage = ready[0]
        placed.append(stage)
        done.add(stage.output)
        remaining.remove(stage)
    return placed
