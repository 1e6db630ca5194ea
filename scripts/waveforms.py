"""Reader for the ngspice wrdata files of the Rakline benches."""

import math
import re
from pathlib import Path

import numpy

COLUMNS = ("time", "v(in)", "v(out)")


class WaveformError(Exception):
    pass


def read_wrdata(path, columns=COLUMNS, least_rows=10, more=False):
    """Return {column: array} from a file written with wr_singlescale and wr_vecnames.

    With more, the file may hold further columns after the given ones, and they are returned too."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")

    header = [name.lower() for name in lines[0]]
    expected = list(columns)
    if header[:len(expected)] != expected or (len(header) > len(expected) and not more):
        wanted = " ".join(expected) + (" and more" if more else "")
        raise WaveformError(f"{path}: columns are {' '.join(lines[0])}, expected {wanted}")
    if len(set(header)) < len(header):
        raise WaveformError(f"{path}: a column name repeats in {' '.join(lines[0])}")
    columns = header

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}, line {number}: not finite: {' '.join(fields)}")
        rows.append(values)
    if len(rows) < least_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, expected at least {least_rows}")

    data = numpy.array(rows)
    time = data[:, 0]
    # A second analysis in the same wrdata call starts the time over.
    if numpy.any(numpy.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards, so the file holds more than one analysis")
    return {name: data[:, index] for index, name in enumerate(columns)}


def window(wave, start, stop):
    """The part of a waveform from start to stop in seconds."""
    time = wave["time"]
    if start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    return {name: values[keep] for name, values in wave.items()}


def triangle_halves(wave, period):
    """The rising and falling halves of the last full period of a triangle on v(in)."""
    last = window(wave, wave["time"][-1] - period, wave["time"][-1])
    # Each turning point starts the half that follows it, so the period is taken half-open
    # and no sample is plotted twice.
    last = {name: values[:-1] for name, values in last.items()}
    top = int(numpy.argmax(last["v(in)"]))
    bottom = int(numpy.argmin(last["v(in)"][:top + 1])) if top > 0 else 0
    rising = {name: values[bottom:top] for name, values in last.items()}
    falling = {name: values[top:] for name, values in last.items()}
    for name, half in (("rising", rising), ("falling", falling)):
        if len(half["time"]) < 10:
            raise WaveformError(f"the {name} half of the last period has {len(half['time'])} points")
    return rising, falling


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def deck_parameters(path, names):
    """Plain numeric .param values of a SPICE file, such as tl and te of bench/full_step.inc."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != ".param":
            continue
        for field in fields[1:]:
            name, _, value = field.partition("=")
            found[name.lower()] = value.lower()
    values = {}
    for name in names:
        if name not in found:
            raise WaveformError(f"{path}: no .param {name}")
        match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", found[name])
        if not match:
            raise WaveformError(f"{path}: .param {name}={found[name]} is not a plain number")
        values[name] = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return values
