"""Tests of the datasheet plots on a synthetic run folder."""

import os
import pathlib
import re
import shutil
import struct
import subprocess

import numpy as np
import pytest

from hayrot import datasheet_plots, plan, post

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GAIN = 3.4
CORNER_HZ = 1e6
WAKEUP_TAU = 0.4e-6


def response_waves(step=2e-9):
    """A fourth-order Butterworth filter through the response bench's stimulus."""
    time = np.arange(0, plan.TIMING["response_stop"] + step / 2, step)
    running = time < plan.RESPONSE_PD[0]
    released = time >= plan.RESPONSE_PD[1]
    tones = sum(np.sin(2 * np.pi * frequency * time) for frequency in plan.RESPONSE_TONES)
    filtered = sum(np.sin(2 * np.pi * frequency * time) / np.sqrt(1 + (frequency / CORNER_HZ) ** 8)
                   for frequency in plan.RESPONSE_TONES)
    level = np.where(running, plan.RESPONSE_DC, -plan.RESPONSE_DC)
    inputs = level + np.where(running, plan.RESPONSE_TONE_AMPLITUDE * tones, 0.0)
    settling = 1 - np.exp(-np.clip(time - plan.RESPONSE_PD[1], 0, None) / WAKEUP_TAU)
    outputs = np.where(running, GAIN * (plan.RESPONSE_DC + plan.RESPONSE_TONE_AMPLITUDE * filtered), 0.0)
    outputs = np.where(released, -GAIN * plan.RESPONSE_DC * settling, outputs)
    return np.column_stack([time, 0.9 + outputs / 2, 0.9 - outputs / 2, 0.9 + inputs / 2, 0.9 - inputs / 2,
                            np.full_like(time, 1.8)])


@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("signoff") / "hayrot"
    data = response_waves()
    for corner in datasheet_plots.CORNERS:
        folder = root / "spec" / "response" / corner
        folder.mkdir(parents=True)
        np.savetxt(folder / "response.dat", data, fmt="%.9e",
                   header="time v(holdp) v(holdn) v(sigp) v(sign) v(vdd)", comments="")
        shutil.copy(CASES / "datasheet_response_command.log", folder / "command.log")
        (folder / "cells.spice").write_text("* The cells of bench response\n* caparray, extracted by Magic\n")
    shutil.copy(CASES / "datasheet_values.csv", root / "spec" / "values.csv")
    model = root / "spec" / "model" / "ss_temp_85"
    model.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_model_command.log", model / "command.log")
    return root


def png_size(path):
    """Width and height from a PNG's header."""
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.mark.parametrize("name", ["response_corners", "trim_codes", "wakeup", "noise_breakdown"])
def test_plot_is_small(run_root, tmp_path, name):
    print(f"plotting {name}")
    assert datasheet_plots.main([str(run_root), str(tmp_path), name]) == 0
    target = tmp_path / f"{name}.png"
    assert png_size(target) == (640, 400)
    assert target.stat().st_size < 80 * 1024


def test_model_log_is_read(run_root):
    log = run_root / "spec" / "model" / "ss_temp_85" / "command.log"
    values = datasheet_plots.logged(log)
    assert values["noise_nv"] == pytest.approx(88.6)
    assert values["noise_gin_nv"] == pytest.approx(60.0)
    assert values["im3_dbc"] == pytest.approx(-52.3)


def test_missing_model_run_fails(run_root, tmp_path, capsys):
    empty = tmp_path / "hayrot"
    shutil.copytree(run_root / "spec" / "response", empty / "spec" / "response")
    assert datasheet_plots.main([str(empty), str(tmp_path / "out"), "noise_breakdown"]) == 1
    assert "spec/model/ss_temp_85 is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "noise_breakdown.png").exists()


def test_missing_response_data_fails(run_root, tmp_path, capsys):
    partial = tmp_path / "hayrot"
    shutil.copytree(run_root, partial)
    (partial / "spec" / "response" / "ss" / "response.dat").unlink()
    assert datasheet_plots.main([str(partial), str(tmp_path / "out"), "wakeup"]) == 1
    assert "spec/response/ss/response.dat is missing" in capsys.readouterr().err
    assert not (tmp_path / "out" / "wakeup.png").exists()


def test_missing_noise_figure_fails(run_root, tmp_path, capsys):
    partial = tmp_path / "hayrot"
    shutil.copytree(run_root, partial)
    log = partial / "spec" / "model" / "ss_temp_85" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("noise_nv")))
    assert datasheet_plots.main([str(partial), str(tmp_path / "out"), "noise_breakdown"]) == 1
    assert "prints no noise_nv" in capsys.readouterr().err


def test_noise_that_does_not_add_up_fails(run_root, tmp_path, capsys):
    partial = tmp_path / "hayrot"
    shutil.copytree(run_root, partial)
    log = partial / "spec" / "model" / "ss_temp_85" / "command.log"
    log.write_text(log.read_text().replace("noise_gin_nv = 60.0", "noise_gin_nv = 30.0"))
    assert datasheet_plots.main([str(partial), str(tmp_path / "out"), "noise_breakdown"]) == 1
    assert "squares add to" in capsys.readouterr().err


def test_missing_trim_figure_fails(run_root, tmp_path, capsys):
    partial = tmp_path / "hayrot"
    shutil.copytree(run_root, partial)
    log = partial / "spec" / "response" / "ff" / "command.log"
    log.write_text(log.read_text().replace("trim_code = 10\n", ""))
    assert datasheet_plots.main([str(partial), str(tmp_path / "out"), "trim_codes"]) == 1
    assert "prints no trim_code" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    assert datasheet_plots.main([str(tmp_path / "nothing"), str(tmp_path / "out")]) == 1
    assert "run folder" in capsys.readouterr().err


@pytest.fixture
def drawn(monkeypatch):
    """Every figure that the plots save, with its caption."""
    figures = []
    original = datasheet_plots.save

    def keep(figure, target, caption):
        figures.append((figure, caption))
        original(figure, target, caption)

    monkeypatch.setattr(datasheet_plots, "save", keep)
    return figures


def words(figure, caption):
    """Every piece of text on a figure."""
    texts = [caption] + [text.get_text() for text in figure.texts]
    if figure._suptitle is not None:
        texts.append(figure._suptitle.get_text())
    for axes in figure.axes:
        texts += [axes.get_title(), axes.get_xlabel(), axes.get_ylabel()]
        legend = axes.get_legend()
        if legend is not None:
            texts += [text.get_text() for text in legend.get_texts()]
    return texts


@pytest.mark.parametrize("name", ["response_corners", "trim_codes", "wakeup", "noise_breakdown"])
def test_every_axis_is_labelled(run_root, tmp_path, drawn, name):
    assert datasheet_plots.main([str(run_root), str(tmp_path), name]) == 0
    (figure, _), = drawn
    for axes in figure.axes:
        assert axes.get_xlabel() and axes.get_ylabel(), f"{name}: an axis of {axes.get_title()!r} has no label"


@pytest.mark.parametrize("name", ["response_corners", "trim_codes", "wakeup", "noise_breakdown"])
def test_no_machine_path_without_a_label(run_root, tmp_path, drawn, name):
    assert datasheet_plots.main([str(run_root), str(tmp_path), name]) == 0
    (figure, caption), = drawn
    for text in words(figure, caption):
        assert str(run_root.parent) not in text
        assert not re.search(r"(^|\s)/\w", text), f"{name}: {text!r} names a machine path"
    assert str(run_root.parent).encode() not in (tmp_path / f"{name}.png").read_bytes()


def test_plain_path_drops_the_machine_folder(tmp_path):
    inside = datasheet_plots.ROOT / "build" / "layout" / "caparray.gds"
    assert datasheet_plots.plain_path(inside) == "build/layout/caparray.gds"
    assert datasheet_plots.plain_path("/ci/clone/build/layout/caparray.gds") == "build/layout/caparray.gds"
    assert datasheet_plots.plain_path("/ci/clone/build/signoff/hayrot") == "build/signoff/hayrot"
    assert datasheet_plots.plain_path(tmp_path / "caparray.gds") == "caparray.gds"


@pytest.fixture
def model_sources_run(run_root, tmp_path):
    root = tmp_path / "hayrot"
    shutil.copytree(run_root, root)
    shutil.copy(CASES / "datasheet_model_sources.log", root / "spec" / "model" / "ss_temp_85" / "command.log")
    return root


def test_noise_plot_names_the_sources_plainly(model_sources_run, tmp_path, drawn):
    assert datasheet_plots.main([str(model_sources_run), str(tmp_path / "out"), "noise_breakdown"]) == 0
    (figure, _), = drawn
    axes, = figure.axes
    names = [label.get_text() for label in axes.get_yticklabels()]
    assert names == ["GFB and its tails", "GIN, white", "GIN, flicker", "Resets and transfers (kT/C)",
                     "Level-shifter refreshes (kT/C)", "Total"]
    assert all("_" not in name for name in names)
    assert "nV/rtHz" in axes.get_xlabel()


def test_noise_plot_draws_the_limit(model_sources_run, tmp_path, drawn):
    assert datasheet_plots.main([str(model_sources_run), str(tmp_path / "out"), "noise_breakdown"]) == 0
    (figure, _), = drawn
    axes, = figure.axes
    limits = [line for line in axes.get_lines() if list(line.get_xdata()) == [25.0, 25.0]]
    assert len(limits) == 1
    assert "25 nV/rtHz" in limits[0].get_label()
    assert axes.get_xlim()[1] > 40.17


def test_unknown_noise_source_keeps_a_readable_name():
    assert datasheet_plots.noise_name("gfb") == "GFB and its tails"
    assert datasheet_plots.noise_name("cmfb_tail") == "cmfb tail"


def test_layout_frame_is_in_micrometres(tmp_path, drawn):
    cell = (-100.0, -20.0, 100.0, 80.0)
    view = datasheet_plots.view_box(cell)
    asked = []

    def draw(width, height):
        asked.append((width, height))
        return np.ones((height, width, 3))

    target = tmp_path / "caparray_layout.png"
    datasheet_plots.frame_layout(draw, cell, "Capacitor array layout, test", target, "caption")
    (figure, _), = drawn
    axes, = figure.axes
    assert axes.get_xlabel() == "x (um)" and axes.get_ylabel() == "y (um)"
    assert axes.get_xlim() == pytest.approx((view[0], view[2]))
    assert axes.get_ylim() == pytest.approx((view[1], view[3]))
    assert "200.0 um x 100.0 um" in axes.get_title()

    # The picture fills the axes pixel for pixel, in the view's proportions
    (width, height), = asked
    assert width / height == pytest.approx((view[2] - view[0]) / (view[3] - view[1]), rel=0.02)
    assert png_size(target) == (640, 400)


def test_view_box_keeps_a_margin():
    assert datasheet_plots.view_box((0.0, 0.0, 200.0, 100.0)) == pytest.approx((-6.0, -6.0, 206.0, 106.0))


def klayout_python():
    """KLayout's Python, from PYTHON_EXE as make layout takes it."""
    python = os.environ.get("PYTHON_EXE") or "python3"
    found = subprocess.run([python, "-c", "import klayout.lay"], capture_output=True)
    assert found.returncode == 0, f"{python} has no klayout module; set PYTHON_EXE to a Python with KLayout"
    return python


def test_layout_plot_from_a_gds(tmp_path, drawn):
    # A 120 um x 60 um box in a build folder outside the project
    gds = tmp_path / "clone" / "build" / "layout" / "caparray.gds"
    gds.parent.mkdir(parents=True)
    script = ("import klayout.db as db, sys; layout = db.Layout(); cell = layout.create_cell('caparray'); "
              "cell.shapes(layout.layer(71, 20)).insert(db.DBox(0, 0, 120, 60)); layout.write(sys.argv[1])")
    subprocess.run([klayout_python(), "-c", script, str(gds)], check=True)
    run = tmp_path / "clone" / "build" / "signoff" / "hayrot"
    run.mkdir(parents=True)
    out = tmp_path / "out"
    assert datasheet_plots.main([str(run), str(out), "caparray_layout"]) == 0
    (figure, caption), = drawn
    axes, = figure.axes
    assert "120.0 um x 60.0 um" in axes.get_title()
    assert axes.get_xlabel() == "x (um)"
    assert caption.startswith("build/layout/caparray.gds, drawn by layout/caparray.py, not checked against a run")
    for text in words(figure, caption):
        assert str(tmp_path) not in text
    assert png_size(out / "caparray_layout.png") == (640, 400)


# Figures of the ADC reset review run, which the datasheet quotes

def adc_reset_waves(kick=0.0):
    """The untrimmed stimulus through a 36 kOhm input, with a kick at the pins in each -DC clock period."""
    timing = plan.TIMING
    coarse = np.arange(0, timing["untrimmed_stop"], 2e-9)
    fine = np.arange(timing["untrimmed_minus_start"], timing["untrimmed_stop"], 0.02e-9)
    time = np.union1d(coarse, fine)
    running = time < timing["untrimmed_tone_stop"]
    level = np.where(running, plan.RESPONSE_DC, -plan.RESPONSE_DC)
    tones = np.where(running, sum(plan.RESPONSE_TONE_AMPLITUDE * np.sin(2 * np.pi * frequency * time)
                                  for frequency in plan.RESPONSE_TONES), 0.0)
    filtered = np.where(running, sum(plan.RESPONSE_TONE_AMPLITUDE * np.sin(2 * np.pi * frequency * time)
                                     / np.sqrt(1 + (frequency / CORNER_HZ) ** 8) for frequency in plan.RESPONSE_TONES), 0.0)
    source = level + tones
    output = GAIN * (level + filtered)
    pins = source * 36e3 / 38e3

    # Up by kick for 1 ns, then down by kick for 1 ns, 2 ns after each clock edge
    phase = np.mod(time - plan.FIRST_EDGE, plan.CLOCK_PERIOD)
    bump = np.where((phase >= 2e-9) & (phase < 3e-9), kick, 0.0) - np.where((phase >= 3e-9) & (phase < 4e-9), kick, 0.0)
    bump = np.where(time >= timing["untrimmed_minus_start"], bump, 0.0)
    return {
        "time": time,
        "v(holdp)": 0.93 + output / 2, "v(holdn)": 0.93 - output / 2,
        "v(sigp)": 0.9 + source / 2, "v(sign)": 0.9 - source / 2,
        "v(vdd)": np.full_like(time, 1.8),
        "v(outp)": 0.92 + output / 2, "v(outn)": 0.92 - output / 2,
        "v(xdut.rst)": np.full_like(time, 0.9),
        "v(adc_ref)": np.full_like(time, 0.8),
        "v(inp)": 0.9 + pins / 2 + bump, "v(inn)": 0.9 - pins / 2 + bump,
    }


def adc_reset_figures(waves):
    figures = {}
    for group in post.adc_reset(waves):
        figures.update(group())
    return figures


def test_adc_reset_reads_the_levels_and_the_input():
    figures = adc_reset_figures(adc_reset_waves())
    assert figures["adc_ref_shift_mv"] == pytest.approx(-100.0)
    assert figures["array_cm_mv"] == pytest.approx(20.0)
    assert figures["held_cm_mv"] == pytest.approx(30.0)
    assert figures["offset_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["input_resistance_kohm"] == pytest.approx(36.0, rel=1e-3)
    assert figures["input_loss_db"] == pytest.approx(20 * np.log10(36 / 38), abs=1e-3)
    assert figures["input_loss_1m_db"] == pytest.approx(20 * np.log10(36 / 38), abs=1e-3)
    assert figures["pin_kick_fc"] == pytest.approx(0.0, abs=0.01)


def test_adc_reset_measures_the_kick_at_the_pins():
    # 2 mV for 1 ns through 1 kOhm is 2 fC, and the 100 fF pin adds twice 0.2 fC
    figures = adc_reset_figures(adc_reset_waves(kick=2e-3))
    assert figures["pin_kick_fc"] == pytest.approx(2.4, rel=0.05)
    assert figures["pin_cm_ripple_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["pin_ripple_mv"] == pytest.approx(0.0, abs=1e-6)
