import math

import numpy as np
import pytest

from hemqad.linearity import MeasurementError
from hemqad.spectrum import (bessel_db, coherent_cycles, harmonic_bin, harmonics_dbc, sfdr, tone_amplitude)

SAMPLES = 2048
TONE = 21


def tone(bin_, amplitude=1.0, phase=0.3, samples=SAMPLES):
    return amplitude * np.sin(2 * math.pi * bin_ * np.arange(samples) / samples + phase)


def test_the_bench_tone_is_coherent():
    assert coherent_cycles(21e6 / 2048, 1e6, 2048) == 21
    # 10.254 kHz is that tone rounded, and 0.0002 cycles off a whole number
    with pytest.raises(MeasurementError):
        coherent_cycles(10.254e3, 1e6, 2048)


def test_a_tone_between_bins_or_sharing_a_factor_fails():
    with pytest.raises(MeasurementError):
        coherent_cycles(10.0e3, 1e6, 2048)
    with pytest.raises(MeasurementError):
        coherent_cycles(1e6 * 22 / 2048, 1e6, 2048)


def test_planted_third_harmonic_at_minus_72_dbc():
    signal = 0.5 + tone(TONE) + tone(3 * TONE, 10 ** (-72 / 20), phase=1.1)
    value, fundamental, spur = sfdr(signal)
    assert value == pytest.approx(72.0, abs=1e-6)
    assert (fundamental, spur) == (TONE, 3 * TONE)


def test_a_factor_of_two_in_the_spur_moves_sfdr_by_six_db():
    one = sfdr(tone(TONE) + tone(2 * TONE, 1e-3))[0]
    two = sfdr(tone(TONE) + tone(2 * TONE, 2e-3))[0]
    assert one == pytest.approx(60.0, abs=1e-6)
    assert one - two == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_a_non_harmonic_spur_counts():
    signal = tone(TONE) + tone(500, 10 ** (-65 / 20)) + tone(2 * TONE, 10 ** (-80 / 20))
    value, _, spur = sfdr(signal)
    assert spur == 500
    assert value == pytest.approx(65.0, abs=1e-6)


@pytest.mark.parametrize("fundamental, other", [(21, 301), (301, 21)])
def test_the_fundamental_is_the_largest_bin_in_either_order(fundamental, other):
    signal = tone(fundamental) + tone(other, 0.01)
    value, found, spur = sfdr(signal)
    assert (found, spur) == (fundamental, other)
    assert value == pytest.approx(40.0, abs=1e-6)


def test_a_given_fundamental_smaller_than_a_spur_gives_negative_sfdr():
    signal = tone(TONE, 0.01) + tone(300)
    value, found, spur = sfdr(signal, fundamental=TONE)
    assert (found, spur) == (TONE, 300)
    assert value == pytest.approx(-40.0, abs=1e-6)


def test_harmonics_fold_about_nyquist():
    assert harmonic_bin(21, 3, 2048) == 63
    assert harmonic_bin(1000, 2, 2048) == 48
    levels = harmonics_dbc(tone(TONE) + tone(harmonic_bin(TONE, 5, SAMPLES), 1e-3), TONE)
    assert levels[5] == pytest.approx(-60.0, abs=1e-6)
    assert levels[2] < -200


@pytest.mark.parametrize("record", [np.ones(SAMPLES), np.zeros(10), tone(TONE)[:32],
                                    np.where(np.arange(SAMPLES) == 7, np.nan, tone(TONE)),
                                    np.vstack((tone(TONE), tone(TONE)))])
def test_garbled_or_short_records_fail(record):
    with pytest.raises(MeasurementError):
        sfdr(record)


def test_a_fundamental_outside_the_spectrum_fails():
    with pytest.raises(MeasurementError):
        sfdr(tone(TONE), fundamental=0)
    with pytest.raises(MeasurementError):
        sfdr(tone(TONE), fundamental=SAMPLES)


def test_fitted_amplitude_of_a_known_tone():
    samples = 0.2 + 0.37 * np.sin(2 * math.pi * 20e3 / 1e6 * np.arange(1000) + 0.9)
    assert tone_amplitude(samples, 20e3, 1e6) == pytest.approx(0.37, rel=1e-9)
    assert tone_amplitude(samples, 40e3, 1e6) == pytest.approx(0.0, abs=1e-9)


def test_bessel_is_down_0_68_db_at_20_khz_and_3_db_near_40_85_khz():
    assert float(bessel_db(20e3)) == pytest.approx(-0.68, abs=0.005)
    assert float(bessel_db(40.85e3)) == pytest.approx(-3.0, abs=0.02)
    assert float(bessel_db(10.0)) == pytest.approx(0.0, abs=1e-6)
