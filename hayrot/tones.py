"""Least-squares fits of known tones to sampled data."""

import numpy as np


def fit_tones(times, values, frequencies, drift=False):
    """Fit a constant, optional linear drift and a sine per frequency.

    Returns (offset, amplitudes) where amplitudes maps each frequency to its
    complex amplitude a, with the signal a.real*cos(wt) - a.imag*sin(wt).
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError("times and values must be 1-D arrays of one length")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise ValueError("samples hold a value that is not finite")
    frequencies = [float(f) for f in frequencies]
    columns = [np.ones_like(times)]
    if drift:
        columns.append(times - times.mean())
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * times
        columns.append(np.cos(phase))
        columns.append(-np.sin(phase))
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} samples cannot fit {matrix.shape[1]} unknowns")
    if np.linalg.cond(matrix) > 1e6:
        raise ValueError("the tones cannot be told apart in this window")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    first = 2 if drift else 1
    amplitudes = {}
    for index, frequency in enumerate(frequencies):
        amplitudes[frequency] = complex(solution[first + 2 * index], solution[first + 2 * index + 1])
    return float(solution[0]), amplitudes


def gains(times, inputs, outputs, frequencies):
    """Complex gain of outputs over inputs at each frequency."""
    _, input_tones = fit_tones(times, inputs, frequencies)
    _, output_tones = fit_tones(times, outputs, frequencies)
    result = {}
    for frequency in input_tones:
        if abs(input_tones[frequency]) == 0:
            raise ValueError(f"no input tone at {frequency:g} Hz")
        result[frequency] = output_tones[frequency] / input_tones[frequency]
    return result


def to_db(magnitude):
    return 20 * np.log10(np.abs(magnitude))
