"""Figures from the files that a lemtrimref bench deck leaves in its run folder."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from lemtrimref.measure import (
    OPERATING_WINDOWS,
    MeasurementError,
    change_pct,
    check_operating_point,
    crossing_times,
    noise_at_nv,
    peaking_db,
    phase_margin_deg,
    psrr_db,
    read_loop_gain,
    read_show,
    saturation_margin,
    read_values,
    read_wrdata,
    release_times,
    settle_time,
    steady_value,
    time_average,
    unity_gain_frequency,
)

VREF_STEADY = 0.0005
CURRENT_STEADY = 0.005
IREF_SWEEP = (0.1, 1.0)
IREF_REFERENCE = 0.5
SETTLE_BAND = 0.01
OUTPUT_LOOPS = ("c1", "c2", "cv", "ci")
MIRROR = "v(xdut.xloops.xmirror."
BANK_DRAINS = ("x", "d1", "d2", "dv", "di")
OTA = "xdut.xloops.xota."
START = "v(xdut.xloops.start)"
POWERDOWN_WINDOW = (250e-6, 300e-6)


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR") or ".")


def column(data, name, path, kind=float):
    if name not in data:
        raise MeasurementError(f"{path}: no column '{name}' (found {', '.join(data)})")
    values = data[name]
    if kind is complex and not np.iscomplexobj(values):
        raise MeasurementError(f"{path}: '{name}' is real, where an AC run writes it complex")
    if kind is float and np.iscomplexobj(values):
        raise MeasurementError(f"{path}: '{name}' is complex, where a real vector is expected")
    return values


def table(folder, name):
    path = folder / name
    return read_wrdata(path), path


def operating_point(folder):
    check_operating_point(read_values(folder / "oppoint.txt"))


# Bench figures

def op_figures(folder, args):
    data, path = table(folder, "op.txt")
    time, vref, iref, supply = (column(data, name, path) for name in ("time", "v(vref)", "i(viref)", "i(vsupply)"))
    vref = steady_value(time, vref, VREF_STEADY, name=f"{path}, v(vref)")
    iref = steady_value(time, iref, CURRENT_STEADY, name=f"{path}, i(viref)")
    supply = steady_value(time, supply, CURRENT_STEADY, name=f"{path}, i(vsupply)")

    # vsupply sources the current, so its branch current is negative
    if supply >= 0:
        raise MeasurementError(f"{path}: i(vsupply) is {supply:.4g} A, so vsupply does not feed the circuit")
    figures = {"vref_mv": vref * 1e3, "iref_ua": iref * 1e6, "idd_ua": -supply * 1e6}

    # every bank drain against vx, the level that the super-cascodes hold
    vx = steady_value(time, column(data, MIRROR + "vx)", path), VREF_STEADY, name=f"{path}, vx")
    offsets = {}
    for drain in BANK_DRAINS:
        level = steady_value(time, column(data, MIRROR + drain + ")", path), VREF_STEADY, name=f"{path}, {drain}")
        offsets[drain] = (level - vx) * 1e3
        figures[f"drain_{drain}_mv"] = offsets[drain]
    figures["drain_offset_mv"] = max(abs(offset) for offset in offsets.values())

    # every OTA device that carries current, at the end of the transient
    devices = read_show(folder / "devices.txt")
    margin, device, values = saturation_margin(devices, OTA)
    print(f"smallest OTA saturation margin at {device}: vds {values['vds']:.4g} V, vdsat {values['vdsat']:.4g} V, "
          f"w {values.get('w', math.nan) * 1e6:.3g} um, l {values.get('l', math.nan) * 1e6:.3g} um", file=sys.stderr)
    figures["ota_sat_margin_mv"] = margin * 1e3
    return figures


def psrr_figures(folder, args):
    operating_point(folder)
    data, path = table(folder, "psrr.txt")
    frequency = column(data, "frequency", path)
    v_supply = column(data, "v(vdd)", path, complex)
    v_out = column(data, "v(vref)", path, complex)
    return {"psrr_1k_db": psrr_db(frequency, v_supply, v_out, 1e3)}


def iref_figures(folder, args):
    operating_point(folder)
    data, path = table(folder, "iref.txt")
    time = column(data, "time", path)
    node = column(data, "v(iref)", path)
    current = column(data, "i(viref)", path)

    # The deck holds the node at its working voltage first; the sweep is the
    # slow rise that starts at --sweep-from-us.
    rising = time >= args.sweep_from_us * 1e-6
    if not rising.any():
        raise MeasurementError(f"{path}: nothing recorded after {args.sweep_from_us:g} us")
    sweep, current = node[rising], current[rising]
    low, high = IREF_SWEEP
    margin = 1e-3
    if sweep.min() > low + margin or sweep.max() < high - margin:
        raise MeasurementError(f"{path}: the sweep {sweep.min():g} to {sweep.max():g} V "
                               f"does not cover {low:g} to {high:g} V")
    inside = (sweep >= low - margin) & (sweep <= high + margin)
    return {"change_pct": change_pct(sweep[inside], current[inside], IREF_REFERENCE)}


def ramp_end_time(data, path):
    """End of the supply ramp, from the constant v(ramp) that the deck writes in us."""
    ramp = column(data, "v(ramp)", path)
    length = ramp[0]
    if length <= 0 or np.max(np.abs(ramp - length)) > 1e-9 * length:
        raise MeasurementError(f"{path}: v(ramp) is not a constant ramp length ({ramp.min():g} to {ramp.max():g})")
    return length * 1e-6


def check_supply_ramp(time, vdd, ramp_end, path):
    if not time[0] < ramp_end < time[-1]:
        raise MeasurementError(f"{path}: ramp end {ramp_end * 1e6:g} us lies outside the record")
    vdd_final = vdd[-1]
    if np.max(np.abs(vdd[time >= ramp_end] - vdd_final)) > 0.01 * abs(vdd_final):
        raise MeasurementError(f"{path}: v(vdd) still moves after {ramp_end * 1e6:g} us")
    if np.interp(0.95 * ramp_end, time, vdd) > 0.99 * vdd_final:
        raise MeasurementError(f"{path}: v(vdd) is already up before {ramp_end * 1e6:g} us")


def check_reference_on(value, when, path):
    # A reference that never came up is still in the band of its own last value,
    # so every settling figure needs this check first.
    low, high, _ = OPERATING_WINDOWS["vref"]
    if not low <= value <= high:
        raise MeasurementError(f"{path}: vref is {value * 1e3:.4g} mV {when}, outside "
                               f"{low * 1e3:g} to {high * 1e3:g} mV, so the reference is not on")


def startup_figures(folder, args):
    data, path = table(folder, "startup.txt")
    time = column(data, "time", path)
    vdd = column(data, "v(vdd)", path)
    vref = column(data, "v(vref)", path)
    start = column(data, START, path)
    ramp_end = ramp_end_time(data, path)
    check_supply_ramp(time, vdd, ramp_end, path)

    try:
        settle = settle_time(time, vref, ramp_end, SETTLE_BAND)
        releases = release_times(time, vdd, start)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return {"settle_us": settle * 1e6, "vref_final_mv": vref[-1] * 1e3, "vref_peak_mv": np.max(vref) * 1e3,
            "releases": releases.size}


def enable_windows(time, en, path):
    """(edge start, rise, end) of each on-window, and the end of each off-window that follows one.

    rise is the 50 % point of the en edge. An on-window ends where en starts to
    fall, because vref starts to fall with it, or at the end of the record.
    """
    level = en.max()
    if level <= 0:
        raise MeasurementError(f"{path}: v(en) never rises above zero")
    low = np.flatnonzero(en <= 0.01 * level)
    high = np.flatnonzero(en >= 0.99 * level)
    rises = crossing_times(time, en, 0.5 * level, rising=True)
    falls = crossing_times(time, en, 0.5 * level, rising=False)
    if rises.size == 0:
        raise MeasurementError(f"{path}: v(en) never rises")

    on_windows, off_ends = [], []
    for rise in rises:
        before = low[time[low] < rise]
        if before.size == 0:
            raise MeasurementError(f"{path}: v(en) is not low before its rise at {rise * 1e6:g} us")
        edge = before[-1]
        if on_windows:
            off_ends.append(edge)
        later = falls[falls > rise]
        if later.size:
            held = high[(time[high] > rise) & (time[high] < later[0])]
            if held.size == 0:
                raise MeasurementError(f"{path}: v(en) never reaches its high level after {rise * 1e6:g} us")
            end = held[-1]
        else:
            end = time.size - 1
        on_windows.append((edge, rise, end))
    return on_windows, off_ends


def wakeup_figures(folder, args):
    data, path = table(folder, "wakeup.txt")
    time, vdd, vref, en, start = (column(data, name, path) for name in ("time", "v(vdd)", "v(vref)", "v(en)", START))
    on_windows, off_ends = enable_windows(time, en, path)
    if not off_ends:
        raise MeasurementError(f"{path}: no off-window between two wake-ups")

    # supply up and still before the first wake-up
    first = on_windows[0][0]
    supply = vdd[-1]
    if np.max(np.abs(vdd[first:] - supply)) > 0.01 * abs(supply):
        raise MeasurementError(f"{path}: v(vdd) is not steady from the first en rise on")

    try:
        releases = release_times(time, vdd, start)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    wake, peak, counts = [], [], []
    for edge, rise, end in on_windows:
        window = slice(edge, end + 1)
        when = f"wake-up at {rise * 1e6:.4g} us"
        check_reference_on(vref[end], f"at the end of the {when}", path)
        try:
            wake.append(settle_time(time[window], vref[window], rise, SETTLE_BAND))
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {when}: {error}") from None
        peak.append(vref[window].max())
        counts.append(np.count_nonzero((releases >= time[edge]) & (releases <= time[end])))

    return {"wake_us": max(wake) * 1e6, "wake_peak_mv": max(peak) * 1e3,
            "wake_releases_max": max(counts), "wake_releases_min": min(counts),
            "off_vref_mv": max(vref[end] for end in off_ends) * 1e3}


def powerdown_figures(folder, args):
    data, path = table(folder, "powerdown.txt")
    time, vdd, vref, supply, iref = (column(data, name, path)
                                     for name in ("time", "v(vdd)", "v(vref)", "i(vsupply)", "i(viref)"))
    start, stop = POWERDOWN_WINDOW
    try:
        level = time_average(time, vdd, start, stop, "v(vdd)")
        inside = (time >= start) & (time <= stop)
        if level <= 0 or np.ptp(vdd[inside]) > 0.01 * level:
            raise MeasurementError(f"v(vdd) is not up and steady from {start * 1e6:g} to {stop * 1e6:g} us")
        figures = {"pd_idd_na": -time_average(time, supply, start, stop, "i(vsupply)") * 1e9,
                   "pd_vref_mv": abs(time_average(time, vref, start, stop, "v(vref)")) * 1e3,
                   "pd_iref_na": abs(time_average(time, iref, start, stop, "i(viref)")) * 1e9}
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    return figures


def brownout_figures(folder, args):
    data, path = table(folder, "brownout.txt")
    time, source, vdd, vref, start = (column(data, name, path)
                                      for name in ("time", "v(vsupply)", "v(vdd)", "v(vref)", START))

    # the dip, from the supply source itself, whose corners are time points
    level = source[-1]
    full = np.flatnonzero(source >= level * (1 - 1e-6))
    if level <= 0 or full.size == 0:
        raise MeasurementError(f"{path}: v(vsupply) ends at {level:g} V")
    bottom = full[0] + np.argmin(source[full[0]:])
    if source[bottom] > 0.9 * level:
        raise MeasurementError(f"{path}: v(vsupply) has no dip after it first reaches {level:g} V")
    dip_start = time[full[full < bottom][-1]]
    ramp_end = time[full[full > bottom][0]]
    if ramp_end >= time[-1]:
        raise MeasurementError(f"{path}: the record ends with the supply's recovery")

    check_reference_on(vref[-1], "at the end of the record", path)
    try:
        settle = settle_time(time, vref, ramp_end, SETTLE_BAND)
        releases = release_times(time, vdd, start)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    after = time >= dip_start
    return {"bo_settle_us": settle * 1e6, "bo_peak_mv": vref[after].max() * 1e3,
            "bo_releases": np.count_nonzero(releases >= dip_start)}


def stability_figures(folder, args):
    operating_point(folder)

    margins = {}
    for loop in ("ota", "input") + OUTPUT_LOOPS:
        path = folder / f"loop_{loop}.txt"
        frequency, loop_gain = read_loop_gain(path)
        try:
            margins[loop] = phase_margin_deg(frequency, loop_gain)
            if loop == "ota":
                ota_gain_db = 20 * math.log10(abs(loop_gain[0]))
                ota_crossing_khz = unity_gain_frequency(frequency, loop_gain) / 1e3
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None

    data, path = table(folder, "mirror.txt")
    peaking = peaking_db(column(data, "frequency", path), column(data, "h", path, complex))

    figures = {
        "ota_pm_deg": margins["ota"],
        "input_pm_deg": margins["input"],
        "output_pm_deg": min(margins[loop] for loop in OUTPUT_LOOPS),
        "peaking_db": peaking,
        "ota_dc_gain_db": ota_gain_db,
        "ota_crossing_khz": ota_crossing_khz,
    }
    for loop in OUTPUT_LOOPS:
        figures[f"output_{loop}_pm_deg"] = margins[loop]
    return figures


def noise_figures(folder, args):
    operating_point(folder)
    data, path = table(folder, "noise.txt")
    frequency = column(data, "frequency", path)
    density = column(data, "onoise_spectrum", path)
    return {"vref_1k_nv": noise_at_nv(frequency, density, 1e3)}


BENCHES = {
    "op": op_figures,
    "psrr": psrr_figures,
    "iref": iref_figures,
    "startup": startup_figures,
    "wakeup": wakeup_figures,
    "powerdown": powerdown_figures,
    "brownout": brownout_figures,
    "stability": stability_figures,
    "noise": noise_figures,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lemtrimref.post",
                                     description="Print the figures of one lemtrimref bench run.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")
    for kind in BENCHES:
        bench = kinds.add_parser(kind)
        if kind == "iref":
            bench.add_argument("--sweep-from-us", type=float, required=True,
                               help="start of the rising sweep of the iref node in the deck, in us")
    args = parser.parse_args(argv)

    try:
        figures = BENCHES[args.kind](run_folder(), args)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is {value}")
    except MeasurementError as error:
        print(f"lemtrimref.post {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
