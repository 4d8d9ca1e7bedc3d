"""Silicon bench: the trim sweep and the noise with every res_xhigh_po body given its kit coefficient and noise."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from lemtrimref import procedure, trim_bench
from lemtrimref.trim_bench import trim_figures
from lemtrimref.measure import (OPERATING_WINDOWS, MeasurementError, check_operating_point, noise_at_nv,
                                read_wrdata)
from lemtrimref.ngspice import BenchEnvironmentError, SimulationError, bench_environment, run_deck

KIT_CELL = "sky130_fd_pr__res_xhigh_po"
# the base cell and its fixed-width wrappers (_5p73, _0p69, ...)
KIT_CELLS = re.compile(rf"{KIT_CELL}(_\w+)?", re.IGNORECASE)
KIT_PREFIX = "sky130_fd_pr__"
OWN_PREFIX = "silicon__"

# The body keeps its ngspice value at this temperature.
REFERENCE_TEMP = 27.0

# The silicon view's iref rises about 2500 ppm/C, and 1.46 to 2.71 uA was seen over the corners.
SILICON_WINDOWS = dict(OPERATING_WINDOWS, iref=(1.2e-6, 3.2e-6, "A"))

RESISTOR_FILE = "silicon_res_xhigh_po.spice"
CELLS_FILE = "silicon_cells.spice"
TOP_FILE = "silicon_top.spice"

# one-resistor check: a 5.73 um unit as in the trim base, at 1 uA
CHECK_CELL = f"{KIT_CELL}_5p73"
CHECK_LENGTH = 50.275
CHECK_CURRENT = 1e-6
CHECK_TEMPS = (-40.0, 25.0, 27.0, 85.0)
CHECK_NOISE_TEMPS = (-40.0, 85.0)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# limits of the check: 27 C value against the kit's cell, body ratios against the kit's quadratic, noise
CHECK_R27 = 1e-4
CHECK_RATIO = 2e-3
CHECK_NOISE = 2e-2

NOISE_FREQUENCY = 1e3
CODE_NOISE = trim_bench.CODE_NOMINAL


class SiliconError(Exception):
    pass


# SPICE text

def code_part(line):
    """A line without its inline comment (';', or '$' after a blank)."""
    return re.split(r";|(?<=\s)\$", line, maxsplit=1)[0]


def logical_lines(lines):
    """The physical line numbers of each statement: a line and its '+' continuations.

    Comment lines and blank lines between continuations are skipped, as ngspice does.
    """
    statements = []
    for number, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1].append(number)
        else:
            statements.append([number])
    return statements


def statement_tokens(lines, numbers):
    """Tokens of one statement as (line number, start, end, text), leaving out each '+' and comment."""
    tokens = []
    for position, number in enumerate(numbers):
        code = code_part(lines[number])
        begin = code.index("+") + 1 if position > 0 else 0
        tokens += [(number, begin + match.start(), begin + match.end(), match.group())
                   for match in re.finditer(r"\S+", code[begin:])]
    return tokens


def statement(lines, numbers):
    """One statement's code as a single line."""
    return " ".join(token[3] for token in statement_tokens(lines, numbers))


def subcircuit_token(tokens):
    """The index of the subcircuit name among an X statement's tokens: the last one before its parameters."""
    index = len(tokens)
    for position, token in enumerate(tokens[1:], start=1):
        text = token[3]
        following = tokens[position + 1][3] if position + 1 < len(tokens) else ""
        if "=" in text or following.startswith("=") or text.lower() == "params:":
            index = position
            break
    return index - 1 if index > 1 else None


def instances(text):
    """(line number, start, end, cell) of every X statement whose subcircuit is a res_xhigh_po cell."""
    lines = text.splitlines()
    found = []
    for numbers in logical_lines(lines):
        tokens = statement_tokens(lines, numbers)
        if not tokens or not tokens[0][3].lower().startswith("x"):
            continue
        index = subcircuit_token(tokens)
        if index is None:
            continue
        number, start, end, name = tokens[index]
        if KIT_CELLS.fullmatch(name):
            found.append((number, start, end, name.lower()))
    return found


def renamed(cell):
    return OWN_PREFIX + cell.lower()[len(KIT_PREFIX):]


def rename_instances(text, require=True):
    """The text with every instance of a res_xhigh_po cell calling the renamed cell, and the cells it calls.

    Only the subcircuit name of those instances changes. With require, a text with no such instance fails.
    """
    found = instances(text)
    if require and not found:
        raise SiliconError(f"no instance of {KIT_CELL} or its wrappers")
    lines = text.splitlines(keepends=True)
    for number, start, end, cell in sorted(found, key=lambda item: (item[0], -item[1])):
        line = lines[number]
        lines[number] = line[:start] + renamed(cell) + line[end:]
    return "".join(lines), sorted({cell for *_, cell in found})


# The kit

def section(text, name, path):
    """The lines of one .lib section of a library file."""
    found = re.search(rf"(?ims)^[ \t]*\.lib[ \t]+{re.escape(name)}[ \t]*$(.*?)^[ \t]*\.endl\b", text)
    if not found:
        raise SiliconError(f"{path} has no section {name}")
    return found.group(1)


def kit_files(path, text=None, seen=None):
    """(path, text) of a file and of every file it includes or whose .lib section it calls, in order."""
    path = Path(path).resolve()
    seen = [] if seen is None else seen
    if text is None:
        if path in [item[0] for item in seen]:
            return seen
        try:
            text = path.read_text()
        except OSError as error:
            raise SiliconError(f"cannot read {path}: {error.strerror or error}") from None
    # a library file read whole leaves its sections out; a call names the one it takes
    body = re.sub(r"(?ims)^[ \t]*\.lib[ \t]+\S+[ \t]*$.*?^[ \t]*\.endl\b[^\n]*", "", text)
    seen.append((path, body))
    for match in re.finditer(r'(?im)^[ \t]*\.(include|inc|lib)[ \t]+"?([^"\s]+)"?(?:[ \t]+(\S+))?[ \t]*$', body):
        kind, target, name = match.groups()
        target = Path(os.path.expandvars(target))
        if not target.is_absolute():
            target = path.parent / target
        if kind.lower() == "lib":
            if name is None:
                continue
            try:
                library = target.read_text()
            except OSError as error:
                raise SiliconError(f"cannot read {target}: {error.strerror or error}") from None
            kit_files(target, section(library, name, target), seen)
        else:
            kit_files(target, None, seen)
    return seen


def subcircuits(files, names):
    """Each named subcircuit's lines, from the first file that defines it (ngspice ignores a second one)."""
    blocks = {}
    for path, text in files:
        lines = text.splitlines()
        for numbers in logical_lines(lines):
            tokens = code_part(lines[numbers[0]]).split()
            if len(tokens) < 2 or tokens[0].lower() != ".subckt" or tokens[1].lower() not in names:
                continue
            name = tokens[1].lower()
            if name in blocks:
                continue
            end = next((number for number in range(numbers[0] + 1, len(lines))
                        if code_part(lines[number]).strip().lower().startswith(".ends")), None)
            if end is None:
                raise SiliconError(f"{path}: subcircuit {name} has no .ends")
            blocks[name] = (path, lines[numbers[0]:end + 1])
    missing = sorted(set(names) - set(blocks))
    if missing:
        raise SiliconError(f"the kit defines no {', '.join(missing)} in the files the header includes")
    return blocks


def rename_ends(lines, cell):
    """The .subckt and .ends lines of a block with the renamed cell's name."""
    lines = list(lines)
    for index in (0, len(lines) - 1):
        lines[index] = re.sub(rf"(?i)(?<!\S){re.escape(cell)}(?!\S)", renamed(cell), lines[index], count=1)
    if renamed(cell) not in lines[0]:
        raise SiliconError(f"the .subckt line of {cell} does not name it")
    return lines


def model_coefficients(lines, model):
    """tc1, tc2 and tnom of a resistor model card in a block, as the kit writes them."""
    cards = [statement(lines, numbers) for numbers in logical_lines(lines)]
    card = next((card for card in cards if re.match(rf"(?i)\.model\s+{re.escape(model)}\s+r\b", card)), None)
    if card is None:
        raise SiliconError(f"no .model {model} r in the subcircuit of the body")
    values = {}
    for key in ("tc1", "tc2", "tnom"):
        found = re.search(rf"(?i)\b{key}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", card)
        if not found:
            raise SiliconError(f".model {model} gives no {key}")
        values[key] = found.group(1).strip("{}").strip()
    return values


def quadratic(tc1, tc2, tnom, temp):
    """The kit's resistor quadratic 1 + tc1 dT + tc2 dT^2 about tnom, as an expression of temp."""
    delta = f"({temp}-({tnom}))"
    return f"(1+({tc1})*{delta}+({tc2})*{delta}*{delta})"


def find_body(lines):
    """The body of the base cell, the one resistor whose value depends on node voltages.

    Returns its physical line numbers, name, two nodes, model and value expression.
    """
    bodies = []
    for numbers in logical_lines(lines):
        code = statement(lines, numbers)
        if re.match(r"(?i)r\S*\s", code) and re.search(r"(?i)\bv\(", code):
            bodies.append((numbers, code))
    if len(bodies) != 1:
        raise SiliconError(f"expected one voltage-dependent body resistor in {KIT_CELL}, found {len(bodies)}")
    numbers, code = bodies[0]
    found = re.fullmatch(r"(?is)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+r\s*=\s*\{(.*)\}", code)
    if not found:
        raise SiliconError(f"{KIT_CELL}: cannot read the body '{code[:80]}'")
    return (numbers, *found.groups())


def silicon_base(lines):
    """The base cell with its body's coefficient and thermal noise put back, and the body's two nodes.

    The body's value is multiplied by the kit's quadratic from the body's model card at the run-time
    temperature (temper), divided by its value at 27 C. A plain resistor of the body's value at zero bias,
    divided by the same 27 C value, with the same model card, sits shorted by a zero-volt source from one
    body node (so it carries no current but its noise), and an F source copies that source's current, the
    resistor's noise, across the body.
    """
    lines = rename_ends(lines, KIT_CELL)
    numbers, name, node_a, node_b, model, value = find_body(lines)
    coefficients = model_coefficients(lines, model)
    reference = quadratic(**coefficients, temp=f"{REFERENCE_TEMP:g}")
    zero_bias = re.sub(r"(?i)\bv\([^()]*\)", "0", value)
    replacement = [
        "* body with the kit's temperature coefficient, its value at 27 C unchanged (lemtrimref.silicon_bench)",
        f"{name} {node_a} {node_b} {model} r = {{({value})*{quadratic(**coefficients, temp='temper')}/{reference}}}",
        "* noise-only branch: 4kT/R(T) of a plain resistor of the body's value, shorted on one body node and",
        "* copied across the body",
        f"rsilicon_noise {node_b} silicon_noise {model} r = {{({zero_bias})/{reference}}}",
        f"vsilicon_noise silicon_noise {node_b} 0",
        f"fsilicon_noise {node_a} {node_b} vsilicon_noise 1",
    ]
    return lines[:numbers[0]] + replacement + lines[numbers[-1] + 1:], (node_a, node_b)


def silicon_cells(files, cells):
    """Text of the renamed base cell and of the renamed wrappers among cells, and the body's nodes."""
    wanted = sorted({KIT_CELL, *cells})
    blocks = subcircuits(files, wanted)
    path, base = blocks[KIT_CELL]
    text, body_nodes = silicon_base(base)
    parts = [f"* res_xhigh_po cells of {path} with the body's temperature coefficient and thermal noise",
             "* written at run time by lemtrimref.silicon_bench; not part of the project", *text]
    for cell in wanted:
        if cell == KIT_CELL:
            continue
        wrapper_path, lines = blocks[cell]
        wrapper, called = rename_instances("\n".join(rename_ends(lines, cell)))
        if called != [KIT_CELL]:
            raise SiliconError(f"{wrapper_path}: {cell} calls {called or 'no res_xhigh_po cell'}, not {KIT_CELL}")
        parts += ["", wrapper]
    return "\n".join(parts) + "\n", body_nodes


def write_silicon(folder, header, netlist, top):
    """The renamed resistor file, the renamed netlist and, if it calls the cells, the renamed top level."""
    try:
        cells_text = Path(netlist).read_text()
        top_text = Path(top).read_text()
    except OSError as error:
        raise SiliconError(f"cannot read {error.filename}: {error.strerror}") from None
    cells_renamed, used = rename_instances(cells_text)
    top_renamed, top_used = rename_instances(top_text, require=False)
    resistors, body_nodes = silicon_cells(kit_files(header), {*used, *top_used, CHECK_CELL.lower()})
    resistor_path = folder / RESISTOR_FILE
    resistor_path.write_text(resistors)
    cells_path = folder / CELLS_FILE
    cells_path.write_text(f"* {netlist} with the res_xhigh_po cells renamed (lemtrimref.silicon_bench)\n"
                          f".include {resistor_path}\n" + cells_renamed)
    top_path = Path(top)
    if top_used:
        top_path = folder / TOP_FILE
        top_path.write_text(top_renamed)
    return resistor_path, cells_path, top_path, body_nodes


# One-resistor check

CHECK_DECK = """* one res_xhigh_po unit: the kit's cell beside the renamed one
{kit}
* nominal devices, so that both units are the kit's text and not two mismatch draws
.param MC_MM_SWITCH=0
.include {resistors}
* the body's tc1 at this corner, from the kit's own expression
.csparam silicon_tc1={{{tc1}}}
idrive 0 a dc {current} ac 1
xkit a 0 0 {cell} l={length}
isilicon 0 b dc {current} ac 1
xsilicon b 0 0 {renamed} l={length}
.control
echo "tc1 = $&silicon_tc1"
{temps}
{noise}
.endc
.end
"""

CHECK_TEMP = """option temp={temp}
op
let body = v(xsilicon.x0.{node_a}) - v(xsilicon.x0.{node_b})
echo "kit_{label} = $&v(a)"
echo "silicon_{label} = $&v(b)"
echo "body_{label} = $&body"
"""

CHECK_NOISE_DECK = """option temp={temp}
op
let body = v(xsilicon.x0.{node_a}) - v(xsilicon.x0.{node_b})
echo "noise_body_{label} = $&body"
noise v(xsilicon.x0.{node_a},xsilicon.x0.{node_b}) isilicon lin 1 {frequency} {frequency}
let density = onoise_spectrum
echo "noise_{label} = $&density"
"""


def label(temp):
    return f"{temp:g}".replace("-", "m")


def check_deck(kit, resistors, body_nodes, tc1):
    """A deck that prints the body's tc1 and, at the check temperatures, each resistor, each body and its noise.

    kit loads the models, resistors is the renamed file, tc1 the kit's expression of the body's tc1.
    """
    node_a, node_b = body_nodes
    temps = "\n".join(CHECK_TEMP.format(temp=temp, label=label(temp), node_a=node_a, node_b=node_b)
                      for temp in CHECK_TEMPS)
    noise = "\n".join(CHECK_NOISE_DECK.format(temp=temp, label=label(temp), node_a=node_a, node_b=node_b,
                                              frequency=NOISE_FREQUENCY) for temp in CHECK_NOISE_TEMPS)
    return CHECK_DECK.format(kit=kit, resistors=resistors, tc1=tc1, current=CHECK_CURRENT, cell=CHECK_CELL,
                             length=CHECK_LENGTH, renamed=renamed(CHECK_CELL), temps=temps, noise=noise)


def kit_quadratic(files):
    """The body's tc1, tc2 and tnom from the kit's base cell, as the kit writes them."""
    _, base = subcircuits(files, [KIT_CELL])[KIT_CELL]
    return model_coefficients(base, find_body(base)[4])


def check_figures(text, tc2, tnom):
    """Deviations of the renamed unit from the kit: 27 C value, body ratios about tnom, noise against 4kTR.

    Returns the body's tc1 and the three deviations.
    """
    value = {}
    for name in re.findall(r"(?m)^(\w+) = ", text):
        value[name] = trim_bench.printed(text, name)
    try:
        tc1 = value["tc1"]
        r27 = abs(value["silicon_27"] / value["kit_27"] - 1)
        ratios = {}
        for temp in (-40.0, 85.0):
            delta = temp - tnom
            expected = 1 + tc1 * delta + tc2 * delta * delta
            ratios[temp] = abs(value[f"body_{label(temp)}"] / value[f"body_{label(tnom)}"] / expected - 1)
        noise = {}
        for temp in CHECK_NOISE_TEMPS:
            body = value[f"noise_body_{label(temp)}"] / CHECK_CURRENT
            expected = np.sqrt(4 * BOLTZMANN * (temp + KELVIN) * body)
            noise[temp] = abs(value[f"noise_{label(temp)}"] / expected - 1)
    except KeyError as missing:
        raise SiliconError(f"the one-resistor check printed no {missing}") from None
    return tc1, r27, ratios, noise


def check_resistor(folder, kit, resistors, body_nodes, quadratic):
    """Run the one-resistor check and fail unless the renamed unit matches the kit and its noise is 4kTR.

    quadratic holds the kit's tc1, tc2 and tnom of the body as it writes them. Returns the check's figures.
    """
    text = run_deck(folder, "resistor_check", check_deck(kit, resistors, body_nodes, quadratic["tc1"]))
    try:
        tc2, tnom = float(quadratic["tc2"]), float(quadratic["tnom"])
    except ValueError:
        raise SiliconError(f"the kit's tc2 and tnom of the body are not numbers: {quadratic}") from None
    tc1, r27, ratios, noise = check_figures(text, tc2, tnom)
    faults = []
    if not r27 <= CHECK_R27:
        faults.append(f"27 C value differs from the kit's cell by {r27:.2e}")
    faults += [f"body ratio at {temp:g} C differs from the kit's quadratic by {error:.2%}"
               for temp, error in ratios.items() if not error <= CHECK_RATIO]
    faults += [f"body noise at {temp:g} C differs from sqrt(4kTR) by {error:.2%}"
               for temp, error in noise.items() if not error <= CHECK_NOISE]
    if faults:
        raise SiliconError("one-resistor check: " + "; ".join(faults))
    return tc1, r27, ratios, noise


# Noise

NOISE_DECK = """* lemtrimref output noise at vref, silicon view
.include {header}
.include {cells}
.include {top}

Vsupply vsupply 0 dc {supply} ac 1
Rsupply vsupply vdd 10

{code_pins}

XCload vref 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* next stage on iref: a bias input's nfet diode, near 0.5 V at 2 uA, and its wiring
Viref iref irefd 0
XMiref irefd irefd 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cwireiref iref 0 200f

Xdut vdd 0 vref iref trim4 trim3 trim2 trim1 trim0 vdd slope3 slope2 slope1 slope0 lemtrimref

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
option temp={temp}
* operating point from a transient with the sources on at once, as benches/noise.sp
optran 0 0 0 100n 100u 0
op
echo "vref = $&v(vref)"
echo "iref = $&i(viref)"
echo "na = $&v(xdut.xloops.na)"
noise v(vref) vsupply dec 10 0.1 100k
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def code_pins(code, slope=procedure.SLOPE_NOMINAL):
    """Each code pin of both fields through 1 kOhm to vdd or vss, as benches/noise.sp ties them."""
    pins = [f"Rtrim{bit} {'vdd' if code >> bit & 1 else '0'} trim{bit} 1k" for bit in reversed(range(5))]
    pins += [f"Rslope{bit} {'vdd' if slope >> bit & 1 else '0'} slope{bit} 1k"
             for bit in reversed(range(procedure.SLOPE_BITS))]
    return "\n".join(pins)


def noise_density(folder, circuit, supply, temp):
    """Output noise at 1 kHz in nV/rtHz at code 16, from an operating point held to the silicon windows."""
    text = run_deck(folder, "noise", NOISE_DECK.format(**circuit, supply=supply, temp=temp,
                                                       code_pins=code_pins(CODE_NOISE)))
    log = (folder / "noise.log").read_text()
    if re.search(r"(?i)using\s+klu", log):
        raise SiliconError("the noise run used KLU, which breaks .noise")
    check_operating_point({name: trim_bench.printed(text, name) for name in ("vref", "iref", "na")},
                          SILICON_WINDOWS)
    data = read_wrdata(folder / "noise.txt")
    if "onoise_spectrum" not in data:
        raise SiliconError("noise.txt holds no onoise_spectrum")
    return noise_at_nv(data["frequency"], data["onoise_spectrum"], NOISE_FREQUENCY)


# Bench

def main():
    root = Path.cwd()
    try:
        folder, header, netlist, corner_supply, corner_temp = bench_environment()
    except BenchEnvironmentError as error:
        print(f"silicon bench: {error}", file=sys.stderr)
        return 2

    try:
        resistors, cells, top, body_nodes = write_silicon(folder, header, netlist,
                                                          root / "netlist" / "lemtrimref.spice")
        kit = f".include {header}"
        tc1, *_ = check_resistor(folder, kit, resistors, body_nodes, kit_quadratic(kit_files(header)))

        circuit = dict(header=header, cells=cells, root=root, top=top)
        result = trim_bench.trim_sweep(folder, circuit, SILICON_WINDOWS, view="silicon")
        noise = noise_density(folder, circuit, corner_supply, corner_temp)

        trim_bench.write_curves(folder / "curves.csv", result.curves)
        iref = np.concatenate([curve.iref for curve in result.curves.values()])
        idd = np.concatenate([curve.idd for curve in result.curves.values()])
        if not (np.all(np.isfinite(iref)) and np.all(np.isfinite(idd))):
            raise SiliconError("a point of the sweep has no iref or supply current")
        figures = trim_figures(result, corner_supply)
        figures += [f"body_tc1 = {tc1:.6g}",
                    f"iref_min_ua = {iref.min() * 1e6:.5f}",
                    f"iref_max_ua = {iref.max() * 1e6:.5f}",
                    f"idd_min_ua = {idd.min() * 1e6:.4f}",
                    f"idd_max_ua = {idd.max() * 1e6:.4f}",
                    f"vref_1k_nv = {noise:.2f}"]
    except (SiliconError, trim_bench.TrimError, SimulationError, MeasurementError, OSError) as error:
        print(f"silicon bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
