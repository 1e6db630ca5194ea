import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402

TAU = 1e-6


def exponential(rising):
    time = np.linspace(0, 20 * TAU, 20001)
    step = 1 - np.exp(-time / TAU)
    return time, (step if rising else 1 - step)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_of_an_exponential(rising):
    time, wave = exponential(rising)
    settle = measure.settling_time(time, wave, 0, time[-1], 5e-3)
    assert settle == pytest.approx(TAU * np.log(1 / 5e-3), rel=1e-3)


def test_settling_counts_from_start():
    time, wave = exponential(True)
    shifted = measure.settling_time(time + 3e-6, wave, 3e-6, time[-1] + 3e-6, 5e-3)
    assert shifted == pytest.approx(TAU * np.log(1 / 5e-3), rel=1e-3)


def test_settling_of_a_wave_that_never_leaves_the_band():
    time = np.linspace(0, 1e-6, 101)
    assert measure.settling_time(time, np.full(101, 1.0), 0, 1e-6, 5e-3) == 0


def test_settling_needs_samples_and_an_end_inside_the_record():
    time, wave = exponential(True)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, 0, 2 * time[-1], 5e-3)
    with pytest.raises(ValueError):
        measure.settling_time(time, wave, time[-1], time[-1], 5e-3)


def test_relative_difference():
    assert measure.relative_difference_pct(9, 10) == pytest.approx(10)
    assert measure.relative_difference_pct(11, 10) == pytest.approx(10)
    with pytest.raises(ValueError):
        measure.relative_difference_pct(1, 0)


@pytest.mark.parametrize("model, reference, expected", [
    ((3.3, 2.0), (3.0, 2.0), 10.0),
    ((3.0, 2.2), (3.0, 2.0), 10.0),
    ((2.0, 3.3), (2.0, 3.0), 10.0),
    ((2.2, 3.0), (2.0, 3.0), 10.0),
    ((2.7, 1.0), (3.0, 2.0), 50.0),
])
def test_the_worse_edge_in_either_order(model, reference, expected):
    assert measure.edge_difference_pct(model, reference) == pytest.approx(expected)


def test_the_edges_are_not_swapped():
    # a model that is fast on one edge and slow on the other is not let off by the other edge
    assert measure.edge_difference_pct((2.0, 3.0), (3.0, 2.0)) == pytest.approx(50.0)


def test_edge_difference_needs_two_edges():
    with pytest.raises(ValueError):
        measure.edge_difference_pct((3.0,), (3.0, 2.0))
