# HAYROT

HAYROT is a SKY130 hard macro: a differential fourth-order passive charge-rotating
switched-capacitor low-pass filter, 1 MHz wide at 64 MS/s with 12 dB of nominal gain
(11.1 to 11.6 dB simulated over the corners, Results). It is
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
A common-mode loop (CMFB) holds CH1 at the reset level RST by steering GFB's tails;
its switched-capacitor detector senses CH1 linearly over the whole swing.
The sequencer is SystemVerilog, taken through the stock OpenROAD flow on
sky130hd, and its routed netlist runs in every simulation through ngspice's
d_cosim with Icarus, behind transistor clock drivers. A power-on detector in the
bias block clears it while the supply ramps.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | Full scale 100 mV peak differential, common mode 0.7 to 1.1 V |
| OUTP, OUTN | analog out | CH4 of each side, about 0.37 V peak differential at full scale (100 mV times the simulated gain), loaded by the ADC |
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

All figures below come from the CI run of a clean clone of commit 4724c7b on
2026-12-23 (`bash .ci/run` with an empty HOME on an 8-core machine with nothing
else running). The transistor rows are simulated on the schematic with the drawn
capacitor array extracted (capacitance only) and the sequencer's routed netlist
in d_cosim; no other block is drawn. The response rows come from the response
bench, read with 5 mV tones on a +50 mV DC input (half of full scale), not at
small signal. That bench trims each process corner at 27 C and 1.8 V and then
runs at the corner's own temperature and supply with that code. The model rows come from
the model bench at each corner (estimates, from block simulations of the
schematic with the extracted array), and the model's agreement from the
response bench's judged run.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Gain at 200 kHz, half full scale (function) | 9 to 15 dB | 11.09 | 10.66 | 10.97 | schematic |
| CH1's common mode less RST over the function bench's tone (ch1_common_mode, project row) | -30 to +30 mV | 7.1 | 3.1 | 10.3 | schematic |
| Start-up, end of supply ramp to reference within 2 % (startup) | at most 3 us | 0.11 | 0.33 | 0.05 | schematic |
| Stability, code 15, residual 4 to 5 us after a step | at most 1 % | 0.035 | 0.031 | 0.047 | schematic |
| Trim code chosen at 27 C and 1.8 V | 0 to 15 | 9 | 12 | 4 | schematic |
| DC gain after trim (gain_dc) | 9 to 15 dB | 10.93 | 10.21 | 11.31 | schematic |
| Peaking after trim, DC to 0.8 MHz (peaking) | 0 to 1 dB | 0.18 | 0.08 | 0.16 | schematic |
| -3 dB bandwidth after trim (bandwidth) | 0.85 to 1.2 MHz | 1.024 | 0.992 | 1.034 | schematic |
| Rejection at 10 MHz after trim (rejection) | at least 50 dB | 59.7 | 62.2 | 64.2 | schematic |
| Wake-up from the power-down state (wakeup) | at most 3 us | 1.58 | 1.58 | 1.58 | schematic |
| Active power (power, tt only) | at most 0.8 mW | 0.601 | 0.475 | 0.720 | schematic |
| IM3, 2 x 50 mV at 200 and 220 kHz (im3) | at most -60 dBc | -73.2 | -60.3 | -65.1 | model |
| Input-referred noise, 100 kHz to 1 MHz (noise, ss at 85 C) | at most 25 nV/rtHz | | 40.3 | | model |
| Model against transistors at 1 MHz, trimmed code (model_agreement) | at most 0.5 dB | 0.33 | 0.20 | 0.36 | model and schematic |
| Peaking before trim, default code (stretch, reported) | none | 0.14 | 0.03 | 0.45 | schematic |
| Power-down current (stretch, ff only) | at most 1 uA | | | 0.53 | schematic |
| IM3 (stretch) | at most -70 dBc | -73.2 | -60.3 | -65.1 | model |

| Logic and flow row | Limit | Figure |
|---|---|---|
| Failed checks of the Icarus testbench (logic_bench) | 0 | 0 |
| Unknown outputs after reset (logic_reset) | 0 | 0 |
| Worst setup slack, slow and fast Liberty, 5 % derate (flow_setup_slack) | at least 0 ns | 1.056 |
| Worst hold slack (flow_hold_slack) | at least 0 ns | 0.195 |
| Routing, DRC and antenna violations (flow_violations) | 0 | 0 |

Every binding transistor row is met at tt, ss and ff; power binds at tt only.
The run ended with SIGNOFF OPEN: its only failing item is the noise estimate
at ss and 85 C, listed in signoff/pending with its attempts. All four planted
faults were caught: GFB crossed by the function row (16.44 dB at tt), GIN at
minimum length by IM3 on the model (-42.1 to -37.8 dBc over tt, ss and ff),
the ring reset to two hot states by the logic bench (333 failed checks), and
one CH1 unit wired to CH2 by the array's LVS. The capacitor array's own
configuration ended with SIGNOFF PASS. The faults' figures in this paragraph
are from the CI run of commit 9bb066c; this run's faults check passed, and its
figures were not copied here. The run took 180.8 CPU minutes, 0.8 over CI's
budget of 180 (Simulation time).

The IM3 row is judged on the model. Since this version the model adds
GFB's level-shifter swaps from a clocked block run, which brings its GFB
product within 0.2 dB of a block two-tone run on transistors at ss
(doc/failures.md, Model IM3 without GFB's level-shifter swap). That costs the
row most of its margin at ss: -60.3 dBc at the default code, against -69.1
dBc before. At each corner's trimmed code the model reads -62.0, -76.8 and
-61.8 dBc at ss, tt and ff (block runs of 2026-12-23, with the clocked run's
first staircase, which ran one way and had no series resistors; the committed
one moved the tt figure at the default code by 0.5 dB and left ss unchanged).
The same two tones on the transistors (make im3, runs of 2026-12-22,
schematic with the extracted array) read -66.6, -83.8 and -59.7 dBc, so the
transistors fail the row at ff by 0.3 dB (signoff/pending, transistor_im3),
where the model is 2.1 dB better. At tt both lie far below the row, where
GIN's and GFB's terms cancel.

The bench's ADC model resets its capacitor through a low-threshold gate since
this version (doc/failures.md, IM3 on transistors at ss). With the standard
gate it kept part of each sample at ss, which had raised the DC gain at ss to
11.08 dB and put the model's agreement there at 0.93 dB in the CI run of
commit 0600d66.

The model's agreement is read at each corner's trimmed code against the
judged run's 1 MHz tone. The transistors read 8.21, 7.12 and 8.71 dB there at
tt, ss and ff, and the model 7.89, 6.92 and 8.34 dB.

Active power is 0.601 mW at tt: GIN's references run at 12 uA with local
phase drivers for its wider level-shifter switches (GIN draws about 0.19 mW at
tt in its wake-up block bench), and GFB's gate-bias lines at 32 uA.

The rejection figure depends on small things at its -60 dB level: the 10 MHz
tone folds to 2 MHz, where sums of the grid tones also land, and the mismatch
samples spread it over 5 dB. Every reading so far lies 7 dB or more above the
limit.

The power-down current is read 1 to 2 us after power-down is entered from a
running filter, and it is still falling at the end of that window
(doc/design_review.rst).

### Power-down and wake-up

In power-down every phase is on, so the array joins RST, every level-shifter
capacitor of GIN and GFB is shorted across its own plates, and the common-mode
detector is tied to RST. Every wake-up therefore starts from the same state,
whatever the power-down lasted. The wakeup row is measured on the response
bench from that state: the filter runs from the supply ramp, PD is held for
1 us, which empties the shifters and leaves the array at RST, and the final
value is read 5 to 6 us after the release. The review runs with 100 us of
power-down at ff and at ss with 85 C, and the wake-up block bench with each
stage, are in doc/design_review.rst (Runs of the third circuit). After each
release GIN's input midpoint is bypassed for about 0.3 us, which joins INP
and INN through about 3 kOhm for that time (datasheet, Input).

The six mismatch samples of the untrimmed bench at tt (default code, before
trim) give:

| Sample | DC gain (dB) | Peaking (dB) | -3 dB (MHz) | Rejection (dB) | Common mode less RST (mV) | Offset (mV) |
|---|---|---|---|---|---|---|
| 1 | 11.24 | 0.132 | 1.007 | 60.1 | 10.1 | 14.9 |
| 2 | 10.73 | 0.155 | 1.008 | 59.6 | -0.9 | -5.2 |
| 3 | 10.94 | 0.144 | 1.009 | 65.0 | 8.0 | -12.9 |
| 4 | 10.66 | 0.124 | 1.018 | 61.5 | 4.5 | 15.5 |
| 5 | 10.89 | 0.127 | 1.010 | 61.0 | 3.9 | -10.6 |
| 6 | 11.67 | 0.135 | 1.009 | 61.4 | 21.4 | 5.8 |

All six lie within the project's rows: common mode within plus or minus 30 mV
of RST, DC gain 9 to 15 dB, offset within plus or minus 40 mV.

The noise estimate splits into GFB with its tails (32.8 nV/rtHz), GIN's white
noise (17.8) and flicker noise (11.7), the kT/C of the resets, transfers and
the common-mode detector's refreshes (7.6) and of the level-shifter refreshes
(6.0), whose squares add up to the total. The datasheet has the breakdown at every corner.

## Trim

Every part is trimmed once, at the tester's 27 C and 1.8 V, and keeps its code over
temperature and supply. The tester measures the gain at 100 kHz and 800 kHz with
the part at the default code 8 and writes them to a CSV file. You then get the
code with `make trim MEAS=run.csv`, which prints `trim_code = N` and nothing else
on standard output. The file has a header line that names its columns, in any
order, and one row for each gain. Lines that begin with `#` are comments, and
rows at other frequencies are ignored. A byte-order mark, as spreadsheets write
it, is accepted, and a path with spaces works in quotes: `make trim MEAS="my run.csv"`.

| Column | Unit | Description |
|---|---|---|
| code | | TRIM code at which the gain was measured, 0 to 15; the default code 8 must be present |
| frequency_hz | Hz | 100000 or 800000 (matched to 1 ppm) |
| gain_db | dB | Differential gain from the input to the ADC's held samples |

    code,frequency_hz,gain_db
    8,100000,12.116
    8,800000,11.156

This example is tests/cases/tester_example.csv, and it gives code 9.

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

The procedure reads the file line by line and stops at the first bad line, which
it names: a value that is not finite, a frequency at or below 0 Hz, or a gain at
100 or 800 kHz outside 6 to 18 dB. That gain window is the specification's 9 to
15 dB DC gain widened by 3 dB. The charge equations put every part at 8.4 to
14.0 dB there over the codes and corners, with GIN up to 0.8 dB stronger than
today's, while gains written in V/V (2.8 to 5.6 for a part within the
specification) fall below it.
A file of more than 10,000 lines, or with a line longer than 1,000 characters,
is not a tester file and is refused when the reading reaches that bound.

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

Every block of the specification is built as transistors, and the capacitor
array is drawn by layout/caparray.py, with the P and N sampling capacitors
interleaved, and signed off on its own in signoff/caparray.toml (DRC, LVS,
extraction and the rotation row at three corners). Every whole-filter bench
simulates that extraction with the sequencer's routed netlist in d_cosim. The
model (hayrot/model.py) runs from block simulations at each corner, the
sequencer has its own testbench, reset test and OpenROAD flow, the four planted
faults are in tests/faults/, and doc/datasheet.md is the user's guide.

The review of the first complete design (design review, U1 to U14 and V1 to V5)
asked for a defined power-down state, the wake-up judged from it, a
switched-capacitor common-mode detector and a power-on detector for slow
ramps; these are built. It also asks for GFB's tails rebuilt for noise with
GIN raised to 12 dB, and the model's missing noise sources and ADC read gain,
which are not built yet. signoff/pending lists each of them, and every figure
not met with its reason: the noise estimate (after three recorded attempts),
the two-tone run on transistors at ff,
the matching of the
transconductors' currents, GFB's linear range, the wake-up stages that still
miss the plan's per-stage budget, the power-on bench's dip at ff, and the
drift budget's output-conductance share.

`signoff run --release` was run on a fresh clone of commit 2f2009c on
2026-12-21. signoff/caparray.toml ended with SIGNOFF PASS. signoff/hayrot.toml
ended with SIGNOFF FAIL, since a release allows nothing open: its spec check
failed on the noise estimate (40.14 nV/rtHz) and the model's agreement at ss
(0.709 dB), the same figures as the CI run of commit b622e46, and its faults
check passed. No release run was made of the commits since.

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
runs its own quick deck, benches/sim.sp: a power-up with a tone set on a
250 kHz grid (0.25 to 1.5 MHz and 10 MHz, 5 mV peak each) riding on +50 mV DC,
fitted over one 4 us period of the grid from 3 to 7 us. It prints
`sim: N of 7 us simulated` every microsecond while it runs. In a new user's
run on a fresh clone of commit 9bb066c with an empty HOME and nothing else
running (2026-12-22), `make test` built the flow and passed 170 tests in 1.9
minutes, and `make sim` then took 162 CPU s (2.7 minutes) and printed a DC gain
of 11.03 dB, peaking of 0.15 dB, a -3 dB bandwidth of 1.011 MHz, rejection of
66.5 dB and 0.601 mW (schematic with the extracted array). doc/response_tt.png
is its plot.

Its figures are a quick look, not the sign-off's. The sign-off's response
bench trims the part first, fits its tones on a 200 kHz grid over 5 us, and
takes the DC gain from +50 mV and -50 mV windows so that the offset cancels.
make sim takes the DC gain from the one +DC window, offset included, and reads
no wake-up. Its rejection also differs: 66.5 dB in the run above, against
59.7 dB for the response bench at tt at code 9, and 51.7 dB in an earlier
version's run. The 10 MHz tone
folds to 2 MHz at the ADC's 8 MS/s, where products of the grid tones on +DC
land too, and the figure at its -60 dB level moves with them.

`make signoff` runs every check at every corner, as CI does (`.ci/run`). The
open items are listed in signoff/pending.

`make im3 CORNER=ss` runs the two-tone run on transistors at one corner:
the response bench's trim at 27 C and 1.8 V, then two 50 mV peak tones at 200
and 220 kHz from power-up for 56 us at the corner with that code, read over
one 50 us period of the tones' difference. It prints IM3 of the held samples
(judged against -60 dBc by the row im3_transistor of benches/review/im3.toml)
and of CH4 read 1 ns before each clock rise, GFB's drain-source voltages over
the window, and the model's IM3 at the same corner and code. `INCM=0.81` sets
another input common mode (0.9 V by default). A run takes about 35 CPU
minutes, so CI does not run it. Its runs of 2026-12-22 on the netlists of
commit 903e55c read -66.6 dBc at ss (code 12), -83.8 dBc at tt (code 9) and
-59.7 dBc at ff (code 4), a listed miss. The run uses the sign-off solver
tolerances. The same deck at ss with reltol 1e-4, trtol 1 and 0.5 ns steps read
-64.9 dBc (2026-12-23) and took about 136 CPU minutes.

After `make signoff`, `make datasheet LABEL="..."` draws the datasheet's plots
from build/signoff/hayrot into doc/, with LABEL naming the run in their titles.
It stops and names the file that is missing when a run is absent.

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

`python3 -m hayrot.flow_bench` (signoff's bench `flow`) judges the flow that
`make rtl` ran with flow/run.sh in build/flow/, so the flow runs once per CI run.
It refuses a flow that is missing or older than any of the files it was run
from (rtl/sequencer.sv and flow/config.mk, sequencer.sdc and run.sh), as make
would. It reads the worst setup and hold slack at the slow (ss_100C_1v60) and
fast (ff_n40C_1v95) Liberty corners with a 5 % derate from the final database,
and counts the routing DRC, antenna, KLayout DRC, electrical-limit and
unconstrained endpoints as violations. It also checks that build/sequencer.vvp
was compiled from that routed netlist, so the logic simulated with the
transistors is the one that was timed. The SDC (flow/sequencer.sdc)
asks for the outputs within 3 ns of the clock edge and bounds PD and POR to
3 ns with no hold check, since both are asynchronous.

### Model bench

`signoff sim signoff/hayrot.toml model --corner tt` runs the model at one
corner. hayrot/model_bench.py simulates the blocks at that corner: a 3.5 us
transient of the bias, GIN, GFB and the common-mode loop for the operating
point and each level shifter's gain (benches/model/operating.sp), DC sweeps,
CH1 loads and .noise of GIN and GFB with their gates forced to that operating
point (benches/model/transconductors.sp, with KLU off), a clocked run of GFB
over a coarse grid of CH4 and CH1 levels whose difference from the sweep, the
current of each level-shifter swap, is added to it (benches/model/gfb_clocked.sp),
and AC runs of the array for its node capacitances (benches/model/array.sp). The same
transconductor deck reads the common-mode detector's load on CH1 twice, with
its refresh pair joined and parted, and the model takes the difference,
emptied once every five periods, as a conductance on CH1 with its kT/C. hayrot/model.py then
steps the charge equations period by period with those sweeps, interpolated, and
capacitances for IM3, and runs the same equations, linearised, for the noise
estimate. The bench runs no whole filter, so the GIN fault, which reruns it at
every corner, stays short. It writes no cache and stops on any failed
simulation or unreadable output.

The model's agreement with the transistors is read on the response bench.
After its judged run, the response bench runs the same block simulations at
that corner's conditions and trimmed code, steps the model with the judged
run's own input (read back from its waves), fits both on the tone window, and
prints the model's and the transistors' gain at the 1 MHz tone and their
difference as `gain_1m_error_db`.

Block benches and the crossed corners run under `benches/blocks/blocks.toml`, for
example `signoff sim benches/blocks/blocks.toml balance --corner ss_hot --samples
0`, and the review runs under `benches/review/review.toml`.

## Simulation time

The CI run of a fresh clone of commit 4724c7b (2026-12-23, empty HOME, nothing
else running) took 180.8 CPU minutes on 8 cores, as .ci/run printed it
(`ci_cpu_minutes`, the user and system time of the run and every child), 0.8
minutes over the budget of 3 CPU hours. The CI run of commit 988a79a, with the
same benches, took 159.9 CPU minutes. The model's clocked GFB runs, new in this
version, cost 85 to 156 CPU s each, ten of them in a CI run. The simulations
ran at 19.7 CPU s per microsecond on average. doc/cpu.md tells what was cut earlier:
the model's whole-filter run, a second run of the flow, and a third of the
cost per microsecond from the solver's charge and truncation tolerances. The
CPU cost of the same work has varied by up to 1.6 times between CI runs on
this machine (71.7 and 113.8 CPU minutes for identical figures in the runs of
commits f26c0fd and d296f8a), so a slower or busier machine may cost more than
these figures. The two-tone run on transistors (make im3) takes about 35 CPU
minutes and is not part of CI.

The table below is the analysis time of each simulation in that run, as CI
printed it. The model bench's DC, AC and noise runs print no analysis time and
are not in it; each takes seconds.

| Run | CPU s | Simulated us | CPU s per us |
|---|---|---|---|
| caparray/faults/caparray_ch1_unit | none (no analysis time in its log) |  |  |
| caparray/spec/caparray/ff | 12 | 2.0 | 6.0 |
| caparray/spec/caparray/ss | 12 | 2.0 | 5.8 |
| caparray/spec/caparray/tt | 12 | 2.0 | 6.1 |
| hayrot/faults/gfb_crossed/run/spec/function/tt | 226 | 8.0 | 28.3 |
| hayrot/faults/gfb_crossed | none (no analysis time in its log) |  |  |
| hayrot/faults/gin_min_length/run/spec/model/ff/gfb_clocked | 114 | 16.4 | 7.0 |
| hayrot/faults/gin_min_length/run/spec/model/ff/operating | 37 | 3.5 | 10.7 |
| hayrot/faults/gin_min_length/run/spec/model/ss/gfb_clocked | 110 | 16.4 | 6.7 |
| hayrot/faults/gin_min_length/run/spec/model/ss/operating | 31 | 3.5 | 8.8 |
| hayrot/faults/gin_min_length/run/spec/model/tt/gfb_clocked | 184 | 16.4 | 11.2 |
| hayrot/faults/gin_min_length/run/spec/model/tt/operating | 29 | 3.5 | 8.2 |
| hayrot/faults/gin_min_length | none (no analysis time in its log) |  |  |
| hayrot/faults/ring_two_hot | none (no analysis time in its log) |  |  |
| hayrot/spec/function/ff | 207 | 8.0 | 25.8 |
| hayrot/spec/function/ss | 211 | 8.0 | 26.4 |
| hayrot/spec/function/tt | 216 | 8.0 | 26.9 |
| hayrot/spec/model/ff/gfb_clocked | 141 | 16.4 | 8.6 |
| hayrot/spec/model/ff/operating | 34 | 3.5 | 9.7 |
| hayrot/spec/model/ss/gfb_clocked | 100 | 16.4 | 6.1 |
| hayrot/spec/model/ss/operating | 29 | 3.5 | 8.4 |
| hayrot/spec/model/ss_temp_85/gfb_clocked | 103 | 16.4 | 6.2 |
| hayrot/spec/model/ss_temp_85/operating | 36 | 3.5 | 10.4 |
| hayrot/spec/model/tt/gfb_clocked | 167 | 16.4 | 10.2 |
| hayrot/spec/model/tt/operating | 31 | 3.5 | 8.9 |
| hayrot/spec/powerdown/ff | 111 | 4.5 | 24.8 |
| hayrot/spec/response/ff/gfb_clocked | 109 | 16.4 | 6.7 |
| hayrot/spec/response/ff/operating | 42 | 3.5 | 12.0 |
| hayrot/spec/response/ff/response_run | 540 | 15.5 | 34.8 |
| hayrot/spec/response/ff/trim_run | 469 | 16.0 | 29.3 |
| hayrot/spec/response/ss/gfb_clocked | 101 | 16.4 | 6.2 |
| hayrot/spec/response/ss/operating | 45 | 3.5 | 12.9 |
| hayrot/spec/response/ss/response_run | 495 | 15.5 | 32.0 |
| hayrot/spec/response/ss/trim_run | 439 | 16.0 | 27.4 |
| hayrot/spec/response/tt/gfb_clocked | 164 | 16.4 | 10.0 |
| hayrot/spec/response/tt/operating | 37 | 3.5 | 10.7 |
| hayrot/spec/response/tt/response_run | 499 | 15.5 | 32.2 |
| hayrot/spec/response/tt/trim_run | 434 | 16.0 | 27.1 |
| hayrot/spec/stability/ff | 239 | 8.0 | 29.9 |
| hayrot/spec/stability/ss | 251 | 8.0 | 31.4 |
| hayrot/spec/stability/tt | 229 | 8.0 | 28.7 |
| hayrot/spec/untrimmed/tt_sample_1 | 362 | 11.0 | 32.9 |
| hayrot/spec/untrimmed/tt_sample_2 | 360 | 11.0 | 32.7 |
| hayrot/spec/untrimmed/tt_sample_3 | 334 | 11.0 | 30.4 |
| hayrot/spec/untrimmed/tt_sample_4 | 360 | 11.0 | 32.7 |
| hayrot/spec/untrimmed/tt_sample_5 | 350 | 11.0 | 31.8 |
| hayrot/spec/untrimmed/tt_sample_6 | 359 | 11.0 | 32.6 |
| total | 8372 | 426.1 | 19.7 |

The flow runs once, in `make rtl`.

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
| benches/model/ | The model's block decks |
| hayrot/ | Tone fitting, figures, charge equations and the model, trim procedure, the command benches (response, model, logic, flow) and plotting |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests, their cases and the planted faults |
| doc/ | The datasheet, block notes, design review and review runs, design failures, simulation cost, plots |
