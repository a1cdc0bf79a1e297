import argparse
import os
import sys

import numpy as np

from meas import bitstream, decisions, spectrum
from meas.wrdata import DataError, number, read


def corner_value(name):
    return number(os.environ.get(f"SIGNOFF_{name.upper()}"), f"SIGNOFF_{name.upper()}")


def peaks(data, start):
    keep = data["time"] >= start
    v1 = data["v1p"][keep] - data["v1n"][keep]
    v2 = data["v2p"][keep] - data["v2n"][keep]
    sides = np.concatenate([data[name][keep] for name in ("v1p", "v1n", "v2p", "v2n")])
    return {
        "v1_peak_v": np.max(np.abs(v1)),
        "v2_peak_v": np.max(np.abs(v2)),
        "side_min_v": sides.min(),
        "side_max_v": sides.max(),
    }


def measure(kind, data, start, vdd, vs, vin=None, samples=None, band=62.5e3, rate=None):
    times, bits = bitstream.clock_samples(data["time"], data["clk"], data["bs"], vdd / 2, start)
    figures = {"bs_early": bitstream.early_high(data["time"], data["clk"], data["bs"], data["ck"], vdd / 2)}
    figures.update(decisions.figures(data, vdd))
    if kind == "lc":
        figures["freq_mhz"] = bitstream.frequency(times, bits) / 1e6
        figures["cycles"] = len(bitstream.whole_cycles(bits)) - 1
    elif kind == "dc":
        figures["error_mv"] = 1e3 * (bitstream.triangle_mean(bits, vs) - vin)
        figures["plain_error_mv"] = 1e3 * (bitstream.plain_mean(bits, vs) - vin)
        figures["cycles"] = len(bitstream.whole_cycles(bits)) - 1
        figures["freq_mhz"] = bitstream.frequency(times, bits) / 1e6
        figures.update(peaks(data, start))
    elif kind == "sine":
        if len(bits) < samples:
            raise DataError(f"{len(bits)} samples after {start:g} s, {samples} wanted")
        bits = bits[:samples]
        measured = 1.0 / np.mean(np.diff(times[:samples]))
        if abs(measured / rate - 1.0) > 1e-4:
            raise DataError(f"CLK edges give {measured:.6g} Hz, not the nominal {rate:.6g} Hz")
        figures["sndr_db"], tone = spectrum.sndr(bitstream.levels(bits, vs), rate, band)
        figures["tone_khz"] = tone / 1e3
        figures.update(peaks(data, start))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["lc", "dc", "sine"])
    parser.add_argument("--file", default="loop.txt")
    parser.add_argument("--start", type=float, required=True, help="settling time to skip, s")
    parser.add_argument("--samples", type=int, default=8192)
    parser.add_argument("--rate", type=float, help="nominal sample rate of a sine record, Hz")
    args = parser.parse_args(argv)
    if args.kind == "sine" and not args.rate:
        parser.error("a sine record needs --rate")
    try:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
        columns = {"time": "time", "clk": "v(clk)", "bs": "v(bs)", **decisions.COLUMNS}
        if args.kind != "lc":
            columns.update({name: f"v(xdut.{name})" for name in ("v1p", "v1n", "v2p", "v2n")})
        data = read(path, columns)
        vdd = corner_value("vdd")
        vs = corner_value("vrefp") - corner_value("vrefn")
        vin = corner_value("vin") if args.kind == "dc" else None
        figures = measure(args.kind, data, args.start, vdd, vs, vin, args.samples, rate=args.rate)
    except DataError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
