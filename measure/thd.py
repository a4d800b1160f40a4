"""Total harmonic distortion of a coherently sampled record."""

import math
from pathlib import Path

import numpy as np


def load_wrdata(path):
    """Time and value columns of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} is not a wrdata table: {error}") from error
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, too few for a spectrum")
    time, value = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError(f"{path} holds values that are not numbers")
    return time, value


def thd_db(time, value, frequency, harmonics=10):
    """THD in dB of the record, which must span a whole number of periods on a uniform grid.

    The record may include its end point (one sample past the last whole period), as
    ngspice's linearize writes it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be vectors of one length")
    if frequency <= 0:
        raise ValueError("the frequency must be positive")
    steps = np.diff(time)
    if len(steps) < 8 or np.any(steps <= 0):
        raise ValueError("time must rise through at least 9 samples")
    step = steps.mean()
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise ValueError("the record is not uniformly sampled")

    # Drop the end point when the record closes on it, so that the FFT sees whole periods.
    span = step * len(value)
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3:
        span = step * (len(value) - 1)
        periods = span * frequency
        value = value[:-1]
    cycles = round(periods)
    if cycles < 1 or abs(periods - cycles) > 1e-3:
        raise ValueError(f"the record spans {periods:.4f} periods, not a whole number")

    spectrum = np.abs(np.fft.rfft(value - value.mean())) / len(value)
    fundamental = spectrum[cycles]
    if fundamental == 0:
        raise ValueError("no signal at the fundamental")
    bins = [cycles * order for order in range(2, harmonics + 1) if cycles * order < len(spectrum)]
    if not bins:
        raise ValueError("no harmonic lies below the Nyquist frequency")
    distortion = math.sqrt(sum(spectrum[index] ** 2 for index in bins))
    if distortion == 0:
        return -math.inf
    return 20 * math.log10(distortion / fundamental)
