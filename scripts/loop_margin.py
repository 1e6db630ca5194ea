"""Stability, Middlebrook conditioning, lag split and closed-loop steps of the loop bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

AMOUNTS_UA = (3, 30, 100, 300, 500, 1000)
DIRECTIONS = ("source", "sink")
CASES = tuple(f"{direction}_{amount}u" for amount in AMOUNTS_UA for direction in DIRECTIONS)
# the four cases of the phase_margin row, and the ten of the loaded-step rows
ROW_CASES = ("source_3u", "sink_3u", "source_300u", "sink_300u")
STEP_CASES = tuple(case for case in CASES if int(case.split("_")[1][:-1]) <= 500)

AC_COLUMNS = ("tv", "ti", "front_gn", "front_gp", "push", "pull", "path_vgp", "path_vgn", "zero")
STEP_COLUMNS = ("time", "v(src)", "v(out)")
SWEEP_HZ = (1, 2e9)
POINTS_PER_DECADE = 200
FIRST_PHASE_LIMIT = 45

ILL_CONDITIONED = 0.05
STEP_TAIL = 1e-6
STEP_RECORD = 10e-6
RINGING_LIMIT = 1e-3
# the specification's static error, which a held DC load must keep
HELD_LIMIT = 6e-3


class LoopError(Exception):
    pass


def _numbers(path, names, least_rows):
    """Rows of a wrdata file with the given header, as an array of floats."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty")
    if [name.lower() for name in lines[0]] != list(names):
        raise LoopError(f"{path}: columns are {' '.join(lines[0])}, expected {' '.join(names)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise LoopError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}, line {number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}, line {number}: not finite: {' '.join(fields)}")
        rows.append(values)
    if len(rows) < least_rows:
        raise LoopError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path}: the first column does not rise, so the file holds more than one analysis")
    return data


def read_ac(path, sweep=SWEEP_HZ, density=POINTS_PER_DECADE):
    """{name: complex array} and the frequencies of a loop_CASE.txt file."""
    # wrdata writes a complex vector as its real and imaginary parts under the same name
    header = ("frequency",) + tuple(name for name in AC_COLUMNS for _ in range(2))
    decades = math.log10(sweep[1] / sweep[0])
    data = _numbers(path, header, int(density * decades))
    frequency = data[:, 0]
    if not (math.isclose(frequency[0], sweep[0], rel_tol=1e-3) and math.isclose(frequency[-1], sweep[1], rel_tol=1e-3)):
        raise LoopError(f"{path}: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                        f"expected {sweep[0]:g} to {sweep[1]:g} Hz")
    values = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(AC_COLUMNS)}
    return frequency, values


def read_step(path):
    data = _numbers(path, STEP_COLUMNS, 100)
    return data[:, 0], data[:, 1], data[:, 2]


def middlebrook(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def phase_deg(values):
    """Phase in degrees, unwrapped from the principal value at the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(values)))


def wrap_deg(angle):
    """An angle in (-180, 180]."""
    return 180 - (180 - angle) % 360


def from_minus_180(phase):
    """Distance in degrees from -180 (mod 360)."""
    return np.abs(wrap_deg(np.asarray(phase) + 180))


def _at(frequency, values, at):
    """Linear interpolation in log frequency."""
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def fixed_branch(phase):
    """The phase in degrees on the branch where the finite DC gain puts the first point near 0.

    The phase may come on any branch. Its first point is taken on the principal branch and
    must lie within FIRST_PHASE_LIMIT of 0, or else the sweep starts too high to fix the branch."""
    phase = np.asarray(phase, dtype=float)
    first = wrap_deg(phase[0])
    if abs(first) > FIRST_PHASE_LIMIT:
        raise LoopError(f"the phase at the first point is {first:.1f} deg, more than {FIRST_PHASE_LIMIT} deg "
                        "from 0, so the sweep starts too high to fix the branch")
    return np.unwrap(phase + (first - phase[0]), period=360)


def zero_db_crossings(frequency, gain_db, phase):
    """(frequency, phase) at every 0 dB crossing, interpolated in log frequency."""
    log_frequency = np.log10(frequency)
    above = gain_db >= 0
    found = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = -gain_db[k] / (gain_db[k + 1] - gain_db[k])
        at = 10 ** (log_frequency[k] + share * (log_frequency[k + 1] - log_frequency[k]))
        found.append((float(at), float(phase[k] + share * (phase[k + 1] - phase[k]))))
    return found


def nyquist_count(gain_db, phase):
    """Net crossings of -180 (mod 360) while |T| exceeds 1, falling phase counted +1.

    Summed over positive frequencies this is half the number of clockwise encirclements of -1."""
    turns = np.floor((phase + 180) / 360)
    count = 0
    for k in np.nonzero(turns[:-1] != turns[1:])[0]:
        low, high = sorted((int(turns[k]), int(turns[k + 1])))
        direction = 1 if turns[k + 1] < turns[k] else -1
        for line in range(low + 1, high + 1):
            level = 360 * line - 180
            share = (level - phase[k]) / (phase[k + 1] - phase[k])
            if gain_db[k] + share * (gain_db[k + 1] - gain_db[k]) > 0:
                count += direction
    return count


def stability(frequency, gain, phase):
    """Nyquist verdict and margin of a loop from |T| and its phase in degrees on any branch.

    Returns a dict with the margin (the smallest distance from -180 at any 0 dB crossing,
    negative when the loop encircles -1), its frequency, the crossover (the first 0 dB
    crossing), the number of crossings, the net count and the verdict."""
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise LoopError("|T| is zero somewhere in the sweep")
    gain_db = 20 * np.log10(gain)
    phase = fixed_branch(phase)

    found = zero_db_crossings(frequency, gain_db, phase)
    if not found:
        raise LoopError(f"|T| never crosses 0 dB ({gain_db[0]:.1f} dB at {frequency[0]:g} Hz, "
                        f"{gain_db[-1]:.1f} dB at {frequency[-1]:g} Hz)")
    # A loop still above 0 dB at the top of the sweep may cross -180 beyond it.
    if gain_db[-1] >= 0:
        raise LoopError(f"|T| is {gain_db[-1]:.1f} dB at {frequency[-1]:g} Hz, so the sweep ends before the loop does")

    count = nyquist_count(gain_db, phase)
    nearest_hz, nearest = min(found, key=lambda crossing: from_minus_180(crossing[1]))
    distance = float(from_minus_180(nearest))
    return {
        "margin": -distance if count else distance,
        "margin_hz": nearest_hz,
        "crossover": found[0][0],
        "crossings": len(found),
        "count": count,
        "encircles": count != 0,
        "first_phase": float(phase[0]),
    }


def loop_stability(frequency, loop):
    return stability(frequency, np.abs(loop), np.degrees(np.angle(loop)))


def conditioning(frequency, tv, ti, crossover):
    """Smallest |Tv+Ti+2| / (|Tv|+|Ti|+2) within a decade around the crossover, and the band
    (low, high) around that point where the ratio stays under ILL_CONDITIONED, or None."""
    ratio = np.abs(tv + ti + 2) / (np.abs(tv) + np.abs(ti) + 2)
    near = np.nonzero((frequency >= crossover / math.sqrt(10)) & (frequency <= crossover * math.sqrt(10)))[0]
    if len(near) == 0:
        raise LoopError(f"no point of the sweep lies within a decade around {crossover:g} Hz")
    lowest = near[np.argmin(ratio[near])]
    if ratio[lowest] >= ILL_CONDITIONED:
        return float(ratio[lowest]), None
    low = high = lowest
    while low > 0 and ratio[low - 1] < ILL_CONDITIONED:
        low -= 1
    while high < len(ratio) - 1 and ratio[high + 1] < ILL_CONDITIONED:
        high += 1
    return float(ratio[lowest]), (float(frequency[low]), float(frequency[high]))


def lag_split(frequency, values, direction, crossover):
    """Lags in degrees at the crossover, positive for lag, against the ideal of each segment.

    Sourcing, GN drives the push comparator onto VGP; sinking, GP drives the pull
    comparator onto VGN."""
    if direction == "source":
        front, comparator, path = values["front_gn"], values["push"], values["path_vgp"]
    elif direction == "sink":
        front, comparator, path = values["front_gp"], values["pull"], values["path_vgn"]
    else:
        raise LoopError(f"unknown direction {direction}")

    def phase_at(ratio):
        return _at(frequency, phase_deg(ratio), crossover)

    # The difference to the ideal is wrapped, because an inverting stage with a finite DC
    # gain can start its unwrapped phase at either +180 or -180.
    lead = wrap_deg(phase_at(values["zero"]))
    return {
        "front": wrap_deg(90 - phase_at(front)),
        "comparator": wrap_deg(180 - phase_at(comparator)),
        "output": wrap_deg(90 + lead - phase_at(path)),
        "lead": lead,
    }


def last_microsecond(time):
    """The samples of the record's last STEP_TAIL, at least ten of them."""
    tail = time >= time[-1] - STEP_TAIL
    if np.count_nonzero(tail) < 10:
        raise LoopError("fewer than ten samples in the last microsecond")
    return tail


def step_response(time, source, out):
    """Overshoot in percent of the input step and peak-to-peak ringing in volts over the last microsecond.

    The final value is the mean of that last microsecond, so that a sustained oscillation reads
    as overshoot. The ringing is taken about a straight-line fit, so that a slow tail is no ringing."""
    start, end = source[0], source[-1]
    step = end - start
    if abs(step) < 1e-3:
        raise LoopError(f"the input moves by {step * 1e3:.3f} mV, so the record holds no step")
    edge = time[np.nonzero(np.abs(source - start) > abs(step) / 2)[0][0]]
    if time[-1] - edge < STEP_RECORD:
        raise LoopError(f"the record ends {(time[-1] - edge) * 1e6:.2f} us after the step, "
                        f"expected at least {STEP_RECORD * 1e6:g} us")

    tail = last_microsecond(time)
    final = float(np.mean(out[tail]))
    after = out[time >= edge]
    peak = after.max() if step > 0 else after.min()
    overshoot = (peak - final) / step * 100

    slope, offset = np.polyfit(time[tail] - time[tail][0], out[tail], 1)
    residual = out[tail] - (offset + slope * (time[tail] - time[tail][0]))
    return float(overshoot), float(np.ptp(residual))


def held_error(time, source, out):
    """OUT less the input over the last microsecond, in volts, with the load current flowing."""
    return float(np.mean(out[last_microsecond(time)]) - source[-1])


def held_load(errors, ringings):
    """The largest load current in uA up to which every case, sunk and sourced, holds OUT
    within HELD_LIMIT of the input and rings by no more than RINGING_LIMIT, or 0."""
    held = 0
    for amount in AMOUNTS_UA:
        cases = [f"{direction}_{amount}u" for direction in DIRECTIONS]
        if any(abs(errors[case]) > HELD_LIMIT or ringings[case] > RINGING_LIMIT for case in cases):
            break
        held = amount
    return held


def agrees(encircles, ringing):
    """True when the step rings past RINGING_LIMIT exactly when the loop encircles -1."""
    return bool(encircles) == (ringing > RINGING_LIMIT)


def worst(values, cases, highest=False):
    """(case, value) of the lowest value among the cases, or of the highest."""
    missing = [case for case in cases if case not in values]
    if missing:
        raise LoopError(f"no figure for {', '.join(missing)}")
    pick = max if highest else min
    case = pick(cases, key=lambda name: values[name])
    return case, values[case]


def measure(folder):
    """Every figure of the bench, as (name, value) pairs in the order of printing."""
    folder = Path(folder)
    figures = []
    margins, overshoots, ringings = {}, {}, {}
    errors, ringing_volts = {}, {}
    disagreements = 0
    for case in CASES:
        direction = case.split("_")[0]
        frequency, values = read_ac(folder / f"loop_{case}.txt")
        tv, ti = values["tv"], values["ti"]
        loop = middlebrook(tv, ti)
        try:
            verdict = loop_stability(frequency, loop)
        except LoopError as error:
            raise LoopError(f"{case}: {error}") from None
        smallest, band = conditioning(frequency, tv, ti, verdict["margin_hz"])
        lags = lag_split(frequency, values, direction, verdict["crossover"])
        time, source, out = read_step(folder / f"step_{case}.txt")
        try:
            overshoot, ringing = step_response(time, source, out)
            errors[case] = held_error(time, source, out)
        except LoopError as error:
            raise LoopError(f"{case}: {error}") from None
        agreed = agrees(verdict["encircles"], ringing)

        margins[case], overshoots[case], ringings[case] = verdict["margin"], overshoot, ringing * 1e3
        ringing_volts[case] = ringing
        disagreements += not agreed

        figures += [
            (f"pm_{case}", verdict["margin"]),
            (f"fpm_{case}_mhz", verdict["margin_hz"] / 1e6),
            (f"nyquist_{case}", verdict["count"]),
            (f"encircles_{case}", int(verdict["encircles"])),
            (f"fc_{case}_mhz", verdict["crossover"] / 1e6),
            (f"crossings_{case}", verdict["crossings"]),
            (f"phase_low_{case}", verdict["first_phase"]),
            (f"conditioning_{case}", smallest),
        ]
        # the band is printed only where there is one
        if band:
            figures += [(f"ill_low_{case}_mhz", band[0] / 1e6), (f"ill_high_{case}_mhz", band[1] / 1e6)]
        figures += [
            (f"ill_{case}", int(band is not None)),
            (f"step_overshoot_{case}_pct", overshoot),
            (f"step_ringing_{case}_mv", ringing * 1e3),
            (f"held_error_{case}_mv", errors[case] * 1e3),
            (f"agree_{case}", int(agreed)),
            (f"lag_front_{case}", lags["front"]),
            (f"lag_comparator_{case}", lags["comparator"]),
            (f"lag_output_{case}", lags["output"]),
            (f"lead_zero_{case}", lags["lead"]),
        ]

    # The row takes the AC margin of every case, ill-conditioned or not. The step never
    # replaces the margin. It only judges whether the count holds (agree_CASE).
    figures += [
        ("phase_margin", worst(margins, ROW_CASES)[1]),
        ("phase_margin_all", worst(margins, CASES)[1]),
        ("step_overshoot_pct", worst(overshoots, STEP_CASES, highest=True)[1]),
        ("step_ringing_mv", worst(ringings, STEP_CASES, highest=True)[1]),
        ("disagreements", disagreements),
        ("held_load_ua", held_load(errors, ringing_volts)),
    ]
    return figures


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_margin: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = measure(folder)
    except LoopError as error:
        print(f"loop_margin: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
