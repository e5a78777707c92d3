# Sequencer

The sequencer turns the gated clock CLKG into the state lines that the clock generator decodes into the switch phases: a one-hot five-state ring, a divide-by-two for the level-shifter phases and the clamp release. Its logic is the SystemVerilog module in `rtl/sequencer.sv`, taken through the stock OpenROAD flow on sky130hd. In every simulation the routed netlist runs in Icarus through ngspice's d_cosim, inside the subcircuit `sequencer` in `spice/sequencer.spice`, behind the transistor-level clock drivers of `spice/clockgen.spice`. Only the pins are transistors: each output is an inverter fed from VDD and sized like the routed netlist's buf_2 output buffer, so the lines follow the real supply through the power-up ramp and at every corner.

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

The clock-to-output delay is split between the d_cosim output delay (690 ps), the output bridge's edges (170 ps rising and 60 ps falling at the output stage's gate) and the output stage, which is sized as the routed netlist's buf_2. The input bridges add 10 ps. The routed netlist's timing gives 0.79 ns rising and 0.81 ns falling from the clock pin to Q1 with the tt Liberty (0.27 ns of clock tree, 0.40 ns in dfrtp_1 and 0.14 ns in the output buffer), and the co-simulation gives 0.80 and 0.85 ns at tt. The delay is the same at every corner; the next section gives the bound.

The output bridges drive the output stages' gates between 0 and the deck's supply parameter `vdd`, so a gate never sits above VDD. Every deck must therefore set `.param vdd`, as signoff's header does; a run that changes the supply after the header must change `vdd` with it, as the response bench does for its trim run at 1.8 V. An unknown output drives its gate high like a 0, so its line stays low.

`benches/blocks/sequencer_cells.sp` is the standard-cell netlist in a deck of its own. It made the phase table `tests/cases/sequencer_cells_tt.txt`, and you rerun it from `benches/blocks` to remake the table. `benches/blocks/sequencer_cosim.sp` runs the subcircuit with the same stimulus at any corner, for example:

    signoff sim benches/blocks/blocks.toml sequencer_cosim --corner ss

It prints the clock-to-output delays, Q1's output levels and the level of its output stage's gate, and writes the phase table to sequencer_cosim_table.txt in its run folder. It does not run with ngspice alone, because ngspice does not expand `$ROOT`. `tests/test_sequencer.py` runs it at tt with the cell inlined and the image's path written out, and compiles and runs the RTL alone in Icarus. Both compare Q1 to Q5, QA, CLAMP and CLAMPB with the table at every edge from the first PD release, the deck's run also checks that no output stage's gate goes above the supply, and the test fails when iverilog, vvp or ngspice is missing.

## Corners

A deck cannot tell its process corner: signoff's header gives it the process only as model files, the temperature as `.temp`, and the supply as `.param vdd`, with no parameter that names the corner, and the supply alone does not name it (ss_tester and tt both run at 1.8 V). The co-simulation delay therefore stays at its tt value, and the table below bounds what that leaves out. The Liberty figures come from OpenSTA on the flow's final database and SPEF (build/flow of `make rtl` on 2026-12-21) with flow/sequencer.sdc, without the SDC's 5 % derate unless the row says so. The co-simulation figures come from `signoff sim benches/blocks/blocks.toml sequencer_cosim --corner tt,ss,ff` (schematic, 2026-12-21), CLKG to each output at half supply.

| Clock to output | Q1 rise, fall | All eight outputs | Source |
|---|---|---|---|
| Slow Liberty, ss_100C_1v60 | 1.49 ns, 1.60 ns | 1.36 to 1.66 ns, 1.74 ns late with derate | routed netlist, OpenSTA |
| ss_n40C_1v60, not timed by the flow | 1.58 ns, 1.63 ns | 1.41 to 1.76 ns | routed netlist, OpenSTA |
| tt_025C_1v80 | 0.79 ns, 0.81 ns | 0.71 to 0.87 ns | routed netlist, OpenSTA |
| Fast Liberty, ff_n40C_1v95 | 0.52 ns, 0.53 ns | 0.46 to 0.58 ns, 0.44 ns early with derate | routed netlist, OpenSTA |
| Co-simulation at ss, 1.62 V, -20 C | 0.83 ns, 0.87 ns | | schematic |
| Co-simulation at tt, 1.8 V, 27 C | 0.80 ns, 0.85 ns | | schematic |
| Co-simulation at ff, 1.98 V, 85 C | 0.80 ns, 0.84 ns | | schematic |

The real sequencer's outputs thus come up to 0.9 ns later than the co-simulation's at ss and up to 0.4 ns earlier at ff. The filter does not depend on that within the bound, for three reasons:

- The clock generator decodes the phase lines from the Q lines alone, not from CLK, and each phase line rises only after the complement of the previous line is high. The non-overlap gap and the full-on window are therefore set by the clock generator, and a common delay only moves every phase edge by the same amount.
- The skew between the line that leaves and the line that enters on one edge is at most 25 ps the wrong way in the Liberty figures (Q1 rises 24 ps after Q5 falls at ff_n40C_1v95), far less than the time from a line's fall to its complement's rise, on which the next line waits.
- The benches' ADC holds its sample 0.9 ns before a CLK edge (benches/harness.spice), so the array settles for the period less the clock-to-output, the clock generator's delay and those 0.9 ns, about 13 ns. The extra 0.8 ns at ss takes about 6 % of that time, and the function run below shows no change in gain. The SDC bounds the outputs to 3 ns.

Runs with the co-simulation delay moved to the Liberty figures confirm this: 1450 ps at ss (Q1 1.60 ns rising, 1.63 ns falling) and 400 ps at ff (0.51 and 0.55 ns), in scratch copies of the project, give:

| Run (schematic, 2026-12-21) | Q1 rise, fall | Smallest gap | Full-on window P2, LA, LB | Gain, start-up (function) |
|---|---|---|---|---|
| ss, 690 ps, bridges at 1.98 V (before) | 0.83 ns, 0.85 ns | 0.504 ns | 13.65, 14.10, 13.88 ns | 11.601 dB, 1.110 us |
| ss, 690 ps, bridges at vdd | 0.83 ns, 0.87 ns | 0.485 ns | 13.63, 14.11, 13.84 ns | 11.594 dB, 1.110 us |
| ss, 1450 ps, bridges at vdd | 1.60 ns, 1.63 ns | 0.504 ns | 13.64, 14.12, 13.83 ns | 11.600 dB, 1.110 us |
| ff, 690 ps, bridges at vdd | 0.80 ns, 0.84 ns | 0.268 ns | 14.48, 14.76, 14.64 ns | not run |
| ff, 400 ps, bridges at vdd | 0.51 ns, 0.55 ns | 0.273 ns | 14.47, 14.74, 14.66 ns | not run |

The delays come from sequencer_cosim, the gaps and windows from clock_function under benches/blocks/blocks.toml, and the gain and start-up from `signoff sim signoff/hayrot.toml function --corner ss` (schematic with the extracted array). The phase lines moved as a whole (the first rise of P2 by 0.75 ns at ss and by -0.28 ns at ff), while the gaps and windows stayed within 25 ps. The function run of the first row used the old sequencer.spice in a scratch copy; the runs were made while other changes were open in the working tree, so compare them with each other rather than with the README.

The sequencer_cosim runs of the first table give at each corner, besides the same 58 rows as the cell table:

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Q1 rise, fall (q1_rise, q1_fall) | 0.805 ns, 0.852 ns | 0.828 ns, 0.873 ns | 0.798 ns, 0.840 ns | schematic |
| QA rise (qa_rise) | 0.824 ns | 0.860 ns | 0.812 ns | schematic |
| CLAMPB rise (clampb_rise) | 0.934 ns | 1.053 ns | 0.907 ns | schematic |
| CLAMP fall (clamp_fall) | 0.921 ns | 0.950 ns | 0.902 ns | schematic |
| Q1's gate, highest (gate_high_v) | 1.80 V | 1.62 V | 1.98 V | schematic |
| Gate above the supply (gate_above_supply_mv) | 0 mV | 0 mV | 0 mV | schematic |
| Q1, highest (q1_high_v) | 1.856 V | 1.707 V | 2.017 V | schematic |
| Q1, lowest (q1_low_v) | -58 mV | -78 mV | -38 mV | schematic |

Q1 swings 40 to 90 mV beyond the rails for a moment, because the bridge's edge couples through the output stage's gate-drain capacitance into Q1's 5 fF load. At ff the level is 1.98 V, as before, so the power-down current at ff and 85 C does not change; the powerdown bench was not rerun. Where the supply is lower than 1.98 V, an output pfet's gate is now at VDD instead of above it. An operating-point run in a scratch deck of one output stage's pfet_01v8_hvt (w=1, l=0.15, m=2) at ff and 85 C gives 0.10 nA from 1.62 V with the gate at VDD, against 0.011 nA with the gate at 1.98 V, and 0.19 nA at 1.98 V either way. Seven outputs are low in power-down, so the change adds under 1 nA at the crossed corner ff_low_hot, which has no power-down row.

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
