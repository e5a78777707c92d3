"""Sequencer RTL and routed netlist against the standard-cell netlist."""

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
TABLE = ROOT / "tests" / "cases" / "sequencer_cells_tt.txt"
COSIM_DECK = ROOT / "benches" / "blocks" / "sequencer_cosim.sp"
CELL = ROOT / "spice" / "sequencer.spice"
WRAPPER = ROOT / "flow" / "sequencer_cosim.v"
ROUTED = ROOT / "build" / "flow" / "results" / "sky130hd" / "sequencer" / "base" / "6_final.v"
ROUTED_IMAGE = ROOT / "build" / "sequencer.vvp"
CELL_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# Compilation of the routed netlist, as make rtl does it
ROUTED_FLAGS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]
ROUTED_SOURCES = [WRAPPER, ROUTED, CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]

LINES = ["pd", "q1", "q2", "q3", "q4", "q5", "qa", "clamp", "clampb"]

# Stimulus of the table's deck, in ns
PERIOD = 15.625
FIRST_EDGE = 1.05
SAMPLE_AFTER_EDGE = 10.0
POR_FALL = 50.1
PD_EDGES = [100.1, 600.1, 700.1]
EDGES = range(6, 64)

BENCH = """\
`timescale 1ns/1ps

module sequencer_stimulus;
    logic clk = 0, pd = 1, por = 1;
    logic q1, q2, q3, q4, q5, qa, clamp, clampb;

    {top} dut (.*);

    initial begin
        #{first_edge};
        forever begin
            clk = 1;
            #{half_period};
            clk = 0;
            #{half_period};
        end
    end

    initial begin
        #{por_fall} por = 0;
    end

    initial begin
        #{pd_0} pd = 0;
        #{pd_1} pd = 1;
        #{pd_2} pd = 0;
    end

    initial begin
        #{first_sample};
        for (int edge_index = {first_index}; edge_index <= {last_index}; edge_index++) begin
            $display("%0d %b %b %b %b %b %b %b %b %b", edge_index, pd, q1, q2, q3, q4, q5, qa, clamp, clampb);
            #{period};
        end
        $finish;
    end
endmodule
"""


def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# made by benches/blocks/sequencer_cells.sp"), "table has no generator line"
    header = lines[1].split()
    assert header == ["edge", "time_ns"] + LINES
    rows = {}
    for line in lines[2:]:
        fields = line.split()
        edge = int(fields[0])
        expected_time = FIRST_EDGE + edge * PERIOD + SAMPLE_AFTER_EDGE
        assert float(fields[1]) == pytest.approx(expected_time, abs=0.01), f"edge {edge}: sample time off the stimulus"
        rows[edge] = dict(zip(LINES, fields[2:]))
    return rows


def compare(rows, table, source):
    assert sorted(rows) == sorted(table), f"{source}: edges differ from the table"
    mismatches = []
    for edge in sorted(table):
        for line in LINES:
            if rows[edge][line] != table[edge][line]:
                mismatches.append(f"edge {edge} {line}: {source} {rows[edge][line]}, cells {table[edge][line]}")
    assert not mismatches, "\n".join(mismatches)


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed; the sequencer test cannot run without it")
    return path


def need_routed():
    for path in (ROUTED, ROUTED_IMAGE):
        if not path.exists():
            pytest.fail(f"{path.relative_to(ROOT)} is missing; run make rtl first")
    for path in ROUTED_SOURCES[2:]:
        if not path.exists():
            pytest.fail(f"{path} is missing; set PDK_ROOT to the folder that holds sky130A")


def compile_rtl(folder):
    need_tool("iverilog")
    model = folder / "sequencer.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(model), str(RTL)], check=True)
    return model


def routed_image(folder):
    need_routed()
    image = folder / "sequencer.vvp"
    shutil.copyfile(ROUTED_IMAGE, image)
    return image


@pytest.mark.parametrize("source", ["RTL", "routed"])
def test_icarus_matches_cell_table(tmp_path, source):
    table = read_table(TABLE)
    print(f"table: {len(table)} edges from {TABLE.name}")

    # Compile the design with the table's stimulus
    bench = tmp_path / "stimulus.sv"
    bench.write_text(BENCH.format(
        top="sequencer" if source == "RTL" else "sequencer_cosim",
        first_edge=FIRST_EDGE,
        half_period=PERIOD / 2,
        period=PERIOD,
        por_fall=POR_FALL,
        pd_0=PD_EDGES[0],
        pd_1=PD_EDGES[1] - PD_EDGES[0],
        pd_2=PD_EDGES[2] - PD_EDGES[1],
        first_sample=FIRST_EDGE + EDGES[0] * PERIOD + SAMPLE_AFTER_EDGE,
        first_index=EDGES[0],
        last_index=EDGES[-1],
    ))
    need_tool("iverilog")
    need_tool("vvp")
    model = tmp_path / "stimulus.vvp"
    if source == "RTL":
        command = ["iverilog", "-g2012", "-o", str(model), str(RTL), str(bench)]
    else:
        need_routed()
        command = ["iverilog", "-g2012", *ROUTED_FLAGS, "-s", "sequencer_stimulus", "-o", str(model),
                   *map(str, ROUTED_SOURCES), str(bench)]
    subprocess.run(command, check=True)

    # Run it and read one row an edge
    print(f"running the {source} in Icarus")
    result = subprocess.run(["vvp", "-n", str(model)], check=True, capture_output=True, text=True)
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == len(LINES) + 1 and fields[0].isdigit():
            rows[int(fields[0])] = dict(zip(LINES, fields[1:]))
    unknown = [edge for edge, row in rows.items() if any(value not in "01" for value in row.values())]
    assert not unknown, f"unknown outputs at edges {unknown}"

    compare(rows, table, source)
    print(f"{source} matches the cell table at all {len(rows)} edges")


@pytest.mark.parametrize("source", ["RTL", "routed"])
def test_cosim_matches_cell_table(tmp_path, source):
    table = read_table(TABLE)
    need_tool("ngspice")
    model = compile_rtl(tmp_path) if source == "RTL" else routed_image(tmp_path)

    # Inline the cell with the model's path, as signoff does with $ROOT
    # The path is relative to the run folder because ngspice lowercases it.
    cell = CELL.read_text().replace("$ROOT/build/sequencer.vvp", model.name)
    deck = COSIM_DECK.read_text()
    assert ".include ../../spice/sequencer.spice\n" in deck
    (tmp_path / "run.sp").write_text(deck.replace(".include ../../spice/sequencer.spice\n", cell))

    # Run the block deck through d_cosim
    print(f"running the block deck through d_cosim with the {source} image")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed, see {tmp_path / 'run.log'}"
    assert "Unable to open input file" not in result.stdout + result.stderr, "d_cosim did not load the model"

    # Output stage gates at the supply
    above = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("gate_above_supply_mv =")]
    assert len(above) == 1, "the deck printed no gate_above_supply_mv"
    assert abs(float(above[0])) < 1.0, f"the output bridges drive the gates {above[0]} mV above the supply"

    # Read its table and compare
    lines = (tmp_path / "sequencer_cosim_table.txt").read_text().splitlines()
    rows = {}
    for line in lines[2:]:
        fields = line.split()
        rows[int(fields[0])] = dict(zip(LINES, fields[2:]))
    compare(rows, table, f"d_cosim {source}")
    print(f"d_cosim with the {source} image matches the cell table at all {len(rows)} edges")
