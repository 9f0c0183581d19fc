"""Liberty build tests"""

import subprocess
from pathlib import Path

import pytest

from obol_noise import runner
from obol_noise.timing import build, characterise, liberty
from obol_noise.errors import ObolError
from obol_noise.model import Cell, TimingGroup

CASES = Path(__file__).parent / "cases"
NAND2 = Cell("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), ())
GROUP_A = TimingGroup("nand2_1", "A", "Y", "negative_unate", (("B", 1),), ("rise", "fall"))
GROUP_B = TimingGroup("nand2_1", "B", "Y", "negative_unate", (("A", 1),), ("rise", "fall"))


def test_thresholds_from_kit_header():
    levels = build.thresholds(liberty.read_header("tt_025C_1v80"))
    print(levels)
    assert (levels.input_level, levels.output_level) == (0.5, 0.5)
    assert (levels.slew_lower, levels.slew_upper) == (0.2, 0.8)
    assert levels.slew_derate == 1.0 and levels.max_transition == 1.5


def test_thresholds_that_differ_by_edge_fail(tmp_path):
    text = liberty.read_header("tt_025C_1v80").source.read_text()
    changed = text.replace("slew_upper_threshold_pct_fall :  80.00000000;", "slew_upper_threshold_pct_fall : 70.0;", 1)
    assert changed != text
    path = tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    path.write_text(changed.split("\n    cell (", 1)[0] + "\n    cell (\"x\") {\n    }\n}\n")
    with pytest.raises(ObolError, match="slew_upper_threshold_pct"):
        build.thresholds(liberty.read_header("tt_025C_1v80", path))


def _group_timing(group, ratio):
    table = [[0.01, 0.02], [0.03, 0.05]]
    worst = characterise.MidpointError("cell_fall", "centre", 0.025, 0.00125, 0.03, 0.03 - ratio * characterise.BOUND_FLOOR)
    misses = [worst] if worst.ratio > 1.0 else []
    return characterise.GroupTiming(group, [0.01, 0.04], [0.0005, 0.002], table, table, table, table, worst, misses)


def _cell_timing(ratio_a, ratio_b):
    return characterise.CellTiming("nand2_1", {"Y": 0.1}, {"A": 0.002, "B": 0.002}, {"A": 0.002, "B": 0.002},
                             [_group_timing(GROUP_A, ratio_a), _group_timing(GROUP_B, ratio_b)], [])


@pytest.mark.parametrize("ratio_a, ratio_b", [(1.01, 0.5), (0.5, 1.01)])
def test_a_missed_group_is_reported_in_either_place(ratio_a, ratio_b):
    print(f"midpoint errors {ratio_a} and {ratio_b} of the bound")
    cell_view, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, _cell_timing(ratio_a, ratio_b))
    missed = "A" if ratio_a > 1 else "B"
    assert len(misses) == 1 and misses[0].describe().startswith(f"nand2_1 {missed} when")
    assert [group.pin for group, _ in cell_view.groups] == ["B" if missed == "A" else "A"]


def test_groups_just_inside_the_bound_are_kept():
    cell_view, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, _cell_timing(0.99, 0.999))
    assert misses == [] and len(cell_view.groups) == 2


# worst miss of a group

def _group_with_misses(ratios):
    table = [[0.01, 0.02], [0.03, 0.05]]
    misses = [characterise.MidpointError("cell_fall", "centre", 0.025, 0.00125 * (index + 1), 0.03,
                                   0.03 - ratio * characterise.BOUND_FLOOR) for index, ratio in enumerate(ratios)]
    return characterise.GroupTiming(GROUP_A, [0.01, 0.04], [0.0005, 0.002], table, table, table, table, misses[0], misses)


@pytest.mark.parametrize("ratios", [(1.2, 1.7), (1.7, 1.2)])
def test_worst_miss_is_reported_in_either_order(ratios):
    print(f"two misses of {ratios[0]} and {ratios[1]} of the bound in one group")
    result = characterise.CellTiming("nand2_1", {"Y": 0.1}, {"A": 0.002, "B": 0.002}, {"A": 0.002, "B": 0.002},
                               [_group_with_misses(ratios), _group_timing(GROUP_B, 0.5)], [])
    _, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, result)
    assert len(misses) == 1
    assert misses[0].error.ratio == pytest.approx(1.7)
    assert "1.70 of the bound" in misses[0].describe()


@pytest.mark.parametrize("ratios", [(1.2, 1.7), (1.7, 1.2)])
def test_row_quotes_the_worst_group_of_a_cell(ratios):
    print(f"groups A and B missing by {ratios[0]} and {ratios[1]} of the bound")
    _, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, _cell_timing(*ratios))
    assert build.error_figure(misses) == "1.70 of the bound"


# left-out cells on the open-items list

def _left_out(ratio=1.25):
    _, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, _cell_timing(ratio, 0.5))
    return {"nand2_1": misses}


def _pending_list(folder, text):
    path = folder / "pending"
    path.write_text("build:cell:o21ai_4  not characterised yet\n" + text)
    return path


def test_left_out_cell_with_its_row_passes(tmp_path):
    print("a left-out nand2_1 with its row and measured error")
    row = "sc_hd:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present  A when B misses, 1.25 of the bound\n"
    assert build.unlisted(_left_out(), "tt_025C_1v80", _pending_list(tmp_path, row)) == []


@pytest.mark.parametrize("row, message", [
    ("", "has no row sc_hd:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present"),
    ("sc_hd:liberty:sky130_fd_sc_hd__nand2_1/ss_n40C_1v60/present  misses, 1.25 of the bound\n", "has no row"),
    ("sc_hd:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present  A when B misses its bound\n",
     "does not give the measured error '1.25 of the bound'"),
    ("sc_hd:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present  A misses, 1.26 of the bound\n",
     "does not give the measured error"),
])
def test_left_out_cell_without_its_row_fails(tmp_path, row, message):
    print(f"a left-out nand2_1 with the list row {row.strip()!r}")
    problems = build.unlisted(_left_out(), "tt_025C_1v80", _pending_list(tmp_path, row))
    assert len(problems) == 1 and message in problems[0], problems


def test_missing_list_fails_only_with_a_left_out_cell(tmp_path):
    print("a missing open-items list with and without a left-out cell")
    assert build.unlisted({}, "tt_025C_1v80", tmp_path / "pending") == []
    with pytest.raises(ObolError, match="open-items list .* is missing"):
        build.unlisted(_left_out(), "tt_025C_1v80", tmp_path / "pending")


def _characterised(ratio_a):
    def characterise(cells, corner, levels, build_folder, workers, log):
        return [_cell_timing(ratio_a, 0.5)]
    return characterise


@pytest.mark.parametrize("listed, status", [(True, 0), (False, 1)])
def test_liberty_command_status_follows_the_list(tmp_path, monkeypatch, listed, status):
    print(f"building nand2_1 with group A past its bound, row listed: {listed}")
    monkeypatch.setattr(characterise, "characterise_cells", _characterised(1.25))
    row = "sc_hd:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present  A misses, 1.25 of the bound\n"
    pending_list = _pending_list(tmp_path, row if listed else "")
    output = tmp_path / "lib" / "case.lib"
    lines = []
    assert build.liberty_file("tt_025C_1v80", ["nand2_1"], tmp_path, output, 1, pending_list, lines.append) == status
    assert 'cell ("sky130_fd_sc_hd__nand2_1")' not in output.read_text()
    assert "nand2_1" in output.with_suffix(".md").read_text().split("Cells left out")[1]
    assert any(line.startswith("FAIL") for line in lines) is not listed


def test_liberty_command_passes_with_no_left_out_cell(tmp_path, monkeypatch):
    print("building nand2_1 with both groups inside the bound and no open-items list")
    monkeypatch.setattr(characterise, "characterise_cells", _characterised(0.5))
    output = tmp_path / "case.lib"
    assert build.liberty_file("tt_025C_1v80", ["nand2_1"], tmp_path, output, 1, tmp_path / "absent", print) == 0
    text = output.read_text()
    assert 'cell ("sky130_fd_sc_hd__nand2_1")' in text
    assert " * Source: revision " in text and " with ngspice-" in text


# source revision

def _git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=obol", "-c", "user.email=obol@localhost", *arguments], cwd=folder,
                   check=True, capture_output=True)


def test_revision_names_the_commit_and_local_changes(tmp_path):
    print("naming the revision of a made-up checkout, clean and then changed")
    _git(tmp_path, "init", "-q")
    (tmp_path / "source.py").write_text("first\n")
    _git(tmp_path, "add", "source.py")
    _git(tmp_path, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    assert runner.revision(tmp_path) == head
    (tmp_path / "other.py").write_text("untracked\n")
    assert runner.revision(tmp_path) == head
    (tmp_path / "source.py").write_text("second\n")
    assert runner.revision(tmp_path) == f"{head} with local changes"


def test_revision_outside_a_checkout_fails(tmp_path):
    print("naming the revision of a folder that is no git checkout")
    with pytest.raises(ObolError, match="no revision to name"):
        runner.revision(tmp_path)


# CI sample

def test_full_build_writes_the_sample_beside_it(tmp_path, monkeypatch):
    print("building nand2_1 with nand2_1 as the whole sample")
    monkeypatch.setattr(characterise, "characterise_cells", _characterised(0.5))
    monkeypatch.setattr(build.kit, "SAMPLE", ["nand2_1"])
    output = tmp_path / "case.lib"
    assert build.liberty_file("tt_025C_1v80", ["nand2_1"], tmp_path, output, 1, tmp_path / "absent", print) == 0
    sample = build.sample_path(output)
    assert sample.name == "case_sample.lib"
    assert liberty.cell_texts(sample) == liberty.cell_texts(output)

    print("a sample cell left out of the build writes no sample")
    sample.unlink()
    monkeypatch.setattr(build.kit, "SAMPLE", ["nand2_1", "inv_1"])
    assert build.liberty_file("tt_025C_1v80", ["nand2_1"], tmp_path, output, 1, tmp_path / "absent", print) == 0
    assert not sample.exists()


def _sample_run(tmp_path, monkeypatch, ratio_a):
    """The sample command on a committed nand2_1, with group A at `ratio_a` of half the bound."""
    monkeypatch.setattr(build.kit, "SAMPLE", ["nand2_1"])
    monkeypatch.setattr(characterise, "characterise_cells", _characterised(0.5))
    committed = tmp_path / "committed.lib"
    assert build.liberty_file("tt_025C_1v80", ["nand2_1"], tmp_path, committed, 1, tmp_path / "absent", print) == 0
    given = {}

    def characterise_on_grids(cells, corner, levels, build_folder, workers, log, grids=None):
        given.update(grids)
        return [_cell_timing(ratio_a, 0.5)]

    monkeypatch.setattr(characterise, "characterise_cells", characterise_on_grids)
    lines = []
    output = tmp_path / "sample" / "rebuilt_sample.lib"
    status = build.sample_file("tt_025C_1v80", tmp_path, committed, output, 1, lines.append)
    return status, given, output, lines


def test_sample_passes_on_the_committed_grids(tmp_path, monkeypatch):
    print("rebuilding the sample with every midpoint inside half the bound")
    status, given, output, lines = _sample_run(tmp_path, monkeypatch, 0.99)
    assert status == 0
    assert given == {("nand2_1", "A", "Y", "B"): ([0.01, 0.04], [0.0005, 0.002]),
                     ("nand2_1", "B", "Y", "A"): ([0.01, 0.04], [0.0005, 0.002])}
    assert len(liberty.read_grids(output)) == 2
    assert "Simulated on the grids of" in output.with_suffix(".md").read_text()


def test_sample_midpoint_past_half_the_bound_fails(tmp_path, monkeypatch):
    print("rebuilding the sample with group A's midpoint at 1.01 of half the bound")
    status, _, output, lines = _sample_run(tmp_path, monkeypatch, 1.01)
    assert status == 1
    assert any(line.startswith("FAIL midpoint on the committed grid: nand2_1 A") for line in lines)
    assert len(liberty.read_grids(output)) == 2


def test_sample_without_a_committed_library_fails(tmp_path, monkeypatch):
    print("rebuilding the sample with no committed library")
    monkeypatch.setattr(build.kit, "SAMPLE", ["nand2_1"])
    with pytest.raises(ObolError, match="no Liberty file"):
        build.sample_file("tt_025C_1v80", tmp_path, tmp_path / "absent.lib", None, 1, print)


def test_report_gives_each_group_its_cost():
    result = _cell_timing(0.5, 0.5)
    result.groups[0].transients, result.groups[0].cpu, result.groups[0].jobs = 120, 31.5, 3
    result.groups[1].transients, result.groups[1].cpu, result.groups[1].jobs = 80, 20.25, 2
    result.groups[1].cached = 2
    result.pin_transients, result.pin_cpu, result.pin_cached = 2, 1.0, True
    text = build.report("tt_025C_1v80", [result], {}, "test", "revision 0123abc", 65.4, 3.2)
    print(text)
    assert "| 120 | 31.5 |" in text and "| 80 | 20.2 |" in text and "| 2 | 1.0 |" in text
    assert "| ngspice jobs | 6, of which 3 served from the cache |" in text
    assert "| ngspice transients | 202 |" in text and "| ngspice CPU time | 53 s |" in text
    assert "| wall time | 65 s |" in text and "| CPU time of obol-noise itself | 3 s |" in text
