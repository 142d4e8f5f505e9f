import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path):
    """Vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise WaveError(f"{path}: no 'time' header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1] if data.size else 0} columns for {len(header)} names")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name: data[:, i] for i, name in enumerate(header)}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def at(time, signal, when):
    return np.interp(when, time, signal)


def stable_window(time, signal, level, when):
    """Time that signal has held its level before each instant in when, and holds it after; the
    record's ends bound both."""
    both = np.sort(np.concatenate([crossings(time, signal, level, True),
                                   crossings(time, signal, level, False)]))
    when = np.asarray(when, dtype=float)
    edges = np.concatenate([[time[0]], both, [time[-1]]])
    index = np.searchsorted(both, when, side="left")
    before = edges[index]
    after = edges[np.searchsorted(both, when, side="right") + 1]
    return when - before, after - when


def wrong_decisions(time, strobe, summer, decision, half, margin=20e-3, after=-np.inf,
                    before=np.inf):
    """Strobes whose decision contradicts the summer's differential input by more than margin.

    The summer input is read where the strobe rises and the decision just before the strobe
    falls; a high decision means a positive input. Returns the count and the largest such input.
    """
    rises = crossings(time, strobe, half, True)
    falls = crossings(time, strobe, half, False)
    rises = rises[(rises > after) & (rises < before)]
    count, worst = 0, 0.0
    for rise in rises:
        later = falls[falls > rise]
        if not later.size:
            break
        y = at(time, summer, rise)
        high = at(time, decision, later[0] - 1e-9) > half
        if abs(y) > margin and (y > 0) != high:
            count += 1
            worst = max(worst, abs(y))
    if not rises.size:
        raise ValueError("no loop strobe in the record")
    return count, worst


def settle_times(time, signals, half, edges):
    """Least time that every signal has held its level before each edge, and after it."""
    setup = hold = np.inf
    for signal in signals:
        before, after = stable_window(time, signal, half, edges)
        setup, hold = min(setup, np.min(before)), min(hold, np.min(after))
    return setup, hold
