"""Production trim of lemtrimref: the slope code from two test temperatures, then the vref code at 27 C."""

import numpy as np

TARGET = 0.600
TRIM_SUPPLY = 1.8
TRIM_TEMP = 27.0
HOT_TEMP = 85.0
RANGE_LOW, RANGE_HIGH = -40.0, 85.0

VREF_CODES = 32
VREF_NOMINAL = 16
SLOPE_CODES = 16
SLOPE_NOMINAL = 8
SLOPE_BITS = 4

# Chord from 27 to 85 C turned by one slope code, ppm/C of 600 mV, in each
# view at tt. The silicon view turns less per code, because the added current
# is a fraction of VEB over R1 and R1 falls with temperature there. A tester
# uses the silicon view's figures (design note "Slope trim field").
SLOPE_STEP_PPM = {"kit": 14.6, "silicon": 12.2}

# Curvature of vref in temperature, V/C^2, from the nominal curves at tt of
# each view (design note "Slope trim field"). The kit as ngspice simulates it
# bends more than the silicon view, where the core current rises with
# temperature and straightens VEB.
CURVATURE = {"kit": -0.365e-6, "silicon": -0.225e-6}


def _readings(name, *values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise ValueError(f"a {name} reading is not a number")


def chord_ppm(vref_trim, vref_hot):
    """Chord of vref from the 27 C insertion to the hot one, ppm/C of 600 mV."""
    return (vref_hot - vref_trim) / (HOT_TEMP - TRIM_TEMP) / TARGET * 1e6


def target_chord_ppm(curvature):
    """The chord that centres the box for a parabola of this curvature.

    For vref = a + b (T - 27) + c (T - 27)^2 the box from -40 to 85 C is
    smallest when both ends are level, b = -c (85 - 27 + -40 - 27), and the
    chord from 27 to 85 C is then b + c (85 - 27) = c (27 - -40).
    """
    return curvature * (TRIM_TEMP - RANGE_LOW) / TARGET * 1e6


def slope_code(chord, target, step, nominal=SLOPE_NOMINAL):
    """The slope code that brings a chord measured at the nominal code nearest the target.

    Returns the code and whether the field's range cut it short. Works on arrays.
    """
    _readings("chord", chord, target)
    wanted = nominal + np.round((np.asarray(target) - np.asarray(chord)) / step)
    code = np.clip(wanted, 0, SLOPE_CODES - 1).astype(int)
    return code, wanted != code


def trim_slope(chord, view):
    """The slope code of a part of one view, its target chord, and whether the field cut it short."""
    target = target_chord_ppm(CURVATURE[view])
    code, cut = slope_code(chord, target, SLOPE_STEP_PPM[view])
    return code, cut, target


def vref_code(by_code, target=TARGET):
    """The vref code nearest the target at 27 C, the lower one on a tie."""
    _readings("vref", by_code)
    return np.argmin(np.abs(np.asarray(by_code, dtype=float) - target), axis=-1)


def code_margin(code, codes):
    """Distance of a code from either end of its field."""
    return np.minimum(code, codes - 1 - np.asarray(code))
