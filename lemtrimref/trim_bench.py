"""Trim bench: the two-field trim procedure, then Vref over temperature and supply at the chosen codes.

trim_sweep holds the procedure and the sweep, with the operating-point windows and the view as arguments, so
that the silicon bench (lemtrimref.silicon_bench) runs the same steps on its renamed circuit.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lemtrimref.measure import (OPERATING_WINDOWS, MeasurementError, box_drift_ppm, check_operating_point,
                                worst_error_mv)
from lemtrimref import procedure
from lemtrimref.ngspice import BenchEnvironmentError, SimulationError, bench_environment, run_deck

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

# the hot insertion, one step up from 27 C
HOT_STEPS = (85.0,)

# a code step is about 1.96 mV; a 12.5 C step moves vref by about 1 mV at most
STEP_MV = (1.0, 3.0)
TEMP_JUMP_MV = 3.0
TREE_DROP = 1e-4

# A point that jumps more than TEMP_JUMP_MV from its neighbour is kept only
# when the continued try, the try in two half steps and the try from a
# start-up transient all land within this of one another: then the step is
# the circuit's, and the rows judge it.
JUMP_AGREEMENT_MV = 0.1

# The first point is a start-up transient with the sources on at once. Every
# later point starts Newton from its neighbour's node voltages, and only if
# that and gmin and source stepping all fail does ngspice fall back to a
# transient from zero, which the window and jump checks then judge.
OPTRAN_START = "optran 0 0 0 100n 100u 0"
OPTRAN_CONTINUE = "optran 1 1 1 100n 100u 0"
FALLBACK = "Transient op started"

# supply walked from 1.8 V at 27 C in steps of at most 90 mV
SUPPLY_STEP = 0.09

# Nodes that a source drives take no node set, and neither do the code pins,
# the tree and vref, which the code sets. A node set from another code put
# the tree on a false point (vref at -0.57 V) on one mismatch sample.
DRIVEN = {"vsupply", "irefload", "code0", "code1", "code2", "code3", "code4", "slcode0", "slcode1", "slcode2",
          "slcode3", "vref"}
# the codes a set of node voltages was solved at, kept beside them
CODES_KEY = "#codes"
CODED = re.compile(r"(^|\.)(trim[0-4]|slope[0-3]|sbp)$|xtrim\.(trimb|pick|slopeb|spick)")

CIRCUIT = """* lemtrimref trim run
.include {header}
.include {cells}
.include {top}
Vsupply vsupply 0 dc {supply}
Rsupply vsupply vdd 10

{code_sources}
Rtrim4 code4 trim4 1k
Rtrim3 code3 trim3 1k
Rtrim2 code2 trim2 1k
Rtrim1 code1 trim1 1k
Rtrim0 code0 trim0 1k

{slope_sources}
Rslope3 slcode3 slope3 1k
Rslope2 slcode2 slope2 1k
Rslope1 slcode1 slope1 1k
Rslope0 slcode0 slope0 1k

XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* next stage on iref: a bias input's nfet diode, near 0.5 V at 2 uA, and its wiring
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 vdd slope3 slope2 slope1 slope0 lemtrimref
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
echo "vsupply_current = $&i(vsupply)"
print all > {name}.nodes"""

# values that every point prints; idd is the supply current, -i(vsupply)
POINT_VALUES = ("vref", "iref", "na", "vsupply_current")


class TrimError(Exception):
    pass


@dataclass
class Point:
    """One solved point: its printed values, its node voltages, and how it was reached."""
    values: dict
    nodes: dict
    fallback: bool = False
    retried: bool = False
    jumped: bool = False


@dataclass
class Tally:
    """Points of a run that ngspice reached by its own transient, that were retried, and kept with a real step."""
    fallbacks: int = 0
    retries: int = 0
    jumps: int = 0

    def add(self, point):
        self.fallbacks += point.fallback
        self.retries += point.retried
        self.jumps += point.jumped


@dataclass
class Curve:
    """One supply's temperature sweep, each array in rising temperature."""
    temperature: np.ndarray
    vref: np.ndarray
    iref: np.ndarray
    idd: np.ndarray


@dataclass
class TrimResult:
    """The two trims and the sweeps at the chosen codes.

    by_code holds vref of every vref code at 27 C and 1.8 V at the chosen
    slope code, untrimmed the same at the nominal slope code; chord is the
    27 to 85 C chord at the nominal codes, in ppm/C.
    """
    by_code: np.ndarray
    code: int
    curves: dict = field(default_factory=dict)
    tally: Tally = field(default_factory=Tally)
    slope: int = procedure.SLOPE_NOMINAL
    slope_cut: bool = False
    untrimmed: np.ndarray = None
    chord: float = np.nan
    target_chord: float = np.nan
    vref_hot: float = np.nan


def code_sources(code, supply, name="code", bits=5):
    """The code pins of one field, each driven to vss or to the supply."""
    return "\n".join(f"V{name}{bit} {name}{bit} 0 dc {supply if code >> bit & 1 else 0}"
                     for bit in reversed(range(bits)))


def nodeset_lines(nodes, codes=None):
    """.nodeset lines for every node voltage of a neighbouring solution.

    The code pins, the trees and their complements are set too when the
    neighbour was solved at the same codes: at fast_hot and -40 C Newton
    failed from a neighbour that left them out, and gmin and source stepping
    then cost a minute a point.
    """
    same = codes is not None and nodes.get(CODES_KEY) == codes
    names = [name for name in nodes if name != CODES_KEY and name not in DRIVEN and (same or not CODED.search(name))]
    return "\n".join(f".nodeset v({name})={nodes[name]:.10g}" for name in names)


def deck(circuit, code, supply, temp, control, nodes=None):
    """A point's deck at a vref code.

    circuit holds header, cells and root, and may name its own top level as
    top and the slope code as slope (the nominal code otherwise).
    """
    circuit = {"top": f"{circuit['root']}/netlist/lemtrimref.spice", "slope": procedure.SLOPE_NOMINAL, **circuit}
    nodeset = nodeset_lines(nodes, (code, circuit["slope"])) if nodes else ""
    return CIRCUIT.format(**circuit, code_sources=code_sources(code, supply),
                          slope_sources=code_sources(circuit["slope"], supply, "slcode", procedure.SLOPE_BITS),
                          supply=supply, temp=temp, control=control, nodeset=nodeset)


def printed(text, name):
    """The one number printed as 'name = value' on a line of its own."""
    found = re.findall(rf"(?m)^{re.escape(name)}[ \t]*=[ \t]*(\S*)[ \t]*$", text)
    if len(found) != 1:
        raise TrimError(f"expected one value of {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise TrimError(f"{name} reads '{found[0]}', not a number") from None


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


def solve_point(folder, circuit, code, supply, temp, name, nodes=None, windows=OPERATING_WINDOWS):
    """One operating point, from a start-up transient or continued from a neighbour's nodes, inside the windows."""
    optran = OPTRAN_CONTINUE if nodes else OPTRAN_START
    text = run_deck(folder, name, deck(circuit, code, supply, temp, POINT.format(optran=optran, name=name), nodes))
    values = {key: printed(text, key) for key in POINT_VALUES}
    values["idd"] = -values.pop("vsupply_current")
    check_operating_point(values, windows)
    fallback = bool(nodes) and FALLBACK in (folder / f"{name}.log").read_text()
    nodes = read_nodes(folder / f"{name}.nodes")
    nodes[CODES_KEY] = (code, circuit.get("slope", procedure.SLOPE_NOMINAL))
    return Point(values, nodes, fallback)


def jump_mv(point, previous):
    return abs(point.values["vref"] - previous) * 1e3


def continued_point(folder, circuit, code, step, name, nodes, previous, last, windows=OPERATING_WINDOWS):
    """One point continued from its neighbour.

    A step that fails, or whose vref jumps more than TEMP_JUMP_MV from its
    neighbour's, is taken again in two halves, and then from a start-up
    transient at that point, because a res_xhigh_po body can overflow on a
    Newton step that lands far off. Every try keeps the windows. The first try
    within TEMP_JUMP_MV of the neighbour gives the point. When all three tries
    are solved and all jump, the point is kept if they agree within
    JUMP_AGREEMENT_MV (a real step of the circuit, which the rows judge), and
    is false otherwise. The middle point of the halves is only a start for the
    second half and is held to the windows alone.
    """
    supply, temp = step
    middle = ((supply + last[0]) / 2, (temp + last[1]) / 2)
    tries = {
        "continued": lambda: solve_point(folder, circuit, code, supply, temp, name, nodes, windows),
        "in two halves": lambda: solve_point(
            folder, circuit, code, supply, temp, f"{name}b",
            solve_point(folder, circuit, code, *middle, f"{name}h", nodes, windows).nodes, windows),
        "from a start-up transient": lambda: solve_point(folder, circuit, code, supply, temp, f"{name}t", None,
                                                         windows),
    }
    faults, jumped = [], {}
    for number, (method, solve) in enumerate(tries.items()):
        try:
            point = solve()
        except (TrimError, SimulationError, MeasurementError) as error:
            faults.append(f"{method}: {error}")
            continue
        point.retried = number > 0
        jump = jump_mv(point, previous)
        if jump <= TEMP_JUMP_MV:
            return point
        jumped[method] = point
        faults.append(f"{method}: vref jumps {jump:.2f} mV from its neighbour to {point.values['vref'] * 1e3:.3f} mV")
    if len(jumped) == len(tries):
        levels = [point.values["vref"] * 1e3 for point in jumped.values()]
        if max(levels) - min(levels) <= JUMP_AGREEMENT_MV:
            point = jumped["continued"]
            point.retried, point.jumped = True, True
            return point
        faults.append(f"the three tries differ by {max(levels) - min(levels):.3f} mV, more than "
                      f"{JUMP_AGREEMENT_MV:g} mV, so a point is false")
    raise TrimError(f"no point at {supply:g} V and {temp:g} C: " + "; ".join(faults))


def walk(folder, circuit, code, steps, nodes, previous, name, start, tally, windows=OPERATING_WINDOWS):
    """Points along (supply, temp) steps, each continued from the one before and held against it."""
    points, last = [], start
    for index, step in enumerate(steps):
        point = continued_point(folder, circuit, code, step, f"{name}{index}", nodes, previous, last, windows)
        tally.add(point)
        nodes, previous, last = point.nodes, point.values["vref"], step
        points.append((step, point.values))
    return points, nodes


def sweep_curve(folder, circuit, code, supply, index, base, tally, windows=OPERATING_WINDOWS):
    """vref, iref and idd from -40 to 85 C at one supply, walked there from the 1.8 V, 27 C point and then outwards."""
    count = int(np.ceil(round(abs(supply - SEARCH_SUPPLY) / SUPPLY_STEP, 6)))
    supplies = [SEARCH_SUPPLY + (supply - SEARCH_SUPPLY) * (step + 1) / count for step in range(count)]
    to_supply, first_nodes = walk(folder, circuit, code, [(level, SEARCH_TEMP) for level in supplies], base.nodes,
                                  base.values["vref"], f"s{index}_supply", (SEARCH_SUPPLY, SEARCH_TEMP), tally,
                                  windows)
    first = to_supply[-1][1] if to_supply else base.values
    points = {SEARCH_TEMP: first}
    for direction, temps in (("up", TEMPS_UP), ("down", TEMPS_DOWN)):
        walked, _ = walk(folder, circuit, code, [(supply, temp) for temp in temps], first_nodes, first["vref"],
                         f"s{index}_{direction}", (supply, SEARCH_TEMP), tally, windows)
        points.update({temp: values for (_, temp), values in walked})
    temperature = np.array(sorted(points))
    if temperature[0] != TEMP_LOW or temperature[-1] != TEMP_HIGH:
        raise TrimError(f"sweep at {supply} V covers {temperature[0]} to {temperature[-1]} C, not -40 to 85 C")
    return Curve(temperature, *(np.array([points[temp][key] for temp in temperature])
                                for key in ("vref", "iref", "idd")))


def sweep_supply(folder, circuit, code, supply, index, base_nodes, base_vref, windows=OPERATING_WINDOWS):
    """vref from -40 to 85 C at one supply: temperature, vref, fallback points and retried points."""
    tally = Tally()
    # only the base's vref and nodes are given; its other values stay unread
    base = Point({"vref": base_vref, "iref": np.nan, "na": np.nan, "idd": np.nan}, base_nodes)
    curve = sweep_curve(folder, circuit, code, supply, index, base, tally, windows)
    return curve.temperature, curve.vref, tally.fallbacks, tally.retries


def search(folder, circuit, name, nodes=None, windows=OPERATING_WINDOWS):
    """vref of every code at 27 C and 1.8 V, read from the taps at code 16, and the node voltages.

    The first search is a start-up transient with the sources on at once; a
    search at another slope code is continued from the first one's nodes.
    The tree carries no DC current, so every tap of the string is the vref
    of its code.
    """
    taps = " ".join(f"v(xdut.xloops.xtrim.tap{code})" for code in CODES)
    control = POINT.format(optran=OPTRAN_CONTINUE if nodes else OPTRAN_START, name=name) + f"\nprint {taps}"
    text = run_deck(folder, name, deck(circuit, CODE_NOMINAL, SEARCH_SUPPLY, SEARCH_TEMP, control, nodes))
    check_operating_point({key: printed(text, key) for key in ("vref", "iref", "na")}, windows)
    by_code = np.array([printed(text, f"v(xdut.xloops.xtrim.tap{code})") for code in CODES])
    if not np.all(np.isfinite(by_code)):
        raise TrimError(f"a tap of the string reads no number: {by_code.tolist()}")
    if abs(by_code[CODE_NOMINAL] - printed(text, "vref")) > TREE_DROP:
        raise TrimError(f"vref differs from tap {CODE_NOMINAL} by more than {TREE_DROP * 1e3:g} mV, "
                        "so the tree carries current")
    steps_mv = np.diff(by_code) * 1e3
    if np.any(steps_mv < STEP_MV[0]) or np.any(steps_mv > STEP_MV[1]):
        raise TrimError(f"a code step lies outside {STEP_MV[0]} to {STEP_MV[1]} mV, so the operating point is "
                        f"false: {np.round(by_code * 1e3, 2).tolist()} mV")
    nodes = read_nodes(folder / f"{name}.nodes")
    nodes[CODES_KEY] = (CODE_NOMINAL, circuit.get("slope", procedure.SLOPE_NOMINAL))
    return by_code, nodes


def hot_insertion(folder, circuit, nodes, vref, tally, windows=OPERATING_WINDOWS):
    """vref at the hot insertion, 85 C and 1.8 V at code 16, walked up from the 27 C point."""
    points, _ = walk(folder, circuit, CODE_NOMINAL, [(SEARCH_SUPPLY, temp) for temp in HOT_STEPS], nodes, vref,
                     "hot", (SEARCH_SUPPLY, SEARCH_TEMP), tally, windows)
    (supply, temp), values = points[-1]
    if temp != procedure.HOT_TEMP:
        raise TrimError(f"the hot insertion reached {temp:g} C, not {procedure.HOT_TEMP:g} C")
    return values["vref"]


def trim_sweep(folder, circuit, windows=OPERATING_WINDOWS, view="kit"):
    """The two-field trim procedure, then the chosen codes from -40 to 85 C at each supply.

    The slope code comes from the chord between 27 and 85 C at the nominal
    codes, aimed at the chord that centres the box for the view's curvature;
    the vref code is then the tap nearest 600 mV at 27 C at that slope code.
    Each point after the first is continued from its neighbour, and every
    point is held to the windows.
    """
    circuit = dict(circuit, slope=procedure.SLOPE_NOMINAL)
    untrimmed, search_nodes = search(folder, circuit, "search", None, windows)
    tally = Tally()
    hot = hot_insertion(folder, circuit, search_nodes, untrimmed[CODE_NOMINAL], tally, windows)
    chord = procedure.chord_ppm(untrimmed[CODE_NOMINAL], hot)
    slope, cut, target = procedure.trim_slope(chord, view)
    circuit["slope"] = int(slope)
    if circuit["slope"] == procedure.SLOPE_NOMINAL:
        by_code = untrimmed
    else:
        by_code, search_nodes = search(folder, circuit, "search_slope", search_nodes, windows)
    result = TrimResult(by_code, int(procedure.vref_code(by_code)), tally=tally)
    result.slope, result.slope_cut, result.untrimmed = circuit["slope"], bool(cut), untrimmed
    result.chord, result.target_chord, result.vref_hot = chord, target, hot

    # the chosen codes at 27 C and 1.8 V, then a temperature sweep at each supply
    base = solve_point(folder, circuit, result.code, SEARCH_SUPPLY, SEARCH_TEMP, "base", search_nodes, windows)
    result.tally.add(base)
    if abs(base.values["vref"] - by_code[result.code]) > TREE_DROP:
        raise TrimError(f"vref at code {result.code} reads {base.values['vref'] * 1e3:.3f} mV, where its tap read "
                        f"{by_code[result.code] * 1e3:.3f} mV")
    for index, supply in enumerate(SUPPLIES):
        result.curves[supply] = sweep_curve(folder, circuit, result.code, supply, index, base, result.tally, windows)
    return result


def nearest_supply(supply):
    return min(SUPPLIES, key=lambda level: abs(level - supply))


def supply_label(supply):
    return f"{supply:.2f}".replace(".", "v")


def trim_figures(result, corner_supply):
    """The 'name = value' lines that the trim bench and the silicon bench share."""
    curves = result.curves
    nearest = curves[nearest_supply(corner_supply)]
    untrimmed = result.by_code if result.untrimmed is None else result.untrimmed
    lines = [
        f"code = {result.code}",
        f"code_margin = {min(result.code, CODES[-1] - result.code)}",
        f"slope_code = {result.slope}",
        f"slope_code_margin = {procedure.code_margin(result.slope, procedure.SLOPE_CODES)}",
        f"slope_cut = {int(result.slope_cut)}",
        f"chord_ppm = {result.chord:.4f}",
        f"target_chord_ppm = {result.target_chord:.4f}",
        f"vref_hot_mv = {result.vref_hot * 1e3:.4f}",
        f"vref_27c_mv = {result.by_code[result.code] * 1e3:.4f}",
        f"vref_code16_mv = {untrimmed[CODE_NOMINAL] * 1e3:.4f}",
        f"vref_code16_error_mv = {(untrimmed[CODE_NOMINAL] - TARGET) * 1e3:.4f}",
        f"vref_slope_shift_mv = {(result.by_code[CODE_NOMINAL] - untrimmed[CODE_NOMINAL]) * 1e3:.4f}",
        f"vref_error_mv = {worst_error_mv([curve.vref for curve in curves.values()], TARGET):.4f}",
        f"tc_box_ppm = {box_drift_ppm(nearest.temperature, nearest.vref):.4f}",
        f"fallback_points = {result.tally.fallbacks}",
        f"retried_points = {result.tally.retries}",
        f"jump_points = {result.tally.jumps}",
    ]
    for supply, curve in curves.items():
        label = supply_label(supply)
        lines += [f"tc_box_ppm_{label} = {box_drift_ppm(curve.temperature, curve.vref):.4f}",
                  f"vref_min_mv_{label} = {curve.vref.min() * 1e3:.4f}",
                  f"vref_max_mv_{label} = {curve.vref.max() * 1e3:.4f}"]
    return lines


def write_curves(path, curves):
    """curves.csv: every point of the sweep in mV and uA, by supply and then by rising temperature."""
    for supply, curve in curves.items():
        if not all(np.all(np.isfinite(values)) for values in (curve.vref, curve.iref, curve.idd)):
            raise TrimError(f"a point of the sweep at {supply:g} V has no vref, iref or supply current")
    with open(path, "w") as table:
        table.write("supply_v,temp_c,vref_mv,iref_ua,idd_ua\n")
        for supply, curve in curves.items():
            table.writelines(f"{supply:g},{temp:g},{vref * 1e3:.4f},{iref * 1e6:.5f},{idd * 1e6:.4f}\n"
                             for temp, vref, iref, idd in zip(curve.temperature, curve.vref, curve.iref,
                                                              curve.idd))


def main():
    root = Path.cwd()
    try:
        folder, header, cells, corner_supply, _ = bench_environment()
    except BenchEnvironmentError as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 2
    circuit = dict(header=header, cells=cells, root=root)

    try:
        result = trim_sweep(folder, circuit)
        # curves for the datasheet's plots
        write_curves(folder / "curves.csv", result.curves)
        with open(folder / "codes.csv", "w") as table:
            table.write("code,vref_mv\n")
            table.writelines(f"{index},{value * 1e3:.4f}\n" for index, value in enumerate(result.by_code))
        figures = trim_figures(result, corner_supply)
    except (TrimError, SimulationError, MeasurementError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
