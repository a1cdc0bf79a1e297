"""The zero-input limit cycle over its slow beat: 20 us windows, the whole record's mean and the beat period."""
import numpy as np

from meas.wrdata import DataError

WINDOW_S = 20e-6
# the sliding windows that the beat period is read from
SLIDE_S = 1e-6


def rising(times, bits):
    """Times of the first high sample after a low one."""
    bits = np.asarray(bits, dtype=bool)
    return np.asarray(times)[np.flatnonzero(~bits[:-1] & bits[1:]) + 1]


def covered(times, start, stop):
    times = np.asarray(times)
    if len(times) < 2:
        raise DataError("fewer than two samples")
    step = float(np.median(np.diff(times)))
    if not step > 0:
        raise DataError("sample times do not increase")
    if times[0] > start + 1.5 * step or times[-1] < stop - 1.5 * step:
        raise DataError(f"the record runs {times[0]:.6g} to {times[-1]:.6g} s, not {start:g} to {stop:g} s")


def in_window(edges, start, width):
    """Frequency of the whole cycles whose rising edges fall in [start, start + width)."""
    edges = edges[(edges >= start) & (edges < start + width)]
    if len(edges) < 2:
        raise DataError(f"fewer than two rising edges from {start:.6g} s: no whole limit cycle")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def windows(times, bits, start, stop, width=WINDOW_S):
    """Frequency of each whole window of width from start up to stop."""
    covered(times, start, stop)
    count = int(np.floor((stop - start) / width + 1e-9))
    if count < 1:
        raise DataError(f"no whole {width:g} s window from {start:g} to {stop:g} s")
    edges = rising(times, bits)
    return np.array([in_window(edges, start + k * width, width) for k in range(count)])


def period(series, step):
    """The beat period of a uniformly stepped series: the highest autocorrelation in its first run at half
    the highest value or more past its first zero; 0 where the series does not move."""
    x = np.asarray(series, dtype=float)
    x = x - x.mean()
    if len(x) < 4 or np.max(np.abs(x)) <= 1e-9 * np.max(np.abs(series)):
        return 0.0
    ac = np.correlate(x, x, "full")[len(x) - 1:]
    ac = ac / ac[0]
    half = len(x) // 2
    below = np.flatnonzero(ac[:half] < 0)
    if len(below) == 0:
        raise DataError("the beat is longer than half the record")
    zero = int(below[0])
    rest = ac[zero:half]
    if not rest.max() > 0:
        raise DataError("no autocorrelation peak within half the record")
    high = rest >= rest.max() / 2
    first = int(np.argmax(high))
    end = first + (int(np.argmin(high[first:])) if not high[first:].all() else len(high) - first)
    return step * (zero + first + int(np.argmax(rest[first:end])))


def summary(times, bits, start, stop, width=WINDOW_S, slide=SLIDE_S, beat=True):
    """Mean over whole cycles, first, lowest and highest window and, if beat, the beat period, in Hz and s."""
    found = windows(times, bits, start, stop, width)
    edges = rising(times, bits)
    edges = edges[(edges >= start) & (edges < stop)]
    out = {
        "mean": in_window(edges, start, stop - start),
        "first": float(found[0]),
        "min": float(found.min()),
        "max": float(found.max()),
        "windows": found,
    }
    if beat:
        t0 = np.arange(start, stop - width + 1e-12, slide)
        lo, hi = np.searchsorted(edges, t0), np.searchsorted(edges, t0 + width)
        if np.any(hi - lo < 2):
            raise DataError(f"a {width:g} s window from {start:g} s holds no whole limit cycle")
        out["period"] = period((hi - lo - 1) / (edges[hi - 1] - edges[lo]), slide)
    return out
