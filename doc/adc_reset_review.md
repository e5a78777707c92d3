# ADC reset level review

The ADC resets its 1 pF sampling capacitor to its own reference in period 0 of
every frame and then shares that charge with CH4, so its reset level pulls on
the filter's output common mode. Every bench resets it to VDD/2. These runs
move the reset level by 100 mV either way, to tell you what the ADC must use.
The datasheet's sections ADC reset level and Input carry the results.

## What was run

The deck benches/review/adc_reset.sp is the untrimmed bench with one
parameter more, `adc_ref_shift`, which moves the ADC's reset reference from
VDD/2 before the run. Its default of 0 leaves the harness as every other bench
has it. The tones are the untrimmed bench's, on +50 mV DC from power-up and
then -50 mV DC, at the default code 8. The deck also saves the input pins, so
that the post script reads the input's loading behind the harness's 1 kOhm and
100 fF per side. `python3 -m hayrot.post adc_reset` prints the untrimmed
bench's figures and these:

| Figure | What it is |
|---|---|
| adc_ref_shift_mv | The reset reference less VDD/2, to confirm the shift |
| array_cm_mv | CH4's common mode less RST over the +50 mV window |
| held_cm_mv | The held samples' common mode less RST over the same window |
| offset_mv | Differential offset, the mean of the +50 mV and -50 mV held outputs |
| input_loss_db, input_loss_1m_db | Pins over source, differential, at DC and at the 1 MHz tone |
| input_resistance_kohm | Differential input resistance from the DC loss |
| pin_ripple_mv, pin_cm_ripple_mv | Peak-to-peak at the pins within a clock period, -50 mV window |
| pin_kick_fc | Charge into each pin and back out within a clock period, less the steady current |

The runs, on 2026-12-21 at tt with one ngspice thread each, the first pair side
by side and each with `--out` naming a scratch folder:

    signoff sim benches/review/review.toml adc_reset --corner tt --samples 0 --at adc_ref_shift=0.1,-0.1 -j 2
    signoff sim benches/review/review.toml adc_reset --corner tt --samples 0

The review configuration simulates the schematic of every block, the array's
too, with the sequencer's routed netlist through d_cosim and no mismatch. It has
no extracted array, unlike the sign-off configuration. The netlists in spice/
were those of commit 761e9d5, which the later commits up to 789544b leave
unchanged. The two shifted runs took 448 and 460 s of analysis time for 11 us
while they ran side by side, and the reference 301 s. The post script's
pin_kick_fc was added, and then corrected, after the runs, so that figure was
read afterwards from the runs' own waveforms with the post script as it now
stands. Every other figure is as the runs printed it.

## Results

| Figure, tt, default code | Reset at VDD/2 - 100 mV | Reset at VDD/2 | Reset at VDD/2 + 100 mV |
|---|---|---|---|
| DC gain | 11.56 dB | 11.58 dB | 11.62 dB |
| Peaking, DC to 0.8 MHz | 0.224 dB | 0.227 dB | 0.217 dB |
| -3 dB bandwidth | 1.011 MHz | 1.010 MHz | 1.010 MHz |
| Rejection at 10 MHz | 62.2 dB | 62.1 dB | 64.5 dB |
| Differential offset at the held samples | -0.14 mV | -0.14 mV | -0.15 mV |
| CH4 common mode less RST | -7.6 mV | +9.3 mV | +25.1 mV |
| Held samples' common mode less RST | -7.6 mV | +8.9 mV | +24.3 mV |
| Differential input resistance | 36.2 kOhm | 36.2 kOhm | 36.2 kOhm |
| Loss from the source to the pins, DC and 1 MHz | 0.47 dB | 0.47 dB | 0.47 dB |
| Charge into each pin and back out, per period | 3.8 fC | 3.8 fC | 3.8 fC |
| Peak-to-peak at the pins, differential and common mode | 12 and 28 mV | 12 and 27 mV | 12 and 27 mV |

## Findings

Within 100 mV of VDD/2 the reset level leaves the response and the offset as
they are. The DC gain moves by 0.06 dB over the 200 mV, and the rejection's
2.3 dB step at +100 mV lies within the spread that small effects give it at
its -60 dB level (README, section Results). CH4's common mode follows the
reset at 0.16 mV per mV. At +100 mV it reaches +25.1 mV, near the project's
row of plus or minus 30 mV, which the six mismatch samples of the CI run
already spread over -13.9 to +15.5 mV with the reset at VDD/2. The ADC should
therefore reset to VDD/2, from a source that can give the reset's charge at
8 MS/s. VCM cannot, at 320 kOhm, but a buffer of it on the ADC's side can.

The gain is 0.4 dB above the CI run's 11.20 dB at tt with the same code, and
CH4's common mode with the reset at VDD/2 lies 9.3 mV above RST against a mean
of 0.0 mV in the CI run's six samples. These runs simulate the array's
schematic and no mismatch, the CI run the extraction with mismatch. The
schematic is the likely cause of the gain's difference, but no run separates
the two.

The input's figures do not depend on the reset level. The 36.2 kOhm lies below
the midpoint divider's 2 x 19.97 kOhm, so GIN's level shifters add about
190 kOhm from each pin to the midpoint.

## What was not run

No other corner, no mismatch, no other code, no shift beyond 100 mV and no
run with the extracted array. The sign-off configuration could run the deck
with the extraction, but it is not listed there.
