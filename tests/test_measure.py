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


def test_rise_time_of_a_ramp():
    time = np.linspace(0, 300e-9, 3001)
    wave = np.clip((time - 100e-9) / 100e-9, 0, 1) * 4e-3
    assert measure.rise_time(time, wave, 50e-9) == pytest.approx(80e-9, rel=1e-3)


def test_rise_time_refuses_a_wave_that_does_not_rise():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(ValueError):
        measure.rise_time(time, -np.ones(301), 0)
    with pytest.raises(ValueError):
        measure.rise_time(time, np.ones(301), 0)


def test_relative_difference():
    assert measure.relative_difference_pct(9, 10) == pytest.approx(10)
    assert measure.relative_difference_pct(11, 10) == pytest.approx(10)
    with pytest.raises(ValueError):
        measure.relative_difference_pct(1, 0)


@pytest.mark.parametrize("model, reference, expected", [
    ((3.3, 2.0), (2.0, 3.0), 10.0),
    ((2.0, 3.3), (3.0, 2.0), 10.0),
    ((2.0, 2.7), (3.0, 1.0), 10.0),
    ((2.7, 2.0), (1.0, 3.0), 10.0),
])
def test_worse_edge_in_either_order(model, reference, expected):
    assert measure.worse_edge_difference_pct(model, reference) == pytest.approx(expected)


def test_worse_edge_needs_two_edges():
    with pytest.raises(ValueError):
        measure.worse_edge_difference_pct((3.0,), (3.0, 2.0))
