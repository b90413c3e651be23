import numpy as np
import pytest

from wurx.fourier import gain_db, tone
from wurx.spicedata import DataError


def uneven_record(stop, points, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, points)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * stop / time[-1]


def test_amplitude_and_phase_of_a_tone_on_an_uneven_grid():
    time = uneven_record(1.5e-6, 20000)
    value = 0.5 + 0.012 * np.cos(2 * np.pi * 2e6 * time + 0.7) + 0.004 * np.cos(2 * np.pi * 915e6 * time)
    phasor = tone(time, value, 2e6, 0.5e-6, 2)
    assert abs(phasor) == pytest.approx(0.012, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.01)


def test_other_tone_and_offset_are_rejected():
    time = uneven_record(1.5e-6, 20000)
    value = 0.3 + 0.01 * np.cos(2 * np.pi * 4e6 * time)
    assert abs(tone(time, value, 2e6, 0.5e-6, 2)) < 1e-5


def test_sine_phase_is_minus_ninety_degrees():
    time = np.linspace(0, 1e-6, 5001)
    phasor = tone(time, np.sin(2 * np.pi * 2e6 * time), 2e6, 0.0, 2)
    assert np.degrees(np.angle(phasor)) == pytest.approx(-90, abs=0.1)


def test_window_outside_record_fails():
    time = np.linspace(0, 1.2e-6, 5001)
    with pytest.raises(DataError):
        tone(time, np.zeros_like(time), 2e6, 0.5e-6, 2)


def test_partial_period_and_coarse_record_fail():
    time = np.linspace(0, 2e-6, 5001)
    with pytest.raises(DataError):
        tone(time, np.zeros_like(time), 2e6, 0.0, 1.5)
    coarse = np.linspace(0, 2e-6, 11)
    with pytest.raises(DataError):
        tone(coarse, np.zeros_like(coarse), 2e6, 0.0, 2)


def test_gain_in_db():
    assert gain_db(10e-3, 1e-3) == pytest.approx(20.0)
    assert gain_db(1e-3, 10e-3) == pytest.approx(-20.0)
    with pytest.raises(DataError):
        gain_db(0.0, 1e-3)
