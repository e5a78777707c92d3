# Clock generator and sequencer

You use these two blocks together. The clock generator (spice/clockgen.spice) gates the CLK pin with PD and turns the sequencer's state into the phase lines that drive the switches. It is built from single transistors. The sequencer holds the one-hot five-state ring, the divide-by-two for the level shifters and the clamp release. It is SystemVerilog (rtl/sequencer.sv) that runs in ngspice through d_cosim and Icarus, behind transistor output stages (spice/sequencer.spice, doc/blocks/sequencer.md). A power-on reset from the bias block clears it together with PD.

## Ports of clockgen

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | in | clock pin, 64 MHz |
| PD | in | high for power-down |
| CLKG | out | gated clock for the sequencer, low in power-down, drives eight flip-flop clock pins |
| Q1 to Q5, QA | in | sequencer state |
| P1 to P5 | out | phase lines, high closes the switch, 83 fF each with the extracted array at tt |
| P1B to P5B | out | complements, 143 fF each with the extracted array at tt |
| LA, LB | out | level-shifter phases, LA high while QA is 1, LB high while QA is 0. They drive GFB's shifter switches, GIN's local phase drivers and the bias block's resistor |
| LAB, LBB | out | complements of LA and LB |

## Ports of sequencer

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLKG | in | gated clock from clockgen |
| PD | in | asynchronous power-down |
| Q1 to Q5 | out | one-hot ring, advances on each rising CLKG edge, all low in power-down and until the ring starts |
| QA | out | CLKG divided by two, 0 in power-down |
| CLAMP, CLAMPB | out | gate clamp command and its complement, about 30 fF each |

## How it behaves

While PD is high, CLKG is low, every Q is 0, QA is 0 and CLAMP is 1. A latch in the clock generator, set by PD, holds every P line high and every PkB low. LA and LB are both low. After PD falls, the first flip-flop of the sequencer samples the release on the first CLKG edge, and its output lets the ring, QA and the clamp flip-flop leave reset. Ring stage 1 is the second synchroniser stage. It loads state 1 (Q1 alone) on the second edge, and the rise of Q1 clears the all-on latch. The ring then runs Q1, Q2, Q3, Q4, Q5 and repeats. Stage 1 takes the NOR of Q1 to Q4, so any illegal state returns to one-hot within five clocks. QA stays 0 on the second edge and toggles from the third. CLAMP falls on the fourth edge, which is the second QA transition after the ring starts. LB rises as soon as PD falls, as before.

Each phase line may rise only when the complement of the previous line is high at the switches. The complement is driven from its own line, so it rises only after that line has fallen. The delay that sets the gap is a slow enable edge from a long, narrow transistor stack, and two inverters restore that edge before the line driver. LA and LB switch in opposite orders. LAB moves before LA, and LB before LBB, so each side senses the other side's last edge with one gate. The bench names the switch loads as the far end of each line, so when you lay it out, take the sensing taps from the far end of the real wires.

You should know two things if you drive clockgen from anything other than this sequencer. Keep Q1 low while PD is high, because the all-on latch is cleared by Q1. Keep QA at 0 while PD is high, because only QA keeps LA off in power-down.

Every pfet that is off in power-down with the full supply across it is pfet_01v8_hvt. The plain pfet_01v8 leaks about 57 nA per um of width at ff and 85 C with 1.98 V across it, and with it in those places clock_powerdown.sp measured 2.6 uA on an early version.

## Results

All figures are from the schematic, with the loads listed above and a 10 fF wire estimate inside the block on every line. Decks are benches/blocks/clock_function.sp (PD released at 200 ns, 600 ns run) and benches/blocks/clock_powerdown.sp. The ss and ff rows of the function bench come from copies of that deck with the .lib section, temperature and supply changed.

| Figure | tt, 1.8 V, 27 C | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| Smallest gap, P lines (clock_function) | 0.400 ns | 0.561 ns | 0.327 ns |
| Smallest gap, LA and LB (clock_function) | 0.363 ns | 0.506 ns | 0.306 ns |
| Full-on window of P2 per period (clock_function) | 14.54 ns | 14.03 ns | 14.74 ns |
| Full-on window of LA, LB (clock_function) | 14.39 ns, 14.45 ns | 13.78 ns, 13.88 ns | 14.62 ns, 14.63 ns |
| P1 rise and fall, 10 to 90% (clock_function) | 0.30 ns, 0.23 ns | 0.43 ns, 0.33 ns | 0.24 ns, 0.18 ns |
| P1B rise and fall (clock_function) | 0.27 ns, 0.24 ns | 0.41 ns, 0.30 ns | 0.23 ns, 0.21 ns |
| LA rise and fall (clock_function) | 0.29 ns, 0.27 ns | 0.42 ns, 0.33 ns | 0.26 ns, 0.27 ns |
| LAB rise and fall (clock_function) | 0.36 ns, 0.24 ns | 0.50 ns, 0.31 ns | 0.31 ns, 0.25 ns |
| Supply power at 64 MHz (clock_function) | 196 uW | 156 uW | 249 uW |
| CLAMP falls after PD falls (clock_function) | 52.1 ns, fourth edge | 52.8 ns, fourth edge | 51.9 ns, fourth edge |
| Power-down current with CLK running (clock_powerdown) | not run | not run | 11.7 nA |

A gap is measured from the moment the leaving line is below 20% of VDD and its complement above 80%, to the moment the entering line passes 20% or its complement passes 80%. It is the smallest over four full rotations. The full-on window is the time in one period while the line is above 80% and its complement below 20%. At every corner the state after release was Q1 alone high with QA low, every P line stayed above 99.9% of VDD from the fall of PD to the second edge, and the lines rose in the order P2, P3, P4, P5, P1 from the third edge on. LA first rose on the third edge. The supply power is averaged over ten clock periods from 350 ns and counts both blocks but not the clock pin's source. In the power-down run, CLKG stayed below 0.3 mV, every line held its power-down level and CLAMP stayed high.

The clock generator holds 110 transistors and the sequencer 250 (eight flip-flops of 28 each and 26 in gates). At tt the function deck takes 17.8 s of transient time for 0.6 us, about 30 CPU seconds per simulated microsecond, with `tran 1n 600n 0 2n`, `option klu` and one thread.

## What is not done

The sequencer is above the target of about 200 transistors. Eight flip-flops with an asynchronous clear cost 224 on their own, and none of the eight can go without changing the function. The P window at ss is 0.33 ns shorter than with the earlier standard-cell drivers. That comparison ran the same window measurement on the previous netlists under the new loads, which gave 14.36 ns. The ss and ff rows used the plain model sections without resistor or MIM skew, which these blocks do not contain. Nothing here has been laid out. The sequencer now runs as its routed OpenROAD netlist (doc/blocks/sequencer.md); the window figures above were measured before that change. Its RTL must now clear the ring, QA and the clamp flip-flop from the first synchroniser stage and hold the ring empty until the second edge.

## Runs with the RTL sequencer

The function bench now runs under `benches/blocks/blocks.toml` with the RTL sequencer, the extracted array's line loads (83 fF and 143 fF) and the level-shifter loads that the input transconductor had then (120 fF and 320 fF; it now has local phase drivers, so the lines carry less), for example `signoff sim benches/blocks/blocks.toml clock_function --corner ss --samples 0`. Every phase rotates in order at every corner of that file. The smallest non-overlap gap is 0.344 ns at tt, 0.516 ns at ss and 0.267 ns at ff, and 0.214 ns at the crossing of ff with -20 C, the smallest of all (schematic). The figures above the heading were made with the standard-cell sequencer and the old loads.
