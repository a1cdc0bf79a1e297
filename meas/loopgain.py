import argparse
import os
import sys

import numpy as np

from meas import wrdata

LOW_PHASE_DEG = 120.0


class LoopError(Exception):
    pass


# one wrdata file a run: frequency, vx (re, im) on the load side, ix (re, im) from the load side
def read_probe(path):
    try:
        header, data = wrdata.table(path, least=3)
    except wrdata.DataError as err:
        raise LoopError(str(err)) from err
    if header != ["frequency", "vx", "vx", "ix", "ix"]:
        raise LoopError(f"{path}: unexpected header {' '.join(header)}")
    f = data[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise LoopError(f"{path}: frequency not positive and rising")
    return f, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def tian(v1, i1, v2, i2):
    # run 1 injects voltage, run 2 current (Tian, 2001)
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossings(f, t):
    # (frequency, phase margin) at each unity crossing, low to high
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
    parser = argparse.ArgumentParser(description="phase margins from Tian's probes")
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
