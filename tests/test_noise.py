import math

import pytest

from wurx.noise import dsb_noise_factor, figure_db, folding_weight, source_noise
from wurx.spicedata import DataError


def test_source_noise_of_fifty_ohm():
    assert source_noise(50.0, 1.0) == pytest.approx(4 * 1.380649e-23 * 290 * 50)
    assert source_noise(50.0, 2.0) == pytest.approx(4 * source_noise(50.0, 1.0))


def test_noiseless_lna_and_back_end_is_zero_db():
    source = 1e-18
    parts = dsb_noise_factor({1: source}, source, 1e-40, 1.0)
    assert figure_db(parts["factor"]) == pytest.approx(0.0, abs=1e-6)


def test_white_lna_folds_by_pi_squared_over_eight():
    source = 1e-18
    harmonics = {n: 2 * source for n in range(1, 20001, 2)}
    parts = dsb_noise_factor(harmonics, source, 1e-40, 3.0)
    assert parts["lna"] == pytest.approx(2.0)
    assert parts["factor"] == pytest.approx(2.0 * math.pi**2 / 8, rel=1e-4)


def test_back_end_noise_is_referred_through_the_conversion_gain():
    source = 1e-18
    gain = 3.0
    backend = (2 / math.pi * gain) ** 2 * 2 * source
    parts = dsb_noise_factor({1: source}, source, backend, gain)
    assert parts["backend"] == pytest.approx(1.0)
    assert parts["factor"] == pytest.approx(2.0)
    halved = dsb_noise_factor({1: source}, source, backend, 2 * gain)
    assert halved["backend"] == pytest.approx(0.25)


def test_bad_inputs_fail():
    with pytest.raises(DataError):
        dsb_noise_factor({3: 1e-18}, 1e-18, 1e-18, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({1: float("nan")}, 1e-18, 1e-18, 1.0)
    with pytest.raises(DataError):
        folding_weight(2)
    with pytest.raises(DataError):
        figure_db(0.5)
