"""Converter error model"""

from dataclasses import dataclass

import numpy as np

from napvfc.errors import MeasurementError
from napvfc.linearity import linearity_error

# Window of the bench thresholds, VH - VL, in V
DELTA_V = 1.0

# Steps of the bisection for Ceff at another code, to well under 1 aF
BISECTIONS = 80

# Reference current of the intercepts' log term, in A
LOG_REFERENCE = 1e-6

# Trim codes, the untrimmed code and the trim target
CODES = 128
REFERENCE_CODE = 64
TRIM_INPUT = 0.8
TRIM_TARGET = 400.0e3


def resistor_current(vin, gain, offset, r0):
    """I = G (vin - Vos) / R0."""
    return gain * (np.asarray(vin, dtype=float) - offset) / r0


def charge_current(current, kc):
    """Ic = Kc I."""
    return kc * current


def discharge_current(current, kd):
    """Id = Kd I."""
    return kd * current


def capacitance(fixed, unit, code):
    """Ceff = (Cf + Cpar) + code Cu."""
    return fixed + code * unit


def intercept(constant, term, current, log_term=0.0):
    """a = a0 + a1 / sqrt(I) + a2 ln(I / 1 uA)."""
    current = np.asarray(current, dtype=float)
    return constant + term / np.sqrt(current) + log_term * np.log(current / LOG_REFERENCE)


def period(ceff, delta_v, ic, id_, a_up, a_down):
    """T = Ceff dV (1/Ic + 1/Id) + a_up + a_down.

    Each intercept already holds the loop delay and the ramp back over the
    overshoot, so no delay term is added here.
    """
    return ceff * delta_v * (1 / ic + 1 / id_) + a_up + a_down


def frequency(ceff, delta_v, ic, id_, a_up, a_down):
    """f = 1 / T."""
    return 1 / period(ceff, delta_v, ic, id_, a_up, a_down)


def period_jitter(noise_top, noise_bottom, ceff, ic, id_, edge="rising"):
    """RMS period jitter of fout from the comparators' input noise.

    fout rises at a bottom crossing and falls at a top crossing. Because C0 is
    not reset at a reversal, the noise of one crossing also sets where the next
    ramp starts. A rising-to-rising period holds one top crossing, which moves
    both of its ramps, and starts and ends on a bottom crossing:

        sT^2 = st^2 (1/su + 1/sd)^2 + sb^2 (1/su^2 + 1/sd^2)

    with su = Ic / Ceff and sd = Id / Ceff. The falling-to-falling period swaps
    st and sb. Left out: the noise of the mirrors and of R0, integrated over
    each ramp.
    """
    if edge == "rising":
        inner, outer = noise_top, noise_bottom
    elif edge == "falling":
        inner, outer = noise_bottom, noise_top
    else:
        raise ValueError(f"edge {edge!r} is neither rising nor falling")
    up = np.asarray(ceff / ic, dtype=float)
    down = np.asarray(ceff / id_, dtype=float)
    return np.sqrt(inner ** 2 * (up + down) ** 2 + outer ** 2 * (up ** 2 + down ** 2))


@dataclass
class VtoI:
    """V-to-I gain and offset, with R0 as a function of its voltage."""
    gain: float
    offset: float
    r0_coefficients: np.ndarray

    def r0(self, voltage):
        return np.polyval(self.r0_coefficients, voltage)

    def sense(self, vin):
        return self.gain * (np.asarray(vin, dtype=float) - self.offset)

    def current(self, vin):
        return resistor_current(vin, self.gain, self.offset, self.r0(self.sense(vin)))


@dataclass
class Mirror:
    """Kc and Kd as polynomials in ln I."""
    kc_coefficients: np.ndarray
    kd_coefficients: np.ndarray

    def kc(self, current):
        return np.polyval(self.kc_coefficients, np.log(current))

    def kd(self, current):
        return np.polyval(self.kd_coefficients, np.log(current))


@dataclass
class Intercept:
    """a0 + a1 / sqrt(I) + a2 ln(I / 1 uA), with I the input current at the reference code."""
    constant: float
    term: float
    log_term: float = 0.0

    def __call__(self, current):
        return intercept(self.constant, self.term, current, self.log_term)


@dataclass
class Reversal:
    """Ceff at the reference code and the time added at the top and bottom reversal.

    The intercepts depend on how fast vc crosses a threshold, so at another
    Ceff they are taken at the current that gives the same ramp slope.
    residual is the largest half-period error of the fit, in s.
    """
    ceff: float
    up: Intercept
    down: Intercept
    residual: float = 0.0

    def same_slope(self, current, ceff):
        return current * self.ceff / ceff

    def a_up(self, current, ceff=None):
        return self.up(self.same_slope(current, ceff or self.ceff))

    def a_down(self, current, ceff=None):
        return self.down(self.same_slope(current, ceff or self.ceff))


@dataclass
class Trim:
    """Ceff against the trim code: Cf + Cpar as fixed, Cu as unit.

    deviation is the largest distance of a fitted code from the line, in F.
    Where the codes run are given as points, Ceff is taken piecewise linear
    through them, so that the reference code keeps its own Ceff.
    """
    fixed: float
    unit: float
    deviation: float = 0.0
    points: tuple = ()

    def ceff(self, code):
        if len(self.points) >= 2:
            codes, values = zip(*sorted(self.points))
            return np.interp(code, codes, values)
        return capacitance(self.fixed, self.unit, code)


@dataclass
class Converter:
    vtoi: VtoI
    mirror: Mirror
    reversal: Reversal
    trim: Trim
    delta_v: float = DELTA_V

    def currents(self, vin):
        current = self.vtoi.current(vin)
        ic = charge_current(current, self.mirror.kc(current))
        id_ = discharge_current(current, self.mirror.kd(current))
        return current, ic, id_

    def frequency(self, vin, code=REFERENCE_CODE):
        current, ic, id_ = self.currents(vin)
        ceff = self.trim.ceff(code)
        r = self.reversal
        return frequency(ceff, self.delta_v, ic, id_,
                         r.a_up(current, ceff), r.a_down(current, ceff))

    def jitter(self, vin, noise_top, noise_bottom, edge="rising", code=REFERENCE_CODE):
        _, ic, id_ = self.currents(vin)
        return period_jitter(noise_top, noise_bottom, self.trim.ceff(code), ic, id_, edge)


def trim_code(converter, vin=TRIM_INPUT, target=TRIM_TARGET):
    """The code whose frequency at vin lies nearest the target."""
    codes = np.arange(CODES)
    f = np.array([float(converter.frequency(vin, code)) for code in codes])
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise MeasurementError("trim: model frequency not finite and positive at every code")
    return int(codes[np.argmin(np.abs(f - target))])


def check_points(name, *columns, least=1):
    """Check that the columns are finite, of one length and long enough."""
    arrays = [np.asarray(column, dtype=float) for column in columns]
    sizes = {array.size for array in arrays}
    if len(sizes) != 1:
        raise MeasurementError(f"{name}: columns of unequal length {sorted(sizes)}")
    if arrays[0].size < least:
        raise MeasurementError(f"{name}: {arrays[0].size} points, at least {least} needed")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{name}: value not finite")
    return arrays


def fit_vtoi(vin, sense, isink):
    """Gain and offset from sense = G (vin - Vos), and R0 = sense / isink against sense.

    R0 is fitted as a quadratic in its voltage, which holds the rppd voltage
    coefficient over the range.
    """
    vin, sense, isink = check_points("vfc_vtoi", vin, sense, isink, least=3)
    if np.any(isink <= 0) or np.any(sense <= 0):
        raise MeasurementError("vfc_vtoi: sense voltage or resistor current not positive")
    gain, offset_term = np.polyfit(vin, sense, 1)
    if gain <= 0:
        raise MeasurementError(f"vfc_vtoi: gain {gain:.4g} not positive")
    r0_coefficients = np.polyfit(sense, sense / isink, 2)
    return VtoI(float(gain), float(-offset_term / gain), r0_coefficients)


def fit_mirror(current, ic, id_):
    """Kc = Ic / I and Kd = Id / I as quadratics in ln I.

    The NMOS mirror's ratio falls by about 0.3% for each doubling of the
    current, which a polynomial in I itself follows only to about 0.1%.
    """
    current, ic, id_ = check_points("vfc_cdc", current, ic, id_, least=2)
    if np.any(current <= 0) or np.any(ic <= 0) or np.any(id_ <= 0):
        raise MeasurementError("vfc_cdc: a current is not positive")
    if np.unique(current).size != current.size:
        raise MeasurementError("vfc_cdc: two points at one input current")
    degree = min(2, current.size - 1)
    level = np.log(current)
    return Mirror(np.polyfit(level, ic / current, degree),
                  np.polyfit(level, id_ / current, degree))


def fit_reversal(current, ic, t_up, id_, t_down, delta_v=DELTA_V):
    """Ceff and both intercepts from half periods at forced input currents.

    Fits t_up = Ceff dV / Ic + a_up(I) and t_down = Ceff dV / Id + a_down(I)
    together, with one Ceff for both ramps and a = a0 + a1 / sqrt(I) + a2 ln(I / 1 uA).
    """
    current, ic, t_up, id_, t_down = check_points(
        "half periods", current, ic, t_up, id_, t_down, least=4)
    if np.any(np.array([current, ic, t_up, id_, t_down]) <= 0):
        raise MeasurementError("half periods: a current or time is not positive")
    if np.unique(current).size < 4:
        raise MeasurementError("half periods: at least four input currents needed")

    # Solve for Ceff dV and a0, a1, a2 of each ramp
    zeros = np.zeros((current.size, 3))
    terms = np.column_stack((np.ones_like(current), 1 / np.sqrt(current),
                             np.log(current / LOG_REFERENCE)))
    rows = np.vstack((np.column_stack((1 / ic, terms, zeros)),
                      np.column_stack((1 / id_, zeros, terms))))
    times = np.concatenate((t_up, t_down))
    solution, *_ = np.linalg.lstsq(rows, times, rcond=None)
    charge = solution[0]
    if charge <= 0:
        raise MeasurementError(f"half periods: fitted Ceff dV {charge:.4g} C not positive")
    residual = float(np.max(np.abs(rows @ solution - times)))
    up, down = (Intercept(*(float(value) for value in solution[start:start + 3])) for start in (1, 4))
    return Reversal(float(charge / delta_v), up, down, residual)


def code_ceff(reversal, current, ic, t_up, id_, t_down, delta_v=DELTA_V):
    """Ceff at another code from one period at one forced current.

    With the intercepts taken at the same ramp slope, the period is
    C dV (1/Ic + 1/Id) + a_up(I Cref / C) + a_down(I Cref / C), which is
    solved for C by bisection between a twentieth and twenty times Cref.
    """
    values = np.array([current, ic, t_up, id_, t_down], dtype=float)
    if values.shape != (5,):
        raise MeasurementError("trim half periods: one value each needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasurementError("trim half periods: a current or time is not finite and positive")
    current, ic, t_up, id_, t_down = values
    linear = delta_v * (1 / ic + 1 / id_)

    def excess(ceff):
        return (ceff * linear + reversal.a_up(current, ceff) + reversal.a_down(current, ceff)
                - (t_up + t_down))

    low, high = reversal.ceff / 20, reversal.ceff * 20
    if excess(low) > 0:
        raise MeasurementError("trim half periods: period shorter than the intercepts allow")
    if excess(high) < 0:
        raise MeasurementError("trim half periods: period longer than twenty times the reference Ceff")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    return float((low + high) / 2)


def fit_trim(codes, ceff):
    """Cf + Cpar and Cu as the least-squares line of Ceff against the code."""
    codes, ceff = check_points("trim", codes, ceff, least=2)
    if np.unique(codes).size < 2:
        raise MeasurementError("trim: at least two codes needed")
    if np.any(ceff <= 0):
        raise MeasurementError("trim: Ceff not positive")
    unit, fixed = np.polyfit(codes, ceff, 1)
    if unit <= 0:
        raise MeasurementError(f"trim: unit capacitance {unit:.4g} F not positive")
    if np.any(np.diff(ceff[np.argsort(codes)]) <= 0):
        raise MeasurementError("trim: Ceff does not rise with the code")
    deviation = float(np.max(np.abs(ceff - capacitance(fixed, unit, codes))))
    points = tuple((int(code), float(value)) for code, value in zip(codes, ceff))
    return Trim(float(fixed), float(unit), deviation, points)


def agreement(model, transistors):
    """Largest |model - transistors| / transistors, in %."""
    model, transistors = check_points("agreement", model, transistors)
    if np.any(transistors <= 0):
        raise MeasurementError("agreement: transistor frequency not positive")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)


def linearity_difference(vin, model, transistors):
    """Model's linearity error less the transistors', in % FS."""
    vin, model, transistors = check_points("linearity", vin, model, transistors, least=3)
    return linearity_error(vin, model) - linearity_error(vin, transistors)


def sweep(converter, start=0.1, stop=0.8, step=1e-3):
    """Model frequency at every step of the input, with the linearity of the sweep."""
    count = int(round((stop - start) / step)) + 1
    vin = start + step * np.arange(count)
    f = converter.frequency(vin)
    return vin, f, linearity_error(vin, f)
