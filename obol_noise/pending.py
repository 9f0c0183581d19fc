"""Open-items list reader"""

import re
from pathlib import Path

from .errors import ObolError

# accuracy checks, which never stand on the list
ACCURACY_KEYS = {
    "signoff delays, slews and kit median": re.compile(r"^[^:\s]+:(arcs|reference)(:|$)"),
    "signoff NRC and psi rows": re.compile(r"^nrc:spec(:|$)"),
    "timed paths": re.compile(r"^path(:|$)"),
    "NRC, psi and playback against ngspice": re.compile(r"^noise:(nrc|psi|playback)(:|$)"),
}

# first parts of a key
SIGNOFF_NAMES = ("sc_hd", "nrc")
PROJECT_NAMES = ("build", "fault", "review", "path", "noise")

KEY = re.compile(r"^[A-Za-z0-9_.*\-]+(:[^\s:]+){1,2}$")


def rows(text: str, source: str = "signoff/pending") -> list[tuple[str, str]]:
    """(key, reason) of every row; comments and blank lines are passed over."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        key, reason = parts[0], (parts[1].strip() if len(parts) > 1 else "")
        if not KEY.match(key):
            raise ObolError(f"{source}:{number}: key {key!r} is not NAME:CHECK or NAME:CHECK:ITEM")
        name = key.split(":", 1)[0]
        if name not in SIGNOFF_NAMES + PROJECT_NAMES:
            raise ObolError(f"{source}:{number}: key {key!r} starts with {name!r}, which is neither a signoff "
                            f"configuration ({', '.join(SIGNOFF_NAMES)}) nor a project part ({', '.join(PROJECT_NAMES)})")
        if len(reason.split()) < 3:
            raise ObolError(f"{source}:{number}: {key} needs a reason of three words or more")
        found.append((key, reason))
    return found


def accuracy_check(key: str) -> str | None:
    """The accuracy check that a key names, if any."""
    return next((name for name, pattern in ACCURACY_KEYS.items() if pattern.match(key)), None)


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
