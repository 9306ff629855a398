"""Supply rejection from an AC transfer VIN to VOUT."""

import numpy as np

from limora import MeasurementError
from limora.wrdata import covers


def rejection_db(freq, transfer, at):
    """Return -20 log10 |vout/vin| at frequency `at`, interpolated linearly in log f.

    `transfer` is complex or a magnitude, for a 1 V AC source on VIN.
    """
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(transfer))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 2:
        raise MeasurementError("frequency and transfer must be equal rows of two or more points")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must be positive and rise strictly")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasurementError("transfer must be finite and non-zero")
    if not covers(freq, at, at):
        raise MeasurementError(f"data span {freq[0]:g} to {freq[-1]:g} Hz, {at:g} Hz is outside")
    gain_db = 20 * np.log10(magnitude)
    return float(-np.interp(np.log(at), np.log(freq), gain_db))
