import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import fit  # noqa: E402


def test_transconductance_of_a_tanh():
    vid = np.linspace(-0.4, 0.4, 401)
    gm, limit = fit.transconductance(vid, 3e-6 * np.tanh(30e-6 * vid / 3e-6))
    assert gm == pytest.approx(30e-6, rel=1e-2)
    assert limit == pytest.approx(3e-6, rel=1e-2)


def test_transconductance_refuses_an_inverted_stage():
    vid = np.linspace(-0.4, 0.4, 401)
    with pytest.raises(ValueError):
        fit.transconductance(vid, -3e-6 * np.tanh(10 * vid))


@pytest.mark.parametrize("sign, origin, threshold", [(1, -0.07, 0.045), (-1, 0.13, -0.035)])
def test_comparator_recovers_its_curve(sign, origin, threshold):
    x = np.linspace(-0.4, 1.0, 281) * sign
    current = fit.comparator_current(x, 2.3e-3, origin, threshold, 0.02, sign)
    k, found_origin, found_threshold, width = fit.comparator(x, current, sign)
    assert k == pytest.approx(2.3e-3, rel=0.05)
    assert found_origin == pytest.approx(origin, abs=0.011)
    assert found_threshold == pytest.approx(threshold, abs=0.006)


def test_comparator_peak():
    x = np.linspace(-0.1, 2.4, 501)
    current = fit.comparator_current(x, 2.3e-3, -0.07, 0.045, 0.02, 1, 4e-3)
    assert fit.comparator_peak(x, current, 2.3e-3, -0.07, 0.045, 0.02, 1) == pytest.approx(4e-3, rel=0.01)


def test_square_law():
    vgs = np.linspace(0, 2, 201)
    current = 0.5 * 3.4e-3 * np.maximum(vgs - 0.8, 0) ** 2
    k, vt = fit.square_law(vgs, current, 20e-6)
    assert k == pytest.approx(3.4e-3, rel=1e-3)
    assert vt == pytest.approx(0.8, abs=1e-3)


def test_square_law_needs_current():
    with pytest.raises(ValueError):
        fit.square_law(np.linspace(0, 1, 11), np.zeros(11), 20e-6)


def test_degenerated_square_law():
    vov = np.linspace(0, 1.5, 151)
    current = fit.degenerated_current(5e-4, 3000, vov)
    k, resistance = fit.degenerated_square_law(vov, current, 2e-6)
    assert k == pytest.approx(5e-4, rel=0.05)
    assert resistance == pytest.approx(3000, abs=100)


def test_degenerated_current_without_a_resistor_is_the_square_law():
    assert fit.degenerated_current(4e-4, 0, 0.5) == pytest.approx(0.5 * 4e-4 * 0.25)
    assert fit.degenerated_current(4e-4, 3000, 0.5) < 0.5 * 4e-4 * 0.25


def test_unity_frequency_of_a_single_pole():
    freq = np.geomspace(1e3, 1e9, 241)
    gain = 20 / np.sqrt(1 + (freq / 1e5) ** 2)
    assert fit.unity_frequency(freq, gain) == pytest.approx(1e5 * np.sqrt(399), rel=1e-2)


def test_unity_frequency_needs_gain():
    freq = np.geomspace(1e3, 1e9, 241)
    with pytest.raises(ValueError):
        fit.unity_frequency(freq, np.full(241, 0.5))
    with pytest.raises(ValueError):
        fit.unity_frequency(freq, np.full(241, 5.0))


@pytest.mark.parametrize("sign", [1, -1])
def test_crossing_span(sign):
    x = np.linspace(-1, 1, 2001) * sign
    current = np.clip(sign * x, 0, 1)
    low, high = fit.crossing_span(x, current, sign)
    assert low == pytest.approx(0.1 * sign, abs=1e-3)
    assert high == pytest.approx(0.9 * sign, abs=1e-3)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        fit.square_law(np.array([0.0, 1.0, np.nan, 2.0]), np.ones(4), 0)
    with pytest.raises(ValueError):
        fit.transconductance(np.linspace(-1, 1, 5), np.ones(4))
