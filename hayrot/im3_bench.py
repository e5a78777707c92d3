"""Two-tone command bench: IM3 of the trimmed part on transistors, beside the model's.

Run by signoff with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP
and SIGNOFF_VDD set, and SIGNOFF_INCM for another input common mode:
    python3 -m hayrot.im3_bench
"""

import pathlib
import re
import sys

import numpy as np

from . import model, model_bench, plan
from .response_bench import tester_trim
from .runner import SPICEINIT, BenchError, check_conditions, command_main, deck_text, print_groups, simulate
from .tones import fit_tones
from .waves import held, vector

DECK = "benches/review/im3.sp"
TONES = (plan.TIMING["im3_tone1"], plan.TIMING["im3_tone2"])
AMPLITUDE = plan.TIMING["im3_amplitude"]
WINDOW = plan.window("im3")
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
SPACING = TONES[1] - TONES[0]

# Fitted grid, the tones' spacing up to 1 MHz; the window is one period of it
GRID = tuple(SPACING * n for n in range(1, int(1e6 / SPACING) + 1))

# CH4 is read this long before each clock rise
CH4_READ_LEAD = 1e-9


def products_dbc(times, values):
    """Each third-order product against the weaker tone, and the larger one."""
    _, fitted = fit_tones(times, values, GRID)
    carrier = min(abs(fitted[f]) for f in TONES)
    if carrier == 0:
        raise ValueError("no tone at the output")
    low, high = (float(20 * np.log10(abs(fitted[f]) / carrier)) for f in PRODUCTS)
    return low, high, max(low, high), carrier


def clock_rises(waves, start, stop):
    """Instants 1 ns before each clock rise in [start, stop)."""
    end = vector(waves, "time")[-1]
    first = int(np.ceil((start - plan.FIRST_EDGE + CH4_READ_LEAD) / plan.CLOCK_PERIOD))
    last = int(np.floor((min(stop, end) - plan.FIRST_EDGE + CH4_READ_LEAD) / plan.CLOCK_PERIOD))
    times = plan.FIRST_EDGE + plan.CLOCK_PERIOD * np.arange(first, last + 1) - CH4_READ_LEAD
    return times[(times >= start) & (times < stop)]


def distortion(waves):
    held_times, held_values = held(waves, "v(holdp)", "v(holdn)", *WINDOW)
    low, high, worst, carrier = products_dbc(held_times, held_values)
    figures = {"im3_low_dbc": low, "im3_high_dbc": high, "im3_dbc": worst,
               "tone_out_mv": 1e3 * carrier, "gain_db": float(20 * np.log10(carrier / AMPLITUDE))}
    ch4_times = clock_rises(waves, *WINDOW)
    time = vector(waves, "time")
    ch4 = np.interp(ch4_times, time, vector(waves, "v(outp)")) - np.interp(ch4_times, time, vector(waves, "v(outn)"))
    figures["ch4_im3_dbc"] = products_dbc(ch4_times, ch4)[2]
    return figures


def headroom(waves):
    """GFB's pairs over the window: drain-source voltages, gate levels and bias lines."""
    time = vector(waves, "time")
    inside = (time >= WINDOW[0]) & (time < WINDOW[1])

    def trace(name):
        return vector(waves, f"v({name})")[inside]

    vdd = trace("vdd")
    gfb = "xdut.xgm_fb"
    nmos = np.minimum(trace("xdut.ch1p") - trace(f"{gfb}.sn1"), trace("xdut.ch1n") - trace(f"{gfb}.sn2"))
    pmos = np.minimum(trace(f"{gfb}.sp1") - trace("xdut.ch1p"), trace(f"{gfb}.sp2") - trace("xdut.ch1n"))
    ntail = np.minimum(trace(f"{gfb}.sn1"), trace(f"{gfb}.sn2"))
    ptail = np.minimum(vdd - trace(f"{gfb}.sp1"), vdd - trace(f"{gfb}.sp2"))
    gate_n = np.maximum(trace(f"{gfb}.gn1"), trace(f"{gfb}.gn2")) - vdd
    gate_p = np.minimum(trace(f"{gfb}.gp1"), trace(f"{gfb}.gp2"))
    return {"gfb_nmos_vds_min_v": float(nmos.min()), "gfb_pmos_vsd_min_v": float(pmos.min()),
            "gfb_ntail_vds_min_v": float(ntail.min()), "gfb_ptail_vsd_min_v": float(ptail.min()),
            "gfb_ngate_above_vdd_max_v": float(gate_n.max()), "gfb_pgate_min_v": float(gate_p.min()),
            "ifbn2_v": float(trace("xdut.ifbn2").mean()), "ifbp2_v": float(trace("xdut.ifbp2").mean())}


def with_common_mode(text, incm):
    """The run deck with its one .param incm line set."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"^\.param\s+incm\s*=", line, re.IGNORECASE)]
    if len(found) != 1:
        raise BenchError(f"{DECK} must set incm on exactly one .param line")
    lines[found[0]] = f".param incm={incm}"
    return "\n".join(lines) + "\n"


def run(environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    temp = float(environment["SIGNOFF_TEMP"])
    vdd = float(environment["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    code = tester_trim(folder, header, netlist, bench="im3")

    # Two-tone run at the corner with that code
    text = deck_text(DECK, header, netlist, code, folder)
    if environment.get("SIGNOFF_INCM"):
        text = with_common_mode(text, environment["SIGNOFF_INCM"])
    print(f"im3: two-tone run at {temp:g} C, {vdd:g} V, code {code}", flush=True)
    waves, output = simulate(folder, "im3_run", text, "im3.dat", bench="im3")
    check_conditions(output, waves, temp, vdd, "im3_run.sp")

    # Model at the same corner and code
    def modelled():
        params, _ = model_bench.corner_parameters(folder, header, netlist, temp, code)
        return {"model_im3_dbc": model.im3_dbc(params)}

    groups = (lambda: distortion(waves), lambda: headroom(waves), modelled)
    return 1 if print_groups("im3", groups, (ValueError, BenchError, np.linalg.LinAlgError)) else 0


def main():
    return command_main("im3", run, ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"))


if __name__ == "__main__":
    sys.exit(main())
