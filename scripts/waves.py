"""Waveform measurements for the Suntrim benches."""

from pathlib import Path

import numpy as np


def read_wrdata(path, count):
    """Time axis and `count` signals from an ngspice wrdata file of (time, value) column pairs."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable waveform data ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns and several rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not monotonic")
    for k in range(1, count):
        if not np.allclose(data[:, 2 * k], time, rtol=0, atol=1e-15):
            raise ValueError(f"{path}: signals do not share one time axis")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def crossings(time, signal, level, rising=True):
    """Interpolated times at which the signal crosses the level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def settle_time(time, signal, start, tol=0.01, hold=5e-6):
    """Time from `start` until the signal stays within `tol` of its final value.

    The final value is the last sample. The signal must have stayed inside half the band
    over the last `hold` seconds, otherwise it is still moving and no figure is given.
    """
    final = signal[-1]
    band = tol * abs(final)
    if band == 0:
        raise ValueError("final value is zero, so a relative band has no meaning")
    if time[-1] - start < hold:
        raise ValueError("record ends before the hold time")
    tail = time >= time[-1] - hold
    if np.any(np.abs(signal[tail] - final) > band / 2):
        raise ValueError("signal is still moving at the end of the record")
    after = time >= start
    outside = np.nonzero(after & (np.abs(signal - final) > band))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(signal[last] - final), abs(signal[last + 1] - final)
    entered = t0 + (e0 - band) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return max(entered, start) - start


def worst_settle(time, signals, start, tol=0.01, hold=5e-6):
    """Largest settling time over several signals."""
    return max(settle_time(time, s, start, tol, hold) for s in signals)


def edge_frequency(edges, start, stop):
    """Frequency from the first and last edge times inside [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError(f"only {inside.size} edges between {start} and {stop}")
    return (inside.size - 1) / (inside[-1] - inside[0])


def plateau_means(time, supply, signals, span=5e-6, resolution=0.005):
    """Mean of each signal over the last `span` of every flat step of the supply, lowest step first."""
    levels = np.round(supply / resolution) * resolution
    steps = []
    start = 0
    for i in range(1, len(levels) + 1):
        if i == len(levels) or levels[i] != levels[start]:
            t_end = time[i - 1]
            if t_end - time[start] >= 2 * span:
                window = (time >= t_end - span) & (time <= t_end)
                window[:start] = False
                steps.append((levels[start], [float(np.mean(s[window])) for s in signals]))
            start = i
    if len(steps) < 2:
        raise ValueError("fewer than two supply steps found")
    return sorted(steps, key=lambda step: step[0])


def spread_pct(values, reference):
    """Spread of the values as a percentage of the reference."""
    values = np.asarray(values, dtype=float)
    if reference == 0:
        raise ValueError("zero reference")
    return 100 * (values.max() - values.min()) / abs(reference)


def code_trace(clock_edges, time, bits, threshold):
    """Code word sampled half a clock period after every clock edge, bit 0 first in `bits`."""
    if len(clock_edges) < 2:
        raise ValueError("fewer than two clock edges")
    period = np.median(np.diff(clock_edges))
    samples = clock_edges + period / 2
    samples = samples[samples <= time[-1]]
    return samples, word_at(samples, time, bits, threshold)


def search_windows(cycle_times, word, window=64, read=2):
    """(code, start, stop) of each count window, taken as the `window` cycles that end `read`
    cycles before the code changes or the record ends."""
    change = np.nonzero(np.diff(word) != 0)[0] + 1
    ends = list(change) + [len(word)]
    starts = [0] + list(change)
    result = []
    for first, end in zip(starts, ends):
        last = end - read
        begin = last - window
        if begin >= first:
            result.append((int(word[first]), cycle_times[begin], cycle_times[last]))
    return result


def word_at(instants, time, bits, threshold):
    """Code word at each instant, bit 0 first in `bits`."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    word = np.zeros(instants.size, dtype=int)
    for k, bit in enumerate(bits):
        word |= (np.interp(instants, time, bit) > threshold).astype(int) << k
    return word


def edge_before(clock_edges, instant):
    """Index of the clock edge that launched a logic output seen at `instant`: the last edge
    before it, which must lie within a quarter of a clock period."""
    index = int(np.searchsorted(clock_edges, instant, side="right")) - 1
    if index < 0:
        raise ValueError(f"no clock edge before {instant}")
    period = np.median(np.diff(clock_edges))
    if instant - clock_edges[index] > period / 4:
        raise ValueError(f"the edge at {instant} follows no clock edge")
    return index


def track_windows(clock_edges, fall, rise, wake=18, preset=2, settle=8, window=64, read=2):
    """(start, stop) of every counted window of a track, from the indices of the clock edges
    that lowered DONE and raised it again."""
    # DONE falls on the first wake edge, and the gate rises on the last settling edge
    lead = wake + preset + settle - 1
    step = settle + window + read
    span = rise - fall - (lead + window + read + 1)
    if span < 0 or span % step:
        raise ValueError(f"DONE rose {rise - fall} clock cycles after it fell, "
                         "which is no whole number of windows")
    first = fall + lead + np.arange(span // step + 1) * step
    return [(clock_edges[k], clock_edges[k + window]) for k in first]


# an enable edge couples into the outputs before it is halfway, so measurements stop this long
# before the halfway point
EDGE_GUARD = 10e-9


def awake_intervals(time, enable, wakes, guard=EDGE_GUARD):
    """(rise, end) of each interval with the enable high, from exactly `wakes` rises and one fall
    fewer, each taken halfway up the enable's swing. An interval ends `guard` before the next fall,
    and the last one at the end of the record."""
    level = enable.max() / 2
    rises = crossings(time, enable, level)
    falls = crossings(time, enable, level, rising=False)
    if rises.size != wakes or falls.size != wakes - 1:
        raise ValueError(f"expected {wakes} enable rises and {wakes - 1} falls, "
                         f"found {rises.size} and {falls.size}")

    ends = np.append(falls - guard, time[-1])
    if np.any(ends <= rises) or np.any(rises[1:] <= falls):
        raise ValueError("enable rises and falls do not alternate")
    return [(float(rise), float(end)) for rise, end in zip(rises, ends)]


def during(time, start, end):
    """Mask of the samples from `start` to before `end`, or to the last sample if `end` is the
    end of the record."""
    inside = (time >= start) & (time < end)
    if end >= time[-1]:
        inside[-1] = True
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples between {start} and {end}")
    return inside


def peak_ratio(time, signals, start):
    """Largest ratio of a signal's highest sample after `start` to its own final value."""
    ratios = []
    for signal in signals:
        final = signal[-1]
        if final <= 0:
            raise ValueError("final value is not positive, so a peak ratio has no meaning")
        ratios.append(signal[time >= start].max() / final)
    return float(max(ratios))


def change_over(time, signal, start, end):
    """Change of the signal from its value at `start` to its last sample before `end`."""
    before = np.nonzero(time < end)[0]
    if end <= start or before.size == 0 or time[before[-1]] < start:
        raise ValueError(f"no sample between {start} and {end}")
    return float(signal[before[-1]] - np.interp(start, time, signal))
