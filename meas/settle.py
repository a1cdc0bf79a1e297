"""Start-up time of the bias from the startup bench.

Reads startup_op.txt (tramp and the target currents, from an operating point
with the supply on) and startup_tran.txt (the currents during the supply ramp),
both ngspice wrdata files, and prints settle_us = max(0, t_settled - tramp).
A current that has not settled well inside the record prints the record length
after the ramp, a lower bound, with settled = 0; so does one whose operating point
found no running state while the current ends dead.
"""
import os
import sys

import numpy as np

BAND = 0.05
LIVE_A = (3e-6, 30e-6)
MIN_TAIL_S = 2e-6
# an unsettled start-up is printed as the record after the ramp, so that record must exceed the limit
MIN_BOUND_S = 30e-6


class SettleError(Exception):
    pass


def _load(path):
    if not os.path.isfile(path):
        raise SettleError(f"missing file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SettleError(f"garbled file {path}: {err}") from err
    if data.size == 0 or data.shape[1] < 2 or data.shape[1] % 2:
        raise SettleError(f"garbled file {path}: {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise SettleError(f"garbled file {path}: non-finite values")
    return data


def read_op(path):
    """tramp and the target currents: wrdata pairs (scale, value) on one row."""
    data = _load(path)
    if data.shape[0] != 1 or data.shape[1] < 4:
        raise SettleError(f"garbled file {path}: expected one row of tramp and currents")
    vals = data[0, 1::2]
    tramp, targets = float(vals[0]), vals[1:]
    if not tramp > 0:
        raise SettleError(f"ramp time {tramp} is not positive")
    return tramp, targets


def read_tran(path):
    """time and one column a current: wrdata pairs (time, value)."""
    data = _load(path)
    t = data[:, 0]
    for k in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, k], t):
            raise SettleError(f"garbled file {path}: time columns differ")
    if data.shape[0] < 3 or np.any(np.diff(t) <= 0):
        raise SettleError(f"garbled file {path}: time not increasing")
    return t, data[:, 1::2].T


def settle_one(t, i, target):
    """Time after which i stays within BAND of target."""
    out = np.abs(i - target) > BAND * abs(target)
    if out[-1]:
        print(f"settle: current never settles to {target:.4g} A (ends at {i[-1]:.4g} A)", file=sys.stderr)
        return None
    if not out.any():
        return float(t[0])
    k = int(np.nonzero(out)[0][-1])
    # linear crossing of the band edge between samples k and k+1
    edge = target + np.sign(i[k] - target) * BAND * abs(target)
    f = (edge - i[k]) / (i[k + 1] - i[k])
    return float(t[k] + f * (t[k + 1] - t[k]))


def settle_time(t, currents, targets, tramp):
    """max(0, t_settled - tramp) in seconds, each current's own figure, and whether all settled."""
    if len(currents) != len(targets) or len(targets) == 0:
        raise SettleError(f"{len(currents)} currents against {len(targets)} targets")
    if t[-1] < tramp:
        raise SettleError(f"record ends at {t[-1]:.4g} s, before the ramp ends at {tramp:.4g} s")
    each = []
    for n, (i, target) in enumerate(zip(currents, targets)):
        if LIVE_A[0] <= target <= LIVE_A[1]:
            each.append(settle_one(t, i, target))
        elif abs(i[-1]) < LIVE_A[0]:
            # no running state found, and the current is dead at the record's end: it never started
            print(f"settle: target {n + 1} is {target:.4g} A and the current ends dead at {i[-1]:.4g} A", file=sys.stderr)
            each.append(None)
        else:
            raise SettleError(
                f"target {n + 1} is {target:.4g} A, not live ({LIVE_A[0]:.3g} to {LIVE_A[1]:.3g} A)"
            )
    each = [t[-1] if e is None or t[-1] - e < MIN_TAIL_S else e for e in each]
    settled = max(each) < t[-1]
    if not settled and t[-1] - tramp < MIN_BOUND_S:
        raise SettleError(f"not settled, and the record ends {t[-1] - tramp:.4g} s after the ramp, too short to bound it")
    return max(0.0, max(each) - tramp), [max(0.0, e - tramp) for e in each], settled


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle: no folder given and SIGNOFF_DIR not set", file=sys.stderr)
        return 2
    try:
        tramp, targets = read_op(os.path.join(folder, "startup_op.txt"))
        t, currents = read_tran(os.path.join(folder, "startup_tran.txt"))
        settle, each, settled = settle_time(t, currents, targets, tramp)
    except SettleError as err:
        print(f"settle: {err}", file=sys.stderr)
        return 1
    for n, e in enumerate(each):
        print(f"settle{n + 1}_us = {e * 1e6:.4f}")
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"settled = {int(settled)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
