#!/usr/bin/env python3
"""Datasheet plots of the Rakline buffer from the typical-corner bench runs."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from waveforms import WaveformError, read_wrdata, window  # noqa: E402

SAMPLES = 30
MID_SCALE = 1.65
LINE = 9.877e-6
EDGE = 50e-9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class InputError(Exception):
    pass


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


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    size = Path(path).stat().st_size
    if size > 100_000:
        raise InputError(f"{path}: {size} bytes, over 100 kB")


def plot_step(layout, transistor, model, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100, sharey=True)

    left.plot(layout["time"] * 1e6, layout["v(in)"], color="grey", linewidth=0.8, label="IN")
    left.plot(layout["time"] * 1e6, layout["v(out)"], label="OUT")
    left.set_title("extracted layout, step bench", fontsize=8)
    left.set_xlabel("time (us)")
    left.set_ylabel("voltage (V)")

    right.plot(transistor["time"] * 1e6, transistor["v(in)"], color="grey", linewidth=0.8, label="IN")
    right.plot(transistor["time"] * 1e6, transistor["v(out)"], label="OUT, transistors")
    right.plot(model["time"] * 1e6, model["v(out)"], linestyle="--", label="OUT, model")
    right.set_title("Verilog-A model and transistors, model bench", fontsize=8)
    right.set_xlabel("time (us)")

    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.suptitle("Full-swing step into 600 pF, tt 3.3 V 27 C", fontsize=9)
    save(figure, path)


def plot_small(wave, load, span, path):
    plt = pyplot()
    figure, panels = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100, sharey=True)
    for axes, edge, name in zip(panels, (LINE, 2 * LINE), ("rising", "falling")):
        part = window(wave, edge - 0.1 * span, edge + span)
        after = (part["time"] - edge) * 1e6
        axes.plot(after, (part["v(in)"] - MID_SCALE) * 1e3, color="grey", linewidth=0.8, label="IN")
        axes.plot(after, (part["v(out)"] - MID_SCALE) * 1e3, label="OUT")
        axes.set_title(f"{name} edge", fontsize=8)
        axes.set_xlabel("time after the edge (us)")
        axes.set_ylim(-20, 20)
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("V - 1.65 V (mV)")
    panels[0].legend(fontsize=7)
    figure.suptitle(f"20 mV mid-scale steps into {load}, extracted layout, small bench, tt 3.3 V 27 C", fontsize=9)
    save(figure, path)


def plot_offset(values, path):
    plt = pyplot()
    mean = sum(values) / len(values)
    sigma = sample_sigma(values)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white")
    axes.axvline(mean, color="black", linewidth=0.8, label=f"mean {mean:.2f} mV")
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"mean ± sigma, sigma {sigma:.2f} mV" if side > 0 else None)
    axes.set_xlabel("input offset at 1.65 V (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"Offset of {len(values)} mismatch samples, extracted layout, offset bench, tt 3.3 V 27 C", fontsize=9)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", default="build/plots/step_600p.txt")
    parser.add_argument("--small-30p", default="build/plots/small_30p.txt")
    parser.add_argument("--small-1n", default="build/plots/small_1n.txt")
    parser.add_argument("--model", default="build/signoff/rakline.sim.model/spec/model/tt")
    parser.add_argument("--offset", default="build/signoff/rakline.sim.offset/spec")
    parser.add_argument("--out", default="doc/plots")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    model = Path(arguments.model)
    try:
        for needed in (model / "transistor_step.txt", model / "model_step.txt"):
            if not needed.is_file():
                raise InputError(f"{needed}: no such file; run signoff sim signoff/rakline.toml model --corner tt first")
        step = read_wrdata(arguments.step)
        window(step, 0, 3 * LINE - EDGE)
        plot_step(step, read_wrdata(model / "transistor_step.txt"), read_wrdata(model / "model_step.txt"),
                  out / "step_600p.png")
        plot_small(read_wrdata(arguments.small_30p), "30 pF", 2e-6, out / "small_30p.png")
        plot_small(read_wrdata(arguments.small_1n), "1 nF", LINE - 0.1e-6, out / "small_1n.png")
        plot_offset(offsets(arguments.offset), out / "offset.png")
    except (InputError, WaveformError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
