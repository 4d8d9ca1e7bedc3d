import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemtrimref import post

ROOT = Path(__file__).resolve().parent.parent
DEAD_POINT = {"vref": 0.002, "iref": 1e-9, "na": 0.01}
OUTPUT_LOOPS = ("c1", "c2", "cv", "ci")


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def run_post(capsys, *argv):
    code = post.main(list(argv))
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed output line '{line}'"
        figures[name] = float(value)
    return code, figures, captured.err


# Run folders

DRAIN_OFFSETS_MV = {"x": 0.4, "d1": -1.2, "d2": 0.7, "dv": 0.1, "di": -0.3}


CASES = Path(__file__).parent / "cases"


def op_files(folder, write_wrdata, vref_drift=0.0, drain_offsets_mv=DRAIN_OFFSETS_MV):
    time = np.linspace(0, 100e-6, 2001)
    settle = np.exp(-time / 3e-6)
    vx = 1.5 * (1 - settle)
    vectors = {
        "v(vref)": 0.5985 * (1 - settle) * (1 + vref_drift * time / 100e-6),
        "i(viref)": 2.02e-6 * (1 - settle),
        "i(vsupply)": -33.4e-6 * (1 - settle) - 1e-6 * settle,
        "v(xdut.xloops.xmirror.vx)": vx,
    }
    for drain, offset in drain_offsets_mv.items():
        vectors[f"v(xdut.xloops.xmirror.{drain})"] = vx + offset * 1e-3 * (1 - settle)
    write_wrdata(folder / "op.txt", "time", time, vectors)
    shutil.copy(CASES / "show_devices.txt", folder / "devices.txt")


def psrr_files(folder, write_wrdata, write_values, point):
    write_values(folder / "oppoint.txt", point)
    frequency = np.logspace(0, 6, 61)
    write_wrdata(folder / "psrr.txt", "frequency", frequency, {
        "v(vdd)": np.ones(61, dtype=complex),
        "v(vref)": 1e-3 * (1 + 1j * frequency / 1e4),
    })


def iref_files(folder, write_wrdata, write_values, point):
    write_values(folder / "oppoint.txt", point)
    # held at 0.5 V, down to 0 V, then a slow rise to 1.2 V from 100 us
    time = np.linspace(0, 220e-6, 221)
    node = np.interp(time, [0, 60e-6, 100e-6, 220e-6], [0.5, 0.5, 0.0, 1.2])
    current = 2e-6 * (1 + 0.002 * (node - 0.5))
    # the output leaves regulation outside 0.1 to 1.0 V
    current[node < 0.095] *= 0.5
    current[node > 1.005] *= 0.9
    # a glitch while the node falls, which the figure must not see
    current[time == 80e-6] *= 1.5
    write_wrdata(folder / "iref.txt", "time", time, {"v(iref)": node, "i(viref)": current})


def startup_files(folder, write_wrdata, tail_drift=0.0, spike=0.0, ramp_us=10.0):
    time = np.linspace(0, 60e-6, 6001)
    vdd = np.minimum(time / 10e-6, 1) * 1.8
    since = np.maximum(time - 11e-6, 0)
    vref = 0.6 * (1 - np.exp(-since / 2e-6)) * (1 + tail_drift * time / 60e-6)
    # an overshoot that peaks at 15 us, 0.7 V on the sample there
    vref = vref + spike * np.maximum(0, 1 - np.abs(time - 15e-6) / 0.5e-6)
    # the start node rises with the supply and releases once at 10.5 us
    start = np.where(time < 10.5e-6, vdd, 0.002)
    write_wrdata(folder / "startup.txt", "time", time, {
        "v(vdd)": vdd, "v(vref)": vref, "v(ramp)": np.full(time.size, ramp_us), "v(xdut.xloops.start)": start})


def slow_startup_files(folder, write_wrdata):
    # 1 ms ramp: vref comes up at 1 V of supply, then follows the supply by 2 %
    # (1.3 mV over the last 37 us of the ramp) and takes a 12 mV kick at the ramp end
    time = np.linspace(0, 1070e-6, 10701)
    vdd = np.minimum(time / 1e-3, 1) * 1.8
    since = np.maximum(time - 555.6e-6, 0)
    vref = 0.6 * (1 - np.exp(-since / 2e-6)) * (time > 555.6e-6) + 0.02 * (vdd - 1.8) * (time > 555.6e-6)
    vref = vref + 0.012 * np.exp(-np.maximum(time - 1e-3, 0) / 2e-6) * (time >= 1e-3)
    start = np.where(time < 556e-6, vdd, 0.002)
    write_wrdata(folder / "startup.txt", "time", time, {
        "v(vdd)": vdd, "v(vref)": vref, "v(ramp)": np.full(time.size, 1000.0), "v(xdut.xloops.start)": start})


EN_RISES = (30e-6, 110e-6, 190e-6)
EN_FALLS = (90e-6, 170e-6)
EDGE = 0.1e-6


def en_wave(time, vdd=1.8):
    points = [(0, 0)]
    for number, rise in enumerate(EN_RISES):
        points += [(rise, 0), (rise + EDGE, vdd)]
        if number < len(EN_FALLS):
            points += [(EN_FALLS[number], vdd), (EN_FALLS[number] + EDGE, 0)]
    return np.interp(time, *zip(*points))


WAKE_TAUS = (2e-6, 3e-6, 2.5e-6)
OFF_TAUS = (1e-6, 5e-6)


def wakeup_files(folder, write_wrdata, ring=False, dead=False):
    """vref wakes 1 us after each en rise with its own time constant, and decays after each fall.

    The third window has a 120 mV bump 9 us after its rise and a double pulse of the start node.
    """
    time = np.round(np.linspace(0, 250e-6, 5001), 12)
    vdd = np.minimum(time / 10e-6, 1) * 1.8
    en = en_wave(time)
    vref = np.zeros(time.size)
    start = np.zeros(time.size)
    for number, rise in enumerate(EN_RISES):
        middle = rise + EDGE / 2
        window = time >= middle
        if number < len(EN_FALLS):
            window &= time < EN_FALLS[number] + EDGE / 2
        x = np.maximum(time - middle - 1e-6, 0)
        wave = 0.6 * (1 - np.exp(-x / WAKE_TAUS[number]))
        if number == 1 and ring:
            wave = wave + 0.01 * np.sin(2 * np.pi * time / 5e-6)
        if number == 1 and dead:
            wave = wave * 0.01
        if number == 2:
            wave = wave + 0.12 * np.exp(-((x - 8e-6) / 0.3e-6) ** 2)
        vref[window] = wave[window]
        pulses = [(0.1e-6, 1e-6)] if number < 2 else [(0.1e-6, 1e-6), (1.5e-6, 2e-6)]
        for begin, end in pulses:
            start[(time >= middle + begin) & (time < middle + end)] = 1.8
        if number < len(EN_FALLS):
            fall = EN_FALLS[number] + EDGE / 2
            level = vref[window][-1]
            decay = (time >= fall) & (time < EN_RISES[number + 1] + EDGE / 2)
            vref[decay] = level * np.exp(-(time[decay] - fall) / OFF_TAUS[number])
    write_wrdata(folder / "wakeup.txt", "time", time, {
        "v(vdd)": vdd, "v(vref)": vref, "v(en)": en, "v(xdut.xloops.start)": start})


def powerdown_files(folder, write_wrdata, stop=300e-6):
    time = np.round(np.arange(0, stop + 0.05e-6, 0.1e-6), 12)
    vdd = np.minimum(time / 10e-6, 1) * 1.8
    # 0.5 nA with a ripple of whole periods over 250 to 300 us, and a spike at 20 us to be left out
    supply = -0.5e-9 - 0.1e-9 * np.sin(2 * np.pi * time / 10e-6) - 1e-6 * (np.abs(time - 20e-6) < 1e-6)
    vref = np.full(time.size, -40e-6)
    iref = np.full(time.size, 3e-12) + 1e-9 * (time < 100e-6)
    write_wrdata(folder / "powerdown.txt", "time", time, {
        "v(vdd)": vdd, "v(vref)": vref, "i(vsupply)": supply, "i(viref)": iref})


def brownout_files(folder, write_wrdata, low=0.5, second_pulse=False, recovered=True):
    time = np.round(np.linspace(0, 170e-6, 3401), 12)
    source = np.interp(time, [0, 10e-6, 60e-6, 65e-6, 85e-6, 95e-6, 170e-6], [0, 1.8, 1.8, low, low, 1.8, 1.8])
    vdd = source - 0.3e-3 * source / 1.8
    vref = 0.6 * (1 - np.exp(-np.maximum(time - 11e-6, 0) / 2e-6))
    sagging = (time >= 60e-6) & (time < 96e-6)
    vref[sagging] = 0.6 - 0.1 * (time[sagging] - 60e-6) / 36e-6
    after = time >= 96e-6
    level = 0.6 if recovered else 0.2
    vref[after] = 0.5 + (level - 0.5) * (1 - np.exp(-(time[after] - 96e-6) / 2e-6))
    # a 100 mV bump at 100 us, while vref still climbs
    vref = vref + 0.1 * np.exp(-((time - 100e-6) / 0.3e-6) ** 2)
    # start rises with the supply, releases at 11 us, follows the dip and releases again at 93 us
    start = np.where(time < 11e-6, vdd, 0.0)
    start = np.where((time >= 65e-6) & (time < 93e-6), 0.8 * vdd, start)
    if second_pulse:
        start = np.where((time >= 94e-6) & (time < 94.5e-6), vdd, start)
    write_wrdata(folder / "brownout.txt", "time", time, {
        "v(vsupply)": source, "v(vdd)": vdd, "v(vref)": vref, "v(xdut.xloops.start)": start})


def loop_with_margin(frequency, margin):
    # 40 dB at 1 Hz falling 20 dB a decade through 1 at 100 Hz, with the
    # phase bent from 0 at 1 Hz to the margin's phase at 10 Hz
    x = np.log10(frequency)
    phase = -(180 - margin) * np.clip(x, 0, 1)
    return 10 ** ((40 - 20 * x) / 20) * np.exp(1j * np.radians(phase))


def stability_files(folder, write_wrdata, write_values, loop_vectors, point, margins):
    write_values(folder / "oppoint.txt", point)
    frequency = np.logspace(0, 6, 121)
    y_out = 1e-5 + 2j * np.pi * frequency * 1e-12
    y_in = 3e-6 + 2j * np.pi * frequency * 5e-12
    for loop, margin in margins.items():
        vectors = loop_vectors(loop_with_margin(frequency, margin), y_out, y_in, loop)
        write_wrdata(folder / f"loop_{loop}.txt", "frequency", frequency, vectors)
    s = 1j * frequency / 1e5
    write_wrdata(folder / "mirror.txt", "frequency", frequency, {"h": 0.98 / (1 + s + s * s)})


def noise_files(folder, write_wrdata, write_values, point):
    write_values(folder / "oppoint.txt", point)
    frequency = np.logspace(0, 6, 61)
    density = 1e-6 * np.sqrt(100 / frequency) + 50e-9
    write_wrdata(folder / "noise.txt", "frequency", frequency, {"onoise_spectrum": density})


MARGINS = {"ota": 63.0, "input": 71.0, "c1": 52.0, "c2": 70.0, "cv": 65.0, "ci": 61.0}


@pytest.fixture
def bench(folder, write_wrdata, write_values, loop_vectors, nominal_point):
    """Builds the run folder of one bench."""
    def build(kind, point=nominal_point, **options):
        if kind == "op":
            op_files(folder, write_wrdata, **options)
        elif kind == "psrr":
            psrr_files(folder, write_wrdata, write_values, point)
        elif kind == "iref":
            iref_files(folder, write_wrdata, write_values, point)
        elif kind == "startup":
            startup_files(folder, write_wrdata, **options)
        elif kind == "wakeup":
            wakeup_files(folder, write_wrdata, **options)
        elif kind == "powerdown":
            powerdown_files(folder, write_wrdata, **options)
        elif kind == "brownout":
            brownout_files(folder, write_wrdata, **options)
        elif kind == "stability":
            stability_files(folder, write_wrdata, write_values, loop_vectors, point, options.get("margins", MARGINS))
        elif kind == "noise":
            noise_files(folder, write_wrdata, write_values, point)
        return folder
    return build


STARTUP = ["startup"]
IREF = ["iref", "--sweep-from-us", "100"]


def argv(kind):
    return {"startup": STARTUP, "iref": IREF}.get(kind, [kind])


# Figures from good runs

def test_op(bench, capsys):
    bench("op")
    code, figures, _ = run_post(capsys, "op")
    assert code == 0
    expected = {"vref_mv": 598.5, "iref_ua": 2.02, "idd_ua": 33.4, "drain_offset_mv": 1.2, "ota_sat_margin_mv": 220.0}
    expected.update({f"drain_{drain}_mv": offset for drain, offset in DRAIN_OFFSETS_MV.items()})
    assert figures == pytest.approx(expected, rel=1e-6, abs=1e-9)


@pytest.mark.parametrize("offsets, worst", [
    ({"x": 0.2, "d1": 2.5, "d2": -0.5, "dv": 0.0, "di": 1.0}, 2.5),
    ({"x": 0.2, "d1": -2.5, "d2": 0.5, "dv": 0.0, "di": 1.0}, 2.5),
    ({"x": 0.2, "d1": 1.0, "d2": 0.5, "dv": 0.0, "di": -2.5}, 2.5),
])
def test_op_worst_drain(folder, capsys, write_wrdata, offsets, worst):
    op_files(folder, write_wrdata, drain_offsets_mv=offsets)
    code, figures, _ = run_post(capsys, "op")
    assert code == 0
    assert figures["drain_offset_mv"] == pytest.approx(worst, rel=1e-6)


def test_op_without_device_table_fails(bench, capsys):
    folder = bench("op")
    (folder / "devices.txt").unlink()
    code, _, _ = run_post(capsys, "op")
    assert code != 0


def test_psrr(bench, capsys):
    bench("psrr")
    code, figures, _ = run_post(capsys, "psrr")
    assert code == 0
    assert figures == pytest.approx({"psrr_1k_db": 60 - 10 * math.log10(1.01)}, abs=1e-4)


def test_iref(bench, capsys):
    bench("iref")
    code, figures, _ = run_post(capsys, *IREF)
    assert code == 0
    assert figures == pytest.approx({"change_pct": 0.18}, rel=1e-6)


def test_startup(bench, capsys):
    bench("startup")
    code, figures, _ = run_post(capsys, *STARTUP)
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1 + 2 * math.log(100), abs=0.01)
    assert figures["vref_final_mv"] == pytest.approx(600, rel=1e-6)
    assert figures["vref_peak_mv"] == pytest.approx(600, rel=1e-6)
    assert figures["releases"] == 1


def test_startup_ramp_from_record(bench, capsys):
    bench("startup")
    code, figures, _ = run_post(capsys, "startup")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(1 + 2 * math.log(100), abs=0.01)


def test_startup_slow_ramp_settles(folder, capsys, write_wrdata):
    slow_startup_files(folder, write_wrdata)
    code, figures, error = run_post(capsys, "startup")
    assert code == 0, error
    assert figures["settle_us"] == pytest.approx(2 * math.log(2), abs=0.01)
    assert figures["vref_final_mv"] == pytest.approx(600, rel=1e-6)
    assert figures["vref_peak_mv"] == pytest.approx(612, rel=1e-6)
    assert figures["releases"] == 1


def test_wakeup(bench, capsys):
    bench("wakeup")
    code, figures, error = run_post(capsys, "wakeup")
    assert code == 0, error
    assert figures["wake_us"] == pytest.approx(1 + 3 * math.log(100), abs=0.02)
    assert figures["wake_peak_mv"] == pytest.approx(600 * (1 - math.exp(-8 / 2.5)) + 120, rel=1e-4)
    assert figures["wake_releases_max"] == 2
    assert figures["wake_releases_min"] == 1
    assert figures["off_vref_mv"] == pytest.approx(600 * math.exp(-19.95 / 5), rel=1e-3)


def test_powerdown(bench, capsys):
    bench("powerdown")
    code, figures, error = run_post(capsys, "powerdown")
    assert code == 0, error
    assert figures == pytest.approx({"pd_idd_na": 0.5, "pd_vref_mv": 0.04, "pd_iref_na": 0.003}, rel=1e-6)


def test_brownout(bench, capsys):
    bench("brownout")
    code, figures, error = run_post(capsys, "brownout")
    assert code == 0, error
    assert figures["bo_settle_us"] == pytest.approx(1 + 2 * math.log(100 * 0.1 / 0.6), abs=0.01)
    assert figures["bo_peak_mv"] == pytest.approx(500 + 100 * (1 - math.exp(-2)) + 100, rel=1e-6)
    assert figures["bo_releases"] == 1


def test_brownout_double_pulse(bench, capsys):
    bench("brownout", second_pulse=True)
    code, figures, error = run_post(capsys, "brownout")
    assert code == 0, error
    assert figures["bo_releases"] == 2


def test_startup_peak(bench, capsys):
    bench("startup", spike=0.7 - 0.6 * (1 - math.exp(-2)))
    code, figures, _ = run_post(capsys, *STARTUP)
    assert code == 0
    assert figures["vref_peak_mv"] == pytest.approx(700, rel=1e-6)
    assert figures["vref_final_mv"] == pytest.approx(600, rel=1e-6)


def test_stability(bench, capsys):
    bench("stability")
    code, figures, _ = run_post(capsys, "stability")
    assert code == 0
    expected = {
        "ota_pm_deg": 63, "input_pm_deg": 71, "output_pm_deg": 52,
        "peaking_db": 20 * math.log10(1 / math.sqrt(0.75)),
        "output_c1_pm_deg": 52, "output_c2_pm_deg": 70, "output_cv_pm_deg": 65, "output_ci_pm_deg": 61,
        "ota_dc_gain_db": 40, "ota_crossing_khz": 0.1,
    }
    assert figures == pytest.approx(expected, abs=0.01)


def test_stability_output_loops_other_order(bench, capsys):
    bench("stability", margins=dict(MARGINS, c1=61.0, ci=52.0))
    code, figures, _ = run_post(capsys, "stability")
    assert code == 0
    assert figures["output_pm_deg"] == pytest.approx(52, abs=0.01)
    assert figures["output_ci_pm_deg"] == pytest.approx(52, abs=0.01)
    assert figures["output_c1_pm_deg"] == pytest.approx(61, abs=0.01)


def test_noise(bench, capsys):
    bench("noise")
    code, figures, _ = run_post(capsys, "noise")
    assert code == 0
    assert figures == pytest.approx({"vref_1k_nv": 1e3 * math.sqrt(0.1) + 50}, rel=1e-6)


# Runs that must fail

@pytest.mark.parametrize("kind", ["psrr", "iref", "stability", "noise"])
def test_dead_operating_point(bench, capsys, kind):
    bench(kind, point=DEAD_POINT)
    code, figures, error = run_post(capsys, *argv(kind))
    assert code == 1
    assert figures == {}
    assert "vref = 0.002 V is outside" in error


@pytest.mark.parametrize("kind, missing", [
    ("op", "op.txt"), ("psrr", "psrr.txt"), ("psrr", "oppoint.txt"), ("iref", "iref.txt"),
    ("iref", "oppoint.txt"), ("startup", "startup.txt"), ("wakeup", "wakeup.txt"),
    ("powerdown", "powerdown.txt"), ("brownout", "brownout.txt"), ("stability", "loop_cv.txt"),
    ("stability", "mirror.txt"), ("stability", "oppoint.txt"), ("noise", "noise.txt"),
    ("noise", "oppoint.txt"),
])
def test_missing_file(bench, capsys, kind, missing):
    folder = bench(kind)
    (folder / missing).unlink()
    code, figures, error = run_post(capsys, *argv(kind))
    assert code == 1
    assert figures == {}
    assert missing in error


@pytest.mark.parametrize("kind, file, text", [
    ("op", "op.txt", " time v(vref) i(viref)\n 0 0.6 2e-6\n 1e-6 0.6 2e-6\n"),
    ("psrr", "psrr.txt", " frequency v(vdd) v(vref)\n 1e3 1 1e-3\n 1e4 1 1e-3\n"),
    ("iref", "iref.txt", " time v(iref) i(viref)\n 1e-4 0.1 2e-6\n 1.1e-4 0.5 x2e-6\n"),
    ("noise", "noise.txt", " frequency onoise_spectrum\n 1e2 1e-6\n 1e3 oops\n"),
    ("stability", "mirror.txt", " frequency h\n 1 1\n 10 1\n"),
    ("stability", "loop_ota.txt", " frequency v(ret) v(ret)\n 1 1 0\n 10 1 0\n"),
    ("psrr", "oppoint.txt", "vref 0.6\niref 2e-6\nna 0.67 0.68\n"),
])
def test_garbled_input(bench, capsys, kind, file, text):
    folder = bench(kind)
    (folder / file).write_text(text)
    code, figures, error = run_post(capsys, *argv(kind))
    assert code == 1
    assert figures == {}
    assert file in error


def test_op_not_steady(bench, capsys):
    bench("op", vref_drift=0.02)
    code, _, error = run_post(capsys, "op")
    assert code == 1
    assert "op.txt, v(vref): not steady" in error


def test_op_supply_reversed(folder, capsys, write_wrdata):
    time = np.linspace(0, 100e-6, 101)
    write_wrdata(folder / "op.txt", "time", time, {
        "v(vref)": np.full(101, 0.6), "i(viref)": np.full(101, 2e-6), "i(vsupply)": np.full(101, 33e-6)})
    code, _, error = run_post(capsys, "op")
    assert code == 1
    assert "does not feed" in error


def test_iref_sweep_too_short(folder, capsys, write_wrdata, write_values, nominal_point):
    write_values(folder / "oppoint.txt", nominal_point)
    time = np.linspace(100e-6, 180e-6, 81)
    sweep = np.linspace(0.2, 1.0, 81)
    write_wrdata(folder / "iref.txt", "time", time, {"v(iref)": sweep, "i(viref)": np.full(81, 2e-6)})
    code, _, error = run_post(capsys, *IREF)
    assert code == 1
    assert "does not cover" in error


def test_startup_not_settled(bench, capsys):
    bench("startup", tail_drift=0.05)
    code, _, error = run_post(capsys, *STARTUP)
    assert code == 1
    assert "v still moves" in error


@pytest.mark.parametrize("ramp_us", [5.0, 20.0, 70.0])
def test_startup_wrong_ramp_end(bench, capsys, ramp_us):
    # v(ramp) disagrees with the supply the deck drove
    bench("startup", ramp_us=ramp_us)
    code, _, error = run_post(capsys, *STARTUP)
    assert code == 1
    assert "startup.txt" in error


@pytest.mark.parametrize("kind, file, name", [
    ("startup", "startup.txt", "v(ramp)"),
    ("startup", "startup.txt", "v(xdut.xloops.start)"),
    ("wakeup", "wakeup.txt", "v(en)"),
    ("wakeup", "wakeup.txt", "v(xdut.xloops.start)"),
    ("powerdown", "powerdown.txt", "i(viref)"),
    ("brownout", "brownout.txt", "v(vsupply)"),
])
def test_missing_column(bench, capsys, kind, file, name):
    folder = bench(kind)
    path = folder / file
    header, *rows = path.read_text().splitlines()
    names = header.split()
    drop = names.index(name)
    lines = [" ".join(names[:drop] + names[drop + 1:])]
    lines += [" ".join(fields[:drop] + fields[drop + 1:]) for fields in (row.split() for row in rows)]
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_post(capsys, *argv(kind))
    assert code == 1
    assert figures == {}
    assert f"no column '{name}'" in error


def test_startup_ramp_not_constant(bench, capsys, write_wrdata):
    folder = bench("startup")
    time = np.linspace(0, 60e-6, 601)
    write_wrdata(folder / "startup.txt", "time", time, {
        "v(vdd)": np.minimum(time / 10e-6, 1) * 1.8, "v(vref)": np.full(601, 0.6),
        "v(ramp)": np.linspace(10, 11, 601), "v(xdut.xloops.start)": np.zeros(601)})
    code, _, error = run_post(capsys, "startup")
    assert code == 1
    assert "v(ramp)" in error


def test_wakeup_not_settled(bench, capsys):
    bench("wakeup", ring=True)
    code, figures, error = run_post(capsys, "wakeup")
    assert code == 1
    assert figures == {}
    assert "wake-up at 110.1 us" in error
    assert "still moves" in error


def test_wakeup_dead_window(bench, capsys):
    bench("wakeup", dead=True)
    code, figures, error = run_post(capsys, "wakeup")
    assert code == 1
    assert figures == {}
    assert "the reference is not on" in error


def test_wakeup_needs_an_off_window(folder, capsys, write_wrdata):
    time = np.linspace(0, 100e-6, 1001)
    vdd = np.minimum(time / 10e-6, 1) * 1.8
    en = np.interp(time, [0, 30e-6, 30.1e-6, 100e-6], [0, 0, 1.8, 1.8])
    vref = 0.6 * (1 - np.exp(-np.maximum(time - 31e-6, 0) / 2e-6))
    write_wrdata(folder / "wakeup.txt", "time", time, {
        "v(vdd)": vdd, "v(vref)": vref, "v(en)": en, "v(xdut.xloops.start)": np.zeros(1001)})
    code, _, error = run_post(capsys, "wakeup")
    assert code == 1
    assert "no off-window" in error


def test_powerdown_record_too_short(bench, capsys):
    bench("powerdown", stop=280e-6)
    code, figures, error = run_post(capsys, "powerdown")
    assert code == 1
    assert figures == {}
    assert "not inside the record" in error


@pytest.mark.parametrize("options, words", [
    ({"low": 1.8}, "no dip"),
    ({"recovered": False}, "the reference is not on"),
])
def test_brownout_fails(bench, capsys, options, words):
    bench("brownout", **options)
    code, figures, error = run_post(capsys, "brownout")
    assert code == 1
    assert figures == {}
    assert words in error


def test_stability_unstable_loop(bench, capsys):
    bench("stability", margins=dict(MARGINS, input=-10.0))
    code, figures, error = run_post(capsys, "stability")
    assert code == 0
    assert figures["input_pm_deg"] == pytest.approx(-10, abs=0.01)


# The module as signoff starts it

def start(kind, cwd, signoff_dir):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "lemtrimref.post", kind], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_module_from_project_root(bench):
    folder = bench("psrr")
    run = start("psrr", ROOT, folder)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "psrr_1k_db = 59.9568\n"


def test_module_in_current_folder(bench):
    folder = bench("noise")
    run = start("noise", folder, None)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("vref_1k_nv = ")


def test_module_fails_plainly(bench, nominal_point):
    folder = bench("noise", point=dict(nominal_point, na=0.95))
    run = start("noise", ROOT, folder)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "na = 0.95 V is outside 0.4 to 0.9 V" in run.stderr
    assert "Traceback" not in run.stderr
