# Bias generator

The bias block gives you the six bias currents of GIN and GFB, the VCM pin and the low-impedance reset node RST of the capacitor array. Its reference is a constant-gm cell whose resistor is a switched MIM capacitor, so the gm of a device at the reference's current density follows C f and not the poly resistor. The subcircuit is `bias` in `spice/bias.spice`.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | digital in | High for power-down. The reference, its start-up, the VCM divider and the RST buffer turn off, and every current output goes to zero. |
| LA, LB | digital in | Phases of the switched-capacitor resistor, each high for one CLK period in turn (32 MHz each, non-overlapping). Each drives two small nmos gates. |
| LAB, LBB | digital in | Complements of LA and LB. Each drives one dummy switch gate. |
| IGINN | current out | Sources 2 uA into the GIN replica stack (a level diode on a W=1 L=1 replica diode), about 1.3 V at tt |
| IGINP | current in | Sinks 2 uA from the GIN pmos replica diode (W=4 L=1) |
| IFBN | current out | Sources 4 uA into the GFB nmos tail replica |
| IFBP | current in | Sinks 4 uA from the GFB pmos tail replica |
| IFBN2 | current out | Sources 32 uA into a stack whose top sits at 1.3 to 1.52 V |
| IFBP2 | current in | Sinks 32 uA from a stack whose bottom sits at 0.09 to 0.6 V |
| VCM | analog out | VDD/2 from a 2 x 600 kOhm res_high_po divider. Load it with a gate only. In power-down it is switched to RST. |
| RST | analog out | VDD/2 from a two-stage buffer of VCM, with 2 pF of MIM decoupling inside. In power-down a keeper of two pmos diodes holds it. |
| ICM | current out | Sources 2 uA into the common-mode loop's tail diode |
| POR | digital out | Power-on reset, high while the supply ramps, low once it has settled. Clears the sequencer together with PD. |

## How it works

The reference diode is an nfet W=1 L=2 at 2 uA. Four such units in parallel, each its own instance, form the wide device, whose source node is `nres`. Two 0.317 pF capacitors take turns between `nres` and VSS, one transfer per CLK period, so the resistor is 1/(C x 64 MHz), about 50 kOhm. You can probe `v(x....xbias.nres)` for the start-up.

The hold capacitor on `nres` is only 0.5 pF, and the mirror gates carry only their own 0.3 pF or so. Keep it that way. With a 4 pF hold capacitor the positive loop of the two nmos devices ran faster than the degeneration and the reference relaxed in bursts of about 0.4 us. With 0.22 pF and 0.16 pF more on the gates the reference came within 2 % only 0.4 us after a power-down release; without them it takes 0.20 to 0.27 us (wake-up block bench, tt, ss and ff), at the cost of 0.8 mV more ripple on `vn`.

The start-up pulls the pmos gate down while the reference diode is off. Its pull-up is a pmos of W=0.42 L=12 (about 0.3 uA at tt), on while PD is low, against a sense device that copies the reference diode, so the sense node falls as soon as the reference carries its 2 uA. The first pull-up, a weak pmos with its gate on VCM, ran in weak inversion at ss, -20 C and started the reference 3.4 us after the ramp (doc/failures.md).

The power-on detector compares the supply with a pfet's threshold and holds POR high until the supply carries it (section Power-on).

Since the sequencer is cleared by POR, LA and LB do not switch until it falls, and the switched-capacitor resistor starts with them. The whole filter's start-up row therefore includes the detector's delay.

Every current output is a copy of a reference unit at L=2 (pmos W=4, nmos W=1), one instance per 2 uA. The RST buffer is an nmos-input two-stage amplifier in unity gain with a 40 uA class-A output (five NMOS sink devices of W=4 L=2, four units each), Miller compensated with 0.43 pF and a 29 kOhm zero resistor. A switch opens the Miller path in power-down, because the gate clamp otherwise kicks RST by about 0.1 V through it.

## Matching

The nmos outputs copy the current of `refpmosn` through the reference diode, and the pmos outputs copy `refpmosp`, so every mirror on the way sets how far the NMOS and PMOS halves of GIN and GFB part under mismatch. The units therefore have four times their former area at the same W/L (pmos W=4 L=2, nmos W=1 L=2), and each copy is its own instance. The gate capacitors on `vn` and `vp` were later removed for the wake-up. The RST buffer's pair is W=8 L=2 and its loads W=7.5 L=1.5, because the common-mode loop steers about 160 uA/V per side from any error of RST against CH1 in the balance bench.

| Figure (schematic, 16 mismatch samples at tt) | Before matching | Matched sizes |
|---|---|---|
| RST minus VDD/2, sigma | 3.5 mV | 2.0 mV |

The first column comes from a scratch copy of `balance.sp` that also saves every bias current, on the same 16 seeds, and the second from `signoff sim benches/blocks/blocks.toml balance --samples 16 -j 2`. The transconductor currents and the imbalance are in the Matching section of the common-mode loop notes.

With these sizes `bias_function.sp` at ss without mismatch (`signoff sim benches/blocks/blocks.toml bias_function --corner ss --samples 0`, schematic) reads 0.22 us from the end of the ramp to nres within 2%, against a budget of 0.25 us.

## Results

With the new start-up, `benches/blocks/bias_function.sp` under `benches/blocks/blocks.toml` reads the start-up (end of ramp to nres within 2 %) as 0.25, 0.09 and 0.00 us at ss, tt and ff, and 0 to 0.25 us at the six crossed corners, with RST within 1.9 mV of VDD/2 and at most 22.6 mV of switching ripple (schematic, sizes before the matching work). With the matching sizes the start-up at ss reads 0.22 us. The older table below predates both changes.

The table below was measured before IFBN2 and IFBP2 went from 2 uA to 8 uA and then to 32 uA, before the RST sink went from 12 uA to 40 uA and before the gate capacitors and the power-on detector changed; those rows, the start-up and the supply current are from the earlier version.

All figures are from the schematic. The deck is `benches/blocks/bias_function.sp` unless the row names `bias_rout.sp`. For ss and ff the deck's `.lib` line, `vsup` and `.temp` were changed as its header says (plain corner sections, resistors and MIM not moved).

| Figure | tt (1.8 V, 27 C) | ss (1.62 V, -20 C) | ff (1.98 V, 85 C) |
|---|---|---|---|
| Start-up, end of ramp to nres within 2% (per-period average) | 0.44 us | not settled by 4.4 us | 0.19 us |
| IGINN | 2.01 uA | 1.73 uA | 2.39 uA |
| IGINP | 1.99 uA | 1.22 uA | 2.43 uA |
| IFBN | 4.02 uA | 3.44 uA | 4.77 uA |
| IFBP | 3.98 uA | 2.42 uA | 4.84 uA |
| IFBN2 (into 1.2 V) | 1.99 uA | 1.70 uA | 2.36 uA |
| IFBP2 (from 0.5 V) | 1.95 uA | 1.24 uA | 2.32 uA |
| gm of the IGINN diode (GIN density) | 19.98 uA/V | 17.15 uA/V | 20.53 uA/V |
| VCM minus VDD/2 | +0.19 mV | -1.2 mV | +0.47 mV |
| RST minus VDD/2, no DC load | -0.11 mV | +4.8 mV | +0.06 mV |
| RST shift, +3 uA / -3 uA into RST | +0.23 / -0.18 mV | -5.0 / -5.5 mV | +0.20 / -0.17 mV |
| RST ripple from the switched load, peak to peak | 20 mV | 113 mV | 20 mV |
| VDD current of the block | 24.5 uA | 17.6 uA | 29.8 uA |
| Block plus sunk outputs | 32.4 uA | 22.5 uA | 39.4 uA |
| Power-down current | 14 nA | 1.6 nA | 0.18 uA |
| RST minus VDD/2 in power-down, 0.9 to 1.4 us after PD | +3.7 mV | -37 mV | +15 mV |
| RST output impedance at 1 MHz (`bias_rout.sp`) | 1.31 kOhm | not run | not run |

At tt the deck takes 40 s of analysis for 8 us, or 5 s of CPU per simulated microsecond, plus about 12 s to read the models. `bias_rout.sp` takes 4.6 s per microsecond.

## Benches

`bias_function.sp` ramps VDD from 0 in 1 us with PD low, clocks LA and LB at 32 MHz, and loads each output with an outside device through a 0 V source. IFBN2 and IFBP2 go into voltage sources at 1.2 V and 0.5 V, the worst ends of their stacks. The IFBP load is a pmos diode W=4 L=1, whose pin sits at 0.65 V, below the 0.8 V that GFB will give it. RST carries two 0.5 pF capacitors precharged 50 mV above VDD/2 and switched onto RST every 15.6 ns, then a DC load of +3 uA and -3 uA. PD rises at 6.6 us.

`bias_rout.sp` injects 2 uA peak at 1 MHz into RST with the switched load present and reads the 1 MHz part of v(RST) over two periods.

## Power-on

The power-on detector compares the supply with the threshold of a pfet. A pfet pull-up of W=0.42 and L=18 (three devices of L=6), gate on VSS, pulls the flag `porgood` up against a sink of twelve nfets of W=0.42 and L=16 in series, gates on `pdb`. Below the pfet's threshold the nfet wins, because the kit's nfet threshold is about 0.4 V lower than the pfet's, so the flag stays low from the first few hundred millivolts of a ramp and after any dip, whatever the slope. Above the trip the pfet wins, and three inverters turn the flag into POR. Once the flag is high, a short pfet shorts one of the three pull-up devices, which lowers the falling trip by 0.2 to 0.25 V. A 32 fF MIM capacitor holds the flag against the coupling of the first inverter's gate during a fast ramp. The pfets that are off in power-down, in the first and third inverters, are pfet_01v8_hvt.

The detector does not use the bias reference, so it cannot lock out its own release. While POR is high, LA stays off and the switched-capacitor resistor does not conduct, so the reference cannot reach its running state until POR falls. The start-up's `sense` node is no supply monitor either. With the kick on, the reference diode carries more than the 0.3 uA pull-up at any supply, so `sense` stayed low at 0.8 V at ss and at ff in a scratch deck of the block with the supply swept slowly down.

| Property | Value |
|---|---|
| Rising trip, bench ramps of 10 us to 1 ms | 1.17 to 1.40 V at ss, 1.00 to 1.17 V at ff |
| Rising trip, 40 us ramp (scratch deck of the block) | 1.42 V at ss, 0.85 V at ff |
| Falling trip, 30 us fall (scratch deck of the block) | 1.17 V at ss, 0.96 V at ff |
| Current while PD is low | the sink's, about 0.36 uA at ff and 1.98 V (DC sweep of the pair) |
| Current in power-down | off-state leakage only, since PD takes `pdb` and the sink's gates low and the flag then sits at VDD |
| POR after a PD release | stays low, because the flag is already high |

In power-down the flag is high and POR is low. When PD falls the sink turns on while the supply is already above the trip, so POR does not extend the clear after a power-down. The sequencer is cleared by PD alone then, and the reference's own 0.23 us settling stays the only delay.

`benches/blocks/power_on.sp` runs the detector inside the bias block, with the clock generator giving the sequencer CLKG and the sequencer's routed netlist in Icarus through d_cosim. PD is low from time zero, so only POR can clear the logic. The supply ramps from 0 V to the corner's value in `ramp`. With `dip=1` it later falls to 0.8 V in 1 us, stays there for 1 us and returns in 1 us. With `pdcycle=1` PD is high for 2 us once the supply has settled. Each run holds one case, because the co-simulated logic does not start again from unknown states after an ngspice reset. The clock runs at 64 MHz from the first nanosecond, and ramps slower than 15.6 us take a clock period of a thousandth of the ramp (100 ns for 100 us, 1 us for 1 ms). The logic counts edges only, so a slower clock does not change what the ring check sees.

The bench prints these figures.

| Figure | What it is |
|---|---|
| `por_peak_v` | Highest POR over the case (from the dip's start in the dip case) |
| `por_width_us` | Time with POR above half the supply while the supply is above 0.9 V. The detector fires when this is above zero. |
| `por_fall_supply_v` | Supply where POR last falls through half the supply |
| `ring_onehot` | 1 when, over ten clock periods from the sixth after POR falls, exactly one of Q1 to Q5 is high and it moves on by one each period |
| `ring_cleared` | 1 when Q1 to Q5 are all low two clock periods after POR rises. In the dip case only this shows that POR reached the logic, since Icarus keeps the ring's state through the dip. |
| `por_after_pd_us` | Time with POR above half the supply after the PD release of the `pdcycle` case, 0 in the other cases |

The 0.9 V level is just above the 0.8 V dip, which the plan counts as below the logic's threshold. The bridges read POR against half the actual supply, so a pulse that ends below 0.9 V still clears the simulated logic, and the ring checks run whenever POR crossed half the supply at all.

The table holds the detector above, schematic, one run per case, made with `signoff sim benches/blocks/blocks.toml power_on --corner ss --samples 0 --at ramp=1e-3 --out RUN -j 1`, with the corner and `ramp=` changed for each row. The dip rows add `--at dip=1` to `--at ramp=1e-6`.

| Case | Corner | POR peak | POR width above 0.9 V | POR falls at supply | Ring one-hot | Ring cleared |
|---|---|---|---|---|---|---|
| Ramp 1 us | ss | 1.50 V | 0.35 us | 1.47 V | yes | yes |
| Ramp 10 us | ss | 1.20 V | 1.68 us | 1.17 V | yes | yes |
| Ramp 100 us | ss | 1.41 V | 30.9 us | 1.40 V | yes | yes |
| Ramp 1 ms | ss | 1.38 V | 296 us | 1.38 V | yes | yes |
| Dip to 0.8 V | ss | 1.55 V | 0.77 us | 1.53 V | yes | yes |
| Ramp 1 us | ff | 1.39 V | 0.25 us | 1.39 V | yes | yes |
| Ramp 10 us | ff | 1.00 V | 0.48 us | 1.00 V | yes | yes |
| Ramp 100 us | ff | 1.17 V | 13.7 us | 1.17 V | yes | yes |
| Ramp 1 ms | ff | 1.13 V | 119 us | 1.13 V | yes | yes |
| Dip to 0.8 V | ff | 1.51 V | 0.54 us | 1.51 V | yes | no, see below |

With `--at ramp=1e-6 --at pdcycle=1` the bench reads `por_after_pd_us = 0` at ss and at ff. In the bench POR falls with the supply at 1.00 V or more at ff, above the 0.9 V logic level and above half of the final supply's 1.98 V. The 40 us ramp of the scratch deck released it at 0.85 V at ff, below that level, so the trip is not yet safe at every ramp rate. On fast ramps and on the dip's 1 us return POR falls later, at 1.39 to 1.53 V, because the flag's node charges through the weak pull-up.

In the ff dip POR rose at 4.518 us, with the supply at 0.93 V on its way down, and reached the supply. The ring check then read Q3 high 31 ns later. A rerun of the same run deck with one `wrdata` line added, which changes the time steps, showed Q3 falling within 2 ns of POR's rise and read `ring_cleared = 1`. The check is therefore on a race between POR's rise and a ring edge. POR rises that late because the falling trip at ff, 0.93 V on this 1 us fall, sits only just above the 0.9 V logic level.

The power-down current of the block at ff, 85 C and 1.98 V is 148.5 nA in `signoff sim benches/blocks/blocks.toml bias_function --corner ff --samples 0 -j 1` (schematic, 0.9 to 1.4 us after PD). In a scratch deck of the block alone at the same corner, 3.5 to 4 us after PD, the block drew 238.5 nA with the former detector and 201.6 nA with this one. The two hvt pfets remove more leakage than the new devices add. At ss the same deck read 1.0 and 5.2 nA.

The former detector, a pfet of W=0.42 L=6 charging 1 pF followed by three inverters, gave no pulse on the dip at ss or ff, because only the pfet's drain junction could discharge its capacitor when the supply fell. On the 1 ms ramp at ff its POR ended with the supply at 0.79 V. The trip of the new detector still drifts with the ramp rate, from 1.17 V at 10 us to 1.40 V at 100 us at ss, because the sink's twelve gates couple charge onto its inner nodes on a fast ramp, and that charge drains through the flag.

## Open points

- The slow-corner faults of the first bias (sinking outputs 38% low, late start-up, 113 mV of ripple) came from the start-up kick staying on. They are gone with the new start-up.
- The RST buffer draws 42 uA, above the 10 uA budget. Its sink went from 12 uA to 40 uA so that the array's power-up charge leaves in about 0.5 us (doc/failures.md); the block bench at tt then read RST 1.3 mV below VDD/2, start-up 0.47 us and 62 uA of block supply current (76 uA with the sunk outputs). Its output impedance needs gm of the output stage more than current in the first stage.
- The keeper holds RST within 15 mV at ff but 37 mV low at ss, where it passes less than 1 nA.
- gm tracking with the MIM corner and with mismatch was not run. Output impedance below 1 MHz and at ss and ff was not run.
