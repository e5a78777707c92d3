"""Bench timing shared by the decks and their measurements."""

CLOCK_PERIOD = 15.625e-9
FIRST_EDGE = 1e-9

# The ADC takes one sample every eight clock periods.
ADC_PERIODS = 8
ADC_RATE = 1.0 / (ADC_PERIODS * CLOCK_PERIOD)

# Reset in period 0, track in periods 1 to 4, hold from 1 ns before period 5.
ADC_RESET_START = 0.2e-9
ADC_TRACK_START = 1 * CLOCK_PERIOD
ADC_TRACK_END = 5 * CLOCK_PERIOD - 1e-9
ADC_READ = 6.5 * CLOCK_PERIOD

FUNCTION_TONE = 200e3
FUNCTION_AMPLITUDE = 0.05
FUNCTION_WINDOW = (3e-6, 8e-6)
FUNCTION_RAMP_END = 1e-6

# Tones on a 200 kHz grid, fitted over exactly 5 us, so that they and the
# 10 MHz tone (folded to 2 MHz at 8 MS/s) are orthogonal.
RESPONSE_TONES = (200e3, 400e3, 600e3, 800e3, 1.0e6, 1.2e6, 1.4e6, 10e6)
RESPONSE_TONE_AMPLITUDE = 0.0125
RESPONSE_DC = 0.05
PEAKING_BAND = 0.8e6
REJECTION_TONE = 10e6

# Response bench: power on with +DC, power-down, wake-up, tones, then -DC.
RESPONSE_PD = (5e-6, 6e-6)
RESPONSE_PLUS_WINDOW = (8.5e-6, 10e-6)
RESPONSE_FINAL_WINDOW = (9e-6, 10e-6)
RESPONSE_TONE_WINDOW = (12e-6, 17e-6)
RESPONSE_MINUS_WINDOW = (19e-6, 20.5e-6)

# Untrimmed bench: +DC, tones, -DC, no power-down.
UNTRIMMED_PLUS_WINDOW = (3.5e-6, 4.5e-6)
UNTRIMMED_TONE_WINDOW = (6.5e-6, 11.5e-6)
UNTRIMMED_MINUS_WINDOW = (13e-6, 14e-6)

# Stability bench: -DC, a step to +DC, judged 4 to 5 us after it.
STABILITY_STEP = 4e-6
STABILITY_BEFORE = (3e-6, 4e-6)
STABILITY_JUDGED = (8e-6, 9e-6)

# Review runs
WAKEUP_LONG_RELEASE = 54e-6
WAKEUP_LONG_FINAL_WINDOW = (58e-6, 60e-6)
FULLSCALE_TONE = 800e3
FULLSCALE_WINDOW = (3e-6, 8e-6)
