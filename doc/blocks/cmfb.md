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
| Input pairs | nfet_01v8_lvt W=4 L=4, 1.5 uA a pair | CH1P and CH1N each against RST, so neither node sees a resistive load. Low threshold keeps the tails out of triode with RST at 0.81 V at ss. The area holds the offset near 1.4 mV (sigma), since each millivolt steers about 0.16 uA per side |
| Loads and mirrors | pfet W=4 L=2 and nfet W=2 L=2 | One copy each of the sense and reference currents. GFB multiplies their errors by five, so they have four times the area of W=2 L=1 and W=1 L=1 |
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

With the matched sizes the step was run again at tt (`signoff sim
benches/blocks/blocks.toml cmfb_step --corner tt --samples 0`, schematic),
together with the version before them on the same tool. The overshoot here is
the highest five-period mean after the step, less the final level, over the
step's size.

| Figure at tt | Before matching | Matched sizes |
|---|---|---|
| Common mode before the step (mV) | +8.8 | +9.5 |
| Common mode with 5 uA more per side (mV) | +40.0 | +40.8 |
| Loop transconductance (uA/V per side) | 160 | 160 |
| Overshoot of the step (%) | 2.5 | 4.4 |
| NMOS / PMOS steering per side before the step (uA) | 7.46 / 6.34 | 7.29 / 6.08 |

With the matched sizes at ss and ff (`signoff sim benches/blocks/blocks.toml
cmfb_step --corner ss,ff --samples 0`, schematic, 2026-12-21):

| Figure, matched sizes | ss | ff |
|---|---|---|
| Common mode before the step (mV) | -1.4 | +22.1 |
| Common mode with 5 uA more per side (mV) | +27.3 | +57.7 |
| Loop transconductance (uA/V per side) | 174 | 140 |
| Overshoot of the step (%) | 6.2 | 4.9 |
| NMOS / PMOS steering per side before the step (uA) | 6.01 / 5.95 | 8.23 / 5.83 |

The loop is stable at all three corners with at most 6.2 % overshoot.

The loop leaves the differential response alone: at tt the function bench's
gain at 200 kHz reads 11.14 dB with the loop and 11.10 dB with the loop
removed and its outputs replaced by fixed 1.5 uA sources
(`signoff sim benches/review/review.toml function function_open_cm --corner
tt`, schematic array, 2026-12-21).

`benches/blocks/balance.sp` holds CH1 and CH4 at VDD/2 and reads the currents
that the loop must absorb. With the matched sizes at ss, without mismatch, the
GIN NMOS and PMOS of one side carry 9.71 and 10.13 uA, and the GFB NMOS and
PMOS input devices 17.86 and 16.92 uA (`signoff sim benches/blocks/blocks.toml
balance --corner ss --samples 0`, schematic).

## Matching

Each side's NMOS-less-PMOS current must have a sigma of at most 0.7 uA under
mismatch at tt. `benches/blocks/balance.sp` reads it with CH1 held at VDD/2,
so the figure includes the loop's own offset and the error of RST, each of
which steers about 160 uA/V per side. The table compares the version before
matching with this one on the same 16 seeds (`signoff sim benches/blocks/blocks.toml
balance --samples 16 -j 2`, schematic, tt). The earlier version was read from
a scratch copy of the deck that also saves every bias current.

| Figure | Before matching | Matched sizes |
|---|---|---|
| Imbalance into CH1P, sigma (uA) | 3.40 | 1.96 |
| Imbalance into CH1N, sigma (uA) | 3.17 | 1.73 |
| Imbalance into CH1P, range (uA) | -3.41 to +7.71 | -2.13 to +4.73 |
| GIN NMOS, one side (uA) | 7.26 to 15.02 | 8.26 to 12.72 |
| GIN PMOS, one side (uA) | 7.38 to 18.53 | 9.13 to 15.73 |
| GFB NMOS input device (uA) | 13.40 to 26.60 | 15.66 to 22.41 |
| GFB PMOS input device (uA) | 10.82 to 27.74 | 14.09 to 21.43 |

The row is still missed. Before matching the errors split roughly into
thirds: the bias block's mirrors (the reference pmos pair and each output
unit), GIN's replicas and followers, and the loop (RST error, input offset
and its mirrors). The bias units and the loop now have four times their
former area, and GIN's followers twice. By that split, what remains is mostly
GIN's single-finger replicas, which carry 2 uA against the inverter's 10 uA, the
steering diodes with their five shared copies (`m=5`), and the rest of the
bias mirrors. A trial that also gave GIN five-finger replicas at the
inverter's own 10 uA (32 uA more in all), L=1 followers, separate steering
copies and series-parallel tail replicas read 1.80 and 1.57 uA on the same
seeds. It left the IGINP sink at 0.09 V at ss, GIN's PMOS at 7.1 uA and the imbalance at -4.2 uA there, so
it needs a level shift with less VGS before it can be used.

Without mismatch (`signoff sim benches/blocks/blocks.toml balance --samples 0
--corner C`, schematic) the imbalance per side reads +1.55 uA at tt, -0.52 uA
at ss and +3.56 uA at ff, where the earlier version read +3.74 uA. Most of it
is GIN's PMOS, which runs 0.4 (ss) to 3.4 uA (ff) above its NMOS. The L=0.5
PMOS follower is the likely cause, since drain-induced shift left VBP 17 mV
below VBPR at tt in the earlier version's probe run.
