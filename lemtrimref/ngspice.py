"""Batch ngspice runs in a run folder of their own, for the project's command benches and checks."""

import re
import subprocess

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
