import numpy as np
import pytest

from meas import spectrum
from meas.wrdata import DataError

RATE = 32e6
N = 65536
BAND = RATE / 32


def tone_with_noise(amplitude, sigma, bin_=61.3, seed=5):
    n = np.arange(N)
    noise = np.random.default_rng(seed).normal(0.0, sigma, N)
    return amplitude * np.sin(2 * np.pi * bin_ * n / N) + noise


def expected_db(amplitude, sigma):
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * BAND / (RATE / 2)))


def test_known_snr():
    value, tone = spectrum.sndr(tone_with_noise(0.3, 0.01), RATE, BAND)
    assert value == pytest.approx(expected_db(0.3, 0.01), abs=0.3)
    assert tone == pytest.approx(61 * RATE / N, abs=RATE / N)


def test_half_amplitude_reads_6_db_less():
    full, _ = spectrum.sndr(tone_with_noise(0.3, 0.01), RATE, BAND)
    half, _ = spectrum.sndr(tone_with_noise(0.15, 0.01), RATE, BAND)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_harmonic_in_band_counts_as_distortion():
    n = np.arange(N)
    clean = tone_with_noise(0.3, 1e-4)
    distorted = clean + 0.003 * np.sin(2 * np.pi * 3 * 61.3 * n / N)
    value, _ = spectrum.sndr(distorted, RATE, BAND)
    assert value == pytest.approx(40.0, abs=0.5)


def test_short_or_noiseless_record_fails():
    with pytest.raises(DataError):
        spectrum.sndr(np.ones(100), RATE, BAND)
    with pytest.raises(DataError):
        spectrum.sndr(np.zeros(N), RATE, BAND)
