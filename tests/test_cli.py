"""Command-line tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from obol_noise import cli

REPOSITORY = Path(__file__).resolve().parents[1]


def test_arcs_prints_the_cells_table(capsys):
    print("obol-noise arcs nand4_1 mux2i_1")
    assert cli.main(["arcs", "nand4_1", "mux2i_1"]) == 0
    out = capsys.readouterr().out
    assert "function Y = !(A&B&C&D)" in out
    assert "A0   Y       negative_unate  !A1&!S  rise" in out


def test_arcs_of_an_unknown_cell_print_nothing(capsys):
    print("obol-noise arcs nand4_1 nokit_cell")
    capsys.readouterr()
    assert cli.main(["arcs", "nand4_1", "nokit_cell"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "nokit_cell" in captured.err


def test_liberty_of_an_unknown_cell_writes_nothing(tmp_path, capsys):
    print("obol-noise liberty --cells inv_1 nokit_cell")
    assert cli.main(["liberty", "--cells", "inv_1", "nokit_cell", "--build", str(tmp_path)]) == 1
    assert "nokit_cell" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_liberty_of_an_unknown_corner_fails(tmp_path, capsys):
    assert cli.main(["liberty", "--corner", "nokit_corner", "--build", str(tmp_path)]) == 1
    assert "unknown corner nokit_corner" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_pending_of_a_missing_list_fails(tmp_path, capsys):
    assert cli.main(["pending", "--list", str(tmp_path / "pending")]) == 1
    assert "missing" in capsys.readouterr().err


def test_progress_lines_are_flushed_into_a_pipe():
    print("running obol-noise pending with its output into a pipe")
    script = ("import sys\nfrom obol_noise import cli\nstatus = cli.main(['pending'])\n"
              "print('line buffering', sys.stdout.line_buffering, file=sys.stderr)\nsys.exit(status)\n")
    done = subprocess.run([sys.executable, "-c", script], cwd=REPOSITORY, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    assert done.returncode == 0, done.stderr
    assert "line buffering True" in done.stderr
    assert "open rows" in done.stdout


def test_tables_take_no_open_items_list(capsys):
    print("obol-noise tables --pending signoff/pending")
    with pytest.raises(SystemExit) as raised:
        cli.main(["tables", "--pending", "signoff/pending"])
    assert raised.value.code == 2
    assert "--pending" in capsys.readouterr().err
