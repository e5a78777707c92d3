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
            +--------+     ^ ^   |  4 x CH (4 pF), 5 x CS    |    |
                           | |   |  (0.5 pF), 5 phases       |    |
                           | |   +--------------------------+    |
                           | |          +--------+               |
                           | +----------|  GFB   |<--------------+
                           |            +--------+   TRIM[3:0]
                           |                ^ tails
                           |   CMFB --------+  (CH1 against RST)
 CLK, PD --> clock generator and sequencer (routed netlist) --> P1..P5, LA/LB, CLAMP
         --> bias (constant-gm, switched-capacitor resistor, power-on reset)
             --> currents, VCM, RST
```

The input transconductor (GIN) is a long-channel inverter per side whose gates are
biased through switched-capacitor level shifters. It integrates its current on CH1.
Five sampling capacitors per side rotate through CH1 to CH4 and a reset, one step
per clock period. The feedback transconductor (GFB) is a pair of complementary
degenerated differential pairs whose res_high_po degeneration is selected by TRIM.
A common-mode loop (CMFB) holds CH1 at the reset level RST by steering GFB's tails.
The sequencer is SystemVerilog, taken through the stock OpenROAD flow on
sky130hd, and its routed netlist runs in every simulation through ngspice's
d_cosim with Icarus, behind transistor clock drivers. A power-on detector in the
bias block clears it while the supply ramps.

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

## Low-threshold switches

The specification names nfet_01v8 and pfet_01v8 for the transmission gates. At
ss, -20 C and 1.62 V that pair is below threshold near mid-supply, and a gate of
5 um and 8 um reads 97.7 kOhm at 0.89 V, where the array needs at most 3.6 kOhm.
Every switch whose node passes between 0.7 and 1.1 V is therefore a gate of
nfet_01v8_lvt and pfet_01v8_lvt: the 50 gates of the array (5 um at L = 0.15 um
and 10 um at L = 0.35 um, at most 2.10 kOhm from 0.35 to 1.25 V at that corner),
the level-shifter switches of GIN and GFB, and the sampling switch of the ADC
model in the benches. GIN's PMOS and its reference followers are low-threshold
too, since two standard VGS do not fit under 1.62 V at -20 C. Logic, bias switches
near a rail and power-down switches stay standard or high-threshold.

## Results

All figures below come from the CI run of a clean clone of commit bac3f4f on
2026-12-21 (`bash .ci/run` with an empty HOME on an 8-core machine with nothing
else running; the later commits change only documents and the reasons in
signoff/pending). An earlier CI run of commit b5d5eb2 gave the same figures
to the last digit. They are simulated on the schematic with the drawn
capacitor array extracted (capacitance only); no other block is drawn. The response rows come from the response bench, which trims
each process corner at 27 C and 1.8 V and then runs at the corner's own
temperature and supply with that code.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Gain at 200 kHz, half full scale (function) | 9 to 15 dB | 10.77 | 11.09 | 10.78 |
| Start-up, end of supply ramp to reference within 2 % (startup) | at most 3 us | 0.58 | 1.11 | 0.45 |
| Stability, code 15, residual 4 to 5 us after a step | at most 1 % | 0.026 | 0.018 | 0.039 |
| Trim code chosen at 27 C and 1.8 V | 0 to 15 | 9 | 12 | 4 |
| DC gain after trim (gain_dc) | 9 to 15 dB | 10.62 | 10.61 | 11.10 |
| Peaking after trim, DC to 0.8 MHz (peaking) | 0 to 1 dB | 0.16 | 0.05 | 0.10 |
| -3 dB bandwidth after trim (bandwidth) | 0.85 to 1.2 MHz | 1.028 | 0.971 | 1.043 |
| Rejection at 10 MHz after trim (rejection) | at least 50 dB | 63.1 | 59.2 | 62.5 |
| Wake-up from power-down (wakeup) | at most 3 us | 1.70 | 1.83 | 1.70 |
| Active power (power, tt only) | at most 0.8 mW | 0.395 | 0.328 | 0.459 |
| Peaking before trim, default code (stretch, reported) | none | 0.12 | 0.02 | 0.39 |
| Power-down current (stretch, ff only) | at most 1 uA | | | 0.90 |

Every binding transistor row is met at tt, ss and ff; power binds at tt only.
The run ended with SIGNOFF OPEN: every failing item is a part that is not built
yet (the model's three rows and the sequencer's five) and is listed in
signoff/pending. The capacitor array's own configuration ended with SIGNOFF
PASS.

The rejection figure depends on small things at its -60 dB level: the same tt
part read 63.9 dB with the tones on -50 mV DC in a trial run and 63.1 dB with
them on +50 mV DC, and the mismatch samples spread it over 5 dB. Every reading
so far lies 8 dB or more above the limit.

The power-down current is read 1 to 2 us after power-down is entered from a
running filter, and it is still falling at the end of that window (0.97 to
0.88 uA in quarter-microsecond steps, doc/design_review.rst).

The six mismatch samples of the untrimmed bench at tt (default code, before
trim) give:

| Sample | DC gain (dB) | Peaking (dB) | -3 dB (MHz) | Rejection (dB) | Common mode less RST (mV) | Offset (mV) |
|---|---|---|---|---|---|---|
| 1 | 11.08 | 0.108 | 1.015 | 63.6 | 18.5 | -0.7 |
| 2 | 10.14 | 0.133 | 1.014 | 60.0 | 0.4 | -1.8 |
| 3 | 10.70 | 0.135 | 1.013 | 59.4 | -10.4 | -0.5 |
| 4 | 10.16 | 0.133 | 1.011 | 61.4 | -0.6 | -13.6 |
| 5 | 10.34 | 0.142 | 1.016 | 58.5 | 2.5 | -33.6 |
| 6 | 11.41 | 0.130 | 1.013 | 60.8 | 5.7 | -20.4 |

All six lie within the project's rows: common mode within plus or minus 30 mV
of RST, DC gain 9 to 15 dB, offset within plus or minus 40 mV. IM3 has no figure
yet, since the model is not built.

## Trim

Every part is trimmed once, at the tester's 27 C and 1.8 V, and keeps its code over
temperature and supply. The tester measures the gain at 100 kHz and 800 kHz with
the part at the default code 8 and writes them to a CSV file. You then get the
code with `make trim MEAS=run.csv`, which prints `trim_code = N` and nothing else
on standard output. The file has a header line that names its columns, in any
order, and one row for each gain. Lines that begin with `#` are comments, and
rows at other frequencies are ignored.

| Column | Unit | Description |
|---|---|---|
| code | | TRIM code at which the gain was measured, 0 to 15; the default code 8 must be present |
| frequency_hz | Hz | 100000 or 800000 (matched to 1 ppm) |
| gain_db | dB | Differential gain from the input to the ADC's held samples |

    code,frequency_hz,gain_db
    8,100000,12.116
    8,800000,11.156

The procedure takes the ratio G(800k)/G(100k) at code 8 and picks the code whose
predicted ratio lies closest to the target of -0.82 dB, the ratio of the nominal
filter (GFB = 21 uA/V) in the charge equations of hayrot/charge.py. With code 8
alone, the prediction steps away from the measured ratio by 0.186 dB per code,
the slope of those equations at code 8. A file with gains at two or more codes
uses the measured slopes between neighbouring codes instead.

The procedure stops with an error and no code, and `make trim` fails, when the
file is missing or garbled, a row is missing or repeated, the ratio at any code
lies outside the window that GFB from 0.77 to 1.25 times its tt value can produce
(-1.99 to +0.09 dB at code 8, widened by 0.05 dB for tester repeatability), a
measured slope is more than three times away from the model's, or the best code
lies outside 0 to 15. It never clamps a code. Swapped gains, an inverted ratio or
a doubled 800 kHz gain fall outside the window, and a file whose gain and
frequency columns are swapped under the header has no row at 100 or 800 kHz.

The response bench applies the same procedure to the transistor netlist. For each
process corner it simulates benches/trim.sp at 27 C and 1.8 V at code 8, writes
the measured gains as a tester file (tester.csv in the run's folder), runs
hayrot/trim.py on it, and then simulates benches/response.sp at the corner's own
temperature and supply with the chosen code. It prints the code as `trim_code`
and the trim run's peaking as `peaking_untrimmed_db`. The trim run must have
settled, as a part on the tester has, since drift left in its 10 us tone window
passes into the 100 kHz gain. The bench prints the 100 kHz gain less the DC gain
as `trim_settling_db` and stops with no code when it lies more than 0.15 dB away,
since the charge equations put it between -0.02 and +0.07 dB for every part and
code.

### Drift between the tester and the field

A part keeps its code from 27 C and 1.8 V into the field, so the trim budget
has a line for the drift between those conditions. GFB's transconductance is
set by its res_high_po degeneration, so its drift carries the resistor's. The
block bench `gm_fb_range` at code 8 (`signoff sim benches/blocks/blocks.toml
gm_fb_range --corner tt,ss,ss_tester,ff,ff_tester --at code=8 --samples 0`,
schematic, 2026-12-21) gives, per side:

| Process | GFB at 27 C, 1.8 V (uA/V) | GFB at the corner's own conditions (uA/V) | Drift | In code steps | Ratio and peaking drift (charge equations) |
|---|---|---|---|---|---|
| tt | 21.14 | 21.14 (27 C, 1.8 V) | 0 | 0 | 0 |
| ss | 19.41 | 19.19 (-20 C, 1.62 V) | -1.1 % | 0.26 | -0.05 dB and -0.02 dB |
| ff | 23.98 | 23.24 (85 C, 1.98 V) | -3.1 % | 0.72 | -0.14 dB and -0.05 dB |

A code step moves GFB by about 4.3 % near code 8, and the last column takes the
drift through hayrot/charge.py at code 8. The drift of the transconductors'
output conductance is not separated here; the response bench's judged run
holds all of it, and its peaking after trim stays within 0 to 1 dB at every
corner (Results).

## Status

Every part of the specification is built. Every
analog block is transistors, and the capacitor array is drawn by
layout/caparray.py and signed off on its own in signoff/caparray.toml (DRC, LVS,
extraction and the rotation row at three corners). Every whole-filter bench
simulates that extraction with the sequencer's routed netlist in d_cosim. The
model (hayrot/model.py) runs from block simulations at each corner, the
sequencer has its own testbench, reset test and OpenROAD flow, the four planted
faults are in tests/faults/, and doc/datasheet.md is the user's guide.
signoff/pending lists what is not met, each with its figure and reason: the
noise estimate and, at ss, the model's agreement with the transistors (both
after three recorded attempts), the matching of the transconductors' currents,
GFB's linear range, the wake-up of each stage from empty level shifters, the
buffer of GIN's input midpoint, the drift budget's output-conductance share,
and the CI and make sim times.

## Running it

You need ngspice 45 built with its Icarus support (d_cosim), Icarus Verilog 13
or later (iverilog, vvp), the sky130A kit under `$PDK_ROOT`, OpenROAD, Yosys with
read_slang and OpenROAD-flow-scripts in `$FLOW_HOME` for the sequencer's flow,
Magic and netgen, a Python with KLayout's klayout module in `$PYTHON_EXE` to draw
the array, Python 3 for the project's virtual environment, and the project's
sign-off tool, `signoff`.
Only a run whose last line is `SIGNOFF PASS` is signed off. `make help` lists the
targets, and each target says clearly which tool or kit is missing.

To run the tests of the measurement code, the charge equations, the trim and the
sequencer (the first call installs numpy, pytest and matplotlib into .venv):

    make test

To simulate the whole filter at the typical corner at the default code, print its
gain, peaking, bandwidth, rejection and power, and plot it to doc/response_tt.png:

    make sim

`make sim` builds the sequencer's Icarus image and the array's GDS first, then
runs benches/response.sp at the default code: the tone set on +50 mV DC from
power-up, then power-down, -50 mV DC and the wake-up. That is 12.5 us of the
whole filter: 842 CPU s (14 minutes) in a new user's run on a fresh clone of
commit bac3f4f with nothing else running, 1095 CPU s in an earlier one that
shared the machine. It also prints the wake-up time. `make signoff` runs every check at every corner, as CI does
(`.ci/run`). The open items are listed in signoff/pending.

`make rtl` runs the sequencer through the flow into build/flow/ (about 2 minutes
on 8 cores) and compiles its routed netlist with the kit's functional cell models
into the co-simulation's image, build/sequencer.vvp.

### Logic bench

The sequencer's RTL has its own self-checking testbench and reset test in
Icarus, in rtl/tb/. To run both from the project's root, type:

    python3 -m hayrot.logic_bench

It compiles each testbench with rtl/sequencer.sv in build/logic/run (in
$SIGNOFF_DIR under signoff), prints every failed check as it runs, and ends with
the two figures that the rows logic_bench and logic_reset judge, `failures = N`
and `unknown_outputs = N`. Icarus 12 cannot elaborate the testbenches. A missing
tool, a compile error, a crash, a time-out or a missing summary line stops it
with an error and no figures.

| Testbench | What it checks |
|---|---|
| rtl/tb/sequencer_tb.sv | Every output against the testbench's own model of the phases. Q1 to Q5 and QA go low and CLAMP goes high as soon as PD or POR rises, and stay so through power-down with the clock running or stopped. State 1 comes on the second clock edge after the release, and the five states follow in order. QA toggles from the third edge, and CLAMPB rises on the fourth and holds. Power-down is entered at each of the first twelve edges. Each of the 27 illegal ring values, with QA low and high, must return to the one-hot sequence within five clocks |
| rtl/tb/sequencer_reset_tb.sv | Two copies of the sequencer start unknown. One gets a PD pulse, and the other gets only a POR pulse with PD low from time zero. Every output is sampled at every clock edge from the reset on, and each output that is ever X or Z counts once |

The bridges of the co-simulation pass an unknown value on as 0, so unknown
outputs can be caught only here. Note that Icarus makes no edge of a PD or POR
that is already high at time zero, so the testbenches raise both after time
zero.

### Flow bench

`python3 -m hayrot.flow_bench` (signoff's bench `flow`) runs flow/run.sh in its
folder, reads the worst setup and hold slack at the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners with a 5 % derate from the final database, and
counts the routing DRC, antenna, KLayout DRC, electrical-limit and unconstrained
endpoints as violations. It also checks that its routed netlist is the one in
build/flow/ from which build/sequencer.vvp was compiled, so the logic simulated
with the transistors is the one that was timed. The SDC (flow/sequencer.sdc)
asks for the outputs within 3 ns of the clock edge and bounds PD and POR to
3 ns with no hold check, since both are asynchronous.

### Model bench

`signoff sim signoff/hayrot.toml model --corner tt` runs the model at one
corner. hayrot/model_bench.py simulates the blocks at that corner: a 3.5 us
transient of the bias, GIN, GFB and the common-mode loop for the operating
point and each level shifter's gain (benches/model/operating.sp), DC sweeps,
CH1 loads and .noise of GIN and GFB with their gates forced to that operating
point (benches/model/transconductors.sp, with KLU off), and AC runs of the
array for its node capacitances (benches/model/array.sp). hayrot/model.py then
steps the charge equations period by period with those polynomials and
capacitances for IM3 and the gain at 1 MHz, and runs the same equations,
linearised, for the noise estimate. At the corner's own conditions the bench
also runs the whole filter at 1 MHz (benches/model/agreement.sp) and prints the
difference as `gain_1m_error_db`. It writes no cache and stops on any failed
simulation or unreadable output.

Block benches and the crossed corners run under `benches/blocks/blocks.toml`, for
example `signoff sim benches/blocks/blocks.toml balance --corner ss_hot --samples
0`, and the review runs under `benches/review/review.toml`.

## Simulation time

The table is the one that CI printed in the same run (`python3 -m
hayrot.cputime build/signoff`): the analysis time of each simulation,
the response bench's two a corner included. The whole CI run took 48.7
minutes and 281 CPU minutes (user and system time of all its processes),
against the aim of 30 minutes and 3 CPU hours, so ci_time stays listed in
signoff/pending with the three attempts of doc/failures.md. The run before the
benches were shortened took 62.7 minutes and 348 CPU minutes for 251.5 us of
simulated circuit; this one simulates 218 us.

| Run | CPU s | Simulated us | CPU s per us |
|---|---|---|---|
| caparray/faults/caparray_ch1_unit | none (no analysis time in its log) | | |
| caparray/spec/caparray/ff | 23 | 2.0 | 11.3 |
| caparray/spec/caparray/ss | 21 | 2.0 | 10.4 |
| caparray/spec/caparray/tt | 31 | 2.0 | 15.5 |
| hayrot/faults/gfb_crossed/run/spec/function/tt | 386 | 8.0 | 48.3 |
| hayrot/faults/gfb_crossed | none (no analysis time in its log) | | |
| hayrot/spec/function/ff | 628 | 8.0 | 78.5 |
| hayrot/spec/function/ss | 615 | 8.0 | 76.8 |
| hayrot/spec/function/tt | 614 | 8.0 | 76.7 |
| hayrot/spec/powerdown/ff | 266 | 4.5 | 59.1 |
| hayrot/spec/response/ff/response_run | 1022 | 12.5 | 81.7 |
| hayrot/spec/response/ff/trim_run | 1304 | 16.0 | 81.5 |
| hayrot/spec/response/ss/response_run | 1020 | 12.5 | 81.6 |
| hayrot/spec/response/ss/trim_run | 1300 | 16.0 | 81.3 |
| hayrot/spec/response/tt/response_run | 1011 | 12.5 | 80.9 |
| hayrot/spec/response/tt/trim_run | 1294 | 16.0 | 80.9 |
| hayrot/spec/stability/ff | 601 | 8.0 | 75.1 |
| hayrot/spec/stability/ss | 625 | 8.0 | 78.1 |
| hayrot/spec/stability/tt | 664 | 8.0 | 83.0 |
| hayrot/spec/untrimmed/tt_sample_1 | 868 | 11.0 | 78.9 |
| hayrot/spec/untrimmed/tt_sample_2 | 884 | 11.0 | 80.4 |
| hayrot/spec/untrimmed/tt_sample_3 | 870 | 11.0 | 79.1 |
| hayrot/spec/untrimmed/tt_sample_4 | 850 | 11.0 | 77.3 |
| hayrot/spec/untrimmed/tt_sample_5 | 933 | 11.0 | 84.8 |
| hayrot/spec/untrimmed/tt_sample_6 | 934 | 11.0 | 84.9 |
| total | 16764 | 218.0 | 76.9 |

No single run reaches the 15 CPU minutes of the budget except the trim runs
(21.6 to 21.7 minutes); the whole filter runs at 75 to 85 CPU s per microsecond
in this table against 60.

## Files

| Folder | Contents |
|---|---|
| spice/ | One block a file, and the top level hayrot.spice |
| rtl/ | The sequencer in SystemVerilog, and its testbenches in rtl/tb/ |
| flow/ | The sequencer's OpenROAD flow: configuration, SDC, run and report scripts, the co-simulation wrapper |
| layout/ | The array's klayout.db script and its picture |
| benches/ | The sign-off decks, the ADC load, the shared harness and the timing file that decks and measurements both read |
| benches/blocks/ | Block benches and their configuration with the crossed corners |
| benches/review/ | Review runs, recorded in doc/design_review.rst |
| benches/model/ | The model bench's block decks and its whole-filter run |
| hayrot/ | Tone fitting, figures, charge equations and the model, trim procedure, the command benches (response, model, logic, flow) and plotting |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests, their cases and the planted faults |
| doc/ | Block notes, design review, design failures, plots |
