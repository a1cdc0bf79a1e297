import argparse
import csv
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# run as doc/plots.py, so the project's root is not on the path
sys.path.insert(0, ROOT)

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from meas import bitstream, model, spectrum, wrdata
from meas.wrdata import DataError

LIMITS = os.path.join(ROOT, "signoff", "pwsdm.limits.toml")
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
TONE_DBFS = -10
FIGURE = {"figsize": (5, 3.5), "dpi": 100}
PLOTS = ["sndr_amplitude.png", "spectrum_f16.png", "lc_dc.png"]

# the sine bench's record, as its post script reads it
SINE_START_S = 6.3e-6
SINE_SAMPLES = 8192
SINE_RATE = 32e6
F16_RATE = model.RECORDS["f16"][1]
F16_SAMPLES = model.RECORDS["f16"][2]

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(folder, logs):
    paths = [os.path.join(folder, log) for log in logs]
    found = [path for path in paths if os.path.isfile(path)]
    if not found:
        raise DataError(f"{folder}: no {' or '.join(logs)}")
    # post.log's figure wins over run.log's
    values = {}
    for path in reversed(found):
        with open(path) as handle:
            for line in handle:
                match = LINE.match(line)
                if match:
                    values[match.group(1)] = (match.group(2), path)
    return values


def figure(values, name, folder):
    if name not in values:
        raise DataError(f"{folder}: no figure {name}")
    text, path = values[name]
    return wrdata.number(text, f"{path}: {name}")


def deck_figure(folder, name):
    return figure(figures(folder, ["post.log", "run.log"]), name, folder)


def source(folder):
    path = os.path.join(folder, "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    extracted = re.findall(r"^\* (\S+), extracted", text, re.MULTILINE)
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def sources(folders):
    return " and ".join(sorted({source(folder) for folder in folders}))


def limits():
    try:
        with open(LIMITS, "rb") as handle:
            rows = tomllib.load(handle)["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise DataError(f"{LIMITS}: {error}") from error
    return {row["name"]: row for row in rows}


def limit(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise DataError(f"{LIMITS}: row {name} has no {key}")
    return rows[name][key]


def row_value(run, row, where):
    path = os.path.join(run, "values.csv")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DataError(f"{path}: {error.strerror}") from error
    for entry in rows:
        if entry.get("row") == row and entry.get("where") == where:
            return wrdata.number(entry.get("value"), f"{path}: {row} at {where}")
    raise DataError(f"{path}: no row {row} at {where}")


def dc_runs(run, bench, corner, inputs):
    directory = os.path.join(run, bench)
    pattern = re.compile(re.escape(corner) + r"_vin_(.+)$")
    found = {}
    if os.path.isdir(directory):
        for name in os.listdir(directory):
            match = pattern.match(name)
            if match:
                found[wrdata.number(match.group(1), f"{directory}/{name}")] = os.path.join(directory, name)
    missing = [x for x in inputs if not any(abs(x - key) < 1e-9 for key in found)]
    if missing:
        raise DataError(f"{directory}: no run at {corner} for vin = {', '.join(f'{x:g}' for x in missing)}")
    return sorted(found.items())


def vin_label(vin):
    return f"{'m' if vin < 0 else 'p'}{abs(vin):g}".replace(".", "p")


def dbfs(bits, rate):
    # a full-scale sine of amplitude 1 reads 0 dBFS at its bin
    y = bitstream.levels(bits, 1.0)
    window = spectrum.blackman_harris(len(y))
    magnitude = np.abs(np.fft.rfft((y - y.mean()) * window)) / (window.sum() / 2)
    frequency = np.arange(len(magnitude)) * rate / len(y)
    return frequency[1:], 20 * np.log10(np.maximum(magnitude[1:], 1e-12))


def transistor_bits(folder):
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", handle.read(), re.MULTILINE | re.IGNORECASE)
    except OSError as error:
        raise DataError(f"{deck}: {error.strerror}") from error
    if not match:
        raise DataError(f"{folder}/run.sp: no .param vdd")
    vdd = wrdata.number(match.group(1), f"{folder}/run.sp: vdd")
    data = wrdata.read(os.path.join(folder, "loop.txt"), {"time": "time", "clk": "v(clk)", "bs": "v(bs)"})
    times, bits = bitstream.clock_samples(data["time"], data["clk"], data["bs"], vdd / 2, SINE_START_S)
    if len(bits) < SINE_SAMPLES:
        raise DataError(f"{folder}/loop.txt: {len(bits)} samples after {SINE_START_S:g} s, {SINE_SAMPLES} wanted")
    measured = 1.0 / np.mean(np.diff(times[:SINE_SAMPLES]))
    if abs(measured / SINE_RATE - 1.0) > 1e-4:
        raise DataError(f"{folder}/loop.txt: CLK edges give {measured:.6g} Hz, not {SINE_RATE:.6g} Hz")
    return bits[:SINE_SAMPLES]


def sweep(run, rows):
    curves = []
    for corner in CORNERS:
        folder = os.path.join(run, "model", corner)
        values = figures(folder, ["command.log"])
        for record in ("f16", "f8"):
            sndr = [figure(values, f"sweep_{record}_m{-level}_db", folder) for level in model.SWEEP_DBFS]
            curves.append((corner, record, sndr))
    marks = [(record, limit(rows, f"sndr_{record}_tt", "min")) for record in ("f16", "f8")]
    return curves, marks


def draw_sweep(data, path):
    curves, marks = data
    fig, axes = plt.subplots(**FIGURE)
    for corner, record, sndr in curves:
        axes.plot(model.SWEEP_DBFS, sndr, "-" if record == "f16" else "--", marker=".", color=COLOURS[corner],
                  label=f"F = {record[1:]}, {corner}")
    for record, value in marks:
        axes.plot(TONE_DBFS, value, "^" if record == "f16" else "v", color="tab:green", markersize=7,
                  linestyle="none", label=f"specification, F = {record[1:]}, tt")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title("Model SNDR against amplitude", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6.5, title="model", title_fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def spectra(run):
    folder = os.path.join(run, "model", "tt")
    sndr_model = figure(figures(folder, ["command.log"]), "sndr_f16_db", folder)
    _, bits_model = model.read_bits(os.path.join(folder, "sndr_f16.txt"))
    if len(bits_model) != F16_SAMPLES:
        raise DataError(f"{folder}/sndr_f16.txt: {len(bits_model)} samples, {F16_SAMPLES} wanted")
    sine = os.path.join(run, "sine", "tt")
    # transistor trace first, as its floor sits higher with 16 times fewer bins
    return [
        (dbfs(transistor_bits(sine), SINE_RATE), "tab:orange",
         f"{source(sine)}, {SINE_SAMPLES} samples (estimate), "
         f"SNDR {row_value(run, 'sndr_transistor', 'tt'):.1f} dB"),
        (dbfs(bits_model, F16_RATE), "tab:blue", f"model, {F16_SAMPLES} samples, SNDR {sndr_model:.1f} dB"),
    ]


def draw_spectra(traces, path):
    fig, axes = plt.subplots(**FIGURE)
    for (frequency, level), colour, label in traces:
        axes.semilogx(frequency, level, linewidth=0.4, color=colour, label=label)
    axes.axvline(model.BAND_HZ, color="black", linestyle="--", linewidth=0.8,
                 label=f"band edge, {model.BAND_HZ / 1e3:g} kHz")
    axes.set_xlim(F16_RATE / F16_SAMPLES, F16_RATE / 2)
    axes.set_ylim(-150, 10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_title("Output spectrum, F = 16, fs = 32 MHz, tt", fontsize=10)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=6.5, loc="lower right")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def limit_cycles(run, rows):
    inputs = {"dc": limit(rows, "dc_error", "at")["vin"], "dcfs": limit(rows, "dc_large", "at")["vin"]}
    corners = {}
    folders = {"lc8": [], "dc": [], "dcfs": []}
    for corner in CORNERS:
        points = {}
        lc8 = os.path.join(run, "lc8", corner)
        points["lc8"] = [(0.0, deck_figure(lc8, "freq_mhz"))]
        folders["lc8"].append(lc8)
        for bench in ("dc", "dcfs"):
            runs = dc_runs(run, bench, corner, inputs[bench])
            points[bench] = [(x, deck_figure(folder, "freq_mhz")) for x, folder in runs]
            folders[bench] += [folder for _, folder in runs]
        folder = os.path.join(run, "model", corner)
        values = figures(folder, ["command.log"])
        points["model"] = [(x, figure(values, "lc_model_mhz" if x == 0 else f"lc_vin_{vin_label(x)}_mhz", folder))
                           for x in sorted(model.DC_INPUTS + [0.0])]
        corners[corner] = points
    return corners, {bench: sources(paths) for bench, paths in folders.items()}


def draw_limit_cycles(data, path):
    corners, netlists = data
    markers = {"lc8": ("D", "full"), "dc": ("o", "none"), "dcfs": ("s", "none"), "model": ("x", "full")}
    fig, axes = plt.subplots(**FIGURE)
    curve = np.linspace(-1, 1, 201)
    for corner, points in corners.items():
        f0 = points["lc8"][0][1]
        axes.plot(curve, f0 * (1 - curve ** 2), color=COLOURS[corner], linewidth=0.6)
        for kind, (marker, fill) in markers.items():
            axes.plot([x for x, _ in points[kind]], [f for _, f in points[kind]], marker, color=COLOURS[corner],
                      markersize=5, fillstyle=fill, linestyle="none")

    labels = {
        "lc8": f"lc8, fs = 16 MHz, {netlists['lc8']}",
        "dc": f"dc, fs = 16 MHz, {netlists['dc']}",
        "dcfs": f"dcfs, fs = 32 MHz, {netlists['dcfs']}",
        "model": "model, fs = 16 MHz",
    }
    handles = [plt.Line2D([], [], color=COLOURS[corner], linewidth=1.5, label=corner) for corner in corners]
    handles += [plt.Line2D([], [], marker=marker, fillstyle=fill, color="grey", linestyle="none", label=labels[kind])
                for kind, (marker, fill) in markers.items()]
    handles.append(plt.Line2D([], [], color="grey", linewidth=0.6, label="f0 (1 - x²) through lc8"))
    axes.set_xlim(-1, 1)
    axes.set_ylim(0, 1.45 * max(f for points in corners.values() for kind in points.values() for _, f in kind))
    axes.set_xlabel("DC input x (V, full scale 1 V)")
    axes.set_ylabel("limit-cycle frequency (MHz)")
    axes.set_title("Limit-cycle frequency against DC input", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(handles=handles, fontsize=6, ncol=2, loc="upper center")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "pwsdm", "spec"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        if not os.path.isdir(args.run):
            raise DataError(f"{args.run}: no run folder")
        rows = limits()
        data = [sweep(args.run, rows), spectra(args.run), limit_cycles(args.run, rows)]
    except (DataError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    # every input is read before the first file is written
    os.makedirs(args.out, exist_ok=True)
    for draw, item, name in zip((draw_sweep, draw_spectra, draw_limit_cycles), data, PLOTS):
        draw(item, os.path.join(args.out, name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
