"""Stack-rule states against the netlist table"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import obol_noise
from obol_noise import netlist, sensitize
from obol_noise.errors import ObolError

HERE = Path(__file__).resolve().parent
TABLE = HERE / "cases" / "rule_states.txt"
FAULT = HERE / "faults" / "series_input_controlling.patch"

CELLS = ("inv_1", "nand2_1", "nand4_1", "nor3_2", "a2111oi_1", "mux2i_1", "o21ai_4", "xor2_1")
SENSES = ("negative_unate", "positive_unate")
VERDICTS = {"yes": True, "no": False}
COLUMNS = "cell pin output sense when rise fall"
WHEN = re.compile(r"!?[A-Z][A-Z0-9]*(&!?[A-Z][A-Z0-9]*)*")
SAYS = "rule state differs"


def read_table(path: Path) -> dict[tuple[str, str, str, str], tuple[str, tuple[str, ...]]]:
    """Rows keyed by cell, pin, output and when, each with its sense and rule edges."""
    if not path.is_file():
        raise ObolError(f"rule-state table {path} is missing")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"rule-state table {path} line {number}"

        # check each field
        fields = text.split()
        if len(fields) != 7:
            raise ObolError(f"{where}: {len(fields)} fields, expected 7 ({COLUMNS})")
        cell, pin, output, sense, when, rise, fall = fields
        if cell not in CELLS:
            raise ObolError(f"{where}: cell {cell} is not one of {', '.join(CELLS)}")
        if sense not in SENSES:
            raise ObolError(f"{where}: sense {sense} is not one of {', '.join(SENSES)}")
        if when != "-" and not WHEN.fullmatch(when):
            raise ObolError(f"{where}: when {when} is not a state such as A&!B, or - for none")
        for edge, verdict in (("rise", rise), ("fall", fall)):
            if verdict not in VERDICTS:
                raise ObolError(f"{where}: {edge} verdict {verdict} is not yes or no")

        # key the row
        when = "" if when == "-" else when
        key = (cell, pin, output, when)
        if key in rows:
            raise ObolError(f"{where}: {cell} pin {pin} output {output} when {when or '-'} is listed twice")
        rule = tuple(edge for edge, verdict in (("rise", rise), ("fall", fall)) if VERDICTS[verdict])
        rows[key] = (sense, rule)
    if not rows:
        raise ObolError(f"rule-state table {path} holds no rows")
    return rows


def sensitize_rows(name: str) -> dict[tuple[str, str, str, str], tuple[str, tuple[str, ...]]]:
    """The timing groups of one kit cell in the table's form."""
    groups = sensitize.timing_groups(netlist.read_cell(name))
    return {(group.cell, group.pin, group.output, group.when): (group.sense, group.rule) for group in groups}


def differences(table: dict, found: dict) -> list[str]:
    """One line for each group missing from either side or differing in sense or rule edges."""
    def order(key):
        cell, pin, output, when = key
        return (CELLS.index(cell) if cell in CELLS else len(CELLS), cell, pin, output, when)

    def edges(rule):
        return " ".join(rule) or "none"

    lines = []
    for key in sorted(table.keys() | found.keys(), key=order):
        cell, pin, output, when = key
        name = f"{cell} pin {pin} output {output} when {when or '-'}"
        if key not in found:
            lines.append(f"{SAYS}: {name}: in the table, not a timing group of sensitize")
            continue
        if key not in table:
            lines.append(f"{SAYS}: {name}: a timing group of sensitize, not in the table")
            continue
        (table_sense, table_rule), (found_sense, found_rule) = table[key], found[key]
        if table_sense != found_sense:
            lines.append(f"{SAYS}: {name}: sense {table_sense} in the table, {found_sense} from sensitize")
        if table_rule != found_rule:
            lines.append(f"{SAYS}: {name}: rule edges {edges(table_rule)} in the table, "
                         f"{edges(found_rule)} from sensitize")
    return lines


def test_rule_states_match_the_table():
    print("sensitize from", Path(sensitize.__file__).resolve())
    print("reading", TABLE)
    table = read_table(TABLE)
    print(len(table), "groups in the table")

    # run sensitize on every cell
    found = {}
    for name in CELLS:
        rows = sensitize_rows(name)
        print(f"{name}: {len(rows)} groups from sensitize")
        found.update(rows)

    # compare both ways
    lines = differences(table, found)
    for line in lines:
        print(line)
    assert not lines, f"{len(lines)} differences, the first: {lines[0]}"
    print("all", len(found), "groups agree")


# reader and comparison

GOOD = "nand2_1  A  Y  negative_unate  B  yes  yes\n"


@pytest.mark.parametrize("line, words", [
    ("nand2_1  A  Y  negative_unate  B  yes\n", "6 fields, expected 7"),
    ("nand2_1  A  Y  negative_unate  B  yes  yes  no\n", "8 fields, expected 7"),
    ("nand9_1  A  Y  negative_unate  B  yes  yes\n", "cell nand9_1 is not one of"),
    ("nand2_1  B  Y  negative      A  yes  yes\n", "sense negative is not one of"),
    ("nand2_1  B  Y  negative_unate  A&&C  yes  yes\n", "when A&&C is not a state"),
    ("nand2_1  B  Y  negative_unate  A  yes  maybe\n", "fall verdict maybe is not yes or no"),
    (GOOD, "when B is listed twice"),
])
def test_garbled_table_line_fails(tmp_path, line, words):
    path = tmp_path / "rule_states.txt"
    path.write_text("# cell pin output sense when rise fall\n" + GOOD + line)
    print("reading a table whose line 3 is", line.strip())
    with pytest.raises(ObolError, match=re.escape(words)) as caught:
        read_table(path)
    print(caught.value)
    assert f"{path} line 3" in str(caught.value)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "rule_states.txt"
    print("reading a table that is not there")
    with pytest.raises(ObolError, match="is missing") as caught:
        read_table(path)
    print(caught.value)
    assert str(path) in str(caught.value)


def test_table_of_comments_only_fails(tmp_path):
    path = tmp_path / "rule_states.txt"
    path.write_text("# cell pin output sense when rise fall\n\n")
    print("reading a table with no rows")
    with pytest.raises(ObolError, match="holds no rows"):
        read_table(path)


def test_reader_keeps_sense_and_edges(tmp_path):
    path = tmp_path / "rule_states.txt"
    path.write_text("inv_1  A  Y  negative_unate  -  yes  no  # one-input cell\n"
                    "mux2i_1  S  Y  positive_unate  A0&!A1  no  yes\n")
    print("reading two rows")
    assert read_table(path) == {
        ("inv_1", "A", "Y", ""): ("negative_unate", ("rise",)),
        ("mux2i_1", "S", "Y", "A0&!A1"): ("positive_unate", ("fall",)),
    }


def test_differences_name_the_group():
    table = {("nand4_1", "A", "Y", "B&C&D"): ("negative_unate", ("rise", "fall"))}
    print("one group each way, both missing from the other side")
    other = {("nand4_1", "A", "Y", "!B&C&D"): ("negative_unate", ("rise", "fall"))}
    assert differences(table, other) == [
        f"{SAYS}: nand4_1 pin A output Y when !B&C&D: a timing group of sensitize, not in the table",
        f"{SAYS}: nand4_1 pin A output Y when B&C&D: in the table, not a timing group of sensitize",
    ]
    assert differences(other, table) == [
        f"{SAYS}: nand4_1 pin A output Y when !B&C&D: in the table, not a timing group of sensitize",
        f"{SAYS}: nand4_1 pin A output Y when B&C&D: a timing group of sensitize, not in the table",
    ]

    print("sense differs, in both orders")
    key = ("xor2_1", "A", "X", "B")
    assert differences({key: ("negative_unate", ())}, {key: ("positive_unate", ())}) == [
        f"{SAYS}: xor2_1 pin A output X when B: sense negative_unate in the table, positive_unate from sensitize"]
    assert differences({key: ("positive_unate", ())}, {key: ("negative_unate", ())}) == [
        f"{SAYS}: xor2_1 pin A output X when B: sense positive_unate in the table, negative_unate from sensitize"]

    print("one rule edge differs, in both orders")
    key = ("mux2i_1", "A0", "Y", "!A1&!S")
    assert differences({key: ("negative_unate", ("rise",))}, {key: ("negative_unate", ("rise", "fall"))}) == [
        f"{SAYS}: mux2i_1 pin A0 output Y when !A1&!S: rule edges rise in the table, rise fall from sensitize"]
    assert differences({key: ("negative_unate", ("rise", "fall"))}, {key: ("negative_unate", ())}) == [
        f"{SAYS}: mux2i_1 pin A0 output Y when !A1&!S: rule edges rise fall in the table, none from sensitize"]

    print("equal sides give nothing")
    assert differences(table, dict(table)) == []


# the planted fault

def _compare_in(copy: Path) -> subprocess.CompletedProcess:
    # run the comparison against the copied package
    environment = dict(os.environ, PYTHONPATH=str(copy))
    command = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
               f"{Path(__file__).resolve()}::test_rule_states_match_the_table"]
    return subprocess.run(command, cwd=copy, env=environment, capture_output=True, text=True)


def test_series_input_fault_is_caught(tmp_path):
    package = Path(obol_noise.__file__).resolve().parent
    copy = tmp_path.resolve() / "repository"
    print("copying", package, "to", copy)
    shutil.copytree(package, copy / "obol_noise", ignore=shutil.ignore_patterns("__pycache__"))

    print("comparing the copy before the patch")
    clean = _compare_in(copy)
    print(clean.stdout[-2000:])
    assert clean.returncode == 0, f"the package as found fails the comparison before the patch:\n{clean.stdout}{clean.stderr}"

    # apply without fuzz, so a patch that no longer fits the source must be remade
    print("applying", FAULT)
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(FAULT)],
                             cwd=copy, capture_output=True, text=True)
    print(applied.stdout)
    assert applied.returncode == 0, f"{FAULT.name} does not apply:\n{applied.stdout}{applied.stderr}"

    print("comparing the patched copy")
    patched = _compare_in(copy)
    output = patched.stdout + patched.stderr
    print(output[-4000:])
    assert patched.returncode != 0, "the patched copy passes the comparison"
    assert f"sensitize from {copy / 'obol_noise' / 'sensitize.py'}" in output, "the copy's package was not imported"
    assert f"{SAYS}: nand4_1 pin A output Y when B&C&D: rule edges rise fall in the table, none from sensitize" in output

    # the fault moves rule edges only, never a when
    assert "not a timing group of sensitize" not in output
    assert "not in the table" not in output
