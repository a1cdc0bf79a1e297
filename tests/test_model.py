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


def dc_mean(binary, params, vin):
    directory, vvp = binary
    _, bits = model.run(vvp, directory, "dc", params=params, range=1, period=1, trel=5.5, start=2000, stop=30000,
                        vin=vin)
    return bitstream.triangle_mean(bits, 1.0)


# vos1 is the integ1 deck's vsd - vod/a1: the loop nulls vsd, so the mean moves by -2 vos1, as bench offset reads
@pytest.mark.parametrize("vin", [-0.5, 0.0, 0.5])
def test_offset_moves_mean_by_minus_twice_vos1(binary, tmp_path, vin):
    planted = tmp_path / "vos1.params"
    planted.write_text(open(FAST).read() + "vos1 0.005\n")
    shift = dc_mean(binary, str(planted), vin) - dc_mean(binary, FAST, vin)
    assert shift == pytest.approx(-0.010, abs=0.5e-3)


def record_bits(binary, name, text):
    directory, vvp = binary
    params = os.path.join(directory, name + ".params")
    with open(params, "w") as out:
        out.write(text)
    _, bits = model.run(vvp, directory, name, params=params, range=0, amp=model.TONE_V, ftone=model.TONE_HZ,
                        every=0, samples=65536, start=20000)
    return bits


# dac edge jitter sigma is white charge 2 Vs sigma an edge, unshaped in band: one-sided density
# 2 r (2 Vs sigma)^2 for r edges a second, over the 244 noise bins of 244 Hz that sndr counts at F = 8.
# 3 ns gives 34.7 dB against 63.4 dB without it. the lag 0 path must carry it as the lagged one does.
@pytest.mark.parametrize("lags", ["", "lag1 5e-9\n", "lag1 5e-9\nlag2 5e-9\n"])
def test_dac_jitter_noise_known_answer(binary, lags):
    sigma, rate = 3e-9, 16e6
    clean = record_bits(binary, "clean", lags)
    jittered = record_bits(binary, "jittered", lags + f"jitter {sigma:g}\n")
    assert not np.array_equal(clean, jittered)
    edges = np.count_nonzero(np.diff(jittered.astype(int))) / (len(jittered) / rate)
    noise_bins = int(model.BAND_HZ * len(jittered) / rate) - spectrum.DC_BINS + 1 - (2 * spectrum.SIGNAL_BINS + 1)
    jitter_noise = 2 * edges * (2 * 1.0 * sigma) ** 2 * noise_bins * rate / len(jittered)
    tone = model.TONE_V ** 2 / 2
    clean_noise = tone / 10 ** (spectrum.sndr(bitstream.levels(clean, 1.0), rate, model.BAND_HZ)[0] / 10)
    total = tone / 10 ** (spectrum.sndr(bitstream.levels(jittered, 1.0), rate, model.BAND_HZ)[0] / 10)
    assert 10 * np.log10((total - clean_noise) / jitter_noise) == pytest.approx(0.0, abs=1.0)


def test_reset_start_repeats(binary):
    directory, vvp = binary
    first = model.run(vvp, directory, "a", range=0, start=4000, stop=24000)
    second = model.run(vvp, directory, "b", range=0, start=4000, stop=24000)
    assert np.array_equal(first[1], second[1])


# reset holds both integrators at their reset states, which start rst_delay after the releasing clk edge:
# ideal integrators reach v1 = 0.1 + w1 Vs t and v2 = 0.2 + w2 ((0.1 + Vs) t + w1 Vs t^2 / 2) at the first
# sampling edge, t = 2 Ts + ck_delay - rst_delay = 62.2 ns after the release
def test_release_to_first_sample(binary, tmp_path):
    directory, vvp = binary
    params = tmp_path / "start.params"
    params.write_text("v1_reset 0.1\nv2_reset 0.2\nck_delay 0.4e-9\nrst_delay 0.7e-9\n")
    trace = tmp_path / "trace.txt"
    model.run(vvp, directory, "start", params=params, range=0, start=4000, stop=4100, trace=trace)
    first = [line.split() for line in open(trace) if line.split()[1] in ("s0", "s1")][0]
    t = 62.2e-9
    assert float(first[0]) == pytest.approx(380.4, abs=1e-3)
    assert float(first[3]) == pytest.approx(0.1 + 2e6 * t, abs=1e-6)
    assert float(first[5]) == pytest.approx(0.2 + 4e6 * (1.1 * t + 2e6 * t ** 2 / 2), abs=1e-6)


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
    "t_first_sample": 380.65e-9, "t_release": 318.43e-9, "missed_r1": 0, "missed_r0": 0,
}


def test_parameters_take_sizes_and_clock_phase():
    p = model.model_parameters(FIGURES)
    assert p["w1x"] == 2.1e6 and p["w2y"] == 3.8e6
    assert p["dac_hi"] == 0.98 and p["dac_lo"] == -0.99 and p["dac2_lo"] == -0.96
    assert p["v1_reset"] == 0.18 and p["v2_reset"] == 0.21
    assert p["th_r1_yp"] == -0.31 and p["delay_rise"] == 18e-9 and p["delay_fall"] == 17e-9
    assert p["ck_delay"] == pytest.approx(0.4e-9)
    assert p["rst_delay"] == pytest.approx(0.68e-9)


@pytest.mark.parametrize("key", ["lag2", "missed_r1", "missed_r0", "th_r0_ym"])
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


@pytest.mark.parametrize("tap", ["r1", "r0"])
def test_parameters_missed_ramp_fails(tap):
    with pytest.raises(DataError):
        model.model_parameters(dict(FIGURES, **{f"missed_{tap}": 1}))


# the short bench reads the range 1 tap alone; the model keeps its own range 0 thresholds
def test_parameters_of_one_tap():
    figures = {key: value for key, value in FIGURES.items() if "r0" not in key}
    p = model.model_parameters(figures, taps=("r1",))
    assert p["th_r1_ym"] == 0.33 and "th_r0_yp" not in p
    with pytest.raises(DataError):
        model.model_parameters(dict(figures, missed_r1=2), taps=("r1",))


# the transistor figures planted 5% and -4% off the model's own: the comparison reads exactly that, range by range
def test_lc_comparison_of_planted_frequencies(binary, tmp_path):
    directory, vvp = binary
    ideal = tmp_path / "ideal.params"
    ideal.write_text("")
    f8 = model.lc_frequency(vvp, directory, str(ideal), range_sel=0)
    f16 = model.lc_frequency(vvp, directory, str(ideal), range_sel=1)
    assert abs(f16 / f8 - 1) > 0.01
    out = model.lc_comparison(vvp, directory, str(ideal), {"lc_freq": f8 / 1.05, "lc32_freq": f16 / 0.96})
    assert out["lc_error_pct"] == pytest.approx(5.0, abs=1e-9)
    assert out["lc16_error_pct"] == pytest.approx(-4.0, abs=1e-9)
    assert out["lc16_transistor_mhz"] == pytest.approx(f16 / 0.96 / 1e6)


@pytest.mark.parametrize("figures", [{"lc_freq": 1.8e6}, {"lc_freq": 1.8e6, "lc32_freq": 0.0}])
def test_lc_comparison_without_transistor_figure_fails(binary, tmp_path, figures):
    directory, vvp = binary
    ideal = tmp_path / "ideal.params"
    ideal.write_text("")
    with pytest.raises(DataError):
        model.lc_comparison(vvp, directory, str(ideal), figures)


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([2.0, -3.0, 1.0], -3.0),
                                              ([-1.0, 2.5], 2.5), ([2.5, -1.0], 2.5)])
def test_worst_keeps_sign_of_largest_magnitude(values, expected):
    assert model.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(DataError):
        model.worst([])


def test_start_states_fixed_and_nested():
    p = {"v1_reset": 0.15, "v2_reset": 0.19}
    states = model.start_states(p, 16)
    assert states[0] == {"v1_reset": 0.15, "v2_reset": 0.19, "seed": 1}
    assert [s["seed"] for s in states] == list(range(1, 17))
    assert model.start_states(p, 4) == states[:4]
    assert states == model.start_states(dict(p), 16)
    for key in ("v1_reset", "v2_reset"):
        moves = [s[key] - p[key] for s in states[1:]]
        assert max(abs(m) for m in moves) <= model.START_SPREAD_V
        assert max(moves) > 0.1 and min(moves) < -0.1


def params_file(path):
    return {line.split()[0]: float(line.split()[1]) for line in open(path)}


# a stand-in for the model's beat: mean f = 1 / (100 (delay_rise + 3 delay_fall)) (1 + v1_reset) (1 + range),
# which each start state and range moves, so a shift missing on one edge, with the wrong sign or against another
# state shows; the first window 1 / (100 (3 delay_rise + delay_fall)) apart from it, and the windows +-10 %
def fake_beat(calls):
    def lc_beat(binary, directory, params, name, range_sel=0, seed=1, stop=model.BEAT_STOP_S, beat_period=True):
        p = params_file(params)
        calls.append((name, range_sel, seed, p["v1_reset"], p["v2_reset"]))
        scale = (1 + p["v1_reset"]) * (1 + range_sel)
        mean = scale / (100 * (p["delay_rise"] + 3 * p["delay_fall"]))
        return {"mean": mean, "first": scale / (100 * (3 * p["delay_rise"] + p["delay_fall"])),
                "min": 0.9 * mean, "max": 1.1 * mean, "period": 1e-4 * (1 + p["v1_reset"])}
    return lc_beat


def test_delay_shifts_known_answer(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "lc_beat", fake_beat(calls))
    p = {"delay_rise": 16e-9, "delay_fall": 18e-9, "v1_reset": 0.15, "v2_reset": 0.19}
    states = model.start_states(p, 3)
    nominal, shifts = model.delay_shifts("vvp", str(tmp_path), p, 1, states)
    assert nominal[0]["mean"] == pytest.approx(2 * 1.15 / (100 * 70e-9))
    assert nominal[1]["mean"] == pytest.approx(2 * (1 + states[1]["v1_reset"]) / (100 * 70e-9))
    assert shifts["p2"] == pytest.approx([100 * (70 / 78 - 1)] * 3)
    assert shifts["m2"] == pytest.approx([100 * (70 / 62 - 1)] * 3)
    assert shifts["p2_first"] == pytest.approx([100 * (66 / 74 - 1)] * 3)
    assert shifts["m2_first"] == pytest.approx([100 * (66 / 58 - 1)] * 3)
    assert [c[2:] for c in calls[::3]] == [(s["seed"], pytest.approx(s["v1_reset"], abs=1e-9),
                                            pytest.approx(s["v2_reset"], abs=1e-9)) for s in states]
    assert len(calls) == 9 and all(c[1] == 1 for c in calls)


# the lowest and highest window over the start states in either order, the rest from the measured state
@pytest.mark.parametrize("order", [1, -1])
def test_beat_figures_take_extremes_over_states(order):
    nominal = [{"mean": 2.0e6, "first": 2.1e6, "min": 1.8e6, "max": 2.3e6, "period": 160e-6},
               {"mean": 1.9e6, "first": 1.7e6, "min": 1.6e6, "max": 2.2e6, "period": 300e-6},
               {"mean": 2.1e6, "first": 2.4e6, "min": 1.9e6, "max": 2.5e6, "period": 90e-6}]
    shifts = {"p2": [1.0, -4.0, 2.0], "m2": [3.0, 0.5, -1.0], "p2_first": [-7.0, 1.0, 2.0], "m2_first": [0.0, 0.0, 9.0]}
    measured = nominal[0]
    if order < 0:
        nominal = [nominal[0]] + nominal[:0:-1]
        shifts = {key: [v[0]] + v[:0:-1] for key, v in shifts.items()}
    out = model.beat_figures("lc16", nominal, shifts)
    assert out["lc16_beat_min_mhz"] == pytest.approx(1.6) and out["lc16_beat_max_mhz"] == pytest.approx(2.5)
    assert out["lc16_beat_mean_mhz"] == measured["mean"] / 1e6 and out["lc16_beat_first_mhz"] == 2.1
    assert out["lc16_beat_us"] == pytest.approx(160.0)
    assert out["lc16_delay_p2_pct"] == -4.0 and out["lc16_delay_m2_pct"] == 3.0
    assert out["lc16_delay_p2_first_pct"] == -7.0 and out["lc16_delay_m2_first_pct"] == 9.0


def test_measure_prints_worst_delay_shifts_of_both_ranges(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model, "lc_beat", fake_beat(calls))
    monkeypatch.setattr(model, "lc_frequency", lambda *args, **kwargs: 1.8e6)
    monkeypatch.setattr(model, "compile_model", lambda directory: "vvp")
    monkeypatch.setattr(model, "sndr", lambda *args, **kwargs: 60.0)
    monkeypatch.setattr(model, "sine_bench", lambda *args, **kwargs: 60.0)
    out = model.measure(str(tmp_path), dict(FIGURES, lc_freq=1.8e6, lc32_freq=1.9e6))
    # delays 18 and 17 ns: 69 ns against 77 and 61 ns on the mean, 71 against 79 and 63 on the first window
    for label in ("lc", "lc16"):
        assert out[f"{label}_delay_p2_pct"] == pytest.approx(100 * (69 / 77 - 1))
        assert out[f"{label}_delay_m2_pct"] == pytest.approx(100 * (69 / 61 - 1))
        assert out[f"{label}_delay_p2_first_pct"] == pytest.approx(100 * (71 / 79 - 1))
        assert out[f"{label}_delay_m2_first_pct"] == pytest.approx(100 * (71 / 63 - 1))
    assert out["lc16_beat_mean_mhz"] == pytest.approx(2 * out["lc_beat_mean_mhz"])
    shifted = [c for c in calls if c[0].startswith("delay_")]
    assert len(shifted) == len(calls) == 2 * 3 * model.DELAY_STATES
    assert {c[2] for c in shifted} == set(range(1, model.DELAY_STATES + 1))