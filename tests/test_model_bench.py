import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402
import waveforms  # noqa: E402

HERE = Path(__file__).resolve().parent

LOG = """Doing analysis at TEMP = 27.000000
iq = 1.717450e-05
gp_rest = 2.239620e+00
gn_rest = 8.722321e-01
"""


def test_printed_values():
    values = model_bench.printed(LOG, ["iq", "gn_rest"])
    assert values == {"iq": pytest.approx(17.1745e-6), "gn_rest": pytest.approx(0.8722321)}


def test_a_value_that_was_not_printed_fails():
    with pytest.raises(SystemExit):
        model_bench.printed(LOG, ["ibias_v"])


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        model_bench.printed("iq = 1.7e-05x\n", ["iq"])


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        model_bench.environment()


def test_model_card_holds_every_parameter():
    card = model_bench.model_card({"gm_mid": 3.58131e-05, "r_comp": 15017.5})
    assert card == ".model rakline_model rakline (gm_mid=3.58131e-05 r_comp=15017.5)\n"


def write_steps(folder, name, rise, fall, line=10e-6):
    """Two 20 mV edges that overshoot by rise and fall volts and then settle."""
    time = np.linspace(0, 3 * line, 30001)
    level = np.where(time < line, 0.0, np.where(time < 2 * line, 0.02, 0.0))
    bump = np.where((time > line) & (time < line + 1e-6), rise, 0.0)
    bump -= np.where((time > 2 * line) & (time < 2 * line + 1e-6), fall, 0.0)
    rows = "\n".join(f" {t:.10e} {v:.10e} {v + b:.10e}" for t, v, b in zip(time, level, bump))
    (folder / f"{name}.txt").write_text(" time v(in) v(out)\n" + rows + "\n")


@pytest.mark.parametrize("rise, fall", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_overshoot_of_both_edges(tmp_path, rise, fall):
    write_steps(tmp_path, "steps", rise, fall)
    found = model_bench.overshoot(tmp_path, "steps", 10e-6)
    assert found == pytest.approx((rise / 0.02 * 100, fall / 0.02 * 100), rel=1e-6)


def test_overshoot_needs_its_file(tmp_path):
    with pytest.raises(waveforms.WaveformError):
        model_bench.overshoot(tmp_path, "missing", 10e-6)


def test_line_timing_from_the_shared_step():
    timing = waveforms.deck_parameters(HERE.parent / "bench" / "full_step.inc", ["tl", "te"])
    assert timing == {"tl": pytest.approx(9.877e-6), "te": pytest.approx(50e-9)}


@pytest.mark.parametrize("text", [".param tl={2*te} te=50n\n", ".param te=50n\n", ".param tl=9.877x\n"])
def test_garbled_line_timing_fails(tmp_path, text):
    deck = tmp_path / "step.inc"
    deck.write_text(text)
    with pytest.raises(waveforms.WaveformError):
        waveforms.deck_parameters(deck, ["tl"])


def test_crossing_of_a_falling_line():
    swept = np.linspace(1.8, 2.6, 81)
    line = 3.0 - 1.5 * (swept - 1.8)
    assert model_bench.crossing_of(swept, line, 2.1) == pytest.approx(2.4)


def test_crossing_of_a_line_that_never_crosses_fails():
    with pytest.raises(ValueError):
        model_bench.crossing_of(np.linspace(0, 1, 11), np.full(11, 2.0), 1.0)


def write_full_step(folder, name, line, short, tau=1.5e-6):
    """A full step that slews at 5 V/us, stops short by short volts and then closes in with tau."""
    time = np.arange(0, 3 * line, 2e-9)
    low, high, rate = 0.15, 3.15, 5e6
    out = np.full(len(time), low)
    for edge, start, end in ((line, low, high), (2 * line, high, low)):
        after = time >= edge
        direction = 1 if end > start else -1
        stop = (abs(end - start) - short) / rate
        slewing = start + direction * rate * (time[after] - edge)
        tail = end - direction * short * np.exp(-(time[after] - edge - stop) / tau)
        out[after] = np.where(time[after] - edge < stop, slewing, tail)
    source = np.where((time >= line) & (time < 2 * line), high, low)
    rows = "\n".join(f" {t:.10e} {s:.10e} {v:.10e}" for t, s, v in zip(time, source, out))
    (folder / f"{name}.txt").write_text(" time v(in) v(out)\n" + rows + "\n")


def test_edge_figures_give_where_each_edge_stops(tmp_path):
    line = 10e-6
    write_full_step(tmp_path, "model_step", line, 0.012)
    figures, notes = model_bench.edge_figures(str(tmp_path), "model_step", line)
    values = dict(figures)
    assert notes == []
    for edge in ("rise", "fall"):
        assert values[f"short_{edge}_mv"] == pytest.approx(12, abs=1.5)
        assert values[f"short_margin_{edge}_mv"] == pytest.approx(5 - values[f"short_{edge}_mv"])
        assert values[f"tau_{edge}_us"] == pytest.approx(1.5, rel=0.1)
        assert values[f"stop_{edge}_us"] == pytest.approx(0.6, abs=0.05)
