"""Yosys mapping and OpenSTA reading checks"""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import ObolError

REPOSITORY = Path(__file__).resolve().parents[1]
SYNTH = REPOSITORY / "synth"
STA = REPOSITORY / "sta"
DESIGN = SYNTH / "equal4.v"
TOP = "equal4"
DEFAULT_LIBERTY = Path("build/lib/obol_sc_hd__tt_025C_1v80.lib")

# a log line that names a warning or an error, in any case
FLAG = re.compile(r"\b(warning|error)", re.IGNORECASE)
CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)


@dataclass(frozen=True)
class YosysResult:
    liberty: Path
    cells: dict[str, int]
    problems: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.problems


@dataclass(frozen=True)
class ReadResult:
    files: tuple[Path, ...]
    problems: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.problems


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise ObolError(f"{name} is not on PATH")
    return path


def existing(path: Path, what: str) -> Path:
    if not path.is_file():
        raise ObolError(f"missing {what}: {path}")
    return path


def run(command: list[str], cwd: Path, env: dict[str, str], log: Path) -> tuple[int, str]:
    """Run a tool with stdout and stderr in one log, and return its status and text."""
    full = dict(os.environ)
    full.update(env)
    completed = subprocess.run(command, cwd=cwd, env=full, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    log.write_text(completed.stdout)
    return completed.returncode, completed.stdout


def flagged(text: str) -> list[str]:
    """Lines of a tool log that name a warning or an error, skipping the scripts' own lines."""
    return [line.strip() for line in text.splitlines()
            if FLAG.search(line) and not line.startswith("obol ")]


def library_cells(liberty: Path) -> set[str]:
    cells = set(CELL.findall(existing(liberty, "Liberty file").read_text()))
    if not cells:
        raise ObolError(f"{liberty} holds no cell")
    return cells


def judge_stat(stat: dict, top: str, cells: set[str], liberty: Path) -> list[str]:
    """Problems of a Yosys `stat -json` count: internal cells, foreign cells or no cell."""
    modules = stat.get("modules") if isinstance(stat, dict) else None
    if not isinstance(modules, dict):
        raise ObolError("Yosys stat output holds no modules")
    module = modules.get("\\" + top, modules.get(top))
    if not isinstance(module, dict) or not isinstance(module.get("num_cells_by_type"), dict):
        raise ObolError(f"Yosys stat output holds no cell count for {top}")
    counts = module["num_cells_by_type"]

    problems = []
    if sum(counts.values()) == 0:
        problems.append(f"{top} maps to no cell")
    for name, count in sorted(counts.items()):
        if name.startswith("$"):
            problems.append(f"{count} internal cell(s) {name} left unmapped")
        elif name not in cells:
            problems.append(f"{count} cell(s) {name} that {liberty.name} does not hold")
    return problems


def check_yosys(liberty: Path, work: Path | None = None, design: Path = DESIGN, top: str = TOP) -> YosysResult:
    """Map the design with the Liberty alone and judge Yosys's cell count."""
    yosys = tool("yosys")
    script = existing(SYNTH / "map.tcl", "Yosys script")
    existing(design, "design")
    liberty = Path(liberty)
    cells = library_cells(liberty)
    if work is None:
        with tempfile.TemporaryDirectory(prefix="obol-yosys-") as folder:
            return check_yosys(liberty, Path(folder), design, top)
    work.mkdir(parents=True, exist_ok=True)

    # copy the library under its content hash
    # Yosys caches ABC's form of a Liberty file by path and a one-second
    # modification time, so a file rewritten in place can be served stale.
    digest = hashlib.sha256(liberty.read_bytes()).hexdigest()[:16]
    copy = work / f"{liberty.stem}-{digest}.lib"
    shutil.copyfile(liberty, copy)

    # map and count
    stat_path = work / "stat.json"
    stat_path.unlink(missing_ok=True)
    env = {"TMPDIR": "/tmp", "OBOL_DESIGN": str(design.resolve()), "OBOL_TOP": top,
           "OBOL_LIBERTY": str(copy.resolve()), "OBOL_STAT": str(stat_path.resolve())}
    print(f"yosys: mapping {design.name} with {liberty}", flush=True)
    code, text = run([yosys, "-c", str(script)], work, env, work / "yosys.log")
    if code != 0:
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line or "ABC: Error" in line]
        errors = list(dict.fromkeys(errors)) or [f"status {code}"]
        return YosysResult(liberty, {}, tuple(f"Yosys stopped mapping {top} with {liberty.name}: {line}"
                                              for line in errors))

    # judge the count
    if not stat_path.is_file():
        raise ObolError(f"Yosys wrote no stat output for {top}; see {work / 'yosys.log'}")
    try:
        stat = json.loads(stat_path.read_text())
    except json.JSONDecodeError as error:
        raise ObolError(f"garbled Yosys stat output {stat_path}: {error}") from None
    problems = judge_stat(stat, top, cells, liberty)
    module = stat["modules"].get("\\" + top, stat["modules"].get(top))
    return YosysResult(liberty, dict(module["num_cells_by_type"]), tuple(problems))


def read_jobs(files: list[Path]) -> list[tuple[Path, dict[str, str]]]:
    """The environment of one OpenSTA read for each file; an SDF is read with its netlist and Liberty."""
    if not files:
        raise ObolError("no file to read")
    files = [Path(file) for file in files]
    libraries = {file.stem: file for file in files if file.suffix == ".lib"}
    jobs = []
    for file in files:
        existing(file, "file to read")
        if file.suffix == ".lib":
            jobs.append((file, {"OBOL_LIBERTY": str(file.resolve())}))
        elif file.suffix == ".sdf":
            netlist = existing(file.with_suffix(".v"), f"netlist beside {file.name}")
            if file.stem not in libraries:
                raise ObolError(f"{file} needs the Liberty file {file.stem}.lib in the same list")
            modules = MODULE.findall(netlist.read_text())
            if len(modules) != 1:
                raise ObolError(f"{netlist} holds {len(modules)} modules, not one")
            jobs.append((file, {"OBOL_LIBERTY": str(libraries[file.stem].resolve()),
                                "OBOL_NETLIST": str(netlist.resolve()), "OBOL_TOP": modules[0],
                                "OBOL_SDF": str(file.resolve())}))
        else:
            raise ObolError(f"no OpenSTA read for {file}; expected .lib or .sdf")
    return jobs


def check_sta_reads(files: list[Path], work: Path | None = None) -> ReadResult:
    """Read every Liberty and SDF file in OpenSTA and fail on any warning or error line."""
    sta = tool("sta")
    script = existing(STA / "read.tcl", "OpenSTA script")
    jobs = read_jobs(files)
    if work is None:
        with tempfile.TemporaryDirectory(prefix="obol-sta-") as folder:
            return check_sta_reads(files, Path(folder))
    work.mkdir(parents=True, exist_ok=True)

    problems = []
    for index, (file, env) in enumerate(jobs):
        print(f"sta: reading {file}", flush=True)
        log = work / f"{index:02d}-{file.name}.log"
        code, text = run([sta, "-no_init", "-no_splash", "-exit", str(script)], work, env, log)
        problems += [f"{file}: {line}" for line in flagged(text)]
        if code != 0 or "obol done" not in text.splitlines():
            problems.append(f"{file}: OpenSTA stopped before the end of the read (status {code}); see {log}")
    return ReadResult(tuple(Path(file) for file in files), tuple(problems))


def main_yosys(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise yosys", description="Map a design with the Liberty alone.")
    parser.add_argument("--liberty", type=Path, default=DEFAULT_LIBERTY)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        result = check_yosys(args.liberty, args.build / "flows" / "yosys")
    except ObolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for name, count in sorted(result.cells.items()):
        print(f"  {name:32s} {count:4d}")
    for problem in result.problems:
        print(f"FAIL {problem}")
    print("yosys mapping: " + ("PASS" if result.passed else "FAIL"))
    return 0 if result.passed else 1


def main_reads(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise reads", description="Read Liberty and SDF files in OpenSTA.")
    parser.add_argument("files", type=Path, nargs="+", help="Liberty files, and SDF files with a netlist beside them")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        result = check_sta_reads(args.files, args.build / "flows" / "sta")
    except ObolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for problem in result.problems:
        print(f"FAIL {problem}")
    print(f"OpenSTA reads of {len(result.files)} file(s): " + ("PASS" if result.passed else "FAIL"))
    return 0 if result.passed else 1
