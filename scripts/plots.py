#!/usr/bin/env python3
"""Datasheet plots of the Rakline buffer from the folder of the last whole sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from loop_margin import ROW_CASES, LoopError, loop_stability, middlebrook, phase_deg, read_ac  # noqa: E402
from waveforms import WaveformError, deck_parameters, read_wrdata, window  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FULL_STEP = ROOT / "bench" / "full_step.inc"
SMALL_DECK = ROOT / "bench" / "small.sp"
CONFIG = ROOT / "signoff" / "rakline.toml"

SAMPLES = 30
# time shown after each 20 mV edge, None for the rest of the line
LOADS = {"30p": ("30 pF", 2e-6), "1n": ("1 nF", None)}
MODEL_CORNERS = ("tt", "ff_cold")
ERROR_CLIP_MV = 20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


# run folder readers

def conditions(run_folder):
    """The corner as signoff wrote it on the first line of a run's deck, e.g. "tt, 3.3 V, 27 C"."""
    deck = Path(run_folder) / "run.sp"
    if not deck.is_file():
        raise InputError(f"{deck}: no such file")
    first = deck.read_text().split("\n", 1)[0].strip()
    match = re.fullmatch(r"\*\s*run at\s+(\S.*)", first)
    if not match:
        raise InputError(f"{deck}: the first line {first!r} does not name the corner")
    return match[1]


def covering(path, stop):
    """A waveform that must run at least to stop, in seconds."""
    wave = read_wrdata(path, more=True)
    if wave["time"][-1] < stop:
        raise InputError(f"{path}: ends at {wave['time'][-1]:g} s, expected at least {stop:g} s")
    return wave


def model_wave(path):
    if not Path(path).is_file():
        raise InputError(f"{path}: no such file; the model bench of the whole run writes it")
    return read_wrdata(path)


def mid_scale(wave, line, source):
    """Mid-scale of a 20 mV step record, half-way between the levels of its first two lines.

    The level is taken from v(in) itself, because mid-scale moves with the corner's supply.
    """
    # a record that stops a nanosecond short of its third line still counts, for the rounding of tstop
    if wave["time"][-1] < 3 * line - 1e-9:
        raise InputError(f"{source}: ends at {wave['time'][-1]:g} s, before the third line ends at {3 * line:g} s")
    levels = [float(numpy.median(window(wave, (k + 0.5) * line, (k + 0.95) * line)["v(in)"])) for k in range(3)]
    if not (levels[1] > levels[0] + 1e-3 and abs(levels[2] - levels[0]) < 1e-3):
        shown = ", ".join(f"{level:.4f}" for level in levels)
        raise InputError(f"{source}: v(in) holds {shown} V on its first three lines, "
                         "not a step up and back with the line time of bench/small.sp")
    return (levels[0] + levels[1]) / 2


def loop_curves(folder):
    """{case: (frequency, loop gain, phase margin)} of the four cases of the phase_margin row."""
    curves = {}
    for case in ROW_CASES:
        path = Path(folder) / f"loop_{case}.txt"
        try:
            frequency, values = read_ac(path)
            loop = middlebrook(values["tv"], values["ti"])
            margin = loop_stability(frequency, loop)["margin"]
        except LoopError as error:
            message = str(error)
            raise InputError(message if str(path) in message else f"{path}: {message}") from None
        curves[case] = (frequency, loop, margin)
    return curves


def row_limit(config, row, side="max"):
    """A limit of one [[spec]] row of a signoff configuration."""
    config = Path(config)
    if not config.is_file():
        raise InputError(f"{config}: no such file")
    try:
        rows = [spec for spec in tomllib.loads(config.read_text()).get("spec", []) if spec.get("name") == row]
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{config}: {error}") from None
    if len(rows) != 1:
        raise InputError(f"{config}: {len(rows)} [[spec]] rows named {row}, expected one")
    value = rows[0].get(side)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise InputError(f"{config}: {side} of {row} is {value!r}, not a number")
    return float(value)


def offsets(spec_folder, samples=SAMPLES):
    """The offset_mv of every mismatch sample of an offset run, in sample order.

    values.csv keeps only the sigma of offset_mv, so the samples are read from each
    run's log and their sigma is held to the one that signoff reported.
    """
    spec_folder = Path(spec_folder)
    values = []
    for number in range(1, samples + 1):
        log = spec_folder / "offset" / f"tt_sample_{number}" / "run.log"
        if not log.is_file():
            raise InputError(f"{log}: no such file")
        found = re.findall(rf"^offset_mv\s*=\s*({NUMBER})\s*$", log.read_text(), re.MULTILINE)
        if len(found) != 1:
            raise InputError(f"{log}: {len(found)} lines of offset_mv, expected one")
        values.append(float(found[0]))

    extra = spec_folder / "offset" / f"tt_sample_{samples + 1}"
    if extra.exists():
        raise InputError(f"{extra}: more than {samples} samples in the run")

    reported = reported_sigma(spec_folder / "values.csv")
    sigma = sample_sigma(values)
    if not math.isclose(sigma, reported, rel_tol=1e-6):
        raise InputError(f"sigma of the {samples} logs is {sigma:.6g} mV, values.csv gives {reported:.6g} mV")
    return values


def reported_sigma(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == "offset_sigma"]
    if len(rows) != 1:
        raise InputError(f"{path}: {len(rows)} offset_sigma rows, expected one")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise InputError(f"{path}: offset_sigma value {rows[0].get('value')!r} is not a number") from None


def sample_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def finish(figure, title, run, path):
    figure.suptitle(title, fontsize=9)
    figure.text(0.5, 0.01, f"Run: {run}", ha="center", va="bottom", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise InputError(f"{path}: {size} bytes, over 100 kB")


def plot_step(layout, transistors, model, line, corner, run, path):
    figure, (left, right) = pyplot().subplots(1, 2, figsize=(6, 3.5), dpi=100, sharey=True)

    left.plot(layout["time"] * 1e6, layout["v(in)"], color="grey", linewidth=0.8, label="IN")
    left.plot(layout["time"] * 1e6, layout["v(out)"], label="OUT, extracted layout")
    left.set_title("step bench", fontsize=8)
    left.set_ylabel("voltage (V)")

    right.plot(transistors["time"] * 1e6, transistors["v(in)"], color="grey", linewidth=0.8, label="IN")
    right.plot(transistors["time"] * 1e6, transistors["v(out)"], label="OUT, extracted layout")
    right.plot(model["time"] * 1e6, model["v(out)"], linestyle="--", label="OUT, Verilog-A model")
    right.set_title("model bench", fontsize=8)

    for axes in (left, right):
        axes.set_xlim(0, 3 * line * 1e6)
        axes.set_xlabel("time (us)")
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    finish(figure, f"Full-swing step into 600 pF at {corner}, extracted layout and Verilog-A model", run, path)


def shown_after(load, line):
    return LOADS[load][1] or line - 0.1e-6


def edge_part(wave, middle, edge, span):
    part = window(wave, edge - 0.1 * span, edge + span)
    return (part["time"] - edge) * 1e6, (part["v(in)"] - middle) * 1e3, (part["v(out)"] - middle) * 1e3


def plot_small(layout, model, line, span, load, corner, run, path):
    """Rising and falling edges, with layout and model each given as (wave, mid-scale)."""
    figure, panels = pyplot().subplots(1, 2, figsize=(6, 3.5), dpi=100, sharey=True)
    for axes, edge, name in zip(panels, (line, 2 * line), ("rising", "falling")):
        after, vin, vout = edge_part(*layout, edge, span)
        axes.plot(after, vin, color="grey", linewidth=0.8, label="IN")
        axes.plot(after, vout, label="OUT, extracted layout")
        after, _, vout = edge_part(*model, edge, span)
        axes.plot(after, vout, linestyle="--", label="OUT, Verilog-A model")
        axes.set_title(f"{name} edge", fontsize=8)
        axes.set_xlabel("time after the edge (us)")
        axes.set_ylim(-20, 20)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("V - VDD/2 (mV)")
    panels[0].legend(fontsize=7)
    finish(figure, f"20 mV mid-scale steps into {load} at {corner}, extracted layout and Verilog-A model",
           run, path)


def plot_model_small(cases, line, run, path):
    """Both edges of every (corner, conditions, load, layout, model) case, one panel each."""
    figure, panels = pyplot().subplots(2, 2, figsize=(6, 3.5), dpi=100, sharey=True)
    for axes, (corner, where, load, layout, model) in zip(panels.flat, cases):
        span = shown_after(load, line)
        for edge in (line, 2 * line):
            after, _, vout = edge_part(*layout, edge, span)
            axes.plot(after, vout, color="tab:blue", label="extracted layout" if edge == line else None)
            after, _, vout = edge_part(*model, edge, span)
            axes.plot(after, vout, color="tab:orange", linestyle="--",
                      label="Verilog-A model" if edge == line else None)
        axes.set_title(f"{LOADS[load][0]}, {corner} ({where})", fontsize=7)
        axes.set_ylim(-20, 20)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    for axes in panels[1]:
        axes.set_xlabel("time after the edge (us)", fontsize=7)
    for axes in panels[:, 0]:
        axes.set_ylabel("V - VDD/2 (mV)", fontsize=7)
    panels[0, 0].legend(fontsize=6)
    finish(figure, "20 mV mid-scale steps up and down, extracted layout against the Verilog-A model", run, path)


def plot_transitions(wave, limit_mv, corner, run, path):
    figure, (levels, errors) = pyplot().subplots(2, 1, figsize=(6, 3.5), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": (3, 2)})
    time = wave["time"] * 1e6
    levels.plot(time, wave["v(in)"], color="grey", linewidth=0.8, label="IN")
    levels.plot(time, wave["v(out)"], linewidth=0.8, label="OUT")
    levels.set_ylabel("voltage (V)", fontsize=8)
    levels.legend(fontsize=7)

    # The error is clipped, so that the slewing edges leave the limit lines readable.
    error = numpy.clip((wave["v(out)"] - wave["v(in)"]) * 1e3, -ERROR_CLIP_MV, ERROR_CLIP_MV)
    errors.plot(time, error, linewidth=0.6)
    for side in (-1, 1):
        errors.axhline(side * limit_mv, color="tab:red", linestyle="--", linewidth=0.8,
                       label=f"±{limit_mv:g} mV, judged over each line's last 200 ns" if side > 0 else None)
    errors.set_ylim(-ERROR_CLIP_MV * 1.1, ERROR_CLIP_MV * 1.1)
    errors.set_ylabel("OUT - IN (mV)", fontsize=8)
    errors.set_xlabel("time (us)", fontsize=8)
    errors.legend(fontsize=7, loc="lower right")

    for axes in (levels, errors):
        axes.set_xlim(time[0], time[-1])
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    finish(figure, f"Gray-level transitions into 30 pF at {corner}, extracted layout, transitions bench", run, path)


def case_name(case):
    direction, amount = case.split("_")
    return f"{'sourced' if direction == 'source' else 'sunk'} {amount[:-1]} uA"


def plot_loop(curves, corner, run, path):
    figure, (gain, phase) = pyplot().subplots(2, 1, figsize=(6, 3.5), dpi=100, sharex=True)
    for case, (frequency, loop, margin) in curves.items():
        line, = gain.semilogx(frequency, 20 * numpy.log10(numpy.abs(loop)), linewidth=0.9,
                              label=f"{case_name(case)}, margin {margin:.1f} deg")
        phase.semilogx(frequency, phase_deg(loop), linewidth=0.9, color=line.get_color())
    gain.axhline(0, color="black", linewidth=0.8)
    phase.axhline(-180, color="black", linewidth=0.8)
    gain.set_ylabel("|T| (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.legend(fontsize=6, loc="lower left")
    for axes in (gain, phase):
        axes.tick_params(labelsize=7)
        axes.grid(True, which="both", linewidth=0.3)
    finish(figure, f"Loop gain at 30 pF and {corner}, extracted layout, loop bench", run, path)


def plot_offset(values, corner, run, path):
    mean = sum(values) / len(values)
    sigma = sample_sigma(values)
    figure, axes = pyplot().subplots(figsize=(6, 3.5), dpi=100)
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=0.8, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"mean ± sigma, sigma {sigma:.2f} mV" if side > 0 else None)
    axes.set_xlabel("input offset at 1.65 V (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, f"Offset of {len(values)} mismatch samples at {corner}, extracted layout, offset bench",
           run, path)


# the whole run

def figures(spec):
    """Every figure as (file name, drawing function, arguments but the run and path).

    Every input is read before anything is drawn, so that a run with a missing file
    leaves the plots of the last good run in place.
    """
    spec = Path(spec)
    if not spec.is_dir():
        raise InputError(f"{spec}: no such folder; signoff run signoff/rakline.toml writes it")
    step_timing = deck_parameters(FULL_STEP, ["tl", "te"])
    small_line = deck_parameters(SMALL_DECK, ["tl"])["tl"]
    step_end = 3 * step_timing["tl"] - step_timing["te"]

    step_run = spec / "step" / "tt_cload_600p"
    model_run = spec / "model" / "tt"
    step = (covering(step_run / "step.txt", step_end),
            covering(model_run / "transistor_step.txt", step_end),
            covering(model_run / "model_step.txt", step_end))
    drawn = [("step_600p.png", plot_step, (*step, step_timing["tl"], conditions(step_run)))]

    small = {}
    for corner in MODEL_CORNERS:
        for load in LOADS:
            run = spec / "small" / f"{corner}_cload_{load}"
            layout = read_wrdata(run / "small.txt")
            model_path = spec / "model" / corner / f"model_small_{load}.txt"
            model = model_wave(model_path)
            small[corner, load] = (conditions(run),
                                   (layout, mid_scale(layout, small_line, run / "small.txt")),
                                   (model, mid_scale(model, small_line, model_path)))
    for load, (name, _) in LOADS.items():
        where, layout, model = small["tt", load]
        drawn.append((f"small_{load}.png", plot_small,
                      (layout, model, small_line, shown_after(load, small_line), name, where)))
    cases = [(corner, small[corner, load][0], load, *small[corner, load][1:])
             for corner in MODEL_CORNERS for load in LOADS]
    drawn.append(("model_small.png", plot_model_small, (cases, small_line)))

    transitions_run = spec / "transitions" / "tt_cload_30p"
    drawn.append(("transitions_30p.png", plot_transitions,
                  (read_wrdata(transitions_run / "transitions.txt"), row_limit(CONFIG, "transitions_error"),
                   conditions(transitions_run))))

    loop_run = spec / "loop" / "tt_cload_30p"
    drawn.append(("loop.png", plot_loop, (loop_curves(loop_run), conditions(loop_run))))

    drawn.append(("offset.png", plot_offset, (offsets(spec), conditions(spec / "offset" / "tt_sample_1"))))
    return drawn


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/rakline/spec")
    parser.add_argument("--run", required=True, help="the label of the whole run, printed in every figure")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        drawn = figures(arguments.spec)
        out.mkdir(parents=True, exist_ok=True)
        for name, draw, inputs in drawn:
            draw(*inputs, arguments.run, out / name)
            print(f"plots: {out / name}")
    except (InputError, WaveformError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
