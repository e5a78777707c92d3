"""Tests of the bench measurements on signals with a known answer."""

import numpy as np
import pytest

from hayrot import figures, plan, post, response, tones, waves


def adc_waves(signal, stop, step=0.5e-9):
    """Waves of an ideal ADC that tracks signal(t) and holds it as the bench does."""
    time = np.arange(0, stop, step)
    frame = plan.ADC_PERIODS * plan.CLOCK_PERIOD
    phase = np.mod(time - plan.FIRST_EDGE, frame)
    opened = time - phase + plan.ADC_TRACK_END
    tracking = (phase >= plan.ADC_TRACK_START) & (phase < plan.ADC_TRACK_END)
    holding = phase >= plan.ADC_TRACK_END
    output = np.where(tracking, signal(time), 0.0)
    output = np.where(holding, signal(opened), output)
    return time, output


def make_waves(input_signal, output_signal, stop, extra=None):
    time, held_output = adc_waves(output_signal, stop)
    result = {
        "time": time,
        "v(holdp)": 0.9 + held_output / 2,
        "v(holdn)": 0.9 - held_output / 2,
        "v(sigp)": 0.9 + input_signal(time) / 2,
        "v(sign)": 0.9 - input_signal(time) / 2,
    }
    result.update(extra or {})
    return result


def test_fit_recovers_tones_and_offset():
    times = np.arange(40) / plan.ADC_RATE + 3e-6
    values = 0.1 + 0.3 * np.cos(2 * np.pi * 200e3 * times + 0.4) + 0.02 * np.cos(2 * np.pi * 10e6 * times - 1.0)
    offset, amplitudes = tones.fit_tones(times, values, [200e3, 10e6])
    assert offset == pytest.approx(0.1, abs=1e-9)
    assert abs(amplitudes[200e3]) == pytest.approx(0.3, rel=1e-9)
    assert np.angle(amplitudes[200e3]) == pytest.approx(0.4, abs=1e-9)
    assert abs(amplitudes[10e6]) == pytest.approx(0.02, rel=1e-9)


def test_fit_separates_the_response_tone_set():
    times = np.arange(40) / plan.ADC_RATE + 11e-6
    wanted = {f: 0.01 * (index + 1) for index, f in enumerate(plan.RESPONSE_TONES)}
    values = sum(a * np.sin(2 * np.pi * f * times) for f, a in wanted.items())
    _, amplitudes = tones.fit_tones(times, values, plan.RESPONSE_TONES)
    for frequency, amplitude in wanted.items():
        assert abs(amplitudes[frequency]) == pytest.approx(amplitude, rel=1e-9)


def test_fit_refuses_tones_it_cannot_tell_apart():
    times = np.arange(48) / plan.ADC_RATE
    with pytest.raises(ValueError):
        # 2 MHz and 10 MHz fold onto one another at 8 MS/s
        tones.fit_tones(times, np.zeros(48), [2e6, 10e6])


def test_function_gain_is_exact_and_catches_a_factor_of_two():
    gain = 4.0
    tone = lambda t: plan.FUNCTION_AMPLITUDE * np.sin(2 * np.pi * plan.FUNCTION_TONE * t)
    data = make_waves(tone, lambda t: gain * tone(t - 0.3e-6), 8e-6)
    assert figures.function_gain_db(data) == pytest.approx(20 * np.log10(gain), abs=1e-3)
    data = make_waves(tone, lambda t: 2 * gain * tone(t), 8e-6)
    assert figures.function_gain_db(data) == pytest.approx(20 * np.log10(2 * gain), abs=1e-3)


def test_held_samples_are_read_after_the_switch_opens():
    # the output is zero during reset and garbage while tracking: only held values carry the tone
    tone = lambda t: plan.FUNCTION_AMPLITUDE * np.sin(2 * np.pi * plan.FUNCTION_TONE * t)
    time, held_output = adc_waves(lambda t: 3.0 * tone(t), 8e-6)
    frame = plan.ADC_PERIODS * plan.CLOCK_PERIOD
    phase = np.mod(time - plan.FIRST_EDGE, frame)
    tracking = (phase >= plan.ADC_TRACK_START) & (phase < plan.ADC_TRACK_END)
    held_output = np.where(tracking, 0.2 * np.sin(2 * np.pi * 37e6 * time), held_output)
    data = {"time": time, "v(holdp)": 0.9 + held_output / 2, "v(holdn)": 0.9 - held_output / 2,
            "v(sigp)": 0.9 + tone(time) / 2, "v(sign)": 0.9 - tone(time) / 2}
    assert figures.function_gain_db(data) == pytest.approx(20 * np.log10(3.0), abs=1e-3)


def test_wrong_input_amplitude_fails():
    tone = lambda t: 2 * plan.FUNCTION_AMPLITUDE * np.sin(2 * np.pi * plan.FUNCTION_TONE * t)
    with pytest.raises(ValueError):
        figures.function_gain_db(make_waves(tone, tone, 8e-6))


def test_dc_gain_cancels_offset_and_refuses_an_inverted_output():
    level = lambda t: np.where(t < 10e-6, 0.05, -0.05)
    data = make_waves(level, lambda t: 4.0 * level(t) + 0.02, 20e-6)
    assert response.dc_gain(data, (5e-6, 9e-6), (15e-6, 19e-6)) == pytest.approx(4.0, rel=1e-9)
    data = make_waves(level, lambda t: -4.0 * level(t), 20e-6)
    with pytest.raises(ValueError):
        response.dc_gain(data, (5e-6, 9e-6), (15e-6, 19e-6))


def test_output_offset_of_a_known_shift_in_both_signs():
    level = lambda t: np.where(t < 10e-6, 0.05, -0.05)
    for shift in (0.012, -0.030):
        data = make_waves(level, lambda t: 4.0 * level(t) + shift, 20e-6)
        assert figures.output_offset_mv(data, (5e-6, 9e-6), (15e-6, 19e-6)) == pytest.approx(1e3 * shift, abs=1e-6)
    data = make_waves(level, lambda t: -4.0 * level(t), 20e-6)
    with pytest.raises(ValueError):
        figures.output_offset_mv(data, (5e-6, 9e-6), (15e-6, 19e-6))


def tone_set(t):
    return sum(np.sin(2 * np.pi * f * t) for f in plan.RESPONSE_TONES)


@pytest.mark.parametrize("bench", ["response", "untrimmed"])
def test_dc_gain_and_offset_from_a_tone_window(bench):
    """The tones ride on one DC level, so the tone window's mean is that level."""
    if bench == "response":
        tone_window, plus, minus, sign = plan.RESPONSE_TONE_WINDOW, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW, 1
    else:
        tone_window, plus, minus, sign = plan.UNTRIMMED_TONE_WINDOW, plan.UNTRIMMED_PLUS_WINDOW, plan.UNTRIMMED_MINUS_WINDOW, 1
    stop = max(plus[1], minus[1]) + 0.5e-6
    level = lambda t: np.where(t < tone_window[1], sign, -sign) * plan.RESPONSE_DC
    source = lambda t: level(t) + np.where(t < tone_window[1], plan.RESPONSE_TONE_AMPLITUDE * tone_set(t), 0.0)
    # gain 4 at DC and 3 at every tone, 10 mV of offset
    output = lambda t: 4.0 * level(t) + 0.01 + np.where(t < tone_window[1], 3.0 * plan.RESPONSE_TONE_AMPLITUDE * tone_set(t), 0.0)
    data = make_waves(source, output, stop)
    assert response.dc_gain(data, plus, minus) == pytest.approx(4.0, rel=1e-6)
    assert figures.output_offset_mv(data, plus, minus) == pytest.approx(10.0, abs=1e-3)
    times, outputs = waves.held(data, "v(holdp)", "v(holdn)", *tone_window)
    inputs = waves.at(data, "v(sigp)", "v(sign)", times)
    found = tones.gains(times, inputs, outputs, plan.RESPONSE_TONES)
    # the input is read by linear interpolation, which costs 1e-4 at 10 MHz
    assert all(abs(found[f]) == pytest.approx(3.0, rel=1e-3) for f in plan.RESPONSE_TONES)


def test_array_common_mode_against_the_reset_level():
    time = np.linspace(0, 4e-6, 401)
    data = {"time": time, "v(outp)": np.full_like(time, 0.95), "v(outn)": np.full_like(time, 0.91),
            "v(xdut.rst)": np.full_like(time, 0.90)}
    assert figures.array_common_mode_mv(data, (1e-6, 3e-6)) == pytest.approx(30.0, abs=1e-9)
    data["v(xdut.ch1p)"] = np.full_like(time, 0.85)
    data["v(xdut.ch1n)"] = np.full_like(time, 0.91)
    found = figures.array_common_mode_mv(data, (1e-6, 3e-6), nodes=("v(xdut.ch1p)", "v(xdut.ch1n)"))
    assert found == pytest.approx(-20.0, abs=1e-9)
    del data["v(xdut.rst)"]
    with pytest.raises(ValueError):
        figures.array_common_mode_mv(data, (1e-6, 3e-6))


def test_spline_passes_through_its_points():
    x = np.array([0.0, 1.0, 2.5, 3.0])
    y = np.array([1.0, -2.0, 0.5, 4.0])
    assert response.natural_spline(x, y, x) == pytest.approx(y, abs=1e-12)


@pytest.mark.parametrize("peak_at", [0.4e6, 0.8e6])
def test_peaking_finds_the_largest_gain_wherever_it_lies(peak_at):
    frequencies = np.array([0, 0.2e6, 0.4e6, 0.6e6, 0.8e6, 1.0e6])
    relative = np.where(frequencies == peak_at, 0.7, 0.2)
    relative[0] = 0.0
    assert response.peaking_db(frequencies, relative) >= 0.7 - 1e-9


def test_bandwidth_of_a_known_curve():
    frequencies = np.array([0, 0.2e6, 0.4e6, 0.6e6, 0.8e6, 1.0e6, 1.2e6, 1.4e6])
    relative = -6.0 * (frequencies / 1.0e6) ** 2
    # the spline follows a parabola closely, -3 dB at 1/sqrt(2) MHz
    assert response.bandwidth_mhz(frequencies, relative) == pytest.approx(1 / np.sqrt(2), abs=0.01)


def test_bandwidth_not_reached_fails():
    frequencies = np.array([0, 0.5e6, 1.0e6, 1.4e6])
    with pytest.raises(ValueError):
        response.bandwidth_mhz(frequencies, np.zeros(4))


@pytest.mark.parametrize("order", [1, -1])
def test_settling_time_takes_the_last_excursion(order):
    time = np.linspace(0, 10e-6, 1001)
    values = np.ones_like(time)
    values[(time > 2e-6) & (time < 2.5e-6)] = 1 + 0.05 * order
    values[(time > 4e-6) & (time < 4.2e-6)] = 1 - 0.05 * order
    assert figures.settling_time(time, values, 1e-6, 1.0, 0.01) == pytest.approx(3.2e-6, abs=2e-8)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        figures.settling_time(time, 1 + 0.1 * (-1.0) ** np.arange(101), 0, 1.0, 0.01)


def test_residual_of_a_ringing_step():
    step = lambda t: np.where(t < plan.STABILITY_STEP, -0.05, 0.05)
    ring = lambda t: 4 * step(t) + np.where(t > plan.STABILITY_STEP, 0.004 * np.cos(2 * np.pi * 0.9e6 * t), 0)
    data = make_waves(step, ring, plan.STABILITY_JUDGED[1] + 0.5e-6)
    assert figures.residual_pct(data) == pytest.approx(100 * 0.008 / 0.4, rel=0.05)


def test_read_waves_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        waves.read_waves(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(holdp)\n0 1\n1e-9 nan\n")
    with pytest.raises(ValueError):
        waves.read_waves(garbled)
    headless = tmp_path / "headless.dat"
    headless.write_text("0 1\n1e-9 2\n")
    with pytest.raises(ValueError):
        waves.read_waves(headless)


def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 1
    assert "function" in capsys.readouterr().err


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    tone = lambda t: plan.FUNCTION_AMPLITUDE * np.sin(2 * np.pi * plan.FUNCTION_TONE * t)
    time = np.arange(0, 8e-6, 0.5e-9)
    extra = {"v(vdd)": np.minimum(time / 1e-6, 1.0) * 1.8,
             "v(xdut.xbias.nres)": 0.3 * (1 - np.exp(-time / 0.3e-6)),
             "v(xdut.ch1p)": np.full_like(time, 0.93), "v(xdut.ch1n)": np.full_like(time, 0.89),
             "v(xdut.rst)": np.full_like(time, 0.90)}
    data = make_waves(tone, lambda t: 4 * tone(t), 8e-6, extra)
    names = list(data)
    np.savetxt(tmp_path / "function.dat", np.column_stack([data[n] for n in names]), header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(20 * np.log10(4), abs=1e-3)
    # 2 % of 0.3 is reached at ln(50) time constants after the 1 us ramp
    assert float(printed["startup_us"]) == pytest.approx(0.3 * np.log(50) - 1.0, abs=0.05)
    assert float(printed["ch1_cm_mv"]) == pytest.approx(10.0, abs=1e-6)


def test_post_prints_what_it_can_and_fails(tmp_path, monkeypatch, capsys):
    # a supply that never settles ramps the reference forever, so start-up fails alone
    tone = lambda t: plan.FUNCTION_AMPLITUDE * np.sin(2 * np.pi * plan.FUNCTION_TONE * t)
    time = np.arange(0, 8e-6, 0.5e-9)
    extra = {"v(vdd)": np.minimum(time / 1e-6, 1.0) * 1.8, "v(xdut.xbias.nres)": time * 1e4}
    data = make_waves(tone, lambda t: 4 * tone(t), 8e-6, extra)
    names = list(data)
    np.savetxt(tmp_path / "function.dat", np.column_stack([data[n] for n in names]), header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["function"]) == 1
    captured = capsys.readouterr()
    assert "gain_db = " in captured.out
    assert "startup_us" not in captured.out
    assert "settled" in captured.err


def test_cpu_table_reads_deck_and_command_bench_logs(tmp_path, capsys):
    from hayrot import cputime
    deck = tmp_path / "spec" / "function" / "tt"
    command = tmp_path / "spec" / "response" / "tt"
    deck.mkdir(parents=True)
    command.mkdir(parents=True)
    (deck / "run.sp").write_text(".tran 1n 8u 0 2n\n")
    (deck / "run.log").write_text("Total analysis time (seconds) = 400\n")
    (command / "trim_run.sp").write_text(".tran 1n {trim_stop} 0 2n\n")
    (command / "trim_run.log").write_text("Total analysis time (seconds) = 160\n")
    (command / "command.log").write_text("not a simulation\n")
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "transconductors.sp").write_text(".dc vx -0.2 0.2 0.05\n")
    (model / "transconductors.log").write_text("Total analysis time (seconds) = 40\n")
    (model / "gfb_clocked.sp").write_text(".include staircase.spice\n.tran 0.1n {staircase_stop} 0 0.5n\n")
    (model / "staircase.spice").write_text(".param staircase_stop=1.5e-05\nvz z 0 pwl(0 0)\n")
    (model / "gfb_clocked.log").write_text("Total analysis time (seconds) = 90\n")
    assert cputime.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:4] == ["spec/model/tt/gfb_clocked", "90", "15.0", "6.0"] for line in lines)
    assert any(line.split()[:2] == ["spec/function/tt", "400"] for line in lines)
    trim_us = 1e6 * plan.TIMING["trim_stop"]
    assert any(line.split()[0] == "spec/response/tt/trim_run" and float(line.split()[2]) == trim_us for line in lines)
    assert any(line.split()[:4] == ["spec/model/tt/transconductors", "40", "-", "-"] for line in lines)
    assert lines[-1].split()[:4] == ["total", "690", f"{23 + trim_us:.1f}", f"{650 / (23 + trim_us):.1f}"]


def test_cpu_table_fails_on_a_stop_time_set_nowhere(tmp_path):
    from hayrot import cputime
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "gfb_clocked.sp").write_text(".tran 0.1n {staircase_stop} 0 0.5n\n")
    (model / "gfb_clocked.log").write_text("Total analysis time (seconds) = 90\n")
    with pytest.raises(ValueError):
        cputime.main([str(tmp_path)])


def test_the_run_total_adds_the_shell_and_its_children():
    from hayrot import cputime
    text = "0m1.500s 0m0.500s\n125m30.000s 4m30.000s\n"
    assert cputime.total_minutes(text) == pytest.approx(2.0 / 60 + 130.0)


@pytest.mark.parametrize("text", ["", "0m1.500s 0m0.500s\n", "0m1.5s 0m0.5s\n1.5 0.5\n"])
def test_the_run_total_refuses_a_garbled_account(text, tmp_path, capsys):
    from hayrot import cputime
    (tmp_path / "times.txt").write_text(text)
    assert cputime.main(["--total", str(tmp_path / "times.txt")]) == 1
    assert cputime.main(["--total", str(tmp_path / "missing.txt")]) == 1


def test_the_run_total_says_when_it_is_over_the_budget(tmp_path, capsys):
    from hayrot import cputime
    (tmp_path / "times.txt").write_text("0m0.000s 0m0.000s\n170m0.000s 20m0.000s\n")
    assert cputime.main(["--total", str(tmp_path / "times.txt")]) == 0
    assert "ci_cpu_minutes = 190.0 (over the budget of 180 CPU minutes)" in capsys.readouterr().out


def quick_waves(dc_gain, scale=1.0, offset=0.0):
    """make sim's run: the 250 kHz grid on +DC, through a first-order 1 MHz pole."""
    magnitude = lambda f: scale * dc_gain / np.sqrt(1 + (f / 1e6)**2)
    grid = lambda t, shape: sum(shape(f) * np.sin(2 * np.pi * f * t) for f in plan.SIM_TONES)
    source = lambda t: plan.RESPONSE_DC + plan.RESPONSE_TONE_AMPLITUDE * grid(t, lambda f: 1.0)
    output = lambda t: dc_gain * plan.RESPONSE_DC + offset + plan.RESPONSE_TONE_AMPLITUDE * grid(t, magnitude)
    return make_waves(source, output, plan.SIM_WINDOW[1] + 0.5e-6)


def test_quick_response_of_a_known_pole():
    values, dc, _ = response.quick_response(quick_waves(4.0))
    assert dc == pytest.approx(4.0, rel=1e-6)
    assert values["gain_dc_db"] == pytest.approx(20 * np.log10(4.0), abs=1e-4)
    assert values["peaking_db"] == pytest.approx(0.0, abs=1e-3)
    assert values["bw_3db_mhz"] == pytest.approx(1.0, abs=0.02)
    assert values["rejection_db"] == pytest.approx(10 * np.log10(101), abs=0.01)


def test_quick_response_carries_the_offset_and_catches_a_factor_of_two():
    values, _, _ = response.quick_response(quick_waves(4.0, scale=0.5))
    assert values["rejection_db"] == pytest.approx(10 * np.log10(101) + 20 * np.log10(2.0), abs=0.01)
    assert values["bw_3db_mhz"] < 0.25
    # 20 mV of offset on 200 mV of output reads 0.83 dB more DC gain
    values, _, _ = response.quick_response(quick_waves(4.0, offset=0.02))
    assert values["gain_dc_db"] == pytest.approx(20 * np.log10(4.4), abs=1e-3)
    with pytest.raises(ValueError):
        response.quick_response(quick_waves(-4.0))


def wakeup_waves():
    """A release at 1 us: one shifter empty at the release, one node 0.2 V above VDD after it."""
    time = np.linspace(0, 3e-6, 3001)
    data = {"time": time, "v(vdd)": np.full_like(time, 1.8)}
    for name, shifter in figures.SHIFTERS.items():
        data[f"v({shifter}.plate_in)"] = np.full_like(time, 0.9)
        data[f"v({shifter}.plate_g)"] = np.where(time < 1e-6, 0.9, 0.6)
    data["v(outp)"] = np.full_like(time, 0.95)
    data["v(outn)"] = np.full_like(time, 0.93)
    data["v(xdut.rst)"] = np.full_like(time, 0.90)
    return data


def test_shifter_voltage_and_power_down_state_at_the_release():
    data = wakeup_waves()
    shifter = figures.SHIFTERS["gfb_p"]
    assert figures.shifter_volts(data, shifter, 0.5e-6) == pytest.approx(0.0, abs=1e-12)
    assert figures.shifter_volts(data, shifter, 2e-6) == pytest.approx(0.3, abs=1e-12)
    state = figures.power_down_state(data, 0.5e-6)
    assert state["release_shifter_max_mv"] == pytest.approx(0.0, abs=1e-9)
    assert state["release_array_diff_mv"] == pytest.approx(20.0, abs=1e-9)
    assert state["release_array_cm_mv"] == pytest.approx(40.0, abs=1e-9)
    del data[f"v({shifter}.plate_g)"]
    with pytest.raises(ValueError):
        figures.power_down_state(data, 0.5e-6)


def test_excursion_beyond_either_rail_after_the_release():
    data = wakeup_waves()
    time = data["time"]
    data["v(high)"] = np.where((time > 1.5e-6) & (time < 1.6e-6), 2.0, 1.0)
    data["v(low)"] = np.where((time > 0.2e-6) & (time < 0.3e-6), -0.5, 0.1)
    # the dip below VSS comes before the release, so only the rise above VDD counts
    assert post.beyond_rails_v(data, ["v(high)", "v(low)"], 1e-6) == pytest.approx(0.2, abs=1e-9)
    assert post.beyond_rails_v(data, ["v(low)", "v(high)"], 0.0) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(ValueError):
        post.beyond_rails_v(data, ["v(missing)"], 1e-6)


def test_stage_band_taken_from_the_gate_bias():
    # a shifter voltage of 0.1 V settling exponentially with 100 ns; its gate's bias is 0.7 V
    time = np.linspace(0, 6e-6, 60001)
    data = {"time": time}
    values = np.where(time < 1e-6, 0.0, 0.1 * (1 - np.exp(-np.clip(time - 1e-6, 0, None) / 100e-9)))
    gate = np.full_like(time, 0.7)
    own = post.stage_us(data, values, 0.01, 1e-6, 5e-6)
    scaled = post.stage_us(data, values, 0.01, 1e-6, 5e-6, gate)
    # within 1 % of 0.1 V takes ln(100) time constants, within 1 % of 0.7 V ln(100/7)
    assert own == pytest.approx(0.1 * np.log(100), abs=0.04)
    assert scaled == pytest.approx(0.1 * np.log(100 / 7), abs=0.04)
    assert scaled < own


def two_tone_waves(cubic):
    """Two-tone bench waves of a stage with a known cubic term, held and at CH4."""
    from hayrot import im3_bench

    def output(t):
        drive = sum(np.sin(2 * np.pi * f * t) for f in im3_bench.TONES) * 0.1
        return drive + cubic * drive**3

    result = make_waves(output, output, im3_bench.WINDOW[1] + 1e-6)
    time = result["time"]
    result["v(outp)"] = 0.9 + output(time) / 2
    result["v(outn)"] = 0.9 - output(time) / 2
    return result


@pytest.mark.parametrize("cubic", [0.5, -2.0])
def test_two_tone_products_of_a_known_cubic(cubic):
    from hayrot import im3_bench

    # each product of a + c a^3 with two tones of a is 3/4 c a^3 against a + 9/4 c a^3
    amplitude = 0.1
    expected = 20 * np.log10(abs(0.75 * cubic * amplitude**3) / abs(amplitude + 2.25 * cubic * amplitude**3))
    found = im3_bench.distortion(two_tone_waves(cubic))
    assert found["im3_low_dbc"] == pytest.approx(expected, abs=0.05)
    assert found["im3_high_dbc"] == pytest.approx(expected, abs=0.05)
    assert found["ch4_im3_dbc"] == pytest.approx(expected, abs=0.05)
    assert found["im3_dbc"] == max(found["im3_low_dbc"], found["im3_high_dbc"])


def test_ch4_is_read_before_each_clock_rise():
    from hayrot import im3_bench

    time = np.arange(0, 2e-6, 1e-9)
    instants = im3_bench.clock_rises({"time": time}, 0.5e-6, 1e-6)
    rises = plan.FIRST_EDGE + plan.CLOCK_PERIOD * np.round((instants + im3_bench.CH4_READ_LEAD - plan.FIRST_EDGE)
                                                          / plan.CLOCK_PERIOD)
    assert np.allclose(rises - instants, im3_bench.CH4_READ_LEAD)
    assert len(instants) == 32
    assert instants.min() >= 0.5e-6 and instants.max() < 1e-6
