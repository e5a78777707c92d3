# Common-mode loop

The common-mode loop holds the common mode of CH1 at RST. Any difference
between the NMOS and PMOS currents of GIN and GFB would otherwise flow through
the array's resets, about 31 kOhm per side at 64 MHz, so 1 uA would move the
array by 31 mV. A switched-capacitor detector takes the mean of CH1P and CH1N
onto a node DETECTOR, and two differential pairs compare DETECTOR with RST and
steer the GFB tails: a high common mode raises the NMOS tails and lowers the
PMOS tails, which pulls both CH1 nodes down. When CH1 sits at RST no DC current
flows along the chain, so CH2 to CH4 follow. The subcircuit is `cmfb` in
`spice/cmfb.spice`, and the steering devices are in `spice/gm_fb.spice`.

The detector is linear because it is made of capacitors. The pairs see only the
common-mode error on DETECTOR, never CH1's signal, so their own range no longer
matters. The earlier loop put the pairs' gates on CH1P and CH1N, and its
common-mode transconductance fell from about 128 uA/V at rest to 9.4 uA/V at
0.2 V of half-swing at tt. The detector holds it within 1% up to 0.45 V at
every corner (results below).

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CH1P, CH1N | in | First history nodes, through the sense and refresh capacitors |
| RST | in | Reset node, the loop's reference |
| IBIAS | in | 2 uA from the bias block (ICM) |
| ICMN | out | Sense current, 1.5 uA at balance, into the GFB NMOS steering diode |
| ICMP | out | Reference current, 1.5 uA at balance, drawn from the GFB PMOS steering diode |
| JOIN, JOINB | in | The refresh pair joins CH1 and DETECTOR while JOIN is high. P1 and P1B at the top level |
| EMPTY, EMPTYB | in | The refresh pair is emptied at RST while EMPTY is high. P3 and P3B at the top level |

## How the detector works

Each CH1 node has a sense capacitor to DETECTOR, so DETECTOR follows the mean
of CH1P and CH1N at once. The sense capacitors alone would leave DETECTOR's DC
level floating, so a refresh pair of two small capacitors sets it. In P3 both
plates of the pair are emptied at RST, and in P1 the pair sits between CH1P,
CH1N and DETECTOR, so an empty pair pulls DETECTOR toward the mean of CH1 once
every five clock periods.

The pair's DETECTOR-side plate also carries a 9.3 fF capacitor to VSS, which
is emptied at RST with it and so pulls DETECTOR toward RST at each refresh.
That sets the detector's DC gain to about 0.73, the share of a step that the
sense capacitors pass to DETECTOR at once against its gates and wiring, so a
step has no slow tail. A first version without it read a DC gain of 0.90 and
a step overshoot of 16% at tt, most of it a slow tail over about 20 periods.

The pairs compare DETECTOR with RST. Both DETECTOR-side gates carry the same
node, and W/L = 16 at 0.7 uA runs them in weak inversion for the most gm per
current, which makes up for the detector's gain. The chain after them is the
earlier loop's: the sense diode's copy goes to ICMN and the reference diode's,
turned by an NMOS mirror, to ICMP, and GFB multiplies both by five on every
tail.

Every switch is a minimum transmission gate of the kit's low-threshold pair,
since the plates pass CH1's whole swing and DETECTOR sits near RST, where the
standard pair is off at ss, -20 C and 1.62 V.

The detector loads CH1. The sense capacitors add to CH1's capacitance and the
refresh pair takes charge from CH1 at every refresh, which acts as a
conductance. Both cost the model's IM3 at ss: with 150 fF sense capacitors and
a pair joined every clock period (two pairs on LA and LB), it fell from -61.8
to -59.7 dBc, past the -60 dBc limit. The sense capacitors are therefore 80 fF
on smaller comparison devices, and the pair is refreshed once per rotation of
the array, which cuts its load to a fifth.

In power-down the sequencer holds every phase on, so P1 and P3 are both high.
The pair then ties DETECTOR and its plates to RST, where CH1 also sits, so
every capacitor of the detector is empty and each wake-up starts from the same
state. This lasts until the second clock after the release, before GIN and GFB
start, so DETECTOR follows the common-mode kick of their start from RST. A
version that tied DETECTOR to RST until CLAMP fell left the kick's first part
as an offset on DETECTOR, which the refresh took about 1 us to remove. In
power-down the bias current stops, and the pairs and the steered tail parts
turn off with it.

## Design

| Item | Size | Reason |
|---|---|---|
| Sense capacitors | 80 fF MIM (W=L=6.2) from each CH1 node to DETECTOR | Against about 40 fF of gates and wiring on DETECTOR they pass about 0.73 of a common-mode step at once. They add 2% to CH1's 4 pF |
| Refresh pair | 2 x 18.6 fF MIM (W=L=2.9), joined in P1 and emptied in P3 | With the plate's switches about 21 fF is emptied from each CH1 node once every five periods, a fifth of the 5% of CS f budget |
| Share capacitor | 9.3 fF MIM (W=L=2.01) on the shared plate | Sets the detector's DC gain to its capacitive division, so a step has no slow tail |
| Switches | nfet_01v8_lvt W=0.42 L=0.15 with pfet_01v8_lvt W=0.42 L=0.35 | Minimum low-threshold gate. The refresh load and the charge injected into DETECTOR both grow with width |
| Comparators | two pairs of nfet_01v8_lvt W=8 L=0.5, 1.5 uA a pair | W/L = 16 for gm in weak inversion, with a quarter of the earlier W=16 L=1 gate area so that DETECTOR carries less. The offset, about 3 mV from area (not simulated), moves CH1's common mode by about 4 mV |
| Tails | nfet W=1.5 L=1 from a W=2 L=1 diode | 1.5 uA each from the bias block's 2 uA |
| Loads and mirrors | pfet W=4 L=2 and nfet W=2 L=2 | One copy each of the sense and reference currents. GFB multiplies their errors by five, so they have four times the area of W=2 L=1 and W=1 L=1 |
| GFB steering | five fingers of the diode's own size on every tail | 7.5 uA at balance, 0 to 15 uA over the range, so the range is plus or minus 15 uA per side |

## Load and noise on CH1

For a differential signal DETECTOR does not move, so each CH1 node sees its
sense capacitor as extra history capacitance and the refresh as a conductance.
The model takes both from its block runs: the capacitance with the pair parted,
and the pair's capacitance divided by five periods as a conductance
(benches/model/transconductors.sp).

| Figure | tt | ss | ff |
|---|---|---|---|
| Refresh conductance per side (uS, `cmfb_sense`) | 0.267 | 0.310 | 0.228 |
| 5% of CS f, with CS at the corner (uS) | 1.600 | 1.805 | 1.407 |
| Share of that budget | 0.17 | 0.17 | 0.16 |

The refresh capacitors are sampled twice at each refresh, when they are emptied
at RST and when they leave CH1 and DETECTOR, and the two sides' samples are
independent, so the noise is differential. The model counts it with the
sampling capacitors' resets, as 2kT times the emptied capacitance per side at
each refresh. Per sample of an 18.6 fF capacitor it is 0.47 mV rms, 8.8 aC at
27 C. For scale, one reset of a 0.5 pF sampling capacitor leaves 45.5 aC rms.
The share and sense capacitors reach CH1 only through DETECTOR, which both
sides share, so their noise is common-mode.

## Results

All runs are schematic, at the plain corners of `signoff/hayrot.limits.toml`,
made with `signoff sim benches/blocks/blocks.toml BENCH --corner C --samples 0
-j 1` on 2026-12-22 with the blocks of this version.

### Transconductance over CH1's swing

`benches/blocks/cmfb_sense.sp` runs the bias block, the loop and GFB (code 8,
outputs at RST), with phases from bench sources. Each CH1 node is driven
through 1 kOhm into 4 pF with a 0.8 MHz differential tone around RST and a
common-mode error of minus and then plus 10 mV, two tone periods each, and the
second period is averaged. The transconductance is the change of the mean
current drawn from CH1 per side over the change of CH1's measured common mode.

| Half-swing on CH1 | tt (uA/V) | ss (uA/V) | ff (uA/V) |
|---|---|---|---|
| 0 V | 117.9 | 117.6 | 107.1 |
| 0.2 V | 118.0 | 118.2 | 107.1 |
| 0.3 V | 118.2 | 118.2 | 107.1 |
| 0.45 V | 118.3 | 118.1 | 107.3 |
| Ratio to rest at 0.45 V | 1.004 | 1.005 | 1.002 |
| Detector gain, DETECTOR over CH1's common mode | 0.735 | 0.737 | 0.729 |

### Step

`benches/blocks/cmfb_step.sp` runs the bias, GIN, GFB, the loop and the array
with phases and the ADC load from bench sources, and steps 5 uA into both CH1
nodes at 3 us. The common mode of CH1 less RST is read from means over eight
periods. The step's transconductance includes the array's resets, about 32 uA/V
per side. The overshoot is the highest five-period mean after the step, less
the final level, over the step's size.

| Figure | tt | ss | ff |
|---|---|---|---|
| Common mode before the step (mV) | +7.4 | -2.4 | +20.7 |
| Common mode with 5 uA more per side (mV) | +40.4 | +27.9 | +56.7 |
| Common mode after the step (mV) | +8.0 | -3.0 | +20.0 |
| Step transconductance (uA/V per side) | 151.4 | 165.4 | 139.3 |
| Overshoot of the step (%) | 0.7 | 0.1 | 1.3 |
| NMOS / PMOS steering per side before the step (uA) | 7.24 / 6.27 | 5.94 / 6.14 | 8.10 / 6.12 |

The loop still moves CH1 by about half of its error per clock period.

### Power-down

`benches/blocks/cmfb_clamp.sp` runs the bias block and the loop with CH1 held
0.3 V apart and 30 mV above RST, enters power-down at 3 us (P1 and P3 on, CH1
to RST) and releases it at 6 us.

| Figure | tt | ss | ff |
|---|---|---|---|
| DETECTOR less RST while running (mV) | 21.9 | 20.8 | 22.4 |
| DETECTOR less RST at the end of power-down (uV) | 5 | 24 | 2 |
| Largest plate less RST at the end of power-down (uV) | 5 | 13 | 4 |
| DETECTOR less RST 1.5 to 2 us after the release (mV) | -0.54 | -0.76 | +0.20 |

### Differential gain

At tt the function bench's gain at 200 kHz reads 11.48 dB with the loop and
11.50 dB with the loop removed and its outputs replaced by fixed 1.5 uA sources
(`signoff sim benches/review/review.toml function function_open_cm --corner tt
--samples 0 -j 1`, schematic). With the loop the function bench reads CH1's
common mode 7.6 mV above RST, and without it the array sits 19.1 mV above RST.
The first detector, with two refresh pairs every period and 150 fF sense
capacitors, cost 0.21 dB in the same comparison.

## Matching

Each side's NMOS-less-PMOS current must have a sigma of at most 0.7 uA under
mismatch at tt. `benches/blocks/balance.sp` reads it with CH1 held at VDD/2, so
the figure includes the loop's own offset and the error of RST. The table below
was read with the earlier loop, whose pairs sat on CH1P and CH1N, on the same
16 seeds (`signoff sim benches/blocks/blocks.toml balance --samples 16 -j 2`,
schematic, tt). The earlier version was read from a scratch copy of the deck
that also saves every bias current. `balance.sp` has not been run with the
detector.

| Figure | Before matching | Matched sizes |
|---|---|---|
| Imbalance into CH1P, sigma (uA) | 3.40 | 1.96 |
| Imbalance into CH1N, sigma (uA) | 3.17 | 1.73 |
| Imbalance into CH1P, range (uA) | -3.41 to +7.71 | -2.13 to +4.73 |
| GIN NMOS, one side (uA) | 7.26 to 15.02 | 8.26 to 12.72 |
| GIN PMOS, one side (uA) | 7.38 to 18.53 | 9.13 to 15.73 |
| GFB NMOS input device (uA) | 13.40 to 26.60 | 15.66 to 22.41 |
| GFB PMOS input device (uA) | 10.82 to 27.74 | 14.09 to 21.43 |

The row is still missed. Before matching the errors split roughly into thirds:
the bias block's mirrors (the reference pmos pair and each output unit), GIN's
replicas and followers, and the loop (RST error, input offset and its mirrors).
The bias units and the loop now have four times their former area, and GIN's
followers twice. By that split, what remains is mostly GIN's single-finger
replicas, which carry 2 uA against the inverter's 10 uA, the steering diodes
with their five shared copies (`m=5`), and the rest of the bias mirrors. A
trial that also gave GIN five-finger replicas at the inverter's own 10 uA (32
uA more in all), L=1 followers, separate steering copies and series-parallel
tail replicas read 1.80 and 1.57 uA on the same seeds. It left the IGINP sink
at 0.09 V at ss, GIN's PMOS at 7.1 uA and the imbalance at -4.2 uA there, so it
needs a level shift with less VGS before it can be used.

With the detector, the comparators' estimated offset reaches CH1 divided by
the detector's gain of 0.73, about 4 mV, and each millivolt of it steers about
0.12 uA per side.
