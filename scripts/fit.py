"""Parameter fits for the Rakline behavioural model, with the model's own device equations."""

import itertools

import numpy as np


def _vectors(*arrays, least=3):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or array.shape != arrays[0].shape for array in arrays):
        raise ValueError("the inputs must be vectors of one length")
    if len(arrays[0]) < least:
        raise ValueError(f"at least {least} points are needed, got {len(arrays[0])}")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a value is not finite")
    return arrays


# device equations, as in model/rakline.va

def softplus(x, width):
    """width ln(1 + exp(x / width)), taken as x itself well above zero."""
    z = np.asarray(x, dtype=float) / width
    return width * np.where(z > 40, z, np.log1p(np.exp(np.minimum(z, 40))))


def channel(v, s):
    """Square-law channel charge with a smooth weak-inversion tail."""
    return 0.5 * softplus(v, s) ** 2


def device_current(k, vt, s, drive, reverse, resistance=0.0, theta=0.0, clm=0.0, vsat=1e3, eta=0.0,
                   knee=4.0):
    """Drain current of a device whose source side sees drive and drain side reverse.

    drive and reverse are the gate-to-rail voltages seen from the source and the drain. theta
    is the mobility's fall with overdrive, clm the channel-length modulation per volt, vsat
    shortens the saturation voltage as velocity saturation does, eta lowers the threshold by
    eta per volt from drain to source, and knee sets how sharply the channel saturates. With a
    source resistor the source side loses the drop across it, and the current is found by
    bisection because it is monotonic in that drop.
    """
    drive = np.asarray(drive, dtype=float)
    reverse = np.asarray(reverse, dtype=float)

    def current(source_drop):
        vds = drive - source_drop - reverse
        forward = drive - source_drop - vt + eta * np.abs(vds)
        vov = softplus(forward, s)
        vdsat = vov * vsat / (vov + vsat) + s
        effective = vds / (1 + (np.abs(vds) / vdsat) ** knee) ** (1 / knee)
        return (k * (channel(forward, s) - channel(forward - effective, s))
                * (1 + clm * np.abs(vds)) / (1 + theta * vov))

    if resistance == 0:
        return current(0.0)
    low = np.zeros(np.broadcast(drive, reverse).shape)
    high = np.maximum(drive, 0) / resistance + 1e-12
    return bisect(lambda middle: middle - current(middle * resistance) < 0, low, high, 40)


def bisect(below, low, high, steps=50):
    """The point between low and high where below(x), true while x is under the root, turns
    false. Works on arrays of brackets at once."""
    for _ in range(steps):
        middle = 0.5 * (low + high)
        under = below(middle)
        low, high = np.where(under, middle, low), np.where(under, high, middle)
    return 0.5 * (low + high)


def pair_share(mine, other, tail, slope):
    """Part of a pair's tail on one side, with the tail switch splitting its part evenly."""
    values = np.stack(np.broadcast_arrays(mine, other, tail)) / slope
    weights = np.exp(values - values.max(axis=0))
    return (weights[0] + 0.5 * weights[2]) / weights.sum(axis=0)


def pair_split(parameters, vdd, inp, inn):
    """Each pair's current on its IN side and on its OUT1 side (n1, n2, p1, p2)."""
    p = parameters
    n1 = p["tail_n"] * pair_share(inp, inn, p["switch_n"], p["slope_n"])
    p1 = p["tail_p"] * pair_share(vdd - inp, vdd - inn, p["switch_p"], p["slope_p"])
    return n1, p["tail_n"] - n1, p1, p["tail_p"] - p1


def pair_currents(parameters, vdd, inp, inn):
    """Currents into GP and into GN from the pairs, less their rest values, with GP and GN held."""
    p = parameters
    n1, n2, p1, p2 = pair_split(p, vdd, inp, inn)
    into_gp = 0.5 * p["tail_n"] - n2
    rest = softplus(p["fold"] - 0.5 * p["tail_n"], p["clip"])
    into_gn = rest - softplus(p["fold"] - n1 + p1 - p2, p["clip"])
    return into_gp, into_gn


def floating_current(parameters, vdd, gp, gn):
    """Current from GP to GN through the floating PMOS and NMOS."""
    p = parameters
    pmos = device_current(p["k_float_p"], 0, p["s_float_p"], gp - vdd + p["on_float_p"],
                          gn - vdd + p["on_float_p"])
    nmos = device_current(p["k_float_n"], 0, p["s_float_n"], p["on_float_n"] - gn, p["on_float_n"] - gp)
    return pmos + nmos


def into_gp_and_gn(parameters, vdd, gp, gn, inp, inn):
    """Currents into GP and into GN from the pairs, folds, rest loads and floating control,
    as the model takes them."""
    p = parameters
    n1, n2, p1, p2 = pair_split(p, vdd, inp, inn)
    top = p["fold_top"] * np.tanh((vdd - gp) / p["v_top"]) - n2
    bottom = softplus(p["fold_bottom"] * np.tanh(gn / p["v_bottom"]) - n1 + p1 - p2, p["clip"])
    load_gp = p["i_load_gp"] * np.tanh(p["g_gp"] * (gp - p["gp_rest"]) / p["i_load_gp"])
    load_gn = p["i_load_gn"] * np.tanh(p["g_gn"] * (gn - p["gn_rest"]) / p["i_load_gn"])
    floating = floating_current(p, vdd, gp, gn)
    return top - load_gp - floating, floating - bottom - load_gn


def floor(parameters, vdd, inp, inn):
    """GP and GN where the front end leaves them with IN and OUT1 held.

    GN is found for each GP of a grid, where the current into GN falls through zero, and the
    grid is refined where the current into GP then falls through zero.
    """
    def gn_of(gp):
        return bisect(lambda gn: into_gp_and_gn(parameters, vdd, gp, gn, inp, inn)[1] > 0,
                      np.full(gp.shape, -0.5), np.full(gp.shape, vdd + 0.5))

    left, right = -0.3, vdd + 0.3
    for _ in range(4):
        gp = np.linspace(left, right, 201)
        gn = gn_of(gp)
        into_gp = into_gp_and_gn(parameters, vdd, gp, gn, inp, inn)[0]
        falls = np.nonzero((into_gp[:-1] > 0) & (into_gp[1:] <= 0))[0]
        if len(falls) == 0:
            raise ValueError(f"no floor found with IN at {inp:.3f} V and OUT1 at {inn:.3f} V")
        left, right = gp[falls[0]], gp[falls[0] + 1]
    middle = np.array([0.5 * (left + right)])
    return float(middle[0]), float(gn_of(middle)[0])


# least squares

def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the few unknowns of a fit."""
    a = np.array(matrix, dtype=float)
    b = np.array(vector, dtype=float)
    n = len(b)
    for column in range(n):
        pivot = column + int(np.argmax(np.abs(a[column:, column])))
        if a[pivot, column] == 0:
            raise np.linalg.LinAlgError("singular matrix")
        a[[column, pivot]] = a[[pivot, column]]
        b[[column, pivot]] = b[[pivot, column]]
        factors = a[column + 1:, column] / a[column, column]
        a[column + 1:] -= factors[:, None] * a[column]
        b[column + 1:] -= factors * b[column]
    x = np.zeros(n)
    for row in range(n - 1, -1, -1):
        x[row] = (b[row] - np.sum(a[row, row + 1:] * x[row + 1:])) / a[row, row]
    return x


def sum_of_squares(r):
    return float(np.sum(r * r))


def least_squares(residual, start, iterations=150):
    """Levenberg-Marquardt on parameters scaled by their starting values.

    The sums and the solve use numpy's own loops, not BLAS and LAPACK. OpenBLAS picks its
    kernels by CPU type, which an environment variable can override, and their rounding moved
    the fits between near-equal minima from one environment to the next.
    """
    scale = np.where(np.asarray(start, dtype=float) != 0, np.abs(start), 1.0)
    u = np.asarray(start, dtype=float) / scale

    def cost_of(u):
        r = residual(u * scale)
        return r, (sum_of_squares(r) if np.all(np.isfinite(r)) else np.inf)

    r, cost = cost_of(u)
    if not np.isfinite(cost):
        raise ValueError("the starting point gives no finite residual")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(u)))
        for j in range(len(u)):
            du = 1e-6 * max(1.0, abs(u[j]))
            shifted = u.copy()
            shifted[j] += du
            jacobian[:, j] = (residual(shifted * scale) - r) / du
        normal = np.einsum("ij,ik->jk", jacobian, jacobian)
        gradient = np.einsum("ij,i->j", jacobian, r)
        while True:
            step = _solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial, trial_cost = cost_of(u + step)
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return u * scale
        done = cost - trial_cost < 1e-12 * cost
        u, r, cost = u + step, trial, trial_cost
        damping = max(damping / 3, 1e-12)
        if done:
            break
    return u * scale


def _relative(current, floor):
    return 1 / (np.abs(current) + floor)


def mos(drive, reverse, current, least, resistor=False, resistance=1e3):
    """k, vt, s, theta, clm, vsat, eta, knee (and the source resistance) of device_current.

    drive is measured from the rail at the source. Only points above least count, and the fit
    weighs every point by its own current, so weak and strong inversion count alike.
    """
    drive, reverse, current = _vectors(drive, reverse, current)
    on = current > least
    if on.sum() < 5:
        raise ValueError("fewer than five points above the least current")
    drive, reverse, current = drive[on], reverse[on], current[on]
    weight = _relative(current, least)
    count = 9 if resistor else 8

    # k is searched on a log scale from a square-law estimate, vsat is held between 0.1 and
    # 20 V, beyond which it no longer changes the curve, and knee between 1 and 10.
    scale = 2 * current.max() / max(drive.max() - 0.8, 0.1) ** 2

    def unpack(x):
        found = [scale * np.exp(x[0]), x[1], abs(x[2]) + 1e-3, abs(x[3]), abs(x[4]),
                 0.1 + 19.9 / (1 + np.exp(-np.clip(x[5], -500, 500))), abs(x[6]),
                 1 + 9 / (1 + np.exp(-np.clip(x[7], -500, 500)))]
        return found + ([abs(x[8])] if resistor else [0.0])

    def residual(x):
        k, vt, s, theta, clm, vsat, eta, knee, resistance = unpack(x)
        return (device_current(k, vt, s, drive, reverse, resistance, theta, clm, vsat, eta, knee)
                - current) * weight

    # The threshold, the velocity saturation and the knee have local minima, so the fit starts
    # from several of each and keeps the best.
    best = None
    for vt, vsat, knee in itertools.product((0.6, 0.9, 1.2), (0.7, 3.0), (1.5, 4.0)):
        first = np.array([0.0, vt, 0.1, 0.1, 0.05, np.log((vsat - 0.1) / (20 - vsat)), 0.02,
                          np.log((knee - 1) / (10 - knee)), resistance][:count])
        with np.errstate(over="ignore", invalid="ignore"):
            x = least_squares(residual, first)
            left = residual(x)
        cost = sum_of_squares(left)
        if np.isfinite(cost) and (best is None or cost < best[0]):
            best = (cost, x)
    if best is None:
        raise ValueError("no device fits")
    return tuple(float(value) for value in unpack(best[1])[:count])


def pairs(vdd, inp, inn, into_gp, into_gn, least=0.2e-6):
    """Tails, split widths, tail-switch levels, fold and clip of the input pairs."""
    inp, inn, into_gp, into_gn = _vectors(inp, inn, into_gp, into_gn, least=20)
    names = ["tail_n", "slope_n", "switch_n", "tail_p", "slope_p", "switch_p", "fold", "clip"]
    largest = max(np.abs(into_gp).max(), np.abs(into_gn).max())
    if largest < least:
        raise ValueError("the pairs deliver no current")

    # The summing side's knee is kept above 20 nA, because a sharper one only slows the
    # simulator and no sweep resolves it.
    def parameters_of(x):
        p = dict(zip(names, np.abs(x)))
        p["clip"] += 20e-9
        return p

    def residual(x):
        gp, gn = pair_currents(parameters_of(x), vdd, inp, inn)
        return np.concatenate([gp - into_gp, gn - into_gn]) / largest

    start = [2e-6, 0.1, 1.0, 2e-6, 0.1, 1.0, 3e-6, 0.2e-6]
    found = parameters_of(least_squares(residual, start))
    return {name: float(value) for name, value in found.items()}


def floating(vdd, gp_rest, gn_rest, gp, from_gp, gn, from_gn, limit=300e-6):
    """The floating PMOS and NMOS and the rest current through them.

    from_gp is the current out of GP into the floating control as GP is swept with GN held at
    rest, less its rest value, and from_gn the same as GN is swept with GP at rest.
    """
    gp, from_gp = _vectors(gp, from_gp, least=20)
    gn, from_gn = _vectors(gn, from_gn, least=20)
    keep_p = np.abs(from_gp) < limit
    keep_n = np.abs(from_gn) < limit
    names = ["k_float_p", "on_float_p", "s_float_p", "k_float_n", "on_float_n", "s_float_n"]

    def residual(x):
        p = dict(zip(names, np.abs(x)))
        rest = floating_current(p, vdd, gp_rest, gn_rest)
        swept_p = floating_current(p, vdd, gp[keep_p], gn_rest) - rest
        swept_n = floating_current(p, vdd, gp_rest, gn[keep_n]) - rest
        return np.concatenate([(swept_p - from_gp[keep_p]) * _relative(from_gp[keep_p], 2e-6),
                               (swept_n - from_gn[keep_n]) * _relative(from_gn[keep_n], 2e-6)])

    start = [50e-6, vdd - gp_rest + 0.2, 0.1, 50e-6, gn_rest + 0.2, 0.1]
    found = dict(zip(names, (float(value) for value in np.abs(least_squares(residual, start)))))
    found["rest"] = float(floating_current(found, vdd, gp_rest, gn_rest))
    return found


def headroom(vdd, level, top, bottom, together, gp_rest, gn_rest, source):
    """Headroom of both cascodes and the rest loads of GP and GN, fitted to three sweeps at once.

    top is the current into GP and GN as GP is swept with GN at rest, bottom the current out of
    them as GN is swept with GP at rest, and together the current into them as both are swept
    as one node. The fold sources give source tanh(headroom / v), and each rest load
    limit tanh(g (V - rest) / limit), because the long rest-load devices level off a few tenths
    of a volt from rest.
    """
    level, top, bottom, together = _vectors(level, top, bottom, together, least=10)
    names = ["v_top", "g_gp", "i_load_gp", "v_bottom", "g_gn", "i_load_gn"]

    def parameters_of(x):
        p = dict(zip(names, np.abs(x[:6])))
        p["v_top"] += 1e-3
        p["v_bottom"] += 1e-3
        p["i_load_gp"] += 1e-9
        p["i_load_gn"] += 1e-9
        return p

    def parts(p, gp, gn):
        into_gp = source * np.tanh((vdd - gp) / p["v_top"]) - p["i_load_gp"] * np.tanh(
            p["g_gp"] * (gp - gp_rest) / p["i_load_gp"])
        out_of_gn = source * np.tanh(gn / p["v_bottom"]) + p["i_load_gn"] * np.tanh(
            p["g_gn"] * (gn - gn_rest) / p["i_load_gn"])
        return into_gp, out_of_gn

    def residual(x):
        p = parameters_of(x)
        into_gp, _ = parts(p, level, gn_rest)
        _, out_of_gn = parts(p, gp_rest, level)
        both_in, both_out = parts(p, level, level)
        return np.concatenate([into_gp + x[6] - top, out_of_gn + x[7] - bottom,
                               both_in - both_out + x[8] - together]) / source

    x = least_squares(residual, np.array([0.1, 1e-6, 0.3e-6, 0.1, 1e-6, 0.3e-6, 0.0, 0.0, 0.0]))
    return {name: float(value) for name, value in parameters_of(x).items()}


def rail_capacitance(voltage, capacitance, sign):
    """Extra capacitance, edge and width of extra / (1 + exp(-sign (V - edge) / width)).

    sign is 1 for the rise of capacitance towards VDD and -1 towards VSS. The points in the
    first and last tenth of the ramp are left out, where the ramp starts and stops, and the
    edge is kept inside the ramp and the width between 20 and 300 mV, so that the curve never
    runs on past the sweep.
    """
    voltage, capacitance = _vectors(voltage, capacitance, least=20)
    keep = slice(len(voltage) // 10, len(voltage) - len(voltage) // 10)
    voltage, capacitance = voltage[keep], capacitance[keep]
    largest = np.abs(capacitance).max()
    if largest == 0:
        raise ValueError("no capacitance")
    low, high = voltage.min(), voltage.max()

    def unpack(x):
        return (abs(x[0]), low + (high - low) / (1 + np.exp(-np.clip(x[1], -500, 500))),
                0.02 + 0.28 / (1 + np.exp(-np.clip(x[2], -500, 500))))

    def residual(x):
        extra, edge, width = unpack(x)
        model = extra / (1 + np.exp(-sign * (voltage - edge) / width)) + x[3]
        return (model - capacitance) / largest

    x = least_squares(residual, np.array([largest, sign * 1.0, 0.0, 0.0]))
    return tuple(float(value) for value in unpack(x))


# comparators

def _device(parameters, name, drive, reverse, resistance=0.0):
    p = parameters
    return device_current(p[f"k_{name}"], p[f"vt_{name}"], p[f"s_{name}"], drive, reverse, resistance,
                          p[f"theta_{name}"], p[f"clm_{name}"], p[f"vsat_{name}"], p[f"eta_{name}"],
                          p[f"knee_{name}"])


def comparator_level(parameters, name, vdd, gp, gn):
    """Level of the push (VGP) or pull (VGN) gate line with GP and GN held and no other load."""
    p = parameters
    gp, gn = np.broadcast_arrays(np.asarray(gp, dtype=float), np.asarray(gn, dtype=float))

    def charging(level):
        if name == "pull":
            return (_device(p, "pull_p", vdd - gp, level - gp) - _device(p, "pull_n", gn, gn - level)
                    - _device(p, "pull_d", level, np.zeros_like(level), p["r_pull_d"])) > 0
        return (_device(p, "push_p", vdd - gp, level - gp) - _device(p, "push_n", gn, gn - level)
                + _device(p, "push_d", vdd - level, np.zeros_like(level), p["r_push_d"])) > 0

    return bisect(charging, np.zeros(gp.shape), np.full(gp.shape, float(vdd)))


def turn_off_shift(parameters, name, vdd, gp, gn, level, limit=0.3):
    """Shift of the threshold of the device on the returning node (the pull comparator's PMOS
    on GP, the push comparator's NMOS on GN) that puts the gate line at level with GP and GN
    held where the transistors' line crosses it."""
    device = "vt_pull_p" if name == "pull" else "vt_push_n"
    trial = dict(parameters)

    def error(shift):
        trial[device] = parameters[device] + shift
        return float(comparator_level(trial, name, vdd, gp, gn)) - level

    low, high = -limit, limit
    # a higher threshold on either device lowers the pull line and raises the push line
    sign = -1 if name == "pull" else 1
    if sign * error(low) > 0 or sign * error(high) < 0:
        raise ValueError(f"no threshold shift within {limit} V puts the {name} comparator's edge in place")
    return float(bisect(lambda shift: sign * error(shift) < 0, low, high))


def turn_off_edge(parameters, name, vdd, held, level, low, high):
    """The returning node's value (GP for pull, GN for push) at which the gate line crosses
    level, with the other node held, between low and high."""
    def line_above(node):
        gp, gn = (node, held) if name == "pull" else (held, node)
        return float(comparator_level(parameters, name, vdd, gp, gn)) > level

    # both lines fall as the returning node rises
    return float(bisect(line_above, low, high))

