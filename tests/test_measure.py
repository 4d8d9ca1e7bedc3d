import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lemtrimref import measure
from lemtrimref.measure import (
    OPERATING_WINDOWS,
    MeasurementError,
    box_drift_ppm,
    change_pct,
    check_operating_point,
    crossing_times,
    noise_at_nv,
    peaking_db,
    phase_margin_deg,
    psrr_db,
    read_loop_gain,
    read_values,
    read_wrdata,
    release_times,
    settle_time,
    steady_value,
    tian_loop_gain,
    time_average,
    unity_crossings,
    unity_gain_frequency,
    value_at,
    worst_error_mv,
)

CASES = Path(__file__).parent / "cases"


# read_wrdata

def test_wrdata_complex_pairs(tmp_path):
    path = tmp_path / "f.txt"
    path.write_text(
        " frequency       v(out)          v(out)          v(in)           v(in)\n"
        " 1.00000000e+01  9.96067682e-01 -6.25847783e-02  1.00000000e+00  0.00000000e+00\n"
        " 1.00000000e+02  5.00000000e-01 -5.00000000e-01  1.00000000e+00  0.00000000e+00\n")
    data = read_wrdata(path)
    assert list(data) == ["frequency", "v(out)", "v(in)"]
    assert data["frequency"].tolist() == [10.0, 100.0]
    assert data["v(out)"][0] == pytest.approx(0.996067682 - 0.0625847783j)
    assert np.iscomplexobj(data["v(in)"])


def test_wrdata_real_and_lower_case(tmp_path, write_wrdata):
    path = write_wrdata(tmp_path / "t.txt", "time", [0, 1e-6], {"v(vref)": [0.1, 0.6], "i(Vsupply)": [-2e-5, -3e-5]})
    data = read_wrdata(path)
    assert data["i(vsupply)"].tolist() == [-2e-5, -3e-5]
    assert not np.iscomplexobj(data["v(vref)"])


@pytest.mark.parametrize("text, words", [
    (" time v(a)\n 0 1\n 1e-6\n", "fields"),
    (" time v(a)\n 0 1\n 1e-6 abc\n", "not a number"),
    (" time v(a)\n 0 nan\n", "nan"),
    (" time v(a)\n 0 1\n\n 1e-6 2\n", "fields"),
    (" time v(a)\n", "no data"),
    ("", "empty"),
    (" frequency v(a) v(a) frequency v(b) v(b)\n 1 1 0 1 1 0\n", "wr_singlescale"),
    (" time v(a) v(b) v(a)\n 0 1 2 3\n", "twice"),
])
def test_wrdata_garbled(tmp_path, text, words):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=words):
        read_wrdata(path)


def test_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


# read_values and the operating point

def test_values(tmp_path):
    path = tmp_path / "oppoint.txt"
    path.write_text("vref 6.001e-01\niref 2.01e-06\nna 0.67\n")
    assert read_values(path) == {"vref": 0.6001, "iref": 2.01e-6, "na": 0.67}


@pytest.mark.parametrize("text, words", [
    ("vref 0.6\nvref 0.61\n", "twice"),
    ("vref 0.6 0.6 0.6\n", "expected"),
    ("vref\n", "expected"),
    ("vref zero\n", "not a number"),
    ("vref inf\n", "value is inf"),
    ("\n", "no values"),
])
def test_values_garbled(tmp_path, text, words):
    path = tmp_path / "oppoint.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=words):
        read_values(path)


def test_values_missing(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_values(tmp_path / "oppoint.txt")


def test_operating_point_inside(nominal_point):
    check_operating_point(nominal_point)
    check_operating_point({name: low for name, (low, _, _) in OPERATING_WINDOWS.items()})
    check_operating_point({name: high for name, (_, high, _) in OPERATING_WINDOWS.items()})


@pytest.mark.parametrize("name", sorted(OPERATING_WINDOWS))
@pytest.mark.parametrize("side", [0, 1])
def test_operating_point_outside(nominal_point, name, side):
    low, high, _ = OPERATING_WINDOWS[name]
    nominal_point[name] = low * 0.98 if side == 0 else high * 1.02
    with pytest.raises(MeasurementError, match=rf"{name} = .* outside"):
        check_operating_point(nominal_point)


@pytest.mark.parametrize("name, inside, outside", [
    ("vref", [0.551, 0.649], [0.549, 0.651]),
    ("iref", [1.51e-6, 2.59e-6], [1.49e-6, 2.61e-6]),
    ("na", [0.401, 0.899], [0.399, 0.901]),
])
def test_operating_point_windows(nominal_point, name, inside, outside):
    for value in inside:
        check_operating_point(dict(nominal_point, **{name: value}))
    for value in outside:
        with pytest.raises(MeasurementError, match=name):
            check_operating_point(dict(nominal_point, **{name: value}))


def test_operating_point_dead_or_missing(nominal_point):
    with pytest.raises(MeasurementError, match="vref"):
        check_operating_point(dict(nominal_point, vref=1e-3))
    del nominal_point["na"]
    with pytest.raises(MeasurementError, match="na is missing"):
        check_operating_point(nominal_point)


# Drift and error

def test_box_drift_linear_both_slopes():
    temperature = np.linspace(-40, 85, 26)
    rising = 0.6 * (1 + 20e-6 * (temperature - 27))
    expected = 20 / (1 + 20e-6 * (22.5 - 27))
    assert box_drift_ppm(temperature, rising) == pytest.approx(expected, rel=1e-9)
    falling = 0.6 * (1 - 20e-6 * (temperature - 27))
    assert box_drift_ppm(temperature[::-1], falling[::-1]) == pytest.approx(20 / (1 - 20e-6 * (22.5 - 27)), rel=1e-9)


def test_box_drift_bow_both_ways():
    temperature = np.array([-40.0, 22.5, 85.0])
    expected = 0.0013 / (1.7986 / 3 * 125) * 1e6
    assert box_drift_ppm(temperature, [0.599, 0.6003, 0.5993]) == pytest.approx(expected, rel=1e-6)
    assert box_drift_ppm(temperature, [0.6003, 0.5993, 0.599]) == pytest.approx(expected, rel=1e-6)


def test_box_drift_rejects():
    with pytest.raises(MeasurementError):
        box_drift_ppm([27, 27], [0.6, 0.61])
    with pytest.raises(MeasurementError):
        box_drift_ppm([-40, 85], [0.6, np.nan])
    with pytest.raises(MeasurementError):
        box_drift_ppm([-40, 85], [0.6])


def test_worst_error_both_orders():
    low = [0.601, 0.598]
    high = [0.6035, 0.5999]
    assert worst_error_mv([low, high]) == pytest.approx(3.5)
    assert worst_error_mv([high, low]) == pytest.approx(3.5)
    assert worst_error_mv([[0.59, 0.595]], target=0.595) == pytest.approx(5.0)


def test_worst_error_rejects():
    with pytest.raises(MeasurementError):
        worst_error_mv([])
    with pytest.raises(MeasurementError):
        worst_error_mv([[0.6], []])
    with pytest.raises(MeasurementError):
        worst_error_mv([[0.6, np.nan]])


def test_steady_value():
    time = np.linspace(0, 100e-6, 1001)
    settled = 0.6 + 0.1 * np.exp(-time / 5e-6)
    assert steady_value(time, settled, 0.0005) == pytest.approx(0.6, rel=1e-9)
    # 0.1 % and 0.04 % over the last 5 us
    with pytest.raises(MeasurementError, match="not steady"):
        steady_value(time, 0.6 * (1 + 200 * time), 0.0005)
    assert steady_value(time, 0.6 * (1 + 80 * time), 0.0005) == pytest.approx(0.6 * (1 + 80 * 97.5e-6))
    with pytest.raises(MeasurementError, match="fewer than three"):
        steady_value(time[[0, 500, 1000]], settled[[0, 500, 1000]], 0.0005)


def test_steady_value_is_time_weighted():
    time = np.array([0, 95, 96, 97, 100.0])
    value = np.array([1, 1, 1, 1.004, 1.004])
    expected = (1 + 1.002 + 3 * 1.004) / 5
    assert steady_value(time, value, 0.005) == pytest.approx(expected, rel=1e-12)


# Frequency response

def test_value_at_log_axis():
    frequency = np.logspace(1, 5, 5)
    y = np.log10(frequency) * 10
    assert value_at(frequency, y, 1e3) == pytest.approx(30)
    assert value_at(frequency, y, 3162.2776601683795) == pytest.approx(35)
    assert value_at(frequency, y, 10) == pytest.approx(10)
    assert value_at(frequency, y, 1e5) == pytest.approx(50)
    assert value_at(frequency, y * (1 + 1j), 1e3) == pytest.approx(30 + 30j)


@pytest.mark.parametrize("f0", [9.9, 1.01e5])
def test_value_at_outside(f0):
    with pytest.raises(MeasurementError, match="outside the sweep"):
        value_at(np.logspace(1, 5, 5), np.ones(5), f0)


def test_value_at_rejects_falling_axis():
    with pytest.raises(MeasurementError, match="rising"):
        value_at([1e3, 1e2, 1e4], [1, 2, 3], 1e3)


def test_psrr():
    frequency = np.logspace(0, 6, 61)
    v_supply = np.ones(61, dtype=complex)
    v_out = 1e-3 * (1 + 1j * frequency / 1e4)
    expected = 60 - 10 * np.log10(1.01)
    assert psrr_db(frequency, v_supply, v_out) == pytest.approx(expected, abs=1e-9)
    assert psrr_db(frequency, v_supply, v_out, 1e5) == pytest.approx(60 - 10 * np.log10(101), abs=1e-9)
    assert psrr_db(frequency, 2 * v_supply, v_out) == pytest.approx(expected + 6.0206, abs=1e-3)
    assert psrr_db(frequency, v_out, v_supply) == pytest.approx(-expected, abs=1e-9)


def test_psrr_rejects():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(MeasurementError):
        psrr_db(frequency, np.ones(61), np.zeros(61))
    with pytest.raises(MeasurementError, match="outside"):
        psrr_db(frequency[:20], np.ones(20), np.ones(20) * 1e-3)


def test_noise():
    frequency = np.logspace(0, 6, 121)
    density = 1e-6 * np.sqrt(100 / frequency) + 50e-9
    assert noise_at_nv(frequency, density) == pytest.approx(1e3 * np.sqrt(0.1) + 50, rel=1e-9)
    assert noise_at_nv(frequency, density, 1e4) == pytest.approx(150, rel=1e-9)
    with pytest.raises(MeasurementError):
        noise_at_nv(frequency, -density)
    with pytest.raises(MeasurementError, match="outside"):
        noise_at_nv(frequency[:40], density[:40])


def second_order(frequency, q, f0=1e5, gain=1.0):
    s = 1j * frequency / f0
    return gain / (1 + s / q + s * s)


def test_peaking():
    frequency = np.logspace(2, 7, 5001)
    expected = 20 * np.log10(1 / np.sqrt(0.75))
    assert peaking_db(frequency, second_order(frequency, 1.0)) == pytest.approx(expected, abs=1e-4)
    assert peaking_db(frequency, second_order(frequency, 1.0, gain=0.5)) == pytest.approx(expected, abs=1e-4)
    assert peaking_db(frequency, second_order(frequency, 0.5)) == 0.0
    with pytest.raises(MeasurementError):
        peaking_db(frequency, np.zeros(5001, dtype=complex))


# Loop gain

def test_tian_ideal_loop():
    loop_gain = np.array([100.0, 1.0, 0.1 - 0.2j])
    v_fwd_1 = -1 / (1 + loop_gain)
    v_ret_1 = loop_gain / (1 + loop_gain)
    # ideal voltage output on ret, open gate on fwd
    assert tian_loop_gain(v_ret_1, 0, 0, -1) == pytest.approx(loop_gain)
    assert v_ret_1 - v_fwd_1 == pytest.approx(np.ones(3))


def write_loop(path, write_wrdata, vectors, frequency):
    return write_wrdata(path, "frequency", frequency, vectors)


def test_loop_gain_loaded_break(tmp_path, write_wrdata, loop_vectors, two_pole):
    frequency = np.logspace(1, 8, 351)
    expected = two_pole(frequency, 1000, 1e3, 1.6e6)
    y_out = 1 / 20e3 + 2j * np.pi * frequency * 4e-12
    y_in = 1 / 20e3 + 2j * np.pi * frequency * 6e-12
    path = write_wrdata(tmp_path / "loop.txt", "frequency", frequency, loop_vectors(expected, y_out, y_in))
    read_frequency, loop_gain = read_loop_gain(path)
    assert read_frequency == pytest.approx(frequency)
    assert np.max(np.abs(loop_gain / expected - 1)) < 1e-4

    # voltage injection alone sees only one side's load
    vectors = loop_vectors(expected, y_out, y_in)
    voltage_only = -vectors["ac1.v(ret)"] / vectors["ac1.v(fwd)"]
    assert abs(voltage_only[0] / expected[0]) == pytest.approx(2, rel=1e-3)


def test_loop_gain_checks_runs(tmp_path, write_wrdata, loop_vectors, two_pole):
    frequency = np.logspace(1, 8, 71)
    y = 1 / 20e3 + 0j * frequency
    expected = two_pole(frequency, 1000, 1e3, 1.6e6)
    vectors = loop_vectors(expected, y, y)
    names, values = list(vectors), list(vectors.values())

    swapped_runs = dict(zip(names, values[3:] + values[:3]))
    path = write_wrdata(tmp_path / "runs.txt", "frequency", frequency, swapped_runs)
    with pytest.raises(MeasurementError, match="run 1"):
        read_loop_gain(path)

    swapped_nodes = dict(zip(names, [values[k] for k in (1, 0, 2, 4, 3, 5)]))
    path = write_wrdata(tmp_path / "nodes.txt", "frequency", frequency, swapped_nodes)
    with pytest.raises(MeasurementError, match="run 1"):
        read_loop_gain(path)

    still_injecting = dict(zip(names, values[:3] + [values[0], values[1], values[5]]))
    path = write_wrdata(tmp_path / "alter.txt", "frequency", frequency, still_injecting)
    with pytest.raises(MeasurementError, match="run 2"):
        read_loop_gain(path)

    path = tmp_path / "plot.txt"
    write_wrdata(path, "frequency", frequency, dict(zip(names[3:], values[:3])))
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header + header.removeprefix(" frequency")] +
                              [row + row.split(maxsplit=1)[1] for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_loop_gain(path)

    later_plots = ["ac7." + name.removeprefix("ac1.") for name in names[:3]] + ["ac8." + name for name in names[3:]]
    path = write_wrdata(tmp_path / "later.txt", "frequency", frequency, dict(zip(later_plots, values)))
    assert read_loop_gain(path)[1] == pytest.approx(expected, rel=1e-4)


def test_loop_gain_rejects_layout(tmp_path, write_wrdata, loop_vectors, two_pole):
    frequency = np.logspace(1, 8, 71)
    vectors = loop_vectors(two_pole(frequency, 1000, 1e3, 1.6e6), 1e-4 + 0j * frequency, 1e-4 + 0j * frequency)
    short = dict(list(vectors.items())[:5])
    with pytest.raises(MeasurementError, match="six vectors"):
        read_loop_gain(write_wrdata(tmp_path / "short.txt", "frequency", frequency, short))
    real = {name: values.real for name, values in vectors.items()}
    with pytest.raises(MeasurementError, match="real"):
        read_loop_gain(write_wrdata(tmp_path / "real.txt", "frequency", frequency, real))
    renamed = dict(vectors)
    renamed["v(out)"] = renamed.pop("v(ret)")
    renamed = {name: renamed[name] for name in list(vectors)[:3] + ["v(out)", "v(fwd)", list(vectors)[5]]}
    with pytest.raises(MeasurementError, match="different vectors"):
        read_loop_gain(write_wrdata(tmp_path / "renamed.txt", "frequency", frequency, renamed))


def test_phase_margin_two_pole(two_pole):
    frequency = np.logspace(0, 9, 901)
    dc_gain, pole_1, pole_2 = 1e4, 100.0, 1e6
    loop_gain = two_pole(frequency, dc_gain, pole_1, pole_2)
    crossing = unity_of_two_pole(dc_gain, pole_1, pole_2)
    margin = 180 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))
    assert phase_margin_deg(frequency, loop_gain) == pytest.approx(margin, abs=0.05)
    assert unity_gain_frequency(frequency, loop_gain) == pytest.approx(crossing, rel=2e-3)


def test_phase_margin_three_poles_past_180(two_pole):
    frequency = np.logspace(0, 9, 901)
    loop_gain = two_pole(frequency, 1e4, 100.0, 1e5) / (1 + 1j * frequency / 2e5)
    margin = phase_margin_deg(frequency, loop_gain)
    assert margin < 0
    magnitude = np.abs(loop_gain)
    k = np.flatnonzero(magnitude < 1)[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    assert phase[k - 1] + 180 >= margin >= phase[k] + 180


def crossing_curve(first_phase, second_phase):
    # |T| in dB is piecewise linear in log f, down through 0 dB at 100 Hz,
    # up through it at 10 kHz and down again at 1 MHz
    frequency = np.logspace(0, 8, 81)
    x = np.log10(frequency)
    gain_db = np.interp(x, [0, 3, 5, 8], [20, -10, 10, -20])
    phase = np.select([x < 1, x < 4], [0, first_phase], second_phase).astype(float)
    phase[(x > 3.5) & (x < 4.5)] = -178
    return frequency, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second, expected", [(-120, -150, 30), (-150, -120, 30), (-100, -110, 70)])
def test_phase_margin_smallest_crossing(first, second, expected):
    frequency, loop_gain = crossing_curve(first, second)
    crossings = unity_crossings(frequency, loop_gain)
    assert [c for c, _ in crossings] == pytest.approx([100, 1e6], rel=1e-9)
    assert phase_margin_deg(frequency, loop_gain) == pytest.approx(expected, abs=1e-9)
    assert unity_gain_frequency(frequency, loop_gain) == pytest.approx(1e6, rel=1e-9)


def test_phase_margin_rejects(two_pole):
    frequency = np.logspace(0, 9, 901)
    loop_gain = two_pole(frequency, 1e4, 100.0, 1e6)
    with pytest.raises(MeasurementError, match="below 1"):
        phase_margin_deg(frequency, loop_gain / 2e4)
    with pytest.raises(MeasurementError, match="never falls"):
        phase_margin_deg(frequency[:300], loop_gain[:300])
    with pytest.raises(MeasurementError, match="reversed"):
        phase_margin_deg(frequency, -loop_gain)


def unity_of_two_pole(dc_gain, pole_1, pole_2):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (pole_1 * pole_2) ** 2
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - dc_gain ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def deck_parameters(deck):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    parameters = {}
    for line in deck.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, number, suffix in re.findall(r"(\w+)=([\d.eE+-]+)([a-z]*)", line.lower()):
                parameters[name] = float(number) * scale.get(suffix, 1.0)
    return parameters


def test_probe_deck_in_ngspice(tmp_path):
    """Runs the example probe deck and holds it to the loop's closed form."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH, so the probe deck cannot be checked"
    deck = CASES / "loop_probe.cir"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    frequency, loop_gain = read_loop_gain(tmp_path / "loop_demo.txt")
    runs = read_wrdata(tmp_path / "loop_demo.txt")
    voltage_only = -runs["ac1.v(ret)"] / runs["ac1.v(fwd)"]
    p = deck_parameters(deck)
    r_parallel = 1 / (1 / p["ro"] + 1 / p["rin"])
    dc_gain = p["gm1"] * p["r1"] * p["gm2"] * r_parallel
    pole_1 = 1 / (2 * math.pi * p["r1"] * p["c1"])
    pole_2 = 1 / (2 * math.pi * r_parallel * (p["co"] + p["cin"]))
    expected = dc_gain / ((1 + 1j * frequency / pole_1) * (1 + 1j * frequency / pole_2))
    assert np.max(np.abs(loop_gain / expected - 1)) < 1e-9
    assert abs(voltage_only[0] / expected[0]) == pytest.approx(2, rel=1e-3)

    crossing = unity_of_two_pole(dc_gain, pole_1, pole_2)
    margin = 180 - math.degrees(math.atan(crossing / pole_1) + math.atan(crossing / pole_2))
    assert unity_gain_frequency(frequency, loop_gain) == pytest.approx(crossing, rel=1e-3)
    assert phase_margin_deg(frequency, loop_gain) == pytest.approx(margin, abs=0.02)


# Settling

def test_settle_from_below_and_above():
    time = np.linspace(0, 100e-6, 20001)
    tau, start = 2e-6, 12e-6
    rise = np.where(time < start, 0, 0.6 * (1 - np.exp(-(time - start) / tau)))
    assert settle_time(time, rise, 10e-6) == pytest.approx(2e-6 + tau * math.log(100), rel=1e-3)
    fall = np.where(time < start, 1.2, 0.6 * (1 + np.exp(-(time - start) / tau)))
    assert settle_time(time, fall, 10e-6) == pytest.approx(2e-6 + tau * math.log(100), rel=1e-3)
    assert settle_time(time, rise, 10e-6, band=0.1) == pytest.approx(2e-6 + tau * math.log(10), rel=1e-3)


def test_settle_takes_last_exit():
    time = np.array([0, 10, 12, 13, 14, 15, 16, 40, 50, 60]) * 1e-6
    v = np.array([0, 0.7, 0.601, 0.601, 0.55, 0.55, 0.6, 0.6, 0.6, 0.6])
    # leaves the band at 13..14 us and re-enters between 15 and 16 us at 0.594
    expected = 15e-6 + (0.55 - 0.594) / (0.55 - 0.6) * 1e-6 - 10e-6
    assert settle_time(time, v, 10e-6) == pytest.approx(expected, rel=1e-9)


def test_settle_zero_when_inside_at_ramp_end():
    time = np.linspace(0, 50e-6, 501)
    v = np.full(501, 0.6)
    v[:50] = 0.0
    assert settle_time(time, v, 10e-6) == 0.0
    v[100] = 0.58
    assert settle_time(time, v, 10e-6) == pytest.approx((0.58 - 0.594) / (0.58 - 0.6) * 0.1e-6, rel=1e-9)


def test_settle_rejects():
    time = np.linspace(0, 50e-6, 501)
    drifting = 0.6 * (1 + 1e3 * time)
    with pytest.raises(MeasurementError, match="still moves"):
        settle_time(time, drifting, 10e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(time, np.full(501, 0.6), 60e-6)


def test_settle_after_slow_ramp():
    # vref follows a 1 ms ramp by 2 %, 1.3 mV over the last 10 % of the whole record,
    # then takes a 12 mV kick at the ramp end
    time = np.linspace(0, 1070e-6, 10701)
    vdd = np.minimum(time / 1e-3, 1) * 1.8
    vref = 0.6 + 0.02 * (vdd - 1.8) + 0.012 * np.exp(-np.maximum(time - 1e-3, 0) / 2e-6) * (time >= 1e-3)
    assert settle_time(time, vref, 1e-3) == pytest.approx(2e-6 * math.log(2), rel=1e-3)
    drifting = vref + 0.6 * 400 * np.maximum(time - 1e-3, 0)
    with pytest.raises(MeasurementError, match="still moves"):
        settle_time(time, drifting, 1e-3)


# Releases of the start-up

def ramp_record(ramp=10e-6, stop=40e-6, points=4001):
    time = np.linspace(0, stop, points)
    return time, np.minimum(time / ramp, 1) * 1.8


def test_release_with_start_rising_with_supply():
    time, vdd = ramp_record()
    start = np.where(time < 6e-6, vdd, 0.003)
    assert release_times(time, vdd, start) == pytest.approx([6e-6], abs=1e-8)


def test_release_ignores_the_start_node_at_low_supply():
    # below 0.6 V of supply the node jumps between the rails on every sample
    time, vdd = ramp_record()
    start = np.where(np.arange(time.size) % 2 == 0, vdd, 0.0)
    start = np.where(time >= 3.3e-6, vdd, start)
    start = np.where(time >= 8e-6, 0.0, start)
    assert release_times(time, vdd, start) == pytest.approx([8e-6], abs=1e-8)


def test_release_double_pulse_counts_two():
    time, vdd = ramp_record()
    start = np.where(time < 6e-6, vdd, 0.0)
    start = np.where((time >= 9e-6) & (time < 12e-6), vdd, start)
    assert release_times(time, vdd, start) == pytest.approx([6e-6, 12e-6], abs=1e-8)


def test_release_needs_both_thresholds():
    time, vdd = ramp_record()
    # a start node that hangs between 0.4 and 0.6 of the supply after its release
    start = np.where(time < 6e-6, vdd, 0.0)
    start = np.where(time >= 10e-6, np.where(np.arange(time.size) % 2 == 0, 0.45, 0.55) * vdd, start)
    assert release_times(time, vdd, start).size == 1
    # one that never leaves the supply
    assert release_times(time, vdd, vdd).size == 0
    # one that never gets above 0.6 of it
    assert release_times(time, vdd, 0.5 * vdd).size == 0


def test_release_starts_afresh_after_a_dip():
    time = np.linspace(0, 100e-6, 10001)
    vdd = np.interp(time, [0, 10e-6, 40e-6, 45e-6, 60e-6, 70e-6, 100e-6], [0, 1.8, 1.8, 0.5, 0.5, 1.8, 1.8])
    # high with the supply through the dip, then a release at 80 us
    start = np.where(time < 5e-6, vdd, 0.0)
    start = np.where((time >= 44e-6) & (time < 80e-6), vdd, start)
    assert release_times(time, vdd, start) == pytest.approx([5e-6, 80e-6], abs=1e-8)


def test_release_rejects():
    time, vdd = ramp_record()
    with pytest.raises(MeasurementError):
        release_times(time, vdd, vdd[:-1])
    with pytest.raises(MeasurementError):
        release_times(time[::-1], vdd, vdd)
    with pytest.raises(MeasurementError):
        release_times(time, vdd, np.full(time.size, np.nan))


# Edges and averages

def test_crossing_times_both_ways():
    time = np.linspace(0, 10, 11)
    v = np.array([0, 0, 2, 2, 0, 0, 2, 2, 2, 0, 0.0])
    assert crossing_times(time, v, 1.0) == pytest.approx([1.5, 5.5])
    assert crossing_times(time, v, 1.0, rising=False) == pytest.approx([3.5, 8.5])
    assert crossing_times(time, v, 3.0).size == 0


def test_time_average():
    time = np.linspace(0, 300e-6, 3001)
    ripple = 1e-9 + 0.2e-9 * np.sin(2 * np.pi * time / 10e-6)
    assert time_average(time, ripple, 250e-6, 300e-6) == pytest.approx(1e-9, rel=1e-9)
    step = np.where(time < 275e-6, 1.0, 3.0)
    # the step is a straight line between the samples at 274.9 and 275 us
    assert time_average(time, step, 250e-6, 300e-6) == pytest.approx(2 - 0.1 / 50, rel=1e-9)
    with pytest.raises(MeasurementError, match="not inside"):
        time_average(time, ripple, 250e-6, 310e-6)
    with pytest.raises(MeasurementError, match="fewer than three"):
        time_average(time, ripple, 250e-6, 250.15e-6)


# Current change

def test_change_both_slopes():
    sweep = np.linspace(0.1, 1.0, 91)
    rising = 2e-6 * (1 + 0.004 * (sweep - 0.5))
    assert change_pct(sweep, rising) == pytest.approx(0.36, rel=1e-9)
    assert change_pct(sweep[::-1], (4e-6 - rising)[::-1]) == pytest.approx(0.36, rel=1e-9)


def test_change_against_reference_point():
    sweep = np.linspace(0.1, 1.0, 91)
    current = 2e-6 + 1e-7 * (sweep - 0.1) ** 2
    assert change_pct(sweep, current) == pytest.approx(100 * 1e-7 * 0.81 / (2e-6 + 1.6e-8), rel=1e-6)
    assert change_pct(sweep, current, x_ref=0.1) == pytest.approx(100 * 1e-7 * 0.81 / 2e-6, rel=1e-6)


def test_change_rejects():
    sweep = np.linspace(0.1, 1.0, 91)
    with pytest.raises(MeasurementError, match="outside"):
        change_pct(sweep, np.ones(91), x_ref=1.5)
    with pytest.raises(MeasurementError, match="zero"):
        change_pct(sweep, sweep - 0.5)


# Saturation margin from ngspice's show output

CASES = Path(__file__).parent / "cases"


def test_read_show_names_devices_by_their_model_line():
    devices = measure.read_show(CASES / "show_devices.txt")
    assert [name for name, _ in devices] == ["xdut.xloops.xota.x16", "xdut.xloops.xota.x15",
                                             "xdut.xloops.xota.x14", "xdut.xloops.xmirror.x"]
    assert devices[1][1]["vds"] == pytest.approx(-0.3)
    assert devices[0][1]["w"] == pytest.approx(12e-6)


def test_saturation_margin_takes_the_smallest_and_skips_dummies():
    devices = measure.read_show(CASES / "show_devices.txt")
    margin, name, _ = measure.saturation_margin(devices, "xdut.xloops.xota.")
    # x15: 0.30 - 0.08; x16: 0.52 - 0.121; x14 carries no current; the mirror is out of scope
    assert name == "xdut.xloops.xota.x15"
    assert margin == pytest.approx(0.22)


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_margin_in_both_orders(order):
    devices = [("a.x1", {"vds": 0.40, "vdsat": 0.10, "id": 1e-6}), ("a.x2", {"vds": -0.15, "vdsat": -0.11, "id": -1e-6})]
    margin, name, _ = measure.saturation_margin(devices[::order], "a.")
    assert (margin, name) == (pytest.approx(0.04), "a.x2")


def test_saturation_margin_needs_a_device_with_current():
    with pytest.raises(MeasurementError):
        measure.saturation_margin([("a.x1", {"vds": 0.0, "vdsat": 0.05, "id": 0.0})], "a.")
    with pytest.raises(MeasurementError):
        measure.saturation_margin([("b.x1", {"vds": 0.3, "vdsat": 0.1, "id": 1e-6})], "a.")


def test_saturation_margin_needs_every_parameter():
    with pytest.raises(MeasurementError):
        measure.saturation_margin([("a.x1", {"vds": 0.3, "id": 1e-6})], "a.")


@pytest.mark.parametrize("text", [
    "",
    "     device m.a m.b\n      model a: b:\n        vds 0.1\n",
    "     device m.a\n      model a:\n        vds zero\n",
    "        vds 0.1 0.2\n",
    "     device m.a m.b\n      model a:\n",
])
def test_read_show_rejects_garbled_output(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_show(path)


def test_read_show_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_show(tmp_path / "none.txt")
