"""Liberty build tests"""

from pathlib import Path

import pytest

from obol_noise import build, liberty, timing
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
    worst = timing.MidpointError("cell_fall", "centre", 0.025, 0.00125, 0.03, 0.03 - ratio * timing.BOUND_FLOOR)
    misses = [worst] if worst.ratio > 1.0 else []
    return timing.GroupTiming(group, [0.01, 0.04], [0.0005, 0.002], table, table, table, table, worst, misses)


def _cell_timing(ratio_a, ratio_b):
    return timing.CellTiming("nand2_1", {"Y": 0.1}, {"A": 0.002, "B": 0.002}, {"A": 0.002, "B": 0.002},
                             [_group_timing(GROUP_A, ratio_a), _group_timing(GROUP_B, ratio_b)], [])


@pytest.mark.parametrize("ratio_a, ratio_b", [(1.01, 0.5), (0.5, 1.01)])
def test_a_missed_group_is_reported_in_either_place(ratio_a, ratio_b):
    print(f"midpoint errors {ratio_a} and {ratio_b} of the bound")
    cell_view, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, _cell_timing(ratio_a, ratio_b))
    missed = "A" if ratio_a > 1 else "B"
    assert len(misses) == 1 and misses[0].startswith(f"nand2_1 {missed} when")
    assert [group.pin for group, _ in cell_view.groups] == ["B" if missed == "A" else "A"]


def test_groups_just_inside_the_bound_are_kept():
    cell_view, misses = build.view(NAND2, {"Y": "!(A&B)"}, 3.75, _cell_timing(0.99, 0.999))
    assert misses == [] and len(cell_view.groups) == 2
