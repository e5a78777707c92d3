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
    """Each simulation's log with its analysis time and simulated time.

    A deck bench writes run.log and the response bench NAME_run.log, which must
    hold an analysis time. Any other log of the command benches counts when it
    holds one, so the model bench's block and whole-filter runs are tabled too.
    """
    root = pathlib.Path(root)
    for log in sorted(root.glob("**/*.log")):
        text = log.read_text(errors="replace")
        analysis = ANALYSIS.findall(text)
        expected = log.name == "run.log" or log.name.endswith("_run.log")
        if not analysis and not expected:
            continue
        deck = log.with_suffix(".sp")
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
    transient_seconds = 0.0
    for folder, seconds, microseconds in runs(root):
        found = True
        name = str(folder.relative_to(root))
        if seconds is None:
            print(f"{name:60s} {'none':>8s}  (no analysis time in its log)")
            continue
        total_seconds += seconds
        if not microseconds:
            # DC, AC and noise runs have no simulated time
            print(f"{name:60s} {seconds:8.0f} {'-':>7s} {'-':>9s}")
            continue
        transient_seconds += seconds
        total_microseconds += microseconds
        print(f"{name:60s} {seconds:8.0f} {microseconds:7.1f} {seconds / microseconds:9.1f}")
    if not found:
        print(f"no simulation log under {root}", file=sys.stderr)
        return 1
    if total_microseconds:
        print(f"{'total':60s} {total_seconds:8.0f} {total_microseconds:7.1f} {transient_seconds / total_microseconds:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
