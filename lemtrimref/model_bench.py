"""Model bench: block simulations at the corner, the model fitted to them, and the whole circuit against it."""

import re
import string
import sys
from pathlib import Path

import numpy as np

from lemtrimref import model, procedure, trim_bench
from lemtrimref.measure import MeasurementError, box_drift_ppm, check_operating_point, read_wrdata
from lemtrimref.ngspice import BenchEnvironmentError, SimulationError, bench_environment, run_deck

TEMPS = tuple(sorted(trim_bench.TEMPS_DOWN + (trim_bench.SEARCH_TEMP,) + trim_bench.TEMPS_UP))
SUPPLIES = trim_bench.SUPPLIES
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"

DRAWS = 10000
SEED = 20261225
NOISE_BAND = (0.1, 10.0)

# forward deck schedule, us: each plateau is read at its end
SERVO_OHMS = 2e4
SENSE_OHMS = 1e4
STEP_MV = 40
PLATEAU_US = 75
PLATEAUS = tuple((name, 150 + PLATEAU_US * number) for number, name in enumerate(
    ("start", "stair_low", "stair_high", "base", "na_step", "nb_step", "top_step", "supply0", "supply1", "supply2")))
STAIR = {"stair_low": 0.85, "base": 1.0, "stair_high": 1.15}
SETTLE_US = 10
SETTLE_RELATIVE = 2e-4

# the string's sweep, which covers twice the core current at every corner
STRING_CURRENT = np.linspace(2.5e-6, 6.5e-6, 5)


class ModelBenchError(Exception):
    pass


# Netlists

def instances(path):
    """Kit device instances of a hand-written netlist: name, nodes, model and parameters."""
    found = {}
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line[0] in "*.+":
            continue
        fields = line.split()
        models = [position for position, word in enumerate(fields) if word.startswith("sky130_fd_pr__")]
        if not models:
            continue
        position = models[0]
        parameters = dict(word.split("=", 1) for word in fields[position + 1:] if "=" in word)
        found[fields[0]] = {"nodes": fields[1:position], "model": fields[position], "parameters": parameters}
    return found


def bar_width(device):
    match = re.search(r"res_xhigh_po_(\d+)p(\d+)$", device["model"])
    if not match:
        raise ModelBenchError(f"{device['model']} is not a res_xhigh_po bar of fixed width")
    return float(f"{match.group(1)}.{match.group(2)}")


def area(device):
    if "xhigh_po" in device["model"]:
        return bar_width(device) * float(device["parameters"]["l"])
    return float(device["parameters"]["w"]) * float(device["parameters"]["l"])


def ohms(device, kit):
    """A bar's value from the kit's sheet resistance, close enough for a mismatch gain."""
    return kit["rs"] * float(device["parameters"]["l"]) / bar_width(device)


def geometry(root):
    """The devices that the model's decks copy or that carry its mismatch, from the schematics."""
    core = instances(root / "netlist/bgr_core.spice")
    ota = instances(root / "netlist/ota.spice")
    mirror = instances(root / "netlist/fvf_mirror.spice")
    trim = instances(root / "netlist/trim.spice")
    pnps = {name: device for name, device in core.items() if device["model"] == PNP}
    q1 = [name for name, device in pnps.items() if device["nodes"][2] == "na"]
    # the dummy ring has its emitters on the base
    q2 = [name for name, device in pnps.items() if device["nodes"][2] not in ("na", device["nodes"][1])]
    if len(q1) != 1 or not q2:
        raise ModelBenchError(f"bgr_core holds {len(q1)} Q1 and {len(q2)} Q2 units")

    def bars(table, prefix):
        return {name: device for name, device in table.items() if name.upper().startswith(prefix.upper())}

    def pick(table, *names):
        missing = [name for name in names if name not in table]
        if missing:
            raise ModelBenchError(f"the schematics hold no {', '.join(missing)}")
        return [table[name] for name in names]
    shunt_a, shunt_b = bars(core, "XR2A"), bars(core, "XR2B")
    layout = {
        "q2_units": len(q2),
        "r1": pick(core, "XR1")[0],
        "shunt_a_above": [device for name, device in shunt_a.items() if name.upper().startswith("XR2A1")],
        "shunt_a_below": [device for name, device in shunt_a.items() if name.upper().startswith("XR2A2")],
        "shunt_b_above": [device for name, device in shunt_b.items() if name.upper().startswith("XR2B1")],
        "shunt_b_below": [device for name, device in shunt_b.items() if name.upper().startswith("XR2B2")],
        "base": list(bars(trim, "xbase").values()),
        "segments": pick(trim, *(f"xseg{code}" for code in model.CODES)),
        "pair": pick(ota, "XMPA", "XMPB"),
        "degeneration": [list(bars(ota, "XRDA").values()), list(bars(ota, "XRDB").values())],
        "load": pick(ota, "XMNA", "XMNB"),
        "load_resistor": pick(ota, "XRLA", "XRLB"),
        "bank": pick(mirror, "XMP1", "XMP2", "XMPVa", "XMPVb"),
    }
    if not all(layout["degeneration"]):
        raise ModelBenchError("the schematics hold no XRDA or no XRDB bars")
    for name in ("shunt_a_above", "shunt_a_below", "shunt_b_above", "shunt_b_below", "base"):
        if not layout[name]:
            raise ModelBenchError(f"no {name.replace('_', ' ')} bars found in the schematics")
    return layout


def instance_line(name, nodes, device):
    parameters = " ".join(f"{key}={value}" for key, value in device["parameters"].items())
    return f"{name} {' '.join(nodes)} {device['model']} {parameters}"


# Kit coefficients

def kit_files(header):
    """Paths of the model files that the corner's header includes."""
    return {Path(path).name: Path(path) for path in
            re.findall(r"(?m)^\.include\s+(\S+)", Path(header).read_text())}


def kit_number(text, pattern, what):
    match = re.search(pattern, text)
    if not match:
        raise ModelBenchError(f"the kit's {what} was not found")
    return match.groups()


def kit_coefficients(header):
    """Mismatch slopes and the res_xhigh_po sheet resistance, read from the files the header includes."""
    files = kit_files(header)
    header_text = Path(header).read_text()
    try:
        glob = files["models_global.spice"].read_text()
        bjt = files["models_bjt.spice"].read_text()
        res_name = next(name for name in files if name.startswith("parameters_res_"))
        res_parameters = files[res_name].read_text()
    except (KeyError, StopIteration, OSError) as error:
        raise ModelBenchError(f"the header does not include the kit file it needs: {error}") from None
    number = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"
    factor = float(kit_number(header_text, rf"mismatch_factor\s*=\s*{number}", "mismatch factor")[0])
    corner_factor = float(kit_number(header_text, rf"corner_factor\s*=\s*{number}", "corner factor")[0])
    rs_base, rs_corner = kit_number(res_parameters, rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{{number}\+"
                                    rf"corner_factor\*{number}\}}", "res_xhigh_po sheet resistance")
    rs = float(rs_base) + corner_factor * float(rs_corner)
    found = re.search(rf"(?s)\.subckt\s+{PNP}\b.*?\.ends", bjt)
    bjt = found.group(0) if found else ""
    pnp_scale, = kit_number(bjt, rf"mm_is = \{{{number}\*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is",
                            "pnp saturation-current mismatch")
    return {
        "pfet_lvt": factor * float(kit_number(glob, rf"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = {number}",
                                              "pfet_01v8_lvt threshold mismatch")[0]),
        "nfet_lvt": factor * float(kit_number(glob, rf"sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = {number}",
                                              "nfet_01v8_lvt threshold mismatch")[0]),
        "res_xhigh_po": factor * float(kit_number(glob, rf"sw_mm_sky130_fd_pr__res_xhigh_po = {number}",
                                                  "res_xhigh_po mismatch")[0]),
        "pnp_is": factor * float(pnp_scale) * float(kit_number(
            glob, rf"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = {number}", "pnp IS mismatch")[0]),
        "rs": rs,
    }


# Decks

DECKS = Path(__file__).resolve().parent.parent / "benches" / "model"


class DeckTemplate(string.Template):
    """A deck of benches/model. Only ${name} is ours, so ngspice's own $variables pass through."""
    pattern = r"\$(?:(?P<escaped>(?!))|(?P<named>(?!))|\{(?P<braced>[a-z_][a-z0-9_]*)\}|(?P<invalid>(?!)))"


def fill(name, **values):
    """The deck benches/model/NAME.sp with its placeholders filled; each value must have its place."""
    try:
        template = DeckTemplate((DECKS / f"{name}.sp").read_text())
    except OSError as error:
        raise ModelBenchError(f"deck {name}: {error}") from None
    unused = set(values) - set(template.get_identifiers())
    if unused:
        raise ModelBenchError(f"deck {name} has no place for {', '.join(sorted(unused))}")
    try:
        return template.substitute(values)
    except KeyError as missing:
        raise ModelBenchError(f"deck {name} needs a value for {missing}") from None


def listed(values, quoted=False):
    return " ".join(f'"{value}"' if quoted else str(value) for value in values)


def pnp_deck(header, layout):
    q2 = "\n".join(f"XQ2_{unit} 0 0 e2 {PNP}" for unit in range(layout["q2_units"]))
    return fill("pnp", header=header, q2_units=q2, temps=listed(TEMPS))


def core_deck(header, cells):
    return fill("core", header=header, cells=cells, temps=listed(TEMPS))


def string_nodeset(layout, top):
    """Node sets along the string in proportion to bar length, to keep the first Newton step near the answer."""
    bars = [("xtrim.base{}".format(number + 1), device) for number, device in enumerate(layout["base"][:-1])]
    bars.append(("xtrim.tap0", layout["base"][-1]))
    bars += [(f"xtrim.tap{code + 1}" if code + 1 < model.CODES.size else "top", device)
             for code, device in enumerate(layout["segments"])]
    lengths = np.cumsum([float(device["parameters"]["l"]) for _, device in bars])
    return "\n".join(f".nodeset v({node})={top * length / lengths[-1]:.6g}"
                     for (node, _), length in zip(bars[:-1], lengths[:-1]))


def string_deck(header, cells, supply, layout, rs):
    estimate = STRING_CURRENT[0] * sum(ohms(device, {"rs": rs}) for device in layout["base"] + layout["segments"])
    return fill("string", header=header, cells=cells, supply=supply, temps=listed(TEMPS),
                first=f"{STRING_CURRENT[0]:.6g}", last=f"{STRING_CURRENT[-1]:.6g}",
                step=f"{STRING_CURRENT[1] - STRING_CURRENT[0]:.6g}", nodesets=string_nodeset(layout, estimate),
                taps=" ".join(f"v(xtrim.tap{code})" for code in model.CODES))


def bars_deck(header, layout):
    """One bar of each kind at its working current, read across its body alone."""
    kinds = {"r1": (layout["r1"], "1u"), "r2": (layout["shunt_a_below"][0], "1u"),
             "base": (layout["base"][0], "4u"), "segment": (layout["segments"][0], "4u")}
    lines = []
    reads = []
    for name, (device, current) in kinds.items():
        lines.append(f"I{name} 0 {name}_a dc {current}")
        lines.append(instance_line(f"X{name}", [f"{name}_a", "0", "0"], device))
        reads.append(f"v({name}_a) v(x{name}.x0.t1) v(x{name}.x0.t2)")
    deck = fill("bars", header=header, bars="\n".join(lines), reads=" ".join(reads), temps=listed(TEMPS))
    return deck, {name: float(current[:-1]) * 1e-6 for name, (_, current) in kinds.items()}


def devices_deck(header, layout, supply):
    """OTA half circuits, each as a diode, for their gm at the working current."""
    pair, degeneration = layout["pair"][0], layout["degeneration"][0]
    load, load_resistor = layout["load"][0], layout["load_resistor"][0]
    wells = {"vdd": "vdd", pair["nodes"][2]: "ps"}
    if pair["nodes"][3] not in wells:
        raise ModelBenchError(f"the pair's body is on {pair['nodes'][3]}, neither vdd nor its source")
    well = wells[pair["nodes"][3]]
    bars = "\n".join(instance_line(f"XRD{number}", ["vdd", "ps", "0"], device)
                     for number, device in enumerate(degeneration))
    return fill("devices", header=header, supply=supply, temps=listed(TEMPS), degeneration=bars,
                pair_half=instance_line("XMP", ["pd", "pd", "ps", well], pair),
                load_half=instance_line("XML", ["ld", "ld", "lr", "0"], load),
                load_resistor=instance_line("XRL", ["lr", "0", "0"], load_resistor))


def forward_deck(header, cells, supply, loads):
    times = dict(PLATEAUS)

    def steps(start, stop, level):
        return f"pwl(0 0 {start}u 0 {start + 1}u {level} {stop}u {level} {stop + 1}u 0)"
    stair = "pwl(0 1 {0}u 1 {1}u {2} {3}u {2} {4}u {5} {6}u {5} {7}u 1)".format(
        times["start"], times["start"] + 1, STAIR["stair_low"], times["stair_low"], times["stair_low"] + 1,
        STAIR["stair_high"], times["stair_high"], times["stair_high"] + 1)
    levels = [f"{times['top_step']}u {supply}"]
    previous = times["top_step"]
    for number, level in enumerate(SUPPLIES):
        levels.append(f"{previous + 1}u {level} {times[f'supply{number}']}u {level}")
        previous = times[f"supply{number}"]
    return fill("forward", header=header, cells=cells, temps=listed(TEMPS), end=PLATEAUS[-1][1],
                supply_source=f"pwl(0 0 5u {supply} " + " ".join(levels) + ")",
                na_step=steps(times["base"], times["na_step"], f"{STEP_MV}m"),
                nb_step=steps(times["na_step"], times["nb_step"], f"{STEP_MV}m"),
                top_step=steps(times["nb_step"], times["top_step"], f"{STEP_MV}m"),
                stair=stair, servo_ohms=f"{SERVO_OHMS:g}",
                **{f"{name}_levels": listed(loads[name], quoted=True) for name in ("na", "nb", "top", "sb")},
                balance_ua=listed((f"{value * 1e6:.6f}" for value in loads["current"]), quoted=True))


def core_noise_deck(header, cells, temp, current, slope):
    return fill("core_noise", header=header, cells=cells, temp=temp, current=f"{current:.6g}", tap=f"sb{slope}",
                low=NOISE_BAND[0], high=NOISE_BAND[1])


def forward_noise_deck(header, cells, supply, temp, levels):
    """The forward deck at one balance point for .noise, with the servo slowed so it acts at DC alone.

    Each output feeds its load through a noiseless sense resistor, the iref
    copy's servo reaches sa through a pole at 1 uHz, and the operating point
    starts from the gate line and ctl of the forward transient.
    """
    sense = SENSE_OHMS
    current = levels["current"]
    return fill("forward_noise", header=header, cells=cells, supply=supply, temp=temp, sense=f"{sense:g}",
                sense_top=f"{sense / 2:g}", na_base=f"{levels['na'] - current * sense:.8g}",
                nb_base=f"{levels['nb'] - current * sense:.8g}", top_base=f"{levels['top'] - current * sense:.8g}",
                servo_ohms=f"{SERVO_OHMS:g}", current=f"{current:.8g}", cm=f"{levels['sb']:.8g}",
                y=f"{levels['y']:.6g}", ctl=f"{levels['ctl']:.6g}", low=NOISE_BAND[0], high=NOISE_BAND[1])


# Reading block results

def read_sweep(folder, name, names):
    data = read_wrdata(folder / name)
    missing = [vector for vector in names if vector not in data]
    if missing:
        raise ModelBenchError(f"{name} holds no {', '.join(missing)}")
    scale = next(iter(data))
    return data[scale], [data[vector] for vector in names]


def read_pnp(folder):
    current, veb1, veb2 = None, [], []
    for index in range(len(TEMPS)):
        scale, (first, second) = read_sweep(folder, f"pnp_{index}.txt", ["v(e1)", "v(e2)"])
        if current is not None and not np.allclose(scale, current):
            raise ModelBenchError(f"pnp_{index}.txt has a different current sweep")
        current = scale
        veb1.append(first)
        veb2.append(second)
    return model.Pnp(TEMPS, current, np.array(veb1), np.array(veb2))


def read_core(folder, pnp):
    """The core's sweeps, with every joint of the b-side tap string."""
    joints = [f"v(sb{joint})" for joint in model.SLOPES]
    sweeps = []
    for index in range(len(TEMPS)):
        current, (na, nb, sa, *sb) = read_sweep(folder, f"core_{index}.txt", ["v(na)", "v(nb)", "v(sa)"] + joints)
        if np.any((na < 0.1) | (na > 1.0) | (nb < 0.1) | (nb > 1.0)):
            raise ModelBenchError(f"core at {TEMPS[index]} C leaves 0.1 to 1 V, so a point is false")
        sweeps.append({"current": current, "na": na, "nb": nb, "sa": sa, "sb": np.array(sb)})
    return model.fit_core(pnp, TEMPS, sweeps)


def read_string(folder):
    """R3 below every tap against the string current."""
    names = [f"v(xtrim.tap{code})" for code in model.CODES]
    tables = []
    for index in range(len(TEMPS)):
        current, taps = read_sweep(folder, f"string_{index}.txt", names)
        if current.size != STRING_CURRENT.size or not np.allclose(current, STRING_CURRENT, rtol=1e-6):
            raise ModelBenchError(f"string_{index}.txt does not hold the string deck's current sweep")
        tables.append(np.array(taps).T / current[:, None])
    return model.String(TEMPS, STRING_CURRENT, np.array(tables))


def read_printed(path, names):
    text = Path(path).read_text()
    values = []
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise ModelBenchError(f"{Path(path).name}: expected one value of {name}, found {len(found)}")
        values.append(float(found[0]))
    return values


def read_bars(folder, currents):
    bodies = {name: [] for name in currents}
    for index in range(len(TEMPS)):
        for name, current in currents.items():
            end, inner, outer = read_printed(folder / f"bars_{index}.txt",
                                             [f"v({name}_a)", f"v(x{name}.x0.t1)", f"v(x{name}.x0.t2)"])
            body = (inner - outer) / current
            if not 0 < body <= end / current:
                raise ModelBenchError(f"bars at {TEMPS[index]} C: body of {name} reads {body:.4g} Ohm")
            bodies[name].append(body)
    return {name: np.array(values) for name, values in bodies.items()}


def read_devices(folder):
    """Diode voltages of the pair half and the load half against the OTA's tail current, at each temperature."""
    table = []
    for index in range(len(TEMPS)):
        unit, (pair, load) = read_sweep(folder, f"devices_{index}.txt", ["v(pd)", "v(ld)"])
        table.append((unit, pair, load))
    return table


def device_gains(table, forward, index, unit_current):
    """Effective gm of the pair half and the load half at half the tail, and gm/Id of a bank unit on the gate line."""
    unit, pair, load = table[index]
    half = unit / 2
    gm_pair = np.interp(unit_current, unit, np.gradient(half, -pair))
    gm_load = np.interp(unit_current, unit, np.gradient(half, load))
    gm_id_bank = forward.gate_gm_id[index]
    if not (gm_pair > 0 and gm_load > 0 and gm_id_bank > 0):
        raise ModelBenchError(f"devices at {TEMPS[index]} C: a transconductance is not positive")
    return {"gm_pair": gm_pair, "gm_load": gm_load, "gm_id_bank": gm_id_bank}


def plateau_values(data, name, names):
    """Values at the end of a plateau, checked against SETTLE_US earlier."""
    time = data["time"]
    end = dict(PLATEAUS)[name] * 1e-6
    values = {}
    for vector in names:
        final = np.interp(end, time, data[vector])
        earlier = np.interp(end - SETTLE_US * 1e-6, time, data[vector])
        scale = max(abs(final), 1e-7 if vector.startswith("i(") else 1e-3)
        if abs(final - earlier) > SETTLE_RELATIVE * scale:
            raise ModelBenchError(f"{vector} still moves at the end of plateau {name}: {earlier:.6g} then {final:.6g}")
        values[vector] = final
    return values


def forward_levels(folder, index, loads):
    """Gate line and ctl at the base plateau, with the loads, for the noise deck's operating point."""
    data = read_wrdata(folder / f"forward_{index}.txt")
    values = plateau_values(data, "base", ["v(y)", "v(ctl)"])
    levels = {name: loads[name][index] for name in ("na", "nb", "top", "sb", "current")}
    levels.update(y=values["v(y)"], ctl=values["v(ctl)"])
    return levels


def read_forward(folder, supply, loads):
    names = ["v(sa)", "v(sb)", "i(vmna)", "i(vmnb)", "i(vmtop)", "i(viref)", "v(y)", "v(vdd)"]
    rows = {key: [] for key in ("stair_current", "stair_vid", "stair_m2", "stair_mv", "supply_current",
                                "supply_vid", "supply_m2", "supply_mv", "g_na", "g_nb", "g_top", "gate")}
    for index in range(len(TEMPS)):
        data = read_wrdata(folder / f"forward_{index}.txt")
        missing = [vector for vector in names + ["time"] if vector not in data]
        if missing:
            raise ModelBenchError(f"forward_{index}.txt holds no {', '.join(missing)}")
        try:
            point = {name: plateau_values(data, name, names) for name, _ in PLATEAUS if name != "start"}
        except ModelBenchError as error:
            raise ModelBenchError(f"forward at {TEMPS[index]} C: {error}") from None
        for name, values in point.items():
            if not 0.2 * loads["current"][index] < values["i(vmna)"] < 5 * loads["current"][index]:
                raise ModelBenchError(f"forward at {TEMPS[index]} C, plateau {name}: MP1 carries "
                                      f"{values['i(vmna)'] * 1e6:.4g} uA")
        stair = sorted(STAIR, key=STAIR.get)
        rows["stair_current"].append([point[name]["i(vmna)"] for name in stair])
        rows["stair_vid"].append([point[name]["v(sa)"] - point[name]["v(sb)"] for name in stair])
        rows["stair_m2"].append([point[name]["i(vmnb)"] / point[name]["i(vmna)"] for name in stair])
        rows["stair_mv"].append([point[name]["i(vmtop)"] / point[name]["i(vmna)"] for name in stair])
        plateaus = [point[f"supply{number}"] for number in range(len(SUPPLIES))]
        rows["supply_current"].append([values["i(vmna)"] for values in plateaus])
        rows["supply_vid"].append([values["v(sa)"] - values["v(sb)"] for values in plateaus])
        rows["supply_m2"].append([values["i(vmnb)"] / values["i(vmna)"] for values in plateaus])
        rows["supply_mv"].append([values["i(vmtop)"] / values["i(vmna)"] for values in plateaus])
        base = point["base"]
        step = STEP_MV * 1e-3
        rows["g_na"].append((point["na_step"]["i(vmna)"] - base["i(vmna)"]) / step)
        rows["g_nb"].append((point["nb_step"]["i(vmnb)"] - base["i(vmnb)"]) / step)
        rows["g_top"].append((point["top_step"]["i(vmtop)"] - base["i(vmtop)"]) / step)
        low, high = point[stair[0]], point[stair[-1]]
        rows["gate"].append(np.log(high["i(vmna)"] / low["i(vmna)"]) /
                            ((high["v(vdd)"] - high["v(y)"]) - (low["v(vdd)"] - low["v(y)"])))
    corner = int(np.argmin(np.abs(np.array(SUPPLIES) - supply)))
    supply_current = np.array(rows["supply_current"])
    return model.Forward(
        TEMPS, SUPPLIES[corner], np.array(rows["stair_current"]), np.array(rows["stair_vid"]),
        np.array(rows["stair_m2"]), np.array(rows["stair_mv"]), np.array(SUPPLIES), supply_current[:, corner],
        np.array(rows["supply_vid"]), np.array(rows["supply_m2"]), np.array(rows["supply_mv"]),
        np.array(rows["g_na"]), np.array(rows["g_nb"]), np.array(rows["g_top"]), loads["na"], loads["nb"],
        loads["top"], np.array(rows["gate"]))


# Mismatch

def draw_mismatch(rng, count, layout, kit, gains, r3_nominal, unit_current, thermal):
    """Normal draws of every device's error from the kit's mismatch coefficients.

    Returns the model's mismatch at each temperature index (the OTA's and
    the bank's gains depend on temperature, the draws do not) and the
    groups of errors for the breakdown by source.
    """
    def threshold(device, slope):
        return slope / np.sqrt(area(device)) * rng.standard_normal(count)

    def bar(device):
        return kit["res_xhigh_po"] / np.sqrt(area(device)) * rng.standard_normal(count)

    pair = [threshold(device, kit["pfet_lvt"]) for device in layout["pair"]]
    load = [threshold(device, kit["nfet_lvt"]) for device in layout["load"]]
    def parallel(devices):
        """Value of bars in parallel and its relative error, each bar weighted by its share of the current."""
        conductance = [1 / ohms(device, kit) for device in devices]
        total = sum(conductance)
        return 1 / total, sum(share / total * bar(device) for share, device in zip(conductance, devices))

    degeneration = [parallel(devices) for devices in layout["degeneration"]]
    load_resistor = [bar(device) for device in layout["load_resistor"]]
    bank = [threshold(device, kit["pfet_lvt"]) for device in layout["bank"]]
    above_a = np.mean([bar(device) for device in layout["shunt_a_above"]], axis=0)
    below_a = np.mean([bar(device) for device in layout["shunt_a_below"]], axis=0)
    above_b = np.mean([bar(device) for device in layout["shunt_b_above"]], axis=0)
    below_b = np.mean([bar(device) for device in layout["shunt_b_below"]], axis=0)
    r1 = bar(layout["r1"])
    base = np.mean([bar(device) for device in layout["base"]], axis=0)
    segments = np.array([bar(device) for device in layout["segments"]]).T
    pnp_sigma = kit["pnp_is"]
    is1 = pnp_sigma * rng.standard_normal(count)
    is2 = pnp_sigma * rng.standard_normal((layout["q2_units"], count)).mean(axis=0)

    # shares of each shunt above and below its tap, and of R3 in base and segments, by value
    count_above = len(layout["shunt_a_above"])
    count_below = len(layout["shunt_a_below"])
    share_below = count_below / (count_above + count_below)
    r2a = share_below * below_a + (1 - share_below) * above_a
    r2b = share_below * below_b + (1 - share_below) * above_b
    tap_a = (1 - share_below) * (below_a - above_a)
    tap_b = (1 - share_below) * (below_b - above_b)
    segment_values = np.diff(r3_nominal)
    segment_sum = np.concatenate([np.zeros((count, 1)), np.cumsum(segments[:, :-1] * segment_values, axis=1)],
                                 axis=1)
    r3 = (base[:, None] * r3_nominal[0] + segment_sum) / r3_nominal

    per_temp = []
    for index, gain in enumerate(gains):
        ratio = gain["gm_load"] / gain["gm_pair"]
        half = unit_current[index] / 2
        sources = {
            "ota_pair": pair[0] - pair[1],
            "ota_load": ratio * (load[1] - load[0]),
            "ota_resistors": half * (degeneration[0][0] * degeneration[0][1] -
                                     degeneration[1][0] * degeneration[1][1]) +
            ratio * half * (ohms(layout["load_resistor"][1], kit) * load_resistor[1] -
                            ohms(layout["load_resistor"][0], kit) * load_resistor[0]),
        }
        ota = sources["ota_pair"] + sources["ota_load"] + sources["ota_resistors"]
        gm_id = gain["gm_id_bank"]
        per_temp.append(model.Mismatch(
            vos=ota, mp1=-gm_id * bank[0], mp2=-gm_id * bank[1], mpv=-gm_id * (bank[2] + bank[3]) / 2,
            ka=tap_a, kb=tap_b, r1=r1, r2a=r2a, r2b=r2b, r3=r3,
            veb1=-thermal[index] * np.log1p(is1), veb2=-thermal[index] * np.log1p(is2)))
    groups = {"ota_offset": ("vos",), "mp1_mp2": ("mp1", "mp2"), "mpv": ("mpv",), "tap_ratios": ("ka", "kb"),
              "resistors": ("r1", "r2a", "r2b", "r3"), "pnp": ("veb1", "veb2")}
    return per_temp, groups


def only(mismatch, names):
    """The same draws with every error outside names set to zero."""
    return model.Mismatch(**{name: (getattr(mismatch, name) if name in names else 0.0)
                             for name in model.Mismatch.__dataclass_fields__})


def yield_study(fitted, per_temp, groups, count, supply):
    """Untrimmed spread, the two-field trim of every draw, then its trimmed error and drift.

    The error is the largest over every supply and temperature, the box
    drift is taken at the corner's supply.
    """
    trim_index = fitted.index(procedure.TRIM_TEMP)
    trim = fitted.trim(per_temp)
    worst = np.zeros(count)
    for level in SUPPLIES:
        curves = fitted.curve(level, trim.code, per_temp, trim.slope)
        worst = np.maximum(worst, np.abs(curves - procedure.TARGET).max(axis=0))
    curves = fitted.curve(supply, trim.code, per_temp, trim.slope)
    breakdown = {}
    for group, names in groups.items():
        alone = fitted.vref(trim_index, procedure.TRIM_SUPPLY,
                            only(per_temp[trim_index], names))[..., procedure.VREF_NOMINAL]
        breakdown[group] = model.three_sigma(np.broadcast_to(alone, (count,)))
    return {
        "untrimmed": trim.untrimmed[:, procedure.VREF_NOMINAL],
        "chord": trim.chord,
        "slope": trim.slope,
        "code": trim.code,
        "worst": worst,
        "drift": model.box_drift_ppm(fitted.temps, curves),
        "slope_cut": trim.slope_cut,
        "vref_cut": trim.vref_cut,
        "breakdown": breakdown,
    }


# Whole circuit

def transistor_sweep(folder, circuit, code, supply):
    """Vref of the whole circuit from -40 to 85 C at one code and supply, by the trim bench's continuation.

    The slope code is circuit["slope"]; by_code holds every tap at 27 C and 1.8 V at that slope code.
    """
    taps = " ".join(f"v(xdut.xloops.xtrim.tap{tap})" for tap in model.CODES)
    control = trim_bench.POINT.format(optran=trim_bench.OPTRAN_START, name="circuit") + f"\nprint {taps}"
    text = run_deck(folder, "circuit", trim_bench.deck(circuit, code, trim_bench.SEARCH_SUPPLY,
                                                        trim_bench.SEARCH_TEMP, control))
    start = {name: trim_bench.printed(text, name) for name in ("vref", "iref", "na")}
    check_operating_point(start)
    by_code = np.array([trim_bench.printed(text, f"v(xdut.xloops.xtrim.tap{tap})") for tap in model.CODES])
    if abs(by_code[code] - start["vref"]) > trim_bench.TREE_DROP:
        raise ModelBenchError(f"vref differs from tap {code}, so the tree carries current")
    nodes = trim_bench.read_nodes(folder / "circuit.nodes")
    temperature, vref, fallbacks, retries = trim_bench.sweep_supply(folder, circuit, code, supply, 0, nodes,
                                                                    start["vref"])
    return by_code, temperature, vref, fallbacks, retries


def main():
    root = Path.cwd()
    try:
        folder, header, cells, supply, corner_temp = bench_environment()
    except BenchEnvironmentError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2
    circuit = dict(header=header, cells=cells, root=root)

    try:
        layout = geometry(root)
        kit = kit_coefficients(header)

        # block simulations
        run_deck(folder, "pnp", pnp_deck(header, layout))
        pnp = read_pnp(folder)
        run_deck(folder, "core", core_deck(header, cells))
        core = read_core(folder, pnp)
        run_deck(folder, "string", string_deck(header, cells, supply, layout, kit["rs"]))
        string = read_string(folder)
        deck, bar_currents = bars_deck(header, layout)
        run_deck(folder, "bars", deck)
        bars = read_bars(folder, bar_currents)
        run_deck(folder, "devices", devices_deck(header, layout, supply))
        devices = read_devices(folder)

        top = np.array([string.at(index, 2 * core.balance_current[index])[-1] * 2 * core.balance_current[index]
                        for index in range(len(TEMPS))])
        loads = {"na": core.na, "nb": core.nb, "sb": core.kb[:, procedure.SLOPE_NOMINAL] * core.nb, "top": top,
                 "current": core.balance_current}
        run_deck(folder, "forward", forward_deck(header, cells, supply, loads))
        forward = read_forward(folder, supply, loads)

        # the model and its codes, by the production trim
        fitted = model.Model(pnp, core, string, forward)
        trim_index = fitted.index(procedure.TRIM_TEMP)
        trim = fitted.trim()
        code, slope = int(trim.code), int(trim.slope)
        curve = fitted.curve(supply, code, slope=slope)

        # the whole circuit at those codes
        circuit["slope"] = slope
        transistor_by_code, temperature, transistor, fallbacks, retries = transistor_sweep(folder, circuit, code,
                                                                                           supply)
        if not np.allclose(temperature, TEMPS):
            raise ModelBenchError("the transistor sweep and the model hold different temperatures")
        agreement = np.abs(curve - transistor)
        transistor_code = int(procedure.vref_code(transistor_by_code))

        # noise at the corner's temperature
        noise_index = fitted.index(corner_temp)
        point = fitted.solve(noise_index, supply, slope=slope)
        run_deck(folder, "core_noise", core_noise_deck(header, cells, corner_temp, point["unit"], slope))
        levels = forward_levels(folder, noise_index, loads)
        run_deck(folder, "forward_noise", forward_noise_deck(header, cells, supply, corner_temp, levels))
        noise = noise_estimate(folder, fitted, noise_index, supply, code, slope, layout, bars, point, levels)

        # mismatch, trim and yield
        rng = np.random.default_rng(SEED)
        unit_current = np.array([fitted.solve(index, supply)["unit"] for index in range(len(TEMPS))])
        gains = [device_gains(devices, forward, index, unit_current[index]) for index in range(len(TEMPS))]
        r3_nominal = string.at(trim_index, 2 * unit_current[trim_index])
        per_temp, groups = draw_mismatch(rng, DRAWS, layout, kit, gains, r3_nominal, unit_current,
                                         model.thermal_voltage(np.array(TEMPS)))
        study = yield_study(fitted, per_temp, groups, DRAWS, supply)
        with open(folder / "draws.csv", "w") as table:
            table.write("untrimmed_mv,chord_ppm,slope_code,code,trimmed_worst_mv,drift_ppm\n")
            table.writelines(f"{untrimmed * 1e3:.4f},{chord:.3f},{slope_code},{vref_code},{worst * 1e3:.4f},"
                             f"{drift:.3f}\n" for untrimmed, chord, slope_code, vref_code, worst, drift in
                             zip(*(study[name] for name in ("untrimmed", "chord", "slope", "code", "worst", "drift"))))

        # curves over supply, sensitivities and VEB1 for the printout
        model_curves = [fitted.curve(level, code, slope=slope) for level in SUPPLIES]
        sensitivity = fitted.sensitivities()
        slope_step = fitted.slope_step_ppm()
        veb1 = np.array([pnp.veb(1, index, fitted.solve(index, supply)["q1"]) for index in range(len(TEMPS))])
    except (ModelBenchError, model.ModelError, trim_bench.TrimError, SimulationError, MeasurementError,
            OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    temps = np.array(TEMPS)
    nominal = procedure.VREF_NOMINAL
    print(f"model_code = {code}")
    print(f"model_slope_code = {slope}")
    print(f"model_slope_cut = {int(trim.slope_cut)}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_chord_ppm = {float(trim.chord):.4f}")
    print(f"target_chord_ppm = {trim.target:.4f}")
    print(f"model_slope_step_ppm = {slope_step:.4f}")
    print(f"agreement_mv = {agreement.max() * 1e3:.4f}")
    print(f"agreement_temp_c = {temps[int(np.argmax(agreement))]:g}")
    print(f"model_vref_27c_mv = {curve[trim_index] * 1e3:.4f}")
    print(f"transistor_vref_27c_mv = {transistor[trim_index] * 1e3:.4f}")
    print(f"model_untrimmed_mv = {trim.untrimmed[nominal] * 1e3:.4f}")
    print(f"model_code16_mv = {trim.by_code[nominal] * 1e3:.4f}")
    print(f"transistor_code16_mv = {transistor_by_code[nominal] * 1e3:.4f}")
    print(f"model_drift_ppm = {box_drift_ppm(temps, curve):.4f}")
    print(f"transistor_drift_ppm = {box_drift_ppm(temperature, transistor):.4f}")
    print(f"model_error_mv = {max(np.abs(level - procedure.TARGET).max() for level in model_curves) * 1e3:.4f}")
    print(f"fallback_points = {fallbacks}")
    print(f"retried_points = {retries}")
    for index, temp in enumerate(TEMPS):
        label = f"{temp:g}".replace("-", "m").replace(".", "p")
        print(f"model_mv_{label}c = {curve[index] * 1e3:.4f}")
        print(f"transistor_mv_{label}c = {transistor[index] * 1e3:.4f}")

    # block parameters at 27 C
    index = trim_index
    print(f"balance_current_ua = {core.balance_current[index] * 1e6:.5f}")
    curvature, veb1_slope, _ = np.polyfit(temps - procedure.TRIM_TEMP, veb1, 2)
    print(f"veb1_mv = {veb1[index] * 1e3:.4f}")
    print(f"veb1_slope_mv_per_c = {veb1_slope * 1e3:.5f}")
    print(f"veb1_curvature_uv_per_c2 = {curvature * 1e6:.4f}")
    print(f"ptat_gain_mv = {pnp.ptat_gain(index, pnp.current_at(1, index, veb1[index])) * 1e3:.4f}")
    print(f"ptat_gain_ideal_mv = {model.thermal_voltage(procedure.TRIM_TEMP) * np.log(layout['q2_units']) * 1e3:.4f}")
    print(f"r1_kohm = {core.r1[index] / 1e3:.4f}")
    print(f"r2_kohm = {core.r2a[index] / 1e3:.4f}")
    print(f"tap_ratio = {core.ka[index]:.6f}")
    print(f"slope_tap_step_ppm = {np.mean(np.diff(core.kb[index])) / core.ka[index] * 1e6:.2f}")
    print(f"r3_code16_kohm = {string.at(index, 2 * core.balance_current[index])[nominal] / 1e3:.4f}")
    print(f"ota_vid_uv = {forward.value('vid', index, core.balance_current[index], supply) * 1e6:.3f}")
    print(f"copy_mp2_ppm = {(forward.value('m2', index, core.balance_current[index], supply) - 1) * 1e6:.3f}")
    print(f"copy_mpv_ppm = {(forward.value('mv', index, core.balance_current[index], supply) / 2 - 1) * 1e6:.3f}")
    print(f"output_conductance_na_ns = {forward.g_na[index] * 1e9:.5f}")
    print(f"output_conductance_top_ns = {forward.g_top[index] * 1e9:.5f}")
    print(f"forward_gain_ma_per_v = {forward.gain(index) * 1e3:.3f}")
    print(f"sens_ota_mv_per_mv = {sensitivity['vos']:.4f}")
    print(f"sens_mp1_mp2_mv_per_pct = {(sensitivity['mp2'] - sensitivity['mp1']) / 2 * 1e3 / 100:.4f}")
    print(f"sens_mpv_mv_per_pct = {sensitivity['mpv'] * 1e3 / 100:.4f}")
    print(f"sens_tap_mv_per_pct = {(sensitivity['ka'] - sensitivity['kb']) / 2 * 1e3 / 100:.4f}")

    # noise
    for name, value in noise.items():
        print(f"noise_{name}_uv_rms = {value * 1e6:.4f}")

    # yield
    print(f"draws = {DRAWS}")
    print(f"spread_3sigma_mv = {model.three_sigma(study['untrimmed']) * 1e3:.4f}")
    print(f"untrimmed_mean_mv = {np.mean(study['untrimmed']) * 1e3:.4f}")
    print(f"trimmed_yield_pct = {np.mean(study['worst'] <= model.TRIMMED_LIMIT) * 100:.3f}")
    print(f"slope_unreachable_pct = {np.mean(study['slope_cut']) * 100:.3f}")
    print(f"vref_unreachable_pct = {np.mean(study['vref_cut']) * 100:.3f}")
    print(f"unreachable_pct = {np.mean(study['slope_cut'] | study['vref_cut']) * 100:.3f}")
    print(f"trimmed_worst_mv = {study['worst'].max() * 1e3:.4f}")
    print(f"slope_code_min = {study['slope'].min()}")
    print(f"slope_code_max = {study['slope'].max()}")
    print(f"drift_worst_ppm = {study['drift'].max():.3f}")
    print(f"drift_p99_ppm = {np.percentile(study['drift'], 99):.3f}")
    print(f"drift_over_limit_pct = {np.mean(study['drift'] > model.DRIFT_LIMIT_PPM) * 100:.3f}")
    for group, value in study["breakdown"].items():
        print(f"spread_{group}_mv = {value * 1e3:.4f}")
    return 0


def spectrum_rms(folder, name, vector):
    data = read_wrdata(folder / name)
    if vector not in data:
        raise ModelBenchError(f"{name} holds no {vector}")
    return model.band_rms(data[next(iter(data))], np.abs(data[vector]), *NOISE_BAND)


def noise_estimate(folder, fitted, index, supply, code, slope, layout, bars, point, levels):
    """0.1 to 10 Hz rms at vref from the blocks' .noise and every res_xhigh_po body that ngspice leaves out.

    The core's tap noise, its bodies and the OTA and mirror referred to the
    OTA input all act as an offset. The mirror's own copy noise acts through
    the MP1/MP2 and MPV sensitivities. Cross terms are left out.
    """
    na, nb = read_printed(folder / "core_noise_op.txt", ["v(na)", "v(nb)"])
    if abs(na - point["na"]) > 0.01 or abs(nb - point["nb"]) > 0.01:
        raise ModelBenchError(f"core noise operating point at na {na:.4f} V, nb {nb:.4f} V, where the model has "
                              f"{point['na']:.4f} and {point['nb']:.4f} V")
    data = read_wrdata(folder / "core_noise.txt")
    if "onoise_spectrum" not in data:
        raise ModelBenchError("core_noise.txt holds no onoise_spectrum")
    frequency = data[next(iter(data))]
    taps = model.band_rms(frequency, np.abs(data["onoise_spectrum"]), *NOISE_BAND)
    temp = fitted.temps[index]
    sensitivities = fitted.sensitivities(supply, temp, code, slope)
    sensitivity = sensitivities["vos"]
    band = NOISE_BAND[1] - NOISE_BAND[0]

    # OTA and mirror, from the forward noise deck
    na, na_load, y, ctl = read_printed(folder / "forward_noise_op.txt", ["v(na)", "v(na2)", "v(y)", "v(ctl)"])
    current = (na - na_load) / SENSE_OHMS
    if abs(current / levels["current"] - 1) > 0.05:
        raise ModelBenchError(f"forward noise operating point carries {current * 1e6:.4g} uA in MP1, "
                              f"not {levels['current'] * 1e6:.4g} uA")
    forward_input = spectrum_rms(folder, "forward_noise_in.txt", "inoise_spectrum")
    copy = spectrum_rms(folder, "forward_noise_copy.txt", "onoise_spectrum") / (SENSE_OHMS * current)
    top = spectrum_rms(folder, "forward_noise_top.txt", "onoise_spectrum") / (SENSE_OHMS * current)
    copy_gain = (sensitivities["mp2"] - sensitivities["mp1"]) / 2

    # bodies of the core, referred to sa - sb by the core's small-signal network
    core_bodies = core_body_noise(fitted, index, point, layout, bars, temp)
    # string body below the selected tap, straight onto vref
    r3_body = bars["base"][index] * len(layout["base"]) + code * bars["segment"][index]
    string_body = model.body_density(r3_body, temp) * np.sqrt(band)
    parts = {"core_taps": taps * sensitivity, "core_bodies": core_bodies * sensitivity,
             "ota_mirror": forward_input * sensitivity, "mp1_mp2": copy * copy_gain,
             "mpv": top * sensitivities["mpv"], "string_body": string_body}
    parts = {name: abs(value) for name, value in parts.items()}
    parts["vref"] = float(np.sqrt(sum(value ** 2 for value in parts.values())))
    return parts


def core_body_noise(fitted, index, point, layout, bars, temp):
    """rms of sa - sb over the band from the thermal noise of every core resistor body.

    Each branch is a current-fed node pair (na or nb, and its tap) loaded by
    the pnp's conductance, so a body's noise current reaches its tap by
    nodal analysis. R1 sits between nb and Q2's emitter.
    """
    pnp, core = fitted.pnp, fitted.core
    band = NOISE_BAND[1] - NOISE_BAND[0]
    kt4 = 4 * model.BOLTZMANN * (temp + model.KELVIN)
    above, below = len(layout["shunt_a_above"]), len(layout["shunt_a_below"])
    r_above = core.r2a[index] * above / (above + below)
    r_below = core.r2a[index] - r_above
    g1 = pnp.conductance(1, index, point["q1"])
    g2 = pnp.conductance(2, index, point["q2"])
    body_above, body_below = bars["r2"][index] * above, bars["r2"][index] * below

    # branch a: nodes na, sa
    matrix_a = np.array([[g1 + 1 / r_above, -1 / r_above], [-1 / r_above, 1 / r_above + 1 / r_below]])
    # branch b: nodes nb, e2, sb
    r1 = core.r1[index]
    matrix_b = np.array([[1 / r1 + 1 / r_above, -1 / r1, -1 / r_above],
                         [-1 / r1, 1 / r1 + g2, 0],
                         [-1 / r_above, 0, 1 / r_above + 1 / r_below]])
    power = 0.0
    for matrix, tap, sources in (
            (matrix_a, 1, [((0, 1), r_above, body_above), ((1, None), r_below, body_below)]),
            (matrix_b, 2, [((0, 1), r1, bars["r1"][index]), ((0, 2), r_above, body_above),
                           ((2, None), r_below, body_below)])):
        for (node_from, node_to), resistance, body in sources:
            injection = np.zeros(matrix.shape[0])
            injection[node_from] = 1.0
            if node_to is not None:
                injection[node_to] = -1.0
            transfer = np.linalg.solve(matrix, injection)[tap]
            current_density = kt4 * body / resistance ** 2
            power += transfer ** 2 * current_density
    return np.sqrt(power * band)


if __name__ == "__main__":
    sys.exit(main())
