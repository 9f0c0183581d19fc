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

from ..errors import ObolError

REPOSITORY = Path(__file__).resolve().parents[2]
SYNTH = REPOSITORY / "synth"
STA = REPOSITORY / "sta"
DESIGN = SYNTH / "equal4.v"
TOP = "equal4"
# the designs that `obol-noise yosys` maps, by top module
DESIGNS = {"equal4": DESIGN, "parity_mux": SYNTH / "parity_mux.v"}
DEFAULT_LIBERTY = Path("build/lib/obol_sc_hd__tt_025C_1v80.lib")

# a log line that names a warning or an error, in any case
FLAG = re.compile(r"\b(warning|error)", re.IGNORECASE)
CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.MULTILINE)
MODULE = re.compile(r"^\s*module\s+(\w+)", re.MULTILINE)
MAPPED = "obol mapped"
PROOF_PASSED = "obol proof passed"
READS = (".sdf", ".spef")


@dataclass(frozen=True)
class YosysResult:
    liberty: Path
    cells: dict[str, int]
    proved: bool
    problems: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.problems


@dataclass(frozen=True)
class ProofResult:
    netlist: Path
    problems: tuple[str, ...]

    @property
    def passed(self) -> bool:
        return not self.problems


@dataclass(frozen=True)
class ReadResult:
    liberty: Path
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


def judge_proof(text: str, code: int, netlist: Path, design: Path, log: Path) -> list[str]:
    """Problems of a Yosys proof log: a failed proof, or a run that stopped before the proof passed."""
    lines = text.splitlines()
    if code == 0 and PROOF_PASSED in lines:
        return []
    errors = [line.strip() for line in lines if line.startswith("ERROR")]
    reason = ", ".join(dict.fromkeys(errors)) or f"Yosys stopped before the proof ended (status {code})"
    return [f"proof of {netlist.name} against {design.name} failed: {reason} (see {log})"]


def proof_settings(liberty: Path, netlist: Path, design: Path, top: str) -> dict[str, str]:
    """The environment of synth/prove.tcl, which synth/map.tcl also reads."""
    return {"TMPDIR": "/tmp", "OBOL_DESIGN": str(design.resolve()), "OBOL_TOP": top,
            "OBOL_LIBERTY": str(liberty.resolve()), "OBOL_NETLIST": str(netlist.resolve())}


def check_yosys(liberty: Path, work: Path | None = None, design: Path = DESIGN, top: str = TOP) -> YosysResult:
    """Map the design with the Liberty alone, judge Yosys's cell count and prove the mapped netlist equal."""
    yosys = tool("yosys")
    script = existing(SYNTH / "map.tcl", "Yosys script")
    existing(SYNTH / "prove.tcl", "Yosys proof script")
    design = existing(Path(design), "design")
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

    # map, count and prove
    stat_path = work / "stat.json"
    netlist = work / f"{top}_mapped.v"
    stat_path.unlink(missing_ok=True)
    netlist.unlink(missing_ok=True)
    settings = proof_settings(copy, netlist, design, top)
    settings["OBOL_STAT"] = str(stat_path.resolve())
    log = work / "yosys.log"
    print(f"yosys: mapping {design.name} with {liberty} and proving it equal", flush=True)
    code, text = run([yosys, "-c", str(script)], work, settings, log)
    if MAPPED not in text.splitlines():
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line or "ABC: Error" in line]
        errors = list(dict.fromkeys(errors)) or [f"status {code}"]
        return YosysResult(liberty, {}, False, tuple(f"Yosys stopped mapping {top} with {liberty.name}: {line}"
                                                     for line in errors))

    # judge the count
    if not stat_path.is_file():
        raise ObolError(f"Yosys wrote no stat output for {top}; see {log}")
    try:
        stat = json.loads(stat_path.read_text())
    except json.JSONDecodeError as error:
        raise ObolError(f"garbled Yosys stat output {stat_path}: {error}") from None
    problems = judge_stat(stat, top, cells, liberty)
    module = stat["modules"].get("\\" + top, stat["modules"].get(top))

    # judge the proof
    proof = judge_proof(text, code, netlist, design, log)
    return YosysResult(liberty, dict(module["num_cells_by_type"]), not proof, tuple(problems + proof))


def prove_netlist(liberty: Path, netlist: Path, design: Path = DESIGN, top: str = TOP,
                  work: Path | None = None) -> ProofResult:
    """Prove a mapped netlist of the Liberty's cells equal to the design, in Yosys."""
    yosys = tool("yosys")
    script = existing(SYNTH / "prove.tcl", "Yosys proof script")
    liberty = existing(Path(liberty), "Liberty file")
    netlist = existing(Path(netlist), "mapped netlist")
    design = existing(Path(design), "design")
    if work is None:
        with tempfile.TemporaryDirectory(prefix="obol-proof-") as folder:
            return prove_netlist(liberty, netlist, design, top, Path(folder))
    work.mkdir(parents=True, exist_ok=True)

    # prove and judge
    log = work / f"{netlist.stem}-proof.log"
    print(f"yosys: proving {netlist.name} equal to {design.name} with {liberty.name}", flush=True)
    code, text = run([yosys, "-c", str(script)], work, proof_settings(liberty, netlist, design, top), log)
    return ProofResult(netlist, tuple(judge_proof(text, code, netlist, design, log)))


def read_jobs(liberty: Path, files: list[Path]) -> list[tuple[Path, dict[str, str]]]:
    """The environment of one OpenSTA read for each SDF or SPEF file, with its netlist and the Liberty."""
    if not files:
        raise ObolError("no SDF or SPEF file to read")
    files = [Path(file) for file in files]
    liberty = existing(Path(liberty), "Liberty file")

    # refuse Liberty and unknown files
    for file in files:
        if file.suffix == ".lib":
            raise ObolError(f"{file}: Liberty files are read by the sign-off tool's own liberty check, "
                            "so give a Liberty file here only as the library that links the netlists")
        if file.suffix not in READS:
            raise ObolError(f"no OpenSTA read for {file}, expected .sdf or .spef")

    # pair each file with its netlist
    jobs = []
    for file in files:
        existing(file, "file to read")
        netlist = existing(file.with_suffix(".v"), f"netlist beside {file.name}")
        modules = MODULE.findall(netlist.read_text())
        if len(modules) != 1:
            raise ObolError(f"{netlist} holds {len(modules)} modules, not one")
        jobs.append((file, {"OBOL_LIBERTY": str(liberty.resolve()), "OBOL_NETLIST": str(netlist.resolve()),
                            "OBOL_TOP": modules[0], "OBOL_READ": str(file.resolve())}))
    return jobs


def check_sta_reads(liberty: Path, files: list[Path], work: Path | None = None) -> ReadResult:
    """Read every SDF and SPEF file onto its netlist in OpenSTA and fail on any warning or error line."""
    sta = tool("sta")
    script = existing(STA / "read.tcl", "OpenSTA script")
    jobs = read_jobs(liberty, files)
    if work is None:
        with tempfile.TemporaryDirectory(prefix="obol-sta-") as folder:
            return check_sta_reads(liberty, files, Path(folder))
    work.mkdir(parents=True, exist_ok=True)

    # read each file and judge its log
    # The Liberty is read in every run only to link the netlist, but its
    # warning lines count like any other.
    problems = []
    for index, (file, settings) in enumerate(jobs):
        print(f"sta: reading {file} with {Path(liberty).name}", flush=True)
        log = work / f"{index:02d}-{file.name}.log"
        code, text = run([sta, "-no_init", "-no_splash", "-exit", str(script)], work, settings, log)
        problems += [f"{file}: {line}" for line in flagged(text)]
        if code != 0 or "obol done" not in text.splitlines():
            problems.append(f"{file}: OpenSTA stopped before the end of the read (status {code}); see {log}")
    return ReadResult(Path(liberty), tuple(Path(file) for file in files), tuple(problems))


def main_yosys(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise yosys",
                                     description="Map each design with the Liberty alone and prove the mapped netlist equal.")
    parser.add_argument("--liberty", type=Path, default=DEFAULT_LIBERTY)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--design", choices=list(DESIGNS), action="append",
                        help="map only this design, by top module; give it again for more (default: every design)")
    args = parser.parse_args(argv)
    tops = list(dict.fromkeys(args.design or DESIGNS))

    # read the library once
    try:
        library_cells(args.liberty)
    except ObolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # map and prove each design in its own folder
    # A design that stops with an error is reported, and the others still run.
    verdicts = {}
    for top in tops:
        design = DESIGNS[top]
        try:
            result = check_yosys(args.liberty, args.build / "flows" / "yosys" / top, design, top)
        except ObolError as error:
            print(f"error: {top}: {error}", file=sys.stderr)
            verdicts[top] = "ERROR"
            continue
        print(f"{top} cells from stat:")
        for name, count in sorted(result.cells.items()):
            print(f"  {name:32s} {count:4d}")
        print(f"mapped {top} equal to {design.name}: " + ("proved" if result.proved else "not proved"))
        for problem in result.problems:
            print(f"FAIL {top}: {problem}")
        verdicts[top] = "PASS" if result.passed else "FAIL"

    # sum up
    for top, verdict in verdicts.items():
        print(f"yosys mapping and proof of {top}: {verdict}")
    passed = all(verdict == "PASS" for verdict in verdicts.values())
    print("yosys mapping and proof: " + ("PASS" if passed else "FAIL"))
    if "ERROR" in verdicts.values():
        return 2
    return 0 if passed else 1


def main_reads(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="obol-noise sta-read",
                                     description="Read SDF and SPEF files onto their netlists in OpenSTA.")
    parser.add_argument("--liberty", type=Path, required=True, help="the Liberty file that links the netlists")
    parser.add_argument("files", type=Path, nargs="+",
                        help="SDF and SPEF files, each with its netlist of the same stem (.v) beside it")
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    try:
        result = check_sta_reads(args.liberty, args.files, args.build / "flows" / "sta")
    except ObolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for problem in result.problems:
        print(f"FAIL {problem}")
    print(f"OpenSTA reads of {len(result.files)} file(s) with {result.liberty.name}: "
          + ("PASS" if result.passed else "FAIL"))
    return 0 if result.passed else 1
