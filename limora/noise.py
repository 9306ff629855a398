"""Integrated noise from a sampled spectral density."""

import numpy as np

from limora import MeasurementError
from limora.wrdata import covers


def integrate_density(freq, density, f_low, f_high):
    """Return the rms value of a density in units/sqrt(Hz) between f_low and f_high.

    The power density is taken as a power law between samples, so a coarse
    logarithmic grid integrates flicker and white noise alike without error.
    """
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.ndim != 1 or freq.shape != power.shape or freq.size < 2:
        raise MeasurementError("frequency and density must be equal rows of two or more points")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(power)):
        raise MeasurementError("non-finite frequency or density")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if np.any(power <= 0):
        raise MeasurementError("density must be positive for log-log integration")
    if not 0 < f_low < f_high:
        raise MeasurementError("band limits out of order")
    if not covers(freq, f_low, f_high):
        raise MeasurementError(f"data span {freq[0]:g} to {freq[-1]:g} Hz, "
                               f"the band is {f_low:g} to {f_high:g} Hz")

    log_f = np.log(freq)
    log_p = np.log(power)

    # band edges on the power law of their own interval
    edges = np.log([max(f_low, freq[0]), min(f_high, freq[-1])])
    inside = (log_f > edges[0]) & (log_f < edges[1])
    points_f = np.concatenate(([edges[0]], log_f[inside], [edges[1]]))
    points_p = np.interp(points_f, log_f, log_p)

    total = 0.0
    for k in range(points_f.size - 1):
        span = points_f[k + 1] - points_f[k]
        slope = (points_p[k + 1] - points_p[k]) / span
        start = np.exp(points_p[k] + points_f[k])
        exponent = (slope + 1) * span
        # expm1 keeps the slope near -1 (flicker) accurate
        total += start * (span if abs(exponent) < 1e-12 else np.expm1(exponent) / (slope + 1))
    return float(np.sqrt(total))
