"""Open-items list reader"""

import re
from pathlib import Path

from .errors import ObolError

# keys of accuracy checks, which never stand on the list
ACCURACY_KEYS = [
    re.compile(r"^[^:\s]+:(arcs|reference)(:|$)"),   # signoff's delay, slew and kit-median checks
    re.compile(r"^nrc:spec(:|$)"),                   # NRC and psi rows of signoff/nrc.toml
    re.compile(r"^check:"),                          # the project's own accuracy checks
]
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
        if len(reason.split()) < 3:
            raise ObolError(f"{source}:{number}: {key} needs a reason of three words or more")
        found.append((key, reason))
    return found


def accuracy_rows(found: list[tuple[str, str]]) -> list[tuple[str, str]]:
    return [(key, reason) for key, reason in found if any(pattern.match(key) for pattern in ACCURACY_KEYS)]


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
        log(f"FAIL accuracy check on the open-items list: {key}")
    return 1 if bad else 0
