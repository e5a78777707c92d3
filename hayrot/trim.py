"""Production trim from the tester's gains.

    python3 -m hayrot.trim MEASUREMENTS.csv
"""

import csv
import math
import sys

from . import charge

LOW_HZ = 100e3
HIGH_HZ = 800e3
COLUMNS = ("code", "frequency_hz", "gain_db")

# Measured slopes further than this factor from the model's are not believed
SLOPE_FACTOR = 3.0

# Tester repeatability, added to each side of the corners' window
WINDOW_MARGIN_DB = 0.05

# Gain window at 100 and 800 kHz: the specification's 9 to 15 dB DC gain
# widened by 3 dB. Real parts give 8.4 to 14.0 dB there: DC gain 10.44 to
# 11.87 dB at tt, 0.8 dB more for a GIN raised to 12 dB, moved -2.0 to
# +1.35 dB by the codes and the corners' GFB (charge equations). A gain written
# in V/V, 2.8 to 5.6 for a part within the specification, falls below it.
GAIN_WINDOW_DB = (6.0, 18.0)

# A tester file holds a few dozen short lines; these bounds catch a wrong
# file before much of it is read, and still fit a sweep of 16 codes by
# hundreds of tones
MAX_LINES = 10_000
MAX_LINE_CHARS = 1_000


class TrimError(Exception):
    pass


def read_gains(path):
    """Gains in dB at the two trim frequencies, by code."""
    try:
        # utf-8-sig drops the byte-order mark that spreadsheets write
        with open(path, newline="", encoding="utf-8-sig") as handle:
            return parse_lines(path, numbered_lines(path, handle))
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path} is not UTF-8 text; save it as a plain CSV file") from None


def numbered_lines(path, handle):
    """Lines with their numbers, read one at a time within the bounds."""
    number = 0
    while True:
        # Room for the line ending, so that a long line shows as one
        line = handle.readline(MAX_LINE_CHARS + 2)
        if not line:
            return
        number += 1
        line = line.rstrip("\r\n")
        if len(line) > MAX_LINE_CHARS:
            raise TrimError(f"{path}:{number}: line longer than {MAX_LINE_CHARS} characters; "
                            "is this the tester's gain file?")
        if number > MAX_LINES:
            raise TrimError(f"{path} has more than {MAX_LINES} lines; is this the tester's gain file?")
        yield number, line


def parse_lines(path, lines):
    """Gains by code from numbered lines, stopping at the first bad one."""
    # Drop comments and blank lines
    rows = ((number, line) for number, line in lines
            if line.strip() and not line.lstrip().startswith("#"))

    # Header by name, so the columns may come in any order
    header_number, header_line = next(rows, (None, None))
    if header_number is None:
        raise TrimError(f"{path} holds no measurements")
    header = [name.strip().lower() for name in next(csv.reader([header_line]))]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise TrimError(f"{path}:{header_number}: header lacks {', '.join(missing)} (wants {','.join(COLUMNS)})")
    if len(set(header)) != len(header):
        raise TrimError(f"{path}:{header_number}: a column name repeats")
    index = {name: header.index(name) for name in COLUMNS}

    gains = {}
    for number, line in rows:
        fields = [field.strip() for field in next(csv.reader([line]))]
        if len(fields) != len(header):
            raise TrimError(f"{path}:{number}: {len(fields)} fields for {len(header)} columns")
        try:
            code_value = float(fields[index["code"]])
            frequency = float(fields[index["frequency_hz"]])
            gain = float(fields[index["gain_db"]])
        except ValueError:
            raise TrimError(f"{path}:{number}: a field is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (code_value, frequency, gain)):
            raise TrimError(f"{path}:{number}: a field is not finite: {line.strip()!r}")
        if code_value != int(code_value) or int(code_value) not in charge.CODES:
            raise TrimError(f"{path}:{number}: code {fields[index['code']]} is not an integer from 0 to 15")
        if frequency <= 0:
            raise TrimError(f"{path}:{number}: frequency {fields[index['frequency_hz']]} Hz is not positive")

        # Rows at other frequencies are the tester's own
        label = label_of(frequency)
        if label is None:
            continue
        low, high = GAIN_WINDOW_DB
        if not low <= gain <= high:
            raise TrimError(f"{path}:{number}: gain {fields[index['gain_db']]} at {label / 1e3:g} kHz is outside "
                            f"{low:g} to {high:g} dB, the range of every part; write gains in dB, not V/V")
        code = int(code_value)
        if label in gains.setdefault(code, {}):
            raise TrimError(f"{path}:{number}: a second {label / 1e3:g} kHz gain at code {code}")
        gains[code][label] = gain
    if not gains:
        raise TrimError(f"{path} has no row at {LOW_HZ / 1e3:g} or {HIGH_HZ / 1e3:g} kHz (columns swapped?)")
    return gains


def label_of(frequency):
    for label in (LOW_HZ, HIGH_HZ):
        if abs(frequency - label) <= 1e-6 * label:
            return label
    return None


def ratios_db(gains):
    """G(800k)/G(100k) in dB by code; every code needs both gains."""
    if charge.DEFAULT_CODE not in gains:
        raise TrimError(f"no gains at the default code {charge.DEFAULT_CODE}")
    ratios = {}
    for code, pair in sorted(gains.items()):
        for label in (LOW_HZ, HIGH_HZ):
            if label not in pair:
                raise TrimError(f"no {label / 1e3:g} kHz row at code {code}")
        ratios[code] = pair[HIGH_HZ] - pair[LOW_HZ]
    return ratios


def choose_code(ratios, report=print):
    """Code whose predicted ratio lies closest to the target."""
    target = charge.target_ratio_db()

    # Each ratio must lie where the corners can put it
    for code, ratio in ratios.items():
        low, high = charge.ratio_window_db(code)
        low, high = low - WINDOW_MARGIN_DB, high + WINDOW_MARGIN_DB
        if not low <= ratio <= high:
            raise TrimError(f"ratio {ratio:+.3f} dB at code {code} is outside {low:+.3f} to {high:+.3f} dB, "
                            "the window of the process corners (gains swapped, inverted or scaled?)")

    # Model slope, or the measured ones between neighbouring codes
    codes = sorted(ratios)
    model_slope = charge.code_slope_db()
    segments = []
    for first, second in zip(codes, codes[1:]):
        slope = (ratios[second] - ratios[first]) / (second - first)
        if not model_slope / SLOPE_FACTOR <= slope <= model_slope * SLOPE_FACTOR:
            raise TrimError(f"measured slope {slope:+.3f} dB per code from code {first} to {second} is implausible "
                            f"against the model's {model_slope:.3f} dB")
        segments.append((first, second, slope))

    def predicted(code):
        if not segments:
            return ratios[charge.DEFAULT_CODE] + model_slope * (code - charge.DEFAULT_CODE)
        # Interpolate inside the measured codes, extend the end segments outside
        first, _, slope = next((s for s in segments if code <= s[1]), segments[-1])
        return ratios[first] + slope * (code - first)

    default = ratios[charge.DEFAULT_CODE]
    report(f"ratio at code {charge.DEFAULT_CODE}: {default:+.3f} dB, target {target:+.3f} dB")
    if segments:
        report("slopes " + ", ".join(f"{s:.3f}" for *_, s in segments) + " dB per code, measured over codes "
               + ", ".join(str(c) for c in codes))
    else:
        report(f"slope {model_slope:.3f} dB per code, from the charge equations")

    # Closest code, searched well beyond 0 to 15 so that an end code is never taken by default
    candidates = range(-64, 80)
    code = min(candidates, key=lambda c: (abs(predicted(c) - target), c))
    if code not in charge.CODES:
        raise TrimError(f"the target needs code {code}, outside 0 to 15")
    report(f"predicted ratio at code {code}: {predicted(code):+.3f} dB")
    return code


def trim(path, report=print):
    gains = read_gains(path)
    ratios = ratios_db(gains)
    report(f"read {path}: gains at codes {', '.join(str(c) for c in sorted(ratios))}")
    return choose_code(ratios, report)


def write_gains(path, gains_by_code):
    """Write a tester file from {code: {frequency: gain_db}}."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for code, pairs in sorted(gains_by_code.items()):
            for frequency, gain in sorted(pairs.items()):
                writer.writerow([code, f"{frequency:.0f}", f"{gain:.4f}"])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        code = trim(argv[0], report=lambda line: print(f"trim: {line}", file=sys.stderr))
    except TrimError as error:
        print(f"trim: error: {error}; no code chosen", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
