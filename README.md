# HAYROT

HAYROT is a SKY130 hard macro: a differential fourth-order passive charge-rotating
switched-capacitor low-pass filter, 1 MHz wide at 64 MS/s with 12 dB of gain. It is
the channel-select filter of a duty-cycled receive baseband, and it drives the 1 pF
sampling capacitor of the following ADC (8 MS/s) with no buffer in between. A
feedback transconductor from the fourth history capacitor back to the first makes
the poles complex, and a 4-bit code on pins trims it after production test.

```
            +--------+    CH1     +--------------------------+    CH4
 INP/INN -->|  GIN   |---------->|  capacitor array          |------> OUTP/OUTN --> ADC (1 pF)
            +--------+     ^     |  4 x CH (4 pF), 5 x CS    |    |
                           |     |  (0.5 pF), 5 phases       |    |
                           |     +--------------------------+    |
                           |            +--------+               |
                           +------------|  GFB   |<--------------+
                                        +--------+   TRIM[3:0]
 CLK, PD --> clock generator and sequencer --> P1..P5, LA/LB, CLAMP
         --> bias (constant-gm, switched-capacitor resistor) --> currents, VCM, RST
```

The input transconductor (GIN) is a long-channel inverter per side whose gates are
biased through switched-capacitor level shifters. It integrates its current on CH1.
Five sampling capacitors per side rotate through CH1 to CH4 and a reset, one step
per clock period. The feedback transconductor (GFB) is a pair of complementary
degenerated differential pairs whose res_high_po degeneration is selected by TRIM.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | Full scale 100 mV peak differential, common mode 0.7 to 1.1 V |
| OUTP, OUTN | analog out | CH4 of each side, 0.4 V peak differential at full scale, loaded by the ADC |
| VCM | analog out | VDD/2 from a high-impedance divider, for the driver's common mode |
| CLK | digital in | 64 MHz, one filter step per period |
| PD | digital in | High for power-down |
| TRIM0 to TRIM3 | digital in | Feedback code, 0 = least feedback, default 8 |

## Results

All figures are from the schematic (nothing is extracted yet), at the default
code 8, from `signoff` runs made on 2026-12-20 with this version. The function,
start-up and stability figures come from the sign-off run (`signoff run
signoff/hayrot.toml`, stability at ff from the CI run of a clean clone, which
repeated the other figures exactly); the response figures from `signoff sim signoff/hayrot.toml
response`, which runs the same deck. The trim procedure is not built, so the
response rows, which the specification takes after trim, are shown at the
default code.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Gain at 200 kHz, half full scale (function_tt, function) | 9 to 15 dB | 11.09 | -1.78 | 11.05 | met at tt (function_tt), missed at ss |
| Start-up, end of supply ramp to reference within 2 % | at most 3 us | 0.52 | 3.30 | 0.23 | missed at ss |
| Stability, code 15, residual 4 to 5 us after a step | at most 1 % | 0.05 | 1.88 | 0.02 | missed at ss |
| DC gain, from +/-50 mV windows (gain_dc) | 9 to 15 dB | 10.13 | 3.11 | 10.24 | missed at ss; no figure at tt and ff (see below) |
| Peaking, DC to 0.8 MHz (peaking) | 0 to 1 dB | 0.95 | 8.77 | 1.10 | as above |
| -3 dB bandwidth (bandwidth) | 0.85 to 1.2 MHz | 1.063 | 0.695 | 1.128 | as above; the extracted array is not drawn yet |
| Rejection at 10 MHz (rejection) | at least 50 dB | 50.8 | 10.8 | 52.5 | as above |
| Active power (power, tt only) | at most 0.8 mW | 0.353 | | | no figure (see below) |
| Wake-up from power-down (wakeup) | at most 3 us | not settled | 3.08 | not settled | missed |

The response bench fails its wake-up measurement at tt and ff: after a 1 us
power-down the output rises with a time constant near 1.2 us and has not
settled within 1 % when the window ends. `signoff` then voids every figure of
that run, so the response rows have no figure at tt and ff. The values in the
table are those the same runs printed before the failure. Their +50 mV window
sits on the tail of the wake-up, so the DC gain reads about 0.8 dB low and the
peaking that much high; the untrimmed bench below, without a power-down, avoids
this.

The untrimmed bench at tt without mismatch (a review run, doc/design_review.rst)
gives 10.95 dB DC gain, 0.07 dB peaking, 0.999 MHz bandwidth and 69.4 dB
rejection at code 8. Its six mismatch samples in the CI run read 0.02 to 0.16 dB of peaking, but 7.84 to 13.04 dB of DC gain and an array common mode from -31 to +131 mV above VDD/2 (listed as pending).

The stretch rows are printed and gate nothing. Power-down current at ff is
1.45 uA against the 1 uA stretch limit (CI run). Peaking before trim is as in the
response and untrimmed rows above.

## Status

This is the first working circuit. Every analog block is a first cut in
transistors, the sequencer is a hand-written netlist of sky130_fd_sc_hd cells, and
nothing is drawn yet. The filter works at tt and ff. At ss the bias start-up, the
array's switches and the stability margin fail, as listed in signoff/pending with
every part that is not built yet (trim procedure, model, layout, SystemVerilog
sequencer, planted faults, datasheet).

## Running it

You need ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with numpy,
matplotlib and pytest, and the project's sign-off tool, `signoff`. Only a run whose
last line is `SIGNOFF PASS` is signed off.

To simulate the whole filter at the typical corner, print its response and plot it
to doc/response_tt.png:

    make sim

To run the tests of the measurement code:

    make test

`make sim` takes about 45 CPU minutes. `make signoff` runs every check at every
corner, as CI does (`.ci/run`), in about an hour on 8 cores. The open items
are listed in signoff/pending.

## Simulation time

The whole filter (about 740 transistors with the ADC load) simulates at 110 to
160 CPU s per microsecond, the slower the more runs share the machine. The table
lists the analysis time of each bench run at tt (and of every corner where it
differs) in the CI run of a clean clone of this version on 2026-12-20, 8 cores,
taken from the table that CI prints (`python3 -m hayrot.cputime build/signoff`).

| Run | CPU s | Simulated us | CPU s per us |
|---|---|---|---|
| function, tt | 1167 | 8.0 | 146 |
| function, ss and ff | 1217, 1238 | 8.0 | 152, 155 |
| response, tt | 2554 | 20.5 | 125 |
| response, ss and ff | 2724, 2741 | 20.5 | 133, 134 |
| untrimmed, tt, one mismatch sample | 1571 to 1643 | 14.0 | 112 to 117 |
| stability, tt | 1355 | 9.0 | 151 |
| stability, ss and ff | 1425, 1126 | 9.0 | 158, 125 |
| powerdown, ff | 71 | 2.0 | 36 |

That CI run took 66 minutes in all, against the 30-minute aim (listed as
pending with its cause).

## Files

| Folder | Contents |
|---|---|
| spice/ | One block a file, and the top level hayrot.spice |
| benches/ | The sign-off decks, the ADC load and the shared harness |
| benches/blocks/ | Block benches used while sizing |
| benches/review/ | Review runs, recorded in doc/design_review.rst |
| hayrot/ | Tone fitting, figures and plotting |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Block notes, design review, design failures |
