"""Charge model against known answers, and the model bench's readers."""

import pathlib

import numpy as np
import pytest

from hayrot import charge, model, model_bench
from hayrot.runner import BenchError

CASES = pathlib.Path(__file__).parent / "cases"
FREQUENCIES = (0.0, 200e3, 800e3, 1e6, 10e6)


def linear_db(params, frequency):
    return 20 * np.log10(abs(model.signal_gain(model.linearise(params), frequency)))


def equations_db(filt, frequency):
    return 20 * np.log10(abs(charge.held_gain(filt, frequency)))


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_ideal_filter_is_the_charge_equations(frequency):
    assert linear_db(model.ideal(), frequency) == pytest.approx(equations_db(charge.Filter(), frequency), abs=1e-6)


def test_stepped_model_is_the_charge_equations_at_1mhz():
    stepped = model.gain_at(model.ideal(), 1e6, 0.01, 3.5e-6, 5.5e-6)
    assert stepped == pytest.approx(equations_db(charge.Filter(), 1e6), abs=0.01)


def test_model_stepped_with_a_sampled_tone_set_is_the_charge_equations():
    # The response bench steps the model with its run's input, read back at 2 ns
    from hayrot import plan
    times = np.arange(0, plan.RESPONSE_TONE_WINDOW[1] + 1e-6, 2e-9)
    stimulus = plan.RESPONSE_DC + sum(plan.RESPONSE_TONE_AMPLITUDE * np.sin(2 * np.pi * f * times)
                                      for f in plan.RESPONSE_TONES)
    found = model.gains_in_window(model.ideal(), lambda t: np.interp(t, times, stimulus), plan.RESPONSE_TONES,
                                  *plan.RESPONSE_TONE_WINDOW)
    for frequency in (200e3, 1e6, 10e6):
        assert 20 * np.log10(abs(found[frequency])) == pytest.approx(equations_db(charge.Filter(), frequency),
                                                                     abs=0.05 if frequency < 10e6 else 0.5)


def test_doubled_history_capacitor():
    doubled = model.ideal(history=8e-12)
    for frequency in FREQUENCIES:
        assert linear_db(doubled, frequency) == pytest.approx(
            equations_db(charge.Filter(ch=8e-12), frequency), abs=1e-6)
    assert abs(linear_db(doubled, 1e6) - linear_db(model.ideal(), 1e6)) > 1.0


def test_swapped_feedback_sign_raises_dc_gain():
    swapped = model.ideal(gfb=-21e-6)
    rise = linear_db(swapped, 0.0) - linear_db(model.ideal(), 0.0)
    assert rise == pytest.approx(equations_db(charge.Filter(gfb=-21e-6), 0.0)
                                 - equations_db(charge.Filter(), 0.0), abs=1e-6)
    assert rise > 6.0


def test_stepped_model_follows_a_swapped_sign():
    swapped = model.ideal(gfb=-21e-6)
    stepped = model.gain_at(swapped, 200e3, 0.005, 4e-6, 9e-6)
    assert stepped == pytest.approx(linear_db(swapped, 200e3), abs=0.05)


def test_cubic_transconductor_gives_the_textbook_im3():
    first, third, amplitude = 124e-6, 8e-5, 0.05
    coefficients = [0.0] * len(model.TERMS)
    coefficients[model.TERMS.index((1, 0))] = first
    coefficients[model.TERMS.index((3, 0))] = third
    positive = model.Polynomial(tuple(coefficients))
    negative = model.Polynomial(tuple(-c for c in coefficients))
    params = model.Parameters(gin=(positive, negative))
    expected = 20 * np.log10(0.75 * third * amplitude**2 / first)
    assert model.im3_dbc(params, amplitude=amplitude) == pytest.approx(expected, abs=0.5)


def test_linear_filter_has_no_im3():
    assert model.im3_dbc(model.ideal()) < -120


def test_loop_refresh_load_acts_as_a_conductance_on_ch1():
    # 20 fF emptied every period, against the same conductance built into GIN
    refresh = 20e-15 / charge.PERIOD
    loaded = model.Parameters(ch1_refresh=refresh)
    conductive = model.Parameters(gin=(model.linear(245e-6 / 2, -refresh), model.linear(-245e-6 / 2, -refresh)))
    for frequency in (0.0, 200e3, 1e6):
        assert linear_db(loaded, frequency) == pytest.approx(linear_db(conductive, frequency), abs=1e-9)
    assert linear_db(model.Parameters(), 0.0) - linear_db(loaded, 0.0) > 0.1
    stepped = model.gain_at(loaded, 200e3, 0.005, 4e-6, 9e-6)
    assert stepped == pytest.approx(linear_db(loaded, 200e3), abs=0.05)


def test_loop_refresh_adds_its_kt_c():
    quiet = dict(noise_frequencies=(1e4, 1e6, 1e8), gin_noise=(0.0,) * 3, gfb_noise=(0.0,) * 3)
    plain = model.noise(model.Parameters(**quiet))[1]["resets"]
    loaded = model.noise(model.Parameters(ch1_refresh=20e-15 / charge.PERIOD, **quiet))[1]["resets"]
    assert loaded > plain


def test_white_current_noise_refers_to_the_input_by_gin():
    density = 1e-23
    params = model.Parameters(noise_frequencies=(1e4, 1e6, 1e8), gin_noise=(density,) * 3,
                              gfb_noise=(0.0,) * 3, temperature=-273.15)
    total, shares = model.noise(params)
    assert total == pytest.approx(np.sqrt(density) / 245e-6, rel=0.02)
    assert shares["gin_white"] == pytest.approx(total, rel=1e-6)


def test_sampled_noise_follows_kt():
    quiet = dict(noise_frequencies=(1e4, 1e6, 1e8), gin_noise=(0.0,) * 3, gfb_noise=(0.0,) * 3)
    cold = model.noise(model.Parameters(temperature=300.0 - 273.15, **quiet))[1]
    hot = model.noise(model.Parameters(temperature=600.0 - 273.15, **quiet))[1]
    for name in ("resets", "shifters"):
        assert cold[name] > 0
        assert hot[name] == pytest.approx(np.sqrt(2) * cold[name], rel=1e-9)


def swept(function, drive_levels, ch1_levels):
    drive, ch1 = np.meshgrid(drive_levels, ch1_levels, indexing="ij")
    return model.characteristic(drive, ch1, function(drive, ch1))


def cubic_side(drive, ch1):
    return 6e-7 + 1.27e-4 * drive - 3e-5 * drive**2 + 5.3e-5 * drive**3 - 1.5e-6 * ch1 - 4e-6 * drive**2 * ch1


def test_characteristic_passes_through_its_sweep():
    drive, ch1 = np.linspace(-0.2, 0.2, 9), np.linspace(-0.45, 0.45, 7)
    found = swept(cubic_side, drive, ch1)
    grid_drive, grid_ch1 = np.meshgrid(drive, ch1, indexing="ij")
    assert np.allclose(found.current(grid_drive, grid_ch1), cubic_side(grid_drive, grid_ch1), rtol=0, atol=1e-15)


def test_characteristic_follows_a_cubic_between_its_points():
    found = swept(cubic_side, np.linspace(-0.2, 0.2, 21), np.linspace(-0.45, 0.45, 37))
    drive, ch1 = np.random.default_rng(1).uniform(-0.2, 0.2, 200), np.random.default_rng(2).uniform(-0.45, 0.45, 200)
    # Catmull-Rom is exact to second order, so a cubic misses by a fraction of its term over one step
    assert np.max(np.abs(found.current(drive, ch1) - cubic_side(drive, ch1))) < 5.3e-5 * 0.02**3


def test_characteristic_slopes_are_the_central_differences():
    step = 0.02
    found = swept(cubic_side, np.linspace(-0.2, 0.2, 21), np.linspace(-0.45, 0.45, 37))
    assert found.slope(0) == pytest.approx(1.27e-4 + 5.3e-5 * step**2, rel=1e-9)
    assert found.slope(1) == pytest.approx(-1.5e-6, rel=1e-9)


def test_linear_characteristics_give_the_linear_filter():
    def side(transconductance, conductance):
        return swept(lambda d, c: transconductance * d + conductance * c, np.linspace(-0.5, 0.5, 11),
                     np.linspace(-0.45, 0.45, 7))
    swept_params = model.Parameters(gin=(side(122.5e-6, -1e-6), side(-122.5e-6, -1e-6)),
                                    gfb=(side(-10.5e-6, 0.0), side(10.5e-6, 0.0)))
    plain = model.Parameters(gin=(model.linear(122.5e-6, -1e-6), model.linear(-122.5e-6, -1e-6)))
    for frequency in (0.0, 200e3, 1e6):
        assert linear_db(swept_params, frequency) == pytest.approx(linear_db(plain, frequency), abs=1e-9)
    assert model.gain_at(swept_params, 200e3, 0.005, 4e-6, 9e-6) == pytest.approx(linear_db(plain, 200e3), abs=0.05)


def test_swept_cubic_gives_the_textbook_im3():
    first, third, amplitude = 124e-6, 8e-5, 0.05
    def side(sign):
        return swept(lambda d, c: sign * (first * d + third * d**3), np.linspace(-0.2, 0.2, 21),
                     np.linspace(-0.45, 0.45, 7))
    params = model.Parameters(gin=(side(1), side(-1)))
    expected = 20 * np.log10(0.75 * third * amplitude**2 / first)
    assert model.im3_dbc(params, amplitude=amplitude) == pytest.approx(expected, abs=0.5)


def test_bench_reads_a_sweep_into_characteristics():
    table = model_bench.read_table(CASES / "model_sweep_grid.txt", ("i(vginp)", "i(vginn)", "v(x)", "v(y)"))
    positive = model.characteristic(table["v(x)"], table["v(y)"], table["i(vginp)"])
    negative = model.characteristic(table["v(x)"], -table["v(y)"], table["i(vginn)"])
    assert positive.currents.shape == negative.currents.shape == (9, 7)
    assert positive.slope(0) == pytest.approx(1.27e-4 + 5.3e-5 * 0.05**2, rel=1e-6)
    assert negative.slope(0) == pytest.approx(-positive.slope(0), rel=1e-6)
    assert positive.slope(1) == negative.slope(1) == pytest.approx(-1.5e-6, rel=1e-6)
    assert negative.current(0.1, -0.3) == pytest.approx(6e-7 - 1.27e-4 * 0.1 - 3e-5 * 0.01 - 5.3e-5 * 0.001
                                                        + 1.5e-6 * 0.3 + 4e-6 * 0.01 * 0.3, abs=1e-15)


@pytest.mark.parametrize("drive, ch1", [
    (np.linspace(-0.2, 0.2, 9), np.zeros(9)),                                         # no CH1 levels
    (np.concatenate([np.linspace(-0.2, 0.2, 9)] * 2), np.repeat([0.0, 0.1], 9)),    # no CH1 level below rest
    (np.tile([-0.2, -0.1, 0.0, 0.05, 0.2], 5), np.repeat(np.linspace(-0.4, 0.4, 5), 5)),  # uneven input levels
    (np.tile(np.linspace(-0.2, 0.2, 5), 5)[:-1], np.repeat(np.linspace(-0.4, 0.4, 5), 5)[:-1]),  # a missing point
])
def test_characteristic_refuses_a_sweep_off_its_grid(drive, ch1):
    with pytest.raises(ValueError):
        model.characteristic(drive, ch1, np.zeros(len(drive)))


def test_characteristic_goes_on_along_the_edge_beyond_its_sweep():
    found = swept(cubic_side, np.linspace(-0.2, 0.2, 9), np.linspace(-0.45, 0.45, 7))
    edge, inward = found.current(0.2, 0.0), found.current(0.175, 0.0)
    assert found.current(0.3, 0.0) == pytest.approx(edge + (edge - inward) / 0.025 * 0.1)
    edge, inward = found.current(0.0, -0.45), found.current(0.0, -0.375)
    assert found.current(0.0, -0.6) == pytest.approx(edge + (edge - inward) / 0.075 * 0.15)
    assert np.isfinite(found.current(np.array([0.5, -0.5]), np.array([0.9, -0.9]))).all()


def clocked_table(side_p, side_n, ch4_levels, ch1_levels, ripple=0.0):
    """A clocked run's table: each level held, a swap kick of its own size at every shifter half period."""
    start, hold, period = model_bench.CLOCKED_START, model_bench.CLOCKED_HOLD, model_bench.SHIFTER_PERIOD
    levels = [(ch4, ch1) for row, ch1 in enumerate(ch1_levels)
              for ch4 in (ch4_levels if row % 2 == 0 else ch4_levels[::-1])]
    time = np.arange(0, start + len(levels) * hold + 1e-9, 0.05e-9)
    # each level taken halfway through the staircase's 1 ns edge
    moved = time - start - model_bench.CLOCKED_EDGE / 2
    index = np.clip(np.floor(moved / hold).astype(int), 0, len(levels) - 1)
    drive = np.where(moved < 0, 0.0, np.array([levels[i][0] for i in index]))
    ch1 = np.where(moved < 0, 0.0, np.array([levels[i][1] for i in index]))
    # a kick in the first 2 ns of every half period, averaging to zero over a period
    phase = np.mod(time, period / 2)
    kick = ripple * np.where(phase < 1e-9, 1.0, np.where(phase < 2e-9, -1.0, 0.0))
    return {"scale": time, "i(vgfbp)": side_p(drive, ch1) + kick, "i(vgfbn)": side_n(drive, -ch1) - kick,
            "v(z)": drive, "v(y)": ch1}


def test_staircase_visits_every_level_pair_once_back_and_forth():
    lines = model_bench.staircase((-0.1, 0.0, 0.1), (-0.2, 0.0, 0.2), start=1e-6, hold=1e-7)
    assert lines[0] == ".param staircase_stop=1.9e-06"
    drive = [float(v) for v in lines[1].split("pwl(")[1].rstrip(")").split()[1::2]]
    ch1 = [float(v) for v in lines[2].split("pwl(")[1].rstrip(")").split()[1::2]]
    held = list(zip(drive[2::2], ch1[2::2]))
    assert held == [(-0.1, -0.2), (0.0, -0.2), (0.1, -0.2), (0.1, 0.0), (0.0, 0.0), (-0.1, 0.0),
                    (-0.1, 0.2), (0.0, 0.2), (0.1, 0.2)]


def test_level_averages_read_each_level_over_its_last_period():
    table = clocked_table(lambda d, c: 1e-6 * d + 2e-6 * c, lambda d, c: -1e-6 * d + 2e-6 * c,
                          (-0.1, 0.0, 0.1), (-0.2, 0.0, 0.2), ripple=5e-6)
    rows = model_bench.level_averages(table, 9)
    assert [round(row["v(z)"], 6) for row in rows[:6]] == [-0.1, 0.0, 0.1, 0.1, 0.0, -0.1]
    assert rows[7]["i(vgfbp)"] == pytest.approx(1e-6 * 0.0 + 2e-6 * 0.2, abs=1e-12)
    assert rows[2]["i(vgfbn)"] == pytest.approx(-1e-6 * 0.1 + 2e-6 * 0.2, abs=1e-12)
    assert rows[5]["i(vgfbp)"] == pytest.approx(-1e-6 * 0.1, abs=1e-12)


def test_level_averages_refuse_a_short_run():
    table = clocked_table(lambda d, c: d, lambda d, c: d, (-0.1, 0.0, 0.1), (-0.2, 0.0, 0.2))
    short = {name: values[:len(values) // 2] for name, values in table.items()}
    with pytest.raises(BenchError):
        model_bench.level_averages(short, 9)


def test_clocked_run_adds_its_difference_to_the_sweep():
    ch4, ch1 = np.linspace(-0.5, 0.5, 11), np.linspace(-0.45, 0.45, 13)
    fine_ch4, fine_ch1 = np.linspace(-0.5, 0.5, 51), np.linspace(-0.45, 0.45, 37)
    sweep = (swept(lambda d, c: -1.1e-5 * d - 6e-7 * c, fine_ch4, fine_ch1),
             swept(lambda d, c: 1.1e-5 * d - 6e-7 * c, fine_ch4, fine_ch1))
    # the clocked run finds a cubic in CH4 and a cross term that the sweep lacks
    def extra(d, c):
        return 3e-6 * d**3 + 2e-6 * d * c**2
    table = clocked_table(lambda d, c: -1.1e-5 * d - 6e-7 * c + extra(d, c),
                          lambda d, c: 1.1e-5 * d - 6e-7 * c - extra(d, c), ch4, ch1, ripple=4e-6)
    found = model_bench.clocked_gfb(sweep, model_bench.level_averages(table, len(ch4) * len(ch1)))
    for d, c in ((0.3, 0.2), (-0.25, -0.1), (0.35, -0.3)):
        assert found[0].current(d, c) == pytest.approx(-1.1e-5 * d - 6e-7 * c + extra(d, c), abs=1e-9)
        assert found[1].current(d, -c) == pytest.approx(1.1e-5 * d + 6e-7 * c - extra(d, c), abs=1e-9)


def test_clocked_run_off_its_grid_fails():
    fine = (np.linspace(-0.5, 0.5, 51), np.linspace(-0.45, 0.45, 37))
    sweep = (swept(lambda d, c: d, *fine), swept(lambda d, c: -d, *fine))
    rows = [{"v(z)": d, "v(y)": 0.0, "i(vgfbp)": 0.0, "i(vgfbn)": 0.0} for d in (-0.1, 0.0, 0.1)]
    with pytest.raises(BenchError):
        model_bench.clocked_gfb(sweep, rows)


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(BenchError):
        model_bench.read_table(tmp_path / "gin_sweep.dat", ("i(vginp)",))


def test_garbled_sweep_output_fails():
    with pytest.raises(BenchError):
        model_bench.read_table(CASES / "model_sweep_garbled.txt", ("i(vginp)", "i(vginn)", "v(x)", "v(y)"))


def test_sweep_output_without_a_column_fails():
    with pytest.raises(BenchError):
        model_bench.read_table(CASES / "model_sweep_short.txt", ("i(vginp)", "i(vginn)", "v(x)", "v(y)"))


def test_unprinted_or_garbled_figure_fails():
    with pytest.raises(BenchError):
        model_bench.printed("rst_v = 0.9\n", "icm_v")
    with pytest.raises(BenchError):
        model_bench.printed("icm_v = nan\n", "icm_v")
    with pytest.raises(BenchError):
        model_bench.printed("icm_v = 0.6\nicm_v = 0.7\n", "icm_v")


def synthetic_run(gain_scale=1.0, stop=9e-6):
    """A judged run's waves whose held samples follow the charge equations."""
    from hayrot import plan
    time = np.arange(0, stop, 2e-9)
    stimulus = plan.RESPONSE_DC + sum(plan.RESPONSE_TONE_AMPLITUDE * np.sin(2 * np.pi * f * time)
                                      for f in plan.RESPONSE_TONES)
    # held() reads the output a fixed time after each sample instant
    delay = plan.ADC_READ - plan.ADC_TRACK_END
    output = plan.RESPONSE_DC * abs(charge.held_gain(charge.Filter(), 0.0))
    for f in plan.RESPONSE_TONES:
        response = charge.held_gain(charge.Filter(), f) * plan.RESPONSE_TONE_AMPLITUDE
        output = output + np.imag(response * np.exp(2j * np.pi * f * (time - delay)))
    output = gain_scale * output
    vdd = np.full_like(time, 1.8)
    return {"time": time, "v(sigp)": 0.9 + stimulus / 2, "v(sign)": 0.9 - stimulus / 2,
            "v(holdp)": 0.9 + output / 2, "v(holdn)": 0.9 - output / 2, "v(vdd)": vdd}


@pytest.mark.parametrize("scale, error_db", [(1.0, 0.0), (2.0, 6.02), (0.5, 6.02)])
def test_response_bench_agreement_reads_the_model_against_the_run(tmp_path, monkeypatch, capsys, scale, error_db):
    from hayrot import response_bench
    monkeypatch.setattr(model_bench, "corner_parameters", lambda *arguments: (model.ideal(), 1.0))
    values = response_bench.agreement(tmp_path, "header.spice", "cells.spice", 27.0, 8, synthetic_run(scale))
    assert values["gain_1m_error_db"] == pytest.approx(error_db, abs=0.05)
    assert values["model_gain_1m_db"] == pytest.approx(equations_db(charge.Filter(), 1e6), abs=0.05)


def test_response_bench_agreement_needs_the_tone_window(tmp_path, monkeypatch):
    from hayrot import response_bench
    monkeypatch.setattr(model_bench, "corner_parameters", lambda *arguments: (model.ideal(), 1.0))
    with pytest.raises(ValueError):
        response_bench.agreement(tmp_path, "header.spice", "cells.spice", 27.0, 8, synthetic_run(stop=3e-6))


def fake_ngspice(tmp_path, monkeypatch, body):
    """An ngspice on PATH that runs a shell body in the run folder."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")


def test_runner_reads_the_waves_a_run_wrote(tmp_path, monkeypatch):
    from hayrot import runner
    fake_ngspice(tmp_path, monkeypatch, "printf 'time v(a)\\n0 1\\n1e-9 2\\n' > run.dat; echo done")
    waves, output = runner.simulate(tmp_path, "run", "title\n.end\n", "run.dat")
    assert list(waves["v(a)"]) == [1.0, 2.0]
    assert "done" in output


@pytest.mark.parametrize("body", ["exit 1", "echo 'Error: no such vector'", "echo 'timestep too small'",
                                  "echo ok"])
def test_runner_refuses_a_failed_or_silent_run(tmp_path, monkeypatch, body):
    from hayrot import runner
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(BenchError):
        runner.simulate(tmp_path, "run", "title\n.end\n", "run.dat")


def test_block_decks_take_the_code_on_their_one_code_line():
    deck = model_bench.block_deck("operating.sp", "header.spice", "cells.spice", 12)
    assert deck.count(".param code=") == 1 and ".param code=12\n" in deck
    assert ".param code=" not in model_bench.block_deck("array.sp", "header.spice", "cells.spice")


@pytest.mark.parametrize("lines", [["* no code"], [".param code=8", ".param code=9"]])
def test_a_deck_without_exactly_one_code_line_is_refused(lines):
    from hayrot import runner
    with pytest.raises(BenchError, match="exactly one"):
        runner.with_code(lines, 3, "deck.sp")
