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
    assert saturated == pytest.approx(0.5e-3, rel=1e-3)
    assert fit.device_current(1e-3, 0.8, 0.05, 1.8, 1.8) == pytest.approx(0.0, abs=1e-15)
    assert fit.device_current(1e-3, 0.8, 0.05, 1.0, 1.8) < 0


def test_a_source_resistor_lowers_the_current_to_its_own_drop():
    current = fit.device_current(1e-3, 0.8, 0.05, 1.8, -1.0, resistance=2e3)
    assert current < 0.5e-3
    assert current == pytest.approx(fit.device_current(1e-3, 0.8, 0.05, 1.8 - current * 2e3, -1.0), rel=1e-6)


@pytest.mark.parametrize("resistor", [False, True])
def test_mos_recovers_a_known_device(resistor):
    # gate sweeps at three drain levels, then drain sweeps at three gate levels, as the bench takes them
    sweep = np.linspace(0, 3.3, 200)
    drive = np.concatenate([np.tile(sweep, 3), np.repeat([1.25, 2.0, 3.3], 200)])
    reverse = drive - np.concatenate([np.repeat([1.65, 0.3, 0.1], 200), np.tile(sweep, 3)])
    k, vt, s, theta, clm, vsat, eta, knee = 2e-3, 0.85, 0.09, 0.5, 0.05, 1.5, 0.03, 2.5
    resistance = 1.5e3 if resistor else 0.0
    current = fit.device_current(k, vt, s, drive, reverse, resistance, theta, clm, vsat, eta, knee)
    found = fit.mos(drive, reverse, current, 0.1e-6, resistor)
    assert len(found) == (9 if resistor else 8)
    on = current > 1e-6
    again = fit.device_current(found[0], found[1], found[2], drive, reverse,
                               found[8] if resistor else 0.0, *found[3:8])
    assert np.max(np.abs(again[on] - current[on]) / current[on]) < 0.02
    assert found[1] == pytest.approx(0.85, abs=0.03)


def test_drain_induced_lowering_raises_a_weak_current_more_than_a_strong_one():
    weak = [fit.device_current(1e-3, 0.8, 0.05, 0.7, 0.7 - vds, eta=0.05) for vds in (1.0, 2.0)]
    strong = [fit.device_current(1e-3, 0.8, 0.05, 1.5, 1.5 - vds, eta=0.05) for vds in (1.0, 2.0)]
    assert weak[1] / weak[0] > 2 * strong[1] / strong[0]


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


def test_headroom_recovers_known_cascodes_and_loads():
    level = np.linspace(0, 3.3, 300)
    truth = {"v_top": 0.1, "g_gp": 1e-6, "i_load_gp": 0.4e-6, "v_bottom": 0.15, "g_gn": 0.8e-6, "i_load_gn": 0.5e-6}
    source = 3e-6

    def parts(gp, gn):
        into_gp = source * np.tanh((3.3 - gp) / truth["v_top"]) - truth["i_load_gp"] * np.tanh(
            truth["g_gp"] * (gp - 2.2) / truth["i_load_gp"])
        out_of_gn = source * np.tanh(gn / truth["v_bottom"]) + truth["i_load_gn"] * np.tanh(
            truth["g_gn"] * (gn - 0.9) / truth["i_load_gn"])
        return into_gp, out_of_gn

    top = parts(level, 0.9)[0] - 1e-6
    bottom = parts(2.2, level)[1] + 0.5e-6
    both = parts(level, level)
    found = fit.headroom(3.3, level, top, bottom, both[0] - both[1], 2.2, 0.9, source)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=0.1), name


@pytest.mark.parametrize("sign", [1, -1])
def test_rail_capacitance_in_both_directions(sign):
    voltage = np.linspace(2.0, 3.25, 200) if sign == 1 else np.linspace(1.2, 0.05, 200)
    edge = 3.0 if sign == 1 else 0.3
    capacitance = 150e-15 / (1 + np.exp(-sign * (voltage - edge) / 0.08)) + 20e-15
    extra, found_edge, width = fit.rail_capacitance(voltage, capacitance, sign)
    assert extra == pytest.approx(150e-15, rel=0.05)
    assert found_edge == pytest.approx(edge, abs=0.02)
    assert width == pytest.approx(0.08, rel=0.1)


def test_garbled_input_fails():
    drive = np.linspace(0, 3.3, 50)
    current = np.linspace(0, 1e-3, 50)
    current[10] = np.nan
    with pytest.raises(ValueError):
        fit.mos(drive, drive - 1.65, current, 0.1e-6)
    with pytest.raises(ValueError):
        fit.headroom(3.3, np.linspace(0, 1, 20), np.ones(19), np.ones(20), np.ones(20), 2.2, 0.9, 3e-6)
    with pytest.raises(ValueError):
        fit.rail_capacitance(np.linspace(0, 1, 30), np.zeros(30), 1)
