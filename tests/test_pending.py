"""Open-items list tests"""

import re
from pathlib import Path

import pytest

from obol_noise import pending
from obol_noise.errors import ObolError

REPOSITORY = Path(__file__).parents[1]

ACCURACY_KEYS = [
    "sc_hd:arcs:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/A",
    "sc_hd:reference",
    "sc_hd:reference:tt_025C_1v80/plain",
    "sc_hd:logic:sky130_fd_sc_hd__xor2_1",
    "sc_hd:rebuilt",
    "nrc:spec:psi",
    "path:chain",
    "path:second",
    "noise:nrc:nand4_1/D",
    "noise:psi",
    "noise:playback:xor2_1/A",
    "noise:solver:nand4_1.D",
    "noise:capacitance:sky130_fd_pr__nfet_01v8/27C/dQg/dVg",
    "noise:charge:sky130_fd_pr__nfet_01v8/-40C/qs",
    "noise:current",
]


def test_committed_list_reads_and_holds_no_accuracy_check():
    # read the project's own list
    print("checking signoff/pending")
    assert pending.check(REPOSITORY / "signoff" / "pending", log=lambda line: None) == 0


@pytest.mark.parametrize("key", ACCURACY_KEYS)
def test_accuracy_rows_are_found(key):
    print(f"reading an open row {key}")
    found = pending.rows(f"build:cell:x   not built yet\n{key}   missed by two percent\n")
    assert pending.accuracy_rows(found) == [(key, "missed by two percent")]
    assert pending.accuracy_check(key) == pending.part(key).what


@pytest.mark.parametrize("key", ACCURACY_KEYS)
def test_accuracy_row_fails_the_check(tmp_path, key):
    print(f"checking a list that holds {key}")
    path = tmp_path / "pending"
    path.write_text(f"# list\nbuild:noise:psi  not built yet\n{key}  missed by 11 percent\n")
    assert pending.check(path, log=lambda line: None) == 1


@pytest.mark.parametrize("key", [
    "sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/present",
    "sc_hd:faults:eta_wrong_rail",
    "nrc:faults",
    "build:noise:psi",
    "build:noise:playback",
    "review:R1",
    "fault:eta-wrong-rail",
])
def test_part_rows_are_not_accuracy_rows(tmp_path, key):
    print(f"checking a list that holds {key}")
    assert pending.accuracy_rows(pending.rows(f"{key}  left out for now\n")) == []
    path = tmp_path / "pending"
    path.write_text(f"{key}  left out for now\n")
    assert pending.check(path, log=lambda line: None) == 0


@pytest.mark.parametrize("key", ["noise:anything:x", "noise:capacitances", "noise:Charge", "sc_hd:arc",
                                 "sc_hd:present", "nrc:arcs", "nrc:reference"])
def test_unknown_second_part_fails(tmp_path, key):
    print(f"reading a row of an unknown second part {key}")
    with pytest.raises(ObolError, match="second part"):
        pending.rows(f"{key}  missed by two percent\n")
    path = tmp_path / "pending"
    path.write_text(f"build:noise:psi  not built yet\n{key}  missed by two percent\n")
    with pytest.raises(ObolError, match=f"{path}:2"):
        pending.check(path, log=lambda line: None)


@pytest.mark.parametrize("text", ["nokey reason of words\n", "build:b   two words\n", "build:b\n",
                                  "timedpath:chain  missed by two percent\n", "check:path  missed by two percent\n",
                                  "noise:charge:a:b  missed by two percent\n", "noise::x  missed by two percent\n"])
def test_garbled_rows_fail(text):
    print(f"reading a garbled row {text.strip()!r}")
    with pytest.raises(ObolError):
        pending.rows(text)


def test_missing_list_fails(tmp_path):
    print("checking a missing list")
    with pytest.raises(ObolError, match="missing"):
        pending.check(tmp_path / "pending")


def readme_keys() -> dict[tuple[str, str], bool]:
    """(first part, second part or ANY) and whether it may stand, from the README's key table."""
    text = (REPOSITORY / "README.md").read_text()
    section = text.split("## Open items", 1)[1].split("\n## ", 1)[0]
    found = {}
    for line in section.splitlines():
        match = re.match(r"^\| `([^`]+)` \| [^|]+ \| (yes|no) \|$", line)
        if match:
            fields = match.group(1).split(":")
            second = fields[1] if len(fields) > 1 and fields[1] else pending.ANY
            found[(fields[0], second)] = match.group(2) == "yes"
    return found


def test_readme_lists_every_key():
    print("reading the README's key table")
    listed = readme_keys()
    known = {(name, second): not entry.accuracy for name, seconds in pending.KEYS.items()
             for second, entry in seconds.items()}
    assert listed == known
