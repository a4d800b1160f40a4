import numpy as np
import pytest

from measure.corner import MeasurementError
from measure.shape import fit_lowpass, lowpass_magnitude

FREQUENCIES = np.logspace(3, np.log10(2e6), 331)


@pytest.mark.parametrize("f0, q, gain", [(200e3, 0.7071, 1.0), (150e3, 1.4, 0.5), (260e3, 0.5, 2.0)])
def test_known_lowpass(f0, q, gain):
    fitted = fit_lowpass(FREQUENCIES, lowpass_magnitude(FREQUENCIES, f0, q, gain))
    assert fitted == pytest.approx((f0, q, gain), rel=1e-4)


def test_far_zero_left_out():
    # a pair of poles at 20 MHz changes nothing below twice the corner
    magnitudes = lowpass_magnitude(FREQUENCIES, 200e3, 0.74, 1.0) / (1 + (FREQUENCIES / 20e6) ** 2)
    f0, q, _ = fit_lowpass(FREQUENCIES, magnitudes)
    assert f0 == pytest.approx(200e3, rel=2e-3)
    assert q == pytest.approx(0.74, rel=2e-3)


def test_explicit_top():
    magnitudes = lowpass_magnitude(FREQUENCIES, 200e3, 0.9, 1.0)
    assert fit_lowpass(FREQUENCIES, magnitudes, top=500e3)[1] == pytest.approx(0.9, rel=1e-4)


@pytest.mark.parametrize(
    "frequencies, magnitudes",
    [
        (FREQUENCIES[:5], np.ones(5)),
        (FREQUENCIES, np.ones(FREQUENCIES.size)),
        (FREQUENCIES[::-1], lowpass_magnitude(FREQUENCIES, 200e3, 0.7, 1)),
        (FREQUENCIES, np.where(FREQUENCIES > 1e5, np.nan, 1.0)),
        (FREQUENCIES, -lowpass_magnitude(FREQUENCIES, 200e3, 0.7, 1)),
    ],
)
def test_bad_input_fails(frequencies, magnitudes):
    with pytest.raises(MeasurementError):
        fit_lowpass(frequencies, magnitudes)


def test_sweep_short_of_top_fails():
    short = FREQUENCIES[FREQUENCIES < 250e3]
    with pytest.raises(MeasurementError):
        fit_lowpass(short, lowpass_magnitude(short, 200e3, 0.7, 1), top=400e3)
