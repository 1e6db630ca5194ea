"""Parameter fits for the Rakline behavioural model."""

import numpy as np


def _check(x, y, least=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y must be vectors of one length")
    if len(x) < least:
        raise ValueError(f"at least {least} points are needed, got {len(x)}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is not finite")
    return x, y


def slope_at(x, y, at):
    """Local slope from the two samples either side of at."""
    x, y = _check(x, y, 2)
    if not x[0] < at < x[-1]:
        raise ValueError(f"{at} is outside the sweep")
    k = np.searchsorted(x, at)
    return float((y[k] - y[k - 1]) / (x[k] - x[k - 1]))


def transconductance(vid, current):
    """gm at zero input and the current limit, from I = imax tanh(gm vid / imax)."""
    vid, current = _check(vid, current)
    gm = slope_at(vid, current, 0.0)
    if gm <= 0:
        raise ValueError("the transconductance is not positive")
    limit = 0.5 * (current.max() - current.min())
    return gm, limit


def comparator_current(x, k, origin, threshold, width, sign=1, peak=np.inf):
    """Square law from origin, switched on by a tanh threshold and limited to peak by a tanh."""
    x = np.asarray(x, dtype=float)
    drive = np.maximum(sign * (x - origin), 0)
    switch = 0.5 * (1 + np.tanh(sign * (x - threshold) / width))
    current = 0.5 * k * drive ** 2 * switch
    if np.isinf(peak):
        return current
    return peak * np.tanh(current / peak)


def comparator_peak(x, current, k, origin, threshold, width, sign=1, floor=5e-6):
    """The peak of comparator_current that fits the whole sweep, searched on a grid."""
    x, current = _check(x, current, 5)
    largest = np.abs(current).max()
    best = None
    for peak in np.geomspace(largest, 10 * largest, 400):
        model = comparator_current(x, k, origin, threshold, width, sign, peak)
        residual = np.sum(((model - current) / (np.abs(current) + floor)) ** 2)
        if best is None or residual < best[0]:
            best = (residual, peak)
    return best[1]


def comparator(x, current, sign=1, floor=5e-6):
    """k, origin, threshold and width of comparator_current, by a grid search.

    k enters linearly and is solved by least squares at each grid point. The error is taken
    relative to the current plus floor, so that the threshold weighs as much as the peak.
    """
    x, current = _check(x, current, 5)
    weight = 1 / (np.abs(current) + floor)
    best = None
    for origin in np.linspace(-0.4, 0.1, 51) * sign:
        for threshold in np.linspace(-0.05, 0.15, 41) * sign:
            for width in np.geomspace(1e-3, 0.1, 21):
                shape = comparator_current(x, 2.0, origin, threshold, width, sign) * weight
                norm = shape @ shape
                if norm == 0:
                    continue
                k = 2.0 * (shape @ (current * weight)) / norm
                residual = np.sum((current * weight - k / 2.0 * shape) ** 2)
                if best is None or residual < best[0]:
                    best = (residual, k, origin, threshold, width)
    if best is None or best[1] <= 0:
        raise ValueError("no comparator curve fits")
    return best[1], best[2], best[3], best[4]


def square_law(vgs, current, least_current):
    """k and vt of I = k (vgs - vt)^2 / 2, from the points above least_current."""
    vgs, current = _check(vgs, current)
    on = current > least_current
    if on.sum() < 3:
        raise ValueError("fewer than three points above the least current")
    root = np.sqrt(2 * current[on])
    slope, intercept = np.polyfit(vgs[on], root, 1)
    if slope <= 0:
        raise ValueError("the current does not grow with the gate voltage")
    return float(slope ** 2), float(-intercept / slope)


def degenerated_current(k, resistance, vov):
    """Square-law drain current under a source resistor, for gate overdrive vov."""
    vov = np.maximum(np.asarray(vov, dtype=float), 0)
    if resistance == 0:
        return 0.5 * k * vov ** 2
    a = k * resistance * vov
    return (1 + a - np.sqrt(1 + 2 * a)) / (k * resistance ** 2)


def degenerated_square_law(vov, current, least_current):
    """k and the source resistance of the loop stage, from the points above least_current."""
    vov, current = _check(vov, current)
    on = (current > least_current) & (vov > 0)
    if on.sum() < 3:
        raise ValueError("fewer than three points above the least current")
    best = None
    for resistance in np.linspace(0, 20e3, 201):
        for k in np.geomspace(1e-6, 1e-2, 161):
            model = degenerated_current(k, resistance, vov[on])
            residual = np.sum(((model - current[on]) / current[on]) ** 2)
            if best is None or residual < best[0]:
                best = (residual, k, resistance)
    return best[1], best[2]


def unity_frequency(freq, gain):
    """Frequency at which a falling gain first crosses 1, interpolated on log scales."""
    freq, gain = _check(freq, gain, 2)
    if gain[0] <= 1:
        raise ValueError("the gain starts at or below 1")
    below = np.nonzero(gain <= 1)[0]
    if len(below) == 0:
        raise ValueError("the gain never falls to 1")
    k = below[0]
    fraction = np.log(gain[k - 1]) / (np.log(gain[k - 1]) - np.log(gain[k]))
    return float(np.exp(np.log(freq[k - 1]) + fraction * (np.log(freq[k]) - np.log(freq[k - 1]))))


def crossing_span(x, current, sign=1):
    """The x at which a monotonic comparator curve passes 10 % and 90 % of its largest value."""
    x, current = _check(x, current)
    order = np.argsort(sign * x)
    x, current = x[order], current[order]
    largest = current.max()
    if largest <= 0:
        raise ValueError("the curve never conducts")
    low = float(np.interp(0.1 * largest, current, x))
    high = float(np.interp(0.9 * largest, current, x))
    return low, high
