"""Behavioural model of lemtrimref, fitted to its block simulations at one corner."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import trapezoid
from scipy.interpolate import CubicSpline

from lemtrimref import procedure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

CODES = np.arange(procedure.VREF_CODES)
SLOPES = np.arange(procedure.SLOPE_CODES)
TRIMMED_LIMIT = 0.006
DRIFT_LIMIT_PPM = 50.0

# the trim's curvature is the kit's as ngspice simulates it, which the model is fitted to
VIEW = "kit"

# halvings of the Q1 current bracket in the Banba solve
BISECTIONS = 60


class ModelError(Exception):
    """A block result that the model cannot use."""


def thermal_voltage(temp):
    return BOLTZMANN * (np.asarray(temp) + KELVIN) / CHARGE


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: holds a value that is not finite")


def _index(temps, temp):
    found = np.flatnonzero(np.isclose(temps, temp, atol=1e-6))
    if found.size != 1:
        raise ModelError(f"the model holds no block results at {temp} C")
    return int(found[0])


# Block results

@dataclass
class Pnp:
    """VEB of Q1 (one unit) and Q2 (the eight units) against emitter current, at each temperature."""
    temps: np.ndarray
    current: np.ndarray
    veb1: np.ndarray
    veb2: np.ndarray

    def __post_init__(self):
        self.temps = np.asarray(self.temps, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.veb1 = np.asarray(self.veb1, dtype=float)
        self.veb2 = np.asarray(self.veb2, dtype=float)
        shape = (self.temps.size, self.current.size)
        if self.veb1.shape != shape or self.veb2.shape != shape:
            raise ModelError(f"pnp: VEB tables are {self.veb1.shape} and {self.veb2.shape}, not {shape}")
        _finite("pnp", self.current, self.veb1, self.veb2)
        if self.current.size < 4 or np.any(self.current <= 0) or np.any(np.diff(self.current) <= 0):
            raise ModelError("pnp: the emitter current must be positive and rising, at least four points")
        for table in (self.veb1, self.veb2):
            if np.any(np.diff(table, axis=1) <= 0):
                raise ModelError("pnp: VEB does not rise with emitter current")
        log_current = np.log(self.current)
        self._forward = [[CubicSpline(log_current, table[index]) for index in range(self.temps.size)]
                         for table in (self.veb1, self.veb2)]
        self._inverse = [[CubicSpline(table[index], log_current) for index in range(self.temps.size)]
                         for table in (self.veb1, self.veb2)]

    def veb(self, unit, index, current):
        """VEB of Q1 (unit 1) or Q2 (unit 2) at an emitter current."""
        return self._forward[unit - 1][index](np.log(current))

    def conductance(self, unit, index, current):
        """dIE/dVEB at an emitter current."""
        return current / self._forward[unit - 1][index](np.log(current), 1)

    def current_at(self, unit, index, veb):
        return np.exp(self._inverse[unit - 1][index](veb))

    def ptat_gain(self, index, current):
        """dVBE of the 1:8 pair, both at the same emitter current."""
        return self.veb(1, index, current) - self.veb(2, index, current)


@dataclass
class Core:
    """R1, R2 and the tap ratios at each temperature, taken at the core's balance under equal branch currents.

    kb holds the b side's ratio at every joint of its tap string (last axis),
    which the slope code picks.
    """
    temps: np.ndarray
    balance_current: np.ndarray
    na: np.ndarray
    nb: np.ndarray
    r1: np.ndarray
    r2a: np.ndarray
    r2b: np.ndarray
    ka: np.ndarray
    kb: np.ndarray

    def __post_init__(self):
        self.kb = np.asarray(self.kb, dtype=float)
        if self.kb.shape != (np.size(self.temps), SLOPES.size):
            raise ModelError(f"core: kb is {self.kb.shape}, not one ratio for each temperature and slope code")
        _finite("core kb", self.kb)
        if np.any(np.diff(self.kb, axis=1) <= 0):
            raise ModelError("core: kb does not rise with the slope code")


def balance(current, na, nb, sa, sb, *others):
    """Where the taps cross under equal branch currents: current, na, nb, sa, sb, then each of others there.

    others may hold several sweeps on their first axis.
    """
    current, na, nb, sa, sb = (np.asarray(value, dtype=float) for value in (current, na, nb, sa, sb))
    others = [np.asarray(value, dtype=float) for value in others]
    _finite("core sweep", current, na, nb, sa, sb, *others)
    difference = sa - sb
    crossings = np.flatnonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)
    if crossings.size != 1:
        raise ModelError(f"core sweep: the taps cross {crossings.size} times, not once")
    step = crossings[0]
    fraction = difference[step] / (difference[step] - difference[step + 1])
    return tuple(value[..., step] + fraction * (value[..., step + 1] - value[..., step])
                 for value in (current, na, nb, sa, sb, *others))


def fit_core(pnp, temps, sweeps):
    """Core parameters from one equal-current sweep at each temperature.

    The balance is where sa crosses the b side's joint of the nominal slope
    code, and every joint's ratio kb is read there. R2 comes from branch a,
    where Q1 carries what R2A does not. The shunts are the same units, so R2B
    is taken equal to R2A, and R1 is then what branch b needs between nb and
    Q2's emitter.
    """
    temps = np.asarray(temps, dtype=float)
    if len(sweeps) != temps.size or not np.allclose(temps, pnp.temps):
        raise ModelError("core: its temperatures differ from the pnp deck's")
    rows, kb = [], []
    for index, sweep in enumerate(sweeps):
        taps = np.asarray(sweep["sb"], dtype=float)
        if taps.ndim != 2 or taps.shape[0] != SLOPES.size:
            raise ModelError(f"core at {temps[index]} C: the sweep holds {taps.shape[:-1]} b-side joints, "
                             f"not {SLOPES.size}")
        current, na, nb, sa, sb, joints = balance(sweep["current"], sweep["na"], sweep["nb"], sweep["sa"],
                                                  taps[procedure.SLOPE_NOMINAL], taps)
        q1 = pnp.current_at(1, index, na)
        r2a = na / (current - q1)
        r2b = r2a
        q2 = current - nb / r2b
        if not (q1 > 0 and q2 > 0 and r2a > 0):
            raise ModelError(f"core at {temps[index]} C: no pnp current at the balance point")
        r1 = (nb - pnp.veb(2, index, q2)) / q2
        if r1 <= 0:
            raise ModelError(f"core at {temps[index]} C: R1 comes out {r1:.4g} Ohm")
        rows.append((current, na, nb, r1, r2a, r2b, sa / na))
        kb.append(joints / nb)
    return Core(temps, *np.array(rows).T, np.array(kb))


@dataclass
class String:
    """R3 below every tap against the string current, at each temperature."""
    temps: np.ndarray
    current: np.ndarray
    r3: np.ndarray

    def __post_init__(self):
        self.temps = np.asarray(self.temps, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.r3 = np.asarray(self.r3, dtype=float)
        if self.r3.shape != (self.temps.size, self.current.size, CODES.size):
            raise ModelError(f"string: R3 table is {self.r3.shape}")
        _finite("string", self.r3)
        if np.any(np.diff(self.r3, axis=2) <= 0):
            raise ModelError("string: R3 does not rise with the code")

    def at(self, index, current):
        """R3 of every code (last axis) at the string current, linear in current."""
        current = np.asarray(current, dtype=float)
        if np.any(current < self.current[0] * (1 - 1e-9)) or np.any(current > self.current[-1] * (1 + 1e-9)):
            raise ModelError(f"string current outside the string deck's {self.current[0] * 1e6:g} to "
                             f"{self.current[-1] * 1e6:g} uA")
        table = self.r3[index]
        position = np.minimum(np.interp(current, self.current, np.arange(self.current.size)),
                              self.current.size - 1 - 1e-12)
        low = np.floor(position).astype(int)
        fraction = (position - low)[..., None]
        return table[low] * (1 - fraction) + table[low + 1] * fraction


@dataclass
class Forward:
    """The OTA and mirror with the core replaced by a servo, at each temperature.

    At the corner supply, the input difference vid that the OTA needs and the
    copies MP2/MP1 (m2) and MPV/MP1 (mv) are tabulated against the MP1 current
    (stair). At the balance current they are also given at each supply. The
    output conductances come from steps of each load voltage, and the bank's
    gm/Id from the gate line over the stair.
    """
    temps: np.ndarray
    supply: float
    stair_current: np.ndarray
    stair_vid: np.ndarray
    stair_m2: np.ndarray
    stair_mv: np.ndarray
    supplies: np.ndarray
    supply_current: np.ndarray
    supply_vid: np.ndarray
    supply_m2: np.ndarray
    supply_mv: np.ndarray
    g_na: np.ndarray
    g_nb: np.ndarray
    g_top: np.ndarray
    na_load: np.ndarray
    nb_load: np.ndarray
    top_load: np.ndarray
    gate_gm_id: np.ndarray
    fits: dict = field(default=None, repr=False)

    def __post_init__(self):
        for name in ("temps", "stair_current", "stair_vid", "stair_m2", "stair_mv", "supplies", "supply_current",
                     "supply_vid", "supply_m2", "supply_mv", "g_na", "g_nb", "g_top", "na_load", "nb_load",
                     "top_load", "gate_gm_id"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
            _finite(f"forward {name}", getattr(self, name))
        if self.stair_current.shape[1] < 3 or np.any(np.diff(self.stair_current, axis=1) <= 0):
            raise ModelError("forward: the stair needs three or more rising currents")
        if self.supplies.size < 2 or not np.any(np.isclose(self.supplies, self.supply)):
            raise ModelError("forward: the supply plateaus must include the corner supply")
        self.fits = {}
        for name in ("vid", "m2", "mv"):
            stair = getattr(self, f"stair_{name}")
            coefficients = [np.polyfit(self.stair_current[index], stair[index], 2) for index in range(self.temps.size)]
            # supply shift at the plateau current, against the stair at the corner supply
            shifts = []
            for index in range(self.temps.size):
                at_corner = np.polyval(coefficients[index], self.supply_current[index])
                shifts.append(getattr(self, f"supply_{name}")[index] - at_corner)
            self.fits[name] = (coefficients, np.array(shifts))

    def value(self, name, index, current, supply):
        coefficients, shifts = self.fits[name]
        shift = np.interp(supply, self.supplies, shifts[index])
        return np.polyval(coefficients[index], current) + shift

    def gain(self, index):
        """dI/dvid of the forward path at the balance current, corner supply."""
        coefficients = self.fits["vid"][0][index]
        slope = np.polyval(np.polyder(coefficients), self.supply_current[index])
        return np.inf if slope == 0 else 1 / slope


@dataclass
class Mismatch:
    """Random errors of one part, each an array over draws (or a scalar)."""
    vos: object = 0.0       # OTA input offset, V, added to sa - sb
    mp1: object = 0.0       # relative error of MP1's copy
    mp2: object = 0.0
    mpv: object = 0.0       # mean of MPVa and MPVb
    ka: object = 0.0        # relative error of the tap ratio of R2A
    kb: object = 0.0
    r1: object = 0.0        # relative errors of the resistor values
    r2a: object = 0.0
    r2b: object = 0.0
    r3: object = 0.0        # relative error of R3 at every code, last axis 32
    veb1: object = 0.0      # VEB shifts from the pnps' saturation currents, V
    veb2: object = 0.0


NOMINAL = Mismatch()


@dataclass
class Trim:
    """The two-field trim of one part or of every draw (arrays over draws).

    chord is taken at the nominal codes, untrimmed holds vref of every code
    at the nominal slope code, by_code the same at the chosen one.
    """
    chord: object
    target: float
    slope: object
    slope_cut: object
    untrimmed: np.ndarray
    by_code: np.ndarray
    code: object
    vref_cut: object


def _at(mismatch, index):
    """The errors at one temperature index, from one Mismatch or a list with one for each temperature."""
    return mismatch if isinstance(mismatch, Mismatch) else mismatch[index]


@dataclass
class Model:
    """lemtrimref at one corner: Vref = R3(code) times MPV's copy of the branch current.

    At each temperature the Banba cell is solved for the Q1 current at which
    ka na - kb(slope) nb equals the input that the OTA and mirror need for
    that current, plus any offset. With ideal copies, no offset and kb = ka
    this is Vref = 2 R3 (VEB1 / R2 + dVBE / R1). A higher slope code raises
    kb and so holds nb lower by (1 - ka/kb) VEB1, a CTAT share that both R1
    and R2B lose, so vref falls and its slope turns up.
    """
    pnp: Pnp
    core: Core
    string: String
    forward: Forward

    def __post_init__(self):
        self.temps = self.pnp.temps
        for part in (self.core, self.string, self.forward):
            if not np.allclose(part.temps, self.temps):
                raise ModelError(f"{type(part).__name__}: its temperatures differ from the pnp deck's")

    def index(self, temp):
        return _index(self.temps, temp)

    def solve(self, index, supply, mismatch=NOMINAL, slope=procedure.SLOPE_NOMINAL):
        """Banba cell in the loop at one temperature: the Q1 current that makes the OTA's input what it needs.

        Returns the unit current of the bank (MP1's copy at its load), na, nb
        and the string current. Works on arrays of draws, supplies and slope
        codes.
        """
        core, forward, pnp = self.core, self.forward, self.pnp
        m = mismatch
        slope = np.asarray(slope)
        if not np.issubdtype(slope.dtype, np.integer) or np.any((slope < 0) | (slope >= SLOPES.size)):
            raise ModelError(f"slope code outside 0 to {SLOPES.size - 1}")
        r1 = core.r1[index] * (1 + np.asarray(m.r1))
        r2a = core.r2a[index] * (1 + np.asarray(m.r2a))
        r2b = core.r2b[index] * (1 + np.asarray(m.r2b))
        ka = core.ka[index] * (1 + np.asarray(m.ka))
        kb = core.kb[index][slope] * (1 + np.asarray(m.kb))
        supply = np.asarray(supply, dtype=float)
        shape = np.broadcast_shapes(np.shape(supply), np.shape(slope),
                                    *(np.shape(value) for value in (m.vos, m.mp1, m.mp2, m.mpv, m.ka, m.kb, m.r1,
                                                                    m.r2a, m.r2b, m.veb1, m.veb2)))

        def branches(q1):
            na = pnp.veb(1, index, q1) + m.veb1
            ia = q1 + na / r2a
            unit = (ia - forward.g_na[index] * (na - forward.na_load[index])) / (1 + np.asarray(m.mp1))
            vos = forward.value("vid", index, unit, supply) + m.vos
            nb = (ka * na - vos) / kb
            ib = unit * forward.value("m2", index, unit, supply) * (1 + np.asarray(m.mp2)) + \
                forward.g_nb[index] * (nb - forward.nb_load[index])
            q2 = ib - nb / r2b
            return na, nb, unit, q2

        low = np.full(shape, np.log(pnp.current[0]))
        high = np.full(shape, np.log(pnp.current[-1]))
        for _ in range(BISECTIONS):
            middle = (low + high) / 2
            na, nb, unit, q2 = branches(np.exp(middle))
            safe = np.where(q2 > pnp.current[0], q2, pnp.current[0])
            residual = np.where(q2 > pnp.current[0], pnp.veb(2, index, safe) + m.veb2 + safe * r1 - nb, -1.0)
            above = residual > 0
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        q1 = np.exp((low + high) / 2)
        if np.any(np.isclose(q1, pnp.current[0])) or np.any(np.isclose(q1, pnp.current[-1])):
            raise ModelError(f"no Banba solution inside the pnp sweep at {self.temps[index]} C")
        na, nb, unit, q2 = branches(q1)
        top_current = unit * forward.value("mv", index, unit, supply) * (1 + np.asarray(m.mpv))
        top = top_current * self.string.at(index, top_current)[..., -1]
        top_current = top_current + forward.g_top[index] * (top - forward.top_load[index])
        return {"q1": q1, "q2": q2, "unit": unit, "na": na, "nb": nb, "top_current": top_current}

    def vref(self, index, supply, mismatch=NOMINAL, slope=procedure.SLOPE_NOMINAL):
        """Vref at every code (last axis), V."""
        point = self.solve(index, supply, mismatch, slope)
        r3 = self.string.at(index, point["top_current"]) * (1 + np.asarray(mismatch.r3))
        return point["top_current"][..., None] * r3

    def curve(self, supply, code, mismatch=NOMINAL, slope=procedure.SLOPE_NOMINAL):
        """Vref against the model's temperatures at one code, or at one code of each draw."""
        code = np.asarray(code)
        return np.array([np.take_along_axis(self.vref(index, supply, _at(mismatch, index), slope),
                                            code[..., None], axis=-1)[..., 0] for index in range(self.temps.size)])

    def trim(self, mismatch=NOMINAL, view=VIEW):
        """The production trim on the model, both fields, as lemtrimref.procedure states it.

        vref at 27 C and 85 C, 1.8 V, at the nominal codes gives the chord and
        so the slope code; the vref code is then the tap nearest the target at
        27 C at that slope code. mismatch is one Mismatch, or one for each
        temperature.
        """
        trim_index, hot_index = self.index(procedure.TRIM_TEMP), self.index(procedure.HOT_TEMP)
        untrimmed = self.vref(trim_index, procedure.TRIM_SUPPLY, _at(mismatch, trim_index))
        hot = self.vref(hot_index, procedure.TRIM_SUPPLY, _at(mismatch, hot_index))[..., procedure.VREF_NOMINAL]
        chord = procedure.chord_ppm(untrimmed[..., procedure.VREF_NOMINAL], hot)
        _finite("chord at the nominal codes", chord)
        slope, slope_cut, target = procedure.trim_slope(chord, view)
        by_code = self.vref(trim_index, procedure.TRIM_SUPPLY, _at(mismatch, trim_index), slope)
        _finite("vref at the chosen slope code", by_code)
        return Trim(chord, target, slope, slope_cut, untrimmed, by_code, procedure.vref_code(by_code),
                    unreachable(by_code))

    def slope_step_ppm(self, low=4, high=12, supply=procedure.TRIM_SUPPLY):
        """Chord turned by one slope code at the nominal vref code, ppm/C, from two slope codes."""
        trim_index, hot_index = self.index(procedure.TRIM_TEMP), self.index(procedure.HOT_TEMP)
        slopes = np.array([low, high])
        chord = procedure.chord_ppm(self.vref(trim_index, supply, slope=slopes)[..., procedure.VREF_NOMINAL],
                                    self.vref(hot_index, supply, slope=slopes)[..., procedure.VREF_NOMINAL])
        return float((chord[1] - chord[0]) / (high - low))

    def sensitivities(self, supply=procedure.TRIM_SUPPLY, temp=procedure.TRIM_TEMP, code=procedure.VREF_NOMINAL,
                      slope=procedure.SLOPE_NOMINAL):
        """Vref change per unit of each error, by central differences: V per V, or V per unit relative error."""
        index = self.index(temp)
        steps = {"vos": 1e-4, "mp1": 1e-3, "mp2": 1e-3, "mpv": 1e-3, "ka": 1e-3, "kb": 1e-3, "r1": 1e-3,
                 "r2a": 1e-3, "r2b": 1e-3, "r3": 1e-3, "veb1": 1e-4, "veb2": 1e-4}
        result = {}
        for name, step in steps.items():
            up = self.vref(index, supply, replace(NOMINAL, **{name: step}), slope)[code]
            down = self.vref(index, supply, replace(NOMINAL, **{name: -step}), slope)[code]
            result[name] = (up - down) / (2 * step)
        return result


def vref_ideal(veb1, dvbe, vos, r1, r2, r3, k=1.0, mv=2.0, kb=None):
    """Vref of the Banba cell in closed form, with tap ratios k on the a side and kb on the b side (k if not
    given) and an offset vos at the taps.

    dvbe is VEB1 - VEB2 at the pnps' own currents. The OTA holds
    nb = (k / kb) VEB1 - vos / kb, so with ratio = k / kb
    Vref = mv R3 [(dvbe - (1 - ratio) VEB1 - vos/kb) / R1 + (ratio VEB1 - vos/kb) / R2].
    """
    kb = k if kb is None else kb
    ratio, offset = k / kb, vos / kb
    current = (dvbe - (1 - ratio) * veb1 - offset) / r1 + (ratio * veb1 - offset) / r2
    return mv * current * r3


# Trim and yield

def unreachable(by_code, target=procedure.TARGET):
    """True where the target lies outside the trim range by more than half an end step."""
    ordered = np.sort(np.asarray(by_code, dtype=float), axis=-1)
    low = ordered[..., 0] - (ordered[..., 1] - ordered[..., 0]) / 2
    high = ordered[..., -1] + (ordered[..., -1] - ordered[..., -2]) / 2
    return (target < low) | (target > high)


def box_drift_ppm(temps, curves):
    """Box drift of each curve (temperature on the first axis), ppm/C of its own mean."""
    curves = np.asarray(curves, dtype=float)
    span = np.ptp(np.asarray(temps, dtype=float))
    return (curves.max(axis=0) - curves.min(axis=0)) / (curves.mean(axis=0) * span) * 1e6


def three_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ModelError("a spread needs two or more values")
    return 3 * np.std(values, ddof=1)


# Noise

def band_rms(frequency, density, low=0.1, high=10.0):
    """rms over low..high from a density in V/rtHz, trapezoids in f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _finite("noise density", frequency, density)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise density: frequency is not rising")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"noise density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.geomspace(low, high, 400)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(trapezoid(power, grid)))


def body_density(resistance, temp):
    """Thermal noise of a resistor body, V/rtHz (4 k T R)."""
    return np.sqrt(4 * BOLTZMANN * (temp + KELVIN) * np.asarray(resistance))
