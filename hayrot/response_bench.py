"""Response command bench: trim as the tester does, then judge the trimmed part.

Run by signoff with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP
and SIGNOFF_VDD set:
    python3 -m hayrot.response_bench
"""

import pathlib
import sys

import numpy as np

from . import charge, figures, model, model_bench, plan, trim
from .response import response, shaped_figures
from .runner import SPICEINIT, BenchError, check_conditions, command_main, deck_text, print_groups, printed, simulate
from .tones import fit_tones, gains, to_db
from .waves import at, held

TESTER_TEMP = 27.0
TESTER_VDD = 1.8

TRIM_TONES = (plan.TIMING["trim_tone"],) + plan.RESPONSE_TONES
TRIM_TONE_WINDOW = plan.window("trim", "tone_start", "tone_stop")
TRIM_MINUS_WINDOW = plan.window("trim", "minus_start", "stop")

# The tester measures a settled part. Drift left in the tone window passes into
# the 100 kHz gain, which sets the trim, and cannot be fitted beside it. The charge
# equations put G(100k) within -0.02 to +0.07 dB of the DC gain for GFB from 0.6
# to 1.5 times nominal at every code, so a trim run whose 100 kHz gain lies
# further than this from its DC gain has not settled and is refused.
TRIM_SETTLED_DB = 0.15

# Tone of the model's agreement row
AGREEMENT_TONE = 1e6


def trim_run_figures(waves):
    """Shape of a trim run: the tone set on +DC, then a -DC window."""
    tone_times, tone_outputs = held(waves, "v(holdp)", "v(holdn)", *TRIM_TONE_WINDOW)
    tone_inputs = at(waves, "v(sigp)", "v(sign)", tone_times)
    minus_times, minus_outputs = held(waves, "v(holdp)", "v(holdn)", *TRIM_MINUS_WINDOW)
    minus_inputs = at(waves, "v(sigp)", "v(sign)", minus_times)

    # DC gain from the tone fit's constant against the -DC window, so offset cancels
    input_level, _ = fit_tones(tone_times, tone_inputs, TRIM_TONES)
    output_level, _ = fit_tones(tone_times, tone_outputs, TRIM_TONES)
    step = input_level - minus_inputs.mean()
    if step < plan.RESPONSE_DC:
        raise ValueError(f"the input steps by {step * 1e3:.3g} mV from the tone window to -DC, not 2 x DC")
    dc = (output_level - minus_outputs.mean()) / step
    if dc <= 0:
        raise ValueError(f"DC gain is {dc:.3g}: the output is inverted or dead")

    tone_gains = gains(tone_times, tone_inputs, tone_outputs, TRIM_TONES)
    figures = {"low_tone_excess_db": float(to_db(tone_gains[trim.LOW_HZ] / dc))}
    figures.update(shaped_figures(dc, tone_gains))
    figures["gain_100k_db"] = float(to_db(tone_gains[trim.LOW_HZ]))
    figures["gain_800k_db"] = float(to_db(tone_gains[trim.HIGH_HZ]))
    return figures, dc, tone_gains


def agreement(folder, header, netlist, temp, code, waves):
    """The model at this corner and code against the judged run at 1 MHz.

    The model's blocks are simulated at the judged run's conditions and code,
    and the model is stepped with the run's own input, read from its waves.
    """
    print(f"response: model's block runs at {temp:g} C, code {code}", flush=True)
    params, _ = model_bench.corner_parameters(folder, header, netlist, temp, code)
    times, outputs = held(waves, "v(holdp)", "v(holdn)", *plan.RESPONSE_TONE_WINDOW)
    inputs = at(waves, "v(sigp)", "v(sign)", times)
    measured = gains(times, inputs, outputs, plan.RESPONSE_TONES)[AGREEMENT_TONE]

    time = waves["time"]
    stimulus = waves["v(sigp)"] - waves["v(sign)"]
    modelled = model.gains_in_window(params, lambda t: np.interp(t, time, stimulus), plan.RESPONSE_TONES,
                                     *plan.RESPONSE_TONE_WINDOW)[AGREEMENT_TONE]
    return {"transistor_gain_1m_db": float(to_db(measured)), "model_gain_1m_db": float(to_db(modelled)),
            "gain_1m_error_db": float(abs(to_db(modelled) - to_db(measured)))}


def tester_trim(folder, header, netlist, bench="response"):
    """Trim run at the tester's conditions and the trim procedure on its gains: the code."""
    # Trim run, default code
    print(f"{bench}: trim run at {TESTER_TEMP:g} C, {TESTER_VDD:g} V, code {charge.DEFAULT_CODE}", flush=True)
    text = deck_text("benches/trim.sp", header, netlist, charge.DEFAULT_CODE, folder, (TESTER_TEMP, TESTER_VDD))
    waves, output = simulate(folder, "trim_run", text, "trim.dat")
    check_conditions(output, waves, TESTER_TEMP, TESTER_VDD, "trim_run.sp")
    try:
        untrimmed, _, _ = trim_run_figures(waves)
    except ValueError as error:
        raise BenchError(f"trim run: {error}") from None
    print(f"peaking_untrimmed_db = {untrimmed['peaking_db']:.6g}", flush=True)
    print(f"trim_settling_db = {untrimmed['low_tone_excess_db']:.6g}", flush=True)
    if abs(untrimmed["low_tone_excess_db"]) > TRIM_SETTLED_DB:
        raise BenchError(f"the trim run has not settled: its 100 kHz gain lies {untrimmed['low_tone_excess_db']:+.3f} dB "
                         f"from its DC gain, beyond {TRIM_SETTLED_DB:g} dB, so its gains are no tester "
                         "measurement; no code chosen")

    # Trim procedure on the gains as a tester file
    tester_file = folder / "tester.csv"
    trim.write_gains(tester_file, {charge.DEFAULT_CODE: {trim.LOW_HZ: untrimmed["gain_100k_db"],
                                                         trim.HIGH_HZ: untrimmed["gain_800k_db"]}})
    try:
        code = trim.trim(tester_file, report=lambda line: print(f"{bench}: trim: {line}", flush=True))
    except trim.TrimError as error:
        raise BenchError(f"trim: {error}; no code chosen") from None
    print(f"trim_code = {code}", flush=True)
    return code


def run(environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    temp = float(environment["SIGNOFF_TEMP"])
    vdd = float(environment["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    code = tester_trim(folder, header, netlist)

    # Judged run at the corner's own conditions with that code
    print(f"response: judged run at {temp:g} C, {vdd:g} V, code {code}", flush=True)
    text = deck_text("benches/response.sp", header, netlist, code, folder)
    waves, output = simulate(folder, "response_run", text, "response.dat")
    check_conditions(output, waves, temp, vdd, "response_run.sp")

    groups = [
        lambda: response(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW, plan.RESPONSE_TONE_WINDOW),
        lambda: {"wakeup_us": figures.wakeup_us(waves, plan.RESPONSE_PD[1], plan.RESPONSE_FINAL_WINDOW)},
        lambda: figures.power_down_state(waves, plan.RESPONSE_PD[1]),
        lambda: {"power_mw": printed(output, "power_mw")},
        lambda: agreement(folder, header, netlist, temp, code, waves),
    ]
    return 1 if print_groups("response", groups, (ValueError, BenchError, np.linalg.LinAlgError)) else 0


def main():
    return command_main("response", run, ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"))


if __name__ == "__main__":
    sys.exit(main())
