"""Enable-to-output time and final value of a transient record."""

import numpy as np

from limora import MeasurementError


def _check(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or time.size < 2 or any(signal.shape != time.shape for signal in signals):
        raise MeasurementError("time and signals must be equal rows of two or more points")
    if not all(np.all(np.isfinite(array)) for array in [time, *signals]):
        raise MeasurementError("non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, signals


def rising_crossing(time, signal, level):
    """Return the time of the first crossing of `level` from below, interpolated."""
    time, (signal,) = _check(time, signal)
    above = signal >= level
    edges = np.flatnonzero(~above[:-1] & above[1:])
    if edges.size == 0:
        raise MeasurementError(f"no rising crossing of {level:g}")
    k = edges[0]
    return float(time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def entry_time(time, signal, target, tolerance):
    """Return the time from which `signal` stays within target +- tolerance to the record's end.

    The entry is interpolated on the band edge that the signal last crossed.
    """
    time, (signal,) = _check(time, signal)
    error = signal - target
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise MeasurementError(f"not within {tolerance:g} of {target:g} at the end of the record")
    if not outside.any():
        return float(time[0])
    k = np.flatnonzero(outside)[-1]
    edge = np.copysign(tolerance, error[k])
    return float(time[k] + (edge - error[k]) * (time[k + 1] - time[k]) / (error[k + 1] - error[k]))


def enable_time(time, vout, enable, target=0.85, tolerance=0.01, settled_for=5e-6):
    """Return the time from the enable's 50% rising crossing to vout staying within tolerance.

    `tolerance` is relative to `target`. The record must hold at least
    `settled_for` seconds of settled output, or it cannot show that vout stays.
    """
    time, (vout, enable) = _check(time, vout, enable)
    swing = enable.max() - enable.min()
    if swing <= 0:
        raise MeasurementError("enable never moves")
    edge = rising_crossing(time, enable, enable.min() + swing / 2)

    after = time >= edge
    if not np.any(np.abs(vout[after] - target) > tolerance * target):
        raise MeasurementError("vout is already settled at the enable edge")
    entry = entry_time(time, vout, target, tolerance * target)
    if time[-1] - entry < settled_for:
        raise MeasurementError(f"record ends {(time[-1] - entry) * 1e6:.3g} us after settling, "
                               f"{settled_for * 1e6:g} us needed")
    return entry - edge


def final_value(time, signal, window=5e-6):
    """Return the time average of `signal` over the last `window` seconds of the record."""
    time, (signal,) = _check(time, signal)
    if time[-1] - time[0] < window:
        raise MeasurementError(f"record shorter than the {window * 1e6:g} us window")
    start = time[-1] - window
    inside = time > start
    points_t = np.concatenate(([start], time[inside]))
    points_v = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.sum((points_v[1:] + points_v[:-1]) * np.diff(points_t)) / (2 * window))
