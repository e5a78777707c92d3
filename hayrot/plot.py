"""Print the response of a make sim, trim or response run and plot it.

    python3 -m hayrot.plot RUN_FOLDER OUT.png
"""

import pathlib
import re
import sys

import numpy as np

from . import plan
from .figures import wakeup_us
from .response import dc_gain, natural_spline, quick_response, response, shape
from .response_bench import trim_run_figures
from .tones import gains
from .waves import at, held, read_waves

# Specification windows
GAIN_WINDOW_DB = (9.0, 15.0)
PEAKING_MAX_DB = 1.0
BANDWIDTH_WINDOW_MHZ = (0.85, 1.2)
REJECTION_MIN_DB = 50.0


def measure(folder):
    """Figures, DC gain and tone gains of the run in a folder."""
    if (folder / "sim.dat").exists():
        return ("make sim",) + quick_response(read_waves(folder / "sim.dat"))
    if (folder / "trim.dat").exists():
        waves = read_waves(folder / "trim.dat")
        figures, dc, tone_gains = trim_run_figures(waves)
        return "trim", {name: figures[name] for name in ("gain_dc_db", "peaking_db", "bw_3db_mhz", "rejection_db")}, \
            dc, tone_gains
    waves = read_waves(folder / "response.dat")
    figures = response(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW, plan.RESPONSE_TONE_WINDOW)
    figures["wakeup_us"] = wakeup_us(waves, plan.RESPONSE_PD[1], plan.RESPONSE_FINAL_WINDOW)
    dc = dc_gain(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW)
    times, outputs = held(waves, "v(holdp)", "v(holdn)", *plan.RESPONSE_TONE_WINDOW)
    tone_gains = gains(times, at(waves, "v(sigp)", "v(sign)", times), outputs, plan.RESPONSE_TONES)
    return "response", figures, dc, tone_gains


def conditions(folder):
    """Corner, supply, temperature and code from the run's deck."""
    decks = sorted(folder.glob("*.sp"))
    if not decks:
        raise ValueError(f"{folder} holds no deck")
    text = decks[0].read_text()
    corner = re.search(r"^\* run at (\w+), ([0-9.]+) V, (-?[0-9.]+) C", text, re.MULTILINE)
    code = re.findall(r"^\.param code=(\d+)", text, re.MULTILINE)
    if not corner or len(code) != 1:
        raise ValueError(f"{decks[0]} does not state its corner and code")
    return corner.group(1), corner.group(2), corner.group(3), int(code[0])


def source(folder):
    """What the run simulated: the schematic, with the array extracted or not."""
    cells = folder / "cells.spice"
    if cells.exists() and "extracted by Magic" in cells.read_text(errors="replace"):
        return "schematic, extracted array"
    return "schematic"


def printed(folder, name):
    """A figure that the run's log printed as 'name = number', or None."""
    for log in sorted(folder.glob("*.log")):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log.read_text(errors="replace"), re.MULTILINE)
        if found:
            return float(found[-1])
    return None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder, target = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    try:
        bench, figures, dc, tone_gains = measure(folder)
        corner, supply, temperature, code = conditions(folder)
    except (OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    power = printed(folder, "power_mw")
    frequencies, relative = shape(dc, tone_gains)
    absolute = relative + figures["gain_dc_db"]
    rejection_gain = figures["gain_dc_db"] - figures["rejection_db"]

    # Table and figures
    print(f"{bench} run at {corner}, {supply} V, {temperature} C, code {code}")
    print("frequency_mhz  gain_db")
    for frequency, gain in zip(frequencies, absolute):
        print(f"{frequency / 1e6:13.2f}  {gain:7.2f}")
    print(f"{plan.REJECTION_TONE / 1e6:13.2f}  {rejection_gain:7.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    if power is None:
        print("plot: the run printed no power_mw", file=sys.stderr)
        return 1
    print(f"power_mw = {power:.4g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 6), dpi=100,
                                         gridspec_kw={"height_ratios": [1, 1.3]})
    grid = np.geomspace(frequencies[1], frequencies[-1], 300)
    curve = natural_spline(frequencies, absolute, grid)
    tones = frequencies[1:] / 1e6
    dc_db = figures["gain_dc_db"]

    # Passband in detail, then the whole range
    for axes in (top, bottom):
        axes.plot(grid / 1e6, curve, color="tab:blue")
        axes.plot(tones, absolute[1:], "o", color="tab:blue", markersize=4, label="fitted tones")
        axes.axhline(dc_db, color="tab:blue", linestyle=":", linewidth=1, label=f"DC gain {dc_db:.2f} dB")
        axes.grid(True, which="both", linewidth=0.3)

        # Specification windows
        axes.fill_between([0.05, 0.1], *GAIN_WINDOW_DB, color="tab:green", alpha=0.15, label="DC gain 9 to 15 dB")
        axes.plot([0.05, 0.8], [dc_db + PEAKING_MAX_DB] * 2, color="tab:red", linewidth=1.2,
                  label="peaking at most 1 dB to 0.8 MHz")
        axes.fill_between(BANDWIDTH_WINDOW_MHZ, dc_db - 3.4, dc_db - 2.6, color="tab:orange", alpha=0.4,
                          label="-3 dB within 0.85 to 1.2 MHz")
    point = bottom.plot([plan.REJECTION_TONE / 1e6], [rejection_gain], "s", color="tab:purple",
                        label=f"10 MHz, {figures['rejection_db']:.1f} dB below DC")
    limit = bottom.plot([6, 10], [dc_db - REJECTION_MIN_DB] * 2, color="tab:red", linestyle="--", linewidth=1.2,
                        label="rejection at least 50 dB")

    top.set_ylim(dc_db - 6, max(dc_db + 2, GAIN_WINDOW_DB[1] + 0.5))
    bottom.set_ylim(rejection_gain - 10, GAIN_WINDOW_DB[1] + 5)
    bottom.set_xscale("log")
    bottom.set_xlim(0.05, 12)
    bottom.set_xlabel("Frequency (MHz)")
    top.set_ylabel("Gain (dB)")
    bottom.set_ylabel("Gain (dB)")
    top.legend(fontsize=7, loc="lower left")
    bottom.legend(handles=point + limit, fontsize=7, loc="lower left")
    bottom.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    kind = "quick run, not a sign-off figure" if bench == "make sim" else "run"
    top.set_title(f"HAYROT response, {source(folder)}, {corner}, {supply} V, {temperature} C, code {code}\n"
                  f"{bench} {kind} in {folder}", fontsize=8)
    figure.text(0.01, 0.005, "Made by make sim with hayrot/plot.py from held ADC samples", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
