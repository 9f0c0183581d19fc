"""Kit files and corners"""

import os
from dataclasses import dataclass
from pathlib import Path

from .errors import ObolError

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# corners built so far; the rest stand in signoff/pending
CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0),
}

# cells characterised so far, in the order they are written
CELLS = ["inv_1", "nand2_1", "nand4_1", "nor3_2", "a2111oi_1", "mux2i_1", "o21ai_4", "xor2_1"]

# cells that CI rebuilds on the committed grids
# Yosys needs inv_1 and nand2_1 to map; nand4_1 is a stack and xor2_1 has two stages.
SAMPLE = ["inv_1", "nand2_1", "nand4_1", "xor2_1"]

# the six cells of the specification and the two helpers
ALL_CELLS = ["a2111oi_1", "mux2i_1", "nor3_2", "o21ai_4", "xor2_1", "nand4_1", "inv_1", "nand2_1"]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ObolError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / "sky130A").is_dir():
        raise ObolError(f"PDK_ROOT={root} holds no sky130A kit")
    return path


def _existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise ObolError(f"missing kit file for {what}: {path}")
    return path


def cell_netlist() -> Path:
    return _existing(pdk_root() / "sky130A/libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice", "the cell netlists")


def cell_lef() -> Path:
    return _existing(pdk_root() / "sky130A/libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef", "the cell LEF")


def kit_liberty(corner: str) -> Path:
    return _existing(pdk_root() / "sky130A/libs.ref" / LIBRARY / "lib" / f"{PREFIX}{corner}.lib", f"corner {corner}")


def model_library() -> Path:
    return _existing(pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice", "the device models")


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise ObolError(f"unknown corner {name}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def full_name(cell: str) -> str:
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell: str) -> str:
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell
