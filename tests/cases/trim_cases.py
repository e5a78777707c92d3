"""Write the synthetic tester files of the trim tests.

    python3 tests/cases/trim_cases.py
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from hayrot import charge  # noqa: E402

FOLDER = pathlib.Path(__file__).resolve().parent
HEADER = "# Synthetic tester file written by tests/cases/trim_cases.py from hayrot/charge.py\n"
LOW, HIGH = 100e3, 800e3


def gains(scale, code):
    filt = charge.part(scale, code)
    return charge.gain_db(filt, LOW), charge.gain_db(filt, HIGH)


def rows(scale, codes, extra=()):
    lines = []
    for code in codes:
        low, high = gains(scale, code)
        lines.append(f"{code},{LOW:.0f},{low:.4f}")
        lines.append(f"{code},{HIGH:.0f},{high:.4f}")
    lines.extend(extra)
    return lines


def write(name, note, lines, header="code,frequency_hz,gain_db"):
    text = HEADER + f"# {note}\n" + header + "\n" + "".join(line + "\n" for line in lines)
    (FOLDER / f"trim_{name}.csv").write_text(text)
    print(f"wrote tests/cases/trim_{name}.csv")


def main():
    # Parts at the default code
    for scale in (0.77, 0.85, 1.0, 1.25):
        write(f"part_{round(scale * 100):03d}", f"GFB {scale} times tt, default code", rows(scale, [8]))

    # Parts measured at more than one code, with a tone the trim ignores
    write("codes_077", "GFB 0.77 times tt, codes 8 and 12, plus 200 kHz",
          rows(0.77, [8, 12], extra=["8,200000,11.9000"]))
    write("codes_125", "GFB 1.25 times tt, codes 4, 8 and 12", rows(1.25, [4, 8, 12]))

    # Columns in another order, named in the header
    low, high = gains(1.0, 8)
    write("reordered", "GFB 1.0 times tt, columns in another order",
          [f"{low:.4f},8,100000", f"{high:.4f},8,800000"], header="gain_db,code,frequency_hz")

    # Faults: swapped, inverted and doubled gains
    low, high = gains(0.85, 8)
    write("swapped_gains", "GFB 0.85 times tt, the two gains swapped",
          [f"8,100000,{high:.4f}", f"8,800000,{low:.4f}"])
    low, high = gains(1.0, 8)
    write("inverted", "GFB 1.0 times tt, ratio inverted", [f"8,100000,{low:.4f}", f"8,800000,{2 * low - high:.4f}"])
    write("doubled", "GFB 1.0 times tt, 800 kHz gain doubled", [f"8,100000,{low:.4f}", f"8,800000,{high + 6.0206:.4f}"])

    # Faults: columns swapped under the standard header, a garbled line, a missing row
    write("swapped_columns", "GFB 1.0 times tt, gain and frequency swapped under the header",
          [f"8,{low:.4f},100000", f"8,{high:.4f},800000"])
    write("garbled", "GFB 1.0 times tt, one garbled line", [f"8,100000,{low:.4f}", f"8,800000,{high:.4f}x"])
    write("no_800k", "GFB 1.0 times tt, no 800 kHz row", [f"8,100000,{low:.4f}", f"8,400000,{low:.4f}"])
    write("short_line", "GFB 1.0 times tt, a line with a field missing", [f"8,100000,{low:.4f}", f"8,800000"])
    write("code_16", "a code outside 0 to 15", [f"16,100000,{low:.4f}", f"16,800000,{high:.4f}"])
    write("header_only", "no measurements", [])

    # Faults: gains in V/V, a negative frequency, a gain that is not finite
    write("volts_per_volt", "GFB 1.0 times tt, gains in V/V", [f"8,100000,{10 ** (low / 20):.4f}",
                                                             f"8,800000,{10 ** (high / 20):.4f}"])
    write("negative_frequency", "GFB 1.0 times tt, a row at -800 kHz",
          [f"8,100000,{low:.4f}", f"8,800000,{high:.4f}", f"8,-800000,{high:.4f}"])
    write("not_finite", "GFB 1.0 times tt, a gain that is not a finite number", [f"8,100000,{low:.4f}", "8,800000,nan"])


if __name__ == "__main__":
    main()
