"""Loop gain and phase margins from Tian's probes.

Reads four ngspice wrdata files (wr_singlescale, wr_vecnames) written by a loop
bench: PREFIX_dm_v.txt, PREFIX_dm_i.txt, PREFIX_cm_v.txt, PREFIX_cm_i.txt, each
with the columns frequency, vx (re, im), ix (re, im). vx is the probe node on the
load side, ix the current from the load side into the driver side through the
probe source; _v is the voltage injection run, _i the current injection run.
Prints pm_deg, pm_cm_deg and the crossovers fc_mhz, fc_cm_mhz.
"""
import argparse
import os
import sys

import numpy as np

LOW_PHASE_DEG = 120.0


class LoopError(Exception):
    pass


def read_probe(path):
    if not os.path.isfile(path):
        raise LoopError(f"missing file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != ["frequency", "vx", "vx", "ix", "ix"]:
        raise LoopError(f"{path}: unexpected header {' '.join(header)}")
    if len(rows) < 3:
        raise LoopError(f"{path}: fewer than three rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as err:
        raise LoopError(f"{path}: unparsed line ({err})") from err
    if table.ndim != 2 or table.shape[1] != 5:
        raise LoopError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: a value is not finite")
    f = table[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError(f"{path}: frequency not positive and rising")
    return f, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def tian(v1, i1, v2, i2):
    """Return ratio T; run 1 injects voltage, run 2 current (Tian, 2001)."""
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossings(f, t):
    """(frequency, phase margin) at every unity crossing of |t|, low to high."""
    mag = 20.0 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > LOW_PHASE_DEG:
        raise LoopError(f"loop phase {phase[0]:.0f} deg at {f[0]:.3g} Hz: not negative feedback")
    out = []
    lf = np.log10(f)
    above = mag > 0
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        a = mag[k] / (mag[k] - mag[k + 1])
        fc = 10 ** (lf[k] + a * (lf[k + 1] - lf[k]))
        out.append((fc, 180.0 + phase[k] + a * (phase[k + 1] - phase[k])))
    return out


def worst(f, t):
    found = crossings(f, t)
    if not found:
        raise LoopError("loop gain never crosses unity in the swept range")
    return min(found, key=lambda c: c[1])


def loop(folder, prefix, mode):
    fv, v1, i1 = read_probe(os.path.join(folder, f"{prefix}_{mode}_v.txt"))
    fi, v2, i2 = read_probe(os.path.join(folder, f"{prefix}_{mode}_i.txt"))
    if fv.shape != fi.shape or not np.allclose(fv, fi, rtol=1e-9):
        raise LoopError(f"{prefix}_{mode}: the two runs have different frequencies")
    return fv, tian(v1, i1, v2, i2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--prefix", default="loop")
    args = parser.parse_args(argv)
    if not args.folder:
        print("loopgain: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        fc, pm = worst(*loop(args.folder, args.prefix, "dm"))
        fc_cm, pm_cm = worst(*loop(args.folder, args.prefix, "cm"))
    except LoopError as err:
        print(f"loopgain: {err}", file=sys.stderr)
        return 1
    print(f"pm_deg = {pm:.2f}")
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"pm_cm_deg = {pm_cm:.2f}")
    print(f"fc_cm_mhz = {fc_cm / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
