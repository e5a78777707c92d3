# Sequencer

The sequencer turns the gated clock CLKG into the state lines that the clock generator decodes into the switch phases: a one-hot five-state ring, a divide-by-two for the level-shifter phases and the clamp release. Its logic is the SystemVerilog module in `rtl/sequencer.sv`. In every simulation the module runs in Icarus through ngspice's d_cosim, inside the subcircuit `sequencer` in `spice/sequencer.spice`, behind the transistor-level clock drivers of `spice/clockgen.spice`. Only the pins are transistors: each output is an inverter fed from VDD and sized like the dfrtp_1 output stage, so the lines follow the real supply through the power-up ramp and at every corner. The routed netlist of the module will replace the RTL once the flow exists.

The module replaces a hand-written netlist of sky130_fd_sc_hd cells, which took about 40% of the CPU time of every whole-filter simulation. It has exactly the function of that netlist, edge for edge, plus the POR input.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLKG | in | Gated clock from the clock generator, low in power-down. Loaded with 14 fF, the eight flip-flop clock pins it replaces. |
| PD | in | High for power-down. Clears every flip-flop asynchronously. |
| POR | in | Power-on reset from the bias block, high while the supply ramps. Acts exactly as PD. |
| Q1 to Q5 | out | One-hot ring, advances on each rising CLKG edge. All low in power-down and until the ring starts. |
| QA | out | CLKG divided by two, 0 in power-down and until the third edge |
| CLAMP, CLAMPB | out | Gate clamp command and its complement. CLAMP is high in power-down and falls on the fourth edge. |

Every input is read against half of the actual supply. In the RTL the ports have the same names in lower case.

## States

After PD and POR are both low, the first rising CLKG edge sets the release synchroniser. Its output is the reset of every other flip-flop, so they all leave reset together. The table lists the lines after each later edge.

| Edge after release | Q1 to Q5 | QA | CLAMPB |
|---|---|---|---|
| 1 | 00000 | 0 | 0 |
| 2 | 10000 | 0 | 0 |
| 3 | 01000 | 1 | 0 |
| 4 | 00100 | 0 | 1 |
| 5 | 00010 | 1 | 1 |
| 6 | 00001 | 0 | 1 |
| 7 | 10000 | 1 | 1 |

Ring stage 1 takes the NOR of Q1 to Q4, so any illegal state returns to one-hot within five clocks, and the empty state can only occur before the start. QA is cleared while the ring is empty and toggles on every edge from the third on, so its phase against the ring alternates from one rotation to the next. CLAMPB rises on the first edge that samples QA high and then holds itself until the next power-down.

## Power-down and power-on

While PD is high every line is low except CLAMP. The clock generator then holds every phase line on, so every capacitor of the array joins RST. When PD falls, the ring starts on the second edge, as in the table.

With PD low from time zero, the flip-flops have no defined state at power-up. Icarus holds them at unknown values, the bridges pass unknowns on as zeros and no phase would ever rotate. The power-on detector of the bias block therefore drives POR high while the supply ramps, and POR clears the synchroniser and the ring exactly as PD does. The ring then starts on the second edge after POR falls, so the detector sets when the filter starts after power-up.

Note that this start is later than it was. The standard-cell netlist came up in an arbitrary state and corrected itself during the ramp, and in the whole-filter run at tt below its ring ran from 0.54 us, with VDD at 0.98 V. In that run the detector of the bias block (commit fe3892c) released POR at 1.23 us, 0.23 us after the end of the 1 us ramp, and the ring started at 1.25 us. The bias reference, the level shifters and the array then start from the all-on state 0.7 us later, and the function bench's gain read 8.40 dB at tt instead of 11.45 dB. With POR released at 0.5 us instead (VDD at 0.9 V), the same run read 11.44 dB. POR should therefore fall as soon as the supply is high enough for the logic, near half of its final value, and not after the ramp.

## Running it in ngspice

Build the Icarus image before any simulation:

    make rtl

This runs the sequencer through the stock OpenROAD flow for sky130hd into build/flow/ (flow/run.sh, flow/config.mk and flow/sequencer.sdc) and compiles the routed netlist 6_final.v with the kit's functional cell models into build/sequencer.vvp. flow/sequencer_cosim.v puts the netlist's ports, which the flow writes in alphabetical order, back into the order of the bridges. The cell models switch 1 ps after the clock, so the bridges carry the real delay. The RTL's own image is build/sequencer_rtl.vvp, which the phase tests compare with the routed one. ngspice needs its Icarus support (`ivlng.so` and `ivlng.vpi` in its library folder), and the module must keep its `timescale 1ns/1ps` line, since without one the co-simulation never advances.

The subcircuit names the image as `$ROOT/build/sequencer.vvp`. signoff substitutes `$ROOT` in every file that a deck includes, links the image into each run folder and names it there (the run.sp of a run shows `sim_args=["./cosim1618"]` or similar). It does not substitute `$ROOT` in the schematic of a `[library]` cell or in a `[[cell]]` netlist, so the sequencer is not a library cell: `spice/hayrot.spice` includes it. ngspice lowercases the path, so a path that you write out yourself must be in lower case or relative to the run folder.

If the image is missing, ngspice prints `Unable to open input file` and `mismatched XSPICE/co-simulator input counts: 3/0`, then runs on with every output low and exits with status 0. Look for those lines when no phase moves.

Any XSPICE device makes ngspice cut the transient tolerance trtol from 7 to 1 for the whole circuit, which nearly doubles the time points and eats the whole gain. Set `set xtrtol=7` in the `.spiceinit` (signoff's `[spice] init`) or in the deck's `.control` section, which keeps the tolerance that the standard-cell runs used.

The clock-to-output delay is split between the d_cosim output delay (690 ps), the output bridge's edges (170 ps rising and 60 ps falling at the output stage's gate) and the output stage, which is sized as the routed netlist's buf_2. The input bridges add 10 ps. The routed netlist's timing report gives 0.81 ns from the clock pin to Q1 at tt (0.27 ns of clock tree, 0.40 ns in dfrtp_1 and 0.14 ns in the output buffer), and benches/blocks/sequencer_cosim.sp through the routed image at tt reads 0.81 ns rising and 0.85 ns falling. These values are fixed at tt, so at ss the sequencer is somewhat faster than the cells would be and at ff somewhat slower. The output bridge's high level is 1.98 V, the top of the supply range, so every output pfet is fully off at every corner and adds no power-down current.

`benches/blocks/sequencer_cells.sp` is the standard-cell netlist in a deck of its own. It made the phase table `tests/cases/sequencer_cells_tt.txt`, and you rerun it from `benches/blocks` to remake the table. `benches/blocks/sequencer_cosim.sp` runs the subcircuit with the same stimulus. It cannot run by hand as it stands, because ngspice does not expand `$ROOT`. `tests/test_sequencer.py` runs it with the cell inlined and the image's path written out, and compiles and runs the RTL alone in Icarus. Both compare Q1 to Q5, QA, CLAMP and CLAMPB with the table at every edge from the first PD release, and the test fails when iverilog, vvp or ngspice is missing.

## Results

The stimulus of both block decks is CLKG at 64 MHz with 0.1 ns edges, PD released at 100 ns, high again from 600 to 700 ns, and a 1 us run. The d_cosim deck also holds POR high for the first 50 ns. Each output is loaded with 5 fF (QA 10 fF, CLAMP and CLAMPB 30 fF) besides the block's own 10 fF wire estimates on CLAMP and CLAMPB. Delays are from the CLKG edge to the output, both at half supply, on the first edge that moves each line.

| Figure | Standard cells, tt (sequencer_cells) | RTL through d_cosim, tt (sequencer_cosim) |
|---|---|---|
| Phase table, 58 edges | the reference | identical |
| Q1 rise, fall | 0.248 ns, 0.247 ns | 0.249 ns, 0.246 ns |
| QA rise | 0.283 ns | 0.248 ns |
| CLAMPB rise | 0.503 ns | 0.490 ns |
| CLAMP fall | 0.818 ns | 0.368 ns |
| Transient time for 1 us | 81.0 s | 2.8 s |

CLAMP is faster because it no longer follows CLAMPB through an inverter. Copies of the d_cosim deck at ss (1.62 V, -20 C) and ff (1.98 V, 85 C) gave the same 58 rows as the table, with Q1 rising after 0.278 and 0.234 ns and falling after 0.239 and 0.277 ns. `tests/test_sequencer.py` passes both of its tests (RTL alone and d_cosim deck at tt) in 15 s.

The whole-filter figures come from scratch configurations with the schematic of every other block as of commit fe3892c (before the common-mode loop), the sequencer either as the standard-cell netlist (a library cell, as before) or through d_cosim (included from the top level), and `benches/function.sp` as it is (8 us) or cut to 2 us. Every run is at tt with one thread, on the shared 8-core machine while other ngspice runs were going. The CPU time is ngspice's total analysis time. In the runs marked early, POR comes from a source that follows the ramp to 0.9 V and falls at 0.5 us, so the ring starts at 0.52 us, as early as the standard cells did. The other d_cosim runs take POR from the bias block.

| Run at tt | Time points | CPU time | CPU s per simulated us | Gain, start-up |
|---|---|---|---|---|
| 2 us, standard cells | 7544 | 267.2 s | 133.6 | |
| 2 us, d_cosim, trtol cut to 1 by XSPICE | 12135 | 278.8 s | 139.4 | |
| 2 us, d_cosim, `xtrtol=7` | 6874 | 145.1 s | 72.6 | |
| 2 us, d_cosim, `xtrtol=7`, early | 8399 | 154.9 s | 77.5 | |
| 8 us, standard cells | 33105 | 995.1 s | 124.4 | 11.45 dB, 0.109 us |
| 8 us, d_cosim, `xtrtol=7` | 35569 | 703.9 s | 88.0 | 8.40 dB, 0.516 us |
| 8 us, d_cosim, `xtrtol=7`, early | 37423 | 745.1 s | 93.1 | 11.44 dB, 0.109 us |

The fair comparisons are the early runs against the standard cells, since the ring then runs for the same time. The d_cosim sequencer costs 58% of the standard-cell CPU time per simulated microsecond over the first 2 us and 75% over the whole 8 us bench. Each time point costs a third less (19.9 against 30.1 ms), but the bridges add about nine time points a clock period, between 0.3 and 1 ns after each CLKG edge, because every bridge event is a breakpoint at which ngspice restarts with a short step. Equal output edges (100 ps each), which merge the bridges' breakpoints, did not help (158.3 s for the early 2 us run). The two 2 us runs without the early POR gave the same output with trtol 1 and 7 (9.26 and 9.27 mV differential at the held output from 1.9 to 2 us).

In every d_cosim run the phases rotated correctly after the supply ramp with PD low from time zero. From Q1's first rise to the end of the run, every edge gave exactly one of Q1 to Q5 high in the order Q1 to Q5, QA toggled and CLAMPB was high from the fourth edge (431 edges in the 8 us run with the bias block's POR). The phase lines P1 to P5 swung from -0.01 V to 1.82 V after 1.2 us.
