"""ngspice job runner"""

import shutil
from pathlib import Path

import pytest

from obol_noise import runner
from obol_noise.errors import ObolError
from obol_noise.runner import Job

CASES = Path(__file__).parent / "cases"
STOP = 1e-9


def stage_files(folder: Path) -> dict[str, Path]:
    """Copy the RC stage and its library into a folder of its own."""
    names = ["rc_stage.sp", "rc_library.sp", "rc_parameters.sp", "rc_slow_parameters.sp"]
    for name in names:
        shutil.copy(CASES / name, folder / name)
    return {name: folder / name for name in names}


def rc_job(folder: Path, name="rc", before="", level="0.5", done="print done_0", stop=STOP) -> Job:
    files = stage_files(folder)
    deck = (CASES / "rc_deck.sp").read_text()
    for field, value in {"library": files["rc_library.sp"], "stage": files["rc_stage.sp"],
                         "before": before, "level": level, "done": done}.items():
        deck = deck.replace("{{" + field + "}}", str(value))
    return Job(name, deck, (files["rc_library.sp"], files["rc_stage.sp"]), {"done_0": stop})


def run_logged(jobs, build: Path, workers=2) -> tuple[list, list[str]]:
    lines = []

    def log(text):
        print(text)
        lines.append(text)

    return runner.run(jobs, build, workers, log), lines


def test_passing_job_returns_values_in_order(tmp_path):
    print("passing RC job")
    results, lines = run_logged([rc_job(tmp_path)], tmp_path / "build")
    delays = results[0]["delay"]
    print(f"delays {delays}")
    assert len(delays) == 2
    assert delays[1] == pytest.approx(2 * delays[0], rel=1e-9)
    assert 5e-12 < delays[0] < 20e-12
    assert results[0]["done_0"] == [pytest.approx(STOP, rel=1e-12)]
    assert lines[-1] == "1 jobs: 1 run, 0 cached"
    folder = next((tmp_path / "build" / "runs").iterdir())
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert "set strict_errorhandling" in (folder / ".spiceinit").read_text()


def test_halted_transient_fails(tmp_path):
    print("transient halted at 0.4 ns of 1 ns")
    job = rc_job(tmp_path, before="stop when time > 4e-10")
    with pytest.raises(ObolError, match=r"done_0 ended at 4\.001e-10, expected 1e-09") as caught:
        runner.run([job], tmp_path / "build", 1)
    print(caught.value)
    assert "deck.sp" in str(caught.value)
    assert "tran simulation interrupted" in str(caught.value)
    assert not list((tmp_path / "build" / "runs").glob("*/result.json"))


def test_stop_just_past_tolerance(tmp_path):
    print("declared stops just outside and just inside the print tolerance")
    with pytest.raises(ObolError, match="ended at"):
        runner.run([rc_job(tmp_path, stop=STOP * (1 + 2 * runner.STOP_TOLERANCE))], tmp_path / "build", 1)
    results = runner.run([rc_job(tmp_path, stop=STOP * (1 + 0.5 * runner.STOP_TOLERANCE))], tmp_path / "build", 1)
    assert results[0]["done_0"]


def test_failed_measure_fails(tmp_path):
    print("measure of a level the output never reaches")
    with pytest.raises(ObolError, match="error line in log") as caught:
        runner.run([rc_job(tmp_path, level="5")], tmp_path / "build", 1)
    print(caught.value)
    assert "failed" in str(caught.value)


def test_missing_done_line_fails(tmp_path):
    print("analysis that prints no end")
    with pytest.raises(ObolError, match="analysis end done_0 is missing"):
        runner.run([rc_job(tmp_path, done="")], tmp_path / "build", 1)


def test_undeclared_done_line_fails(tmp_path):
    print("analysis end that the job does not declare")
    job = rc_job(tmp_path, done="print done_0\nlet done_1 = done_0\nprint done_1")
    with pytest.raises(ObolError, match="done_1 is printed but the job declares no stop"):
        runner.run([job], tmp_path / "build", 1)


def test_unknown_command_fails(tmp_path):
    print("control line that ngspice does not know")
    with pytest.raises(ObolError, match="no such command"):
        runner.run([rc_job(tmp_path, before="frobnicate")], tmp_path / "build", 1)


def test_nonzero_exit_fails(tmp_path):
    print("deck with a device that names no model")
    job = rc_job(tmp_path)
    job.deck = job.deck.replace("x1 in out rc_stage", "x1 in out rc_stage\nq1 in out")
    with pytest.raises(ObolError, match="ngspice exited with code 1"):
        runner.run([job], tmp_path / "build", 1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("ngspice command that does not exist")
    monkeypatch.setattr(runner, "NGSPICE", str(tmp_path / "no-ngspice"))
    runner.ngspice_version.cache_clear()
    try:
        with pytest.raises(ObolError, match="ngspice not found"):
            runner.run([rc_job(tmp_path)], tmp_path / "build", 1)
    finally:
        runner.ngspice_version.cache_clear()


def test_log_error_lines_fail():
    job = Job("made up", "* made up\n.end\n", (), {"done_0": STOP})
    clean = "Circuit: * made up\nWarning: True gmin stepping failed\ndone_0 = 1.000000000000e-09\n"
    assert runner.check_log(job, clean, 0) == {"done_0": [STOP]}
    lines = ["Error: measure  delay  trig(TARG) : out of interval",
             " meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=5 rise=1 failed!",
             "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1e-22: trouble with node out",
             "run simulation(s) aborted",
             "frobnicate: no such command available in ngspice",
             "Error: no such vector delay",
             "Warning from checkvalid: vector b_high_rise_slew is not available or has zero length."]
    for line in lines:
        print(f"log line: {line}")
        with pytest.raises(ObolError, match="error line in log"):
            runner.check_log(job, clean + line + "\n", 0)
    print("value that is not a number, and one that is not finite")
    with pytest.raises(ObolError, match="holds no number"):
        runner.check_log(job, clean + "delay = 1.0e-9x\n", 0)
    with pytest.raises(ObolError, match="not a finite number"):
        runner.check_log(job, clean + "delay = nan\n", 0)


def test_job_without_checks_fails(tmp_path):
    print("job that declares no analysis end")
    with pytest.raises(ObolError, match="declares no analysis stop"):
        Job("bare", "* bare\n.end\n", (), {})


def test_cached_result_is_served_without_running(tmp_path):
    print("first run")
    build = tmp_path / "build"
    first, _ = run_logged([rc_job(tmp_path, name="first")], build)
    log_path = next((build / "runs").glob("*/deck.log"))
    written = log_path.stat().st_mtime_ns

    print("second run with one new job")
    again, lines = run_logged([rc_job(tmp_path, name="first"), rc_job(tmp_path, name="second", level="0.6")], build)
    assert again[0] == first[0]
    assert any(line.endswith("first cached") for line in lines)
    assert any("second done" in line for line in lines)
    assert lines[-1] == "2 jobs: 1 run, 1 cached"
    assert log_path.stat().st_mtime_ns == written


def test_failed_job_is_not_cached(tmp_path):
    build = tmp_path / "build"
    for attempt in (1, 2):
        print(f"failing job, attempt {attempt}")
        with pytest.raises(ObolError):
            run_logged([rc_job(tmp_path, level="5")], build, 1)
    assert not list((build / "runs").glob("*/result.json"))
    assert not list((build / "runs").glob("*/result.json.partial"))


def test_first_failure_stops_the_run(tmp_path):
    print("failing job ahead of two passing ones on one worker")
    build = tmp_path / "build"
    jobs = [rc_job(tmp_path, name="bad", level="5"), rc_job(tmp_path, name="good", level="0.6"),
            rc_job(tmp_path, name="later", level="0.7")]
    lines = []
    with pytest.raises(ObolError, match="ngspice job bad failed"):
        runner.run(jobs, build, 1, lambda text: (print(text), lines.append(text)))
    version = runner.ngspice_version()
    assert not (build / "runs" / runner.job_key(jobs[2], version)).exists()
    assert any("bad FAILED" in line for line in lines)
    assert lines[-1].startswith("3 jobs:") and "1 failed" in lines[-1]


def test_key_follows_included_files(tmp_path):
    job = rc_job(tmp_path)
    version = runner.ngspice_version()
    key = runner.job_key(job, version)
    assert runner.job_key(job, version) == key
    print(f"key {key}")

    print("value changed in the section the deck uses")
    parameters = tmp_path / "rc_parameters.sp"
    parameters.write_text(parameters.read_text().replace("1k", "1.1k"))
    changed = runner.job_key(job, version)
    assert changed != key

    print("value changed in a section the deck does not use")
    slow = tmp_path / "rc_slow_parameters.sp"
    slow.write_text(slow.read_text().replace("2k", "3k"))
    assert runner.job_key(job, version) == changed

    print("included subcircuit changed")
    stage = tmp_path / "rc_stage.sp"
    stage.write_text(stage.read_text().replace("{stage_c}", "{stage_c * 2}"))
    assert runner.job_key(job, version) != changed

    print("other ngspice version")
    assert runner.job_key(job, version + "x") != runner.job_key(job, version)


def test_key_rejects_unnamed_and_missing_includes(tmp_path):
    job = rc_job(tmp_path)
    version = runner.ngspice_version()

    print("deck includes a file that the job does not name")
    unnamed = Job("unnamed", job.deck, job.files[:1], job.checks)
    with pytest.raises(ObolError, match="which the job does not name"):
        runner.job_key(unnamed, version)

    print("library includes a file that is gone")
    (tmp_path / "rc_parameters.sp").unlink()
    with pytest.raises(ObolError, match="rc_parameters.sp does not exist"):
        runner.job_key(job, version)

    print("library section that is not there")
    relative = Job("section", job.deck.replace(" typical", " fast"), job.files, job.checks)
    with pytest.raises(ObolError, match="holds no library section fast"):
        runner.job_key(relative, version)


def test_key_rejects_relative_include(tmp_path):
    print("deck with a relative include")
    job = Job("relative", '* relative\n.include "rc_stage.sp"\n.end\n', (), {"done_0": STOP})
    with pytest.raises(ObolError, match="is not absolute"):
        runner.job_key(job, "version")


def test_garbled_cache_fails(tmp_path):
    build = tmp_path / "build"
    job = rc_job(tmp_path)
    runner.run([job], build, 1)
    result = next((build / "runs").glob("*/result.json"))
    result.write_text("{not json")
    print("garbled cached result")
    with pytest.raises(ObolError, match="is garbled"):
        runner.run([job], build, 1)


def test_pool_takes_the_usable_cores(tmp_path, monkeypatch):
    print("sizing the pool on a process pinned to cores 0 and 3 of many")
    monkeypatch.setattr(runner.os, "sched_getaffinity", lambda pid: {0, 3})
    monkeypatch.setattr(runner.os, "cpu_count", lambda: 8)
    sizes = []

    class Pool(runner.ThreadPoolExecutor):
        def __init__(self, max_workers):
            sizes.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(runner, "ThreadPoolExecutor", Pool)
    assert runner.usable_cores() == 2
    runner.run([rc_job(tmp_path)], tmp_path / "build", log=print)
    runner.run([rc_job(tmp_path, level="0.4")], tmp_path / "build", workers=1, log=print)
    assert sizes == [2, 1]


def test_job_folder_holds_the_run(tmp_path):
    print("finding a job's run folder after it ran")
    job = rc_job(tmp_path)
    runner.run([job], tmp_path / "build", 1, print)
    folder = runner.job_folder(job, tmp_path / "build")
    assert (folder / "result.json").is_file() and (folder / "deck.sp").read_text() == job.deck


def test_zero_workers_fail(tmp_path):
    print("running with no worker")
    with pytest.raises(ObolError, match="at least 1"):
        runner.run([rc_job(tmp_path)], tmp_path / "build", workers=0, log=print)


def test_ngspice_release_is_named():
    print("reading the ngspice release name")
    assert runner.ngspice_release().startswith("ngspice-")


# job cost

def repeated_done(count: int) -> str:
    """Control lines that run the transient `count` times more, each printing its end."""
    lines = ["print done_0"]
    for _ in range(count - 1):
        lines += ["tran 0.02p 1n 0 0.02p", "meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1",
                  "let done_0 = time[length(time) - 1]", "print done_0"]
    return "\n".join(lines)


def test_transients_are_counted_from_done_lines():
    print("counting done_ values of two analyses and one other value")
    assert runner.transients({"done_rise_0": [1e-9], "done_fall_0": [1e-9], "delay": [1e-12, 2e-12]}) == 2
    assert runner.transients({"done_0": [1e-9, 1e-9, 1e-9]}) == 3
    assert runner.transients({"delay": [1e-12]}) == 0


def test_usage_counts_each_transient_and_its_cpu(tmp_path):
    import resource

    build = tmp_path / "build"
    jobs = [rc_job(tmp_path, name="one"), rc_job(tmp_path, name="three", done=repeated_done(3))]
    print("running an RC job with one transient and one with three, one worker")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = runner.run_with_usage(jobs, build, 1, print)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    usages = [usage for _, usage in results]
    print(f"usage {usages}, children's CPU {children:.3f} s")
    assert children > 0.4, "the jobs are too short for the comparison to catch a factor of 2"
    assert [usage.transients for usage in usages] == [1, 3]
    assert not any(usage.cached for usage in usages)

    # compare with the children's total that the kernel keeps
    assert all(usage.cpu > 0.0 for usage in usages)
    assert sum(usage.cpu for usage in usages) == pytest.approx(children, rel=0.05, abs=0.02)

    print("serving both from the cache with their recorded cost")
    again = [usage for _, usage in runner.run_with_usage(jobs, build, 1, print)]
    assert [usage.transients for usage in again] == [1, 3]
    assert [usage.cpu for usage in again] == [usage.cpu for usage in usages]
    assert all(usage.cached for usage in again)


def test_shared_run_is_charged_once(tmp_path):
    print("two equal jobs share one run")
    job = rc_job(tmp_path)
    usages = [usage for _, usage in runner.run_with_usage([job, job], tmp_path / "build", 1, print)]
    assert [usage.transients for usage in usages] == [1, 0]
    assert usages[1].cpu == 0.0 and usages[0].cpu > 0.0


@pytest.mark.parametrize("stored", ['"cpu_seconds": -1.0', '"cpu_seconds": "x"', None])
def test_cached_result_with_a_bad_cpu_time_fails(tmp_path, stored):
    import json

    build = tmp_path / "build"
    job = rc_job(tmp_path)
    runner.run([job], build, 1)
    result = next((build / "runs").glob("*/result.json"))
    kept = json.loads(result.read_text())
    del kept["cpu_seconds"]
    text = json.dumps(kept)
    if stored:
        text = text[:-1] + ", " + stored + "}"
    result.write_text(text)
    print(f"cached result with {stored or 'no CPU time'}")
    with pytest.raises(ObolError, match="garbled|CPU time"):
        runner.run([job], build, 1)


# runs that may stop at a failure

def stopping_job(step=1e-12) -> Job:
    return Job("stopping", "* stopping\n.end\n", (), {"done_bisections": 1.0}, stop_step=step)


def run_lines(*runs) -> str:
    """Log lines of runs given as (stop, end, fired, crossing)."""
    lines = ["done_bisections = 1"]
    for stop, end, fired, crossing in runs:
        lines += [f"run_stop = {stop!r}", f"run_end = {end!r}", f"run_fired = {fired!r}", f"run_crossing = {crossing!r}"]
    return "\n".join(lines) + "\n"


def test_a_run_ends_at_its_stop_or_one_step_after_its_crossing():
    print("a run to its stop, and one whose stop fired 0.99 ps after the crossing")
    text = run_lines((2e-10, 2e-10, 0.0, 0.0), (2e-10, 7.099e-11, 1.0, 7.0e-11))
    values = runner.check_log(stopping_job(), text, 0)
    assert runner.transients(values) == 3


@pytest.mark.parametrize("run, message", [
    ((2e-10, 7.101e-11, 1.0, 7.0e-11), "not within one step"),      # 1.01 ps after the crossing
    ((2e-10, 6.99e-11, 1.0, 7.0e-11), "not within one step"),       # before the crossing
    ((2e-10, 1.5e-10, 0.0, 0.0), "its stop did not fire"),          # short without a stop
    ((2e-10, 2e-10, 0.5, 0.0), "not 0 or 1"),
])
def test_a_short_or_late_run_fails(run, message):
    print(f"run {run}: {message}")
    with pytest.raises(ObolError, match=message):
        runner.check_log(stopping_job(), run_lines((2e-10, 2e-10, 0.0, 0.0), run), 0)


def test_run_lines_must_be_complete_and_declared():
    text = run_lines((2e-10, 2e-10, 0.0, 0.0))
    with pytest.raises(ObolError, match="printed none"):
        runner.check_log(stopping_job(), "done_bisections = 1\n", 0)
    with pytest.raises(ObolError, match="1 run_stop, 0 run_end"):
        runner.check_log(stopping_job(), text.replace("run_end = 2e-10\n", ""), 0)
    with pytest.raises(ObolError, match="declares no stopping runs"):
        runner.check_log(Job("plain", "* plain\n.end\n", (), {"done_bisections": 1.0}), text, 0)
    with pytest.raises(ObolError, match="largest step must be above 0 s"):
        stopping_job(step=0.0)


def test_refresh_runs_a_cached_job_again(tmp_path):
    build = tmp_path / "build"
    print("first run, then a cached one, then a refreshed one")
    run_logged([rc_job(tmp_path)], build)
    log_path = next((build / "runs").glob("*/deck.log"))
    written = log_path.stat().st_mtime_ns
    lines = []
    runner.run_with_usage([rc_job(tmp_path)], build, 1, lines.append)
    assert lines[-1] == "1 jobs: 0 run, 1 cached" and log_path.stat().st_mtime_ns == written
    lines.clear()
    (values, usage), = runner.run_with_usage([rc_job(tmp_path)], build, 1, lines.append, refresh=True)
    assert lines[-1] == "1 jobs: 1 run, 0 cached" and not usage.cached
    assert log_path.stat().st_mtime_ns != written
