#!/usr/bin/env python3
"""Each CI bench once at the crossings of process, supply, temperature and passives, run outside CI."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "checks"))
from lemtrimref.ngspice import SimulationError, run_deck  # noqa: E402
from startup_extremes import Case, CheckError, include, kit_header  # noqa: E402

BUILD = ROOT / "build" / "crossings"
CELLS = ("bgr_core", "ota", "fvf_mirror", "startup", "trim")
WORKERS = 4

CROSSINGS = (
    Case("ss_cold_1v98_high", "ss", -40, 1.98, "high"),
    Case("ff_hot_1v62_low", "ff", 85, 1.62, "low"),
    Case("ss_cold_1v62_low", "ss", -40, 1.62, "low"),
    Case("ff_hot_1v98_high", "ff", 85, 1.98, "high"),
)

# deck benches and the arguments of their post
DECKS = {
    "op": [],
    "psrr": [],
    "iref": ["--sweep-from-us", "111"],
    "startup": [],
    "wakeup": [],
    "brownout": [],
    "stability": [],
}


def cells_file(folder):
    path = folder / "cells.spice"
    path.write_text("".join(include(ROOT / "netlist" / f"{cell}.spice").read_text() + "\n" for cell in CELLS))
    return path


def deck_text(bench, case, cells):
    """The bench deck with the corner header and the schematic cells in front of its own lines."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.split()[:2] == [".include", "netlist/lemtrimref.spice"]:
            line = f".include {ROOT / 'netlist' / 'lemtrimref.spice'}"
        body.append(line)
    return "\n".join([lines[0] + f", {case.name}", kit_header(case), f".include {cells}", *body]) + "\n"


def run_bench(case, bench):
    folder = BUILD / case.name / bench
    folder.mkdir(parents=True, exist_ok=True)
    cells = cells_file(folder)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    try:
        if bench == "trim":
            header = folder / "header.spice"
            header.write_text(kit_header(case) + "\n")
            environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_VDD=f"{case.vdd:g}")
            command = [sys.executable, "-m", "lemtrimref.trim_bench"]
        else:
            run_deck(folder, "run", deck_text(bench, case, cells))
            command = [sys.executable, "-m", "lemtrimref.post", bench, *DECKS[bench]]
        done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    except (CheckError, SimulationError, OSError) as error:
        return f"FAIL: {error}"
    if done.returncode != 0:
        return "FAIL: " + (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
    return " ".join(line.replace(" = ", "=") for line in done.stdout.splitlines() if " = " in line)


def main():
    jobs = [(case, bench) for case in CROSSINGS for bench in (*DECKS, "trim")]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda job: run_bench(*job), jobs))
    failed = False
    for (case, bench), result in zip(jobs, results):
        corner = f"{case.process} {case.temp:g}C {case.vdd:g}V {case.rescap}"
        print(f"{case.name:<20} {corner:<20} {bench:<10} {result}")
        failed |= result.startswith("FAIL")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
