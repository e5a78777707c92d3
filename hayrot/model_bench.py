"""Model command bench.

Run by signoff with SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_TEMP set:
    python3 -m hayrot.model_bench
"""

import os
import pathlib
import re
import sys

import numpy as np

from . import charge, model
from .runner import SPICEINIT, BenchError, command_main, printed, run_ngspice, with_code

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

# Steps of the operating deck
INPUT_STEP = 0.1
CH4_STEP = 0.2

OPERATING = ("rst_v", "vcm_v", "icm_v", "iginn_v", "iginp_v", "ifbn_v", "ifbp_v", "ifbn2_v", "ifbp2_v", "icmn_v",
             "icmp_v")
GIN_GATES = ("gin_gn_p", "gin_gp_p", "gin_gn_n", "gin_gp_n")
GFB_GATES = ("gfb_gn1", "gfb_gn2", "gfb_gp1", "gfb_gp2")

# Largest relative error of the lone resistor's .noise against 4kTR
RESISTOR_NOISE_TOLERANCE = 0.1

# The loop's refresh pair joins CH1 in P1 and is emptied in P3 (spice/hayrot.spice)
CM_REFRESH_PERIODS = 5

# Clocked GFB grid: CH4 and CH1 levels, each held for three level-shifter
# periods after the shifters' start-up, its current read over the last one
CLOCKED_CH4 = tuple(round(-0.5 + 0.1 * step, 6) for step in range(11))
CLOCKED_CH1 = tuple(round(-0.45 + 0.075 * step, 6) for step in range(13))
CLOCKED_START = 3e-6
SHIFTER_PERIOD = 31.25e-9
CLOCKED_HOLD = 3 * SHIFTER_PERIOD
CLOCKED_EDGE = 1e-9


def block_deck(name, header, netlist, code=None):
    """One of the model's block decks behind signoff's header and cells, at a trim code if it has one."""
    lines = (DECKS / name).read_text().splitlines()
    body = lines[1:] if code is None else with_code(lines[1:], code, name)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def read_table(path, columns):
    """Columns of a wrdata file by name, with its scale first."""
    try:
        with open(path) as handle:
            header = [name.lower() for name in handle.readline().split()]
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path.name}: {error}") from None
    if not header or data.shape[0] < 2 or data.shape[1] != len(header):
        raise BenchError(f"{path.name}: {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: a value is not finite")
    table = {"scale": data[:, 0]}
    for column in columns:
        if column not in header:
            raise BenchError(f"{path.name} has no column {column}; it has {', '.join(header)}")
        table[column] = data[:, header.index(column)]
    return table


def header_without_klu(header, folder):
    """The header with KLU off, which .noise needs."""
    lines = pathlib.Path(header).read_text().splitlines()
    fixed = [re.sub(r"\bklu\b", "", line, flags=re.IGNORECASE) if line.lower().startswith(".option") else line
             for line in lines]
    path = folder / "header_noise.spice"
    path.write_text("\n".join(fixed) + "\n")
    return path


def run_operating(folder, header, netlist, code):
    """Operating point of the running blocks and the level shifters' gains."""
    output = run_ngspice(folder, "operating", block_deck("operating.sp", header, netlist, code), "model")
    values = {name: printed(output, name) for name in OPERATING + GIN_GATES + GFB_GATES}
    for gate in GIN_GATES:
        values[f"gain_{gate}"] = (printed(output, f"{gate}_step") - values[gate]) / INPUT_STEP
    for gate in GFB_GATES:
        values[f"gain_{gate}"] = (printed(output, f"{gate}_step") - values[gate]) / CH4_STEP
    loads = [(printed(output, f"load_{side}_step") - printed(output, f"load_{side}")) / (CH4_STEP / 2)
             for side in ("p", "n")]
    # the N side steps down, so both give current drawn per volt
    values["ch4_load"] = 0.5 * (loads[0] - loads[1])
    return values


def run_transconductors(folder, header, netlist, operating, code):
    """DC sweeps, CH1 loads and noise of GIN and GFB at the operating point."""
    forced = ["* Operating point of the model bench's operating deck"]
    forced += [f".param {name}={value:.9g}" for name, value in operating.items() if name != "ch4_load"]
    (folder / "forced.spice").write_text("\n".join(forced) + "\n")
    noise_header = header_without_klu(header, folder)
    deck = block_deck("transconductors.sp", noise_header, netlist, code)
    output = run_ngspice(folder, "transconductors", deck, "model")

    gin = read_table(folder / "gin_sweep.dat", ("i(vginp)", "i(vginn)", "v(x)", "v(y)"))
    gfb = read_table(folder / "gfb_sweep.dat", ("i(vgfbp)", "i(vgfbn)", "v(z)", "v(y)"))
    characteristics = {}
    for name, table, drive, meters in (("gin", gin, "v(x)", ("i(vginp)", "i(vginn)")),
                                       ("gfb", gfb, "v(z)", ("i(vgfbp)", "i(vgfbn)"))):
        sides = []
        for side, meter in zip((1.0, -1.0), meters):
            try:
                sides.append(model.characteristic(table[drive], side * table["v(y)"], table[meter]))
            except ValueError as error:
                raise BenchError(f"{name} sweep: {error}") from None
        print(f"model: {name} swept at {sides[0].currents.size} points a side, "
              f"{sides[0].drive[1] - sides[0].drive[0]:.3g} V steps of its input and "
              f"{sides[0].ch1[1] - sides[0].ch1[0]:.3g} V of CH1", flush=True)
        characteristics[name] = tuple(sides)

    loads = {name: printed(output, f"ch1_load_{name}") for name in ("gin", "gfb", "cm", "cm_joined")}
    for name, value in loads.items():
        if not 0 < value < 1e-12:
            raise BenchError(f"CH1 load of {name} is {value:.3g} F, outside 0 to 1 pF")
    # The loop's refresh pair takes what it holds on CH1 once a rotation
    emptied = loads.pop("cm_joined") - loads["cm"]
    if not 0 < emptied < 0.1e-12:
        raise BenchError(f"the loop's refresh pair holds {emptied:.3g} F on CH1, outside 0 to 0.1 pF")
    loads["cm_refresh"] = emptied / (CM_REFRESH_PERIODS * model.PERIOD)

    # Resistor check: res_high_po must make thermal noise
    resistance = printed(output, "rcheck_ohm")
    measured = printed(output, "rcheck_density")**2
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    expected = 4 * model.BOLTZMANN * (temperature + 273.15) * resistance
    ratio = measured / expected

    densities = {}
    for name in ("gin", "gfb"):
        table = read_table(folder / f"{name}_noise.dat", ("onoise_spectrum",))
        densities[name] = table["onoise_spectrum"]**2
        densities["frequency"] = table["scale"]
    return characteristics, loads, densities, ratio


def staircase(ch4_levels=CLOCKED_CH4, ch1_levels=CLOCKED_CH1, start=CLOCKED_START, hold=CLOCKED_HOLD):
    """PWL sources that visit every (CH4, CH1) level pair in turn, and the run's end.

    CH4 runs back and forth along each CH1 level, so no step is wider than
    one grid step; a full-range step stopped the run at ff.
    """
    times, drive, ch1 = [0.0], [0.0], [0.0]
    moment = start
    for row, ch1_level in enumerate(ch1_levels):
        for ch4_level in (ch4_levels if row % 2 == 0 else ch4_levels[::-1]):
            times += [moment, moment + CLOCKED_EDGE]
            drive += [drive[-1], ch4_level]
            ch1 += [ch1[-1], ch1_level]
            moment += hold
    def pwl(values):
        return " ".join(f"{time:.9g} {value:.9g}" for time, value in zip(times, values))
    return [f".param staircase_stop={moment:.9g}", f"vz z 0 pwl({pwl(drive)})", f"vy y 0 pwl({pwl(ch1)})"]


def level_averages(table, count, start=CLOCKED_START, hold=CLOCKED_HOLD, read=SHIFTER_PERIOD):
    """Mean of every column over the last shifter period of each held level, by level."""
    time = table["scale"]
    if time[-1] < start + count * hold - 1e-12:
        raise BenchError(f"the clocked run ends at {time[-1]:.4g} s, before its {count} levels")
    rows = []
    for level in range(count):
        first, last = start + (level + 1) * hold - read, start + (level + 1) * hold
        inside = (time > first) & (time < last)
        times = np.concatenate([[first], time[inside], [last]])
        rows.append({name: float(np.trapezoid(np.interp(times, time, values), times) / read)
                     for name, values in table.items() if name != "scale"})
    return rows


def clocked_gfb(gfb, rows):
    """GFB's swept characteristics with the difference that the clocked run finds, interpolated over its grid.

    Each level-shifter swap kicks GFB's gates, and the kick's current depends
    on the levels, which a DC sweep with its gates forced cannot show.
    """
    drive = np.array([row["v(z)"] for row in rows])
    ch1 = np.array([row["v(y)"] for row in rows])
    sides = []
    for side, sign, meter in ((gfb[0], 1.0, "i(vgfbp)"), (gfb[1], -1.0, "i(vgfbn)")):
        measured = np.array([row[meter] for row in rows])
        try:
            difference = model.characteristic(np.round(drive, 4), np.round(sign * ch1, 4),
                                              measured - side.current(drive, sign * ch1))
        except ValueError as error:
            raise BenchError(f"clocked GFB run: {error}") from None
        grid_drive, grid_ch1 = np.meshgrid(side.drive, side.ch1, indexing="ij")
        sides.append(model.Characteristic(side.drive, side.ch1,
                                          side.currents + difference.current(grid_drive, grid_ch1)))
    return tuple(sides)


def run_gfb_clocked(folder, header, netlist, gfb, code):
    """GFB's characteristics with the level shifters' swaps, from the clocked block run."""
    (folder / "staircase.spice").write_text("\n".join(staircase()) + "\n")
    run_ngspice(folder, "gfb_clocked", block_deck("gfb_clocked.sp", header, netlist, code), "model")
    table = read_table(folder / "gfb_clocked.dat", ("i(vgfbp)", "i(vgfbn)", "v(z)", "v(y)"))
    rows = level_averages(table, len(CLOCKED_CH4) * len(CLOCKED_CH1))
    corrected = clocked_gfb(gfb, rows)
    change = corrected[0].slope(0) / gfb[0].slope(0) - 1
    print(f"model: gfb clocked at {len(rows)} levels, slope {100 * change:+.2f} % against the DC sweep", flush=True)
    return corrected


def capacitance(output, source, phase):
    """Capacitance and real part printed for one node of the array deck."""
    block = re.search(rf"node {source} phase {phase}\s*\n(.*?)(?=\nnode |\Z)", output, re.DOTALL)
    if not block:
        raise BenchError(f"the array deck printed nothing for {source} in phase {phase}")
    values = dict(re.findall(r"^(c|g)\s*=\s*(\S+)", block.group(1), re.MULTILINE))
    try:
        return float(values["c"]), float(values["g"])
    except (KeyError, ValueError):
        raise BenchError(f"the array deck's figures for {source} in phase {phase} are unreadable") from None


def run_array(folder, header, netlist):
    """Node capacitances of the array, the switch resistance and the loads' capacitors."""
    output = run_ngspice(folder, "array", block_deck("array.sp", header, netlist), "model")
    loads = {}
    for source in ("vadc", "vgin"):
        found = re.search(rf"load {source}\s*\n\s*c\s*=\s*(\S+)", output)
        if not found:
            raise BenchError(f"the array deck printed no capacitance for {source}")
        loads[source] = float(found.group(1))

    history, sampling, resistance = [], [], []
    omega = 2 * np.pi * 100e6
    for side in ("p", "n"):
        for node in range(1, 5):
            alone, _ = capacitance(output, f"vch{node}{side}", 0)
            joined, real = capacitance(output, f"vch{node}{side}", 1)
            history.append(alone)
            sampling.append(joined - alone)
            # a series R and C seen at 100 MHz: real part w^2 R C^2 / (1 + (w R C)^2)
            cs = joined - alone
            a, b = real * (omega * cs)**2, -(omega * cs)**2
            root = b * b - 4 * a * real
            resistance.append((-b - np.sqrt(max(root, 0.0))) / (2 * a) if real > 0 else 0.0)
    history = np.array(history).reshape(2, 4).mean(axis=0)
    for value in list(history) + sampling:
        if not 0.1e-12 < value < 10e-12:
            raise BenchError(f"an array capacitance of {value:.3g} F is out of range")
    return {"history": tuple(float(c) for c in history), "sampling": float(np.mean(sampling)),
            "switch": float(np.median(resistance)), "adc": loads["vadc"], "gin_shifter": loads["vgin"]}


def parameters(operating, characteristics, loads, densities, array, temperature):
    """The model of the corner from its block runs."""
    return model.Parameters(
        history=array["history"], sampling=array["sampling"], adc=array["adc"],
        ch1_load=loads["gin"] + loads["gfb"] + loads["cm"], ch1_refresh=loads["cm_refresh"],
        ch4_load=operating["ch4_load"],
        switch=array["switch"], gin=characteristics["gin"], gfb=characteristics["gfb"], temperature=temperature,
        gin_shifter=array["gin_shifter"], gfb_shifter=array["adc"],
        noise_frequencies=tuple(densities["frequency"]), gin_noise=tuple(densities["gin"]),
        gfb_noise=tuple(densities["gfb"]))


def corner_parameters(folder, header, netlist, temperature, code):
    """Block runs at the header's corner and a code: the model, and the resistor check's ratio."""
    operating = run_operating(folder, header, netlist, code)
    characteristics, loads, densities, resistor_ratio = run_transconductors(folder, header, netlist, operating, code)
    characteristics["gfb"] = run_gfb_clocked(folder, header, netlist, characteristics["gfb"], code)
    array = run_array(folder, header, netlist)
    return parameters(operating, characteristics, loads, densities, array, temperature), resistor_ratio


def run(environment):
    folder = pathlib.Path(environment["SIGNOFF_DIR"])
    header = environment["SIGNOFF_HEADER"]
    netlist = environment["SIGNOFF_NETLIST"]
    temperature = float(environment["SIGNOFF_TEMP"])
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Block runs
    params, resistor_ratio = corner_parameters(folder, header, netlist, temperature, charge.DEFAULT_CODE)
    filt = model.linearise(params)
    print(f"model: GIN {filt.gin * 1e6:.1f} uA/V, GFB {-filt.gfb * 1e6:.2f} uA/V, output {filt.output * 1e6:.2f} uA/V "
          f"differential; CH1 {params.history[0] * 1e12 + params.sampling * 1e12 + params.ch1_load * 1e12:.3f} pF, "
          f"CS {params.sampling * 1e12:.3f} pF, CH1 refresh load {params.ch1_refresh * 1e6:.3f} uA/V, "
          f"CH4 load {params.ch4_load * 1e6:.2f} uA/V", flush=True)

    # Poly resistors make noise, or the GFB estimate would lack its degeneration's share
    print(f"resistor_noise_ratio = {resistor_ratio:.4g}", flush=True)
    if abs(resistor_ratio - 1) > RESISTOR_NOISE_TOLERANCE:
        raise BenchError(f"res_high_po gives {resistor_ratio:.3g} times 4kTR in .noise, so the noise estimate "
                         "would miss the poly resistors")

    # Noise and IM3 on the model
    total, shares = model.noise(params)
    print(f"noise_nv = {total * 1e9:.4g}", flush=True)
    for name, value in shares.items():
        print(f"noise_{name}_nv = {value * 1e9:.4g}", flush=True)
    print(f"im3_dbc = {model.im3_dbc(params):.4g}", flush=True)
    print(f"model_gain_dc_db = {20 * np.log10(abs(model.signal_gain(filt, 0.0))):.4g}", flush=True)
    return 0


def main():
    return command_main("model", run, ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"),
                        (BenchError, ValueError, np.linalg.LinAlgError))


if __name__ == "__main__":
    sys.exit(main())
