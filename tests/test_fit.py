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


# a front end and a comparator of the size the tt fit gives
FRONT_END = {
    "tail_n": 2.102e-06, "slope_n": 0.05068, "switch_n": 1.388, "tail_p": 1.778e-06,
    "slope_p": 0.05413, "switch_p": 1.509, "fold_top": 3.687e-06, "fold_bottom": 3.69e-06,
    "clip": 2e-08, "v_top": 0.08535, "v_bottom": 0.2217, "g_gp": 7.9e-07, "i_load_gp": 4.002e-07,
    "g_gn": 9.244e-07, "i_load_gn": 4.309e-07, "gp_rest": 2.239, "gn_rest": 0.8724,
    "k_float_p": 0.001264, "on_float_p": 1.003, "s_float_p": 0.09746, "k_float_n": 0.0004233,
    "on_float_n": 0.9424, "s_float_n": 0.06196,
}


def comparator(name):
    devices = {"p": (100e-6, 0.9), "n": (200e-6, 0.8), "d": (400e-6, 0.8)}
    p = {f"r_{name}_d": 2e3}
    for device, (k, vt) in devices.items():
        p.update({f"k_{name}_{device}": k, f"vt_{name}_{device}": vt, f"s_{name}_{device}": 0.05,
                  f"theta_{name}_{device}": 0.1, f"clm_{name}_{device}": 0.02, f"vsat_{name}_{device}": 2.0,
                  f"eta_{name}_{device}": 0.01, f"knee_{name}_{device}": 3.0})
    return p


@pytest.mark.parametrize("inp, inn", [(0.15, 0.35), (3.15, 2.95)])
def test_the_floor_leaves_no_current_into_gp_or_gn(inp, inn):
    gp, gn = fit.floor(FRONT_END, 3.3, inp, inn)
    into_gp, into_gn = fit.into_gp_and_gn(FRONT_END, 3.3, gp, gn, inp, inn)
    assert abs(into_gp) < 1e-9 and abs(into_gn) < 1e-9
    assert (gp < 0.6) if inp < 1 else (gp > 2.7)


def test_a_wider_bottom_headroom_raises_the_floor_near_vss():
    wide = dict(FRONT_END, v_bottom=0.4)
    assert fit.floor(wide, 3.3, 0.15, 0.35)[1] > fit.floor(FRONT_END, 3.3, 0.15, 0.35)[1]


@pytest.mark.parametrize("name", ["pull", "push"])
def test_the_comparator_level_balances_its_devices(name):
    p = comparator(name)
    level = float(fit.comparator_level(p, name, 3.3, 2.2, 1.0))
    device = fit._device
    if name == "pull":
        net = (device(p, "pull_p", 3.3 - 2.2, level - 2.2) - device(p, "pull_n", 1.0, 1.0 - level)
               - device(p, "pull_d", level, 0.0, 2e3))
    else:
        net = (device(p, "push_p", 3.3 - 2.2, level - 2.2) - device(p, "push_n", 1.0, 1.0 - level)
               + device(p, "push_d", 3.3 - level, 0.0, 2e3))
    assert abs(net) < 1e-9


@pytest.mark.parametrize("name", ["pull", "push"])
def test_the_turn_off_shift_puts_the_edge_where_it_is_asked(name):
    p = comparator(name)
    held = 1.0 if name == "pull" else 2.2
    edge = fit.turn_off_edge(p, name, 3.3, held, 0.9, 0.5, 3.0)
    wanted = edge + 0.02
    gp, gn = (wanted, held) if name == "pull" else (held, wanted)
    shift = fit.turn_off_shift(p, name, 3.3, gp, gn, 0.9)
    device = "vt_pull_p" if name == "pull" else "vt_push_n"
    moved = dict(p, **{device: p[device] + shift})
    assert fit.turn_off_edge(moved, name, 3.3, held, 0.9, 0.5, 3.0) == pytest.approx(wanted, abs=1e-4)


def test_the_solve_of_a_fit_step_matches_a_known_answer():
    matrix = np.array([[0.0, 2.0, 1.0], [1.0, 1.0, 0.0], [3.0, 0.0, 1.0]])
    x = np.array([1.0, -2.0, 0.5])
    assert fit._solve(matrix, matrix @ x) == pytest.approx(x)


def test_a_singular_step_fails():
    with pytest.raises(np.linalg.LinAlgError):
        fit._solve(np.ones((3, 3)), np.ones(3))
