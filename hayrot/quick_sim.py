"""Quick response at tt for make sim, with progress while it simulates.

    python3 -m hayrot.quick_sim CONFIG RUN_FOLDER OUT.png
"""

import pathlib
import re
import shutil
import subprocess
import sys
import time

from . import plot

BENCH = "quick"
PROGRESS = re.compile(r"^sim: ")
POLL_SECONDS = 2


def new_lines(path, seen):
    """Lines of a growing log past the first seen ones."""
    if not path.exists():
        return seen, []
    lines = path.read_text(errors="replace").splitlines()
    return len(lines), lines[seen:]


def simulate(config, folder):
    """Run signoff sim on the quick bench and echo the deck's progress lines."""
    shutil.rmtree(folder, ignore_errors=True)
    log = folder / "run.log"
    seen = 0
    process = subprocess.Popen(["signoff", "sim", str(config), BENCH, "--corner", "tt"])
    while process.poll() is None:
        time.sleep(POLL_SECONDS)
        seen, lines = new_lines(log, seen)
        for line in lines:
            if PROGRESS.match(line):
                print(line, flush=True)
    return process.returncode


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    config, folder, target = pathlib.Path(argv[0]), pathlib.Path(argv[1]), argv[2]
    if shutil.which("signoff") is None:
        print("quick_sim: signoff is not on PATH", file=sys.stderr)
        return 1
    status = simulate(config, folder)
    if status != 0:
        print(f"quick_sim: signoff sim failed with exit status {status}", file=sys.stderr)
        return 1
    return plot.main([str(folder), target])


if __name__ == "__main__":
    sys.exit(main())
