import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import fit  # noqa: E402


def test_channel_is_the_square_law_in_strong_inversion():
    assert fit.channel(1.0, 0.05) == pytest.approx(0.5)
    assert fit.channel(-1.0, 0.05) < 1e-12


def test_device_current_saturates_and_reverses():
    saturated = fit.device_current(1e-3, 0.8, 0.05, 1.8, -1.0)
    assert saturated == pytest.approx(0.5e-3, rel=1e-6)
    assert fit.device_current(1e-3, 0.8, 0.05, 1.8, 1.8) == pytest.approx(0.0, abs=1e-15)
    assert fit.device_current(1e-3, 0.8, 0.05, 1.0, 1.8) < 0


def test_a_source_resistor_lowers_the_current_to_its_own_drop():
    current = fit.device_current(1e-3, 0.8, 0.05, 1.8, -1.0, resistance=2e3)
    assert current < 0.5e-3
    assert current == pytest.approx(fit.device_current(1e-3, 0.8, 0.05, 1.8 - current * 2e3, -1.0), rel=1e-6)


@pytest.mark.parametrize("resistor", [False, True])
def test_mos_recovers_a_known_device(resistor):
    drive = np.tile(np.linspace(0, 3.3, 200), 2)
    reverse = drive - np.repeat([1.65, 0.3], 200)
    truth = (2e-3, 0.85, 0.09, 0.5, 0.08, 1.5e3 if resistor else 0.0)
    current = fit.device_current(truth[0], truth[1], truth[2], drive, reverse, truth[5], truth[3], truth[4])
    found = fit.mos(drive, reverse, current, 0.1e-6, resistor)
    on = current > 1e-6
    again = fit.device_current(found[0], found[1], found[2], drive, reverse,
                               found[5] if resistor else 0.0, found[3], found[4])
    assert np.max(np.abs(again[on] - current[on]) / current[on]) < 0.02
    assert found[1] == pytest.approx(0.85, abs=0.03)


def test_mos_needs_current():
    drive = np.linspace(0, 3.3, 50)
    with pytest.raises(ValueError):
        fit.mos(drive, drive - 1.65, np.zeros(50), 0.1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_share_in_both_orders(order):
    high, low = (1.0, 0.0)[::order]
    share = fit.pair_share(high, low, -5.0, 0.05)
    assert share == pytest.approx(1.0 if order == 1 else 0.0, abs=1e-6)
    assert fit.pair_share(0.5, 0.5, -5.0, 0.05) == pytest.approx(0.5)


def test_a_tail_switch_splits_the_tail_evenly():
    assert fit.pair_share(0.0, -0.2, 1.0, 0.05) == pytest.approx(0.5, abs=1e-6)


def test_pairs_recover_a_known_input_stage():
    truth = {"tail_n": 2e-6, "slope_n": 0.05, "switch_n": 1.4, "tail_p": 1.8e-6, "slope_p": 0.05,
             "switch_p": 1.5, "fold": 3.1e-6, "clip": 0.1e-6}
    inn = np.tile(np.linspace(0.05, 3.25, 200), 3)
    inp = np.repeat([0.15, 1.65, 3.15], 200)
    into_gp, into_gn = fit.pair_currents(truth, 3.3, inp, inn)
    found = fit.pairs(3.3, inp, inn, into_gp, into_gn)
    again = fit.pair_currents(found, 3.3, inp, inn)
    assert np.max(np.abs(again[0] - into_gp)) < 0.05e-6
    assert np.max(np.abs(again[1] - into_gn)) < 0.1e-6
    assert found["tail_n"] == pytest.approx(2e-6, rel=0.05)


def test_pairs_refuse_a_dead_input_stage():
    inn = np.linspace(0.05, 3.25, 100)
    with pytest.raises(ValueError):
        fit.pairs(3.3, np.full(100, 1.65), inn, np.zeros(100), np.zeros(100))


def test_headroom_recovers_a_known_node():
    level = np.linspace(0, 3.3, 300)
    current = 3e-6 * np.tanh(level / 0.1) + 0.4e-6 * np.tanh(1e-6 * (level - 1.0) / 0.4e-6) - 1e-6
    v, g, limit = fit.headroom(level, current, 1.0, 3e-6)
    assert v == pytest.approx(0.1, rel=0.05)
    assert g == pytest.approx(1e-6, rel=0.1)
    assert limit == pytest.approx(0.4e-6, rel=0.1)


def test_garbled_input_fails():
    drive = np.linspace(0, 3.3, 50)
    current = np.linspace(0, 1e-3, 50)
    current[10] = np.nan
    with pytest.raises(ValueError):
        fit.mos(drive, drive - 1.65, current, 0.1e-6)
    with pytest.raises(ValueError):
        fit.headroom(np.linspace(0, 1, 20), np.ones(19), 0.5, 1e-6)
