"""Print the wake-up of each stage from the wake-up block bench.

    python3 -m hayrot.wakeup
"""

import os
import sys

import numpy as np

from . import figures, plan
from .waves import held, read_waves, vector

# Each stage settles within 2 % (reference) or 1 % of its final value.
STAGES = {
    "reference": ("v(xdut.xbias.nres)", 0.02),
    "rst": ("v(xdut.rst)", 0.01),
    "gin_gate_n": ("v(xdut.xgm_in.xsidep.gn)", 0.01),
    "gin_gate_p": ("v(xdut.xgm_in.xsidep.gp)", 0.01),
    "gfb_gate_n": ("v(xdut.xgm_fb.gn1)", 0.01),
    "gfb_gate_p": ("v(xdut.xgm_fb.gp1)", 0.01),
}


def stage_us(waves, node, tolerance, release, final_start):
    """Release to the node's five-period mean staying within tolerance of its final mean."""
    time = vector(waves, "time")
    centres, means = figures.window_means(time, vector(waves, node), 5 * plan.CLOCK_PERIOD)
    final = means[centres >= final_start].mean()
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


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wakeup_block.dat")
    release = plan.TIMING["wakeup_block_release"]
    final_start = plan.TIMING["wakeup_block_final_start"]
    try:
        waves = read_waves(path)
    except (OSError, ValueError) as error:
        print(f"wakeup_block: {error}", file=sys.stderr)
        return 1
    failed = False
    for name, (node, tolerance) in STAGES.items():
        try:
            print(f"{name}_us = {stage_us(waves, node, tolerance, release, final_start):.4g}")
        except ValueError as error:
            print(f"wakeup_block: {name}: {error}", file=sys.stderr)
            failed = True
    try:
        settle, offset = common_mode_us(waves, release, final_start)
        print(f"common_mode_us = {settle:.4g}")
        print(f"common_mode_offset_mv = {offset:.4g}")
        final_window = (final_start, plan.TIMING["wakeup_block_stop"])
        print(f"output_us = {figures.wakeup_us(waves, release, final_window):.4g}")
        _, outputs = held(waves, "v(holdp)", "v(holdn)", *final_window)
        print(f"output_final_mv = {1e3 * outputs.mean():.4g}")
    except ValueError as error:
        print(f"wakeup_block: {error}", file=sys.stderr)
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
