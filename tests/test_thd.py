import math

import numpy as np
import pytest

from measure.thd import load_wrdata, thd_db

FREQUENCY = 20e3


def record(amplitudes, periods=4, points=4000, closed=True, phases=None):
    count = points + 1 if closed else points
    time = np.arange(count) * periods / FREQUENCY / points
    value = np.full(count, 0.3)
    for order, amplitude in enumerate(amplitudes, start=1):
        phase = 0.0 if phases is None else phases[order - 1]
        value += amplitude * np.sin(2 * np.pi * order * FREQUENCY * time + phase)
    return time, value


def test_known_distortion():
    time, value = record([0.2, 0.002, 0.001])
    expected = 20 * math.log10(math.sqrt(0.01**2 + 0.005**2))
    assert thd_db(time, value, FREQUENCY) == pytest.approx(expected, abs=0.01)


def test_factor_of_two_moves_six_db():
    small = thd_db(*record([0.2, 0.001]), FREQUENCY)
    large = thd_db(*record([0.2, 0.002]), FREQUENCY)
    assert large - small == pytest.approx(6.02, abs=0.01)
    assert small == pytest.approx(-46.02, abs=0.01)


def test_harmonics_in_either_order():
    second = thd_db(*record([0.2, 0.003, 0.0001]), FREQUENCY)
    third = thd_db(*record([0.2, 0.0001, 0.003]), FREQUENCY)
    assert second == pytest.approx(third, abs=1e-6)
    assert second == pytest.approx(20 * math.log10(math.hypot(0.015, 0.0005)), abs=0.01)


def test_open_record_and_phase():
    time, value = record([0.2, 0.0, 0.002], closed=False, phases=[0.3, 0.0, 1.1])
    assert thd_db(time, value, FREQUENCY) == pytest.approx(-40.0, abs=0.01)


def test_clean_tone_is_far_below():
    assert thd_db(*record([0.2]), FREQUENCY) < -200


def test_partial_period_fails():
    time, value = record([0.2, 0.002])
    with pytest.raises(ValueError):
        thd_db(time[:-300], value[:-300], FREQUENCY)


def test_uneven_grid_fails():
    time, value = record([0.2, 0.002])
    time = time.copy()
    time[10] += 0.3 * (time[11] - time[10])
    with pytest.raises(ValueError):
        thd_db(time, value, FREQUENCY)


def test_wrdata_round_trip(tmp_path):
    time, value = record([0.2, 0.002])
    path = tmp_path / "thd_out.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert thd_db(*load_wrdata(path), FREQUENCY) == pytest.approx(-40.0, abs=0.01)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_wrdata(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "thd_out.txt"
    path.write_text("1.0e-4 0.1\nnot a number\n")
    with pytest.raises(ValueError):
        load_wrdata(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "thd_out.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        load_wrdata(path)
