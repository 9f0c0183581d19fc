"""Open-items list tests"""

from pathlib import Path

import pytest

from obol_noise import pending
from obol_noise.errors import ObolError


def test_committed_list_reads_and_holds_no_accuracy_check():
    # read the project's own list
    path = Path(__file__).parents[1] / "signoff" / "pending"
    assert pending.check(path, log=lambda line: None) == 0


@pytest.mark.parametrize("key, check", [
    ("sc_hd:arcs:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/A", "signoff delays, slews and kit median"),
    ("sc_hd:reference", "signoff delays, slews and kit median"),
    ("sc_hd:reference:tt_025C_1v80/plain", "signoff delays, slews and kit median"),
    ("nrc:spec:psi", "signoff NRC and psi rows"),
    ("path:chain", "timed paths"),
    ("path:second", "timed paths"),
    ("noise:nrc:nand4_1/D", "NRC, psi and playback against ngspice"),
    ("noise:psi", "NRC, psi and playback against ngspice"),
    ("noise:playback:xor2_1/A", "NRC, psi and playback against ngspice"),
])
def test_accuracy_rows_are_found(key, check):
    print(f"reading an open row {key}")
    found = pending.rows(f"build:cell:x   not built yet\n{key}   missed by two percent\n")
    assert pending.accuracy_rows(found) == [(key, "missed by two percent")]
    assert pending.accuracy_check(key) == check


@pytest.mark.parametrize("key", ["path:chain", "noise:psi"])
def test_own_accuracy_row_fails_the_check(tmp_path, key):
    print(f"checking a list that holds {key}")
    path = tmp_path / "pending"
    path.write_text(f"build:noise:psi  not built yet\n{key}  missed by 11 percent\n")
    assert pending.check(path, log=lambda line: None) == 1


@pytest.mark.parametrize("key", [
    "sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/present",
    "build:noise:psi",
    "build:noise:playback",
    "review:R1",
    "fault:eta-wrong-rail",
])
def test_part_rows_are_not_accuracy_rows(key):
    assert pending.accuracy_rows(pending.rows(f"{key}  left out for now\n")) == []


def test_accuracy_row_fails_the_check(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# list\nsc_hd:arcs:x  delay missed by 6%\n")
    assert pending.check(path, log=lambda line: None) == 1


@pytest.mark.parametrize("text", ["nokey reason of words\n", "build:b   two words\n", "build:b\n",
                                  "timedpath:chain  missed by two percent\n", "check:path  missed by two percent\n"])
def test_garbled_rows_fail(text):
    print(f"reading a garbled row {text.strip()!r}")
    with pytest.raises(ObolError):
        pending.rows(text)


def test_missing_list_fails(tmp_path):
    with pytest.raises(ObolError, match="missing"):
        pending.check(tmp_path / "pending")
