import os
import re

import numpy as np
import pytest

from meas import bitstream, model, spectrum
from meas.wrdata import DataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAST = os.path.join(ROOT, "tests", "cases", "model_fast_clock.params")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    directory = str(tmp_path_factory.mktemp("model"))
    return directory, model.compile_model(directory)


def ideal_sndr(binary, record):
    directory, vvp = binary
    range_sel, rate, samples = model.RECORDS[record]
    _, bits = model.run(vvp, directory, record, range=range_sel, amp=model.TONE_V, ftone=model.TONE_HZ,
                        every=0, samples=samples, start=20000)
    return spectrum.sndr(bitstream.levels(bits, 1.0), rate, model.BAND_HZ)[0]


# eq. 10 of the source paper at -10 dBFS
@pytest.mark.parametrize("record, expected", [("f8", 63.2), ("f16", 69.2)])
def test_eq10(binary, record, expected):
    assert abs(ideal_sndr(binary, record) - expected) <= 1.5


def fast_frequency(binary, vin):
    directory, vvp = binary
    times, bits = model.run(vvp, directory, "fast", params=FAST, range=1, period=1, trel=5.5, start=2000,
                            stop=30000, vin=vin)
    return bitstream.frequency(times, bits)


# eq. 8: 2 MHz with h = 0.5, sampled at 1 GHz
def test_eq8(binary):
    assert abs(fast_frequency(binary, 0.0) / 2e6 - 1) <= 0.02


@pytest.mark.parametrize("vin", [0.2, 0.4, 0.6, 0.8])
def test_frequency_falls_with_input(binary, vin):
    ratio = fast_frequency(binary, vin) / fast_frequency(binary, 0.0)
    assert abs(ratio / (1 - vin ** 2) - 1) <= 0.02


def test_mean_follows_dc_input(binary):
    directory, vvp = binary
    times, bits = model.run(vvp, directory, "dc", params=FAST, range=1, period=1, trel=5.5, start=2000,
                            stop=30000, vin=-0.5)
    assert abs(bitstream.triangle_mean(bits, 1.0) + 0.5) < 0.01


def test_reset_start_repeats(binary):
    directory, vvp = binary
    first = model.run(vvp, directory, "a", range=0, start=4000, stop=24000)
    second = model.run(vvp, directory, "b", range=0, start=4000, stop=24000)
    assert np.array_equal(first[1], second[1])


# the lc benches release reset on a falling clk edge: 20.625 ns + k 31.25 ns
@pytest.mark.parametrize("deck", ["lc8", "lc16", "sine"])
def test_benches_release_on_falling_edge(deck):
    text = open(os.path.join(ROOT, "bench", deck + ".sp")).read()
    trel = float(re.search(r"trel=([0-9.]+)n", text).group(1))
    assert (trel - 20.625) % 31.25 == pytest.approx(0.0)


FIGURES = {
    "w1x": -2.1e6, "w1y": 1.9e6, "w2x": 4.2e6, "w2y": -3.8e6, "a1": 3000.0, "a2": 400.0,
    "lag1": 5.8e-9, "lag2": 5.5e-9, "lag_comp": 1e-9, "vos1": 1e-4, "en1": 1e-7,
    "th_r1_yp": -0.31, "th_r1_ym": 0.33, "th_r0_yp": -0.24, "th_r0_ym": 0.26,
    "dac_hi": -0.98, "dac_lo": 0.99, "dac2_hi": 0.97, "dac2_lo": -0.96,
    "delay_rise": 18e-9, "delay_fall": 17e-9, "v1_reset": -0.18, "v2_reset": 0.21,
    "t_first_sample": 380.65e-9, "missed_windows": 0,
}


def test_parameters_take_sizes_and_clock_phase():
    p = model.model_parameters(FIGURES)
    assert p["w1x"] == 2.1e6 and p["w2y"] == 3.8e6
    assert p["dac_hi"] == 0.98 and p["dac_lo"] == -0.99 and p["dac2_lo"] == -0.96
    assert p["v1_reset"] == 0.18 and p["v2_reset"] == 0.21
    assert p["th_r1_yp"] == -0.31 and p["delay_rise"] == 18e-9 and p["delay_fall"] == 17e-9
    assert p["ck_delay"] == pytest.approx(0.4e-9)


@pytest.mark.parametrize("key", ["lag2", "missed_windows"])
def test_parameters_missing_figure_fails(key):
    figures = dict(FIGURES)
    del figures[key]
    with pytest.raises(DataError):
        model.model_parameters(figures)


@pytest.mark.parametrize("tap", ["r1", "r0"])
def test_parameters_swapped_thresholds_fail(tap):
    figures = dict(FIGURES)
    figures[f"th_{tap}_yp"], figures[f"th_{tap}_ym"] = figures[f"th_{tap}_ym"], figures[f"th_{tap}_yp"]
    with pytest.raises(DataError):
        model.model_parameters(figures)


def test_garbled_bits_fail(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1.0 1\n2.0 x\n")
    with pytest.raises(DataError):
        model.read_bits(str(path))
    path.write_text("1.0 1\n2.0 2\n")
    with pytest.raises(DataError):
        model.read_bits(str(path))


@pytest.mark.parametrize("lag", [-1e-9, 0.0, 0.5e-6])
def test_parameters_lag_off_branch_fails(lag):
    figures = dict(FIGURES, lag_comp=lag)
    with pytest.raises(DataError):
        model.model_parameters(figures)


def test_parameters_missed_ramp_fails():
    with pytest.raises(DataError):
        model.model_parameters(dict(FIGURES, missed_windows=1))
