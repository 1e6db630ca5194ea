"""Waveform measurements for the Rakline benches."""

import numpy as np


def crossing(time, wave, k, level):
    """Time at which wave passes level between samples k and k + 1, interpolated linearly."""
    return float(time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))


def value_at(time, wave, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"time {at} is outside the record ({time[0]} to {time[-1]})")
    return float(np.interp(at, time, wave))


def settling_time(time, wave, start, end, band):
    """Time from start until the wave last enters the band around its value at end."""
    final = value_at(time, wave, end)
    inside = (time >= start) & (time <= end)
    t = time[inside]
    error = np.abs(wave[inside] - final)
    if len(t) < 2:
        raise ValueError("fewer than two samples between start and end")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError("the wave is outside the band at the end")

    return crossing(t, error, last, band) - start


def relative_difference_pct(value, reference):
    if reference == 0:
        raise ValueError("the reference is zero")
    return abs(value - reference) / abs(reference) * 100


def rise_time(time, wave, start):
    """10 % to 90 % rise time, after start, of a wave that rises from near zero to its peak."""
    after = time >= start
    t, v = time[after], wave[after]
    if len(t) < 2:
        raise ValueError("fewer than two samples after start")
    peak = v.max()
    if peak <= 0:
        raise ValueError("the wave never rises")
    edges = []
    for level in (0.1 * peak, 0.9 * peak):
        k = np.nonzero(v >= level)[0][0]
        if k == 0:
            raise ValueError("the wave starts above 10 % of its peak")
        edges.append(crossing(t, v, k - 1, level))
    return float(edges[1] - edges[0])


def worse_edge_difference_pct(model, reference):
    """Relative difference of the worse (longer) of two edges' settling times."""
    if len(model) != 2 or len(reference) != 2:
        raise ValueError("give the rising and the falling edge of each")
    return relative_difference_pct(max(model), max(reference))
