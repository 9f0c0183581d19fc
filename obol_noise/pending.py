"""Open-items list reader"""

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import ObolError


@dataclass(frozen=True)
class Part:
    """What a row under one key is, and whether it is an accuracy check, which never stands on the list."""
    what: str
    accuracy: bool


# second part that takes any item name
ANY = "*"

# known second parts of every first part
# sc_hd and nrc are signoff configurations, so their second parts are signoff's check names.
KEYS = {
    "sc_hd": {
        "liberty": Part("a cell or corner left out of a Liberty file, with its measured error", False),
        "faults": Part("a planted fault of signoff/sc_hd.toml that its test does not catch yet", False),
        "logic": Part("signoff's outputs of the Liberty function against ngspice", True),
        "arcs": Part("signoff's delays and slews against ngspice", True),
        "reference": Part("signoff's kit median", True),
        "rebuilt": Part("the rebuilt CI sample against the committed one", True),
    },
    "nrc": {
        "spec": Part("signoff's NRC and psi rows", True),
        "faults": Part("a planted fault of signoff/nrc.toml that its rows do not catch yet", False),
    },
    "build": {ANY: Part("a part not built yet", False)},
    "fault": {ANY: Part("a fault not planted yet", False)},
    "review": {ANY: Part("a design-review finding whose test is not built yet", False)},
    "path": {ANY: Part("the timed paths against ngspice", True)},
    "noise": {
        "nrc": Part("noise rejection curves against ngspice", True),
        "psi": Part("psi against ngspice's", True),
        "playback": Part("the device tables played back in ngspice against the transistor netlist", True),
        "solver": Part("the solver against ngspice on noise pulses", True),
        "capacitance": Part("the device tables' gate and bulk capacitances against ngspice's AC", True),
        "charge": Part("the device tables' intrinsic charges against ngspice's", True),
        "current": Part("the device tables' currents between grid lines against ngspice", True),
    },
}

SIGNOFF_NAMES = ("sc_hd", "nrc")
PROJECT_NAMES = ("build", "fault", "review", "path", "noise")

KEY = re.compile(r"^[A-Za-z0-9_.*\-]+(:[^\s:]+){1,2}$")


def part(key: str) -> Part:
    """The part that a key names; a key of an unknown first or second part is garbled."""
    if not KEY.match(key):
        raise ObolError(f"key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
    name, second = key.split(":")[:2]
    if name not in KEYS:
        raise ObolError(f"key {key!r} starts with {name!r}, which is neither a signoff configuration "
                        f"({', '.join(SIGNOFF_NAMES)}) nor a project part ({', '.join(PROJECT_NAMES)})")
    known = KEYS[name]
    if ANY in known:
        return known[ANY]
    if second not in known:
        raise ObolError(f"key {key!r} has the second part {second!r}, which {name}: does not know "
                        f"(known: {', '.join(known)})")
    return known[second]


def rows(text: str, source: str = "signoff/pending") -> list[tuple[str, str]]:
    """(key, reason) of every row; comments and blank lines are passed over."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        key, reason = fields[0], (fields[1].strip() if len(fields) > 1 else "")
        try:
            part(key)
        except ObolError as error:
            raise ObolError(f"{source}:{number}: {error}") from None
        if len(reason.split()) < 3:
            raise ObolError(f"{source}:{number}: {key} needs a reason of three words or more")
        found.append((key, reason))
    return found


def accuracy_check(key: str) -> str | None:
    """The accuracy check that a key names, if any."""
    found = part(key)
    return found.what if found.accuracy else None


def accuracy_rows(found: list[tuple[str, str]]) -> list[tuple[str, str]]:
    return [(key, reason) for key, reason in found if accuracy_check(key)]


def check(path: Path, log=print) -> int:
    """Print the list; return 1 when it is unreadable or holds an accuracy check."""
    if not path.is_file():
        raise ObolError(f"missing open-items list {path}")
    found = rows(path.read_text(), str(path))
    log(f"{path}: {len(found)} open rows")
    for key, reason in found:
        log(f"  {key:34s} {reason}")
    bad = accuracy_rows(found)
    for key, _ in bad:
        log(f"FAIL accuracy check on the open-items list: {key} ({accuracy_check(key)})")
    return 1 if bad else 0
