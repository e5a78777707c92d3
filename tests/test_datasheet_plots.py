"""Tests of the datasheet plots on a synthetic run folder."""

import pathlib
import shutil
import struct

import numpy as np
import pytest

from hayrot import datasheet_plots, plan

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
