"""Print a bench's figures from the waveforms that its deck wrote.

Run from a bench's folder, or with SIGNOFF_DIR set:
    python3 -m hayrot.post function
"""

import os
import sys

import numpy as np

from . import figures, plan
from .response import response
from .response_bench import trim_run_figures
from .tones import gains, to_db
from .waves import at, held, read_waves, sample_times, vector

# Source resistor and pin capacitor of each input in benches/harness.spice
HARNESS_SOURCE_OHM = 1e3
HARNESS_PIN_F = 100e-15


CH1 = ("v(xdut.ch1p)", "v(xdut.ch1n)")


def function(waves):
    yield lambda: {"gain_db": figures.function_gain_db(waves)}
    yield lambda: {"startup_us": figures.startup_us(waves)}
    yield lambda: {"ch1_cm_mv": figures.array_common_mode_mv(waves, plan.FUNCTION_WINDOW, nodes=CH1)}


def trim_run(waves):
    def shape():
        values, _, _ = trim_run_figures(waves)
        values["ratio_db"] = values["gain_800k_db"] - values["gain_100k_db"]
        return values

    yield shape


def function_open_cm(waves):
    yield lambda: {"gain_db": figures.function_gain_db(waves)}
    yield lambda: {"array_cm_mv": figures.array_common_mode_mv(waves, plan.FUNCTION_WINDOW)}


def untrimmed(waves):
    yield lambda: response(waves, plan.UNTRIMMED_PLUS_WINDOW, plan.UNTRIMMED_MINUS_WINDOW, plan.UNTRIMMED_TONE_WINDOW)
    yield lambda: {"array_cm_mv": figures.array_common_mode_mv(waves, plan.UNTRIMMED_PLUS_WINDOW)}
    yield lambda: {"offset_mv": figures.output_offset_mv(waves, plan.UNTRIMMED_PLUS_WINDOW, plan.UNTRIMMED_MINUS_WINDOW)}


def adc_reset(waves):
    yield from untrimmed(waves)
    window = plan.UNTRIMMED_PLUS_WINDOW

    def levels():
        time = vector(waves, "time")
        inside = (time >= window[0]) & (time < window[1])
        reference = vector(waves, "v(adc_ref)") - vector(waves, "v(vdd)") / 2
        # the held samples' common mode, read as the differential ones are
        read_at = sample_times(waves, *window) - plan.ADC_TRACK_END + plan.ADC_READ
        sides = [np.interp(read_at, time, vector(waves, name)) for name in ("v(holdp)", "v(holdn)", "v(xdut.rst)")]
        common = (sides[0] + sides[1]) / 2 - sides[2]
        return {"adc_ref_shift_mv": 1e3 * float(reference[inside].mean()), "held_cm_mv": 1e3 * float(common.mean())}

    def input_loading():
        # on a 1 ns grid, so that the pins' clock-rate steps average out
        means = []
        for span in (plan.UNTRIMMED_PLUS_WINDOW, plan.UNTRIMMED_MINUS_WINDOW):
            times = np.arange(*span, 1e-9)
            means.append((at(waves, "v(sigp)", "v(sign)", times).mean(), at(waves, "v(inp)", "v(inn)", times).mean()))
        ratio = (means[0][1] - means[1][1]) / (means[0][0] - means[1][0])
        times = np.arange(*plan.UNTRIMMED_TONE_WINDOW, 1e-9)
        tones = gains(times, at(waves, "v(sigp)", "v(sign)", times), at(waves, "v(inp)", "v(inn)", times),
                      plan.RESPONSE_TONES)
        return {"input_loss_db": float(to_db(ratio)), "input_loss_1m_db": float(to_db(tones[1e6])),
                "input_resistance_kohm": 2 * HARNESS_SOURCE_OHM * ratio / (1 - ratio) / 1e3}

    def pins():
        # within each clock period of the -DC window, which has no tones
        time = vector(waves, "time")
        plus, minus = vector(waves, "v(inp)"), vector(waves, "v(inn)")
        sources = (vector(waves, "v(sigp)"), vector(waves, "v(sign)"))
        charges = []
        for pin, source in zip((plus, minus), sources):
            # charge into the macro, through the source resistor less into the pin capacitor
            current = (source - pin) / HARNESS_SOURCE_OHM
            through = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
            charges.append(through - HARNESS_PIN_F * pin)
        ripple, common, kick = [], [], []
        for start in np.arange(*plan.UNTRIMMED_MINUS_WINDOW, plan.CLOCK_PERIOD)[:-1]:
            inside = (time >= start) & (time <= start + plan.CLOCK_PERIOD)
            ripple.append(np.ptp(plus[inside] - minus[inside]))
            common.append(np.ptp(plus[inside] + minus[inside]) / 2)
            # charge that flows in and out again, less the steady current's straight line
            elapsed = time[inside] - time[inside][0]
            for charge in charges:
                moved = charge[inside] - charge[inside][0]
                kick.append(np.ptp(moved - elapsed / elapsed[-1] * moved[-1]))
        return {"pin_ripple_mv": 1e3 * float(np.mean(ripple)), "pin_cm_ripple_mv": 1e3 * float(np.mean(common)),
                "pin_kick_fc": 1e15 * float(np.mean(kick))}

    yield levels
    yield input_loading
    yield pins


def stability(waves):
    yield lambda: {"residual_pct": figures.residual_pct(waves)}


def wakeup_long(waves):
    release = plan.WAKEUP_LONG_RELEASE

    def reset_node():
        low, high = figures.extremes(waves, ["v(xdut.rst)"], (release - 1e-6, release))
        supply = figures.extremes(waves, ["v(vdd)"], (release - 1e-6, release))[0]
        return {"rst_in_power_down_mv": 1e3 * ((low + high) / 2 - supply / 2)}

    def shifters():
        values = figures.shifters_mv(waves, plan.TIMING["wakeup_long_entry"], "entry")
        values.update(figures.shifters_mv(waves, release, "release"))
        return values

    yield lambda: {"wakeup_us": figures.wakeup_us(waves, release, plan.WAKEUP_LONG_FINAL_WINDOW)}
    yield reset_node
    yield shifters


# Nodes that a capacitor can lift beyond a rail during the wake-up
COUPLED = ["v(xdut.xgm_in.xsidep.gn)", "v(xdut.xgm_in.xsidep.gp)", "v(xdut.xgm_in.xsiden.gn)",
           "v(xdut.xgm_in.xsiden.gp)", "v(xdut.xgm_fb.gn1)", "v(xdut.xgm_fb.gp1)", "v(xdut.xgm_fb.gn2)",
           "v(xdut.xgm_fb.gp2)", "v(xdut.ifbn2)", "v(xdut.ifbp2)", "v(xdut.xgm_in.vbn)", "v(xdut.xgm_in.vbp)",
           "v(xdut.xgm_in.mid)", "v(xdut.ch1p)", "v(xdut.ch1n)", "v(outp)", "v(outn)"] + [
    f"v({shifter}.{plate})" for shifter in figures.SHIFTERS.values() for plate in ("plate_in", "plate_g")]


# Each stage settles within 2 % (reference) or 1 % of its final value. The
# gates carry the signal, so a level shifter's stage is its capacitor's
# voltage, within 1 % of the bias that it sets on its gate (gate to VSS for an
# NMOS, VDD to gate for a PMOS).
STAGES = {
    "reference": (lambda waves: vector(waves, "v(xdut.xbias.nres)"), 0.02, None),
    "rst": (lambda waves: vector(waves, "v(xdut.rst)"), 0.01, None),
}
SHIFTER_GATES = {
    "gin_n": lambda waves: vector(waves, "v(xdut.xgm_in.xsidep.gn)"),
    "gin_p": lambda waves: vector(waves, "v(vdd)") - vector(waves, "v(xdut.xgm_in.xsidep.gp)"),
    "gfb_n": lambda waves: vector(waves, "v(xdut.xgm_fb.gn1)"),
    "gfb_p": lambda waves: vector(waves, "v(vdd)") - vector(waves, "v(xdut.xgm_fb.gp1)"),
}
STAGES.update({f"{name}_shifter": (lambda waves, shifter=shifter: figures.shifter_across(waves, shifter), 0.01,
                                   SHIFTER_GATES[name])
               for name, shifter in figures.SHIFTERS.items()})


def beyond_rails_v(waves, nodes, start):
    """Worst excursion of any node above VDD or below VSS after start."""
    time = vector(waves, "time")
    later = time >= start
    if not np.any(later):
        raise ValueError("no data after the start time")
    supply = vector(waves, "v(vdd)")[later]
    worst = 0.0
    for node in nodes:
        values = vector(waves, node)[later]
        worst = max(worst, float(np.max(values - supply)), float(np.max(-values)))
    return worst


def stage_us(waves, values, tolerance, release, final_start, scale=None):
    """Release to the two-period mean of values staying within tolerance of its final mean.

    With a scale, the band is tolerance times the scale's final mean instead.
    """
    time = vector(waves, "time")
    centres, means = figures.window_means(time, values, 2 * plan.CLOCK_PERIOD)
    final = means[centres >= final_start].mean()
    if scale is not None:
        scale_centres, scale_means = figures.window_means(time, scale, 2 * plan.CLOCK_PERIOD)
        tolerance *= abs(scale_means[scale_centres >= final_start].mean() / final)
    return 1e6 * figures.settling_time(centres, means, release, final, tolerance)


def common_mode_us(waves, release, final_start, band=0.01):
    """Release to the CH1 common mode staying within 1 % of VDD/2 of its final offset from RST."""
    time = vector(waves, "time")
    offset = (vector(waves, "v(xdut.ch1p)") + vector(waves, "v(xdut.ch1n)")) / 2 - vector(waves, "v(xdut.rst)")
    centres, means = figures.window_means(time, offset, 5 * plan.CLOCK_PERIOD)
    final = means[centres >= final_start].mean()
    limit = band * vector(waves, "v(vdd)")[-1] / 2
    later = centres >= release
    outside = np.nonzero(later & (np.abs(means - final) > limit))[0]
    if len(outside) and outside[-1] == len(means) - 1:
        raise ValueError("the common mode has not settled by the end of the run")
    settled = release if len(outside) == 0 else centres[outside[-1] + 1]
    return 1e6 * (settled - release), 1e3 * final


def wakeup_block(waves):
    release = plan.TIMING["wakeup_block_release"]
    final_start = plan.TIMING["wakeup_block_final_start"]
    final_window = (final_start, plan.TIMING["wakeup_block_stop"])
    for name, (values, tolerance, scale) in STAGES.items():
        yield lambda name=name, values=values, tolerance=tolerance, scale=scale: {
            f"{name}_us": stage_us(waves, values(waves), tolerance, release, final_start,
                                   None if scale is None else scale(waves))}

    def common_mode():
        settle, offset = common_mode_us(waves, release, final_start)
        return {"common_mode_us": settle, "common_mode_offset_mv": offset}

    def output():
        _, outputs = held(waves, "v(holdp)", "v(holdn)", *final_window)
        return {"output_us": figures.wakeup_us(waves, release, final_window), "output_final_mv": 1e3 * outputs.mean()}

    def power_down_state():
        values = figures.shifters_mv(waves, release, "release")
        values.update(figures.power_down_state(waves, release))
        values["beyond_rails_v"] = beyond_rails_v(waves, COUPLED, release)
        return values

    yield common_mode
    yield output
    yield power_down_state


def fullscale(waves):
    window = plan.FULLSCALE_WINDOW

    def tone():
        times, outputs = held(waves, "v(holdp)", "v(holdn)", *window)
        inputs = at(waves, "v(sigp)", "v(sign)", times)
        gain = gains(times, inputs, outputs, [plan.FULLSCALE_TONE])[plan.FULLSCALE_TONE]
        hd2, hd3 = figures.distortion_dbc(waves, plan.FULLSCALE_TONE, window)
        return {"gain_db": float(to_db(gain)), "hd2_dbc": hd2, "hd3_dbc": hd3}

    def nodes():
        ch1 = figures.extremes(waves, ["v(xdut.ch1p)", "v(xdut.ch1n)"], window)
        ch4 = figures.extremes(waves, ["v(outp)", "v(outn)"], window)
        return {"ch1_min_v": ch1[0], "ch1_max_v": ch1[1], "ch4_min_v": ch4[0], "ch4_max_v": ch4[1]}

    yield tone
    yield nodes
    yield lambda: {"ch1_cm_mv": figures.array_common_mode_mv(waves, window, nodes=CH1)}


BENCHES = {"function": function, "function_open_cm": function_open_cm, "trim": trim_run, "untrimmed": untrimmed,
           "stability": stability, "wakeup_long": wakeup_long, "wakeup_block": wakeup_block,
           "fullscale": fullscale, "adc_reset": adc_reset}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hayrot.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.dat")
    try:
        waves = read_waves(path)
    except (OSError, ValueError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    # Measure each group on its own, so one failure does not hide the rest
    failed = False
    for group in BENCHES[bench](waves):
        try:
            values = group()
        except ValueError as error:
            print(f"{bench}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in values.items():
            print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
