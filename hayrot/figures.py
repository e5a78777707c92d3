"""Figures of the HAYROT benches, from their waveforms."""

import numpy as np

from . import plan
from .tones import fit_tones, gains, to_db
from .waves import at, held, vector


def function_gain_db(waves):
    """Gain at the function tone, from the held ADC samples."""
    start, stop = plan.FUNCTION_WINDOW
    times, outputs = held(waves, "v(holdp)", "v(holdn)", start, stop)
    inputs = at(waves, "v(sigp)", "v(sign)", times)
    _, input_tones = fit_tones(times, inputs, [plan.FUNCTION_TONE])
    amplitude = abs(input_tones[plan.FUNCTION_TONE])
    if abs(amplitude - plan.FUNCTION_AMPLITUDE) > 0.01 * plan.FUNCTION_AMPLITUDE:
        raise ValueError(f"input tone is {amplitude:g} V, the bench plan says {plan.FUNCTION_AMPLITUDE:g} V")
    gain = gains(times, inputs, outputs, [plan.FUNCTION_TONE])[plan.FUNCTION_TONE]
    return float(to_db(gain))


def window_means(time, values, width):
    """Means of values over consecutive windows of the given width."""
    edges = np.arange(time[0], time[-1], width)
    index = np.searchsorted(time, edges)
    centres, means = [], []
    for low, high, edge in zip(index[:-1], index[1:], edges[:-1]):
        if high - low >= 2:
            segment = slice(low, high + 1)
            means.append(np.trapezoid(values[segment], time[segment]) / (time[segment][-1] - time[segment][0]))
            centres.append(edge + width / 2)
    return np.array(centres), np.array(means)


def settling_time(time, values, start, final, tolerance):
    """Time after start until values stay within tolerance (relative) of final."""
    if final == 0:
        raise ValueError("the final value is zero, so a relative band means nothing")
    outside = np.abs(values - final) > tolerance * abs(final)
    later = time >= start
    if not np.any(later):
        raise ValueError("no data after the start time")
    if outside[later][-1]:
        raise ValueError("the signal has not settled by the end of the run")
    last_outside = np.nonzero(outside & later)[0]
    if len(last_outside) == 0:
        return 0.0
    return float(time[last_outside[-1] + 1] - start)


def startup_us(waves, node="v(xdut.xbias.nres)"):
    """Supply-ramp end to the reference within 2 % of its final value."""
    time = vector(waves, "time")
    supply = vector(waves, "v(vdd)")
    ramp_end = time[np.argmax(supply >= 0.999 * supply[-1])]
    # the reference resistor is switched at 32 MHz, so average over its period
    centres, means = window_means(time, vector(waves, node), 2 * plan.CLOCK_PERIOD)
    final = means[centres >= time[-1] - 1e-6].mean()
    return 1e6 * settling_time(centres, means, ramp_end, final, 0.02)


def wakeup_us(waves, release, final_window):
    """Power-down release to the held output within 1 % of its final value."""
    times, outputs = held(waves, "v(holdp)", "v(holdn)", release, final_window[1])
    final = outputs[times >= final_window[0]].mean()
    return 1e6 * settling_time(times, outputs, release, final, 0.01)


# One level-shifter capacitor of each kind, by instance
SHIFTERS = {
    "gin_n": "xdut.xgm_in.xsidep.xlsna",
    "gin_p": "xdut.xgm_in.xsidep.xlspa",
    "gfb_n": "xdut.xgm_fb.xlsn1a",
    "gfb_p": "xdut.xgm_fb.xlsp1a",
}


def shifter_across(waves, shifter):
    """Voltage across a shifter capacitor, input plate less gate plate."""
    return vector(waves, f"v({shifter}.plate_in)") - vector(waves, f"v({shifter}.plate_g)")


def shifter_volts(waves, shifter, instant):
    """Voltage across a shifter capacitor at an instant."""
    return float(np.interp(instant, vector(waves, "time"), shifter_across(waves, shifter)))


def shifters_mv(waves, instant, label):
    """Each kind of shifter's voltage at an instant, as figures named after the instant."""
    return {f"{name}_shifter_at_{label}_mv": 1e3 * shifter_volts(waves, shifter, instant)
            for name, shifter in SHIFTERS.items()}


def power_down_state(waves, release):
    """The filter's state at power-down release: the largest shifter voltage and the array."""
    time = vector(waves, "time")
    shifters = shifters_mv(waves, release, "release").values()
    outputs = {node: float(np.interp(release, time, vector(waves, node))) for node in ("v(outp)", "v(outn)", "v(xdut.rst)")}
    return {"release_shifter_max_mv": max(abs(value) for value in shifters),
            "release_array_diff_mv": 1e3 * (outputs["v(outp)"] - outputs["v(outn)"]),
            "release_array_cm_mv": 1e3 * ((outputs["v(outp)"] + outputs["v(outn)"]) / 2 - outputs["v(xdut.rst)"])}


def residual_pct(waves):
    """Peak-to-peak of the held output 4 to 5 us after the step, in % of the step."""
    _, before = held(waves, "v(holdp)", "v(holdn)", *plan.STABILITY_BEFORE)
    _, judged = held(waves, "v(holdp)", "v(holdn)", *plan.STABILITY_JUDGED)
    step = judged.mean() - before.mean()
    if step <= 0:
        raise ValueError(f"the output stepped by {step:.3g} V, not up")
    return 100 * float(np.ptp(judged)) / step


def array_common_mode_mv(waves, window, reference="v(xdut.rst)", nodes=("v(outp)", "v(outn)")):
    """Mean of a node pair's common mode less the reset level over a window (the output by default)."""
    time = vector(waves, "time")
    inside = (time >= window[0]) & (time < window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("no data in the common-mode window")
    common = (vector(waves, nodes[0]) + vector(waves, nodes[1])) / 2 - vector(waves, reference)
    return 1e3 * float(common[inside].mean())


def output_offset_mv(waves, plus_window, minus_window):
    """Differential output offset: the mean of the held outputs at +DC and -DC inputs."""
    means = []
    for window in (plus_window, minus_window):
        _, outputs = held(waves, "v(holdp)", "v(holdn)", *window)
        means.append(outputs.mean())
    if means[0] <= means[1]:
        raise ValueError("the output does not rise from the -DC to the +DC window")
    return 1e3 * float((means[0] + means[1]) / 2)


def extremes(waves, names, window):
    """Lowest and highest value of some vectors over a window."""
    time = vector(waves, "time")
    inside = (time >= window[0]) & (time < window[1])
    values = np.concatenate([vector(waves, name)[inside] for name in names])
    if len(values) == 0:
        raise ValueError("no data in the window")
    return float(values.min()), float(values.max())


def distortion_dbc(waves, fundamental, window):
    """Second and third harmonics of the held output, relative to the fundamental."""
    times, outputs = held(waves, "v(holdp)", "v(holdn)", *window)
    _, amplitudes = fit_tones(times, outputs, [fundamental, 2 * fundamental, 3 * fundamental])
    carrier = abs(amplitudes[fundamental])
    return tuple(float(to_db(abs(amplitudes[n * fundamental]) / carrier)) for n in (2, 3))
