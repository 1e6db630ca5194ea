import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import step_edges  # noqa: E402

LINE = step_edges.deck_parameters(step_edges.FULL_STEP, ["tl"])["tl"]
LOW, HIGH = 0.15, 3.15
SLEW = 3.5e6
DELAY = 0.1e-6
INPUT_EDGE = 50e-9
CROSS_DELAY = 0.9e-6
TIME = np.arange(0, 3 * LINE + 2e-9, 2e-9)


def edge_list():
    return step_edges.edges(LINE)


def stop_time(edge, short):
    return edge + DELAY + (HIGH - LOW - short) / SLEW


def full_step(shorts, taus):
    """Input and output of the full step; each edge slews at SLEW until it is shorts[k]
    from its level, then approaches it with time constant taus[k]."""
    vin = np.full(len(TIME), LOW)
    out = np.full(len(TIME), LOW)
    for (_, rising, edge, _), short, tau in zip(edge_list(), shorts, taus):
        direction = 1 if rising else -1
        start, level = (LOW, HIGH) if rising else (HIGH, LOW)
        after = TIME >= edge
        vin[after] = start + direction * np.clip((TIME[after] - edge) / INPUT_EDGE, 0, 1) * (HIGH - LOW)
        stop = stop_time(edge, short)
        ramp = start + direction * SLEW * np.clip(TIME[after] - edge - DELAY, 0, None)
        tail = level - direction * short * np.exp(-np.clip(TIME[after] - stop, 0, None) / tau)
        out[after] = np.where(TIME[after] < stop, ramp, tail)
    return vin, out


def out1_minus_in(drifts):
    """OUT1-IN: 50 mV behind IN after each edge, 5 mV ahead from 0.5 us and 5 mV behind
    from 0.7 us, then from CROSS_DELAY 0.2 mV ahead plus a straight line falling by drifts[k]
    over the rest of the line."""
    difference = np.full(len(TIME), -0.2e-3)
    for (_, rising, edge, end), drifted in zip(edge_list(), drifts):
        direction = 1 if rising else -1
        cross = edge + CROSS_DELAY
        slewing = (TIME >= edge) & (TIME < cross)
        settled = TIME >= cross
        difference[slewing] = -direction * np.where(TIME[slewing] < edge + 0.5e-6, 50e-3,
                                                    np.where(TIME[slewing] < edge + 0.7e-6, -5e-3, 5e-3))
        difference[settled] = direction * (0.2e-3 + drifted * np.clip((end - TIME[settled]) / (end - cross), 0, None))
    return difference


def bump(rise_peak, fall_peak, base):
    """A bias line that departs from base by a triangle peaking 0.3 us after each edge."""
    wave = np.full(len(TIME), base)
    for (_, _, edge, _), peak in zip(edge_list(), (rise_peak, fall_peak)):
        shape = np.interp(TIME, [edge, edge + 0.3e-6, edge + 2.3e-6], [0, 1, 0], left=0, right=0)
        wave += peak * shape
    return wave


def expected_drift(edge, end, short, drifted):
    start = stop_time(edge, short) + step_edges.DRIFT_DELAY
    return drifted * (end - start) / (end - (edge + CROSS_DELAY))


def record(shorts=(13.5e-3, 18.1e-3), taus=(1.3e-6, 1.5e-6), drifts=(0.8e-3, 0.3e-3),
           bias=None):
    vin, out = full_step(shorts, taus)
    wave = {"time": TIME, "v(in)": vin, "v(out)": out, "out1": vin + out1_minus_in(drifts)}
    bias = bias or {"vrp": bump(0.9, -0.2, 2.24), "vrn": bump(-0.1, 0.3, 0.87)}
    wave.update(bias)
    return wave, list(bias)


def figures_of(wave, lines):
    figures, notes = step_edges.measure(wave, lines, LINE)
    return dict(figures), notes


def write(folder, wave, rows=None):
    names = list(wave)
    data = np.column_stack([wave[name] for name in names])[:rows]
    path = folder / step_edges.FILE
    with open(path, "w") as file:
        file.write(" ".join(f"{name:<16}" for name in names) + "\n")
        for row in data:
            file.write(" ".join(f"{value: .10e}" for value in row) + "\n")
    return path


# edges

@pytest.mark.parametrize("shorts, taus", [((13.5e-3, 18.1e-3), (1.3e-6, 1.5e-6)),
                                          ((18.1e-3, 13.5e-3), (1.5e-6, 1.3e-6))])
def test_stop_short_and_tail_of_both_edges(shorts, taus):
    figures, notes = figures_of(*record(shorts, taus))
    assert notes == []
    for (name, _, edge, end), short, tau in zip(edge_list(), shorts, taus):
        stop = stop_time(edge, short)
        # The smoothed slope passes 0.2 V/us about 13 ns after a sharp corner, by when the
        # tail has moved about 0.15 mV.
        assert figures[f"stop_{name}_us"] == pytest.approx((stop - edge) * 1e6, abs=0.02)
        assert figures[f"stop_{name}_us"] > (stop - edge) * 1e6
        # the final value is the output at the end of the line, a few microvolts off the level
        measured = short * (1 - math.exp(-(end - stop) / tau))
        assert figures[f"short_{name}_mv"] == pytest.approx(measured * 1e3, abs=0.2)
        assert figures[f"short_margin_{name}_mv"] == pytest.approx((5e-3 - measured) * 1e3, abs=0.2)
        assert figures[f"tau_{name}_us"] == pytest.approx(tau * 1e6, rel=0.02)


def test_overshoot_reads_a_negative_short_and_fits_no_tail():
    figures, notes = figures_of(*record(shorts=(-3e-3, 18.1e-3)))
    assert figures["short_rise_mv"] == pytest.approx(-3, abs=0.05)
    assert figures["short_margin_rise_mv"] == pytest.approx(2, abs=0.05)
    assert "tau_rise_us" not in figures
    assert len(notes) == 1
    assert notes[0].startswith("tau_rise_us not fitted: the edge overshoots its final value by 2.9")
    assert figures["tau_fall_us"] == pytest.approx(1.5, rel=0.02)


def test_falling_overshoot_is_negative_too():
    figures, notes = figures_of(*record(shorts=(13.5e-3, -2e-3)))
    assert figures["short_fall_mv"] == pytest.approx(-2, abs=0.05)
    assert figures["short_rise_mv"] == pytest.approx(13.5, abs=0.2)
    assert [note.split()[0] for note in notes] == ["tau_fall_us"]


def test_tiny_short_fits_no_tail():
    figures, notes = figures_of(*record(shorts=(0.2e-3, 18.1e-3)))
    assert figures["short_rise_mv"] == pytest.approx(0.2, abs=0.05)
    assert "tau_rise_us" not in figures
    assert "under 0.5 mV" in notes[0]


def test_output_that_never_slows_is_undecided():
    wave, lines = record()
    wave["v(out)"] = np.where(TIME > LINE, LOW + 0.25e6 * (TIME - LINE), LOW)
    with pytest.raises(step_edges.StepError, match="never slows"):
        step_edges.measure(wave, lines, LINE)


# OUT1 against IN

@pytest.mark.parametrize("drifts", [(0.8e-3, 0.3e-3), (0.3e-3, 0.8e-3)])
def test_drift_and_last_crossing_of_both_edges(drifts):
    shorts = (13.5e-3, 18.1e-3)
    figures, _ = figures_of(*record(shorts=shorts, drifts=drifts))
    expected = []
    for (name, _, edge, end), short, drifted in zip(edge_list(), shorts, drifts):
        expected.append(expected_drift(edge, end, short, drifted))
        assert figures[f"drift_{name}_mv"] == pytest.approx(expected[-1] * 1e3, abs=0.01)
        assert figures[f"out1_cross_{name}_us"] == pytest.approx(CROSS_DELAY * 1e6, abs=0.005)
    assert figures["step_drift_mv"] == pytest.approx(max(expected) * 1e3, abs=0.01)


def test_out1_that_never_crosses_in_is_undecided():
    wave, lines = record()
    wave["out1"] = wave["v(in)"] - 10e-3
    with pytest.raises(step_edges.StepError, match="never crosses"):
        step_edges.measure(wave, lines, LINE)


# bias lines

@pytest.mark.parametrize("peaks, expected", [
    ({"vrp": (0.9, -0.2), "vrn": (-0.1, 0.3)}, {"vrp": 900, "vrn": 300}),
    ({"vrp": (-0.2, 0.9), "vrn": (0.3, -0.1)}, {"vrp": 900, "vrn": 300}),
    ({"vrp": (0.2, -0.9), "vrn": (-0.3, 0.1)}, {"vrp": -900, "vrn": -300}),
    ({"vrp": (-0.9, 0.2), "vrn": (0.1, -0.3)}, {"vrp": -900, "vrn": -300}),
])
def test_bias_excursion_is_the_larger_edge_with_its_sign(peaks, expected):
    bias = {name: bump(*peak, 1.5) for name, peak in peaks.items()}
    figures, _ = figures_of(*record(bias=bias))
    for name, value in expected.items():
        assert figures[f"excursion_{name}_mv"] == pytest.approx(value, abs=0.5)


def test_bias_lines_follow_the_file(tmp_path):
    bias = {"ibias": bump(0.01, -0.02, 0.99), "vfn": bump(-0.22, 0.05, 1.8)}
    write(tmp_path, record(bias=bias)[0])
    wave, lines = step_edges.read_step(tmp_path / step_edges.FILE, LINE)
    assert lines == ["ibias", "vfn"]
    figures, _ = figures_of(wave, lines)
    assert [name for name in figures if name.startswith("excursion_")] == ["excursion_ibias_mv", "excursion_vfn_mv"]
    assert figures["excursion_ibias_mv"] == pytest.approx(-20, abs=0.5)
    assert figures["excursion_vfn_mv"] == pytest.approx(-220, abs=0.5)


# the file

def run_main(folder, capsys):
    code = step_edges.main(["step_edges.py", str(folder)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_whole_file_prints_every_figure(tmp_path, capsys):
    write(tmp_path, record()[0])
    code, out, err = run_main(tmp_path, capsys)
    assert code == 0, err
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names == ["stop_rise_us", "short_rise_mv", "short_margin_rise_mv", "tau_rise_us", "out1_cross_rise_us",
                     "drift_rise_mv", "stop_fall_us", "short_fall_mv", "short_margin_fall_mv", "tau_fall_us",
                     "out1_cross_fall_us", "drift_fall_mv", "step_drift_mv", "excursion_vrp_mv", "excursion_vrn_mv"]


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert "no such file" in err


def test_garbled_file_fails(tmp_path, capsys):
    path = write(tmp_path, record()[0])
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert "not a number" in err


def test_file_cut_at_a_row_fails(tmp_path, capsys):
    write(tmp_path, record()[0], rows=len(TIME) * 2 // 3)
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1
    assert out == ""
    assert "expected 0 to at least" in err


def test_file_cut_within_a_row_fails(tmp_path, capsys):
    path = write(tmp_path, record()[0])
    text = path.read_text()
    path.write_text(text[:len(text) - 40])
    code, out, err = run_main(tmp_path, capsys)
    assert code == 1
    assert "fields, expected" in err


def test_file_without_bias_lines_fails(tmp_path, capsys):
    wave, _ = record()
    write(tmp_path, {name: wave[name] for name in step_edges.COLUMNS})
    code, _, err = run_main(tmp_path, capsys)
    assert code == 1
    assert "no bias line" in err


def test_file_without_out1_fails(tmp_path, capsys):
    wave, _ = record()
    del wave["out1"]
    write(tmp_path, wave)
    code, _, err = run_main(tmp_path, capsys)
    assert code == 1
    assert "expected time v(in) v(out) out1 and more" in err


def test_file_without_a_step_fails(tmp_path, capsys):
    wave, _ = record()
    wave["v(in)"] = np.full(len(TIME), LOW)
    write(tmp_path, wave)
    code, _, err = run_main(tmp_path, capsys)
    assert code == 1
    assert "no full step" in err
