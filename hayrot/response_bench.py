"""Response command bench: trim as the tester does, then judge the trimmed part.

Run by signoff with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP
and SIGNOFF_VDD set:
    python3 -m hayrot.response_bench
"""

import math
import os
import pathlib
import re
import subprocess
import sys

from . import charge, figures, plan, trim
from .response import bandwidth_mhz, peaking_db, response, shape
from .tones import fit_tones, gains, to_db
from .waves import at, held, read_waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTER_TEMP = 27.0
TESTER_VDD = 1.8

TRIM_TONES = (plan.TIMING["trim_tone"],) + plan.RESPONSE_TONES
TRIM_TONE_WINDOW = plan.window("trim", "tone_start", "tone_stop")
TRIM_MINUS_WINDOW = plan.window("trim", "minus_start", "stop")

# The tester measures a settled part. Drift left in the tone window passes into
# the 100 kHz gain, which sets the trim, and cannot be fitted beside it. The charge
# equations put G(100k) within -0.02 to +0.07 dB of the DC gain for GFB from 0.6
# to 1.5 times nominal at every code, so a trim run whose 100 kHz gain lies
# further than this from its DC gain has not settled and is refused.
TRIM_SETTLED_DB = 0.15

# The same start-up as signoff's own runs, with the configuration's xtrtol,
# since the sequencer's XSPICE bridges otherwise cut trtol to 1
SPICEINIT = """* ngspice start-up of the command benches' own runs
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set xtrtol=7
"""

# ngspice can stop on these and still exit 0
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|run simulation\(s\) aborted",
                      re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def trim_run_figures(waves):
    """Shape of a trim run: the tone set on +DC, then a -DC window."""
    tone_times, tone_outputs = held(waves, "v(holdp)", "v(holdn)", *TRIM_TONE_WINDOW)
    tone_inputs = at(waves, "v(sigp)", "v(sign)", tone_times)
    minus_times, minus_outputs = held(waves, "v(holdp)", "v(holdn)", *TRIM_MINUS_WINDOW)
    minus_inputs = at(waves, "v(sigp)", "v(sign)", minus_times)

    # DC gain from the tone fit's constant against the -DC window, so offset cancels
    input_level, _ = fit_tones(tone_times, tone_inputs, TRIM_TONES)
    output_level, _ = fit_tones(tone_times, tone_outputs, TRIM_TONES)
    step = input_level - minus_inputs.mean()
    if step < plan.RESPONSE_DC:
        raise ValueError(f"the input steps by {step * 1e3:.3g} mV from the tone window to -DC, not 2 x DC")
    dc = (output_level - minus_outputs.mean()) / step
    if dc <= 0:
        raise ValueError(f"DC gain is {dc:.3g}: the output is inverted or dead")

    tone_gains = gains(tone_times, tone_inputs, tone_outputs, TRIM_TONES)
    frequencies, relative = shape(dc, tone_gains)
    return {
        "low_tone_excess_db": float(to_db(tone_gains[trim.LOW_HZ] / dc)),
        "gain_dc_db": float(to_db(dc)),
        "peaking_db": peaking_db(frequencies, relative),
        "bw_3db_mhz": bandwidth_mhz(frequencies, relative),
        "rejection_db": float(-to_db(tone_gains[plan.REJECTION_TONE] / dc)),
        "gain_100k_db": float(to_db(tone_gains[trim.LOW_HZ])),
        "gain_800k_db": float(to_db(tone_gains[trim.HIGH_HZ])),
    }, dc, tone_gains


def deck_text(bench, header, netlist, code, folder, overrides=None):
    """A run deck: signoff's header and cells around one of the project's decks."""
    lines = pathlib.Path(ROOT / bench).read_text().splitlines()
    title, body = lines[0], lines[1:]
    code_lines = [index for index, line in enumerate(body) if re.match(r"^\.param\s+code\s*=", line, re.IGNORECASE)]
    if len(code_lines) != 1:
        raise BenchError(f"{bench} must set the code on exactly one .param line")
    body[code_lines[0]] = f".param code={code}"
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


def run(environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    temp = float(environment["SIGNOFF_TEMP"])
    vdd = float(environment["SIGNOFF_VDD"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Trim run at the tester's conditions, default code
    print(f"response: trim run at {TESTER_TEMP:g} C, {TESTER_VDD:g} V, code {charge.DEFAULT_CODE}", flush=True)
    text = deck_text("benches/trim.sp", header, netlist, charge.DEFAULT_CODE, folder, (TESTER_TEMP, TESTER_VDD))
    waves, output = simulate(folder, "trim_run", text, "trim.dat")
    check_conditions(output, waves, TESTER_TEMP, TESTER_VDD, "trim_run.sp")
    try:
        untrimmed, _, _ = trim_run_figures(waves)
    except ValueError as error:
        raise BenchError(f"trim run: {error}") from None
    print(f"peaking_untrimmed_db = {untrimmed['peaking_db']:.6g}", flush=True)
    print(f"trim_settling_db = {untrimmed['low_tone_excess_db']:.6g}", flush=True)
    if abs(untrimmed["low_tone_excess_db"]) > TRIM_SETTLED_DB:
        raise BenchError(f"the trim run has not settled: its 100 kHz gain lies {untrimmed['low_tone_excess_db']:+.3f} dB "
                         f"from its DC gain, beyond {TRIM_SETTLED_DB:g} dB, so its gains are no tester "
                         "measurement; no code chosen")

    # Trim procedure on the gains as a tester file
    tester_file = folder / "tester.csv"
    trim.write_gains(tester_file, {charge.DEFAULT_CODE: {trim.LOW_HZ: untrimmed["gain_100k_db"],
                                                         trim.HIGH_HZ: untrimmed["gain_800k_db"]}})
    try:
        code = trim.trim(tester_file, report=lambda line: print(f"response: trim: {line}", flush=True))
    except trim.TrimError as error:
        raise BenchError(f"trim: {error}; no code chosen") from None
    print(f"trim_code = {code}", flush=True)

    # Judged run at the corner's own conditions with that code
    print(f"response: judged run at {temp:g} C, {vdd:g} V, code {code}", flush=True)
    text = deck_text("benches/response.sp", header, netlist, code, folder)
    waves, output = simulate(folder, "response_run", text, "response.dat")
    check_conditions(output, waves, temp, vdd, "response_run.sp")

    # Each group on its own, so one failure does not hide the rest
    failed = False
    groups = [
        lambda: response(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW, plan.RESPONSE_TONE_WINDOW),
        lambda: {"wakeup_us": figures.wakeup_us(waves, plan.RESPONSE_PD[1], plan.RESPONSE_FINAL_WINDOW)},
        lambda: {"power_mw": printed(output, "power_mw")},
    ]
    for group in groups:
        try:
            values = group()
        except (ValueError, BenchError) as error:
            print(f"response: {error}", file=sys.stderr, flush=True)
            failed = True
            continue
        for name, value in values.items():
            print(f"{name} = {value:.6g}", flush=True)
    return 1 if failed else 0


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"response: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        return run(os.environ)
    except BenchError as error:
        print(f"response: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
