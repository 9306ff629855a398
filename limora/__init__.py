"""Measurements on ngspice results for the Limora benches."""


class MeasurementError(ValueError):
    """Raised when the data cannot decide a figure."""
