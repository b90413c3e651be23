import cmath
import math

import pytest

from wurx.model import (
    bits,
    cards,
    fit_half_path,
    fit_tia,
    follower_parameters,
    half_path_gain,
    lna_parameters,
    mixer_parameters,
    tia_parameters,
    tia_transimpedance,
)
from wurx.spicedata import DataError

# a CS load of a fixed part and four binary legs that come off as the bits rise
LEGS = [0.3 + 0.02j, -0.008 - 0.001j, -0.016 - 0.0015j, -0.031 - 0.003j, -0.065 - 0.006j]


def load_gains(terms):
    return {code: half_path_gain(terms, code) for code in range(16)}


def test_bits_put_trim0_first():
    assert bits(1) == [1, 0, 0, 0]
    assert bits(8) == [0, 0, 0, 1]
    with pytest.raises(DataError):
        bits(16)


def test_half_path_fit_recovers_the_legs():
    terms = fit_half_path(load_gains(LEGS))
    for fitted, true in zip(terms, LEGS):
        assert abs(fitted - true) < 1e-12


def test_half_path_fit_predicts_a_code_left_out():
    gains = load_gains(LEGS)
    left_out = gains.pop(5)
    terms = fit_half_path(gains)
    assert abs(half_path_gain(terms, 5) / left_out - 1) < 1e-12


def test_half_path_gain_rises_with_the_code_and_keeps_its_sign():
    gains = load_gains(LEGS)
    assert 1.6 < abs(gains[15]) / abs(gains[0]) < 1.7
    assert gains[0].real > 0 and gains[15].real > 0


def test_half_path_fit_refuses_codes_that_miss_a_bit():
    gains = load_gains(LEGS)
    with pytest.raises(DataError):
        fit_half_path({code: gains[code] for code in (0, 1, 2, 3, 8, 9, 10, 11)})


def test_half_path_fit_refuses_a_zero_or_missing_gain():
    gains = load_gains(LEGS)
    gains[3] = 0
    with pytest.raises(DataError):
        fit_half_path(gains)
    gains = load_gains(LEGS)
    gains[3] = complex(math.nan, 0)
    with pytest.raises(DataError):
        fit_half_path(gains)
    with pytest.raises(DataError):
        fit_half_path({0: 1.0, 1: 2.0})


def test_tia_fit_inverts_the_transimpedance():
    z = tia_transimpedance(1.1e3, 14.5e-12, 2e6)
    r2, c2 = fit_tia(z, 2e6)
    assert r2 == pytest.approx(1.1e3, rel=1e-9)
    assert c2 == pytest.approx(14.5e-12, rel=1e-9)


def test_tia_transimpedance_inverts_and_falls_past_its_pole():
    low = tia_transimpedance(1.1e3, 14.5e-12, 1e4)
    assert low.real == pytest.approx(-1.1e3, rel=2e-3)
    pole = 1 / (2 * math.pi * 1.1e3 * 14.5e-12)
    assert abs(tia_transimpedance(1.1e3, 14.5e-12, pole)) == pytest.approx(1.1e3 / math.sqrt(2), rel=0.01)


def test_tia_fit_refuses_an_active_or_garbled_reading():
    with pytest.raises(DataError):
        fit_tia(+1.1e3, 2e6)
    with pytest.raises(DataError):
        fit_tia(complex(math.nan, 0), 2e6)
    with pytest.raises(DataError):
        fit_tia(-1.1e3, 0)


def test_cards_name_every_module_and_refuse_gaps():
    parameters = {
        "lna": lna_parameters(load_gains([-term for term in LEGS]), load_gains(LEGS), 0.02 + 0.003j),
        "fvf_cg": follower_parameters(3e-3 - 0.2e-3j, 1e-3),
        "fvf_cs": follower_parameters(3.1e-3 - 0.2e-3j, 1e-3),
        "mixer": mixer_parameters(1.8),
        "tia": tia_parameters(tia_transimpedance(1.1e3, 14.5e-12, 2e6), 2e6, 0.5),
    }
    text = cards(parameters)
    for name in ("wurx_lna_fit", "wurx_fvf_cg_fit", "wurx_fvf_cs_fit", "wurx_mixer_fit", "wurx_tia_fit"):
        assert f".model {name} " in text
    assert "c_in=5.2" in text
    del parameters["tia"]
    with pytest.raises(DataError):
        cards(parameters)
    parameters["tia"] = {"r2": math.inf}
    with pytest.raises(DataError):
        cards(parameters)


def test_follower_refuses_a_missing_compression():
    with pytest.raises(DataError):
        follower_parameters(3e-3, 0)
    with pytest.raises(DataError):
        follower_parameters(cmath.nan, 1e-3)


def test_model_deck_drives_the_model_with_a_sine_lo(tmp_path):
    from wurx.model import model_deck

    parameters = {
        "lna": lna_parameters(load_gains([-term for term in LEGS]), load_gains(LEGS), 0.02 + 0.003j),
        "fvf_cg": follower_parameters(3e-3, 1e-3),
        "fvf_cs": follower_parameters(3e-3, 1e-3),
        "mixer": mixer_parameters(1.8),
        "tia": tia_parameters(tia_transimpedance(1.1e3, 14.5e-12, 2e6), 2e6, 0.5),
    }
    text = model_deck("title", parameters, "ven en_drive 0 {vdd}", 1.71)
    assert text.startswith("title\n.param vdd=1.71\n")
    assert "xlo lo_p lo_n 0 wurx_lo_source" not in text
    assert "vlo_p lo_p 0 SIN({vdd / 2} {vdd / 2} 915000000.0)" in text
    assert text.count(" 0 wurx_fe_model\n") == 1 and ".subckt wurx_fe_model" in text


# FOLLOWER COMPRESSION
def test_tanh_fundamental_runs_from_linear_to_a_square_wave():
    from wurx.model import tanh_fundamental

    assert tanh_fundamental(0.1) == pytest.approx(0.1 - 0.1**3 / 4, rel=1e-5)
    assert tanh_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-3)
    assert tanh_fundamental(-0.1) == pytest.approx(-tanh_fundamental(0.1))


def compression_readings(current_max, gm=3e-3, scale=1.0):
    from wurx.model import compressed_current

    amplitudes = [0.1, 0.2, 0.4, 0.3]
    return amplitudes, [scale * float(compressed_current(amplitude, gm, current_max)) for amplitude in amplitudes]


def test_compression_fit_recovers_i_max_in_any_order():
    from wurx.model import fit_compression

    for current_max in (0.7e-3, 1.4e-3):
        amplitudes, currents = compression_readings(current_max)
        assert fit_compression(amplitudes, currents, 3e-3) == pytest.approx(current_max, rel=1e-6)
        assert fit_compression(amplitudes[::-1], currents[::-1], 3e-3) == pytest.approx(current_max, rel=1e-6)


def test_compression_fit_ignores_an_error_that_scales_with_the_drive():
    from wurx.model import fit_compression

    amplitudes, currents = compression_readings(1.2e-3, scale=1.03)
    assert fit_compression(amplitudes, currents, 3e-3) == pytest.approx(1.2e-3, rel=1e-6)


def test_compression_error_reads_a_reading_off_the_curve():
    from wurx.model import compression_error_db

    amplitudes, currents = compression_readings(1.2e-3)
    assert compression_error_db(amplitudes, currents, 3e-3, 1.2e-3, 3) == pytest.approx(0, abs=1e-9)
    currents[3] *= 10 ** (0.25 / 20)
    assert compression_error_db(amplitudes, currents, 3e-3, 1.2e-3, 3) == pytest.approx(-0.25, abs=1e-9)
    # the least drive is the reference wherever it stands
    assert compression_error_db(amplitudes[::-1], currents[::-1], 3e-3, 1.2e-3, 0) == pytest.approx(-0.25, abs=1e-9)


def test_compression_fit_takes_a_flat_start_and_refuses_expansion():
    from wurx.model import fit_compression

    amplitudes, currents = compression_readings(1.2e-3)
    flat = list(currents)
    flat[1] = currents[0] * 2 * 1.0003
    assert fit_compression(amplitudes, flat, 3e-3) > 0
    rising = list(currents)
    rising[1] = currents[0] * 2 * 1.02
    with pytest.raises(DataError):
        fit_compression(amplitudes, rising, 3e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes[::-1], rising[::-1], 3e-3)


def test_compression_fit_refuses_flat_rising_or_garbled_readings():
    from wurx.model import fit_compression

    amplitudes, currents = compression_readings(1.2e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes, [3e-3 * amplitude for amplitude in amplitudes], 3e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes[::-1], currents, 3e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes[:2], currents[:2], 3e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes, currents[:3], 3e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes, currents[:3] + [math.nan], 3e-3)
    with pytest.raises(DataError):
        fit_compression(amplitudes, currents, -3e-3)
    with pytest.raises(DataError):
        fit_compression([0.1, 0.1, 0.2], currents[:3], 3e-3)


# TWO TONES
def two_tone(levels, gain=18.0, intercept=-6.0):
    fundamental = [level + gain for level in levels]
    product = [3 * level + (intercept + gain) - 3 * intercept for level in levels]
    return fundamental, product


def test_two_tone_intercept_of_a_known_sweep():
    from wurx.model import two_tone_intercept

    for intercept in (-6.0, -14.0):
        levels = [-50.0, -45.0, -40.0, -35.0]
        fundamental, product = two_tone(levels, intercept=intercept)
        slope, fundamental_slope, iip3 = two_tone_intercept(levels, fundamental, product)
        assert slope == pytest.approx(3, abs=1e-9)
        assert fundamental_slope == pytest.approx(1, abs=1e-9)
        assert iip3 == pytest.approx(intercept, abs=1e-9)
        assert two_tone_intercept(levels[::-1], fundamental[::-1], product[::-1])[2] == pytest.approx(intercept, abs=1e-9)


def test_two_tone_refuses_a_product_that_does_not_rise_three_to_one():
    from wurx.model import two_tone_intercept

    levels = [-50.0, -45.0, -40.0, -35.0]
    fundamental, product = two_tone(levels)
    with pytest.raises(DataError):
        two_tone_intercept(levels, product, fundamental)
    with pytest.raises(DataError):
        two_tone_intercept(levels, fundamental, [2 * level - 20 for level in levels])
    with pytest.raises(DataError):
        two_tone_intercept(levels, [0.8 * level for level in levels], product)


def test_two_tone_refuses_short_or_garbled_sweeps():
    from wurx.model import two_tone_intercept

    levels = [-50.0, -45.0, -40.0, -35.0]
    fundamental, product = two_tone(levels)
    with pytest.raises(DataError):
        two_tone_intercept(levels[:2], fundamental[:2], product[:2])
    with pytest.raises(DataError):
        two_tone_intercept(levels, fundamental, product[:3])
    with pytest.raises(DataError):
        two_tone_intercept(levels, fundamental[:3] + [math.nan], product)
    with pytest.raises(DataError):
        two_tone_intercept([-50.0, -50.0, -40.0, -35.0], fundamental, product)
