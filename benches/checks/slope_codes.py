#!/usr/bin/env python3
"""Vref over temperature at one corner and several slope codes, in the kit and silicon views, run outside CI."""

import argparse
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from lemtrimref import procedure, silicon_bench, trim_bench  # noqa: E402
from lemtrimref.measure import OPERATING_WINDOWS, MeasurementError, box_drift_ppm  # noqa: E402
from lemtrimref.ngspice import SimulationError  # noqa: E402

BUILD = ROOT / "build" / "slope_codes"
# the trim bench's folders of the last whole signoff run, for each corner's header and mixed netlist
RUN = ROOT / "build" / "signoff" / "lemtrimref" / "spec" / "trim"
SUPPLIES = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98, "fs_hot": 1.98}
SLOPE_CODES = (0, 4, 8, 12, 15)
VIEWS = ("kit", "silicon")

# one view to a worker, each running its ngspice processes one after another
WORKERS = 2

FAILURES = (trim_bench.TrimError, silicon_bench.SiliconError, SimulationError, MeasurementError, OSError)


# Circuits of the two views

def kit_circuit(folder, corner):
    """The corner's header and the mixed netlist (drawn blocks extracted) of the last signoff run."""
    source = RUN / corner
    for name in ("header.spice", "cells.spice"):
        if not (source / name).is_file():
            raise OSError(f"{source / name} is missing: run `signoff run signoff/lemtrimref.toml` first")
        shutil.copy(source / name, folder / name)
    return dict(header=folder / "header.spice", cells=folder / "cells.spice", root=ROOT), OPERATING_WINDOWS


def silicon_circuit(folder, corner):
    """The renamed circuit of the silicon bench, after its one-resistor check."""
    circuit, _ = kit_circuit(folder, corner)
    resistors, cells, top, body_nodes = silicon_bench.write_silicon(folder, circuit["header"], circuit["cells"],
                                                                    ROOT / "netlist" / "lemtrimref.spice")
    files = silicon_bench.kit_files(circuit["header"])
    silicon_bench.check_resistor(folder, f".include {circuit['header']}", resistors, body_nodes,
                                 silicon_bench.kit_quadratic(files))
    return dict(circuit, cells=cells, top=top), silicon_bench.SILICON_WINDOWS


# One curve

def slope_curve(folder, circuit, windows, slope, nominal_nodes, supply):
    """The 27 C search at one slope code, then its chosen vref code from -40 to 85 C at the supply."""
    folder.mkdir(parents=True, exist_ok=True)
    circuit = dict(circuit, slope=slope)
    by_code, nodes = trim_bench.search(folder, circuit, "search", nominal_nodes, windows)
    code = int(procedure.vref_code(by_code))

    tally = trim_bench.Tally()
    base = trim_bench.solve_point(folder, circuit, code, trim_bench.SEARCH_SUPPLY, trim_bench.SEARCH_TEMP, "base",
                                  nodes, windows)
    tally.add(base)
    if abs(base.values["vref"] - by_code[code]) > trim_bench.TREE_DROP:
        raise trim_bench.TrimError(f"vref at code {code} reads {base.values['vref'] * 1e3:.3f} mV, where its tap "
                                   f"read {by_code[code] * 1e3:.3f} mV")
    curve = trim_bench.sweep_curve(folder, circuit, code, supply, 0, base, tally, windows)
    if not np.all(np.isfinite(curve.vref)):
        raise trim_bench.TrimError("a point of the sweep has no vref")
    return code, curve, tally


def run_view(view, corner, codes):
    """Every slope code of one view: (slope code, vref code, curve, tally) and the failures."""
    folder = BUILD / corner / view
    folder.mkdir(parents=True, exist_ok=True)
    table = BUILD / corner / f"{view}.csv"
    table.unlink(missing_ok=True)
    try:
        circuit, windows = (kit_circuit if view == "kit" else silicon_circuit)(folder, corner)

        # The other codes' searches start Newton from the nominal code's nodes, as the trim bench does.
        nominal = folder / f"slope{procedure.SLOPE_NOMINAL}"
        nominal.mkdir(parents=True, exist_ok=True)
        _, nominal_nodes = trim_bench.search(nominal, dict(circuit, slope=procedure.SLOPE_NOMINAL), "nominal",
                                             None, windows)
    except FAILURES as error:
        return [], [f"{view}: {error}"]

    curves, failures = [], []
    for slope in codes:
        try:
            code, curve, tally = slope_curve(folder / f"slope{slope}", circuit, windows, slope, nominal_nodes,
                                             SUPPLIES[corner])
        except FAILURES as error:
            failures.append(f"{view}, slope code {slope}: {error}")
            continue
        curves.append((slope, code, curve, tally))

    # a view with a failed point writes no table, so that no plot is drawn from part of it
    if not failures:
        with open(table, "w") as handle:
            handle.write("view,slope_code,vref_code,temp_c,vref_mv\n")
            for slope, code, curve, _ in curves:
                handle.writelines(f"{view},{slope},{code},{temp:g},{vref * 1e3:.4f}\n"
                                  for temp, vref in zip(curve.temperature, curve.vref))
    return curves, failures


def chord(curve):
    vref = dict(zip(curve.temperature, curve.vref))
    return procedure.chord_ppm(vref[procedure.TRIM_TEMP], vref[procedure.HOT_TEMP])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(SUPPLIES), default="tt")
    parser.add_argument("--codes", default=",".join(str(code) for code in SLOPE_CODES),
                        help="slope codes, with commas between them")
    arguments = parser.parse_args()
    codes = [int(code) for code in arguments.codes.split(",")]
    if any(code not in range(procedure.SLOPE_CODES) for code in codes):
        parser.error(f"slope codes run from 0 to {procedure.SLOPE_CODES - 1}")
    corner = arguments.corner
    (BUILD / corner).mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(VIEWS, pool.map(lambda view: run_view(view, corner, codes), VIEWS)))

    print(f"{'view':<8} {'slope':>5} {'code':>4} {'vref 27C':>9} {'min':>8} {'max':>8} {'box':>7} {'chord':>7} "
          f"{'retried':>7} {'fallback':>8}")
    print(f"{'':<8} {'':>5} {'':>4} {'mV':>9} {'mV':>8} {'mV':>8} {'ppm/C':>7} {'ppm/C':>7}")
    failures = []
    for view, (curves, faults) in results.items():
        for slope, code, curve, tally in curves:
            at_trim = curve.vref[curve.temperature == procedure.TRIM_TEMP][0]
            print(f"{view:<8} {slope:>5} {code:>4} {at_trim * 1e3:>9.3f} {curve.vref.min() * 1e3:>8.3f} "
                  f"{curve.vref.max() * 1e3:>8.3f} {box_drift_ppm(curve.temperature, curve.vref):>7.2f} "
                  f"{chord(curve):>7.2f} {tally.retries:>7} {tally.fallbacks:>8}")
        target = procedure.target_chord_ppm(procedure.CURVATURE[view])
        print(f"{view:<8} chord that centres the box: {target:.2f} ppm/C")
        failures += faults

    for fault in failures:
        print(f"FAIL: {fault}", file=sys.stderr)
    if failures:
        print(f"slope codes: {len(failures)} failed, no table written for a view with a failure", file=sys.stderr)
        return 1
    print(f"wrote {', '.join(str((BUILD / corner / view).with_suffix('.csv').relative_to(ROOT)) for view in VIEWS)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
