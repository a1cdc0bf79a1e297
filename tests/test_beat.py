import numpy as np
import pytest

from meas import beat
from meas.wrdata import DataError

RATE = 16e6


def record(f0, depth, beat_s, stop=1004e-6, phase=0.0):
    """Bits at RATE from a phase accumulator whose frequency is f0 (1 + depth sin(2 pi t / beat_s + phase))."""
    t = np.arange(0.0, stop + 0.5 / RATE, 1 / RATE)
    f = f0 * (1 + depth * np.sin(2 * np.pi * t / beat_s + phase)) if depth else np.full_like(t, f0)
    cycles = np.cumsum(f) / RATE
    return t, (cycles % 1.0) < 0.5


def test_fixed_orbit_has_equal_windows_and_no_beat():
    t, bits = record(2e6, 0.0, 1.0)
    s = beat.summary(t, bits, 4e-6, 1004e-6)
    assert len(s["windows"]) == 50
    assert s["min"] == pytest.approx(2e6, rel=1e-9) and s["max"] == pytest.approx(2e6, rel=1e-9)
    assert s["mean"] == pytest.approx(2e6, rel=1e-9)
    assert s["period"] == 0.0


# a 10 % swing over 200 us: the 20 us windows read within 0.9836 of it (their sinc), quantised to a cycle in 40
@pytest.mark.parametrize("beat_s", [200e-6, 340e-6])
def test_swing_and_period_of_known_beat(beat_s):
    t, bits = record(2e6, 0.10, beat_s)
    s = beat.summary(t, bits, 4e-6, 1004e-6)
    swing = 0.10 * np.sinc(20e-6 / beat_s)
    assert s["max"] / 2e6 - 1 == pytest.approx(swing, abs=0.02)
    assert 1 - s["min"] / 2e6 == pytest.approx(swing, abs=0.02)
    assert s["period"] == pytest.approx(beat_s, rel=0.03)
    assert s["mean"] == pytest.approx(2e6, rel=0.005)


def test_first_window_is_the_first():
    # rising from the start: the first window is low, later ones higher
    t, bits = record(2e6, 0.10, 400e-6, phase=-np.pi / 2)
    s = beat.summary(t, bits, 4e-6, 1004e-6)
    assert s["first"] == s["windows"][0] == pytest.approx(s["min"], rel=0.005)
    assert s["windows"][5] > s["first"] * 1.05


@pytest.mark.parametrize("steps", [50, 130])
def test_period_of_a_sampled_sine(steps):
    k = np.arange(1000)
    assert beat.period(2.0 + 0.1 * np.sin(2 * np.pi * k / steps), 1e-6) == pytest.approx(steps * 1e-6, abs=1.5e-6)


def test_period_takes_the_fundamental_not_a_ripple():
    k = np.arange(1000)
    series = np.sin(2 * np.pi * k / 200) + 0.2 * np.sin(2 * np.pi * k / 9)
    assert beat.period(series, 1e-6) == pytest.approx(200e-6, abs=3e-6)


def test_beat_longer_than_half_the_record_fails():
    k = np.arange(1000)
    with pytest.raises(DataError):
        beat.period(np.sin(2 * np.pi * k / 3000), 1e-6)


def test_short_record_fails():
    t, bits = record(2e6, 0.0, 1.0, stop=500e-6)
    with pytest.raises(DataError):
        beat.summary(t, bits, 4e-6, 1004e-6)


def test_window_without_a_cycle_fails():
    t, bits = record(2e6, 0.0, 1.0)
    bits[(t > 300e-6) & (t < 330e-6)] = True
    with pytest.raises(DataError):
        beat.windows(t, bits, 4e-6, 1004e-6)


@pytest.mark.parametrize("times", [np.array([0.0]), np.zeros(10)])
def test_garbled_times_fail(times):
    with pytest.raises(DataError):
        beat.windows(times, np.zeros(len(times), dtype=bool), 0.0, 20e-6)


def test_span_without_beat_has_no_period():
    t, bits = record(2e6, 0.10, 325e-6, stop=350e-6)
    s = beat.summary(t, bits, 4e-6, 344e-6, beat=False)
    assert "period" not in s and len(s["windows"]) == 17
    with pytest.raises(DataError):
        beat.summary(t, bits, 4e-6, 344e-6)
