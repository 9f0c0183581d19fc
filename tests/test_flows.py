"""Yosys mapping and OpenSTA reading checks"""

from pathlib import Path

import pytest

from obol_noise import flows
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"


# Yosys mapping

def test_project_liberty_maps(tmp_path, project_liberty):
    liberty = project_liberty
    print(f"mapping equal4 with {liberty}")
    result = flows.check_yosys(liberty, tmp_path)
    print(result.cells)
    assert result.passed, "\n".join(result.problems)
    assert set(result.cells) <= flows.library_cells(liberty)


def test_case_library_maps(tmp_path):
    print("mapping equal4 with the three-cell case library")
    result = flows.check_yosys(CASES / "mappable.lib", tmp_path)
    print(result.cells)
    assert result.passed, "\n".join(result.problems)
    assert set(result.cells) == {"case_inv", "case_nand2", "case_nor2"}


def test_library_without_nand2_and_inv_fails(tmp_path):
    print("mapping equal4 with a library that has no inverter and no two-input gate")
    result = flows.check_yosys(CASES / "no_nand2.lib", tmp_path)
    print(result.problems)
    assert not result.passed
    assert any("ABC" in problem and "no_nand2.lib" in problem for problem in result.problems)


def test_rewritten_library_is_not_served_stale(tmp_path):
    print("mapping twice within a second from one path, the second time without the two-input cells")
    liberty = tmp_path / "library.lib"
    liberty.write_text((CASES / "mappable.lib").read_text())
    assert flows.check_yosys(liberty, tmp_path / "first").passed
    liberty.write_text((CASES / "no_nand2.lib").read_text())
    result = flows.check_yosys(liberty, tmp_path / "second")
    print(result.problems)

    # a stale form of the first library would map, and leave its cells in the count
    assert any("ABC" in problem for problem in result.problems)


def test_missing_liberty_fails(tmp_path):
    print("mapping with a missing Liberty file")
    with pytest.raises(ObolError, match="missing Liberty file"):
        flows.check_yosys(tmp_path / "absent.lib", tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    print("mapping with an empty PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ObolError, match="yosys is not on PATH"):
        flows.check_yosys(CASES / "mappable.lib", tmp_path)


CELLS = {"case_inv", "case_nand2"}


def stat(counts: dict) -> dict:
    return {"modules": {"\\equal4": {"num_cells_by_type": counts}}}


def test_stat_of_library_cells_passes():
    print("judging a count of library cells")
    assert flows.judge_stat(stat({"case_inv": 2, "case_nand2": 5}), "equal4", CELLS, Path("x.lib")) == []


@pytest.mark.parametrize("counts, message", [
    ({"case_inv": 2, "$_AND_": 1}, "internal cell"),
    ({"case_inv": 2, "sky130_fd_sc_hd__xor2_1": 1}, "does not hold"),
    ({}, "no cell"),
])
def test_stat_of_other_cells_fails(counts, message):
    print(f"judging a count that should fail with: {message}")
    problems = flows.judge_stat(stat(counts), "equal4", CELLS, Path("x.lib"))
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("garbled", [{}, {"modules": {}}, {"modules": {"\\equal4": {"num_cells": 3}}}, []])
def test_garbled_stat_fails(garbled):
    print(f"judging garbled stat output {garbled}")
    with pytest.raises(ObolError, match="stat output"):
        flows.judge_stat(garbled, "equal4", CELLS, Path("x.lib"))


# OpenSTA reads

def test_project_liberty_reads_clean(tmp_path, project_liberty):
    liberty = project_liberty
    print(f"reading {liberty} in OpenSTA")
    result = flows.check_sta_reads([liberty], tmp_path)
    assert result.passed, "\n".join(result.problems)


def test_case_library_reads_clean(tmp_path):
    print("reading the three-cell case library in OpenSTA")
    assert flows.check_sta_reads([CASES / "mappable.lib"], tmp_path).passed


def test_warning_fails_and_names_file(tmp_path):
    print("reading a library with an unknown related pin next to a clean one")
    result = flows.check_sta_reads([CASES / "mappable.lib", CASES / "unknown_related_pin.lib"], tmp_path)
    print(result.problems)
    assert not result.passed
    assert all("unknown_related_pin.lib: " in problem for problem in result.problems)
    assert any("Warning" in problem for problem in result.problems)


def test_syntax_error_fails(tmp_path):
    print("reading a truncated library")
    liberty = tmp_path / "truncated.lib"
    liberty.write_text((CASES / "mappable.lib").read_text()[:2000])
    result = flows.check_sta_reads([liberty], tmp_path)
    print(result.problems)
    assert not result.passed
    assert any("Error" in problem for problem in result.problems)


def flagged_count(text: str) -> int:
    return len(flows.flagged(text))


def test_flagged_lines():
    print("scanning made-up logs")
    log = "obol read warning.lib\nWarning 1294: a.lib line 41, port Z not found.\nobol done\n"
    assert flagged_count(log) == 1
    assert flagged_count("Error: cannot read file a.lib.\n") == 1
    assert flagged_count("ERROR: ABC failed\n") == 1
    assert flagged_count("obol read error.lib\nobol done\n") == 0
    assert flagged_count("library read\nobol done\n") == 0


def test_read_jobs_need_their_files(tmp_path):
    print("pairing SDF files with their netlists and libraries")
    liberty = tmp_path / "lib_a.lib"
    liberty.write_text((CASES / "mappable.lib").read_text())
    sdf = tmp_path / "lib_a.sdf"
    sdf.write_text("(DELAYFILE)\n")
    with pytest.raises(ObolError, match="netlist beside"):
        flows.read_jobs([liberty, sdf])
    (tmp_path / "lib_a.v").write_text("// chain\nmodule chain (in, out);\nendmodule\n")
    with pytest.raises(ObolError, match="needs the Liberty file lib_a.lib"):
        flows.read_jobs([sdf])
    jobs = flows.read_jobs([liberty, sdf])
    assert jobs[1][1]["OBOL_TOP"] == "chain"
    with pytest.raises(ObolError, match="missing file to read"):
        flows.read_jobs([tmp_path / "absent.lib"])
    with pytest.raises(ObolError, match="expected .lib or .sdf"):
        flows.read_jobs([tmp_path / "lib_a.v"])
    with pytest.raises(ObolError, match="no file"):
        flows.read_jobs([])


def test_missing_sta_fails(tmp_path, monkeypatch):
    print("reading with an empty PATH")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ObolError, match="sta is not on PATH"):
        flows.check_sta_reads([CASES / "mappable.lib"], tmp_path)
