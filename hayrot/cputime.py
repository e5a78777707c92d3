"""Table the CPU time of every bench run under a sign-off build folder.

    python3 -m hayrot.cputime build/signoff
"""

import pathlib
import re
import sys

from .plan import TIMING, spice_number

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
STOP = re.compile(r"^\.tran\s+\S+\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def runs(root):
    """Each simulation's log: run.log of a deck bench, NAME_run.log of a command bench."""
    root = pathlib.Path(root)
    for log in sorted([*root.glob("**/run.log"), *root.glob("**/*_run.log")]):
        deck = log.with_suffix(".sp")
        analysis = ANALYSIS.findall(log.read_text(errors="replace"))
        stop = STOP.findall(deck.read_text(errors="replace")) if deck.exists() else []
        name = log.parent if log.name == "run.log" else log.parent / log.stem
        yield name, (float(analysis[-1]) if analysis else None), (stop_us(stop[0]) if stop else None)


def stop_us(text):
    """Stop time of a .tran line in us, plain or a timing parameter in braces."""
    name = text.strip("{}").lower()
    return 1e6 * (TIMING[name] if text.startswith("{") else spice_number(text))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    root = pathlib.Path(argv[0])
    print(f"{'run':60s} {'cpu_s':>8s} {'sim_us':>7s} {'s_per_us':>9s}")
    found = False
    total_seconds = total_microseconds = 0.0
    for folder, seconds, microseconds in runs(root):
        found = True
        name = str(folder.relative_to(root))
        if seconds is None or not microseconds:
            print(f"{name:60s} {'none':>8s}  (no analysis time in its log)")
            continue
        total_seconds += seconds
        total_microseconds += microseconds
        print(f"{name:60s} {seconds:8.0f} {microseconds:7.1f} {seconds / microseconds:9.1f}")
    if not found:
        print(f"no simulation log under {root}", file=sys.stderr)
        return 1
    if total_microseconds:
        print(f"{'total':60s} {total_seconds:8.0f} {total_microseconds:7.1f} {total_seconds / total_microseconds:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
