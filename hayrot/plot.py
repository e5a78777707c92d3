"""Print the response of a response-bench run and plot it.

    python3 -m hayrot.plot RESPONSE.dat OUT.png
"""

import sys

import numpy as np

from . import plan
from .response import dc_gain, natural_spline, response, shape
from .tones import gains
from .waves import at, held, read_waves


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    source, target = argv
    try:
        waves = read_waves(source)
        figures = response(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW, plan.RESPONSE_TONE_WINDOW)
        dc = dc_gain(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW)
        times, outputs = held(waves, "v(holdp)", "v(holdn)", *plan.RESPONSE_TONE_WINDOW)
        tone_gains = gains(times, at(waves, "v(sigp)", "v(sign)", times), outputs, plan.RESPONSE_TONES)
    except (OSError, ValueError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    frequencies, relative = shape(dc, tone_gains)
    absolute = relative + figures["gain_dc_db"]

    print("frequency_mhz  gain_db")
    for frequency, gain in zip(frequencies, absolute):
        print(f"{frequency / 1e6:13.2f}  {gain:7.2f}")
    print(f"{plan.REJECTION_TONE / 1e6:13.2f}  {figures['gain_dc_db'] - figures['rejection_db']:7.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    grid = np.linspace(0, frequencies[-1], 400)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(grid / 1e6, natural_spline(frequencies, absolute, grid), color="tab:blue")
    axes.plot(frequencies / 1e6, absolute, "o", color="tab:blue", label="fitted tones")
    axes.axhline(figures["gain_dc_db"] - 3, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("HAYROT response, schematic, tt, default code", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
