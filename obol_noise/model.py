"""Shared records: devices, cells, timing groups"""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Device:
    name: str
    kind: str        # "nfet" or "pfet"
    model: str       # kit model name, e.g. sky130_fd_pr__nfet_01v8
    drain: str
    gate: str
    source: str
    bulk: str
    w: float         # um
    l: float         # um


@dataclass(frozen=True)
class Cell:
    name: str                     # full kit name
    ports: tuple[str, ...]        # subcircuit port order
    inputs: tuple[str, ...]       # signal inputs in port order
    outputs: tuple[str, ...]      # signal outputs in port order
    devices: tuple[Device, ...]

    @property
    def short(self) -> str:
        return self.name.split("__", 1)[-1]


def when_string(side: tuple[tuple[str, int], ...]) -> str:
    """Liberty condition of a side state, e.g. B&C&D or !S&!A1."""
    return "&".join(pin if value else "!" + pin for pin, value in side)


@dataclass(frozen=True)
class TimingGroup:
    cell: str                          # short name, e.g. nand4_1
    pin: str                           # related input pin
    output: str
    sense: str                         # positive_unate or negative_unate
    side: tuple[tuple[str, int], ...]  # every other input, in port order
    rule: tuple[str, ...] = field(default=())   # input edges whose stack rule gives this state

    @property
    def when(self) -> str:
        return when_string(self.side)

    def side_dict(self) -> dict[str, int]:
        return dict(self.side)
