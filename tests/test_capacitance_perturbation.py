"""Critical durations with the Newton matrix's capacitances perturbed"""

import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

import obol_noise
from obol_noise.noise import bisection, solver_check, table_checks, windows
from obol_noise.noise.bisection import Bisection
from obol_noise.errors import ObolError

HERE = Path(__file__).resolve().parent
PATCH = HERE / "cases" / "capacitances_perturbed.patch"

# A tenth of the 2 ps floor is finer than the check's 0.25 ps resolution, so both copies bisect
# 16 times finer. The check's own durations are replayed from the first pulses of each bisection.
RESOLUTION = bisection.DURATION_RESOLUTION / 16
SHARE_LIMIT = 0.1

# marks of the lines that the measuring process prints
ROW = "bisection "
SOLVER = "solver from "


@dataclass
class Measured:
    """One bisection of one copy, with the steps, rejected steps and Newton iterations of each pulse."""
    polarity: str
    height: float
    result: Bisection
    counts: list[tuple[int, int, int]]
    rest: dict[str, float]


def requests() -> list[tuple[solver_check.Case, object]]:
    """The CI case of each polarity with each of its bisections, as the check runs them."""
    return [(case, request) for case in solver_check.cases(solver_check.CI_CASES)
            for request in solver_check.requests_of(case, solver_check.CONDITION.vdd)]


def measure(build: Path) -> None:
    """Bisect the CI case's critical durations in this process's package and print each bisection."""
    from obol_noise import netlist
    from obol_noise.noise import solver

    print(SOLVER + str(Path(solver.__file__).resolve()), flush=True)
    vdd = solver_check.CONDITION.vdd
    temp = solver_check.CONDITION.temp
    device_tables, floor = table_checks.load_tables(temp, build, workers=2, log=lambda text: None)
    circuits = {}
    for case, request in requests():
        # take the window that ngspice measures for the case and one circuit for both heights
        settle = windows.find(list(floor.measured), case.group, case.polarity, case.load, temp).settle
        if case not in circuits:
            circuits[case] = solver.build_circuit(netlist.read_cell(case.cell), case.group, device_tables, vdd,
                                                  case.load)

        outcomes = []
        found = solver_check.solver_bisection(circuits[case], request, settle, outcomes.append, RESOLUTION)
        row = {"polarity": case.polarity, "height": request.height, "outcome": found.outcome, "low": found.low,
               "high": found.high, "steps": found.steps, "tried": found.tried,
               "counts": [(outcome.steps, outcome.rejected, outcome.newton) for outcome in outcomes],
               "rest": outcomes[0].dc}
        print(f"{case.polarity} {request.height:g} V: {found.describe(1e-12, 'ps')} in {len(outcomes)} pulses, "
              f"{sum(outcome.newton for outcome in outcomes)} Newton iterations", flush=True)
        print(ROW + json.dumps(row), flush=True)


def read_rows(text: str, where: str) -> dict[tuple[str, float], Measured]:
    """The bisections that a measuring process printed, one for each request of the CI case."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith(ROW):
            continue
        try:
            row = json.loads(line[len(ROW):])
            tried = [(float(duration), bool(failed)) for duration, failed in row["tried"]]
            result = Bisection(int(row["outcome"]), float(row["low"]), float(row["high"]), int(row["steps"]), tried)
            counts = [(int(steps), int(rejected), int(newton)) for steps, rejected, newton in row["counts"]]
            measured = Measured(row["polarity"], float(row["height"]), result, counts,
                                {net: float(value) for net, value in row["rest"].items()})
        except (ValueError, KeyError, TypeError) as error:
            raise ObolError(f"{where}: garbled line {line[:200]!r} ({error})") from None
        if len(counts) != len(tried):
            raise ObolError(f"{where}: {len(tried)} pulses tried, {len(counts)} counted")
        rows[(measured.polarity, measured.height)] = measured
    wanted = [(case.polarity, request.height) for case, request in requests()]
    missing = [f"{polarity} at {height:g} V" for polarity, height in wanted if (polarity, height) not in rows]
    if missing:
        raise ObolError(f"{where}: no bisection {', '.join(missing)}")
    return {key: rows[key] for key in wanted}


def shift(original: Measured, patched: Measured) -> tuple[solver_check.DurationFigure, list[str]]:
    """The patched duration against the original one, which takes ngspice's place in the check's figure."""
    case = next(case for case, _ in requests() if case.polarity == original.polarity)
    figure = solver_check.DurationFigure(case, original.height, patched.result, original.result)
    if not original.result.converged:
        return figure, [f"the original bisection found {original.result.describe()}"]
    if patched.result.outcome != original.result.outcome:
        return figure, [f"the patched duration is {patched.result.describe()} where the original is "
                        f"{original.result.describe()}"]
    if not figure.share < SHARE_LIMIT:
        return figure, [f"the duration moves by {figure.error * 1e12:+.3f} ps, {figure.share:.3f} of its "
                        f"{figure.bound * 1e12:.2f} ps bound, not below {SHARE_LIMIT:g}"]
    return figure, []


def shared_counts(original: Measured, patched: Measured) -> list[tuple[float, tuple, tuple]]:
    """Each pulse that both copies ran at the same place of the bisection, with both copies' counts."""
    return [(duration, own, other) for (duration, _), (again, _), own, other
            in zip(original.result.tried, patched.result.tried, original.counts, patched.counts) if duration == again]


def same_behaviour(originals: list[Measured], patches: list[Measured]) -> bool:
    """Whether every pulse that both copies ran took the same steps, rejected steps and Newton iterations."""
    return all(own == other for original, patched in zip(originals, patches)
               for _, own, other in shared_counts(original, patched))


def _duration(result: Bisection) -> str:
    return f"{result.critical * 1e12:.3f} ps" if result.converged else result.describe()


def _start(root: Path, environment: dict, build: Path, log: Path) -> subprocess.Popen:
    # run this file as a script on the package under root
    command = [sys.executable, str(Path(__file__).resolve()), str(build)]
    with log.open("w") as output:
        return subprocess.Popen(command, cwd=root, env=dict(environment, PYTHONPATH=str(root)), stdout=output,
                                stderr=subprocess.STDOUT, text=True)


def _finish(process: subprocess.Popen, root: Path, log: Path) -> dict[tuple[str, float], Measured]:
    status = process.wait()
    text = log.read_text()
    print(f"package under {root}:")
    print("\n".join(line for line in text.splitlines() if not line.startswith(ROW))[-3000:])
    assert status == 0, f"the measurement under {root} failed with {status}:\n{text[-4000:]}"
    assert f"{SOLVER}{root / 'obol_noise' / 'noise' / 'solver.py'}" in text, f"the package under {root} was not imported"
    return read_rows(text, f"measurement under {root}")


def test_perturbed_capacitances_hardly_move_the_critical_durations(tmp_path):
    package = Path(obol_noise.__file__).resolve().parent
    repository = package.parent
    build = repository / "build"
    folder = tmp_path.resolve()
    copy = folder / "repository"
    print("copying", package, "to", copy)
    shutil.copytree(package, copy / "obol_noise", ignore=shutil.ignore_patterns("__pycache__"))

    # apply without fuzz, so a patch that no longer fits the source must be remade
    print("applying", PATCH)
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(PATCH)], cwd=copy,
                             capture_output=True, text=True)
    print(applied.stdout)
    assert applied.returncode == 0, f"{PATCH.name} does not apply:\n{applied.stdout}{applied.stderr}"

    # sweep the tables and measure their windows here where missing, so that both processes only read them
    print("reading the device tables under", build)
    table_checks.load_tables(solver_check.CONDITION.temp, build, workers=2)

    # bisect in both at once, the patched copy compiling into a cache of its own
    kernels = folder / "kernels"
    print("bisecting in the package as found, kernels from the default cache, and in the patched copy, "
          "compiling its kernels into", kernels)
    patched_run = _start(copy, dict(os.environ, NUMBA_CACHE_DIR=str(kernels)), build, folder / "patched.log")
    try:
        original_run = _start(repository, dict(os.environ), build, folder / "original.log")
        originals = _finish(original_run, repository, folder / "original.log")
        patches = _finish(patched_run, copy, folder / "patched.log")
    finally:
        # end the patched run where the original one failed first
        if patched_run.poll() is None:
            patched_run.kill()
            patched_run.wait()

    # compare the durations
    problems = []
    for key, original in originals.items():
        patched = patches[key]
        figure, found = shift(original, patched)
        replayed = [bisection.replay(bisection.SHORTEST, bisection.LONGEST, bisection.DURATION_RESOLUTION,
                                     measured.result.tried, f"{name} {figure.case.label} at {figure.height:g} V")[0]
                    for name, measured in (("original", original), ("patched", patched))]
        rest = max(abs(patched.rest[net] - value) for net, value in original.rest.items())
        error = "-" if figure.error is None else f"{figure.error * 1e12:+.3f} ps"
        share = "-" if figure.share is None else f"{figure.share:.3f}"
        print(f"{figure.case.label} at {figure.height:g} V, bisected to {RESOLUTION * 1e12:.4f} ps: original "
              f"{_duration(original.result)}, patched {_duration(patched.result)}, difference {error}, {share} of "
              f"the {figure.bound * 1e12:.2f} ps bound; at the check's resolution {replayed[0].describe()} and "
              f"{replayed[1].describe()}; rest states differ by {rest:.2e} V")
        problems += [f"{figure.case.label} at {figure.height:g} V: {text}" for text in found]

    # the patch must change the solver's work on the pulses that both copies ran
    for (polarity, height), original in originals.items():
        shared = shared_counts(original, patches[(polarity, height)])
        differing = sum(1 for _, own, other in shared if own != other)
        print(f"{polarity} {height:g} V: {len(shared)} pulses run by both, {differing} with other counts; steps, "
              f"rejected steps and Newton iterations {tuple(map(sum, zip(*(own for _, own, _ in shared))))} as found, "
              f"{tuple(map(sum, zip(*(other for _, _, other in shared))))} patched")
    assert not same_behaviour(list(originals.values()), list(patches.values())), \
        "the patched copy takes the same steps and Newton iterations on every pulse that both copies ran"
    assert not problems, "; ".join(problems)


# comparison and reader

def _measured(polarity: str, high: float, outcome: int = bisection.CONVERGED, counts=((40, 2, 50),)) -> Measured:
    tried = [(bisection.SHORTEST, False)] + [(high, True)] * (len(counts) - 1)
    return Measured(polarity, 1.8, Bisection(outcome, high - RESOLUTION, high, 20, tried[:len(counts)]),
                    list(counts), {"Y": 1.8})


@pytest.mark.parametrize("original, patched, moved", [
    (40e-12, 40.199e-12, False), (40e-12, 40.201e-12, True), (40e-12, 39.801e-12, False), (40e-12, 39.799e-12, True),
    (100e-12, 100.499e-12, False), (100e-12, 100.501e-12, True), (100e-12, 99.501e-12, False),
    (100e-12, 99.499e-12, True)])
def test_share_just_inside_and_just_past_a_tenth_of_the_bound(original, patched, moved):
    figure, problems = shift(_measured("rise", original), _measured("rise", patched))
    print(f"{original * 1e12:g} ps against {patched * 1e12:g} ps: {figure.share:.4f} of {figure.bound * 1e12:g} ps",
          problems)
    assert bool(problems) == moved


def test_other_outcomes_fail_in_both_orders():
    converged = _measured("fall", 40e-12)
    passing = _measured("fall", bisection.LONGEST, bisection.HIGH_PASSES)
    print("original converged, patched never fails")
    assert "patched duration is none by 2000 ps" in shift(converged, passing)[1][0]
    print("original never fails, patched converged")
    assert "original bisection found none by 2000 ps" in shift(passing, converged)[1][0]
    print("neither fails, which stops the comparison")
    with pytest.raises(ObolError, match="the solver and ngspice both end at a range end"):
        shift(passing, passing)


def test_equal_counts_are_the_same_behaviour():
    original = [_measured("rise", 40e-12, counts=((40, 2, 50), (30, 0, 33)))]
    print("equal counts on both shared pulses")
    assert same_behaviour(original, [_measured("rise", 40e-12, counts=((40, 2, 50), (30, 0, 33)))])
    print("one more Newton iteration on the second pulse, in both orders")
    other = [_measured("rise", 40e-12, counts=((40, 2, 50), (30, 0, 34)))]
    assert not same_behaviour(original, other) and not same_behaviour(other, original)
    print("a pulse at another duration is not shared")
    moved = [_measured("rise", 41e-12, counts=((40, 2, 50), (30, 0, 34)))]
    assert same_behaviour(original, moved)


def test_garbled_or_missing_rows_fail():
    rows = [ROW + json.dumps({"polarity": case.polarity, "height": request.height, "outcome": 0, "low": 3.9e-11,
                              "high": 4e-11, "steps": 17, "tried": [[1e-11, False], [2e-9, True]],
                              "counts": [[40, 2, 50], [30, 0, 33]], "rest": {"Y": 1.8}})
            for case, request in requests()]
    print(len(rows), "rows read back")
    assert len(read_rows("\n".join(["progress"] + rows), "whole")) == len(rows)

    print("one row missing")
    with pytest.raises(ObolError, match="no bisection fall at 1.08 V"):
        read_rows("\n".join(rows[:-1]), "short")
    print("one row cut short")
    with pytest.raises(ObolError, match="garbled line"):
        read_rows("\n".join(rows[:-1] + [rows[-1][:-20]]), "cut")
    print("a pulse without counts")
    with pytest.raises(ObolError, match="2 pulses tried, 1 counted"):
        read_rows("\n".join(rows[:-1] + [rows[-1].replace("[40, 2, 50], ", "")]), "uncounted")
    print("no rows")
    with pytest.raises(ObolError, match="no bisection rise at 1.8 V"):
        read_rows("", "empty")


if __name__ == "__main__":
    measure(Path(sys.argv[1]))
