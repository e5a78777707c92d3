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
| IFBN2 | current out | Sources 8 uA (four units) into a stack whose top sits at 0.9 to 1.3 V |
| IFBP2 | current in | Sinks 8 uA (four units) from a stack whose bottom sits at 0.5 to 0.9 V |
| VCM | analog out | VDD/2 from a 2 x 600 kOhm res_high_po divider. Load it with a gate only. In power-down it is switched to RST. |
| RST | analog out | VDD/2 from a two-stage buffer of VCM, with 2 pF of MIM decoupling inside. In power-down a keeper of two pmos diodes holds it. |
| ICM | current out | Sources 2 uA into the common-mode loop's tail diode |
| POR | digital out | Power-on reset, high while the supply ramps, low once it has settled. Clears the sequencer together with PD. |

## How it works

The reference diode is an nfet W=1 L=2 at 2 uA. Four such units in parallel, each its own instance, form the wide device, whose source node is `nres`. Two 0.317 pF capacitors take turns between `nres` and VSS, one transfer per CLK period, so the resistor is 1/(C x 64 MHz), about 50 kOhm. You can probe `v(x....xbias.nres)` for the start-up.

The hold capacitor on `nres` is only 0.5 pF, and both mirror gates carry 0.5 pF. Keep it that way. With a 4 pF hold capacitor the positive loop of the two nmos devices ran faster than the degeneration and the reference relaxed in bursts of about 0.4 us.

The start-up pulls the pmos gate down while the reference diode is off. Its pull-up is an always-on pmos of W=0.42 L=12 (about 0.3 uA at tt) against a sense device that copies the reference diode, so the sense node falls as soon as the reference carries its 2 uA. The first pull-up, a weak pmos with its gate on VCM, ran in weak inversion at ss, -20 C and started the reference 3.4 us after the ramp (doc/failures.md).

The power-on detector charges 1 pF through a pmos of W=0.42 L=6 behind the supply ramp, and three inverters square the edge. POR falls 0.08 to 0.52 us after the end of a 1 us ramp (ff to ss, a block run of the detector alone) and draws no current once the capacitor has reached VDD.

Since the sequencer is cleared by POR, LA and LB do not switch until it falls, and the switched-capacitor resistor starts with them. The whole filter's start-up row therefore includes the detector's delay.

Every current output is a copy of a reference unit at L=2 (pmos W=4, nmos W=1), one instance per 2 uA. The RST buffer is an nmos-input two-stage amplifier in unity gain with a 40 uA class-A output (five NMOS sink devices of W=4 L=2, four units each), Miller compensated with 0.43 pF and a 29 kOhm zero resistor. A switch opens the Miller path in power-down, because the gate clamp otherwise kicks RST by about 0.1 V through it.

## Matching

The nmos outputs copy the current of `refpmosn` through the reference diode, and the pmos outputs copy `refpmosp`, so every mirror on the way sets how far the NMOS and PMOS halves of GIN and GFB part under mismatch. The units therefore have four times their former area at the same W/L (pmos W=4 L=2, nmos W=1 L=2), and each copy is its own instance. The gate capacitors on `vn` and `vp` were cut to 0.22 pF and 0.16 pF, so that each gate node keeps about the 0.6 pF it had with the larger mirror gates. The RST buffer's pair is W=8 L=2 and its loads W=7.5 L=1.5, because the common-mode loop steers about 160 uA/V per side from any error of RST against CH1 in the balance bench.

| Figure (schematic, 16 mismatch samples at tt) | Before matching | Matched sizes |
|---|---|---|
| RST minus VDD/2, sigma | 3.5 mV | 2.0 mV |

The first column comes from a scratch copy of `balance.sp` that also saves every bias current, on the same 16 seeds, and the second from `signoff sim benches/blocks/blocks.toml balance --samples 16 -j 2`. The transconductor currents and the imbalance are in the Matching section of the common-mode loop notes.

With these sizes `bias_function.sp` at ss without mismatch (`signoff sim benches/blocks/blocks.toml bias_function --corner ss --samples 0`, schematic) reads 0.22 us from the end of the ramp to nres within 2%, against a budget of 0.25 us.

## Results

With the new start-up, `benches/blocks/bias_function.sp` under `benches/blocks/blocks.toml` reads the start-up (end of ramp to nres within 2 %) as 0.25, 0.09 and 0.00 us at ss, tt and ff, and 0 to 0.25 us at the six crossed corners, with RST within 1.9 mV of VDD/2 and at most 22.6 mV of switching ripple (schematic, sizes before the matching work). With the matching sizes the start-up at ss reads 0.22 us. The older table below predates both changes.

The table below was measured before IFBN2 and IFBP2 went from 2 uA to 8 uA and the RST sink from 12 uA to 40 uA; those rows and the supply current are from the earlier version.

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

## Open points

- The slow-corner faults of the first bias (sinking outputs 38% low, late start-up, 113 mV of ripple) came from the start-up kick staying on. They are gone with the new start-up.
- The RST buffer draws 42 uA, above the 10 uA budget. Its sink went from 12 uA to 40 uA so that the array's power-up charge leaves in about 0.5 us (doc/failures.md); the block bench at tt then read RST 1.3 mV below VDD/2, start-up 0.47 us and 62 uA of block supply current (76 uA with the sunk outputs). Its output impedance needs gm of the output stage more than current in the first stage.
- The keeper holds RST within 15 mV at ff but 37 mV low at ss, where it passes less than 1 nA.
- gm tracking with the MIM corner and with mismatch was not run. Output impedance below 1 MHz and at ss and ff was not run.
