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

RESULTS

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

`make sim` takes about 30 CPU minutes. `make signoff` runs every check at every
corner, as CI does (`.ci/run`), in about 45 minutes on 8 cores. The open items
are listed in signoff/pending.

CPUTIME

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
