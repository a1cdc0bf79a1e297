import numpy as np
import pytest

from meas import bitstream, loop
from meas.wrdata import DataError

FCLK = 32e6


def pwm(period, high, cycles, lead=3):
    one = np.r_[np.ones(high, bool), np.zeros(period - high, bool)]
    return np.r_[np.zeros(lead, bool), np.tile(one, cycles), np.ones(2, bool)]


def test_frequency_of_known_pwm():
    bits = pwm(16, 12, 20)
    times = np.arange(len(bits)) / FCLK
    assert bitstream.frequency(times, bits) == pytest.approx(2e6, rel=1e-9)


def test_means_of_known_pwm_and_its_inverse():
    bits = pwm(16, 12, 20)
    assert bitstream.plain_mean(bits, 1.0) == pytest.approx(0.5, abs=1e-12)
    assert bitstream.triangle_mean(bits, 1.0) == pytest.approx(0.5, abs=2e-3)
    inverse = ~pwm(16, 12, 20)
    assert bitstream.plain_mean(inverse, 1.0) == pytest.approx(-0.5, abs=1e-12)
    assert bitstream.triangle_mean(inverse, 1.0) == pytest.approx(-0.5, abs=2e-3)


def test_reference_scales_the_mean():
    bits = pwm(16, 12, 20)
    assert bitstream.plain_mean(bits, 0.9) == pytest.approx(0.45, abs=1e-12)


def test_triangle_cancels_end_state():
    # a first-order loop at x = 0.3 leaves an end state in the plain mean only
    x, state, bits = 0.3, 0.0, []
    for _ in range(4000):
        bit = state > 0
        bits.append(bit)
        state += x - (1.0 if bit else -1.0)
    plain = bitstream.plain_mean(bits, 1.0)
    triangle = bitstream.triangle_mean(bits, 1.0)
    assert abs(triangle - x) < 1e-4
    assert abs(triangle - x) < abs(plain - x) or abs(plain - x) < 1e-4


def test_no_whole_cycle_fails():
    with pytest.raises(DataError):
        bitstream.frequency(np.arange(50) / FCLK, np.ones(50, bool))
    with pytest.raises(DataError):
        bitstream.plain_mean(pwm(16, 12, 1, lead=0)[:17], 1.0)


def clocked_waveforms(bits, vdd=1.8, points=20):
    # bs moves at each falling clk edge, half a period after the rising one
    period = 1 / FCLK
    t = np.arange(len(bits) * points) * period / points
    phase = (t % period) / period
    clk = np.where(phase < 0.5, vdd, 0.0)
    index = np.floor(t / period - 0.5).astype(int)
    bs = np.where(np.asarray(bits)[np.clip(index, 0, None)], vdd, 0.0)
    return t, clk, bs


def test_samples_taken_on_rising_clk_edges():
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1] * 4, bool)
    t, clk, bs = clocked_waveforms(bits)
    times, sampled = bitstream.clock_samples(t, clk, bs, 0.9, 0.0)
    # a rising edge sees the bit taken at the falling edge before it
    assert np.array_equal(sampled[: len(bits) - 2], bits[: len(bits) - 2])
    assert np.allclose(np.diff(times), 1 / FCLK, rtol=1e-6)


def test_falling_and_rising_crossings_differ():
    t = np.linspace(0, 1, 1001)
    v = np.where((t > 0.2) & (t < 0.7), 1.0, 0.0)
    assert bitstream.crossings(t, v, 0.5, rising=True)[0] == pytest.approx(0.2005, abs=2e-4)
    assert bitstream.crossings(t, v, 0.5, rising=False)[0] == pytest.approx(0.6995, abs=2e-4)


def test_bs_high_before_the_first_sampling_edge():
    period = 1 / FCLK
    t = np.arange(0, 20 * period, period / 40)
    clk = np.where((t % period) < period / 2, 1.8, 0.0)
    ck = np.where(t >= 4 * period - period / 80, clk, 0.0)
    # high over the rising edges at T and 2T and the falling one at 1.5T
    bs = np.where((t >= 0.7 * period) & (t < 2.2 * period), 1.8, 0.0)
    assert bitstream.early_high(t, clk, bs, ck, 0.9) == 3
    # high from just before the first rising CK edge: the falling edge after it does not count
    bs = np.where((t >= 3.7 * period) & (t < 4.6 * period), 1.8, 0.0)
    assert bitstream.early_high(t, clk, bs, ck, 0.9) == 0
    assert bitstream.early_high(t, clk, 1.8 - bs, ck, 0.9) == 7
    with pytest.raises(DataError):
        bitstream.early_high(t, clk, bs, np.zeros_like(t), 0.9)


def write_loop_file(path, bits, against=False):
    t, clk, bs = clocked_waveforms(bits)
    ck = np.where(t >= 2 / FCLK, clk, 0.0)
    v = np.full_like(t, 0.8)
    v1 = 0.8 + 0.3 * np.sin(2e6 * t)
    # the preamp agrees with Q, which follows bs
    pap = np.where(bs > 0.9, 0.85, 0.75) if not against else np.where(bs > 0.9, 0.75, 0.85)
    rows = np.column_stack([t, clk, bs, ck, v1, 1.6 - v1, v, v, pap, 1.6 - pap, bs, np.zeros_like(t)])
    header = ("time v(clk) v(bs) v(xdut.ck) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)"
              " v(xdut.xc.pap) v(xdut.xc.pan) v(xdut.q) v(xdut.rst)")
    np.savetxt(path, rows, header=header, comments="")


def set_corner(monkeypatch, tmp_path, vin):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_VREFP", "1.3")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.3")
    monkeypatch.setenv("SIGNOFF_VIN", vin)


def test_post_script_prints_dc_error(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, tmp_path, "0.5")
    write_loop_file(tmp_path / "loop.txt", pwm(16, 12, 12))
    assert loop.main(["dc", "--start", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["error_mv"])) < 2.0
    assert float(printed["freq_mhz"]) == pytest.approx(2.0, rel=1e-3)
    assert float(printed["v1_peak_v"]) == pytest.approx(0.6, rel=1e-2)
    assert printed["bs_early"] == "0"
    assert printed["against"] == "0"


def test_post_script_counts_decisions_against_the_preamp(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, tmp_path, "0.5")
    write_loop_file(tmp_path / "loop.txt", pwm(16, 12, 12), against=True)
    assert loop.main(["lc", "--start", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["against"]) == int(printed["decisions"]) > 100
    assert float(printed["against_worst_mv"]) == pytest.approx(100.0, rel=1e-3)


def test_post_script_sign_of_error(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, tmp_path, "-0.5")
    write_loop_file(tmp_path / "loop.txt", pwm(16, 12, 12))
    assert loop.main(["dc", "--start", "0"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_mv"]) == pytest.approx(1000.0, abs=3.0)


def test_post_script_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    set_corner(monkeypatch, tmp_path, "0.5")
    assert loop.main(["lc", "--start", "0"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", "tests/cases")
    assert loop.main(["dc", "--start", "0", "--file", "loop_garbled.txt"]) == 1
    write_loop_file(tmp_path / "loop.txt", pwm(16, 12, 12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VIN")
    assert loop.main(["dc", "--start", "0"]) == 1


def test_sine_post_script_needs_the_nominal_rate(tmp_path, monkeypatch, capsys):
    set_corner(monkeypatch, tmp_path, "0")
    bits = np.random.default_rng(3).random(8300) > 0.5
    write_loop_file(tmp_path / "loop.txt", bits)
    assert loop.main(["sine", "--start", "0", "--samples", "8192", "--rate", str(FCLK)]) == 0
    assert "sndr_db" in capsys.readouterr().out
    assert loop.main(["sine", "--start", "0", "--samples", "8192", "--rate", str(FCLK / 2)]) == 1
    with pytest.raises(SystemExit):
        loop.main(["sine", "--start", "0", "--samples", "8192"])
