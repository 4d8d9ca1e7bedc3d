#!/usr/bin/env python3
"""Typical curves for doc/datasheet.md, drawn from the signoff run folders (all, or the plots named)."""

import csv
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

try:
    import matplotlib
except ImportError:
    sys.exit("make_plots: matplotlib is not installed (pip install matplotlib)")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402

from lemtrimref.measure import MeasurementError, box_drift_ppm, read_wrdata  # noqa: E402

RECORD = Path("build/signoff/lemtrimref/spec")
RECORD_NAME = "signoff run of commit 79a9deb"
TRIM_RUNS = Path("build/datasheet")
SLOPE_RUNS = Path("build/slope_codes")
SLOPE_RUN_NAME = "make slope-codes on the netlists of the signoff run of commit 79a9deb"
PLOTS = Path("doc/plots")
LIMITS = Path("signoff/lemtrimref.limits.toml")

CORNERS = ("tt", "slow_cold", "fast_hot", "fs_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "fs_hot": "tab:purple"}
SUPPLY_STYLES = {1.62: "--", 1.8: "-", 1.98: ":"}

# 800 x 500 pixels
SIZE = (8, 5)
DPI = 100

IREF_SWEEP_FROM = 111e-6
LOW_BAND = (0.1, 10.0)
RAMP_END = 10e-6


class PlotError(Exception):
    pass


# Reading run folders

def wrdata(path, *names):
    try:
        data = read_wrdata(path)
    except MeasurementError as error:
        raise PlotError(str(error)) from None
    for name in names:
        if name not in data:
            raise PlotError(f"{path}: no column '{name}' (found {', '.join(data)})")
    return [data[name] for name in names]


def table(path, *names):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    if not rows:
        raise PlotError(f"{path} holds no rows")
    for name in names:
        if name not in rows[0]:
            raise PlotError(f"{path}: no column '{name}' (found {', '.join(rows[0])})")
    try:
        return [np.array([float(row[name]) for row in rows]) for name in names]
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a value in {', '.join(names)} is not a number") from None


def record_file(bench, corner):
    return RECORD / bench / corner / f"{bench}.txt"


def trim_file(corner, name, bench="trim"):
    return TRIM_RUNS / f"{bench}.{corner}" / "spec" / bench / corner / name


def corner_supplies():
    try:
        with open(LIMITS, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        supplies = {corner["name"]: float(corner["vdd"]) for corner in corners}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PlotError(f"cannot read the corners' supplies from {LIMITS}: {error}") from None
    missing = [corner for corner in CORNERS if corner not in supplies]
    if missing:
        raise PlotError(f"{LIMITS} has no corner {', '.join(missing)}")
    return supplies


# Figures

def figure(title, run):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(f"{title}\n{run}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, name):
    path = PLOTS / name
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def vref_curves(bench, title, name):
    fig, axes = figure(title, f"signoff sim {bench} --samples 0, build/datasheet/{bench}.CORNER")
    handles = []
    for corner in CORNERS:
        path = trim_file(corner, "curves.csv", bench)
        code, slope = printed_codes(trim_file(corner, "command.log", bench))
        supply, temperature, vref = table(path, "supply_v", "temp_c", "vref_mv")
        for level, style in SUPPLY_STYLES.items():
            chosen = np.isclose(supply, level)
            if not chosen.any():
                raise PlotError(f"{path}: no curve at {level:g} V")
            order = np.argsort(temperature[chosen])
            axes.plot(temperature[chosen][order], vref[chosen][order], style, marker=".", markersize=4,
                      color=COLOURS[corner])
        handles.append(Line2D([], [], color=COLOURS[corner], label=f"{corner}, codes {slope}, {code}"))

    # one legend entry for each corner and each supply
    handles += [Line2D([], [], color="grey", linestyle=style, label=f"{level:g} V")
                for level, style in SUPPLY_STYLES.items()]
    handles.append(Patch(color="green", alpha=0.1, label="600 mV +-6 mV"))
    axes.axhspan(594, 606, color="green", alpha=0.06)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_xlim(-40, 85)
    axes.legend(handles=handles, fontsize=8, ncol=3, loc="lower center")
    save(fig, name)


def printed_codes(path):
    """The vref code and the slope code that a trim or silicon run printed."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for name in ("code", "slope_code"):
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise PlotError(f"{path}: {len(values)} values of {name}")
        found[name] = int(values[0])
    return found["code"], found["slope_code"]


def vref_temperature():
    vref_curves("trim", "Vref against temperature after both trims, legend with slope and vref codes (trimmed, "
                "extracted core, OTA and mirror)", "vref_temperature.png")


def vref_temperature_silicon():
    vref_curves("silicon", "Vref against temperature after both trims, silicon view (trimmed, every "
                "res_xhigh_po body\nwith the kit's temperature coefficient, extracted core, OTA and mirror)",
                "vref_temperature_silicon.png")


def iref_temperature():
    supplies = corner_supplies()
    fig, (current, supply_current) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    fig.suptitle("iref and supply current at the corner's supply after the 27 C trim (trimmed)\n"
                 "signoff sim trim and silicon --samples 0, build/datasheet/trim.CORNER and silicon.CORNER",
                 fontsize=10)
    for corner in CORNERS:
        for bench, style in (("silicon", "-"), ("trim", "--")):
            path = trim_file(corner, "curves.csv", bench)
            supply, temperature, iref, idd = table(path, "supply_v", "temp_c", "iref_ua", "idd_ua")
            chosen = np.isclose(supply, supplies[corner])
            if not chosen.any():
                raise PlotError(f"{path}: no curve at {supplies[corner]:g} V")
            order = np.argsort(temperature[chosen])
            for axes, values in ((current, iref), (supply_current, idd)):
                axes.plot(temperature[chosen][order], values[chosen][order], style, marker=".", markersize=3,
                          color=COLOURS[corner])

    handles = [Line2D([], [], color=COLOURS[corner], label=f"{corner}, {supplies[corner]:g} V")
               for corner in CORNERS]
    handles += [Line2D([], [], color="grey", linestyle="-", label="silicon view"),
                Line2D([], [], color="grey", linestyle="--", label="simulated")]
    current.set_ylabel("iref (uA)")
    supply_current.set_ylabel("supply current (uA)")
    for axes in (current, supply_current):
        axes.set_xlabel("temperature (C)")
        axes.set_xlim(-40, 85)
        axes.grid(True, alpha=0.3)
    current.legend(handles=handles, fontsize=8, loc="upper left")
    save(fig, "iref_temperature.png")


def vref_code():
    path = trim_file("tt", "codes.csv")
    codes, vref = table(path, "code", "vref_mv")
    fig, axes = figure("Vref against trim code at tt, 27 C, 1.8 V, at the chosen slope code (extracted core, OTA "
                       "and mirror)",
                       "signoff sim trim --samples 0, build/datasheet/trim.tt")
    axes.plot(codes, vref, "o-", color=COLOURS["tt"], markersize=4)
    axes.axhline(600, color="grey", linewidth=0.8)
    steps = np.diff(vref)
    axes.text(0.02, 0.95, f"step {steps.min():.3f} to {steps.max():.3f} mV", transform=axes.transAxes,
              va="top", fontsize=9)
    axes.set_xlabel("code (trim4..trim0)")
    axes.set_ylabel("vref (mV)")
    axes.set_xticks(range(0, 32, 4))
    save(fig, "vref_code.png")


def psrr():
    fig, axes = figure("Supply rejection at vref with the 70 um MIM, code 16 (untrimmed, extracted core, OTA and mirror)",
                       f"{RECORD_NAME}, spec/psrr/CORNER")
    for corner in CORNERS:
        frequency, supply, vref = wrdata(record_file("psrr", corner), "frequency", "v(vdd)", "v(vref)")
        if not (np.iscomplexobj(supply) and np.iscomplexobj(vref)):
            raise PlotError(f"{record_file('psrr', corner)}: v(vdd) and v(vref) must be complex")
        axes.semilogx(frequency, 20 * np.log10(np.abs(supply) / np.abs(vref)), color=COLOURS[corner], label=corner)
    axes.axhline(55, color="grey", linestyle="--", linewidth=0.8, label="55 dB at 1 kHz")
    axes.axvline(1e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=9)
    save(fig, "psrr.png")


def band_noise(path, frequency, density):
    band = (frequency >= LOW_BAND[0] * 0.999) & (frequency <= LOW_BAND[1] * 1.001)
    if frequency.min() > LOW_BAND[0] * 1.001 or frequency.max() < LOW_BAND[1] * 0.999 or band.sum() < 2:
        raise PlotError(f"{path}: the spectrum does not cover 0.1 to 10 Hz")
    spectrum, axis = density[band] ** 2, frequency[band]
    return np.sqrt(np.sum(np.diff(axis) * (spectrum[1:] + spectrum[:-1]) / 2))


def noise():
    fig, axes = figure("Output noise density at vref, code 16 (untrimmed, extracted core, OTA and mirror)",
                       f"{RECORD_NAME}, spec/noise/CORNER and spec/silicon/CORNER/noise.txt")
    handles = []
    for corner in CORNERS:
        path = record_file("noise", corner)
        frequency, density = wrdata(path, "frequency", "onoise_spectrum")
        simulated = band_noise(path, frequency, density)
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner])

        path = RECORD / "silicon" / corner / "noise.txt"
        frequency, density = wrdata(path, "frequency", "onoise_spectrum")
        silicon = band_noise(path, frequency, density)
        axes.loglog(frequency, density * 1e9, "--", color=COLOURS[corner])
        label = f"{corner}, 0.1 to 10 Hz: {simulated * 1e6:.0f} uV rms simulated, {silicon * 1e6:.0f} silicon view"
        handles.append(Line2D([], [], color=COLOURS[corner], label=label))

    handles += [Line2D([], [], color="grey", label="simulated, resistor bodies silent"),
                Line2D([], [], color="grey", linestyle="--", label="silicon view, bodies with thermal noise"),
                Line2D([], [], color="grey", linestyle=":", label="250 nV/rtHz at 1 kHz (stretch)")]
    axes.axhline(250, color="grey", linestyle=":", linewidth=0.8)
    axes.axvline(1e3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    axes.legend(handles=handles, fontsize=8)
    save(fig, "noise.png")


def startup():
    fig, axes = figure("Start-up on a 10 us supply ramp through 10 Ohm, code 16 (untrimmed)",
                       f"{RECORD_NAME}, spec/startup/CORNER")
    for corner in CORNERS:
        time, vdd, vref = wrdata(record_file("startup", corner), "time", "v(vdd)", "v(vref)")
        axes.plot(time * 1e6, vdd, ":", color=COLOURS[corner], linewidth=1, label=f"{corner}, vdd")
        axes.plot(time * 1e6, vref, color=COLOURS[corner], label=f"{corner}, vref")
    axes.axvline(RAMP_END * 1e6, color="grey", linewidth=0.5)
    axes.axvline((RAMP_END + 20e-6) * 1e6, color="grey", linestyle="--", linewidth=0.8)
    axes.text((RAMP_END + 20e-6) * 1e6, 1.0, " settled by 20 us\n after the ramp", fontsize=8, va="center")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(fontsize=8, ncol=3, loc="lower right")
    save(fig, "startup.png")


def at_folder(bench, corner, parameter, value):
    """Run folder of one value of an at sweep, found by the parameter's name and value in the folder name."""
    matches = []
    for path in (RECORD / bench).glob(f"{corner}_{parameter}_*"):
        try:
            if float(path.name.rsplit("_", 1)[1]) == value:
                matches.append(path)
        except ValueError:
            continue
    if len(matches) != 1:
        raise PlotError(f"{RECORD / bench}: {len(matches)} folders for {corner} at {parameter}={value:g}")
    return matches[0]


def startup_ramps():
    fig, axes = figure("Start-up at tt after supply ramps of 1 us to 1 ms, code 16 (untrimmed)",
                       f"{RECORD_NAME}, spec/startup/tt at ramp_us")
    for ramp, colour in zip((1, 10, 100, 1000), ("black", "tab:blue", "tab:green", "tab:red")):
        path = at_folder("startup", "tt", "ramp_us", ramp) / "startup.txt"
        time, vref = wrdata(path, "time", "v(vref)")
        axes.plot((time - ramp * 1e-6) * 1e6, vref * 1e3, color=colour, label=f"{ramp:g} us ramp")
    axes.axhline(660, color="grey", linestyle="--", linewidth=0.8)
    axes.text(-28, 662, "660 mV", fontsize=8, va="bottom")
    axes.set_xlim(-30, 40)
    axes.set_ylim(0, 700)
    axes.set_xlabel("time after the end of the ramp (us)")
    axes.set_ylabel("vref (mV)")
    axes.legend(fontsize=9, loc="lower right")
    save(fig, "startup_ramps.png")


def wakeup():
    fig, axes = figure("Three wake-ups from en with the supply up, code 16 (untrimmed)",
                       f"{RECORD_NAME}, spec/wakeup/CORNER")
    for corner in CORNERS:
        time, enable, vref = wrdata(record_file("wakeup", corner), "time", "v(en)", "v(vref)")
        axes.plot(time * 1e6, vref * 1e3, color=COLOURS[corner], label=f"{corner}, vref")
        if corner == "tt":
            axes.plot(time * 1e6, enable / enable.max() * 100, ":", color="grey", label="en (scaled)")
    axes.set_xlim(20, 250)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vref (mV)")
    axes.legend(fontsize=8, loc="lower right")
    save(fig, "wakeup.png")


def iref():
    fig, axes = figure("Change of the iref output as its node swings from 0.1 to 1.0 V (untrimmed)",
                       f"{RECORD_NAME}, spec/iref/CORNER")
    for corner in CORNERS:
        path = record_file("iref", corner)
        time, node, current = wrdata(path, "time", "v(iref)", "i(viref)")
        # The node rests at 90 mV, below the sweep, until 110 us, so the curve
        # starts at 111 us on the rise, where the post starts reading.
        rising = time >= IREF_SWEEP_FROM
        if not rising.any():
            raise PlotError(f"{path}: nothing recorded after {IREF_SWEEP_FROM * 1e6:g} us")
        node, current = node[rising], current[rising]
        if node.min() > 0.101 or node.max() < 0.999:
            raise PlotError(f"{path}: the sweep {node.min():g} to {node.max():g} V misses 0.1 to 1.0 V")
        reference = np.interp(0.5, node, current)
        axes.plot(node, (current / reference - 1) * 1e6, color=COLOURS[corner], label=corner)
    axes.set_xlabel("v(iref) (V)")
    axes.set_ylabel("change from the value at 0.5 V (ppm)")
    axes.set_xlim(0.1, 1.0)
    axes.legend(fontsize=9)
    save(fig, "iref.png")


def model_histogram():
    path = TRIM_RUNS / "model.tt" / "spec" / "model" / "tt" / "draws.csv"
    untrimmed, worst = table(path, "untrimmed_mv", "trimmed_worst_mv")
    fig, (before, after) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    fig.suptitle(f"Model mismatch study at tt, {untrimmed.size} draws (model)\n"
                 "signoff sim model --corner tt, build/datasheet/model.tt", fontsize=10)
    before.hist(untrimmed - 600, bins=60, color="grey")
    before.set_xlabel("vref - 600 mV at code 16, untrimmed (mV)")
    before.set_ylabel("draws")
    after.hist(worst, bins=60, color="tab:green")
    after.axvline(6, color="grey", linestyle="--", linewidth=0.8, label="6 mV")
    after.set_xlabel("worst |vref - 600 mV| after trim (mV)")
    after.legend(fontsize=9)
    for axes in (before, after):
        axes.grid(True, alpha=0.3)
    save(fig, "model_trimmed_error.png")


def vref_slope_codes():
    slopes = (0, 4, 8, 12, 15)
    views = {"kit": "kit as ngspice simulates it", "silicon": "silicon view"}
    fig, panels = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    fig.suptitle("Vref against temperature at tt, 1.8 V at five slope codes, each at its 27 C vref code "
                 f"(mixed)\n{SLOPE_RUN_NAME}, build/slope_codes/tt/VIEW.csv", fontsize=10)
    colours = plt.get_cmap("viridis")
    for axes, (view, label) in zip(panels, views.items()):
        path = SLOPE_RUNS / "tt" / f"{view}.csv"
        slope, code, temperature, vref = table(path, "slope_code", "vref_code", "temp_c", "vref_mv")
        for level in slopes:
            chosen = slope == level
            if not chosen.any():
                raise PlotError(f"{path}: no curve at slope code {level}")
            order = np.argsort(temperature[chosen])
            try:
                drift = box_drift_ppm(temperature[chosen], vref[chosen])
            except MeasurementError as error:
                raise PlotError(f"{path}, slope code {level}: {error}") from None
            axes.plot(temperature[chosen][order], vref[chosen][order], marker=".", markersize=4,
                      color=colours(level / slopes[-1] * 0.9),
                      label=f"slope {level}, code {int(code[chosen][0])}: {drift:.1f} ppm/C")
        axes.axhspan(594, 606, color="green", alpha=0.06, label="600 mV +-6 mV")
        axes.set_title(label, fontsize=10)
        axes.set_xlabel("temperature (C)")
        axes.set_xlim(-40, 85)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8, loc="lower center")
    panels[0].set_ylabel("vref (mV)")

    # room under the curves for the legends
    lowest = min(line.get_ydata().min() for axes in panels for line in axes.get_lines())
    panels[0].set_ylim(lowest - 8, 606)
    save(fig, "vref_slope_codes.png")


PLOT_FUNCTIONS = (vref_temperature, vref_temperature_silicon, iref_temperature, vref_code, psrr, noise, startup,
                  startup_ramps, wakeup, iref, model_histogram, vref_slope_codes)


def main(names):
    os.chdir(ROOT)
    PLOTS.mkdir(parents=True, exist_ok=True)
    plots = {plot.__name__: plot for plot in PLOT_FUNCTIONS}
    unknown = [name for name in names if name not in plots]
    if unknown:
        print(f"make_plots: no plot {', '.join(unknown)} (plots: {', '.join(plots)})", file=sys.stderr)
        return 2
    try:
        for name in names or plots:
            plots[name]()
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
