"""Charge model against known answers, and the model bench's readers."""

import pathlib

import numpy as np
import pytest

from hayrot import charge, model, model_bench
from hayrot.response_bench import BenchError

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


def test_fit_recovers_a_polynomial():
    drive, ch1 = np.meshgrid(np.linspace(-0.2, 0.2, 9), np.linspace(-0.4, 0.4, 5))
    current = 1e-4 * drive + 3e-5 * drive**3 - 2e-6 * ch1 + 1e-6 * drive * ch1
    polynomial, residual = model.fit(drive.ravel(), ch1.ravel(), current.ravel())
    # the linear terms are central differences, exact to the cubic's share over one step
    assert residual < 1e-8
    assert polynomial.slope(0) == pytest.approx(1e-4, rel=1e-3)
    assert polynomial.slope(1) == pytest.approx(-2e-6, rel=1e-6)


def test_fit_refuses_a_sweep_that_misses_terms():
    with pytest.raises(ValueError):
        model.fit(np.linspace(-0.2, 0.2, 9), np.zeros(9), np.zeros(9))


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
