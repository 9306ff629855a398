"""Loop gain by Tian's method and phase margin over every 0 dB crossing."""

import numpy as np

from limora import MeasurementError


def tian_loop_gain(v_volt, i_volt, v_curr, i_curr):
    """Return the loop gain T from the two probe runs, positive at DC for negative feedback.

    The probe is a voltage source with its positive terminal on the loop's
    input side x and a current source injecting into x. v_volt and i_volt are
    v(x) and the probe current in the voltage run, v_curr and i_curr the same
    in the current run.
    """
    v_volt, i_volt, v_curr, i_curr = (np.asarray(a, dtype=complex) for a in (v_volt, i_volt, v_curr, i_curr))
    denominator = 2 * (i_volt * v_curr - v_volt * i_curr) + v_volt + i_curr
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / denominator)
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("probe data give no finite loop gain")
    return gain


def margins(freq, gain, f_max=1e9):
    """Return (frequency, phase margin in degrees, rising) at every 0 dB crossing up to f_max.

    The phase is unwrapped from the lowest frequency, where the loop must have
    gain above 0 dB and a phase within 90 degrees of zero. A crossing where
    the gain rises is judged like any other, as 180 degrees plus the phase.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 2:
        raise MeasurementError("frequency and loop gain must be equal rows of two or more points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if freq[-1] < f_max * (1 - 1e-6):
        raise MeasurementError(f"sweep ends at {freq[-1]:g} Hz, below {f_max:g} Hz")
    if np.any(gain == 0):
        raise MeasurementError("loop gain of zero")

    keep = freq <= f_max * (1 + 1e-6)
    freq, gain = freq[keep], gain[keep]
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if gain_db[0] <= 0:
        raise MeasurementError(f"loop gain {gain_db[0]:.1f} dB at {freq[0]:g} Hz, no loop to judge")
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop phase {phase[0]:.0f} deg at {freq[0]:g} Hz, "
                               "positive feedback or a reversed probe")
    if gain_db[-1] >= 0:
        raise MeasurementError(f"loop gain still {gain_db[-1]:.1f} dB at {freq[-1]:g} Hz")

    # a coarse sweep can hide a half turn from the unwrapping
    if np.any(np.abs(np.diff(phase)) > 45):
        raise MeasurementError("phase moves over 45 deg between points, sweep too coarse")

    log_f = np.log(freq)
    above = gain_db >= 0
    found = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        crossing = np.exp(log_f[k] + share * (log_f[k + 1] - log_f[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        found.append((float(crossing), float(margin), bool(gain_db[k + 1] > gain_db[k])))
    return found
