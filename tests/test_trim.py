"""Tests of the trim procedure and the charge equations behind it."""

import pathlib
import re
import subprocess
import sys
import tracemalloc

import numpy as np
import pytest

from hayrot import charge, plan, response_bench, trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
EXAMPLE = CASES / "tester_example.csv"


def case(name):
    return CASES / f"trim_{name}.csv"


def best_code(scale):
    """Code whose true ratio lies closest to the target, over every code."""
    target = charge.target_ratio_db()
    return min(charge.CODES, key=lambda code: abs(charge.ratio_db(charge.part(scale, code)) - target))


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "hayrot.trim", str(path)], cwd=ROOT, capture_output=True, text=True)


# Charge equations against the plan's table

@pytest.mark.parametrize("gfb, gain, peaking, bandwidth, rejection", [
    (15e-6, 12.7, 0.06, 0.87, -69.4),
    (21e-6, 11.8, 0.48, 0.98, -68.5),
    (26e-6, 11.1, 0.98, 1.05, -67.8),
])
def test_charge_equations_give_the_plan_table(gfb, gain, peaking, bandwidth, rejection):
    values = charge.summary(charge.Filter(gin=240e-6, gfb=gfb))
    print(f"GFB {gfb * 1e6:.0f} uA/V: {values}")
    assert values["gain_dc_db"] == pytest.approx(gain, abs=0.06)
    assert values["peaking_db"] == pytest.approx(peaking, abs=0.02)
    assert values["bw_3db_mhz"] == pytest.approx(bandwidth, abs=0.006)
    assert values["gain_10m_db"] == pytest.approx(rejection, abs=0.5)


def test_dc_gain_follows_the_charge_balance():
    filt = charge.Filter()
    balance = filt.gin * filt.period / (filt.cs + filt.gfb * filt.period + filt.cadc / charge.FRAME_PERIODS)
    # The formula holds for CH4's mean, and the held sample sits about 1 % below it
    assert abs(charge.held_gain(filt, 0.0)) == pytest.approx(balance, rel=0.015)


def test_target_slope_and_window():
    assert charge.target_ratio_db() == pytest.approx(-0.8, abs=0.05)
    assert 0.15 < charge.code_slope_db() < 0.3
    low, high = charge.ratio_window_db()
    assert low < charge.target_ratio_db() < high


def test_gfb_curve_passes_the_block_bench():
    for code, gfb in charge.GFB_BENCH.items():
        assert float(charge.gfb_of_code(code)) == pytest.approx(gfb, rel=0.01)
    assert np.all(np.diff(charge.gfb_of_code(np.arange(16))) > 0)


# Known parts

@pytest.mark.parametrize("name, scale, code", [
    ("part_077", 0.77, 14),
    ("part_085", 0.85, 12),
    ("part_100", 1.0, 9),
    ("part_125", 1.25, 3),
    ("codes_077", 0.77, 14),
    ("codes_125", 1.25, 3),
])
def test_known_parts_get_their_code(name, scale, code):
    assert best_code(scale) == code
    assert trim.trim(case(name)) == code


def test_trimmed_parts_meet_the_peaking_and_bandwidth_rows():
    for scale in (0.77, 0.85, 1.0, 1.25):
        filt = charge.part(scale, trim.trim(case(f"part_{round(scale * 100):03d}")))
        print(f"scale {scale}: peaking {charge.peaking_db(filt):.2f} dB, bandwidth {charge.bandwidth_hz(filt) / 1e6:.3f} MHz")
        assert 0 <= charge.peaking_db(filt) <= 1.0
        assert 0.85e6 <= charge.bandwidth_hz(filt) <= 1.2e6


def test_columns_are_read_by_name():
    assert trim.trim(case("reordered")) == trim.trim(case("part_100"))


def test_the_command_prints_the_code():
    result = run_cli(case("part_085"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "trim_code = 12"


# Faults stop with an error and no code

@pytest.mark.parametrize("name, words", [
    ("swapped_gains", "outside"),
    ("inverted", "outside"),
    ("doubled", "outside"),
    ("swapped_columns", "no row at 100 or 800 kHz"),
    ("garbled", "not a number"),
    ("short_line", "2 fields for 3 columns"),
    ("no_800k", "no 800 kHz row at code 8"),
    ("code_16", "not an integer from 0 to 15"),
    ("header_only", "no row"),
    ("missing", "cannot read"),
    ("volts_per_volt", "write gains in dB, not V/V"),
    ("negative_frequency", "frequency -800000 Hz is not positive"),
    ("not_finite", "not finite"),
])
def test_faults_stop_without_a_code(name, words):
    with pytest.raises(trim.TrimError, match=words):
        trim.trim(case(name))
    result = run_cli(case(name))
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "trim_code" not in result.stdout
    assert words in result.stderr


@pytest.mark.parametrize("name, line", [("volts_per_volt", 4), ("negative_frequency", 6), ("not_finite", 5)])
def test_faults_name_their_line(name, line):
    with pytest.raises(trim.TrimError, match=f"trim_{name}.csv:{line}: "):
        trim.trim(case(name))


def test_the_gain_window_holds_every_part_and_no_gain_in_v_per_v():
    low, high = trim.GAIN_WINDOW_DB
    # Every code and corner, with today's GIN and one 0.8 dB higher
    for gin in (245e-6, 245e-6 * 10 ** (0.8 / 20)):
        for scale in (0.77, 1.0, 1.25):
            for code in (0, 8, 15):
                for frequency in (trim.LOW_HZ, trim.HIGH_HZ):
                    assert low + 1.5 < charge.gain_db(charge.part(scale, code, gin=gin), frequency) < high - 3
    # The specification's highest DC gain, written in V/V
    assert 10 ** (15 / 20) < low


@pytest.mark.parametrize("row", ["8,0,12.1", "8,-100000,12.1", "8,inf,12.1", "nan,100000,12.1", "8,100000,-12.1"])
def test_a_bad_row_is_refused_with_its_line(tmp_path, row):
    path = tmp_path / "tester.csv"
    path.write_text(f"code,frequency_hz,gain_db\n8,800000,11.156\n{row}\n8,100000,12.116\n")
    with pytest.raises(trim.TrimError, match="tester.csv:3: "):
        trim.trim(path)


def test_a_byte_order_mark_is_accepted(tmp_path):
    # As a spreadsheet saves it, with Windows line endings
    path = tmp_path / "tester.csv"
    path.write_bytes(b"\xef\xbb\xbf" + EXAMPLE.read_bytes().replace(b"\n", b"\r\n"))
    assert trim.trim(path) == 9


def test_a_text_that_is_not_utf8_is_refused(tmp_path):
    path = tmp_path / "tester.csv"
    path.write_text(EXAMPLE.read_text(), encoding="utf-16")
    with pytest.raises(trim.TrimError, match="not UTF-8"):
        trim.trim(path)


def test_a_large_file_stops_at_its_first_bad_line(tmp_path):
    path = tmp_path / "tester.csv"
    with open(path, "w") as handle:
        handle.write("code,frequency_hz,gain_db\n8,100000,12.116\n8,800000,11.156\n8,800000,x\n")
        handle.write("8,200000,11.9\n" * 400_000)
    assert path.stat().st_size > 5e6
    tracemalloc.start()
    try:
        with pytest.raises(trim.TrimError, match="tester.csv:4: a field is not a number"):
            trim.trim(path)
        peak = tracemalloc.get_traced_memory()[1]
    finally:
        tracemalloc.stop()
    print(f"peak {peak / 1e3:.0f} kB")
    assert peak < 1e6


@pytest.mark.parametrize("text, words", [
    ("code,frequency_hz,gain_db\n" + "8,200000,11.9\n" * trim.MAX_LINES, f"more than {trim.MAX_LINES} lines"),
    ("code,frequency_hz,gain_db\n8,100000,12." + "1" * trim.MAX_LINE_CHARS + "\n", "tester.csv:2: line longer than"),
])
def test_an_absurd_file_is_refused(tmp_path, text, words):
    path = tmp_path / "tester.csv"
    path.write_text(text)
    with pytest.raises(trim.TrimError, match=words):
        trim.trim(path)


def test_the_readme_example_gives_its_code():
    readme = (ROOT / "README.md").read_text()
    assert "tests/cases/tester_example.csv" in readme
    assert "".join(f"    {line}\n" for line in EXAMPLE.read_text().splitlines()) in readme
    assert trim.trim(EXAMPLE) == 9


def run_make_trim(meas):
    # The test's own Python, and no venv build
    return subprocess.run(["make", "-s", "-C", str(ROOT), "-o", ".venv/installed", "trim", f"MEAS={meas}",
                           f"PYTHON={sys.executable}"], capture_output=True, text=True)


def test_make_trim_takes_a_path_with_spaces(tmp_path):
    path = tmp_path / "my run.csv"
    path.write_bytes(EXAMPLE.read_bytes())
    result = run_make_trim(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "trim_code = 9\n"


def test_make_trim_without_a_file_prints_its_usage():
    result = run_make_trim("")
    assert result.returncode != 0
    assert result.stdout.startswith("usage: make trim MEAS=")


def test_a_code_beyond_15_is_an_error_not_a_clamp():
    # A slope at a third of the model's, from a part at the top of the window
    high = charge.ratio_window_db()[1]
    slope = charge.code_slope_db() / 2.9
    with pytest.raises(trim.TrimError, match="outside 0 to 15"):
        trim.choose_code({8: high, 9: high + slope})


def test_an_implausible_measured_slope_is_an_error():
    ratio = charge.ratio_db(charge.part(1.0, 8))
    with pytest.raises(trim.TrimError, match="implausible"):
        trim.choose_code({8: ratio, 9: ratio - 0.1})


def test_a_missing_header_column_is_an_error(tmp_path):
    path = tmp_path / "tester.csv"
    path.write_text("code,freq,gain_db\n8,100000,12.1\n8,800000,11.2\n")
    with pytest.raises(trim.TrimError, match="header lacks frequency_hz"):
        trim.trim(path)


def test_written_tester_files_read_back(tmp_path):
    path = tmp_path / "tester.csv"
    low, high = (charge.gain_db(charge.part(0.85, 8), f) for f in (trim.LOW_HZ, trim.HIGH_HZ))
    trim.write_gains(path, {8: {trim.LOW_HZ: low, trim.HIGH_HZ: high}})
    assert trim.trim(path) == 12


# Trim run of the response bench on a filter with a known response

def trim_run_waves(scale, drift=0.0):
    """Waves of a trim run on a filter from the charge equations, with a DC drift in V/s."""
    from test_measure import make_waves

    filt = charge.part(scale, charge.DEFAULT_CODE)
    response = {f: charge.held_gain(filt, f) for f in response_bench.TRIM_TONES}
    dc = abs(charge.held_gain(filt, 0.0))
    tones_off = plan.TIMING["trim_tone_stop"]
    amplitude = plan.RESPONSE_TONE_AMPLITUDE

    # the tones ride on +DC, then -DC follows
    def source(t):
        tones = sum(np.sin(2 * np.pi * f * t) for f in response)
        return np.where(t < tones_off, plan.RESPONSE_DC + amplitude * tones, -plan.RESPONSE_DC)

    def output(t):
        tones = sum(abs(h) * np.sin(2 * np.pi * f * t + np.angle(h)) for f, h in response.items())
        # 13 mV of offset, which the DC gain must cancel
        return 0.013 + drift * t + np.where(t < tones_off, dc * plan.RESPONSE_DC + amplitude * tones,
                                            -dc * plan.RESPONSE_DC)

    waves = make_waves(source, output, plan.TIMING["trim_stop"])
    waves["v(vdd)"] = np.full_like(waves["time"], response_bench.TESTER_VDD)
    return filt, waves


def test_trim_run_figures_match_the_charge_equations():
    filt, waves = trim_run_waves(1.0)
    values, _, _ = response_bench.trim_run_figures(waves)
    assert values["low_tone_excess_db"] == pytest.approx(charge.relative_db(filt, [trim.LOW_HZ])[0], abs=1e-3)
    assert values["gain_dc_db"] == pytest.approx(charge.gain_db(filt, 0.0), abs=1e-3)
    assert values["gain_100k_db"] == pytest.approx(charge.gain_db(filt, trim.LOW_HZ), abs=1e-3)
    assert values["gain_800k_db"] == pytest.approx(charge.gain_db(filt, trim.HIGH_HZ), abs=1e-3)
    assert values["bw_3db_mhz"] == pytest.approx(charge.bandwidth_hz(filt) / 1e6, abs=0.005)
    assert values["rejection_db"] == pytest.approx(-charge.relative_db(filt, 10e6)[0], abs=0.01)


def fake_simulations(monkeypatch, waves):
    """Serve the trim run from waves and stop at the judged run."""
    judged = []

    def simulate(folder, name, text, data):
        if name == "trim_run":
            assert ".temp 27" in text and ".param vdd=1.8" in text and ".param code=8" in text
            return waves, "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        judged.append(re.search(r"^\.param code=(\d+)$", text, re.MULTILINE).group(1))
        raise response_bench.BenchError("judged run not simulated in this test")

    monkeypatch.setattr(response_bench, "simulate", simulate)
    return judged


def bench_environment(tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_TEMP": "-20", "SIGNOFF_VDD": "1.62"}


def test_the_response_bench_trims_then_judges_with_the_code(tmp_path, monkeypatch, capsys):
    _, waves = trim_run_waves(0.85)
    judged = fake_simulations(monkeypatch, waves)
    with pytest.raises(response_bench.BenchError, match="judged run not simulated"):
        response_bench.run(bench_environment(tmp_path))
    assert judged == ["12"]
    assert "trim_code = 12" in capsys.readouterr().out
    assert trim.trim(tmp_path / "tester.csv") == 12


@pytest.mark.parametrize("drift", [-4e3, 1e3, 4e3])
def test_the_response_bench_refuses_an_unsettled_trim_run(tmp_path, monkeypatch, capsys, drift):
    # 4 mV/us is how the first circuit's output drifted after power-up; each of
    # these drifts moves the 800k/100k ratio by a code or more
    _, waves = trim_run_waves(1.0, drift=drift)
    judged = fake_simulations(monkeypatch, waves)
    with pytest.raises(response_bench.BenchError, match="has not settled"):
        response_bench.run(bench_environment(tmp_path))
    assert judged == []
    assert "trim_code" not in capsys.readouterr().out


def test_trim_tones_can_be_told_apart():
    times = np.arange(40) / plan.ADC_RATE + response_bench.TRIM_TONE_WINDOW[0]
    columns = [np.ones_like(times)]
    for frequency in response_bench.TRIM_TONES:
        columns += [np.cos(2 * np.pi * frequency * times), np.sin(2 * np.pi * frequency * times)]
    condition = np.linalg.cond(np.column_stack(columns))
    print(f"condition number {condition:.0f}")
    assert condition < 1e3
