#!/usr/bin/env python3
"""Whole-circuit start-up at the extreme crossings and with adverse OTA offset, run outside CI."""

import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

# Python puts this folder on the path, not the project root.
sys.path.insert(0, str(ROOT))
from lemtrimref.measure import MeasurementError, read_wrdata, settle_time  # noqa: E402
from lemtrimref.ngspice import SimulationError, run_deck  # noqa: E402

BUILD = ROOT / "build" / "startup_extremes"
NETLISTS = ("bgr_core", "ota", "fvf_mirror", "startup", "trim", "lemtrimref")
RAMP_END = 10e-6
SETTLE_BAND = 0.01
NEAR_ZERO = 0.1
WORKERS = 4
OFFSET = 6e-3
SEED = 1

PROBES = ("v(vdd)", "v(vref)", "i(vsupply)", "v(xdut.xloops.na)", "v(xdut.xloops.y)", "v(xdut.ctl)",
          "v(xdut.lv)", "v(xdut.xloops.start)", "v(xdut.xloops.xstartup.vrep)")

STARTUP_BENCH = ROOT / "benches" / "startup.sp"


@dataclass
class Case:
    name: str
    process: str
    temp: float
    vdd: float
    rescap: str
    offset: float = 0.0
    seed: int | None = None


CASES = (
    Case("tt_nominal", "tt", 27, 1.8, "nom"),
    Case("ss_cold_1v98_high", "ss", -40, 1.98, "high"),
    Case("ff_hot_1v62_low", "ff", 85, 1.62, "low"),
    Case("ss_cold_1v62_low_offset", "ss", -40, 1.62, "low", offset=OFFSET),
    Case("tt_offset", "tt", 27, 1.8, "nom", offset=OFFSET),
    Case("tt_mismatch_offset", "tt", 27, 1.8, "nom", offset=OFFSET, seed=SEED),
)


class CheckError(Exception):
    pass


# Limits of the startup bench

def startup_limits():
    specs = tomllib.loads((ROOT / "signoff" / "lemtrimref.limits.toml").read_text())["spec"]
    rows = {row["name"]: row for row in specs}
    try:
        return rows["startup_settle"]["max"] * 1e-6, rows["startup_level"]["min"] * 1e-3
    except KeyError as missing:
        raise CheckError(f"limits file has no startup row or bound {missing}") from None


# Deck

def kit_header(case):
    try:
        kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    except KeyError:
        raise CheckError("PDK_ROOT is not set") from None
    rescap = "res_typical__cap_typical" if case.rescap == "nom" else f"res_{case.rescap}__cap_{case.rescap}"
    files = [f"continuous/parameters_fet_{case.process}.spice",
             f"continuous/parameters_res_{case.rescap}.spice",
             f"continuous/parameters_cap_{case.rescap}.spice",
             "continuous/models_global.spice",
             "continuous/models_fet.spice",
             "continuous/models_bjt.spice",
             "continuous/models_diodes.spice",
             "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice",
             f"corners/{case.process}.spice",
             f"corners/{case.process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={0 if case.seed is None else 1}",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {include(kit / name)}" for name in files]
    lines += [f".option seed={1 if case.seed is None else case.seed}",
              f".temp {case.temp:g}",
              f".param vdd={case.vdd:g}"]
    return "\n".join(lines)


def include(path):
    if not path.is_file():
        raise CheckError(f"include {path} does not exist")
    return path


def logical_lines(path):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CheckError(f"{path}: continuation without a line before it")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(lines, name, path):
    """Pins and body of one .subckt."""
    for start, line in enumerate(lines):
        fields = line.split()
        if fields[0].lower() == ".subckt" and fields[1].lower() == name:
            for end in range(start + 1, len(lines)):
                if lines[end].split()[0].lower() == ".ends":
                    return fields[2:], lines[start + 1:end]
            raise CheckError(f"{path}: .subckt {name} has no .ends")
    raise CheckError(f"{path}: no .subckt {name}")


def only_instance(body, cell, path):
    found = [index for index, line in enumerate(body)
             if line[0].lower() == "x" and line.split()[-1].lower() == cell]
    if len(found) != 1:
        raise CheckError(f"{path}: expected one instance of {cell}, found {len(found)}")
    return found[0]


def offset_subcircuits(offset):
    """lemtrimref_loops and lemtrimref copied from the netlist, with a source in series with the OTA's inp."""
    ota_path, top_path = ROOT / "netlist" / "ota.spice", ROOT / "netlist" / "lemtrimref.spice"
    ota_pins, _ = subcircuit(logical_lines(ota_path), "ota", ota_path)
    if "inp" not in ota_pins:
        raise CheckError(f"{ota_path}: the ota has no pin inp")
    top_lines = logical_lines(top_path)
    loop_pins, loop_body = subcircuit(top_lines, "lemtrimref_loops", top_path)
    top_pins, top_body = subcircuit(top_lines, "lemtrimref", top_path)

    # move the OTA's inp onto its own node
    index = only_instance(loop_body, "ota", top_path)
    fields = loop_body[index].split()
    if len(fields) != len(ota_pins) + 2:
        raise CheckError(f"{top_path}: '{loop_body[index]}' does not match the ota's {len(ota_pins)} pins")
    tap = fields[1 + ota_pins.index("inp")]
    fields[1 + ota_pins.index("inp")] = f"{tap}_ota"
    loop_body[index] = " ".join(fields)

    # The OTA's inp sits the offset below the tap, so the OTA sees the other
    # input that much higher and pulls ctl down while the core is off.
    loop_body.append(f"Voffset {tap} {tap}_ota dc {offset:g}")

    index = only_instance(top_body, "lemtrimref_loops", top_path)
    fields = top_body[index].split()
    fields[-1] = "lemtrimref_loops_offset"
    top_body[index] = " ".join(fields)

    return "\n".join([f".subckt lemtrimref_loops_offset {' '.join(loop_pins)}", *loop_body,
                      ".ends lemtrimref_loops_offset", "",
                      f".subckt lemtrimref_offset {' '.join(top_pins)}", *top_body, ".ends lemtrimref_offset"])


def deck(case):
    title = (f"* lemtrimref start-up, {case.process}, {case.temp:g} C, {case.vdd:g} V, "
             f"res and cap {case.rescap}")
    if case.offset:
        title += f", {case.offset * 1e3:g} mV adverse OTA offset"
    if case.seed is not None:
        title += f", mismatch seed {case.seed}"
    parts = [title, kit_header(case), ""]
    parts += [f".include {include(ROOT / 'netlist' / f'{name}.spice')}" for name in NETLISTS]
    top = "lemtrimref"
    if case.offset:
        parts += ["", offset_subcircuits(case.offset)]
        top = "lemtrimref_offset"
    parts += ["", startup_bench(top)]
    return "\n".join(parts)


def startup_bench(top):
    """The CI startup deck below its include, with the top cell swapped and more nodes saved."""
    lines = STARTUP_BENCH.read_text().splitlines()
    probes = " ".join(PROBES)
    body, swapped = [], {"include": 0, "dut": 0, "save": 0, "wrdata": 0}
    for line in lines[1:]:
        fields = line.split()
        if fields[:1] == [".include"]:
            swapped["include"] += 1
            continue
        if fields[:1] == ["Xdut"] and fields[-1] == "lemtrimref":
            line = " ".join(fields[:-1] + [top])
            swapped["dut"] += 1
        elif fields[:1] == ["save"]:
            line = f"save {probes}"
            swapped["save"] += 1
        elif fields[:2] == ["wrdata", "startup.txt"]:
            line = f"wrdata startup.txt {probes}"
            swapped["wrdata"] += 1
        body.append(line)
    if any(count != 1 for count in swapped.values()):
        raise CheckError(f"{STARTUP_BENCH}: expected one each of {', '.join(swapped)} lines, found {swapped}")
    return "\n".join(body) + "\n"


# Run and measure

def run(case):
    folder = BUILD / case.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "startup.txt").unlink(missing_ok=True)
    run_deck(folder, "run", deck(case))
    return folder


def column(data, name, path):
    if name not in data:
        raise MeasurementError(f"{path}: no column '{name}'")
    return data[name]


def figures(folder):
    path = folder / "startup.txt"
    data = read_wrdata(path)
    time, vdd, vref, supply = (column(data, name, path) for name in ("time", "v(vdd)", "v(vref)", "i(vsupply)"))
    na, vrep, start = (column(data, f"v(xdut.xloops.{node})", path) for node in ("na", "xstartup.vrep", "start"))

    if not time[0] < RAMP_END < time[-1]:
        raise MeasurementError(f"{path}: ramp end lies outside the record")
    if np.max(np.abs(vdd[time >= RAMP_END] - vdd[-1])) > 0.01 * abs(vdd[-1]):
        raise MeasurementError(f"{path}: v(vdd) still moves after the ramp")

    # The start node follows a supply of a few mV at first, so pulses are
    # counted against half the final supply, not against the ramp.
    running = start > 0.5 * vdd[-1]
    pulses = int(np.count_nonzero(running[1:] & ~running[:-1])) + int(running[0])

    result = {"vref_final_mv": vref[-1] * 1e3,
              "vref_peak_mv": vref[time >= RAMP_END].max() * 1e3,
              "idd_ua": -supply[-1] * 1e6,
              "release_mv": (na[-1] - vrep[-1]) * 1e3,
              "restarts": max(pulses - 1, 0),
              "near_zero": bool(np.max(np.abs(vref[time >= 0.9 * time[-1]])) < NEAR_ZERO)}
    try:
        result["settle_us"] = settle_time(time, vref, RAMP_END, SETTLE_BAND) * 1e6
    except MeasurementError as error:
        result["error"] = f"{path}: {error}"
    return result


def check(case, limits):
    try:
        result = figures(run(case))
    except (CheckError, SimulationError, MeasurementError, OSError) as error:
        return {"error": str(error)}
    settle_max, level_min = limits
    faults = []
    if result["near_zero"]:
        faults.append("vref rests near zero")
    if "error" in result:
        faults.append(result["error"])
    elif result["settle_us"] > settle_max * 1e6:
        faults.append(f"settles in {result['settle_us']:.1f} us, over {settle_max * 1e6:g} us")
    if result["vref_final_mv"] < level_min * 1e3:
        faults.append(f"final vref {result['vref_final_mv']:.1f} mV is under {level_min * 1e3:g} mV")
    result["faults"] = faults
    return result


def main():
    try:
        limits = startup_limits()
    except (CheckError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"startup_extremes: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda case: check(case, limits), CASES))

    print(f"{'case':<26} {'corner':<19} {'offset':>7} {'seed':>4} {'settle_us':>9} {'vref_mv':>8} "
          f"{'peak_mv':>8} {'idd_ua':>7} {'na_vrep_mv':>10} {'restarts':>8} {'near_zero':>9}  result")
    failed = False
    for case, result in zip(CASES, results):
        corner = f"{case.process} {case.temp:g}C {case.vdd:g}V {case.rescap}"
        seed = "-" if case.seed is None else str(case.seed)
        if "faults" not in result:
            failed = True
            print(f"{case.name:<26} {corner:<19} {case.offset * 1e3:>5g}mV {seed:>4} {'-':>9} {'-':>8} "
                  f"{'-':>8} {'-':>7} {'-':>10} {'-':>8} {'-':>9}  FAIL: {result['error']}")
            continue
        settle = f"{result['settle_us']:.2f}" if "settle_us" in result else "-"
        verdict = "pass" if not result["faults"] else "FAIL: " + "; ".join(result["faults"])
        failed |= bool(result["faults"])
        print(f"{case.name:<26} {corner:<19} {case.offset * 1e3:>5g}mV {seed:>4} {settle:>9} "
              f"{result['vref_final_mv']:>8.2f} {result['vref_peak_mv']:>8.1f} {result['idd_ua']:>7.2f} "
              f"{result['release_mv']:>10.1f} {result['restarts']:>8} "
              f"{'yes' if result['near_zero'] else 'no':>9}  {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
