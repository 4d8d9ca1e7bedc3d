import numpy as np
import pytest

from lemtrimref import procedure

NOMINAL = procedure.SLOPE_NOMINAL
STEP = procedure.SLOPE_STEP_PPM["kit"]


# chord and its target

def test_chord_of_a_straight_line():
    # 10 ppm/C of 600 mV is 6 uV/C, so 348 uV from 27 to 85 C
    assert procedure.chord_ppm(0.600, 0.600348) == pytest.approx(10.0, rel=1e-9)
    assert procedure.chord_ppm(0.600348, 0.600) == pytest.approx(-10.0, rel=1e-9)


def test_target_chord_levels_both_ends_of_a_parabola():
    curvature = -0.365e-6
    target = procedure.target_chord_ppm(curvature)
    # c (27 + 40) / 600 mV
    assert target == pytest.approx(-40.7583, abs=1e-4)

    # slope at 27 C that gives that chord to 85 C
    slope = target * 1e-6 * procedure.TARGET - curvature * (procedure.HOT_TEMP - procedure.TRIM_TEMP)

    def vref(temp, slope=slope):
        return 0.6 + slope * (temp - 27.0) + curvature * (temp - 27.0) ** 2
    assert procedure.chord_ppm(vref(27.0), vref(85.0)) == pytest.approx(target, rel=1e-9)
    assert vref(-40.0) == pytest.approx(vref(85.0), abs=1e-12)

    # any other slope widens the box
    temps = np.linspace(-40.0, 85.0, 251)
    box = np.ptp(vref(temps))
    assert np.ptp(vref(temps, slope + 0.1e-6)) > box
    assert np.ptp(vref(temps, slope - 0.1e-6)) > box


# slope code

def test_chord_above_the_target_gives_a_code_below_nominal():
    target = -40.0
    code, cut = procedure.slope_code(target + 2 * STEP, target, STEP)
    assert (code, cut) == (NOMINAL - 2, False)
    code, cut = procedure.slope_code(target - 3 * STEP, target, STEP)
    assert (code, cut) == (NOMINAL + 3, False)


def test_slope_code_with_a_step_of_known_size():
    # 20 ppm/C above the target at 10 ppm/C a code is two codes down; 31 below is three up
    code, cut = procedure.slope_code(np.array([-20.0, -71.0, -40.0]), -40.0, 10.0)
    assert code.tolist() == [NOMINAL - 2, NOMINAL + 3, NOMINAL]
    assert not cut.any()


def test_slope_code_clipped_at_both_ends_is_flagged():
    target = -40.0
    chords = target + STEP * np.array([NOMINAL, NOMINAL + 1, 0, -(procedure.SLOPE_CODES - 1 - NOMINAL),
                                       -(procedure.SLOPE_CODES - NOMINAL), -20])
    code, cut = procedure.slope_code(chords, target, STEP)
    last = procedure.SLOPE_CODES - 1
    assert code.tolist() == [0, 0, NOMINAL, last, last, last]
    assert cut.tolist() == [False, True, False, False, True, True]


def test_nan_chord_gives_no_slope_code():
    with pytest.raises(ValueError):
        procedure.slope_code(np.nan, -40.0, STEP)
    with pytest.raises(ValueError):
        procedure.slope_code(np.array([-40.0, np.nan]), -40.0, STEP)


# vref code

def test_vref_code_nearest_in_both_orders():
    rising = 0.568 + 0.002 * np.arange(procedure.VREF_CODES)
    assert procedure.vref_code(rising) == 16
    assert procedure.vref_code(rising + 0.0041) == 14
    assert procedure.vref_code(rising[::-1]) == 15
    assert procedure.vref_code((rising + 0.0041)[::-1]) == 17
    assert procedure.vref_code(np.array([rising, rising - 0.0060])).tolist() == [16, 19]


def test_vref_code_takes_the_lower_code_on_a_tie():
    assert procedure.vref_code([1.0, 3.0, 5.0], target=2.0) == 0
    assert procedure.vref_code([5.0, 3.0, 1.0], target=2.0) == 1


def test_nan_reading_gives_no_vref_code():
    by_code = 0.568 + 0.002 * np.arange(procedure.VREF_CODES)
    by_code[3] = np.nan
    with pytest.raises(ValueError):
        procedure.vref_code(by_code)


def test_code_margin():
    assert procedure.code_margin(np.array([0, 3, 16, 30, 31]), procedure.VREF_CODES).tolist() == [0, 3, 15, 1, 0]
    assert procedure.code_margin(NOMINAL, procedure.SLOPE_CODES) == procedure.SLOPE_CODES - 1 - NOMINAL


@pytest.mark.parametrize("view", ["kit", "silicon"])
def test_trim_slope_uses_the_view_own_target_and_step(view):
    target = procedure.target_chord_ppm(procedure.CURVATURE[view])
    step = procedure.SLOPE_STEP_PPM[view]
    code, cut, aimed = procedure.trim_slope(target - 2.4 * step, view)
    assert (code, cut, aimed) == (NOMINAL + 2, False, target)
    code, cut, _ = procedure.trim_slope(target + 1.6 * step, view)
    assert (code, cut) == (NOMINAL - 2, False)
