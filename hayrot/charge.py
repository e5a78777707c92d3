"""Charge equations of the rotating capacitor array.

The filter is evaluated period by period, as in the Payandehnia dissertation
(Power Efficient Architectures for Low Noise Switched-Capacitor Filters and
High Accuracy Analog-to-Digital Converters, section 2.3.1), on one side of the
differential circuit. Assumptions:

- Capacitors are ideal and equal by kind (CS, CH, CADC), so the five sampling
  capacitors are interchangeable and the filter repeats every ADC frame of
  eight clock periods.
- Switches settle completely at each period edge, with no charge injection.
  The ADC opens exactly at the end of its fourth track period.
- GIN and GFB are linear transconductances with no output conductance. GIN
  integrates the input onto CH1 and the sampling capacitor with it for the
  whole period. GFB draws current from CH1 in proportion to CH4, which holds
  still within a period.
- The ADC resets its capacitor to its common mode in period 0 of each frame
  and tracks CH4 in periods 1 to 4.
- GFB per code follows the degeneration string: 1/GFB is linear in the code,
  fitted to the block bench at tt. A part with other resistors or capacitors
  scales the whole curve by one factor.

Figures are read from the held ADC samples, as the benches read them.
"""

from dataclasses import dataclass, replace

import numpy as np

PERIOD = 15.625e-9
FRAME_PERIODS = 8
TRACK_PERIODS = (1, 2, 3, 4)
RESET_PERIOD = 0

DEFAULT_CODE = 8
CODES = range(16)

# GFB per side at tt from the block bench, by code
GFB_BENCH = {0: 15.17e-6, 8: 20.27e-6, 15: 29.16e-6}

# The plan's nominal feedback, which the trim aims at
NOMINAL_GFB = 21e-6

# Factors of GFB, relative to tt, that the corners need
CORNER_SCALES = (0.77, 1.25)


@dataclass(frozen=True)
class Filter:
    gin: float = 245e-6
    gfb: float = NOMINAL_GFB
    cs: float = 0.5e-12
    ch: float = 4e-12
    cadc: float = 1e-12
    period: float = PERIOD


def gfb_of_code(code, scale=1.0):
    """GFB per side at a code: 1/GFB is linear in the code."""
    codes = np.array(sorted(GFB_BENCH), dtype=float)
    resistance = np.array([1 / GFB_BENCH[c] for c in sorted(GFB_BENCH)])
    slope, intercept = np.polyfit(codes, resistance, 1)
    return scale / (intercept + slope * np.asarray(code, dtype=float))


def period_matrices(filt):
    """State update of each period of a frame and the input vector.

    The state is (v1, v2, v3, v4, vadc) at the end of a period.
    """
    cs, ch, cadc = filt.cs, filt.ch, filt.cadc
    node = ch + cs
    matrices = []
    for period in range(FRAME_PERIODS):
        switch = np.zeros((5, 5))

        # Sampling capacitors move one node on, the one at CH4 to reset
        switch[0, 0] = ch / node
        switch[1, 1], switch[1, 0] = ch / node, cs / node
        switch[2, 2], switch[2, 1] = ch / node, cs / node
        if period in TRACK_PERIODS:
            total = node + cadc
            switch[3, 3], switch[3, 2], switch[3, 4] = ch / total, cs / total, cadc / total
            switch[4] = switch[3]
        else:
            switch[3, 3], switch[3, 2] = ch / node, cs / node
            switch[4, 4] = 0.0 if period == RESET_PERIOD else 1.0

        # GFB takes charge from CH1 in proportion to CH4
        integrate = np.eye(5)
        integrate[0, 3] = -filt.gfb * filt.period / node
        matrices.append(integrate @ switch)
    inject = np.zeros(5)
    inject[0] = filt.gin / node
    return matrices, inject


def held_gain(filt, frequency):
    """Complex gain from the input at the sampling instant to the held sample."""
    matrices, inject = period_matrices(filt)
    omega = 2 * np.pi * frequency
    frame = FRAME_PERIODS * filt.period

    # Charge of a unit phasor integrated over one period
    if omega == 0:
        charge = filt.period
    else:
        charge = (np.exp(1j * omega * filt.period) - 1) / (1j * omega)

    # Frame map, forced part from each period's input
    frame_map = np.eye(5)
    forced = np.zeros(5, dtype=complex)
    sample_map = sample_forced = None
    for period, matrix in enumerate(matrices):
        frame_map = matrix @ frame_map
        forced = matrix @ forced + inject * charge * np.exp(1j * omega * period * filt.period)
        if period == TRACK_PERIODS[-1]:
            sample_map, sample_forced = frame_map.copy(), forced.copy()

    # Periodic steady state at the frame edge, then the held sample
    start = np.linalg.solve(np.exp(1j * omega * frame) * np.eye(5) - frame_map, forced)
    held = (sample_map @ start + sample_forced)[4]
    sample_time = (TRACK_PERIODS[-1] + 1) * filt.period
    return held / np.exp(1j * omega * sample_time)


def gain_db(filt, frequency):
    return float(20 * np.log10(abs(held_gain(filt, frequency))))


def relative_db(filt, frequencies):
    """Gain at each frequency relative to DC, in dB."""
    dc = abs(held_gain(filt, 0.0))
    return np.array([20 * np.log10(abs(held_gain(filt, f)) / dc) for f in np.atleast_1d(frequencies)])


def ratio_db(filt, low=100e3, high=800e3):
    """Trim ratio G(high)/G(low) in dB."""
    return gain_db(filt, high) - gain_db(filt, low)


def peaking_db(filt, band=0.8e6):
    return float(max(0.0, relative_db(filt, np.linspace(0, band, 161)).max()))


def bandwidth_hz(filt, low=0.1e6, high=4e6):
    """-3 dB frequency by bisection."""
    below = lambda f: relative_db(filt, f)[0] < -3.0
    if below(low) or not below(high):
        raise ValueError("the -3 dB point is outside the search range")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (low, middle) if below(middle) else (middle, high)
    return (low + high) / 2


def step_samples(filt, frames):
    """Held samples after a unit input step at time zero, one per frame."""
    matrices, inject = period_matrices(filt)
    state = np.zeros(5)
    samples = []
    for _ in range(frames):
        for period, matrix in enumerate(matrices):
            state = matrix @ state + inject * filt.period
            if period == TRACK_PERIODS[-1]:
                samples.append(state[4])
    return np.array(samples)


def settling_s(filt, tolerance=0.01, frames=400):
    """Step to the last held sample outside the band around the final value."""
    samples = step_samples(filt, frames)
    final = samples[-1]
    outside = np.nonzero(np.abs(samples - final) > tolerance * abs(final))[0]
    frame = FRAME_PERIODS * filt.period
    sample_time = (TRACK_PERIODS[-1] + 1) * filt.period
    if len(outside) == 0:
        return sample_time
    return (outside[-1] + 1) * frame + sample_time


def summary(filt):
    """The plan's table for one filter."""
    return {
        "gain_dc_db": gain_db(filt, 0.0),
        "peaking_db": peaking_db(filt),
        "bw_3db_mhz": bandwidth_hz(filt) / 1e6,
        "gain_10m_db": float(relative_db(filt, 10e6)[0]),
        "settling_us": settling_s(filt) * 1e6,
        "ratio_db": ratio_db(filt),
    }


def part(scale=1.0, code=DEFAULT_CODE, **values):
    """A part whose GFB curve is the tt one times scale, at a code."""
    return replace(Filter(**values), gfb=float(gfb_of_code(code, scale)))


def target_ratio_db():
    """Trim target: the ratio of the nominal filter."""
    return ratio_db(Filter(gfb=NOMINAL_GFB))


def code_slope_db(scale=1.0, code=DEFAULT_CODE):
    """Ratio change per code step around a code."""
    return (ratio_db(part(scale, code + 1)) - ratio_db(part(scale, code - 1))) / 2


def ratio_window_db(code=DEFAULT_CODE):
    """Ratios at a code over the GFB factors the corners need."""
    low, high = (ratio_db(part(scale, code)) for scale in CORNER_SCALES)
    return min(low, high), max(low, high)


def main():
    # Compare with the plan's table
    print("gfb_ua_v  gain_dc_db  peaking_db  bw_3db_mhz  gain_10m_db  settling_us  ratio_db")
    for gfb in (15e-6, 21e-6, 26e-6):
        values = summary(Filter(gin=240e-6, gfb=gfb))
        print(f"{gfb * 1e6:8.0f}  {values['gain_dc_db']:10.2f}  {values['peaking_db']:10.2f}  "
              f"{values['bw_3db_mhz']:10.3f}  {values['gain_10m_db']:11.1f}  {values['settling_us']:11.2f}  "
              f"{values['ratio_db']:8.3f}")
    print(f"target_ratio_db = {target_ratio_db():.4f}")
    print(f"code_slope_db = {code_slope_db():.4f}")
    low, high = ratio_window_db()
    print(f"ratio_window_low_db = {low:.4f}")
    print(f"ratio_window_high_db = {high:.4f}")


if __name__ == "__main__":
    main()
