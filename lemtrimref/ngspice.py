"""Batch ngspice runs in a run folder of their own, for the project's command benches and checks."""

import os
import re
import subprocess
from pathlib import Path

# the same start-up file that the sign-off runs of plain decks use
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# Gmin stepping after a singular-matrix warning is normal for this circuit, and
# ngspice goes on to source stepping when it fails, so only source stepping's
# failure and messages that end an analysis count. Callers check every value.
FAILURE = re.compile(r"(?i)\berror\b|could not find|aborted|timestep too small|no convergence|"
                     r"iteration limit|source stepping failed")


class SimulationError(Exception):
    """An ngspice run that ended an analysis or exited with an error."""


def run_deck(folder, name, deck):
    """Write NAME.sp into folder, run it there on one thread and return its output."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice run {name} failed: {errors[0] if errors else 'exit ' + str(done.returncode)}")
    return done.stdout


class BenchEnvironmentError(Exception):
    """A variable that signoff gives a command bench is missing or unreadable."""


def bench_environment():
    """Run folder, corner header, netlist, supply and temperature of a command bench's run."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise BenchEnvironmentError(f"{missing} is not set") from None
    except ValueError as error:
        raise BenchEnvironmentError(f"a corner value is not a number: {error}") from None
