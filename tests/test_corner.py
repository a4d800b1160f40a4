import numpy as np
import pytest

from measure.corner import MeasurementError, corner_error_pct, corner_hz, first_rise, window_average


def butterworth(frequencies, corner, gain=1.0):
    return gain / np.sqrt(1 + (frequencies / corner) ** 4)


def test_corner_of_a_known_butterworth():
    frequencies = np.logspace(3, 6, 301)
    assert corner_hz(frequencies, butterworth(frequencies, 200e3)) == pytest.approx(200e3, rel=2e-3)


def test_corner_is_relative_to_the_dc_gain():
    frequencies = np.logspace(3, 6, 301)
    assert corner_hz(frequencies, butterworth(frequencies, 150e3, gain=0.5)) == pytest.approx(150e3, rel=2e-3)


def test_corner_error_sign_and_scale():
    assert corner_error_pct(208e3) == pytest.approx(4.0)
    assert corner_error_pct(192e3) == pytest.approx(-4.0)
    assert corner_error_pct(400e3) == pytest.approx(100.0)


def test_corner_refuses_garbled_input():
    frequencies = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        corner_hz(frequencies, np.ones(31))
    with pytest.raises(MeasurementError):
        corner_hz(frequencies[::-1], butterworth(frequencies, 200e3))
    with pytest.raises(MeasurementError):
        corner_hz(frequencies, np.append(butterworth(frequencies[:-1], 200e3), np.nan))
    with pytest.raises(MeasurementError):
        corner_hz([], [])
    with pytest.raises(MeasurementError):
        corner_error_pct(0)


def test_window_average_of_a_ramp_and_a_step():
    times = np.linspace(0, 10, 11)
    assert window_average(times, 2 * times, 2, 6) == pytest.approx(8.0)
    step = np.where(times < 5, 0.0, 1.0)
    assert window_average(times, step, 6, 10) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        window_average(times, times, 6, 12)
    with pytest.raises(MeasurementError):
        window_average(times, times, 6, 6)


def test_first_rise_finds_the_edge_after_the_given_time():
    times = np.array([0, 1, 2, 3, 4, 5, 6], dtype=float)
    values = np.array([0, 1, 0, 0, 1, 1, 1], dtype=float)
    assert first_rise(times, values, 0.5) == pytest.approx(0.5)
    assert first_rise(times, values, 0.5, after=1.5) == pytest.approx(3.5)
    with pytest.raises(MeasurementError):
        first_rise(times, np.zeros(7), 0.5)
