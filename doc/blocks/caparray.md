# Capacitor array

The array holds, for each side, four history capacitors of 4 pF (CH1 to CH4) and five sampling capacitors of 0.5 pF (CS1 to CS5), all built from separate 0.5 pF cap_mim_m3_1 units with the top plate on the signal and the bottom plate on VSS. Each sampling capacitor has five transmission gates, to CH1, CH2, CH3, CH4 and RST, so the array holds 50 gates in all. You find it in `spice/caparray.spice` as subcircuit `caparray`.

In phase k, sampling capacitor j sits on node n (0 to 3 for CH1 to CH4, 4 for RST) when k = ((n + j - 1) mod 5) + 1. In P1, CS1 is on CH1, CS5 on CH2, CS4 on CH3, CS3 on CH4 and CS2 on RST, and every sampling capacitor moves one node on per clock period.

## Ports

`.subckt caparray VDD VSS CH1P CH2P CH3P CH4P CH1N CH2N CH3N CH4N RST P1 P2 P3 P4 P5 P1B P2B P3B P4B P5B`

| Port | Use |
|---|---|
| VDD | pfet bodies |
| VSS | bottom plates and nfet bodies |
| CH1P to CH4P | history nodes of the P side. GIN and GFB drive CH1P, and CH4P is OUTP with the ADC on it |
| CH1N to CH4N | the same for the N side |
| RST | reset node shared by both sides. Drive it from a low-impedance VDD/2 buffer |
| P1 to P5 | non-overlapping phases, high for almost one period each, on the nfet gates |
| P1B to P5B | complements of P1 to P5, on the pfet gates |

## Switch sizing

Each gate is a sky130_fd_pr__nfet_01v8 of 5 um and a sky130_fd_pr__pfet_01v8 of 8 um, both L = 0.15 um. The pfet is wider because its junction costs less capacitance per um than the nfet's. These are the widest devices that keep the sampling node near its 50 fF budget of switch parasitics.

**These sizes do not meet the review rule of R_on <= 3.6 kOhm at ss.** With nfet_01v8 and pfet_01v8 at ss, -20 C and 1.62 V, the nfet (with body effect) and the pfet (body on VDD) are both below threshold near mid supply. The gate has a dead zone around 0.9 V, and its resistance there falls only about in proportion to width. You would need about 150 um per device to meet 3.6 kOhm, which puts roughly 1 pF of junction on every sampling node. The table below is from `benches/blocks/caparray_tg_sweep.sp` on the schematic. It shows R_on of one gate with 1 mV across it and gates at full swing.

| Signal level (V) | R_on ss (kOhm) | R_on tt (kOhm) | R_on ff (kOhm) |
|---|---|---|---|
| 0.35 | 0.26 | 0.20 | 0.22 |
| 0.40 | 0.30 | 0.22 | 0.23 |
| 0.45 | 0.34 | 0.23 | 0.24 |
| 0.50 | 0.41 | 0.25 | 0.25 |
| 0.55 | 0.51 | 0.28 | 0.26 |
| 0.60 | 0.70 | 0.31 | 0.28 |
| 0.65 | 1.07 | 0.36 | 0.29 |
| 0.70 | 2.00 | 0.42 | 0.32 |
| 0.75 | 4.97 | 0.52 | 0.34 |
| 0.80 | 16.7 | 0.68 | 0.37 |
| 0.85 | 62.2 | 0.97 | 0.40 |
| 0.90 | 93.0 | 1.51 | 0.43 |
| 0.95 | 43.6 | 2.31 | 0.47 |
| 1.00 | 17.3 | 2.68 | 0.53 |
| 1.05 | 7.53 | 2.26 | 0.59 |
| 1.10 | 3.90 | 1.73 | 0.65 |
| 1.15 | 2.40 | 1.36 | 0.70 |
| 1.20 | 1.68 | 1.11 | 0.71 |
| 1.25 | 1.29 | 0.94 | 0.69 |

| Figure, same bench at 10 mV steps, schematic | ss | tt | ff |
|---|---|---|---|
| Largest R_on from 0.35 to 1.25 V (kOhm) | 97.7 at 0.89 V | 2.68 at 0.99 V | 0.71 at 1.19 V |
| Band above 3.6 kOhm | 0.74 to 1.10 V | none | none |
| Five gates off at the sampling node (fF) | 38.9 | 36.1 | 33.1 |
| One gate on, far end open (fF) | 21.2 | 25.5 | 27.5 |
| Sampling node estimate, 0.8 of five off plus one on (fF) | 52.3 | 54.4 | 54.0 |

The last row reads a little high, because the open far end of the on gate adds its far junction. The 10 fF wire estimate on each sampling node comes on top.

The bench runs at ss as written. For tt and ff you change its `.lib` section, `.temp` and `vdd` to tt, 27, 1.8 and ff, 85, 1.98. The corner runs plain sections, without the resistor and MIM shifts of the sign-off corners.

Exploratory grids in /tmp (not kept in the project, schematic, ss, -20 C, 1.62 V) gave these worst-case R_on values over 0.35 to 1.25 V. They show what could meet the rule, and none of them is in the netlist.

| Gate | Worst R_on at ss (kOhm) |
|---|---|
| nfet_01v8 and pfet_01v8, 60 um each | 8.75 |
| nfet_01v8 and pfet_01v8, 150 um each | 3.51 |
| nfet_01v8 and pfet_01v8, 40 um each, pfet body tied to its own source | 3.32 |
| nfet_01v8_lvt 5 um, pfet_01v8_lvt 10 um at L = 0.35 um | 2.10 |

The low-threshold pair meets the rule at a size close to the present one, but this project's device list does not allow it, and its capacitance was not measured. The choice belongs to the review.

## Rotation at tt

`benches/blocks/caparray_settle.sp` runs the array alone for 2 us with ideal phases (100 ps edges, 0.5 ns gaps), RST held at VDD/2 through 1 kOhm and a differential tone of 1 uA peak into CH1P and CH1N. It uses 1 MHz in place of 200 kHz, so that the window from 1 to 2 us holds one whole period after the array has settled. It fits the tone on CH1 and CH4 in that window. The bench runs at tt as written, and the ss and ff columns come from the same three edits as for the sweep.

| Figure, schematic | tt | ss | ff |
|---|---|---|---|
| CH1 differential amplitude (mV) | 42.9 | 54.0 | 42.7 |
| CH4 differential amplitude (mV) | 22.0 | 11.5 | 21.9 |
| CH4 relative to CH1 (dB) | -5.83 | -13.4 | -5.77 |
| CH4 phase lag behind CH1 (degrees) | 120 | 122 | 120 |
| Common mode of CH1 and CH4 (V) | 0.900 | 0.812 | 0.990 |

CH4 follows CH1 through the rotation with a low-pass response. An ideal charge-sharing model in Python with 4.03 pF history and 0.56 pF sampling capacitance (the wire and switch estimates added) predicts 41.9 mV, 22.4 mV, -5.4 dB and 117 degrees for the same tone, close to the tt run. At ss, CH4 loses another 7.6 dB because the signal sits in the switches' dead zone around VDD/2.

## Loads on other blocks

| Load | Value | Source |
|---|---|---|
| One Pk line, 10 nfet gates plus the 20 fF wire estimate | 63.7 fF (gates about 44 fF) | settle bench, tt, charge of the P1 rising edge over 1.8 V |
| One PkB line, 10 pfet gates plus the 20 fF wire estimate | 70.4 fF (gates about 50 fF) | settle bench, tt, charge of the P1B rising edge over 1.8 V |
| Same at ss | 60.6 fF and 65.5 fF | settle bench, ss |
| Same at ff | 66.4 fF and 76.8 fF | settle bench, ff |
| Each CH node | 4 pF of MIM, 30 fF wire estimate, five gates | netlist |
| RST | ten sampling capacitors in turn, two at a time, 20 fF wire estimate | netlist |

The phase line figures are measured while PkB moves the other way at the same time, as the clock generator drives them.

## Simulation cost

The tt settle run took 30.9 s of transient CPU time for 2 us, about 15 s per simulated microsecond for the array alone (100 MOSFETs and 90 MIM units), with a second ngspice run on the machine. The ss and ff runs of the same bench took 21.1 s and 23.7 s. Loading the kit took another 9.8 s.

## Open items

- The ss rule of 3.6 kOhm is not met (97.7 kOhm at 0.89 V). This needs a review decision on the device types or the switch scheme.
- No layout, no extraction and no mismatch runs yet.
- The settle bench has no GIN, GFB or ADC load, and the charge injection of the switches was not measured separately.
