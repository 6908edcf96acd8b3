"""ngspice runs for the benches."""

import os
import resource
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set wr_singlescale
set wr_vecnames
"""


def write_spiceinit(folder):
    """Put the benches' .spiceinit into folder, whole, for every ngspice run there.

    Runs side by side share a folder, and ngspice reads .spiceinit as it
    starts, so the file is never rewritten in place: a run that started while
    another thread truncated it would read it empty and write its waveforms
    with no vector names. A new copy goes to a file of its own and is renamed
    over the old one, which replaces it in one step.
    """
    path = Path(folder) / ".spiceinit"
    # Read without checking first, since the file can be replaced between a check and the read
    try:
        if path.read_text() == SPICEINIT:
            return
    except FileNotFoundError:
        pass
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(SPICEINIT)
    os.replace(spare, path)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no results."""


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        """The corner that signoff sets for a command bench."""
        needed = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in needed if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
        )


def run_deck(text, folder, name, outputs=()):
    """Write a deck into folder, run ngspice on it, and return its CPU seconds.

    The deck's log is folder/name.log. A non-zero exit, an error line or an
    output file that the run did not write raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(
        ["ngspice", "-b", deck.name],
        cwd=folder,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        check=False,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Reject failed runs
    errors = [line for line in result.stdout.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise SimulationError(f"{deck}: {detail} (see {log})")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SimulationError(f"{deck}: wrote no {', '.join(missing)} (see {log})")
    return cpu
