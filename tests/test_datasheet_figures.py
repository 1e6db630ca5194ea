import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_figures  # noqa: E402
from datasheet_table import TableError, load_config  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [corner["name"] for corner in load_config(ROOT, "signoff/rakline.toml")["corners"]]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(spec, skip=None):
    """Bench logs of every corner, as the step, loop and model benches print them."""
    for corner in CORNERS:
        for load in datasheet_figures.STEP_LOADS:
            lines = [f"stop_{edge}_us = 0.78\nshort_{edge}_mv = 13.8\ntau_{edge}_us = 1.46" for edge in ("rise", "fall")]
            lines += [f"excursion_{line}_mv = 12.5" for line in datasheet_figures.BIAS_LINES]
            lines += ["step_drift_mv = 1.15"]
            write(spec / "step" / f"{corner}_cload_{load}" / "post.log", "\n".join(lines) + "\n")
        for load in datasheet_figures.LOOP_LOADS:
            text = "held_error_source_3u_mv = -1.2\nheld_error_sink_3u_mv = 1.1\nheld_load_ua = 3\n"
            write(spec / "loop" / f"{corner}_cload_{load}" / "post.log", text)
        lines = []
        for who in ("transistor", "model"):
            for edge in ("rise", "fall"):
                lines += [f"{who}_stop_{edge}_us = 0.7", f"{who}_short_{edge}_mv = -0.2",
                          f"{who}_settle_{edge}_us = 0.70"]
                lines += [f"{who}_tau_{edge}_us not fitted: the edge overshoots its final value by 0.21 mV"]
        lines.append("settle_error_pct = 36.7")
        lines = [line for line in lines if line.split(" ")[0] != skip]
        write(spec / "model" / corner / "command.log", "\n".join(lines) + "\n")


def test_every_table_holds_every_corner(tmp_path):
    spec_root = tmp_path / "build" / "signoff"
    fake_run(spec_root / "rakline" / "spec")
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    text = datasheet_figures.generate(tmp_path, "signoff run signoff/rakline.toml, test", "build/signoff")
    assert "``signoff run signoff/rakline.toml, test``" in text
    assert text.count(".. rubric::") == 4
    for corner in CORNERS:
        assert text.count(f" {corner} ") + text.count(f"\n{corner} ") >= 4
    assert "none" in text and "36.7" in text and "13.8" in text


def test_a_missing_figure_fails(tmp_path):
    spec_root = tmp_path / "build" / "signoff"
    fake_run(spec_root / "rakline" / "spec", skip="settle_error_pct")
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    with pytest.raises(TableError, match="settle_error_pct was not printed"):
        datasheet_figures.generate(tmp_path, "run", "build/signoff")


def test_a_missing_log_fails(tmp_path):
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    with pytest.raises(TableError, match="no such file"):
        datasheet_figures.generate(tmp_path, "run", "build/signoff")


def test_a_garbled_value_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("held_load_ua = many\n")
    with pytest.raises(TableError, match="not a number"):
        datasheet_figures.read_printed(path)
