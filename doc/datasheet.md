# HAYROT datasheet

HAYROT is a SKY130 hard macro for the channel-select filter of a receive
baseband. It is a differential fourth-order passive charge-rotating
switched-capacitor low-pass filter, 1 MHz wide at 64 MS/s, and it drives the
1 pF sampling capacitor of an 8 MS/s ADC directly. Its gain at 200 kHz is 10.7
to 11.1 dB over the process corners at the default code, in the CI run of commit
4724c7b (schematic with the extracted array). A 4-bit code on pins trims its
feedback after production test, so that the response keeps its shape over
process.

## Block diagram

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

The input transconductor GIN converts the input into a current that it
integrates on the first history capacitor CH1 of each side. Five sampling
capacitors per side rotate through CH1 to CH4 and a reset, one step per clock
period, and CH4 is the output. The feedback transconductor GFB returns a current
from CH4 to CH1, which makes the poles complex, and TRIM selects its
degeneration. A common-mode loop holds CH1 at the reset level RST. The
sequencer is logic from the stock OpenROAD flow, and a power-on detector clears
it while the supply ramps.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | analog in | Full scale 100 mV peak differential, common mode 0.7 to 1.1 V, 36 kOhm between them at tt (Input) |
| OUTP, OUTN | analog out | CH4 of each side, 0.36 to 0.38 V peak differential at full scale and low frequency, loaded by the ADC (Output and VCM) |
| VCM | analog out | VDD/2 from a divider with 320 kOhm output resistance, for the driver's common mode, a gate load only (Output and VCM) |
| CLK | digital in | 64 MHz, one filter step per period (Digital inputs) |
| PD | digital in | High for power-down, asynchronous, no pull (Digital inputs) |
| TRIM0 to TRIM3 | digital in | Feedback code, 0 = least feedback, default 8, static, no pull (Digital inputs) |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Clock | 64 MHz |
| Input source | 1 kOhm per side, as in every bench |
| Load | the ADC's transmission gate and 1 pF per side, tracking 4 of every 8 clock periods |

The macro is signed off at three corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C,
high resistance and capacitance) and ff (1.98 V, 85 C, low resistance and
capacitance). The noise estimate is taken at ss and 85 C.

## Results

Every figure below comes from the CI run of commit 4724c7b on 2026-12-23. The
transistor rows are simulated on the schematic of each block with the drawn
capacitor array extracted and the sequencer's routed netlist. No other block is
drawn. Each corner is trimmed at 27 C and 1.8 V and then judged at its own
temperature and supply with that code, as a part trimmed on the tester would be.
The trim code, DC gain, peaking, bandwidth and rejection rows come from the
response bench, read with 5 mV tones on a +50 mV DC input (half of full scale),
not at small signal.
The noise and IM3 rows are estimates from the model.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Gain at 200 kHz, half full scale, default code | 9 to 15 dB | 11.09 | 10.66 | 10.97 | schematic |
| Trim code | 0 to 15 | 9 | 12 | 4 | schematic |
| DC gain after trim | 9 to 15 dB | 10.93 | 10.21 | 11.31 | schematic |
| Peaking after trim, DC to 0.8 MHz | 0 to 1 dB | 0.18 | 0.08 | 0.16 | schematic |
| -3 dB bandwidth after trim | 0.85 to 1.2 MHz | 1.024 | 0.992 | 1.034 | schematic |
| Rejection at 10 MHz after trim | at least 50 dB | 59.7 | 62.2 | 64.2 | schematic |
| Start-up after the supply ramp | at most 3 us | 0.11 | 0.33 | 0.05 | schematic |
| Wake-up from power-down | at most 3 us | 1.58 | 1.58 | 1.58 | schematic |
| Residual 4 to 5 us after a step at code 15 | at most 1 % | 0.035 | 0.031 | 0.047 | schematic |
| Active power | at most 0.8 mW at tt | 0.601 | 0.475 | 0.720 | schematic |
| Power-down current (stretch) | at most 1 uA at ff | | | 0.53 | schematic |
| IM3, 2 x 50 mV peak at 200 and 220 kHz | at most -60 dBc | -73.2 | -60.3 | -65.1 | model |
| Input-referred noise, 100 kHz to 1 MHz, ss at 85 C | at most 25 nV/rtHz | | 40.3 | | model |
| Model against transistors at 1 MHz, trimmed code | at most 0.5 dB | 0.33 | 0.20 | 0.36 | model and schematic |

One row is not met: the noise estimate, by 15 nV/rtHz. The README's Status
section and the sign-off configuration's pending list give the reasons and the
attempts. The IM3 row is judged on the model, and the same two tones on the
transistors fail it at ff (Noise and IM3).

Every whole-filter figure of this datasheet is taken with a source of 1 kOhm
per side and the ADC model as the load, as in every bench. The gain with
another source is in the Input section.

![Trimmed response at the three corners](response_corners.png)

## Input

Each input pin drives two things inside the macro. It is one end of GIN's
midpoint divider, and it drives the input plates of the four level shifters of
one side of GIN (side N from INP, side P from INN).

The midpoint divider is two res_high_po resistors of nominally 20 kOhm in
series between INP and INN. Their middle node is the reference from which the
level shifters refresh, so the input common mode is taken away at every
refresh. A differential signal sees the divider as about 40 kOhm between the
pins, and the common mode sees no resistive load at all. A DC operating point
of one resistor alone reads 19.97 kOhm at tt, 18.93 kOhm at ss and -20 C and
21.32 kOhm at ff and 85 C (a scratch ngspice deck with the kit's resistor
corners, schematic, not kept in the project).

The level shifters are switched capacitors. In every clock period two input
plates on each pin (one for the NMOS gate and one for the PMOS gate) move from
the midpoint to the pin, and two move back. A steady input moves no charge
through the 4 pF capacitors themselves, but each swap charges the parasitic
capacitance on both plates of each capacitor by the pin's difference from the
midpoint (a 10 fF wire estimate and four switch junctions on each plate in the
netlist). The shifters therefore act as a resistor from each pin to the
midpoint, about 190 kOhm a pin by the run below less the divider's resistors.
Each clock period also moves about 4 fC into each pin and back out within a
few nanoseconds after the level-shifter phases switch, mostly in common mode,
from the switches as they open and close.

For about 0.3 us after each power-down release (nine LA periods after CLAMP
falls, 0.31 us at ss and 0.35 us at tt and ff in GIN's wake-up block bench),
switches short both midpoint resistors, so the pins are joined through the
switches, about 1.5 kOhm each over 0.7 to 1.1 V at ss. During that time your
driver sees a low differential load, and GIN sees only part of the input. The
level shifters then refresh from the driver's common mode directly, which
restores them in time for the filter to settle. After the bypass the pins see
the divider again.

The ADC reset review runs at tt (ADC reset level section, default code,
schematic of every block including the array) measure the whole input,
divider and shifters together, from the pins' voltages behind the benches'
source of 1 kOhm and 100 fF per side. The three runs give the same figures to
the precision shown, except the common-mode peak-to-peak, 27 to 28 mV.

| Figure, tt | Value |
|---|---|
| Differential input resistance, from the +50 mV and -50 mV DC windows | 36.2 kOhm |
| Loss from the source to the pins, DC | 0.47 dB |
| Loss from the source to the pins, 1 MHz tone | 0.47 dB |
| Charge into each pin and back out, per clock period | 3.8 fC |
| Peak-to-peak at the pins within a clock period, differential, -50 mV DC | 12 mV |
| Peak-to-peak at the pins within a clock period, common mode | 27 mV |

The gain with another source resistance Rs per side follows from that input
resistance as a divider, 20 log10((36.2 kOhm + 2 x 1 kOhm) / (36.2 kOhm + 2 Rs))
relative to the benches' 1 kOhm. The last column adds that to the function
row's 10.98 to 11.61 dB over corners (CI run of commit 0600d66), although the
input resistance was measured at tt only. No run used 50 Ohm or 5 kOhm.

| Source per side | Loss from the source to the pins | Gain against a 1 kOhm source | Gain at 200 kHz, default code |
|---|---|---|---|
| 50 Ohm | 0.02 dB | +0.44 dB | 11.4 to 12.1 dB |
| 1 kOhm, every bench | 0.47 dB | 0 | 11.0 to 11.6 dB |
| 5 kOhm | 2.12 dB | -1.65 dB | 9.3 to 10.0 dB |

A 5 kOhm source brings the gain close to the specification's 9 dB.

A larger source resistance also lengthens the settling of the clock-rate
steps at the pins, which was not simulated either. Keep the input common mode
within 0.7 to 1.1 V. In the design review's runs R3 (function bench,
schematic), the gain at 200 kHz moves by up to 0.43 dB at tt between input
common modes of 0.7, 0.9 and 1.1 V, and by at most 0.04 dB at ss and ff.

## Output and VCM

OUTP and OUTN are CH4 of each side, with no buffer. The ADC's 1 pF sampling
capacitor shares charge with CH4 and is part of the filter's response, so every
figure here holds for the load of the benches alone. That load is a
transmission gate (nfet_01v8_lvt W=5 L=0.15 and pfet_01v8_lvt W=10 L=0.35), a
1 pF MIM capacitor reset to its own reference in period 0 of each frame of
eight clock periods, and tracking in periods 1 to 4. The switch opens 1 ns
before the rising CLK edge that ends period 4, since that edge brings the next
sampling capacitor onto CH4. No other load, timing or ADC rate was simulated,
and no other reset level than those of the ADC reset level section.

The six mismatch samples of the untrimmed bench at tt (CI run of commit
0600d66, default code, schematic with the extracted array) give the output
common mode and offset:

| Figure | Six samples | Mean | Standard deviation |
|---|---|---|---|
| CH4 common mode less RST | -0.9 to +21.4 mV | +7.8 mV | 7.6 mV |
| Differential offset at the held samples | -12.9 to +15.5 mV | +1.2 mV | 12.6 mV |
| DC gain before trim | 10.66 to 11.67 dB | 11.02 dB | 0.38 dB |

Referred to the input, the largest offset is about 4.4 mV (+15.5 mV over that
sample's gain of 3.4). Six samples do not bound the spread, and their standard
deviation suggests that some parts exceed the project's budget of plus or
minus 40 mV at the output. Plan to remove the offset after the ADC. RST itself
is VDD/2 from VCM through a unity-gain buffer. It lies within 1.9 mV of VDD/2
at every corner of the bias block bench and spreads by 2.0 mV sigma over 16
mismatch samples at tt (bias block notes, sections Results and Matching,
schematic).

VCM is the middle of a divider of two res_high_po resistors of about 640 kOhm,
switched off in power-down, when VCM joins RST instead. Inside the macro it
drives only the input gate of the RST buffer (nfet W=8 L=2) and a 10 fF wire
estimate. Its figures come from a DC operating point of the divider and its two
power-down switches alone (scratch ngspice decks, schematic, not kept in the
project):

| VCM figure | tt, 1.8 V, 27 C | ss, 1.62 V, -20 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| Open-circuit level less VDD/2 | +0.19 mV | -0.19 mV | +0.46 mV |
| Output resistance | 320 kOhm | 303 kOhm | 342 kOhm |

Load VCM with a gate only. RST follows VCM, and the filter's common mode
follows RST, so a DC current I drawn from VCM moves all three by I times
320 kOhm, 3.2 mV for 10 nA. A capacitor on VCM slows it by 0.32 us per pF,
which matters at wake-up, when the divider restarts from the keeper's level.
Every bench leaves VCM open, so no load on it was simulated. Do not take the
ADC's reset level from VCM, since the ADC's reset draws charge every frame.

## ADC reset level

The ADC resets its 1 pF sampling capacitor to its own reference in period 0 of
every frame and then shares that charge with CH4, so the reset level pulls on
CH4's common mode. Every bench resets it to VDD/2. Three review runs of the
untrimmed bench's stimulus at tt move that reference by -100 mV, 0 and
+100 mV (`signoff sim benches/review/review.toml adc_reset --corner tt --at
adc_ref_shift=0.1,-0.1`, and once without `--at`, on 2026-12-21). The review
configuration simulates the schematic of every block, the array's too, with the
sequencer's routed netlist and no mismatch. The note ADC reset level review
gives the details.

| Figure, tt, default code | Reset at VDD/2 - 100 mV | Reset at VDD/2 | Reset at VDD/2 + 100 mV |
|---|---|---|---|
| DC gain | 11.56 dB | 11.58 dB | 11.62 dB |
| Peaking, DC to 0.8 MHz | 0.22 dB | 0.23 dB | 0.22 dB |
| -3 dB bandwidth | 1.011 MHz | 1.010 MHz | 1.010 MHz |
| Rejection at 10 MHz | 62.2 dB | 62.1 dB | 64.5 dB |
| Differential offset at the held samples | -0.14 mV | -0.14 mV | -0.15 mV |
| CH4 common mode less RST | -7.6 mV | +9.3 mV | +25.1 mV |
| Held samples' common mode less RST | -7.6 mV | +8.9 mV | +24.3 mV |

Reset the ADC to VDD/2. Within 100 mV of it the response and the offset hold,
and the gain moves by 0.06 dB at most, but CH4's common mode follows the reset
level at 0.16 mV per mV. The six mismatch samples already spread it from
-13.9 to +15.5 mV with the reset at VDD/2 (Output and VCM), against the
project's budget of plus or minus 30 mV. The reset level must come from a
source that can give the reset's charge at 8 MS/s, so not from VCM itself. A
buffer of VCM on the ADC's side gives both the right level and the gate load
that VCM needs.

The gain of these runs is 0.4 dB above the DC gain of 11.20 dB that the CI run
of commit b622e46 gave at tt, where the trim also chose code 8 (11.21 dB in the
CI run of commit f26c0fd). These runs simulate the array's schematic rather than
its extraction, which is the likely cause, but no run separates the two.

## Digital inputs

CLK, PD and TRIM0 to TRIM3 are CMOS inputs on the macro's VDD with no pull-up
or pull-down. Drive every one of them, from rail to rail, with logic on the
same supply. Every bench drives them with 0 and VDD only, so levels between
the rails were not simulated. PD and TRIM also drive analog switches directly
(the power-down switches of the bias block, the bypass switches of GFB's
degeneration), so a level between the rails leaves those partly on.

| Pin | First gates | Threshold at tt, ss, ff | Gate area | Input capacitance |
|---|---|---|---|---|
| CLK | The clock generator's gating NAND, pfet and nfet W=1 L=0.15 | 0.84, 0.74, 0.93 V | 0.30 um2 | 3 fF |
| PD | Inverters in the clock generator and the bias block, the clock generator's LB enable and all-on latch, five switches in the bias block (the largest is the VCM divider's pfet W=5 L=0.5), and the sequencer's input, which the co-simulation reads at VDD/2 | 0.80 to 0.89, 0.71 to 0.79, 0.87 to 0.99 V | 3.60 um2 | 34 fF |
| TRIM0 to TRIM3, each | The NMOS bypass switch of GFB's degeneration (W=2 L=0.15) and an inverter (pfet W=0.84, nfet W=0.42) that drives the PMOS string's switch | 0.88, 0.79, 0.97 V | 0.49 um2 | 5 fF |

The thresholds are where each first gate's output crosses VDD/2 in DC sweeps of
those gates alone at each corner's supply and temperature (scratch ngspice
decks, schematic, not kept in the project). They lie at 0.44 to 0.50 VDD. The
capacitances are the gate areas times the kit's oxide capacitance of
8.2 to 8.3 fF/um2, plus the gates' overlap capacitance and the sequencer's
1.7 fF input estimate on PD. The netlist has no wire estimate on these nets,
so add the wiring of your floorplan.

### Clock

Every whole-filter bench drives CLK at 64 MHz from a pulse source through
50 Ohm, with 20 fF at the pin, 200 ps edges at the source and a 50 % duty
cycle. The filter advances on rising edges only. The gated clock drives the
sequencer's flip-flops, whose state sets every phase line, so the falling edge
reaches nothing beyond the gating NAND. Another duty cycle should therefore
make no difference, but only 50 % was simulated. No other frequency, slower
edges, jitter or a clock that stops while PD is low were simulated. The filter
is a discrete-time circuit whose response is set per clock period, and the
bias reference's resistor is a capacitor switched by the clock, so another
frequency changes both the response and the bias currents.

### PD

PD is asynchronous. Its rise clears the sequencer's flip-flops and sets the
clock generator's all-on latch at once, whatever CLK does, so every capacitor
of the array joins RST. Its fall is sampled by one flip-flop, the release
synchroniser, on the next rising clock edge. The ring starts on the second edge,
the level shifters' LA phase first rises on the third, and the gate clamps
release on the fourth, 52 ns after PD falls in the clock generator's block
bench at tt (clock generator notes, section Results). The held output is then
within 1 % of its final value 1.58 us after PD falls (Power-down and
wake-up). CLK must run for the filter to wake up. A fall of PD close to a clock
edge may start the filter one period later, and the synchroniser's
metastability cannot appear in the co-simulation, whose logic is ideal.

Hold PD high for at least 1 us, the response bench's power-down, which
empties the level shifters and leaves the array at RST; the longest simulated
is 100 us (design review, section Runs of the third circuit). A shorter pulse
may leave a shifter partly charged, and the wake-up from that state was not
simulated. PD may be low from power-up, since the power-on detector of the
bias block then clears the sequencer while the supply ramps, for supply ramps
of 1 us to 1 ms and after a dip to 0.8 V (bias notes, section Power-on). With
PD high from power-up, only the keeper charges RST and the array, which takes
tens of microseconds.

### TRIM

TRIM0 to TRIM3 set GFB's degeneration directly, with no register inside the
macro. Set the code before PD falls and hold it static while the filter runs.
A change of code while the filter runs was not simulated. The benches set it
through 1 kOhm from sources at 0 or VDD. TRIM0 is the least significant bit,
and code 15 gives the most feedback.

## Noise and IM3

Both figures are estimates from the model, hayrot/model.py. The model steps the
charge equations period by period with GIN and GFB as their DC sweeps at the
corner, interpolated, GFB's level-shifter swaps from a clocked block run, the
array's node capacitances from AC runs
of its extraction, and the loads on CH1 and CH4. For the noise it runs the same
equations, linearised, with the transconductors' output current densities from
.noise and the kT/C of every reset, transfer and level-shifter refresh, and
divides by the signal's gain. The kit's res_high_po makes thermal noise in
.noise (within 0.01 % of 4kTR), so GFB's degeneration is counted. The table
comes from the model bench of the CI run of commit 4724c7b.

| Source (nV/rtHz, 100 kHz to 1 MHz) | tt, 27 C | ss, -20 C | ss, 85 C | ff, 85 C |
|---|---|---|---|---|
| GFB and its tails | 30.3 | 29.5 | 32.8 | 31.6 |
| GIN, white | 16.8 | 15.0 | 17.8 | 18.8 |
| GIN, flicker | 11.6 | 11.0 | 11.7 | 11.6 |
| Resets, transfers and the common-mode detector's refreshes (kT/C) | 6.9 | 6.6 | 7.5 | 7.6 |
| Level-shifter refreshes (kT/C) | 5.8 | 5.0 | 6.0 | 6.8 |
| Total | 37.6 | 35.8 | 40.3 | 39.9 |

The estimate does not yet count the level-shifter switches' series noise while
they drive the gates (5.1 nV/rtHz of GIN's input at ss and 85 C in GIN's block
.noise, input transconductor notes) or the bias and loop lines' noise made
differential by mismatch.

The estimate misses the specification's 25 nV/rtHz. Most of it is the thermal
noise of GFB's four tail sources, which carry the current that GFB's linear
range needs, and GIN's white noise, which its transconductance and the kit's
noise model set. In the model, the ADC's own sampling noise belongs to the ADC;
the charge its reset leaves is counted here.

![Noise sources at ss and 85 C](noise_breakdown.png)

IM3 is read from a two-tone run of the model's charge equations, 50 mV peak
differential at 200 and 220 kHz, on the held samples over one 50 us period of
the tones' difference. The model adds GFB's level-shifter swaps, measured in a
clocked block run, to its DC sweep. In the CI run of commit 4724c7b it met
-60 dBc at every corner (-73.2, -60.3 and -65.1 dBc at tt, ss and ff), with
0.3 dB to spare at ss, but not the -70 dBc stretch limit. The same two tones
on the transistors (make im3, runs of 2026-12-22 with the extracted array)
read -66.6 dBc at ss, code 12, and -83.8 dBc at tt, code 9, and fail the row
at ff with -59.7 dBc at code 4. At those codes the model reads -62.0, -76.8
and -61.8 dBc (block runs of 2026-12-23), so it is 2.1 dB better than the
transistors at ff.

## Trim

Each part is trimmed once, at the tester's 27 C and 1.8 V, and keeps its code
over temperature and supply. The tester measures the differential gain from the
input to the ADC's held samples at 100 kHz and 800 kHz with the part at the
default code 8 and writes a CSV file with a header line:

| Column | Unit | Description |
|---|---|---|
| code | | TRIM code of the measurement, 0 to 15; code 8 must be present |
| frequency_hz | Hz | 100000 or 800000 |
| gain_db | dB | Differential gain to the held samples |

    code,frequency_hz,gain_db
    8,100000,12.116
    8,800000,11.156

`make trim MEAS=run.csv` prints `trim_code = N`. The procedure picks the code
whose predicted ratio G(800k)/G(100k) lies closest to -0.82 dB, the ratio of the
nominal filter. It stops with an error and no code for a missing or garbled
file, a missing row, a ratio outside the window that the corners can produce,
or a code outside 0 to 15, and never clamps. The README's Trim section gives the
details, and the response bench applies the same procedure to every simulated
corner.

The codes that the procedure chose at the three process corners, and the
peaking before and after trim, are plotted below.

![Trim codes and peaking](trim_codes.png)

## Power-down and wake-up

PD high gates the clock, switches off the reference, the VCM divider, the
common-mode loop, GIN and GFB, and holds every phase on, so every capacitor of
both sides joins RST, which a keeper holds at VDD/2. The array therefore wakes
up from zero differential and from the right common mode. Every level-shifter
capacitor of GIN and GFB is shorted across its own plates in power-down, and
the common-mode detector's capacitors are tied to RST, so every capacitor that
holds a bias is empty at the release too. Each wake-up therefore starts from
the same state, however long power-down lasted. In the review runs with 100 us
of power-down at ff and at ss with 85 C, the largest shifter voltage at the
release was 0.28 mV and the held output was within 1 % after 1.95 and 1.58 us,
the same as after 1 us of power-down (design review, section Runs of the third
circuit).

After PD falls, the reference restarts, GIN's midpoint is bypassed for about
0.3 us (Input), the level shifters refresh from empty, the common-mode loop
settles and the filter settles at its trimmed code. The wakeup row is measured
on the response bench from that state: the filter runs from the supply ramp,
PD is held for 1 us, which empties the shifters and leaves the array at RST,
and the final value is read 5 to 6 us after the release. The held output is
within 1 % of it 1.58 us after PD falls at tt, ss and ff in the CI run of
commit 4724c7b, against 3 us. The wake-up block bench below, with the array's
schematic and a positive input, reads up to 1.95 us at ff.

The wake-up block bench reads each stage from the same state (schematic,
half full scale DC input, default code, runs of 2026-12-22).

| Stage, time after PD falls | tt | ss | ff |
|---|---|---|---|
| Reference within 2 % | 0.20 us | 0.23 us | 0.27 us |
| RST within 1 % | 0.27 us | 0.27 us | 0.23 us |
| Level shifters within 1 % of their gates' bias | 0.33 us | 0.39 us | 0.36 us |
| CH1's common mode within 1 % of VDD/2 of its final offset | 0.76 us | 0.29 us | 0.60 us |
| Held output within 1 % | 1.58 us | 1.58 us | 1.95 us |

The supply current in power-down is 0.53 uA at ff in the CI run of commit
4724c7b (power-down bench, schematic with the extracted array), against the
stretch limit of 1 uA. The bench runs the filter with its clock for 2.5 us,
raises PD and keeps the clock running, and averages the supply current from
1 to 2 us after that. Only ff was run, where leakage is highest. The current
into CLK, PD and TRIM is not included.

![Wake-up from power-down](wakeup.png)

The first power-up also starts with empty level shifters, but with RST and the
array at 0 V if PD is high during the supply ramp: the keeper then takes tens
of microseconds to lift them to VDD/2. Hold PD low during the ramp, so that the
power-on detector clears the sequencer and the RST buffer charges the array.

## Low-threshold switches

The specification names nfet_01v8 and pfet_01v8 for the array's transmission
gates. At ss, -20 C and 1.62 V that pair is below threshold near mid-supply (a
gate of 5 um and 8 um reads 97.7 kOhm at 0.89 V), and the array needs at most
3.6 kOhm. Every switch whose node passes between 0.7 and 1.1 V is therefore a
gate of nfet_01v8_lvt and pfet_01v8_lvt: the 50 gates of the array (5 um at
0.15 um and 10 um at 0.35 um, at most 2.10 kOhm from 0.35 to 1.25 V at that
corner), the level-shifter switches of GIN and GFB, and the ADC model's sampling
switch. Logic, switches near a rail and power-down switches stay standard or
high-threshold.

## Layout

Two parts of the macro are drawn. The rest exists as schematics only, and the
macro has no top-level layout, pin placement or power grid yet.

| Block | Drawn | Size | Source of the size |
|---|---|---|---|
| Capacitor array with its 50 gates | Yes, by layout/caparray.py | 267.2 um x 249.1 um, 0.0665 mm2 | Bounding box of build/layout/caparray.gds, drawn from commit 3bb2d4b |
| Sequencer | Yes, standard cells placed and routed by the stock OpenROAD flow on sky130hd | 60 um x 60 um die, 374 um2 of cells (200 um2 of them the eight flip-flops), 20 % of the 1,902 um2 core | Final report of the flow in build/flow |
| GIN | No | 16,878 um2 of MIM capacitors in the schematic | spice/gm_in.spice |
| GFB | No | 4,933 um2 of MIM capacitors in the schematic | spice/gm_fb.spice |
| Bias, with VCM, RST and the power-on detector | No | 2,416 um2 of MIM capacitors in the schematic | spice/bias.spice |
| Common-mode loop | No | no capacitors | spice/cmfb.spice |
| Clock generator and the sequencer's output stages | No | no capacitors | spice/clockgen.spice, spice/sequencer.spice |

The MIM areas of the blocks that are not drawn are the capacitors alone. They
are a floor for planning, not a block size, and the devices may sit under the
capacitors.

The array is a common-centroid placement of 0.5 pF cap_mim_m3_1 units on a
13-column grid with a ring of dummies, the P and N sampling capacitors
interleaved in one row (capacitor array notes). Magic checks it (no DRC
errors) and extracts its capacitance, netgen matches it against
spice/caparray.spice, and every whole-filter bench of the sign-off
configuration simulates that extraction, as the CI run of commit 0600d66 did.
The sequencer's flow reports 1.06 ns of setup and 0.19 ns of hold slack at the
slow and fast Liberty corners with a 5 % derate, and no routing, DRC or antenna
violation (CI run of commit 0600d66). In simulation its routed netlist runs
through d_cosim, behind transistor output stages sized as its buf_2 outputs.

![Capacitor array](caparray_layout.png)
