"""Where each edge of the full step stops, its tail, the bias lines' kick and the drift of OUT1-IN."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import crossing, value_at  # noqa: E402
from waveforms import WaveformError, deck_parameters, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_STEP = ROOT / "bench" / "full_step.inc"
FILE = "step_edges.txt"
COLUMNS = ("time", "v(in)", "v(out)", "out1")

BAND = 5e-3
STOP_SLOPE = 0.2e6
# The output is resampled at 2 ns, and its slope at each sample is the difference of the
# means of the 20 ns after and before it, so that no single sample's noise decides where
# the edge stops. The tail is fitted to means of 20 ns blocks.
SAMPLE = 2e-9
BLOCK = 20e-9
# the tail is fitted until its error falls to this share of the short
TAIL_SHARE = 0.1
TAIL_BLOCKS = 10
# below this short no tail is fitted
SMALLEST_SHORT = 0.5e-3
DRIFT_DELAY = 1e-6
# the deck takes the level before an edge and the final value 2 ns before an edge
BEFORE = 2e-9
SMALLEST_INPUT_STEP = 0.5


class StepError(Exception):
    pass


def edges(line):
    """(name, rising, edge, end of its line) of the full step's two edges."""
    return [("rise", True, line, 2 * line - BEFORE), ("fall", False, 2 * line, 3 * line - BEFORE)]


def read_step(path, line):
    """The deck's step_edges.txt as {column: array}, and the names of its bias lines."""
    try:
        wave = read_wrdata(path, COLUMNS, least_rows=100, more=True)
    except WaveformError as error:
        raise StepError(str(error)) from None
    time = wave["time"]
    last_end = edges(line)[-1][3]
    if time[0] > line - BEFORE or time[-1] < last_end:
        raise StepError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s, "
                        f"expected 0 to at least {last_end:g} s (line time {line:g} s)")
    lines = [name for name in wave if name not in COLUMNS]
    if not lines:
        raise StepError(f"{path}: holds no bias line after {' '.join(COLUMNS)}")

    for name, rising, edge, end in edges(line):
        moved = value_at(time, wave["v(in)"], end) - value_at(time, wave["v(in)"], edge - BEFORE)
        if (moved if rising else -moved) < SMALLEST_INPUT_STEP:
            raise StepError(f"{path}: v(in) moves by {moved:.3f} V over the {name} line at {edge:g} s, "
                            "so the file holds no full step there")
    return wave, lines


def block_means(time, wave, start, end):
    """Centres and means of consecutive BLOCK-long blocks of the wave from start to end."""
    fine_time = np.arange(start, end, SAMPLE)
    per_block = round(BLOCK / SAMPLE)
    count = len(fine_time) // per_block
    if count < 2:
        raise StepError(f"fewer than two {BLOCK * 1e9:g} ns blocks from {start:g} to {end:g} s")
    fine_time = fine_time[:count * per_block]
    fine = np.interp(fine_time, time, wave)
    return (fine_time.reshape(count, per_block).mean(axis=1),
            fine.reshape(count, per_block).mean(axis=1))


def smoothed_slope(time, wave, start, end):
    """Times and slopes of the wave from start to end, each slope over BLOCK either side."""
    fine_time = np.arange(start, end, SAMPLE)
    per_block = round(BLOCK / SAMPLE)
    if len(fine_time) < 3 * per_block:
        raise StepError(f"fewer than {3 * per_block} samples from {start:g} to {end:g} s")
    sums = np.concatenate(([0.0], np.cumsum(np.interp(fine_time, time, wave))))
    means = (sums[per_block:] - sums[:-per_block]) / per_block
    slope = (means[per_block:] - means[:-per_block]) / (per_block * SAMPLE)
    return fine_time[:len(slope)] + (per_block - 0.5) * SAMPLE, slope


def edge_stop(time, out, edge, end, rising):
    """(t_stop, final value, short) of one edge, t_stop absolute, short positive when the
    edge stops before its final value."""
    direction = 1 if rising else -1
    start = value_at(time, out, edge - BEFORE)
    final = value_at(time, out, end)
    if direction * (final - start) <= 0:
        raise StepError(f"the output does not {'rise' if rising else 'fall'} over the line from {edge:g} s")

    # 90 % crossing
    level = start + 0.9 * (final - start)
    inside = np.nonzero((time >= edge) & (time <= end))[0]
    past = inside[direction * (out[inside] - level) >= 0]
    if len(past) == 0 or past[0] == 0:
        raise StepError(f"no 90 % crossing after the edge at {edge:g} s")
    t90 = crossing(time, out, past[0] - 1, level)

    # first slope under STOP_SLOPE after it
    where, slope = smoothed_slope(time, out, edge, end)
    slope = np.abs(slope)
    after = np.nonzero(where > t90)[0]
    slow = after[slope[after] < STOP_SLOPE]
    if len(slow) == 0:
        raise StepError(f"the output never slows under {STOP_SLOPE / 1e6:g} V/us after the edge at {edge:g} s")
    k = slow[0]
    if k > 0 and slope[k - 1] >= STOP_SLOPE:
        stop = max(t90, crossing(where, slope, k - 1, STOP_SLOPE))
    else:
        stop = float(where[k])

    short = direction * (final - value_at(time, out, stop))
    return stop, final, short


def tail_tau(time, out, stop, end, final, short, rising):
    """(tau, None) of an exponential fitted to the error after t_stop, or (None, why not)."""
    if short < 0:
        return None, f"the edge overshoots its final value by {-short * 1e3:.2f} mV"
    if short < SMALLEST_SHORT:
        return None, f"the edge stops {short * 1e3:.2f} mV short, under {SMALLEST_SHORT * 1e3:g} mV"

    centres, means = block_means(time, out, stop, end)
    error = (final - means) if rising else (means - final)
    fallen = np.nonzero(error <= TAIL_SHARE * short)[0]
    count = fallen[0] if len(fallen) else len(error)
    if count < TAIL_BLOCKS:
        return None, (f"the error falls to {TAIL_SHARE:g} of the short within "
                      f"{count * BLOCK * 1e9:g} ns, too fast for a tail")
    slope, _ = np.polyfit(centres[:count] - stop, np.log(error[:count]), 1)
    if slope >= 0:
        return None, "the error does not decay after the edge stops"
    return float(-1 / slope), None


def last_crossing(time, first, second, start, end):
    """Absolute time at which first last crosses second between start and end."""
    inside = np.nonzero((time >= start) & (time <= end))[0]
    difference = first[inside] - second[inside]
    turns = np.nonzero(np.signbit(difference[:-1]) != np.signbit(difference[1:]))[0]
    if len(turns) == 0:
        raise StepError(f"OUT1 never crosses IN between {start:g} and {end:g} s")
    k = turns[-1]
    return crossing(time[inside], difference, k, 0.0)


def drift(time, first, second, start, end):
    """Peak-to-peak of first - second from start to end."""
    if start >= end:
        raise StepError(f"the drift window starts at {start:g} s, after the line ends at {end:g} s")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise StepError(f"fewer than two samples from {start:g} to {end:g} s")
    return float(np.ptp(first[inside] - second[inside]))


def excursion(time, wave, edge, end):
    """Signed peak departure of the wave from its value just before the edge, up to end."""
    before = value_at(time, wave, edge - BEFORE)
    departure = wave[(time >= edge) & (time <= end)] - before
    return float(departure[np.argmax(np.abs(departure))])


def larger(values):
    """The value of largest magnitude, sign kept."""
    return max(values, key=abs)


def stop_figures(time, out, name, rising, edge, end):
    """Where one edge stops, its short with the margin to the band and its tail's tau, as
    (name, value) pairs, a note where no tail was fitted, and t_stop with the final value."""
    stop, final, short = edge_stop(time, out, edge, end, rising)
    tau, why = tail_tau(time, out, stop, end, final, short, rising)
    figures = [
        (f"stop_{name}_us", (stop - edge) * 1e6),
        (f"short_{name}_mv", short * 1e3),
        (f"short_margin_{name}_mv", (BAND - abs(short)) * 1e3),
    ]
    if tau is None:
        return figures, f"tau_{name}_us not fitted: {why}", stop
    return figures + [(f"tau_{name}_us", tau * 1e6)], None, stop


def measure(wave, lines, line):
    """Figures as (name, value) pairs in the order of printing, and notes on what was not fitted."""
    time, vin, out, out1 = wave["time"], wave["v(in)"], wave["v(out)"], wave["out1"]
    figures, notes, drifts = [], [], []
    kicks = {name: [] for name in lines}
    for name, rising, edge, end in edges(line):
        try:
            found, note, stop = stop_figures(time, out, name, rising, edge, end)
            crossed = last_crossing(time, out1, vin, edge, end)
            drifted = drift(time, out1, vin, stop + DRIFT_DELAY, end)
        except StepError as error:
            raise StepError(f"{name}: {error}") from None
        drifts.append(drifted)

        figures += found
        notes += [note] if note else []
        figures += [
            (f"out1_cross_{name}_us", (crossed - edge) * 1e6),
            (f"drift_{name}_mv", drifted * 1e3),
        ]
        for bias in lines:
            kicks[bias].append(excursion(time, wave[bias], edge, end))

    figures.append(("step_drift_mv", max(drifts) * 1e3))
    figures += [(f"excursion_{bias}_mv", larger(kicks[bias]) * 1e3) for bias in lines]
    return figures, notes


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("step_edges: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        line = deck_parameters(FULL_STEP, ["tl"])["tl"]
        wave, lines = read_step(Path(folder) / FILE, line)
        figures, notes = measure(wave, lines, line)
    except (StepError, WaveformError, ValueError) as error:
        print(f"step_edges: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
