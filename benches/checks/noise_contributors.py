#!/usr/bin/env python3
"""Largest noise contributors at vref near 1 kHz, tt corner, run outside CI."""

import argparse
import math
import re
import subprocess
import sys

# startup_extremes puts the project root on the path, so it is imported first
from startup_extremes import NETLISTS, ROOT, Case, CheckError, include, kit_header

from lemtrimref.measure import MeasurementError, check_operating_point, noise_at_nv, read_values, read_wrdata
from lemtrimref.ngspice import SimulationError, run_deck

BUILD = ROOT / "build" / "noise_contributors"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
TT = Case("tt", "tt", 27, 1.8, "nom")
BAND = (995.0, 1005.0)
SHOWN = 5
SUM_TOLERANCE = 0.01

# ngspice joins the device and its sources with "." for MOS and "_" for the rest
TOTAL = "onoise_total"
SEPARATORS = (".", "_")


# Netlists

def revision_netlists(revision):
    """Copy the netlists of a git revision into a folder of their own under build."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", f"{revision}^{{commit}}"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except subprocess.CalledProcessError as error:
        raise CheckError(f"git does not know revision {revision}: {error.stderr.strip()}") from None
    folder = BUILD / commit / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    for name in NETLISTS:
        shown = subprocess.run(["git", "show", f"{commit}:netlist/{name}.spice"], cwd=ROOT,
                               capture_output=True, text=True)
        if shown.returncode != 0:
            raise CheckError(f"{commit} has no netlist/{name}.spice: {shown.stderr.strip()}")
        (folder / f"{name}.spice").write_text(shown.stdout)
    return commit, folder


# Deck

def noise_bench():
    """The noise bench below its include, with the narrow band added after its own analysis."""
    body, found = [], {"include": 0, "wrdata": 0}
    for line in NOISE_BENCH.read_text().splitlines()[1:]:
        fields = line.split()
        if fields[:1] == [".include"]:
            found["include"] += 1
            continue
        body.append(line)
        if fields[:2] == ["wrdata", "noise.txt"]:
            found["wrdata"] += 1

            # The summary's integrated plot is current right after the analysis,
            # so print all takes the per-device totals and nothing else.
            body += [f"noise v(vref) vsupply lin 3 {BAND[0]:g} {BAND[1]:g} 1",
                     "print all > contributors.txt"]
    if any(count != 1 for count in found.values()):
        raise CheckError(f"{NOISE_BENCH}: expected one each of {', '.join(found)} lines, found {found}")
    return "\n".join(body) + "\n"


def deck(netlists, label):
    parts = [f"* lemtrimref noise contributors near 1 kHz, tt, netlists of {label}", kit_header(TT), ""]
    parts += [f".include {include(netlists / f'{name}.spice')}" for name in NETLISTS]
    parts += ["", noise_bench()]
    return "\n".join(parts)


# Reading the band

def read_print(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                value = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path}: {match[1]} is '{match[2]}'") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {match[1]} is {value}")
            values[match[1].lower()] = value
    return values


def device_totals(values):
    """Integrated output noise of each device, its separate noise sources left out."""
    names = [name for name in values if name.startswith(TOTAL) and name != TOTAL]
    prefixes = {name + separator for name in names for separator in SEPARATORS}
    devices = {}
    for name in names:
        if any(name.startswith(prefix) for prefix in prefixes):
            continue
        flicker = [values[name + separator + "1overf"] for separator in SEPARATORS
                   if name + separator + "1overf" in values]
        devices[name[len(TOTAL) + 1:]] = (values[name], flicker[0] if flicker else 0.0)
    return devices


def contributors(folder):
    check_operating_point(read_values(folder / "oppoint.txt"))

    path = folder / "contributors.txt"
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    values = read_print(path)
    if TOTAL not in values:
        raise MeasurementError(f"{path}: no vector {TOTAL}")
    devices = device_totals(values)
    if not devices:
        raise MeasurementError(f"{path}: no per-device {TOTAL} vectors")

    bandwidth = BAND[1] - BAND[0]
    total = values[TOTAL] / math.sqrt(bandwidth) * 1e9
    densities = {name: value / math.sqrt(bandwidth) * 1e9 for name, (value, _) in devices.items()}
    flicker = {name: value / math.sqrt(bandwidth) * 1e9 for name, (_, value) in devices.items()}

    summed = math.sqrt(sum(density ** 2 for density in densities.values()))
    if abs(summed - total) > SUM_TOLERANCE * total:
        raise MeasurementError(f"devices sum to {summed:.1f} nV/rtHz against a total of {total:.1f} nV/rtHz")

    # the bench's own spectrum must agree with the band
    spectrum = read_wrdata(folder / "noise.txt")
    for name in ("frequency", "onoise_spectrum"):
        if name not in spectrum:
            raise MeasurementError(f"{folder / 'noise.txt'}: no vector {name}")
    bench = noise_at_nv(spectrum["frequency"], spectrum["onoise_spectrum"], 1e3)
    if abs(bench - total) > SUM_TOLERANCE * total:
        raise MeasurementError(f"band total {total:.1f} nV/rtHz differs from the bench's {bench:.1f} nV/rtHz at 1 kHz")
    return total, summed, densities, flicker


def main():
    parser = argparse.ArgumentParser(description="Print the total noise at vref near 1 kHz and its largest contributors.")
    parser.add_argument("revision", nargs="?", help="git revision whose netlist/ files to read (default: the working tree)")
    args = parser.parse_args()

    try:
        if args.revision:
            label, netlists = revision_netlists(args.revision)
        else:
            label, netlists = "worktree", ROOT / "netlist"
        folder = BUILD / label
        folder.mkdir(parents=True, exist_ok=True)
        for stale in ("oppoint.txt", "noise.txt", "contributors.txt"):
            (folder / stale).unlink(missing_ok=True)
        run_deck(folder, "run", deck(netlists, label))
        total, summed, densities, flicker = contributors(folder)
    except (CheckError, SimulationError, MeasurementError, OSError) as error:
        print(f"noise_contributors: {error}", file=sys.stderr)
        return 1

    print(f"netlists of {label}, tt, {BAND[0]:g} to {BAND[1]:g} Hz, run in {folder.relative_to(ROOT)}")
    print(f"total {total:.1f} nV/rtHz, {len(densities)} devices summing to {summed:.1f} nV/rtHz")
    print(f"{'device':<64} {'nV/rtHz':>8} {'1/f':>8} {'share':>6}")
    for name, density in sorted(densities.items(), key=lambda item: -item[1])[:SHOWN]:
        print(f"{name:<64} {density:>8.1f} {flicker[name]:>8.1f} {100 * density ** 2 / total ** 2:>5.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
