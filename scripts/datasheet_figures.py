#!/usr/bin/env python3
"""Datasheet tables of where each edge stops, the bias lines, the held load and the model, from a whole run."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from datasheet_table import TableError, load_config  # noqa: E402

CONFIG = "signoff/rakline.toml"
STEP_LOADS = ("600p", "1n")
LOOP_LOADS = ("30p", "1n")
EDGES = ("rise", "fall")
BIAS_LINES = ("vbnc", "vbp", "vbpc", "vfn", "vfp", "vrn", "vrp")
NUMBER = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def read_printed(path):
    """{name: value} of the name = value lines of a bench's log."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    text = path.read_text()
    values = {}
    for name, value in NUMBER.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise TableError(f"{path}: {name} = {value} is not a number") from None
    return values


def need(values, name, path):
    if name not in values:
        raise TableError(f"{path}: {name} was not printed")
    return values[name]


def fixed(value, digits):
    return f"{value:.{digits}f}"


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def tau_text(values, name):
    return fixed(values[name], 2) if name in values else "none"


def load_text(load):
    return {"30p": "30 pF", "600p": "600 pF", "1n": "1 nF"}[load]


def bench_logs(spec, bench, loads, corners):
    """(load, corner, path, values) of a bench's post log at every load and corner."""
    for load in loads:
        for corner in corners:
            path = spec / bench / f"{corner}_cload_{load}" / "post.log"
            yield load, corner, path, read_printed(path)


def step_table(spec, corners):
    rows = []
    for load, corner, path, values in bench_logs(spec, "step", STEP_LOADS, corners):
        row = [load_text(load), corner]
        for edge in EDGES:
            row += [fixed(need(values, f"stop_{edge}_us", path), 2),
                    fixed(need(values, f"short_{edge}_mv", path), 1),
                    tau_text(values, f"tau_{edge}_us")]
        rows.append(row)
    header = ["Load", "Corner", "Rise stop (us)", "Rise short (mV)", "Rise tau (us)",
              "Fall stop (us)", "Fall short (mV)", "Fall tau (us)"]
    return table(header, rows)


def bias_table(spec, corners):
    rows = []
    for _, corner, path, values in bench_logs(spec, "step", ["600p"], corners):
        rows.append([corner] + [fixed(need(values, f"excursion_{line}_mv", path), 0) for line in BIAS_LINES]
                    + [fixed(need(values, "step_drift_mv", path), 2)])
    header = ["Corner"] + [line.upper() for line in BIAS_LINES] + ["OUT1-IN drift"]
    return table(header, rows)


def held_table(spec, corners):
    rows = []
    for load, corner, path, values in bench_logs(spec, "loop", LOOP_LOADS, corners):
        rows.append([load_text(load), corner,
                     fixed(need(values, "held_error_source_3u_mv", path), 2),
                     fixed(need(values, "held_error_sink_3u_mv", path), 2),
                     fixed(need(values, "held_load_ua", path), 0)])
    header = ["Load", "Corner", "Error, 3 uA sourced (mV)", "Error, 3 uA sunk (mV)", "Held load (uA)"]
    return table(header, rows)


def model_table(spec, corners):
    rows = []
    for corner in corners:
        path = spec / "model" / corner / "command.log"
        values = read_printed(path)
        for who in ("transistor", "model"):
            row = [corner, "transistors" if who == "transistor" else "model"]
            for edge in EDGES:
                row += [fixed(need(values, f"{who}_stop_{edge}_us", path), 3),
                        fixed(need(values, f"{who}_short_{edge}_mv", path), 1),
                        tau_text(values, f"{who}_tau_{edge}_us"),
                        fixed(need(values, f"{who}_settle_{edge}_us", path), 2)]
            row.append(fixed(need(values, "settle_error_pct", path), 1) if who == "model" else "")
            rows.append(row)
    header = ["Corner", "Run", "Rise stop", "Rise short", "Rise tau", "Rise settle",
              "Fall stop", "Fall short", "Fall tau", "Fall settle", "Error (%)"]
    return table(header, rows)


def generate(root, run, spec_root="build/signoff"):
    root = Path(root)
    config = load_config(root, CONFIG)
    corners = [corner["name"] for corner in config["corners"]]
    if not corners:
        raise TableError(f"{CONFIG}: no corners")
    spec = root / spec_root / config["name"] / "spec"
    parts = [
        f".. Generated by scripts/datasheet_figures.py from {spec_root}/{config['name']}/spec. Do not edit.",
        "",
        f"Every figure below comes from ``{run}``, on the extracted leaves.",
        "",
        ".. rubric:: Where each edge of the full step stops (step bench)",
        "",
        step_table(spec, corners),
        "",
        ".. rubric:: Bias-line excursions in mV over the 600 pF full step, and the drift of OUT1-IN (step bench)",
        "",
        bias_table(spec, corners),
        "",
        ".. rubric:: Static error with 3 uA of DC load, and the largest DC load held (loop bench)",
        "",
        held_table(spec, corners),
        "",
        ".. rubric:: The model against the transistors on the 600 pF full step, times in us, shorts in mV (model bench)",
        "",
        model_table(spec, corners),
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help='the run, e.g. "signoff run signoff/rakline.toml, 2026-12-25"')
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet_figures.rst")
    arguments = parser.parse_args(argv)
    try:
        text = generate(arguments.root, arguments.run)
    except TableError as error:
        sys.exit(f"datasheet_figures: {error}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
