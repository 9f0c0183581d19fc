"""Writer of the inv_1 pulse log"""

import hashlib
import re
import tempfile
from pathlib import Path

from obol_noise import kit, runner
from obol_noise.errors import ObolError

LOG = Path(__file__).with_name("pulse_inv_1.txt")
COMMAND = "python3 -m tests.cases.make_pulse_log"
DIGEST_LINE = re.compile(r"^\* Deck sha256 ([0-9a-f]{64}), kit paths from \$PDK_ROOT$", re.MULTILINE)


def deck_digest(deck: str) -> str:
    """sha256 of a deck's text with each kit file named from $PDK_ROOT, so that it holds on any machine."""
    for path in (kit.model_library(), kit.cell_netlist()):
        deck = deck.replace(str(path.resolve()), "$PDK_ROOT/" + str(path.relative_to(kit.pdk_root())))
    return hashlib.sha256(deck.encode()).hexdigest()


def logged_digest(text: str) -> str:
    """The deck digest that a written log's header gives."""
    found = DIGEST_LINE.findall(text)
    if len(found) != 1:
        raise ObolError(f"the log's header gives {len(found)} deck digests, not one")
    return found[0]


def header(deck: str) -> str:
    """Comment lines that name the command, revision, ngspice release and deck of a log.

    The runner reads every line of the log, so no line here may look like a value line
    or carry a word of its failure patterns.
    """
    lines = [
        "* Generated file: the ngspice log of inv_1_job() in tests/test_reference.py",
        f"* Written by {COMMAND} from the repository root",
        f"* Source: revision {runner.revision()} with {runner.ngspice_release()}",
        f"* Deck sha256 {deck_digest(deck)}, kit paths from $PDK_ROOT",
    ]
    return "\n".join(lines) + "\n"


def main() -> None:
    from tests.test_reference import inv_1_job

    # run the job in a fresh folder, so that ngspice writes the log now
    job = inv_1_job()
    with tempfile.TemporaryDirectory(prefix="obol-pulse-log-") as folder:
        print(f"running {job.name} in ngspice")
        runner.run([job], Path(folder), 1)
        log = (runner.job_folder(job, Path(folder)) / "deck.log").read_text()

    # write the header and the log
    LOG.write_text(header(job.deck) + log)
    print(f"wrote {LOG}")


if __name__ == "__main__":
    main()
