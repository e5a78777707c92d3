# Common-mode loop

The common-mode loop holds the common mode of CH1 at RST. Any difference
between the NMOS and PMOS currents of GIN and GFB would otherwise flow through
the array's resets, about 31 kOhm per side at 64 MHz, so 1 uA would move the
array by 31 mV. The loop senses CH1P and CH1N against RST with a
differential-difference pair and steers the GFB tails: a high common mode raises
the NMOS tails and lowers the PMOS tails, which pulls both CH1 nodes down. When
CH1 sits at RST no DC current flows along the chain, so CH2 to CH4 follow. The
subcircuit is `cmfb` in `spice/cmfb.spice`, and the steering devices are in
`spice/gm_fb.spice`.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CH1P, CH1N | in | First history nodes, gates only |
| RST | in | Reset node, the loop's reference |
| IBIAS | in | 2 uA from the bias block (ICM) |
| ICMN | out | Sense current, 1.5 uA at balance, into the GFB NMOS steering diode |
| ICMP | out | Reference current, 1.5 uA at balance, drawn from the GFB PMOS steering diode |

## Design

| Item | Size | Reason |
|---|---|---|
| Input pairs | nfet_01v8_lvt W=1 L=1, 1.5 uA a pair | CH1P and CH1N each against RST, so neither node sees a resistive load. Low threshold keeps the tails out of triode with RST at 0.81 V at ss |
| Loads and mirrors | pfet W=2 L=1 and nfet W=1 L=1 | One copy each of the sense and reference currents |
| GFB steering | five fingers of the diode's own size on every tail | 7.5 uA at balance, 0 to 15 uA over the range, so the range is plus or minus 15 uA per side |
| GFB fixed tails | three fingers, 12 uA at tt | With the steered part, each tail carries about 20 uA |

The loop's transconductance is about 160 uA/V per side against the array's
31 kOhm, so its DC gain is about 5. A step of the loop moves CH1 by about 0.55
of its error in one clock period, so the sampled loop settles without ringing.
In power-down the bias current stops, and the loop and the steered tail parts
turn off with it.

## Results

`benches/blocks/cmfb_step.sp` runs the bias, GIN, GFB, the loop and the array
with phases and ADC load from bench sources, and steps 5 uA into both CH1 nodes
at 3 us. The table gives the CH1 common mode less RST from five-period means
(schematic, code 8, plain corner sections without the resistor and MIM shifts;
the runs of this version were made outside the sign-off tool).

| Figure | tt | ss | ff |
|---|---|---|---|
| Common mode before the step (mV) | +8.9 | -5.2 | +20.8 |
| Common mode with 5 uA more per side (mV) | +38.5 | +27.0 | +50.8 |
| Loop transconductance (uA/V per side) | 169 | 155 | 167 |
| Overshoot of the step (%) | 8 | 10.5 | 3 |
| NMOS / PMOS steering per side before the step (uA) | 7.46 / 6.34 | 4.86 / 5.11 | 10.29 / 7.77 |

`benches/blocks/balance.sp` holds CH1 and CH4 at VDD/2 and reads the currents
that the loop must absorb. At ss the GIN NMOS and PMOS carry 8.23 and 8.34 uA
and each GFB steering copy carries 5.25 (NMOS) and 4.75 uA (PMOS) at balance.
