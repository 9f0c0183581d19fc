"""Yosys mapping and OpenSTA reading checks"""

from pathlib import Path

import pytest

from obol_noise.timing import flows
from obol_noise.errors import ObolError

CASES = Path(__file__).parent / "cases"


# Yosys mapping

def test_project_liberty_maps_and_proves(tmp_path, project_liberty):
    liberty = project_liberty
    print(f"mapping equal4 with {liberty} and proving it equal")
    result = flows.check_yosys(liberty, tmp_path)
    print(result.cells)
    assert result.passed, "\n".join(result.problems)
    assert result.proved
    assert set(result.cells) <= flows.library_cells(liberty)


def test_project_liberty_maps_and_proves_parity_mux(tmp_path, project_liberty):
    liberty = project_liberty
    print(f"mapping parity_mux with {liberty} and proving it equal")
    result = flows.check_yosys(liberty, tmp_path, flows.DESIGNS["parity_mux"], "parity_mux")
    print(result.cells)
    assert result.passed, "\n".join(result.problems)
    assert result.proved
    assert set(result.cells) <= flows.library_cells(liberty)


def test_case_library_maps_and_proves(tmp_path):
    print("mapping equal4 with the three-cell case library and proving it equal")
    result = flows.check_yosys(CASES / "mappable.lib", tmp_path)
    print(result.cells)
    assert result.passed, "\n".join(result.problems)
    assert result.proved
    assert set(result.cells) == {"case_inv", "case_nand2", "case_nor2"}
    assert (tmp_path / "equal4_mapped.v").is_file()


def test_parity_mux_maps_and_proves(tmp_path):
    print("mapping parity_mux with the three-cell case library and proving it equal")
    result = flows.check_yosys(CASES / "mappable.lib", tmp_path, flows.DESIGNS["parity_mux"], "parity_mux")
    print(result.cells)
    assert result.passed, "\n".join(result.problems)
    assert result.proved
    assert set(result.cells) <= {"case_inv", "case_nand2", "case_nor2"}
    assert (tmp_path / "parity_mux_mapped.v").is_file()


def test_library_without_nand2_and_inv_fails(tmp_path):
    print("mapping equal4 with a library that has no inverter and no two-input gate")
    result = flows.check_yosys(CASES / "no_nand2.lib", tmp_path)
    print(result.problems)
    assert not result.passed
    assert not result.proved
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


# Yosys proofs

def test_mapped_case_proves_equal(tmp_path):
    print("proving the committed mapped netlist of equal4 equal to the design")
    result = flows.prove_netlist(CASES / "mappable.lib", CASES / "equal4_mapped.v", work=tmp_path)
    assert result.passed, "\n".join(result.problems)


def test_swapped_case_fails_the_proof(tmp_path):
    print("proving the mapped netlist with one cell type swapped")
    result = flows.prove_netlist(CASES / "mappable.lib", CASES / "equal4_swapped.v", work=tmp_path)
    print(result.problems)
    assert not result.passed
    assert any("proof of equal4_swapped.v" in problem and "proof did fail" in problem
               for problem in result.problems)


def netlist_body(path: Path) -> list[str]:
    return [line for line in path.read_text().splitlines() if not line.startswith("//")]


@pytest.mark.parametrize("design", ["equal4", "parity_mux"])
def test_swapped_case_differs_in_one_cell_type(design):
    print(f"comparing the mapped and swapped netlists of {design} line by line")
    mapped = netlist_body(CASES / f"{design}_mapped.v")
    swapped = netlist_body(CASES / f"{design}_swapped.v")
    assert len(mapped) == len(swapped)
    changed = [(before, after) for before, after in zip(mapped, swapped) if before != after]
    assert len(changed) == 1, changed
    before, after = (line.split() for line in changed[0])
    assert before[1:] == after[1:]
    assert {before[0], after[0]} == {"case_nand2", "case_nor2"}


def test_parity_mux_mapped_case_proves_equal(tmp_path):
    print("proving the committed mapped netlist of parity_mux equal to the design")
    result = flows.prove_netlist(CASES / "mappable.lib", CASES / "parity_mux_mapped.v",
                                 flows.DESIGNS["parity_mux"], "parity_mux", tmp_path)
    assert result.passed, "\n".join(result.problems)


def test_parity_mux_swapped_case_fails_the_proof(tmp_path):
    print("proving the mapped netlist of parity_mux with one cell type swapped")
    result = flows.prove_netlist(CASES / "mappable.lib", CASES / "parity_mux_swapped.v",
                                 flows.DESIGNS["parity_mux"], "parity_mux", tmp_path)
    print(result.problems)
    assert not result.passed
    assert any("proof of parity_mux_swapped.v" in problem and "proof did fail" in problem
               for problem in result.problems)


def test_proof_with_foreign_cell_fails(tmp_path):
    print("proving a netlist that uses a cell the library does not hold")
    netlist = tmp_path / "foreign.v"
    netlist.write_text((CASES / "equal4_mapped.v").read_text().replace("case_nor2 _44_", "case_xor2 _44_"))
    result = flows.prove_netlist(CASES / "mappable.lib", netlist, work=tmp_path)
    print(result.problems)
    assert not result.passed
    assert any("proof of foreign.v" in problem and "case_xor2" in problem for problem in result.problems)


def test_proof_of_missing_netlist_fails(tmp_path):
    print("proving a missing netlist")
    with pytest.raises(ObolError, match="missing mapped netlist"):
        flows.prove_netlist(CASES / "mappable.lib", tmp_path / "absent.v", work=tmp_path)


def test_proof_log_needs_the_pass_line():
    print("judging made-up proof logs")
    netlist, design, log = Path("n.v"), Path("d.v"), Path("proof.log")
    assert flows.judge_proof("obol mapped\nobol proof passed\n", 0, netlist, design, log) == []
    assert flows.judge_proof("obol mapped\n", 0, netlist, design, log)
    assert flows.judge_proof("obol proof passed\n", 1, netlist, design, log)
    problems = flows.judge_proof("ERROR: Called with -verify and proof did fail!\n", 1, netlist, design, log)
    assert problems and "proof did fail" in problems[0]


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


# Yosys command

def registered(top: str, folder: Path) -> Path:
    """A design of the given top whose output is a flip-flop, which the case library cannot map."""
    folder.mkdir(parents=True, exist_ok=True)
    design = folder / f"{top}.v"
    design.write_text(f"module {top} (\n  input clock,\n  input [7:0] data,\n  output reg parity\n);\n\n"
                      "  always @(posedge clock)\n    parity <= ^data;\n\nendmodule\n")
    return design


def test_command_maps_and_proves_both_designs(tmp_path, capsys):
    print("running obol-noise yosys with the case library")
    code = flows.main_yosys(["--liberty", str(CASES / "mappable.lib"), "--build", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    for top, design in flows.DESIGNS.items():
        assert f"{top} cells from stat:" in output
        assert f"mapped {top} equal to {design.name}: proved" in output
        assert f"yosys mapping and proof of {top}: PASS" in output
        assert (tmp_path / "flows" / "yosys" / top / f"{top}_mapped.v").is_file()
    assert "case_nand2" in output
    assert output.rstrip().endswith("yosys mapping and proof: PASS")


def test_command_maps_one_design(tmp_path, capsys):
    print("running obol-noise yosys on parity_mux alone")
    code = flows.main_yosys(["--liberty", str(CASES / "mappable.lib"), "--build", str(tmp_path),
                             "--design", "parity_mux"])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "yosys mapping and proof of parity_mux: PASS" in output
    assert "equal4" not in output
    assert not (tmp_path / "flows" / "yosys" / "equal4").exists()


@pytest.mark.parametrize("failing", ["equal4", "parity_mux"])
def test_command_fails_when_one_design_fails(tmp_path, capsys, monkeypatch, failing):
    print(f"running obol-noise yosys with {failing} replaced by a registered design")
    designs = dict(flows.DESIGNS)
    designs[failing] = registered(failing, tmp_path / "designs")
    monkeypatch.setattr(flows, "DESIGNS", designs)
    code = flows.main_yosys(["--liberty", str(CASES / "mappable.lib"), "--build", str(tmp_path / "build")])
    output = capsys.readouterr().out
    print(output)
    assert code == 1
    passing = next(top for top in designs if top != failing)
    assert f"yosys mapping and proof of {passing}: PASS" in output
    assert f"yosys mapping and proof of {failing}: FAIL" in output
    assert f"FAIL {failing}: 1 internal cell(s) $_DFF_P_ left unmapped" in output
    assert f"mapped {failing} equal to {failing}.v: not proved" in output
    assert output.rstrip().endswith("yosys mapping and proof: FAIL")


def test_command_stops_on_missing_design(tmp_path, capsys, monkeypatch):
    print("running obol-noise yosys with parity_mux's design missing")
    designs = dict(flows.DESIGNS)
    designs["parity_mux"] = tmp_path / "absent.v"
    monkeypatch.setattr(flows, "DESIGNS", designs)
    code = flows.main_yosys(["--liberty", str(CASES / "mappable.lib"), "--build", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert code == 2
    assert "yosys mapping and proof of equal4: PASS" in captured.out
    assert "yosys mapping and proof of parity_mux: ERROR" in captured.out
    assert "error: parity_mux: missing design" in captured.err


def test_command_with_missing_liberty_fails(tmp_path, capsys):
    print("running obol-noise yosys with a missing Liberty file")
    code = flows.main_yosys(["--liberty", str(tmp_path / "absent.lib"), "--build", str(tmp_path)])
    captured = capsys.readouterr()
    print(captured.err)
    assert code == 2
    assert captured.err.count("missing Liberty file") == 1
    assert "cells from stat" not in captured.out


# OpenSTA reads

def beside_netlist(sdf: Path, folder: Path) -> Path:
    """A copy of an SDF case with the case netlist beside it under the same stem."""
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / sdf.name
    copy.write_text(sdf.read_text())
    (folder / f"{sdf.stem}.v").write_text((CASES / "sdf_chain.v").read_text())
    return copy


def test_clean_sdf_reads_clean(tmp_path):
    print("reading the clean SDF onto the case chain in OpenSTA")
    sdf = beside_netlist(CASES / "sdf_clean.sdf", tmp_path / "files")
    result = flows.check_sta_reads(CASES / "mappable.lib", [sdf], tmp_path)
    assert result.passed, "\n".join(result.problems)


@pytest.mark.parametrize("name, message", [
    ("sdf_unknown_instance.sdf", "instance u9 not found"),
    ("sdf_unknown_iopath.sdf", "IOPATH Y -> A not found"),
])
def test_warning_fails_and_names_file(tmp_path, name, message):
    print(f"reading {name} next to the clean SDF")
    clean = beside_netlist(CASES / "sdf_clean.sdf", tmp_path / "files")
    sdf = beside_netlist(CASES / name, tmp_path / "files")
    result = flows.check_sta_reads(CASES / "mappable.lib", [clean, sdf], tmp_path)
    print(result.problems)
    assert not result.passed
    assert all(problem.startswith(f"{sdf}: ") for problem in result.problems)
    assert any("Warning" in problem and message in problem for problem in result.problems)


def test_syntax_error_fails(tmp_path):
    print("reading a truncated SDF")
    sdf = beside_netlist(CASES / "sdf_truncated.sdf", tmp_path / "files")
    result = flows.check_sta_reads(CASES / "mappable.lib", [sdf], tmp_path)
    print(result.problems)
    assert not result.passed
    assert any("Error" in problem and "syntax error" in problem for problem in result.problems)
    assert any("stopped before the end" in problem for problem in result.problems)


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
    print("pairing SDF and SPEF files with their netlists")
    liberty = CASES / "mappable.lib"
    sdf = tmp_path / "chain.sdf"
    sdf.write_text("(DELAYFILE)\n")
    with pytest.raises(ObolError, match="netlist beside chain.sdf"):
        flows.read_jobs(liberty, [sdf])
    (tmp_path / "chain.v").write_text("// chain\nmodule chain (in, out);\nendmodule\n")
    jobs = flows.read_jobs(liberty, [sdf])
    assert jobs[0][1]["OBOL_TOP"] == "chain"
    assert jobs[0][1]["OBOL_NETLIST"] == str((tmp_path / "chain.v").resolve())
    assert jobs[0][1]["OBOL_LIBERTY"] == str(liberty.resolve())
    (tmp_path / "twice.v").write_text("module one ();\nendmodule\nmodule two ();\nendmodule\n")
    (tmp_path / "twice.sdf").write_text("(DELAYFILE)\n")
    with pytest.raises(ObolError, match="holds 2 modules, not one"):
        flows.read_jobs(liberty, [tmp_path / "twice.sdf"])
    with pytest.raises(ObolError, match="missing file to read"):
        flows.read_jobs(liberty, [tmp_path / "absent.sdf"])
    with pytest.raises(ObolError, match="missing Liberty file"):
        flows.read_jobs(tmp_path / "absent.lib", [sdf])
    with pytest.raises(ObolError, match="expected .sdf or .spef"):
        flows.read_jobs(liberty, [tmp_path / "chain.v"])
    with pytest.raises(ObolError, match="no SDF or SPEF file"):
        flows.read_jobs(liberty, [])


def test_spef_job_reads_with_its_netlist(tmp_path):
    print("pairing a SPEF file with its netlist")
    spef = tmp_path / "chain.spef"
    spef.write_text("*SPEF \"IEEE 1481-1998\"\n")
    (tmp_path / "chain.v").write_text("module chain (in, out);\nendmodule\n")
    [(file, settings)] = flows.read_jobs(CASES / "mappable.lib", [spef])
    assert file == spef
    assert settings["OBOL_READ"] == str(spef.resolve())
    assert settings["OBOL_NETLIST"] == str((tmp_path / "chain.v").resolve())
    assert settings["OBOL_TOP"] == "chain"


def test_liberty_among_files_is_refused(tmp_path):
    print("giving a Liberty file among the files to read")
    with pytest.raises(ObolError, match="read by the sign-off tool's own liberty check"):
        flows.read_jobs(CASES / "mappable.lib", [CASES / "mappable.lib"])
    with pytest.raises(ObolError, match="read by the sign-off tool's own liberty check"):
        flows.check_sta_reads(CASES / "mappable.lib", [CASES / "sdf_clean.sdf", CASES / "no_nand2.lib"], tmp_path)


def test_missing_sta_fails(tmp_path, monkeypatch):
    print("reading with an empty PATH")
    sdf = beside_netlist(CASES / "sdf_clean.sdf", tmp_path / "files")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ObolError, match="sta is not on PATH"):
        flows.check_sta_reads(CASES / "mappable.lib", [sdf], tmp_path)
