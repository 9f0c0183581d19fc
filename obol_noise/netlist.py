"""Cell netlist reader"""

import re
from pathlib import Path

from . import kit
from .errors import ObolError
from .model import Cell, Device

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8_hvt": "pfet",
}

# SPICE scale suffixes
SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)$")


def read_cell(name: str, path: Path | None = None) -> Cell:
    """Read one cell's subcircuit; sizes come back in um."""
    full = kit.full_name(name)

    # find the netlist file
    if path is None:
        try:
            path = kit.cell_netlist()
        except ObolError as error:
            raise ObolError(f"cell {full}: {error}") from error
    path = Path(path)
    if not path.is_file():
        raise ObolError(f"cell {full}: netlist file {path} is missing")

    header, body = _subcircuit(full, path)
    ports = _ports(full, header)
    devices = tuple(_device(full, line) for line in body)

    # reject repeated device names
    names = [device.name for device in devices]
    for device_name in names:
        if names.count(device_name) > 1:
            raise ObolError(f"cell {full}: device {device_name} appears more than once")

    inputs, outputs = _directions(ports, devices)
    return Cell(name=full, ports=ports, inputs=inputs, outputs=outputs, devices=devices)


def subcircuit_text(name: str, path: Path | None = None) -> str:
    """One cell's subcircuit as its netlist file holds it, from .subckt to .ends."""
    full = kit.full_name(name)
    path = Path(path) if path is not None else kit.cell_netlist()
    if not path.is_file():
        raise ObolError(f"cell {full}: netlist file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()

    # split only the dot lines, because the kit's file holds every cell
    dots = {index: line.split() for index, line in enumerate(lines) if line.startswith(".")}
    starts = [index for index, words in dots.items() if words[0].lower() == ".subckt" and words[1:2] == [full]]
    if len(starts) != 1:
        raise ObolError(f"cell {full}: {len(starts)} subcircuits of that name in {path}, expected one")
    ends = [index for index, words in dots.items() if index > starts[0] and words[0].lower() == ".ends"]
    if not ends:
        raise ObolError(f"cell {full}: subcircuit has no .ends in {path}")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"


def spice_number(text: str) -> float:
    """Value of a SPICE number with its scale suffix, e.g. 650000u is 0.65."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower()
    if suffix not in SCALES:
        raise ValueError(f"unknown scale suffix in {text}")
    return float(match.group(1)) * SCALES[suffix]


def _logical_lines(path: Path) -> list[str]:
    lines: list[str] = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")

            # join continuation lines
            if line.startswith("+"):
                if lines:
                    lines[-1] += " " + line[1:]
                continue
            lines.append(line)
    return lines


def _subcircuit(full: str, path: Path) -> tuple[list[str], list[str]]:
    header: list[str] | None = None
    body: list[str] = []
    for line in _logical_lines(path):
        words = line.split()
        if not words or line.startswith("*"):
            continue

        # find the cell's header
        if header is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == full:
                header = words
            continue

        # collect the body
        if words[0].lower() == ".ends":
            return header, body
        if words[0].startswith("."):
            raise ObolError(f"cell {full}: unexpected line in the subcircuit: {line.strip()}")
        body.append(line.strip())

    if header is None:
        raise ObolError(f"cell {full}: no subcircuit of that name in {path}")
    raise ObolError(f"cell {full}: subcircuit has no .ends in {path}")


def _ports(full: str, header: list[str]) -> tuple[str, ...]:
    ports = header[2:]
    if not ports:
        raise ObolError(f"cell {full}: subcircuit header has no ports")
    for port in ports:
        if "=" in port or ports.count(port) > 1:
            raise ObolError(f"cell {full}: garbled subcircuit header: {' '.join(header)}")
    for supply in SUPPLIES:
        if supply not in ports:
            raise ObolError(f"cell {full}: supply port {supply} is missing")
    return tuple(ports)


def _device(full: str, line: str) -> Device:
    words = line.split()
    name = words[0]

    # accept only kit devices
    if name[0] not in "Xx":
        raise ObolError(f"cell {full}: device {name} is of an unknown type ({name[0]}): {line}")
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or any("=" in word for word in words[:6]):
        raise ObolError(f"cell {full}: device {name} is garbled: {line}")
    _, drain, gate, source, bulk, model = positional
    if model not in MODELS:
        known = " or ".join(MODELS)
        raise ObolError(f"cell {full}: device {name} uses model {model}; only {known} are read")

    # Any parameter other than W and L is refused, because m or nf would
    # change the size without a trace.
    sizes: dict[str, float] = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if key not in ("w", "l") or key in sizes:
            raise ObolError(f"cell {full}: device {name} has an unexpected parameter {word}")
        try:
            sizes[key] = spice_number(value)
        except ValueError as error:
            raise ObolError(f"cell {full}: device {name} has a garbled size {word}: {error}") from error
        if sizes[key] <= 0:
            raise ObolError(f"cell {full}: device {name} has a size that is not positive: {word}")
    for key in ("w", "l"):
        if key not in sizes:
            raise ObolError(f"cell {full}: device {name} gives no {key}: {line}")

    return Device(name=name, kind=MODELS[model], model=model, drain=drain, gate=gate,
                  source=source, bulk=bulk, w=sizes["w"], l=sizes["l"])


def _directions(ports: tuple[str, ...], devices: tuple[Device, ...]) -> tuple[tuple[str, ...], tuple[str, ...]]:
    gates = {device.gate for device in devices}
    channels = {device.drain for device in devices} | {device.source for device in devices}
    signals = [port for port in ports if port not in SUPPLIES]
    inputs = tuple(port for port in signals if port in gates and port not in channels)
    outputs = tuple(port for port in signals if port in channels)
    return inputs, outputs
