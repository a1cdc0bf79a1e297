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


# the sine bench's own record: 8192 samples at 32 MHz, 16 bins in a 62.5 kHz band
BENCH_N = 8192
BENCH_BAND = 62.5e3
# blackman-harris power at bin offsets 0, 1, 2, 3 of a bin-centred tone
LOBE = [0.35875 ** 2, (0.48829 / 2) ** 2, (0.14128 / 2) ** 2, (0.01168 / 2) ** 2]


def bench_record(tone_amplitude, tones):
    n = np.arange(BENCH_N)
    y = tone_amplitude * np.sin(2 * np.pi * 5 * n / BENCH_N + 0.3)
    for bin_, amplitude in tones:
        y = y + amplitude * np.sin(2 * np.pi * bin_ * n / BENCH_N)
    return y


def test_noise_in_top_band_bin_counts():
    # a tone in bin 16 keeps its centre and lower lobes in band
    value, tone = spectrum.sndr(bench_record(0.3, [(16, 3e-4)]), RATE, BENCH_BAND)
    in_band = LOBE[0] + sum(LOBE[1:])
    whole = LOBE[0] + 2 * sum(LOBE[1:])
    assert value == pytest.approx(60.0 + 10 * np.log10(whole / in_band), abs=0.2)
    assert tone == pytest.approx(5 * RATE / BENCH_N)


def test_rate_a_hair_off_keeps_the_band_edge():
    record = bench_record(0.3, [(16, 3e-4)])
    nominal, _ = spectrum.sndr(record, RATE, BENCH_BAND)
    for rate in (RATE * (1 + 1e-11), RATE * (1 - 1e-11)):
        value, _ = spectrum.sndr(record, rate, BENCH_BAND)
        assert value == pytest.approx(nominal, abs=1e-9)


def test_bench_size_known_answer():
    value, _ = spectrum.sndr(bench_record(0.3, [(12, 3e-4)]), RATE, BENCH_BAND)
    assert value == pytest.approx(60.0, abs=0.1)
    halved, _ = spectrum.sndr(bench_record(0.3, [(12, 1.5e-4)]), RATE, BENCH_BAND)
    assert halved - value == pytest.approx(6.02, abs=0.1)


def test_tone_above_the_band_is_left_out():
    value, _ = spectrum.sndr(bench_record(0.3, [(12, 3e-4), (24, 3e-2)]), RATE, BENCH_BAND)
    assert value == pytest.approx(60.0, abs=0.1)
