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


def edge_difference_pct(model, reference):
    """The larger of the two edges' relative differences in settling time."""
    if len(model) != 2 or len(reference) != 2:
        raise ValueError("give the rising and the falling edge of each")
    return max(relative_difference_pct(m, r) for m, r in zip(model, reference))
