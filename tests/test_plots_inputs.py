import math
import shutil
import sys
from pathlib import Path

import numpy
import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))

import loop_margin  # noqa: E402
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


# run conditions, limits, loop gain and small steps

def test_conditions_known_answer(folder):
    (folder / "run.sp").write_text("* run at ff, 3.6 V, -20 C, res low, cap low\n.param vdd=3.6\n")
    assert plots.conditions(folder) == "ff, 3.6 V, -20 C, res low, cap low"


def test_conditions_missing_deck(folder):
    with pytest.raises(InputError, match="run.sp: no such file"):
        plots.conditions(folder)


@pytest.mark.parametrize("text", ["* Rakline small steps\n", "", "run at tt, 3.3 V, 27 C\n"])
def test_conditions_garbled_deck(folder, text):
    (folder / "run.sp").write_text(text)
    with pytest.raises(InputError, match="does not name the corner"):
        plots.conditions(folder)


ROWS = """
[[spec]]
name = "transitions_error"
figure = "transitions.error_mv"
max = 6
unit = "mV"

[[spec]]
name = "slew_rise"
min = 3
"""


def test_row_limit_known_answer(folder):
    (folder / "limits.toml").write_text(ROWS)
    assert plots.row_limit(folder / "limits.toml", "transitions_error") == 6.0
    assert plots.row_limit(folder / "limits.toml", "slew_rise", "min") == 3.0


def test_row_limit_missing_file(folder):
    with pytest.raises(InputError, match="no such file"):
        plots.row_limit(folder / "limits.toml", "transitions_error")


@pytest.mark.parametrize("text, message", [
    (ROWS.replace("max = 6", 'max = "6 mV"'), "not a number"),
    (ROWS.replace("max = 6", "max = 6 mV"), "limits.toml"),
    (ROWS + ROWS, "2 \\[\\[spec\\]\\] rows"),
    (ROWS.replace("transitions_error", "transitions_ripple"), "0 \\[\\[spec\\]\\] rows"),
    (ROWS.replace("max = 6\n", ""), "not a number"),
])
def test_row_limit_garbled(folder, text, message):
    (folder / "limits.toml").write_text(text)
    with pytest.raises(InputError, match=message):
        plots.row_limit(folder / "limits.toml", "transitions_error")


FREQUENCY = numpy.logspace(0, math.log10(2e9), 1862)


def write_loop(path, loop):
    """A loop file whose Middlebrook loop gain is the given one: Tv = Ti = 2T + 1."""
    sides = 2 * loop + 1
    columns = [sides, sides] + [numpy.ones_like(loop)] * 7
    header = "frequency " + " ".join(f"{name} {name}" for name in loop_margin.AC_COLUMNS)
    rows = [" ".join([f"{frequency:.10e}"] + [f"{part:.10e}" for value in values for part in (value.real, value.imag)])
            for frequency, *values in zip(FREQUENCY, *[column for column in columns])]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([header, *rows]) + "\n")


def single_pole(gain=1000, pole_hz=100e3):
    return gain / (1 + 1j * FREQUENCY / pole_hz)


def write_loops(folder, loop=None):
    for case in loop_margin.ROW_CASES:
        write_loop(folder / f"loop_{case}.txt", single_pole() if loop is None else loop)


def test_loop_curves_known_answer(folder):
    write_loops(folder)
    curves = plots.loop_curves(folder)
    assert list(curves) == ["source_3u", "sink_3u", "source_300u", "sink_300u"]
    frequency, loop, margin = curves["sink_300u"]
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(1000 ** 2 - 1))), abs=0.02)
    assert abs(loop[0]) == pytest.approx(1000 / abs(1 + 1j * FREQUENCY[0] / 100e3), rel=1e-6)
    assert frequency[-1] == pytest.approx(2e9)


def test_loop_curves_missing_case(folder):
    write_loops(folder)
    (folder / "loop_sink_300u.txt").unlink()
    with pytest.raises(InputError, match="loop_sink_300u.txt: no such file"):
        plots.loop_curves(folder)


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("1.0000000000e+00", "1.0000000000e+0x", 1), "not a number"),
    (lambda text: text.replace("frequency tv tv", "frequency tv", 1), "columns"),
    (lambda text: "\n".join(text.splitlines()[:500]) + "\n", "rows"),
])
def test_loop_curves_garbled(folder, spoil, message):
    write_loops(folder)
    path = folder / "loop_source_300u.txt"
    path.write_text(spoil(path.read_text()))
    with pytest.raises(InputError, match=f"loop_source_300u.txt.*{message}"):
        plots.loop_curves(folder)


def test_loop_curves_without_crossing(folder):
    write_loops(folder, loop=numpy.full(len(FREQUENCY), 10 + 0j))
    with pytest.raises(InputError, match="loop_source_3u.txt: .*never crosses 0 dB"):
        plots.loop_curves(folder)


def small_record(vdd, line, points_per_line=1000, lines=3):
    time = numpy.linspace(0, lines * line, lines * points_per_line + 1)
    index = numpy.minimum((time // line).astype(int), lines - 1)
    vin = vdd / 2 + numpy.where(index % 2 == 1, 10e-3, -10e-3)
    return time, vin, vin - 0.5e-3


@pytest.mark.parametrize("vdd", [3.3, 3.6])
def test_mid_scale_follows_the_supply(folder, vdd):
    line = plots.deck_parameters(plots.SMALL_DECK, ["tl"])["tl"]
    wave = read_wrdata(write_wave(folder / "small.txt", *small_record(vdd, line)))
    assert plots.mid_scale(wave, line, "small.txt") == pytest.approx(vdd / 2, abs=1e-9)


def test_mid_scale_refuses_another_line_time(folder):
    line = plots.deck_parameters(plots.SMALL_DECK, ["tl"])["tl"]
    wave = read_wrdata(write_wave(folder / "small.txt", *small_record(3.3, 2 * line)))
    with pytest.raises(InputError, match="line time of bench/small.sp"):
        plots.mid_scale(wave, line, "small.txt")


def test_mid_scale_refuses_a_short_record(folder):
    line = plots.deck_parameters(plots.SMALL_DECK, ["tl"])["tl"]
    wave = read_wrdata(write_wave(folder / "small.txt", *small_record(3.3, line, lines=2)))
    with pytest.raises(InputError, match="before the third line ends"):
        plots.mid_scale(wave, line, "small.txt")


# whole run

def write_run(spec):
    """A whole-run folder with every input of the plots, on the timing of the benches."""
    step_line = plots.deck_parameters(plots.FULL_STEP, ["tl"])["tl"]
    small_line = plots.deck_parameters(plots.SMALL_DECK, ["tl"])["tl"]
    corners = {"tt": ("tt, 3.3 V, 27 C", 3.3), "ff_cold": ("ff, 3.6 V, -20 C, res low, cap low", 3.6)}

    def run_folder(*parts, corner="tt"):
        path = spec.joinpath(*parts)
        path.mkdir(parents=True, exist_ok=True)
        (path / "run.sp").write_text(f"* run at {corners[corner][0]}\n")
        return path

    time = numpy.linspace(0, 3 * step_line, 601)
    vin = numpy.where((time > step_line) & (time < 2 * step_line), 3.15, 0.15)
    write_wave(run_folder("step", "tt_cload_600p") / "step.txt", time, vin, vin)
    (spec / "model" / "ff_cold").mkdir(parents=True)
    write_wave(run_folder("model", "tt") / "transistor_step.txt", time, vin, vin)
    write_wave(spec / "model" / "tt" / "model_step.txt", time, vin, vin)

    for corner, (_, vdd) in corners.items():
        for load in ("30p", "1n"):
            write_wave(run_folder("small", f"{corner}_cload_{load}", corner=corner) / "small.txt",
                       *small_record(vdd, small_line, lines=9))
            write_wave(spec / "model" / corner / f"model_small_{load}.txt", *small_record(vdd, small_line))

    time = numpy.linspace(0, 23 * small_line, 2301)
    vin = 0.15 + 0.1 * (time // small_line)
    write_wave(run_folder("transitions", "tt_cload_30p") / "transitions.txt", time, vin, vin + 1e-3)

    write_loops(run_folder("loop", "tt_cload_30p"))
    write_offsets(spec, known_offsets())
    (spec / "offset" / "tt_sample_1" / "run.sp").write_text("* run at tt, 3.3 V, 27 C\n")
    return spec


FIGURES = ["step_600p.png", "small_30p.png", "small_1n.png", "model_small.png", "transitions_30p.png",
           "loop.png", "offset.png"]


def test_whole_run_draws_every_figure(folder):
    spec = write_run(folder / "spec")
    plots.main(["--spec", str(spec), "--run", "signoff run signoff/rakline.toml, 2026-12-24, commit abc1234",
                "--out", str(folder / "plots")])
    assert sorted(path.name for path in (folder / "plots").iterdir()) == sorted(FIGURES)
    for name in FIGURES:
        assert 0 < (folder / "plots" / name).stat().st_size < 100_000


def test_plots_need_the_run_label(folder):
    with pytest.raises(SystemExit) as exit:
        plots.main(["--spec", str(folder), "--out", str(folder / "plots")])
    assert exit.value.code == 2


def test_plots_fail_without_the_run_folder(folder):
    with pytest.raises(SystemExit) as exit:
        plots.main(["--spec", str(folder / "spec"), "--run", "x", "--out", str(folder / "plots")])
    assert "no such folder" in str(exit.value.code)


# Each missing input stops the script before any figure is drawn.
@pytest.mark.parametrize("missing", [
    "step/tt_cload_600p/step.txt",
    "model/tt/transistor_step.txt",
    "model/tt/model_step.txt",
    "small/tt_cload_1n/small.txt",
    "small/ff_cold_cload_30p/run.sp",
    "model/tt/model_small_30p.txt",
    "model/ff_cold/model_small_1n.txt",
    "transitions/tt_cload_30p/transitions.txt",
    "loop/tt_cload_30p/loop_source_300u.txt",
    "offset/tt_sample_12/run.log",
    "values.csv",
])
def test_plots_fail_without_an_input(folder, missing):
    spec = write_run(folder / "spec")
    (spec / missing).unlink()
    with pytest.raises(SystemExit) as exit:
        plots.main(["--spec", str(spec), "--run", "x", "--out", str(folder / "plots")])
    assert missing in str(exit.value.code) and "no such file" in str(exit.value.code)
    assert not (folder / "plots").exists()


def test_missing_model_steps_name_the_model_bench(folder):
    spec = write_run(folder / "spec")
    (spec / "model" / "ff_cold" / "model_small_30p.txt").unlink()
    with pytest.raises(SystemExit) as exit:
        plots.main(["--spec", str(spec), "--run", "x", "--out", str(folder / "plots")])
    assert "model bench" in str(exit.value.code)


@pytest.mark.parametrize("garbled, spoil, message", [
    ("model/tt/model_small_1n.txt", lambda text: text.replace("v(in)", "v(src)", 1), "columns"),
    ("model/ff_cold/model_small_30p.txt", lambda text: text.replace("e-", "x-", 1), "not a number"),
    ("small/tt_cload_30p/small.txt", lambda text: text + " 1.0e-3  1.65\n", "fields"),
    ("transitions/tt_cload_30p/transitions.txt", lambda text: text.replace("e+00", "e+0q", 1), "not a number"),
    ("transitions/tt_cload_30p/transitions.txt", lambda text: text.replace("v(out)", "v(src)", 1), "columns"),
    ("loop/tt_cload_30p/loop_sink_3u.txt", lambda text: text.replace("e+00", "e+0q", 1), "not a number"),
])
def test_plots_fail_on_a_garbled_input(folder, garbled, spoil, message):
    spec = write_run(folder / "spec")
    path = spec / garbled
    path.write_text(spoil(path.read_text()))
    with pytest.raises(SystemExit) as exit:
        plots.main(["--spec", str(spec), "--run", "x", "--out", str(folder / "plots")])
    assert garbled in str(exit.value.code) and message in str(exit.value.code)


def test_full_step_must_cover_three_lines(folder):
    spec = write_run(folder / "spec")
    path = spec / "model" / "tt" / "model_step.txt"
    wave = read_wrdata(path)
    half = len(wave["time"]) // 2
    write_wave(path, wave["time"][:half], wave["v(in)"][:half], wave["v(out)"][:half])
    with pytest.raises(SystemExit) as exit:
        plots.main(["--spec", str(spec), "--run", "x", "--out", str(folder / "plots")])
    assert "model_step.txt: ends at" in str(exit.value.code)


def test_offset_plot_is_small(folder):
    path = folder / "offset.png"
    plots.plot_offset(known_offsets(), "tt, 3.3 V, 27 C", "make plots", path)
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
    assert rising.split()[:7] == ["rising", "-", "-5.00", "-", "-5.00", "-", "-5.00"]
    assert falling.split()[:7] == ["falling", "-", "3.00", "-", "3.00", "-", "3.00"]
    assert "runs from -1.00 to -1.00 mV" in text and "is -1.00 mV at 1.65 V" in text


@pytest.mark.parametrize("rise_error, fall_error", [(-130e-3, 120e-3), (120e-3, -130e-3)])
def test_static_error_leaves_out_the_lag(folder, rise_error, fall_error):
    wave = read_wrdata(write_wave(folder / "triangle.txt", *triangle_wave(rise_error, fall_error)))
    vin, error = triangle.static_error(triangle.error_curves(wave))
    assert vin[0] == pytest.approx(0.65, abs=0.01) and vin[-1] == pytest.approx(2.65, abs=0.01)
    assert numpy.allclose(error, -5.0, atol=1e-6)


def test_static_error_needs_a_span(folder):
    time, vin, vout = triangle_wave(0, 0)
    narrow = 1.6 + (vin - 1.65) * 0.01
    wave = read_wrdata(write_wave(folder / "triangle.txt", time, narrow, narrow))
    with pytest.raises(WaveformError):
        triangle.static_error(triangle.error_curves(wave))
