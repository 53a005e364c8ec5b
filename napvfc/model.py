"""Converter error model"""

from dataclasses import dataclass

import numpy as np

from napvfc.errors import MeasurementError
from napvfc.linearity import linearity_error

# Window of the bench thresholds, VH - VL, in V
DELTA_V = 1.0


def resistor_current(vin, gain, offset, r0):
    """I = G (vin - Vos) / R0."""
    return gain * (np.asarray(vin, dtype=float) - offset) / r0


def charge_current(current, kc):
    """Ic = Kc I."""
    return kc * current


def discharge_current(current, kd):
    """Id = Kd I."""
    return kd * current


def period(ceff, delta_v, ic, id_, a_up, a_down):
    """T = Ceff dV (1/Ic + 1/Id) + a_up + a_down.

    Each intercept already holds the loop delay and the ramp back over the
    overshoot, so no delay term is added here.
    """
    return ceff * delta_v * (1 / ic + 1 / id_) + a_up + a_down


def frequency(ceff, delta_v, ic, id_, a_up, a_down):
    """f = 1 / T."""
    return 1 / period(ceff, delta_v, ic, id_, a_up, a_down)


def period_jitter(noise_top, noise_bottom, ceff, ic, id_):
    """RMS period jitter from the comparators' input noise.

    Each half period ends on one threshold crossing, whose time moves by the
    comparator's input noise over the ramp slope (Ic / Ceff going up, Id / Ceff
    going down). The two crossings of a period are taken as independent.
    """
    top = noise_top / (ic / ceff)
    bottom = noise_bottom / (id_ / ceff)
    return np.hypot(top, bottom)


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
    """Kc and Kd against the input current, through the measured points."""
    kc_coefficients: np.ndarray
    kd_coefficients: np.ndarray

    def kc(self, current):
        return np.polyval(self.kc_coefficients, current)

    def kd(self, current):
        return np.polyval(self.kd_coefficients, current)


@dataclass
class Reversal:
    """Ceff and the time added at the top (a_up) and bottom (a_down) reversal."""
    ceff: float
    a_up: float
    a_down: float


@dataclass
class Converter:
    vtoi: VtoI
    mirror: Mirror
    reversal: Reversal
    delta_v: float = DELTA_V

    def currents(self, vin):
        current = self.vtoi.current(vin)
        ic = charge_current(current, self.mirror.kc(current))
        id_ = discharge_current(current, self.mirror.kd(current))
        return ic, id_

    def frequency(self, vin):
        ic, id_ = self.currents(vin)
        r = self.reversal
        return frequency(r.ceff, self.delta_v, ic, id_, r.a_up, r.a_down)

    def jitter(self, vin, noise_top, noise_bottom):
        ic, id_ = self.currents(vin)
        return period_jitter(noise_top, noise_bottom, self.reversal.ceff, ic, id_)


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
    gain, intercept = np.polyfit(vin, sense, 1)
    if gain <= 0:
        raise MeasurementError(f"vfc_vtoi: gain {gain:.4g} not positive")
    r0_coefficients = np.polyfit(sense, sense / isink, 2)
    return VtoI(float(gain), float(-intercept / gain), r0_coefficients)


def fit_mirror(current, ic, id_):
    """Kc = Ic / I and Kd = Id / I as polynomials in I through the measured points."""
    current, ic, id_ = check_points("vfc_cdc", current, ic, id_, least=2)
    if np.any(current <= 0) or np.any(ic <= 0) or np.any(id_ <= 0):
        raise MeasurementError("vfc_cdc: a current is not positive")
    if np.unique(current).size != current.size:
        raise MeasurementError("vfc_cdc: two points at one input current")
    degree = min(2, current.size - 1)
    return Mirror(np.polyfit(current, ic / current, degree),
                  np.polyfit(current, id_ / current, degree))


def fit_reversal(ic, t_up, id_, t_down, delta_v=DELTA_V):
    """Ceff, a_up and a_down from half periods at forced currents.

    Fits t_up = Ceff dV / Ic + a_up and t_down = Ceff dV / Id + a_down together,
    with one Ceff for both ramps.
    """
    ic, t_up = check_points("charge half periods", ic, t_up, least=2)
    id_, t_down = check_points("discharge half periods", id_, t_down, least=2)
    if np.any(ic <= 0) or np.any(id_ <= 0) or np.any(t_up <= 0) or np.any(t_down <= 0):
        raise MeasurementError("half periods: a current or time is not positive")
    if np.unique(ic).size < 2 or np.unique(id_).size < 2:
        raise MeasurementError("half periods: at least two currents a ramp needed")

    # Solve for Ceff dV, a_up and a_down
    rows = [[1 / i, 1, 0] for i in ic] + [[1 / i, 0, 1] for i in id_]
    times = np.concatenate((t_up, t_down))
    (charge, a_up, a_down), *_ = np.linalg.lstsq(np.array(rows), times, rcond=None)
    if charge <= 0:
        raise MeasurementError(f"half periods: fitted Ceff dV {charge:.4g} C not positive")
    return Reversal(float(charge / delta_v), float(a_up), float(a_down))


def agreement(model, transistors):
    """Largest |model - transistors| / transistors, in %."""
    model, transistors = check_points("agreement", model, transistors)
    if np.any(transistors <= 0):
        raise MeasurementError("agreement: transistor frequency not positive")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)


def sweep(converter, start=0.1, stop=0.8, step=1e-3):
    """Model frequency at every step of the input, with the linearity of the sweep."""
    count = int(round((stop - start) / step)) + 1
    vin = start + step * np.arange(count)
    f = converter.frequency(vin)
    return vin, f, linearity_error(vin, f)
