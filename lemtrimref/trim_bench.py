"""Trim bench: code search at 27 C and 1.8 V, then Vref over temperature and supply at that code."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lemtrimref.measure import MeasurementError, box_drift_ppm, check_operating_point, worst_error_mv
from lemtrimref.ngspice import SimulationError, run_deck

TARGET = 0.600
CODES = range(32)
CODE_NOMINAL = 16
SEARCH_TEMP = 27.0
SEARCH_SUPPLY = 1.8
SUPPLIES = (1.62, 1.8, 1.98)
TEMP_LOW, TEMP_HIGH = -40.0, 85.0

# walked outwards from 27 C, about 12.5 C a step
TEMPS_UP = (39.5, 52.0, 64.5, 77.0, 85.0)
TEMPS_DOWN = (14.5, 2.0, -10.5, -23.0, -35.5, -40.0)

# a code step is about 1.96 mV; a 12.5 C step moves vref by about 1 mV at most
STEP_MV = (1.0, 3.0)
TEMP_JUMP_MV = 3.0
TREE_DROP = 1e-4

# The first point is a start-up transient with the sources on at once. Every
# later point starts Newton from its neighbour's node voltages, and only if
# that and gmin and source stepping all fail does ngspice fall back to a
# transient from zero, which the window and jump checks then judge.
OPTRAN_START = "optran 0 0 0 100n 100u 0"
OPTRAN_CONTINUE = "optran 1 1 1 100n 100u 0"
FALLBACK = "Transient op started"

# supply walked from 1.8 V at 27 C in steps of at most 45 mV
SUPPLY_STEP = 0.045

# Nodes that a source drives take no node set, and neither do the code pins,
# the tree and vref, which the code sets. A node set from another code put
# the tree on a false point (vref at -0.57 V) on one mismatch sample.
DRIVEN = {"vsupply", "irefload", "code0", "code1", "code2", "code3", "code4", "vref"}
CODED = re.compile(r"(^|\.)trim[0-4]$|xtrim\.(trimb|pick)")

CIRCUIT = """* lemtrimref trim run
.include {header}
.include {cells}
.include {root}/netlist/lemtrimref.spice
Vsupply vsupply 0 dc {supply}
Rsupply vsupply vdd 10

{code_sources}
Rtrim4 code4 trim4 1k
Rtrim3 code3 trim3 1k
Rtrim2 code2 trim2 1k
Rtrim1 code1 trim1 1k
Rtrim0 code0 trim0 1k

XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* next stage on iref: a bias input's nfet diode, near 0.5 V at 2 uA, and its wiring
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 lemtrimref
{nodeset}
.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
option temp={temp}
{control}
.endc
.end
"""

POINT = """{optran}
op
echo "vref = $&v(vref)"
echo "iref = $&i(viref)"
echo "na = $&v(xdut.xloops.na)"
print all > {name}.nodes"""


class TrimError(Exception):
    pass


def code_sources(code, supply):
    """The five code pins, each driven to vss or to the supply."""
    return "\n".join(f"Vcode{bit} code{bit} 0 dc {supply if code >> bit & 1 else 0}" for bit in reversed(range(5)))


def nodeset_lines(nodes):
    """.nodeset lines for every node voltage of a neighbouring solution."""
    names = [name for name in nodes if name not in DRIVEN and not CODED.search(name)]
    return "\n".join(f".nodeset v({name})={nodes[name]:.10g}" for name in names)


def deck(circuit, code, supply, temp, control, nodes=None):
    return CIRCUIT.format(**circuit, code_sources=code_sources(code, supply), supply=supply, temp=temp,
                          control=control, nodeset=nodeset_lines(nodes) if nodes else "")


def printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise TrimError(f"expected one value of {name}, found {len(found)}")
    return float(found[0])


def read_nodes(path):
    """Node voltages from ngspice's 'print all', leaving out device-internal nodes and branch currents."""
    nodes = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or "(" in name:
            continue
        nodes[name] = float(value)
    if "vref" not in nodes:
        raise TrimError(f"{path} holds no node voltage of vref")
    return nodes


def solve_point(folder, circuit, code, supply, temp, name, nodes=None):
    """One operating point, from a start-up transient or continued from a neighbour's nodes."""
    optran = OPTRAN_CONTINUE if nodes else OPTRAN_START
    text = run_deck(folder, name, deck(circuit, code, supply, temp, POINT.format(optran=optran, name=name), nodes))
    values = {key: printed(text, key) for key in ("vref", "iref", "na")}
    check_operating_point(values)
    fallback = bool(nodes) and FALLBACK in (folder / f"{name}.log").read_text()
    return values, read_nodes(folder / f"{name}.nodes"), fallback


def held_point(folder, circuit, code, supply, temp, name, nodes, previous):
    """A point checked against its neighbour's vref."""
    values, nodes, fallback = solve_point(folder, circuit, code, supply, temp, name, nodes)
    jump = abs(values["vref"] - previous) * 1e3
    if jump > TEMP_JUMP_MV:
        raise TrimError(f"vref jumps {jump:.2f} mV between neighbouring points at {supply:g} V and {temp:g} C, "
                        "so a point is false")
    return values, nodes, fallback


def continued_point(folder, circuit, code, step, name, nodes, previous, last):
    """One point continued from its neighbour.

    A step that fails is taken again in two halves, and then from a start-up
    transient at that point, because a res_xhigh_po body can overflow on a
    Newton step that lands far off. Every try keeps the window and jump checks.
    """
    supply, temp = step
    faults = []
    try:
        return held_point(folder, circuit, code, supply, temp, name, nodes, previous) + (0,)
    except (TrimError, SimulationError, MeasurementError) as error:
        faults.append(f"continued: {error}")
    try:
        middle = ((supply + last[0]) / 2, (temp + last[1]) / 2)
        _, half_nodes, _ = held_point(folder, circuit, code, *middle, f"{name}h", nodes, previous)
        return held_point(folder, circuit, code, supply, temp, f"{name}b", half_nodes, previous) + (1,)
    except (TrimError, SimulationError, MeasurementError) as error:
        faults.append(f"in two halves: {error}")
    try:
        return held_point(folder, circuit, code, supply, temp, f"{name}t", None, previous) + (1,)
    except (TrimError, SimulationError, MeasurementError) as error:
        faults.append(f"from a start-up transient: {error}")
    raise TrimError(f"no point at {supply:g} V and {temp:g} C: " + "; ".join(faults))


def walk(folder, circuit, code, steps, nodes, previous, name, start):
    """Points along (supply, temp) steps, each continued from the one before and held against it."""
    points, fallbacks, retries, last = [], 0, 0, start
    for index, step in enumerate(steps):
        values, nodes, fallback, retried = continued_point(folder, circuit, code, step, f"{name}{index}", nodes,
                                                           previous, last)
        previous, last = values["vref"], step
        points.append((*step, previous))
        fallbacks += fallback
        retries += retried
    return points, nodes, fallbacks, retries


def sweep_supply(folder, circuit, code, supply, index, base_nodes, base_vref):
    """vref from -40 to 85 C at one supply, walked there from the 1.8 V, 27 C point and then outwards."""
    count = int(np.ceil(round(abs(supply - SEARCH_SUPPLY) / SUPPLY_STEP, 6)))
    supplies = [SEARCH_SUPPLY + (supply - SEARCH_SUPPLY) * (step + 1) / count for step in range(count)]
    to_supply, first_nodes, fallbacks, retries = walk(folder, circuit, code,
                                                      [(level, SEARCH_TEMP) for level in supplies], base_nodes,
                                                      base_vref, f"s{index}_supply", (SEARCH_SUPPLY, SEARCH_TEMP))
    first = to_supply[-1][2] if to_supply else base_vref
    points = {SEARCH_TEMP: first}
    for direction, temps in (("up", TEMPS_UP), ("down", TEMPS_DOWN)):
        walked, _, fallback, retried = walk(folder, circuit, code, [(supply, temp) for temp in temps],
                                            first_nodes, first, f"s{index}_{direction}", (supply, SEARCH_TEMP))
        points.update({temp: vref for _, temp, vref in walked})
        fallbacks += fallback
        retries += retried
    temperature = np.array(sorted(points))
    if temperature[0] != TEMP_LOW or temperature[-1] != TEMP_HIGH:
        raise TrimError(f"sweep at {supply} V covers {temperature[0]} to {temperature[-1]} C, not -40 to 85 C")
    return temperature, np.array([points[temp] for temp in temperature]), fallbacks, retries


def main():
    root = Path.cwd()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner_supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"trim bench: {missing} is not set", file=sys.stderr)
        return 2
    circuit = dict(header=header, cells=cells, root=root)

    try:
        # operating point at 27 C, 1.8 V, code 16, from a transient with the sources on at once
        # The tree carries no DC current, so every tap of the string is the vref of its code.
        taps = " ".join(f"v(xdut.xloops.xtrim.tap{code})" for code in CODES)
        control = POINT.format(optran=OPTRAN_START, name="search") + f"\nprint {taps}"
        text = run_deck(folder, "search", deck(circuit, CODE_NOMINAL, SEARCH_SUPPLY, SEARCH_TEMP, control))
        check_operating_point({name: printed(text, name) for name in ("vref", "iref", "na")})
        by_code = np.array([printed(text, f"v(xdut.xloops.xtrim.tap{code})") for code in CODES])
        if abs(by_code[CODE_NOMINAL] - printed(text, "vref")) > TREE_DROP:
            raise TrimError(f"vref differs from tap {CODE_NOMINAL} by more than {TREE_DROP * 1e3:g} mV, "
                            "so the tree carries current")
        steps_mv = np.diff(by_code) * 1e3
        if np.any(steps_mv < STEP_MV[0]) or np.any(steps_mv > STEP_MV[1]):
            raise TrimError(f"a code step lies outside {STEP_MV[0]} to {STEP_MV[1]} mV, so the operating point is "
                            f"false: {np.round(by_code * 1e3, 2).tolist()} mV")
        code = int(np.argmin(np.abs(by_code - TARGET)))
        search_nodes = read_nodes(folder / "search.nodes")

        # the chosen code at 27 C and 1.8 V, then a temperature sweep at each supply
        base, base_nodes, fallbacks = solve_point(folder, circuit, code, SEARCH_SUPPLY, SEARCH_TEMP, "base",
                                                  search_nodes)
        if abs(base["vref"] - by_code[code]) > TREE_DROP:
            raise TrimError(f"vref at code {code} reads {base['vref'] * 1e3:.3f} mV, where its tap read "
                            f"{by_code[code] * 1e3:.3f} mV")
        curves, retries = {}, 0
        for index, supply in enumerate(SUPPLIES):
            temperature, vref, fallback, retried = sweep_supply(folder, circuit, code, supply, index, base_nodes,
                                                                base["vref"])
            curves[supply] = (temperature, vref)
            fallbacks += fallback
            retries += retried
    except (TrimError, SimulationError, MeasurementError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1

    # curves for the datasheet's plots
    with open(folder / "curves.csv", "w") as table:
        table.write("supply_v,temp_c,vref_mv\n")
        for supply, (temperature, vref) in curves.items():
            table.writelines(f"{supply:g},{temp:g},{value * 1e3:.4f}\n" for temp, value in zip(temperature, vref))
    with open(folder / "codes.csv", "w") as table:
        table.write("code,vref_mv\n")
        table.writelines(f"{index},{value * 1e3:.4f}\n" for index, value in enumerate(by_code))

    nearest = min(SUPPLIES, key=lambda supply: abs(supply - corner_supply))
    print(f"code = {code}")
    print(f"code_margin = {min(code, CODES[-1] - code)}")
    print(f"vref_27c_mv = {by_code[code] * 1e3:.4f}")
    print(f"vref_code16_mv = {by_code[CODE_NOMINAL] * 1e3:.4f}")
    print(f"vref_code16_error_mv = {(by_code[CODE_NOMINAL] - TARGET) * 1e3:.4f}")
    print(f"vref_error_mv = {worst_error_mv([vref for _, vref in curves.values()], TARGET):.4f}")
    print(f"tc_box_ppm = {box_drift_ppm(*curves[nearest]):.4f}")
    print(f"fallback_points = {fallbacks}")
    print(f"retried_points = {retries}")
    for supply, (temperature, vref) in curves.items():
        label = f"{supply:.2f}".replace(".", "v")
        print(f"tc_box_ppm_{label} = {box_drift_ppm(temperature, vref):.4f}")
        print(f"vref_min_mv_{label} = {vref.min() * 1e3:.4f}")
        print(f"vref_max_mv_{label} = {vref.max() * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
