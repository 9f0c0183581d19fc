"""ngspice job runner"""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .errors import ObolError

NGSPICE = "ngspice"

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset strict_errorhandling\n"

# Let a done_ value differ from its stop by the rounding of a 12-digit print.
STOP_TOLERANCE = 1e-9

LOG_TAIL = 15

ERROR_PATTERNS = [
    re.compile(r"\berror\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
]

VALUE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

INCLUDE_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(.*)$", re.IGNORECASE)

# Part of every job key, so that results kept in another form are run again.
RESULT_FORMAT = "values with cpu_seconds"


class LogFailure(ObolError):
    """A finished ngspice run whose exit code or log shows a failure."""


# values that a deck prints for each run of a loop that may stop at a failure
RUN_CHECKS = ("run_stop", "run_end", "run_fired", "run_crossing")


@dataclass
class Job:
    """One ngspice deck with the analysis ends that its log must show.

    `checks` maps each done_ line to the stop its analysis must reach. A deck that runs a loop of
    transients, each of which may stop once the output fails, sets `stop_step` to its largest time
    step; each such run prints run_stop, run_end, run_fired and run_crossing, and ends at its stop
    unless its stop fired, and then within one largest step after the crossing.
    """
    name: str
    deck: str
    files: tuple[Path, ...]
    checks: dict[str, float] = field(default_factory=dict)
    stop_step: float | None = None

    def __post_init__(self):
        self.files = tuple(Path(path) for path in self.files)
        if not self.checks:
            raise ObolError(f"job {self.name} declares no analysis stop to check")
        for name in self.checks:
            if not name.startswith("done_"):
                raise ObolError(f"job {self.name}: check {name} does not name a done_ line")
        if self.stop_step is not None and not (math.isfinite(self.stop_step) and self.stop_step > 0.0):
            raise ObolError(f"job {self.name}: largest step must be above 0 s, got {self.stop_step}")


@dataclass(frozen=True)
class Usage:
    """What one job cost when ngspice ran it."""
    transients: int     # analyses that printed a done_ line
    cpu: float          # s of ngspice user and system time
    cached: bool        # served from the cache in this run


def transients(values: dict[str, list[float]]) -> int:
    """Analyses of a job: each prints one done_ or run_end value."""
    return sum(len(numbers) for name, numbers in values.items() if name.startswith("done_") or name == "run_end")


@lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        result = subprocess.run([NGSPICE, "--version"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise ObolError(f"ngspice not found as {NGSPICE}") from None
    if result.returncode != 0 or "ngspice" not in result.stdout:
        raise ObolError(f"{NGSPICE} --version gave no ngspice version (exit {result.returncode})")
    return result.stdout


def ngspice_release() -> str:
    """The release name that the version text gives, such as ngspice-45."""
    found = re.search(r"\bngspice-[\w.]+", ngspice_version())
    if found is None:
        raise ObolError(f"{NGSPICE} --version names no ngspice release")
    return found.group(0)


def _unquote(text: str) -> str:
    return text.strip().strip("\"'")


def _references(lines: list[str], folder: Path | None, where: str) -> list[tuple[Path, str | None]]:
    """Files and library sections that netlist lines include; folder None asks for absolute paths."""
    found = []
    for line in lines:
        match = INCLUDE_LINE.match(line)
        if not match:
            continue
        words = match.group(2).split()
        if not words:
            raise ObolError(f"{where}: include line names no file: {line.strip()}")

        # skip a section header
        kind = match.group(1).lower()
        if kind == "lib" and len(words) == 1:
            continue
        path = Path(_unquote(words[0]))
        if not path.is_absolute():
            if folder is None:
                raise ObolError(f"{where}: include path {path} is not absolute")
            path = folder / path
        found.append((path, words[1].lower() if kind == "lib" else None))
    return found


def _section(lines: list[str], section: str, path: Path) -> list[str]:
    """Lines between `.lib section` and its `.endl`."""
    inside = False
    taken = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section:
            inside = True
            continue
        if inside and words and words[0].lower() == ".endl":
            return taken
        if inside:
            taken.append(line)
    raise ObolError(f"{path} holds no library section {section}")


def included_files(path: Path, section: str | None = None) -> list[Path]:
    """A file and every file it includes in turn, following only the named library section."""
    files: dict[Path, None] = {}
    visited: set[tuple[Path, str | None]] = set()
    pending = [(Path(path), section, "job files")]
    while pending:
        current, part, where = pending.pop()
        if not current.is_file():
            raise ObolError(f"{where}: included file {current} does not exist")
        resolved = current.resolve()
        if (resolved, part) in visited:
            continue
        visited.add((resolved, part))
        files[resolved] = None
        lines = resolved.read_text(errors="replace").splitlines()
        if part is not None:
            lines = _section(lines, part, resolved)
        for reference, reference_section in _references(lines, resolved.parent, str(resolved)):
            pending.append((reference, reference_section, str(resolved)))
    return sorted(files)


@lru_cache(maxsize=None)
def _file_digest(path: Path, size: int, modified: int) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def _digest(path: Path) -> str:
    status = path.stat()
    return _file_digest(path, status.st_size, status.st_mtime_ns)


def job_key(job: Job, version: str) -> str:
    """Hash of the deck, every file it includes or names, and the ngspice version."""
    # check the deck's includes
    named = {path.resolve() for path in job.files}
    references = _references(job.deck.splitlines(), None, f"deck of {job.name}")
    for reference, _ in references:
        if reference.resolve() not in named:
            raise ObolError(f"deck of {job.name} includes {reference}, which the job does not name")

    # follow the named sections
    files: dict[Path, None] = {}
    for path in job.files:
        sections = sorted({part for reference, part in references
                           if reference.resolve() == path.resolve() and part is not None})
        for part in sections or [None]:
            for included in included_files(path, part):
                files[included] = None

    # hash names and contents
    hasher = hashlib.sha256()
    hasher.update(version.encode())
    hasher.update(b"\0format\0" + RESULT_FORMAT.encode())
    hasher.update(b"\0spiceinit\0" + SPICEINIT.encode())
    hasher.update(b"\0deck\0" + job.deck.encode())
    for path in sorted(files):
        hasher.update(f"\0file\0{path}\0{_digest(path)}".encode())
    return hasher.hexdigest()[:24]


def parse_values(log: str) -> dict[str, list[float]]:
    values: dict[str, list[float]] = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line.strip())
        if match:
            name, text = match.groups()
            try:
                number = float(text)
            except ValueError:
                raise ObolError(f"value line holds no number: {line.strip()}") from None
            values.setdefault(name.lower(), []).append(number)
    return values


def check_log(job: Job, log: str, exit_code: int) -> dict[str, list[float]]:
    """Values of a finished job, or the reason it failed."""
    if exit_code != 0:
        raise LogFailure(f"ngspice exited with code {exit_code}")

    # find an error line
    for line in log.splitlines():
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise LogFailure(f"error line in log: {line.strip()}")

    # check every analysis end
    values = parse_values(log)
    checks = {name.lower(): stop for name, stop in job.checks.items()}
    for name in values:
        if name.startswith("done_") and name not in checks:
            raise LogFailure(f"{name} is printed but the job declares no stop for it")
    for name, stop in checks.items():
        reached = values.get(name)
        if not reached:
            raise LogFailure(f"analysis end {name} is missing")
        for value in reached:
            if abs(value - stop) > STOP_TOLERANCE * abs(stop):
                raise LogFailure(f"analysis {name} ended at {value:.9g}, expected {stop:.9g}")

    # reject values that are not finite
    for name, numbers in values.items():
        if not all(math.isfinite(number) for number in numbers):
            raise LogFailure(f"{name} is not a finite number")
    check_runs(job, values)
    return values


def check_runs(job: Job, values: dict[str, list[float]]) -> None:
    """Each run of a stopping loop reached its stop, or its stop fired just after the crossing."""
    printed = {name: values.get(name, []) for name in RUN_CHECKS}
    if job.stop_step is None:
        if any(printed.values()):
            raise LogFailure(f"{', '.join(name for name, numbers in printed.items() if numbers)} printed, but the job "
                             f"declares no stopping runs")
        return
    counts = {len(numbers) for numbers in printed.values()}
    if counts == {0}:
        raise LogFailure("the job runs stopping transients but printed none")
    if len(counts) != 1:
        raise LogFailure("the runs printed " + ", ".join(f"{len(numbers)} {name}" for name, numbers in printed.items()))
    for index, (stop, end, fired, crossing) in enumerate(zip(*(printed[name] for name in RUN_CHECKS))):
        if fired not in (0.0, 1.0):
            raise LogFailure(f"run {index}: run_fired = {fired:g}, not 0 or 1")
        if not fired:
            if abs(end - stop) > STOP_TOLERANCE * abs(stop):
                raise LogFailure(f"run {index} ended at {end:.9g}, expected {stop:.9g}, and its stop did not fire")
        elif not (crossing <= end <= min(stop, crossing + job.stop_step * (1.0 + STOP_TOLERANCE))):
            raise LogFailure(f"run {index} stopped at {end:.9g}, not within one step of {job.stop_step:.3g} after its "
                             f"crossing at {crossing:.9g}")


def _tail(path: Path) -> str:
    if not path.is_file():
        return "(no log)"
    return "\n".join(path.read_text(errors="replace").splitlines()[-LOG_TAIL:])


def _execute(job: Job, folder: Path) -> tuple[dict[str, list[float]], float, float]:
    result_path = folder / "result.json"
    deck_path = folder / "deck.sp"
    log_path = folder / "deck.log"

    # start from a clean folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path.write_text(job.deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # run ngspice with one thread
    # wait4 gives this child's own CPU time, which the pool's other threads don't share.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen([NGSPICE, "-b", deck_path.name], cwd=folder, env=environment,
                                       stdout=log_file, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise ObolError(f"ngspice not found as {NGSPICE}") from None
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = time.monotonic() - started
    cpu = usage.ru_utime + usage.ru_stime

    # judge the log, then keep the result
    try:
        values = check_log(job, log_path.read_text(errors="replace"), process.returncode)
    except LogFailure as failure:
        raise ObolError(f"ngspice job {job.name} failed: {failure}\ndeck: {deck_path}\n"
                        f"last lines of {log_path}:\n{_tail(log_path)}") from None
    temporary = folder / "result.json.partial"
    temporary.write_text(json.dumps({"name": job.name, "values": values, "cpu_seconds": cpu}))
    os.replace(temporary, result_path)
    return values, seconds, cpu


def _cached(folder: Path) -> tuple[dict[str, list[float]], float] | None:
    result_path = folder / "result.json"
    if not result_path.is_file():
        return None
    try:
        stored = json.loads(result_path.read_text())
        values = {name: [float(value) for value in numbers] for name, numbers in stored["values"].items()}
        cpu = float(stored["cpu_seconds"])
    except (ValueError, KeyError, TypeError, AttributeError):
        raise ObolError(f"cached result {result_path} is garbled; remove its folder to run it again") from None
    if not (math.isfinite(cpu) and cpu >= 0.0):
        raise ObolError(f"cached result {result_path} gives a CPU time of {cpu}; remove its folder to run it again")
    return values, cpu


def usable_cores() -> int:
    """Cores that this process may run on, which a pinned CI run limits."""
    return len(os.sched_getaffinity(0))


def job_folder(job: Job, build: Path = Path("build")) -> Path:
    """Run folder of a job, where its deck, log, result and any written file stay."""
    return Path(build) / "runs" / job_key(job, ngspice_version())


def run(jobs: list[Job], build: Path = Path("build"), workers: int | None = None, log=print) -> list[dict[str, list[float]]]:
    """Values that each job printed, in job order; stops at the first failed job."""
    return [values for values, _ in run_with_usage(jobs, build, workers, log)]


def run_with_usage(jobs: list[Job], build: Path = Path("build"), workers: int | None = None,
                   log=print, refresh: bool = False) -> list[tuple[dict[str, list[float]], Usage]]:
    """Values and cost of each job, in job order; stops at the first failed job.

    With `refresh`, every job runs again, whatever its folder holds.
    """
    workers = usable_cores() if workers is None else workers
    if workers < 1:
        raise ObolError(f"worker count must be at least 1, got {workers}")
    folders = [job_folder(job, build) for job in jobs]
    total = len(jobs)
    results: list[tuple[dict[str, list[float]], Usage] | None] = [None] * total
    finished = 0
    counts = {"run": 0, "cached": 0, "failed": 0}

    def report(index: int, text: str):
        nonlocal finished
        finished += 1
        log(f"[{finished:>{len(str(total))}}/{total}] {jobs[index].name} {text}")

    # serve finished folders from the cache
    waiting: dict[Path, list[int]] = {}
    for index, folder in enumerate(folders):
        stored = None if refresh else _cached(folder)
        if stored is not None:
            values, cpu = stored
            results[index] = (values, Usage(transients(values), cpu, True))
            counts["cached"] += 1
            report(index, "cached")
        else:
            waiting.setdefault(folder, []).append(index)

    # run the rest
    # A failure cancels the jobs not started yet; running jobs finish first.
    failure: ObolError | None = None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_execute, jobs[indices[0]], folder): indices for folder, indices in waiting.items()}
        for future in as_completed(futures):
            if future.cancelled():
                continue
            indices = futures[future]
            try:
                values, seconds, cpu = future.result()
            except ObolError as error:
                if failure is None:
                    failure = error
                    for other in futures:
                        other.cancel()
                for index in indices:
                    counts["failed"] += 1
                    report(index, "FAILED")
                continue

            # charge a shared run to its first job only
            for number, index in enumerate(indices):
                results[index] = (values, Usage(transients(values) if number == 0 else 0,
                                                cpu if number == 0 else 0.0, number > 0))
                counts["run"] += 1
                report(index, f"done {seconds:.1f} s")

    if failure is not None:
        log(f"{total} jobs: {counts['run']} run, {counts['cached']} cached, {counts['failed']} failed, "
            f"{total - finished} not started")
        raise failure
    log(f"{total} jobs: {counts['run']} run, {counts['cached']} cached")
    if any(result is None for result in results):
        raise ObolError("a job ended without a result or a failure")
    return results


# source revision

SOURCE = Path(__file__).resolve().parent


def revision(folder: Path = SOURCE) -> str:
    """The source revision, marked when tracked files differ from it."""
    def git(*arguments: str) -> subprocess.CompletedProcess:
        try:
            return subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True)
        except OSError as error:
            raise ObolError(f"no revision to name: git does not run ({error})") from None

    head = git("rev-parse", "--short=7", "HEAD")
    if head.returncode != 0 or not head.stdout.strip():
        raise ObolError(f"no revision to name: {folder} is not in a git checkout with a commit")
    changes = git("status", "--porcelain", "--untracked-files=no")
    if changes.returncode != 0:
        raise ObolError(f"no revision to name: git status failed in {folder}")
    return head.stdout.strip() + (" with local changes" if changes.stdout.strip() else "")
