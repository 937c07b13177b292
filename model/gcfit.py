"""gc_lpf model fits"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

from gcmeas import MeasureError, f3db, read_table  # noqa: E402,F401


def _finite(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError(f"{name} needs two points or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a number")
    return values


def _gm_table(ix, gm):
    ix = _finite(ix, "I_X")
    gm = _finite(gm, "gm")
    if ix.shape != gm.shape:
        raise MeasureError("gm and I_X differ in length")
    if np.any(ix <= 0) or np.any(gm <= 0):
        raise MeasureError("gm and I_X must be positive")
    if np.any(np.diff(ix) <= 0):
        raise MeasureError("I_X must rise strictly")
    return ix, gm


def local_kt(ix, gm, at):
    """K_T as gm over I_X at one current, interpolated in the sweep."""
    ix, gm = _gm_table(ix, gm)
    if not math.isfinite(at) or not ix[0] <= at <= ix[-1]:
        raise MeasureError(f"I_X of {at:g} A lies outside the sweep")
    return float(np.interp(at, ix, gm / ix))


def fit_gm_line(ix, gm, span):
    """K_T and gm_0 of gm = K_T x I_X + gm_0, least squares over the sweep points inside a current span."""
    ix, gm = _gm_table(ix, gm)
    low, high = min(span), max(span)
    inside = (ix >= low * 0.999) & (ix <= high * 1.001)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three gm points lie in {low:g} to {high:g} A")
    kt, gm0 = np.polyfit(ix[inside], gm[inside], 1)
    if kt <= 0:
        raise MeasureError(f"gm does not rise with I_X (K_T {kt:g})")
    residual = float(np.max(np.abs((kt * ix[inside] + gm0) / gm[inside] - 1)))
    return float(kt), float(gm0), residual


def kt_spread(ix, gm, span):
    """Change of gm over I_X from one end of a current span to the other, relative to the lower end."""
    low, high = local_kt(ix, gm, min(span)), local_kt(ix, gm, max(span))
    return abs(high / low - 1)


def fit_dac(codes, current):
    """Base current and step of the DAC from a straight line through I_X against code."""
    codes = _finite(codes, "code")
    current = _finite(current, "I_X")
    if codes.shape != current.shape or len(set(codes.tolist())) < 2:
        raise MeasureError("DAC sweep is garbled")
    step, base = np.polyfit(codes, current, 1)
    if base <= 0 or step <= 0:
        raise MeasureError(f"DAC line is not rising from a positive base ({base:g} A, {step:g} A a code)")
    return float(base), float(step)


def excess_phase_deg(freq, gm, at=2e6):
    """Lag of a complex gm at one frequency against its phase at the lowest frequency, in degrees."""
    freq = _finite(freq, "frequency")
    gm = np.asarray(gm, dtype=complex)
    if gm.shape != freq.shape or not np.all(np.isfinite(gm)):
        raise MeasureError("gm does not match the frequency axis")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise strictly")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if abs(gm[0]) == 0:
        raise MeasureError("gm is zero at the lowest frequency")
    phase = np.unwrap(np.angle(gm / gm[0]))
    return float(-math.degrees(np.interp(math.log(at), np.log(freq), phase)))


def capacitance(freq, admittance, at=2e6):
    """Capacitance from the imaginary part of a complex admittance at one frequency."""
    freq = _finite(freq, "frequency")
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != freq.shape or not np.all(np.isfinite(admittance)):
        raise MeasureError("admittance does not match the frequency axis")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    susceptance = np.interp(math.log(at), np.log(freq), admittance.imag)
    value = float(susceptance / (2 * math.pi * at))
    if value <= 0:
        raise MeasureError(f"capacitance is not positive ({value:g} F)")
    return value


def error_pct(model, transistor):
    """Magnitude of the model's relative error, in percent."""
    for value, name in ((model, "model"), (transistor, "transistor")):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} -3 dB frequency is not a positive number")
    return abs(model / transistor - 1) * 100
