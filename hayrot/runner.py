"""ngspice runs of the command benches."""

import math
import os
import pathlib
import re
import subprocess
import sys

from .waves import read_waves

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The same start-up as signoff's own runs, with the configuration's xtrtol,
# since the sequencer's XSPICE bridges otherwise cut trtol to 1
SPICEINIT = """* ngspice start-up of the command benches' own runs
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set xtrtol=10
"""

# ngspice can stop on these and still exit 0
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|run simulation\(s\) aborted",
                      re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def with_code(lines, code, name):
    """A deck's lines with its one .param code line set to a trim code."""
    code_lines = [index for index, line in enumerate(lines) if re.match(r"^\.param\s+code\s*=", line, re.IGNORECASE)]
    if len(code_lines) != 1:
        raise BenchError(f"{name} must set the code on exactly one .param line")
    lines = list(lines)
    lines[code_lines[0]] = f".param code={code}"
    return lines


def deck_text(bench, header, netlist, code, folder, overrides=None):
    """A run deck: signoff's header and cells around one of the project's decks."""
    lines = pathlib.Path(ROOT / bench).read_text().splitlines()
    title, body = lines[0], with_code(lines[1:], code, bench)
    text = [title, f".include {header}"]
    if overrides:
        # Later .temp and .param lines win over the header's
        temp, vdd = overrides
        text += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    text.append(f".include {netlist}")
    text += expanded(body, ROOT, folder)
    return "\n".join(text) + "\n"


INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
ROOT_PATH = re.compile(r"\$ROOT/([^\"\s\]]+)")


def expanded(lines, base, folder):
    """Lines with the project's includes inlined and $ROOT paths made local.

    signoff does this for deck benches only. An included file's relative
    includes count from its own folder. Any other $ROOT path, such as the
    sequencer's Icarus image, is linked into the run folder under a lowercase
    name, since ngspice lowercases model parameters.
    """
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            target = match.group(1).replace("$ROOT", str(ROOT))
            path = pathlib.Path(target) if pathlib.Path(target).is_absolute() else base / target
            if not path.is_file():
                raise BenchError(f"included file {path} is missing")
            result += expanded(path.read_text().splitlines(), path.parent, folder)
            continue
        result.append(ROOT_PATH.sub(lambda found: local_link(found.group(1), folder), line))
    return result


def local_link(relative, folder):
    """A link in the run folder to a file of the project, named in lowercase."""
    target = ROOT / relative
    if not target.is_file():
        raise BenchError(f"{target} is missing; build it first (make rtl)")
    link = folder / target.name.lower()
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(target)
    return f"./{link.name}"


def run_ngspice(folder, name, text, bench="response"):
    """Run one deck in the bench's folder and return its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    print(f"{bench}: running {deck.name}, log in {log.name}", flush=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    match = FAILURES.search(output)
    if result.returncode != 0 or match:
        reason = match.group(0).strip() if match else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name} failed ({reason}); see {log}")
    return output


def simulate(folder, name, text, data, bench="response"):
    """Run one deck in the bench's folder and read its waves."""
    (folder / data).unlink(missing_ok=True)
    output = run_ngspice(folder, name, text, bench)
    try:
        return read_waves(folder / data), output
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}.sp: {error}") from None


def printed(output, name):
    """The one finite value that a deck printed as 'name = number'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the deck printed {name} = {found[0]}, not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"the deck printed {name} = {found[0]}")
    return value


def check_conditions(output, waves, temp, vdd, deck):
    """The run's temperature and supply are the ones asked for."""
    temps = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)}
    if temps != {float(temp)}:
        raise BenchError(f"{deck} ran at {sorted(temps)} C, not {temp:g} C")
    supply = waves["v(vdd)"][-1]
    if abs(supply - vdd) > 1e-3:
        raise BenchError(f"{deck} ran at {supply:.4g} V, not {vdd:g} V")


def print_groups(bench, groups, errors=(ValueError, BenchError)):
    """Print each group's figures on its own, so one failure does not hide the rest; True if any failed."""
    failed = False
    for group in groups:
        try:
            values = group()
        except errors as error:
            print(f"{bench}: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
    return failed


def command_main(bench, run, names, errors=(BenchError,)):
    """Entry of a command bench: signoff's variables checked, then run(environment)."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"{bench}: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        return run(os.environ)
    except errors as error:
        print(f"{bench}: {error}", file=sys.stderr, flush=True)
        return 1
