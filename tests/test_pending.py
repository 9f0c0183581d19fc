"""Open-items list tests"""

from pathlib import Path

import pytest

from obol_noise import pending
from obol_noise.errors import ObolError


def test_committed_list_reads_and_holds_no_accuracy_check():
    # read the project's own list
    path = Path(__file__).parents[1] / "signoff" / "pending"
    assert pending.check(path, log=lambda line: None) == 0


@pytest.mark.parametrize("key", [
    "sc_hd:arcs:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/A",
    "sc_hd:reference",
    "sc_hd:reference:tt_025C_1v80/plain",
    "nrc:spec:psi",
    "check:path",
])
def test_accuracy_rows_are_found(key):
    found = pending.rows(f"build:cell:x   not built yet\n{key}   missed by two percent\n")
    assert pending.accuracy_rows(found) == [(key, "missed by two percent")]


@pytest.mark.parametrize("key", [
    "sc_hd:liberty:sky130_fd_sc_hd__nand4_1/tt_025C_1v80/present",
    "build:noise:psi",
    "review:R1",
])
def test_part_rows_are_not_accuracy_rows(key):
    assert pending.accuracy_rows(pending.rows(f"{key}  left out for now\n")) == []


def test_accuracy_row_fails_the_check(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# list\nsc_hd:arcs:x  delay missed by 6%\n")
    assert pending.check(path, log=lambda line: None) == 1


@pytest.mark.parametrize("text", ["nokey reason of words\n", "a:b   two words\n", "a:b\n"])
def test_garbled_rows_fail(text):
    with pytest.raises(ObolError):
        pending.rows(text)


def test_missing_list_fails(tmp_path):
    with pytest.raises(ObolError, match="missing"):
        pending.check(tmp_path / "pending")
