import numpy as np

from meas.bitstream import crossings
from meas.wrdata import DataError

# the preamp is read where the latch tail starts to conduct, Q once it has settled
CK_LEVEL_V = 0.3
Q_DELAY_S = 5e-9
MARGIN_V = 10e-3


def edges(t, ck, pdiff, q, rst, vdd, ck_level=CK_LEVEL_V, delay=Q_DELAY_S):
    """Sampling edges out of reset: their times, the preamp differential there, and whether Q went high."""
    for name, wave in (("ck", ck), ("pdiff", pdiff), ("q", q), ("rst", rst)):
        if len(wave) != len(t):
            raise DataError(f"{name} has {len(wave)} points against {len(t)} times")
    times = crossings(t, ck, ck_level, rising=True)
    times = times[times + delay <= t[-1]]
    free = (np.interp(times, t, rst) < vdd / 2) & (np.interp(times + delay, t, rst) < vdd / 2)
    times = times[free]
    if len(times) == 0:
        raise DataError("no sampling edge out of reset")
    return times, np.interp(times, t, pdiff), np.interp(times + delay, t, q) > vdd / 2


def against(t, ck, pdiff, q, rst, vdd, ck_level=CK_LEVEL_V, delay=Q_DELAY_S, margin=MARGIN_V):
    """Sampling edges out of reset where Q goes against the preamp differential (Q high for pdiff > 0).

    Returns the count against by more than margin, the edges judged, and the worst differential against, V."""
    times, diff, high = edges(t, ck, pdiff, q, rst, vdd, ck_level, delay)
    wrong = np.where(high, -diff, diff)
    bad = wrong > margin
    worst = float(wrong[bad].max()) if bad.any() else 0.0
    return int(np.count_nonzero(bad)), len(times), worst


COLUMNS = {"ck": "v(xdut.ck)", "pap": "v(xdut.xc.pap)", "pan": "v(xdut.xc.pan)", "q": "v(xdut.q)",
           "rst": "v(xdut.rst)"}


def figures(data, vdd, prefix=""):
    count, edges, worst = against(data["time"], data["ck"], data["pap"] - data["pan"], data["q"], data["rst"], vdd)
    return {f"{prefix}against": count, f"{prefix}decisions": edges, f"{prefix}against_worst_mv": 1e3 * worst}


def of(data, vdd):
    return edges(data["time"], data["ck"], data["pap"] - data["pan"], data["q"], data["rst"], vdd)
