# Feedback transconductor

GFB returns current from CH4 to CH1 of the same side and makes the filter's
poles complex. It is a pair of complementary degenerated differential pairs
spanning the two sides. The NMOS pair and the PMOS pair each have a tail on every
source and a trimmed res_high_po between their sources. The drains of the NMOS
and PMOS devices driven from OUTP meet at CH1P, so each side acts as an inverter
and the loop is negative for the differential signal. The pairs' gates are
driven through 1 pF switched-capacitor level shifters refreshed from the reset
node RST. The subcircuit is `gm_fb` in `spice/gm_fb.spice`.

## Ports

| Port | Direction | What it does |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| OUTP, OUTN | in | CH4 of each side, the filter outputs |
| CH1P, CH1N | out | Feedback currents into CH1 |
| RST | in | Reset node at VDD/2, the level shifters' input reference |
| IBN, IBP | in | 4 uA into the NMOS tail replica, 4 uA drawn from the PMOS tail replica |
| IBN2, IBP2 | in | 32 uA into the NMOS gate-bias stack, 32 uA drawn from the PMOS stack |
| ICMN, ICMP | in | Common-mode loop currents, 1.5 uA each at balance, into the steering diodes |
| TRIM0 to TRIM3 | in | Feedback code, 0 = least feedback |
| LA, LAB, LB, LBB | in | Level-shifter phases |
| CLAMP, CLAMPB | in | Gate clamps and the shifters' shorts, high from power-down until the fourth clock after the release |

## Design

| Item | Size | Reason |
|---|---|---|
| Fixed tails | 3 fingers of W=4 L=2 (NMOS), W=12 L=2 (PMOS), 12 uA each | Low gm/I for noise |
| Steered tails | five fingers of the steering diode's size (W=1 L=1 NMOS, W=4 L=1 PMOS) on every source, 7.5 uA at balance | The common-mode loop moves them from 0 to 15 uA, so each tail carries about 19.5 uA at balance |
| Input devices | W=4 L=0.5 (NMOS), W=12 L=0.5 (PMOS) | 2/gm near 8 kOhm, small against the degeneration |
| PMOS devices | body on source, own well | The gate-bias replica then matches without body effect |
| Degeneration | 2 x 58 kOhm fixed plus 9.35, 18.7, 37.4 and 74.8 kOhm segments | Each cleared bit adds its segment, which is designed to give steps under 8 % (7.5 % at code 15, by hand) |
| Trim switches | NMOS W=2 on the NMOS string, PMOS W=4 on the PMOS string | A few hundred ohms against a 9.35 kOhm step |
| Level shifters | 1 pF, switches of nfet_01v8_lvt W=0.5 and pfet_01v8_lvt W=1 L=0.35 | 50 times the pair's gate capacitance. The plates sit near mid-supply, where only the low-threshold pair conducts at ss |
| Power-down shorts | nfet_01v8_lvt W=0.5 with pfet_01v8_lvt W=1 L=0.35 across each shifter capacitor, on CLAMP | Each capacitor is empty at every release, whatever the power-down lasted, and the shorted pair floats |
| Gate-bias stacks | four times the replica and head at 32 uA, head resistor 11.85 um | Empty shifters draw about 0.55 pC each from IBN2 and IBP2 after a release, and at 8 uA the PMOS line took 1.4 us to return at tt. The head is not a quarter of the 8 uA head's length, since its contacts do not scale |

No output cascodes are used. At ss, with CH1 swinging from 0.39 to 1.23 V, the
stack of tail, input device and cascode does not fit. The reverse isolation from
CH1 to CH4 therefore rests on the input devices' gate-drain capacitance and the
1 pF level shifters. `benches/blocks/gm_fb_isolation.sp` reads -69.9, -70.1 and
-69.9 dB at 10 MHz at tt, ss and ff (AC with one capacitor of each pair in use,
code 15, schematic), below the -55 dB budget.

## Results

`benches/blocks/gm_fb_range.sp` ramps CH4 to plus and minus 0.23 V a side at code
15 with CH1 held at VDD/2 (schematic, under `benches/blocks/blocks.toml`).

| Figure | tt | ss | ff |
|---|---|---|---|
| GFB per side, small signal (uA/V) | 30.3 | 26.9 | 33.3 |
| Peak current at full scale (uA) | 6.83 | 6.49 | 7.72 |
| Compression at full scale (%) | 3.4 | 1.1 | 1.9 |

The tails carry about 19.5 uA at tt, 2.9 times the peak current, where the plan
asks for 4 times. This is listed as pending. The table below is from the first
circuit, with 20 uA fixed tails and no steering.

`benches/blocks/gm_fb_gm.sp` steps OUTP and OUTN apart by 100 mV at tt with the
bias currents from bench sources and CH1 held at VDD/2, and reads the change of
the current out of CH1P (schematic).

| Code | GFB per side (uA/V) | Relative to code 8 |
|---|---|---|
| 0 | 15.17 | 0.75 |
| 8 | 20.27 | 1.00 |
| 15 | 29.16 | 1.44 |

The plan's nominal is 21 uA/V. Only codes 0, 8 and 15 were run, so monotonicity
and the step size between neighbouring codes are not measured yet. In the same
bench the NMOS pair's sources sit at 0.575 V and the PMOS pair's at
1.383 V (VDD - 0.42 V).

## Headroom at ss

`benches/blocks/gm_fb_headroom.sp` holds CH1 and CH4 at differential offsets
about RST, steps CH4 by 20 mV at each to read GFB's slope, and reads every
input device's and tail's margin over its saturation voltage (the smaller
side of each). The table is its run at ss, -20 C, 1.62 V and code 15 on
2026-12-22 (schematic, under `benches/blocks/blocks.toml`).

| CH1, CH4 offset (V differential) | GFB per side (uA/V) | NMOS input | PMOS input | NMOS tail | PMOS tail |
|---|---|---|---|---|---|
| 0, 0 | 26.41 | 0.079 | 0.353 | 0.504 | 0.197 |
| +0.3, 0 | 23.92 | -0.056 | 0.213 | 0.480 | 0.195 |
| 0, +0.36 | 27.45 | -0.059 | 0.184 | 0.366 | 0.040 |
| -0.3, +0.36 (as at 0.8 MHz) | 24.45 | -0.179 | 0.035 | 0.366 | 0.041 |
| +0.4, +0.36 (as at 200 kHz) | 29.56 | 0.034 | 0.330 | 0.362 | 0.038 |

The NMOS input devices enter triode with CH1 low, and the PMOS tails come
within 0.04 V of saturation with CH4 at full scale. A version with a
res_high_po NMOS head and a low-threshold PMOS pair kept every margin above
0.17 V and GFB's slope within 3.2 %, but it read worse IM3 in the whole
filter at ss (doc/failures.md, IM3 on transistors at ss), so it was not kept.

## Level-shifter swap

Each half period the shifter in use hands GFB's gates to the other one. The
opening use switch leaves about 0.1 V on the floating gate, and the next
shifter's input plate takes about 2 ns to follow CH4, so GFB's current departs
from its DC characteristic for the first 3 ns of each half period. That part
carries much of GFB's distortion at ss. A block two-tone run
(`benches/blocks/gm_two_tone.sp`, ss, code 12, CH1 and CH4 driven with the
whole filter's swings, schematic, 2026-12-23) read GFB's third-order product
at 27.6 nA, where a DC sweep with forced gates gives 18.6 nA. The model bench
measures the swap with `benches/model/gfb_clocked.sp` and adds it to the sweep.

## Power-down and wake-up

In power-down CLAMP clamps the pairs' gates to the rails and shorts every
level-shifter capacitor, so each one is empty when PD falls. After the
release the refreshes restore them from RST and the gate-bias lines, and the
wake-up block bench reads each capacitor's voltage within 1 % of the gate bias
it sets 0.27 to 0.36 us after the release at tt, ss and ff (design review,
section Runs of the third circuit).

For about 52 ns after PD falls, LB is high while CLAMP still shorts the
capacitors, so the shifters that refresh or drive in LB tie IBN2 and IBP2 to
RST and the clamped gates to CH4 through their switches. The stage times above
include that. GIN holds its switches open with local drivers instead; the
clock generator would be the place to hold LB until CLAMP falls, which is not
built (signoff/pending).

At ss, -20 C and 1.62 V the gate-bias lines sit near the rails: IBN2 at 1.52 V
and IBP2 at 0.09 V in the same bench, so their 32 uA sources have about 0.1 V
across them and run below their current. The pairs' gates still follow, since
the tails set the pairs' currents, but the NMOS pair's gate then sits at the
supply with CH4 at rest and goes beyond it with the signal.

