"""Frequency-response figures from DC windows and a tone window."""

import numpy as np

from . import plan
from .tones import fit_tones, gains, to_db
from .waves import at, held


def natural_spline(x, y, grid):
    """Natural cubic spline through (x, y), evaluated on grid."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise ValueError("a spline needs three or more increasing points")
    count = len(x)
    step = np.diff(x)
    system = np.zeros((count, count))
    right = np.zeros(count)
    system[0, 0] = system[-1, -1] = 1.0
    for index in range(1, count - 1):
        system[index, index - 1] = step[index - 1]
        system[index, index] = 2 * (step[index - 1] + step[index])
        system[index, index + 1] = step[index]
        right[index] = 6 * ((y[index + 1] - y[index]) / step[index] - (y[index] - y[index - 1]) / step[index - 1])
    curvature = np.linalg.solve(system, right)
    grid = np.asarray(grid, dtype=float)
    segment = np.clip(np.searchsorted(x, grid) - 1, 0, count - 2)
    left, width = x[segment], step[segment]
    a = (x[segment + 1] - grid) / width
    b = (grid - left) / width
    return (a * y[segment] + b * y[segment + 1]
            + ((a**3 - a) * curvature[segment] + (b**3 - b) * curvature[segment + 1]) * width**2 / 6)


def dc_gain(waves, plus_window, minus_window):
    """Gain from two DC windows of opposite sign, so that offset cancels."""
    means = []
    for window in (plus_window, minus_window):
        times, outputs = held(waves, "v(holdp)", "v(holdn)", *window)
        inputs = at(waves, "v(sigp)", "v(sign)", times)
        means.append((inputs.mean(), outputs.mean()))
    (input_plus, output_plus), (input_minus, output_minus) = means
    if input_plus - input_minus <= 0:
        raise ValueError("the DC windows do not hold a positive then a negative input")
    gain = (output_plus - output_minus) / (input_plus - input_minus)
    if gain <= 0:
        raise ValueError(f"DC gain is {gain:.3g}: the output is inverted or dead")
    return gain


def shape(dc, tone_gains):
    """Gain relative to DC, in dB, at 0 and each in-band tone."""
    frequencies = sorted(f for f in tone_gains if f < plan.REJECTION_TONE)
    relative = [0.0] + [float(to_db(tone_gains[f] / dc)) for f in frequencies]
    return np.array([0.0] + frequencies), np.array(relative)


def peaking_db(frequencies, relative):
    grid = np.linspace(0, plan.PEAKING_BAND, 801)
    return float(np.max(natural_spline(frequencies, relative, grid)))


def bandwidth_mhz(frequencies, relative):
    grid = np.linspace(0, frequencies[-1], 2801)
    curve = natural_spline(frequencies, relative, grid)
    below = np.nonzero(curve < -3.0)[0]
    if len(below) == 0:
        raise ValueError(f"the gain stays within 3 dB up to {frequencies[-1] / 1e6:g} MHz")
    first = below[0]
    # interpolate between the last grid point above and the first below
    fraction = (curve[first - 1] + 3.0) / (curve[first - 1] - curve[first])
    return float((grid[first - 1] + fraction * (grid[first] - grid[first - 1])) / 1e6)


def shaped_figures(dc, tone_gains):
    """DC gain, peaking, bandwidth and rejection from a DC gain and the tones' gains."""
    frequencies, relative = shape(dc, tone_gains)
    return {
        "gain_dc_db": float(to_db(dc)),
        "peaking_db": peaking_db(frequencies, relative),
        "bw_3db_mhz": bandwidth_mhz(frequencies, relative),
        "rejection_db": float(-to_db(tone_gains[plan.REJECTION_TONE] / dc)),
    }


def response(waves, plus_window, minus_window, tone_window):
    """DC gain, peaking, bandwidth and rejection of one run."""
    dc = dc_gain(waves, plus_window, minus_window)
    times, outputs = held(waves, "v(holdp)", "v(holdn)", *tone_window)
    inputs = at(waves, "v(sigp)", "v(sign)", times)
    return shaped_figures(dc, gains(times, inputs, outputs, plan.RESPONSE_TONES))


def quick_response(waves):
    """Figures of make sim's run from its one tone window on +DC.

    The DC gain is the fitted constant of the output over that of the input,
    so unlike the sign-off's it carries the output offset.
    """
    times, outputs = held(waves, "v(holdp)", "v(holdn)", *plan.SIM_WINDOW)
    inputs = at(waves, "v(sigp)", "v(sign)", times)
    input_level, _ = fit_tones(times, inputs, plan.SIM_TONES)
    output_level, _ = fit_tones(times, outputs, plan.SIM_TONES)
    if input_level <= 0:
        raise ValueError(f"the input sits at {input_level * 1e3:.3g} mV, not on +DC")
    dc = output_level / input_level
    if dc <= 0:
        raise ValueError(f"DC gain is {dc:.3g}: the output is inverted or dead")
    tone_gains = gains(times, inputs, outputs, plan.SIM_TONES)
    return shaped_figures(dc, tone_gains), dc, tone_gains
