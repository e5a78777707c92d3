"""Sequencer logic bench script."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURES = ["failures", "unknown_outputs"]


def run_script(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "hayrot.logic_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(output):
    return {match.group(1): match.group(2)
            for match in re.finditer(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_product_rtl_prints_both_figures(tmp_path):
    print("running the logic bench on rtl/sequencer.sv")
    result = run_script(tmp_path)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert sorted(printed) == sorted(FIGURES)
    for name in FIGURES:
        assert re.fullmatch(r"\d+", printed[name]), f"{name} is not a count: {printed[name]!r}"


def test_missing_icarus_fails_without_figures(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(tmp_path, path=str(empty))
    assert result.returncode != 0
    assert "iverilog is not on PATH" in result.stderr
    assert figures(result.stdout) == {}
