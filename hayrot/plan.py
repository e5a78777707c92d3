"""Bench timing, read from the decks' own parameter file."""

import decimal
import pathlib
import re

TIMING_FILE = pathlib.Path(__file__).resolve().parent.parent / "benches" / "timing.spice"

EXPONENTS = {"meg": 6, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "g": 9}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$")


def spice_number(text):
    """Value of a plain SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a plain SPICE number")
    # decimal arithmetic, so that 10u is exactly the float of 1e-05
    return float(decimal.Decimal(match.group(1)).scaleb(EXPONENTS.get(match.group(2), 0)))


def read_timing(path=TIMING_FILE):
    """Every .param of the timing file, by name."""
    values = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() != ".param" or len(words) < 2:
            raise ValueError(f"{path}:{number}: only .param lines belong here")
        for assignment in words[1:]:
            name, _, value = assignment.partition("=")
            if not value:
                raise ValueError(f"{path}:{number}: {assignment!r} has no value")
            values[name.lower()] = spice_number(value)
    return values


TIMING = read_timing()


def window(prefix, start="start", stop="stop"):
    return (TIMING[f"{prefix}_{start}"], TIMING[f"{prefix}_{stop}"])


CLOCK_PERIOD = TIMING["clock_period"]
FIRST_EDGE = TIMING["first_edge"]

# The ADC takes one sample every eight clock periods.
ADC_PERIODS = int(TIMING["adc_periods"])
ADC_RATE = 1.0 / (ADC_PERIODS * CLOCK_PERIOD)

# Reset in period 0, track in periods 1 to 4, hold from 1 ns before period 5.
ADC_RESET_START = 0.2e-9
ADC_TRACK_START = 1 * CLOCK_PERIOD
ADC_TRACK_END = 5 * CLOCK_PERIOD - 1e-9
ADC_READ = 6.5 * CLOCK_PERIOD

FUNCTION_TONE = TIMING["function_tone"]
FUNCTION_AMPLITUDE = TIMING["function_amplitude"]
FUNCTION_WINDOW = window("function")
FUNCTION_RAMP_END = TIMING["function_ramp"]

# Tones on a 200 kHz grid, fitted over exactly 5 us, so that they and the
# 10 MHz tone (folded to 2 MHz at 8 MS/s) are orthogonal.
RESPONSE_TONES = tuple(TIMING[f"tone{index}"] for index in range(1, 9))
RESPONSE_TONE_AMPLITUDE = TIMING["tone_amplitude"]
RESPONSE_DC = TIMING["dc_level"]
PEAKING_BAND = 0.8e6
REJECTION_TONE = 10e6

# Response bench: the tones on +DC from power-up, then power-down, -DC and
# wake-up. Over the 5 us tone window every tone averages to zero, so the
# window's mean is the +DC level.
RESPONSE_TONE_WINDOW = window("response", "tone_start", "tone_stop")
RESPONSE_PLUS_WINDOW = RESPONSE_TONE_WINDOW
RESPONSE_PD = window("response", "pd_start", "pd_stop")
RESPONSE_FINAL_WINDOW = window("response", "final_start", "stop")
RESPONSE_MINUS_WINDOW = RESPONSE_FINAL_WINDOW

# make sim: the tones on a 250 kHz grid on +DC from power-up, fitted over one
# 4 us period of the grid
SIM_TONES = tuple(TIMING[f"sim_tone{index}"] for index in range(1, 7)) + (REJECTION_TONE,)
SIM_WINDOW = window("sim")

# Untrimmed bench: the tones on +DC from power-up, then -DC, no power-down.
UNTRIMMED_TONE_WINDOW = window("untrimmed", "tone_start", "tone_stop")
UNTRIMMED_PLUS_WINDOW = UNTRIMMED_TONE_WINDOW
UNTRIMMED_MINUS_WINDOW = window("untrimmed", "minus_start", "stop")

# Stability bench: -DC, a step to +DC, judged 4 to 5 us after it.
STABILITY_STEP = TIMING["stability_step"]
STABILITY_BEFORE = window("stability", "before", "step")
STABILITY_JUDGED = window("stability", "judged", "stop")

# Review runs
WAKEUP_LONG_RELEASE = TIMING["wakeup_long_release"]
WAKEUP_LONG_FINAL_WINDOW = window("wakeup_long", "final_start", "stop")
FULLSCALE_TONE = TIMING["fullscale_tone"]
FULLSCALE_WINDOW = window("fullscale")
