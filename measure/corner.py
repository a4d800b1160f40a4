"""Corner frequency of a low-pass response and window averages of transient records."""

import math

import numpy as np


class MeasurementError(ValueError):
    """The input can't give the figure asked for."""


def _clean(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError(f"{name} needs at least two points")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a value that is not a number")
    return array


def response(frequencies, magnitudes):
    """A magnitude response as two float arrays, checked for equal length, rising positive frequencies
    and positive magnitudes."""
    frequencies = _clean(frequencies, "frequencies")
    magnitudes = _clean(magnitudes, "magnitudes")
    if frequencies.size != magnitudes.size:
        raise MeasurementError("frequencies and magnitudes differ in length")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequencies must be positive and rising")
    if np.any(magnitudes <= 0):
        raise MeasurementError("magnitudes must be positive")
    return frequencies, magnitudes


def corner_hz(frequencies, magnitudes, drop_db=3.0103):
    """Frequency where the magnitude first falls drop_db below its value at the lowest frequency.

    The lowest frequency must lie well below the corner, since it stands for the DC gain. The crossing
    is interpolated linearly in dB against log frequency.
    """
    frequencies, magnitudes = response(frequencies, magnitudes)
    level = 20 * np.log10(magnitudes)
    target = level[0] - drop_db
    below = np.nonzero(level <= target)[0]
    if below.size == 0:
        raise MeasurementError("the response never falls 3 dB below its DC gain")
    index = below[0]
    if index == 0:
        raise MeasurementError("the response is already 3 dB down at the lowest frequency")
    low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
    share = (level[index - 1] - target) / (level[index - 1] - level[index])
    return 10 ** (low + share * (high - low))


def corner_error_pct(corner, nominal=200e3):
    if not corner > 0:
        raise MeasurementError("the corner must be a positive frequency")
    return (corner / nominal - 1) * 100


def window_average(times, values, start, stop):
    """Time average of a piecewise-linear record over [start, stop], by the trapezoidal rule."""
    times = _clean(times, "times")
    values = _clean(values, "values")
    if times.size != values.size:
        raise MeasurementError("times and values differ in length")
    if np.any(np.diff(times) < 0):
        raise MeasurementError("times must not fall")
    if not start < stop:
        raise MeasurementError("the window must have a positive length")
    if start < times[0] or stop > times[-1]:
        raise MeasurementError("the window runs outside the record")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    level = np.interp(grid, times, values)
    return float(np.trapezoid(level, grid) / (stop - start))


def first_rise(times, values, threshold, after=0.0):
    """Time of the first upward crossing of threshold after a given time, interpolated."""
    times = _clean(times, "times")
    values = _clean(values, "values")
    if times.size != values.size:
        raise MeasurementError("times and values differ in length")
    for index in range(1, times.size):
        if times[index] <= after:
            continue
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            return float(times[index - 1] + share * (times[index] - times[index - 1]))
    raise MeasurementError("the signal never rises through the threshold")
