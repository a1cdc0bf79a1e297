"""Cascode figures of both op-amps from casc.txt: highest source voltage and, with ids = 1, lowest drain current.

Columns time, opN_c1, opN_c2 (cascode sources) and, when SIGNOFF_IDS is 1, opN_id1, opN_id2 (drain currents).
"""
import argparse
import os
import sys

import numpy as np

from meas.wrdata import DataError, number, read

OPAMPS = (1, 2)
CUT_A = 0.1e-6
MIN_WINDOW_S = 1e-6


def columns(currents):
    names = {"time": "time"}
    for n in OPAMPS:
        for side in (1, 2):
            names[f"op{n}_c{side}"] = f"op{n}_c{side}"
            if currents:
                names[f"op{n}_id{side}"] = f"op{n}_id{side}"
    return names


def figures(data, start, currents):
    t = data["time"]
    if np.any(np.diff(t) <= 0):
        raise DataError("time not increasing")
    keep = t >= start
    if t[-1] - start < MIN_WINDOW_S:
        raise DataError(f"the record ends {(t[-1] - start) * 1e6:.3g} us after the window's start")
    dt = np.diff(t[keep])
    result = {}
    for n in OPAMPS:
        c = np.concatenate([data[f"op{n}_c{side}"][keep] for side in (1, 2)])
        result[f"casc{n}_c_max_v"] = float(np.max(c))
        result[f"casc{n}_c_median_v"] = float(np.median(c))
        if currents:
            low = np.minimum(data[f"op{n}_id1"][keep], data[f"op{n}_id2"][keep])
            both = np.concatenate([data[f"op{n}_id{side}"][keep] for side in (1, 2)])
            cut = np.sum(dt * (low[:-1] < CUT_A)) / np.sum(dt)
            result[f"casc{n}_id_min_ua"] = float(np.min(low)) * 1e6
            result[f"casc{n}_id_median_ua"] = float(np.median(both)) * 1e6
            result[f"casc{n}_cut_pct"] = 100.0 * float(cut)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="casc.txt")
    parser.add_argument("--start", type=float, required=True, help="settling time to skip, s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        currents = number(os.environ.get("SIGNOFF_IDS", "0"), "SIGNOFF_IDS") > 0
        data = read(os.path.join(folder, args.file), columns(currents))
        result = figures(data, args.start, currents)
    except DataError as err:
        print(f"casc: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
