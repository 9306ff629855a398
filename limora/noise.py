"""Integrated noise from a sampled spectral density."""

import re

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


def contributions(text, groups, prefix="onoise_total"):
    """Return the rms of each group of noise sources, and the total, from ngspice's integrated noise plot.

    `text` is what `print all` writes in the noise2 plot after a noise analysis
    with a summary point count. `groups` maps a group name to a regular
    expression on the source name. A source that no expression matches goes
    to the group "other". The sum of squares must close on the printed total.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, sign, value = line.rpartition(" = ")
        if not sign:
            raise MeasurementError(f"line {number}: no 'name = value'")
        try:
            values.setdefault(name.strip(), []).append(float(value))
        except ValueError:
            raise MeasurementError(f"line {number}: {value.strip()!r} is not a number") from None

    if prefix not in values:
        raise MeasurementError(f"no {prefix} in the noise summary")
    total = values[prefix][0]
    named = {name[len(prefix) + 1:]: found for name, found in values.items() if name.startswith(prefix + "_")}
    if not named or not total > 0:
        raise MeasurementError("no noise contributions")

    # device totals repeat their sources, so only leaves count
    leaves = [name for name in named if not any(other.startswith(name + "_") for other in named)]
    patterns = {group: re.compile(expression) for group, expression in groups.items()}
    power = dict.fromkeys([*groups, "other"], 0.0)
    for name in leaves:
        group = next((group for group, pattern in patterns.items() if pattern.search(name)), "other")
        power[group] += sum(value * value for value in named[name])

    summed = np.sqrt(sum(power.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasurementError(f"contributions sum to {summed:g}, the total is {total:g}")
    return {group: float(np.sqrt(value)) for group, value in power.items()}, total
