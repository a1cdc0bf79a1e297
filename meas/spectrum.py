import numpy as np

from meas.wrdata import DataError

DC_BINS = 4
SIGNAL_BINS = 4


def blackman_harris(n):
    k = 2.0 * np.pi * np.arange(n) / n
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def sndr(y, sample_rate, band):
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n < 256:
        raise DataError(f"{n} samples are too few for a spectrum")
    power = np.abs(np.fft.rfft((y - y.mean()) * blackman_harris(n))) ** 2
    # the band edge bin counts: take the nominal rate, and let no rounding hair drop it
    last = int(np.floor(band * n / sample_rate * (1 + 1e-9)))
    if last <= DC_BINS + 2 * SIGNAL_BINS:
        raise DataError("the band holds too few bins")
    tone = DC_BINS + int(np.argmax(power[DC_BINS:last + 1]))
    signal_bins = np.arange(max(tone - SIGNAL_BINS, DC_BINS), min(tone + SIGNAL_BINS + 1, len(power)))
    noise_mask = np.zeros(len(power), dtype=bool)
    noise_mask[DC_BINS:last + 1] = True
    noise_mask[signal_bins] = False
    signal = power[signal_bins].sum()
    noise = power[noise_mask].sum()
    if noise <= 0.0:
        raise DataError("no noise in band: the record is not a bitstream")
    return 10.0 * np.log10(signal / noise), tone * sample_rate / n
