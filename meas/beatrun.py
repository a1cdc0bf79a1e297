import argparse
import os
import subprocess
import sys

import numpy as np

from meas import beat, bitstream, model, printed, stepref
from meas.wrdata import DataError, read

# the long transistor runs at zero input: bench and corner, the band's top and bottom
POINTS = (("lc8", "ff_hot"), ("lc16", "ff_hot"), ("lc8", "ss_cold"))
RANGE = {"lc8": 0, "lc16": 1}
START_S = 4e-6
LEAST_S = 200e-6
BAND_HZ = (1.4e6, 2.8e6)


def stop_time(beat_s, width=beat.WINDOW_S, least=LEAST_S, start=START_S):
    """One beat period and one window, at least least, from start, up to the next whole us."""
    return start + np.ceil(max(least, beat_s + width) * 1e6 - 1e-6) * 1e-6


def point_name(bench, corner):
    return f"{bench}_{corner}"


def model_record(binary, out, figures_path, bench, stop, name, beat_period=True):
    """The model with the parameters of figures_path from the measured reset state, seed 1, up to stop."""
    p = model.model_parameters(printed.figures(open(figures_path).read(), figures_path))
    params = os.path.join(out, f"{name}.params")
    model.write_parameters(params, p)
    return model.lc_beat(binary, out, params, name, RANGE[bench], seed=1, stop=stop, beat_period=beat_period)


def decks(out):
    """Each point's deck with its stop time from the model's beat period at its corner, and their config."""
    os.makedirs(out, exist_ok=True)
    binary = model.compile_model(os.path.abspath(out))
    benches, stops = [], []
    for bench, corner in POINTS:
        name = point_name(bench, corner)
        found = model_record(binary, os.path.abspath(out), f"{out}/figures.{corner}.txt", bench,
                             model.BEAT_STOP_S, f"model_{name}_1ms")
        stop = stop_time(found["period"])
        stops.append(f"{name} {found['period']:.6g} {stop:.6g}")
        deck = open(f"bench/{bench}.sp").read()
        with open(f"{out}/{name}.sp", "w") as f:
            f.write(stepref.stopped(deck, f"{stop * 1e6:g}u"))
        benches.append(stepref.bench_entry(name, f"{out}/{name}.sp", f"python3 -m meas.loop lc --start {START_S:g}",
                                           300))
    stepref.write_config(f"{out}/beat.toml", benches)
    with open(f"{out}/stops.txt", "w") as f:
        f.write("\n".join(stops) + "\n")
    with open(f"{out}/points.txt", "w") as f:
        f.write("".join(f"{point_name(bench, corner)} {corner}\n" for bench, corner in POINTS))


def transistor_record(folder):
    data = read(stepref.one(folder, "loop.txt"), {"time": "time", "clk": "v(clk)", "bs": "v(bs)"})
    vdd = float(np.max(data["clk"]))
    times, bits = bitstream.clock_samples(data["time"], data["clk"], data["bs"], vdd / 2, START_S)
    post = printed.figures(open(stepref.one(folder, "post.log")).read(), "post log", every_line=True)
    if "against" not in post:
        raise DataError(f"no figure against in {folder}")
    return times, bits, int(post["against"])


def table(out):
    """Window by window, the transistors against the model with that corner's parameters."""
    binary = model.compile_model(os.path.abspath(out))
    stops = {}
    for line in open(f"{out}/stops.txt"):
        name, beat_s, stop = line.split()
        stops[name] = float(beat_s), float(stop)
    lines, ok = [], True
    for bench, corner in POINTS:
        name = point_name(bench, corner)
        try:
            beat_s, stop = stops[name]
            times, bits, against = transistor_record(f"{out}/{name}")
            end = START_S + np.floor((stop - START_S) / beat.WINDOW_S + 1e-9) * beat.WINDOW_S
            # the span holds one beat, too short to read a period from: the model's 1 ms period stands
            tr = beat.summary(times, bits, START_S, end, beat=False)
            mo = model_record(binary, os.path.abspath(out), f"{out}/figures.{corner}.txt", bench, end,
                              f"model_{name}", beat_period=False)
        except (DataError, KeyError, OSError) as error:
            lines += [f"{name}: failed: {error}", ""]
            ok = False
            continue
        lines.append(f"{name}: {START_S * 1e6:g} to {end * 1e6:g} us, {len(tr['windows'])} windows of "
                     f"{beat.WINDOW_S * 1e6:g} us, model beat period over 1 ms {beat_s * 1e6:.0f} us, "
                     f"decisions against the preamp {against}")
        lines.append(f"{'MHz':<12} {'mean':>7} {'lowest':>7} {'highest':>7}")
        for label, s in (("transistors", tr), ("model", mo)):
            lines.append(f"{label:<12} {s['mean'] / 1e6:>7.3f} {s['min'] / 1e6:>7.3f} {s['max'] / 1e6:>7.3f}")
        lines.append("window from us, transistors / model MHz: " + ", ".join(
            f"{(START_S + k * beat.WINDOW_S) * 1e6:g} {a / 1e6:.3f} / {b / 1e6:.3f}"
            for k, (a, b) in enumerate(zip(tr["windows"], mo["windows"]))))
        outside = [k for k, f in enumerate(tr["windows"]) if not BAND_HZ[0] <= f <= BAND_HZ[1]]
        lines.append(f"transistor windows outside {BAND_HZ[0] / 1e6:g} to {BAND_HZ[1] / 1e6:g} MHz: {len(outside)}")
        lines.append("")
    return lines, ok


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("action", choices=["corners", "decks", "table"])
    parser.add_argument("--out", default="build/beat")
    args = parser.parse_args(argv)
    if args.action == "corners":
        print(" ".join(sorted({corner for _, corner in POINTS})))
        return 0
    try:
        if args.action == "decks":
            decks(args.out)
            return 0
        lines, ok = table(args.out)
    except (DataError, OSError, subprocess.CalledProcessError) as error:
        print(f"beatrun: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
