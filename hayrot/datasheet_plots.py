"""Datasheet plots from a signoff run."""

import argparse
import csv
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import numpy as np

from . import plan
from .figures import wakeup_us
from .plot import BANDWIDTH_WINDOW_MHZ, PEAKING_MAX_DB, REJECTION_MIN_DB, printed, source
from .response import bandwidth_mhz, dc_gain, natural_spline, peaking_db, shape
from .tones import gains, to_db
from .waves import at, held, read_waves

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}
NOISE_RUN = "ss_temp_85"
NOISE_LIMIT_NV = 25.0
WAKEUP_MAX_US = 3.0
WAKEUP_TOLERANCE = 0.01

# Figure size in pixels at 100 dpi
WIDTH, HEIGHT, DPI = 640, 400, 100
GENERATOR = "hayrot/datasheet_plots.py"
PLOTS = ("response_corners", "trim_codes", "wakeup", "noise_breakdown", "caparray_layout")

# Noise sources of the model bench in the datasheet's words
NOISE_SOURCES = {
    "gfb": "GFB and its tails",
    "gin_white": "GIN, white",
    "gin_flicker": "GIN, flicker",
    "resets": "Resets and transfers (kT/C)",
    "shifters": "Level-shifter refreshes (kT/C)",
}

# Margin around the array's bounding box in the layout plot
LAYOUT_MARGIN = 0.03


class MissingInput(Exception):
    pass


def report(line):
    print(f"datasheet_plots: {line}", flush=True)


def required(path, what):
    """A file or folder that must exist, or a clear error naming it."""
    if not path.exists():
        raise MissingInput(f"{what} {path} is missing")
    return path


def plain_path(path):
    """A path as the project names it, never a machine's folder."""
    path = pathlib.Path(path)
    try:
        return path.resolve().relative_to(ROOT).as_posix()
    except ValueError:
        pass
    parts = path.resolve().parts
    if "build" in parts:
        return pathlib.PurePosixPath(*parts[len(parts) - 1 - parts[::-1].index("build"):]).as_posix()
    return path.name


def noise_name(name):
    return NOISE_SOURCES.get(name, name.replace("_", " "))


def logged(path):
    """Every 'name = number' line of a command log, the last value of each name."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.MULTILINE):
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} = {value} is not a number") from None
    return values


def array_source(folders):
    """What the runs simulated, in the words of a caption."""
    sources = {source(folder) for folder in folders}
    if sources == {"schematic, extracted array"}:
        return "schematic with the extracted array"
    if sources == {"schematic"}:
        return "schematic, array not extracted"
    return "schematic, array extracted in some runs only"


class Run:
    """A signoff output folder, its files read once."""

    def __init__(self, root, label):
        self.root = required(pathlib.Path(root), "run folder")
        self.label = label or plain_path(self.root)
        self.waves = {}
        self.values = None

    def response_folder(self, corner):
        return required(self.root / "spec" / "response" / corner, "response run folder")

    def judged_waves(self, corner):
        if corner not in self.waves:
            path = required(self.response_folder(corner) / "response.dat", "judged response run")
            report(f"reading {path}")
            self.waves[corner] = read_waves(path)
        return self.waves[corner]

    def judged_conditions(self, corner):
        log = required(self.response_folder(corner) / "command.log", "command log")
        found = re.findall(r"judged run at (\S+) C, (\S+) V, code (\d+)", log.read_text(errors="replace"))
        if not found:
            raise MissingInput(f"{log} does not state the judged run's temperature, supply and code")
        temperature, supply, code = found[-1]
        return f"{corner}, {temperature} C, {supply} V, code {code}"

    def value(self, row, where):
        """A figure of values.csv."""
        if self.values is None:
            path = required(self.root / "spec" / "values.csv", "table of figures")
            with open(path, newline="") as handle:
                self.values = list(csv.DictReader(handle))
        for line in self.values:
            if line.get("row") == row and line.get("where") == where:
                return float(line["value"])
        raise MissingInput(f"{self.root / 'spec' / 'values.csv'} has no {row} row at {where}")


def new_figure(**options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(WIDTH / DPI, HEIGHT / DPI), dpi=DPI, **options)


def save(figure, target, caption):
    """Write a figure with its caption and generator, and check its size."""
    import matplotlib.pyplot as plt
    figure.text(0.01, 0.01, f"{caption}\nMade by {GENERATOR}", fontsize=6, color="grey", va="bottom")
    figure.savefig(target, dpi=DPI, metadata={"Software": GENERATOR})
    plt.close(figure)
    size = target.stat().st_size
    report(f"wrote {target}, {size // 1024} kB")


def response_corners(run, target):
    """Trimmed response of the judged runs against the windows."""
    figure, (passband, whole) = new_figure(ncols=2, gridspec_kw={"width_ratios": [1.2, 1]})
    folders = []
    for corner in CORNERS:
        folders.append(run.response_folder(corner))
        waves = run.judged_waves(corner)
        conditions = run.judged_conditions(corner)

        # Fit the tones against the DC gain
        dc = dc_gain(waves, plan.RESPONSE_PLUS_WINDOW, plan.RESPONSE_MINUS_WINDOW)
        times, outputs = held(waves, "v(holdp)", "v(holdn)", *plan.RESPONSE_TONE_WINDOW)
        tone_gains = gains(times, at(waves, "v(sigp)", "v(sign)", times), outputs, plan.RESPONSE_TONES)
        frequencies, relative = shape(dc, tone_gains)
        rejection = float(-to_db(tone_gains[plan.REJECTION_TONE] / dc))
        peaking = peaking_db(frequencies, relative)
        bandwidth = bandwidth_mhz(frequencies, relative)
        report(f"{conditions}: peaking {peaking:.3f} dB, -3 dB at {bandwidth:.3f} MHz, "
               f"rejection {rejection:.1f} dB")

        # Draw the curve and the fitted tones
        grid = np.linspace(0, frequencies[-1], 300)
        curve = natural_spline(frequencies, relative, grid)
        colour = COLOURS[corner]
        for axes in (passband, whole):
            axes.plot(grid[1:] / 1e6, curve[1:], color=colour,
                      label=f"{conditions}\n{peaking:.2f} dB, {bandwidth:.3f} MHz, {rejection:.1f} dB"
                      if axes is whole else None)
            axes.plot(frequencies[1:] / 1e6, relative[1:], "o", color=colour, markersize=3)
        whole.plot([plan.REJECTION_TONE / 1e6], [-rejection], "s", color=colour, markersize=4)

    # Draw the windows
    passband.plot([0, plan.PEAKING_BAND / 1e6], [PEAKING_MAX_DB] * 2, color="tab:red", linewidth=1.5,
                  label="peaking limit to 0.8 MHz")
    passband.plot(BANDWIDTH_WINDOW_MHZ, [-3, -3], color="tab:red", linewidth=4, alpha=0.5,
                  label="-3 dB within 0.85 to 1.2 MHz")
    whole.plot([7, 13], [-REJECTION_MIN_DB] * 2, color="tab:red", linestyle="--", linewidth=1.5)
    whole.annotate("at most -50 dB at 10 MHz", (7, -REJECTION_MIN_DB + 2), fontsize=6, color="tab:red",
                   ha="right")

    passband.set_xlim(0, 1.5)
    passband.set_ylim(-6, 2)
    whole.set_xscale("log")
    whole.set_xlim(0.1, 15)
    whole.set_ylim(-80, 5)
    for axes in (passband, whole):
        axes.grid(True, which="both", linewidth=0.3)
        axes.set_xlabel("Frequency (MHz)", fontsize=7)
        axes.set_ylabel("Gain relative to DC (dB)", fontsize=7)
        axes.tick_params(labelsize=7)
    passband.legend(fontsize=6, loc="lower left")
    whole.legend(fontsize=5.5, loc="lower left", title="peaking, -3 dB, rejection", title_fontsize=5.5)
    import matplotlib.ticker
    whole.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    figure.suptitle(f"Trimmed response at tt, ss and ff, {run.label}", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, target, f"Tone fits of the judged response runs (spec/response/<corner>/response.dat), "
                         f"{array_source(folders)}")


def trim_codes(run, target):
    """Chosen codes and the peaking before and after trim."""
    figure, (codes, peaking) = new_figure(ncols=2)
    chosen, before, after, folders = [], [], [], []
    for corner in CORNERS:
        folder = run.response_folder(corner)
        folders.append(folder)
        required(folder / "command.log", "command log")
        code = printed(folder, "trim_code")
        untrimmed = printed(folder, "peaking_untrimmed_db")
        for name, value in (("trim_code", code), ("peaking_untrimmed_db", untrimmed)):
            if value is None:
                raise MissingInput(f"{folder / 'command.log'} prints no {name}")
        chosen.append(int(code))
        before.append(untrimmed)
        after.append(run.value("peaking", corner))
        report(f"{corner}: code {int(code)}, peaking {untrimmed:.3f} dB before trim, {after[-1]:.3f} dB after")

    # Codes
    places = np.arange(len(CORNERS))
    bars = codes.bar(places, chosen, color=[COLOURS[corner] for corner in CORNERS])
    codes.bar_label(bars, fontsize=7)
    codes.axhline(8, color="grey", linestyle=":", linewidth=1, label="default code 8")
    codes.set_ylim(0, 15.9)
    codes.set_ylabel("TRIM code", fontsize=7)
    codes.set_title("Code chosen at 27 C, 1.8 V", fontsize=7)
    codes.legend(fontsize=6, loc="upper left")

    # Peaking
    width = 0.38
    peaking.bar(places - width / 2, before, width, color="lightgrey", edgecolor="grey",
                label="before trim, code 8, 27 C, 1.8 V")
    peaking.bar(places + width / 2, after, width, color=[COLOURS[corner] for corner in CORNERS],
                label="after trim, corner's own conditions")
    peaking.axhline(PEAKING_MAX_DB, color="tab:red", linestyle="--", linewidth=1.2, label="limit 1 dB")
    peaking.set_ylim(0, 1.3)
    peaking.set_ylabel("Peaking, DC to 0.8 MHz (dB)", fontsize=7)
    peaking.set_title("Peaking before and after trim", fontsize=7)
    peaking.legend(fontsize=6, loc="upper left")
    for axes in (codes, peaking):
        axes.set_xticks(places, CORNERS)
        axes.set_xlabel("Process corner", fontsize=7)
        axes.tick_params(labelsize=7)
        axes.grid(True, axis="y", linewidth=0.3)
    figure.suptitle(f"Trim at each process corner, {run.label}", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, target, f"Before trim: trim runs' command.log. After trim: values.csv of the judged runs. "
                         f"{array_source(folders).capitalize()}")


def wakeup(run, target):
    """Held output around power-down and wake-up."""
    figure, (output, error) = new_figure(nrows=2, sharex=True, gridspec_kw={"height_ratios": [1, 1]})
    release = plan.RESPONSE_PD[1]
    folders = []
    for corner in CORNERS:
        folders.append(run.response_folder(corner))
        waves = run.judged_waves(corner)
        conditions = run.judged_conditions(corner)

        # Measure the settling from PD release
        settled = wakeup_us(waves, release, plan.RESPONSE_FINAL_WINDOW)
        times, outputs = held(waves, "v(holdp)", "v(holdn)", plan.RESPONSE_PD[0] - 1e-6,
                              plan.RESPONSE_FINAL_WINDOW[1])
        final = outputs[times >= plan.RESPONSE_FINAL_WINDOW[0]].mean()
        report(f"{conditions}: wake-up {settled:.2f} us to within 1 % of {final * 1e3:.1f} mV")

        after = (times - release) * 1e6
        colour = COLOURS[corner]
        output.step(after, outputs * 1e3, where="post", color=colour, linewidth=1,
                    label=f"{conditions}: {settled:.2f} us")
        error.step(after, 100 * (outputs - final) / abs(final), where="post", color=colour, linewidth=1)
        error.axvline(settled, color=colour, linestyle=":", linewidth=1)

    # Mark power-down, the tolerance and the limit
    for axes in (output, error):
        axes.axvspan((plan.RESPONSE_PD[0] - release) * 1e6, 0, color="grey", alpha=0.25, linewidth=0)
        axes.axvline(WAKEUP_MAX_US, color="tab:red", linestyle="--", linewidth=1.2)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=7)
    error.axhspan(-100 * WAKEUP_TOLERANCE, 100 * WAKEUP_TOLERANCE, color="tab:green", alpha=0.2, linewidth=0)
    output.annotate("PD", ((plan.RESPONSE_PD[0] - release) * 1e6 / 2, 0), fontsize=6, ha="center")
    output.annotate("limit 3 us", (WAKEUP_MAX_US, 0), fontsize=6, color="tab:red", xytext=(3, 0),
                    textcoords="offset points")
    error.set_ylim(-5, 5)
    for axes in (output, error):
        axes.set_xlabel("Time from PD release (us)", fontsize=7)
        axes.xaxis.set_tick_params(labelbottom=True)
    output.set_ylabel("Held output (mV)", fontsize=7)
    error.set_ylabel("From final (%)", fontsize=7)
    output.legend(fontsize=6, loc="upper right")
    figure.suptitle(f"Wake-up from power-down, -50 mV DC input, {run.label}", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, target, f"Held ADC samples of the judged response runs, {array_source(folders)}; "
                         f"band: within 1 % of the final value")


def noise_breakdown(run, target):
    """Noise sources of the model's ss run at 85 C against the limit."""
    folder = required(run.root / "spec" / "model" / NOISE_RUN, "model run folder")
    log = required(folder / "command.log", "command log")
    values = logged(log)
    if "noise_nv" not in values:
        raise MissingInput(f"{log} prints no noise_nv")
    total = values["noise_nv"]
    sources = {name[len("noise_"):-len("_nv")]: value for name, value in values.items()
               if name.startswith("noise_") and name.endswith("_nv") and name != "noise_nv"}
    if not sources:
        raise MissingInput(f"{log} prints no noise_<source>_nv line")
    if total <= 0:
        raise ValueError(f"{log}: noise_nv = {total:g} is not positive")

    # The printed figures are rounded, so the squares need only match closely.
    squares = sum(value**2 for value in sources.values())
    if abs(squares / total**2 - 1) > 0.02:
        raise ValueError(f"{log}: the sources' squares add to {100 * squares / total**2:.1f} % of noise_nv squared")
    shares = sorted(((100 * value**2 / squares, name, value) for name, value in sources.items()), reverse=True)
    for share, name, value in shares:
        report(f"noise {name}: {value:.4g} nV/rtHz, {share:.1f} %")

    # Draw each source and the total against the limit
    rows = [(noise_name(name), value, f"{value:.3g} nV/rtHz, {share:.1f} % of the power")
            for share, name, value in shares]
    rows.append(("Total", total, f"{total:.3g} nV/rtHz"))
    figure, axes = new_figure()
    places = np.arange(len(rows))[::-1]
    bars = axes.barh(places, [value for _, value, _ in rows],
                     color=["tab:blue"] * len(shares) + ["dimgrey"])
    axes.bar_label(bars, [text for _, _, text in rows], fontsize=7, padding=2)
    axes.axvline(NOISE_LIMIT_NV, color="tab:red", linestyle="--", linewidth=1.2,
                 label=f"limit for the total, {NOISE_LIMIT_NV:g} nV/rtHz")
    axes.set_yticks(places, [name for name, _, _ in rows])
    axes.set_xlim(0, max(total, NOISE_LIMIT_NV) * 1.6)
    axes.set_xlabel("Input-referred noise, 100 kHz to 1 MHz (nV/rtHz)", fontsize=7)
    axes.set_ylabel("Source", fontsize=7)
    axes.tick_params(labelsize=7)
    axes.grid(True, axis="x", linewidth=0.3)
    axes.legend(fontsize=6, loc="lower right")
    axes.set_title(f"Noise at ss, 85 C: {total:.4g} nV/rtHz in all, {run.label}", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, target, f"Python model, run spec/model/{NOISE_RUN}, parameters from block runs on the "
                         f"{array_source([folder])}; the sources add in squares to the total")


def recorded_gds_hash(run):
    """The GDS hash that the run's report recorded, or None."""
    path = run.root / "report.json"
    if not path.exists():
        return None
    inputs = json.loads(path.read_text()).get("inputs", {})
    return inputs.get("build/layout/caparray.gds")


def caparray_layout(run, target, gds):
    """The array's layout, drawn by KLayout in its own Python."""
    gds = required(gds, "layout")
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    recorded = recorded_gds_hash(run)

    # A rebuilt GDS differs at least in its time stamps, so a mismatch is stated, not refused.
    if recorded is None:
        provenance = "not checked against a run"
    elif recorded == digest:
        provenance = "the GDS that the run simulated"
    else:
        provenance = "not byte-identical to the GDS that the run simulated"
        report(f"warning: {gds} is {provenance} (report.json records another hash)")
    layout_python = os.environ.get("PYTHON_EXE")
    if not layout_python:
        raise MissingInput("PYTHON_EXE is not set; it must name a Python with KLayout's klayout module")

    # Render in KLayout's Python, which has no matplotlib, at the size of the axes
    def klayout(*arguments):
        result = subprocess.run([layout_python, "-m", "hayrot.datasheet_plots", *arguments],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise ValueError(f"KLayout did not draw {gds}: {(result.stderr or result.stdout).strip()}")
        return result.stdout

    def draw(width, height):
        with tempfile.TemporaryDirectory() as scratch:
            picture = pathlib.Path(scratch) / "layout.png"
            report(f"rendering {gds} with {layout_python}, {width} x {height} pixels")
            klayout("--render-layout", str(gds), str(picture), str(width), str(height))
            if not picture.exists():
                raise ValueError(f"KLayout wrote no picture of {gds}")
            import matplotlib.image
            return matplotlib.image.imread(picture)

    found = re.findall(r"^cell (\S+) (\S+) (\S+) (\S+)$", klayout("--layout-box", str(gds)), re.MULTILINE)
    if not found:
        raise ValueError(f"KLayout gave no bounding box of {gds}")
    cell = tuple(float(value) for value in found[-1])
    frame_layout(draw, cell, f"Capacitor array layout, {run.label}", target,
                 f"{plain_path(gds)}, drawn by layout/caparray.py, {provenance}.\n"
                 f"Its extraction (capacitance only) is simulated in every whole-filter run of the sign-off "
                 f"configuration")


def view_box(cell):
    """The cell's box with a margin, as left, bottom, right, top."""
    left, bottom, right, top = cell
    margin = LAYOUT_MARGIN * max(right - left, top - bottom)
    return left - margin, bottom - margin, right + margin, top + margin


def frame_layout(draw, cell, title, target, caption):
    """A layout picture on axes in micrometres, titled with the cell's size.

    draw(width, height) returns the picture of view_box(cell) at that size in pixels.
    """
    left, bottom, right, top = cell
    view = view_box(cell)
    figure, axes = new_figure()
    axes.set_xlim(view[0], view[2])
    axes.set_ylim(view[1], view[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=7)
    axes.set_ylabel("y (um)", fontsize=7)
    axes.tick_params(labelsize=7)
    axes.set_title(f"{title}\n{right - left:.1f} um x {top - bottom:.1f} um", fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 1))

    # One picture pixel to one figure pixel, so nothing is resampled
    figure.canvas.draw()
    extent = axes.get_window_extent()
    pixels = draw(max(1, round(extent.width)), max(1, round(extent.height)))
    axes.imshow(pixels, extent=(view[0], view[2], view[1], view[3]), interpolation="nearest", aspect="equal")
    axes.set_xlim(view[0], view[2])
    axes.set_ylim(view[1], view[3])
    save(figure, target, caption)


def layout_view(gds, colours=False):
    """A KLayout view of a GDS, every level shown, optionally in the kit's colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, 0)
    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours and properties.exists():
        view.load_layer_props(str(properties))
    view.max_hier()
    return view


def layout_box(gds):
    """Print the top cell's bounding box in micrometres."""
    view = layout_view(gds)
    box = view.active_cellview().cell.dbbox()
    print(f"cell {box.left:.4f} {box.bottom:.4f} {box.right:.4f} {box.top:.4f}")


def render_layout(gds, target, width, height):
    """Draw the view box of a GDS to a PNG with KLayout."""
    import klayout.db as db
    view = layout_view(gds, colours=True)
    cell = view.active_cellview().cell.dbbox()
    box = db.DBox(*view_box((cell.left, cell.bottom, cell.right, cell.top)))
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--layout-box"]:
        layout_box(argv[1])
        return 0
    if argv[:1] == ["--render-layout"]:
        render_layout(argv[1], argv[2], int(argv[3]), int(argv[4]))
        return 0
    parser = argparse.ArgumentParser(prog="python3 -m hayrot.datasheet_plots", description=__doc__)
    parser.add_argument("run_root", type=pathlib.Path, metavar="RUN_ROOT",
                        help="signoff output folder, such as build/signoff/hayrot")
    parser.add_argument("out_folder", type=pathlib.Path, metavar="OUT_FOLDER")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"any of {', '.join(PLOTS)} (all by default)")
    parser.add_argument("--label", help="the run's name in the titles (RUN_ROOT by default)")
    parser.add_argument("--gds", type=pathlib.Path,
                        help="the array's layout (RUN_ROOT/../../layout/caparray.gds by default)")
    arguments = parser.parse_args(argv)
    plots = arguments.plots or PLOTS
    unknown = [name for name in plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    gds = arguments.gds or arguments.run_root.parent.parent / "layout" / "caparray.gds"

    try:
        run = Run(arguments.run_root, arguments.label)
        arguments.out_folder.mkdir(parents=True, exist_ok=True)
        for name in plots:
            target = arguments.out_folder / f"{name}.png"
            report(f"plotting {target}")
            if name == "caparray_layout":
                caparray_layout(run, target, gds)
            else:
                globals()[name](run, target)
    except (MissingInput, OSError, ValueError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    report(f"done: {', '.join(plots)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
