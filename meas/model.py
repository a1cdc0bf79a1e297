import argparse
import os
import subprocess
import sys

import numpy as np

from meas import beat, bitstream, model_params, spectrum
from meas.wrdata import DataError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "rtl", "pwsdm_model.sv"), os.path.join(ROOT, "bench", "model_tb.sv")]

# -10 dBFS of the 1 V full scale; bin 41 of both records, near 10 kHz
TONE_V = 0.3162
TONE_HZ = 41 * 16e6 / 65536
BAND_HZ = 62.5e3
RECORDS = {"f8": (0, 16e6, 65536), "f16": (1, 32e6, 131072)}
SWEEP_DBFS = [-60, -40, -20, -10, -6, -3, -2]
DC_INPUTS = [-0.8, -0.5, -0.2, 0.2, 0.5, 0.8]
SPREAD_SEEDS = [1, 2, 3, 4]
SINE_SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
# assumed, not measured: ngspice has no clock jitter
JITTER_S = 10e-12
CLK_PERIOD_S = 31.25e-9
CLK_MID_RISE_S = 5.25e-9

RANGE_KEYS = {
    "r1": ["th_r1_yp", "th_r1_ym"],
    "r0": ["th_r0_yp", "th_r0_ym"],
}
MODEL_KEYS = [
    "w1x", "w1y", "w2x", "w2y", "a1", "a2", "lag1", "lag2", "lag_comp", "vos1", "en1",
    "dac_hi", "dac_lo", "dac2_hi", "dac2_lo", "delay_rise", "delay_fall",
    "v1_reset", "v2_reset",
]
# read from the block runs but not passed to the model
CHECK_KEYS = ["t_first_sample", "t_release"]


def model_parameters(figures, taps=("r1", "r0")):
    """Block-run figures to the model's parameters, in its own signs; a tap left out keeps the model's default."""
    wanted = MODEL_KEYS + CHECK_KEYS + [key for tap in taps for key in RANGE_KEYS[tap] + [f"missed_{tap}"]]
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise DataError("block runs lack " + ", ".join(missing))
    p = {key: float(figures[key]) for key in MODEL_KEYS + [key for tap in taps for key in RANGE_KEYS[tap]]}
    for tap in taps:
        if figures[f"missed_{tap}"] != 0:
            raise DataError(f"a comparator trip fell outside its ramp at {tap}: the thresholds are not measured")
    # the model integrates x - y with positive rates; the dac and reset levels keep their sizes
    for key in ("w1x", "w1y", "w2x", "w2y", "dac_hi", "dac2_hi", "v1_reset", "v2_reset"):
        p[key] = abs(p[key])
    for key in ("dac_lo", "dac2_lo"):
        p[key] = -abs(p[key])
    for tap in taps:
        if not p[f"th_{tap}_yp"] < p[f"th_{tap}_ym"]:
            raise DataError(f"threshold at +Vs not below the one at -Vs for {tap}: no hysteresis")
    for key in ("a1", "a2", "delay_rise", "delay_fall"):
        if not p[key] > 0:
            raise DataError(f"{key} = {p[key]:g} is not positive")
    # a lag outside 0 to 20 ns is a phase read off the wrong branch
    for key in ("lag1", "lag2", "lag_comp"):
        if not 0 < p[key] < 20e-9:
            raise DataError(f"{key} = {p[key]:g} s is outside 0 to 20 ns")
    # sampling and release as phases of the clk edge, so the model's first interval is the transistors'
    p["ck_delay"] = (float(figures["t_first_sample"]) - CLK_MID_RISE_S) % CLK_PERIOD_S
    p["rst_delay"] = (float(figures["t_release"]) - CLK_MID_RISE_S) % CLK_PERIOD_S
    p["jitter"] = JITTER_S
    return p


def write_parameters(path, p):
    with open(path, "w") as out:
        for key, value in p.items():
            out.write(f"{key} {value:.9g}\n")


def compile_model(directory):
    binary = os.path.join(directory, "model.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", binary] + SOURCES, check=True)
    return binary


def read_bits(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DataError(f"{path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isin(data[:, 1], (0, 1))):
        raise DataError(f"{path} is not a list of times and bits")
    return data[:, 0] * 1e-9, data[:, 1] > 0.5


def run(binary, directory, name, **plusargs):
    out = os.path.join(directory, name + ".txt")
    args = ["vvp", "-n", binary, f"+out={out}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    subprocess.run(args, check=True, stdout=subprocess.DEVNULL, cwd=directory)
    return read_bits(out)


def sndr(binary, directory, params, record, amplitude, name=None, tone=TONE_HZ, seed=1):
    range_sel, rate, samples = RECORDS[record]
    _, bits = run(binary, directory, name or f"sndr_{record}", params=params, range=range_sel, amp=amplitude,
                  ftone=tone, every=0, samples=samples, start=20000, seed=seed)
    if len(bits) != samples:
        raise DataError(f"{len(bits)} samples, {samples} wanted")
    return spectrum.sndr(bitstream.levels(bits, 1.0), rate, BAND_HZ)[0]


def lc_frequency(binary, directory, params, vin=0.0, name="model_lc", range_sel=0, seed=1):
    # the lc benches' window: reset released at 270.625 ns, counted from 4 us to 24 us
    times, bits = run(binary, directory, name, params=params, range=range_sel, vin=vin, start=4000, stop=24000,
                      seed=seed)
    return bitstream.frequency(times, bits)


# the beat of the zero-input limit cycle: 50 windows of 20 us from 4 us, 1 ms in all
BEAT_START_S = 4e-6
BEAT_STOP_S = 1004e-6


def lc_beat(binary, directory, params, name, range_sel=0, seed=1, stop=BEAT_STOP_S, beat_period=True):
    """Mean, first, lowest and highest window and beat period of the zero-input limit cycle from BEAT_START_S."""
    times, bits = run(binary, directory, name, params=params, range=range_sel, vin=0.0,
                      start=round(BEAT_START_S * 1e9), stop=round(stop * 1e9, 3), seed=seed)
    return beat.summary(times, bits, BEAT_START_S, stop, beat=beat_period)


# start states: the measured reset state with seed 1 first, then draws uniform within +-0.2 V of it, the
# reset state's own spread over the corners, each with the next model seed
START_SEED = 20261223
START_SPREAD_V = 0.2
DELAY_STATES = 4
DELAY_SHIFT_S = 2e-9


def start_states(p, count):
    draws = np.random.default_rng(START_SEED).uniform(-START_SPREAD_V, START_SPREAD_V, size=(count, 2))
    draws[0] = 0.0
    return [{"v1_reset": p["v1_reset"] + float(dv1), "v2_reset": p["v2_reset"] + float(dv2), "seed": index + 1}
            for index, (dv1, dv2) in enumerate(draws)]


def worst(values):
    """Largest magnitude, sign kept; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise DataError("no value to take the worst of")
    return max(values, key=abs)


def delay_shifts(binary, directory, p, range_sel, states, label="lc"):
    """The beat at the measured delay and the shift in % of its 1 ms mean and of its first window with both
    edges 2 ns later and earlier, a start state each."""
    nominal, shifts = [], {"p2": [], "m2": [], "p2_first": [], "m2_first": []}
    for state in states:
        start = {key: state[key] for key in ("v1_reset", "v2_reset")}
        found = {}
        for shift, sign in (("n", 0), ("p2", 1), ("m2", -1)):
            name = f"{label}_s{state['seed']}_{shift}"
            params = os.path.join(directory, name + ".params")
            write_parameters(params, dict(p, **start, delay_rise=p["delay_rise"] + sign * DELAY_SHIFT_S,
                                          delay_fall=p["delay_fall"] + sign * DELAY_SHIFT_S))
            found[shift] = lc_beat(binary, directory, params, name, range_sel, state["seed"])
        nominal.append(found["n"])
        for shift in ("p2", "m2"):
            shifts[shift].append(100.0 * (found[shift]["mean"] / found["n"]["mean"] - 1.0))
            shifts[shift + "_first"].append(100.0 * (found[shift]["first"] / found["n"]["first"] - 1.0))
    return nominal, shifts


def beat_figures(label, nominal, shifts):
    """The measured start state's mean, first window and beat period, the lowest and highest window over
    every start state, and the worst shifts, in MHz, us and %."""
    out = {f"{label}_beat_mean_mhz": nominal[0]["mean"] / 1e6,
           f"{label}_beat_first_mhz": nominal[0]["first"] / 1e6,
           f"{label}_beat_min_mhz": min(s["min"] for s in nominal) / 1e6,
           f"{label}_beat_max_mhz": max(s["max"] for s in nominal) / 1e6,
           f"{label}_beat_us": nominal[0]["period"] * 1e6}
    for shift in ("p2", "m2"):
        out[f"{label}_delay_{shift}_pct"] = worst(shifts[shift])
        out[f"{label}_delay_{shift}_first_pct"] = worst(shifts[shift + "_first"])
    return out


# model against the transistor loops from the same reset and window: 16 MHz (F = 8) and 32 MHz (F = 16)
LC_RUNS = {"lc": ("lc_freq", 0), "lc16": ("lc32_freq", 1)}


def lc_comparison(binary, directory, params, figures):
    out = {}
    for label, (figure, range_sel) in LC_RUNS.items():
        if figure not in figures:
            raise DataError(f"block runs lack {figure}")
        transistor = float(figures[figure])
        if not transistor > 0:
            raise DataError(f"{figure} = {transistor:g} is not a frequency")
        # model_lc.txt beside the loop decks' own lc.txt and lc32.txt, which it must not overwrite
        model_hz = lc_frequency(binary, directory, params, name=f"model_{label}", range_sel=range_sel)
        out[f"{label}_model_mhz"] = model_hz / 1e6
        out[f"{label}_transistor_mhz"] = transistor / 1e6
        out[f"{label}_error_pct"] = 100.0 * (model_hz / transistor - 1.0)
    return out


def sine_bench(binary, directory, params, seed=1):
    # the sine bench's stimulus and record: 19.53 kHz from the release, 8192 samples after 6.3 us
    _, bits = run(binary, directory, f"sine_{seed}", params=params, range=1, amp=TONE_V, ftone=19531.25,
                  start=6300, samples=8192, seed=seed)
    return spectrum.sndr(bitstream.levels(bits, 1.0), 32e6, BAND_HZ)[0]


def prepare(directory, figures, taps=("r1", "r0")):
    p = model_parameters(figures, taps)
    params = os.path.join(directory, "model.params")
    write_parameters(params, p)
    return p, params, compile_model(directory)


def measure(directory, figures):
    p, params, binary = prepare(directory, figures)
    out = {}
    out["sndr_f8_db"] = sndr(binary, directory, params, "f8", TONE_V)
    out["sndr_f16_db"] = sndr(binary, directory, params, "f16", TONE_V)
    out.update(lc_comparison(binary, directory, params, figures))
    states = start_states(p, DELAY_STATES)
    for label, (_, range_sel) in LC_RUNS.items():
        out.update(beat_figures(label, *delay_shifts(binary, directory, p, range_sel, states, "delay_" + label)))
    for vin in DC_INPUTS:
        label = f"{'m' if vin < 0 else 'p'}{abs(vin):g}".replace(".", "p")
        out[f"lc_vin_{label}_mhz"] = lc_frequency(binary, directory, params, vin, "lc_vin_" + label) / 1e6
    # the spread of each estimate over the noise and jitter draws
    for record in RECORDS:
        values = [out[f"sndr_{record}_db"]] + [
            sndr(binary, directory, params, record, TONE_V, f"sndr_{record}_{seed}", seed=seed)
            for seed in SPREAD_SEEDS[1:]]
        out[f"sndr_{record}_min_db"] = min(values)
        out[f"sndr_{record}_max_db"] = max(values)
    values = [sine_bench(binary, directory, params, seed) for seed in SINE_SEEDS]
    out["sndr_sine_db"] = values[0]
    out["sndr_sine_min_db"] = min(values)
    out["sndr_sine_max_db"] = max(values)
    for record in RECORDS:
        for dbfs in SWEEP_DBFS:
            name = f"sweep_{record}_m{-dbfs}"
            out[name + "_db"] = sndr(binary, directory, params, record, 10 ** (dbfs / 20), name)
    out["ck_delay_ns"] = 1e9 * p["ck_delay"]
    out["w1_mrad_s"] = p["w1x"] / 1e6
    out["w2_mrad_s"] = p["w2x"] / 1e6
    out["en1_nv"] = p["en1"] * 1e9
    return out


def measure_short(directory, figures):
    _, params, binary = prepare(directory, figures, taps=("r1",))
    return {"sndr_f16_db": sndr(binary, directory, params, "f16", TONE_V)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--figures", help="block-run figures as name = value lines, in place of the runs")
    parser.add_argument("--short", action="store_true",
                        help="F = 16 alone, from a short loop and the range 1 comparator deck")
    args = parser.parse_args(argv)
    directory = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    if args.short:
        decks, settings, cycles = ("loop", "comp_r1", "integ1", "integ2"), {"loop": model_params.SHORT_LOOP}, False
    else:
        decks, settings, cycles = tuple(model_params.DECKS), None, True
    try:
        if args.figures:
            wanted = [name for deck in decks for name in model_params.DECKS[deck]]
            if cycles:
                wanted += [model_params.LIMIT_CYCLES[deck][1] for deck in decks if deck in model_params.LIMIT_CYCLES]
            with open(args.figures) as log:
                figures = model_params.parse(log.read(), args.figures, wanted)
        else:
            figures = model_params.run(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       decks, settings, limit_cycles=cycles)
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        out = measure_short(directory, figures) if args.short else measure(directory, figures)
    except (DataError, model_params.RunError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
