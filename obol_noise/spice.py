"""SPICE deck templates and their fields"""

import re
from pathlib import Path

from . import kit
from .errors import ObolError
from .model import Cell, TimingGroup

# deck templates
DECKS = Path(__file__).parent / "decks"

# supply ports and their nets
SUPPLY_PORTS = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}

# senses of a timing group
SENSES = ("positive_unate", "negative_unate")


def rounded(value: float) -> float:
    """Six significant digits, the precision with which ngspice's control language passes values."""
    return float(f"{value:.6g}")


def spice_number(value: float) -> str:
    return f"{value:.6g}"


def compose_vector(name: str, numbers) -> str:
    # Pad the list with one unused zero, because ngspice cannot index a vector of length one.
    # Wrap negative numbers, because ngspice reads "-2.7 -2.5" as one difference.
    # Adding 0.0 turns -0.0 into 0.0, which would print as "-0".
    texts = [f"({spice_number(number)})" if number < 0 else spice_number(number + 0.0) for number in list(numbers) + [0.0]]
    return f"compose {name} values " + " ".join(texts)


def render(template: str, **fields) -> str:
    """Fill a deck template's {{name}} fields, each exactly once named."""
    text = (DECKS / template).read_text()
    names = set(re.findall(r"\{\{(\w+)\}\}", text))
    if names != set(fields):
        raise ObolError(f"deck {template} fields {sorted(names)} do not match the given {sorted(fields)}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: str(fields[match.group(1)]), text)


def spice_node(cell: Cell, port: str) -> str:
    if port in SUPPLY_PORTS:
        return SUPPLY_PORTS[port]
    return ("in_" if port in cell.inputs else "out_") + port.lower()


def deck_header(cell: Cell, corner: kit.Corner, title: str) -> dict[str, str]:
    return {
        "title": title,
        "models": str(kit.model_library().resolve()),
        "process": corner.process,
        "cells": str(kit.cell_netlist().resolve()),
        "temp": spice_number(corner.temp),
        "vdd": spice_number(corner.vdd),
        "instance": "x1 " + " ".join(spice_node(cell, port) for port in cell.ports) + " " + kit.full_name(cell.name),
    }


def held_sources(cell: Cell, levels: dict[str, float]) -> str:
    lines = []
    for pin in cell.inputs:
        level = spice_number(levels[pin])
        lines.append(f"vin_{pin.lower()} {spice_node(cell, pin)} 0 pulse({level} {level} 0 1e-12 1e-12 1 2)")
    return "\n".join(lines)


def held_levels(group: TimingGroup, vdd: float) -> dict[str, float]:
    levels = {pin: vdd * value for pin, value in group.side}
    levels[group.pin] = 0.0
    return levels


def model_files() -> tuple[Path, ...]:
    return (kit.model_library().resolve(), kit.cell_netlist().resolve())


def check_ports(cell: Cell):
    for port in cell.ports:
        if port not in SUPPLY_PORTS and port not in cell.inputs and port not in cell.outputs:
            raise ObolError(f"{cell.name}: port {port} is neither a supply, an input nor an output")


def check_group(cell: Cell, group: TimingGroup):
    where = f"{cell.name} group {group.pin} -> {group.output}"
    if group.cell != kit.short_name(cell.name):
        raise ObolError(f"{where} belongs to cell {group.cell}")
    if group.pin not in cell.inputs:
        raise ObolError(f"{where}: {group.pin} is not an input")
    if group.output not in cell.outputs:
        raise ObolError(f"{where}: {group.output} is not an output")
    if group.sense not in SENSES:
        raise ObolError(f"{where}: sense {group.sense} is not one of {', '.join(SENSES)}")
    others = [pin for pin in cell.inputs if pin != group.pin]
    if [pin for pin, _ in group.side] != others:
        raise ObolError(f"{where}: side state names {[pin for pin, _ in group.side]}, expected {others}")
    if any(value not in (0, 1) for _, value in group.side):
        raise ObolError(f"{where}: side state {group.side} holds a value that is not 0 or 1")


def one_value(values: dict[str, list[float]], name: str, job: str) -> float:
    found = values.get(name.lower())
    if not found or len(found) != 1:
        raise ObolError(f"{job}: expected one value of {name}, found {len(found or [])}")
    return found[0]


def value_series(values: dict[str, list[float]], name: str, count: int, job: str) -> list[float]:
    found = values.get(name.lower())
    if not found or len(found) != count:
        raise ObolError(f"{job}: expected {count} values of {name}, found {len(found or [])}")
    return found
