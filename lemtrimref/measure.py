"""Measurements on the sweeps and waveforms that the lemtrimref testbenches write."""

from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """Raised when a figure cannot be measured from the data given."""


# Operating-point windows (low, high, unit)
OPERATING_WINDOWS = {
    "vref": (0.55, 0.65, "V"),
    "iref": (1.5e-6, 2.6e-6, "A"),
    "na": (0.40, 0.90, "V"),
}


# Reading deck output

def _read_lines(path):
    path = Path(path)
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror or error}") from None


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}, line {line_number}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"{path}, line {line_number}: value is {text}")
    return value


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Names are lower-cased. A name on two adjacent columns is a complex vector
    (real part first).
    """
    lines = _read_lines(path)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = [name.lower() for name in lines[0].split()]
    if len(names) < 2:
        raise MeasurementError(f"{path}: header '{lines[0].strip()}' names no vector")

    # group the header into vectors
    vectors = [(names[0], [0])]
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors.append((name, [column, column + 1]))
            column += 2
        else:
            vectors.append((name, [column]))
            column += 1
    seen = set()
    for name, _ in vectors:
        if name in seen:
            if name == names[0]:
                raise MeasurementError(f"{path}: the scale '{name}' repeats, so the file was "
                                       "written without wr_singlescale")
            raise MeasurementError(f"{path}: vector '{name}' appears twice")
        seen.add(name)

    # numbers
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}, line {line_number}: {len(fields)} fields "
                                   f"under a header of {len(names)}")
        rows.append([_number(field, path, line_number) for field in fields])
    if not rows:
        raise MeasurementError(f"{path} holds a header and no data")
    table = np.array(rows)

    data = {}
    for name, columns in vectors:
        if len(columns) == 2:
            data[name] = table[:, columns[0]] + 1j * table[:, columns[1]]
        else:
            data[name] = table[:, columns[0]]
    return data


def read_values(path):
    """Values of a file of 'name value' lines, as ngspice echo writes them."""
    values = {}
    for line_number, line in enumerate(_read_lines(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"{path}, line {line_number}: expected 'name value', "
                                   f"found '{line.strip()[:60]}'")
        name, text = fields
        if name in values:
            raise MeasurementError(f"{path}, line {line_number}: '{name}' is given twice")
        values[name] = _number(text, path, line_number)
    if not values:
        raise MeasurementError(f"{path} holds no values")
    return values


def read_show(path):
    """Device parameters from ngspice's 'show' output, as a list of (instance path, parameters).

    show prints devices three to a block, with a 'device' line, a 'model' line and one line a
    parameter. It cuts names at 21 characters, so the model line, which starts with the instance
    path and a colon, names the device where the path fits, and two devices can share a name.
    """
    devices, block, width = [], None, 0
    for line_number, line in enumerate(_read_lines(path), start=1):
        fields = line.split()
        if not fields or fields[0].endswith(":"):
            continue
        if fields[0] == "device":
            block, width = None, len(fields) - 1
            continue
        if fields[0] == "model":
            if len(fields) - 1 != width:
                raise MeasurementError(f"{path}, line {line_number}: {len(fields) - 1} models under {width} devices")
            block = [(field.split(":")[0], {}) for field in fields[1:]]
            devices += block
            continue
        if block is None or len(fields) != len(block) + 1:
            raise MeasurementError(f"{path}, line {line_number}: cannot read '{line.strip()[:60]}'")
        for (_, values), text in zip(block, fields[1:]):
            values[fields[0]] = _number(text, path, line_number)
    if not devices:
        raise MeasurementError(f"{path} holds no device")
    return devices


def saturation_margin(devices, scope, idle=1e-9):
    """The smallest |vds| - |vdsat| among the devices under scope that carry current, and that device.

    devices is a list of (instance path, parameters). A device with less than idle amperes is a
    dummy with its terminals tied and is left out.
    """
    margins = []
    for name, values in devices:
        if not name.startswith(scope):
            continue
        missing = {"vds", "vdsat", "id"} - set(values)
        if missing:
            raise MeasurementError(f"device {name} has no {', '.join(sorted(missing))}")
        if abs(values["id"]) >= idle:
            margins.append((abs(values["vds"]) - abs(values["vdsat"]), name, values))
    if not margins:
        raise MeasurementError(f"no device under {scope} carries {idle:g} A or more")
    return min(margins, key=lambda item: item[0])


def check_operating_point(values, windows=OPERATING_WINDOWS):
    """Raise unless every windowed value is present and inside its window."""
    faults = []
    for name, (low, high, unit) in windows.items():
        if name not in values:
            faults.append(f"{name} is missing")
        elif not low <= values[name] <= high:
            faults.append(f"{name} = {values[name]:.4g} {unit} is outside {low:g} to {high:g} {unit}")
    if faults:
        raise MeasurementError("operating point rejected: " + "; ".join(faults))


# Curve checks

def _curve(x, y, name="curve"):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if not np.iscomplexobj(y):
        y = y.astype(float)
    if x.ndim != 1 or y.shape != x.shape:
        raise MeasurementError(f"{name}: axis and values differ in shape ({x.shape}, {y.shape})")
    if x.size < 2:
        raise MeasurementError(f"{name}: fewer than two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: holds a value that is not finite")
    return x, y


def _frequency_axis(frequency, y, name):
    frequency, y = _curve(frequency, y, name)
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{name}: frequency is not positive and rising")
    return frequency, y


def _finite(value, name):
    if not np.all(np.isfinite(value)):
        raise MeasurementError(f"{name} is not finite")
    return value


# Reference voltage

def box_drift_ppm(temperature, vref):
    temperature, vref = _curve(temperature, vref, "drift")
    span = temperature.max() - temperature.min()
    if span <= 0:
        raise MeasurementError("drift: the sweep covers a single temperature")
    if vref.mean() <= 0:
        raise MeasurementError("drift: mean vref is not positive")
    return float((vref.max() - vref.min()) / (vref.mean() * span) * 1e6)


def worst_error_mv(curves, target=0.600):
    worst = None
    for number, curve in enumerate(curves):
        curve = np.asarray(curve, dtype=float)
        if curve.size == 0 or not np.all(np.isfinite(curve)):
            raise MeasurementError(f"error: curve {number} is empty or not finite")
        error = np.max(np.abs(curve - target))
        worst = error if worst is None else max(worst, error)
    if worst is None:
        raise MeasurementError("error: no curve given")
    return float(worst * 1e3)


def steady_value(time, y, tolerance, fraction=0.05, name="value"):
    """Time average over the last fraction of a record.

    Raises if y moves by more than tolerance (relative to its average) there.
    """
    time, y = _curve(time, y, name)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time is not rising")
    tail = time >= time[-1] - fraction * (time[-1] - time[0])
    if np.count_nonzero(tail) < 3:
        raise MeasurementError(f"{name}: fewer than three points in the last {fraction:.0%} of the record")
    t, v = time[tail], y[tail]
    average = np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0])
    if average == 0:
        raise MeasurementError(f"{name}: averages exactly zero")
    movement = (v.max() - v.min()) / abs(average)
    if movement > tolerance:
        raise MeasurementError(f"{name}: not steady, moves {movement:.3%} over the last {fraction:.0%} "
                               f"of the record (allowed {tolerance:.3%})")
    return float(average)


# Frequency response

def value_at(frequency, y, f0):
    """y at f0, interpolated linearly against log frequency."""
    frequency, y = _frequency_axis(frequency, y, "interpolation")
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasurementError(f"{f0:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    x, x0 = np.log10(frequency), np.log10(f0)
    if np.iscomplexobj(y):
        return complex(np.interp(x0, x, y.real), np.interp(x0, x, y.imag))
    return float(np.interp(x0, x, y))


def psrr_db(frequency, v_supply, v_out, f0=1e3):
    with np.errstate(divide="ignore", invalid="ignore"):
        rejection = 20 * np.log10(np.abs(v_supply) / np.abs(v_out))
    return value_at(frequency, _finite(rejection, "psrr"), f0)


def noise_at_nv(frequency, density, f0=1e3):
    frequency, density = _frequency_axis(frequency, density, "noise")
    if np.iscomplexobj(density) or np.any(density < 0):
        raise MeasurementError("noise: density must be real and not negative")
    return value_at(frequency, density, f0) * 1e9


def peaking_db(frequency, h):
    frequency, h = _frequency_axis(frequency, h, "peaking")
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasurementError("peaking: the transfer is zero at the lowest frequency")
    return float(20 * np.log10(magnitude.max() / magnitude[0]))


# Loop gain

def tian_loop_gain(v_ret_1, i_probe_1, v_ret_2, i_probe_2):
    """Loop gain T from the two AC runs of one probe (Tian, Visvanathan, Hantgan
    and Kundert, "Striving for small-signal stability", IEEE Circuits and Devices
    Magazine, 2001).

    The probe is Vprobe from ret to fwd and Iprobe from ground into fwd. Run 1
    has 1 V on Vprobe, run 2 has 1 A on Iprobe. v_ret is v(ret) and i_probe is
    i(Vprobe), the current from ret to fwd. T is positive at low frequency for
    negative feedback, and the loop oscillates at T = -1.
    """
    inverse_return = 2 * (v_ret_1 * i_probe_2 - i_probe_1 * v_ret_2) + v_ret_1 - i_probe_2
    with np.errstate(divide="ignore", invalid="ignore"):
        return 1 / inverse_return - 1


def _vector_name(name):
    """The name without the plot prefix that ngspice puts on an older run's vector."""
    return name.split(".", 1)[1] if "." in name.split("(", 1)[0] else name


def read_loop_gain(path):
    """Frequency and loop gain from a probe file.

    The file holds the frequency and then, from run 1 and from run 2 in turn,
    v(ret), v(fwd) and i(Vprobe), each complex. Run 1's vectors carry the
    prefix of their own plot. Where |T| is large, 1 / (1 + T) is the small
    difference of terms near 1, so the deck should write with numdgt=15. The
    default nine digits leave about 1 % error at |T| = 1e6.
    """
    data = read_wrdata(path)
    names = list(data)
    if names[0] != "frequency" or len(names) != 7:
        raise MeasurementError(f"{path}: expected frequency and six vectors, found {' '.join(names)}")
    frequency = data["frequency"]
    runs = names[1:4], names[4:7]
    for run in runs:
        for name in run:
            if not np.iscomplexobj(data[name]):
                raise MeasurementError(f"{path}: '{name}' is real, so it is not from an AC run")

    first, second = ([_vector_name(name) for name in run] for run in runs)
    if first != second:
        raise MeasurementError(f"{path}: the two runs name different vectors")

    v_ret_1, v_fwd_1, i_probe_1 = (data[name] for name in runs[0])
    v_ret_2, v_fwd_2, i_probe_2 = (data[name] for name in runs[1])

    # Check what each run injected, which catches swapped runs and swapped nodes.
    scale = np.maximum(1, np.maximum(np.abs(v_ret_1), np.abs(v_fwd_1)))
    if np.max(np.abs(v_ret_1 - v_fwd_1 - 1) / scale) > 1e-5:
        raise MeasurementError(f"{path}: v(ret) - v(fwd) in run 1 is not the 1 V injected")
    scale = np.maximum(np.abs(v_ret_2), 1e-12)
    if np.max(np.abs(v_ret_2 - v_fwd_2) / scale) > 1e-5:
        raise MeasurementError(f"{path}: v(ret) and v(fwd) differ in run 2, so Vprobe still injects")

    return frequency, _finite(tian_loop_gain(v_ret_1, i_probe_1, v_ret_2, i_probe_2), f"{path}: loop gain")


def unity_crossings(frequency, loop_gain):
    """(frequency, phase in degrees) where |T| falls through 1, lowest first."""
    frequency, loop_gain = _frequency_axis(frequency, loop_gain, "loop gain")
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, below 1")
    if loop_gain[0].real <= 0:
        raise MeasurementError(f"loop gain has a phase of {np.degrees(np.angle(loop_gain[0])):.0f} deg at the "
                               "lowest frequency, so the probe is reversed, the loop feeds back positively "
                               "or the sweep starts too high")
    gain_db = 20 * np.log10(np.maximum(magnitude, 1e-300))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    x = np.log10(frequency)

    crossings = []
    for k in np.flatnonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0)):
        fraction = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        crossing = 10 ** (x[k] + fraction * (x[k + 1] - x[k]))
        crossings.append((float(crossing), float(phase[k] + fraction * (phase[k + 1] - phase[k]))))
    if not crossings:
        raise MeasurementError(f"loop gain never falls below 1 up to {frequency[-1]:g} Hz")
    return crossings


def phase_margin_deg(frequency, loop_gain):
    return min(180 + phase for _, phase in unity_crossings(frequency, loop_gain))


def unity_gain_frequency(frequency, loop_gain):
    """The highest frequency at which |T| falls through 1."""
    return max(crossing for crossing, _ in unity_crossings(frequency, loop_gain))


# Start-up

def settle_time(time, v, ramp_end, band=0.01):
    """Time after ramp_end from which v stays within band of its last value.

    Raises if v moves by more than a tenth of the band over the last 10 % of the
    record, or over the last half of the part after ramp_end where that is shorter.
    """
    time, v = _curve(time, v, "settling")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("settling: time is not rising")
    if not time[0] <= ramp_end < time[-1]:
        raise MeasurementError(f"settling: ramp end {ramp_end:g} s lies outside the record")
    final = v[-1]
    tolerance = band * abs(final)

    # A slow ramp leaves only a short record after its end, where vref still
    # follows the supply, so the stillness window stays inside that part.
    window = min(0.1 * (time[-1] - time[0]), 0.5 * (time[-1] - ramp_end))
    tail_start = time[-1] - window
    tail = np.concatenate(([np.interp(tail_start, time, v)], v[time > tail_start]))
    movement = tail.max() - tail.min()
    if movement > 0.1 * tolerance:
        raise MeasurementError(f"settling: v still moves {movement:.3g} over the last "
                               f"{(time[-1] - tail_start) * 1e6:.3g} us of the record, "
                               f"more than a tenth of the {band:.1%} band")

    # start the search at the ramp end itself
    after = time > ramp_end
    t = np.concatenate(([ramp_end], time[after]))
    error = np.concatenate(([np.interp(ramp_end, time, v)], v[after])) - final
    outside = np.flatnonzero(np.abs(error) > tolerance)
    if outside.size == 0:
        return 0.0

    k = outside[-1]
    edge = np.sign(error[k]) * tolerance
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - ramp_end)


def release_times(time, supply, node, high=0.6, low=0.4, armed=0.6):
    """Times at which node falls from high to low, the levels being fractions of the instantaneous supply.

    The node is high above high * supply and low below low * supply. Below armed volts of supply the
    state is forgotten, so a node that rises with the supply, or wanders at a few millivolts, is not
    counted, and a supply that dips under armed starts afresh.
    """
    time, supply = _curve(time, supply, "releases")
    _, node = _curve(time, node, "releases")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("releases: time is not rising")
    if not 0 < low < high:
        raise MeasurementError(f"releases: low {low:g} must lie between zero and high {high:g}")

    times, state = [], None
    for t, level, v in zip(time, supply, node):
        if level < armed:
            state = None
        elif v > high * level:
            state = "high"
        elif v < low * level:
            if state == "high":
                times.append(t)
            state = "low"
    return np.array(times)


def crossing_times(time, v, level, rising=True):
    """Interpolated times at which v passes level, upwards or downwards."""
    time, v = _curve(time, v, "crossings")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("crossings: time is not rising")
    above = v >= level
    k = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - v[k]) / (v[k + 1] - v[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def time_average(time, y, start, stop, name="value"):
    """Time-weighted average of y from start to stop, both inside the record."""
    time, y = _curve(time, y, name)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{name}: time is not rising")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"{name}: {start * 1e6:g} to {stop * 1e6:g} us is not inside the record, "
                               f"{time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{name}: fewer than three points from {start * 1e6:g} to {stop * 1e6:g} us")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, y)], y[inside], [np.interp(stop, time, y)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


# Current output

def change_pct(x, i, x_ref=0.5):
    x, i = _curve(x, i, "current change")
    order = np.argsort(x)
    if not x[order[0]] <= x_ref <= x[order[-1]]:
        raise MeasurementError(f"current change: {x_ref:g} lies outside the sweep")
    i_ref = np.interp(x_ref, x[order], i[order])
    if i_ref == 0:
        raise MeasurementError(f"current change: the current is zero at {x_ref:g}")
    return float(100 * (i.max() - i.min()) / abs(i_ref))
