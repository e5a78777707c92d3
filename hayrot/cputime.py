"""Table the CPU time of every bench run under a sign-off build folder.

    python3 -m hayrot.cputime build/signoff
    python3 -m hayrot.cputime --total TIMES_FILE
"""

import pathlib
import re
import sys

from .plan import TIMING, spice_number

# CPU budget of a whole CI run
BUDGET_MINUTES = 180.0

TIMES_LINE = re.compile(r"^\s*(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s\s*$")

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
        yield name, (float(analysis[-1]) if analysis else None), (stop_us(stop[0], deck.parent) if stop else None)


def stop_us(text, folder):
    """Stop time of a .tran line in us: plain, a timing parameter, or a parameter of the run folder's includes."""
    if not text.startswith("{"):
        return 1e6 * spice_number(text)
    name = text.strip("{}").lower()
    if name in TIMING:
        return 1e6 * TIMING[name]
    # the model bench writes the clocked run's stop beside its deck
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
    for include in sorted(pathlib.Path(folder).glob("*.spice")):
        found = pattern.findall(include.read_text(errors="replace"))
        if found:
            return 1e6 * spice_number(found[-1])
    raise ValueError(f"the stop time {text} of a deck in {folder} is neither a timing parameter nor set beside it")


def total_minutes(text):
    """User and system time of a shell and its children, from the two lines of bash's times."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise ValueError(f"times printed {len(lines)} lines, not 2")
    seconds = 0.0
    for line in lines:
        match = TIMES_LINE.match(line)
        if not match:
            raise ValueError(f"unreadable times line {line!r}")
        minutes_user, seconds_user, minutes_system, seconds_system = match.groups()
        seconds += 60 * (int(minutes_user) + int(minutes_system)) + float(seconds_user) + float(seconds_system)
    return seconds / 60


def report_total(path):
    try:
        minutes = total_minutes(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        print(f"cputime: {path}: {error}", file=sys.stderr)
        return 1
    verdict = "within" if minutes <= BUDGET_MINUTES else "over"
    print(f"ci_cpu_minutes = {minutes:.1f} ({verdict} the budget of {BUDGET_MINUTES:g} CPU minutes)")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[0] == "--total":
        return report_total(argv[1])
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
