import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import loop_margin  # noqa: E402

FREQUENCY = np.logspace(4, math.log10(2e9), 1062)


def jw(frequency=FREQUENCY):
    return 2j * np.pi * frequency


def integrator_with_double_pole(pole_hz, lag_deg):
    """K / (s (1 + s/p)^2), whose crossover phase is -90 - lag_deg."""
    crossover = pole_hz * math.tan(math.radians(lag_deg / 2))
    gain = 2 * math.pi * crossover * (1 + (crossover / pole_hz) ** 2)
    s, p = jw(), 2 * math.pi * pole_hz
    return gain / (s * (1 + s / p) ** 2), crossover


def cubic_loop(roots_hz, phase_deg_at):
    """A loop whose |T| in dB is a cubic of log frequency with the given three 0 dB
    crossings, and whose phase is the given function of log frequency."""
    x = np.log10(FREQUENCY)
    a, b, c = np.log10(roots_hz)
    gain_db = -40 * (x - a) * (x - b) * (x - c)
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg_at(x)))


def test_margin_of_minus_30_reads_minus_30_not_330():
    loop, crossover = integrator_with_double_pole(20e6, 120)
    assert np.angle(loop[np.argmin(abs(FREQUENCY - crossover))], deg=True) > 0
    margin, at, count = loop_margin.case_margin(FREQUENCY, loop)
    assert margin == pytest.approx(-30, abs=0.05)
    assert at == pytest.approx(crossover, rel=1e-3)
    assert count == 1


def test_crossing_at_minus_200_fails_a_45_degree_floor():
    loop, crossover = integrator_with_double_pole(5e6, 110)
    margin, at, _ = loop_margin.case_margin(FREQUENCY, loop)
    assert margin == pytest.approx(-20, abs=0.05)
    assert margin < 45
    assert at == pytest.approx(crossover, rel=1e-3)


def test_stable_loop_reads_its_margin():
    loop, _ = integrator_with_double_pole(50e6, 60)
    margin, _, _ = loop_margin.case_margin(FREQUENCY, loop)
    assert margin == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("slope, expected", [
    # phase falling with frequency: the last crossing is the worst
    (-40, 180 + (-100 - 40 * math.log10(300e6 / 1e6))),
    # phase rising with frequency: the first crossing is the worst
    (40, 180 - 100),
])
def test_several_crossings_report_the_worse(slope, expected):
    roots = (1e6, 30e6, 300e6)
    loop = cubic_loop(roots, lambda x: -100 + slope * (x - 6))
    margin, at, count = loop_margin.case_margin(FREQUENCY, loop)
    assert count == 3
    assert margin == pytest.approx(expected, abs=0.05)
    assert at == pytest.approx(roots[2] if slope < 0 else roots[0], rel=1e-3)


def test_loop_that_never_crosses_raises():
    loop, _ = integrator_with_double_pole(20e6, 120)
    with pytest.raises(loop_margin.LoopError):
        loop_margin.case_margin(FREQUENCY, loop * 1e-6)
    with pytest.raises(loop_margin.LoopError):
        loop_margin.case_margin(FREQUENCY, np.full(len(FREQUENCY), 10.0 + 0j))


def test_middlebrook_combination():
    loop, _ = integrator_with_double_pole(20e6, 120)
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
    loop, crossover = integrator_with_double_pole(20e6, 120)
    smallest, band = loop_margin.conditioning(FREQUENCY, 2 * loop + 1, 2 * loop + 1, crossover)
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


def second_order_step(zeta, natural_hz=5e6, step=10e-3, stop=4e-6):
    time = np.linspace(0, stop, 8001)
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
    assert ringing < 1e-5
    assert loop_margin.step_passes(overshoot, ringing, 10e-3) == (zeta > 0.5)


def test_falling_step_overshoot_has_the_same_sign():
    time, source, out = second_order_step(0.3)
    overshoot, _ = loop_margin.step_response(time, 3.3 - source, 3.3 - out)
    assert overshoot == pytest.approx(37.2, abs=0.1)


def test_sustained_ringing_fails_the_step():
    time, source, out = second_order_step(0.6)
    out = out + 2e-3 * np.sin(2 * math.pi * 4e6 * time)
    overshoot, ringing = loop_margin.step_response(time, source, out)
    # the straight-line fit over two periods tilts a little with the sine
    assert ringing == pytest.approx(4e-3, rel=0.15)
    assert not loop_margin.step_passes(overshoot, ringing, 10e-3)


def test_record_without_a_step_raises():
    time, source, out = second_order_step(0.6)
    with pytest.raises(loop_margin.LoopError):
        loop_margin.step_response(time, np.full(len(time), 1.65), out)


@pytest.mark.parametrize("margins, expected", [
    ({"a": 10.0, "b": -5.0}, ("b", -5.0)),
    ({"a": -5.0, "b": 10.0}, ("a", -5.0)),
])
def test_worst_in_either_order(margins, expected):
    assert loop_margin.worst(margins, ("a", "b")) == expected


def test_worst_needs_every_case():
    with pytest.raises(loop_margin.LoopError):
        loop_margin.worst({"a": 10.0}, ("a", "b"))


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


def bench_folder(folder, bad_case=None):
    """A run folder with every case at a 30 degree margin, except bad_case at -30."""
    for case in loop_margin.CASES:
        loop, _ = integrator_with_double_pole(20e6, 120 if case == bad_case else 60)
        zero, good, _ = segments(20, 45, 10, 55)
        values = {"tv": 2 * loop + 1, "ti": 2 * loop + 1, "zero": zero}
        for names in (("front_gn", "push", "path_vgp"), ("front_gp", "pull", "path_vgn")):
            values.update(zip(names, (good["front"], good["comparator"], good["path"])))
        write_ac(folder / f"loop_{case}.txt", values)
        write_step(folder / f"step_{case}.txt", *second_order_step(0.6))


def test_bench_figures(tmp_path):
    bench_folder(tmp_path, bad_case="sink_300u")
    figures = dict(loop_margin.measure(tmp_path))
    assert figures["phase_margin"] == pytest.approx(-30, abs=0.05)
    assert figures["phase_margin_all"] == pytest.approx(-30, abs=0.05)
    assert figures["pm_source_3u"] == pytest.approx(30, abs=0.05)
    assert figures["lag_comparator_sink_1000u"] == pytest.approx(45, abs=0.01)
    assert figures["ill_source_3u"] == 0
    assert figures["step_pass_source_3u"] == 1


def test_case_outside_the_row_moves_only_the_worst_of_all(tmp_path):
    bench_folder(tmp_path, bad_case="source_1000u")
    figures = dict(loop_margin.measure(tmp_path))
    assert figures["phase_margin"] == pytest.approx(30, abs=0.05)
    assert figures["phase_margin_all"] == pytest.approx(-30, abs=0.05)


def test_missing_file_raises(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "loop_sink_100u.txt").unlink()
    with pytest.raises(loop_margin.LoopError, match="no such file"):
        loop_margin.measure(tmp_path)


def test_missing_step_raises(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "step_source_30u.txt").unlink()
    with pytest.raises(loop_margin.LoopError, match="no such file"):
        loop_margin.measure(tmp_path)


@pytest.mark.parametrize("damage", ["garbled", "short", "cut", "header", "nan"])
def test_damaged_file_raises(tmp_path, damage):
    bench_folder(tmp_path)
    path = tmp_path / "loop_source_300u.txt"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[40] = lines[40].replace("e", "x", 3)
    elif damage == "short":
        lines[500] = " ".join(lines[500].split()[:-2])
    elif damage == "cut":
        lines = lines[:700]
    elif damage == "header":
        lines[0] = lines[0].replace("front_gn", "front")
    else:
        lines[300] = " ".join(["nan" if k == 3 else field for k, field in enumerate(lines[300].split())])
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
    assert "phase_margin = 30" in [line[:len("phase_margin = 30")] for line in lines]
    for line in lines:
        name, value = line.split(" = ")
        float(value)
