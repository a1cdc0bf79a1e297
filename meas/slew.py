"""Slew bench figures of an op-amp in its integrator, from slew_{dac,inj}_{p,n}.txt.

Columns time, vo, vg, y (dac), j (probe source), all differential. A positive j drives current into SP,
which the op-amp answers by raising vo. The slew rate of a direction is the steepest slope under any of
its current steps; the op-amp must fall behind the largest, or the slope is only the demand.
"""
import os
import sys

import numpy as np

from meas.wrdata import DataError, read

RUNS_DAC = ("dac_p", "dac_n")
RUNS_INJ = ("inj_p", "inj_n")
COLUMNS = {"t": "time", "vo": "vo", "vg": "vg", "y": "y", "j": "j"}
BAND_V = 1e-3
WINDOW_S = 2e-9
GRID_S = 0.05e-9
MIN_STEP_V = 0.5
ON = 0.02
BEHIND = 0.9
MIN_WINDOW_S = 40e-9
GUARD_S = 2e-9


class SlewError(Exception):
    pass


def edges(t, y):
    """Times where y crosses the middle of its range."""
    lo, hi = float(np.min(y)), float(np.max(y))
    if hi - lo < MIN_STEP_V:
        raise SlewError(f"the dac does not step ({hi - lo:.3g} V)")
    d = np.where(y >= (lo + hi) / 2, 1, -1)
    k = np.nonzero(d[:-1] != d[1:])[0]
    return [float(t[i] + (t[i + 1] - t[i]) * abs(y[i] - (lo + hi) / 2) / abs(y[i + 1] - y[i])) for i in k]


def pulses(t, j):
    """(start, end, sign, size) of each interval where |j| is above 2% of its peak."""
    peak = float(np.max(np.abs(j)))
    if peak < MIN_STEP_V:
        raise SlewError(f"no current step ({peak:.3g} V at its source)")
    on = np.abs(j) > ON * peak
    d = np.diff(on.astype(int))
    starts, ends = list(np.nonzero(d == 1)[0] + 1), list(np.nonzero(d == -1)[0] + 1)
    if on[0] or on[-1] or len(starts) != len(ends):
        raise SlewError("a current step is cut by the record's ends")
    return [(float(t[a]), float(t[b]), float(np.sign(j[(a + b) // 2])), float(np.max(np.abs(j[a:b]))))
            for a, b in zip(starts, ends)]


def dac_window(t, vo, vg, start, end):
    """Ramp (V/s), peak |vg| (V) and settling time (s) after a dac edge at start."""
    end -= GUARD_S
    if end - start < MIN_WINDOW_S:
        raise SlewError(f"{(end - start) * 1e9:.1f} ns after the dac edge at {start * 1e9:.1f} ns is too short")
    m = (t >= start) & (t <= end)
    late = (t >= (start + end) / 2) & (t <= end)
    ramp = np.polyfit(t[late], vo[late], 1)[0]
    final = np.polyval(np.polyfit(t[late], vg[late], 1), t[m])
    out = np.nonzero(np.abs(vg[m] - final) > BAND_V)[0]
    if len(out) and t[m][out[-1]] >= (start + end) / 2:
        raise SlewError(f"the virtual ground does not settle to 1 mV after the dac edge at {start * 1e9:.1f} ns")
    settle = t[m][out[-1] + 1] - start if len(out) else 0.0
    return float(ramp), float(np.max(np.abs(vg[m]))), float(settle)


def slew_window(t, vo, vg, start, end, sign):
    """Steepest output slope in the direction sign (V/s, signed) and peak |vg| (V) while a current step is on."""
    grid = np.arange(start, end - WINDOW_S, GRID_S)
    v = np.interp(grid, t, vo)
    n = int(round(WINDOW_S / GRID_S))
    slope = (v[n:] - v[:-n]) / WINDOW_S
    steepest = float(np.max(sign * slope)) * sign
    m = (t >= start) & (t <= end)
    return steepest, float(np.max(np.abs(vg[m])))


def load(folder, run):
    try:
        d = read(os.path.join(folder, f"slew_{run}.txt"), COLUMNS)
    except DataError as err:
        raise SlewError(str(err)) from err
    if np.any(np.diff(d["t"]) <= 0):
        raise SlewError(f"slew_{run}.txt: time not increasing")
    return d


def figures(folder):
    ramps, peaks, settles = [], [], []
    for run in RUNS_DAC:
        d = load(folder, run)
        times = edges(d["t"], d["y"])
        if not times:
            raise SlewError(f"slew_{run}.txt: no dac edge")
        for start, end in zip(times, times[1:] + [float(d["t"][-1])]):
            ramp, peak, settle = dac_window(d["t"], d["vo"], d["vg"], start, end)
            ramps.append(abs(ramp))
            peaks.append(peak)
            settles.append(settle)
    rise, fall, overload, drives = [], [], [], []
    for run in RUNS_INJ:
        d = load(folder, run)
        found = {1.0: [], -1.0: []}
        for start, end, sign, size in pulses(d["t"], d["j"]):
            found[sign].append((size, *slew_window(d["t"], d["vo"], d["vg"], start, end, sign)))
        for sign, each in found.items():
            way = "up" if sign > 0 else "down"
            if len(each) < 2:
                raise SlewError(f"slew_{run}.txt: fewer than two current steps drive vo {way}")
            each.sort()
            (s1, v1, _), (s2, v2, g2) = each[0], each[-1]
            if sign * v2 / s2 > BEHIND * sign * v1 / s1:
                raise SlewError(f"slew_{run}.txt: vo follows the largest step {way} ({sign * v2 / 1e6:.3g} V/us), "
                                "so no step overdrives the op-amp")
            (rise if sign > 0 else fall).append(max(sign * e[1] for e in each))
            overload.append(sign * v2)
            drives.append(g2)
    return {
        "slew_vus": min(rise + fall) / 1e6,
        "slew_rise_vus": min(rise) / 1e6,
        "slew_fall_vus": min(fall) / 1e6,
        "slew_overload_vus": min(overload) / 1e6,
        "slew_drive_mv": min(drives) * 1e3,
        "ramp_vus": max(ramps) / 1e6,
        "vg_peak_mv": max(peaks) * 1e3,
        "vg_settle_ns": max(settles) * 1e9,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("slew: no folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        result = figures(folder)
    except SlewError as err:
        print(f"slew: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
