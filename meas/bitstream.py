import numpy as np

from meas.wrdata import DataError


def crossings(t, v, level, rising=True):
    above = v > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times, level):
    return np.interp(times, t, v) > level


def clock_samples(t, clk, bs, level, start):
    # bs moves on falling clk edges, so it is settled at the rising ones
    edges = crossings(t, clk, level, rising=True)
    edges = edges[edges >= start]
    if len(edges) < 2:
        raise DataError(f"fewer than two CLK edges after {start:g} s")
    return edges, sample(t, bs, edges, level)


def early_high(t, clk, bs, ck, level):
    """CLK edges, either way, with BS high before the first sampling edge (rising CK)."""
    first = crossings(t, ck, level, rising=True)
    if len(first) == 0:
        raise DataError("CK never rises: no sampling edge")
    edges = np.sort(np.r_[crossings(t, clk, level, True), crossings(t, clk, level, False)])
    edges = edges[edges < first[0]]
    if len(edges) == 0:
        raise DataError("no CLK edge before the first sampling edge")
    return int(np.count_nonzero(sample(t, bs, edges, level)))


def whole_cycles(bits):
    bits = np.asarray(bits, dtype=bool)
    starts = np.flatnonzero(~bits[:-1] & bits[1:]) + 1
    if len(starts) < 2:
        raise DataError("fewer than two rising bitstream edges: no whole limit cycle")
    return starts


def frequency(times, bits):
    starts = whole_cycles(bits)
    return (len(starts) - 1) / (times[starts[-1]] - times[starts[0]])


def levels(bits, vs):
    return np.where(np.asarray(bits, dtype=bool), vs, -vs)


def plain_mean(bits, vs):
    starts = whole_cycles(bits)
    return levels(bits, vs)[starts[0]:starts[-1]].mean()


def triangle_mean(bits, vs):
    starts = whole_cycles(bits)
    y = levels(bits, vs)[starts[0]:starts[-1]]
    span = len(y)
    position = (np.arange(span) + 0.5) / span
    weight = 1.0 - np.abs(2.0 * position - 1.0)
    return float(np.sum(weight * y) / np.sum(weight))
