"""Natural frequency and Q of a second-order low-pass, fitted to a measured magnitude response."""

import numpy as np
from scipy.optimize import least_squares

from measure.corner import MeasurementError, response


def lowpass_magnitude(frequencies, f0, q, gain):
    x = np.asarray(frequencies, dtype=float) / f0
    return gain / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def fit_lowpass(frequencies, magnitudes, top=None):
    """f0, Q and DC gain of the second-order low-pass that best fits the magnitudes in dB.

    Only points up to `top` are used (by default twice the -3 dB corner), so the op-amps' poles and
    zeros far above the passband do not pull the fit.
    """
    frequencies, magnitudes = response(frequencies, magnitudes)

    level = 20 * np.log10(magnitudes)
    if top is None:
        falls = np.nonzero(level <= level[0] - 3.0103)[0]
        if falls.size == 0 or falls[0] == 0:
            raise MeasurementError("the response has no -3 dB corner inside the sweep")
        top = 2 * frequencies[falls[0]]
    used = frequencies <= top
    if np.count_nonzero(used) < 8:
        raise MeasurementError("fewer than 8 points below the top of the fit")
    if frequencies[used][-1] < 0.7 * top:
        raise MeasurementError("the sweep stops well short of the top of the fit")

    def residual(parameters):
        f0, q, gain = parameters
        return 20 * np.log10(lowpass_magnitude(frequencies[used], f0, q, gain)) - level[used]

    start = [top / 2, 0.7, magnitudes[0]]
    result = least_squares(residual, start, bounds=([1e-3 * top, 0.1, 0], [10 * top, 10, np.inf]))
    if not result.success:
        raise MeasurementError(f"the fit did not converge: {result.message}")
    f0, q, gain = result.x
    return float(f0), float(q), float(gain)
