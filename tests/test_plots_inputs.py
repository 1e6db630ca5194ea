import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import plots  # noqa: E402
import triangle  # noqa: E402
from plots import InputError  # noqa: E402
from waveforms import WaveformError, read_wrdata, window  # noqa: E402

HEADER = " time              v(in)             v(out)           "


@pytest.fixture
def folder(request):
    path = HERE / "cases" / "written" / request.node.name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def write_wave(path, time, vin, vout, header=HEADER):
    rows = [f" {t:.10e}  {a:.10e}  {b:.10e} " for t, a, b in zip(time, vin, vout)]
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def triangle_wave(rise_error, fall_error, periods=2, period=50e-6, points=2001):
    """v(in) a triangle from 0.15 V to 3.15 V, v(out) off by a fixed error on each half."""
    time = numpy.linspace(0, periods * period, points)
    phase = (time % period) / period
    vin = numpy.where(phase < 0.5, 0.15 + 6 * phase, 0.15 + 6 * (1 - phase))
    rising = phase < 0.5
    vout = vin + numpy.where(rising, rise_error, fall_error)
    return time, vin, vout


# waveform reader

def test_reads_known_columns(folder):
    path = write_wave(folder / "wave.txt", [0, 1e-9, 2e-9] + [3e-9 + n * 1e-9 for n in range(8)],
                      [0.15] * 11, [0.1 + n * 0.01 for n in range(11)])
    wave = read_wrdata(path)
    assert list(wave) == ["time", "v(in)", "v(out)"]
    assert len(wave["time"]) == 11
    assert wave["time"][1] == pytest.approx(1e-9)
    assert wave["v(out)"][3] == pytest.approx(0.13)
    assert wave["v(in)"][5] == pytest.approx(0.15)


def test_window_refuses_a_short_run(folder):
    wave = read_wrdata(write_wave(folder / "wave.txt", numpy.linspace(0, 10e-6, 20), [1] * 20, [1] * 20))
    assert len(window(wave, 2e-6, 4e-6)["time"]) > 0
    with pytest.raises(WaveformError, match="outside"):
        window(wave, 0, 29.6e-6)


@pytest.mark.parametrize("header", [
    " time  v(out)  v(in) ",
    " time  v(in) ",
    " 0.0  0.15  0.15 ",
])
def test_wrong_header(folder, header):
    path = write_wave(folder / "wave.txt", numpy.linspace(0, 1e-6, 20), [1] * 20, [1] * 20, header=header)
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(path)


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("1.0000000000e+00", "1.0000000000e+0x", 1),
    lambda text: text.replace("1.0000000000e+00", "nan", 1),
    lambda text: text + " 2.0e-6  1.0\n",
    lambda text: text + " 1.0e-7  1.0  1.0\n",
    lambda text: text.splitlines()[0] + "\n",
    lambda text: "",
])
def test_garbled_file(folder, spoil):
    path = write_wave(folder / "wave.txt", numpy.linspace(0, 1e-6, 20), [1.0] * 20, [1.0] * 20)
    path.write_text(spoil(path.read_text()))
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_missing_file(folder):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(folder / "absent.txt")


# triangle

def test_triangle_halves_keep_edge_and_sign(folder):
    wave = read_wrdata(write_wave(folder / "triangle.txt", *triangle_wave(-5e-3, 3e-3)))
    (rise_in, rise_error), (fall_in, fall_error) = triangle.error_curves(wave)
    assert numpy.allclose(rise_error, -5.0, atol=1e-6)
    assert numpy.allclose(fall_error, 3.0, atol=1e-6)
    assert rise_in[0] == pytest.approx(0.15, abs=1e-3) and rise_in[-1] == pytest.approx(3.15, abs=0.01)
    assert numpy.all(numpy.diff(rise_in) > 0) and numpy.all(numpy.diff(fall_in[1:]) < 0)


def test_triangle_needs_a_full_period(folder):
    time, vin, vout = triangle_wave(0, 0, periods=0.5, points=200)
    wave = read_wrdata(write_wave(folder / "triangle.txt", time, vin, vout))
    with pytest.raises(WaveformError):
        triangle.error_curves(wave)


# offset samples

def write_offsets(spec, values, sigma=None):
    for number, value in enumerate(values, start=1):
        run = spec / "offset" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"Note: noise\noffset_mv = {value:.10e}\niq_ua = 1.6e+01\n")
    sigma = plots.sample_sigma(values) if sigma is None else sigma
    (spec / "values.csv").write_text(
        f'row,where,value,unit,netlist\noffset_sigma,"tt, sigma of {len(values)} samples",{sigma!r},mV,configured\n'
        "offset_iq,tt sample 1,16.0,uA,configured\n")


def known_offsets():
    return [(-1) ** number * (number % 7) * 0.5 for number in range(1, 31)]


def test_offsets_known_answer(folder):
    values = known_offsets()
    write_offsets(folder, values)
    assert plots.offsets(folder) == pytest.approx(values, abs=1e-9)
    mean = sum(values) / 30
    assert plots.sample_sigma(values) == pytest.approx(math.sqrt(sum((v - mean) ** 2 for v in values) / 29))


def test_offsets_sigma_must_agree(folder):
    values = known_offsets()
    write_offsets(folder, values, sigma=2 * plots.sample_sigma(values))
    with pytest.raises(InputError, match="sigma"):
        plots.offsets(folder)


def test_offsets_missing_sample(folder):
    write_offsets(folder, known_offsets())
    shutil.rmtree(folder / "offset" / "tt_sample_17")
    with pytest.raises(InputError, match="tt_sample_17"):
        plots.offsets(folder)


def test_offsets_extra_sample(folder):
    write_offsets(folder, known_offsets() + [1.0])
    with pytest.raises(InputError, match="more than 30"):
        plots.offsets(folder)


def test_offsets_garbled_log(folder):
    write_offsets(folder, known_offsets())
    (folder / "offset" / "tt_sample_3" / "run.log").write_text("offset_mv = about 2\n")
    with pytest.raises(InputError, match="tt_sample_3"):
        plots.offsets(folder)


# whole script

def test_plots_fail_without_model_files(folder):
    with pytest.raises(SystemExit) as exit:
        plots.main(["--model", str(folder / "model"), "--out", str(folder / "plots")])
    assert "transistor_step.txt" in str(exit.value.code)


def test_offset_plot_is_small(folder):
    path = folder / "offset.png"
    plots.plot_offset(known_offsets(), path)
    assert 0 < path.stat().st_size < 100_000


# fitted parameters of the triangle run

@pytest.mark.parametrize("line, expected", [
    (".model rakline_model rakline (gm_in=3.1e-05 r_comp=15000)", {"gm_in": "3.1e-05", "r_comp": "15000"}),
    (".model rakline_model rakline ()", {}),
])
def test_fitted_parameters(folder, line, expected):
    (folder / "model.inc").write_text(line + "\n")
    assert triangle.fitted_parameters(folder / "model.inc") == expected


@pytest.mark.parametrize("text", [
    ".model rakline_model rakline (gm_in=3.1e-05 r_comp 15000)\n",
    ".model other rakline (gm_in=3.1e-05)\n",
    ".model rakline_model rakline (gm_in=1)\n.model rakline_model rakline (gm_in=2)\n",
    "",
])
def test_garbled_fitted_parameters(folder, text):
    (folder / "model.inc").write_text(text)
    with pytest.raises(WaveformError):
        triangle.fitted_parameters(folder / "model.inc")


def test_missing_fitted_parameters(folder):
    with pytest.raises(WaveformError, match="no such file"):
        triangle.fitted_parameters(folder / "model.inc")


def test_triangle_record(folder):
    wave = read_wrdata(write_wave(folder / "triangle.txt", *triangle_wave(-5e-3, 3e-3)))
    text = triangle.record(triangle.error_curves(wave), {"gm_in": "3e-05"}, "make triangle, 2026-12-24", ["a", "b"])
    assert text.splitlines()[0] == ".. Generated by scripts/triangle.py from a, b. Do not edit."
    assert "``make triangle, 2026-12-24``" in text and "gm_in = 3e-05" in text
    rows = text.split("   * - ")
    rising = next(row for row in rows if row.startswith("rising"))
    falling = next(row for row in rows if row.startswith("falling"))
    assert rising.split() == ["rising", "-", "-5.00", "-", "-5.00", "-", "-5.00"]
    assert falling.split() == ["falling", "-", "3.00", "-", "3.00", "-", "3.00"]
