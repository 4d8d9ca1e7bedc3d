import numpy as np
import pytest

from lemtrimref import measure, model, model_bench, procedure
from lemtrimref.measure import MeasurementError

TEMPS = np.array(model_bench.TEMPS)
CURRENT = np.arange(0.1e-6, 3.0e-6 + 1e-12, 0.05e-6)
SATURATION = 1e-17
R1, R2, K = 61e3, 630e3, 2 / 3
SEGMENT, BASE = 500.0, 148.54e3
NOMINAL_SLOPE = procedure.SLOPE_NOMINAL

# b-side ratio of each slope code, in steps of 0.05 % about the a side's
TAP_STEP = 5e-4
KB = K * (1 + TAP_STEP * (model.SLOPES - NOMINAL_SLOPE))

# silicon-like saturation current, so that VEB falls with temperature
GAP, XTI = 1.17, 3.0


def ideal_pnp(temps=TEMPS, units=8, ctat=False):
    temps = np.asarray(temps)
    vt = model.thermal_voltage(temps)[:, None]
    saturation = np.full((temps.size, 1), SATURATION)
    if ctat:
        ratio = (temps[:, None] + model.KELVIN) / (27.0 + model.KELVIN)
        saturation = SATURATION * ratio ** XTI * np.exp(GAP / vt * (ratio - 1))
    veb1 = vt * np.log(CURRENT / saturation)
    veb2 = vt * np.log(CURRENT / (units * saturation))
    return model.Pnp(temps, CURRENT, veb1, veb2)


def ideal_model(vid=0.0, m2=1.0, mv=2.0, supplies=model_bench.SUPPLIES, supply=1.8, ctat=False):
    """A model of known answer: ideal pnps, fixed resistors, a string of BASE plus SEGMENT a code."""
    pnp = ideal_pnp(ctat=ctat)
    count = TEMPS.size
    ones = np.ones(count)
    core = model.Core(TEMPS, 2e-6 * ones, 0.67 * ones, 0.67 * ones, R1 * ones, R2 * ones, R2 * ones, K * ones,
                      np.tile(KB, (count, 1)))
    r3 = BASE + SEGMENT * model.CODES
    string = model.String(TEMPS, np.array([1e-6, 8e-6]), np.broadcast_to(r3, (count, 2, 32)).copy())
    stair = np.array([1.7e-6, 2.0e-6, 2.3e-6])
    supplies = np.array(supplies)
    forward = model.Forward(
        TEMPS, supply, np.tile(stair, (count, 1)), np.full((count, 3), vid), np.full((count, 3), m2),
        np.full((count, 3), mv), supplies, 2e-6 * ones, np.full((count, supplies.size), vid),
        np.full((count, supplies.size), m2), np.full((count, supplies.size), mv), 0 * ones, 0 * ones, 0 * ones,
        0.67 * ones, 0.67 * ones, 0.63 * ones, 10 * ones)
    return model.Model(pnp, core, string, forward)


# pnp and the PTAT gain

@pytest.mark.parametrize("temp, expected_mv", [(-40.0, 41.78), (27.0, 53.78), (85.0, 64.17)])
def test_ptat_gain_is_vt_ln8(temp, expected_mv):
    pnp = ideal_pnp()
    index = int(np.flatnonzero(TEMPS == temp)[0])
    assert pnp.ptat_gain(index, 1.0e-6) * 1e3 == pytest.approx(expected_mv, abs=0.01)
    assert pnp.ptat_gain(index, 0.37e-6) == pytest.approx(model.thermal_voltage(temp) * np.log(8), rel=1e-9)


def test_pnp_inverse_and_conductance():
    pnp = ideal_pnp()
    veb = pnp.veb(1, 6, 1.3e-6)
    assert pnp.current_at(1, 6, veb) == pytest.approx(1.3e-6, rel=1e-9)
    assert pnp.conductance(1, 6, 1.3e-6) == pytest.approx(1.3e-6 / model.thermal_voltage(27.0), rel=1e-6)


def test_pnp_rejects_falling_veb():
    veb = np.tile(np.linspace(0.7, 0.6, CURRENT.size), (TEMPS.size, 1))
    with pytest.raises(model.ModelError):
        model.Pnp(TEMPS, CURRENT, veb, veb - 0.05)


def test_pnp_rejects_wrong_shape_and_nan():
    good = ideal_pnp()
    with pytest.raises(model.ModelError):
        model.Pnp(TEMPS, CURRENT, good.veb1[:-1], good.veb2)
    broken = good.veb1.copy()
    broken[3, 7] = np.nan
    with pytest.raises(model.ModelError):
        model.Pnp(TEMPS, CURRENT, broken, good.veb2)


# core fit

def ideal_sweeps(pnp, r1=R1, r2=R2, k=K, kb=KB):
    """Equal-current sweeps of an ideal core, solved by bisection on each branch, with every b-side joint."""
    sweeps = []
    current = np.linspace(0.8e-6, 4e-6, 65)
    for index in range(TEMPS.size):
        def branch(function):
            low, high = np.full(current.shape, np.log(CURRENT[0])), np.full(current.shape, np.log(CURRENT[-1]))
            for _ in range(80):
                middle = (low + high) / 2
                above = function(np.exp(middle)) > 0
                high, low = np.where(above, middle, high), np.where(above, low, middle)
            return np.exp((low + high) / 2)
        q1 = branch(lambda q: q + pnp.veb(1, index, q) / r2 - current)
        na = pnp.veb(1, index, q1)
        q2 = branch(lambda q: q + (pnp.veb(2, index, q) + q * r1) / r2 - current)
        nb = pnp.veb(2, index, q2) + q2 * r1
        sweeps.append({"current": current, "na": na, "nb": nb, "sa": k * na, "sb": kb[:, None] * nb})
    return sweeps


def test_fit_core_recovers_resistors():
    pnp = ideal_pnp()
    core = model.fit_core(pnp, TEMPS, ideal_sweeps(pnp))
    # R1 comes out right only where sa crosses the nominal joint
    assert core.r1 == pytest.approx(np.full(TEMPS.size, R1), rel=2e-3)
    assert core.r2a == pytest.approx(np.full(TEMPS.size, R2), rel=2e-3)
    assert core.ka == pytest.approx(np.full(TEMPS.size, K), rel=1e-9)
    assert core.kb == pytest.approx(np.tile(KB, (TEMPS.size, 1)), rel=1e-9)
    # at balance both pnps carry one current, so I = VEB1/R2 + VT ln 8 / R1
    index = 6
    expected = core.na[index] / R2 + model.thermal_voltage(27.0) * np.log(8) / R1
    assert core.balance_current[index] == pytest.approx(expected, rel=2e-3)


def test_core_needs_kb_rising_for_every_slope_code():
    pnp = ideal_pnp()
    sweeps = ideal_sweeps(pnp)
    for sweep in sweeps:
        sweep["sb"] = sweep["sb"][::-1]
    with pytest.raises(model.ModelError, match="rise"):
        model.fit_core(pnp, TEMPS, sweeps)
    sweeps = ideal_sweeps(pnp)
    sweeps[2]["sb"] = sweeps[2]["sb"][:-1]
    with pytest.raises(model.ModelError, match="joints"):
        model.fit_core(pnp, TEMPS, sweeps)


def test_balance_needs_one_crossing():
    current = np.linspace(1e-6, 3e-6, 5)
    assert model.balance(current, current, current, 2.75 - current * 1e6, np.ones(5))[0] == pytest.approx(1.75e-6)
    # other sweeps are read at the same crossing
    others = np.array([current * 2, current * 3])
    assert model.balance(current, current, current, 2.75 - current * 1e6, np.ones(5), others)[5] == \
        pytest.approx([3.5e-6, 5.25e-6])
    with pytest.raises(model.ModelError):
        model.balance(current, current, current, np.ones(5), np.zeros(5))
    with pytest.raises(model.ModelError):
        model.balance(current, current, current, np.array([1, -1, 1, -1, 1.0]), np.zeros(5))


# Vref of the Banba cell

def test_vref_ideal_hand_computed():
    # I = 0.65/630k + 53.8m/61k = 1.031746 + 0.881967 uA; Vref = 2 I 150k
    assert model.vref_ideal(0.65, 0.0538, 0.0, 61e3, 630e3, 150e3) == pytest.approx(0.5741140, rel=1e-6)
    # 1 mV of offset at taps of 2/3 takes 1.5 mV from dVBE and 1.5 mV / R2 from Q1
    shifted = model.vref_ideal(0.65, 0.0538, 1e-3, 61e3, 630e3, 150e3, k=2 / 3)
    assert shifted == pytest.approx(0.5741140 - 2 * 150e3 * 1.5e-3 * (1 / 61e3 + 1 / 630e3), rel=1e-6)
    # kb 0.1 % above k holds nb 0.1 % low, 0.65 mV taken from R1 and R2 alike
    tilted = model.vref_ideal(0.65, 0.0538, 0.0, 61e3, 630e3, 150e3, k=2 / 3, kb=2 / 3 * 1.001)
    assert tilted == pytest.approx(0.5741140 - 2 * 150e3 * 0.65 * (1 - 1 / 1.001) * (1 / 61e3 + 1 / 630e3),
                                   rel=1e-6)


@pytest.mark.parametrize("vid, slope", [(0.0, NOMINAL_SLOPE), (1e-3, NOMINAL_SLOPE), (-0.5e-3, NOMINAL_SLOPE),
                                        (0.0, 13), (1e-3, 2)])
def test_solver_matches_closed_form(vid, slope):
    fitted = ideal_model(vid=vid)
    index = 6
    point = fitted.solve(index, 1.8, slope=slope)
    veb1 = fitted.pnp.veb(1, index, point["q1"])
    dvbe = veb1 - fitted.pnp.veb(2, index, point["q2"])
    expected = model.vref_ideal(veb1, dvbe, vid, R1, R2, BASE + SEGMENT * 16, k=K, kb=KB[slope])
    assert fitted.vref(index, 1.8, slope=slope)[16] == pytest.approx(expected, rel=1e-7)
    if vid == 0 and slope == NOMINAL_SLOPE:
        assert point["q1"] == pytest.approx(point["q2"], rel=1e-9)
        assert dvbe == pytest.approx(model.thermal_voltage(27.0) * np.log(8), rel=1e-7)


def test_slope_code_per_draw():
    fitted = ideal_model()
    slopes = np.array([0, NOMINAL_SLOPE, 15])
    by_draw = fitted.vref(6, 1.8, model.Mismatch(vos=np.zeros(3)), slopes)[:, 16]
    alone = [fitted.vref(6, 1.8, slope=slope)[16] for slope in slopes]
    assert by_draw == pytest.approx(alone, rel=1e-12)
    for slope in (-1, 16, 8.0):
        with pytest.raises(model.ModelError):
            fitted.solve(6, 1.8, slope=slope)


def test_higher_slope_code_lowers_vref_and_turns_the_chord_up():
    # only a pnp whose VEB falls with temperature shows the direction of silicon
    fitted = ideal_model(ctat=True)
    hot = fitted.index(procedure.HOT_TEMP)
    vref = [fitted.vref(6, 1.8, slope=slope)[16] for slope in (4, 8, 12)]
    chord = [procedure.chord_ppm(fitted.vref(6, 1.8, slope=slope)[16], fitted.vref(hot, 1.8, slope=slope)[16])
             for slope in (4, 8, 12)]
    assert vref[0] > vref[1] > vref[2]
    assert chord[0] < chord[1] < chord[2]
    assert fitted.slope_step_ppm(4, 12) == pytest.approx((chord[2] - chord[0]) / 8, rel=1e-9)


def test_copy_errors_scale_vref():
    nominal = ideal_model().vref(6, 1.8)[16]
    assert ideal_model(mv=2.02).vref(6, 1.8)[16] == pytest.approx(nominal * 1.01, rel=1e-9)
    # more current in branch b lowers the balance current
    assert ideal_model(m2=1.01).vref(6, 1.8)[16] < nominal


def test_sensitivity_to_offset_has_the_closed_form_sign_and_size():
    fitted = ideal_model()
    sensitivity = fitted.sensitivities(1.8, 27.0, 16)
    # at equal pnp currents the offset gain is 2 R3 (1/R1 + 1/R2) / k, less Q1's share through re
    bound = 2 * (BASE + 16 * SEGMENT) * (1 / R1 + 1 / R2) / K
    assert -bound * 1.2 < sensitivity["vos"] < -bound * 0.8
    assert sensitivity["mpv"] == pytest.approx(fitted.vref(6, 1.8)[16], rel=1e-6)


def test_solve_outside_the_pnp_sweep_fails():
    fitted = ideal_model(vid=0.2)
    with pytest.raises(model.ModelError):
        fitted.solve(6, 1.8)


def test_unknown_temperature_fails():
    with pytest.raises(model.ModelError):
        ideal_model().index(30.0)


# trim and yield

def test_trim_follows_the_procedure():
    fitted = ideal_model(ctat=True)
    trim = fitted.trim()
    hot = fitted.vref(fitted.index(procedure.HOT_TEMP), procedure.TRIM_SUPPLY)[16]
    chord = procedure.chord_ppm(trim.untrimmed[16], hot)
    target = procedure.target_chord_ppm(procedure.CURVATURE[model.VIEW])
    assert trim.chord == pytest.approx(chord, rel=1e-12)
    assert trim.target == target
    assert trim.slope == procedure.trim_slope(chord, model.VIEW)[0]
    assert trim.slope != NOMINAL_SLOPE
    assert trim.by_code == pytest.approx(fitted.vref(6, procedure.TRIM_SUPPLY, slope=trim.slope), rel=1e-12)
    assert trim.code == procedure.vref_code(trim.by_code)
    assert not trim.slope_cut and not trim.vref_cut


def test_trim_of_draws_moves_each_part_its_own_way():
    # an offset that grows with temperature tilts the chord of each draw by its own sign
    fitted = ideal_model(ctat=True)
    tilt = np.array([-1e-4, 0.0, 1e-4])
    per_temp = [model.Mismatch(vos=tilt * (temp - 27.0) / 58.0) for temp in TEMPS]
    trim = fitted.trim(per_temp)
    nominal = fitted.trim()
    assert trim.slope[1] == nominal.slope
    # a positive offset lowers vref, so its chord falls and the slope code must rise
    assert trim.slope[0] < trim.slope[1] < trim.slope[2]
    assert trim.code.shape == (3,)


def test_trim_flags_a_chord_out_of_reach():
    fitted = ideal_model(ctat=True)
    per_temp = [model.Mismatch(vos=np.array([0.0, 2e-3]) * (temp - 27.0) / 58.0) for temp in TEMPS]
    trim = fitted.trim(per_temp)
    assert trim.slope_cut.tolist() == [False, True]
    assert trim.slope[1] == procedure.SLOPE_CODES - 1


def test_curve_takes_a_code_for_each_draw():
    fitted = ideal_model()
    per_temp = [model.Mismatch(vos=np.array([0.0, 1e-3])) for _ in TEMPS]
    curves = fitted.curve(1.8, np.array([16, 20]), per_temp, np.array([8, 3]))
    assert curves.shape == (TEMPS.size, 2)
    assert curves[:, 0] == pytest.approx(fitted.curve(1.8, 16), rel=1e-12)
    alone = fitted.curve(1.8, 20, model.Mismatch(vos=1e-3), 3)
    assert curves[:, 1] == pytest.approx(alone, rel=1e-12)


def test_box_drift_matches_the_benches():
    curve = 0.6 + 1e-3 * np.sin(TEMPS / 30)
    both = np.stack([curve, curve * 1.01], axis=1)
    assert model.box_drift_ppm(TEMPS, both) == pytest.approx([measure.box_drift_ppm(TEMPS, curve)] * 2, rel=1e-9)


def test_unreachable_both_orders():
    rising = 0.568 + 0.002 * model.CODES
    assert not model.unreachable(rising)
    assert model.unreachable(rising + 0.0335)
    assert model.unreachable(rising[::-1] - 0.0335)
    assert not model.unreachable((rising + 0.0315)[::-1])


def test_three_sigma_known_distribution():
    rng = np.random.default_rng(7)
    assert model.three_sigma(rng.normal(0.6, 5e-3, 100000)) == pytest.approx(15e-3, rel=0.01)
    with pytest.raises(model.ModelError):
        model.three_sigma([0.6])


def test_yield_study_on_a_known_offset_spread():
    fitted = ideal_model(ctat=True)
    rng = np.random.default_rng(11)
    count = 20000
    sigma = 0.5e-3
    offsets = sigma * rng.standard_normal(count)
    per_temp = [model.Mismatch(vos=offsets) for _ in TEMPS]
    study = model_bench.yield_study(fitted, per_temp, {"ota_offset": ("vos",), "pnp": ("veb1", "veb2")}, count,
                                    1.8)
    gain = abs(fitted.sensitivities(1.8, 27.0, 16)["vos"])
    assert model.three_sigma(study["untrimmed"]) == pytest.approx(3 * gain * sigma, rel=0.03)
    assert study["breakdown"]["ota_offset"] == pytest.approx(3 * gain * sigma, rel=0.03)
    assert study["breakdown"]["pnp"] == pytest.approx(0.0, abs=1e-12)
    # every draw is trimmed at its own codes, and its drift and error are those of its own curve
    for draw in (0, 1, count - 1):
        alone = [model.Mismatch(vos=offsets[draw]) for _ in TEMPS]
        trim = fitted.trim(alone)
        assert (study["slope"][draw], study["code"][draw]) == (trim.slope, trim.code)
        curves = [fitted.curve(level, trim.code, alone, trim.slope) for level in model_bench.SUPPLIES]
        assert study["worst"][draw] == pytest.approx(max(np.abs(curve - 0.6).max() for curve in curves), rel=1e-9)
        assert study["drift"][draw] == pytest.approx(measure.box_drift_ppm(TEMPS, curves[1]), rel=1e-9)
    assert not (study["slope_cut"] | study["vref_cut"]).any()


# noise

def test_band_rms_of_a_flat_density():
    frequency = np.geomspace(0.1, 10, 21)
    assert model.band_rms(frequency, np.full(21, 1e-6)) == pytest.approx(1e-6 * np.sqrt(9.9), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.band_rms(np.geomspace(1, 10, 5), np.ones(5))


def test_body_density_is_4ktr():
    assert model.body_density(17.7e3, 27.0) == pytest.approx(17.12e-9, rel=2e-3)


# block results from files

def write_core(folder, pnp, false_point=None):
    for index, sweep in enumerate(ideal_sweeps(pnp)):
        na = sweep["na"].copy()
        if index == false_point:
            na[10] = 3.7
        names = ["v(na)", "v(nb)", "v(sa)"] + [f"v(sb{joint})" for joint in model.SLOPES]
        columns = [sweep["current"], na, sweep["nb"], sweep["sa"], *sweep["sb"]]
        rows = [" i-sweep " + " ".join(names)] + [" " + " ".join(f"{value:.10e}" for value in values)
                                                  for values in zip(*columns)]
        (folder / f"core_{index}.txt").write_text("\n".join(rows) + "\n")


def write_pnp(folder, count=len(TEMPS), garble=None):
    pnp = ideal_pnp()
    for index in range(count):
        lines = [" i-sweep v(e1) v(e2)"]
        for column, current in enumerate(CURRENT):
            lines.append(f" {current:.10e} {pnp.veb1[index, column]:.10e} {pnp.veb2[index, column]:.10e}")
        if garble == index:
            lines[5] = " 1.0e-07 0.7 nonsense"
        (folder / f"pnp_{index}.txt").write_text("\n".join(lines) + "\n")


def test_read_pnp_round_trip(tmp_path):
    write_pnp(tmp_path)
    pnp = model_bench.read_pnp(tmp_path)
    assert pnp.ptat_gain(6, 1e-6) == pytest.approx(model.thermal_voltage(27.0) * np.log(8), rel=1e-6)


def test_read_pnp_missing_file_fails(tmp_path):
    write_pnp(tmp_path, count=len(TEMPS) - 1)
    with pytest.raises(MeasurementError):
        model_bench.read_pnp(tmp_path)


def test_read_pnp_garbled_file_fails(tmp_path):
    write_pnp(tmp_path, garble=3)
    with pytest.raises(MeasurementError):
        model_bench.read_pnp(tmp_path)


def test_read_core_round_trip(tmp_path):
    write_pnp(tmp_path)
    pnp = model_bench.read_pnp(tmp_path)
    write_core(tmp_path, pnp)
    core = model_bench.read_core(tmp_path, pnp)
    assert core.kb == pytest.approx(np.tile(KB, (TEMPS.size, 1)), rel=1e-8)
    assert core.r1 == pytest.approx(np.full(TEMPS.size, R1), rel=2e-3)


def test_read_core_rejects_false_point(tmp_path):
    write_pnp(tmp_path)
    pnp = model_bench.read_pnp(tmp_path)
    write_core(tmp_path, pnp, false_point=4)
    with pytest.raises(model_bench.ModelBenchError, match="false"):
        model_bench.read_core(tmp_path, pnp)


def test_read_core_needs_every_joint(tmp_path):
    write_pnp(tmp_path)
    pnp = model_bench.read_pnp(tmp_path)
    write_core(tmp_path, pnp)
    path = tmp_path / "core_3.txt"
    path.write_text(path.read_text().replace("v(sb15)", "v(sbx)"))
    with pytest.raises(model_bench.ModelBenchError, match="sb15"):
        model_bench.read_core(tmp_path, pnp)


def test_read_printed_rejects_missing_and_repeated(tmp_path):
    path = tmp_path / "bars_0.txt"
    path.write_text("v(r1_a) = 6.1e-02\nv(r1_a) = 6.2e-02\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.read_printed(path, ["v(r1_a)"])
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.read_printed(path, ["v(xr1.x0.t1)"])


def test_forward_plateau_must_settle():
    time = np.linspace(0, 1100e-6, 2201)
    current = 2e-6 * (1 - np.exp(-time / 60e-6))
    data = {"time": time, "i(vmna)": current}
    with pytest.raises(model_bench.ModelBenchError, match="still moves"):
        model_bench.plateau_values(data, "start", ["i(vmna)"])
    data["i(vmna)"] = np.full(time.shape, 2e-6)
    assert model_bench.plateau_values(data, "base", ["i(vmna)"])["i(vmna)"] == pytest.approx(2e-6)


def test_forward_needs_corner_supply_among_plateaus():
    with pytest.raises(model.ModelError):
        ideal_model(supplies=(1.62, 1.98), supply=1.8)


def test_instances_reads_kit_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* cell\n.subckt cell a b\nXR1 a b vss sky130_fd_pr__res_xhigh_po_5p73 l=173.8  ; R1\n"
                    "XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=20 l=15 ad=5.8\n+ more\nCw a 0 20f\n.ends\n")
    found = model_bench.instances(path)
    assert set(found) == {"XR1", "XM1"}
    assert found["XR1"]["nodes"] == ["a", "b", "vss"]
    assert model_bench.area(found["XR1"]) == pytest.approx(5.73 * 173.8)
    assert model_bench.area(found["XM1"]) == pytest.approx(300)


def test_kit_coefficients_need_the_kit_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param mismatch_factor=1\n.param corner_factor=1\n")
    with pytest.raises(model_bench.ModelBenchError):
        model_bench.kit_coefficients(header)


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() != 0
    assert "is not set" in capsys.readouterr().err


def test_string_current_outside_the_deck_fails():
    with pytest.raises(model.ModelError):
        ideal_model().string.at(6, 9e-6)


# decks of benches/model

def test_every_deck_has_its_title_line():
    decks = sorted(model_bench.DECKS.glob("*.sp"))
    assert {path.stem for path in decks} >= {"pnp", "core", "string", "bars", "devices", "forward", "core_noise",
                                               "forward_noise"}
    for path in decks:
        assert path.read_text().startswith("* lemtrimref model: "), path.name


def test_fill_needs_every_value_and_a_place_for_each():
    with pytest.raises(model_bench.ModelBenchError, match="needs a value"):
        model_bench.fill("core", header="h.spice", cells="c.spice")
    with pytest.raises(model_bench.ModelBenchError, match="no place"):
        model_bench.fill("core", header="h.spice", cells="c.spice", temps="27.0", supply=1.8)
    with pytest.raises(model_bench.ModelBenchError, match="nonesuch"):
        model_bench.fill("nonesuch")


def test_core_deck_reads_every_joint_at_every_temperature():
    deck = model_bench.core_deck("h.spice", "c.spice")
    assert "${" not in deck
    assert f"foreach celsius {' '.join(str(temp) for temp in model_bench.TEMPS)}\n" in deck
    # ngspice's own variables pass through untouched
    assert "wrdata core_{$&index}.txt" in deck
    wrdata = next(line.split() for line in deck.splitlines() if line.strip().startswith("wrdata"))
    assert [f"v(sb{joint})" for joint in model.SLOPES] == wrdata[5:]


def test_core_noise_deck_reads_the_chosen_joint():
    assert "noise v(sa,sb11) Ina" in model_bench.core_noise_deck("h.spice", "c.spice", 27.0, 2e-6, 11)


def test_geometry_leaves_out_the_dummy_pnps():
    layout = model_bench.geometry(model_bench.DECKS.parent.parent)
    assert layout["q2_units"] == 8
    deck = model_bench.pnp_deck("h.spice", layout)
    assert deck.count(" e2 sky130_fd_pr__pnp_05v5_W3p40L3p40") == 8
