import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import loop_margin  # noqa: E402

# as ngspice writes ac dec 200 1 2g
FREQUENCY = np.logspace(0, math.log10(2e9), 1862)


def jw(frequency=FREQUENCY):
    return 2j * np.pi * frequency


def loop_through(crossover_hz, phase_deg, dc_pole_hz=100):
    """K / ((1 + s/w0) (1 + s/p)^2), with |T| = 1 at crossover_hz where its phase is phase_deg."""
    double_pole = -phase_deg - math.degrees(math.atan(crossover_hz / dc_pole_hz))
    pole_hz = crossover_hz / math.tan(math.radians(double_pole / 2))
    s = jw()
    shape = 1 / ((1 + s / (2 * math.pi * dc_pole_hz)) * (1 + s / (2 * math.pi * pole_hz)) ** 2)
    at = 2j * math.pi * crossover_hz
    gain = abs((1 + at / (2 * math.pi * dc_pole_hz)) * (1 + at / (2 * math.pi * pole_hz)) ** 2)
    return gain * shape


def shaped_loop(roots_hz, phase_points):
    """A loop whose gain in dB has the sign of -(x-a)(x-b)(x-c) in x = log10(f), within 80 dB,
    and whose phase runs through the given (frequency, degrees) points."""
    x = np.log10(FREQUENCY)
    a, b, c = np.log10(roots_hz)
    gain_db = 80 * np.tanh(-(x - a) * (x - b) * (x - c))
    phase = np.interp(x, np.log10([at for at, _ in phase_points]), [value for _, value in phase_points])
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


def test_one_crossing_at_minus_135_reads_45():
    verdict = loop_margin.loop_stability(FREQUENCY, loop_through(10e6, -135))
    assert verdict["margin"] == pytest.approx(45, abs=0.05)
    assert verdict["margin_hz"] == pytest.approx(10e6, rel=1e-3)
    assert verdict["crossover"] == pytest.approx(10e6, rel=1e-3)
    assert verdict["crossings"] == 1
    assert verdict["count"] == 0 and not verdict["encircles"]
    assert abs(verdict["first_phase"]) < 1


@pytest.mark.parametrize("shift", [360, -360])
def test_first_point_on_another_branch_reads_the_same(shift):
    loop = loop_through(10e6, -135)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    verdict = loop_margin.stability(FREQUENCY, np.abs(loop), phase + shift)
    assert verdict["margin"] == pytest.approx(45, abs=0.05)
    assert not verdict["encircles"]
    assert verdict["first_phase"] == pytest.approx(phase[0], abs=1e-9)


def test_three_crossings_stable_reads_the_one_near_minus_180():
    roots = (3e6, 40e6, 50e6)
    loop = shaped_loop(roots, [(1, -1), (roots[0], -135), (roots[1], -181), (roots[2], -213), (2e9, -240)])
    verdict = loop_margin.loop_stability(FREQUENCY, loop)
    assert verdict["crossings"] == 3
    assert verdict["count"] == 0 and not verdict["encircles"]
    assert verdict["margin"] == pytest.approx(1, abs=0.2)
    assert verdict["margin_hz"] == pytest.approx(roots[1], rel=1e-3)
    assert verdict["crossover"] == pytest.approx(roots[0], rel=1e-3)


def test_crossing_minus_180_above_0_db_encircles():
    verdict = loop_margin.loop_stability(FREQUENCY, loop_through(10e6, -210))
    assert verdict["count"] == 1 and verdict["encircles"]
    assert verdict["margin"] == pytest.approx(-30, abs=0.05)


def test_dip_below_minus_180_and_back_above_0_db_is_stable():
    # the phase crosses -180 twice, in opposite directions, while |T| is still above 1
    loop = shaped_loop((30e6, 5e9, 6e9), [(1, -1), (1e6, -170), (5e6, -200), (20e6, -170), (30e6, -130), (2e9, -150)])
    verdict = loop_margin.loop_stability(FREQUENCY, loop)
    assert verdict["count"] == 0 and not verdict["encircles"]
    assert verdict["margin"] == pytest.approx(50, abs=0.2)


@pytest.mark.parametrize("first", [-46, 60, 179.5, -179.5])
def test_first_point_far_from_0_fails(first):
    loop = loop_through(10e6, -135)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    with pytest.raises(loop_margin.LoopError, match="first point"):
        loop_margin.stability(FREQUENCY, np.abs(loop), phase - phase[0] + first)


def test_inverted_loop_fails():
    with pytest.raises(loop_margin.LoopError, match="first point"):
        loop_margin.loop_stability(FREQUENCY, -loop_through(10e6, -135))


def test_loop_that_never_crosses_fails():
    with pytest.raises(loop_margin.LoopError, match="never crosses"):
        loop_margin.loop_stability(FREQUENCY, loop_through(10e6, -135) * 1e-9)
    with pytest.raises(loop_margin.LoopError, match="never crosses"):
        loop_margin.loop_stability(FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j))


def test_loop_above_0_db_at_the_top_fails():
    loop = shaped_loop((1e6, 1e8, 1e10), [(1, -1), (1e6, -120), (2e9, -150)])
    with pytest.raises(loop_margin.LoopError, match="ends before"):
        loop_margin.loop_stability(FREQUENCY, loop)


def test_middlebrook_combination():
    loop = loop_through(10e6, -135)
    # equal voltage and current ratios of 2T + 1 combine to T
    assert np.allclose(loop_margin.middlebrook(2 * loop + 1, 2 * loop + 1), loop)
    assert loop_margin.middlebrook(3.0, 1.0) == pytest.approx(2 / 6)


@pytest.mark.parametrize("center_hz", [5e6, 40e6])
def test_conditioning_band(center_hz):
    x = np.log10(FREQUENCY)
    ratio = 0.01 + (x - math.log10(center_hz)) ** 2
    # Ti = -Tv - 2 + e with a real e in (0, 2004) gives a ratio of e / (2004 - e)
    tv = np.full(len(FREQUENCY), 1000.0 + 0j)
    ti = -tv - 2 + 2004 * ratio / (1 + ratio)
    smallest, band = loop_margin.conditioning(FREQUENCY, tv, ti, center_hz * 2)
    assert smallest == pytest.approx(0.01, abs=1e-4)
    assert band[0] == pytest.approx(center_hz / 10 ** 0.2, rel=0.02)
    assert band[1] == pytest.approx(center_hz * 10 ** 0.2, rel=0.02)


def test_well_conditioned_case_has_no_band():
    loop = loop_through(10e6, -135)
    smallest, band = loop_margin.conditioning(FREQUENCY, 2 * loop + 1, 2 * loop + 1, 10e6)
    assert band is None
    assert smallest > loop_margin.ILL_CONDITIONED


def segments(front_lag, comparator_lag, output_lag, lead):
    """Node ratios with constant lags behind the ideal of each segment."""
    s = jw()

    def lagged(values, lag):
        return values * np.exp(-1j * np.radians(lag))

    zero = np.full(len(FREQUENCY), np.exp(1j * np.radians(lead)))
    good = {
        "front": lagged(-1e8 / s, front_lag),
        "comparator": lagged(np.full(len(FREQUENCY), -20 + 0j), comparator_lag),
        "path": lagged(-1e9 / s * zero, output_lag),
    }
    # the other direction's ratios carry other lags, so that a swapped pick shows
    bad = {name: lagged(values, 33) for name, values in good.items()}
    return zero, good, bad


@pytest.mark.parametrize("direction, active, idle", [
    ("source", ("front_gn", "push", "path_vgp"), ("front_gp", "pull", "path_vgn")),
    ("sink", ("front_gp", "pull", "path_vgn"), ("front_gn", "push", "path_vgp")),
])
def test_lag_split_picks_the_active_side(direction, active, idle):
    zero, good, bad = segments(20, 45, 10, 55)
    values = {"zero": zero}
    values.update(zip(active, (good["front"], good["comparator"], good["path"])))
    values.update(zip(idle, (bad["front"], bad["comparator"], bad["path"])))
    lags = loop_margin.lag_split(FREQUENCY, values, direction, 10e6)
    assert lags["front"] == pytest.approx(20, abs=0.01)
    assert lags["comparator"] == pytest.approx(45, abs=0.01)
    assert lags["output"] == pytest.approx(10, abs=0.01)
    assert lags["lead"] == pytest.approx(55, abs=0.01)


# closed-loop steps, 10 mV at 0.5 us, recorded to 10.6 us on 1 ns

def second_order_step(zeta, natural_hz=5e6, step=10e-3, stop=10.6e-6):
    time = np.linspace(0, stop, int(round(stop / 1e-9)) + 1)
    edge = 0.5e-6
    source = np.where(time >= edge, 1.65 + step, 1.65)
    t = np.clip(time - edge, 0, None)
    w = 2 * math.pi * natural_hz
    wd = w * math.sqrt(1 - zeta ** 2)
    rise = 1 - np.exp(-zeta * w * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    return time, source, 1.64 + step * rise


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_step_overshoot_of_a_second_order_loop(zeta):
    time, source, out = second_order_step(zeta)
    overshoot, ringing = loop_margin.step_response(time, source, out)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.1)
    assert ringing < 1e-6


def test_falling_step_overshoot_has_the_same_sign():
    time, source, out = second_order_step(0.3)
    overshoot, _ = loop_margin.step_response(time, 3.3 - source, 3.3 - out)
    assert overshoot == pytest.approx(37.2, abs=0.1)


def test_slowly_decaying_ring_reads_its_envelope():
    zeta, natural_hz = 0.005, 5e6
    time, source, out = second_order_step(zeta, natural_hz)
    _, ringing = loop_margin.step_response(time, source, out)
    decay = zeta * 2 * math.pi * natural_hz
    # peak to peak lies between twice the envelope at the end and at the start of the last microsecond
    envelope = [10e-3 * math.exp(-decay * (at - 0.5e-6)) for at in (time[-1], time[-1] - 1e-6)]
    assert 2 * envelope[0] < ringing < 2 * envelope[1]
    assert ringing > loop_margin.RINGING_LIMIT


def ringing_step():
    """A settled step with a sustained 2 mV ring, in phase with the last microsecond so that
    the straight-line fit stays flat."""
    time, source, out = second_order_step(0.6)
    return time, source, out + 2e-3 * np.cos(2 * math.pi * 5e6 * time)


def test_sustained_ring_reads_its_peak_to_peak():
    overshoot, ringing = loop_margin.step_response(*ringing_step())
    assert ringing == pytest.approx(4e-3, rel=0.02)
    # the final value is the mean over whole periods, so the ring adds up to its amplitude to the peak
    assert 20 <= overshoot <= 9.5 + 20


def test_slow_tail_is_no_ringing():
    time, source, out = second_order_step(0.6)
    out = out - 50e-3 * np.exp(-np.clip(time - 0.5e-6, 0, None) / 20e-6) * (time >= 0.5e-6)
    last = time >= time[-1] - 1e-6
    assert np.ptp(out[last]) > 1e-3
    _, ringing = loop_margin.step_response(time, source, out)
    assert ringing < 1e-5


def test_record_without_a_step_fails():
    time, _, out = second_order_step(0.6)
    with pytest.raises(loop_margin.LoopError, match="no step"):
        loop_margin.step_response(time, np.full(len(time), 1.65), out)


def test_record_shorter_than_10_us_fails():
    time, source, out = second_order_step(0.6, stop=8e-6)
    with pytest.raises(loop_margin.LoopError, match="after the step"):
        loop_margin.step_response(time, source, out)


@pytest.mark.parametrize("encircles, ringing, expected", [
    (False, 0.1e-3, True),
    (True, 5e-3, True),
    (False, 5e-3, False),
    (True, 0.1e-3, False),
])
def test_agreement_of_count_and_step(encircles, ringing, expected):
    assert loop_margin.agrees(encircles, ringing) == expected


@pytest.mark.parametrize("values, highest, expected", [
    ({"a": 10.0, "b": -5.0}, False, ("b", -5.0)),
    ({"a": -5.0, "b": 10.0}, False, ("a", -5.0)),
    ({"a": 10.0, "b": -5.0}, True, ("a", 10.0)),
    ({"a": -5.0, "b": 10.0}, True, ("b", 10.0)),
])
def test_worst_in_either_order(values, highest, expected):
    assert loop_margin.worst(values, ("a", "b"), highest=highest) == expected


def test_worst_needs_every_case():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.worst({"a": 10.0}, ("a", "b"))


# run folders

def write_ac(path, values, frequency=FREQUENCY):
    names = loop_margin.AC_COLUMNS
    lines = [" ".join(["frequency"] + [name for name in names for _ in range(2)])]
    for k, at in enumerate(frequency):
        fields = [f"{at:.10e}"]
        for name in names:
            fields += [f"{values[name][k].real:.10e}", f"{values[name][k].imag:.10e}"]
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def write_step(path, time, source, out):
    lines = ["time v(src) v(out)"] + [f"{t:.10e} {s:.10e} {o:.10e}" for t, s, o in zip(time, source, out)]
    path.write_text("\n".join(lines) + "\n")


def bench_folder(folder, loops=None, steps=None):
    """A run folder where every case crosses at -120 degrees and steps with zeta 0.6, except
    the cases given in loops (crossing phase) and steps (step record)."""
    zero, good, _ = segments(20, 45, 10, 55)
    for case in loop_margin.CASES:
        loop = loop_through(10e6, (loops or {}).get(case, -120))
        values = {"tv": 2 * loop + 1, "ti": 2 * loop + 1, "zero": zero}
        for names in (("front_gn", "push", "path_vgp"), ("front_gp", "pull", "path_vgn")):
            values.update(zip(names, (good["front"], good["comparator"], good["path"])))
        write_ac(folder / f"loop_{case}.txt", values)
        write_step(folder / f"step_{case}.txt", *(steps or {}).get(case, second_order_step(0.6)))


def test_bench_figures(tmp_path):
    bench_folder(tmp_path, loops={"sink_300u": -210}, steps={"sink_300u": ringing_step()})
    figures = dict(loop_margin.measure(tmp_path))
    assert figures["phase_margin"] == pytest.approx(-30, abs=0.05)
    assert figures["phase_margin_all"] == pytest.approx(-30, abs=0.05)
    assert figures["pm_source_3u"] == pytest.approx(60, abs=0.05)
    assert figures["fpm_source_3u_mhz"] == pytest.approx(10, rel=1e-3)
    assert figures["encircles_sink_300u"] == 1 and figures["nyquist_sink_300u"] == 1
    assert figures["encircles_source_300u"] == 0
    assert figures["lag_comparator_sink_1000u"] == pytest.approx(45, abs=0.01)
    assert figures["ill_source_3u"] == 0
    assert figures["step_ringing_mv"] == pytest.approx(4, rel=0.02)
    assert figures["agree_sink_300u"] == 1
    assert figures["disagreements"] == 0
    assert len([name for name in figures if name.startswith("agree_")]) == 12


def test_step_rows_take_3_to_500_ua_only(tmp_path):
    bench_folder(tmp_path, steps={"source_500u": second_order_step(0.3), "sink_1000u": second_order_step(0.1)})
    figures = dict(loop_margin.measure(tmp_path))
    assert figures["step_overshoot_pct"] == pytest.approx(37.2, abs=0.1)
    assert figures["step_overshoot_sink_1000u_pct"] == pytest.approx(72.9, abs=0.1)


def test_case_outside_the_row_moves_only_the_worst_of_all(tmp_path):
    bench_folder(tmp_path, loops={"source_1000u": -210}, steps={"source_1000u": ringing_step()})
    figures = dict(loop_margin.measure(tmp_path))
    assert figures["phase_margin"] == pytest.approx(60, abs=0.05)
    assert figures["phase_margin_all"] == pytest.approx(-30, abs=0.05)


@pytest.mark.parametrize("loops, steps, case", [
    ({"sink_3u": -210}, {}, "sink_3u"),
    ({}, {"source_1000u": ringing_step()}, "source_1000u"),
])
def test_step_against_count_disagrees(tmp_path, loops, steps, case):
    bench_folder(tmp_path, loops=loops, steps=steps)
    figures = dict(loop_margin.measure(tmp_path))
    assert figures[f"agree_{case}"] == 0
    assert figures["disagreements"] == 1


def test_missing_file_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "loop_sink_500u.txt").unlink()
    with pytest.raises(loop_margin.LoopError, match="no such file"):
        loop_margin.measure(tmp_path)


def test_missing_step_fails(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "step_source_30u.txt").unlink()
    with pytest.raises(loop_margin.LoopError, match="no such file"):
        loop_margin.measure(tmp_path)


def test_sweep_from_10_khz_fails(tmp_path):
    bench_folder(tmp_path)
    path = tmp_path / "loop_source_3u.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + lines[801:]) + "\n")
    with pytest.raises(loop_margin.LoopError, match="rows|sweep runs"):
        loop_margin.measure(tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "short", "cut", "header", "nan", "step_cut"])
def test_damaged_file_fails(tmp_path, damage):
    bench_folder(tmp_path)
    path = tmp_path / "loop_source_300u.txt"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 3)
    elif damage == "short":
        lines[500] = " ".join(lines[500].split()[:-2])
    elif damage == "cut":
        lines = lines[:1200]
    elif damage == "header":
        lines[0] = lines[0].replace("front_gn", "front")
    elif damage == "nan":
        lines[300] = " ".join(["nan" if k == 3 else field for k, field in enumerate(lines[300].split())])
    else:
        path = tmp_path / "step_sink_500u.txt"
        lines = path.read_text().splitlines()[:5000]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop_margin.LoopError):
        loop_margin.measure(tmp_path)


def test_main_exits_non_zero_and_prints_no_figure(tmp_path, capsys):
    bench_folder(tmp_path)
    (tmp_path / "loop_sink_3u.txt").write_text("frequency tv\n1 2\n")
    assert loop_margin.main(["loop_margin.py", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "loop_sink_3u.txt" in captured.err


def test_main_prints_name_number_lines(tmp_path, capsys):
    bench_folder(tmp_path)
    assert loop_margin.main(["loop_margin.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    assert len(figures) == len(lines)
    assert figures["phase_margin"] == pytest.approx(60, abs=0.05)
    assert "disagreements = 0" in lines


def test_held_error_is_the_output_less_the_input_at_the_end():
    time = np.linspace(0, 12e-6, 6001)
    source = np.where(time < 1e-6, 1.65, 1.66)
    out = source - 2.5e-3
    assert loop_margin.held_error(time, source, out) == pytest.approx(-2.5e-3)


def test_held_load_stops_at_the_first_current_that_misses():
    errors = {case: 1e-3 for case in loop_margin.CASES}
    ringings = {case: 0.0 for case in loop_margin.CASES}
    assert loop_margin.held_load(errors, ringings) == 1000
    errors["sink_300u"] = -7e-3
    assert loop_margin.held_load(errors, ringings) == 100
    ringings["source_30u"] = 2e-3
    assert loop_margin.held_load(errors, ringings) == 3
    errors["source_3u"] = 6.5e-3
    assert loop_margin.held_load(errors, ringings) == 0
